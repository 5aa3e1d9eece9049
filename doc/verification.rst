Amrix verification
==================

Amrix is judged by the ``signoff`` command on two configurations.
``signoff/amrix.toml`` is of kind models. It includes the copy of the locked
limits, ``signoff/amrix.limits.toml``, which holds the corners and the rows of
the specification, and adds the project's own rows, the testbenches and the
planted faults. ``signoff/amrix_core.toml`` is of kind analog and judges the
drawn core alone: DRC, LVS, extraction, its layout fault and one row on the
leg-to-leg skew. CI runs both whole through ``make check``. Every transistor
testbench of ``signoff/amrix.toml`` simulates the extracted core (amrix_core,
with its wiring capacitance) together with the schematics of the other
blocks, which carry estimated wire loads. The sequencer is co-simulated from
its SystemVerilog in Icarus, except in the power testbench, which simulates it
synthesised to kit cells. Rows under mismatch take 30 fixed-seed samples at
each corner.

One testbench runs at one corner with ``signoff sim signoff/amrix.toml BENCH
--corner CORNER --samples 0``. ``--samples N`` adds mismatch samples 1 to N,
which are the same draw whatever the options, and ``--out FOLDER`` keeps a run
apart from others.

Testbenches
-----------

The standard burst is eight cycles at 3.5 MHz (T = 285.714 ns). IN1 is high
for 0.4 T from the start of each cycle and IN2 for 0.4 T from half a cycle
later, so every pulse returns to zero for 28.6 ns. Inputs, PD and CLK come
through 500 ohm with 1 ns edges, and CLK runs throughout. IBIAS comes from the
testbench's own PMOS mirror on a separate 1.2 V supply, with 1 pF at the
mirror's gate. The element sits between OUTP and OUTN with 1 pF from each
output to ground. Every supply source is written with {vdd} or {vddh}, so that
each corner sets both.

Figures are taken on vd = v(OUTP) - v(OUTN). Rise is a pulse's leading edge
from 10 to 90 % of its level and fall its trailing edge from 90 to 10 %, for
both polarities. SRDP is the absolute difference of the mean rise and fall
times over the mean fall time. HD2 is taken over the middle six cycles. A
switch conducts while its gate is more than 0.4 V beyond its source, and
dead_ns is the least gap between a leg's pull-up and pull-down conducting over
the whole run. A pulse counts as correct when it answers a command with its
polarity and reaches 80 % of VDDH, and the count loses one for each excursion
of vd beyond 10 % of VDDH that no command asked for. A first valid pulse after
a release is also within 1 ns of the steady width.

