* ota1 input offset with y1 held at zero
.include cells/integ1.spice

* supplies and references
vdda vdda 0 {vdd}
vcms vcms 0 {vdd/2}
rcm vcms vcm 50
ccm vcm 0 100p

* bias, with ota2's bias diode on ib2
xbias vdda 0 ib ib2 vcmi bias
xd2 ib2 ib2 vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* integrating phase, static
vp1 p1 0 0
vp1b p1b 0 {vdd}
vp2 p2 0 {vdd}
vp2b p2b 0 0
vlo lo 0 0

* ota1 in integ1's network
* The top plates reach the summing nodes through the phase-2 switches; the DAC and integ2's
* network are capacitors only, so the operating point does not need them.
xnet vdda 0 topp topn y1p y1n sp sn vcmi p1 p2 lo integ1_network
xdut vdda 0 sp sn y1p y1n y1p y1n vcm ib cmfb cmref p1 p1b p2 p2b ota1

* cmfb at the level its switched capacitors settle to, as in ota1_loop
ecm cmset 0 vol='(v(y1p)+v(y1n))/2 + v(cmref) - v(vcm)'
rcm1 cmset cmfb 1e9

* dc servo of y1
* The summing nodes take vcmi less 1000 times y1, split between the two sides. y1 then rests at
* 1 uV for each mV of offset, and with ota1's gain above 66 dB the summing nodes read the offset
* to within 1 nV.
.param servo=1000
edsp sp vcmi vol='-servo*(v(y1p) - v(y1n))/2'
edsn sn vcmi vol='servo*(v(y1p) - v(y1n))/2'

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* ota1's operating points need gmin stepping, so the first plain Newton attempt is skipped.
option noopiter

* offset, signed as at the modulator's input
* topp's summing node is sn, so a higher sn acts as a higher inp and moves the mean code up.
op
let offset = 1000*(v(sn) - v(sp))
let y1_held = 1000*(v(y1p) - v(y1n))
wrdata ota1_offset.dat offset y1_held
.endc
.end
