power whole modulator with the randomizer in d_cosim
.include cells/integ1.spice
.include cells/integ2.spice
.include cells/flash.spice
.include cells/dac1.spice
.include cells/baftrim.spice
.include benches/modulator_board.inc
.include benches/randomizer_cosim.inc

* quiet input at vcm
vinp inp_source 0 {vdd/2}
rinp inp_source inp 100
vinn inn_source 0 {vdd/2}
rinn inn_source inn 100

.control
set wr_singlescale
set wr_vecnames
save i(vdda) i(vddd)
tran 10n 9.5u 0 20n
wrdata power.txt i(vdda) i(vddd)
rusage all
.endc
.include benches/decision_check.inc
.end
