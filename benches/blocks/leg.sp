amrix_leg on-resistance, bridge edges and leg-to-leg skew
vh vddh 0 {vddh}
vl vdd 0 {vdd}

* on-resistance, 10 mV across each switch
vgpon gpon 0 0
vgnon gnon 0 {vddh}
vgpoff gpoff 0 {vddh}
vsu su 0 {vddh - 0.01}
vsd sd 0 0.01
xup gpon 0 su vddh 0 amrix_leg
xdown gpoff gnon sd vddh 0 amrix_leg

* a positive pulse, then a negative one, 4 ns dead time at the driver inputs
vsupp supp 0 pwl(0 0 24n 0 25n {vddh} 124n {vddh} 125n 0)
vsdnp sdnp 0 pwl(0 0 20n 0 21n {vddh} 128n {vddh} 129n 0)
vsupn supn 0 pwl(0 0 224n 0 225n {vddh} 324n {vddh} 325n 0)
vsdnn sdnn 0 pwl(0 0 220n 0 221n {vddh} 328n {vddh} 329n 0)
rsupp supp dupp 500
rsdnp sdnp ddnp 500
rsupn supn dupn 500
rsdnn sdnn ddnn 500

* shifter-strength inverters
xuppn inupp dupp 0 0 sg13_hv_nmos w=1u l=0.6u
xuppp inupp dupp vddh vddh sg13_hv_pmos w=2u l=0.5u
xdnpn indnp ddnp 0 0 sg13_hv_nmos w=1u l=0.6u
xdnpp indnp ddnp vddh vddh sg13_hv_pmos w=2u l=0.5u
xupnn inupn dupn 0 0 sg13_hv_nmos w=1u l=0.6u
xupnp inupn dupn vddh vddh sg13_hv_pmos w=2u l=0.5u
xdnnn indnn ddnn 0 0 sg13_hv_nmos w=1u l=0.6u
xdnnp indnn ddnn vddh vddh sg13_hv_pmos w=2u l=0.5u

* legs p and n with their drivers
xdrvpp inupp gpp vddh 0 amrix_drvp
xdrvnp indnp gnp vddh 0 amrix_drvn
xlegp gpp gnp outp vddh 0 amrix_leg
xdrvpn inupn gpn vddh 0 amrix_drvp
xdrvnn indnn gnn vddh 0 amrix_drvn
xlegn gpn gnn outn vddh 0 amrix_leg

* wire, gate straps to the bridge
cwgpp gpp 0 30f
cwgnp gnp 0 30f
cwgpn gpn 0 30f
cwgnn gnn 0 30f

* element and pad load
rel outp outn 1k
cel outp outn 47p
cpadp outp 0 1p
cpadn outn 0 1p

.control
op
let ron_up_ohm = 0.01/abs(i(vsu))
let ron_down_ohm = 0.01/abs(i(vsd))
print ron_up_ohm ron_down_ohm

save v(vddh) v(outp) v(outn) v(gpp) v(gnp) v(gpn) v(gnn)
tran 20p 400n
let vd = v(outp) - v(outn)
let halfh = v(vddh)[0]/2

* positive pulse, 10 to 90 %
meas tran level find vd at=120n
let low = 0.1*level
let high = 0.9*level
let mid = 0.5*level
meas tran rise_s trig vd val=$&low rise=1 targ vd val=$&high rise=1
meas tran fall_s trig vd val=$&high fall=1 targ vd val=$&low fall=1
let leg_rise_ns = rise_s*1e9
let leg_fall_ns = fall_s*1e9
print leg_rise_ns leg_fall_ns

* negative pulse, and the slew-rate difference over both
meas tran nlevel find vd at=320n
let nlow = 0.1*nlevel
let nhigh = 0.9*nlevel
meas tran nrise_s trig vd val=$&nlow td=200n fall=1 targ vd val=$&nhigh td=200n fall=1
meas tran nfall_s trig vd val=$&nhigh td=200n rise=1 targ vd val=$&nlow td=200n rise=1
let leg_srdp_pct = 100*abs(rise_s + nrise_s - fall_s - nfall_s)/(fall_s + nfall_s)
print leg_srdp_pct

* bridge delays, switch gate 50 % to the element's 50 %, each pulse
meas tran lead_p_s trig v(gpp) val=$&halfh fall=1 targ vd val=$&mid rise=1
meas tran trail_p_s trig v(gnp) val=$&halfh rise=1 targ vd val=$&mid fall=1
let nmid = 0.5*nlevel
meas tran lead_n_s trig v(gpn) val=$&halfh fall=1 targ vd val=$&nmid td=200n fall=1
meas tran trail_n_s trig v(gnn) val=$&halfh rise=1 targ vd val=$&nmid td=200n rise=1
let leg_lead_ns = lead_p_s*1e9
let leg_trail_ns = trail_p_s*1e9
let leg_skew_lead_ns = (lead_n_s - lead_p_s)*1e9
let leg_skew_trail_ns = (trail_n_s - trail_p_s)*1e9
print leg_lead_ns leg_trail_ns leg_skew_lead_ns leg_skew_trail_ns
.endc
.end
