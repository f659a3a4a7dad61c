# Design notes

Each entry is a design failure met while building baftrim, with its cause and the fix taken.

## Simulation cost of the whole modulator

The whole modulator had 1,184 MOSFETs in its first landing: dac1 with its butterfly about 730, the flash 189, integ2 152, integ1 59, the phases block 39 and the bias 13. A clock cycle costs a few hundred time points, about four Newton iterations each, and at every iteration every device is evaluated, so the cost goes as devices times iterations. The first plan allowed 6 s of CPU a clock cycle at ss_cold. Each figure in the first table is from a 16-cycle run at ss_cold from rst, the deck of `make cost` (bench mod_cost, a copy of mod_dc with 0.05 V in and a shorter transient) with the settings of its row.

| Attempt | Time points a cycle | Seconds a cycle | Latch decisions |
|---|---|---|---|
| SPARSE, reltol 1e-4, Icarus in d_cosim (2 cycles) | about 1,350 | about 75 | not checked |
| KLU, device bypass, reltol 1e-3, Icarus | 522 | 17 | not checked |
| KLU, bypass, reltol 1e-3, Verilator, xtrtol 7 | 206 | 7.0 | 21 wrong of 112 at tt |
| as above, reltol 2e-3 | 146 | 5.4 | wrong in 11 of 16 cycles at tt |
| Gear, reltol 2e-3 | not timed | | 9 wrong of 112 at tt |
| Gear, reltol 1e-3 | 335 | 11.4 | 1 wrong of 112 at tt (37 mV input) |
| Gear, reltol 2e-3, breakpoints every 0.5 ns in the decision window | 510 | 13.5 | 1 of 112 at tt, under 1 mV input |
| Gear, reltol 2e-3, breakpoints every 1 ns in the decision window | 343 | 10.1 | 1 of 112 at tt, under 1 mV input |
| as above without device bypass, xtrtol 14 | 237 | 12.2 | not checked |
| as above with breakpoints every 1.5 ns from 28 to 49 ns (kept) | 188 | 8.3 | same levels as with 1 ns in 14 cycles at tt and ss_cold |

The kept settings cost 8.3 s a cycle at ss_cold (make cost, timed while three other simulations shared the machine), over the 6 s that the plan allows, so CI runs longer than its 30 to 45 minute aim. In the run without bypass, 75 % of the time went into evaluating devices (147 of 198 s), at about 4 Newton iterations a time point; half of the time points fall in the decision window. Tolerances do not move it: reltol 3e-3 and 4e-3 gave the same time points and iterations within 3 % (14-cycle scratch runs at ss_cold). What is left is the number of devices, about 1,250 MOSFETs evaluated at every iteration.

- **Device bypass broke charge conservation.** With bypass on, ngspice skips a device whose terminal voltages moved less than its tolerance and keeps its old charge. The summing nodes of integ1 float in phase 1 while y1 is kicked by integ2's sampling, and each Cint1 lost about 3.5 mV of its differential charge a cycle at y1 = 0.88 V, a leak of 0.35 % of y1 a cycle. In the second-order loop y1 averages about the input, so the leak became a compressive gain error of about 1 %: mod_dc read 0.85 % at -0.6 and 0.85 V at tt. Found in scratch copies of mod_dc at 0.85 V that saved the summing nodes (14 to 20 cycles at tt); without bypass the charge of each Cint1 held within 0.2 mV through phase 1. The mod benches run with bypass off.

CI needed 18 whole-modulator runs: mod_dc at three inputs at each of the four corners and four mismatch samples at tt (16 runs of 164 cycles), mod_sine (272 cycles) and power (two runs of 24 cycles). In the CI run of 2026-12-21 on a clean clone of commit 3da09ae, eight at a time on the machine's eight cores, a mod_dc run took 26 to 27 minutes at tt, ss_cold and ss_hot, and about 54 minutes at ff_cold, where some scratch runs shared the machine; mod_sine took 43 minutes. That run was stopped after 105 minutes, before its last mismatch runs; the CI of commit 3f8cce1 on a clean clone took 76 minutes with the machine to itself. CI's earlier run with device bypass on took 93 minutes. Further attempts, each a 14-cycle scratch copy of mod_dc at 0.85 V, alone or four at a time:

| Attempt | Effect | Kept |
|---|---|---|
| ff_cold against tt | 8.6 Newton iterations a time point against 5.0, 1.8 times the time; static runs with the phases held (3 us) showed no difference, and dac1 alone (dac1_route) took the same time at both corners. The ff process at 27 C took 5.3 iterations a point, ff_cold at 1.8 V 6.9: the cold temperature with the fast process sets it | the device or node is not found |
| bypass on with reltol 2e-4 and xtrtol 140 (the same truncation tolerance) | faster at ff_cold, but Cint1 still lost 0.9 mV a cycle in phase 1 | no |
| abstol 1e-9 and vntol 1e-4 | 1 to 4 % fewer iterations | no |
| xtrtol 28 | 9 to 12 % less time, rejected time points at ff_cold from 501 to 173; one level changed at tt, not checked further | no |
| trapezoidal rule at ff_cold | 20 % less time; the rule flipped latches before the breakpoints were added | no |
| maximum step 100 ns instead of 20 ns | 3 % fewer time points | no |
| breakpoints every 2 ns from 29 to 49 ns | 12 % fewer time points; at ff_cold two levels disagreed with y2 by 35 and 57 mV where 1.5 ns agreed | no |
| no breakpoints, chgtol 1e-15 or 1e-16 | no faster at ff_cold (more iterations a point), and wrong levels | no |

- **XSPICE cut the time step.** ngspice lowers the truncation tolerance trtol from 7 to 1 for the whole circuit as soon as any XSPICE device is present, so the d_cosim randomizer tripled the time points of every analog node. The mod benches `set xtrtol=7`, which keeps ngspice's default for the analog circuit.
- **Icarus hung in d_cosim.** Two runs with the Icarus co-simulator stopped for good with both threads asleep, one of them when xtrtol was raised. The randomizer is built for d_cosim with Verilator (ngspice's vlnggen), and the same deck ran to its end.
- **The solver dominated.** SPARSE spent as long factoring as evaluating devices. KLU and device bypass halved the cost of an iteration. KLU is used in transient runs only, because it breaks .noise.
- **Trapezoidal ringing flipped latches.** With the trapezoidal rule the logic nodes rang from one time point to the next, and SR latches in the flash changed state in the middle of phase 2. The mod benches use Gear integration.
- **Time steps jumped over the flash decisions.** With loose tolerances a single step of 6 ns crossed the whole rise of lclk and the latches' regeneration, and comparators with 100 to 200 mV at their inputs came out wrong in about 10 % of decisions (scratch copies of mod_dc that saved the flash's inputs, 16 cycles after reset at tt, 112 decisions, not kept in the project). The charge on the latch nodes lies below ngspice's charge tolerance, so its error estimate does not see the decision. A tighter chgtol, a lower xtrtol or a tighter reltol each fixed it at higher cost. The benches keep reltol 2e-3 and place breakpoints every 1 ns from 26 to 51 ns after each phi1, where lclk rises at every corner (32 to 45 ns), after which the one decision of 112 at tt that differed from its input's sign had under 1 mV at that input. Later, with bypass off, breakpoints every 1.5 ns from 28 to 49 ns gave the same levels as every 1 ns in 14-cycle runs at tt and ss_cold (apart from the first decision after reset, taken on a y2 of zero) with a fifth fewer time points, and are kept. A smooth window source in place of the breakpoints let steps of 6 ns through and changed levels.

