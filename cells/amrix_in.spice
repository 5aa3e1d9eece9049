* amrix_in
.subckt amrix_in IN1 IN2 EN NB CMDP CMDN VDD VSS

* in1 buffers
* 0.2 um length on the whole decode path, for matching between the two sides
xpi1n in1b IN1 VSS VSS sg13_lv_nmos w=0.6u l=0.2u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* twice the nmos for equal edges
xpi1p in1b IN1 VDD VDD sg13_lv_pmos w=1.2u l=0.2u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
* drives the nand3 top device
xpi2n in1t in1b VSS VSS sg13_lv_nmos w=1.2u l=0.2u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
* twice the nmos for equal edges
xpi2p in1t in1b VDD VDD sg13_lv_pmos w=2.4u l=0.2u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u

* gate gp
* gpb = not(en and (not in1 or gp)): follows en while in1 is low, holds while in1 is high,
* and clears through xpgd as soon as en falls.
* minimum, the gate is slow logic
xpga gpb in1b gpm VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* minimum
xpgb gpb gp gpm VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* shared by the two branches above
xpgc gpm EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* clears the gate in about 0.1 ns
xpgd gpb EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* minimum, the hold path
xpge gpx in1b VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* minimum, the hold path
xpgf gpb gp gpx VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* minimum
xpgin gp gpb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* twice the nmos
xpgip gp gpb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* enable inverted, for the zero-interval holds
xzen enb EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xzep enb EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* zero interval after in2
* The ramp is held at VDD while in2 is high and falls at the starved current once in2b rises,
* so the wait runs from the input ahead of the enable gate. Timed from the gated command, it
* would spare the first pulse after EN, which would then be longer than the rest.
* At slow, leg n's trailing edge brings OUTN to 10 % of VDDH 15.4 ns after IN2 falls and the
* element to 10 % after 17.4 ns, while leg p's pull-up conducts 9.8 ns after IN1 rises. The
* wait is sized at 13 ns for slow, which covers the 7.6 ns difference with margin.
* resets the ramp within about 1 ns
xpzr rampp in2b VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* The source runs at all times and the reset shunts it while in2 is high, so it draws nothing
* once the ramp is down. A series switch would share the ramp's charge with the source's drain.
* About 3.5 uA from nb at tt. Kept small, because each reset drives it out of triode and the
* channel charge that this gives NB grows with its area. At 40 um2 it moved the dead time of the
* non-overlap timers by 0.2 to 0.5 ns.
xpzs rampp NB VSS VSS sg13_lv_nmos w=1.4u l=3u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u
* 40 um2
xpzc rampp VSS cap_cmim w=6.3u l=6.3u
* trip inverter
xpztn readyp rampp VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpztp readyp rampp VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* Holds the ramp low while EN is low, when NB may be off, and only while in2 is low, so it never
* fights the reset. A keeper from readyp would make the trip regenerative, and ngspice stopped
* with 'timestep too small' at that trip in the burst testbench.
xpzha rampp enb rampph VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpzhb rampph in2b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* minimum inverter
xpzin waitp readyp VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpzip waitp readyp VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* gzp = gp and in2 low for t_zero
* as the gp inverter, which now drives the gate's hold path alone
xpzgna gzp gpb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpzgnb gzp waitp VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* twice the gp inverter's pmos, two in series
xpzgpa gzpm waitp VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpzgpb gzp gpb gzpm VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* cmdp = in1 and not in2 and gzp
* three in series, twice the inverter nmos
xpdna cmdpb in1t cmdpm1 VSS sg13_lv_nmos w=2.4u l=0.2u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
* as xpdna
xpdnb cmdpm1 in2b cmdpm2 VSS sg13_lv_nmos w=2.4u l=0.2u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
* as xpdna
xpdnc cmdpm2 gzp VSS VSS sg13_lv_nmos w=2.4u l=0.2u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
* one pmos width each, in parallel
xpdpa cmdpb in1t VDD VDD sg13_lv_pmos w=1.2u l=0.2u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
* as xpdpa
xpdpb cmdpb in2b VDD VDD sg13_lv_pmos w=1.2u l=0.2u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
* as xpdpa
xpdpc cmdpb gzp VDD VDD sg13_lv_pmos w=1.2u l=0.2u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
* drives the non-overlap input and about 50 um of wire
xpon CMDP cmdpb VSS VSS sg13_lv_nmos w=1.2u l=0.2u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
* twice the nmos for equal edges
xpop CMDP cmdpb VDD VDD sg13_lv_pmos w=2.4u l=0.2u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u

* in2 buffers, mirror of in1
xni1n in2b IN2 VSS VSS sg13_lv_nmos w=0.6u l=0.2u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xni1p in2b IN2 VDD VDD sg13_lv_pmos w=1.2u l=0.2u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xni2n in2t in2b VSS VSS sg13_lv_nmos w=1.2u l=0.2u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xni2p in2t in2b VDD VDD sg13_lv_pmos w=2.4u l=0.2u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u

* gate gn, mirror of gp
xnga gnb in2b gnm VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xngb gnb gn gnm VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xngc gnm EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xngd gnb EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnge gnx in2b VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xngf gnb gn gnx VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xngin gn gnb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xngip gn gnb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* zero interval after in1, mirror of leg p's
xnzr rampn in1b VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnzs rampn NB VSS VSS sg13_lv_nmos w=1.4u l=3u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u
xnzc rampn VSS cap_cmim w=6.3u l=6.3u
xnztn readyn rampn VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnztp readyn rampn VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnzha rampn enb rampnh VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnzhb rampnh in1b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnzin waitn readyn VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnzip waitn readyn VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnzgna gzn gnb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnzgnb gzn waitn VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnzgpa gznm waitn VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnzgpb gzn gnb gznm VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* cmdn = in2 and not in1 and gzn, mirror of cmdp
xndna cmdnb in2t cmdnm1 VSS sg13_lv_nmos w=2.4u l=0.2u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
xndnb cmdnm1 in1b cmdnm2 VSS sg13_lv_nmos w=2.4u l=0.2u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
xndnc cmdnm2 gzn VSS VSS sg13_lv_nmos w=2.4u l=0.2u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
xndpa cmdnb in2t VDD VDD sg13_lv_pmos w=1.2u l=0.2u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xndpb cmdnb in1b VDD VDD sg13_lv_pmos w=1.2u l=0.2u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xndpc cmdnb gzn VDD VDD sg13_lv_pmos w=1.2u l=0.2u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xnon CMDN cmdnb VSS VSS sg13_lv_nmos w=1.2u l=0.2u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xnop CMDN cmdnb VDD VDD sg13_lv_pmos w=2.4u l=0.2u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
.ends amrix_in
