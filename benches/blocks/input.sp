amrix_in delays, overlap refusal and enable gates, into the non-overlap schematic
.include ../../cells/amrix_nov.spice
vh vddh 0 {vddh}
vl vdd 0 {vdd}
vref vref 0 {vdd}

* bench reference mirrored into the interface diodes
iref refg 0 10u
xrefd refg refg vref vref sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrefm nb refg vref vref sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xnbd nb nb 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpbn pb nb 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpbd pb pb vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* stimulus through 500 ohm, 1 ns edges
* 50 and 150 ns: one command on each side for the delays
* 250 ns: both inputs high together
* 400 and 560 ns: the enable rises while one input is high
* 740 and 860 ns: the enable falls during a command
* 1050 and 1100 ns: direct swaps, each input rising as the other falls
ven ens 0 pwl(0 0 20n 0 21n {vdd} 400n {vdd} 401n 0 440n 0 441n {vdd} 560n {vdd} 561n 0 600n 0 601n {vdd}
+ 790n {vdd} 791n 0 820n 0 821n {vdd} 910n {vdd} 911n 0 970n 0 971n {vdd})
vin1 in1s 0 pwl(0 0 50n 0 51n {vdd} 100n {vdd} 101n 0 250n 0 251n {vdd} 280n {vdd} 281n 0
+ 420n 0 421n {vdd} 480n {vdd} 481n 0 500n 0 501n {vdd} 540n {vdd} 541n 0 740n 0 741n {vdd} 840n {vdd} 841n 0
+ 1050n 0 1051n {vdd} 1100n {vdd} 1101n 0)
vin2 in2s 0 pwl(0 0 150n 0 151n {vdd} 200n {vdd} 201n 0 250n 0 251n {vdd} 280n {vdd} 281n 0
+ 580n 0 581n {vdd} 640n {vdd} 641n 0 660n 0 661n {vdd} 700n {vdd} 701n 0 860n 0 861n {vdd} 960n {vdd} 961n 0
+ 1000n 0 1001n {vdd} 1050n {vdd} 1051n 0 1100n 0 1101n {vdd} 1150n {vdd} 1151n 0)
ren ens en 500
rin1 in1s in1 500
rin2 in2s in2 500

xin in1 in2 en nb cmdp cmdn vdd 0 amrix_in

* wire to the core
cwcmdp cmdp 0 6f
cwcmdn cmdn 0 6f

* non-overlap cells as load
xnovp cmdp nb pb dnp upbp vdd 0 amrix_nov
xnovn cmdn nb pb dnn upbn vdd 0 amrix_nov

.control
tran 20p 1200n
let half = v(vdd)[0]/2

* delays, input pin to command, 50 % to 50 %
meas tran p_rise_s trig v(in1) val=$&half rise=1 targ v(cmdp) val=$&half rise=1
meas tran p_fall_s trig v(in1) val=$&half fall=1 targ v(cmdp) val=$&half fall=1
meas tran n_rise_s trig v(in2) val=$&half rise=1 targ v(cmdn) val=$&half rise=1
meas tran n_fall_s trig v(in2) val=$&half fall=1 targ v(cmdn) val=$&half fall=1
let in_delay_p_ns = max(p_rise_s, p_fall_s)*1e9
let in_delay_n_ns = max(n_rise_s, n_fall_s)*1e9
let in_skew_ns = max(abs(p_rise_s - n_rise_s), abs(p_fall_s - n_fall_s))*1e9
let in_skew_rise_ns = (n_rise_s - p_rise_s)*1e9
let in_skew_fall_ns = (n_fall_s - p_fall_s)*1e9

* overlap
meas tran overlap_p_v max v(cmdp) from=240n to=300n
meas tran overlap_n_v max v(cmdn) from=240n to=300n
let in_overlap_refused = (overlap_p_v lt 0.1*v(vdd)[0]) and (overlap_n_v lt 0.1*v(vdd)[0])

* gates wait for their input to go low, then pass the next command
meas tran wait_p_v max v(cmdp) from=395n to=499n
meas tran next_p_v max v(cmdp) from=505n to=540n
meas tran wait_n_v max v(cmdn) from=555n to=659n
meas tran next_n_v max v(cmdn) from=665n to=700n
let in_gate_waits = (wait_p_v lt 0.1*v(vdd)[0]) and (next_p_v gt 0.9*v(vdd)[0]) and (wait_n_v lt 0.1*v(vdd)[0]) and (next_n_v gt 0.9*v(vdd)[0])

* enable low clears the command within 1 ns
meas tran en_fall_p_s when v(en)=$&half fall=1 from=780n
meas tran cmdp_clear_s when v(cmdp)=$&half fall=1 from=780n
meas tran en_fall_n_s when v(en)=$&half fall=1 from=900n
meas tran cmdn_clear_s when v(cmdn)=$&half fall=1 from=900n
let clear_p_s = cmdp_clear_s - en_fall_p_s
let clear_n_s = cmdn_clear_s - en_fall_n_s
let in_en_clears = (clear_p_s gt 0) and (clear_p_s lt 1n) and (clear_n_s gt 0) and (clear_n_s lt 1n)

* zero interval, a swapped command's rising delay less a normal one
meas tran swap_p_in_s when v(in1)=$&half rise=1 from=1040n
meas tran swap_p_cmd_s when v(cmdp)=$&half rise=1 from=1040n
meas tran swap_n_in_s when v(in2)=$&half rise=1 from=1090n
meas tran swap_n_cmd_s when v(cmdn)=$&half rise=1 from=1090n
let t_zero_p_ns = (swap_p_cmd_s - swap_p_in_s - p_rise_s)*1e9
let t_zero_n_ns = (swap_n_cmd_s - swap_n_in_s - n_rise_s)*1e9
let t_zero_ns = min(t_zero_p_ns, t_zero_n_ns)
print clear_p_s clear_n_s
print in_delay_p_ns in_delay_n_ns in_skew_ns in_skew_rise_ns in_skew_fall_ns
print in_overlap_refused in_gate_waits in_en_clears
print t_zero_ns t_zero_p_ns t_zero_n_ns
.endc
.end
