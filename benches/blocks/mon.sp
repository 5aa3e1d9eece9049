amrix_bias supply monitor: thresholds, hold and forcing order

* supplies
* VDDH comes up with VDD present, falls to 1.5 V (scaled with VDDH) in 3 us and returns, then VDD
* falls to 0 V in 3 us and returns. Each threshold is read where sethu is forced on the fall.
vdd vdd 0 pwl(0 {vdd} 7u {vdd} 10u 0 10.5u 0 10.52u {vdd})
vddh vddh 0 pwl(0 0 0.1u 0 0.2u {vddh} 2u {vddh} 5u {1.5*vddh/3.3} 5.1u {1.5*vddh/3.3} 5.2u {vddh})
vdl vdl 0 {vdd}
vref vref 0 {vdd}

* 10 uA reference from a pmos mirror on its own supply
iref refd 0 10u
* reference decoupling, without it the fast run stopped at the end of the VDDH ramp
cref refd vref 1p
xrefd refd refd vref vref sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrefo ibiass refd vref vref sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
vib ibiass ibias 0

* pd low and lset low throughout, so every preset comes from the monitor
vpd pdp 0 0
rpd pdp pd 500
vlset lsetp 0 0
rlset lsetp lseti 500
xlbuf lset lseti vdl 0 sg13g2_buf_1

xbias ibias pd lset nb pb vb sethu sethd vlow vdd vddh 0 amrix_bias

* load: the extracted core with no command, its presets on the monitor's drivers
xcore 0 0 nb pb vb sethu sethd hupbp hdnp hupbn hdnn vdd vddh 0 amrix_core

* wire to the core
cwnb nb 0 10f
cwpb pb 0 10f
* sequencer reset input
xreset reset pd vlow vdl 0 sg13g2_or2_1

* 1 Tohm from every node to ground. Without it, runs stopped with 'timestep too small' or a failed
* operating point where a supply ramp starts or ends, with nodes of the powered-down domain floating.
.option rshunt=1e12

.control
save v(vdd) v(vddh) v(sethu) v(sethd) v(xbias.hlo)
tran 1n 11u

let halfh = v(vddh)[length(v(vddh))-1]/2

* hold, from the monitor seeing VDDH to the release of sethu
meas tran hlo_fall when v(xbias.hlo)=$&halfh fall=1
meas tran sethu_release when v(sethu)=$&halfh fall=1
let mon_hold_us = (sethu_release - hlo_fall)*1e6

* vddh threshold, where sethu is forced on the slow fall
meas tran sethu_vddh when v(sethu)=1.0 rise=1 from=2u
meas tran mon_vddh_v find v(vddh) at=sethu_vddh
print mon_vddh_v mon_hold_us

* vdd threshold and forcing order
meas tran sethu_force when v(sethu)=$&halfh rise=1 from=7u
meas tran sethd_force when v(sethd)=$&halfh rise=1 from=7u
meas tran mon_vdd_v find v(vdd) at=sethu_force
let mon_force_ns = (sethd_force - sethu_force)*1e9
print mon_vdd_v mon_force_ns
.endc
.end
