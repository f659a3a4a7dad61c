* switch_ron on-resistance of the dac unit input and vcm switches

* feed the supply
vdd vdda 0 {vdd}

* feed the references through 50 ohm with off-chip decoupling
vcm vcm_src 0 dc {vdd/2} ac 0
rcm vcm_src vcm 50
ccm vcm 0 100p
vrefp refp_src 0 {vdd/2+4/7}
rrefp refp_src refp 50
crefp refp 0 100p
vrefn refn_src 0 {vdd/2-4/7}
rrefn refn_src refn 50
crefn refn 0 100p

* bias block for vcmi, ib1 and ib2 left open because no op-amp is in this bench
xbias vdda 0 ib1 ib2 vcmi bias

* hold the top plates at vcmi
* The follower stands in for ota1's virtual ground.
etop tophold 0 vcmi 0 1
vtopp topp tophold 0
vtopn topn tophold 0

* sweep the inputs from the control block
vinp inp_src 0 dc {vdd/2} ac 0
rinp inp_src inp 50
vinn inn_src 0 dc {vdd/2} ac 0
rinn inn_src inn 50

* set the phases from the control block, with the unit on a p line
vp p_src 0 {vdd}
rp p_src p 100
vn n_src 0 0
rn n_src n 100
vzero zero_src 0 0
rzero zero_src zero 100
vp1b p1b 0 {vdd}
vp1d p1d_src 0 0
rp1d p1d_src p1d 100
vp1db p1db_src 0 {vdd}
rp1db p1db_src p1db 100
vp2d p2d_src 0 0
rp2d p2d_src p2d 100
vp2db p2db_src 0 {vdd}
rp2db p2db_src p2db 100
vtrim trim 0 0

xcontrol vdda 0 zero p1b p1d p1db sample sampleb clear dac_control
xdut vdda 0 inp inn refp refn vcm vcmi topp topn p n zero
+ p1d p2d p2db sample sampleb clear
+ trim trim trim trim trim trim trim trim dac_unit

.control
set num_threads=1
op
set opplot = $curplot
setplot new
set keep = $curplot
let high = {$opplot}.vdda
let mid = {$opplot}.vcm
let vcmi_level = {$opplot}.vcmi
echo "vcmi_v = $&vcmi_level"

* The resistance is the real part of the impedance of the switch branch. The branch admittance
* is the port admittance with the switch on less that with it off, which removes the junctions
* on the port itself. At 100 MHz the leakage conductance at the bottom plate, which a lower
* frequency would read as series resistance, is below 1 ohm.
let ron_in_max = 0
let ron_in_min = 1e12
let index = 0
while index < 11
  let level = mid - 0.5 + 0.1*index
  let mirror = 2*mid - level
  alter vinp dc = $&level
  alter vinn dc = $&mirror
  let side = 0
  while side < 2
    if side = 0
      alter vinp ac = 1
      alter vinn ac = 0
    else
      alter vinp ac = 0
      alter vinn ac = 1
    end
    alter vp1d dc = $&high
    alter vp1db dc = 0
    ac lin 1 100meg 100meg
    set acplot = $curplot
    let y = -(i(vinp) + i(vinn))/(v(inp) + v(inn))
    setplot $keep
    let y_on = {$acplot}.y
    destroy $acplot
    alter vp1d dc = 0
    alter vp1db dc = $&high
    ac lin 1 100meg 100meg
    set acplot = $curplot
    let y = -(i(vinp) + i(vinn))/(v(inp) + v(inn))
    setplot $keep
    let y_off = {$acplot}.y
    destroy $acplot
    let ron = real(1/(y_on - y_off))
    echo "switch_ron: input $&level V side $&side ron $&ron ohm"
    if ron > ron_in_max
      let ron_in_max = ron
    end
    if ron < ron_in_min
      let ron_in_min = ron
    end
    let side = side + 1
  end
  let index = index + 1
end
alter vinp ac = 0
alter vinn ac = 0
alter vinp dc = $&mid
alter vinn dc = $&mid

* measure the vcm switches of both sides in parallel, so each has twice the resistance
alter vcm ac = 1
alter vzero dc = $&high
alter vp1d dc = $&high
alter vp1db dc = 0
ac lin 1 100meg 100meg
set acplot = $curplot
let y = -i(vcm)/v(vcm)
setplot $keep
let y_on = {$acplot}.y
destroy $acplot
alter vp1d dc = 0
alter vp1db dc = $&high
ac lin 1 100meg 100meg
set acplot = $curplot
let y = -i(vcm)/v(vcm)
setplot $keep
let y_off = {$acplot}.y
destroy $acplot
let ron_zero = 2*real(1/(y_on - y_off))
echo "switch_ron: vcm switch in phase 1 with zero, ron $&ron_zero ohm"

* measure the same switches on the null line in phase 2
alter vzero dc = 0
alter vp dc = 0
alter vp2d dc = $&high
alter vp2db dc = 0
ac lin 1 100meg 100meg
set acplot = $curplot
let y = -i(vcm)/v(vcm)
setplot $keep
let y_on = {$acplot}.y
destroy $acplot
alter vp2d dc = 0
alter vp2db dc = $&high
ac lin 1 100meg 100meg
set acplot = $curplot
let y = -i(vcm)/v(vcm)
setplot $keep
let y_off = {$acplot}.y
destroy $acplot
let ron_null = 2*real(1/(y_on - y_off))
echo "switch_ron: vcm switch on the null line in phase 2, ron $&ron_null ohm"
let ron_vcm_max = ron_zero
if ron_null > ron_vcm_max
  let ron_vcm_max = ron_null
end

echo "ron_in_max_ohm = $&ron_in_max"
echo "ron_in_min_ohm = $&ron_in_min"
echo "ron_vcm_max_ohm = $&ron_vcm_max"
.endc
.end
