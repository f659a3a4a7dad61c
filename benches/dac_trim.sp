* dac_trim trim span and bit weights of one DAC unit

* feed the supply
vdd vdda 0 {vdd}

* feed the references through 50 ohm with off-chip decoupling, stepped in opposite directions in ac
vcm vcm_src 0 {vdd/2}
rcm vcm_src vcm 50
ccm vcm 0 100p
vrefp refp_src 0 dc {vdd/2+4/7} ac 1
rrefp refp_src refp 50
crefp refp 0 100p
vrefn refn_src 0 dc {vdd/2-4/7} ac -1
rrefn refn_src refn 50
crefn refn 0 100p

* bias block for vcmi, ib1 and ib2 left open because no op-amp is in this bench
xbias vdda 0 ib1 ib2 vcmi bias

* hold the top plates at vcmi with the measuring sources
* The follower stands in for ota1's virtual ground.
etop tophold 0 vcmi 0 1
vtopp topp tophold 0
vtopn topn tophold 0

* hold the switches in phase 2 with the unit on a p line
vinp inp_src 0 {vdd/2}
rinp inp_src inp 100
vinn inn_src 0 {vdd/2}
rinn inn_src inn 100
vhigh high_src 0 {vdd}
rhigh high_src high 100
rlow low 0 100

xcontrol vdda 0 low high low high sample sampleb clear dac_control
xdut vdda 0 inp inn refp refn vcm vcmi topp topn high low low
+ low high low sample sampleb clear
+ trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 dac_unit

* set the trim code from the control block
vtrim7 trim7 0 0
vtrim6 trim6 0 0
vtrim5 trim5 0 0
vtrim4 trim4 0 0
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

* read the kit mim figures for the mismatch of the unit
vkit_ca kit_ca 0 {sw_cap_mim_ca*1e15}
rkit_ca kit_ca 0 1meg
vkit_mm kit_mm 0 {sw_mm_cmim}
rkit_mm kit_mm 0 1meg

.control
set num_threads=1
op
set opplot = $curplot
let high_level = v(high)
let vcmi_level = v(vcmi)
echo "vcmi_v = $&vcmi_level"
let area_cap = v(kit_ca)*1e-15
let mismatch = v(kit_mm)

* collect the weights in a plot of their own
setplot new
set keep = $curplot
let code = vector(10)
let code[9] = 255
let k = 0
while k < 8
  let code[k+1] = 2^k
  let k = k + 1
end
let weight = vector(10)
let cn = vector(10)
let ca = cn*0 + {$opplot}.area_cap
let mm = cn*0 + {$opplot}.mismatch
let high_level = {$opplot}.high_level

* The ac solve is linear, so the weight is exact to rounding and reltol does not limit it.
* 100 kHz keeps the switch poles and the leakage of the floating trim nodes out of it.
let index = 0
while index < 10
  let now = code[index]
  echo "dac_trim: code $&now"
  let bit = 0
  while bit < 8
    let level = high_level*(floor(now/2^bit) - 2*floor(now/2^(bit+1)))
    alter vtrim$&bit dc = $&level
    let bit = bit + 1
  end
  ac lin 1 100k 100k
  set acplot = $curplot
  let step = real(v(refp) - v(refn))/2
  let charge_p = imag(i(vtopp))/(2*pi*100e3)
  let charge_n = imag(i(vtopn))/(2*pi*100e3)
  let weight_now = (charge_p - charge_n)/step
  let side_now = -charge_n/step
  setplot $keep
  let weight[index] = {$acplot}.weight_now
  let cn[index] = {$acplot}.side_now
  destroy $acplot
  let index = index + 1
end

* write codes, weights and the kit figures for the post script
setscale code
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata trim.txt weight cn ca mm
.endc
.end
