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
     - The noise bench refers ota1's own input noise to the modulator input with the gain of the
       switched network, the top plates' whole capacitance over Cs1 (1.10, not one, because the
       trim arrays and wiring on the top plates are charged every cycle), and adds kT/C and the
       sampled wideband term.
     - noise; the known answer of 141 uV for 1 uV/sqrt(Hz) in tests/test_noise.py;
       `make offset-run`, in which 2 mV in series with ota1's input in a test copy moves the
       y1-corrected mean of mod_dc by the source times that gain.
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

Review of the first landing
---------------------------

These cases come from a reading of the first transistor landing's netlists, benches and
measurement code, and from block simulations at the four corners and at the crossings. Cases L1
to L6 and L11 are serious.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - ID
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - L1
     - ota1 loses its gain fast and hot: at ff, 85 C and 1.71 V the top source keeps 17 mV
       above saturation and the gain is 53.9 dB against 66 dB, lower still at the y1 peak.
     - serious
     - Top sources and their diode three times wider (126/8 and 36/8), 60/1 output devices and
       a 2.0 pF Miller capacitor.
     - ota1_gain_hot and ota1_gain_peak_hot (ff at 85 C, 1.71 and 1.89 V); ota1_gain_peak at
       every corner.
   * - L2
     - The flash decides before its sampling plates reach y2, because ota2 recharges the
       plates' damping capacitor too slowly; the flash benches drove y2 from a stiff source.
     - serious
     - ota2 has a 150 uA tail and 60 uA output branches and the sampling switches are 8 um.
     - flash_plates (plate error against y2 at the latch clock, integ2 driving y2) and
       flash_decisions at every corner.
   * - L3
     - The trim returns its unselected plates to vdda on the p side only, so the supply reaches
       the input at about -29 dB, and no bench drives a supply.
     - serious
     - Each side carries the same trim array on the same code, so a supply or the substrate
       reaches topp and topn alike.
     - supply_rejection at every corner and codes 0, 128 and 255, with its floor.
   * - L4
     - integ1's slow tail comes from the CMFB refresh recharging onto ib, which biases the tail
       and mirrors.
     - serious
     - The refresh and the tie return to cmref, a diode of their own.
     - integ1_settle_small at every corner.
   * - L5
     - dac1_route cannot see a wrong butterfly, and nothing compares the modulator's selects
       with the model.
     - serious
     - Four patterns give every cell unequal lines with its select at 0 and at 1; the butterfly
       is imported from the model; mod_sine saves the selects and unit 6's drive for 24 cycles.
     - tests/test_route.py (each of 24 stuck and 66 swapped selects caught); dac1_route;
       mod_selects, mod_unit_drive and mod_select_cycles.
   * - L6
     - The post scripts' arithmetic is untested, so a regression to one phase's margin or a
       wrong noise referral passes.
     - serious
     - Tests run each post script on small synthetic records with known answers, unequal values
       in both orders, and missing or garbled records that must fail.
     - tests/test_*_post.py, one for each post script.
   * - L7
     - sine_amplitude takes its reference from the ideal loop.
     - minor
     - Both mod_sine comparisons take the parameterised model once it exists.
     - Not built yet: agreement_model in signoff/pending.
   * - L8
     - The MIM plates are the wrong way round: the bottom plate faces the summing and sampling
       nodes.
     - minor
     - The top plate faces the summing and sampling nodes in dac_unit, integ2 and the flash.
     - dac_trim, integ2_cycle and flash_thresholds; the drawn ota1 is not built yet
       (ota1_layout in signoff/pending).
   * - L9
     - ota2's benches bias it from ideal sources, and ota1_loop and noise carry a hand copy of
       integ1's network.
     - minor
     - Every block bench takes its bias from the bias block; integ1 is its network and ota1, and
       the benches instantiate both.
     - The benches; tests/test_replicas.py for the loop bench's replicas of ota1.
   * - L10
     - Unjudged measurement inputs: a flash threshold found by counting zeros, integ1_step's
       unbounded step sizes, dac1_route's unrequired cycle count, dac1's unchecked trim bus order,
       lclk_delay under its floor at ss with low resistors and capacitors.
     - minor
     - Thresholds from outputs that go from 0 to 1 once; steps bounded to 0.95 to 1.05 V and 45
       to 55 mV; the cycle count is a row; dac1_trim checks the bus order of one unit; a 92 um
       delay resistor.
     - tests/test_flash_thresholds_post.py (an inverted comparator fails),
       tests/test_integ1_step_post.py, dac1_route_cycles, dac1_trim_order, phases_timing and
       the crossing table.
   * - L11
     - CI is over its aim: a whole-modulator cycle costs about 900 Newton iterations on 1,184
       MOSFETs, and ff_cold fails to converge at the falling phase edges.
     - serious
     - The body resistors are off in the whole-modulator decks, and breakpoints around the
       falling phase edges remove the failed solves at ff_cold.
     - `make cost` at tt, ss_cold and ff_cold; the iterations and MOSFET evaluations a cycle that
       each whole-modulator run prints; cycle_cost in signoff/pending.

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - ID
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - P1
     - 3.5 CPU-hours of CI cannot be reached by the measured levers.
     - serious
     - 3.5 CPU-hours stays the goal; the bar is 5 CPU-hours and 60 minutes alone on the build
       machine, and each later part gets a measured allowance.
     - CI's minutes and CPU at each landing; cycle_cost in signoff/pending.
   * - P2
     - The calibrator's gates inside the power run would add about 13,000 MOSFETs.
     - serious
     - The logic's power comes from a separate short run of its gate netlist.
     - power (power_logic.sp beside the modulator run); the calibrator is not built yet.
   * - P3
     - A flat, renumbered extracted ota1 voids every bench that reaches inside it by instance
       name.
     - serious
     - No bench names a device or inner node of ota1; the common-mode loop breaks at the sense
       pins; simulator settings go by model name.
     - ota1_loop and noise read ota1 at its pins and labelled nodes only; the extracted run is
       not built yet (ota1_layout in signoff/pending).
   * - P4
     - A latch clock past 50 ns fails lclk_delay and leaves the decks' decision window.
     - serious
     - The latch clock stays at 30 to 50 ns; L2 is mended by ota2's current.
     - lclk_delay; flash_plates.
   * - P5
     - A new locked file fails `signoff lock` until the project copies it.
     - serious
     - The lock is copied into the project at the start of every piece of work.
     - The lock item of signoff run.

