* amrix_bias
.subckt amrix_bias IBIAS PD LSET NB PB VB SETHU SETHD VLOW VDD VDDH VSS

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
* Wide, a 1.08 V gate must beat the pmos at 3.6 V. The length is the 0.6 um for which the
* 3.3 V rating holds, since the drains swing to VDDH.
xsn1 xb set VSS VSS sg13_hv_nmos w=5.4u l=0.6u ng=1
* as xsn1
xsn2 x setb VSS VSS sg13_hv_nmos w=5.4u l=0.6u ng=1
* minimum, loses to the nmos at slow_cold
xsp1 xb x VDDH VDDH sg13_hv_pmos w=0.3u l=0.5u ng=1
* minimum
xsp2 x xb VDDH VDDH sg13_hv_pmos w=0.3u l=0.5u ng=1

* supply monitor
* Bias-free and in the 3.3 V domain. vlo rises when VDD falls below about 0.6 V and hok falls
* when VDDH falls below VDD plus a diode and a pmos threshold, about 2.3 V. Each branch draws
* tens of nA while its supply is present, and its long device sets that current.
xmvn vlo VDD VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1
* The long pmos limits the current and the short one, its gate on VDD, switches, so that VDD
* does not couple into vlo through the long gate.
xmvl vlc VSS VDDH VDDH sg13_hv_pmos w=0.3u l=600u ng=1
xmvp vlo VDD vlc VDDH sg13_hv_pmos w=0.3u l=0.5u ng=1
xmhd hs hs VDDH VDDH sg13_hv_pmos w=1u l=1u ng=1
xmhc hok VDD hs VDDH sg13_hv_pmos w=1u l=1u ng=1
* the cascode keeps the long channel off hok
xmhk hok VDD hlc VSS sg13_hv_nmos w=0.3u l=0.6u ng=1
xmhl hlc VDD VSS VSS sg13_hv_nmos w=0.3u l=300u ng=1

* vddh dip
* hpk keeps the highest recent VDDH on xcpk. A fall of about 1 V below it turns xmps on, and
* hdip pulls hok down at once, where the load alone would take over 100 ns.
xmpd hpk hpk VDDH hpk sg13_hv_pmos w=0.3u l=0.5u ng=1
xcpk hpk VSS cap_cmim w=6u l=6u
xmps hdip VDDH hpk hpk sg13_hv_pmos w=0.3u l=0.5u ng=1
xmpl hdip VDD VSS VSS sg13_hv_nmos w=0.3u l=10u ng=1
xmpn hok hdip VSS VSS sg13_hv_nmos w=0.3u l=0.6u ng=1

* flags, high while a supply is low
xmv0n vraw vlo VSS VSS sg13_hv_nmos w=0.3u l=0.6u ng=1
xmv0p vraw vlo VDDH VDDH sg13_hv_pmos w=0.3u l=0.5u ng=1
xmv1n vlb vraw VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
xmv1p vlb vraw VDDH VDDH sg13_hv_pmos w=2u l=0.5u ng=1
* small first stages, so the weak loads see little capacitance
* hraw's threshold is set high, so hok need not fall far before it trips
xmh0n hraw hok VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1
* supplied from hs, since hok rests a diode below VDDH and would leave a VDDH-fed pmos half on
xmh0p hraw hok hs VDDH sg13_hv_pmos w=0.6u l=0.5u ng=1
xmh1n hokb hraw VSS VSS sg13_hv_nmos w=0.3u l=0.6u ng=1
xmh1p hokb hraw VDDH VDDH sg13_hv_pmos w=0.6u l=0.5u ng=1
xmh3n hlo hokb VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
xmh3p hlo hokb VDDH VDDH sg13_hv_pmos w=2u l=0.5u ng=1

* holds
* A supply that returns keeps the safe state until its hold node has charged through the long
* pmos, about 1 us for VDDH and 0.2 us for VDD, so that the sequencer reset outlasts the VDD ramp.
xmvhn vhold vlb VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
xmvhp vhold vlb VDDH VDDH sg13_hv_pmos w=0.3u l=50u ng=1
xcvh vhold VSS cap_cmim w=3u l=3u
xmhhn hhold hlo VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
xmhhp hhold hlo VDDH VDDH sg13_hv_pmos w=0.3u l=100u ng=1
xchh hhold VSS cap_cmim w=11u l=11u
xmv2n vbad vhold VSS VSS sg13_hv_nmos w=0.3u l=0.6u ng=1
xmv2p vbad vhold VDDH VDDH sg13_hv_pmos w=0.3u l=0.5u ng=1
xmv3n vok vbad VSS VSS sg13_hv_nmos w=0.3u l=0.6u ng=1
xmv3p vok vbad VDDH VDDH sg13_hv_pmos w=0.6u l=0.5u ng=1
xmh2n hbad hhold VSS VSS sg13_hv_nmos w=0.3u l=0.6u ng=1
xmh2p hbad hhold VDDH VDDH sg13_hv_pmos w=0.3u l=0.5u ng=1

* forcing, pull-ups first
xmfna oku vbad VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
xmfnb oku hbad VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
xmfpa ofu vbad VDDH VDDH sg13_hv_pmos w=2u l=0.5u ng=1
xmfpb oku hbad ofu VDDH sg13_hv_pmos w=2u l=0.5u ng=1
* The pull-downs follow by the time the long pmos takes to charge xcfd, at least 5 ns.
xmd1n fdly oku VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
xmd1p fdly oku VDDH VDDH sg13_hv_pmos w=0.3u l=4u ng=1
xcfd fdly VSS cap_cmim w=5u l=5u
xmd2n okd fdly VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
xmd2p okd fdly VDDH VDDH sg13_hv_pmos w=2u l=0.5u ng=1

* vdd-low to the sequencer reset, an inverter on VDD
* VLOW is also high while VDDH is absent, where vok is low, so the wake-up then runs again once
* VDDH has returned.
xmln VLOW vok VSS VSS sg13_hv_nmos w=0.3u l=0.6u ng=1
xmlp VLOW vok VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1

* sethu, then sethd two stages later
* The final stages are nands with the monitor's forcing inputs. sethd's chain starts from a copy
* of the sethu stage without the forcing input, so a forced sethu does not pass to sethd, while a
* preset from pd still does at every supply. The copy is long, so sethd still follows sethu.
xu1n SETHU xb un VSS sg13_hv_nmos w=2u l=0.6u ng=1
xu2n un oku VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1
* twice the nmos
xu1p SETHU xb VDDH VDDH sg13_hv_pmos w=2u l=0.5u ng=1
xu2p SETHU oku VDDH VDDH sg13_hv_pmos w=2u l=0.5u ng=1
xs1n su xb VSS VSS sg13_hv_nmos w=0.3u l=1.2u ng=1
xs1p su xb VDDH VDDH sg13_hv_pmos w=0.6u l=1u ng=1
* half size, the delay that puts sethd after sethu
xh1n sethdb su VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1
xh1p sethdb su VDDH VDDH sg13_hv_pmos w=1u l=0.5u ng=1
xh2n SETHD sethdb dn VSS sg13_hv_nmos w=2u l=0.6u ng=1
xh3n dn okd VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1
xh2p SETHD sethdb VDDH VDDH sg13_hv_pmos w=2u l=0.5u ng=1
xh3p SETHD okd VDDH VDDH sg13_hv_pmos w=2u l=0.5u ng=1
.ends amrix_bias
