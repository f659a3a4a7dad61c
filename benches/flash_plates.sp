* flash plates and decisions on integ2's output
.include cells/integ2.spice
.include cells/flash.spice
.include cells/phases.spice
.include cells/bias.spice

* KLU, as in the other transient block benches
.option klu

* vcmi_shift moves the input common mode in the crossing runs (benches/crossings.toml)
.param vcmi_shift=0

* supplies and references
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vcms vcms 0 {vdd/2}
rcm vcms vcm 50
ccm vcm 0 100p
vrefps refps 0 {vdd/2+4/7}
rrefp refps refp 50
crefp refp 0 100p
vrefns refns 0 {vdd/2-4/7}
rrefn refns refn 50
crefn refn 0 100p

* bias block, with ota1's bias diode on ib1
xbias vdda 0 ib1 ib2 vcmib bias
vshift vcmi vcmib {vcmi_shift}
xd1 ib1 ib1 vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
.nodeset v(xbias.n1)=0.63 v(xbias.n2)={vdd-1.3}

* two phases with 0.5 ns edges, as on the modulator board
vphi1 phi1s 0 PULSE(0 {vdd} 2.25n 0.5n 0.5n 183.5n 390.625n)
rphi1 phi1s phi1 100
vphi2 phi2s 0 PULSE(0 {vdd} 197.5625n 0.5n 0.5n 183.5n 390.625n)
rphi2 phi2s phi2 100
xphases vddd 0 phi1 phi2 p1 p1b p1d p1db p2 p2b p2d p2db lclk phases

* dac1 and integ1 gates on the phase nets (estimate)
cload_p1 p1 0 200f
cload_p1b p1b 0 150f
cload_p1d p1d 0 100f
cload_p1db p1db 0 100f
cload_p2 p2 0 200f
cload_p2b p2b 0 150f
cload_p2d p2d 0 100f
cload_p2db p2db 0 250f

* reset through the first three cycles, released in the gap before phase 1
vrst rsts 0 PWL(0 {vdd} 1169n {vdd} 1170n 0)
rrst rsts rst 100

