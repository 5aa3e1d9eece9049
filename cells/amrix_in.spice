* amrix_in
.subckt amrix_in IN1 IN2 EN CMDP CMDN VDD VSS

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

* cmdp = in1 and not in2 and gp
* three in series, twice the inverter nmos
xpdna cmdpb in1t cmdpm1 VSS sg13_lv_nmos w=2.4u l=0.2u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
* as xpdna
xpdnb cmdpm1 in2b cmdpm2 VSS sg13_lv_nmos w=2.4u l=0.2u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
* as xpdna
xpdnc cmdpm2 gp VSS VSS sg13_lv_nmos w=2.4u l=0.2u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
* one pmos width each, in parallel
xpdpa cmdpb in1t VDD VDD sg13_lv_pmos w=1.2u l=0.2u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
* as xpdpa
xpdpb cmdpb in2b VDD VDD sg13_lv_pmos w=1.2u l=0.2u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
* as xpdpa
xpdpc cmdpb gp VDD VDD sg13_lv_pmos w=1.2u l=0.2u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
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

* cmdn = in2 and not in1 and gn, mirror of cmdp
xndna cmdnb in2t cmdnm1 VSS sg13_lv_nmos w=2.4u l=0.2u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
xndnb cmdnm1 in1b cmdnm2 VSS sg13_lv_nmos w=2.4u l=0.2u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
xndnc cmdnm2 gn VSS VSS sg13_lv_nmos w=2.4u l=0.2u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
xndpa cmdnb in2t VDD VDD sg13_lv_pmos w=1.2u l=0.2u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xndpb cmdnb in1b VDD VDD sg13_lv_pmos w=1.2u l=0.2u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xndpc cmdnb gn VDD VDD sg13_lv_pmos w=1.2u l=0.2u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xnon CMDN cmdnb VSS VSS sg13_lv_nmos w=1.2u l=0.2u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xnop CMDN cmdnb VDD VDD sg13_lv_pmos w=2.4u l=0.2u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
.ends amrix_in
