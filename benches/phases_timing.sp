* phases_timing clock buffer edges and gaps

* feed the supply
vdd vddd 0 {vdd}

* drive the bench phases with 1 ns edges through 100 ohm
vphi1 phi1_src 0 pulse(0 {vdd} 2n 1n 1n 183n 390.625n)
vphi2 phi2_src 0 pulse(0 {vdd} 197.3n 1n 1n 183n 390.625n)
rphi1 phi1_src phi1 100
rphi2 phi2_src phi2 100

xdut vddd 0 phi1 phi2 p1 p1b p1d p1db p2 p2b p2d p2db lclk phases

* load the nets with their estimated gates and wires
* The bottom-plate nets carry dac1, integ2 and flash. p2db is the heaviest because
* the refp pfets of the dac units hang on it. The top-plate nets allow for integ1.
cload_p1 p1 0 300f
cload_p1b p1b 0 200f
cload_p1d p1d 0 150f
cload_p1db p1db 0 150f
cload_p2 p2 0 300f
cload_p2b p2b 0 200f
cload_p2d p2d 0 150f
cload_p2db p2db 0 350f
cload_lclk lclk 0 100f

.control
set num_threads=1
save v(vddd) v(phi1) v(phi2) v(p1) v(p1b) v(p1d) v(p1db) v(p2) v(p2b) v(p2d) v(p2db) v(lclk) i(vdd)

* run two cycles and keep the second
echo "phases_timing: transient"
tran 0.05n 800n 390n 0.1n
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata phases.txt v(vddd) v(phi1) v(phi2) v(p1) v(p1b) v(p1d) v(p1db) v(p2) v(p2b) v(p2d) v(p2db) v(lclk)

* average the supply power over one cycle
meas tran supply_current avg i(vdd) from=400n to=790.625n
let power_uw = -supply_current * mean(v(vddd)) * 1e6
echo "phases_power_uw = $&power_uw"
.endc
.end