.. list-table::
   :header-rows: 1
   :widths: 12 16 34 22 16

   * - Testbench
     - Deck
     - Stimulus
     - Figures
     - Rows
   * - burst
     - benches/burst.sp
     - PD released at 20 ns, the standard burst from 260 ns, then bad input:
       glitches of 2, 5 and 12 ns on each input, IN1 and IN2 high together
       for 30 ns, and PD raised 20 ns into a pulse. 3.28 us.
     - pulses, hd2_dbc, srdp_pct, width_diff_ns, rise_ns and fall_ns (worst
       pulse), dead_ns, lead and trail of each leg, stress_v, vout_min_v
     - function_tt, function, hd2, hd2_stretch, srdp, width_match,
       no_shoot_through, rise, fall
   * - wake
     - benches/wake.sp
     - 300 ns of power-down with a 40 % duty burst running, release, PD raised
       5, 50 and 100 ns into pulses, a second release into a 50 % duty burst,
       and two direct swaps of polarity (IN2 rising as IN1 falls) on an idle
       burst
     - wake_ns (the worse release, to the 50 % crossing of the first valid
       pulse), quiet_mv (power-down, and each release until the input edge of
       the first valid pulse), dead_ns, vout_over_v (highest output above
       VDDH over the run)
     - wake, quiet, own row vout_over_v at most 0.3 V at every corner
   * - power
     - benches/power.sp
     - 1 us of power-down with CLK running, release, 1.5 us idle. The
       sequencer is synthesised to kit cells, and the IBIAS line carries
       1 pF.
     - pd_ua and idle_ua, each into VDD, VDDH and IBIAS, averaged over the
       last 500 ns of its phase
     - idle_current (tt), pd_current (fast at 85 C)
   * - refresh
     - benches/refresh.sp
     - Two cycles of the standard burst, then one IN1 command in each of four
       refreshes, rising at LSET rising, at LSET falling, at EN rising and
       5 ns after EN rising
     - dead_ns, unexpected (excursions that no command asked for)
     - refresh_shoot_through, refresh_excursions
   * - model
     - benches/model_bench.py with three decks
     - Block runs at the corner for the model's parameters, then the whole
       circuit and the model on three cycles of the standard burst with IN2
       1 ns late (Model testbench)
     - hd2_error_db, rise_error_pct, fall_error_pct, width_error_pct,
       model_rise_ns, model_fall_ns, and the model's and the circuit's own
       figures
     - model_hd2, model_rise, model_fall, model_width, model_own_rise,
       model_own_fall
   * - logic
     - benches/logic/run.py
     - The sequencer's self-checking testbench and reset test around the
       model, in Icarus (Sequencer testbench)
     - failures, unknown_outputs
     - logic_bench, logic_reset
   * - flow
     - flow/run.sh
     - The stock OpenROAD flow on amrix_seq (Sequencer flow)
     - violations, setup_slack_ns, hold_slack_ns
     - flow_routed, flow_setup, flow_hold
   * - core
     - benches/core.sp
     - The core alone with the real bias and a pre-driver and bridge gate on
       each output, LSET pulsed once, then 80 ns commands on leg P, leg N and
       leg P again, 30 ns apart
     - lead and trail delay of each leg from command to shifter output,
       skew_ns (leg N minus leg P, the larger edge)
     - leg_skew in ``signoff/amrix_core.toml``, 30 samples at every corner
   * - input
     - benches/blocks/input.sp
     - amrix_in into the non-overlap cells' schematics
     - delays and leg-to-leg skew, overlap refusal, gate waiting and clearing,
       t_zero
     - block budget rows of ``benches/blocks/crossed.toml`` only
   * - nov, ls
     - benches/blocks/nov.sp, ls.sp
     - Schematics of the non-overlap cell and the shifter, which these
       testbenches include themselves. The shifter sees opposite edges 2 to
       40 ns apart in both senses.
     - dead times, least command, swallowing and copy-to-copy skew, and the
       shifter's delays, standing current and paired edges
     - block budget rows only
   * - bias, drv, leg, seq
     - benches/blocks/bias.sp, drv.sp, leg.sp, seq.sp
     - Each block with its real loads. The bias runs with the extracted core,
       the sequencer co-simulated behind its clock gate and buffers.
     - VB settling, PD to SETHU and SETHD and the bias currents, pre-driver
       delays, gate edges and skew, a leg's on-resistance, edges and skew, and
       the EN and LSET timing of wake-up and refresh
     - block budget rows only
   * - runt
     - benches/blocks/runt.sp
     - The extracted core with the bias, pre-drivers and bridge gates, and
       leg P's commands swept from 3 to 7 ns in 50 ps steps, one every 50 ns
     - runt_dead_ns, runt_pulses, runt_held (windows not back at rest)
     - rows of ``benches/blocks/crossed.toml`` only

The block testbenches carry no row of either configuration, so CI does not
run them. ``make blocks`` runs them at the four corners, and ``make crossed``
at the crossings of process, supplies, temperature and passives that the
corners leave out, where each block is held to its own budget. The input
stage's t_zero is therefore shown in the Amrix datasheet from block runs, not
from CI.

Simulator options
-----------------

The options of ``signoff/amrix.toml`` are ``method=gear reltol=5e-4
abstol=1e-12 vntol=1e-6 chgtol=5e-15 xtrtol=10``. The rule is 20 ps on the
width difference and on each leg's edge times against a fine run (reltol 1e-4,
chgtol 1e-15) on the same samples, because a simulation error that differs
between the legs reads as mismatch. ``make accuracy`` runs eight mismatch
samples of the burst testbench at each of the four corners with both sets and
records the comparison in ``runs/accuracy.txt``, with the mean shift of each
switch's conduction instants beside the output figures. It fails when a run
stops, when a timing figure differs by more than 20 ps, or when a rise or fall
time differs by more than 2 %.