### Second round

CI aims at 3.5 CPU-hours of simulation, so that it ends within 120 minutes on two cores: about 3.4 s of CPU a cycle at tt, with ff_cold no dearer. Each lever below was judged with scripts/check_decisions.py on 28-cycle scratch copies of mod_cost at 0.45 V at the corners named: every flash decision against the differential sampling-plate voltage at its latch clock (none may disagree by more than the 16 mV of the threshold row, and no comparator's ones and zeros may overlap), and the change of the voltage across integ1's integrating capacitors from the end of phase 2 to 195 ns. Iteration counts do not depend on the load on the machine. CPU seconds do, by up to 1.6 times over one day here, so CPU is only compared between runs made side by side.

| Lever | Effect | Evidence | Kept |
|---|---|---|---|
| Body resistors off (rbodymod = 0 on every MOSFET, named from the run's own expanded netlist, benches/body_off.inc) | equations 6,995 to 3,443; CPU 0.87 at tt, 0.89 at ss_cold, 0.94 at ff_cold, iterations within 2 % | no decision wrong or overlapping at the three corners; the same codes at ss_cold with y1 within 10 uV; at tt and ff_cold the first decision after reset, a tie on y2 = 0, went the other way | yes |
| Sampling enable and trim clear shared by the eight units (cells/dac_control.spice, drivers eight and four times the per-unit gates) | 1,184 to 1,114 MOSFETs | dac_trim at tt (9.76 sigma, no bit error), switch_ron at ss_cold (1,985 and 2,231 ohm, as before) and dac1_route at tt (no route error) rerun with `signoff sim` | yes |
| A breakpoint inside each falling ramp of phi1 and phi2 and one before p1d and p2d fall | ff_cold iterations -37 %, tt +7 % (16-cycle runs) | decisions as above | yes |
| One inside the rising ramp of phi1 and one before p1d rises | ff_cold -13 %, tt +3 % | decisions as above | yes |
| Breakpoints every 0.5 ns from 186 to 191 ns and from 381.3 to 386.3 ns | ff_cold -28 %, tt +30 % | | no |
| itl4 = 20 | the same iterations: ngspice keeps its limit of 100 | | no |
| Decision breakpoints over 9 ns around the run's own lclk, found by a first run of 480 ns (620 ns once the reset breakpoints below were added), in place of 28 to 49 ns | about -8 % at tt, with 1.2 cycles added by the first run | no decision wrong or overlapping at tt, ss_cold, ss_hot and ff_cold; the run fails if lclk moves 1.5 ns from where the window was placed (benches/decision_check.inc), and it moved 11 to 59 ps | yes |
| The same from 3 ns before lclk | at ff_cold a decision 11.5 mV below its threshold came out 1 (overlap 7.6 mV) | | no |
| Trapezoidal rule with the kept breakpoints | iterations -15 to -21 % | at tt a comparator's ones and zeros overlapped by 6.5 mV, and integ1's step at the end of phase 1 read 0.4 to 1.3 times its value with Gear | no |
| Settle 4 cycles after rst instead of 32 | mod_dc 164 to 136 cycles, mod_sine 272 to 264 | in the ideal loop the worst 128-cycle mean error over -0.9 to 0.9 V is steady from the third cycle (3.2 mV after 4 cycles, 3.5 after 32), and at the three DC inputs 4 and 32 cycles give the same errors, 0.45, 0.89 and 0.45 mV (tests/test_meancode.py) | yes |
| Logic's power from a run of its own | power is one 24-cycle run of the modulator with the randomizer in d_cosim, plus the randomizer's 131 standard cells alone on the same phi1 and rst (56 s), in place of two 24-cycle runs of both | logic 0.0032 mW against 0.0030 mW, total 1.2214 mW against 1.22 mW (signoff sim of power at tt) | yes |

- **integ1 steps at the end of phase 1.** The voltage across Cint1 holds through phase 1 (0.01 mV per volt of y1 up to 185 ns) and then steps by about -0.6 mV per volt of y1 in the 10 ns in which p1 and p1d fall, at every corner. With the kept breakpoints it reads -0.69 to -0.72 mV/V at tt, against -0.56 mV/V with the first landing's steps and -0.67 mV/V with breakpoints every 0.25 ns from 183 to 189 ns, so the longer steps under-read a real step. It leaks about 0.07 % of y1 a cycle, within the DC row, and is left to the circuit work on integ1.
- **An SR latch held at its balance point.** In the CI run of commit 9029009, mod_dc at ss_hot and 0.05 V failed: in cycle 41 after reset t4 sat at 1.197 V through the whole of phase 2, where the post script found no logic level. One time step of 0.73 ns (203.64 to 204.37 ns) crossed the fall of lclk, when the StrongARM resets and its SR latch must hold. The solver left the latch near its balance point, and the long steps that followed held it there, as an implicit method does with an unstable equilibrium when its steps are long against the latch's time constant. Two breakpoints 0.75 ns either side of lclk's fall, found by the same first run as the decision window, keep the steps across the reset short.
- **SR latches flipped as the StrongARM reset.** mod_post now counts the edges of t[6:0] outside the decisions (30 to 60 ns into a cycle). At ss_hot and 0.05 V, with mismatch sample 4 (signoff sim, 2026-12-23), t3 flipped back to its previous value 205.3 ns into cycles 52 and 86 after reset, in phase 2, where DAC2 and the butterfly use it; the nominal run and samples 1 to 3 had none (640 cycles in all). A scratch copy of mod_cost at ss_hot without the randomizer showed the same in t1, with oa at 0 V and ob at vdda just before the reset, a latched StrongARM that no input can turn. The step across the reset was 0.56 ns between breakpoints 1.5 ns apart, and as oa rose within it the solver moved the SR latch to its other state. The reset breakpoints now come every 0.25 ns over the same 1.5 ns. On sample 4's run none of t's edges lies outside the decisions with 0.25, 0.375 or 0.5 ns, at 943.7, 919.0 and 907.6 iterations a cycle against 880.8; the shortest is kept. A copy of mod_cost at ss_hot with at most 1 ns steps, without the randomizer, had no such edge in its 11 cycles. Rows code_held, code_held_mismatch and code_held_sine judge it in every whole-modulator run. In the CI run of commit 7bd39c9 (2026-12-23) no whole-modulator run had such an edge, a cycle took about 6 % more iterations than in that of 341a671 (tt 911 to 979 against 855 to 917), and dc_code read 0.045 % at -0.6 V at ss_hot against 0.27 % before, with 0.31 % at 0.05 V at ss_cold now the worst; whether the earlier figure carried flipped decisions was not checked.
- **The narrow window needs its own lclk.** lclk rises 33.9 ns after the cycle starts at ff_cold, 38.3 ns at ss_cold and 40.1 ns at tt, and the first edge after the operating point comes 1.4 ns later than the rest, so the window is placed on the second edge.

Side by side with the first landing's deck, `make cost` (16 timed cycles at 0.05 V) gave, in CPU seconds a simulated cycle:

| Corner | First landing | Kept settings | Iterations, first landing and kept |
|---|---|---|---|
| tt | 6.59 | 5.52 | 14,476 and 16,471 |
| ss_cold | 5.51 | 5.00 | 14,480 and 17,204 |
| ff_cold | 12.13 | 5.56 | 28,093 and 18,963 |

The kept settings include the 1.2-cycle run that places the window in their cycle count; these runs came before the reset breakpoints, which added 3 % of iterations at tt (16,471 to 16,985) and gave 6.44 s against 7.09 s for the first landing's deck at ss_cold, side by side an hour later. `make cost` alone on the machine, right after, gave 6.82, 7.86 and 7.56 s a simulated cycle at tt, ss_cold and ff_cold, which shows how far the machine's speed moves. ff_cold now costs what tt costs. At tt a cycle is 0.84 of the first landing's, well short of the 0.5 that 3.4 s needs: the extra breakpoints take back much of what the lighter devices save, and what is left is about 1,100 MOSFETs at 4.4 iterations a time point and about 230 time points a cycle.

In the CI run of 2026-12-21 on a clean clone of commit 3748864, eight runs at a time on eight cores, the whole-modulator runs cost, from each run's rusage:

| Run | Corner | Cycles simulated | CPU s | s a cycle |
|---|---|---|---|---|
| mod_dc -0.6, 0.05, 0.85 V | tt | 137.6 each | 988, 920, 1026 | 6.7 to 7.5 |
| mod_dc 0.05 V, mismatch samples 1 to 4 | tt | 137.6 each | 1014, 1043, 967, 954 | 6.9 to 7.6 |
| mod_dc -0.6, 0.05, 0.85 V | ss_cold | 137.6 each | 1047, 1024, 983 | 7.1 to 7.6 |
| mod_dc -0.6, 0.05, 0.85 V | ss_hot | 137.6 each | 957, 966, 1005 | 7.0 to 7.3 |
| mod_dc -0.6, 0.05, 0.85 V | ff_cold | 137.6 each | 1137, 1145, 1194 | 8.3 to 8.7 |
| mod_sine | tt | 265.6 | 1872 | 7.0 |
| power, modulator and logic | tt | 25.9 and 24.3 | 199 and 72 | 7.7 |

The 18 runs took 5.1 CPU-hours and the block benches about 0.5 more (from each run's wall time, since their decks print no rusage). `.ci/run` prints the CPU of all that it ran: 334.5 minutes of user time and 1.5 of system time, 5.6 CPU-hours, over the 5 CPU-hours bar and the 3.5 aimed at, and listed in signoff/pending (cycle_cost). Runs made alone or two at a time took 0.75 to 1.05 times the CPU a cycle of these, depending on the hour. CI took 50 minutes, of which signoff's spec step took 49.

### Third round

Every count below is from the 16-cycle deck of `make cost` at 0.05 V (transient iterations as ngspice's rusage prints them, the first run that places the windows included), made in scratch copies of its run folder under the start-up file that signoff writes (ngbehavior=hsa; without it the counts differ by up to 5 %, and the few runs made that way are marked). Iterations do not depend on the machine; CPU seconds do.

**Where the iterations go.** ngspice can stop a transient (`stop when time > T`), advance it one accepted time point at a time (`step`) and print the running count of iterations (`rusage totiter`), which gives the iterations of every time point of a cycle. At tt, with the deck of the second round, a cycle took about 1,050 iterations on 194 points: about 200 in each of the five edge regions of the phases (phi1 rising, phi1 falling with p1d, phi2 rising with lclk's fall, phi2 falling with p2d), 200 to 300 in the decision window, and 45 in the two flat stretches; one point of 108 iterations in five cycles, in the decision window. At ff_cold with the edge breakpoints removed, seven points a cycle took 106 to 210 iterations: 0.6 ns into phi1's falling ramp (p1 switching), 0.7 ns into phi2's falling ramp (p2), 0.4 ns into phi1's rising ramp, two as p1d falls and two as p2d falls. Before each, the accepted steps had grown to 0.3 to 0.5 ns, so the step that failed, twice as long, spanned a switching edge; at p1d and p2d the shorter retry failed as well (210 iterations).

**Why a MOSFET costs more here.** The phases block alone (39 MOSFETs, with its loads as in phases_timing) spends 3.0 us of load time an iteration and MOSFET; the whole modulator 5.9 us. The kit's models set each device's sheet resistance from its own width and finger count, so ngspice keeps a copy of the model card for every one of the 1,114 MOSFETs, and the likely cause is that an iteration then reads tens of megabytes of model data. It was not tested further, and the model files are the kit's. Eight copies of the tt deck run at once took 146 to 150 s of CPU each against 154 s alone, so the CPU of CI does not depend on how many runs share the machine; it moves with the hour (the same deck took 5.7 and 4.4 s a cycle at tt, alone, a few minutes apart).

| Change | tt | ff_cold | Kept |
|---|---|---|---|
| second round's deck: 1 ns phase edges, six edge breakpoints | 17,054 | 19,786 | reference |
| no edge breakpoints | 14,295 (no hsa, against 16,868) | 38,115 | no |
| no edge breakpoints, the phases block's first inverters halved (slower p1, p1d, p2, p2d) | 14,178 | 25,337 | no |
| the same with them doubled, six edge breakpoints | | 33,295 (no hsa, against 18,764) | no |
| no edge breakpoints, output drivers of the phases halved | | 33,322 | no |
| no edge breakpoints, MIM capacitors in place of the PMOS gate capacitors of the delays (a diagnostic) | | 34,524 | no |
| two breakpoints 0.8 ns before this run's own p1d and p2d falls (found by the first run), or four with the rises | 15,244 and 16,448 | 31,330 and 32,481 | no |
| only the fixed breakpoints before p1d and p2d fall | 14,802 | 28,728 | no |
| the falling-edge four only | 16,335 (no hsa) | 22,521 | no |
| decision window of four breakpoints 3 ns apart over the same 9 ns | 16,172 (no hsa) | 20,628 | no |
| decision window of five 2.25 ns apart | 16,355 (no hsa) | | no |
| maximum step 40 ns instead of 20 ns | 16,585 (no hsa); with the 0.5 ns edges below, 15,853 against 15,809 | with the 0.5 ns edges, 17,653 against 18,530 | no: lclk's slip over the run grew to 0.27 and 0.31 ns |
| abstol 1e-10, abstol 1e-9, vntol 1e-4 | -1.5, +1.0 and -3.0 % (no hsa) | | no |
| phase edges of 0.5 ns, six edge breakpoints | 17,605 | 21,640 | no |
| phase edges of 0.5 ns, breakpoints before p1d rises and before p1d and p2d fall | 15,809 | 18,530 | yes |
| the same with 0.25 ns edges | 16,947 | 18,816 | no |
| the same with 0.5 ns edges and only the two falling breakpoints | 15,776 | 19,351 | no |
| the same, the breakpoint sources timed from phi1's new first corner (as committed) | 15,654 | 17,896 | yes |
| butterfly without the second inverter of each select and of each p line (1,114 to 1,076 MOSFETs) | 15,335 | 17,592 | yes |

- **Edge breakpoints that fit one corner only.** A breakpoint restarts the step at a tenth of the smaller of the last step and the gap to the next breakpoint, so where a breakpoint falls against an edge decides how long the steps across it are. Breakpoints at fixed times suited ff_cold's edges or tt's, and breakpoints placed on this run's own p1d and p2d edges suited neither: Newton still failed as the slow ramp of each delay node switched the buffers behind it. Faster edges made it worse and slower pre-drivers better, but no size removed the failures. The ramps of phi1 and phi2 themselves were the cheapest place to act: with 0.5 ns edges, as a clock generator's buffer gives, p1 and p2 switch right after the ramp's last corner, where the steps restart short, and the three breakpoints that remain sit before the delayed edges. The phases' mid-supply crossings are where they were.
- **Buffers that repeated their input.** The butterfly inverted each select twice and each p line twice, so that the switches saw the select and the line as they came in. The selects come from the logic's register, which drives eight switch gates and one inverter, and the p lines from the comparators' output inverters, which drive two switch diffusions more; 38 MOSFETs go. dac1_route has no route error at ss_cold and ff_cold, and integ1_step reads 145.5 and 124.27 ns at ss_cold as before (signoff sim of each). The logic's own power run loads each select with 25 fF instead of the 15 fF of one buffer and its wire: logic 0.0035 mW (signoff sim of power at tt, total 1.2216 mW) against 0.0033 mW with 15 fF (CI run of c87881c).
- **SPARSE in the block benches.** integ1_step, dac1_route, flash_thresholds and integ2_cycle run only transients, and KLU takes 26, 28, 11 and 18 % less CPU than SPARSE at ss_cold, side by side, with the same figures: settle_small 124.27 against 124.22 ns, no route error, threshold error 12.721 mV in both, y2 step error 2.141 against 2.143 mV.

The kept deck, judged with scripts/check_decisions.py on 28-cycle copies of mod_cost at 0.45 V (168 decisions a corner), against the second round's deck in the same way:

| Corner | Wrong decisions and overlap, both decks | integ1 drift in phase 1, second round and kept | Codes that differ of 24 |
|---|---|---|---|
| tt | 0 and 0 mV | 0.45 and 0.39 mV | 10 |
| ss_cold | 0 and 0 mV | 0.27 and 0.24 mV | 15 |
| ss_hot | 0 and 0 mV | 0.28 and 0.26 mV | 8 |
| ff_cold | 0 and 0 mV | 0.42 and 0.52 mV | 0 |

The changed edges give each run another trajectory, so codes differ from the first decision on (a tie on y2 = 0). With the butterfly change as well, tt and ff_cold again had no wrong or overlapping decision and drifts of 0.39 and 0.52 mV.

`make cost` of the second round's deck and of the kept deck, the two runs of each corner side by side, 2026-12-21 from 21:19:

| Corner | Second round, s a cycle | Kept, s a cycle | Iterations, second round and kept |
|---|---|---|---|
| tt | 4.89 | 4.29 | 17,054 and 15,335 |
| ss_cold | 5.43 | 4.78 | 17,828 and 16,866 |
| ff_cold | 6.36 | 5.70 | 19,786 and 17,592 |

ff_cold still takes 1.15 times tt's iterations (1.33 times its CPU in these runs), about one failed Newton solve a cycle more.

In the CI run of 2026-12-21 on a clean clone of commit c87881c (started 21:25, eight runs at a time on eight cores, 53 minutes), the whole-modulator runs cost, from each run's rusage:

| Run | Corner | Cycles simulated | CPU s | s a cycle |
|---|---|---|---|---|
| mod_dc -0.6, 0.05, 0.85 V | tt | 137.6 each | 1047, 948, 1046 | 7.0 to 7.7 |
| mod_dc 0.05 V, mismatch samples 1 to 4 | tt | 137.6 each | 1161, 1206, 950, 896 | 6.6 to 8.9 |
| mod_dc -0.6, 0.05, 0.85 V | ss_cold | 137.6 each | 1122, 1102, 1091 | 8.0 to 8.2 |
| mod_dc -0.6, 0.05, 0.85 V | ss_hot | 137.6 each | 1033, 1197, 1234 | 7.6 to 9.1 |
| mod_dc -0.6, 0.05, 0.85 V | ff_cold | 137.6 each | 1386, 1256, 1382 | 9.2 to 10.2 |
| mod_sine | tt | 265.6 | 2064 | 7.8 |
| power, modulator and logic | tt | 25.9 and 24.3 | 214 and 79 | |

The 18 runs took 5.7 CPU-hours and all of CI 5.9 (354.8 minutes of user and system time that `.ci/run` prints), more than the 5.6 of the CI run of commit 3748864 although each cycle asks about 13 % less work (iterations times MOSFETs at tt) and the four transient block benches 11 to 28 % less. The machine was slower: during that CI the kept 16-cycle deck, run once more beside it, took 9.2 s a cycle at tt, against 4.3 s alone at 21:19 and 6.2 s alone at 22:24. Eight copies of one deck had shown no slowing from each other at 20:20. From 22:29, the kept 16-cycle deck at tt took 102 s of CPU alone, then 102 to 128 s (111 on average) as eight copies at once, then 76 s alone again: running eight at a time costs about a tenth more, and the machine's own speed moves by a third within minutes. The decks do the same work each time (15,335 iterations in every one of those runs), so CI's CPU figure says as much about the hour as about the design. The bar of 5 CPU-hours is not met in this run, and cycle_cost stays in signoff/pending. The CI run of commit 972427d (from 22:45, the same decks with phi1 and rst in one include and the logic's select load corrected) took 55 minutes and 5.8 CPU-hours (348.8 minutes), 5.4 of them in the 18 whole-modulator runs.

### After the circuit repairs

The repairs of the corners and crossings (ota1's top sources and CMFB reference, ota2's current, the trim's second array, the latch-clock delay and integ1's top-plate switches) give the modulator 1,220 MOSFETs, 144 more than before, all of them in the trim arrays. The 28-cycle decision check at 0.45 V took 26,466 iterations at tt before them and 26,874 after, and ff_cold 32,099, with no wrong or overlapping decision at tt, ss_cold, ss_hot and ff_cold and integ1 drifts of 0.40, 0.31, 0.19 and 0.71 mV (scratch copies of mod_cost, 2026-12-22). In the CI run of 2026-12-22 on a clean clone of commit a5b1785 (eight runs at a time on eight cores, 59 minutes), the whole-modulator runs cost, from each run's rusage:

| Run | Corner | Cycles simulated | CPU s | s a cycle |
|---|---|---|---|---|
| mod_dc -0.6, 0.05, 0.85 V | tt | 137.6 each | 1071, 1028, 1084 | 7.5 to 7.9 |
| mod_dc 0.05 V, mismatch samples 1 to 4 | tt | 137.6 each | 1052, 1076, 965, 952 | 6.9 to 7.8 |
| mod_dc -0.6, 0.05, 0.85 V | ss_cold | 137.6 each | 1160, 1162, 1167 | 8.4 to 8.5 |
| mod_dc -0.6, 0.05, 0.85 V | ss_hot | 137.6 each | 1085, 1058, 1084 | 7.7 to 7.9 |
| mod_dc -0.6, 0.05, 0.85 V | ff_cold | 137.6 each | 1239, 1232, 1210 | 8.8 to 9.0 |
| mod_sine | tt | 265.6 | 2002 | 7.5 |
| power, modulator and logic | tt | 25.9 and 24.3 | 185 and 63 | |

The 18 runs took 5.5 CPU-hours and all of CI 7.4 (443.5 minutes of user and system time that `.ci/run` prints). The block benches grew from about 0.4 to about 1.9 CPU-hours, most of it in the twelve runs of supply_rejection (19 cycles of dac1, integ1 and integ2 at reltol 1e-4, about 5 minutes each). cycle_cost stays in signoff/pending.

With the randomizer's mode turned on inside rst, ota1's first stage resized and supply_rejection at Gear with bypass off, the CI run of 2026-12-22 on a clean clone of commit 341a671 took 37 minutes alone on this machine and 4.6 CPU-hours (the run of c9d51dd, with the same decks, 40 minutes and 5.1). Each whole-modulator run now prints its Newton iterations and MOSFET evaluations a cycle, which were the same in both runs, where the CPU was not:

| Run | Corner | Iterations a cycle | MOSFET evaluations a cycle | CPU s a cycle, 341a671 |
|---|---|---|---|---|
| mod_dc, three inputs and four mismatch samples | tt | 855 to 917 | 1.04 to 1.12 million | 3.9 to 5.0 |
| mod_dc, three inputs | ss_cold | 972 to 986 | 1.19 to 1.20 million | 4.9 to 5.3 |
| mod_dc, three inputs | ss_hot | 876 to 919 | 1.07 to 1.12 million | 3.9 to 5.1 |
| mod_dc, three inputs | ff_cold | 1,059 to 1,067 | 1.29 to 1.30 million | 4.8 to 5.0 |
| mod_sine | tt | 883 | 1.08 million | 4.2 |

The 18 whole-modulator runs took 3.1 CPU-hours and the twelve supply_rejection runs 1.0. `make cost` gave 904, 1,012 and 1,093 iterations a cycle at tt, ss_cold and ff_cold in its 16-cycle runs (2026-12-22).

## ota1 and integ1

- **No tail headroom at ss_cold.** A standard PMOS input pair at an input common mode of 0.3 V left its tail no room at ss_cold. The pair is the kit's low-threshold PMOS, enlarged to 365 um² a device for offset, which adds about 2 pF of input capacitance and lowers the feedback factor to about 0.5.
- **Positive common-mode feedback.** A CMFB acting on the first stage closed a positive loop, because the second stage inverts. It acts on the folding sinks through a mirror.
- **Top sources collapsed at ss_cold.** A cascoded standard PMOS top source ran out of headroom. The cascode was removed and the sources are low-threshold devices.
- **Floating CMFB node.** The control node had no DC path, so the operating point was undefined and the outputs started at a rail. A 100 kohm poly tie to the bias level, switched on only while both phases are low, defines it at power-up, and the refresh capacitor is twice the sense capacitor. A first tie with long-channel switches pushed the output common mode down with its channel charge.
- **Slow settling at ss_hot.** integ1 needed 197 ns at ss_hot. A Miller capacitor of 1.8 pF instead of 2.5 pF, with a larger nulling resistor, brought it to 145 ns.
- **Noise over budget.** In-band noise was 16 uV until the folding sinks were stacked. The sampled wideband noise was 18.5 uV with a 4 um phase-2 top-plate switch; a 1 um switch limits the sampling bandwidth and brought it to 12 to 14 uV, still over the 8 uV budget.
- **Reset lost at ss_cold.** Tying the outputs to vcm lost against the saturated output stage. rst now shorts the outputs together with a 16/32 um switch.
- **False operating point in the loop bench.** The bench's common-mode servo found a false operating point through a CMFB switch until a 1 Gohm resistor was put in series with it.
- **Gain lost fast and hot.** At ff, 85 C and 1.71 V the 42/8 top sources kept 17 mV above saturation under o1, and ota1_loop read 53.9 dB (48.0 dB with y1 held at ±0.98 V, the peak of a 0.85 V input) against 66 dB. The top sources and their diode are three times wider (126/8 and 36/8) and keep 0.28 V there. At the y1 peak each output device keeps only about 0.37 V at 1.71 V, and with 30/0.5 output devices the gain fell 10 dB at the peak, so they are 60/1; wider or shorter ones gave no more gain there in operating-point runs. The larger output gates cost 4 degrees of phase-1 margin, which a 2.0 pF Miller capacitor gives back. A larger nulling resistor gave it back too, but slowed integ1 to 158 ns at ss_hot and raised the wideband noise to 17.3 uV. ota1_loop now reads 79.1 dB fast and hot and 69.5 dB at the peak there (signoff sim of ota1_loop at ff_cold with temp 85 and vdd 1.71 and 1.89, 2026-12-22). The peak's 3.5 dB of margin is set by the output PMOS, which keeps 58 mV above saturation at that crossing.
- **Slow tail from the CMFB refresh.** The 300 fF refresh capacitors and the tie recharged onto ib every phase 2. ib biases the tail and the vbn and vbp3 mirrors, which took about 150 ns to recover, so integ1's 50 mV step needed 222 ns at ss_hot. They now return to cmref, a 6/2 diode fed at 10 uA by a copy of the vbn2 branch, and the step settles in 147 ns at ss_hot and 82 to 133 ns at the other corners (signoff sim of integ1_step, 2026-12-22). The output common mode sits 5 to 13 mV lower than before, because cmref and ib differ by a few mV.
- **Wideband noise, third attempt.** A lower phase-2 noise bandwidth was tried two ways. A 2.2 pF Miller capacitor gave 14.0 uV at tt with 173 ns of full-scale settling at ss_hot, and a 0.42 um phase-2 top-plate switch gave 11.7 uV at tt but 183 ns at ss_hot, over the 180 ns row. Neither reaches the 8 uV budget and neither is kept. A 0.6 um switch, kept for the noise row fast and hot (below), gives 10.9 to 12.9 uV, and the row stays listed.
- **Noise over its row fast and hot.** At ff, 85 C and 1.89 V with low capacitors the noise bench read 25.17 uV against 25 (23.91 uV at 1.71 V): kT/C of the smaller Cs1 at 85 C gave 13.3 uV, ota1's in-band noise 13.8 uV and its sampled wideband noise 16.3 uV (make crossings, 2026-12-22). integ1's phase-2 top-plate switches are 0.6 um instead of 1 um, which lowers the bandwidth over which ota1's noise is sampled: the bench reads 24.33 uV there and 17.2 to 20.3 uV at the four corners, and integ1 settles in 164 ns at ss_hot instead of 154 ns (signoff sim of noise, integ1_step and ota1_loop at the four corners and of noise_hot, 2026-12-22). The case is kept as the row noise_hot.
- **First stage short of room fast and hot.** At ff, 85 C and 1.71 V with low resistors and capacitors the folding nodes sat at 0.632 V with vcmi at 0.341 V, so the input pair kept 71.6 mV above saturation, the common-mode-controlled sinks 21.7 mV and the folding sinks 45.5 mV; with vcmi 50 mV lower the pair kept 22.3 mV. The folding nodes are now 55 mV lower: the resistor under the cascode bias diode (xrnc) is 0.5/76 instead of 0.5/90 um, the folding sinks are 60/8 stacks at 75.5 uA, and the common-mode-controlled sinks carry half the current (8.5 uA) in 6.4/5.66 devices. At that crossing the pair keeps 125.9 mV (76.4 mV with vcmi 50 mV low), the folding sinks 97.7 mV and the common-mode sinks 258.8 mV (signoff sim of ota1_loop on benches/crossings.toml at ff_hot_low and ff_hot_low_vcmi_down, 2026-12-22). Three other sizings were tried. A wider, shorter pair (89/4.1) lowered its own margin by 3.6 mV, because the margin is about vcmi + |Vth| less the folding node and a shorter pair has a lower |Vth|. The common-mode sinks at 17 uA in 18.12/8 or 9.06/8 devices gave a common-mode phase margin of only 51 to 59 degrees, and the 9.06/4 device that keeps the area would double their flicker noise, and they are already the largest in-band contributors (about 5.6 uV each). Folding sinks of 70.8/8 raised noise_hot to 24.57 uV and 50/8 left them 52.8 mV. With half the common-mode current the common-mode crossover falls from about 5.2 to 3.2 MHz at tt and the output common mode sits about 10 mV lower (integ1_step's outcm -27 mV at tt, -65.5 mV fast and hot at 1.71 V). The rows ota1_pair_margin and ota1_sink_margin (50 mV at every corner) and their fast-and-hot forms hold it.
- **Noise referred with a gain of one.** The noise bench took ota1's noise to the modulator input with a gain of one, as if only Cs1 were charged from the summing node. The top plates also carry the trim arrays and their wiring, about 0.2 pF a side, which are set to vcmi in phase 1 and charged to the summing node's voltage in phase 2, so an offset or slow noise at ota1's input moves Ctop/Cs1 times as much charge as the same voltage at the input. The offset run below measured 1.096. The bench now measures the top plates' whole capacitance in the integrating phase (2.19 pF against a Cs1 of 1.99 pF at tt) and refers ota1's in-band and wideband noise by that ratio and kT/C by its square root. noise then reads 22.8 uV at tt, 19.1 at ss_cold, 22.2 at ss_hot and 22.5 at ff_cold, where it read 21.0, 17.6, 20.5 and 20.7 uV, and noise_hot reads 25.9 and 26.4 uV at 1.71 and 1.89 V against 25 (signoff sim of noise at the four corners and at ff_cold for noise_hot, 2026-12-22). noise_hot is listed in signoff/pending.

### Offset

ota1_offset holds y1 at zero at the operating point of the integrating phase, with a servo that drives the summing nodes at 1000 times y1, and reads the voltage between the summing nodes, signed as it acts at the modulator's input. Over its 12 fixed-seed mismatch samples at tt it reads -0.70 to +1.08 mV, with a mean of 0.16 mV and a sigma of 0.54 mV against the 1 mV budget, and 0.4 nV without mismatch (signoff sim of ota1_offset at tt with and without its samples, 2026-12-22). The rows ota1_offset (every sample within 3 mV) and ota1_offset_sigma (sigma at most 1 mV) keep it. The twelve runs take about 8 s of CPU in all.

| Sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Offset, mV | 0.698 | 0.024 | 0.560 | 0.233 | 1.081 | -0.489 | 0.535 | -0.346 | -0.184 | -0.705 | 0.612 | -0.056 |

`make offset-run` runs mod_dc at 0.05 V at tt in the project and then in a copy to which tests/cases/ota1_offset_2mv.patch adds 2 mV in series with ota1's inp inside integ1, and the noise bench at tt. scripts/offset_run.py reads the input of each run from its mean code over mod_dc's 128 averaged cycles, corrected by y1's change over them divided by a1 times 128, and needs the shift within 0.05 mV of the source times the gain that the noise bench uses. A 128-cycle mean alone moves only in steps of 2.232 mV (2/7 V over 128 cycles), and whether the step is taken depends on where y1 ends the window, so the mean code cannot resolve 2 mV by itself. The y1-corrected input is exact in the ideal loop (tests/test_offset_run.py).

| Run | Mean code, mV | Input from mean code and y1, mV | CPU s |
|---|---|---|---|
| Project | 49.107 | 49.996 | 537 |
| Copy with 2 mV | 51.339 | 52.194 | 564 |
| Shift | 2.232 | 2.198 | |

The input moved by 2.198 mV, 1.099 times the source, against 1.0986 from the noise bench's top plates (2.1915 pF against a Cs1 of 1.9948 pF), so the run passed with 0.001 mV to spare (make offset-run on the files of commit 118aa21, 2026-12-22, 20 minutes on one core). An earlier run with the first form of the script, which compared the mean code alone with the ideal loop's, failed because the mean code did not take its step, and the same records read 2.193 mV with the y1 correction. That run showed the gain of about 1.1 that the noise bench now uses (ota1 and integ1, above).

## ota2, integ2 and flash

- **Common-mode loop not measurable at the port.** The CMFB senses inside ota2, so a break at the output gave a loop gain near 0.01. ota2 is split into ota2_core and ota2_cmfb, and ota2_loop breaks the loop at the control node.
- **CMFB node without DC path.** At the operating point the control node sat near 0 V with the outputs at vdda, and recovery took over six cycles. integ2's reset ties y2p and y2n to vcm, the refresh capacitors are twice the sense capacitors, and rst is held for at least three cycles.
- **DAC2 steps off by 16 mV at ss and ff.** The kit's MIM edge term does not scale with size, so a 1 pF plate and 125 fF units changed ratio with the corner. Cs2 and Cint2 are built from eight units each.
- **Flash thresholds off by more than 16 mV.** Kick-back from comparators far from their thresholds coupled through the shared sampling-plate nets. Neutralising dummies did not help and isolation switches starved the comparators' input common mode. An 800 fF capacitor across the sampling plates fixed it at tt (2 to 6 mV); ss_cold still reads 12.7 mV.
- **The flash decided before its plates reached y2.** The 800 fF damping capacitor across the sampling plates is discharged every phase 2, and ota2 recharged it from p1d with about 14 uA a side at ss_cold, through 2 um switches with a time constant near 9 ns. When the latch clock rose, the plates were 268 mV short of y2 = 0.69 V at ss_cold and 71 to 79 mV short at the other corners, and 7 of the 112 decisions taken 20 mV beside a threshold were wrong at ss_cold (flash_plates, signoff sim at each corner). flash_thresholds drives y2 through 1 kohm and integ2_cycle reads y2 at the end of phase 2, so neither could see it. ota2 now has a 150 uA tail and 60 uA output branches (60 and 20 uA before), and the flash's sampling switches are 8 um wide. The plates then lie within 2.5 mV of y2 at ss_cold and 0.2 mV at the other corners, every decision is right, and flash_thresholds reads 6.1 mV at every corner. ota2 draws 288 uA at tt instead of 131 uA. With weaker ota2 currents the plate error at ss_cold was 21 mV (120 and 40 uA) and 8.2 mV (120 and 50 uA).
- **Damping on y2 did not hold the plates.** With the capacitor across y2, where it is never reset, the plates settled before the latch clock, but the kick-back went undamped. The kick as the latches' tails turn on is over in about 0.25 ns, faster than a sampling switch can pass it, and it moved the plates by 31 mV at 0.69 V (flash_thresholds 22 mV at tt). In phase 2 the capacitor also loaded ota2, whose crossover fell from 20.9 to 6.2 MHz, and integ2_step read 18.2 mV at ss_hot. The damping stays on the plates, split into two halves facing opposite ways so that each plate carries one bottom plate.
- **The flash's outputs seemed to change before the latch clock.** Timing t[6:0] from phi1 in flash_plates (ss_hot, signoff sim, 2026-12-23) found 18 edges of the t lines up to 3 ns before lclk began to rise, in 9 of the 16 cycles, one a pulse of t0 that the decision then undid. The StrongARM was still in reset (oa and ob within 21 mV of vdda), so the SR latches cannot have moved. In one step of 1.1 ns the solver had moved them to their other state: their nodes hold about 2 fC, below ngspice's charge tolerance, and steps of up to 5 ns let it jump between the latch's two solutions. With steps of at most 1 ns there is no such edge (chgtol 1e-16 gave the same at 1.5 times the CPU); the bench keeps 1 ns steps, 78 s of CPU at ss_hot against 62 s with 5 ns, side by side. The last edge then comes 48.7 ns after phi1 at ss_hot and 50.4 ns at ss, 85 C and 1.89 V, 1.3 to 1.9 ns after the latch clock, and rows t_delay and t_hold judge it at every corner. At ff_cold the latches switch about 0.2 ns before lclk reaches half supply, and the first count took those 7 edges for early ones (CI run of commit d8e5803); an edge now counts as early only before lclk starts to rise (10 % of the supply, where the plates are read).

## DAC, butterfly and phases

- **Net names clashed in dac1.** The butterfly outputs p1 and p2 shorted to the phase nets of the same names. They are named pline0 to pline7 and nline0 to nline7.
- **Phase delays spread 2:1 with a MIM RC.** The bottom-plate delay ran 2.4 to 4.8 ns and lclk 29 to 54 ns over the corners. A PMOS gate capacitor, with the critical edge taken from a rising ramp, gives 2.3 to 3.3 ns and 32 to 45 ns.
- **NMOS vcm switches dead at ss_cold.** A low-threshold NMOS passing 0.855 V measured 15.7 kohm per um of width. The vcm switches are low-threshold transmission gates of 3 and 6 um.
- **Input switch too weak at ss_cold.** At 2 and 4 um it reached 4.4 kohm near mid-rail; at 4 and 8 um it peaks at 2.0 kohm.
- **switch_ron read leakage as resistance.** At 1 MHz the bottom-plate leakage looked like series resistance. The bench measures at 100 MHz and subtracts the off admittance from the on admittance.
- **Injection in the charge window.** Windows that started after p1d fell picked up about 2 fC of input-switch injection, which bottom-plate sampling cancels in the circuit. dac1_route starts its windows when p1 falls.
- **Selects read wrong after the first run.** mod_sine compared the modulator's selects with the randomizer model and read 3 of its 24 cycles wrong (CI run of 2026-12-22 on commit 006db14), with the logic right in Icarus. Every whole-modulator deck runs a 620 ns transient first to place its decision breakpoints, and d_cosim keeps the outputs of that run. A select that was already high from the reset state was never driven again until it changed, so its line stayed low in the main run. The mode input is now held off until 1.45 us, inside rst, and then turned on, so that every select of the reset state changes once after the first run. A 28-cycle copy of mod_sine at tt then read no wrong select and no wrong drive of unit 6 in the 24 cycles (signoff sim in a scratch copy, 2026-12-22).
- **Routing patterns that could not see a wrong butterfly.** In the first eight dac1_route patterns every cycle in which sel1, sel4, sel5 or sel10 was high fed that cell two equal lines, so a stuck or swapped select passed. Four patterns now give every butterfly cell unequal lines with its select at 0 and at 1, tests/test_route.py applies each of the 24 stuck selects and 66 swaps to the route model and requires the patterns to catch it, and the bench takes 23 s of CPU instead of 54 s.
- **Latch clock early at ss with low resistors and capacitors.** The latch clock comes from an RC delay of high-po resistor and PMOS gate, which the low resistor corner shortens. At ss, -40 C and 1.71 V with low resistors and capacitors, lclk_delay read 28.6 ns against its 30 ns floor (make crossings). The resistor is 92 um instead of 85 um, and phases_timing reads 30.6 ns there, 33.9 to 47.5 ns at the four corners and 42.7 ns at ff with high resistors and capacitors (signoff sim of phases_timing on benches/crossings.toml, 2026-12-22). A row of the configuration cannot move the resistor and capacitor corner on its own, so this case is kept in benches/crossings.toml.

## Supply rejection

- **Supply coupled through the trim.** The trim array sat on the p side alone and returned its unselected plates to vdda, so in phase 2 topp carried up to 9 fF a unit to vdda and up to 12 fF to the substrate that topn lacked. A capacitance into a top plate passes only the change of the supply between the end of phase 1 and the end of phase 2, which is small in band. The unequal top plates were the real fault, because every common-mode movement of the top plates became a differential charge each cycle, and vcmi follows the supplies. supply_rejection read 32.8 to 50.8 dB at tt and about 35 dB at code 128 at every corner. Each side now carries the same trim array on the same code with half the former coupling capacitor, so a supply or the substrate reaches topp and topn alike, and the bench reads 76.8 dB or more at every corner and code (signoff sim of supply_rejection, 2026-12-22). This costs 18 MOSFETs a unit, 144 in the modulator.
- **Supply rejection lost again at ss_hot, withdrawn.** With the repairs of ota1, ota2, the latch clock and integ1's top-plate switches merged, supply_rejection read 55.3 to 57.6 dB at ss_hot at every code, 63.7 to 68.6 dB at ss_cold, and 73.6 dB or better at tt and ff_cold (CI run of 2026-12-22 on commit a5b1785), where the trim repair alone had read 76.8 dB or more. A 50 mV step on vdda or vddd moves y1 by 0.6 to 0.9 mV a cycle at ss_hot at every code, so the path is not the trim. At ss_hot and code 0 the bench read 74.6 dB with ota1 as before its repair, 67.2 dB with ota2, integ2 and the flash as before theirs and 66.0 dB with integ1's switches and the phases as before, against 57.4 dB with all of them (scratch copies, signoff sim), so ota1's repair opens most of it. With ota1's top sources, output devices and Miller capacitors back at their old sizes and cmref kept, it read 75.2 dB, and with cmref returned to ib and the new sizes kept, 57.7 dB, so the path comes with the resized top sources or output stage, not with cmref. That explanation is withdrawn. Every one of these figures lay within the simulator's own floor (next entry), and the bench printed its microvolt figures per volt of disturbance, so 600 to 900 were read as 0.6 to 0.9 mV a cycle where y1 moved about 34 uV for the 50 mV step (Review of the second landing, finding S1). ota1's repair is kept.
- **A loose tolerance read as supply coupling.** With reltol 3e-4 the change of y1 per cycle wandered by up to 14 uV at ss_cold with no disturbance, which read as 65 dB where reltol 1e-4 read 88 dB (both with the trapezoidal rule), so supply_rejection keeps 1e-4. Each disturbance ramps over one clock period, because a step at one instant would count twice a path that is sensitive in half of the cycle.

### The simulator's floor

supply_rejection once set only `.option klu`, so ngspice ran the trapezoidal rule with device bypass on. Late in phase 2 y1 rang from one time point to the next, and with no disturbance at all its change per cycle read about 15 uV, which the rejection arithmetic turns into about 59 dB. With dac1's fixed code y2 also ran off to a rail, so ota2 was saturated in every measurement window (Review of the second landing, finding S1).

The deck now runs Gear with bypass off and keeps reltol 1e-4. integ2 is held in reset, so y2 stays at vcm while Cs2 still samples y1 as in the modulator. Each disturbance owns three cycles, one more than the rejection arithmetic needs, and cycles 4 to 8, between the reset and the first step, carry none. The post script takes the same figure over those cycles as floor_db, as if a 50 mV step had come there, and fails when it lies within 20 dB of the 60 dB row. Its microvolt figures are y1's change per cycle for the step applied. The run has 21 cycles instead of 19.

The row is met at every corner and code, and the worst supply is vssa everywhere (signoff sim of supply_rejection at the four corners, 2026-12-22, commit 04d3365):

| Corner | rejection_db at codes 0, 128, 255 | floor_db | CPU s a run |
|---|---|---|---|
| tt | 102.0, 102.2, 103.5 | 130.5 to 135.1 | 241 to 253 |
| ss_cold | 84.1, 84.1, 84.2 | 97.7 to 97.9 | 246 to 266 |
| ss_hot | 92.2, 92.0, 92.4 | 120.3 to 129.4 | 254 to 274 |
| ff_cold | 109.4, 109.6, 110.9 | 121.8 to 142.2 | 300 to 332 |

The twelve runs took 54 CPU-minutes from their rusage. A 50 mV step on vssa moves y1 by 1.2 uV a cycle at ss_cold. The floor there comes from a slow drift of y1 after the reset, whose change per cycle decays from 2.4 to 0.9 uV over cycles 4 to 8.

integ1_step's 25 uV band for settle_small was checked the same way. With the input held at the level of four lines at p, so that nothing steps, y1 stayed within 0.003 uV of its final value from 180 ns after phase 2 rose at tt and within 0.09 uV at ss_hot with the deck's own options, and within 0.001 and 0.08 uV with Gear and bypass off. The floor is far below the band, so the deck keeps its options. With Gear and bypass off the bench read 119.4 and 114.1 ns at tt (119.9 and 114.7 ns as it is) and 161.3 and 153.9 ns at ss_hot (161.7 and 154.3 ns) for settle_ns and settle_small_ns (scratch copies of integ1_step and signoff sim of integ1_step, 2026-12-22). noise is a frequency-domain analysis, and the other transient benches judge millivolts, so no other deck was checked.
