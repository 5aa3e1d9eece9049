amrix burst: wake-up, standard eight-cycle burst, then bad input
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

* power-down: released at 20 ns, raised again 20 ns into the last IN1 pulse
vpd pd_s 0 pwl(0 {vdd} 19.5n {vdd} 20.5n 0 3079.5n 0 3080.5n {vdd})
rpd pd_s pd 500

* standard burst from 260 ns, 0.4 T commands, IN2 half a period after IN1
vin1b in1_b 0 pulse(0 {vdd} 260n 1n 1n 113.29n {period} 8)
vin2b in2_b 0 pulse(0 {vdd} 402.857n 1n 1n 113.29n {period} 8)

* bad input: glitches of 2, 5 and 12 ns on each input, 30 ns of overlap, and the pulse that PD cuts
* Each event starts about 45 ns after the one before has ended, so that every output excursion
* falls within its own command and the 40 ns that the measurement allows after it.
vin1g in1_s in1_b pwl(0 0 2560n 0 2561n {vdd} 2562n {vdd} 2563n 0
+ 2610n 0 2611n {vdd} 2615n {vdd} 2616n 0 2660n 0 2661n {vdd} 2672n {vdd} 2673n 0
+ 2880n 0 2881n {vdd} 2960n {vdd} 2961n 0 3060n 0 3061n {vdd} 3174.3n {vdd} 3175.3n 0)
vin2g in2_s in2_b pwl(0 0 2720n 0 2721n {vdd} 2722n {vdd} 2723n 0
+ 2770n 0 2771n {vdd} 2775n {vdd} 2776n 0 2820n 0 2821n {vdd} 2832n {vdd} 2833n 0
+ 2930n 0 2931n {vdd} 3010n {vdd} 3011n 0)
rin1 in1_s in1 500
rin2 in2_s in2 500

* step limiter
.include limiters/burst.sp

xdut in1 in2 pd clk ibias outp outn vdd vddh 0 amrix

* element and pad load
relem outp outn 1k
celem outp outn 47p
cpadp outp 0 1p
cpadn outn 0 1p

.control
save v(outp) v(outn) v(in1) v(in2) v(pd) v(xdut.en) v(xdut.gpp) v(xdut.gnp) v(xdut.gpn) v(xdut.gnn) v(vddh)
* pre-driver nodes, for the device stress
save v(xdut.hupbp) v(xdut.xdrvpp.n1) v(xdut.xdrvpp.n2) v(xdut.xdrvpp.n3) v(xdut.hdnp) v(xdut.xdrvnp.n1) v(xdut.xdrvnp.n2) v(xdut.xdrvnp.n3) v(xdut.hupbn) v(xdut.xdrvpn.n1) v(xdut.xdrvpn.n2) v(xdut.xdrvpn.n3) v(xdut.hdnn) v(xdut.xdrvnn.n1) v(xdut.xdrvnn.n2) v(xdut.xdrvnn.n3)
tran 1n 3280n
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
let drvpp_in = v(xdut.hupbp)
let drvpp_n1 = v(xdut.xdrvpp.n1)
let drvpp_n2 = v(xdut.xdrvpp.n2)
let drvpp_n3 = v(xdut.xdrvpp.n3)
let drvnp_in = v(xdut.hdnp)
let drvnp_n1 = v(xdut.xdrvnp.n1)
let drvnp_n2 = v(xdut.xdrvnp.n2)
let drvnp_n3 = v(xdut.xdrvnp.n3)
let drvpn_in = v(xdut.hupbn)
let drvpn_n1 = v(xdut.xdrvpn.n1)
let drvpn_n2 = v(xdut.xdrvpn.n2)
let drvpn_n3 = v(xdut.xdrvpn.n3)
let drvnn_in = v(xdut.hdnn)
let drvnn_n1 = v(xdut.xdrvnn.n1)
let drvnn_n2 = v(xdut.xdrvnn.n2)
let drvnn_n3 = v(xdut.xdrvnn.n3)
wrdata burst.dat outp outn in1 in2 pd en gpp gnp gpn gnn vddh drvpp_in drvpp_n1 drvpp_n2 drvpp_n3 drvnp_in drvnp_n1 drvnp_n2 drvnp_n3 drvpn_in drvpn_n1 drvpn_n2 drvpn_n3 drvnn_in drvnn_n1 drvnn_n2 drvnn_n3
.endc
.end
