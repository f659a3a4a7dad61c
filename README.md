# baftrim

baftrim is a second-order, 3-bit switched-capacitor sigma-delta modulator for the audio and sensor ADC of a SKY130 microcontroller. It runs at 2.56 MHz with an oversampling ratio of 64 (20 kHz band) and a ±1 V differential full scale, on the kit's 1.8 V devices. Each of the eight unit capacitors of its first feedback DAC carries an 8-bit trim on both of its sides, each coupled through a small series capacitor. A butterfly randomizer reorders the units every cycle, so the mismatch of the units turns into noise, and a search over the trims can set them by making that noise smallest.

```
 inp,inn --> dac1 --> integ1 --y1--> integ2 --y2--> flash --t[6:0]--+--> code out
             ^  ^     (ota1)         (ota2, dac2)   (7 latches)     |
             |  +-- sel[11:0] <-- randomizer <-- phi1               |
             |                   (24-bit register, Verilog)         |
             +---------- t[6:0] through the butterfly <-------------+
 trim[63:0] (static inputs)        bias --> ib1, ib2, vcmi        phases <-- phi1, phi2
```

Both integrators delay, so the noise transfer is (1 - z^-1)^2 and the signal transfer z^-2. The coefficients are a1 = 0.5, c1 = 1 and a2 = 1, the flash thresholds are 0, ±1/7, ±2/7 and ±3/7 V of y2, and the DAC levels are ±1/7, ±3/7, ±5/7 and ±1 V. The ideal loop gives 93.7 dB SQNR at -1 dBFS and 1 kHz (tests/test_model.py).

## Results

Figures come from the CI run of 2026-12-23 on a clean clone of commit 7bd39c9 (`.ci/run` with an empty HOME, 67 minutes alone on this machine, 8.3 CPU-hours), which ended SIGNOFF OPEN with every failing item on the pending list. The machine was slower that day: the twelve supply_rejection runs, whose decks had not changed, took 1.7 CPU-hours against 1.0 on 2026-12-22. "Schematic" means the transistor netlists of cells/ with estimated wire loads; nothing is drawn or extracted yet. Each figure is the worst over the corners that the row names (tt, ss_cold, ss_hot, ff_cold), with that corner.

| Row | Limit | Worst figure | Where | From |
|---|---|---|---|---|
| ota1_gain | at least 66 dB | 87.5 dB | ss_hot | schematic |
| ota1_pm (lower of the two phases) | at least 60 deg | 69.3 deg | ff_cold | schematic |
| ota1_cm_pm | at least 45 deg | 76.7 deg | ff_cold | schematic |
| integ1_settle | at most 180 ns | 161.7 ns | ss_hot | schematic |
| noise (20 Hz to 20 kHz, input-referred) | at most 25 uVrms | 22.8 uVrms | tt | schematic (.noise and kT/C, referred by Ctop/Cs1) |
| ota2_pm (lower of the two phases) | at least 60 deg | 93.1 deg | ff_cold | schematic |
| ota2_cm_pm | at least 45 deg | 68.2 deg | ss_cold | schematic |
| trim_span | at least 4 sigma | 8.79 sigma | ff_cold | schematic |
| bias_startup | 0.95 to 1.05 | met at every corner | | schematic |
| sine_amplitude (-6 dBFS, 20 kHz, 256 cycles) | at most 0.3 dB | 0.0008 dB | tt | schematic against the ideal loop |
| model_agreement (y1 RMS) | at most 10 % | 0.10 % | tt | schematic against the ideal loop |
| dc_code (-0.6, 0.05 and 0.85 V) | at most 0.5 % | 0.31 % | 0.05 V at ss_cold | schematic |
| dc_code_mismatch (0.05 V, 4 samples at tt) | at most 0.5 % | 0.13 % | tt | schematic with the kit's mismatch |
| power | at most 2.8 mW | 1.51 mW | tt | schematic, logic on standard cells in a run of its own |
| logic_bench, logic_checks, logic_reset | 0 failures, 1,000 checks, 0 unknown | 0, 6,760, 0 | | RTL in Icarus |
| sndr, thd_trimmed, thd_seeds | | not built yet | | model |
| flow_setup, flow_hold, flow_violations | | not built yet | | OpenROAD flow |

The project's own rows, from the same run:

