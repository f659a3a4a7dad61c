* bias start-up from a dead supply

.param ramp=0

* supply held at vdd or ramped from 0 V in 10 us, through a real source impedance
vsup sup 0 PWL(0 {vdd*(1-ramp)} 10u {vdd})
rsup sup vdda 10
cdec vdda 0 100p
evcm vcms 0 vdda 0 0.5
rcm vcms vcm 50
ccm vcm 0 100p

* bias, with ib1 through an ammeter
xbias vdda 0 ib1m ib2 vcmi bias
vm1 ib1 ib1m 0

* the op-amps as loads, inputs at vcmi, both phases low
xota1 vdda 0 vcmi vcmi o1p o1n o1p o1n vcm ib1 cmfb1 cmref1 0 vdda 0 vdda ota1
xota2 vdda 0 vcmi vcmi o2p o2n vcm ib2 0 vdda 0 vdda ota2

* operating-state guess for the reference run
.nodeset v(xbias.n1)=0.63 v(xbias.n2)={vdd-1.3}

.control
set num_threads=1
save i(vm1) v(vcmi)

* reference run, started in the operating state
op
echo "ib1 in the operating state"
print i(vm1)
tran 10n 5u
meas tran ib_op avg i(vm1) from=4u to=5u

* supply ramp from 0 V
alterparam ramp=1
reset
save i(vm1) v(vcmi)
tran 10n 30u
meas tran ib_ramp avg i(vm1) from=28u to=30u
meas tran vcmi_end avg v(vcmi) from=28u to=30u
let ratio = ib_ramp/tran1.ib_op
echo "start_ratio = $&ratio"
echo "vcmi_v = $&vcmi_end"
let ib_ua = 1e6*ib_ramp
echo "ib1_ua = $&ib_ua"
.endc
.end
