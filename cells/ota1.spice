* ota1 two-stage op-amp

.subckt ota1 vdda vssa inp inn outp outn sensep sensen vcm ib cmfb cmref p1 p1b p2 p2b

* The CMFB senses at sensep and sensen, which the integrator ties to outp and outn at its output
* node, so that a loop bench can break the differential and common-mode loops at one place.
* cmfb and cmref are pins only for the loop bench's dc servo. tail, fa, fb, vbn and vmd are
* labelled in the layout, so that a bench can read the first stage's headroom.

* bias diode on the ib pin
* 6/2, 10 uA, every PMOS mirror below copies its density
xpb ib ib vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* sink bias
* 6/2, one 10 uA copy of the ib diode
xpn1 vbn ib vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* two 7.95/8 in series, the folding sinks at 10 uA
xnb1 vbn vbn nb1 vssa sky130_fd_pr__nfet_01v8 w=7.95 l=8 nf=1 ad=2.3055 as=2.3055 pd=16.48 ps=16.48
xnb1s nb1 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=7.95 l=8 nf=1 ad=2.3055 as=2.3055 pd=16.48 ps=16.48

* output sink bias
* 6/2, 10 uA
xpn2 vbn2 ib vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* 4.08/2 diode, 1/12 of the output sinks
xnb2 vbn2 vbn2 vssa vssa sky130_fd_pr__nfet_01v8 w=4.08 l=2 nf=1 ad=1.1832 as=1.1832 pd=8.74 ps=8.74

* refresh reference
* 4.08/2, a copy of the vbn2 diode, 10 uA into a 6/2 diode at the ib density, so cmref sits at the ib level
* The refresh capacitors and the tie recharge onto cmref every phase 2. On ib they moved the gates
* of the tail and of the vbn and vbp3 mirrors, which took about 150 ns to recover.
xnr cmref vbn2 vssa vssa sky130_fd_pr__nfet_01v8 w=4.08 l=2 nf=1 ad=1.1832 as=1.1832 pd=8.74 ps=8.74
xpr cmref cmref vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* cascode bias
* 6/2, 10 uA
xpn3 vbnc ib vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* 2.86/0.5, the cascodes at 10 uA
xncr vbnc vbnc ncr vssa sky130_fd_pr__nfet_01v8 w=2.86 l=0.5 nf=1 ad=0.8294 as=0.8294 pd=6.3 ps=6.3
* 0.5/76, about 50 kohm, sets the folding nodes
* 90 um left the input pair 22 mV above saturation fast and hot at 1.71 V with vcmi 50 mV low.
* 76 um lowers the folding nodes there by 55 mV, to 0.58 V.
xrnc ncr vssa vssa sky130_fd_pr__res_high_po w=0.5 l=76

* top source bias
* two 7.95/8 in series, 10 uA from the sink bias
xnp3 vbp3 vbn np3 vssa sky130_fd_pr__nfet_01v8 w=7.95 l=8 nf=1 ad=2.3055 as=2.3055 pd=16.48 ps=16.48
xnp3s np3 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=7.95 l=8 nf=1 ad=2.3055 as=2.3055 pd=16.48 ps=16.48
* 36/8 lvt diode, 1/3.5 of the top sources
xpb3 vbp3 vbp3 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=36 l=8 nf=1 ad=10.44 as=10.44 pd=72.58 ps=72.58

* tail
* 64/2, 100 uA, 0.27 V saturation, about 0.35 V of margin above it at ss_cold
xtail tail ib vdda vdda sky130_fd_pr__pfet_01v8 w=64 l=2 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58

* input pair
* 73/5 lvt, 365 um2 each for 0.8 mV pair offset sigma, gm/Id near 6 for slewing
* The pair is lvt because a standard pfet at 0.3 V input leaves no room for the tail at ss_cold.
xinp fa inp tail tail sky130_fd_pr__pfet_01v8_lvt w=73 l=5 nf=1 ad=21.17 as=21.17 pd=146.58 ps=146.58
xinn fb inn tail tail sky130_fd_pr__pfet_01v8_lvt w=73 l=5 nf=1 ad=21.17 as=21.17 pd=146.58 ps=146.58

* folding sinks
* two 60/8 in series (L = 16), 75.5 uA, large area for low flicker noise
* 35.4/8 kept only 45 mV above saturation fast and hot once the folding nodes were lowered.
xsa fa vbn sa vssa sky130_fd_pr__nfet_01v8 w=60 l=8 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
xsas sa vbn vssa vssa sky130_fd_pr__nfet_01v8 w=60 l=8 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
xsb fb vbn sb vssa sky130_fd_pr__nfet_01v8 w=60 l=8 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
xsbs sb vbn vssa vssa sky130_fd_pr__nfet_01v8 w=60 l=8 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
* 6.4/5.66, 8.5 uA under common-mode control, 0.3 V saturation fast and hot
* Half the current at twice the W/L of the first cut's 4.53/8 keeps the same gm, flicker noise and
* mirror pole with half the saturation voltage, so the lower folding nodes leave 50 mV of room.
xsca fa vmd vssa vssa sky130_fd_pr__nfet_01v8 w=6.4 l=5.66 nf=1 ad=1.856 as=1.856 pd=13.38 ps=13.38
xscb fb vmd vssa vssa sky130_fd_pr__nfet_01v8 w=6.4 l=5.66 nf=1 ad=1.856 as=1.856 pd=13.38 ps=13.38

