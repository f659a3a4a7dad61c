* flash thresholds with mismatch
.include cells/flash.spice

* KLU, the faster of ngspice's two direct solvers here; the deck runs only transients, where it
* gives the same figures as SPARSE (a run at ss_cold side by side)
.option klu

* supplies and references
vdda vdda 0 {vdd}
vcms vcms 0 {vdd/2}
rcm vcms vcm 50
ccm vcm 0 100p
vrefps refps 0 {vdd/2+4/7}
rrefp refps refp 50
crefp refp 0 100p
vrefns refns 0 {vdd/2-4/7}
rrefn refns refn 50
crefn refn 0 100p

* phases, bottom-plate phases fall 3 ns late
vp1 p1s 0 PULSE(0 {vdd} 2n 1n 1n 183n 390.625n)
rp1 p1s p1 100
vp1b p1bs 0 PULSE({vdd} 0 2n 1n 1n 183n 390.625n)
rp1b p1bs p1b 100
vp1d p1ds 0 PULSE(0 {vdd} 2n 1n 1n 186n 390.625n)
rp1d p1ds p1d 100
vp1db p1dbs 0 PULSE({vdd} 0 2n 1n 1n 186n 390.625n)
rp1db p1dbs p1db 100
vp2 p2s 0 PULSE(0 {vdd} 197.3n 1n 1n 183n 390.625n)
rp2 p2s p2 100
vp2b p2bs 0 PULSE({vdd} 0 197.3n 1n 1n 183n 390.625n)
rp2b p2bs p2b 100
vp2d p2ds 0 PULSE(0 {vdd} 197.3n 1n 1n 186n 390.625n)
rp2d p2ds p2d 100
vp2db p2dbs 0 PULSE({vdd} 0 197.3n 1n 1n 186n 390.625n)
rp2db p2dbs p2db 100
* latch clock 40 ns into phase 1
vlclk lclks 0 PULSE(0 {vdd} 42n 1n 1n 120n 390.625n)
rlclk lclks lclk 100

