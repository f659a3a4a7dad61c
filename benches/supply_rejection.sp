* supply_rejection steps on vdda, vddd, vssa and the input into dac1 and integ1
.include cells/dac1.spice
.include cells/integ1.spice
.include cells/integ2.spice

* KLU, the faster of ngspice's two direct solvers here; the deck runs only transients
* Keep reltol at 1e-4 (from the configuration). With 3e-4 the change of y1 per cycle wandered by up
* to 14 uV at ss_cold with no disturbance.
* Use Gear with device bypass off. The default trapezoidal rule rings from one time point to the
* next on the switched-capacitor nodes, and with bypass on y1's change per cycle wandered by about
* 15 uV with no disturbance, a floor of about 59 dB.
.option klu method=gear bypass=0

* Each disturbance ramps over exactly one clock period, so every instant of the cycle sees an
* equal share of it, as a slow in-band tone would. A step at one instant would count a path
* that is sensitive in half of the cycle twice.
.param period=390.625n
.param supply_step=50m
.param input_step=50m

* disturbances three cycles apart from cycle 9
* A disturbance needs the cycle before it and two after it, and gets one more. Cycles 4 to 8,
* between the reset and the first step, are the quiet window that measures the floor.
.param spacing=3
.param first=9
.param vdda_at={first*period}
.param vddd_at={(first+spacing)*period}
.param vssa_at={(first+2*spacing)*period}
.param input_at={(first+3*spacing)*period}

* supplies with their package resistance and decoupling
vdda vdda_source 0 pwl(0 {vdd} {vdda_at} {vdd} {vdda_at+period} {vdd+supply_step})
rdda vdda_source vdda 0.5
cdda vdda 0 1n
vddd vddd_source 0 pwl(0 {vdd} {vddd_at} {vdd} {vddd_at+period} {vdd+supply_step})
rddd vddd_source vddd 0.5
cddd vddd 0 1n
vssa vssa_source 0 pwl(0 0 {vssa_at} 0 {vssa_at+period} {supply_step})
rssa vssa_source vssa 0.5
cssa vssa 0 1n

* references through the reference buffer's output impedance, off-chip decoupling
vrefp refp_source 0 {vdd/2+4/7}
rrefp refp_source refp 50
crefp refp 0 100p
vrefn refn_source 0 {vdd/2-4/7}
rrefn refn_source refn 50
crefn refn 0 100p
vvcm vcm_source 0 {vdd/2}
rvcm vcm_source vcm 50
cvcm vcm 0 100p

* input at the level of four lines at p, so y1 holds until the input step
vinp inp_source 0 pwl(0 {vdd/2+1/14} {input_at} {vdd/2+1/14} {input_at+period} {vdd/2+1/14+input_step/2})
rinp inp_source inp 100
vinn inn_source 0 pwl(0 {vdd/2-1/14} {input_at} {vdd/2-1/14} {input_at+period} {vdd/2-1/14-input_step/2})
rinn inn_source inn 100

* clocks with 0.5 ns edges, as on the modulator board
vphi1 phi1_source 0 pulse(0 {vdd} 2.25n 0.5n 0.5n 183.5n {period})
rphi1 phi1_source phi1 100
vphi2 phi2_source 0 pulse(0 {vdd} 197.5625n 0.5n 0.5n 183.5n {period})
rphi2 phi2_source phi2 100
xclock vddd 0 phi1 phi2 p1 p1b p1d p1db p2 p2b p2d p2db lclk phases
cload_lclk lclk 0 50f

* reset for four cycles, released in phase 1
* The op-amps start with their outputs at a common-mode rail, and their CMFB needs about four cycles.
vrst rst_source 0 pwl(0 {vdd} {4*period+50n} {vdd} {4*period+51n} 0)
rrst rst_source rst 100

* fixed lines from the logic and the flash: t3..t0 at p, no swap, input zero off
rthi thi vdda 1k
rtlo tlo vssa 1k
rlo lo 0 1k

* trim bits of every unit from the trim registers on vddd
.param bit7={floor(code/128)-2*floor(code/256)}
.param bit6={floor(code/64)-2*floor(code/128)}
.param bit5={floor(code/32)-2*floor(code/64)}
.param bit4={floor(code/16)-2*floor(code/32)}
.param bit3={floor(code/8)-2*floor(code/16)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit0={floor(code)-2*floor(code/2)}
rtrim7h trim7 vddd {bit7 ? 1k : 1T}
rtrim7l trim7 0 {bit7 ? 1T : 1k}
rtrim6h trim6 vddd {bit6 ? 1k : 1T}
rtrim6l trim6 0 {bit6 ? 1T : 1k}
rtrim5h trim5 vddd {bit5 ? 1k : 1T}
rtrim5l trim5 0 {bit5 ? 1T : 1k}
rtrim4h trim4 vddd {bit4 ? 1k : 1T}
rtrim4l trim4 0 {bit4 ? 1T : 1k}
rtrim3h trim3 vddd {bit3 ? 1k : 1T}
rtrim3l trim3 0 {bit3 ? 1T : 1k}
rtrim2h trim2 vddd {bit2 ? 1k : 1T}
rtrim2l trim2 0 {bit2 ? 1T : 1k}
rtrim1h trim1 vddd {bit1 ? 1k : 1T}
rtrim1l trim1 0 {bit1 ? 1T : 1k}
rtrim0h trim0 vddd {bit0 ? 1k : 1T}
rtrim0l trim0 0 {bit0 ? 1T : 1k}

* bias, dac1, integ1 and the next stage
xbias vdda vssa ib1 ib2 vcmi bias
xdac vdda vssa vddd 0 inp inn refp refn vcm vcmi topp topn lo p1 p1b p1d p1db p2 p2b p2d p2db
+ tlo tlo tlo thi thi thi thi
+ lo lo lo lo lo lo lo lo lo lo lo lo
+ trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ dac1
cw_topp topp vssa 60f
cw_topn topn vssa 60f
xint vdda vssa topp topn y1p y1n vcm vcmi ib1 p1 p1b p2 p2b rst integ1
cw_y1p y1p vssa 40f
cw_y1n y1n vssa 40f
* integ2 held in reset
* With its fixed code y2 would run to a rail within a few cycles and saturate ota2. In reset y2
* sits at vcm, while Cs2 still samples y1 each phase 1 as in the modulator.
vrst2 rst2 0 {vdd}
xnext vdda vssa y1p y1n y2p y2n refp refn vcm vcmi ib2 tlo tlo tlo thi thi thi thi
+ p1 p1b p1d p1db p2 p2b p2d p2db rst2 integ2

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(y1p) v(y1n) v(y2p) v(y2n) v(p2) v(rst) v(vdda) v(vddd) v(vssa) v(inp) v(inn)
echo "supply_rejection: transient of 21 cycles"
tran 0.5n 8203.125n 0 20n
wrdata rejection.txt v(y1p) v(y1n) v(y2p) v(y2n) v(p2) v(rst) v(vdda) v(vddd) v(vssa) v(inp) v(inn)
rusage all
.endc
.end
