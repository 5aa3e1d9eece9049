amrix_nov schematic figures: dead times, short commands and copy-to-copy skew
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

* a 100 ns command, then a 2 ns one
vcmd src 0 pwl(0 0 20n 0 21n {vdd} 120n {vdd} 121n 0 200n 0 201n {vdd} 202n {vdd} 203n 0)
rcmd src cmdd 500

* The command reaches the cells through the input stage's output inverter pair, so its edge is
* the real one (about 70 ps at tt) rather than the source's 1 ns. One driver serves all three
* cells, at twice the input stage's width, so that its own mismatch is common to both legs.
xcdrv1n cmdb cmdd 0 0 sg13_lv_nmos w=2.4u l=0.2u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
xcdrv1p cmdb cmdd vdd vdd sg13_lv_pmos w=4.8u l=0.2u ng=1 as=1.632p ad=1.632p ps=10.28u pd=10.28u
xcdrv2n cmd cmdb 0 0 sg13_lv_nmos w=2.4u l=0.2u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
xcdrv2p cmd cmdb vdd vdd sg13_lv_pmos w=4.8u l=0.2u ng=1 as=1.632p ad=1.632p ps=10.28u pd=10.28u
cwcmd cmd 0 12f

* two cells on one bias, as the two legs in the core
xnov cmd nb pb dn upb vdd 0 amrix_nov
xnov2 cmd nb pb dn2 upb2 vdd 0 amrix_nov

* shifter input inverters as load
xldnn dnl dn 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xldnp dnl dn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlupn upl upb 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlupp upl upb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xldnn2 dnl2 dn2 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xldnp2 dnl2 dn2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlupn2 upl2 upb2 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlupp2 upl2 upb2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* wire
cwdn dn 0 4f
cwupb upb 0 4f
cwdn2 dn2 0 4f
cwupb2 upb2 0 4f

* a third cell with the bias in its power-down state
xnovpd cmd 0 vdd dnpd upbpd vdd 0 amrix_nov
xlpdn dnpdl dnpd 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlpdp dnpdl dnpd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlpun upbpdl upbpd 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlpup upbpdl upbpd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.control
save v(vdd) v(cmd) v(dn) v(upb) v(dn2) v(upb2) v(dnpd) v(upbpd)
tran 10p 300n
let half = v(vdd)[0]/2

* dead times at the 50 % points
meas tran dn_fall_s when v(dn)=$&half fall=1
meas tran upb_fall_s when v(upb)=$&half fall=1
meas tran upb_rise_s when v(upb)=$&half rise=1
meas tran dn_rise_s when v(dn)=$&half rise=1
let nov_dead_on_ns = (upb_fall_s - dn_fall_s)*1e9
let nov_dead_off_ns = (dn_rise_s - upb_rise_s)*1e9
let nov_min_ns = min(nov_dead_on_ns, nov_dead_off_ns)

* command to the edges that time the bridge, and the second cell against the first
meas tran lead_s trig v(cmd) val=$&half rise=1 targ v(upb) val=$&half fall=1
meas tran trail_s trig v(cmd) val=$&half fall=1 targ v(dn) val=$&half rise=1
meas tran lead2_s trig v(cmd) val=$&half rise=1 targ v(upb2) val=$&half fall=1
meas tran trail2_s trig v(cmd) val=$&half fall=1 targ v(dn2) val=$&half rise=1
let nov_lead_ns = lead_s*1e9
let nov_trail_ns = trail_s*1e9
let nov_skew_lead_ns = (lead2_s - lead_s)*1e9
let nov_skew_trail_ns = (trail2_s - trail_s)*1e9

* the short command must leave upb high
meas tran upb_short_min_v min v(upb) from=195n to=260n
let nov_swallow_2ns = upb_short_min_v gt 0.8*v(vdd)[0]
* without bias, both outputs high once the command has gone
meas tran pd_dn_min_v min v(dnpd) from=250n to=300n
meas tran pd_upb_min_v min v(upbpd) from=20n to=300n
let nov_pd_safe = (pd_dn_min_v gt 0.9*v(vdd)[0]) and (pd_upb_min_v gt 0.9*v(vdd)[0])
print nov_dead_on_ns nov_dead_off_ns nov_min_ns nov_swallow_2ns nov_pd_safe
print nov_lead_ns nov_trail_ns nov_skew_lead_ns nov_skew_trail_ns
.endc
.end
