* dac1 trimmed first DAC
.subckt dac1 vdda vssa vddd vssd inp inn refp refn vcm vcmi topp topn zero p1 p1b p1d p1db p2 p2b p2d p2db
+ t6 t5 t4 t3 t2 t1 t0 sel11 sel10 sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0
+ trim63 trim62 trim61 trim60 trim59 trim58 trim57 trim56 trim55 trim54 trim53 trim52 trim51 trim50 trim49 trim48
+ trim47 trim46 trim45 trim44 trim43 trim42 trim41 trim40 trim39 trim38 trim37 trim36 trim35 trim34 trim33 trim32
+ trim31 trim30 trim29 trim28 trim27 trim26 trim25 trim24 trim23 trim22 trim21 trim20 trim19 trim18 trim17 trim16
+ trim15 trim14 trim13 trim12 trim11 trim10 trim9 trim8 trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0

* route the lines, line j drives unit j
xswap vddd vssd t6 t5 t4 t3 t2 t1 t0 sel11 sel10 sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0
+ pline7 pline6 pline5 pline4 pline3 pline2 pline1 pline0 nline7 nline6 nline5 nline4 nline3 nline2 nline1 nline0 butterfly

* sampling enable and trim clear, shared by the units
xcontrol vdda vssa zero p1b p1d p1db sample sampleb clear dac_control

* place the units as separate instances, so each draws its own mismatch
xunit0 vdda vssa inp inn refp refn vcm vcmi topp topn pline0 nline0 zero p1d p2d p2db sample sampleb clear
+ trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 dac_unit
xunit1 vdda vssa inp inn refp refn vcm vcmi topp topn pline1 nline1 zero p1d p2d p2db sample sampleb clear
+ trim15 trim14 trim13 trim12 trim11 trim10 trim9 trim8 dac_unit
xunit2 vdda vssa inp inn refp refn vcm vcmi topp topn pline2 nline2 zero p1d p2d p2db sample sampleb clear
+ trim23 trim22 trim21 trim20 trim19 trim18 trim17 trim16 dac_unit
xunit3 vdda vssa inp inn refp refn vcm vcmi topp topn pline3 nline3 zero p1d p2d p2db sample sampleb clear
+ trim31 trim30 trim29 trim28 trim27 trim26 trim25 trim24 dac_unit
xunit4 vdda vssa inp inn refp refn vcm vcmi topp topn pline4 nline4 zero p1d p2d p2db sample sampleb clear
+ trim39 trim38 trim37 trim36 trim35 trim34 trim33 trim32 dac_unit
xunit5 vdda vssa inp inn refp refn vcm vcmi topp topn pline5 nline5 zero p1d p2d p2db sample sampleb clear
+ trim47 trim46 trim45 trim44 trim43 trim42 trim41 trim40 dac_unit
xunit6 vdda vssa inp inn refp refn vcm vcmi topp topn pline6 nline6 zero p1d p2d p2db sample sampleb clear
+ trim55 trim54 trim53 trim52 trim51 trim50 trim49 trim48 dac_unit
xunit7 vdda vssa inp inn refp refn vcm vcmi topp topn pline7 nline7 zero p1d p2d p2db sample sampleb clear
+ trim63 trim62 trim61 trim60 trim59 trim58 trim57 trim56 dac_unit

* est. wire
cw_pline0 pline0 vssa 10f
cw_nline0 nline0 vssa 10f
cw_pline1 pline1 vssa 10f
cw_nline1 nline1 vssa 10f
cw_pline2 pline2 vssa 10f
cw_nline2 nline2 vssa 10f
cw_pline3 pline3 vssa 10f
cw_nline3 nline3 vssa 10f
cw_pline4 pline4 vssa 10f
cw_nline4 nline4 vssa 10f
cw_pline5 pline5 vssa 10f
cw_nline5 nline5 vssa 10f
cw_pline6 pline6 vssa 10f
cw_nline6 nline6 vssa 10f
cw_pline7 pline7 vssa 10f
cw_nline7 nline7 vssa 10f
cw_topp topp vssa 20f
cw_topn topn vssa 20f
cw_p1 p1 vssa 20f
cw_p1b p1b vssa 20f
cw_p1d p1d vssa 20f
cw_p1db p1db vssa 20f
cw_p2 p2 vssa 20f
cw_p2b p2b vssa 20f
cw_p2d p2d vssa 20f
cw_p2db p2db vssa 20f
.ends dac1
