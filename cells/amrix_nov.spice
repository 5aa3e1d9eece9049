* amrix_nov
.subckt amrix_nov CMD NB PB DN UPB VDD VSS

* input buffer
* restores the command edge after the input stage wiring
xbin1 cmdb CMD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbip1 cmdb CMD VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* drives both output gates
xbin2 cmdi cmdb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbip2 cmdi cmdb VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* dn = nor(cmd, pull-up not yet off)
* series pmos sized for a rising edge near the falling one into a shifter input
xdnpa dnm upon VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdnpb DN cmdi dnm VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdnna DN cmdi VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdnnb DN upon VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* pull-down off timer
* The source runs from PB at all times and the reset shunts it while DN is high, so
* the ramp starts clean. A series switch would kick PB through the large gate.
* 4.5 uA at tt, 56 um2 for matching. A larger gate slows PB's settling after power-down.
xtasrc ta PB VDD VDD sg13_lv_pmos w=9.9u l=5.66u ng=2 as=3.37p ad=1.88p ps=21.16u pd=10.66u
* reset, holds ta low in power-down
xtarst ta DN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* The trip inverter's gate is the whole ramp capacitance, so its area costs idle current.
* The pmos is the stronger side. That lifts the trip point above half the supply and hands
* most of the threshold offset to the pmos, which matches 1.8 times better for its area.
* 1 um2, weak
xtain1 tab ta VSS VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 0.83 um2, strong
xtaip1 tab ta VDD VDD sg13_lv_pmos w=1.6u l=0.52u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
* weak keeper, completes the ramp and loses to the reset
xtakeep ta tab VDD VDD sg13_lv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* twice the minimum length, the slow trip edge makes its threshold count
xtain2 dnoff tab VSS VSS sg13_lv_nmos w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* twice the nmos
xtaip2 dnoff tab VDD VDD sg13_lv_pmos w=2u l=0.26u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* upb = not(cmd and pull-down off, or upb already low and the pull-up timer not yet reset)
* A command that ends as the pull-down timer trips would leave a runt on UPB, which the pull-up
* shifter can take as a reset without the set that follows. Once UPB is low it stays low until
* the pull-up timer has been reset, so every pull-up request is whole.
* series nmos doubled for equal edges into a shifter input
xupna UPB cmdi upm VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xupnb upm dnoff VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* hold branch, only needs to outlast the request
xuphn1 UPB upbn uph VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xuphn2 uph upoffd VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* twice the single pmos of a nand, as two are in series on the rising edge
xuppa upq cmdi VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xuppb upq dnoff VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xuphp1 UPB upbn upq VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xuphp2 UPB upoffd upq VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* The hold ends 1.4 to 2.3 ns after the pull-up timer's reset, so a held request lasts 1.8 ns at
* fast to 3.2 ns at slow_cold on the schematic. Only the release is slow, and it is long past in a
* whole command, so the delay's spread reaches no normal edge.
* weak, charges the delay node
xudp1 updx upoff VDD VDD sg13_lv_pmos w=0.3u l=1.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* resets it at once
xudn1 updx upoff VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* load of the delay node
xudc VSS updx VSS VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* restores a sharp edge from the slow ramp
xudn2 upoffd updx VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xudp2 upoffd updx VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* strong pmos, so the hold takes any dip that the shifter's input inverter would see
xupin upbn UPB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xupip upbn UPB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* pull-up off timer
* 11 uA at tt, 80 um2 for matching. A larger gate slows NB's settling after power-down.
* Its length against the 1 um NB diode raises the current at 0 C, so the dead time is set
* for slow_cold and is longer at typical.
xtbsrc tb NB VSS VSS sg13_lv_nmos w=9.2u l=8.7u ng=2 as=3.13p ad=1.75p ps=19.76u pd=9.96u
* reset while the pull-up is asked on
xtbrst tb UPB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* One of the core's 2.22 um units as drawn, 7.75 fF; the rest of the ramp is the trip
* inverter's gate.
xtbcap1 tb VSS cap_cmim w=2.22u l=2.22u
* trip inverter, strong pmos as in the other timer
* 1.44 um2, weak
xtbin1 upoff tb VSS VSS sg13_lv_nmos w=1.2u l=1.2u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
* 2.5 um2, strong
xtbip1 upoff tb VDD VDD sg13_lv_pmos w=4.8u l=0.52u ng=1 as=1.632p ad=1.632p ps=10.28u pd=10.28u
* Weak keeper. It also holds tb low in power-down, when the source is off.
xtbkeep tb upoff VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* upon = nand(upb, pull-up off), so the pull-down also waits while UPB is held low
* as in the other timer, twice for the series pair
xtbin2 upon upoff upn VSS sg13_lv_nmos w=2u l=0.26u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtbin3 upn UPB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* as the other timer's, 2 um
xtbip2 upon upoff VDD VDD sg13_lv_pmos w=2u l=0.26u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* raises upon as soon as UPB falls
xtbip3 upon UPB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends amrix_nov
