amrix_ls schematic figures: level shifter with amrix_bias
.include ../../cells/amrix_ls.spice

* supplies, the shifter under test on its own vddh source
vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
vhdut vhdut 0 {vddh}
vref vref 0 {vdd}

* 10 uA reference from a pmos mirror on its own supply
iref refd 0 10u
xrefd refd refd vref vref sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrefo ibias refd vref vref sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* pd held low, lset from a kit buffer pulsed once to preset
vpd pdp 0 0
rpd pdp pd 500
vlset lsetp 0 pwl(0 0 5n 0 6n {vdd} 25n {vdd} 26n 0)
rlset lsetp lseti 500
xlbuf lset lseti vdd 0 sg13g2_buf_1

xbias ibias pd lset nb pb vb sethu sethd vdd vddh 0 amrix_bias

* input through 500 ohm with 1 ns edges: two single edges, standing states,
* then low pulses of 2 to 40 ns from 700 ns and high pulses from 1300 ns
vin inp 0 pwl(0 {vdd} 100n {vdd} 101n 0 200n 0 201n {vdd} 400n {vdd} 401n 0 600n 0 601n
+ {vdd} 700n {vdd} 701n 0 702n 0 703n {vdd} 800n {vdd} 801n 0 805n 0 806n {vdd} 900n {vdd}
+ 901n 0 910n 0 911n {vdd} 1000n {vdd} 1001n 0 1020n 0 1021n {vdd} 1100n {vdd} 1101n 0
+ 1140n 0 1141n {vdd} 1200n {vdd} 1201n 0 1300n 0 1301n {vdd} 1302n {vdd} 1303n 0 1400n 0
+ 1401n {vdd} 1405n {vdd} 1406n 0 1500n 0 1501n {vdd} 1510n {vdd} 1511n 0 1600n 0 1601n
+ {vdd} 1620n {vdd} 1621n 0 1700n 0 1701n {vdd} 1740n {vdd} 1741n 0)
rin inp ind 500

* The input reaches the shifters through a gate of the non-overlap cell's output strength, so
* its edge is the real one rather than the source's 1 ns. One driver serves the shifter and its
* twin, at twice that strength, so that its own mismatch is common to both.
xidrv1n inb ind 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xidrv1p inb ind vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xidrv2n in inb 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xidrv2p in inb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
cwin in 0 8f

* shifter under test and its twin for the skew, then the other two of the row at rest, all on vb
xdut in vb sethu out vdd vhdut 0 amrix_ls
xtwin in vb sethu outt vdd vddh 0 amrix_ls
xls2 vdd vb sethd out2 vdd vddh 0 amrix_ls
xls3 vdd vb sethd out3 vdd vddh 0 amrix_ls

* outputs loaded by the pull-down pre-driver, its output by the bridge gate
xdrv out gn vddh 0 amrix_drvn
cgn gn 0 2p
xdrvt outt gnt vddh 0 amrix_drvn
cgnt gnt 0 2p
xdrv2 out2 gn2 vddh 0 amrix_drvn
xdrv3 out3 gn3 vddh 0 amrix_drvn

* wire
cwvb vb 0 15f
cwsethu sethu 0 10f
cwsethd sethd 0 10f

.control
save v(vdd) v(vddh) v(in) v(out) v(outt) v(vb) i(vhdut)
* Tighter than the shared options. At a charge tolerance of 1 pC the time step ran across the
* shifter's internal edges and moved the falling delay by 0.12 ns. These match a 5 ps step.
* Once the capacitors were split into units, the operating point failed at fast, and a 1 Tohm
* shunt on every node lets it converge.
option chgtol=1e-15 reltol=1e-4 rshunt=1e12
tran 0.2n 1800n
let half = v(vdd)[0]/2
let halfh = v(vddh)[0]/2
let highh = 0.9*v(vddh)[0]
let lowh = 0.1*v(vddh)[0]

* single edges
meas tran tfall trig v(in) val=$&half fall=1 targ v(out) val=$&halfh fall=1
meas tran trise trig v(in) val=$&half td=150n rise=1 targ v(out) val=$&halfh td=150n rise=1
let ls_delay_fall_ns = tfall*1e9
let ls_delay_rise_ns = trise*1e9
let ls_delay_diff_ns = abs(trise-tfall)*1e9
print ls_delay_rise_ns ls_delay_fall_ns ls_delay_diff_ns

* twin against the shifter under test
meas tran tfall2 trig v(in) val=$&half fall=1 targ v(outt) val=$&halfh fall=1
meas tran trise2 trig v(in) val=$&half td=150n rise=1 targ v(outt) val=$&halfh td=150n rise=1
let ls_skew_fall_ns = (tfall2 - tfall)*1e9
let ls_skew_rise_ns = (trise2 - trise)*1e9
print ls_skew_fall_ns ls_skew_rise_ns

* standing current from vddh, 140 ns after the last edge
meas tran ihigh avg i(vhdut) from=340n to=395n
meas tran ilow avg i(vhdut) from=540n to=595n
let ls_istand_high_ua = -ihigh*1e6
let ls_istand_low_ua = -ilow*1e6
print ls_istand_high_ua ls_istand_low_ua

* pairs: the first edge must move out past half of vddh, the second must restore it.
* Each result is cleared after use, so a failed measure voids the run instead of repeating a value.
let start = 700n
foreach gap 2 5 10 20 40
  let stop = start + $gap*1n + 10n
  let final = start + $gap*1n + 40n
  meas tran vlow min v(out) from=$&start to=$&stop
  meas tran vend find v(out) at=$&final
  let acted = (vlow lt halfh) and (vend gt highh)
  echo ls_pair_low_{$gap}ns = $&acted
  unlet vlow vend acted
  let start = start + 100n
end
let start = 1300n
foreach gap 2 5 10 20 40
  let stop = start + $gap*1n + 10n
  let final = start + $gap*1n + 40n
  meas tran vhigh max v(out) from=$&start to=$&stop
  meas tran vend find v(out) at=$&final
  let acted = (vhigh gt halfh) and (vend lt lowh)
  echo ls_pair_high_{$gap}ns = $&acted
  unlet vhigh vend acted
  let start = start + 100n
end
.endc
.end
