* flash seven-level quantizer
.subckt flash vdda vssa y2p y2n refp refn vcm p1 p1b p1d p1db p2 p2b p2d p2db lclk t6 t5 t4 t3 t2 t1 t0

* y2 onto the sampling plates in phase 1, vcm in phase 2
* 8 um lvt gates, about 2 ns with the damping capacitor at ss_cold where 2 um took 9 ns
xmyp1n byp p1d y2p vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmyp1p byp p1db y2p vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmyn1n byn p1d y2n vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmyn1p byn p1db y2n vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmyp2n byp p2d vcm vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmyp2p byp p2db vcm vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmyn2n byn p2d vcm vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmyn2p byn p2db vcm vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 800 fF across the sampling plates damps the kick-back that one comparator couples into the others' inputs.
* It is discharged every phase 2, and ota2 must recharge it from p1d before the latch clock, which
* sets ota2's currents. Two halves face opposite ways, so each plate carries one bottom plate.
xcda byp byn sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
xcdb byn byp sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99

* threshold plates, refn or refp in phase 1, vcm in phase 2
* 1 um nmos and 2 um lvt pmos, the threshold plates total about 110 fF per net
xmran bra p1d refn vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrbp brb p1db refp vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmra2n bra p2d vcm vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmra2p bra p2db vcm vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrb2n brb p2d vcm vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrb2p brb p2db vcm vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* threshold -3/7 V
* eight 2x2 um units on y2, and on the reference side one unit for every 1/7 V, top plates on the inputs
xcy0p tp0 byp sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=8 mult=8
xcy0n tn0 byn sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=8 mult=8
xcr0p tp0 brb sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=3 mult=3
xcr0n tn0 bra sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=3 mult=3
* minimum lvt gates, reset to vcm in phase 2
xmtp0n tp0 p2 vcm vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmtp0p tp0 p2b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmtn0n tn0 p2 vcm vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmtn0p tn0 p2b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcmp0 vdda vssa tp0 tn0 lclk t0 comparator

* threshold -2/7 V
* eight 2x2 um units on y2, and on the reference side one unit for every 1/7 V, top plates on the inputs
xcy1p tp1 byp sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=8 mult=8
xcy1n tn1 byn sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=8 mult=8
xcr1p tp1 brb sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2 mult=2
xcr1n tn1 bra sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2 mult=2
* minimum lvt gates, reset to vcm in phase 2
xmtp1n tp1 p2 vcm vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmtp1p tp1 p2b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmtn1n tn1 p2 vcm vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmtn1p tn1 p2b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcmp1 vdda vssa tp1 tn1 lclk t1 comparator

* threshold -1/7 V
* eight 2x2 um units on y2, and on the reference side one unit for every 1/7 V, top plates on the inputs
xcy2p tp2 byp sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=8 mult=8
xcy2n tn2 byn sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=8 mult=8
xcr2p tp2 brb sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcr2n tn2 bra sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
* minimum lvt gates, reset to vcm in phase 2
xmtp2n tp2 p2 vcm vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmtp2p tp2 p2b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmtn2n tn2 p2 vcm vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmtn2p tn2 p2b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcmp2 vdda vssa tp2 tn2 lclk t2 comparator

* threshold 0 V
* eight 2x2 um units on y2, and on the reference side one unit for every 1/7 V, top plates on the inputs
xcy3p tp3 byp sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=8 mult=8
xcy3n tn3 byn sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=8 mult=8
* minimum lvt gates, reset to vcm in phase 2
xmtp3n tp3 p2 vcm vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmtp3p tp3 p2b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmtn3n tn3 p2 vcm vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmtn3p tn3 p2b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcmp3 vdda vssa tp3 tn3 lclk t3 comparator

* threshold +1/7 V
* eight 2x2 um units on y2, and on the reference side one unit for every 1/7 V, top plates on the inputs
xcy4p tp4 byp sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=8 mult=8
xcy4n tn4 byn sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=8 mult=8
xcr4p tp4 bra sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcr4n tn4 brb sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
* minimum lvt gates, reset to vcm in phase 2
xmtp4n tp4 p2 vcm vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmtp4p tp4 p2b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmtn4n tn4 p2 vcm vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmtn4p tn4 p2b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcmp4 vdda vssa tp4 tn4 lclk t4 comparator

* threshold +2/7 V
* eight 2x2 um units on y2, and on the reference side one unit for every 1/7 V, top plates on the inputs
xcy5p tp5 byp sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=8 mult=8
xcy5n tn5 byn sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=8 mult=8
xcr5p tp5 bra sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2 mult=2
xcr5n tn5 brb sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2 mult=2
* minimum lvt gates, reset to vcm in phase 2
xmtp5n tp5 p2 vcm vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmtp5p tp5 p2b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmtn5n tn5 p2 vcm vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmtn5p tn5 p2b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcmp5 vdda vssa tp5 tn5 lclk t5 comparator

* threshold +3/7 V
* eight 2x2 um units on y2, and on the reference side one unit for every 1/7 V, top plates on the inputs
xcy6p tp6 byp sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=8 mult=8
xcy6n tn6 byn sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=8 mult=8
xcr6p tp6 bra sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=3 mult=3
xcr6n tn6 brb sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=3 mult=3
* minimum lvt gates, reset to vcm in phase 2
xmtp6n tp6 p2 vcm vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmtp6p tp6 p2b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmtn6n tn6 p2 vcm vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmtn6p tn6 p2b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcmp6 vdda vssa tp6 tn6 lclk t6 comparator

* est. wire
cw_byp byp vssa 20f
cw_byn byn vssa 20f
cw_bra bra vssa 10f
cw_brb brb vssa 10f
cw_tp0 tp0 vssa 2f
cw_tn0 tn0 vssa 2f
cw_tp1 tp1 vssa 2f
cw_tn1 tn1 vssa 2f
cw_tp2 tp2 vssa 2f
cw_tn2 tn2 vssa 2f
cw_tp3 tp3 vssa 2f
cw_tn3 tn3 vssa 2f
cw_tp4 tp4 vssa 2f
cw_tn4 tn4 vssa 2f
cw_tp5 tp5 vssa 2f
cw_tn5 tn5 vssa 2f
cw_tp6 tp6 vssa 2f
cw_tn6 tn6 vssa 2f
.ends flash
