amrix_bias release and power-down

* supplies, the loads on their own sources
vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
vdl vdl 0 {vdd}
vdhl vdhl 0 {vddh}
vref vref 0 {vdd}

* 10 uA reference from a pmos mirror on its own supply
iref refd 0 10u
xrefd refd refd vref vref sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrefo ibiass refd vref vref sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
vib ibiass ibias 0

* pd released at 100 ns and raised at 700 ns, lset low from a kit buffer
vpd pdp 0 pwl(0 {vdd} 100n {vdd} 101n 0 700n 0 701n {vdd})
rpd pdp pd 500
vlset lsetp 0 0
rlset lsetp lseti 500
xlbuf lset lseti vdd 0 sg13g2_buf_1

xbias ibias pd lset nb pb vb sethu sethd vdd vddh 0 amrix_bias

* load: the extracted core with no command, its wiring on vb and the presets included
xcore 0 0 nb pb vb sethu sethd hupbp hdnp hupbn hdnn vdl vdhl 0 amrix_core

* wire to the core
cwnb nb 0 10f
cwpb pb 0 10f

.control
save v(vdd) v(vddh) v(pd) v(nb) v(pb) v(vb) v(sethu) v(sethd) i(vdd) i(vddh) i(vib)
* Tighter than the shared options. A charge tolerance of 1 pC hid the 0.27 ns by which sethu
* leads sethd.
option chgtol=1e-15 reltol=1e-4
tran 0.5n 900n
let half = v(vdd)[0]/2
let halfh = v(vddh)[0]/2
let isupply = i(vib) - i(vdd) - i(vddh)

* enabled
meas tran nb_v avg v(nb) from=600n to=690n
meas tran pb_v avg v(pb) from=600n to=690n
meas tran vb_v avg v(vb) from=600n to=690n
meas tran ion avg isupply from=600n to=690n
let bias_idle_ua = ion*1e6
print bias_idle_ua

* start-up, pd falling until vb stays within 5 % of its final value
meas tran tpd_fall when v(pd)=$&half fall=1
let vb_outside = (abs(v(vb) - vb_v) gt 0.05*vb_v) and (time lt 690n)
let tvb_last = vecmax(time*vb_outside)
let vb_settle_ns = (tvb_last - tpd_fall)*1e9
meas tran vb_peak_v max v(vb) from=100n to=690n
print vb_settle_ns

* power-down entry
meas tran pd_to_sethu trig v(pd) val=$&half rise=1 targ v(sethu) val=$&halfh rise=1
meas tran pd_to_sethd trig v(pd) val=$&half rise=1 targ v(sethd) val=$&halfh rise=1
let pd_to_sethu_ns = pd_to_sethu*1e9
let pd_to_sethd_ns = pd_to_sethd*1e9
let sethu_lead_ns = (pd_to_sethd - pd_to_sethu)*1e9
print pd_to_sethu_ns pd_to_sethd_ns sethu_lead_ns
meas tran ioff avg isupply from=850n to=895n
let bias_pd_ua = ioff*1e6
print bias_pd_ua
.endc
.end
