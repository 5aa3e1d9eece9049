Design failures
===============

Each entry is a failure met while the circuit was built, with its cause and
the fix that was made. A figure in an entry comes from the block testbench of
that block (``signoff sim signoff/amrix.toml BENCH --corner CORNER``) at the
corner given, from the core testbench of ``signoff/amrix_core.toml``, or for
the whole macro from its burst, wake or refresh testbench the same way, unless
the entry names another run.

Bridge and pre-drivers
----------------------

Leg sizes eight times too large
   The first leg gave 3 ohm and 2.3 ohm. The sizes had been guessed from the
   gate drive, not simulated. The leg was re-sized for 25 ohm at tt. The ratio
   of slow to typical on-resistance came out at 1.4 to 1.5, not the 1.8 to 1.9
   that the review assumed, so the slow corner has margin (35 ohm against 45).

Pull-up width from on-resistance alone
   With a 190 um pull-up the leading edge was 20 % slower than the trailing
   edge, because the pull-down starts in saturation and makes the trailing edge
   fast. The pull-up was widened to 320 um, which balances the edges at tt.

Pre-driver skew
   amrix_drvn ran 0.28 ns ahead of amrix_drvp at slow, against a 0.3 ns budget,
   because the pull-down gate is about a quarter of the pull-up gate. Shrinking
   the drvn taper did not help. drvp was skewed toward a rising output and drvn
   was given a heavy second stage, which brought the worst difference to
   0.07 ns.

Non-overlap generator
---------------------

Switched timer sources kicked the bias lines
   With a switch in series with each timer's current source, the dead times
   were 9.8 and 6.1 ns. On the rail side the switch kicked PB and NB through the
   large source gate, and on the drain side it dumped the channel charge. The
   sources now run at all times, and a reset device shorts the timer node.

Timer current in idle
   The always-on pull-down-off timer drew 11 uA per cell in idle. Its source was
   narrowed at the same area and its MIM capacitor shrunk, giving 3.3 uA per
   cell at tt.

Shoot-through after a command a little longer than the dead time
   In the CI run of commit 3688084, slow_cold mismatch sample 3 had leg P's
   pull-up and pull-down on together for 1.2 ns after the 5 ns glitch of the
   bad-input phase, and three more slow_cold samples left only 1.0 to 1.4 ns.
   Commands swept across the dead time on the core alone (slow_cold,
   schematic) showed the cause. A command that ends just as the pull-down-off
   timer trips leaves a runt of 0.1 to 1 ns on UPB. The pull-up shifter takes
   its falling edge as a reset, but the set kick that follows starts from a
   gate that the clamp has not yet brought back up to VB, so the latch stays
   reset and the pull-up stays on. The pull-down timer started from UPB and
   did not wait either. In that sweep the pull-up stayed on with the
   pull-down for the rest of each 50 ns window, from a 4.0 ns command on, and
   every longer command of the sweep left it so. UPB now comes from a latch in
   the non-overlap cell. Once low, it stays low until the pull-up-off timer
   has been reset and a delay of about 2 ns more has passed, so a held
   request lasts at least 3.2 ns at slow_cold and 1.8 ns at fast, where the
   shifter is verified from 2 ns. The pull-down waits while UPB is held,
   because the pull-up-on signal is now nand(UPB, pull-up timed out). The
   release delay acts only when a command ends early, so it reaches no normal
   edge, and the dead times grew by 0.06 to 0.09 ns from the added load. The
   runt testbench (benches/blocks/runt.sp) keeps the sweep, 3 to 7 ns in
   50 ps steps, as two rows of each block's crossed-corner budget. With the
   latch, the slow_cold burst runs of samples 3 and 6 leave 3.05 and 3.09 ns
   between leg P's switches, and the nominal run and samples 1 to 8 at least
   3.05 ns, with 16 correct pulses each (``signoff sim signoff/amrix.toml burst
   --corner slow_cold --samples 8`` on commit c9f9430).

