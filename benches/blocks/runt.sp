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

* Leg P's commands through 500 ohm with 1 ns edges, one every 50 ns, 2.6 to 4.6 ns wide at half
* the supply in steps of 50 ps, so that each corner's dead time falls inside the sweep. Leg N is
* held off.
vcmdp cmdps 0 pwl(0 0
+ 60n 0 61n {vdd} 62.60n {vdd} 63.60n 0 110n 0 111n {vdd}
+ 112.65n {vdd} 113.65n 0 160n 0 161n {vdd} 162.70n {vdd} 163.70n 0
+ 210n 0 211n {vdd} 212.75n {vdd} 213.75n 0 260n 0 261n {vdd}
+ 262.80n {vdd} 263.80n 0 310n 0 311n {vdd} 312.85n {vdd} 313.85n 0
+ 360n 0 361n {vdd} 362.90n {vdd} 363.90n 0 410n 0 411n {vdd}
+ 412.95n {vdd} 413.95n 0 460n 0 461n {vdd} 463.00n {vdd} 464.00n 0
+ 510n 0 511n {vdd} 513.05n {vdd} 514.05n 0 560n 0 561n {vdd}
+ 563.10n {vdd} 564.10n 0 610n 0 611n {vdd} 613.15n {vdd} 614.15n 0
+ 660n 0 661n {vdd} 663.20n {vdd} 664.20n 0 710n 0 711n {vdd}
+ 713.25n {vdd} 714.25n 0 760n 0 761n {vdd} 763.30n {vdd} 764.30n 0
+ 810n 0 811n {vdd} 813.35n {vdd} 814.35n 0 860n 0 861n {vdd}
+ 863.40n {vdd} 864.40n 0 910n 0 911n {vdd} 913.45n {vdd} 914.45n 0
+ 960n 0 961n {vdd} 963.50n {vdd} 964.50n 0 1010n 0 1011n {vdd}
+ 1013.55n {vdd} 1014.55n 0 1060n 0 1061n {vdd} 1063.60n {vdd} 1064.60n 0
+ 1110n 0 1111n {vdd} 1113.65n {vdd} 1114.65n 0 1160n 0 1161n {vdd}
+ 1163.70n {vdd} 1164.70n 0 1210n 0 1211n {vdd} 1213.75n {vdd} 1214.75n 0
+ 1260n 0 1261n {vdd} 1263.80n {vdd} 1264.80n 0 1310n 0 1311n {vdd}
+ 1313.85n {vdd} 1314.85n 0 1360n 0 1361n {vdd} 1363.90n {vdd} 1364.90n 0
+ 1410n 0 1411n {vdd} 1413.95n {vdd} 1414.95n 0 1460n 0 1461n {vdd}
+ 1464.00n {vdd} 1465.00n 0 1510n 0 1511n {vdd} 1514.05n {vdd} 1515.05n 0
+ 1560n 0 1561n {vdd} 1564.10n {vdd} 1565.10n 0 1610n 0 1611n {vdd}
+ 1614.15n {vdd} 1615.15n 0 1660n 0 1661n {vdd} 1664.20n {vdd} 1665.20n 0
+ 1710n 0 1711n {vdd} 1714.25n {vdd} 1715.25n 0 1760n 0 1761n {vdd}
+ 1764.30n {vdd} 1765.30n 0 1810n 0 1811n {vdd} 1814.35n {vdd} 1815.35n 0
+ 1860n 0 1861n {vdd} 1864.40n {vdd} 1865.40n 0 1910n 0 1911n {vdd}
+ 1914.45n {vdd} 1915.45n 0 1960n 0 1961n {vdd} 1964.50n {vdd} 1965.50n 0
+ 2010n 0 2011n {vdd} 2014.55n {vdd} 2015.55n 0 2060n 0 2061n {vdd}
+ 2064.60n {vdd} 2065.60n 0)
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

* Without a shunt the operating point fails once the four pre-drivers are loaded, as in the core's
* own sign-off; 1 Tohm on every node lets gmin stepping find it.
.option rshunt=1e12

.control
save v(cmdp) v(gpp) v(gnp) v(vddh)
tran 1n 2110n
set wr_singlescale
set wr_vecnames
let cmd = v(cmdp)
let gp = v(gpp)
let gn = v(gnp)
let vddh = v(vddh)
wrdata runt.dat cmd gp gn vddh
.endc
.end
