* dac1_route butterfly routing and summed charge of dac1
.include cells/dac1.spice

* KLU, the faster of ngspice's two direct solvers here; the deck runs only transients, where it
* gives the same figures as SPARSE (a run at ss_cold side by side)
.option klu

* feed the supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* feed the references through 50 ohm with off-chip decoupling
vcm vcm_src 0 {vdd/2}
rcm vcm_src vcm 50
ccm vcm 0 100p
vrefp refp_src 0 {vdd/2+4/7}
rrefp refp_src refp 50
crefp refp 0 100p
vrefn refn_src 0 {vdd/2-4/7}
rrefn refn_src refn 50
crefn refn 0 100p

* bias block for vcmi on a supply of its own, so that the unit power leaves it out
* ib1 and ib2 are left open, because no op-amp is in this bench.
vdd_bias vdd_bias 0 {vdd}
xbias vdd_bias 0 ib1 ib2 vcmi bias

* hold the top plates at vcmi with the measuring sources
* The follower stands in for ota1's virtual ground, so the charge of the units does not load vcmi.
etop tophold 0 vcmi 0 1
vtopp topp tophold 0
vtopn topn tophold 0

* apply a 0.4 V differential input, zeroed in the last cycle
vinp inp_src 0 {vdd/2+0.2}
rinp inp_src inp 100
vinn inn_src 0 {vdd/2-0.2}
rinn inn_src inn 100
vzero zero_src 0 pwl(0 0 1167.5n 0 1168.5n {vdd})
rzero zero_src zero 100

* make the phases from the bench clocks
vphi1 phi1_src 0 pulse(0 {vdd} 2n 1n 1n 183n 390.625n)
vphi2 phi2_src 0 pulse(0 {vdd} 197.3n 1n 1n 183n 390.625n)
rphi1 phi1_src phi1 100
rphi2 phi2_src phi2 100
xclock vddd 0 phi1 phi2 p1 p1b p1d p1db p2 p2b p2d p2db lclk phases
cload_lclk lclk 0 50f

* set every unit to mid code
vtrimhigh trimhigh 0 {vdd}
vtrimlow trimlow 0 0

* step the select bits just after phi1 rises
vsel11 sel11_src 0 pwl(0 {vdd*1} 393.625n {vdd*1} 394.625n {vdd*0})
rsel11 sel11_src sel11 100
vsel10 sel10_src 0 pwl(0 {vdd*0} 393.625n {vdd*0} 394.625n {vdd*1} 784.250n {vdd*1} 785.250n {vdd*0} 1174.875n {vdd*0} 1175.875n {vdd*1})
rsel10 sel10_src sel10 100
vsel9 sel9_src 0 pwl(0 {vdd*0} 393.625n {vdd*0} 394.625n {vdd*1} 1174.875n {vdd*1} 1175.875n {vdd*0})
rsel9 sel9_src sel9 100
vsel8 sel8_src 0 pwl(0 {vdd*1} 1174.875n {vdd*1} 1175.875n {vdd*0})
rsel8 sel8_src sel8 100
vsel7 sel7_src 0 pwl(0 {vdd*1} 393.625n {vdd*1} 394.625n {vdd*0} 784.250n {vdd*0} 785.250n {vdd*1})
rsel7 sel7_src sel7 100
vsel6 sel6_src 0 pwl(0 {vdd*0} 1174.875n {vdd*0} 1175.875n {vdd*1})
rsel6 sel6_src sel6 100
vsel5 sel5_src 0 pwl(0 {vdd*1} 393.625n {vdd*1} 394.625n {vdd*0} 784.250n {vdd*0} 785.250n {vdd*1} 1174.875n {vdd*1} 1175.875n {vdd*0})
rsel5 sel5_src sel5 100
vsel4 sel4_src 0 pwl(0 {vdd*0} 784.250n {vdd*0} 785.250n {vdd*1})
rsel4 sel4_src sel4 100
vsel3 sel3_src 0 pwl(0 {vdd*1} 784.250n {vdd*1} 785.250n {vdd*0} 1174.875n {vdd*0} 1175.875n {vdd*1})
rsel3 sel3_src sel3 100
vsel2 sel2_src 0 pwl(0 {vdd*1} 784.250n {vdd*1} 785.250n {vdd*0})
rsel2 sel2_src sel2 100
vsel1 sel1_src 0 pwl(0 {vdd*0} 393.625n {vdd*0} 394.625n {vdd*1} 784.250n {vdd*1} 785.250n {vdd*0})
rsel1 sel1_src sel1 100
vsel0 sel0_src 0 pwl(0 {vdd*0} 393.625n {vdd*0} 394.625n {vdd*1})
rsel0 sel0_src sel0 100