The present record holds four samples a corner, on the circuit of commit
23a179a, with the burst testbench's present step limiter. The width
difference is within 8 ps of the fine run at every corner and every edge time
within 20 ps at tt, slow and slow_cold (at most 19.0 ps, a trailing edge at
slow). At fast each leg's leading edge comes 18 to 22 ps early, alike on both
legs, which misses the rule by up to 1.9 ps. Rise and fall times agree within
0.2 %.

What broke the rule
~~~~~~~~~~~~~~~~~~~

With the earlier limiter, which held windows only around the timer trips, each
leg's trailing edge came 25 to 32 ps late at tt and 36 to 47 ps late at slow,
and at slow_cold the leading and trailing edges came up to 21 and 25 ps late,
always by about the same amount on both legs. The width difference stayed
within 9 ps at every corner, and on samples 1 to 8 at slow_cold within 7 ps
(samples 5 to 8 against a run at xtrtol 1, which was itself within 6 ps of the
fine run on samples 1 to 3). The error follows the truncation-error factor.
On samples 1 and 2 at slow the trailing edges came 27 to 33 ps late at xtrtol
5, 14 to 22 ps at xtrtol 3 and 7 to 8 ps at xtrtol 1, and at slow_cold xtrtol
3 left 17 ps and xtrtol 1 6 ps. The switches' own instants at slow moved only 7 to
21 ps, so about half of the error built up after the bridge gates, in the
element's edge.

A smaller xtrtol for the whole run costs 52 to 55 % (xtrtol 3) or about 120 %
(xtrtol 1) more time points in each of the 124 burst runs, which would take CI past its
60 minutes. The burst testbench's limiter therefore got a row over 0 to 20 ns
after each edge of the standard burst (Step limiter), which holds the step
where the figures are taken and adds 13 % to the time points (15,150 against
13,400 at slow, 16,250 against 14,400 at slow_cold). That brought the
trailing edges at slow from 47 to 19 ps and every slow_cold edge within 8 ps.
The row now covers the bad-input phase as well, which adds about 5 % more
points (fast samples 25 and 30 of the CI run of commit fabfe83, 18,640 and
18,740 points) and does not touch the standard burst's figures.

The leading edges at fast are set by the charge tolerance instead. They came
15 to 21 ps early with the earlier limiter, 18 to 22 ps with the row, 24 to
28 ps with the row on a 450 MHz carrier, and 10 ps with chgtol 1e-15 at the
burst's other options, which costs 34 % more points. The chosen options keep
chgtol 5e-15, so the fast leading edges miss the rule by up to 1.9 ps, common
to both legs, while the width difference there is within 3 ps.

The charge tolerance is set by the dead-time timers. A timer trips 3.4 to
4.6 ns after a command edge, where its trip inverter, a non-overlap gate and a
shifter kick switch together. A step of 0.2 to 0.5 ns across that instant made
the PSP model, which has no Newton limiting, run to NaN, and the run stopped
with 'timestep too small'. ngspice lowers its truncation-error factor trtol
from 7 to 1 when the circuit holds XSPICE devices, as the co-simulated
sequencer is. xtrtol gives the usual factor back, which halves the time
points, and 10 rather than 7 takes another 13 % of the iterations. The longer
steps that it allows are held short where they matter by the step limiter.

Other sets were run against the fine run on the tt burst of commit abba339
(lead_p, trail_p, lead_n and trail_n of 10.300, 9.377, 10.300 and 9.377 ns),
all with gear, abstol 1e-12 and vntol 1e-6:

==================================================== =============== ================================
Options                                              Accepted points Largest edge-time error, ps
==================================================== =============== ================================
reltol 5e-4, chgtol 5e-15, xtrtol 7                  15,685          13
reltol 5e-4, chgtol 2e-14, xtrtol 7                  10,802          72
reltol 5e-4, chgtol 1e-14, xtrtol 7                  13,049          33
reltol 7e-4, chgtol 5e-15, xtrtol 7                  13,892          16
reltol 5e-4, chgtol 5e-15, xtrtol 10                 13,744          22
reltol 5e-4, chgtol 5e-15, xtrtol 7, 2 ns largest    14,699          19
==================================================== =============== ================================

The looser sets save 10 to 30 % of the points but leave too little of the
rule for the spread over samples. Options that loosen the Newton test (itl4,
vntol 1e-5, abstol 1e-10) changed the iterations by under 3 %, and reltol 7e-4
with xtrtol 10 stopped a fast sample outside the limiter's windows.

