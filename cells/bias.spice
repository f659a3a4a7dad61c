* bias beta multiplier and vcmi

.subckt bias vdda vssa ib1 ib2 vcmi

* beta multiplier
* 20/2, 10 uA near weak inversion, so the sinks below stay saturated at 0.3 V
xn1 n1 n1 vssa vssa sky130_fd_pr__nfet_01v8 w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* 80/2, four times xn1
xn2 n2 n1 rs vssa sky130_fd_pr__nfet_01v8 w=80 l=2 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
* 1/16, about 5.6 kohm for 10 uA at tt
xrs rs vssa vssa sky130_fd_pr__res_high_po w=1 l=16
* 8/2 mirror
xp1 n1 n2 vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp2 n2 n2 vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* start-up
* 1/0.5, pulls n2 low while the core is off
xsu n2 sx vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 0.42/8, about 1 uA pull-up
xsp sx vssa vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 10/2, 5 uA once running, holds sx near ground so xsu is off
xsk sx n1 vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* op-amp bias sinks
* 20/2, copies of xn1, 10 uA each
xo1 ib1 n1 vssa vssa sky130_fd_pr__nfet_01v8 w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xo2 ib2 n1 vssa vssa sky130_fd_pr__nfet_01v8 w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* vcmi reference
* 4/2, half the core current
xpv va n2 vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 2/1 level-shift diode, same density as the follower
xdv va va vb vssa sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 0.5/76, about 50 kohm, 0.3 V at 6 uA
xrv vb vssa vssa sky130_fd_pr__res_high_po w=0.5 l=76

* vcmi follower
* 8/1, 20 uA, about 2.5 kohm output resistance
xfv vdda va vcmi vssa sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 40/2, 20 uA
xfs vcmi n1 vssa vssa sky130_fd_pr__nfet_01v8 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* 49.85 um square, 5 pF local reservoir for the top-plate charge
xcv vcmi vssa sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85

* est. wire
cw_n1 n1 vssa 5f
cw_n2 n2 vssa 5f
cw_va va vssa 2f

.ends bias