* y1 from ota1 and the DAC2 code, one level of y2 a cycle from cycle 3
* targets 0.69, -0.69, then 20 mV below and above each threshold from -3/7 to +3/7 V
* y1 changes in the middle of phase 2 and the code 100 ns into phase 1
vy1p y1ps 0 PWL(0 {vdd/2+0.0000} 1071.375n {vdd/2+0.0000} 1072.375n {vdd/2-0.0121} 1462.000n {vdd/2-0.0121}
+ 1463.000n {vdd/2-0.1900} 1852.625n {vdd/2-0.1900} 1853.625n {vdd/2+0.0493} 2243.250n
+ {vdd/2+0.0493} 2244.250n {vdd/2-0.0514} 2633.875n {vdd/2-0.0514} 2634.875n {vdd/2-0.0200}
+ 3024.500n {vdd/2-0.0200} 3025.500n {vdd/2-0.0514} 3415.125n {vdd/2-0.0514} 3416.125n
+ {vdd/2-0.0200} 3805.750n {vdd/2-0.0200} 3806.750n {vdd/2-0.0514} 4196.375n {vdd/2-0.0514}
+ 4197.375n {vdd/2-0.0200} 4587.000n {vdd/2-0.0200} 4588.000n {vdd/2-0.0514} 4977.625n
+ {vdd/2-0.0514} 4978.625n {vdd/2-0.0200} 5368.250n {vdd/2-0.0200} 5369.250n {vdd/2-0.0514}
+ 5758.875n {vdd/2-0.0514} 5759.875n {vdd/2-0.0200} 6149.500n {vdd/2-0.0200} 6150.500n
+ {vdd/2-0.0514} 6540.125n {vdd/2-0.0514} 6541.125n {vdd/2-0.0200} 6930.750n {vdd/2-0.0200}
+ 6931.750n {vdd/2-0.0514})
ry1p y1ps y1p 100
vy1n y1ns 0 PWL(0 {vdd/2-0.0000} 1071.375n {vdd/2-0.0000} 1072.375n {vdd/2+0.0121} 1462.000n {vdd/2+0.0121}
+ 1463.000n {vdd/2+0.1900} 1852.625n {vdd/2+0.1900} 1853.625n {vdd/2-0.0493} 2243.250n
+ {vdd/2-0.0493} 2244.250n {vdd/2+0.0514} 2633.875n {vdd/2+0.0514} 2634.875n {vdd/2+0.0200}
+ 3024.500n {vdd/2+0.0200} 3025.500n {vdd/2+0.0514} 3415.125n {vdd/2+0.0514} 3416.125n
+ {vdd/2+0.0200} 3805.750n {vdd/2+0.0200} 3806.750n {vdd/2+0.0514} 4196.375n {vdd/2+0.0514}
+ 4197.375n {vdd/2+0.0200} 4587.000n {vdd/2+0.0200} 4588.000n {vdd/2+0.0514} 4977.625n
+ {vdd/2+0.0514} 4978.625n {vdd/2+0.0200} 5368.250n {vdd/2+0.0200} 5369.250n {vdd/2+0.0514}
+ 5758.875n {vdd/2+0.0514} 5759.875n {vdd/2+0.0200} 6149.500n {vdd/2+0.0200} 6150.500n
+ {vdd/2+0.0514} 6540.125n {vdd/2+0.0514} 6541.125n {vdd/2+0.0200} 6930.750n {vdd/2+0.0200}
+ 6931.750n {vdd/2+0.0514})
ry1n y1ns y1n 100
vt6 t6s 0 PWL(0 0 1662.000n 0 1663.000n {vdd} 2052.625n {vdd} 2053.625n 0)
rt6 t6s t6 100
vt5 t5s 0 PWL(0 0 1662.000n 0 1663.000n {vdd} 2052.625n {vdd} 2053.625n 0)
rt5 t5s t5 100
vt4 t4s 0 PWL(0 0 1662.000n 0 1663.000n {vdd} 2052.625n {vdd} 2053.625n 0)
rt4 t4s t4 100
vt3 t3s 0 PWL(0 0 1662.000n 0 1663.000n {vdd} 2052.625n {vdd} 2053.625n 0)
rt3 t3s t3 100
vt2 t2s 0 PWL(0 {vdd} 1271.375n {vdd} 1272.375n 0 1662.000n 0 1663.000n {vdd})
rt2 t2s t2 100
vt1 t1s 0 PWL(0 {vdd} 1271.375n {vdd} 1272.375n 0 1662.000n 0 1663.000n {vdd})
rt1 t1s t1 100
vt0 t0s 0 PWL(0 {vdd})
rt0 t0s t0 100

* integ2 and the flash, the flash's outputs on their t lines
xinteg vdda 0 y1p y1n y2p y2n refp refn vcm vcmi ib2 t6 t5 t4 t3 t2 t1 t0 p1 p1b p1d p1db p2 p2b p2d p2db rst integ2
xflash vdda 0 y2p y2n refp refn vcm p1 p1b p1d p1db p2 p2b p2d p2db lclk q6 q5 q4 q3 q2 q1 q0 flash
cq6 q6 0 100f
cq5 q5 0 100f
cq4 q4 0 100f
cq3 q3 0 100f
cq2 q2 0 100f
cq1 q1 0 100f
cq0 q0 0 100f

* est. wire
cw_y2p y2p 0 40f
cw_y2n y2n 0 40f
cw_vcmi vcmi 0 80f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdda) v(phi1) v(y2p) v(y2n) v(xflash.byp) v(xflash.byn) v(lclk) v(refp) v(refn) v(q6) v(q5) v(q4) v(q3) v(q2) v(q1) v(q0)
* Steps of at most 1 ns: with 5 ns steps the solver moved some SR latches to their other
* state up to 3 ns before the latch clock rose (18 such edges at ss_hot), where their nodes hold
* less charge than its error estimate sees; every decision was still right.
echo "flash_plates: 3 reset cycles, 16 levels, the last held to the next phi1"
tran 1n 7815n 0 1n
let y2 = v(y2p)-v(y2n)
let plates = v(xflash.byp)-v(xflash.byn)
let vref = v(refp)-v(refn)
let supply = v(vdda)
wrdata flash_plates y2 plates vref supply v(phi1) v(lclk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6)
.endc
.end
