amrix burst: wake-up, standard eight-cycle burst, then bad input
.include ../cells/amrix.spice
.param vdd=1.2 vddh=3.3
.param period=285.714n

* supplies
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}

* bias reference: the bench's own pmos mirror on a separate 1.2 V supply
vref vref 0 {vdd}
iref pref 0 10u
* reference decoupling
cref pref vref 1p
xmref pref pref vref vref sg13_lv_pmos w=8u l=2u as=2.88p ad=2.88p ps=16.72u pd=16.72u
xmout ibias_m pref vref vref sg13_lv_pmos w=8u l=2u as=2.88p ad=2.88p ps=16.72u pd=16.72u
vibias ibias_m ibias 0

* 28 MHz clock, running throughout
vclk clk_s 0 pulse(0 {vdd} 5n 1n 1n 16.857n 35.714n)
rclk clk_s clk 500

* power-down: released at 20 ns, raised again 20 ns into the last IN1 pulse
vpd pd_s 0 pwl(0 {vdd} 19.5n {vdd} 20.5n 0 3569.5n 0 3570.5n {vdd})
rpd pd_s pd 500

* standard burst from 300 ns, 0.4 T commands, IN2 half a period after IN1
vin1b in1_b 0 pulse(0 {vdd} 300n 1n 1n 113.29n {period} 8)
vin2b in2_b 0 pulse(0 {vdd} 442.857n 1n 1n 113.29n {period} 8)

* bad input: glitches of 2, 5 and 12 ns on each input, 30 ns of overlap, and the pulse that PD cuts
vin1g in1_s in1_b pwl(0 0 2700n 0 2701n {vdd} 2702n {vdd} 2703n 0
+ 2800n 0 2801n {vdd} 2805n {vdd} 2806n 0 2900n 0 2901n {vdd} 2912n {vdd} 2913n 0
+ 3300n 0 3301n {vdd} 3380n {vdd} 3381n 0 3550n 0 3551n {vdd} 3664.3n {vdd} 3665.3n 0)
vin2g in2_s in2_b pwl(0 0 3000n 0 3001n {vdd} 3002n {vdd} 3003n 0
+ 3100n 0 3101n {vdd} 3105n {vdd} 3106n 0 3200n 0 3201n {vdd} 3212n {vdd} 3213n 0
+ 3350n 0 3351n {vdd} 3430n {vdd} 3431n 0)
rin1 in1_s in1 500
rin2 in2_s in2 500

xdut in1 in2 pd clk ibias outp outn vdd vddh 0 amrix

* element and pad load
relem outp outn 1k
celem outp outn 47p
cpadp outp 0 1p
cpadn outn 0 1p

.control
save v(outp) v(outn) v(in1) v(in2) v(pd) v(xdut.en) v(xdut.gpp) v(xdut.gnp) v(xdut.gpn) v(xdut.gnn) v(vddh)
tran 1n 3800n
set wr_singlescale
set wr_vecnames
let outp = v(outp)
let outn = v(outn)
let in1 = v(in1)
let in2 = v(in2)
let pd = v(pd)
let en = v(xdut.en)
let gpp = v(xdut.gpp)
let gnp = v(xdut.gnp)
let gpn = v(xdut.gpn)
let gnn = v(xdut.gnn)
let vddh = v(vddh)
wrdata burst.dat outp outn in1 in2 pd en gpp gnp gpn gnn vddh
.endc
.end
