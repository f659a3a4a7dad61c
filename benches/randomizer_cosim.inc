* randomizer in Verilator through d_cosim

* mode off through most of rst, then on (mode = 01)
* d_cosim keeps its outputs from the decks' first, 620 ns run, so a select that is already one when
* the main run starts is never driven again until it changes. Turning the mode on inside rst makes
* every select of the reset state change once.
vmode1 mode1 0 0
vmode0 mode0 0 pwl(0 0 1.45u 0 1.451u {vdd})

* phi1 clocks the register; rst resets it with the loop
alogic_in [phi1 rst mode1 mode0] [dclock dreset dmode1 dmode0] to_logic
.model to_logic adc_bridge(in_low=0.6 in_high=1.1)
arandomizer [dclock dreset dmode1 dmode0] [dsel11 dsel10 dsel9 dsel8 dsel7 dsel6 dsel5 dsel4 dsel3 dsel2 dsel1 dsel0] randomizer_rtl
.model randomizer_rtl d_cosim simulation="$ROOT/build/rtl/randomizer.so"
alogic_out [dsel11 dsel10 dsel9 dsel8 dsel7 dsel6 dsel5 dsel4 dsel3 dsel2 dsel1 dsel0] [sel11_logic sel10_logic sel9_logic sel8_logic sel7_logic sel6_logic sel5_logic sel4_logic sel3_logic sel2_logic sel1_logic sel0_logic] from_logic
.model from_logic dac_bridge(out_low=0 out_high={vdd} t_rise=0.5n t_fall=0.5n)

* output resistance of the logic's drivers
rsel11 sel11_logic sel11 200
rsel10 sel10_logic sel10 200
rsel9 sel9_logic sel9 200
rsel8 sel8_logic sel8 200
rsel7 sel7_logic sel7 200
rsel6 sel6_logic sel6 200
rsel5 sel5_logic sel5 200
rsel4 sel4_logic sel4 200
rsel3 sel3_logic sel3 200
rsel2 sel2_logic sel2 200
rsel1 sel1_logic sel1 200
rsel0 sel0_logic sel0 200
