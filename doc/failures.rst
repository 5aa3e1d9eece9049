Amrix design failures
=====================

Each entry is a failure met while the circuit was built, with its cause and
the fix that was made.

Bridge and pre-drivers
----------------------

Leg sizes eight times too large
   The first leg gave 3 ohm and 2.3 ohm, because the sizes had been guessed
   from the gate drive. The leg was re-sized for 25 ohm at tt.

Pull-up width from on-resistance alone
   With a 190 um pull-up the leading edge was 20 % slower than the trailing
   edge, because the pull-down starts in saturation. The pull-up was widened
   to 320 um, which balances the edges.

Pre-driver skew
   amrix_drvn ran 0.28 ns ahead of amrix_drvp at slow, because the pull-down
   gate is about a quarter of the pull-up gate. drvp was skewed toward a
   rising output and drvn given a heavy second stage, which brought the
   difference to 0.07 ns.

Non-overlap generator
---------------------

Switched timer sources kicked the bias lines
   A switch in series with each timer's current source kicked PB and NB and
   dumped its channel charge, and the dead times came out at 9.8 and 6.1 ns.
   The sources now run at all times, and a reset device shorts the timer node.

Timer current in idle
   The always-on pull-down-off timer drew 11 uA a cell. Its source was
   narrowed at the same area and its capacitor shrunk, to 3.3 uA a cell.

Shoot-through after a command a little longer than the dead time
   A command ending just as the pull-down-off timer tripped left a runt of 0.1
   to 1 ns on UPB. The pull-up shifter's set kick then started from a gate
   that the clamp had not yet brought back to VB, so the latch stayed reset
   and the pull-up stayed on with the pull-down. UPB now comes from a latch in
   the non-overlap cell, held low until the pull-up-off timer has been reset
   and about 2 ns more have passed, and the pull-down waits while UPB is
   held. The runt testbench keeps the sweep across the dead time.

Level shifter and bias
----------------------

Delayed power-down of the wrong polarity
   The inverter order after the power-down ramp was swapped, so the bias was
   held off while enabled. The order was corrected.

Standing current of a shifter above 1 uA
   When a latch node rose, the reset device's gate-drain capacitance pushed
   its gate 60 mV above VB, and the clamp never brought it back. Long HV hold
   devices driven from the latch side now hold each resting gate at VB.

Unequal shifter delays
   The falling delay was 0.5 to 1.0 ns longer than the rising one, because a
   weak latch PMOS charged a heavily loaded node, and the capacitor ratio
   barely moved it. A minimum first output inverter, a 1 um latch PMOS and
   larger coupling capacitors balanced the delays.

Shifter missed edges at the 3.6 V corners
   In the whole macro at fast and slow_cold a latch sometimes missed its edge,
   and a leg floated or conducted through. The hold devices that park each
   resting gate at VB drained a kick in about 3 ns, before the latch flipped.
   They are now 0.3 by 12 um and gated from the output buffer, so that their
   gates do not load the latch nodes.

Slow VB settling
   VB took 140 ns to settle, because 2 uA charged about 0.45 pF of shifter
   gates and replica. A fast-charge current now switches onto VB at release
   and is turned off by a replica detector about 25 mV below the final VB.
   The later, larger timer sources slowed it again, and it settles inside the
   four settle cycles with little to spare at slow (``runs/blocks.txt``).

Drawn core
----------

Set kick lost to wiring
   The set gate of each shifter carried 13.6 fF of wiring, which divided the
   set capacitor's kick. The capacitors' top plate is now the gate node,
   drawn next to the set device with short tracks.

Latch nodes coupled
   q and qb ran side by side with 8 fF between them, and the extracted
   shifter delay rose from 1.6 to 2.4 ns. They were moved apart.

Timer ramps coupled
   The timer ramps ran next to the command tracks, which kicked them at every
   edge and lengthened the dead time. They were moved off those tracks.

Floating dummy gates
   Dummy transistors drawn with open gates left the extracted netlist with no
   operating point. Every terminal of a dummy is now tied to its body's rail.

Operating point lost at fast
   With unit capacitors and pre-driver loads, the core's operating point and
   ngspice's transient fallback failed at fast. The cause was not found. A
   1 Tohm shunt on every node (rshunt=1e12) lets gmin stepping find it.