Level shifter and bias
----------------------

Delayed power-down of the wrong polarity
   The inverter order after the power-down ramp was swapped, so the bias was
   held off while enabled. The order was corrected.

Standing current of a shifter above 1 uA
   At slow a shifter drew 1.42 uA. When a latch node rose, the gate-drain
   capacitance of the reset device pushed its gate 60 mV above VB, and the
   1.2 V-driven clamp, only weakly on near VB, never brought it back. Long HV
   hold devices driven from the latch side now hold each resting gate at VB,
   giving 0.44 uA.

Unequal shifter delays
   The falling delay was 0.5 to 1.0 ns longer than the rising one, because a
   weak latch PMOS charged a heavily loaded latch node. The capacitor ratio moved
   it by only 0.05 ns, since the set device is driven far past threshold. A
   minimum first output inverter, a 1 um latch PMOS and set and reset
   capacitors of 5 by 5 and 6 by 6 um balanced the delays within 0.1 ns.

Slow VB settling
   VB took 140 ns to settle at tt, because 2 uA charged about 0.45 pF of shifter
   gates and replica. A fast-charge current now switches onto VB at release,
   once PB is up, and a replica detector turns it off about 25 mV below the
   final VB. VB settles in 49 to 72 ns.
   When the timer sources were later enlarged for matching, their gates on PB
   and NB slowed it again: VB now settles in 83 to 138 ns (runs/blocks.txt,
   slow the longest), inside the four settle cycles of 143 ns before EN, but
   with only 5 ns to spare at slow.

Drawn core
----------

Set kick lost to wiring
   In the first extraction the set gate of each shifter carried 13.6 fF of
   wiring, which divided the kick of the set capacitor and slowed the set
   side. The capacitors' top plate is now the gate node, written first in the
   schematic and drawn next to the set device, with short tracks: 5.9 fF.

Latch nodes coupled
   The latch nodes q and qb ran side by side on one metal for most of the cell,
   with 8 fF between them, and the extracted shifter delay rose from 1.6 to
   2.4 ns. They were moved apart, to 1 fF, and the delay came back to 1.6 ns.

Timer ramps coupled
   The two timer ramps of a non-overlap cell ran next to the command tracks,
   which kicked them at every edge and lengthened the extracted dead time to
   4.3 ns. They were moved off those tracks, giving 4.1 ns at tt.

Floating dummy gates
   The dummy transistors at the ends of the rows were first drawn with open
   gates, and the extracted netlist gave no operating point (NaN). Every
   terminal of a dummy is now tied to its body's rail: VSS for NMOS, VDD or
   VDDH for PMOS.

Operating point lost at fast
   Once each coupling capacitor was split into identical 2.22 um units, and
   once the core testbench loaded the four shifters with the pre-drivers, the
   operating point failed at fast, and so did ngspice's transient fallback.
   The cause was not found. A 1 Tohm shunt on every node (rshunt=1e12, 3 pA at
   3.3 V) in the core and shifter testbenches lets gmin stepping find it.

Block testbenches lost their subcircuits
   With amrix_core drawn and listed in place of amrix_nov and amrix_ls, the
   input, non-overlap, shifter and bias testbenches named cells that were no
   longer in the netlist. The non-overlap and shifter testbenches now include
   their schematics themselves and say that their figures are schematic; the
   input and bias testbenches use the extracted core.

Set capacitor short with fast devices at low supplies
   At the crossed corner of fast devices, both supplies at their lowest and
   85 C, five set units (38.7 fF) left the rising shifter delay 0.44 ns behind
   the falling one, because the kick leaves little overdrive there. Six units
   (46.5 fF) bring the difference to 0.068 ns there and 0.023 ns at tt.

