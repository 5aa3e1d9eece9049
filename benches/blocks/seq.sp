amrix_seq wake-up and refresh, co-simulated with the kit clock gate and buffers
.include $ROOT/cells/amrix_seqwrap.spice
.include $ROOT/cells/amrix_seq_cosim.spice

vdd vdd 0 {vdd}
vddh vddh 0 {vddh}

* clock runs through power-down
vclk clk_src 0 pulse(0 {vdd} 5n 1n 1n 16.857n 35.714n)
rclk clk_src clk 500

* pd released at 300 ns, raised again at 3450 ns and released 0.3 ns after a clock edge,
* the latest phase for the clock gate
vpd pd_src 0 pwl(0 {vdd} 300n {vdd} 301n 0 3450n 0 3451n {vdd} 3505.3n {vdd} 3506.3n 0)
rpd pd_src pd 500

* two burst cycles from 600 ns, then a wide command at 2400 ns and, 200 ns after it,
* a 3 ns command halfway between two clock edges
vin1 in1_src 0 pwl(0 0
+ 600n 0 601n {vdd} 714.3n {vdd} 715.3n 0
+ 885.7n 0 886.7n {vdd} 1000n {vdd} 1001n 0
+ 2400n 0 2401n {vdd} 2500n {vdd} 2501n 0)
rin1 in1_src in1 500
vin2 in2_src 0 pwl(0 0
+ 742.9n 0 743.9n {vdd} 857.1n {vdd} 858.1n 0
+ 1028.6n 0 1029.6n {vdd} 1142.9n {vdd} 1143.9n 0
+ 2700n 0 2701n {vdd} 2703n {vdd} 2704n 0)
rin2 in2_src in2 500

xseq clk pd in1 in2 en lset vdd 0 amrix_seqwrap

* next stages: enable gates of amrix_in, set logic of amrix_bias
cen en 0 5f
clset lset 0 5f
* wire
cenwire en 0 10f
* wire
clsetwire lset 0 10f

.control
tran 0.5n 3.8u
let half = v(vdd)[0]/2

meas tran en_rise_s trig v(pd) val=$&half fall=1 targ v(en) val=$&half rise=1
meas tran lset_rise_s trig v(pd) val=$&half fall=1 targ v(lset) val=$&half rise=1
meas tran lset_fall_s trig v(pd) val=$&half fall=1 targ v(lset) val=$&half fall=1
meas tran refresh_s trig v(in2) val=$&half fall=2 targ v(lset) val=$&half rise=2
meas tran en_drop_s trig v(en) val=$&half fall=1 targ v(lset) val=$&half rise=2
meas tran en_low_after_lset_s trig v(lset) val=$&half fall=2 targ v(en) val=$&half rise=2
meas tran narrow_refresh_s trig v(in2) val=$&half fall=3 targ v(lset) val=$&half rise=3
meas tran narrow_en_low_after_lset_s trig v(lset) val=$&half fall=3 targ v(en) val=$&half rise=3
meas tran en_clear_s trig v(pd) val=$&half rise=1 targ v(en) val=$&half fall=3
meas tran en_rise_late_s trig v(pd) val=$&half fall=2 targ v(en) val=$&half rise=4

let en_rise_ns = en_rise_s*1e9
let lset_rise_ns = lset_rise_s*1e9
let lset_fall_ns = lset_fall_s*1e9
let refresh_ns = refresh_s*1e9
let en_drop_before_lset_ns = en_drop_s*1e9
let en_low_after_lset_ns = en_low_after_lset_s*1e9
let narrow_refresh_ns = narrow_refresh_s*1e9
let narrow_en_low_after_lset_ns = narrow_en_low_after_lset_s*1e9
let en_clear_ns = en_clear_s*1e9
let en_rise_late_ns = en_rise_late_s*1e9
print en_rise_ns lset_rise_ns lset_fall_ns refresh_ns en_drop_before_lset_ns en_low_after_lset_ns
print narrow_refresh_ns narrow_en_low_after_lset_ns en_clear_ns en_rise_late_ns
.endc
.end
