* integ2 cycle steps from reset
.include cells/integ2.spice
.include cells/flash.spice

* KLU, the faster of ngspice's two direct solvers here; the deck runs only transients, where it
* gives the same figures as SPARSE (a run at ss_cold side by side)
.option klu

* vcmi_shift moves the input common mode in the crossing runs (benches/crossings.toml)
.param vcmi_shift=0

* supplies and references
vdda vdda 0 {vdd}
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
xbias vdda 0 ib1 ib vcmib bias
vshift vcmi vcmib {vcmi_shift}
xd1 ib1 ib1 vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
.nodeset v(xbias.n1)=0.63 v(xbias.n2)={vdd-1.3}

* y1 = -0.2 V from ota1
vy1p y1ps 0 {vdd/2-0.1}
ry1p y1ps y1p 100
vy1n y1ns 0 {vdd/2+0.1}
ry1n y1ns y1n 100

* phases, bottom-plate phases fall 3 ns late
vp1 p1s 0 PULSE(0 {vdd} 2n 1n 1n 183n 390.625n)
rp1 p1s p1 100
vp1b p1bs 0 PULSE({vdd} 0 2n 1n 1n 183n 390.625n)
rp1b p1bs p1b 100
vp1d p1ds 0 PULSE(0 {vdd} 2n 1n 1n 186n 390.625n)
rp1d p1ds p1d 100
vp1db p1dbs 0 PULSE({vdd} 0 2n 1n 1n 186n 390.625n)
rp1db p1dbs p1db 100
vp2 p2s 0 PULSE(0 {vdd} 197.3n 1n 1n 183n 390.625n)
rp2 p2s p2 100
vp2b p2bs 0 PULSE({vdd} 0 197.3n 1n 1n 183n 390.625n)
rp2b p2bs p2b 100
vp2d p2ds 0 PULSE(0 {vdd} 197.3n 1n 1n 186n 390.625n)
rp2d p2ds p2d 100
vp2db p2dbs 0 PULSE({vdd} 0 197.3n 1n 1n 186n 390.625n)
rp2db p2dbs p2db 100
* latch clock 40 ns into phase 1
vlclk lclks 0 PULSE(0 {vdd} 42n 1n 1n 120n 390.625n)
rlclk lclks lclk 100
* reset through the first three cycles, while the cmfb settles
vrst rsts 0 PWL(0 {vdd} 1169n {vdd} 1170n 0)
rrst rsts rst 100

* thermometer codes per cycle, changed at the latch clock: k = 3 3 3 1 7 0 4 2
vt6 t6s 0 PWL(0 0 1604.500n 0 1605.500n {vdd} 1995.125n {vdd} 1996.125n 0)
rt6 t6s t6 100
vt5 t5s 0 PWL(0 0 1604.500n 0 1605.500n {vdd} 1995.125n {vdd} 1996.125n 0)
rt5 t5s t5 100
vt4 t4s 0 PWL(0 0 1604.500n 0 1605.500n {vdd} 1995.125n {vdd} 1996.125n 0)
rt4 t4s t4 100
vt3 t3s 0 PWL(0 0 1604.500n 0 1605.500n {vdd} 1995.125n {vdd} 1996.125n 0 2385.750n 0 2386.750n {vdd} 2776.375n {vdd} 2777.375n 0)
rt3 t3s t3 100
vt2 t2s 0 PWL(0 {vdd} 1213.875n {vdd} 1214.875n 0 1604.500n 0 1605.500n {vdd} 1995.125n {vdd} 1996.125n 0 2385.750n 0 2386.750n {vdd} 2776.375n {vdd} 2777.375n 0)
rt2 t2s t2 100
vt1 t1s 0 PWL(0 {vdd} 1213.875n {vdd} 1214.875n 0 1604.500n 0 1605.500n {vdd} 1995.125n {vdd} 1996.125n 0 2385.750n 0 2386.750n {vdd})
rt1 t1s t1 100
vt0 t0s 0 PWL(0 {vdd} 1995.125n {vdd} 1996.125n 0 2385.750n 0 2386.750n {vdd})
rt0 t0s t0 100

* integ2 with the flash as its load
xinteg vdda 0 y1p y1n y2p y2n refp refn vcm vcmi ib t6 t5 t4 t3 t2 t1 t0 p1 p1b p1d p1db p2 p2b p2d p2db rst integ2
xflash vdda 0 y2p y2n refp refn vcm p1 p1b p1d p1db p2 p2b p2d p2db lclk q6 q5 q4 q3 q2 q1 q0 flash

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdda) v(y2p) v(y2n) v(y1p) v(y1n) v(refp) v(refn) v(t6) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0)
echo "integ2_cycle: 3 reset cycles and 5 steps"
tran 1n 3125n 0 5n
let y2 = v(y2p)-v(y2n)
let y1 = v(y1p)-v(y1n)
let vref = v(refp)-v(refn)
let tsum = v(t6)+v(t5)+v(t4)+v(t3)+v(t2)+v(t1)+v(t0)
let supply = v(vdda)
wrdata integ2_cycle y2 y1 vref tsum supply
.endc
.end
