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
* 5 uA at tt, 38 um2 for matching
xtasrc ta PB VDD VDD sg13_lv_pmos w=8.2u l=4.6u ng=2 as=2.79p ad=1.56p ps=17.8u pd=8.96u
* reset, holds ta low in power-down
xtarst ta DN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* Trip inverter of 0.6 and 1.2 um2, because its threshold mismatch dominates the spread
* of the dead time. Its gate is the whole ramp capacitance, so this timer has no cmim.
xtain1 tab ta VSS VSS sg13_lv_nmos w=1.2u l=0.52u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xtaip1 tab ta VDD VDD sg13_lv_pmos w=2.4u l=0.52u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
* weak keeper, completes the ramp and loses to the reset
xtakeep ta tab VDD VDD sg13_lv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* minimum inverter
xtain2 dnoff tab VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xtaip2 dnoff tab VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* upb = nand(cmd, pull-down off)
* series nmos doubled for equal edges into a shifter input
xuppa UPB cmdi VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xuppb UPB dnoff VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xupna UPB cmdi upm VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xupnb upm dnoff VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* pull-up off timer
* 11 uA at tt, 40 um2 for matching
xtbsrc tb NB VSS VSS sg13_lv_nmos w=6.8u l=5.9u ng=2 as=2.31p ad=1.29p ps=14.96u pd=7.56u
* reset while the pull-up is asked on
xtbrst tb UPB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* About 23 fF. The ramp falls from VDD, so its length follows the supply. Keeping the
* cmim above the gate load lets its slow corner cancel part of that.
* three of the core's 2.22 um units as drawn, 23.2 fF, within 0.9 % of the 23.4 fF first sized
xtbcap1 tb VSS cap_cmim w=2.22u l=2.22u
xtbcap2 tb VSS cap_cmim w=2.22u l=2.22u
xtbcap3 tb VSS cap_cmim w=2.22u l=2.22u
* trip inverter as in the other timer
xtbin1 upoff tb VSS VSS sg13_lv_nmos w=1.2u l=0.52u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xtbip1 upoff tb VDD VDD sg13_lv_pmos w=2.4u l=0.52u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
* Weak keeper. It also holds tb low in power-down, when the source is off.
xtbkeep tb upoff VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* minimum inverter
xtbin2 upon upoff VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xtbip2 upon upoff VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends amrix_nov
