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
* 11 um square, 0.042 % sigma, each side smaller by a quarter of the trim span
xcp topp bp sky130_fd_pr__cap_mim_m3_1 w=11 l=11.015
xcn topn bn sky130_fd_pr__cap_mim_m3_1 w=11 l=11.015

* couple each side's trim through one vpp
* about 0.8 fF a side, which sets half the span
xcsp bp midp vssa sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield m=1
xcsn bn midn vssa sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield m=1

* weight each trim array 4 + 4 with a one-unit bridge
* three vpp per unit, so an array is about 48 times its coupling capacitor and the span stays near it
xctp7 platep7 midp vssa sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield m=24
xctp6 platep6 midp vssa sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield m=12
xctp5 platep5 midp vssa sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield m=6
xctp4 platep4 midp vssa sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield m=3
xcbp lowp midp vssa sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield m=3
xctp3 platep3 lowp vssa sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield m=24
xctp2 platep2 lowp vssa sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield m=12
xctp1 platep1 lowp vssa sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield m=6
xctp0 platep0 lowp vssa sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield m=3
xctn7 platen7 midn vssa sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield m=24
xctn6 platen6 midn vssa sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield m=12
xctn5 platen5 midn vssa sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield m=6
xctn4 platen4 midn vssa sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield m=3
xcbn lown midn vssa sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield m=3
xctn3 platen3 lown vssa sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield m=24
xctn2 platen2 lown vssa sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield m=12
xctn1 platen1 lown vssa sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield m=6
xctn0 platen0 lown vssa sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield m=3

* switch each trim plate to its side's topp or topn when selected, to vdda when not
* Both sides carry the same array on the same code, so whatever the unselected plates couple from
* vdda, and what the plates and middle nodes couple from the substrate, reaches topp and topn alike.
* minimum nfets pass about vcmi; 0.35 um pfets keep leakage into topp and topn near 2 pA
xtsp7 platep7 trim7 topp vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtup7 platep7 trim7 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtsp6 platep6 trim6 topp vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtup6 platep6 trim6 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtsp5 platep5 trim5 topp vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtup5 platep5 trim5 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtsp4 platep4 trim4 topp vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtup4 platep4 trim4 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtsp3 platep3 trim3 topp vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtup3 platep3 trim3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtsp2 platep2 trim2 topp vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtup2 platep2 trim2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtsp1 platep1 trim1 topp vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtup1 platep1 trim1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtsp0 platep0 trim0 topp vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtup0 platep0 trim0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtsn7 platen7 trim7 topn vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtun7 platen7 trim7 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtsn6 platen6 trim6 topn vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtun6 platen6 trim6 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtsn5 platen5 trim5 topn vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtun5 platen5 trim5 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtsn4 platen4 trim4 topn vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtun4 platen4 trim4 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtsn3 platen3 trim3 topn vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtun3 platen3 trim3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtsn2 platen2 trim2 topn vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtun2 platen2 trim2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtsn1 platen1 trim1 topn vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtun1 platen1 trim1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtsn0 platen0 trim0 topn vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtun0 platen0 trim0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* reset the trim middle nodes to vcmi at the start of phase 1
* minimum nfets, their charge lands while the top plates are still held
xclmp midp clear vcmi vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcllp lowp clear vcmi vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclmn midn clear vcmi vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclln lown clear vcmi vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* est. wire
cw_bp bp vssa 5f
cw_bn bn vssa 5f
cw_midp midp vssa 1f
cw_lowp lowp vssa 1f
cw_midn midn vssa 1f
cw_lown lown vssa 1f
cw_refpx refpx vssa 2f
cw_refnx refnx vssa 2f
cw_vcmon vcmon vssa 2f
.ends dac_unit