| Row | Limit | Worst figure | Where |
|---|---|---|---|
| ota1_tail, ota2_tail | at least 50 mV | 245 and 507 mV | ss_hot, ss_cold |
| ota1_pair_margin, ota1_sink_margin | at least 50 mV | 281 and 140 mV | ss_hot |
| ota1_pair_margin_hot, ota1_sink_margin_hot (ff, 85 C, 1.71 V, vcmi 50 mV low) | at least 50 mV | 76.4 and 97.7 mV | |
| ota1_gain_hot (ff, 85 C, 1.71 and 1.89 V) | at least 66 dB | 81.0 dB | 1.71 V |
| ota1_gain_peak (y1 held at the ideal loop's peak at -1 dBFS, 1.027 V) | at least 66 dB | 78.6 dB | ss_hot |
| ota1_gain_peak_hot (ff, 85 C, 1.71 and 1.89 V) | at least 66 dB | 69.2 dB | 1.71 V |
| noise_hot (ff, 85 C, 1.71 and 1.89 V) | at most 25 uVrms | 26.4 uVrms, not met | 1.89 V |
| ota1_inband_noise | at most 15 uVrms | 12.1 uVrms | ff_cold |
| ota1_wideband_noise | at most 8 uVrms | 15.3 uVrms, not met | ff_cold |
| ota1_offset (12 mismatch samples at tt) | at most 3 mV | 1.08 mV | sample 5 |
| ota1_offset_sigma | at most 1 mV | 0.54 mV | |
| integ1_settle_small (50 mV step) | at most 180 ns | 154.3 ns | ss_hot |
| vcmi | 0.2 to 0.4 V | 0.238 to 0.326 V | |
| integ2_step | at most 10 mV | 3.8 mV | ss_hot |
| flash_thresholds | at most 16 mV | 6.1 mV | ss_cold |
| flash_plates (plates against y2 at the latch clock) | at most 4 mV | 1.5 mV | ss_cold |
| flash_decisions (20 mV beside each threshold) | 0 | 0 | every corner |
| t_delay (last edge of t[6:0] after phi1 rises, 100 fF a line) | at most 55 ns | 48.7 ns | ss_hot |
| t_hold (edges of t[6:0] between phi1 and the latch clock) | 0 | 0 | every corner |
| code_held, code_held_mismatch, code_held_sine (edges of t[6:0] outside the decisions in the whole-modulator runs) | 0 | 0 | every run |
| flash_mismatch (8 mismatch samples at tt) | at most 48 mV | 20.0 mV | sample 3 |
| flash_mismatch_sigma (stretch, printed only) | | 9.3 mV | |
| trim_bits, dac1_trim_order | 0 | 0 | every corner |
| switch_ron_input, switch_ron_vcm | at most 3 kohm | 1.98 and 2.23 kohm | ss_cold |
| dac1_route, dac1_route_cycles | 0 errors in at least 4 cycles | 0 in 4 | tt |
| mod_selects, mod_unit_drive, mod_select_cycles | 0 errors in at least 24 cycles | 0 and 0 in 24 | tt |
| supply_rejection (vdda, vddd, vssa at codes 0, 128, 255) | at least 60 dB | 84.1 dB, floor 97.7 dB or more | ss_cold, code 0 |
| phase_gap, bottom_delay, bottom_delay_max, trim_reset_window, lclk_delay, lclk_high | | met at every corner (gap 7.98 ns, lclk 33.9 to 47.5 ns) | |

doc/crossings.md gives the block benches at the crossings (`make crossings`). doc/modulator_tt.png shows the code and spectrum of that run's mod_sine record; scripts/plot_code.py made it.

The rows that are not met yet, and the parts not built yet, are listed in signoff/pending, which `make test` prints. One of them is the cost of simulation (cycle_cost). Each whole-modulator run prints its Newton iterations and MOSFET evaluations a cycle beside its CPU, because CPU seconds move by up to 2.5 times with the machine and the hour. In the CI run above a cycle took 911 to 979 iterations at tt, 1,032 to 1,049 at ss_cold, 942 to 978 at ss_hot and 1,112 to 1,129 at ff_cold on 1,222 MOSFETs (1.11 to 1.38 million MOSFET evaluations a cycle), about 6 % more than on 2026-12-22 because the latches' reset now has breakpoints every 0.25 ns, and the 17 mod_dc and mod_sine runs took 5.6 of its 8.3 CPU-hours.

## Using it

You need the tools of the chip machine: ngspice 45 with XSPICE, Verilator, Icarus Verilog, Yosys, the sky130A kit under `$PDK_ROOT`, Python 3 with venv, rsync and patch (for `make offset-run`), and `signoff`, the sign-off command that judges the project. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item is on the pending list.

| Command | What it does |
|---|---|
| `make sim` | Builds the randomizer for d_cosim, runs the whole modulator at typical on a -6 dBFS, 20 kHz sine for 264 cycles (about half an hour), prints the cycles simulated every minute and writes build/sim/modulator.png with its code and spectrum |
| `make test` | Builds everything from source, runs the unit tests and the logic benches, runs `signoff run signoff/baftrim.toml` whole and prints signoff/pending |
| `make cost` | Times 16 cycles of the whole modulator at tt, ss_cold and ff_cold, one run at a time, and prints the CPU seconds a cycle of each |
| `make crossings` | Runs the block benches at the crossings of benches/crossings.toml (fast and hot at 1.71 and 1.89 V, fast with high and slow with low resistors and capacitors, ss_cold with vcmi moved 50 mV either way, fast and hot at 1.71 V with vcmi 50 mV low) and writes doc/crossings.md, in about 15 minutes on five cores |
| `make offset-run` | Runs mod_dc at 0.05 V at tt in the project and then in a copy under build/offset_run with 2 mV in series with ota1's input (tests/cases/ota1_offset_2mv.patch), and noise at tt, in about 17 minutes, and ends with a PASS or FAIL line: the input read from the mean code and y1's change over the averaged cycles must move by the source times the gain that the noise bench uses (Ctop/Cs1), within 0.05 mV. CI does not run it |
| `signoff sim signoff/baftrim.toml BENCH --corner tt` | Runs one bench at one corner while you work |

The make targets that simulate first make a Python environment in build/venv with the packages of requirements.txt.

## Contents

| Folder | Contents |
|---|---|
| cells | One SPICE subcircuit a block: bias, ota1, integ1, ota2, integ2, comparator, flash, dac_unit, dac_control (sampling enable and trim clear shared by the units), butterfly, dac1, phases and the top level baftrim |
| rtl | The randomizer in SystemVerilog and its d_cosim wrapper |
| model | The ideal loop in Python, with the randomizer and butterfly bit for bit as in the circuit |
| benches | ngspice decks, one a bench, each with its post script BENCH_post.py that turns its output into figures (mod_post.py serves mod_dc and mod_sine; power.py is a command bench) |
| measure | Measurement code (loop gain, settling, noise, sine fit, mean code, power, flash decisions), tested in tests/ |
| signoff | The configuration, the locked limits and the pending list |
| doc | Design review table, design notes and the crossing table |
| scripts | The randomizer's synthesis and netlist conversion, the code plot, and check_decisions.py, which checks a whole-modulator record's flash decisions against their inputs and integ1's charge across phase 1 |

## Ports of the modulator

| Port | Direction | Meaning |
|---|---|---|
| vdda, vssa | supply | Analog supply, 1.71 to 1.89 V |
| vddd, vssd | supply | Supply of the phases block and the butterfly |
| inp, inn | input | Differential input around vcm, ±1 V full scale |
| refp, refn, vcm | input | References, vdd/2 + 4/7 V, vdd/2 - 4/7 V and vdd/2, from a buffer of about 50 ohm |
| phi1, phi2 | input | Non-overlapping phases, about 185 ns high with 10 ns gaps |
| rst | input | Holds both integrators at zero; keep it high for at least four cycles after power-up |
| zero | input | Makes the DAC units sample vcm instead of the input |
| sel[11:0] | input | Butterfly selects from the randomizer |
| trim[63:0] | input | Trim codes, unit j on trim[8j+7:8j]; code 128 is nominal |
| t[6:0] | output | Thermometer code, for about 20 fF a line. It changes just after the latch clock, up to about 50 ns after phi1 rises at the slow corners, and holds until the next decision, so read it in phase 2 |

The latch clock rises 47.5 ns after phi1 at ss_hot, the slowest of the four corners, and 49.6 ns at ss, 85 C and 1.89 V (phases_timing). In flash_plates, where the phases block drives the flash itself with 100 fF on each t line, the latch clock comes 46.8 and 49.1 ns after phi1 at the same two points and the last edge of t[6:0] 48.7 and 50.4 ns (signoff sim of phases_timing and of flash_plates at ss_hot, and again with --at vdd=1.89, 2026-12-23). Rows t_delay and t_hold judge the code's timing at every corner.

The randomizer (rtl/randomizer.sv) is a 24-bit register that shifts left with a zero in and folds in the constant 1D872B whenever a one leaves the top. Its select bits are the odd register bits. In mode off (0) the selects are zero, in mode on (1) the register steps on every phi1, and in mode calibrate (2) it steps once every 128 cycles.
