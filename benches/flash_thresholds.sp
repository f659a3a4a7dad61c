* flash thresholds on a stepped y2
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

* y2 in 4 mV steps over 32 mV either side of each threshold, one step a cycle from cycle 1, changed in phase 2
* 1 kohm each side stands in for ota2's output
vy2p y2ps 0 PWL(0 {vdd/2} 290.625n {vdd/2+0.0000} 291.625n {vdd/2+-0.2303} 681.250n {vdd/2+-0.2303}
+ 682.250n {vdd/2+-0.2283} 1071.875n {vdd/2+-0.2283} 1072.875n {vdd/2+-0.2263} 1462.500n
+ {vdd/2+-0.2263} 1463.500n {vdd/2+-0.2243} 1853.125n {vdd/2+-0.2243} 1854.125n {vdd/2+-0.2223}
+ 2243.750n {vdd/2+-0.2223} 2244.750n {vdd/2+-0.2203} 2634.375n {vdd/2+-0.2203} 2635.375n
+ {vdd/2+-0.2183} 3025.000n {vdd/2+-0.2183} 3026.000n {vdd/2+-0.2163} 3415.625n {vdd/2+-0.2163}
+ 3416.625n {vdd/2+-0.2143} 3806.250n {vdd/2+-0.2143} 3807.250n {vdd/2+-0.2123} 4196.875n
+ {vdd/2+-0.2123} 4197.875n {vdd/2+-0.2103} 4587.500n {vdd/2+-0.2103} 4588.500n {vdd/2+-0.2083}
+ 4978.125n {vdd/2+-0.2083} 4979.125n {vdd/2+-0.2063} 5368.750n {vdd/2+-0.2063} 5369.750n
+ {vdd/2+-0.2043} 5759.375n {vdd/2+-0.2043} 5760.375n {vdd/2+-0.2023} 6150.000n {vdd/2+-0.2023}
+ 6151.000n {vdd/2+-0.2003} 6540.625n {vdd/2+-0.2003} 6541.625n {vdd/2+-0.1983} 6931.250n
+ {vdd/2+-0.1983} 6932.250n {vdd/2+-0.1589} 7321.875n {vdd/2+-0.1589} 7322.875n {vdd/2+-0.1569}
+ 7712.500n {vdd/2+-0.1569} 7713.500n {vdd/2+-0.1549} 8103.125n {vdd/2+-0.1549} 8104.125n
+ {vdd/2+-0.1529} 8493.750n {vdd/2+-0.1529} 8494.750n {vdd/2+-0.1509} 8884.375n {vdd/2+-0.1509}
+ 8885.375n {vdd/2+-0.1489} 9275.000n {vdd/2+-0.1489} 9276.000n {vdd/2+-0.1469} 9665.625n
+ {vdd/2+-0.1469} 9666.625n {vdd/2+-0.1449} 10056.250n {vdd/2+-0.1449} 10057.250n {vdd/2+-0.1429}
+ 10446.875n {vdd/2+-0.1429} 10447.875n {vdd/2+-0.1409} 10837.500n {vdd/2+-0.1409} 10838.500n
+ {vdd/2+-0.1389} 11228.125n {vdd/2+-0.1389} 11229.125n {vdd/2+-0.1369} 11618.750n {vdd/2+-0.1369}
+ 11619.750n {vdd/2+-0.1349} 12009.375n {vdd/2+-0.1349} 12010.375n {vdd/2+-0.1329} 12400.000n
+ {vdd/2+-0.1329} 12401.000n {vdd/2+-0.1309} 12790.625n {vdd/2+-0.1309} 12791.625n {vdd/2+-0.1289}
+ 13181.250n {vdd/2+-0.1289} 13182.250n {vdd/2+-0.1269} 13571.875n {vdd/2+-0.1269} 13572.875n
+ {vdd/2+-0.0874} 13962.500n {vdd/2+-0.0874} 13963.500n {vdd/2+-0.0854} 14353.125n {vdd/2+-0.0854}
+ 14354.125n {vdd/2+-0.0834} 14743.750n {vdd/2+-0.0834} 14744.750n {vdd/2+-0.0814} 15134.375n
+ {vdd/2+-0.0814} 15135.375n {vdd/2+-0.0794} 15525.000n {vdd/2+-0.0794} 15526.000n {vdd/2+-0.0774}
+ 15915.625n {vdd/2+-0.0774} 15916.625n {vdd/2+-0.0754} 16306.250n {vdd/2+-0.0754} 16307.250n
+ {vdd/2+-0.0734} 16696.875n {vdd/2+-0.0734} 16697.875n {vdd/2+-0.0714} 17087.500n {vdd/2+-0.0714}
+ 17088.500n {vdd/2+-0.0694} 17478.125n {vdd/2+-0.0694} 17479.125n {vdd/2+-0.0674} 17868.750n
+ {vdd/2+-0.0674} 17869.750n {vdd/2+-0.0654} 18259.375n {vdd/2+-0.0654} 18260.375n {vdd/2+-0.0634}
+ 18650.000n {vdd/2+-0.0634} 18651.000n {vdd/2+-0.0614} 19040.625n {vdd/2+-0.0614} 19041.625n
+ {vdd/2+-0.0594} 19431.250n {vdd/2+-0.0594} 19432.250n {vdd/2+-0.0574} 19821.875n {vdd/2+-0.0574}
+ 19822.875n {vdd/2+-0.0554} 20212.500n {vdd/2+-0.0554} 20213.500n {vdd/2+-0.0160} 20603.125n
+ {vdd/2+-0.0160} 20604.125n {vdd/2+-0.0140} 20993.750n {vdd/2+-0.0140} 20994.750n {vdd/2+-0.0120}
+ 21384.375n {vdd/2+-0.0120} 21385.375n {vdd/2+-0.0100} 21775.000n {vdd/2+-0.0100} 21776.000n
+ {vdd/2+-0.0080} 22165.625n {vdd/2+-0.0080} 22166.625n {vdd/2+-0.0060} 22556.250n {vdd/2+-0.0060}
+ 22557.250n {vdd/2+-0.0040} 22946.875n {vdd/2+-0.0040} 22947.875n {vdd/2+-0.0020} 23337.500n
+ {vdd/2+-0.0020} 23338.500n {vdd/2+0.0000} 23728.125n {vdd/2+0.0000} 23729.125n {vdd/2+0.0020}
+ 24118.750n {vdd/2+0.0020} 24119.750n {vdd/2+0.0040} 24509.375n {vdd/2+0.0040} 24510.375n
+ {vdd/2+0.0060} 24900.000n {vdd/2+0.0060} 24901.000n {vdd/2+0.0080} 25290.625n {vdd/2+0.0080}
+ 25291.625n {vdd/2+0.0100} 25681.250n {vdd/2+0.0100} 25682.250n {vdd/2+0.0120} 26071.875n
+ {vdd/2+0.0120} 26072.875n {vdd/2+0.0140} 26462.500n {vdd/2+0.0140} 26463.500n {vdd/2+0.0160}
+ 26853.125n {vdd/2+0.0160} 26854.125n {vdd/2+0.0554} 27243.750n {vdd/2+0.0554} 27244.750n
+ {vdd/2+0.0574} 27634.375n {vdd/2+0.0574} 27635.375n {vdd/2+0.0594} 28025.000n {vdd/2+0.0594}
+ 28026.000n {vdd/2+0.0614} 28415.625n {vdd/2+0.0614} 28416.625n {vdd/2+0.0634} 28806.250n
+ {vdd/2+0.0634} 28807.250n {vdd/2+0.0654} 29196.875n {vdd/2+0.0654} 29197.875n {vdd/2+0.0674}
+ 29587.500n {vdd/2+0.0674} 29588.500n {vdd/2+0.0694} 29978.125n {vdd/2+0.0694} 29979.125n
+ {vdd/2+0.0714} 30368.750n {vdd/2+0.0714} 30369.750n {vdd/2+0.0734} 30759.375n {vdd/2+0.0734}
+ 30760.375n {vdd/2+0.0754} 31150.000n {vdd/2+0.0754} 31151.000n {vdd/2+0.0774} 31540.625n
+ {vdd/2+0.0774} 31541.625n {vdd/2+0.0794} 31931.250n {vdd/2+0.0794} 31932.250n {vdd/2+0.0814}
+ 32321.875n {vdd/2+0.0814} 32322.875n {vdd/2+0.0834} 32712.500n {vdd/2+0.0834} 32713.500n
+ {vdd/2+0.0854} 33103.125n {vdd/2+0.0854} 33104.125n {vdd/2+0.0874} 33493.750n {vdd/2+0.0874}
+ 33494.750n {vdd/2+0.1269} 33884.375n {vdd/2+0.1269} 33885.375n {vdd/2+0.1289} 34275.000n
+ {vdd/2+0.1289} 34276.000n {vdd/2+0.1309} 34665.625n {vdd/2+0.1309} 34666.625n {vdd/2+0.1329}
+ 35056.250n {vdd/2+0.1329} 35057.250n {vdd/2+0.1349} 35446.875n {vdd/2+0.1349} 35447.875n
+ {vdd/2+0.1369} 35837.500n {vdd/2+0.1369} 35838.500n {vdd/2+0.1389} 36228.125n {vdd/2+0.1389}
+ 36229.125n {vdd/2+0.1409} 36618.750n {vdd/2+0.1409} 36619.750n {vdd/2+0.1429} 37009.375n
+ {vdd/2+0.1429} 37010.375n {vdd/2+0.1449} 37400.000n {vdd/2+0.1449} 37401.000n {vdd/2+0.1469}
+ 37790.625n {vdd/2+0.1469} 37791.625n {vdd/2+0.1489} 38181.250n {vdd/2+0.1489} 38182.250n
+ {vdd/2+0.1509} 38571.875n {vdd/2+0.1509} 38572.875n {vdd/2+0.1529} 38962.500n {vdd/2+0.1529}
+ 38963.500n {vdd/2+0.1549} 39353.125n {vdd/2+0.1549} 39354.125n {vdd/2+0.1569} 39743.750n
+ {vdd/2+0.1569} 39744.750n {vdd/2+0.1589} 40134.375n {vdd/2+0.1589} 40135.375n {vdd/2+0.1983}
+ 40525.000n {vdd/2+0.1983} 40526.000n {vdd/2+0.2003} 40915.625n {vdd/2+0.2003} 40916.625n
+ {vdd/2+0.2023} 41306.250n {vdd/2+0.2023} 41307.250n {vdd/2+0.2043} 41696.875n {vdd/2+0.2043}
+ 41697.875n {vdd/2+0.2063} 42087.500n {vdd/2+0.2063} 42088.500n {vdd/2+0.2083} 42478.125n
+ {vdd/2+0.2083} 42479.125n {vdd/2+0.2103} 42868.750n {vdd/2+0.2103} 42869.750n {vdd/2+0.2123}
+ 43259.375n {vdd/2+0.2123} 43260.375n {vdd/2+0.2143} 43650.000n {vdd/2+0.2143} 43651.000n
+ {vdd/2+0.2163} 44040.625n {vdd/2+0.2163} 44041.625n {vdd/2+0.2183} 44431.250n {vdd/2+0.2183}
+ 44432.250n {vdd/2+0.2203} 44821.875n {vdd/2+0.2203} 44822.875n {vdd/2+0.2223} 45212.500n
+ {vdd/2+0.2223} 45213.500n {vdd/2+0.2243} 45603.125n {vdd/2+0.2243} 45604.125n {vdd/2+0.2263}
+ 45993.750n {vdd/2+0.2263} 45994.750n {vdd/2+0.2283} 46384.375n {vdd/2+0.2283} 46385.375n
+ {vdd/2+0.2303})
ry2p y2ps y2p 1k
vy2n y2ns 0 PWL(0 {vdd/2} 290.625n {vdd/2-0.0000} 291.625n {vdd/2--0.2303} 681.250n {vdd/2--0.2303}
+ 682.250n {vdd/2--0.2283} 1071.875n {vdd/2--0.2283} 1072.875n {vdd/2--0.2263} 1462.500n
+ {vdd/2--0.2263} 1463.500n {vdd/2--0.2243} 1853.125n {vdd/2--0.2243} 1854.125n {vdd/2--0.2223}
+ 2243.750n {vdd/2--0.2223} 2244.750n {vdd/2--0.2203} 2634.375n {vdd/2--0.2203} 2635.375n
+ {vdd/2--0.2183} 3025.000n {vdd/2--0.2183} 3026.000n {vdd/2--0.2163} 3415.625n {vdd/2--0.2163}
+ 3416.625n {vdd/2--0.2143} 3806.250n {vdd/2--0.2143} 3807.250n {vdd/2--0.2123} 4196.875n
+ {vdd/2--0.2123} 4197.875n {vdd/2--0.2103} 4587.500n {vdd/2--0.2103} 4588.500n {vdd/2--0.2083}
+ 4978.125n {vdd/2--0.2083} 4979.125n {vdd/2--0.2063} 5368.750n {vdd/2--0.2063} 5369.750n
+ {vdd/2--0.2043} 5759.375n {vdd/2--0.2043} 5760.375n {vdd/2--0.2023} 6150.000n {vdd/2--0.2023}
+ 6151.000n {vdd/2--0.2003} 6540.625n {vdd/2--0.2003} 6541.625n {vdd/2--0.1983} 6931.250n
+ {vdd/2--0.1983} 6932.250n {vdd/2--0.1589} 7321.875n {vdd/2--0.1589} 7322.875n {vdd/2--0.1569}
+ 7712.500n {vdd/2--0.1569} 7713.500n {vdd/2--0.1549} 8103.125n {vdd/2--0.1549} 8104.125n
+ {vdd/2--0.1529} 8493.750n {vdd/2--0.1529} 8494.750n {vdd/2--0.1509} 8884.375n {vdd/2--0.1509}
+ 8885.375n {vdd/2--0.1489} 9275.000n {vdd/2--0.1489} 9276.000n {vdd/2--0.1469} 9665.625n
+ {vdd/2--0.1469} 9666.625n {vdd/2--0.1449} 10056.250n {vdd/2--0.1449} 10057.250n {vdd/2--0.1429}
+ 10446.875n {vdd/2--0.1429} 10447.875n {vdd/2--0.1409} 10837.500n {vdd/2--0.1409} 10838.500n
+ {vdd/2--0.1389} 11228.125n {vdd/2--0.1389} 11229.125n {vdd/2--0.1369} 11618.750n {vdd/2--0.1369}
+ 11619.750n {vdd/2--0.1349} 12009.375n {vdd/2--0.1349} 12010.375n {vdd/2--0.1329} 12400.000n
+ {vdd/2--0.1329} 12401.000n {vdd/2--0.1309} 12790.625n {vdd/2--0.1309} 12791.625n {vdd/2--0.1289}
+ 13181.250n {vdd/2--0.1289} 13182.250n {vdd/2--0.1269} 13571.875n {vdd/2--0.1269} 13572.875n
+ {vdd/2--0.0874} 13962.500n {vdd/2--0.0874} 13963.500n {vdd/2--0.0854} 14353.125n {vdd/2--0.0854}
+ 14354.125n {vdd/2--0.0834} 14743.750n {vdd/2--0.0834} 14744.750n {vdd/2--0.0814} 15134.375n
+ {vdd/2--0.0814} 15135.375n {vdd/2--0.0794} 15525.000n {vdd/2--0.0794} 15526.000n {vdd/2--0.0774}
+ 15915.625n {vdd/2--0.0774} 15916.625n {vdd/2--0.0754} 16306.250n {vdd/2--0.0754} 16307.250n
+ {vdd/2--0.0734} 16696.875n {vdd/2--0.0734} 16697.875n {vdd/2--0.0714} 17087.500n {vdd/2--0.0714}
+ 17088.500n {vdd/2--0.0694} 17478.125n {vdd/2--0.0694} 17479.125n {vdd/2--0.0674} 17868.750n
+ {vdd/2--0.0674} 17869.750n {vdd/2--0.0654} 18259.375n {vdd/2--0.0654} 18260.375n {vdd/2--0.0634}
+ 18650.000n {vdd/2--0.0634} 18651.000n {vdd/2--0.0614} 19040.625n {vdd/2--0.0614} 19041.625n
+ {vdd/2--0.0594} 19431.250n {vdd/2--0.0594} 19432.250n {vdd/2--0.0574} 19821.875n {vdd/2--0.0574}
+ 19822.875n {vdd/2--0.0554} 20212.500n {vdd/2--0.0554} 20213.500n {vdd/2--0.0160} 20603.125n
+ {vdd/2--0.0160} 20604.125n {vdd/2--0.0140} 20993.750n {vdd/2--0.0140} 20994.750n {vdd/2--0.0120}
+ 21384.375n {vdd/2--0.0120} 21385.375n {vdd/2--0.0100} 21775.000n {vdd/2--0.0100} 21776.000n
+ {vdd/2--0.0080} 22165.625n {vdd/2--0.0080} 22166.625n {vdd/2--0.0060} 22556.250n {vdd/2--0.0060}
+ 22557.250n {vdd/2--0.0040} 22946.875n {vdd/2--0.0040} 22947.875n {vdd/2--0.0020} 23337.500n
+ {vdd/2--0.0020} 23338.500n {vdd/2-0.0000} 23728.125n {vdd/2-0.0000} 23729.125n {vdd/2-0.0020}
+ 24118.750n {vdd/2-0.0020} 24119.750n {vdd/2-0.0040} 24509.375n {vdd/2-0.0040} 24510.375n
+ {vdd/2-0.0060} 24900.000n {vdd/2-0.0060} 24901.000n {vdd/2-0.0080} 25290.625n {vdd/2-0.0080}
+ 25291.625n {vdd/2-0.0100} 25681.250n {vdd/2-0.0100} 25682.250n {vdd/2-0.0120} 26071.875n
+ {vdd/2-0.0120} 26072.875n {vdd/2-0.0140} 26462.500n {vdd/2-0.0140} 26463.500n {vdd/2-0.0160}
+ 26853.125n {vdd/2-0.0160} 26854.125n {vdd/2-0.0554} 27243.750n {vdd/2-0.0554} 27244.750n
+ {vdd/2-0.0574} 27634.375n {vdd/2-0.0574} 27635.375n {vdd/2-0.0594} 28025.000n {vdd/2-0.0594}
+ 28026.000n {vdd/2-0.0614} 28415.625n {vdd/2-0.0614} 28416.625n {vdd/2-0.0634} 28806.250n
+ {vdd/2-0.0634} 28807.250n {vdd/2-0.0654} 29196.875n {vdd/2-0.0654} 29197.875n {vdd/2-0.0674}
+ 29587.500n {vdd/2-0.0674} 29588.500n {vdd/2-0.0694} 29978.125n {vdd/2-0.0694} 29979.125n
+ {vdd/2-0.0714} 30368.750n {vdd/2-0.0714} 30369.750n {vdd/2-0.0734} 30759.375n {vdd/2-0.0734}
+ 30760.375n {vdd/2-0.0754} 31150.000n {vdd/2-0.0754} 31151.000n {vdd/2-0.0774} 31540.625n
+ {vdd/2-0.0774} 31541.625n {vdd/2-0.0794} 31931.250n {vdd/2-0.0794} 31932.250n {vdd/2-0.0814}
+ 32321.875n {vdd/2-0.0814} 32322.875n {vdd/2-0.0834} 32712.500n {vdd/2-0.0834} 32713.500n
+ {vdd/2-0.0854} 33103.125n {vdd/2-0.0854} 33104.125n {vdd/2-0.0874} 33493.750n {vdd/2-0.0874}
+ 33494.750n {vdd/2-0.1269} 33884.375n {vdd/2-0.1269} 33885.375n {vdd/2-0.1289} 34275.000n
+ {vdd/2-0.1289} 34276.000n {vdd/2-0.1309} 34665.625n {vdd/2-0.1309} 34666.625n {vdd/2-0.1329}
+ 35056.250n {vdd/2-0.1329} 35057.250n {vdd/2-0.1349} 35446.875n {vdd/2-0.1349} 35447.875n
+ {vdd/2-0.1369} 35837.500n {vdd/2-0.1369} 35838.500n {vdd/2-0.1389} 36228.125n {vdd/2-0.1389}
+ 36229.125n {vdd/2-0.1409} 36618.750n {vdd/2-0.1409} 36619.750n {vdd/2-0.1429} 37009.375n
+ {vdd/2-0.1429} 37010.375n {vdd/2-0.1449} 37400.000n {vdd/2-0.1449} 37401.000n {vdd/2-0.1469}
+ 37790.625n {vdd/2-0.1469} 37791.625n {vdd/2-0.1489} 38181.250n {vdd/2-0.1489} 38182.250n
+ {vdd/2-0.1509} 38571.875n {vdd/2-0.1509} 38572.875n {vdd/2-0.1529} 38962.500n {vdd/2-0.1529}
+ 38963.500n {vdd/2-0.1549} 39353.125n {vdd/2-0.1549} 39354.125n {vdd/2-0.1569} 39743.750n
+ {vdd/2-0.1569} 39744.750n {vdd/2-0.1589} 40134.375n {vdd/2-0.1589} 40135.375n {vdd/2-0.1983}
+ 40525.000n {vdd/2-0.1983} 40526.000n {vdd/2-0.2003} 40915.625n {vdd/2-0.2003} 40916.625n
+ {vdd/2-0.2023} 41306.250n {vdd/2-0.2023} 41307.250n {vdd/2-0.2043} 41696.875n {vdd/2-0.2043}
+ 41697.875n {vdd/2-0.2063} 42087.500n {vdd/2-0.2063} 42088.500n {vdd/2-0.2083} 42478.125n
+ {vdd/2-0.2083} 42479.125n {vdd/2-0.2103} 42868.750n {vdd/2-0.2103} 42869.750n {vdd/2-0.2123}
+ 43259.375n {vdd/2-0.2123} 43260.375n {vdd/2-0.2143} 43650.000n {vdd/2-0.2143} 43651.000n
+ {vdd/2-0.2163} 44040.625n {vdd/2-0.2163} 44041.625n {vdd/2-0.2183} 44431.250n {vdd/2-0.2183}
+ 44432.250n {vdd/2-0.2203} 44821.875n {vdd/2-0.2203} 44822.875n {vdd/2-0.2223} 45212.500n
+ {vdd/2-0.2223} 45213.500n {vdd/2-0.2243} 45603.125n {vdd/2-0.2243} 45604.125n {vdd/2-0.2263}
+ 45993.750n {vdd/2-0.2263} 45994.750n {vdd/2-0.2283} 46384.375n {vdd/2-0.2283} 46385.375n
+ {vdd/2-0.2303})
ry2n y2ns y2n 1k

xflash vdda 0 y2p y2n refp refn vcm p1 p1b p1d p1db p2 p2b p2d p2db lclk t6 t5 t4 t3 t2 t1 t0 flash

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdda) i(vdda) v(y2p) v(y2n) v(refp) v(refn) v(t6) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0)
echo "flash_thresholds: 119 steps"
tran 1n 46875.000n 0 5n
let y2 = v(y2p)-v(y2n)
let vref = v(refp)-v(refn)
let supply = v(vdda)
let current = -i(vdda)
wrdata flash_thresholds y2 vref supply current v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6)
.endc
.end
