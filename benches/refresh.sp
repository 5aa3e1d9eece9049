amrix refresh: a new command swept across the after-burst refresh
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

* two cycles of the standard burst from 250 ns
vin1b in1_b 0 pulse(0 {vdd} 250n 1n 1n 113.29n {period} 2)
vin2s in2_s 0 pulse(0 {vdd} 392.857n 1n 1n 113.29n {period} 2)

* command times
* Clock edge k crosses half supply at 5.5 ns + k tclk, and EN and LSET follow it by
* about lag at tt. A command that falls before edge k drops EN at k + 15, raises LSET
* at k + 16, drops it at k + 17 and raises EN at k + 19. The burst ends before edge 23,
* and each 0.4 T command below ends before the fourth edge after it starts.
.param tclk=35.714n lag=0.47n
.param edge0=5.5n
.param lset_rise={edge0 + 39 * tclk + lag}
.param lset_fall={edge0 + 60 * tclk + lag}
.param en_rise={edge0 + 83 * tclk + lag}
.param en_late={edge0 + 106 * tclk + lag + 5n}

* one 0.4 T IN1 command in each refresh, timed at the source's half supply
vin1r in1_s in1_b pwl(0 0
+ {lset_rise - 0.5n} 0 {lset_rise + 0.5n} {vdd} {lset_rise + 113.79n} {vdd} {lset_rise + 114.79n} 0
+ {lset_fall - 0.5n} 0 {lset_fall + 0.5n} {vdd} {lset_fall + 113.79n} {vdd} {lset_fall + 114.79n} 0
+ {en_rise - 0.5n} 0 {en_rise + 0.5n} {vdd} {en_rise + 113.79n} {vdd} {en_rise + 114.79n} 0
+ {en_late - 0.5n} 0 {en_late + 0.5n} {vdd} {en_late + 113.79n} {vdd} {en_late + 114.79n} 0)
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
tran 1n 4000n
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
wrdata refresh.dat outp outn in1 in2 pd en gpp gnp gpn gnn vddh
.endc
.end
