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

* four reset cycles, 12 to settle, 256 fitted
.control
set num_threads=1
* ngspice cuts trtol to 1 when XSPICE devices are present, which tripled the time points.
* 14, twice ngspice's default: every decision lies inside the bench's breakpoint window, and the
* settled charges do not depend on the step; 28 changed a decision in a 14-cycle run at tt.
set xtrtol=14
save v(t6) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0) v(xdut.y1p) v(xdut.y1n) v(inp) v(inn)
tran 10n 106.25u 0 20n
set wr_singlescale
set wr_vecnames
wrdata modulator.txt v(t6) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0) v(xdut.y1p) v(xdut.y1n) v(inp) v(inn)
.endc
.end
