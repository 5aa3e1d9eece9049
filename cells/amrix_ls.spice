* amrix_ls
.subckt amrix_ls IN VB SETH OUT VDD VDDH VSS

* input inverters
* drives the reset capacitor in about 0.1 ns
xi1n inb IN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* twice the nmos for equal edges
xi1p inb IN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* as the first stage
xi2n ind inb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* as the first stage
xi2p ind inb VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* coupling capacitors
* The set side is smaller than the reset side. With the latch pmos at 0.5 um that trimmed the
* rising delay onto the falling one, which also waits for the latch pmos to pull qb up; with the
* 1.5 um latch pmos the output's first inverter does that. Each is a count of the core's 2.22 um
* unit (7.75 fF) as drawn, an instance a unit so that every unit has its own mismatch draw. The top
* plate, written first, is the gate node.
* Six units, 46.5 fF. At five (38.7 fF) the rising delay ran 0.44 ns behind the falling one with
* fast devices, both supplies at their lowest and 85 C, where the kick leaves little overdrive.
xcs1 gs ind cap_cmim w=2.22u l=2.22u
xcs2 gs ind cap_cmim w=2.22u l=2.22u
xcs3 gs ind cap_cmim w=2.22u l=2.22u
xcs4 gs ind cap_cmim w=2.22u l=2.22u
xcs5 gs ind cap_cmim w=2.22u l=2.22u
xcs6 gs ind cap_cmim w=2.22u l=2.22u
* seven units, 54.2 fF, within 1.3 % of the 55.0 fF sized for a 0.86 V kick at tt
xcr1 gr inb cap_cmim w=2.22u l=2.22u
xcr2 gr inb cap_cmim w=2.22u l=2.22u
xcr3 gr inb cap_cmim w=2.22u l=2.22u
xcr4 gr inb cap_cmim w=2.22u l=2.22u
xcr5 gr inb cap_cmim w=2.22u l=2.22u
xcr6 gr inb cap_cmim w=2.22u l=2.22u
xcr7 gr inb cap_cmim w=2.22u l=2.22u

* gate clamps to vb
* Each turns on before its own gate is kicked down, so a falling kick is pulled back toward vb
* (within 0.1 V in 5 ns at tt).
* minimum hv length, its gate swings only 1.2 V
xks VB inb gs VSS sg13_hv_nmos w=1u l=0.45u ng=1
* off before the reset kick
xkr VB IN gr VSS sg13_hv_nmos w=1u l=0.45u ng=1

* rest hold from the latch side
* A 1.2 V gate leaves the clamps in weak inversion near vb, so these VDDH-driven devices hold each
* resting gate at vb. Without them the drain-gate coupling of a rising latch node parks the gate
* 60 mV above vb and the standing current triples at the slow corner.
* Long and weak, so a kick survives until the latch has flipped. At l=4u a 3.6 V gate drained
* the kick in about 3 ns and the latch missed edges at fast and slow_cold. Both gates come from
* the output buffer (a follows q, b follows qb) to keep the long gates off the latch nodes.
xhs VB b gs VSS sg13_hv_nmos w=0.3u l=12u ng=1
* as the set side
xhr VB a gr VSS sg13_hv_nmos w=0.3u l=12u ng=1

* set and reset
* about 0.27 mA on a kick at tt against the latch pmos, 0.6 uA at rest
xms qb gs VSS VSS sg13_hv_nmos w=4u l=0.6u ng=1
* as the set device, the bias replica is ten of these
xmr q gr VSS VSS sg13_hv_nmos w=4u l=0.6u ng=1

* latch
* Long and weak, so that a kick which starts below VB still wins. The clamp brings a kicked-down
* gate back only to about 0.5 V within 15 ns at slow_cold, and at 0.5 um length a set kick from
* there (a 1.31 V peak) lost to this pmos on the drawn core. At 1.5 um it flips in every window
* of the runt sweep at slow_cold; with VDD at 0.98 V, below the supply range, a 3.25 ns command
* still left it reset. It sets the falling delay, which the output's first inverter brings back
* onto the rising one.
xlpq q qb VDDH VDDH sg13_hv_pmos w=1u l=1.5u ng=1
* as xlpq
xlpb qb q VDDH VDDH sg13_hv_pmos w=1u l=1.5u ng=1
* holder only, the set and reset devices do the work
xlnq q qb VSS VSS sg13_hv_nmos w=0.3u l=0.6u ng=1
* holder only
xlnb qb q VSS VSS sg13_hv_nmos w=0.3u l=0.6u ng=1

* preset
* well over the latch pmos at full gate drive (three times it at 0.5 um length)
xpre qb SETH VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
* The set gate is parked at ind while SETH is high (IN is high then), where a rising kick would
* have left it. Left at vb, its first falling kick after a preset pulled vb down by up to 0.5 V,
* three times as far as a later kick, and delayed an edge one dead time later by up to 0.6 ns.
* minimum, it only parks the gate
xpgs gs SETH ind VSS sg13_hv_nmos w=0.3u l=0.6u ng=1

* output
* The first inverter trips low, so that it sees qb's slow rise early and its fast fall late. That
* sets the rising and falling delays equal again with the long latch pmos: 0.04 ns apart at tt
* and 0.17 ns at slow_cold with best-case passives (runs/crossed.txt), against 0.54 and 0.76 ns
* (tt, slow) with a 0.3 um nmos and a 0.6 um pmos here.
xan a qb VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
* minimum width
xap a qb VDDH VDDH sg13_hv_pmos w=0.3u l=0.5u ng=1
* taper of about two
xbn b a VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1
* taper of about two
xbp b a VDDH VDDH sg13_hv_pmos w=1u l=0.5u ng=1
* drives a pre-driver input in about 0.2 ns
xon OUT b VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
* twice the nmos for equal edges
xop OUT b VDDH VDDH sg13_hv_pmos w=2u l=0.5u ng=1
.ends amrix_ls