Shifter latches left set by short commands on the drawn core at slow_cold
   The runt testbench on the extracted core at slow_cold (``make crossed``,
   row runt_held, on commit 05b3268) ended 80 of its 81 windows with leg P
   not at rest. Its first short command turned the pull-down off and, 3 ns
   later, failed to turn it back on; each later command then started from a
   latch in the wrong state. No two switches were on together. The cause, seen
   on the set gate of the pull-down shifter: the falling kick takes it to
   0.1 to 0.2 V, and the clamp, whose gate is the 1.08 V input inverter,
   brings it back only to about 0.5 V within 15 ns, short of VB. The set kick
   from there peaked near 1.3 V and lost to the latch pmos (1 by 0.5 um),
   which holds the node at full gate drive; the same sweep passed on the
   schematic, whose gate carries no wiring to divide the kick. With the
   latch pmos 1.5 um long the latch flips in every window. The longer pmos
   made the falling delay 0.54 ns longer than the rising one at tt, against
   the 0.2 ns allowed; the first output
   inverter now trips low (1 um nmos, 0.3 um pmos), so it sees the slow rise
   of qb early and its fast fall late: 0.04 to 0.17 ns at the four corners
   and the crossed ones (schematic). Drawn: core area 14,478 to 15,122 um2,
   DRC and LVS clean. After the fix, on commit f70b60b: runt testbench at
   slow_cold, least gap 2.57 ns, no window left off rest; signoff run
   signoff/amrix_core.toml SIGNOFF PASS, leg skew -0.166 to 0.183 ns (slow).
   The margin is small: the same sweep with VDD at 0.98 V, below the supply
   range (slow_cold models, extracted netlist of f70b60b, a scratch copy of
   the testbench), left the pull-down off after a 3.25 ns command and every
   command after it. A clamp that brings the gate to VB, or a stronger kick,
   would widen it; neither is built.

Sequencer
---------

Catcher refused by synthesis
   Yosys refused a command catcher with both an asynchronous set and a reset.
   It was rewritten as one asynchronous load from PD or the input, loading not
   PD.

No reset in co-simulation
   In co-simulation EN and LSET stayed low for the whole run. The Icarus
   interface applies inputs before the time-zero processes start, so a PD that
   is already high makes no edge and the gated clock never ticks. The reset and
   load nets are now written by a combinational process, which runs once at
   time zero.

