* modulator bench board

* simulator options of every whole-modulator deck
* KLU and reltol 2e-3 for speed. Gear integration, because the trapezoidal rule rang on the logic
* nodes and flipped latches. No device bypass: a bypassed device keeps its old charge, and the
* floating summing nodes of integ1 lost about 0.35 % of y1 a cycle, a 1 % gain error in mod_dc.
.option reltol=2e-3 klu bypass=0 method=gear

.control
set num_threads=1

* ngspice cuts trtol to 1 when XSPICE devices are present, which tripled the time points.
* 14, twice ngspice's default: every decision lies inside the bench's breakpoint window, and the
* settled charges do not depend on the step; 28 changed a decision in a 14-cycle run at tt.
set xtrtol=14
.endc
.include benches/body_off.inc

* place the decision breakpoints on this run's own latch clock
* lclk moves by tens of ps within a run, so a run of two cycles finds its edges, and breakpoints
* then cover the decision from 4.5 ns before lclk rises to 4.5 ns after, and the latches' reset
* every 0.25 ns from 0.75 ns before lclk falls to 0.75 ns after. A single step of 0.7 ns across that
* reset at ss_hot left one SR latch at its balance point, which long steps then held for a whole
* phase 2, and steps of 0.56 ns between breakpoints 1.5 ns apart moved SR latches to their other
* state as the StrongARM reset (2 edges of t in phase 2 in 640 cycles at ss_hot; none in the run
* that had them with 0.5, 0.375 or 0.25 ns, which cost 3, 4 and 7 % more iterations there).
* benches/decision_check.inc, at the end of the run, makes sure that lclk stayed there.
.control
save v(xdut.lclk)
let first_run = 620n
print first_run
tran 0.5n $&first_run 0 20n
meas tran lclk_edge when v(xdut.lclk)=0.9 rise=2
meas tran lclk_reset when v(xdut.lclk)=0.9 fall=2
set decision_edge = $&lclk_edge
set reset_edge = $&lclk_reset
let window = lclk_edge - 390.625n - 2.25n - 4.5n
let w0 = window
let w1 = window + 1.5n
let w2 = window + 3n
let w3 = window + 4.5n
let w4 = window + 6n
let w5 = window + 7.5n
let w6 = window + 9n
let r0 = lclk_reset - 390.625n - 2.25n - 0.75n
let r1 = r0 + 0.25n
let r2 = r0 + 0.5n
let r3 = r0 + 0.75n
let r4 = r0 + 1n
let r5 = r0 + 1.25n
let r6 = r0 + 1.5n
alter @vdecide[pwl] = [ 0 0 $&w0 0 $&w1 1m $&w2 0 $&w3 1m $&w4 0 $&w5 1m $&w6 0 $&r0 1m $&r1 0 $&r2 1m $&r3 0 $&r4 1m $&r5 0 $&r6 1m 390.625n 0 ]
echo decision breakpoints from $&w0 s and reset breakpoints from $&r0 s after phi1
.endc

* supplies
vdda vdda_source 0 {vdd}
rdda vdda_source vdda 0.5
cdda vdda 0 1n
vddd vddd_source 0 {vdd}
rddd vddd_source vddd 0.5
cddd vddd 0 1n

* references through the reference buffer's output impedance, off-chip decoupling
vrefp refp_source 0 {vdd/2 + 4/7}
rrefp refp_source refp 50
crefp refp 0 100p
vrefn refn_source 0 {vdd/2 - 4/7}
rrefn refn_source refn 50
crefn refn 0 100p
vvcm vcm_source 0 {vdd/2}
rvcm vcm_source vcm 50
cvcm vcm 0 100p

* two phases, 185 ns high with 10 ns gaps; phi1 and rst come from logic_clocks.inc
* phi2 has phi1's 0.5 ns edges and crosses mid-supply at 197.8 and 381.8 ns of each cycle.
.include benches/logic_clocks.inc
vphi2 phi2_source 0 pulse(0 {vdd} 197.5625n 0.5n 0.5n 183.5n 390.625n)
rphi2 phi2_source phi2 100

* breakpoints while the flash latches decide
* The latches decide on nodes whose charge lies below ngspice's charge tolerance, and a single time
* step across a decision left them in a random state. After each breakpoint ngspice restarts with a
* tenth of the spacing, so 1.5 ns keeps the steps under 0.8 ns; without breakpoints levels
* disagreed with y2 by up to 400 mV. This window spans lclk at every corner (32 to 45 ns after
* phi1) and serves the two cycles that find this run's own lclk; the control block at the top of
* this file then narrows it to 9 ns around that edge and adds the latches' reset.
* The source runs from phi1's first corner, so its period adds no breakpoint, and drives only its
* own resistor.
vdecide decide 0 pwl(0 0 26n 0m 27.5n 1m 29n 0m 30.5n 1m 32n 0m 33.5n 1m 35n 0m 36.5n 1m 38n 0m
+ 39.5n 1m 41n 0m 42.5n 1m 44n 0m 45.5n 1m 47n 0m 390.625n 0) r=0 td=2.25n
rdecide decide 0 1k

* breakpoints before the delayed edges of the phases
* At ff_cold Newton failed to converge several times a cycle, 100 iterations each, on steps of 0.4
* to 1 ns across the edges of p1d and p2d, where the slow ramp of each delay node switches the
* buffers behind it. One breakpoint before p1d rises and one before p1d and p2d fall keep those
* steps short (design notes). Times run from phi1's first corner, as above.
vedges edges 0 pwl(0 0 1.35n 1m 186.65n 0m 381.85n 1m 390.625n 0) r=0 td=2.25n
redges edges 0 1k


* input zero off, every trim at mid-code 128
rzero zero 0 1k
rtrimhi trimhi vddd 1k
rtrimlo trimlo 0 1k

* modulator, its output loaded by the decimator's inputs
xdut vdda 0 vddd 0 inp inn refp refn vcm phi1 phi2 rst zero
+ sel11 sel10 sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0
+ trimhi trimlo trimlo trimlo trimlo trimlo trimlo trimlo trimhi trimlo trimlo trimlo trimlo trimlo trimlo trimlo trimhi trimlo trimlo trimlo trimlo trimlo trimlo trimlo trimhi trimlo trimlo trimlo trimlo trimlo trimlo trimlo
+ trimhi trimlo trimlo trimlo trimlo trimlo trimlo trimlo trimhi trimlo trimlo trimlo trimlo trimlo trimlo trimlo trimhi trimlo trimlo trimlo trimlo trimlo trimlo trimlo trimhi trimlo trimlo trimlo trimlo trimlo trimlo trimlo
+ t6 t5 t4 t3 t2 t1 t0
+ baftrim
ct6 t6 0 20f
ct5 t5 0 20f
ct4 t4 0 20f
ct3 t3 0 20f
ct2 t2 0 20f
ct1 t1 0 20f
ct0 t0 0 20f