Block testbenches lost their subcircuits
   With amrix_core listed in place of amrix_nov and amrix_ls, the block
   testbenches named cells no longer in the netlist. The non-overlap and
   shifter testbenches include their schematics themselves, and the input and
   bias testbenches use the extracted core.

Set capacitor short with fast devices at low supplies
   With fast devices, both supplies at their lowest and 85 C, five set units
   left the rising shifter delay 0.44 ns behind the falling one. Six units
   bring it within 0.07 ns.

Shifter latches left set by short commands at slow_cold
   On the extracted core at slow_cold, a short command left the pull-down
   shifter reset, and every later command started from the wrong state. The
   clamp brought the set gate back only to about 0.5 V, short of VB, and the
   set kick from there lost to the latch PMOS. The latch PMOS is now 1.5 um
   long, and the first output inverter trips low to restore the delay
   balance. The margin is small: with VDD below its range the failure
   returns, and a clamp that reaches VB would widen it.

Bias lines carry one leg's timer kick to the other
   At the end of each ramp a timer source takes channel charge from NB or PB,
   which both legs' timers share, and the lines take some 50 ns to recover. A
   lone command's lead is therefore about 0.25 ns shorter than one 30 ns after
   the other leg's, so the first pulse of a burst is that much longer.
   Decoupling NB and PB slowed VB's settling and was not kept. The core
   testbench lets the legs take turns 30 ns apart, so that both measured edges
   have the same history, and the pattern effect stays open.

Sequencer
---------

Catcher refused by synthesis
   Yosys refused a catcher with both an asynchronous set and a reset. It was
   rewritten as one asynchronous load.

No reset in co-simulation
   The Icarus interface applies inputs before the time-zero processes start,
   so a PD already high made no edge and the gated clock never ticked. The
   reset and load nets are now written by a combinational process.

Catchers unmapped by the stock flow
   The flow's flip-flop mapping found no kit cell for a flip-flop with both
   set and reset. ``flow/cells_dff.v`` maps the catchers to the scan cell
   sg13g2_sdfbbp_1 with its scan enable tied low.

Least gap between bursts two clocks longer than planned
   A command starting 15.5 to 19 clocks after the last one ended was shut out
   by the refresh, as the input gates are meant to do. The least gap between
   bursts is 20 clocks, not the 18 first planned, and the sequencer was not
   changed.

Testbenches and measurement
---------------------------

Pulse cut by power-down taken as the steady width
   A release followed by one full pulse and one that PD cut had a median
   width between them, and wake_ns was left out. Pulses still running when PD
   rises are left out of the steady width, and each release is followed by
   at least two full pulses.

First pulse of a 50 % burst
   The first pulse of a 50 % duty burst starts from rest and was 3.5 ns wider
   than the rest, so it was refused. Each edge is timed at the middle of its
   own swing, and that first pulse may be longer than the steady width.

Leg-to-leg width spread under mismatch
   HD2 under mismatch reached -36.2 dBc in the sign-off run of commit
   8d4c9e1. Most of the
   spread was simulator error of loose options, up to 0.8 ns of width
   difference. The options were tightened (Amrix verification, Simulator
   options), and the non-overlap cells' timer sources and trip inverters
   were enlarged, since two cells on one bias were still the largest share.

Model testbench stopped under the pull-up fault
   With the pull-up 32 times too narrow, the rising edge's exponential starts
   after the shortest pull-up request lets go, and the model refused the
   negative hold. The testbench takes one sample step there and says so.

Runt testbench judged the preset
   The first measurement took the preset before the first window into the
   least gap. It now judges only the windows.

Equal time rows in the burst record
   ngspice wrote two rows with one time at a breakpoint, and the edge
   interpolation divided by zero. The measurement keeps the later row.

Simulator stops
---------------

