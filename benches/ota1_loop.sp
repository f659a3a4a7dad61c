* ota1 loop gain in both phases
.include cells/dac1.spice
.include cells/integ1.spice
.include cells/integ2.spice
.include tests/cases/y1_peak.inc

.param ph1=0 ph2=1
.param vdm=0 idm=0 vcm_inj=0 icm_inj=0

* y1 at the ideal loop's peak at -1 dBFS (ypeak from the include), held by the dc servo below in the peak runs
.param hold=0 ysign=1
.csparam ypeak_v={ypeak}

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

* bias, with ota2's bias diode on ib2
xbias vdda 0 ib ib2 vcmib bias
vshift vcmi vcmib {vcmi_shift}
xd2 ib2 ib2 vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* input at zero
vinps inps 0 {vdd/2}
rinp inps inp 100
vinns inns 0 {vdd/2}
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
xdac vdda 0 vddd 0 inp inn refp refn vcm vcmi topp topn lo p1 p1b p1d p1db p2 p2b p2d p2db
+ lo lo lo lo lo lo lo
+ lo lo lo lo lo lo lo lo lo lo lo lo
+ hi lo lo lo lo lo lo lo hi lo lo lo lo lo lo lo hi lo lo lo lo lo lo lo hi lo lo lo lo lo lo lo
+ hi lo lo lo lo lo lo lo hi lo lo lo lo lo lo lo hi lo lo lo lo lo lo lo hi lo lo lo lo lo lo lo
+ dac1
cw_topp topp 0 60f
cw_topn topn 0 60f

* ota1 in integ1's network
* vidd measures ota1's own supply current
vidd vdda vddota 0
xnet vdda 0 topp topn y1p y1n sp sn vcmi p1 p2 lo integ1_network
xdut vddota 0 sp sn outp outn y1p y1n vcm ib cmfb cmref p1 p1b p2 p2b ota1
cw_y1p y1p 0 40f
cw_y1n y1n 0 40f

* integ2's input network as the load, its summing nodes held at vcmi
xnext vdda 0 y1p y1n vcm vcm nsp nsn refp refn vcm vcmi lo lo lo hi hi hi hi
+ p1 p1b p1d p1db p2 p2b p2d p2db lo integ2_network
vnsp nsp vcmi 0
vnsn nsn vcmi 0

* loop break at the outputs
* Tian's method, with a series voltage and a shunt current injection at the same node in two runs.
* ota1's CMFB senses on the network side, so the common-mode loop crosses the break too.
vtp y1p outp dc 0 ac {vdm+vcm_inj}
vtn y1n outn dc 0 ac {-vdm+vcm_inj}
itp 0 y1p dc 0 ac {idm+icm_inj}
itn 0 y1n dc 0 ac {-idm+icm_inj}

* dc paths for nodes that only capacitors hold
* The inductors are open at every analysed frequency. cmfb gets the level its switched capacitors settle to.
lsp sp dsp 1e12
lsn sn dsn 1e12
ecm cmset 0 vol='(v(y1p)+v(y1n))/2 + v(cmref) - v(vcm)'
rcm1 cmset cmser 1e9
lcm1 cmser cmfb 1e12

* dc servo of y1
* With hold = 0 the summing nodes sit at vcmi. With hold = 1 they take vcmi less the error of y1
* against ysign*ypeak, a dc feedback through the inductors that leaves every ac run untouched.
edsp dsp vcmi vol='-hold*(v(y1p) - v(y1n) - ysign*ypeak)/2'
edsn dsn vcmi vol='hold*(v(y1p) - v(y1n) - ysign*ypeak)/2'

* replicas of the first stage for its headroom
* Each copies one device of ota1 with its terminals driven from ota1's labelled nodes, so its
* saturation voltage is the real device's at the same bias.
erib rib 0 ib 0 1
ertail rtail 0 xdut.tail 0 1
erfa rfa 0 xdut.fa 0 1
erfb rfb 0 xdut.fb 0 1
ersp rsp 0 sp 0 1
ersn rsn 0 sn 0 1
ervbn rvbn 0 xdut.vbn 0 1
ervmd rvmd 0 xdut.vmd 0 1
xrtail rtail rib vdda vdda sky130_fd_pr__pfet_01v8 w=64 l=2 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
xrpa rfa rsp rtail rtail sky130_fd_pr__pfet_01v8_lvt w=73 l=5 nf=1 ad=21.17 as=21.17 pd=146.58 ps=146.58
xrpb rfb rsn rtail rtail sky130_fd_pr__pfet_01v8_lvt w=73 l=5 nf=1 ad=21.17 as=21.17 pd=146.58 ps=146.58
xrsa rfa rvbn rsas 0 sky130_fd_pr__nfet_01v8 w=60 l=8 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
xrsas rsas rvbn 0 0 sky130_fd_pr__nfet_01v8 w=60 l=8 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
xrsb rfb rvbn rsbs 0 sky130_fd_pr__nfet_01v8 w=60 l=8 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
xrsbs rsbs rvbn 0 0 sky130_fd_pr__nfet_01v8 w=60 l=8 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
xrca rfa rvmd 0 0 sky130_fd_pr__nfet_01v8 w=6.4 l=5.66 nf=1 ad=1.856 as=1.856 pd=13.38 ps=13.38
xrcb rfb rvmd 0 0 sky130_fd_pr__nfet_01v8 w=6.4 l=5.66 nf=1 ad=1.856 as=1.856 pd=13.38 ps=13.38

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* Every op here needs gmin stepping, so the first plain Newton attempt is skipped.
option noopiter

