* baftrim modulator
.subckt baftrim vdda vssa vddd vssd inp inn refp refn vcm phi1 phi2 rst zero
+ sel11 sel10 sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0
+ trim63 trim62 trim61 trim60 trim59 trim58 trim57 trim56 trim55 trim54 trim53 trim52 trim51 trim50 trim49 trim48 trim47 trim46 trim45 trim44 trim43 trim42 trim41 trim40 trim39 trim38 trim37 trim36 trim35 trim34 trim33 trim32 trim31 trim30 trim29 trim28 trim27 trim26 trim25 trim24 trim23 trim22 trim21 trim20 trim19 trim18 trim17 trim16 trim15 trim14 trim13 trim12 trim11 trim10 trim9 trim8 trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ t6 t5 t4 t3 t2 t1 t0

* clocks and bias
xphases vddd vssd phi1 phi2 p1 p1b p1d p1db p2 p2b p2d p2db lclk phases
xbias vdda vssa ib1 ib2 vcmi bias

* first integrator and its DAC
xdac1 vdda vssa vddd vssd inp inn refp refn vcm vcmi topp topn zero p1 p1b p1d p1db p2 p2b p2d p2db
+ t6 t5 t4 t3 t2 t1 t0
+ sel11 sel10 sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0
+ trim63 trim62 trim61 trim60 trim59 trim58 trim57 trim56 trim55 trim54 trim53 trim52 trim51 trim50 trim49 trim48 trim47 trim46 trim45 trim44 trim43 trim42 trim41 trim40 trim39 trim38 trim37 trim36 trim35 trim34 trim33 trim32 trim31 trim30 trim29 trim28 trim27 trim26 trim25 trim24 trim23 trim22 trim21 trim20 trim19 trim18 trim17 trim16 trim15 trim14 trim13 trim12 trim11 trim10 trim9 trim8 trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ dac1
xinteg1 vdda vssa topp topn y1p y1n vcm vcmi ib1 p1 p1b p2 p2b rst integ1

* second integrator and flash
xinteg2 vdda vssa y1p y1n y2p y2n refp refn vcm vcmi ib2 t6 t5 t4 t3 t2 t1 t0 p1 p1b p1d p1db p2 p2b p2d p2db rst integ2
xflash vdda vssa y2p y2n refp refn vcm p1 p1b p1d p1db p2 p2b p2d p2db lclk t6 t5 t4 t3 t2 t1 t0 flash

* top-level routing, est. wire
cw_topp topp vssa 60f
cw_topn topn vssa 60f
cw_y1p y1p vssa 40f
cw_y1n y1n vssa 40f
cw_y2p y2p vssa 40f
cw_y2n y2n vssa 40f
cw_vcmi vcmi vssa 80f
cw_refp refp vssa 120f
cw_refn refn vssa 120f
cw_vcm vcm vssa 120f
.ends baftrim