Catchers unmapped by the stock flow
   The flow's synthesis stopped with the two catchers left as unmapped
   asynchronous-load flip-flops. Its flip-flop mapping (Yosys's dfflibmap) found
   a kit cell only for a flip-flop with a reset, and passed over
   sg13g2_sdfbbp_1, the kit's one flip-flop with both set and reset, which is a
   scan cell. flow/cells_dff.v now maps every flip-flop for the flow
   (DFF_MAP_FILE), after Yosys has turned each load into a set and a reset: the
   catchers to sg13g2_sdfbbp_1 with its scan enable tied low, the others to
   sg13g2_dfrbpq_1. The RTL was not changed.

Least gap between bursts two clocks longer than planned
   The logic testbench's sweep of a second command across the after-burst
   refresh showed that a command starting 15.5 to 19 clocks after the last one
   ended is shut out: EN falls 15 clocks after the last command, and a command
   already high when EN comes back 19 clocks after it gives no pulse, as the
   input gates are meant to do. A 0.4 T command starting 13.5 to 15 clocks
   after is cut by the refresh. The plan's least gap of 18 clocks (640 ns) is
   therefore too short, and the datasheet gives 20 clocks (714 ns). The
   sequencer was not changed (``signoff sim signoff/amrix.toml logic`` on
   commit 488f5bf, the testbench run with +list).

Benches and measurement
-----------------------

Time step too small at the bias reference
   With the looser tolerances that make a burst run affordable, ngspice stopped
   at 1.5 us with the time step too small at the gate of the bench's reference
   mirror, a high-impedance node fed by the ideal 10 uA source. A 1 pF
   decoupling capacitor was added at that node in every top-level testbench,
   as a bench reference would have.

Pulse cut by power-down taken as the steady width
   In the wake testbench, a release followed by one full pulse and one that PD
   cut short had a median width halfway between them, so no pulse was valid and
   wake_ns was left out. Pulses still running when PD rises again are now left
   out of the steady width, and each release is followed by at least two full
   pulses.

First pulse of a 50 % burst
   In a 50 % duty burst the later pulses swing straight from the opposite pulse,
   while the first starts from rest. Timed at half their level, the first was
   3.5 ns wider than the rest and was refused, so quiet_mv took in a full,
   correct pulse. Each edge is now timed at the middle of its own swing, and the
   first pulse of such a burst may be longer than the steady width (a pulse cut
   by a late gate is always shorter).

Shifter missed edges at the 3.6 V corners
   In the whole macro at fast and slow_cold, a shifter latch sometimes missed
   its edge. Leg N's pull-down then stayed off, OUTN floated up to 5 V, and
   mismatch samples showed a pull-up and pull-down on together for 385 ns. The
   hold devices that park each resting gate at VB were 0.3 by 4 um with a
   3.6 V gate, strong enough to drain a kick in about 3 ns, before the latch
   flipped. The block testbench had passed because its latch and edges left a
   little more margin. The hold devices are now 0.3 by 12 um, and both are
   gated from the output buffer so that their gates do not load the latch
   nodes.

Leg-to-leg width spread under mismatch
   In the sign-off run of commit 8d4c9e1, HD2 under mismatch reached -39.2 dBc
   (mean plus three sigma) at tt and -36.2 dBc at fast, and the width
   difference reached 1 ns. An earlier version of this note blamed the
   non-overlap generators, whose dead time spread by 0.13 ns (one sigma) in
   block runs at tt. That was the wrong figure: the bias moves both legs' cells
   alike, and the skew between two cells on one bias, which is what reaches
   HD2, was 0.050 ns on the leading edge and 0.046 ns on the trailing edge.
   Most of the spread in that run was simulator error of the loose options, up
   to 0.8 ns of width difference (Runs that stopped with 'timestep too small',
   below, and ``make accuracy``). The non-overlap cell was still the largest
   share, because its trip inverters were 0.6 by 0.26 um in that run. Its timer
   sources have since been enlarged to 56 and 80 um2 and its trip inverters to
   0.83 to 2.5 um2 with the PMOS the stronger side, which holds most of the
   threshold offset and matches better for its area. Two cells on one bias now
   differ by 0.018 ns (one sigma) on each edge at tt (runs/mismatch.txt, commit
   f643735). The extracted core's leg-to-leg delay difference over 30 samples
   now lies within -0.156 to 0.182 ns (mean plus or minus three sigma) at every
   corner (``signoff run signoff/amrix_core.toml`` on commit 57093dc), and the
   whole macro's width difference within -0.17 to 0.20 ns (CI run of commit
   3688084).

Model testbench stopped under the pull-up fault
   With the bridge pull-up 32 times too narrow, the model testbench at fast
   computed a negative shortest pull-up time: the slow rising edge's
   exponential starts 0.36 ns after the shortest pull-up request lets go, and
   the model refused the parameter. The testbench now takes one sample step as
   the shortest pull-up time there and says so in its log, so the fault shows
   as the model's own rise of 56.4 ns against its 12 ns row rather than as a
   stop (``signoff sim signoff/amrix.toml model --corner fast`` on a patched
   copy of commit 2903f05).

Runs that stopped with 'timestep too small'
   In the sign-off run of commit 8d4c9e1, 25 of the 120 mismatch burst runs
   stopped, and tighter options moved the stops to other samples. Every stop
   inside the standard burst followed one long step, 0.23 to 0.51 ns, across
   the instant where a dead-time timer trips (3.4 to 4.4 ns after a command
   edge) and the trip inverter, a non-overlap gate and a shifter kick switch
   together. The PSP model has no Newton limiting, so from such a step the
   iteration ran to NaN and every shorter retry failed as well. The node named
   in the message, "pref", is only the first free node of the matrix; the KLU
   solver did not help, and a largest step of 0.2 ns stopped none of 16 runs.
   No cell was at fault, and none was changed. At chgtol 5e-15, with reltol
   5e-4, abstol 1e-12 and vntol 1e-6, the step stayed short across the trips
   and none of the 32 runs of ``make accuracy`` on commit 78a1a6a stopped.

