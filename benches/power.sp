power whole modulator with the randomizer on standard cells
.include cells/integ1.spice
.include cells/integ2.spice
.include cells/flash.spice
.include cells/dac1.spice
.include cells/baftrim.spice
.include benches/modulator_board.inc
.include $ROOT/build/gates/randomizer_gates.spice

* logic supply of its own, so its share can be told apart
vddl vddl_source 0 {vdd}
rddl vddl_source vddl 0.5
cddl vddl 0 1n

* randomizer on (mode = 01), clocked like phi1
vmode1 mode1 0 0
vmode0 mode0 0 {vdd}
vlogic_clock logic_clock_source 0 pulse(0 {vdd} 2n 1n 1n 183n 390.625n)
rlogic_clock logic_clock_source logic_clock 100
xlogic vddl 0 logic_clock rst mode1 mode0 sel11 sel10 sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0 randomizer_gates

* quiet input at vcm
vinp inp_source 0 {vdd/2}
rinp inp_source inp 100
vinn inn_source 0 {vdd/2}
rinn inn_source inn 100

* run with the logic clocked, then again with its clock held low
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vdda) i(vddd) i(vddl)
tran 10n 9.5u 0 20n
wrdata power_running.txt i(vdda) i(vddd) i(vddl)
alter @vlogic_clock[pulse] = [ 0 0 2n 1n 1n 183n 390.625n ]
tran 10n 9.5u 0 20n
wrdata power_stopped.txt i(vdda) i(vddd) i(vddl)
.endc
.end
