amrix wake: power-down with inputs running, releases into 40 % and 50 % duty bursts, direct swaps
.include ../cells/amrix.spice
.include ../cells/amrix_seq_cosim.spice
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

* 28 MHz clock, running through power-down
vclk clk_s 0 pulse(0 {vdd} 5n 1n 1n 16.857n 35.714n)
rclk clk_s clk 500

* releases at 300, 1086.4, 1845.7 and 2995.7 ns
* raised 5 ns into an IN1 pulse, 50 ns into an IN2 pulse and 100 ns into an IN1 pulse
vpd pd_s 0 pwl(0 {vdd} 299.5n {vdd} 300.5n 0
+ 885.9n 0 886.9n {vdd} 1085.9n {vdd} 1086.9n 0
+ 1645.2n 0 1646.2n {vdd} 1845.2n {vdd} 1846.2n 0
+ 2695.2n 0 2696.2n {vdd} 2995.2n {vdd} 2996.2n 0)
rpd pd_s pd 500

* 40 % duty burst running from the start, IN1 pulses 10 ns after the first release
vin1a in1_a 0 pulse(0 {vdd} 24.3n 1n 1n 113.29n {period} 10)
vin2a in2_a 0 pulse(0 {vdd} 167.1n 1n 1n 113.29n {period} 10)

* 50 % duty burst for the last release
vin1b in1_b in1_a pulse(0 {vdd} 2881.4n 1n 1n 141.857n {period} 4)
vin2b in2_b in2_a pulse(0 {vdd} 3024.3n 1n 1n 141.857n {period} 3)

* Direct swaps after 30 ns at rest: IN2 rises as IN1 falls, then IN1 as IN2 falls. The pulses
* are as wide as the 50 % burst's, so the release's steady width stays that of the burst.
vin1c in1_s in1_b pulse(0 {vdd} 3911.4n 1n 1n 141.857n {period} 2)
vin2c in2_s in2_b pulse(0 {vdd} 4054.257n 1n 1n 141.857n {period} 1)
rin1 in1_s in1 500
rin2 in2_s in2 500

* step limiter
.include limiters/wake.sp

xdut in1 in2 pd clk ibias outp outn vdd vddh 0 amrix

* element and pad load
relem outp outn 1k
celem outp outn 47p
cpadp outp 0 1p
cpadn outn 0 1p

.control
save v(outp) v(outn) v(in1) v(in2) v(pd) v(xdut.en) v(xdut.gpp) v(xdut.gnp) v(xdut.gpn) v(xdut.gnn) v(vddh)
tran 1n 4390n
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
wrdata wake.dat outp outn in1 in2 pd en gpp gnp gpn gnn vddh
.endc
.end
