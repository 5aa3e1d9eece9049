amrix power: power-down then enabled idle, clock running throughout
.include ../cells/amrix.spice
.include ../build/seq/amrix_seq.spice
.param vdd=1.2 vddh=3.3

* supplies, each current counted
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
* pad and wiring of the ibias input
cibias ibias 0 1p

* 28 MHz clock
vclk clk_s 0 pulse(0 {vdd} 5n 1n 1n 16.857n 35.714n)
rclk clk_s clk 500

* 1 us of power-down, then 1.5 us enabled and idle
vpd pd_s 0 pwl(0 {vdd} 999.5n {vdd} 1000.5n 0)
rpd pd_s pd 500
vin1 in1_s 0 0
vin2 in2_s 0 0
rin1 in1_s in1 500
rin2 in2_s in2 500

xdut in1 in2 pd clk ibias outp outn vdd vddh 0 amrix

* element and pad load
relem outp outn 1k
celem outp outn 47p
cpadp outp 0 1p
cpadn outn 0 1p

.control
save i(vvdd) i(vvddh) i(vibias)
tran 1n 2500n
meas tran pd_vdd avg i(vvdd) from=500n to=1000n
meas tran pd_vddh avg i(vvddh) from=500n to=1000n
meas tran pd_ibias avg i(vibias) from=500n to=1000n
meas tran idle_vdd avg i(vvdd) from=2000n to=2500n
meas tran idle_vddh avg i(vvddh) from=2000n to=2500n
meas tran idle_ibias avg i(vibias) from=2000n to=2500n
let pd_ua = 1e6 * (-pd_vdd - pd_vddh + pd_ibias)
let idle_ua = 1e6 * (-idle_vdd - idle_vddh + idle_ibias)
print pd_ua idle_ua
.endc
.end
