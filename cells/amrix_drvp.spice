* amrix_drvp
.subckt amrix_drvp IN OUT VDDH VSS

* first stage
* small, it loads the level shifter output
xn1 n1 IN VSS VSS sg13_hv_nmos w=0.7u l=0.6u ng=1
* about twice the nmos
xp1 n1 IN VDDH VDDH sg13_hv_pmos w=1.5u l=0.5u ng=1

* taper of about three
* The devices that pull toward a rising gp (xn1, xp2, xn3, xp4) are about 10 % wider than
* a plain taper, which brings both edges onto those of amrix_drvn.
* three times the first stage
xn2 n2 n1 VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1
* 2.75 times the nmos, skewed
xp2 n2 n1 VDDH VDDH sg13_hv_pmos w=5.5u l=0.5u ng=1
* 3.5 times the stage before, skewed
xn3 n3 n2 VSS VSS sg13_hv_nmos w=7u l=0.6u ng=1
* about three times the stage before
xp3 n3 n2 VDDH VDDH sg13_hv_pmos w=16u l=0.5u ng=3

* output stage
* gp edge 0.4 ns at slow into the 320 um pull-up
xn4 OUT n3 VSS VSS sg13_hv_nmos w=20u l=0.6u ng=4
* three times the nmos, skewed
xp4 OUT n3 VDDH VDDH sg13_hv_pmos w=60u l=0.5u ng=12
.ends amrix_drvp
