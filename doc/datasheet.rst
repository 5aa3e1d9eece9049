Amrix return-to-zero bipolar pulser
===================================

Amrix is a pulser macro on IHP SG13G2 for a wearable ultrasound patch. It
drives one transducer element, modelled as 1 kOhm in parallel with 47 pF,
differentially from a 3.3 V H-bridge, and places +VDDH, 0 or -VDDH across it
as its two 1.2 V commands ask. Its main figure is the second harmonic of the
differential pulse, at most -40 dBc under mismatch at every corner, which is low
enough for tissue harmonic imaging. A power-down pin and a counted wake-up let
the patch transmit in short bursts and sleep between them.

The bridge follows the balanced slew rate technique (Hsia, "A Balanced
Slew-Rate High-Voltage Integrated Bipolar Pulse Generator for Medical
Ultrasonic Imaging Applications", sections 2 and 3). A positive pulse is a
negative pulse with the two legs exchanged, so the second harmonic comes only
from differences between the legs, and the legs are drawn and matched as one
core.

Block diagram
-------------

::

   IN1 IN2 --> amrix_in --CMDP--> amrix_nov --DNP--> amrix_ls --> amrix_drvn --GNP--+
               (gates,            (leg P)    --UPBP-> amrix_ls --> amrix_drvp --GPP--+-- amrix_leg P --> OUTP
                RTZ decode)
                         --CMDN--> amrix_nov --DNN--> amrix_ls --> amrix_drvn --GNN--+
                                   (leg N)    --UPBN-> amrix_ls --> amrix_drvp --GPN--+-- amrix_leg N --> OUTN
   IBIAS PD LSET --> amrix_bias --> NB, PB (delays), VB (shifter gates), SETHU, SETHD (presets)
   CLK PD IN1 IN2 --> clock gate --> amrix_seq --> EN, LSET
                      amrix_core = 2 x amrix_nov + 4 x amrix_ls with their MIM capacitors

The input stage gates each command with EN and decodes it into one command a
leg. Each non-overlap cell turns its leg's command into a pull-up and a
pull-down command with a dead time between them, set by a current-starved
timer on a MIM capacitor. Four capacitively coupled level shifters carry the
commands to the 3.3 V domain, where pre-drivers drive the gates of the bridge.
The sequencer holds EN low through power-down and the wake-up, presets the
shifters with LSET, and refreshes them after every burst.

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

================================= ======================== ================================
Parameter                         Range                    Note
================================= ======================== ================================
VDD                               1.08 to 1.32 V
VDDH                              3.0 to 3.6 V
Temperature                       0 to 85 C
IBIAS                             10 uA                    present before PD is released
CLK                               28 MHz                   runs whenever PD is low
Command frequency                 3.5 MHz                  IN2 half a cycle after IN1
Least command width               10 ns
Least gap between bursts          20 clocks (714 ns)       from the end of the last command
Load                              1 kOhm parallel 47 pF    plus 1 pF pad on each terminal
================================= ======================== ================================

The corners at which every row is judged are tt (27 C, 1.2 V, 3.3 V), slow
(ss, 85 C, 1.08 V, 3.0 V, worst-case passives), fast (ff, 0 C, 1.32 V, 3.6 V,
best-case passives) and slow_cold (ss, 0 C, 1.08 V, 3.6 V, worst-case
passives). The last one splits the supplies, so that the weakest 1.2 V drive
meets the strongest 3.3 V load in the level shifters.

Electrical characteristics
--------------------------

The table below is written by ``doc/datasheet_table.py`` from the values of the
named ``signoff run``. Every transistor figure comes from a simulation of the
drawn and extracted core (amrix_core, with its wiring capacitance) together with
the schematics of the other blocks, which carry estimated wire loads, with the
sequencer co-simulated from its SystemVerilog. The power figures simulate the
synthesised sequencer at transistor level. Rows judged under mismatch take 30
fixed-seed samples a corner and show mean + 3 sigma, or the worst sample where
every sample must hold. Model figures come from the real-number model with its
parameters taken from block runs at the same corner, and the sequencer's rows
from Icarus runs around the model. The sequencer's and the flow's rows have no
corner and are shown under tt.

.. electrical table, generated by doc/datasheet_table.py; do not edit
.. from CI run of commit 80bacde

================================================================================ ==== =========== =============== ============== ================ =============== ============================
Parameter                                                                        Unit Limit       tt              slow           fast             slow_cold       View
================================================================================ ==== =========== =============== ============== ================ =============== ============================
Correct pulses in an eight-cycle burst, typical                                       16          16              n/a            n/a              n/a             extracted core
Correct pulses in an eight-cycle burst                                                16          16              16             16               16              extracted core
Second harmonic over the middle six cycles, mean + 3 sigma                       dBc  at most -40 -56.2           -54.1          -59.3            -58.4           extracted core
Second harmonic, stretch goal, mean + 3 sigma                                    dBc  at most -46 -56.2           -54.1          -59.3            -58.4           extracted core
Slew-rate difference, mean + 3 sigma                                             %    at most 15  1.77            5.36           4.23             6.93            extracted core
Positive minus negative pulse width, mean +/- 3 sigma                            ns   -1 to 1     -0.166 to 0.157 -0.22 to 0.189 -0.152 to 0.153  -0.173 to 0.168 extracted core
Least gap between a leg's pull-up and pull-down conducting, every sample         ns   at least 0  3.19            3.13           3.48             2.9             extracted core
Rise time, 10 to 90 %                                                            ns   at most 12  5.91            8.28           4.58             5.97            extracted core
Fall time, 90 to 10 %                                                            ns   at most 12  5.84            7.89           4.76             5.64            extracted core
PD released to the first valid pulse                                             ns   at most 500 332.5           335.5          330.9            333.3           extracted core
Largest output excursion during power-down and wake-up                           mV   at most 50  1.99e-05        0.00429        2.16e-05         7.3e-06         extracted core
Enabled idle current, both supplies                                              uA   at most 60  49.3            n/a            n/a              n/a             extracted core
Power-down current, both supplies, at 85 C                                       uA   at most 2   n/a             n/a            1.83 (temp 85 C) n/a             extracted core
Model HD2 against transistors, absolute difference                               dB   at most 3   0.00327         0.0543         0.0131           0.0535          model against extracted core
Model rise time against transistors, absolute error                              %    at most 10  0.066           0.117          0.629            0.0259          model against extracted core
Model fall time against transistors, absolute error                              %    at most 10  0.603           0.0895         0.265            0.319           model against extracted core
Model pulse width against transistors, absolute error                            %    at most 10  0.0335          0.0221         0.0264           0.0224          model against extracted core
Sequencer self-checking bench around the model, failed checks                         at most 0   0               n/a            n/a              n/a             model
Sequencer outputs unknown after reset, Icarus                                         at most 0   0               n/a            n/a              n/a             model
Routed sequencer, DRC markers, antenna violations and open nets                       at most 0   0               n/a            n/a              n/a             routed
Worst setup slack at the slow and fast Liberty corners, 5 % derate               ns   at least 0  27.6            n/a            n/a              n/a             routed
Worst hold slack at the slow and fast Liberty corners, 5 % derate                ns   at least 0  0.119           n/a            n/a              n/a             routed
Least gap between a leg's pull-up and pull-down with commands across the refresh ns   at least 0  4.09            4.03           4.27             3.63            extracted core
Output excursions that no command asked for, commands across the refresh              0           0               0              0                0               extracted core
Model rise time, 10 to 90 %                                                      ns   at most 12  5.9             8.29           4.64             5.97            model
Model fall time, 90 to 10 %                                                      ns   at most 12  5.8             7.9            4.74             5.62            model
================================================================================ ==== =========== =============== ============== ================ =============== ============================

.. end of electrical table

Balanced slew rate
------------------

Each leg's pull-up is a 320 um high-voltage PMOS of 0.5 um length and its
pull-down a 75 um NMOS of 0.6 um, a width ratio that makes the leading and
trailing edges of a pulse equal. In each level shifter the set and reset
coupling capacitors (six and seven units of 7.75 fF) make the rising and
falling delays equal. With equal edges the pulse width holds across corners,
and because the negative pulse is the positive one on the other leg, the two
legs track. The second harmonic then arises only from leg-to-leg mismatch: at
nominal it is below -96 dBc at every corner, and under mismatch its mean + 3
sigma is -54.1 dBc at worst (slow), so the -46 dBc stretch goal is met with
8 dB to spare. The plots below are from the same run as the table.

.. image:: burst.png

.. image:: mismatch.png

Power-down and wake-up
----------------------

While PD is high the bias is off, the clock gate is closed and EN and LSET are
low, and both terminals stay within 50 mV of ground through power-down and the
wake-up (row quiet). IBIAS must be present before PD is released, because the
shifters' gate bias and the dead-time timers start from it.

========================================= ====================================
Event                                      Time
========================================= ====================================
PD falls                                   0
LSET high (shifters preset)                2nd to 4th clock edge after release
EN rises                                   6th clock edge after release
First valid pulse                          at most 500 ns after release
========================================= ====================================

After the last command of a burst the sequencer counts twelve quiet clocks and
then refreshes the shifters: EN drops, LSET pulses for one clock and EN comes
back, 19 clocks after the end of the last command. A command that begins while
EN is low is shut out until its input has been low again, so a burst that
follows another must start at least 20 clocks (714 ns) after the previous one
ends. The architecture's 18 clocks (640 ns) are too short by two clocks. The
sequencer catches every command edge asynchronously, so a command of 10 ns, the
least width, is never missed and never starts a refresh inside a burst.
Commands narrower than the dead time are swallowed: the runt testbench sweeps
leg P's command from 3 to 7 ns across the dead time at every corner, and after
each the leg is back at rest with both switches never on together. All of this is checked by the logic bench and ``make
gaussian`` (runs/gaussian.txt), whose two 128-cycle bursts are plotted below.

.. image:: gaussian.png

Stresses
--------

At the fast corner VDDH is 3.6 V, and the bridge gates swing the whole of it,
above the 3.3 V gate rating of the high-voltage devices. The datasheet's
operating range therefore carries a gate stress at its top supply.

On the trailing edge of a pulse the element's capacitance drives the idle
terminal below ground: the lowest output voltage at nominal is -0.84 V at tt,
-0.72 V at slow, -0.96 V at fast and -0.91 V at slow_cold (vout_min_v of the
burst testbench in the same run). The bridge's drain junctions then conduct, so the
bridge devices need guard rings when they are drawn.

Real-number model
-----------------

model/amrix_model.sv turns IN1, IN2 and EN into real OUTP and OUTN for system
simulation. Each leg's edge is a delay, the dead time and an exponential
approach with the pull-up or pull-down time constant into the element, and
commands shorter than the dead time are swallowed as in the transistors. Its
typical parameters are committed in model/typical.svh. The model bench takes
its parameters at each corner from runs of the extracted core, the pre-drivers
and the bridge, and compares the model with the whole transistor circuit on the
same stimulus.

Layout of the core
------------------

.. image:: amrix_core.png

The core, drawn by layout/amrix_core.py from the kit's PCells, measures 281.75
by 53.67 um (15,122 um2). The four level shifters sit in one row in the same
orientation with a dummy at each end, and their capacitors are drawn as arrays
of one unit. The two non-overlap cells sit side by side below the row in the
same orientation, so every route of leg N is the route of leg P moved by two
shifter pitches. VB, SETHU and SETHD run along the row. In the CI run of
commit 80bacde (``signoff run signoff/amrix_core.toml``, SIGNOFF PASS with DRC,
LVS and extraction clean) the extracted core's leg-to-leg delay difference over
30 samples, mean - 3 sigma to mean + 3 sigma, stays within -0.158 to 0.173 ns
at every corner, against 0.29 ns.
