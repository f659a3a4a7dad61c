* integ1 first integrator

* everything around ota1
.subckt integ1_network vdda vssa topp topn y1p y1n sp sn vcmi p1 p2 rst

* integrating capacitors
* 44.57 um square, 4 pF
xcip sn y1p sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57
xcin sp y1n sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57

* top plates to vcmi in phase 1
* 1/0.15 lvt, about 600 ohm at 0.3 V, 1.2 ns with 2 pF
xt1p topp p1 vcmi vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt1n topn p1 vcmi vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* top plates to the summing nodes in phase 2
* 0.6/0.15 lvt, its resistance with Cs1 also limits the op-amp noise that is sampled
* 1 um gave 25.2 uV of input noise at ff, 85 C, 1.89 V; 0.42 um slowed integ1 to 183 ns at ss_hot.
xt2p topp p2 sn vssa sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xt2n topn p2 sp vssa sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78

* reset complement
* minimum inverter
xri rstb rst vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrip rstb rst vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reset
* Summing nodes go to vcmi and the outputs are shorted, so y1 and the differential charge
* on Cint1 are zero while each Cint1 keeps the common-mode level (vcm - vcmi) it needs.
* 4/0.15 lvt, holds the summing nodes against the DAC charge
xrsp sn rst vcmi vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrsn sp rst vcmi vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrss sn rst sp vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 16/32 lvt pair, about 100 ohm at mid-rail at ss_cold against the saturated output stage
xrsy y1p rst y1n vssa sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrsyp y1p rstb y1n vdda sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58

* est. wire
cw_sn sn vssa 30f
cw_sp sp vssa 30f
cw_y1p y1p vssa 30f
cw_y1n y1n vssa 30f
cw_rstb rstb vssa 2f

.ends integ1_network

.subckt integ1 vdda vssa topp topn y1p y1n vcm vcmi ib p1 p1b p2 p2b rst
xnet vdda vssa topp topn y1p y1n sp sn vcmi p1 p2 rst integ1_network

* op-amp, topp's summing node is its inn, its CMFB senses at the output node
xota vdda vssa sp sn y1p y1n y1p y1n vcm ib cmfb cmref p1 p1b p2 p2b ota1
.ends integ1