CI over two hours, and the stops back
   CI of commit 66e3eef did not finish within its two hours: a burst run took
   about 500 s on a loaded machine, and 124 of them alone need over two hours
   of 8 cores. ngspice lowers its truncation-error factor trtol from
   7 to 1 when the circuit holds XSPICE devices, as the co-simulated sequencer
   is, and xtrtol=7 gives it back, which halves the time points. The longer
   steps brought the stops back: at fast, samples 3, 4 and 8 stopped 4.4 to
   4.7 ns after a command edge (1.84, 2.12 and 2.61 us), again at a timer
   trip. A step comb first held the step under 0.2 ns from 2.4 to 5.6 ns
   after each edge of the command and power-down sources, as breakpoints of a
   source on its own resistor. With it all eight fast samples ran through, at
   about 19,300 time points each, and none of the 124 burst runs of the CI run
   of commit 3688084 stopped. Each breakpoint made ngspice restart with a short
   first-order step. The comb was then replaced by a step limiter with no
   breakpoints (benches/step_limiter.py): two 1 pF capacitors, each driven by
   a behavioural source, a 150 MHz sine or cosine under Gaussian windows
   centred 4 ns after every command and power-down edge, whose own truncation
   error keeps the step under 0.2 ns from about 2.3 to 6 ns after each edge.
   It costs as much as the comb (16,495 accepted points and 81,860 iterations
   at tt against 18,327 and 83,677). Each leg's leading edge still came out up
   to 37 ps later than in the fine run at tt and 21 ps at fast, against 42 and
   24 ps with the comb, so the comb's restarts were not the cause of that
   error, which is open. The width difference stays within 16.5 ps
   (runs/accuracy.txt, made on the circuit of commit 5fdfeff).

Time step too small at the bias input
   With the synthesised sequencer in the power testbench, the run at fast and
   85 C stopped at 1.0946 us with the time step too small at the output of the
   bench's reference mirror, 95 ns after PD fell and at a falling clock edge,
   while the bias lines settled smoothly. The co-simulated sequencer had run
   through. The IBIAS line had no capacitance but the devices'. A 1 pF
   capacitor, as the pad and wiring of a bias input would have, was placed on
   it in the power testbench, and the run went through with the same pd_ua
   (1.827 uA) as was measured before the stop (``signoff sim
   signoff/amrix.toml power --corner fast --at temp=85`` on the files of commit
   c1de828, without the capacitor and with it). The cause was not traced
   further. The co-simulated testbenches were not changed.

   The capacitor does not remove the cause. A shortened power testbench (600 ns
   of power-down, then 1 us idle, to cut its run time) stopped at tt in the same
   way at 648.2 ns, on a rising clock edge 48 ns after PD fell, with the bias
   lines settling smoothly and the clock and PD nodes wiggling by some 80 uV
   about ground (``signoff sim`` of a scratch configuration on the files of
   commit 608abe1, the run repeated with the bias nodes saved). The power
   testbench therefore keeps its timing of 1 us of power-down and 1.5 us idle,
   whose runs at tt, at fast and 85 C and under the power-down fault went
   through. This stop stays open.

