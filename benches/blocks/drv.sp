amrix_drvp and amrix_drvn delays, gate edges and copy-to-copy skew
vh vddh 0 {vddh}
vl vdd 0 {vdd}

* stimulus through 500 ohm, 1 ns edges
vsrc src 0 pwl(0 0 20n 0 21n {vddh} 120n {vddh} 121n 0)
rsrc src drive 500
rsrc2 src drive2 500

* shifter-strength inverters
xspn inp drive 0 0 sg13_hv_nmos w=1u l=0.6u
xspp inp drive vddh vddh sg13_hv_pmos w=2u l=0.5u
xsnn inn drive 0 0 sg13_hv_nmos w=1u l=0.6u
xsnp inn drive vddh vddh sg13_hv_pmos w=2u l=0.5u
xspn2 inp2 drive2 0 0 sg13_hv_nmos w=1u l=0.6u
xspp2 inp2 drive2 vddh vddh sg13_hv_pmos w=2u l=0.5u
xsnn2 inn2 drive2 0 0 sg13_hv_nmos w=1u l=0.6u
xsnp2 inn2 drive2 vddh vddh sg13_hv_pmos w=2u l=0.5u

* drivers of two legs
xdrvp inp gp vddh 0 amrix_drvp
xdrvn inn gn vddh 0 amrix_drvn
xdrvp2 inp2 gp2 vddh 0 amrix_drvp
xdrvn2 inn2 gn2 vddh 0 amrix_drvn

* wire, gate straps to the bridge
cwgp gp 0 30f
cwgn gn 0 30f
cwgp2 gp2 0 30f
cwgn2 gn2 0 30f

* pull-up switches with the element to ground
xlegp gp 0 outp vddh 0 amrix_leg
rlp outp 0 1k
clp outp 0 48p
xlegp2 gp2 0 outp2 vddh 0 amrix_leg
rlp2 outp2 0 1k
clp2 outp2 0 48p
* pull-down switches with the element to vddh
xlegn vddh gn outn vddh 0 amrix_leg
rln outn vddh 1k
cln outn vddh 47p
con outn 0 1p
xlegn2 vddh gn2 outn2 vddh 0 amrix_leg
rln2 outn2 vddh 1k
cln2 outn2 vddh 47p
con2 outn2 0 1p

.control
save v(vddh) v(inp) v(inn) v(gp) v(gn) v(inp2) v(inn2) v(gp2) v(gn2)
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

* second leg against the first, on the edges that turn a switch on
meas tran drvp2_fall_s trig v(inp2) val=$&half fall=1 targ v(gp2) val=$&half fall=1
meas tran drvn2_rise_s trig v(inn2) val=$&half rise=1 targ v(gn2) val=$&half rise=1
let drvp_skew_ns = (drvp2_fall_s - drvp_fall_s)*1e9
let drvn_skew_ns = (drvn2_rise_s - drvn_rise_s)*1e9
print drvp_skew_ns drvn_skew_ns
.endc
.end
