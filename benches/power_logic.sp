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
vphi1 phi1_source 0 pulse(0 {vdd} 2.25n 0.5n 0.5n 183.5n 390.625n)
rphi1 phi1_source phi1 100
vrst rst_source 0 pwl(0 {vdd} 1.5575u {vdd} 1.5585u 0)
rrst rst_source rst 100
vmode1 mode1 0 0
vmode0 mode0 0 {vdd}
xlogic vddl 0 phi1 rst mode1 mode0 sel11 sel10 sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0 randomizer_gates

* each select drives a butterfly select buffer and its wire
csel11 sel11 0 15f
csel10 sel10 0 15f
csel9 sel9 0 15f
csel8 sel8 0 15f
csel7 sel7 0 15f
csel6 sel6 0 15f
csel5 sel5 0 15f
csel4 sel4 0 15f
csel3 sel3 0 15f
csel2 sel2 0 15f
csel1 sel1 0 15f
csel0 sel0 0 15f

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
