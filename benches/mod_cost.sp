mod_cost sixteen cycles of the whole modulator
.include cells/integ1.spice
.include cells/integ2.spice
.include cells/flash.spice
.include cells/dac1.spice
.include cells/baftrim.spice
.include benches/modulator_board.inc
.include benches/randomizer_cosim.inc

* differential DC input around vcm through the source's 100 ohm
vinp inp_source 0 {vdd/2 + 0.025}
rinp inp_source inp 100
vinn inn_source 0 {vdd/2 - 0.025}
rinn inn_source inn 100

* four reset cycles and twelve more, timed
.control
save v(t6) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0) v(xdut.y1p) v(xdut.y1n)
tran 10n 6.25u 0 20n
rusage all
.endc
.include benches/decision_check.inc
.end