Review of the second landing
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - ID
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - S1
     - supply_rejection measured the simulator: with the trapezoidal rule and device bypass y1's
       change per cycle wandered by 15 uV with no disturbance, and y2 ran off to a rail.
     - serious
     - Gear integration and bypass off in the deck, integ2 held so that y2 stays in range, and a
       floor printed from cycles with no disturbance, which fails within 20 dB of the row. The
       explanation that blamed ota1's resized output stage is withdrawn.
     - supply_rejection (rejection_db and floor_db) at every corner and code.
   * - S2
     - ota1_loop and noise reached inside ota1 by device and inner node names.
     - serious
     - ota1 has sense, cmfb and cmref pins and labelled nodes; the benches break the common-mode
       loop at the outputs and take the first stage's margins from replicas driven by labelled
       node voltages.
     - ota1_loop and noise; tests/test_replicas.py. The run on the extracted ota1 comes with its
       layout.
   * - S3
     - ota1's first stage keeps 71 mV for its input pair and 21 mV for the common-mode sinks
       fast and hot at 1.71 V; ota1_gain_peak held y1 below the ideal loop's peak.
     - margin
     - Folding nodes 55 mV lower, folding sinks 60/8 stacks, common-mode sinks at half the
       current in 6.4/5.66 devices; y1 held at the ideal loop's own peak at -1 dBFS.
     - ota1_pair_margin and ota1_sink_margin at every corner, their fast-and-hot forms with vcmi
       50 mV low; the crossing ff_hot_low_vcmi_down in the crossing table;
       tests/test_y1_peak.py.
