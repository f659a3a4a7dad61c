* ota2 loop gain in both phases
* Include ota2's file here, because the deck instantiates its halves to break the cmfb loop.
.include cells/ota2.spice
.include cells/integ2.spice
.include cells/flash.spice

.param ph1=1
.param ph2=0

* vcmi_shift moves the input common mode in the crossing runs (benches/crossings.toml)
.param vcmi_shift=0

* supplies and references
vdda vdda 0 {vdd}
vcms vcms 0 {vdd/2}
rcm vcms vcm 50
ccm vcm 0 100p
vrefps vrefps 0 {vdd/2+4/7}
rrefp vrefps refp 50
crefp refp 0 100p
vrefns vrefns 0 {vdd/2-4/7}
rrefn vrefns refn 50
crefn refn 0 100p

* bias block, with ota1's bias diode on ib1
xbias vdda 0 ib1 ibs vcmib bias
vib ib ibs 0
vshift vcmi vcmib {vcmi_shift}
xd1 ib1 ib1 vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
.nodeset v(xbias.n1)=0.63 v(xbias.n2)={vdd-1.3}

* y1 from ota1, held at zero
vy1p y1ps 0 {vdd/2}
ry1p y1ps y1p 100
vy1n y1ns 0 {vdd/2}
ry1n y1ns y1n 100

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
vlclk lclk 0 0
vrst rst 0 0

* four of seven dac2 units high
vt6 t6 0 {vdd}
vt5 t5 0 {vdd}
vt4 t4 0 {vdd}
vt3 t3 0 {vdd}
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0

* ota2 and its network, broken at the outputs and at the cmfb control
xnet vdda 0 y1p y1n y2p y2n sump sumn refp refn vcm vcmi t6 t5 t4 t3 t2 t1 t0 p1 p1b p1d p1db p2 p2b p2d p2db rst integ2_network
xcore vdda 0 sumn sump outp outn ib vbnr vctrl ota2_core
xcmfb vdda 0 outp outn vcm vbnr vsense p1 p1b p2 p2b ota2_cmfb
vzc vctrl vsense dc 0 ac 0
izc 0 vctrl dc 0 ac 0
vzp y2p outp dc 0 ac 0
vzn y2n outn dc 0 ac 0
izp 0 y2p dc 0 ac 0
izn 0 y2n dc 0 ac 0

* flash as the load
xflash vdda 0 y2p y2n refp refn vcm p1 p1b p1d p1db p2 p2b p2d p2db lclk q6 q5 q4 q3 q2 q1 q0 flash

* dc paths for nodes that only capacitors hold
* The inductors are open above 1 kHz. The summing nodes sit at vcmi, and the cmfb node gets the voltage
* that its switched capacitors settle to.
vsvp svp vcmi dc 0 ac 0
vsvn svn vcmi dc 0 ac 0
lsump sump svp 1e9
lsumn sumn svn 1e9
ectl ctl 0 vol='v(vbnr)+(v(outp)+v(outn))/2-v(vcm)'
lctl vctrl ctl 1e9
ltp0 xflash.tp0 vcm 1e9
ltn0 xflash.tn0 vcm 1e9
ltp1 xflash.tp1 vcm 1e9
ltn1 xflash.tn1 vcm 1e9
ltp2 xflash.tp2 vcm 1e9
ltn2 xflash.tn2 vcm 1e9
ltp3 xflash.tp3 vcm 1e9
ltn3 xflash.tn3 vcm 1e9
ltp4 xflash.tp4 vcm 1e9
ltn4 xflash.tn4 vcm 1e9
ltp5 xflash.tp5 vcm 1e9
ltn5 xflash.tn5 vcm 1e9
ltp6 xflash.tp6 vcm 1e9
ltn6 xflash.tn6 vcm 1e9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Return ratio by Middlebrook's voltage and current injection, differential at both outputs, common mode at the cmfb control.
foreach phase 1 2
  if $phase = 1
    alterparam ph1=1
    alterparam ph2=0
  else
    alterparam ph1=0
    alterparam ph2=1
  end
  reset
  op

  * tail headroom, judged by the post script
  let vds = abs(@m.xcore.xmtail.msky130_fd_pr__pfet_01v8[vds])
  let vdsat = abs(@m.xcore.xmtail.msky130_fd_pr__pfet_01v8[vdsat])
  let ib = i(vib)
  wrdata tail$phase vds vdsat ib
  echo "phase $phase: ib $&ib A, vcmi" $&v(vcmi) "V, output cm" $&v(outp) "V"

  * open-loop gain, summing nodes driven through the dc paths
  alter vsvp acmag=0.5
  alter vsvn acmag=0.5
  alter vsvn acphase=180
  ac dec 5 0.01 1
  let vout = v(outp)-v(outn)
  let vin = v(sumn)-v(sump)
  wrdata gain$phase vout vin
  alter vsvp acmag=0
  alter vsvn acmag=0

  * differential voltage injection
  alter vzp acmag=1
  alter vzn acmag=1
  alter vzn acphase=180
  ac dec 20 1e4 3e9
  let vota = v(outp)-v(outn)
  let vnet = v(y2p)-v(y2n)
  wrdata dmvolt$phase vota vnet
  alter vzp acmag=0
  alter vzn acmag=0

  * differential current injection
  alter izp acmag=1
  alter izn acmag=1
  alter izn acphase=180
  ac dec 20 1e4 3e9
  let iota = i(vzp)-i(vzn)
  let inet = 2-iota
  wrdata dmcurr$phase iota inet
  alter izp acmag=0
  alter izn acmag=0

  * common-mode voltage injection at the cmfb control
  alter vzc acmag=1
  ac dec 20 1e4 3e9
  let vota = v(vsense)
  let vnet = v(vctrl)
  wrdata cmvolt$phase vota vnet
  alter vzc acmag=0

  * common-mode current injection at the cmfb control
  alter izc acmag=1
  ac dec 20 1e4 3e9
  let iota = i(vzc)
  let inet = 1-iota
  wrdata cmcurr$phase iota inet
  alter izc acmag=0
end
.endc
.end
