* ota1 noise in its integrating-phase network
.include cells/dac1.spice
.include cells/integ1.spice
.include cells/integ2.spice

.param ph1=0 ph2=1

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

* bias, with ota2's bias diode on ib2
xbias vdda 0 ib ib2 vcmi bias
xd2 ib2 ib2 vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* input at zero
vinps inps 0 dc {vdd/2} ac {ph1}
rinp inps inp 100
vinns inns 0 dc {vdd/2} ac {-ph1}
rinn inns inn 100

* phases held static, one state per analysis
vp1 p1s 0 {vdd*ph1}
rp1 p1s p1 100
vp1b p1bs 0 {vdd*ph2}
rp1b p1bs p1b 100
vp1d p1ds 0 {vdd*ph1}
rp1d p1ds p1d 100
vp1db p1dbs 0 {vdd*ph2}
rp1db p1dbs p1db 100
vp2 p2s 0 {vdd*ph2}
rp2 p2s p2 100
vp2b p2bs 0 {vdd*ph1}
rp2b p2bs p2b 100
vp2d p2ds 0 {vdd*ph2}
rp2d p2ds p2d 100
vp2db p2dbs 0 {vdd*ph1}
rp2db p2dbs p2db 100

* static logic levels, lines all at n, no swap, trims at mid-code
vhi his 0 {vdd}
rhi his hi 100
vlo los 0 0
rlo los lo 100

* dac1 on the top plates
xdac vdda 0 vddd 0 inp inn refp refn vcm vcmi platep platen lo p1 p1b p1d p1db p2 p2b p2d p2db
+ lo lo lo lo lo lo lo
+ lo lo lo lo lo lo lo lo lo lo lo lo
+ hi lo lo lo lo lo lo lo hi lo lo lo lo lo lo lo hi lo lo lo lo lo lo lo hi lo lo lo lo lo lo lo
+ hi lo lo lo lo lo lo lo hi lo lo lo lo lo lo lo hi lo lo lo lo lo lo lo hi lo lo lo lo lo lo lo
+ dac1
cw_topp platep 0 60f
cw_topn platen 0 60f

* ota1 in integ1's network
* vser in series with ota1's inp is the input that noise is referred to
vser sp ap dc 0 ac 1
vsern sn an dc 0
* Cs1 is measured from the current into its top plates in phase 1, their whole capacitance in phase 2
vcsp platep topp 0
vcsn platen topn 0
xnet vdda 0 topp topn y1p y1n sp sn vcmi p1 p2 lo integ1_network
xdut vdda 0 ap an y1p y1n y1p y1n vcm ib cmfb cmref p1 p1b p2 p2b ota1
cw_y1p y1p 0 40f
cw_y1n y1n 0 40f

* integ2's input network as the load, its summing nodes held at vcmi
xnext vdda 0 y1p y1n vcm vcm nsp nsn refp refn vcm vcmi lo lo lo hi hi hi hi
+ p1 p1b p1d p1db p2 p2b p2d p2db lo integ2_network
vnsp nsp vcmi 0
vnsn nsn vcmi 0

* dc paths for nodes that only capacitors hold
* The inductors are open at every analysed frequency. cmfb gets the level its switched capacitors settle to.
lsp sp vcmi 1e12
lsn sn vcmi 1e12
ecm cmset 0 vol='(v(y1p)+v(y1n))/2 + v(cmref) - v(vcm)'
rcm1 cmset cmser 1e9
lcm1 cmser cmfb 1e12

.control
set num_threads=1
set filetype=ascii
set wr_singlescale
set wr_vecnames

* integrating phase: noise at the output for the band, at the top plates for what is sampled
op
noise v(y1p,y1n) vser dec 10 10 1g 1
write noise_out.raw noise1.all
noise v(topp,topn) vser dec 10 10 1g 1
write noise_top.raw noise3.all

* integrating phase: the top plates' whole capacitance, from their current as vser drives them
* Their parasitics (trim arrays, wiring) are charged from vcmi to the summing node's voltage every
* cycle, so ota1's noise reaches the input with a gain of Ctop/Cs1, not one. The few fF of the
* top-plate switches' junctions beside vcsp are left out.
ac lin 1 1k 1k
let ctop_p = mag(i(vcsp))/(2*pi*1e3*mag(v(platep)))
let ctop_n = mag(i(vcsn))/(2*pi*1e3*mag(v(platen)))
wrdata noise_ctop.dat ctop_p ctop_n

* sampling phase: Cs1 from the top-plate current at 1 kHz
alterparam ph1=1
alterparam ph2=0
reset
save i(vcsp) i(vcsn)
ac lin 1 1k 1k
let cs_p = mag(i(vcsp))/(2*pi*1e3)
let cs_n = mag(i(vcsn))/(2*pi*1e3)
wrdata noise_cs.dat cs_p cs_n
.endc
.end
