amrix supply: power-up in either order, a slow VDDH ramp, and each supply lost in a pulse
.include ../cells/amrix.spice
.include ../cells/amrix_seq_cosim.spice
.param vdd=1.2 vddh=3.3

* supplies
* Power-up and power-down edges take 100 ns. The losses in a pulse fall in 20 ns (VDD) and 50 ns
* (VDDH) and return as fast.
* (a) VDD up at 100 ns, then VDDH at 1200 ns
* (b) both down from 4800 ns, VDDH up at 7000 ns, then VDD at 8200 ns
* (c) VDDH down at 10900 ns, then up in 10 us from 12400 ns with VDD present and PD low
* (d) VDD at 0 V for 1 us from 25250 ns, 50 ns into an IN1 pulse
* (e) VDDH at 1.5 V for 1 us from 28050 ns, 50 ns into an IN1 pulse
vvdd vdd 0 pwl(0 0 100n 0 200n {vdd} 4800n {vdd} 4900n 0 8200n 0 8300n {vdd}
+ 25250n {vdd} 25270n 0 26270n 0 26290n {vdd})
vvddh vddh 0 pwl(0 0 1200n 0 1300n {vddh} 5800n {vddh} 5900n 0 7000n 0 7100n {vddh}
+ 10900n {vddh} 11000n 0 12400n 0 22400n {vddh}
+ 28050n {vddh} 28100n {1.5*vddh/3.3} 29100n {1.5*vddh/3.3} 29150n {vddh})

* bias reference: the bench's own pmos mirror on a separate 1.2 V supply
vref vref 0 {vdd}
iref pref 0 10u
* reference decoupling
cref pref vref 1p
xmref pref pref vref vref sg13_lv_pmos w=8u l=2u as=2.88p ad=2.88p ps=16.72u pd=16.72u
xmout ibias_m pref vref vref sg13_lv_pmos w=8u l=2u as=2.88p ad=2.88p ps=16.72u pd=16.72u
vibias ibias_m ibias 0

* 28 MHz clock
* It runs only where the sequencer wakes, from just before PD or VDD-low is released until EN has
* risen, because elsewhere its edges would be about two thirds of the run's time points. VDD-low
* is also high while VDDH is absent, so the clock runs from the middle of the ramp of (c) and
* after the VDDH dip of (e).
vclka clk_a 0 pulse(0 {vdd} 2205n 1n 1n 16.857n 35.714n 20)
vclkb clk_b clk_a pulse(0 {vdd} 9205n 1n 1n 16.857n 35.714n 30)
vclkc clk_c clk_b pulse(0 {vdd} 12005n 1n 1n 16.857n 35.714n 20)
vclkd clk_d clk_c pulse(0 {vdd} 15005n 1n 1n 16.857n 35.714n 220)
vclke clk_e clk_d pulse(0 {vdd} 26205n 1n 1n 16.857n 35.714n 30)
vclkf clk_s clk_e pulse(0 {vdd} 29105n 1n 1n 16.857n 35.714n 40)
rclk clk_s clk 500

* power-down high while a supply is outside its range in (a) and (b), and before the VDDH fall of (c)
vpd pd_s 0 pwl(0 {vdd} 2299.5n {vdd} 2300.5n 0 4749.5n 0 4750.5n {vdd} 9299.5n {vdd} 9300.5n 0
+ 10849.5n 0 10850.5n {vdd} 12099.5n {vdd} 12100.5n 0)
rpd pd_s pd 500

* bursts of IN1, IN2, IN1, 0.4 T commands half a period apart
* Each starts once the slow corner's monitor hold and wake-up have ended: at 4200, 10300, 24600,
* 27400 and 31300 ns. The losses cut the pulses at 25200 and 28000 ns.
vin1 in1_s 0 pwl(0 0 4200n 0 4201n {vdd} 4314.29n {vdd} 4315.29n 0
+ 4485.71n 0 4486.71n {vdd} 4600n {vdd} 4601n 0 10300n 0 10301n {vdd} 10414.3n {vdd} 10415.3n 0
+ 10585.7n 0 10586.7n {vdd} 10700n {vdd} 10701n 0
+ 24600n 0 24601n {vdd} 24714.3n {vdd} 24715.3n 0
+ 24885.7n 0 24886.7n {vdd} 25000n {vdd} 25001n 0
+ 25200n 0 25201n {vdd} 25314.3n {vdd} 25315.3n 0
+ 27400n 0 27401n {vdd} 27514.3n {vdd} 27515.3n 0
+ 27685.7n 0 27686.7n {vdd} 27800n {vdd} 27801n 0
+ 28000n 0 28001n {vdd} 28114.3n {vdd} 28115.3n 0
+ 31300n 0 31301n {vdd} 31414.3n {vdd} 31415.3n 0
+ 31585.7n 0 31586.7n {vdd} 31700n {vdd} 31701n 0)
vin2 in2_s 0 pwl(0 0 4342.86n 0 4343.86n {vdd} 4457.14n {vdd} 4458.14n 0
+ 10442.9n 0 10443.9n {vdd} 10557.1n {vdd} 10558.1n 0
+ 24742.9n 0 24743.9n {vdd} 24857.1n {vdd} 24858.1n 0
+ 27542.9n 0 27543.9n {vdd} 27657.1n {vdd} 27658.1n 0
+ 31442.9n 0 31443.9n {vdd} 31557.1n {vdd} 31558.1n 0)
rin1 in1_s in1 500
rin2 in2_s in2 500

* step limiter
.include limiters/supply.sp

xdut in1 in2 pd clk ibias outp outn vdd vddh 0 amrix

* element and pad load
relem outp outn 1k
celem outp outn 47p
cpadp outp 0 1p
cpadn outn 0 1p

* 1 Tohm from every node to ground. Without it, runs stopped with 'timestep too small' or a failed
* operating point where a supply ramp starts or ends, with nodes of the powered-down domain floating.
.option rshunt=1e12

.control
save v(outp) v(outn) v(in1) v(in2) v(pd) v(xdut.en) v(xdut.gpp) v(xdut.gnp) v(xdut.gpn) v(xdut.gnn) v(vddh) v(vdd)
* A largest step of 2 ns, where 10 ns let the run stop with 'timestep too small' 37 ns into the
* VDDH ramp of (b)
tran 10n 31800n 0 2n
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
let vdd = v(vdd)
wrdata supply.dat outp outn in1 in2 pd en gpp gnp gpn gnn vddh vdd
.endc
.end
