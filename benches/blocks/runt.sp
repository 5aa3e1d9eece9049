amrix_core runt: leg P commands swept across the dead time, with the real bias, pre-drivers and bridge gate loads
.include ../../cells/amrix_bias.spice
.include ../../cells/amrix_drvp.spice
.include ../../cells/amrix_drvn.spice
.param vdd=1.2 vddh=3.3

* supplies
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}

* bias reference: the bench's own pmos mirror on a separate 1.2 V supply
vref vref 0 {vdd}
iref pref 0 10u
* reference decoupling
cref pref vref 1p
xmref pref pref vref vref sg13_lv_pmos w=8u l=2u as=2.88p ad=2.88p ps=16.72u pd=16.72u
xmout ibias pref vref vref sg13_lv_pmos w=8u l=2u as=2.88p ad=2.88p ps=16.72u pd=16.72u

* pd held low, lset from a kit buffer pulsed once to preset
vpd pds 0 0
rpd pds pd 500
vlset lsets 0 pwl(0 0 5n 0 6n {vdd} 25n {vdd} 26n 0)
rlset lsets lseti 500
xlbuf lset lseti vdd 0 sg13g2_buf_1

xbias ibias pd lset nb pb vb sethu sethd vdd vddh 0 amrix_bias

* Leg P's commands through 500 ohm with 1 ns edges, one every 50 ns, 3 to 7 ns wide at half the
* supply in steps of 50 ps, so that each corner's dead time, with the wiring of the drawn core,
* falls inside the sweep. Leg N is held off.
vcmdp cmdps 0 pwl(0 0
+ 60n 0 61n {vdd} 63.00n {vdd} 64.00n 0 110n 0 111n {vdd}
+ 113.05n {vdd} 114.05n 0 160n 0 161n {vdd} 163.10n {vdd} 164.10n 0
+ 210n 0 211n {vdd} 213.15n {vdd} 214.15n 0 260n 0 261n {vdd}
+ 263.20n {vdd} 264.20n 0 310n 0 311n {vdd} 313.25n {vdd} 314.25n 0
+ 360n 0 361n {vdd} 363.30n {vdd} 364.30n 0 410n 0 411n {vdd}
+ 413.35n {vdd} 414.35n 0 460n 0 461n {vdd} 463.40n {vdd} 464.40n 0
+ 510n 0 511n {vdd} 513.45n {vdd} 514.45n 0 560n 0 561n {vdd}
+ 563.50n {vdd} 564.50n 0 610n 0 611n {vdd} 613.55n {vdd} 614.55n 0
+ 660n 0 661n {vdd} 663.60n {vdd} 664.60n 0 710n 0 711n {vdd}
+ 713.65n {vdd} 714.65n 0 760n 0 761n {vdd} 763.70n {vdd} 764.70n 0
+ 810n 0 811n {vdd} 813.75n {vdd} 814.75n 0 860n 0 861n {vdd}
+ 863.80n {vdd} 864.80n 0 910n 0 911n {vdd} 913.85n {vdd} 914.85n 0
+ 960n 0 961n {vdd} 963.90n {vdd} 964.90n 0 1010n 0 1011n {vdd}
+ 1013.95n {vdd} 1014.95n 0 1060n 0 1061n {vdd} 1064.00n {vdd} 1065.00n 0
+ 1110n 0 1111n {vdd} 1114.05n {vdd} 1115.05n 0 1160n 0 1161n {vdd}
+ 1164.10n {vdd} 1165.10n 0 1210n 0 1211n {vdd} 1214.15n {vdd} 1215.15n 0
+ 1260n 0 1261n {vdd} 1264.20n {vdd} 1265.20n 0 1310n 0 1311n {vdd}
+ 1314.25n {vdd} 1315.25n 0 1360n 0 1361n {vdd} 1364.30n {vdd} 1365.30n 0
+ 1410n 0 1411n {vdd} 1414.35n {vdd} 1415.35n 0 1460n 0 1461n {vdd}
+ 1464.40n {vdd} 1465.40n 0 1510n 0 1511n {vdd} 1514.45n {vdd} 1515.45n 0
+ 1560n 0 1561n {vdd} 1564.50n {vdd} 1565.50n 0 1610n 0 1611n {vdd}
+ 1614.55n {vdd} 1615.55n 0 1660n 0 1661n {vdd} 1664.60n {vdd} 1665.60n 0
+ 1710n 0 1711n {vdd} 1714.65n {vdd} 1715.65n 0 1760n 0 1761n {vdd}
+ 1764.70n {vdd} 1765.70n 0 1810n 0 1811n {vdd} 1814.75n {vdd} 1815.75n 0
+ 1860n 0 1861n {vdd} 1864.80n {vdd} 1865.80n 0 1910n 0 1911n {vdd}
+ 1914.85n {vdd} 1915.85n 0 1960n 0 1961n {vdd} 1964.90n {vdd} 1965.90n 0
+ 2010n 0 2011n {vdd} 2014.95n {vdd} 2015.95n 0 2060n 0 2061n {vdd}
+ 2065.00n {vdd} 2066.00n 0 2110n 0 2111n {vdd} 2115.05n {vdd} 2116.05n 0
+ 2160n 0 2161n {vdd} 2165.10n {vdd} 2166.10n 0 2210n 0 2211n {vdd}
+ 2215.15n {vdd} 2216.15n 0 2260n 0 2261n {vdd} 2265.20n {vdd} 2266.20n 0
+ 2310n 0 2311n {vdd} 2315.25n {vdd} 2316.25n 0 2360n 0 2361n {vdd}
+ 2365.30n {vdd} 2366.30n 0 2410n 0 2411n {vdd} 2415.35n {vdd} 2416.35n 0
+ 2460n 0 2461n {vdd} 2465.40n {vdd} 2466.40n 0 2510n 0 2511n {vdd}
+ 2515.45n {vdd} 2516.45n 0 2560n 0 2561n {vdd} 2565.50n {vdd} 2566.50n 0
+ 2610n 0 2611n {vdd} 2615.55n {vdd} 2616.55n 0 2660n 0 2661n {vdd}
+ 2665.60n {vdd} 2666.60n 0 2710n 0 2711n {vdd} 2715.65n {vdd} 2716.65n 0
+ 2760n 0 2761n {vdd} 2765.70n {vdd} 2766.70n 0 2810n 0 2811n {vdd}
+ 2815.75n {vdd} 2816.75n 0 2860n 0 2861n {vdd} 2865.80n {vdd} 2866.80n 0
+ 2910n 0 2911n {vdd} 2915.85n {vdd} 2916.85n 0 2960n 0 2961n {vdd}
+ 2965.90n {vdd} 2966.90n 0 3010n 0 3011n {vdd} 3015.95n {vdd} 3016.95n 0
+ 3060n 0 3061n {vdd} 3066.00n {vdd} 3067.00n 0 3110n 0 3111n {vdd}
+ 3116.05n {vdd} 3117.05n 0 3160n 0 3161n {vdd} 3166.10n {vdd} 3167.10n 0
+ 3210n 0 3211n {vdd} 3216.15n {vdd} 3217.15n 0 3260n 0 3261n {vdd}
+ 3266.20n {vdd} 3267.20n 0 3310n 0 3311n {vdd} 3316.25n {vdd} 3317.25n 0
+ 3360n 0 3361n {vdd} 3366.30n {vdd} 3367.30n 0 3410n 0 3411n {vdd}
+ 3416.35n {vdd} 3417.35n 0 3460n 0 3461n {vdd} 3466.40n {vdd} 3467.40n 0
+ 3510n 0 3511n {vdd} 3516.45n {vdd} 3517.45n 0 3560n 0 3561n {vdd}
+ 3566.50n {vdd} 3567.50n 0 3610n 0 3611n {vdd} 3616.55n {vdd} 3617.55n 0
+ 3660n 0 3661n {vdd} 3666.60n {vdd} 3667.60n 0 3710n 0 3711n {vdd}
+ 3716.65n {vdd} 3717.65n 0 3760n 0 3761n {vdd} 3766.70n {vdd} 3767.70n 0
+ 3810n 0 3811n {vdd} 3816.75n {vdd} 3817.75n 0 3860n 0 3861n {vdd}
+ 3866.80n {vdd} 3867.80n 0 3910n 0 3911n {vdd} 3916.85n {vdd} 3917.85n 0
+ 3960n 0 3961n {vdd} 3966.90n {vdd} 3967.90n 0 4010n 0 4011n {vdd}
+ 4016.95n {vdd} 4017.95n 0 4060n 0 4061n {vdd} 4067.00n {vdd} 4068.00n 0)
rcmdp cmdps cmdp 500
vcmdn cmdn 0 0

xcore cmdp cmdn nb pb vb sethu sethd hupbp hdnp hupbn hdnn vdd vddh 0 amrix_core

* pre-drivers, each with its bridge gate
xdrvpp hupbp gpp vddh 0 amrix_drvp
xdrvnp hdnp gnp vddh 0 amrix_drvn
xdrvpn hupbn gpn vddh 0 amrix_drvp
xdrvnn hdnn gnn vddh 0 amrix_drvn
* pull-up gate, 320 um of hv pmos
cgpp gpp 0 2p
cgpn gpn 0 2p
* pull-down gate, 75 um of hv nmos
cgnp gnp 0 0.5p
cgnn gnn 0 0.5p

.control
* The core's own sign-off tolerances. At the shared ones a step across a timer trip stopped the run
* at slow_cold, and without a shunt the operating point fails once the four pre-drivers are loaded.
option reltol=1e-4 chgtol=1e-15 rshunt=1e12
save v(cmdp) v(gpp) v(gnp) v(vddh)
tran 1n 4120n
set wr_singlescale
set wr_vecnames
let cmd = v(cmdp)
let gp = v(gpp)
let gn = v(gnp)
let vddh = v(vddh)
wrdata runt.dat cmd gp gn vddh
.endc
.end