The core's configuration uses the same options, with ``rshunt=1e12`` since
without a 1 Tohm shunt on every node the operating point of the core loaded by
its pre-drivers failed at fast. The runt testbench sets reltol 1e-4 and chgtol
1e-15 in its own control block, because it stopped at slow_cold at the shared
tolerances.

Step limiter
------------

The burst, wake and core testbenches and the model testbench's
whole-circuit deck hold a step limiter, because their command and power-down
sources switch the dead-time timers. Each deck loads its limiter with
one ``.include`` line of a generated file in ``benches/limiters/``.
``benches/step_limiter.py`` writes every file from a table of testbenches and
their sources inside the script, and ``python3 benches/step_limiter.py
--check``, run by the tests, fails when a limiter no longer follows its deck's
sources.

A limiter is two 1 pF capacitors driven by a 170 MHz sine and cosine under
Gaussian windows (sigma 0.45 ns) centred 4 ns after every edge of the
testbench's command and power-down sources. The truncation error of their
charge keeps the step under 0.2 ns from about 2.3 to 6 ns after each edge, and
leaves it free elsewhere. A second pair on a 450 MHz carrier does the same
from 5 to 90 ns after each rise of PD, where the bias block's delayed
power-down trips, and each edge of PD gets one window 0.5 ns after it. The
burst testbench alone has a third pair on a 225 MHz carrier, a row of windows
from 0 to 20 ns after each command edge, which keeps each leg's edge times
within the accuracy rule (Simulator options). The runs that stopped where
these rows and windows now lie are in Amrix design failures, Burst run
stopped at a rise of PD. Unlike breakpoints, the windows never make ngspice restart
at first order with a short step. A step comb of breakpoints every 0.2 ns over
the same windows cost as many Newton iterations, because every point tried
away from the comb takes about four iterations and a quarter of them are
rejected.

