amrix model parameters: input stage and core from the pins to the shifter outputs, with the real bias and pre-drivers
.include ../cells/amrix_in.spice
.include ../cells/amrix_bias.spice
.include ../cells/amrix_core.spice
.include ../cells/amrix_drvp.spice
.include ../cells/amrix_drvn.spice
.param vdd=1.2 vddh=3.3
.param period=285.714n

* The operating point failed without a shunt, its transient fallback too, as on the core's own
* testbench at fast. A 1 Tohm shunt on every node, 3 pA at 3.3 V, lets gmin stepping find it.
.option rshunt=1e12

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

* pd held low, lset and en from kit buffers, the latches preset once before en rises
vpd pds 0 0
rpd pds pd 500
vlset lsets 0 pwl(0 0 5n 0 6n {vdd} 25n {vdd} 26n 0)
rlset lsets lseti 500
xlbuf lset lseti vdd 0 sg13g2_buf_1
ven ens 0 pwl(0 0 35n 0 36n {vdd})
ren ens eni 500
xenbuf en eni vdd 0 sg13g2_buf_1

* Standard burst commands through 500 ohm with 1 ns edges: P, N, then P again. The N command
* and the second P command are measured, because each follows the other leg's command as in
* the burst, and the timer kicks on the shared bias lines move a command's delays for some
* 50 ns after the other leg's.
vin1b in1b 0 pulse(0 {vdd} 59.5n 1n 1n 113.29n {period} 2)
vin2b in2s 0 pulse(0 {vdd} 202.357n 1n 1n 113.29n {period} 1)
* Then leg P's short commands, 3.5 to 6.5 ns wide at half the supply and 50 ns apart, across
* the dead time at every corner. The first that turns the pull-up on is too short to set the
* pull-up's time, so the non-overlap cell's least pull-up request sets it.
vin1s in1s in1b pwl(0 0 509.5n 0 510.5n {vdd} 513n {vdd} 514n 0
+ 559.5n 0 560.5n {vdd} 563.75n {vdd} 564.75n 0 609.5n 0 610.5n {vdd} 614.5n {vdd} 615.5n 0
+ 659.5n 0 660.5n {vdd} 665.25n {vdd} 666.25n 0 709.5n 0 710.5n {vdd} 716n {vdd} 717n 0)
rin1 in1s in1 500
rin2 in2s in2 500

xin in1 in2 en nb cmdp cmdn vdd 0 amrix_in
xbias ibias pd lset nb pb vb sethu sethd vdd vddh 0 amrix_bias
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

* wire loads of the macro
cwcmdp cmdp 0 6f
cwcmdn cmdn 0 6f
cwhupbp hupbp 0 8f
cwhdnp hdnp 0 8f
cwhupbn hupbn 0 8f
cwhdnn hdnn 0 8f
cwgpp gpp 0 30f
cwgnp gnp 0 30f
cwgpn gpn 0 30f
cwgnn gnn 0 30f

.control
save v(in1) v(in2) v(hupbp) v(hupbn) v(hdnp) v(hdnn) v(vdd) v(vddh)
tran 1n 760n
set wr_singlescale
set wr_vecnames
let in1 = v(in1)
let in2 = v(in2)
let hupbp = v(hupbp)
let hupbn = v(hupbn)
let hdnp = v(hdnp)
let hdnn = v(hdnn)
let vdd = v(vdd)
let vddh = v(vddh)
wrdata core.dat in1 in2 hupbp hupbn hdnp hdnn vdd vddh
.endc
.end
