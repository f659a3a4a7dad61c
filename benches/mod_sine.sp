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
+ v(sel11) v(sel10) v(sel9) v(sel8) v(sel7) v(sel6) v(sel5) v(sel4) v(sel3) v(sel2) v(sel1) v(sel0)
+ v(xdut.xdac1.xunit6.bp) v(xdut.xdac1.xunit6.bn)
tran 10n 103.125u 0 20n
set wr_singlescale
set wr_vecnames
wrdata modulator.txt v(t6) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0) v(xdut.y1p) v(xdut.y1n) v(inp) v(inn)

* write the selects and unit 6's drive of the 24 cycles after reset
* ngspice keeps a saved node for the whole run, so the record takes only the window from a cut-out
* plot, and the deck returns to the whole run for the latch clock check.
set whole_run = $curplot
let cut-tstart = 1.5625u
let cut-tstop = 10.9375u
cutout v(t6) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0)
+ v(sel11) v(sel10) v(sel9) v(sel8) v(sel7) v(sel6) v(sel5) v(sel4) v(sel3) v(sel2) v(sel1) v(sel0)
+ v(xdut.xdac1.xunit6.bp) v(xdut.xdac1.xunit6.bn)
wrdata selects.txt v(t6) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0)
+ v(sel11) v(sel10) v(sel9) v(sel8) v(sel7) v(sel6) v(sel5) v(sel4) v(sel3) v(sel2) v(sel1) v(sel0)
+ v(xdut.xdac1.xunit6.bp) v(xdut.xdac1.xunit6.bn)
setplot $whole_run
rusage all
.endc
.include benches/decision_check.inc
.end
