power_logic randomizer on standard cells
.include $ROOT/build/gates/randomizer_gates.spice
.include benches/body_off.inc

* KLU and a looser tolerance, because the logic's share is a small part of the total
.option reltol=1e-3 klu

* logic supply
vddl vddl_source 0 {vdd}
rddl vddl_source vddl 0.5
cddl vddl 0 1n

* phi1 and rst as the modulator bench drives them, randomizer on (mode = 01)
.include benches/logic_clocks.inc
vmode1 mode1 0 0
vmode0 mode0 0 {vdd}
xlogic vddl 0 phi1 rst mode1 mode0 sel11 sel10 sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0 randomizer_gates

* each select drives eight switch gates of the butterfly (four 0.42 um nfets and four 0.84 um
* pfets, about 9 fF), the input of its complementing inverter (about 2.3 fF) and its wire
* (about 13 fF)
csel11 sel11 0 25f
csel10 sel10 0 25f
csel9 sel9 0 25f
csel8 sel8 0 25f
csel7 sel7 0 25f
csel6 sel6 0 25f
csel5 sel5 0 25f
csel4 sel4 0 25f
csel3 sel3 0 25f
csel2 sel2 0 25f
csel1 sel1 0 25f
csel0 sel0 0 25f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vddl) v(sel0) v(sel11)
tran 1n 9.5u 0 20n
wrdata power_logic.txt i(vddl) v(sel0) v(sel11)
rusage all
.endc
.end