A burst run spends its time where the circuit switches. In a tt burst run
(circuit of commit abba339, ngspice's ``rusage`` added), 44 % of the accepted
time points lay within 6 ns after an input edge and 62 % within 10 ns, and 87 %
of the time went into evaluating the 330 PSP transistors, so the cost follows
the number of steps.

Model testbench
---------------

The model testbench (``benches/model_bench.py``) takes the model's parameters
from block runs at its corner and compares the model with the transistors. It
simulates three decks through signoff's header and netlist, with the
extracted core, and keeps its files in its run folder.

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - Deck
     - Circuit and stimulus
     - Gives
   * - benches/model_core.sp
     - amrix_in, amrix_bias and amrix_core, loaded by the pre-drivers and gate
       capacitors. P, N and P commands of the standard burst, then leg P's
       commands of 3.5 to 6.5 ns in steps of 0.75 ns.
     - Delays from each pin edge to the middle of each shifter output, on the
       N command and the second P command. The pull-up request of the
       narrowest short command that makes one.
   * - benches/model_leg.sp
     - Pre-drivers and bridge into the element, driven by shifter-strength
       inverters. A positive and then a negative pulse.
     - Each leg's rise and fall times, its level, and the delays from each
       pre-driver input to its switch.
   * - benches/model.sp
     - The whole macro with the sequencer co-simulated and the step limiter.
       PD released at 20 ns, three cycles of the standard burst from 260 ns,
       IN2 1 ns late.
     - The comparison.

A model delay is the core run's delay to the shifter output plus the leg run's
delay from the pre-driver input, both at VDDH/2. tau_up and tau_down are the
edge times over ln 9. A switch that lets go does so at its gate's middle. A
switch that turns on does so where the exponential that passes the output's
50 % crossing starts. min_command is the dead time between the shifter
outputs, held within the widths of the two short commands around the first
that turns the pull-up on. min_hold is that command's pull-up request, moved to
switch times, and at least one sample step. Leg P's min_hold serves both legs.

The testbench then runs the model in Icarus (``benches/model_tb.sv``) on the
edges of IN1, IN2 and EN at the pins of the whole-circuit run, and measures
both waveforms as the burst is measured, over cycles 2 and 3. It prints the
absolute errors of HD2, rise, fall and width (the worse polarity), the model's
own figures and the circuit's. The 1 ns skew of IN2 sets HD2 near -43 dBc at
every corner, so the HD2 row checks mostly that the model keeps the two legs'
delays. The rows model_own_rise and model_own_fall hold the model's own edges
to 12 ns, so that a slip in the circuit that the model inherits fails a model
figure.

Sequencer testbench
-------------------

The sequencer is judged in Icarus around the real-number model at its
committed typical parameters, so the logic testbench has no corner.
``benches/logic/run.py bench`` compiles and runs two testbenches and prints
failures and unknown_outputs. It exits non-zero when a compile or a run fails,
when Icarus reports an error, or when a figure line is missing. Both
testbenches put amrix_seq behind the kit's clock gate and inverter, taken from
the kit's own Verilog.

The self-checking testbench (``benches/logic/amrix_logic_tb.sv``) builds its
whole stimulus first, predicts EN and LSET from it by the sequencer's
documented edge counts, and checks the run against the prediction. Clock edges
are at 5 ns + k times 35.714 ns, and no input edge lies within 10 ps of one.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Phase
     - Stimulus
   * - Power-up
     - PD high from time zero with a 40 % duty burst running, released at
       300.3 ns so that IN2 is high when EN rises.
   * - Second release
     - A 50 % duty burst, PD raised 20 ns into a positive pulse and released
       mid-burst so that IN1 is high when EN rises.
   * - Refresh sweep
     - A 0.4 T command, then one on the other input starting 12 to 21 clock
       edges after it ends, in half-clock steps, 0.4 T and 10 ns wide.
   * - Gaussian burst
     - 24 cycles of pulse-width modulation, 10 ns at both ends and 0.4 T in
       the middle, every command centred halfway between two clock edges.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Check
     - Rule
   * - EN and LSET
     - Equal to the prediction at every mid-clock and 0.5 ns after every PD
       rise. They change only on a clock edge or at PD, are never high
       together, and EN rises at least two clocks after LSET falls.
   * - Outputs at zero
     - Within 50 mV of ground in power-down from 50 ns after PD rises, and
       from release until EN rises.
   * - Gates
     - A command that begins while EN is low gives no pulse, even if EN rises
       before it ends. One that EN cuts may give one pulse, which must end
       within 40 ns of EN falling.
   * - Whole commands
     - Exactly one pulse of the command's polarity, starting within the
       command or 40 ns after it. It reaches 80 % of VDDH for a 0.4 T command
       and half of VDDH for a narrower one, and its width at half its own
       peak is within 1 ns of the command's width plus the steady offset.
       Pulses that swing straight into the opposite one (50 % duty) are not
       held to the width rule.
   * - Bursts
     - A command less than 12 clocks or at least 20 clocks after the latest
       command's end passes whole, and EN neither falls nor LSET rises inside
       a Gaussian burst.
   * - Stimulus
     - No command narrower than 10 ns, and the Gaussian burst holds 10 ns and
       30 ns commands on both inputs.
   * - Pulses
     - Every pulse answers a command, no output value is unjudged, and no
       pulse is left open.

Run with ``+list``, the testbench prints the sweep that sets the least gap
between bursts (on commit 8da1ca4):

=============================================== ===================== =====================
Swept command's start after the first one's end 0.4 T command         10 ns command
=============================================== ===================== =====================
12.55 and 13.05 clocks                          whole                 whole
13.55 to 15.05 clocks                           cut by the refresh    whole
15.55 to 19.05 clocks                           shut out by the gate  shut out by the gate
19.55 to 21.05 clocks                           whole                 whole
=============================================== ===================== =====================

The reset test (``benches/logic/amrix_reset_tb.sv``) runs three copies of the
sequencer and the model: PD high before time zero, and PD raised at 1 ns with
the clock held low and held high until 50 ns. It then releases PD, runs a
short burst and raises PD again 20 ns into a pulse. Each nanosecond from 2 ns
to 3 us it counts as unknown_outputs every x or z on EN or LSET and every model
output that is not a number.

Sequencer flow
--------------

``rtl/amrix_seq.sv`` goes through the kit's stock OpenROAD flow,
OpenROAD-flow-scripts in ``$FLOW_HOME`` on the ihp-sg13g2 platform, from
``flow/config.mk`` and ``flow/constraint.sdc``. ``flow/run.sh WORK`` runs the
flow through its final report in the folder WORK and prints violations (DRC
markers after detailed routing, antenna violations and unrouted nets, added),
setup_slack_ns and hold_slack_ns (the worst over both corners, recovery and
removal included).

The flow times both Liberty corners (CORNERS = slow fast, with the kit's
sg13g2_stdcell_slow_1p08V_125C and sg13g2_stdcell_fast_1p32V_m40C) with a 5 %
derate on every delay and a hold margin of 0.1 ns. The clock period is
35.714 ns. PD, IN1 and IN2 are asynchronous to the clock, but they are given
an input delay of a fifth of the period, so that the reset and load paths get
recovery and removal checks. EN and LSET have an output delay of a fifth of
the period. The flow runs on one thread (NUM_CORES), because global placement
on every core of a shared machine was far slower.

The command catchers load asynchronously, which needs a flip-flop with both
set and reset. ``flow/cells_dff.v`` maps every flip-flop (DFF_MAP_FILE): the
catchers to sg13g2_sdfbbp_1 with its scan input held off, the others to
sg13g2_dfrbpq_1. The routed block holds 79 cells, 21 of them flip-flops, on a
die of 94.3 um by 94.3 um.

``make seq-netlist`` runs the flow's synthesis step alone and turns its
netlist into the subcircuit ``build/seq/amrix_seq.spice`` with Yosys's
write_spice (``flow/seq_spice.tcl``). Each kit cell is read as a black box
whose ports are those of its subcircuit in the kit's SPICE netlist, in the same
order. VDD and VSS are added as the last two ports and wired to every cell.
The power testbench includes this subcircuit behind the same clock gate and
output buffers that the other testbenches use around the co-simulated
sequencer, so idle_ua and pd_ua include the sequencer's own current. The
synthesised netlist has no clock tree.

Planted faults
--------------

Each fault is a patch applied to a copy, whose first lines say that it is a
deliberate test bug. signoff reruns the row that the fault must fail at every
corner.

.. list-table::
   :header-rows: 1
   :widths: 28 42 30

   * - Patch
     - Slip
     - Must fail
   * - tests/faults/pullup_per_finger.patch
     - The bridge pull-up's width entered per finger (10 um) instead of in
       total (320 um), 32 times too narrow
     - model_own_rise
   * - tests/faults/bias_pd_switch.patch
     - The power-down switch of the IBIAS input left out of amrix_bias
     - pd_current
   * - tests/faults/en_before_settle.patch
     - EN taken from the fourth wake stage, before the settle count ends
     - logic_bench
   * - tests/faults/short_set_capacitor.patch
     - The set capacitor drawn a unit short in ``layout/amrix_core.py``
     - LVS of ``signoff/amrix_core.toml``

Under the pull-up fault the model testbench (``signoff sim signoff/amrix.toml
model --corner CORNER --samples 0`` on a patched copy of commit 2903f05) gave
the model's own rise as 60.8, 62.7, 56.4 and 60.8 ns at tt, slow, fast and
slow_cold, against the 12 ns row. The narrow pull-up brings the pulses to only
1.1 V (slow) to 2.3 V (fast), so the burst counts no correct pulse either. At
fast the slow edge's exponential starts after the shortest pull-up request
lets go, so the testbench takes min_hold as one sample step there and says so
in its log.

Records
-------

Each record names the commit whose files it ran. None of them is made by CI.

.. list-table::
   :header-rows: 1
   :widths: 26 24 50

   * - Record
     - Made by
     - Holds
   * - runs/signoff-values.csv, runs/signoff-table.md
     - a CI run, copied from build/signoff/amrix/spec
     - The values and table of ``signoff run signoff/amrix.toml`` in the CI
       run of commit 80bacde, from which ``make datasheet`` writes the
       datasheet's and the README's tables.
   * - runs/accuracy.txt
     - ``make accuracy``
     - The CI options against the fine run on four samples at each corner,
       on the circuit of commit 23a179a (Simulator options).
   * - runs/blocks.txt, runs/crossed.txt
     - ``make blocks``, ``make crossed``
     - Every block testbench's figures at each corner, and the block budget
       rows at the crossed corners, on commit aad7cc5. The runt testbench
       exceeded signoff's 30-minute time-out in both and is written as a
       time-out.
   * - runs/mismatch.txt
     - ``make mismatch``
     - The mean and sigma of each block's leg-to-leg skew over 30 samples at
       every corner, on commit 494d1c9.
   * - runs/gaussian.txt
     - ``make gaussian``
     - Every command of two 128-cycle Gaussian bursts through the sequencer
       and the model, with its verdict, on commit 8da1ca4.

``make blocks`` and ``make crossed`` run CORES runs a corner (2 unless set),
and ``make mismatch`` CORES runs in all (3 unless set), with CORNER=tt for one
corner. ``make datasheet RUN=FOLDER RUN_NAME=NAME`` writes the datasheet's and
the README's tables and the datasheet's plots from the folder of one
``signoff run signoff/amrix.toml``. The table generator also takes the core's
values and the run folder for the stress figures::

    python3 doc/datasheet_table.py build/signoff/amrix/spec/values.csv \
        build/signoff/amrix_core/spec/values.csv --run NAME --folder build/signoff/amrix

The runt testbench's figures on the circuit of those records come from
separate runs that finished (``signoff sim`` of ``signoff/amrix.toml`` or
``benches/blocks/crossed.toml``, runt, in clones of commits ceefad4 and
aad7cc5, whose circuit is the same). The least gap was 2.99 ns at tt, 2.68 at
slow, 3.44 at fast, 2.57 at slow_cold, 3.40 at fast_hot, 2.64 at slow_bcs,
2.53 at slow_cold_bcs and 3.49 at fast_wcs, and every window ended with the leg
at rest.

In ``runs/mismatch.txt`` two non-overlap cells on one bias differ by 0.020 to
0.024 ns (one sigma) on the leading edge and 0.021 to 0.029 ns on the trailing
edge over the four corners, a shifter by 0.006 to 0.019 ns, the input stage by
0.006 to 0.015 ns, the pre-drivers by 0.004 to 0.007 ns and the legs by 0.005
to 0.022 ns. The non-overlap cells remain the largest share.

Run time
--------

Almost all of a CI run is burst-length simulation: the 124 burst runs of the
function and mismatch rows, whose count is fixed by the rows' samples and
corners, four wake runs, four refresh runs, two power runs,
eight model runs (four of them under the pull-up fault) and the faults' power
and logic reruns. The core's configuration adds its 120 short runs, DRC, LVS
and extraction. The sequencer's flow takes about 92 s on one core, and ``make
seq-netlist`` about 4 s. The power testbench, with the sequencer in kit cells,
takes about five times as long as with the co-simulated sequencer. The
specification aims CI at 30 minutes, which the recorded run below exceeds.

The last complete CI run on record is that of commit 80bacde, with ``.ci/run``
and an empty HOME in a clean clone on the 8-core machine and both
configurations at once. The summed run time is taken from each run's deck to
its last file.

=============================================== ==============================
Figure                                          CI run of commit 80bacde
=============================================== ==============================
Wall time                                       45 min 10 s
``make check``                                  2,709 s
CPU time                                        334 min
Summed run time of the 124 burst runs           301 of about 388 min (78 %)
Burst run, mean and longest                     146 s, 334 s
The core's 120 runs                             54 min (27 s each)
Wake, refresh, power, model and flow runs       about 25 min
Faults of ``signoff/amrix.toml``                188 s
Verdicts                                        SIGNOFF PASS, both
=============================================== ==============================

The CI run of commit fabfe83, made in the same way, took 76 min (4,551 s) of
wall time and about 576 CPU minutes. ``signoff/amrix_core.toml`` ended SIGNOFF
PASS, its 120 runs summing 64 min (32 s each, 50 s at most). ``signoff/amrix.toml``
ended SIGNOFF FAIL: 22 of its 26 rows were met, vout_over among them (at most
0.0009 V, at fast), and so were the three faults, but the burst runs of tt
sample 25 and fast samples 25 and 30 stopped (Amrix design failures, Burst run
stopped at a rise of PD), so hd2, srdp, width_match and no_shoot_through had
no value at those samples. The burst runs took about 239 s each against 146 s
in the run of 80bacde. How much of that is the machine's own speed, which has
varied by a factor of two to three between days, and how much the burst
limiter's edge row (13 % more time points in the accuracy runs), was not
separated. Those three samples run through with the present limiter, each
rerun alone.