Stops at the timer trips
   Burst runs stopped with 'timestep too small' 3.4 to 4.7 ns after a command
   edge, where a dead-time timer trips. One long step across the trip sent
   the PSP model, which has no Newton limiting, to NaN. The node named,
   "pref", was only the first free node of the matrix. chgtol 5e-15 first
   kept the step short. xtrtol, which halves the time points, brought the
   stops back, and so did the wake, runt and core testbenches at the shared
   tolerances. Every such testbench now holds the step limiter, and the runt
   testbench runs at tighter tolerances (Amrix verification, Step limiter).
   Runs that stopped 30 to 40 ns after PD rose were at the bias block's
   delayed power-down, and the limiter covers 20 to 90 ns after each rise of
   PD. One wake stop at slow, 0.4 ns into a release and outside the windows,
   did not recur, so its cause is not settled.

Stops at the bias input
   A run stopped at the gate of the testbench's reference mirror, fed by an
   ideal 10 uA source, and a 1 pF capacitor was placed there in every top
   level testbench. With the sequencer in kit cells the power testbench
   stopped again at the mirror's output, and 1 pF on the IBIAS line let it
   run through with the same pd_ua. A shortened power testbench still stopped
   in the same way, so the cause stays open and the power testbench keeps its
   timing.

A clock without breakpoints
   A clock with tanh edges saved only 3 % of the iterations, and a tt sample
   stopped at a clock edge in power-down. The pulse clock stays.

Input stage and zero interval
-----------------------------

Zero-interval ramp shared its charge with a switched source
   The first ramp had a switch between the MIM capacitor and its starved
   source, so that the source drew nothing while the other input was high.
   When the switch closed, the source's drain took about 25 fC from the ramp
   (40 um2 source), which dropped it from 1.2 to 0.8 V within 1 ns, and t_zero
   came out at 2.9 ns at tt. The source now connects to the ramp directly and
   runs at all times, and the reset shunts it while the other input is high.

A large zero-interval source kicked NB
   With a 40 um2 source (3.5 by 11.5 um), each reset lifted the source's drain
   out of triode and its channel charge kicked NB. On the wake testbench at tt
   this moved the leading dead time of the 40 % pulses from 4.43 and 4.70 ns
   to 4.68 and 4.87 ns, and the dead times at the direct swaps from 4.1 to
   3.6 ns. With NB fed to the sources through an ideal buffer (a debug copy of
   the run) every dead time came back to that of the unchanged circuit. The
   source was shrunk to 1.4 by 3 um, since its channel charge grows with its
   area at a given current.

Pulses after a zero interval were timed as straight swings
   The wake measurement timed a pulse that began less than 10 ns after the
   opposite one at the middle of a swing from the opposite level, that is at
   zero. With the zero interval every pulse of a 50 % burst starts after some
   8 ns at rest, so the later pulses were timed at zero and the first one
   from half its level, the first pulse seemed 2.3 ns short, and wake_ns went
   from 332 to 478 ns at tt and quiet_mv to 3241 mV. A straight swing leaves
   0.75 to 1.33 ns between the two excursions at the four corners, so the
   limit was lowered to 3 ns. The widening allowed to a first pulse from rest
   kept its 10 ns.

Burst run stopped at the zero-interval trip
   With a keeper from the trip inverter's output, the ramp's trip was
   regenerative, and the burst testbench at tt stopped with 'timestep too
   small' at 957.6 ns, 11.4 ns after IN1 fell, where leg N's ramp trips. The
   step limiter has no window there. A debug copy of the run passed with the
   keeper disabled, and another with limiter windows 10.5 to 13.2 ns after
   each falling command edge, which cost 6.5 % more time points. The keeper
   was replaced by a hold that pulls the ramp low only while EN and the other
   input are both low, so the trip is no longer regenerative and the ramp
   still has a defined level in power-down, when NB is off.

Burst run stopped at a rise of PD
   In the CI run of commit fabfe83 the burst run of tt sample 25 stopped with
   'timestep too small' at 3079.96 ns, 0.46 ns into the rise of PD in the
   bad-input phase, where EN falls and the zero-interval holds pull both ramps
   low. The limiter had a window 0.5 ns after a release of PD but none after a
   rise. With one there too the same run ran through (16 pulses, width
   difference -0.012 ns), and every edge of PD now gets one.
   The same CI run also stopped fast sample 25 at 3094.6 ns, 15 ns after that
   rise of PD and before the row of windows that started 20 ns after it, and
   fast sample 30 at 2976.6 ns, 15.6 ns after IN1 fell in the bad-input phase,
   naming the reference mirror (pref), outside the edge row, which then
   covered only the standard burst. With the PD row from 5 ns and the edge
   row over every command edge, both ran through (16 pulses each).

