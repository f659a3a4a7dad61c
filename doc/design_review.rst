Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had only the
specification and the plan. They worked concrete cases through it by reading and by arithmetic.
A second reading of the plan and the specification added cases C1 to C6. Each case that held for
the plan is listed here with the fix taken and the test or run that covers it, by its name in this
project.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - ID
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - R1
     - ota1 built for 14 MHz and 60 degrees at a feedback factor of 0.62 needs about 10.5 time
       constants plus 40 ns of slewing to reach 0.05 %, so integ1 settles in about 230 ns against
       the 180 ns row.
     - serious
     - The integrating-phase loop of ota1 is designed for 70 degrees or more, 14 MHz or more at
       ss_hot, and a 160 ns target.
     - integ1_step at every corner (settle_ns, and settle_small_ns with no slewing); ota1_loop
       prints pm_deg and ugf_mhz.
   * - R2
     - .noise of the whole integrator referred to its input multiplies ota1's noise by about 3.2,
       so the noise row fails falsely or ota1 is oversized.
     - serious
     - The noise bench refers ota1's own input noise to the modulator input with a gain of one,
       and adds kT/C and the sampled wideband term.
     - noise; the known answer of 141 uV for 1 uV/sqrt(Hz) in tests/test_noise.py. The run with a
       2 mV source in series with ota1's input in a test copy is not built yet (pending).
   * - R3
     - A 128-cycle mean taken from reset is off by 1.3 % at 0.85 V in the ideal loop, and ota1's
       offset adds one to one.
     - serious
     - mod_dc lets the loop settle 4 cycles after rst, where the ideal loop's mean error is
       already steady, and averages 128. ota1's offset sigma is
       designed for 1 mV or less.
     - tests/test_meancode.py on ideal-loop bitstreams (1 mV or better after the settle count,
       the worst error over the input range steady from it, large
       error without the settling); mod_dc and dc_code_mismatch at every corner.
   * - R4
     - A PMOS input pair at vcmi = 0.5 V leaves its tail no room at ss_cold, and mid-rail
       transmission gates have almost no PMOS drive there.
     - serious
     - vcmi is about 0.3 V from the bias block. Switches that pass vcm, the input or the
       references use the kit's low-threshold devices.
     - ota1_loop and ota2_loop print tail_margin_mv; switch_ron prints the on-resistance of the
       vcm and input switches at every corner, ss_cold included.
   * - R5
     - No CPU budget for the whole-modulator runs, which would take over two hours at the real
       cost of about 5 s a cycle.
     - serious
     - The mod benches take the simulator's own steps, with breakpoints only where the flash
       latches decide and reset and before the delayed phase edges, are clocked with 0.5 ns
       edges, save only what their figures need, settle 4 cycles after rst, and run without
       the kit's body resistors; the logic's power comes from a run of its own, the transient
       block benches use KLU, and the faults run on block benches. CI runs about 2,500 cycles
       of the whole modulator (16 mod_dc runs of 137 cycles, mod_sine and power), at 4 to 10 s
       a cycle depending on the machine's hour; its 5.9 CPU-hours in the CI run of commit
       c87881c stay over the 3.5 aimed at (cycle_cost in signoff/pending).
     - `make cost` at tt, ss_cold and ff_cold, the CPU table of the whole-modulator runs in
       the design notes, scripts/check_decisions.py for each change of the settings, and CI's
       duration and CPU at each landing.
   * - R6
     - d_cosim draws no supply current, so the power row would leave out the logic.
     - minor
     - The power bench runs the randomizer as its synthesised netlist on the kit's standard
       cells, in a run of its own on the modulator's phi1 and rst, and adds its supply power to
       that of the modulator run, in which the randomizer is in d_cosim.
     - power prints total_mw and logic_mw, the gates' whole supply power, and fails if the
       gates' selects do not step.
   * - R7
     - A p-side trim moves a unit's differential weight by half its span, so a per-side count
       overstates the span in sigma.
     - minor
     - The span is counted as span/(sqrt(2) sigma_Cu). The trim now acts on both sides of the
       unit alike, each through one VPP series capacitor, so that no supply sees a net
       capacitance into the summing nodes.
     - dac_trim at every corner, ff_cold (cap low) included.
   * - C1
     - integ1_step measured inside a 185 ns phase takes its final value before a slow circuit
       has settled, so a 228 ns integrator reads 179 ns and passes.
     - serious
     - integ1_step holds phase 2 for over 1 us after the step and measures against the value at
       its end.
     - integ1_step; tests/test_settling.py.
   * - C2
     - A trim checked only at codes 0 and 255 passes a reversed bit order or a wrong bridge
       capacitor, and the coordinate search then stops at false minima.
     - serious
     - dac_trim measures every single-bit code and fails on a wrong order or a backward step.
     - dac_trim (bit_errors, the row trim_bits).
   * - C3
     - Both loop benches use only the integrating phase, where the feedback factor is lowest, so
       a phase 1 margin near 42 degrees is never seen.
     - serious
     - ota1_loop and ota2_loop run both phases with each phase's capacitors and load and print
       the lower margin.
     - ota1_loop and ota2_loop (pm_phi1_deg, pm_phi2_deg, pm_deg).
   * - C4
     - The gain and settling rows are required extracted, but the configuration of kind models
       judges schematics only, so a release could be cut with both unmet.
     - serious
     - The layout of ota1 with its CMFB and a configuration of kind analog that reruns ota1_loop
       and integ1_step extracted are planned.
     - Not built yet: listed in signoff/pending.
   * - C5
     - The noise bench leaves out ota1's wideband noise that folds into the band, so 21 uV of
       in-band noise reads 24.4 uV and passes where the total is 25.7 uV.
     - serious
     - The noise bench integrates ota1's noise through its closed-loop response over the whole
       bandwidth, divides by the OSR and adds it.
     - noise (wideband_uvrms inside vin_uvrms). The wideband term's own budget row,
       ota1_wideband_noise, is not met yet and is listed in signoff/pending.
   * - C6
     - model_agreement compares the transistors with the ideal loop, so a wrong parameter import
       in the model that judges SNDR and THD is never seen.
     - serious
     - mod_sine must take its reference from the parameterised model with the typical corner's
       block results, once that model exists.
     - Not built yet: listed in signoff/pending. The row runs against the ideal loop meanwhile.