* step the thermometer bits after the latch clock
vt6 t6_src 0 pwl(0 {vdd*1} 437.625n {vdd*1} 438.625n {vdd*0} 1218.875n {vdd*0} 1219.875n {vdd*1})
rt6 t6_src t6 100
vt5 t5_src 0 pwl(0 {vdd*1} 437.625n {vdd*1} 438.625n {vdd*0} 1218.875n {vdd*0} 1219.875n {vdd*1})
rt5 t5_src t5 100
vt4 t4_src 0 pwl(0 {vdd*0} 437.625n {vdd*0} 438.625n {vdd*1} 828.250n {vdd*1} 829.250n {vdd*0})
rt4 t4_src t4 100
vt3 t3_src 0 pwl(0 {vdd*1} 828.250n {vdd*1} 829.250n {vdd*0} 1218.875n {vdd*0} 1219.875n {vdd*1})
rt3 t3_src t3 100
vt2 t2_src 0 pwl(0 {vdd*1} 437.625n {vdd*1} 438.625n {vdd*0} 828.250n {vdd*0} 829.250n {vdd*1} 1218.875n {vdd*1} 1219.875n {vdd*0})
rt2 t2_src t2 100
vt1 t1_src 0 pwl(0 {vdd*1} 828.250n {vdd*1} 829.250n {vdd*0} 1218.875n {vdd*0} 1219.875n {vdd*1})
rt1 t1_src t1 100
vt0 t0_src 0 pwl(0 {vdd*0} 828.250n {vdd*0} 829.250n {vdd*1} 1218.875n {vdd*1} 1219.875n {vdd*0})
rt0 t0_src t0 100

xdac vdda 0 vddd 0 inp inn refp refn vcm vcmi topp topn zero p1 p1b p1d p1db p2 p2b p2d p2db
+ t6 t5 t4 t3 t2 t1 t0 sel11 sel10 sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0
+ trimhigh trimlow trimlow trimlow trimlow trimlow trimlow trimlow trimhigh trimlow trimlow trimlow trimlow trimlow trimlow trimlow
+ trimhigh trimlow trimlow trimlow trimlow trimlow trimlow trimlow trimhigh trimlow trimlow trimlow trimlow trimlow trimlow trimlow
+ trimhigh trimlow trimlow trimlow trimlow trimlow trimlow trimlow trimhigh trimlow trimlow trimlow trimlow trimlow trimlow trimlow
+ trimhigh trimlow trimlow trimlow trimlow trimlow trimlow trimlow trimhigh trimlow trimlow trimlow trimlow trimlow trimlow trimlow
+ dac1

.control
set num_threads=1
save i(vdda) i(vddd) v(vdda) v(vcmi) v(p1) v(p2) v(inp) v(inn) v(zero) v(refp) v(refn) i(vtopp) i(vtopn)
+ v(t6) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0)
+ v(sel11) v(sel10) v(sel9) v(sel8) v(sel7) v(sel6) v(sel5) v(sel4) v(sel3) v(sel2) v(sel1) v(sel0)
+ v(xdac.xunit0.bp) v(xdac.xunit1.bp) v(xdac.xunit2.bp) v(xdac.xunit3.bp)
+ v(xdac.xunit4.bp) v(xdac.xunit5.bp) v(xdac.xunit6.bp) v(xdac.xunit7.bp)
+ v(xdac.xunit0.bn) v(xdac.xunit1.bn) v(xdac.xunit2.bn) v(xdac.xunit3.bn)
+ v(xdac.xunit4.bn) v(xdac.xunit5.bn) v(xdac.xunit6.bn) v(xdac.xunit7.bn)

* run four cycles, one pattern each
echo "dac1_route: transient of four cycles"
tran 5n 1564.5n
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata route.txt v(vdda) v(p1) v(p2) v(inp) v(inn) v(zero) v(refp) v(refn) i(vtopp) i(vtopn)
+ v(t6) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0)
+ v(sel11) v(sel10) v(sel9) v(sel8) v(sel7) v(sel6) v(sel5) v(sel4) v(sel3) v(sel2) v(sel1) v(sel0)
+ v(xdac.xunit0.bp) v(xdac.xunit1.bp) v(xdac.xunit2.bp) v(xdac.xunit3.bp)
+ v(xdac.xunit4.bp) v(xdac.xunit5.bp) v(xdac.xunit6.bp) v(xdac.xunit7.bp)
+ v(xdac.xunit0.bn) v(xdac.xunit1.bn) v(xdac.xunit2.bn) v(xdac.xunit3.bn)
+ v(xdac.xunit4.bn) v(xdac.xunit5.bn) v(xdac.xunit6.bn) v(xdac.xunit7.bn)

* average the supply power over the last three cycles
meas tran unit_supply_current avg i(vdda) from=392.625n to=1563.875n
meas tran clock_supply_current avg i(vddd) from=392.625n to=1563.875n
meas tran vcmi_level avg v(vcmi) from=392.625n to=1563.875n
let unit_power_uw = -unit_supply_current*mean(v(vdda))*1e6
let clock_power_uw = -clock_supply_current*mean(v(vdda))*1e6
echo "unit_drive_uw = $&unit_power_uw"
echo "clock_butterfly_uw = $&clock_power_uw"
echo "vcmi_v = $&vcmi_level"
rusage all
.endc
.end
