amrix model comparison: wake-up and three cycles of the standard burst, IN2 1 ns late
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

* 28 MHz clock, running throughout
vclk clk_s 0 pulse(0 {vdd} 5n 1n 1n 16.857n 35.714n)
rclk clk_s clk 500

* power-down released at 20 ns
vpd pd_s 0 pwl(0 {vdd} 19.5n {vdd} 20.5n 0)
rpd pd_s pd 500

* standard burst from 260 ns, 0.4 T commands, IN2 half a period and 1 ns after IN1
vin1 in1_s 0 pulse(0 {vdd} 260n 1n 1n 113.29n {period} 3)
vin2 in2_s 0 pulse(0 {vdd} 403.857n 1n 1n 113.29n {period} 3)
rin1 in1_s in1 500
rin2 in2_s in2 500

* step limiter
.include limiters/model.sp

xdut in1 in2 pd clk ibias outp outn vdd vddh 0 amrix

* element and pad load
relem outp outn 1k
celem outp outn 47p
cpadp outp 0 1p
cpadn outn 0 1p

.control
save v(outp) v(outn) v(in1) v(in2) v(xdut.en) v(vdd) v(vddh)
tran 1n 1120n
set wr_singlescale
set wr_vecnames
let outp = v(outp)
let outn = v(outn)
let in1 = v(in1)
let in2 = v(in2)
let en = v(xdut.en)
let vdd = v(vdd)
let vddh = v(vddh)
wrdata circuit.dat outp outn in1 in2 en vdd vddh
.endc
.end