First pulse of a 50 % release rejected as too long
   After a zero interval every pulse of a 50 % burst starts from what the
   opposite one left (8 % of VDDH at slow and 2.6 % at fast when the arriving
   leg's pull-down turns off), while the first one starts from rest. The first
   pulse came out 1.03 ns longer than the steady width at slow and 0.75 ns at
   fast, against a tolerance of 1 ns.
   The wake measurement widened the tolerance for a first pulse from rest
   only when no later pulse of the release was from rest, which the direct
   swaps after 30 ns at rest would break. The widening now applies to a pulse
   from rest that the next one follows within 10 ns, as in any 50 % burst.

Wake run at slow stopped at the first PD release
   On a copy of the last commit with only the input stage changed, the wake
   testbench at slow stopped with 'timestep too small' at 299.9 ns, 0.4 ns
   into the first PD release, the same place as the earlier unsettled stop
   of the wake runs. Nothing of the input stage switches there (EN is low and
   the ramps are held), and the same circuit in the working tree, with the
   supply monitor in the bias block, ran through at slow. The cause was not
   traced. Every limiter with a PD source now holds a window 0.5 ns after each
   release, as a precaution.

Supply monitor
--------------

The first supply monitor, built into amrix_bias at commit c3b5fc0, was taken
out again (Operating point lost at the monitor's peak hold, below). These
entries record what its design met, for the next one.

Forced SETHU passed on to SETHD
   With the monitor acting on the SETHU driver alone, the existing chain took
   SETHD two small inverters after SETHU, 0.3 to 0.5 ns, so a loss in a pulse
   would have turned the pull-down on while the pull-up was still on. SETHD's
   chain now starts from a copy of the SETHU stage without the forcing input,
   and the monitor forces SETHD through a delay of its own (7.9 to 17.7 ns over
   the corners).

A parallel copy of the SETHU stage took away SETHU's lead
   A minimum-size copy switched faster than the loaded SETHU driver, and SETHU
   led SETHD by 0.02 ns on entering power-down at slow_cold, against 0.27 ns
   before. The copy was lengthened (0.3/1.2 um and 0.6/1 um), which gives a lead
   of 0.22 ns there.

A long load with its gate on VDD hid the loss of VDD
   A 600 um pmos load on the VDD detector, its gate on VDD, coupled VDD's fall
   through its channel into the detector node and drove it to -0.4 V, so a VDD
   ramp to 0 V was never seen and VDD's return set a false forcing pulse. The
   long pmos now has its gate on VSS and only limits the current, and a short
   pmos with its gate on VDD switches it.

Channel capacitance of the VDDH detector's load
   With the long nmos load on the comparator node itself, the node rose only at
   VDDH of about 3.0 V on a 1.1 V/us ramp, against 2.4 V static, because the
   long channel in its linear region loaded the node. A short cascode with its
   gate on VDD now isolates the long device.

VDDH detector stalled at its first stage's threshold
   On a falling VDDH the comparator node hovers at the first inverter's
   threshold, where the stage's gain multiplies its gate-drain capacitance, and
   SETHU is forced 0.3 to 0.5 V below the static threshold on a 3 us fall. A
   load of tens of nA switched in by the first stage's output made the node fall
   at once, but the latch that it formed made the power testbench's operating
   point fail at tt (gmin and source stepping both failed), and a load of about
   0.2 uA kept the detector from ever seeing VDDH as good at the slow corner. It
   was taken out, so the late threshold on slow falls stands. A fast dip is
   caught by the dip detector instead.

First stage of the VDDH detector half on
   The comparator node rests a diode below VDDH, so the first inverter's pmos,
   fed from VDDH, drew about 0.1 uA at the fast corner and 85 C. That stage is
   now fed from the diode's node.

Power-down current of the loads
   A stack of three 100 um devices in each detector, bulk on the supply, drew
   117 nA at the fast corner and 85 C, and the whole monitor 222 nA, which took
   pd_current to 2.06 uA against 2 uA. Single 600 um (VDD) and 300 um (VDDH)
   devices and the fix above bring the monitor to 72 nA and pd_current to
   1.91 uA.

Stacked long loads
   Stacks of six 100 um pmos devices in series left floating nodes with both
   supplies at 0 V, so the operating point failed, and gave node voltages of
   -5 to -9 V in the transient. With each pmos in its own well, tied to its
   source, the detector never tripped. Single long devices are used instead.

Operating point lost at the monitor's peak hold
   In the first CI run with the monitor in (commit c3b5fc0), the burst runs of
   tt samples 4, 11, 17 and 24 and of slow stopped at the initial time point,
   after gmin and source stepping had failed. The dip detector's peak-hold
   node (hpk) is tied only to a diode-connected pmos and a capacitor, so at DC
   it is set by junction and subthreshold currents alone. A 1 Tohm resistor
   on that node alone let sample 4's operating point converge at once, and an
   off nmos there did not help. With a 1 Tohm shunt on every node (rshunt) the
   CI run of commit f425c35 still stopped at tt sample 4, naming the VDD
   detector's node vlo, and the core testbench, which carries the bias block,
   lost its operating point on most samples at tt and slow. A 0.3/600 um nmos
   on VDD from hpk to ground made 27 of 30 tt burst samples converge directly
   but left three that failed. The monitor was therefore taken out, with its
   VLOW port, the sequencer's reset gate and the supply testbench, all kept
   in commit c3b5fc0 for a monitor whose every node has a defined operating
   point.

Set shifter at 0.6 um
   The bias block's set shifter nmos (xsn1, xsn2) were lengthened from 0.45 to
   0.6 um and widened from 4 to 5.4 um, which kept PD to SETHD at 52.6 ns at
   slow_cold. In the CI run of commit a70c1bd the core testbench's fast sample
   9 then stopped with 'timestep too small' at 250.4 ns, at a command edge,
   naming the testbench's reference mirror (pref), and the same deck with the
   0.45 um devices ran through. Both were put back at 0.45 um, where their
   rating holds because the gates swing only 1.2 V and the drains stay under
   the least drain breakdown given at that length.

VDD-low asserted while VDDH is absent
   The VDD-low flag comes from the monitor's VDD-good signal, which reads low
   whenever VDDH is absent, so a PD release with VDDH at 0 V leaves the
   sequencer in reset, and a VDDH dip reruns the wake-up. The supply testbench,
   whose clock then stood still, gave no pulses after (c) and (e). A flag taken
   from the VDD-bad signal through two inverters on VDD stopped the run with
   'timestep too small' 37 ns into a VDDH ramp with VDD at 0 V, so the single
   inverter was kept and the testbench's clock runs where the wake-up reruns.

Supply testbench
----------------

Runs that stopped at a supply ramp
   The supply and monitor testbenches stopped with 'timestep too small' or a
   failed operating point where a supply ramp started or ended (3.74 us and
   0.51 us into the supply testbench, 0.2 us and 5.16 us into the monitor's),
   naming nodes of the detectors or of the bench. A 1 Tohm shunt from every
   node to ground (option rshunt) lets both run through.

Supply testbench run time
   With TSTEP at 1 ns and the clock running throughout, the run had not ended
   after 9 minutes at tt. With TSTEP at 10 ns and the clock running only around
   the wake-ups, a run took about 3.5 minutes at tt, but stopped with 'timestep
   too small' 37 ns into the VDDH ramp of (b). A largest step of 2 ns lets it run
   through, and a run of 31.8 us then takes 7.7 (tt), 7.8 (slow_cold), 9.1
   (slow) and 10.3 minutes (fast) with other runs sharing the machine.

Outputs follow VDDH while it is low
   On a 100 ns VDDH ramp with VDD present and PD high, both outputs rose to
   134 mV at VDDH of 1.3 V, and after each VDDH fall to 0 V they were left at
   -66 mV. The pull-up's drain junction couples VDDH into each output while
   VDDH is below the threshold of the pull-downs and the pre-drivers, and
   nothing conducts then. A 1 us ramp still gave 93 mV and -56 mV. With that
   monitor supply_quiet_mv missed its 50 mV at every corner (126 to 148 mV).
   A weak pull-down on each output that conducts at low VDDH, or a least rise
   time of VDDH stated in the datasheet and held by the testbench, is for the
   next monitor.