* cascodes
* 10/0.5, 35 uA
xnca o1a vbnc fa vssa sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xncb o1b vbnc fb vssa sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* top sources
* 126/8 lvt, 35 uA at 0.25 V saturation
* The first cut's 42/8 kept only 17 mV above saturation fast and hot at 1.71 V. Three times the width keeps 0.28 V.
xta o1a vbp3 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=126 l=8 nf=1 ad=36.54 as=36.54 pd=252.58 ps=252.58
xtb o1b vbp3 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=126 l=8 nf=1 ad=36.54 as=36.54 pd=252.58 ps=252.58

* common-mode control
* The control node drives the sinks through a mirror, because the second stage inverts once more.
* 5.1/2, 8.5 uA at the ib diode's density, so cmfb rests at the cmref level
xmc vmd cmfb vdda vdda sky130_fd_pr__pfet_01v8 w=5.1 l=2 nf=1 ad=1.479 as=1.479 pd=10.78 ps=10.78
* 6.4/5.66 diode, 1:1 with each controlled sink
xmd vmd vmd vssa vssa sky130_fd_pr__nfet_01v8 w=6.4 l=5.66 nf=1 ad=1.856 as=1.856 pd=13.38 ps=13.38

* output stage
* 60/1 lvt, 130 uA, puts o1 about 0.7 V below vdda
* At the y1 peak each output device keeps about 0.37 V at 1.71 V. L = 1 holds the gain there,
* where 30/0.5 lost 10 dB fast and hot.
xoa outp o1a vdda vdda sky130_fd_pr__pfet_01v8_lvt w=60 l=1 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
xob outn o1b vdda vdda sky130_fd_pr__pfet_01v8_lvt w=60 l=1 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
* 49/2, 12 times the vbn2 diode, 0.28 V saturation for the 0.34 V low swing
xsoa outp vbn2 vssa vssa sky130_fd_pr__nfet_01v8 w=49 l=2 nf=1 ad=14.21 as=14.21 pd=98.58 ps=98.58
xsob outn vbn2 vssa vssa sky130_fd_pr__nfet_01v8 w=49 l=2 nf=1 ad=14.21 as=14.21 pd=98.58 ps=98.58

* Miller compensation
* 1/8, about 3 kohm, puts the zero past the crossover
xrza o1a za vssa sky130_fd_pr__res_high_po w=1 l=8
xrzb o1b zb vssa sky130_fd_pr__res_high_po w=1 l=8
* 31.4 um square, 2.0 pF, about 10 MHz loop crossover in phase 2 at tt
* 1.8 pF left 65 degrees in phase 1 fast and hot once the output gates grew to 60/1.
xcca za outp sky130_fd_pr__cap_mim_m3_1 w=31.4 l=31.4
xccb zb outn sky130_fd_pr__cap_mim_m3_1 w=31.4 l=31.4

* switched-capacitor common-mode feedback
* 8.5 um square, 150 fF sense, top plates on the floating control node
xcsa cmfb sensep sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xcsb cmfb sensen sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
* 12.1 um square, 300 fF refresh, twice the sense so the loop settles in a few cycles
xcra rac rao sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xcrb rbc rbo sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1

* refresh caps across the sense caps in phase 1
* minimum lvt pairs, a few kohm at mid-rail at ss_cold
xs1a rao p1 sensep vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1ap rao p1b sensep vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs1b rbo p1 sensen vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1bp rbo p1b sensen vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2a rac p1 cmfb vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2ap rac p1b cmfb vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2b rbc p1 cmfb vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2bp rbc p1b cmfb vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* refresh to vcm and cmref in phase 2
* minimum lvt pairs
xs3a rao p2 vcm vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3ap rao p2b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs3b rbo p2 vcm vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3bp rbo p2b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs4a rac p2 cmref vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs4ap rac p2b cmref vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs4b rbc p2 cmref vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs4bp rbc p2b cmref vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* control node tie to cmref while both phases are low
* The tie gives cmfb a DC path at the operating point (t = 0, both phases low), which a purely
* capacitive CMFB lacks. Its resistor keeps the pull in each 10 ns gap small, and the switches are
* minimum size so that their charge kick on cmfb stays near 1 mV.
* 0.35/108, about 100 kohm
xrgt cmfb gr vssa sky130_fd_pr__res_high_po w=0.35 l=108
* minimum switches
xgt1 gr p1b gt vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgt2 gt p2b cmref vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* est. wire
cw_o1a o1a vssa 5f
cw_o1b o1b vssa 5f
cw_fa fa vssa 5f
cw_fb fb vssa 5f
cw_tail tail vssa 10f
cw_vmd vmd vssa 5f
cw_cmfb cmfb vssa 10f
cw_cmref cmref vssa 5f
cw_outp outp vssa 20f
cw_outn outn vssa 20f

.ends ota1