Runs that stopped at the delayed power-down
   With limiter windows after the command edges only, fast sample 5 stopped at
   3.1116 us and tt sample 8 at 3.1161 us, 32 and 37 ns after PD rose, with
   every output settled. A rerun of fast sample 5 that saved every node showed
   the bias cell's delayed power-down tripping there: its ramp node went from
   0.728 to 0.709 V and pdd from 0.21 to 0.36 V, after which the positive
   feedback of xdf switches it at once. The step had grown to 1 ns across the
   slow ramp, a Newton failure cut it to 0.125 ns, and a few steps later the
   model ran to NaN. The comb had no window there either and had passed by
   chance. The trip falls 30 to 38 ns after PD rises at fast, 37 to 46 ns at
   tt and 54 to 64 ns at slow_cold, so the limiter adds windows every 0.9 ns
   from 20 to 90 ns after each rise of PD, on a 400 MHz carrier. None of 27
   runs (tt and fast samples 1 to 8, slow_cold nominal and samples 1 to 8, tt,
   fast and slow nominal, on the circuit of commit 5fdfeff) then stopped.

Wake runs that stopped after the options were loosened
   The CI run of commit f70b60b stopped the wake testbench with 'timestep too
   small' at slow, 0.4 ns into the first PD release (299.9 ns), and at fast,
   4.6 ns after an IN1 edge began (2.600 us), where a dead-time timer trips. The
   wake and quiet rows then had no figure and the run failed. xtrtol had been
   raised from 7 to 10 after the last CI run in which the wake runs passed
   (commit 3688084), and only the burst testbench held the step limiter. The
   wake testbench now holds the same limiter, written by
   benches/step_limiter.py from its own command and power-down sources.
   With it, the wake testbench at tt, slow, fast and slow_cold on commit
   bf996cd ran through with no stop (wake 330.9 to 335.5 ns), at 13,884 to
   15,681 time points, about 18 % more than without it at tt. The stop at
   slow lay outside the windows, 0.4 ns into the PD edge, and did not recur;
   the limiter changes the steps taken before it, so what stopped that run is
   not settled.

A clock without breakpoints stopped at a clock edge
   A clock source with tanh edges and no breakpoints cut the accepted points
   at tt from 16,082 to 14,336 but the iterations only from 80,731 to 78,193,
   and tt sample 1 stopped at 3.2551 us, 0.36 ns before a rising edge, with PD
   high. The cause was not traced, and the pulse clock stays.

Runt testbench stopped, and judged the preset
   The runt testbench first ran at the shared burst tolerances and stopped at
   slow_cold with 'timestep too small' at 3.07 us, at a timer trip, as the
   burst runs had before their step limiter. It now sets the core's own
   sign-off tolerances (reltol 1e-4, chgtol 1e-15) in its control block. Its
   first measurement also took the preset before the first window into the
   least gap and gave -0.27 ns at slow with no pull-up pulse in the sweep; it
   now judges only the windows and reads each window's end state by
   interpolation, and a test covers an overlap before the first window.

Equal time rows in the burst record
   At fast, one accuracy run failed in the measurement, not the simulation:
   ngspice wrote two rows with the same time at a breakpoint, and the edge
   interpolation divided by zero. The measurement keeps the later of two rows
   with equal times, and a test covers it.

Bias lines carry one leg's timer kick to the other
   The core testbench first gave leg N a lead 0.17 ns (schematic) and 0.20 ns
   (extracted) longer than leg P's at tt, without mismatch. Leg P's command came
   after a quiet time and leg N's 50 ns after leg P's. At the end of each ramp a
   timer source falls into triode and takes channel charge from its bias line,
   about 30 mV on NB, and NB and PB, which both legs' timers share, took some
   50 ns to recover. The resized timer sources, of twice the gate area, doubled
   the charge. Gates of 100 and 64 um2 decoupling NB and PB cut the difference
   to 0.13 ns but slowed VB's settling after power-down from 91 to 138 ns, and
   were not kept. The core testbench now lets the legs take turns 30 ns apart,
   as in the standard burst, so that both measured edges have the same history.
   This leaves a pattern effect open: against a command 30 ns after the other
   leg's, a lone command's lead is 0.25 ns (schematic) and 0.27 ns (extracted)
   shorter at tt, so the first pulse of a burst is about that much longer. The standard burst
   includes it in its figures; a Gaussian burst is judged with the model.
