* amrix_drvn
.subckt amrix_drvn IN OUT VDDH VSS

* first stage
* small, about the load of amrix_drvp on its level shifter
xn1 n1 IN VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1
* as amrix_drvp
xp1 n1 IN VDDH VDDH sg13_hv_pmos w=1.5u l=0.5u ng=1

* middle stages
* The gate of the pull-down is a quarter of the pull-up's, so a plain taper would be
* 0.2 ns faster than amrix_drvp. A heavy second stage slows this chain back to it.
* seven times the first stage
xn2 n2 n1 VSS VSS sg13_hv_nmos w=3.5u l=0.6u ng=1
* about 2.5 times the nmos
xp2 n2 n1 VDDH VDDH sg13_hv_pmos w=9u l=0.5u ng=2
* as the second stage
xn3 n3 n2 VSS VSS sg13_hv_nmos w=3.5u l=0.6u ng=1
* as the second stage
xp3 n3 n2 VDDH VDDH sg13_hv_pmos w=9u l=0.5u ng=2

* output stage
* gn edge 0.3 ns at slow into the 75 um pull-down
xn4 OUT n3 VSS VSS sg13_hv_nmos w=10u l=0.6u ng=2
* about 2.5 times the nmos
xp4 OUT n3 VDDH VDDH sg13_hv_pmos w=27u l=0.5u ng=5
.ends amrix_drvn
