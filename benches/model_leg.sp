amrix model parameters: pre-drivers and bridge into the element, a positive and then a negative pulse
.include ../cells/amrix_drvp.spice
.include ../cells/amrix_drvn.spice
.include ../cells/amrix_leg.spice
.param vdd=1.2 vddh=3.3
.param period=285.714n

vvddh vddh 0 {vddh}

* Shifter requests with the burst's widths and spacing and a 4 ns dead time on each side: each
* pull-down lets go 4 ns before its pull-up is asked on and is asked back 4 ns after it is off.
vsupp supp 0 pulse(0 {vddh} 24.5n 1n 1n 113.29n {period} 1)
vsdnp sdnp 0 pulse(0 {vddh} 20.5n 1n 1n 121.29n {period} 1)
vsupn supn 0 pulse(0 {vddh} 167.357n 1n 1n 113.29n {period} 1)
vsdnn sdnn 0 pulse(0 {vddh} 163.357n 1n 1n 121.29n {period} 1)
rsupp supp dupp 500
rsdnp sdnp ddnp 500
rsupn supn dupn 500
rsdnn sdnn ddnn 500

* shifter-strength inverters, whose outputs stand for the shifter outputs
xuppn inupp dupp 0 0 sg13_hv_nmos w=1u l=0.6u
xuppp inupp dupp vddh vddh sg13_hv_pmos w=2u l=0.5u
xdnpn indnp ddnp 0 0 sg13_hv_nmos w=1u l=0.6u
xdnpp indnp ddnp vddh vddh sg13_hv_pmos w=2u l=0.5u
xupnn inupn dupn 0 0 sg13_hv_nmos w=1u l=0.6u
xupnp inupn dupn vddh vddh sg13_hv_pmos w=2u l=0.5u
xdnnn indnn ddnn 0 0 sg13_hv_nmos w=1u l=0.6u
xdnnp indnn ddnn vddh vddh sg13_hv_pmos w=2u l=0.5u
cwhupbp inupp 0 8f
cwhdnp indnp 0 8f
cwhupbn inupn 0 8f
cwhdnn indnn 0 8f

* legs P and N with their pre-drivers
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
relem outp outn 1k
celem outp outn 47p
cpadp outp 0 1p
cpadn outn 0 1p

.control
save v(inupp) v(indnp) v(inupn) v(indnn) v(gpp) v(gnp) v(gpn) v(gnn) v(outp) v(outn) v(vddh)
tran 1n 320n
set wr_singlescale
set wr_vecnames
let inupp = v(inupp)
let indnp = v(indnp)
let inupn = v(inupn)
let indnn = v(indnn)
let gpp = v(gpp)
let gnp = v(gnp)
let gpn = v(gpn)
let gnn = v(gnn)
let outp = v(outp)
let outn = v(outn)
let vddh = v(vddh)
wrdata leg.dat inupp indnp inupn indnn gpp gnp gpn gnn outp outn vddh
.endc
.end
