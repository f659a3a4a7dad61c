mod_sine whole modulator with a -6 dBFS, 20 kHz sine
.include cells/integ1.spice
.include cells/integ2.spice
.include cells/flash.spice
.include cells/dac1.spice
.include cells/baftrim.spice
.include benches/modulator_board.inc
.include benches/randomizer_cosim.inc

* 0.5012 V differential peak, two whole periods in the 256 fitted cycles
vinp inp_source 0 sin({vdd/2} 0.2506 20k)
rinp inp_source inp 100
vinn inn_source 0 sin({vdd/2} -0.2506 20k)
rinn inn_source inn 100

* four reset cycles, four to settle, 256 fitted
.control
save v(t6) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0) v(xdut.y1p) v(xdut.y1n) v(inp) v(inn)
tran 10n 103.125u 0 20n
set wr_singlescale
set wr_vecnames
wrdata modulator.txt v(t6) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0) v(xdut.y1p) v(xdut.y1n) v(inp) v(inn)
rusage all
.endc
.include benches/decision_check.inc
.end
