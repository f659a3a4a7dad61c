* integ1 full-scale and small steps with dac1
.include cells/integ1.spice
.include cells/dac1.spice
.include cells/integ2.spice

* KLU, the faster of ngspice's two direct solvers here; the deck runs only transients, where it
* gives the same figures as SPARSE (a run at ss_cold side by side)
.option klu

* step sizes, 1 V on y1 from vin = +1 V with all lines at n, or 50 mV from vin = 0.2429 V with four lines at p
.param small=0
.param vin={small ? 1/7+0.1 : 1}
.param period=390.625n
.param hold={4*period+197.3n}

* vcmi_shift moves the input common mode in the crossing runs (benches/crossings.toml)
.param vcmi_shift=0

* supplies and references
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vcms vcms 0 {vdd/2}
rcm vcms vcm 50
ccm vcm 0 100p
vrefps vrefps 0 {vdd/2+4/7}
rrefp vrefps refp 50
crefp refp 0 100p
vrefns vrefns 0 {vdd/2-4/7}
rrefn vrefns refn 50
crefn refn 0 100p

* bias
xbias vdda 0 ib1 ib2 vcmib bias
vshift vcmi vcmib {vcmi_shift}

* input
vinps inps 0 {vdd/2+vin/2}
rinp inps inp 100
vinns inns 0 {vdd/2-vin/2}
rinn inns inn 100

* phases: four normal cycles, then phase 2 held for 1.1 us
vp1 p1s 0 PULSE(0 {vdd} 2n 1n 1n 183n {period} 5)
rp1 p1s p1 100
vp1b p1bs 0 PULSE({vdd} 0 2n 1n 1n 183n {period} 5)
rp1b p1bs p1b 100
vp1d p1ds 0 PULSE(0 {vdd} 2n 1n 1n 186n {period} 5)
rp1d p1ds p1d 100
vp1db p1dbs 0 PULSE({vdd} 0 2n 1n 1n 186n {period} 5)
rp1db p1dbs p1db 100
vp2 p2s p2h PULSE(0 {vdd} 197.3n 1n 1n 183n {period} 4)
vp2h p2h 0 PULSE(0 {vdd} {hold} 1n 1n 1.1u 10u)
rp2 p2s p2 100
vp2b p2bs p2bh PULSE(0 {-vdd} 197.3n 1n 1n 183n {period} 4)
vp2bh p2bh 0 PULSE({vdd} 0 {hold} 1n 1n 1.1u 10u)
rp2b p2bs p2b 100
vp2d p2ds p2dh PULSE(0 {vdd} 197.3n 1n 1n 186n {period} 4)
vp2dh p2dh 0 PULSE(0 {vdd} {hold} 1n 1n 1.1u 10u)
rp2d p2ds p2d 100
vp2db p2dbs p2dbh PULSE(0 {-vdd} 197.3n 1n 1n 186n {period} 4)
vp2dbh p2dbh 0 PULSE({vdd} 0 {hold} 1n 1n 1.1u 10u)
rp2db p2dbs p2db 100

* reset for four cycles, released in phase 1 of the step cycle
* The op-amp starts with its outputs at a common-mode rail, and the CMFB needs about four cycles to bring them back.
vrst rsts 0 PWL(0 {vdd} {4*period+50n} {vdd} {4*period+51n} 0)
rrst rsts rst 100

* lines t3..t0 at p for the small step and all at n for the full-scale step, no swap, trims at mid-code
vhi his 0 {vdd}
rhi his hi 100
vlo los 0 0
rlo los lo 100
vtl tls 0 {small*vdd}
rtl tls tl 100

* dac1, integ1 and the next stage
xdac vdda 0 vddd 0 inp inn refp refn vcm vcmi topp topn lo p1 p1b p1d p1db p2 p2b p2d p2db
+ lo lo lo tl tl tl tl
+ lo lo lo lo lo lo lo lo lo lo lo lo
+ hi lo lo lo lo lo lo lo hi lo lo lo lo lo lo lo hi lo lo lo lo lo lo lo hi lo lo lo lo lo lo lo
+ hi lo lo lo lo lo lo lo hi lo lo lo lo lo lo lo hi lo lo lo lo lo lo lo hi lo lo lo lo lo lo lo
+ dac1
cw_topp topp 0 60f
cw_topn topn 0 60f
xint vdda 0 topp topn y1p y1n vcm vcmi ib1 p1 p1b p2 p2b rst integ1
cw_y1p y1p 0 40f
cw_y1n y1n 0 40f
xnext vdda 0 y1p y1n y2p y2n refp refn vcm vcmi ib2 lo lo lo tl tl tl tl
+ p1 p1b p1d p1db p2 p2b p2d p2db rst integ2

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(y1p) v(y1n) v(p2)
tran 2n 2.81u
wrdata step_large.dat v(y1p) v(y1n) v(p2)
alterparam small=1
reset
save v(y1p) v(y1n) v(p2)
tran 2n 2.81u
wrdata step_small.dat v(y1p) v(y1n) v(p2)
.endc
.end
