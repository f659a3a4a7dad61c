* dac_unit trimmed DAC unit
.subckt dac_unit vdda vssa inp inn refp refn vcm vcmi topp topn p n zero p1d p2d p2db sample sampleb clear
+ trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0

* complement the line
* minimum inverters, static through phase 2
xpbn pb p vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpbp pb p vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnbn nb n vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnbp nb n vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* enable vcm in p1d on zero, or in p2d on the null line
* minimum and-or-invert, pfets twice the nfets
xvan1 vcmonb p2d va1 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvan2 va1 pb va2 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvan3 va2 nb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvan4 vcmonb p1d va3 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvan5 va3 zero vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvap1 va4 p2d vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xvap2 va4 pb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xvap3 va4 nb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xvap4 vcmonb p1d va4 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xvap5 vcmonb zero va4 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* 0.84 um, drives both vcm switch gates
xvon vcmon vcmonb vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xvop vcmon vcmonb vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* sample the inputs
* lvt pair, 4 and 8 um hold ron near 2 kohm at mid-rail at ss_cold, where both halves are weak
xinpn bp sample inp vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinpp bp sampleb inp vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xinnn bn sample inn vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinnp bn sampleb inn vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* connect vcm
* lvt pair, 3 and 6 um for a few kohm at mid-rail at ss_cold
xvcpn bp vcmon vcm vssa sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xvcpp bp vcmonb vcm vdda sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xvcnn bn vcmon vcm vssa sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xvcnp bn vcmonb vcm vdda sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* connect refp to the p side on p, to the n side on n
* lvt pfets, 6 um each, about 2 kohm in series at ss_cold
xrpa refpx p2db refp vdda sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xrpb bp pb refpx vdda sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xrpc bn nb refpx vdda sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* connect refn to the p side on n, to the n side on p
* 1.5 um each, refn leaves full gate drive
xrna refnx p2d refn vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xrnb bp n refnx vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xrnc bn p refnx vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* store the unit charge, top plates on the summing side
* 11 um square, 0.042 % sigma, the p side smaller by half the trim span
xcp topp bp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcn topn bn sky130_fd_pr__cap_mim_m3_1 w=11 l=11.03

* couple the trim through two parallel vpp
* about 1.6 fF, which sets the span of the p side
xcs bp mid vssa sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield m=2

* weight the trim array 4 + 4 with a one-unit bridge
* three vpp per unit, so the array is about 24 times the coupling capacitor and the span stays near it
xct7 plate7 mid vssa sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield m=24
xct6 plate6 mid vssa sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield m=12
xct5 plate5 mid vssa sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield m=6
xct4 plate4 mid vssa sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield m=3
xcb low mid vssa sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield m=3
xct3 plate3 low vssa sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield m=24
xct2 plate2 low vssa sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield m=12
xct1 plate1 low vssa sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield m=6
xct0 plate0 low vssa sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield m=3

* switch each trim plate to topp when selected, to vdda when not
* minimum nfets pass about vcmi; 0.35 um pfets keep leakage into topp near 2 pA
xts7 plate7 trim7 topp vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtu7 plate7 trim7 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xts6 plate6 trim6 topp vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtu6 plate6 trim6 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xts5 plate5 trim5 topp vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtu5 plate5 trim5 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xts4 plate4 trim4 topp vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtu4 plate4 trim4 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xts3 plate3 trim3 topp vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtu3 plate3 trim3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xts2 plate2 trim2 topp vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtu2 plate2 trim2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xts1 plate1 trim1 topp vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtu1 plate1 trim1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xts0 plate0 trim0 topp vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtu0 plate0 trim0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* reset the trim middle nodes to vcmi at the start of phase 1
* minimum nfets, their charge lands while topp is still held
xclm mid clear vcmi vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcll low clear vcmi vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* est. wire
cw_bp bp vssa 5f
cw_bn bn vssa 5f
cw_mid mid vssa 1f
cw_low low vssa 1f
cw_refpx refpx vssa 2f
cw_refnx refnx vssa 2f
cw_vcmon vcmon vssa 2f
.ends dac_unit
