amrix_leg on-resistance and bridge edges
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

* one positive pulse, 4 ns dead time at the driver inputs
vsup sup 0 pwl(0 0 24n 0 25n {vddh} 124n {vddh} 125n 0)
vsdn sdn 0 pwl(0 0 20n 0 21n {vddh} 128n {vddh} 129n 0)
vsidle sidle 0 0
rsup sup dup 500
rsdn sdn ddn 500
rsidle sidle didle 500

* shifter-strength inverters
xupn inup dup 0 0 sg13_hv_nmos w=1u l=0.6u
xupp inup dup vddh vddh sg13_hv_pmos w=2u l=0.5u
xdnn indn ddn 0 0 sg13_hv_nmos w=1u l=0.6u
xdnp indn ddn vddh vddh sg13_hv_pmos w=2u l=0.5u
xidn inidle didle 0 0 sg13_hv_nmos w=1u l=0.6u
xidp inidle didle vddh vddh sg13_hv_pmos w=2u l=0.5u

* leg p pulses, leg n rests with its pull-down on
xdrvpp inup gpp vddh 0 amrix_drvp
xdrvnp indn gnp vddh 0 amrix_drvn
xlegp gpp gnp outp vddh 0 amrix_leg
xdrvpn inidle gpn vddh 0 amrix_drvp
xdrvnn inidle gnn vddh 0 amrix_drvn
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

tran 20p 250n
let vd = v(outp) - v(outn)
meas tran level find vd at=120n
let low = 0.1*level
let high = 0.9*level
meas tran rise_s trig vd val=$&low rise=1 targ vd val=$&high rise=1
meas tran fall_s trig vd val=$&high fall=1 targ vd val=$&low fall=1
let leg_rise_ns = rise_s*1e9
let leg_fall_ns = fall_s*1e9
print leg_rise_ns leg_fall_ns
.endc
.end
