Amrix datasheet
===============

Amrix is a return-to-zero bipolar pulser macro on IHP SG13G2 for a wearable
ultrasound patch. It drives one transducer element, modelled as 1 kOhm in
parallel with 47 pF, differentially from a 3.3 V H-bridge, and places +VDDH, 0
or -VDDH across it as its two 1.2 V commands ask. Its main figure is the second
harmonic of the differential pulse, which is low enough for tissue harmonic
imaging. A power-down pin and a counted wake-up let the patch transmit in short
bursts and sleep between them.

The bridge follows the balanced slew rate technique (Hsia, "A Balanced
Slew-Rate High-Voltage Integrated Bipolar Pulse Generator for Medical
Ultrasonic Imaging Applications", sections 2 and 3). A positive pulse is a
negative pulse with the two legs exchanged, so the second harmonic comes only
from differences between the legs. One cell serves the four level shifters, one
the two non-overlap generators and one the two legs. The pull-up to pull-down
width ratio of each leg makes the leading and trailing edges equal, and the set
to reset coupling-capacitor ratio of each shifter makes its rising and falling
delays equal.

Block diagram
-------------

::

   IN1 IN2 --> amrix_in --CMDP--> amrix_nov --DNP--> amrix_ls --> amrix_drvn --GNP--+
               (gates, zero       (leg P)    --UPBP-> amrix_ls --> amrix_drvp --GPP--+-- amrix_leg P --> OUTP
                interval, RTZ
                decode)  --CMDN--> amrix_nov --DNN--> amrix_ls --> amrix_drvn --GNN--+
                                   (leg N)    --UPBN-> amrix_ls --> amrix_drvp --GPN--+-- amrix_leg N --> OUTN
   IBIAS PD LSET --> amrix_bias --> NB, PB (delays), VB (shifter gates), SETHU, SETHD (presets)
   CLK PD IN1 IN2 --> clock gate --> amrix_seq --> EN, LSET
                      amrix_core = 2 x amrix_nov + 4 x amrix_ls with their MIM capacitors

The input stage gates each command with EN, holds it until the other input has
been low for the zero interval, and decodes it into one command a leg. Each
non-overlap cell turns its leg's command into a pull-up and a pull-down command
with a dead time between them, set by a current-starved timer on a MIM
capacitor. Four capacitively coupled level shifters carry the commands to the
3.3 V domain, where tapered pre-drivers drive the gates of the bridge. The
sequencer holds EN low through power-down and the wake-up, presets the shifters
with LSET, and refreshes them after every burst.

Pins
----

============== ======= ========= ==================================================================
Pin            Domain  Direction Description
============== ======= ========= ==================================================================
IN1, IN2       1.2 V   in        Transmit commands. IN1 high asks for a positive pulse, IN2 high
                                 for a negative one. Both high is refused.
PD             1.2 V   in        Power-down, active high, asynchronous.
CLK            1.2 V   in        28 MHz sequencer clock, gated off inside the macro while PD is high.
IBIAS          1.2 V   in        10 uA bias current, sunk by the macro.
OUTP, OUTN     3.3 V   out       Element terminals.
VDD            supply            1.2 V core supply.
VDDH           supply            3.3 V bridge supply.
VSS            supply            Ground.
============== ======= ========= ==================================================================

Operating conditions
--------------------

================================= ======================== ==========================================
Parameter                         Range                    Note
================================= ======================== ==========================================
VDD                               1.08 to 1.32 V           level independent of VDDH
VDDH                              3.0 to 3.6 V             level independent of VDD
Temperature                       0 to 85 C
IBIAS                             10 uA                    present before PD is released
PD                                high                     whenever a supply is outside its range
Supply order                      VDD before VDDH          VDD within its range before VDDH rises
CLK                               28 MHz                   runs whenever PD is low
Command frequency                 3.5 MHz                  IN2 half a cycle after IN1
Command duty                      at most 50 %             each pulse shortened by t_zero at 50 %
Least command width               10 ns
Least gap between bursts          20 clocks (714 ns)       from the end of the last command
Load                              1 kOhm parallel 47 pF    plus 1 pF pad on each terminal
================================= ======================== ==========================================

Every row is judged at four corners: tt (27 C, 1.2 V, 3.3 V), slow (ss, 85 C,
1.08 V, 3.0 V, worst-case passives), fast (ff, 0 C, 1.32 V, 3.6 V, best-case
passives) and slow_cold (ss, 0 C, 1.08 V, 3.6 V, worst-case passives). The
last one splits the supplies, so that the weakest 1.2 V drive meets the
strongest 3.3 V load in the level shifters.

Electrical characteristics
--------------------------

The table below is written by ``doc/datasheet_table.py`` from the values of
the named run. Every transistor figure comes from a simulation of the drawn
and extracted core (amrix_core, with its wiring capacitance) together with the
schematics of the other blocks, which carry estimated wire loads, with the
sequencer co-simulated from its SystemVerilog. The power figures simulate the
sequencer synthesised to kit cells. Rows judged under mismatch take 30
fixed-seed samples a corner and show mean + 3 sigma, or the worst sample where
every sample must hold. Model figures come from the real-number model with
its parameters taken from block runs at the same corner, and the sequencer's
rows from Icarus runs around the model. The sequencer's and the flow's rows
have no corner and are shown under tt. The stress figures are printed by the
burst testbench for information and are the worst of the nominal run and
every sample. A figure that reads "not yet run" is not in the named run, and
n/a marks a corner at which a row is not judged.

.. electrical table, generated by doc/datasheet_table.py; do not edit

Run: CI run of commit 80bacde, runs/signoff-values.csv.

======================================================================================================================= ==== ============= =============== ============== ================ =============== ======================================
Parameter                                                                                                               Unit Limit         tt              slow           fast             slow_cold       View
======================================================================================================================= ==== ============= =============== ============== ================ =============== ======================================
Correct pulses in an eight-cycle burst, typical                                                                              16            16              n/a            n/a              n/a             extracted core
Correct pulses in an eight-cycle burst                                                                                       16            16              16             16               16              extracted core
Second harmonic over the middle six cycles, mean + 3 sigma                                                              dBc  at most -40   -56.2           -54.1          -59.3            -58.4           extracted core
Second harmonic, stretch goal, mean + 3 sigma                                                                           dBc  at most -46   -56.2           -54.1          -59.3            -58.4           extracted core
Slew-rate difference, mean + 3 sigma                                                                                    %    at most 15    1.77            5.36           4.23             6.93            extracted core
Positive minus negative pulse width, mean +/- 3 sigma                                                                   ns   -1 to 1       -0.166 to 0.157 -0.22 to 0.189 -0.152 to 0.153  -0.173 to 0.168 extracted core
Least gap between a leg's pull-up and pull-down conducting, every sample                                                ns   at least 0    3.19            3.13           3.48             2.9             extracted core
Rise time, 10 to 90 %                                                                                                   ns   at most 12    5.91            8.28           4.58             5.97            extracted core
Fall time, 90 to 10 %                                                                                                   ns   at most 12    5.84            7.89           4.76             5.64            extracted core
PD released to the first valid pulse                                                                                    ns   at most 500   332.5           335.5          330.9            333.3           extracted core
Largest output excursion during power-down and wake-up                                                                  mV   at most 50    1.99e-05        0.00429        2.16e-05         7.3e-06         extracted core
Enabled idle current, both supplies                                                                                     uA   at most 60    49.3            n/a            n/a              n/a             extracted core, sequencer in kit cells
Power-down current, both supplies, at 85 C                                                                              uA   at most 2     n/a             n/a            1.83 (temp 85 C) n/a             extracted core, sequencer in kit cells
Model HD2 against transistors, absolute difference                                                                      dB   at most 3     0.00327         0.0543         0.0131           0.0535          model against extracted core
Model rise time against transistors, absolute error                                                                     %    at most 10    0.066           0.117          0.629            0.0259          model against extracted core
Model fall time against transistors, absolute error                                                                     %    at most 10    0.603           0.0895         0.265            0.319           model against extracted core
Model pulse width against transistors, absolute error                                                                   %    at most 10    0.0335          0.0221         0.0264           0.0224          model against extracted core
Sequencer self-checking bench around the model, failed checks                                                                at most 0     0               n/a            n/a              n/a             model, Icarus
Sequencer outputs unknown after reset, Icarus                                                                                at most 0     0               n/a            n/a              n/a             model, Icarus
Routed sequencer, DRC markers, antenna violations and open nets                                                              at most 0     0               n/a            n/a              n/a             routed
Worst setup slack at the slow and fast Liberty corners, 5 % derate                                                      ns   at least 0    27.6            n/a            n/a              n/a             routed
Worst hold slack at the slow and fast Liberty corners, 5 % derate                                                       ns   at least 0    0.119           n/a            n/a              n/a             routed
Least gap between a leg's pull-up and pull-down with commands across the refresh                                        ns   at least 0    4.09            4.03           4.27             3.63            extracted core
Output excursions that no command asked for, commands across the refresh                                                     0             0               0              0                0               extracted core
Model rise time, 10 to 90 %                                                                                             ns   at most 12    5.9             8.29           4.64             5.97            model
Model fall time, 90 to 10 %                                                                                             ns   at most 12    5.8             7.9            4.74             5.62            model
Highest output above VDDH over the wake testbench, direct swaps of polarity and 50 % duty included                      V    at most 0.3   not yet run     not yet run    not yet run      not yet run     extracted core
Leg N minus leg P delay of the extracted core, command to shifter output, the larger of the two edges, mean +/- 3 sigma ns   -0.29 to 0.29 not yet run     not yet run    not yet run      not yet run     extracted core
Largest voltage between two terminals of an HV device of the bridge or pre-drivers                                      V                  not yet run     not yet run    not yet run      not yet run     extracted core, for information
Lowest output voltage                                                                                                   V                  not yet run     not yet run    not yet run      not yet run     extracted core, for information
======================================================================================================================= ==== ============= =============== ============== ================ =============== ======================================

.. end of electrical table

Timing
------

Commands and the zero interval
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A pulse follows its command after the input stage, the non-overlap cell, the
shifter and the pre-driver, and lasts about as long as the command. IN1 and IN2 must
never be high together, and overlapping commands are refused with both legs
pulled down.

A leg's command may rise only once the other input has been low for the zero
interval t_zero. The interval is a current-starved delay on a MIM capacitor,
one on each side, timed from the other input buffered ahead of its enable gate.
It must cover the other leg's path to the end of its trailing edge less this
leg's own path to its pull-up, 7.6 ns at slow, and is sized with margin for
that corner. Its current comes from the fixed 10 uA reference, so it hardly
moves over the corners:

========= ============= =============
Corner    t_zero, leg P t_zero, leg N
========= ============= =============
tt        12.53 ns      12.56 ns
slow      13.10 ns      13.17 ns
fast      12.05 ns      12.08 ns
slow_cold 12.91 ns      12.91 ns
========= ============= =============

These are schematic figures of the input block testbench (``signoff sim
signoff/amrix.toml input --corner CORNER --samples 0``), run on the working
tree that became commit c3b5fc0. The input stage and the bias mirror that
feeds it are unchanged since. Without it, a pulse that follows the opposite
one directly (IN2 rising as IN1 falls) would turn one leg's pull-down and the
other leg's pull-up on together while the element still holds VDDH, and throw
both outputs past the rails. The standard burst, with 28.6 ns between opposite
commands, is not shortened. At 50 % duty each pulse is t_zero shorter than its
command, and the two sides' intervals differ under mismatch, so the second
harmonic at 50 % duty is not a specified figure. The first pulse after EN
rises is cut in the same way as every later one, so the wake-up time does not
depend on the duty.

Commands narrower than the dead time are swallowed by the non-overlap cell,
which leaves the leg at rest. A command a little longer than the dead time
holds the pull-up for at least 1.8 ns (fast) to 3.2 ns (slow_cold), and the
pull-down waits for it.

Power-down and wake-up
~~~~~~~~~~~~~~~~~~~~~~

While PD is high the bias is off, the clock gate is closed, and EN and LSET are
low. When PD rises, EN falls at once, both input gates clear, and the
non-overlap cells end any pulse through the normal return-to-zero path with
the bias still running. About 40 ns later the bias stops and SETHU and then
SETHD preset the shifters, which only confirms the state that they hold. Both
terminals stay within 50 mV of ground through power-down and the wake-up, with
both supplies within range. They are not held within 50 mV while a supply
ramps. IBIAS must be present before PD is released, because the shifters' gate
bias and the dead-time timers start from it.

========================================= ====================================
Event                                      Time
========================================= ====================================
PD falls                                   0
LSET high (shifters preset)                2nd to 4th clock edge after release
EN rises                                   6th clock edge after release
First valid pulse                          at most 500 ns after release
========================================= ====================================

Each input gate opens at the first moment its own input is low after EN rises,
so opening never cuts a pulse. A command that begins while EN is low gives no
pulse.

Refresh and bursts
~~~~~~~~~~~~~~~~~~

The sequencer catches every command edge asynchronously, so a command of
10 ns, the least width, is never missed. After the last command of a burst it
counts quiet clocks and refreshes the shifters. A command that ends before
clock edge k, with none rising before edge k + 13, drops EN at edge k + 15,
pulses LSET from edge k + 16 to k + 17, and raises EN again at edge k + 19. A
command less than 12 clocks after the end of the previous one is therefore
always passed whole. A command that begins while EN is low is shut out until
its input has been low again, so a burst that follows another must start at
least 20 clocks (714 ns) after the previous one ends, to pass its first command
at any clock phase.

Power-up and supply loss
~~~~~~~~~~~~~~~~~~~~~~~~

VDD must be within its range before VDDH rises, and PD must be high whenever a
supply is outside its range. The macro is released only once both supplies are
within range, and the wake-up then runs as after any power-down.

PD acts only through the 1.2 V domain, by way of the bias block's set shifter,
which drives the presets SETHU and SETHD. While VDD is absent both inputs of
that shifter are low, so nothing asserts the presets, and the shifter latches
come up in a state of their own as VDDH rises. Bringing VDDH up first with PD
high therefore fails. It turns both pull-ups on, so that both terminals follow
VDDH, or a leg's pull-up and pull-down together, so that the leg conducts from
VDDH to ground, until VDD is up.

Nothing in the 3.3 V domain resets the shifter latches. A VDDH ramp with VDD up
and PD low can leave the shifter outputs low, both pull-ups on and both
terminals at VDDH until the first command, and a VDD lost during a pulse leaves
the pull-up on with PD unable to act. A supply monitor in the 3.3 V domain,
which would force the safe state while a supply is absent, is not built yet.

Balanced slew rate
------------------

Each leg's pull-up is a 320 um high-voltage PMOS of 0.5 um length and its
pull-down a 75 um NMOS of 0.6 um, a width ratio that makes the leading and
trailing edges of a pulse equal. In each level shifter the set and reset
coupling capacitors (six and seven units of 7.75 fF) make the rising and
falling delays equal. With equal edges the pulse width holds across corners,
and because the negative pulse is the positive one on the other leg, the two
legs track. The second harmonic then arises only from leg-to-leg mismatch.
Without mismatch the legs match below the simulation's own error, so a nominal
run says only that the drawn legs are alike. The plots below are from the same
run as the table.

.. image:: burst.png

.. image:: mismatch.png

Device stress
-------------

The bridge gates swing the whole of VDDH, which at 3.6 V is above the 3.3 V
gate rating of the high-voltage devices. The operating range therefore carries
a gate stress at its top supply.

On the trailing edge of a pulse the element's charge splits about ground, and
the idle terminal is driven below ground until the pull-down's drain junction
clamps it. That pull-down then sees more than VDDH from gate to drain, the
idle pull-up more than VDDH from source to drain, and the junction injects
into the substrate, so the bridge devices need guard rings when they are
drawn. The burst testbench prints two figures at every corner and sample, for
information (table above): stress_v, the largest voltage between any two
terminals of any high-voltage device of the bridge and the pre-drivers, and
vout_min_v, the lowest output voltage. They are not bounded yet. A bridge whose
switches turn on in segments from delay taps, with wider pull-downs, is to
bound them.

Real-number model
-----------------

``model/amrix_model.sv`` (module amrix_model) turns IN1, IN2 and EN into the
real voltages OUTP and OUTN for system simulation, in volts, with time in ns.
A leg's gate opens while EN is high and the leg's input is low, and closes when
EN falls. Leg P is asked on while IN1 is high, IN2 is low and its gate is open,
and leg N likewise with the inputs exchanged. The model has no zero interval,
so at 50 % duty its pulses are as long as their commands.

Each leg switches at fixed delays after the edges of its command. For a
command from t_r to t_f:

================================================== ===============================================
Switch                                             Time
================================================== ===============================================
Pull-down off                                      t_r + delay_down_off
Pull-up on, if t_f - t_r is at least min_command   t_on = t_r + delay_up_on
Pull-up off                                        t_off = max(t_f + delay_up_off, t_on + min_hold)
Pull-down on                                       t_off + delay_down_on - delay_up_off
Pull-down on, after a shorter command              t_f + delay_down_off
================================================== ===============================================

A command shorter than min_command is swallowed as the non-overlap cell
swallows it. The pull-down lets go for about the command's width and the
output stays at 0 V. A command just longer holds the pull-up for min_hold, as
the cell's held pull-up request does. A command that returns before the
pull-down is on again brings the pull-up back after delay_up_on - min_command,
because the cell's pull-down-off timer was not reset.

Between switchings each leg voltage approaches its target exponentially from
the last switching t_s::

    v(t) = v_end + (v(t_s) - v_end) exp(-(t - t_s) / tau)

(v_end, tau) is (level, tau_up) while the leg's pull-up is on, (0, tau_down)
while its pull-down is on, and (the other leg's voltage at t_s, tau_float)
while both are off. The element sees OUTP - OUTN, so a leg's level and tau_up
are those of its pulse with the other leg's pull-down on, and its tau_down that
of the trailing edge with both pull-downs on. The dip of the idle terminal
below ground is left out. The model is event-driven. While a leg moves it
samples its voltage every step_ns on a grid common to both legs, and it stops
once within settle_v of its target, so the cost of a burst follows its number
of edges.

The parameters are declared in ``model/typical.svh``, written by the model
testbench in a tt run. An instance takes other values from an override list
(``.tau_up_p(2.68),``).

========================== ====================================================== ==========
Parameter                  Meaning                                                tt, leg P
========================== ====================================================== ==========
delay_down_off_p, _n       Command rise to pull-down off, ns                      3.360
delay_up_on_p, _n          Command rise to the start of the rising edge, ns       8.989
delay_up_off_p, _n         Command fall to pull-up off, ns                        3.505
delay_down_on_p, _n        Command fall to the start of the falling edge, ns      8.384
min_command_p, _n          Shortest command that turns the pull-up on, ns         4.870
min_hold_p, _n             Shortest pull-up time, ns                              3.737
tau_up_p, _n               Rising-edge time constant, ns                          2.676
tau_down_p, _n             Falling-edge time constant, ns                         2.639
level_p, _n                Output with the pull-up on, V                          3.168
tau_float                  Time constant of a floating leg (1 kOhm, 48 pF), ns    48
step_ns, settle_v          Sample step, ns, and settling band, V                  0.05, 1e-4
========================== ====================================================== ==========

The Gaussian bursts of ``make gaussian`` (``runs/gaussian.txt``) run through
the sequencer and the model, and every command of both 128-cycle bursts is
plotted below with its pulse.

.. image:: gaussian.png

Layout of the core
------------------

.. image:: amrix_core.png

The core is drawn by ``layout/amrix_core.py`` from the kit's PCells and
measures 281.75 by 53.67 um (15,122 um2). Six shifter cells of one pitch
(46.89 um) stand in one row, all in the same orientation: a dummy, leg P's
pull-up and pull-down shifters, leg N's pull-up and pull-down shifters, and a
second dummy. The two non-overlap cells sit below the row in the same
orientation, each centred under its own leg's two shifters. Every MIM
capacitor is a count of one 2.22 um unit (7.75 fF): six units for a shifter's
set capacitor, seven for its reset capacitor and one for the pull-up-off timer.
VB, SETHU and SETHD run along the shifter row, and every port is labelled on
metal in the top cell. Inside each cell the devices stand in two rows about a
channel of third-metal tracks, and the timer ramps and shifter gate nodes are
kept short and away from nodes that move against them, because their wiring
adds to the capacitance that sets the dead time and divides the shifter's kick.

The two legs of the core are translated copies. Leg N's shifters, non-overlap
cell and routes are leg P's moved by two shifter pitches, 93.78 um along the
row, with no mirror and no interleaving. A process gradient along the row
therefore goes straight into the leg-to-leg skew, which the kit's random
mismatch does not model and no row measures. The bridge, when it is drawn, is
to interleave the two legs' fingers.
