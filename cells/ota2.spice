* ota2 folded-cascode op-amp

* amplifier and its bias
.subckt ota2_core vdda vssa inp inn outp outn ib vbnr vctrl

* bias from ib
* 10 uA at 1.7 uA/um, the unit of every pmos mirror
xmib ib ib vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* 10 uA into the sink replica
xmpr vbnr ib vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* replica of both sink halves at 5 uA/um, reference for the cmfb
xmnr vbnr vbnr vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* nmos cascode bias
* 10 uA into the cascode replica
xmpc vbnc ib vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* cascode replica at 2.5 uA/um
xmnd vbnc vbnc nbx vssa sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* triode device, sets about 0.25 V on the folding nodes
xmnt nbx vbnc vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* pmos cascode bias
* 10 uA from the sink replica's gate
xmnc vbpc vbnr vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* cascode replica at 1.7 uA/um
xmpd vbpc vbpc pbx vdda sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* triode device, sets about 0.25 V across the output sources
xmpt pbx vbpc vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input stage
* 150 uA tail, fifteen mirror units
* In phase 1 ota2 recharges the flash's 800 fF damping capacitor, reset every phase 2, before the
* latch clock. That sets the currents here, not the integrating phase.
xmtail tail ib vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=1 m=15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* lvt pair keeps the tail far from saturation at ss_cold, 1.9 uA/um for gm near 780 uS
xmina fa inp tail vdda sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xminb fb inn tail vdda sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* folding sinks, 135 uA each
* fixed half at 5 uA/um
xmsfa fa vbnr vssa vssa sky130_fd_pr__nfet_01v8 w=13.5 l=0.5 nf=1 ad=3.915 as=3.915 pd=27.58 ps=27.58
xmsfb fb vbnr vssa vssa sky130_fd_pr__nfet_01v8 w=13.5 l=0.5 nf=1 ad=3.915 as=3.915 pd=27.58 ps=27.58
* cmfb half, same density so the output cm lands on vcm
xmsca fa vctrl vssa vssa sky130_fd_pr__nfet_01v8 w=13.5 l=0.5 nf=1 ad=3.915 as=3.915 pd=27.58 ps=27.58
xmscb fb vctrl vssa vssa sky130_fd_pr__nfet_01v8 w=13.5 l=0.5 nf=1 ad=3.915 as=3.915 pd=27.58 ps=27.58

* output branches, 60 uA each, so the tail's half is also the slew current
* nmos cascodes at 2.5 uA/um
xmcna outn vbnc fa vssa sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmcnb outp vbnc fb vssa sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
* pmos cascodes at 1.7 uA/um
xmcpa outn vbpc pa vdda sky130_fd_pr__pfet_01v8 w=36 l=0.5 nf=1 ad=10.44 as=10.44 pd=72.58 ps=72.58
xmcpb outp vbpc pb vdda sky130_fd_pr__pfet_01v8 w=36 l=0.5 nf=1 ad=10.44 as=10.44 pd=72.58 ps=72.58
* pmos sources, six mirror units
xmspa pa ib vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=1 m=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmspb pb ib vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=1 m=6 ad=1.74 as=1.74 pd=12.58 ps=12.58

* est. wire
cw_tail tail vssa 5f
cw_fa fa vssa 3f
cw_fb fb vssa 3f
cw_pa pa vssa 2f
cw_pb pb vssa 2f
cw_vctrl vctrl vssa 4f
.ends ota2_core

* switched-capacitor cmfb
.subckt ota2_cmfb vdda vssa outp outn vcm vbnr vctrl p1 p1b p2 p2b

* sense and refresh capacitors, top plates toward vctrl
* 25 fF, scaled with the cmfb sinks' gates, so the cm loop gain stays above 0.3 of the sinks' gm
xcca vctrl outp sky130_fd_pr__cap_mim_m3_1 w=3.38 l=3.38
xccb vctrl outn sky130_fd_pr__cap_mim_m3_1 w=3.38 l=3.38
* refresh caps twice the sense caps, a cm error falls threefold every cycle
xcsa sb sa sky130_fd_pr__cap_mim_m3_1 w=5.02 l=5.02
xcsb sd sc sky130_fd_pr__cap_mim_m3_1 w=5.02 l=5.02

* refresh in phase 2
* minimum lvt gates pass vcm at ss_cold
xmr1n sa p2 vcm vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr1p sa p2b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr2n sc p2 vcm vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr2p sc p2b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum, the plates sit near 0.7 V
xmr3 sb p2 vbnr vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr4 sd p2 vbnr vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* share with the sense caps in phase 1
* minimum lvt transmission gates for the output swing
xmt1n sa p1 outp vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmt1p sa p1b outp vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmt2n sc p1 outn vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmt2p sc p1b outn vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum, the plates sit near 0.7 V
xmt3 sb p1 vctrl vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmt4 sd p1 vctrl vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* est. wire
cw_sa sa vssa 2f
cw_sc sc vssa 2f
.ends ota2_cmfb

.subckt ota2 vdda vssa inp inn outp outn vcm ib p1 p1b p2 p2b
xcore vdda vssa inp inn outp outn ib vbnr vctrl ota2_core
xcmfb vdda vssa outp outn vcm vbnr vctrl p1 p1b p2 p2b ota2_cmfb
.ends ota2
