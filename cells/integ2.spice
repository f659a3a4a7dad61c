* integ2 second integrator

* dac2 unit, 125 fF per side
.subckt integ2_dac_unit vdda vssa tsp tsn refp refn vcm t p1d p1db p2d p2db

* complement of t
* minimum inverter
xminn tb t vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xminp tb t vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* reference select, refp on the p side when t is high
* runs from the references, 1 um for an estimated few kohm against 125 fF
xmmpp rp tb refp vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmmpn rp tb refn vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmmnp rn t refp vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmmnn rn t refn vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bottom plates, reference in phase 2, vcm in phase 1
* 1 um lvt gates keep the switch pole well above the loop crossover
xmbp2n bp p2d rp vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbp2p bp p2db rp vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbn2n bn p2d rn vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbn2p bn p2db rn vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum, vcm has all of phase 1
xmbp1n bp p1d vcm vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmbp1p bp p1db vcm vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmbn1n bn p1d vcm vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmbn1p bn p1db vcm vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* unit capacitors
* 125 fF, an eighth of cint2, top plates on the summing side
xcp tsp bp sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xcn tsn bn sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76

* est. wire
cw_rp rp vssa 2f
cw_rn rn vssa 2f
cw_bp bp vssa 3f
cw_bn bn vssa 3f
.ends integ2_dac_unit

* everything around ota2
.subckt integ2_network vdda vssa y1p y1n y2p y2n sump sumn refp refn vcm vcmi t6 t5 t4 t3 t2 t1 t0 p1 p1b p1d p1db p2 p2b p2d p2db rst

* sampling capacitors
* eight dac2 units, 1 pF, c1 = 1
* Units keep the ratios exact at every corner, because the kit's cap edge bias does not scale with size.
* Top plates go on the summing side, so the bottom plates' substrate capacitance is driven.
xcsp tsp bsp sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76 m=8 mult=8
xcsn tsn bsn sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76 m=8 mult=8

* integrating capacitors
* eight dac2 units, 1 pF, top plates on the summing nodes
xcip sump y2p sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76 m=8 mult=8
xcin sumn y2n sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76 m=8 mult=8

* bottom plates, y1 in phase 1, vcm in phase 2
* 6 um lvt gates, an estimated 1 kohm at ss_cold against 1 pF
xmsy1n bsp p1d y1p vssa sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmsy1p bsp p1db y1p vdda sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmsy2n bsn p1d y1n vssa sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmsy2p bsn p1db y1n vdda sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmsv1n bsp p2d vcm vssa sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmsv1p bsp p2db vcm vdda sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmsv2n bsn p2d vcm vssa sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmsv2p bsn p2db vcm vdda sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* top plates, vcmi in phase 1, summing nodes in phase 2
* 2 um, the plates sit at 0.3 V
xmtv1 tsp p1 vcmi vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtv2 tsn p1 vcmi vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 4 um, its resistance is inside the loop
xmts1 tsp p2 sump vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmts2 tsn p2 sumn vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* dac2, unit i from t_i
xdac6 vdda vssa tsp tsn refp refn vcm t6 p1d p1db p2d p2db integ2_dac_unit
xdac5 vdda vssa tsp tsn refp refn vcm t5 p1d p1db p2d p2db integ2_dac_unit
xdac4 vdda vssa tsp tsn refp refn vcm t4 p1d p1db p2d p2db integ2_dac_unit
xdac3 vdda vssa tsp tsn refp refn vcm t3 p1d p1db p2d p2db integ2_dac_unit
xdac2 vdda vssa tsp tsn refp refn vcm t2 p1d p1db p2d p2db integ2_dac_unit
xdac1 vdda vssa tsp tsn refp refn vcm t1 p1d p1db p2d p2db integ2_dac_unit
xdac0 vdda vssa tsp tsn refp refn vcm t0 p1d p1db p2d p2db integ2_dac_unit

* reset
* minimum inverter for the complement
xmrin rstb rst vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmrip rstb rst vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* summing nodes to vcmi, 1 um at 0.3 V
xmrs1 sump rst vcmi vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrs2 sumn rst vcmi vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* outputs to vcm, so the cmfb also starts from a known charge
* 2 um lvt gates hold the outputs near vcm against the op-amp's 20 uA branches
xmry1n y2p rst vcm vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmry1p y2p rstb vcm vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmry2n y2n rst vcm vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmry2p y2n rstb vcm vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* est. wire
cw_tsp tsp vssa 20f
cw_tsn tsn vssa 20f
cw_sump sump vssa 10f
cw_sumn sumn vssa 10f
cw_bsp bsp vssa 5f
cw_bsn bsn vssa 5f
cw_rstb rstb vssa 2f
.ends integ2_network

.subckt integ2 vdda vssa y1p y1n y2p y2n refp refn vcm vcmi ib t6 t5 t4 t3 t2 t1 t0 p1 p1b p1d p1db p2 p2b p2d p2db rst
xota vdda vssa sumn sump y2p y2n vcm ib p1 p1b p2 p2b ota2
xnet vdda vssa y1p y1n y2p y2n sump sumn refp refn vcm vcmi t6 t5 t4 t3 t2 t1 t0 p1 p1b p1d p1db p2 p2b p2d p2db rst integ2_network
.ends integ2
