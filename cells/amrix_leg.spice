* amrix_leg
.subckt amrix_leg GP GN OUT VDDH VSS
* 18 ohm at tt, width set for equal leading and trailing edges
xup OUT GP VDDH VDDH sg13_hv_pmos w=320u l=0.5u ng=32
* 25 ohm at tt, 35 ohm at slow
xdown OUT GN VSS VSS sg13_hv_nmos w=75u l=0.6u ng=10
.ends amrix_leg
