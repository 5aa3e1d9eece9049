amrix_drvp and amrix_drvn delays and gate edges
vh vddh 0 {vddh}
vl vdd 0 {vdd}

* stimulus through 500 ohm, 1 ns edges
vsrc src 0 pwl(0 0 20n 0 21n {vddh} 120n {vddh} 121n 0)
rsrc src drive 500

* shifter-strength inverters
xspn inp drive 0 0 sg13_hv_nmos w=1u l=0.6u
xspp inp drive vddh vddh sg13_hv_pmos w=2u l=0.5u
xsnn inn drive 0 0 sg13_hv_nmos w=1u l=0.6u
xsnp inn drive vddh vddh sg13_hv_pmos w=2u l=0.5u

xdrvp inp gp vddh 0 amrix_drvp
xdrvn inn gn vddh 0 amrix_drvn

* wire, gate straps to the bridge
cwgp gp 0 30f
cwgn gn 0 30f

* pull-up switch with the element to ground
xlegp gp 0 outp vddh 0 amrix_leg
rlp outp 0 1k
clp outp 0 48p
* pull-down switch with the element to vddh
xlegn vddh gn outn vddh 0 amrix_leg
rln outn vddh 1k
cln outn vddh 47p
con outn 0 1p

.control
tran 10p 200n
let half = v(vddh)[0]/2
let low = v(vddh)[0]*0.1
let high = v(vddh)[0]*0.9

* delays from driver input to gate, 50 % to 50 %
meas tran drvp_fall_s trig v(inp) val=$&half fall=1 targ v(gp) val=$&half fall=1
meas tran drvp_rise_s trig v(inp) val=$&half rise=1 targ v(gp) val=$&half rise=1
meas tran drvn_fall_s trig v(inn) val=$&half fall=1 targ v(gn) val=$&half fall=1
meas tran drvn_rise_s trig v(inn) val=$&half rise=1 targ v(gn) val=$&half rise=1

* gate edges, 10 to 90 %
meas tran gp_fall_s trig v(gp) val=$&high fall=1 targ v(gp) val=$&low fall=1
meas tran gp_rise_s trig v(gp) val=$&low rise=1 targ v(gp) val=$&high rise=1
meas tran gn_fall_s trig v(gn) val=$&high fall=1 targ v(gn) val=$&low fall=1
meas tran gn_rise_s trig v(gn) val=$&low rise=1 targ v(gn) val=$&high rise=1

let drvp_delay_rise_ns = drvp_rise_s*1e9
let drvp_delay_fall_ns = drvp_fall_s*1e9
let drvn_delay_rise_ns = drvn_rise_s*1e9
let drvn_delay_fall_ns = drvn_fall_s*1e9
let gp_edge_ns = max(gp_fall_s, gp_rise_s)*1e9
let gn_edge_ns = max(gn_fall_s, gn_rise_s)*1e9
print drvp_delay_rise_ns drvp_delay_fall_ns drvn_delay_rise_ns drvn_delay_fall_ns gp_edge_ns gn_edge_ns
.endc
.end
