* amrix_bias
.subckt amrix_bias IBIAS PD LSET NB PB VB SETHU SETHD VDD VDDH VSS

* delayed power-down
* The ramp falls at the starved current after pd rises and is restored at once when pd falls, so
* only the rising edge of pdd is delayed. xdf completes the ramp once pdd is high and the
* starving current has stopped.
* fast restore of the ramp
xdp ramp PD VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* switch only
xdn ramp PD mid VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 2.5 uA from nb
xds mid NB VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* switch only
xdf mid pdd VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 150 fF, 36 ns to pdd at tt
xdc ramp VSS cap_cmim w=10u l=10u
* minimum inverter
xd1n pdd ramp VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* minimum inverter
xd1p pdd ramp VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* minimum inverter
xd2n pddb pdd VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* minimum inverter
xd2p pddb pdd VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* reference input and nb
* opens the ibias input in power-down
xen IBIAS pddb NB VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* the nb diode of the interface, 10 uA
xnd NB NB VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* switch only
xnoff NB pdd VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* pb
* copy of the nb diode, 10 uA
xpn PB NB VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* the pb diode of the interface
xpd PB PB VDD VDD sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* switch only
xpoff PB pddb VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* vb replica
* 2 uA from pb
xvs VB PB VDD VDD sg13_lv_pmos w=0.8u l=1u ng=1 as=0.27p ad=0.27p ps=2.28u pd=2.28u
* ten shifter set devices at a tenth of their density, so a set device draws about 0.3 of 2 uA
xvd VB VB VSS VSS sg13_hv_nmos w=40u l=0.6u ng=10
* switch only
xvoff VB pdd VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* vb fast charge
* 2 uA alone would take about 120 ns to charge the shifter gates on vb. kq is released once pb
* is up, turns the boost on while vb is low, and the detector turns it off again about 25 mV
* below the final vb.
* 0.5 uA from pb
xkl kq PB VDD VDD sg13_lv_pmos w=0.2u l=1u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
* switch only
xkoff kq pdd VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* half the replica, so it takes 1 uA at the final vb against 0.5 uA
xkd kq VB VSS VSS sg13_hv_nmos w=20u l=0.6u ng=5
* minimum nand
xbna bst kq bm VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* minimum nand
xbnb bm pddb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* minimum nand
xbpa bst kq VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* minimum nand
xbpb bst pddb VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* A few uA. The detector's delay lets vb overshoot by up to 11 % for a few ns, which only
* raises the shifters' standing current during wake-up.
xbst VB bst VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u

* set = lset or pdd
* nor pull-down, minimum
xo1na setb LSET VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* nor pull-down, minimum
xo1nb setb pdd VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* series pmos, doubled
xo1pa on1 LSET VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* series pmos, doubled
xo1pb setb pdd on1 VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* drives the shifter input
xo2n set setb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* drives the shifter input
xo2p set setb VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* set shifter
* Wide, a 1.08 V gate must beat the pmos at 3.6 V. The gate swings only the 1.2 V domain, so
* the 3.3 V gate rating, given from 0.6 um, does not bind, and the 3.6 V on the drain is under
* the 5.3 V least drain breakdown that the process specification gives at this 0.45 um length.
xsn1 xb set VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
* as xsn1
xsn2 x setb VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
* minimum, loses to the nmos at slow_cold
xsp1 xb x VDDH VDDH sg13_hv_pmos w=0.3u l=0.5u ng=1
* minimum
xsp2 x xb VDDH VDDH sg13_hv_pmos w=0.3u l=0.5u ng=1

* sethu, then sethd two stages later
* drives two preset gates and the row wire
xu1n SETHU xb VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
* twice the nmos
xu1p SETHU xb VDDH VDDH sg13_hv_pmos w=2u l=0.5u ng=1
* half size, the delay that puts sethd after sethu
xh1n sethdb SETHU VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1
* half size
xh1p sethdb SETHU VDDH VDDH sg13_hv_pmos w=1u l=0.5u ng=1
* as the sethu driver
xh2n SETHD sethdb VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
* as the sethu driver
xh2p SETHD sethdb VDDH VDDH sg13_hv_pmos w=2u l=0.5u ng=1
.ends amrix_bias
