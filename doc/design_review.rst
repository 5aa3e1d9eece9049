Amrix design review
===================

The plan was reviewed before any circuit was designed, by reviewers who had only
the specification and the plan. They worked concrete cases through it by hand and
reported only faults that they could show. A second reading of the plan added
three cases (R1 to R3), and a review of the plan's later parts added DR17 to
DR23. Once the specification's rows were met, the built circuit and the plan's
sections on robust operation were read again, with three short simulations of
the circuit's own blocks (DR24 to DR36). Each
row gives the failing case, its severity, the fix, and the testbench phase, row
or run that covers it. "Not built yet" marks a fix that is later work.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - PD rising 57 ns into a positive pulse stopped the bias at once while the
       presets forced the pull-up off and the pull-down on together, an overlap
       of 0.9 to 1.8 ns at tens of mA.
     - serious
     - EN clears both input gates at once, so the pulse ends through the
       non-overlap path with the bias running. The bias stops and the presets
       apply about 40 ns later, SETHU ahead of SETHD.
     - burst bench, PD raised 20 ns into a pulse (dead_ns under mismatch); wake
       bench, PD raised 5, 50 and 100 ns into pulses (dead_ns, quiet_mv); bias
       block bench (pd_to_sethu_ns, pd_to_sethd_ns).
   * - DR2
     - A 3 ns glitch left a shifter latch in the wrong state, because the gate
       recovered from a kick slowly and the reverse edge kicked only part of a
       step.
     - serious
     - Shifter gates clamped from below near VB, and a latch pmos weak enough
       that a kick from a gate the clamp has not yet brought back to VB still
       flips the latch. The non-overlap cell swallows
       commands shorter than the dead time, and holds a pull-up request that
       a command a little longer leaves for at least 1.8 ns (fast) to 3.2 ns
       (slow_cold), with the pull-down waiting for it. The sequencer re-applies
       the preset after every burst.
     - burst bench, glitches of 2, 5 and 12 ns on each input (pulses, dead_ns);
       shifter block bench with opposite edges 2 to 40 ns apart in both senses;
       runt block bench of the extracted core, commands of 3 to 7 ns in 50 ps
       steps (runt_dead_ns, runt_held) at every corner and crossed corner;
       sequencer block bench (refresh). On the drawn core at slow_cold a
       3 ns command first left the pull-down shifter reset; the latch pmos is
       now long enough that a kick from a gate below VB wins (Amrix design
       failures, Shifter latches left set by short commands at slow_cold).
       Runt testbench on the same circuit at every corner and crossed corner,
       with no window left off rest (Amrix verification, Records).
   * - DR3
     - The HD2 budget was worked as a width spread, but the row takes mean plus
       three sigma of HD2 in dB, whose magnitude is Rayleigh distributed.
     - serious
     - Leg-to-leg timing budget of 0.4 ns three sigma, split as core 0.29,
       pre-drivers 0.17, bridge 0.17 and input 0.12 ns. Delay devices at L of
       0.5 um or more.
     - hd2 and width_match rows, 30 mismatch samples at every corner.
   * - DR4
     - The sequencer clock alone exceeds the power-down current at the fast
       corner and 85 C, and d_cosim draws no supply current.
     - serious
     - CLK passes the kit clock gate sg13g2_lgcp_1, enabled by not PD. The power
       bench keeps CLK running through power-down.
     - power bench (pd_ua at fast and 85 C, idle_ua), with the synthesised
       sequencer at transistor level.
   * - DR5
     - With a 2 ns dead time floor, 2 ns gate edges and 0.3 ns driver skew the
       gap under the 0.4 V conduction criterion was negative at the slow corner.
     - serious
     - Dead time of 3 to 5 ns at every corner, 3.5 ns at typical.
     - no_shoot_through row under mismatch at every corner; non-overlap block
       bench at each corner.
   * - DR6
     - No corner combined low VDD with high VDDH, the worst case for every
       ratioed path from 1.2 V into 3.3 V loads.
     - serious
     - Corner slow_cold (ss, 1.08 V, 3.6 V, 0 C).
     - every row that runs at every corner.
   * - DR7
     - With a 50 % duty burst running at release, a single input gate that opens
       only while both inputs are low never opens.
     - serious
     - One gate per leg, GP opening while IN1 is low and GN while IN2 is low.
     - wake bench, second release into a 50 % duty burst (wake_ns); input block
       bench (in_gate_waits).
   * - DR8
     - A VB replica the size of the set device made the set device on each high
       latch node draw 23 to 35 uA over four shifters through DIBL.
     - serious
     - Replica at a tenth of the set device's current density.
     - idle_current row; shifter block bench (standing current).
   * - DR9
     - 40 ohm switches at typical become 72 to 80 ohm at slow, a 13 to 14.5 ns
       edge.
     - serious
     - Each switch at most 45 ohm small-signal at slow, about 25 ohm at typical.
     - rise and fall rows at every corner; leg block bench (on-resistance).
   * - DR10
     - Each trailing edge drives the idle terminal below ground until the
       pull-down's drain junction clamps it, and that pull-down then sees about
       4.3 V from gate to drain.
     - minor
     - The burst bench prints vout_min_v. Guard rings around the bridge devices.
       The datasheet states the stress.
     - burst bench (vout_min_v, and stress_v since DR26); Amrix datasheet,
       Device stress.
   * - DR11
     - A 1 ns skew of IN2 sets HD2 almost alone, so the model rows hardly test
       the model.
     - minor
     - The planted fault that moves a model figure acts on an edge.
     - model bench at every corner (Amrix verification, Model testbench); the
       pull-up fault of ``signoff/amrix.toml`` fails model_own_rise.
   * - DR12
     - CI time was assumed, not measured.
     - minor
     - One burst run at the slow corner and the whole CI run are timed.
     - Amrix verification, Run time.
   * - DR13
     - VB settling was stated, not budgeted.
     - minor
     - Budgeted as charge over current within the four settle cycles.
     - bias block bench (time from PD falling to VB settled).
   * - DR14
     - EN at 300 ns cannot pass the IN1 pulse that starts at 296 ns.
     - minor
     - EN 179 to 214 ns after release; wake_ns taken at the 50 % crossing of the
       first valid pulse's leading edge.
     - sequencer block bench (en_rise_ns); wake bench (wake_ns).
   * - DR15
     - With VB at ground, a kick of 0.66 V reaches the HV threshold at the fast
       corner.
     - minor
     - The presets hold the latches in power-down. IBIAS must be present before
       PD is released.
     - wake bench (quiet_mv); Amrix datasheet, Power-down and wake-up.
   * - DR16
     - EN is asynchronous to IN1 and IN2, so a gate latch can go metastable.
     - minor
     - A late-resolving gate gives at worst a short first pulse, which the
       non-overlap cell and the clamped shifters handle.
     - wake bench (quiet_mv until the first valid pulse).
   * - DR17
     - The accurate options still stopped a run ('trouble with node pref' at
       tt sample 1, reltol 1e-3, chgtol 1e-14), and 124 burst runs at 182 to
       321 s each did not fit the CI budget.
     - serious
     - The stops were found to be long steps (0.23 to 0.51 ns) across a timer
       trip, where the PSP model, which has no Newton limiting, returned NaN;
       "pref" was only the first node named. The charge tolerance that keeps
       the step short there is part of the option string, given whole in
       ``signoff/amrix.toml``: ``method=gear reltol=5e-4 abstol=1e-12
       vntol=1e-6 chgtol=5e-15 xtrtol=10``. xtrtol gives back at least
       ngspice's usual truncation factor, which it drops to 1 when XSPICE
       devices are present, and more than halves the time points. The longer
       steps it allows are held under 0.2 ns at the timer trips and at the
       bias block's delayed power-down by a step limiter in every testbench
       whose sources switch the timers. CI time and CPU time are measured and
       recorded.
     - ``make accuracy`` (runs/accuracy.txt, eight samples at tt and fast
       against a fine run: the width difference meets the 20 ps rule, each
       leg's edge times do not); Amrix verification, Simulator options, Step
       limiter and Run time.
   * - DR18
     - The planted edge fault (a pull-up at half width) barely failed and moved
       no model figure.
     - serious
     - The slip becomes a width entered per finger instead of in total, and the
       model bench prints the model's own rise and fall against 12 ns.
     - The [[fault]] tests/faults/pullup_per_finger.patch of
       ``signoff/amrix.toml``, which fails the row model_own_rise (Amrix
       verification, Planted faults).
   * - DR19
     - The plan's four-clock refresh would fire inside a Gaussian burst, whose
       tail commands leave 3.7 quiet clocks per half cycle.
     - serious
     - The sequencer catches each command edge asynchronously and counts twelve
       quiet clocks (R2). The least command width, 10 ns, and the least gap
       between bursts go in the datasheet.
     - sequencer block bench (narrow command between two edges); refresh bench;
       logic bench, whose Gaussian burst has 10 ns tails and every command
       centred between two clock edges (logic_bench); ``make gaussian``
       (runs/gaussian.txt). The logic bench's sweep puts the least gap between
       bursts at 20 clocks, not 18, and the Amrix datasheet (Operating
       conditions) gives it with the 10 ns least command width.
   * - DR20
     - Listing the drawn core in place of amrix_nov and amrix_ls removed the
       cells that the non-overlap and shifter block benches and the model bench
       simulate.
     - serious
     - The non-overlap and shifter block benches include their schematics
       themselves and say that their figures are schematic; the input and bias
       benches use the extracted core.
     - ``make blocks`` (runs/blocks.txt). The model bench lists amrix_core and
       takes its dead times and delays from the extracted core
       (benches/model_core.sp), at every corner.
   * - DR21
     - With the sequencer at transistor level, its 21 flip-flops may add about
       0.84 uA to the 0.96 uA power-down current at fast and 85 C.
     - minor
     - The pd_current row with the synthesised sequencer at transistor level
       decides. It met its limit with the sequencer's supply and flip-flops
       kept in power-down.
     - pd_current row (power bench at fast and 85 C), with the zero-interval
       delays in; the monitor is not built yet (DR25).
   * - DR22
     - The logic bench has no corner, and its narrowest command must stay
       above the worst dead time of 5 ns.
     - minor
     - The logic bench's narrowest command is 10 ns, and it counts a narrower
       one in its own stimulus as a failure.
     - logic bench (logic_bench), with the model at its committed typical
       parameters.
   * - DR23
     - Mirrored non-overlap cells would put the timers, the largest share of
       the leg-to-leg skew, in opposite orientations, an offset that the kit's
       random mismatch does not model.
     - minor
     - The two non-overlap cells are drawn side by side in the same
       orientation, each under its own leg's two shifters, and every route of
       leg N is that of leg P moved by two shifter pitches.
     - ``layout/amrix_core.py``; the leg_skew row of
       ``signoff/amrix_core.toml`` on the extracted core.
   * - DR24
     - A direct swap of polarity (IN2 rising as IN1 falls, 50 % duty) at fast
       turned one leg's pull-down and the other leg's pull-up on together while
       the element held VDDH, throwing OUTP to 4.78 V and OUTN to -2.32 V and
       putting 5.9 V across a pull-up, above the 5.3 V least drain breakdown.
     - serious
     - A zero interval in the input stage: a leg's command rises only once the
       other input has been low for t_zero (DR30 for its timing).
     - wake bench, two direct swaps on an idle burst; own row on vout_over_v,
       at most 0.3 V at every corner.
   * - DR25
     - Nothing in the 3.3 V domain resets the shifter latches. A VDDH ramp
       with VDD up and PD low left every shifter output low, both pull-ups on,
       and a VDD lost mid-pulse leaves the pull-up on with PD unable to act.
     - serious
     - A bias-free supply monitor in the 3.3 V domain forces the safe state
       while a supply is absent, the sequencer is reset by the monitor's
       VDD-low as well as by PD, and the datasheet requires PD high while a
       supply is outside its range.
     - Not built yet, so VDD must be within range before VDDH rises. PD acts
       only through the 1.2 V domain, and VDDH first with PD high turns the
       pull-ups on, or a leg's pull-up and pull-down together, until VDD is
       up. The first monitor left the whole circuit's operating point
       undefined on mismatch samples and was taken out (Amrix design
       failures, Supply monitor). Its supply testbench, with cases (a) to (e)
       and rows on supply_quiet_mv, supply_release_ns, supply_pulses and
       dead_ns at every corner, is to come back with the next monitor (it is
       kept in commit c3b5fc0).
   * - DR26
     - Each trailing edge dips the idle terminal to -0.95 V at fast, so the
       idle pull-down sees 4.55 V from gate to drain and the idle pull-up
       4.55 V from source to drain, against the 3.3 V rating, and the drain
       junction injects into the substrate.
     - serious
     - Each switch turned on in segments from delay taps, and pull-downs of
       24 ohm or less at slow (DR28).
     - stress_v and vout_min_v printed by the burst bench at every corner and
       sample now (Amrix datasheet, Device stress). Their rows, stress_v at
       most 4.0 V and vout_min_v at least -0.4 V, not built yet.
   * - DR27
     - The benches feed ideal supplies, and the bridge returns its current
       through the logic's ground. With 1 nH and 0.1 ohm a pad, VDDH to VSS
       rang between 2.93 and 3.87 V and VSS moved by up to 0.43 V.
     - serious
     - A separate bridge ground (VSSH), decoupling at the bridge and a package
       bench.
     - Not built yet. The package bench and VSSH come with the bridge
       redesign.
   * - DR28
     - A bias-starved slew control would give an edge of about 20 ns, float
       the leg before each trailing edge, and move each leg's delay with its
       own starved current.
     - serious
     - Segments turned on from taps of an unstarved delay line about 1 ns
       apart, and pull-downs widened to 24 ohm or less at slow.
     - Not built yet.
   * - DR29
     - A safe state forced mid-pulse through the presets, with SETHD only two
       small inverters after SETHU, overlaps a leg's switches.
     - serious
     - The monitor drives its own forcing through unstarved devices, the
       pull-ups off first and the pull-downs on at least 5 ns later, with no
       bias.
     - Not built yet (the monitor of DR25); the supply testbench's dead_ns in
       cases (d) and (e) is to cover it.
   * - DR30
     - A zero interval timed from the gated command lets the first pulse after
       EN pass whole and shortens every later one, so the first pulse is
       refused and wake_ns nears 500 ns.
     - serious
     - t_zero runs from the other input buffered ahead of its enable gate, and
       is sized as the difference of the two paths, not their sum.
     - wake bench, wake_ns at every corner with the zero interval in.
   * - DR31
     - A VDD detector on an HV threshold trips below the 1.08 V floor, so the
       monitor cannot see a brown-out within the supply range.
     - serious
     - The monitor detects supply loss only, as a safety net, and the
       datasheet requires PD high whenever a supply is outside its range.
     - Amrix datasheet, Power-up and supply loss; the monitor is not built
       yet (DR25).
   * - DR32
     - Two direct swaps in the burst bench would add about 17 % to each of the
       124 burst runs.
     - serious
     - The swaps go in the wake bench and the package in a bench of its own,
       both nominal at the four corners. Mismatch stays on the burst and core
       rows.
     - CI time and CPU time (Amrix verification, Run time).
   * - DR33
     - The zero-interval delays, the sequencer reset gate and the monitor add
       to a power-down current with little margin, and the routed clock tree
       is not in the figure either.
     - minor
     - The monitor's loads are kept to tens of nA, and pd_current decides.
     - pd_current row (power bench at fast and 85 C), with the zero-interval
       delays in; the monitor is not built yet (DR25).
   * - DR34
     - In the eight-channel array, one DLL phase for a command's start and end
       gives widths in whole clocks only.
     - minor
     - Each edge takes a phase of its own.
     - Not built yet (eight-channel array).
   * - DR35
     - xsn1 and xsn2 of amrix_bias's set shifter are HV NMOS of 0.45 um whose
       drains swing to 3.6 V, while the 3.3 V rating holds from 0.6 um.
     - minor
     - Kept at 0.45 um, with the reason beside the devices. Their gates swing
       only the 1.2 V domain, so the 3.3 V gate rating, given from 0.6 um,
       does not bind, and 3.6 V on the drain is under the 5.3 V least drain
       breakdown that the process specification gives at 0.45 um. A version at
       5.4/0.6 um held PD to SETHD at 52.6 ns at slow_cold but stopped a core
       testbench run at fast (Amrix design failures, Set shifter at 0.6 um).
     - bias block bench (pd_to_sethu_ns, pd_to_sethd_ns) at every corner.
   * - DR36
     - The two legs of the drawn core are translated copies about 94 um apart,
       so a process gradient goes straight into the leg-to-leg skew, which the
       kit's random mismatch does not model.
     - minor
     - The core's arrangement is stated. The bridge, drawn next, interleaves
       the two legs' fingers.
     - Amrix datasheet, Layout of the core. Bridge interleaving not built yet.
   * - R1
     - After a refresh, SETHD can trail LSET by about 20 ns at slow_cold. If EN
       returns as LSET falls, a new command can reach a pull-down shifter while
       SETHD still holds it, and leg P can conduct through.
     - serious
     - The sequencer drops EN one clock before LSET rises and keeps it low for
       two clocks after LSET falls.
     - sequencer block bench (en_low_after_lset_ns); refresh bench, a new
       command at LSET rising, LSET falling, EN rising and 5 ns after EN rising,
       at every corner (rows refresh_shoot_through and refresh_excursions).
   * - R2
     - Commands of a Gaussian-windowed burst can be narrower than a clock period
       and fall between two edges, so the refresh timer counts quiet clocks in
       the middle of a burst and refuses a later command.
     - serious
     - Every command sets a flip-flop asynchronously, which restarts the quiet
       count through the synchronisers. The count is twelve clocks, longer than
       one burst cycle of eight.
     - sequencer block bench (narrow command between two edges); logic bench,
       Gaussian burst and the rule that a command less than 12 clocks after
       the last passes whole (logic_bench); ``make gaussian``.
   * - R3
     - quiet_mv stopped at EN, so a partial pulse between EN and the first valid
       pulse passed every row.
     - serious
     - quiet_mv runs from each release to the input edge that starts the first
       valid pulse.
     - wake bench (quiet_mv); measurement tests (quiet violation after EN).
