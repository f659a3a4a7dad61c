* phases clock buffers
.subckt phases vddd vssd phi1 phi2 p1 p1b p1d p1db p2 p2b p2d p2db lclk

* buffer phi1
* 0.84 um, drives one output driver and the delay resistor
xa1n a1 phi1 vssd vssd sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xa1p a1 phi1 vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xb1n b1 a1 vssd vssd sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xb1p b1 a1 vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* drive the phase 1 top-plate nets
* 3 and 6 um keep edges under 1 ns into up to 0.4 pF of switch gates
xp1n p1 a1 vssd vssd sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp1p p1 a1 vddd vddd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xp1bn p1b b1 vssd vssd sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp1bp p1b b1 vddd vddd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* delay phase 1 for the bottom plates
* The falling edge of p1d comes from the rising ramp of r1, which the pfet capacitor slows
* less at ss_cold. This keeps the delay within 2 to 4 ns where a mim capacitor spreads it 2:1.
* 20 um of high-po with the 5 um square pfet gate, about 3 ns at tt
xr1 a1 r1 vssd sky130_fd_pr__res_high_po w=0.35 l=20
xc1 vddd r1 vddd vddd sky130_fd_pr__pfet_01v8 w=5 l=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* 0.84 um, each drives one output driver
xy1n y1 r1 vssd vssd sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xy1p y1 r1 vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xz1n z1 y1 vssd vssd sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xz1p z1 y1 vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* drive the phase 1 bottom-plate nets
* 3 and 6 um, same load as the top-plate phases
xp1dn p1d z1 vssd vssd sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp1dp p1d z1 vddd vddd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xp1dbn p1db y1 vssd vssd sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp1dbp p1db y1 vddd vddd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* buffer phi2
* 0.84 um, drives one output driver and the delay resistor
xa2n a2 phi2 vssd vssd sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xa2p a2 phi2 vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xb2n b2 a2 vssd vssd sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xb2p b2 a2 vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* drive the phase 2 top-plate nets
* 3 and 6 um keep edges under 1 ns into up to 0.4 pF of switch gates
xp2n p2 a2 vssd vssd sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp2p p2 a2 vddd vddd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xp2bn p2b b2 vssd vssd sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp2bp p2b b2 vddd vddd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* delay phase 2 for the bottom plates
* 20 um of high-po with the 5 um square pfet gate, about 3 ns at tt
xr2 a2 r2 vssd sky130_fd_pr__res_high_po w=0.35 l=20
xc2 vddd r2 vddd vddd sky130_fd_pr__pfet_01v8 w=5 l=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* 0.84 um, each drives one output driver
xy2n y2 r2 vssd vssd sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xy2p y2 r2 vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xz2n z2 y2 vssd vssd sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xz2p z2 y2 vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* drive the phase 2 bottom-plate nets
* 3 and 6 um, same load as the top-plate phases
xp2dn p2d z2 vssd vssd sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp2dp p2d z2 vddd vddd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xp2dbn p2db y2 vssd vssd sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp2dbp p2db y2 vddd vddd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* delay phi1 for the latch clock
* 92 um of high-po with the 10 um square pfet gate, about 40 ns at tt
* 85 um gave 28.6 ns at ss with low resistors and capacitors, under the 30 ns floor.
xr3 b1 r3 vssd sky130_fd_pr__res_high_po w=0.35 l=92
xc3 vddd r3 vddd vddd sky130_fd_pr__pfet_01v8 w=10 l=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* minimum, the slow ramp only has to cross its threshold
xe3n e3 r3 vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xe3p e3 r3 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* 1.5 and 3 um into the seven latch clocks
xlkn lclk e3 vssd vssd sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xlkp lclk e3 vddd vddd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* est. wire
cw_a1 a1 vssd 2f
cw_b1 b1 vssd 2f
cw_y1 y1 vssd 2f
cw_z1 z1 vssd 2f
cw_a2 a2 vssd 2f
cw_b2 b2 vssd 2f
cw_y2 y2 vssd 2f
cw_z2 z2 vssd 2f
cw_e3 e3 vssd 2f
.ends phases