* y2 in 8 mV steps over 48 mV either side of each threshold, one step a cycle from cycle 1, changed in phase 2
* The windows reach three times the offset budget referred to y2, and a threshold further off falls in the gap
* to the next window, where it reads more than 70 mV.
* 1 kohm each side stands in for ota2's output
vy2p y2ps 0 PWL(0 {vdd/2} 290.625n {vdd/2} 291.625n {vdd/2-0.23829} 681.250n {vdd/2-0.23829}
+ 682.250n {vdd/2-0.23429} 1071.875n {vdd/2-0.23429} 1072.875n {vdd/2-0.23029}
+ 1462.500n {vdd/2-0.23029} 1463.500n {vdd/2-0.22629} 1853.125n {vdd/2-0.22629}
+ 1854.125n {vdd/2-0.22229} 2243.750n {vdd/2-0.22229} 2244.750n {vdd/2-0.21829}
+ 2634.375n {vdd/2-0.21829} 2635.375n {vdd/2-0.21429} 3025.000n {vdd/2-0.21429}
+ 3026.000n {vdd/2-0.21029} 3415.625n {vdd/2-0.21029} 3416.625n {vdd/2-0.20629}
+ 3806.250n {vdd/2-0.20629} 3807.250n {vdd/2-0.20229} 4196.875n {vdd/2-0.20229}
+ 4197.875n {vdd/2-0.19829} 4587.500n {vdd/2-0.19829} 4588.500n {vdd/2-0.19429}
+ 4978.125n {vdd/2-0.19429} 4979.125n {vdd/2-0.19029} 5368.750n {vdd/2-0.19029}
+ 5369.750n {vdd/2-0.16686} 5759.375n {vdd/2-0.16686} 5760.375n {vdd/2-0.16286}
+ 6150.000n {vdd/2-0.16286} 6151.000n {vdd/2-0.15886} 6540.625n {vdd/2-0.15886}
+ 6541.625n {vdd/2-0.15486} 6931.250n {vdd/2-0.15486} 6932.250n {vdd/2-0.15086}
+ 7321.875n {vdd/2-0.15086} 7322.875n {vdd/2-0.14686} 7712.500n {vdd/2-0.14686}
+ 7713.500n {vdd/2-0.14286} 8103.125n {vdd/2-0.14286} 8104.125n {vdd/2-0.13886}
+ 8493.750n {vdd/2-0.13886} 8494.750n {vdd/2-0.13486} 8884.375n {vdd/2-0.13486}
+ 8885.375n {vdd/2-0.13086} 9275.000n {vdd/2-0.13086} 9276.000n {vdd/2-0.12686}
+ 9665.625n {vdd/2-0.12686} 9666.625n {vdd/2-0.12286} 10056.250n {vdd/2-0.12286}
+ 10057.250n {vdd/2-0.11886} 10446.875n {vdd/2-0.11886} 10447.875n {vdd/2-0.09543}
+ 10837.500n {vdd/2-0.09543} 10838.500n {vdd/2-0.09143} 11228.125n {vdd/2-0.09143}
+ 11229.125n {vdd/2-0.08743} 11618.750n {vdd/2-0.08743} 11619.750n {vdd/2-0.08343}
+ 12009.375n {vdd/2-0.08343} 12010.375n {vdd/2-0.07943} 12400.000n {vdd/2-0.07943}
+ 12401.000n {vdd/2-0.07543} 12790.625n {vdd/2-0.07543} 12791.625n {vdd/2-0.07143}
+ 13181.250n {vdd/2-0.07143} 13182.250n {vdd/2-0.06743} 13571.875n {vdd/2-0.06743}
+ 13572.875n {vdd/2-0.06343} 13962.500n {vdd/2-0.06343} 13963.500n {vdd/2-0.05943}
+ 14353.125n {vdd/2-0.05943} 14354.125n {vdd/2-0.05543} 14743.750n {vdd/2-0.05543}
+ 14744.750n {vdd/2-0.05143} 15134.375n {vdd/2-0.05143} 15135.375n {vdd/2-0.04743}
+ 15525.000n {vdd/2-0.04743} 15526.000n {vdd/2-0.02400} 15915.625n {vdd/2-0.02400}
+ 15916.625n {vdd/2-0.02000} 16306.250n {vdd/2-0.02000} 16307.250n {vdd/2-0.01600}
+ 16696.875n {vdd/2-0.01600} 16697.875n {vdd/2-0.01200} 17087.500n {vdd/2-0.01200}
+ 17088.500n {vdd/2-0.00800} 17478.125n {vdd/2-0.00800} 17479.125n {vdd/2-0.00400}
+ 17868.750n {vdd/2-0.00400} 17869.750n {vdd/2+0.00000} 18259.375n {vdd/2+0.00000}
+ 18260.375n {vdd/2+0.00400} 18650.000n {vdd/2+0.00400} 18651.000n {vdd/2+0.00800}
+ 19040.625n {vdd/2+0.00800} 19041.625n {vdd/2+0.01200} 19431.250n {vdd/2+0.01200}
+ 19432.250n {vdd/2+0.01600} 19821.875n {vdd/2+0.01600} 19822.875n {vdd/2+0.02000}
+ 20212.500n {vdd/2+0.02000} 20213.500n {vdd/2+0.02400} 20603.125n {vdd/2+0.02400}
+ 20604.125n {vdd/2+0.04743} 20993.750n {vdd/2+0.04743} 20994.750n {vdd/2+0.05143}
+ 21384.375n {vdd/2+0.05143} 21385.375n {vdd/2+0.05543} 21775.000n {vdd/2+0.05543}
+ 21776.000n {vdd/2+0.05943} 22165.625n {vdd/2+0.05943} 22166.625n {vdd/2+0.06343}
+ 22556.250n {vdd/2+0.06343} 22557.250n {vdd/2+0.06743} 22946.875n {vdd/2+0.06743}
+ 22947.875n {vdd/2+0.07143} 23337.500n {vdd/2+0.07143} 23338.500n {vdd/2+0.07543}
+ 23728.125n {vdd/2+0.07543} 23729.125n {vdd/2+0.07943} 24118.750n {vdd/2+0.07943}
+ 24119.750n {vdd/2+0.08343} 24509.375n {vdd/2+0.08343} 24510.375n {vdd/2+0.08743}
+ 24900.000n {vdd/2+0.08743} 24901.000n {vdd/2+0.09143} 25290.625n {vdd/2+0.09143}
+ 25291.625n {vdd/2+0.09543} 25681.250n {vdd/2+0.09543} 25682.250n {vdd/2+0.11886}
+ 26071.875n {vdd/2+0.11886} 26072.875n {vdd/2+0.12286} 26462.500n {vdd/2+0.12286}
+ 26463.500n {vdd/2+0.12686} 26853.125n {vdd/2+0.12686} 26854.125n {vdd/2+0.13086}
+ 27243.750n {vdd/2+0.13086} 27244.750n {vdd/2+0.13486} 27634.375n {vdd/2+0.13486}
+ 27635.375n {vdd/2+0.13886} 28025.000n {vdd/2+0.13886} 28026.000n {vdd/2+0.14286}
+ 28415.625n {vdd/2+0.14286} 28416.625n {vdd/2+0.14686} 28806.250n {vdd/2+0.14686}
+ 28807.250n {vdd/2+0.15086} 29196.875n {vdd/2+0.15086} 29197.875n {vdd/2+0.15486}
+ 29587.500n {vdd/2+0.15486} 29588.500n {vdd/2+0.15886} 29978.125n {vdd/2+0.15886}
+ 29979.125n {vdd/2+0.16286} 30368.750n {vdd/2+0.16286} 30369.750n {vdd/2+0.16686}
+ 30759.375n {vdd/2+0.16686} 30760.375n {vdd/2+0.19029} 31150.000n {vdd/2+0.19029}
+ 31151.000n {vdd/2+0.19429} 31540.625n {vdd/2+0.19429} 31541.625n {vdd/2+0.19829}
+ 31931.250n {vdd/2+0.19829} 31932.250n {vdd/2+0.20229} 32321.875n {vdd/2+0.20229}
+ 32322.875n {vdd/2+0.20629} 32712.500n {vdd/2+0.20629} 32713.500n {vdd/2+0.21029}
+ 33103.125n {vdd/2+0.21029} 33104.125n {vdd/2+0.21429} 33493.750n {vdd/2+0.21429}
+ 33494.750n {vdd/2+0.21829} 33884.375n {vdd/2+0.21829} 33885.375n {vdd/2+0.22229}
+ 34275.000n {vdd/2+0.22229} 34276.000n {vdd/2+0.22629} 34665.625n {vdd/2+0.22629}
+ 34666.625n {vdd/2+0.23029} 35056.250n {vdd/2+0.23029} 35057.250n {vdd/2+0.23429}
+ 35446.875n {vdd/2+0.23429} 35447.875n {vdd/2+0.23829})
ry2p y2ps y2p 1k
vy2n y2ns 0 PWL(0 {vdd/2} 290.625n {vdd/2} 291.625n {vdd/2+0.23829} 681.250n {vdd/2+0.23829}
+ 682.250n {vdd/2+0.23429} 1071.875n {vdd/2+0.23429} 1072.875n {vdd/2+0.23029}
+ 1462.500n {vdd/2+0.23029} 1463.500n {vdd/2+0.22629} 1853.125n {vdd/2+0.22629}
+ 1854.125n {vdd/2+0.22229} 2243.750n {vdd/2+0.22229} 2244.750n {vdd/2+0.21829}
+ 2634.375n {vdd/2+0.21829} 2635.375n {vdd/2+0.21429} 3025.000n {vdd/2+0.21429}
+ 3026.000n {vdd/2+0.21029} 3415.625n {vdd/2+0.21029} 3416.625n {vdd/2+0.20629}
+ 3806.250n {vdd/2+0.20629} 3807.250n {vdd/2+0.20229} 4196.875n {vdd/2+0.20229}
+ 4197.875n {vdd/2+0.19829} 4587.500n {vdd/2+0.19829} 4588.500n {vdd/2+0.19429}
+ 4978.125n {vdd/2+0.19429} 4979.125n {vdd/2+0.19029} 5368.750n {vdd/2+0.19029}
+ 5369.750n {vdd/2+0.16686} 5759.375n {vdd/2+0.16686} 5760.375n {vdd/2+0.16286}
+ 6150.000n {vdd/2+0.16286} 6151.000n {vdd/2+0.15886} 6540.625n {vdd/2+0.15886}
+ 6541.625n {vdd/2+0.15486} 6931.250n {vdd/2+0.15486} 6932.250n {vdd/2+0.15086}
+ 7321.875n {vdd/2+0.15086} 7322.875n {vdd/2+0.14686} 7712.500n {vdd/2+0.14686}
+ 7713.500n {vdd/2+0.14286} 8103.125n {vdd/2+0.14286} 8104.125n {vdd/2+0.13886}
+ 8493.750n {vdd/2+0.13886} 8494.750n {vdd/2+0.13486} 8884.375n {vdd/2+0.13486}
+ 8885.375n {vdd/2+0.13086} 9275.000n {vdd/2+0.13086} 9276.000n {vdd/2+0.12686}
+ 9665.625n {vdd/2+0.12686} 9666.625n {vdd/2+0.12286} 10056.250n {vdd/2+0.12286}
+ 10057.250n {vdd/2+0.11886} 10446.875n {vdd/2+0.11886} 10447.875n {vdd/2+0.09543}
+ 10837.500n {vdd/2+0.09543} 10838.500n {vdd/2+0.09143} 11228.125n {vdd/2+0.09143}
+ 11229.125n {vdd/2+0.08743} 11618.750n {vdd/2+0.08743} 11619.750n {vdd/2+0.08343}
+ 12009.375n {vdd/2+0.08343} 12010.375n {vdd/2+0.07943} 12400.000n {vdd/2+0.07943}
+ 12401.000n {vdd/2+0.07543} 12790.625n {vdd/2+0.07543} 12791.625n {vdd/2+0.07143}
+ 13181.250n {vdd/2+0.07143} 13182.250n {vdd/2+0.06743} 13571.875n {vdd/2+0.06743}
+ 13572.875n {vdd/2+0.06343} 13962.500n {vdd/2+0.06343} 13963.500n {vdd/2+0.05943}
+ 14353.125n {vdd/2+0.05943} 14354.125n {vdd/2+0.05543} 14743.750n {vdd/2+0.05543}
+ 14744.750n {vdd/2+0.05143} 15134.375n {vdd/2+0.05143} 15135.375n {vdd/2+0.04743}
+ 15525.000n {vdd/2+0.04743} 15526.000n {vdd/2+0.02400} 15915.625n {vdd/2+0.02400}
+ 15916.625n {vdd/2+0.02000} 16306.250n {vdd/2+0.02000} 16307.250n {vdd/2+0.01600}
+ 16696.875n {vdd/2+0.01600} 16697.875n {vdd/2+0.01200} 17087.500n {vdd/2+0.01200}
+ 17088.500n {vdd/2+0.00800} 17478.125n {vdd/2+0.00800} 17479.125n {vdd/2+0.00400}
+ 17868.750n {vdd/2+0.00400} 17869.750n {vdd/2-0.00000} 18259.375n {vdd/2-0.00000}
+ 18260.375n {vdd/2-0.00400} 18650.000n {vdd/2-0.00400} 18651.000n {vdd/2-0.00800}
+ 19040.625n {vdd/2-0.00800} 19041.625n {vdd/2-0.01200} 19431.250n {vdd/2-0.01200}
+ 19432.250n {vdd/2-0.01600} 19821.875n {vdd/2-0.01600} 19822.875n {vdd/2-0.02000}
+ 20212.500n {vdd/2-0.02000} 20213.500n {vdd/2-0.02400} 20603.125n {vdd/2-0.02400}
+ 20604.125n {vdd/2-0.04743} 20993.750n {vdd/2-0.04743} 20994.750n {vdd/2-0.05143}
+ 21384.375n {vdd/2-0.05143} 21385.375n {vdd/2-0.05543} 21775.000n {vdd/2-0.05543}
+ 21776.000n {vdd/2-0.05943} 22165.625n {vdd/2-0.05943} 22166.625n {vdd/2-0.06343}
+ 22556.250n {vdd/2-0.06343} 22557.250n {vdd/2-0.06743} 22946.875n {vdd/2-0.06743}
+ 22947.875n {vdd/2-0.07143} 23337.500n {vdd/2-0.07143} 23338.500n {vdd/2-0.07543}
+ 23728.125n {vdd/2-0.07543} 23729.125n {vdd/2-0.07943} 24118.750n {vdd/2-0.07943}
+ 24119.750n {vdd/2-0.08343} 24509.375n {vdd/2-0.08343} 24510.375n {vdd/2-0.08743}
+ 24900.000n {vdd/2-0.08743} 24901.000n {vdd/2-0.09143} 25290.625n {vdd/2-0.09143}
+ 25291.625n {vdd/2-0.09543} 25681.250n {vdd/2-0.09543} 25682.250n {vdd/2-0.11886}
+ 26071.875n {vdd/2-0.11886} 26072.875n {vdd/2-0.12286} 26462.500n {vdd/2-0.12286}
+ 26463.500n {vdd/2-0.12686} 26853.125n {vdd/2-0.12686} 26854.125n {vdd/2-0.13086}
+ 27243.750n {vdd/2-0.13086} 27244.750n {vdd/2-0.13486} 27634.375n {vdd/2-0.13486}
+ 27635.375n {vdd/2-0.13886} 28025.000n {vdd/2-0.13886} 28026.000n {vdd/2-0.14286}
+ 28415.625n {vdd/2-0.14286} 28416.625n {vdd/2-0.14686} 28806.250n {vdd/2-0.14686}
+ 28807.250n {vdd/2-0.15086} 29196.875n {vdd/2-0.15086} 29197.875n {vdd/2-0.15486}
+ 29587.500n {vdd/2-0.15486} 29588.500n {vdd/2-0.15886} 29978.125n {vdd/2-0.15886}
+ 29979.125n {vdd/2-0.16286} 30368.750n {vdd/2-0.16286} 30369.750n {vdd/2-0.16686}
+ 30759.375n {vdd/2-0.16686} 30760.375n {vdd/2-0.19029} 31150.000n {vdd/2-0.19029}
+ 31151.000n {vdd/2-0.19429} 31540.625n {vdd/2-0.19429} 31541.625n {vdd/2-0.19829}
+ 31931.250n {vdd/2-0.19829} 31932.250n {vdd/2-0.20229} 32321.875n {vdd/2-0.20229}
+ 32322.875n {vdd/2-0.20629} 32712.500n {vdd/2-0.20629} 32713.500n {vdd/2-0.21029}
+ 33103.125n {vdd/2-0.21029} 33104.125n {vdd/2-0.21429} 33493.750n {vdd/2-0.21429}
+ 33494.750n {vdd/2-0.21829} 33884.375n {vdd/2-0.21829} 33885.375n {vdd/2-0.22229}
+ 34275.000n {vdd/2-0.22229} 34276.000n {vdd/2-0.22629} 34665.625n {vdd/2-0.22629}
+ 34666.625n {vdd/2-0.23029} 35056.250n {vdd/2-0.23029} 35057.250n {vdd/2-0.23429}
+ 35446.875n {vdd/2-0.23429} 35447.875n {vdd/2-0.23829})
ry2n y2ns y2n 1k

xflash vdda 0 y2p y2n refp refn vcm p1 p1b p1d p1db p2 p2b p2d p2db lclk t6 t5 t4 t3 t2 t1 t0 flash

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdda) i(vdda) v(y2p) v(y2n) v(refp) v(refn) v(t6) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0)
echo "flash_mismatch: 91 steps"
tran 1n 35937.5n 0 5n
let y2 = v(y2p)-v(y2n)
let vref = v(refp)-v(refn)
let supply = v(vdda)
let current = -i(vdda)
wrdata flash_mismatch y2 vref supply current v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6)
.endc
.end
