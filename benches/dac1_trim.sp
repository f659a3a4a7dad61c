* dac1_trim trim bus order of one unit in dac1
.include cells/dac1.spice

* feed the supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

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

* hold the top plates of dac1 and of the lone unit at vcmi with the measuring sources
* The follower stands in for ota1's virtual ground.
etop tophold 0 vcmi 0 1
vtopp topp tophold 0
vtopn topn tophold 0
vlonep lonetopp tophold 0
vlonen lonetopn tophold 0

* hold phase 2, inputs at vcm, zero off
vinp inp_src 0 {vdd/2}
rinp inp_src inp 100
vinn inn_src 0 {vdd/2}
rinn inn_src inn 100
vhigh high_src 0 {vdd}
rhigh high_src high 100
rlow low 0 100

* every select at 0 and every thermometer bit at 1, so unit j takes line j and units 0 to 6 drive p
xdac vdda 0 vddd 0 inp inn refp refn vcm vcmi topp topn low low high low high high low high low
+ high high high high high high high low low low low low low low low low low low low
+ trimhigh trimlow trimlow trimlow trimlow trimlow trimlow trimlow trimhigh trimlow trimlow trimlow trimlow trimlow trimlow trimlow
+ bus47 bus46 bus45 bus44 bus43 bus42 bus41 bus40 trimhigh trimlow trimlow trimlow trimlow trimlow trimlow trimlow
+ trimhigh trimlow trimlow trimlow trimlow trimlow trimlow trimlow trimhigh trimlow trimlow trimlow trimlow trimlow trimlow trimlow
+ trimhigh trimlow trimlow trimlow trimlow trimlow trimlow trimlow trimhigh trimlow trimlow trimlow trimlow trimlow trimlow trimlow
+ dac1

* set every other unit to mid code, unit 5 from trim[47:40]
vtrimhigh trimhigh 0 {vdd}
vtrimlow trimlow 0 0
vbus47 bus47 0 0
vbus46 bus46 0 0
vbus45 bus45 0 0
vbus44 bus44 0 0
vbus43 bus43 0 0
vbus42 bus42 0 0
vbus41 bus41 0 0
vbus40 bus40 0 0

* place a lone unit on a p line as dac_trim does, with its trim pins driven bit by bit
xcontrol vdda 0 low high low high sample sampleb clear dac_control
xlone vdda 0 inp inn refp refn vcm vcmi lonetopp lonetopn high low low
+ low high low sample sampleb clear
+ lone7 lone6 lone5 lone4 lone3 lone2 lone1 lone0 dac_unit
vlone7 lone7 0 0
vlone6 lone6 0 0
vlone5 lone5 0 0
vlone4 lone4 0 0
vlone3 lone3 0 0
vlone2 lone2 0 0
vlone1 lone1 0 0
vlone0 lone0 0 0

.control
set num_threads=1
op
set opplot = $curplot
let high_level = v(high)
let vcmi_level = v(vcmi)
echo "vcmi_v = $&vcmi_level"

* collect the weights in a plot of their own
setplot new
set keep = $curplot
let code = vector(9)
let k = 0
while k < 8
  let code[k+1] = 2^k
  let k = k + 1
end
let weight = vector(9)
let lone = vector(9)
let high_level = {$opplot}.high_level

* apply each code to unit 5's bus bits and to the lone unit's pins, bit n of the code on trim[40+n]
let index = 0
while index < 9
  let now = code[index]
  echo "dac1_trim: code $&now"
  let bit = 0
  while bit < 8
    let level = high_level*(floor(now/2^bit) - 2*floor(now/2^(bit+1)))
    let bus = 40 + bit
    alter vbus$&bus dc = $&level
    alter vlone$&bit dc = $&level
    let bit = bit + 1
  end
  ac lin 1 100k 100k
  set acplot = $curplot
  let step = real(v(refp) - v(refn))/2
  let weight_now = (imag(i(vtopp)) - imag(i(vtopn)))/(2*pi*100e3)/step
  let lone_now = (imag(i(vlonep)) - imag(i(vlonen)))/(2*pi*100e3)/step
  setplot $keep
  let weight[index] = {$acplot}.weight_now
  let lone[index] = {$acplot}.lone_now
  destroy $acplot
  let index = index + 1
end

* write codes and both weights for the post script
setscale code
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata order.txt weight lone
rusage all
.endc
.end
