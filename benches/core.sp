amrix_core leg-to-leg delay: one command on each leg, the real bias, pre-drivers and bridge gate loads
.include ../cells/amrix_bias.spice
.include ../cells/amrix_drvp.spice
.include ../cells/amrix_drvn.spice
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

* 80 ns commands through 500 ohm with 1 ns edges, the legs taking turns 30 ns apart as in the
* standard burst: P, N, then P again. The first P command only sets the history. Each edge that is
* measured, the N command and the second P command, then follows the other leg's command by the
* same times, because each timer source's channel charge kicks NB and PB, which the other leg's
* timers share, and the lines take some 50 ns to recover: a lone command's lead is 0.25 ns
* shorter than that of one 30 ns after the other leg's (schematic, tt).
vcmdp cmdps 0 pwl(0 0 60n 0 61n {vdd} 140n {vdd} 141n 0 280n 0 281n {vdd} 360n {vdd} 361n 0)
rcmdp cmdps cmdp 500
vcmdn cmdns 0 pwl(0 0 170n 0 171n {vdd} 250n {vdd} 251n 0)
rcmdn cmdns cmdn 500

* step limiter
.include limiters/core.sp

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
save v(cmdp) v(cmdn) v(hupbp) v(hupbn) v(hdnp) v(hdnn) v(vdd) v(vddh)
tran 1n 390n
set wr_singlescale
set wr_vecnames
let cmdp = v(cmdp)
let cmdn = v(cmdn)
let hupbp = v(hupbp)
let hupbn = v(hupbn)
let hdnp = v(hdnp)
let hdnn = v(hdnn)
let vdd = v(vdd)
let vddh = v(vddh)
wrdata core.dat cmdp cmdn hupbp hupbn hdnp hdnn vdd vddh
.endc
.end
