* modulator bench board

* simulator options of every whole-modulator deck
* KLU and reltol 2e-3 for speed. Gear integration, because the trapezoidal rule rang on the logic
* nodes and flipped latches. No device bypass: a bypassed device keeps its old charge, and the
* floating summing nodes of integ1 lost about 0.35 % of y1 a cycle, a 1 % gain error in mod_dc.
.option reltol=2e-3 klu bypass=0 method=gear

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

* two phases, 185 ns high with 10 ns gaps
vphi1 phi1_source 0 pulse(0 {vdd} 2n 1n 1n 183n 390.625n)
rphi1 phi1_source phi1 100
vphi2 phi2_source 0 pulse(0 {vdd} 197.3125n 1n 1n 183n 390.625n)
rphi2 phi2_source phi2 100

* breakpoints every 1.5 ns while the flash latches decide
* The latches decide 32 to 45 ns after phi1 rises (lclk over the corners, phases_timing), on nodes
* whose charge lies below ngspice's charge tolerance, and a single time step across a decision left
* them in a random state. After each breakpoint ngspice restarts with a tenth of the spacing, so the
* steps stayed under 0.8 ns from 28 to 49 ns. Spacings of 1 and 1.5 ns gave the same levels in
* 14-cycle runs at tt and ss_cold, apart from the first decision after reset, which is taken on a
* y2 of zero; without breakpoints levels disagreed with y2 by up to 400 mV.
* The source drives only its own resistor.
vdecide decide 0 pwl(0 0 28n 0m 29.5n 1m 31n 0m 32.5n 1m 34n 0m 35.5n 1m 37n 0m 38.5n 1m 40n 0m
+ 41.5n 1m 43n 0m 44.5n 1m 46n 0m 47.5n 1m 49n 0m 390.625n 0) r=0
rdecide decide 0 1k

* reset for four cycles, released in the gap before a phase 1
vrst rst_source 0 pwl(0 {vdd} 1.5575u {vdd} 1.5585u 0)
rrst rst_source rst 100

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