* phase 2, operating point and first-stage headroom
op
let tail = 1000*(v(vdda) - v(xdut.tail) - @m.xrtail.msky130_fd_pr__pfet_01v8[vdsat])
let pair_a = 1000*(v(xdut.tail) - v(xdut.fa) - @m.xrpa.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let pair_b = 1000*(v(xdut.tail) - v(xdut.fb) - @m.xrpb.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let sink_a = 1000*(v(xdut.fa) - v(rsas) - @m.xrsa.msky130_fd_pr__nfet_01v8[vdsat])
let sink_b = 1000*(v(xdut.fb) - v(rsbs) - @m.xrsb.msky130_fd_pr__nfet_01v8[vdsat])
let cmsink_a = 1000*(v(xdut.fa) - @m.xrca.msky130_fd_pr__nfet_01v8[vdsat])
let cmsink_b = 1000*(v(xdut.fb) - @m.xrcb.msky130_fd_pr__nfet_01v8[vdsat])
wrdata ota1_margins.dat tail pair_a pair_b sink_a sink_b cmsink_a cmsink_b
let outcm_err = 1000*((v(outp) + v(outn))/2 - v(vcm))
echo "outcm_err_mv = $&outcm_err"
let ota1_idd = 1e6*i(vidd)
echo "ota1_idd_ua = $&ota1_idd"

* phase 2, differential and common mode
save v(y1p) v(y1n) v(outp) v(outn) v(sp) v(sn) i(vtp) i(vtn)
alterparam vdm=1
reset
ac dec 20 10 1g
alterparam vdm=0
alterparam idm=1
reset
ac dec 20 10 1g
alterparam idm=0
alterparam vcm_inj=1
reset
ac dec 20 10 1g
alterparam vcm_inj=0
alterparam icm_inj=1
reset
ac dec 20 10 1g

* phase 1, refresh capacitors across the sense capacitors
alterparam icm_inj=0
alterparam ph1=1
alterparam ph2=0
alterparam vdm=1
reset
ac dec 20 10 1g
alterparam vdm=0
alterparam idm=1
reset
ac dec 20 10 1g
alterparam idm=0
alterparam vcm_inj=1
reset
ac dec 20 10 1g
alterparam vcm_inj=0
alterparam icm_inj=1
reset
ac dec 20 10 1g

* injection data for the post script
let dm2_amp = (ac1.v(outp)-ac1.v(outn))/2
let dm2_net = (ac1.v(y1p)-ac1.v(y1n))/2
let dm2_i = (ac2.i(vtp)-ac2.i(vtn))/2
let gain2 = (ac1.v(outp)-ac1.v(outn))/(ac1.v(sp)-ac1.v(sn))
let cm2_amp = (ac3.v(outp)+ac3.v(outn))/2
let cm2_net = (ac3.v(y1p)+ac3.v(y1n))/2
let cm2_i = (ac4.i(vtp)+ac4.i(vtn))/2
let dm1_amp = (ac5.v(outp)-ac5.v(outn))/2
let dm1_net = (ac5.v(y1p)-ac5.v(y1n))/2
let dm1_i = (ac6.i(vtp)-ac6.i(vtn))/2
let gain1 = (ac5.v(outp)-ac5.v(outn))/(ac5.v(sp)-ac5.v(sn))
let cm1_amp = (ac7.v(outp)+ac7.v(outn))/2
let cm1_net = (ac7.v(y1p)+ac7.v(y1n))/2
let cm1_i = (ac8.i(vtp)+ac8.i(vtn))/2
wrdata ota1_loop.dat dm2_amp dm2_net dm2_i gain2 cm2_amp cm2_net cm2_i dm1_amp dm1_net dm1_i gain1 cm1_amp cm1_net cm1_i

* both phases with y1 held at the peak, differential gain at 10 Hz
* Phase 2 runs at +ypeak and phase 1 at -ypeak, so each phase and each sign is seen once.
* Each state's y1 comes from an op of its own and is kept in variables, because its plot
* is gone after the next reset.
alterparam icm_inj=0
alterparam vdm=1
alterparam hold=1
alterparam ph1=0
alterparam ph2=1
alterparam ysign=1
reset
op
let peak_y1 = v(y1p) - v(y1n)
set y1_2p = $&peak_y1
ac lin 1 10 10
let peak_gain = (v(outp)-v(outn))/(v(sp)-v(sn))
let peak_re = real(peak_gain)
let peak_im = imag(peak_gain)
set re_2p = $&peak_re
set im_2p = $&peak_im
alterparam ph1=1
alterparam ph2=0
alterparam ysign=-1
reset
op
let peak_y1 = v(y1p) - v(y1n)
set y1_1n = $&peak_y1
ac lin 1 10 10
let peak_gain = (v(outp)-v(outn))/(v(sp)-v(sn))
let peak_re = real(peak_gain)
let peak_im = imag(peak_gain)
set re_1n = $&peak_re
set im_1n = $&peak_im

* peak data for the post script
let peak_target = ypeak_v
let y1_2p = $y1_2p
let re_2p = $re_2p
let im_2p = $im_2p
let y1_1n = $y1_1n
let re_1n = $re_1n
let im_1n = $im_1n
wrdata ota1_peak.dat peak_target y1_2p re_2p im_2p y1_1n re_1n im_1n
.endc
.end
