# Amrix

Amrix is a return-to-zero bipolar pulser macro on IHP SG13G2 for a wearable
ultrasound patch. It drives one transducer element (1 kohm in parallel with
47 pF) differentially from a 3.3 V H-bridge and gives +3.3 V, 0 or -3.3 V across
it. Its main figure is the second harmonic of the differential pulse, at most
-40 dBc under mismatch at every corner, low enough for tissue harmonic imaging.
A power-down pin and a counted wake-up let the patch transmit in short bursts.

The design follows the balanced slew rate technique (Hsia, "A Balanced
Slew-Rate High-Voltage Integrated Bipolar Pulse Generator for Medical Ultrasonic
Imaging Applications", sections 2 and 3). The negative pulse is the positive one
with the two bridge legs exchanged, so the second harmonic comes only from
differences between the legs. One cell serves the four level shifters, one the
two non-overlap generators and one the two legs. The pull-up to pull-down width
ratio of each leg makes the leading and trailing edges equal, and the set to
reset coupling-capacitor ratio of each shifter makes its rising and falling
delays equal.

The datasheet, doc/datasheet.rst, gives the pins, operating conditions,
electrical figures per corner, power-down and wake-up timing, stresses, the
real-number model and the core's layout. The views of the design are the SPICE
subcircuits in cells/, the sequencer's SystemVerilog in rtl/ with its routed
block from the stock OpenROAD flow (flow/), the real-number model in model/,
and the drawn core (layout/).

## Block diagram

```
 IN1 IN2 --> amrix_in --CMDP--> amrix_nov --DNP--> amrix_ls --> amrix_drvn --GNP--+
             (gates,            (leg P)    --UPBP-> amrix_ls --> amrix_drvp --GPP--+-- amrix_leg P --> OUTP
              RTZ decode)                                                          
                       --CMDN--> amrix_nov --DNN--> amrix_ls --> amrix_drvn --GNN--+
                                 (leg N)    --UPBN-> amrix_ls --> amrix_drvp --GPN--+-- amrix_leg N --> OUTN
 IBIAS PD LSET --> amrix_bias --> NB, PB (delays), VB (shifter gates), SETHU, SETHD (presets)
 CLK PD IN1 IN2 --> sg13g2_lgcp_1 clock gate --> amrix_seq (SystemVerilog) --> EN, LSET
                    amrix_core = 2 x amrix_nov + 4 x amrix_ls with their MIM capacitors
```

## Results

The figures below are from one CI run (`.ci/run` with an empty HOME, CI=true) of
commit 80bacde in a clean clone, whose last lines were `SIGNOFF PASS amrix` and
`SIGNOFF PASS amrix_core`. Its table and values (report build/signoff/amrix of
that run) are copied into runs/signoff-table.md and runs/signoff-values.csv, and
the datasheet's electrical table and plots (doc/datasheet.rst) are made from the
same run. Every transistor bench of `signoff/amrix.toml` simulates the drawn and
extracted core (amrix_core, with its wiring capacitance) together with the
schematics of the other blocks, which carry estimated wire loads. The sequencer
is co-simulated from its SystemVerilog, except in the power testbench, which
simulates it synthesised to kit cells. signoff's table calls these netlists
"schematic", since most blocks are. Nominal figures are the plain run at each
corner; the mismatch rows take 30 fixed-seed samples at each corner. The model
rows compare the real-number model with the same transistor circuit. Nothing is
open in `signoff/pending`.

| Row | Limit | tt | slow | fast | slow_cold | View |
|---|---|---|---|---|---|---|
| Correct pulses (function, function_tt) | 16 | 16 | 16 | 16 | 16 | extracted core |
| Rise time, ns | at most 12 | 5.91 | 8.28 | 4.58 | 5.97 | extracted core |
| Fall time, ns | at most 12 | 5.84 | 7.89 | 4.76 | 5.64 | extracted core |
| HD2 nominal, dBc | | -98.0 | -96.3 | -100.7 | -101.9 | extracted core, for information |
| HD2 mean + 3 sigma, dBc (hd2, hd2_stretch) | at most -40 (stretch -46) | -56.2 | -54.1 | -59.3 | -58.4 | extracted core |
| SRDP mean + 3 sigma, % | at most 15 | 1.8 | 5.4 | 4.2 | 6.9 | extracted core |
| Width difference mean +/- 3 sigma, ns | within 1 | -0.17 to 0.16 | -0.22 to 0.19 | -0.15 to 0.15 | -0.17 to 0.17 | extracted core |
| Least gap between a leg's switches over 30 samples, ns | at least 0 | 3.19 | 3.13 | 3.48 | 2.90 | extracted core |
| Wake-up to first valid pulse, ns | at most 500 | 332.5 | 335.5 | 330.9 | 333.3 | extracted core |
| Output excursion in power-down and wake-up, mV | at most 50 | 2e-5 | 0.0043 | 2e-5 | 7e-6 | extracted core |
| Enabled idle current, uA | at most 60 | 49.3 | | | | extracted core, sequencer in kit cells |
| Power-down current at 85 C, uA | at most 2 | | | 1.83 | | extracted core, sequencer in kit cells |
| Least gap with commands across the refresh, ns | at least 0 | 4.09 | 4.03 | 4.27 | 3.63 | extracted core |
| Unexpected excursions across the refresh | 0 | 0 | 0 | 0 | 0 | extracted core |
| Model HD2 error, dB | at most 3 | 0.003 | 0.054 | 0.013 | 0.054 | model against extracted core |
| Model rise error, % | at most 10 | 0.07 | 0.12 | 0.63 | 0.03 | model against extracted core |
| Model fall error, % | at most 10 | 0.60 | 0.09 | 0.27 | 0.32 | model against extracted core |
| Model width error, % | at most 10 | 0.03 | 0.02 | 0.03 | 0.02 | model against extracted core |
| Model's own rise and fall, ns (model_own_rise, model_own_fall) | at most 12 | 5.90, 5.80 | 8.29, 7.90 | 4.64, 4.74 | 5.97, 5.62 | model |
| Sequencer bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | | model, Icarus |
| Routed sequencer violations; setup and hold slack, ns | 0; at least 0 | 0; 27.6 and 0.119 | | | | routed, slow and fast Liberty |
| Lowest output voltage (vout_min_v, nominal), V | | -0.84 | -0.72 | -0.96 | -0.91 | extracted core, for information |

HD2 and the width difference meet their limits with margin at every corner, and
HD2 its -46 dBc stretch by 8.1 dB at the worst corner (slow). Without mismatch
the legs match below the simulation's own error. No two switches of a leg were
on together in any of the 124 burst runs, the least gap being 2.90 ns (slow_cold
sample 16), and no run of either configuration stopped. The mismatch and burst
figures equal those of the CI run of commit f70b60b, whose circuit is the same.
The power-down current has 0.17 uA to spare with the sequencer's flip-flops at
transistor level.

The four planted faults were each caught in that run: the pull-up entered per
finger failed model_own_rise, the power-down switch left out of amrix_bias
failed pd_current, EN raised before the settle count failed logic_bench (faults
of `signoff/amrix.toml`, 188 s), and the set capacitor drawn a unit short failed
LVS (`signoff/amrix_core.toml`, 4 s).

## Matched core

amrix_core is drawn by `layout/amrix_core.py` from the kit's PCells. `make layout`
writes build/layout/amrix_core.gds, which is not committed, and `make layout-png`
plots it into doc/amrix_core.png. The four level shifters sit in one row, in the
same orientation, with a dummy shifter at each end. The two non-overlap cells sit
below the row, each under the two shifters of its own leg and in the same
orientation, so every route of leg N is the route of leg P moved by two shifter
pitches. Each MIM capacitor of the core is a count of one 2.22 um unit (7.75 fF):
six units for a shifter's set capacitor, seven for its reset capacitor and one
for the pull-up off timer. VB, SETHU and SETHD run along the shifter row, and every
port is labelled on metal in the top cell. The core measures 281.75 um by 53.67 um
(15,122 um2, the area that signoff reports).

Inside each cell the devices stand in two rows about a channel of third-metal
tracks. The timer ramps and the shifter gate nodes are kept short and away from
nodes that move against them, because their wiring adds to the capacitance that
sets the dead time and divides the shifter's kick. Extraction still adds 5 to 7 fF
to each of them.

`signoff/amrix_core.toml` judges the core alone: DRC, LVS, extraction, the layout
fault, and one row, the delay of leg N minus that of leg P from each command to
its shifter output (benches/core.sp), over 30 mismatch samples at each corner.
The figures below are from `signoff run signoff/amrix_core.toml -j 3` on the files
of commit c59a81d, whose verdict was SIGNOFF PASS (DRC, LVS, extraction, the layout
fault and the row), while other simulations shared the machine. The core
testbench now runs at the burst's tolerances with the burst's step limiter
(section Run time); none of its 124 runs stopped.

| Row | Limit | tt | slow | fast | slow_cold |
|---|---|---|---|---|---|
| Leg skew, mean - 3 sigma to mean + 3 sigma, ns | within 0.29 | -0.138 to 0.141 | -0.158 to 0.173 | -0.148 to 0.141 | -0.150 to 0.173 |

The nominal delays of the same bench show what the wiring costs (`signoff sim
signoff/amrix_core.toml core --corner CORNER --samples 0`, with and without
`--schematic`, on the circuit and bench of commit d9ae878, at the core's earlier
tolerances, reltol 1e-4 and chgtol 1e-15):

| Leg P delay, ns | tt | slow | fast | slow_cold |
|---|---|---|---|---|
| Command rise to pull-up shifter output, extracted | 6.72 | 7.90 | 6.14 | 7.37 |
| Command rise to pull-up shifter output, schematic | 5.05 | 5.65 | 4.79 | 5.34 |
| Command fall to pull-down shifter output, extracted | 6.15 | 7.05 | 6.01 | 6.22 |
| Command fall to pull-down shifter output, schematic | 4.93 | 5.36 | 5.03 | 4.72 |

The core testbench lets the legs take turns 30 ns apart, as the standard burst
does, and measures leg N's command and then leg P's second one, so that both
follow the other leg's command alike. The two legs share NB and PB, and each
timer source kicks them at the end of its ramp; a lone command's lead is
0.25 ns (schematic) and 0.27 ns (extracted) shorter at tt than one 30 ns after
the other leg's (see doc/failures.rst, Bias lines carry one leg's timer kick to
the other).

Every bench of `signoff/amrix.toml` simulates the extracted core. The block
testbenches of the non-overlap cell and the shifter, and the non-overlap load of
the input stage's, simulate the schematics, and the bias testbench loads the bias
with the extracted core. The runt testbench (benches/blocks/runt.sp) runs the
extracted core with leg P's commands swept from 3 to 7 ns in 50 ps steps,
across the dead time at every corner, and prints the least gap between the leg's
switches and the number of commands after which the leg is not back at rest. The standard burst at tt (`signoff sim signoff/amrix.toml
burst --corner tt --samples 0` on the circuit of commit abba339, the extracted
columns with ngspice's `rusage` added to the testbench) gave:

| Figure | Schematic | Extracted core | Extracted core, reltol 1e-4 and chgtol 1e-15 |
|---|---|---|---|
| pulses | 16 | 16 | 16 |
| hd2_dbc | -109.8 | -99.4 | -119.7 |
| width_diff_ns | -0.003 | -0.0005 | -0.0001 |
| rise_ns | 5.86 | 5.89 | 5.87 |
| fall_ns | 5.82 | 5.79 | 5.83 |
| lead_p_ns (command to the leading edge's middle) | 8.66 | 10.30 | 10.30 |
| dead_ns | 2.58 | 3.45 | 3.47 |

Without mismatch the legs match so closely that the nominal HD2 is below the
simulation's own error; it says only that the drawn legs are alike. The
extracted core adds about 1.6 ns to each edge's delay and 0.9 ns to the least
gap between a leg's switches.

## Sequencer testbench

The sequencer is judged in Icarus around the real-number model at its committed
typical parameters (model/typical.svh), so the bench has no corner. The logic
bench of `signoff/amrix.toml` runs `benches/logic/run.py bench`, which compiles
and runs two testbenches and prints `failures` and `unknown_outputs` for the
rows logic_bench and logic_reset. It exits non-zero when a compile or a run
fails, when Icarus reports an error, or when a figure line is missing. Both
testbenches put amrix_seq behind the kit's clock gate and inverter, taken from
the kit's own Verilog, as amrix_seqwrap does in the transistor benches.

The self-checking testbench (benches/logic/amrix_logic_tb.sv) builds its whole
stimulus first, predicts EN and LSET from it by the sequencer's documented edge
counts, and then checks the run against the prediction. Clock edges are at
5 ns + k times 35.714 ns, and no input edge lies within 10 ps of one.

| Phase | Stimulus |
|---|---|
| Power-up | PD high from time zero with a 40 % duty burst running, released at 300.3 ns so that IN2 is high when EN rises. |
| Second release | A 50 % duty burst, PD raised 20 ns into a positive pulse and released mid-burst so that IN1 is high when EN rises. |
| Refresh sweep | A 0.4 T command, then one on the other input starting 12 to 21 clock edges after it ends, in half-clock steps, 0.4 T and 10 ns wide. |
| Gaussian burst | 24 cycles of pulse-width modulation, 10 ns at both ends and 0.4 T in the middle, every command centred halfway between two clock edges. |

| Check | Rule |
|---|---|
| EN and LSET | Equal to the prediction at every mid-clock and 0.5 ns after every PD rise. They change only on a clock edge or at PD, are never high together, and EN rises at least two clocks after LSET falls. After release LSET is high from the second to the fourth clock edge and EN rises on the sixth. A command that ends before edge k, with none rising before k + 13, drops EN at k + 15, pulses LSET from k + 16 to k + 17 and raises EN at k + 19. |
| Outputs at zero | Within 50 mV of ground in power-down from 50 ns after PD rises, and from release until EN rises. |
| Gates | A command that begins while EN is low gives no pulse, even if EN rises before it ends. One that EN cuts may give one pulse, which must end within 40 ns of EN falling. |
| Whole commands | Exactly one pulse of the command's polarity, starting within the command or 40 ns after it. It reaches 80 % of VDDH (3.3 V) for a 0.4 T command and half of VDDH for a narrower one, and its width at half its own peak is within 1 ns of the command's width plus the steady offset, the mean over the 0.4 T commands. Pulses that swing straight into the opposite one (50 % duty) are not held to the width rule. |
| Bursts | A command less than 12 clocks or at least 20 clocks after the latest command's end passes whole, and EN neither falls nor LSET rises inside a Gaussian burst. |
| Stimulus | No command narrower than 10 ns, and the Gaussian burst holds 10 ns and 30 ns commands on both inputs. |
| Pulses | Every pulse answers a command, no output value is unjudged, and no pulse is left open. |

The reset test (benches/logic/amrix_reset_tb.sv) runs three copies of the
sequencer and the model: PD high before time zero, and PD raised at 1 ns with
the clock held low and held high until 50 ns. It then releases PD, runs a short
burst and raises PD again 20 ns into a pulse. Each nanosecond from 2 ns to 3 us
it counts as unknown_outputs every x or z on EN or LSET and every model output
that is not a number.

`signoff sim signoff/amrix.toml logic --corner tt --samples 0` on commit 8da1ca4
gave failures = 0 and unknown_outputs = 0 (commit 488f5bf took 6.3 s, of which
the compiles and runs of the two testbenches took 5.4 s). The testbench
simulates 72.3 us with 156 commands. 127 passed whole, 5 were cut by EN falling
at a refresh or at PD, 24 were shut out by a closed gate, and the steady width
offset was -0.889 ns.
The same testbench run with +list prints the sweep, which sets the least gap
between bursts:

| Swept command's start after the first command's end | 0.4 T command | 10 ns command |
|---|---|---|
| 12.55 and 13.05 clocks | whole | whole |
| 13.55 to 15.05 clocks | cut by the refresh | whole |
| 15.55 to 19.05 clocks | shut out by the gate | shut out by the gate |
| 19.55 to 21.05 clocks | whole | whole |

A burst that follows another must therefore start at least 20 clocks (714 ns)
after the previous one ends, to pass its first command at any clock phase. The
18 clocks (640 ns) given in the architecture (Amrix architecture, Operation)
shut the first command out.

The planted fault tests/faults/en_before_settle.patch takes EN from the fourth
wake stage, so it rises one clock after LSET falls. On a scratch copy with the
patch applied the testbench reported failures = 4: EN high against the
prediction at both releases, and EN rising 35.7 ns after LSET fell at both.

`make gaussian` runs two 128-cycle Gaussian bursts through the sequencer and the
model, one with every command centred halfway between two clock edges and one
with every command centred on an edge, and writes every command with its
verdict into `runs/gaussian.txt`. On commit 8da1ca4 all 512 commands passed,
16 of them 10 ns and 8 of them 30 ns wide, in 7.5 s.

## Sequencer

The wake-up sequencer (rtl/amrix_seq.sv) goes through the kit's stock OpenROAD
flow, OpenROAD-flow-scripts in `$FLOW_HOME` on the ihp-sg13g2 platform, from
flow/config.mk and flow/constraint.sdc. `flow/run.sh WORK` runs the flow through
its final report in the folder WORK and prints the figures below; the flow bench
of `signoff/amrix.toml` runs it in its own run folder. The flow repairs and
times both Liberty corners (CORNERS = slow fast, with the kit's
sg13g2_stdcell_slow_1p08V_125C and sg13g2_stdcell_fast_1p32V_m40C), with a 5 %
derate on every delay and a hold margin of 0.1 ns. The clock period is
35.714 ns. PD, IN1 and IN2 are asynchronous to the clock, but they are given an
input delay of a fifth of the period, so that the reset and load paths get
recovery and removal checks. EN and LSET have an output delay of a fifth of the
period.

The command catchers load asynchronously, which needs a flip-flop with both set
and reset. The stock mapping takes no such kit cell and left both catchers
unmapped, so flow/cells_dff.v maps every flip-flop (DFF_MAP_FILE): the catchers
to sg13g2_sdfbbp_1 with its scan input held off, the others to sg13g2_dfrbpq_1.
The routed block holds 79 cells, 21 of them flip-flops, on a die of 94.3 um by
94.3 um.

| Figure | Taken from | Value |
|---|---|---|
| violations | DRC markers after detailed routing, nets with antenna violations and unrouted nets of the final database, added | 0 |
| setup_slack_ns | worst setup or recovery slack over both corners, metrics of the final report | 27.64 |
| hold_slack_ns | worst hold or removal slack over both corners, metrics of the final report | 0.119 |

The figures are from `signoff sim signoff/amrix.toml flow --corner tt --samples
0` on commit 7f0339e. The worst setup slack is the recovery check of a counter
flip-flop at slow, and the worst hold slack a synchroniser stage at fast. The
run took 92 s of wall time, about 57 s of it in the tools and the rest in the
flow's own make. The flow runs on one thread (NUM_CORES), because with every
core each global placement took 24 s on a machine shared with simulations,
against under a second on one thread. The flow's `make lvs` fails as installed
and is not run; KLayout DRC of the final GDS is not run either.

`make seq-netlist` runs the flow's synthesis step alone (in build/seq/flow) and
turns its netlist, 1_2_yosys.v, into the subcircuit build/seq/amrix_seq.spice
with Yosys's write_spice (flow/seq_spice.tcl), in about 4 s. Each kit cell is
read as a black box whose ports are those of its subcircuit in the kit's SPICE
netlist, in the same order, so every instance line follows the kit's port order
(sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS). VDD and VSS are added as the last two
ports of amrix_seq and wired to every cell. The power testbench includes this
subcircuit behind the same clock gate and output buffers
(cells/amrix_seqwrap.spice) that the other testbenches use around the
co-simulated sequencer (cells/amrix_seq_cosim.spice), so idle_ua and pd_ua
include the sequencer's own current. signoff refuses the power testbench when
the netlist has not been built. The sequencer's block testbench
(benches/blocks/seq.sp), run once at tt with this subcircuit in place of the
co-simulation (`signoff sim` of a scratch configuration on the files of commit
7f0339e), gave every wake-up and refresh time within 0.3 ns of the co-simulated
figures, caught the narrow command, and cleared EN 0.87 ns after PD rose
against 0.27 ns. The synthesised netlist has no clock tree, so
the six clock buffers and two clock inverters of the routed block are not in
these figures.

| Figure | Co-simulated sequencer, commit 4b06ca6 | Synthesised sequencer, commit c1de828 |
|---|---|---|
| idle_ua at tt | 37.07 | 49.32 |
| pd_ua at fast and 85 C | 1.269 | 1.827 |

Both columns are from `signoff sim signoff/amrix.toml power --corner tt
--samples 0` and `--corner fast --at temp=85`. The power-down current meets its
2 uA limit with 0.17 uA to spare, so the sequencer keeps its supply and its
flip-flops in power-down. The power testbench carries 1 pF on the IBIAS line
(Design failures, Time step too small at the bias input), and its runs take
about five times as long as with the co-simulated sequencer (Run time).

## Real-number model

`model/amrix_model.sv` (module amrix_model) models the macro from its pins. It
turns IN1, IN2 and EN into the real voltages OUTP and OUTN, in volts, with time
in ns. Its decode is that of the input stage. A leg's gate opens while EN is
high and the leg's input is low, and closes when EN falls. Leg P is asked on
while IN1 is high, IN2 is low and its gate is open, and leg N likewise with the
inputs exchanged.

Each leg switches at fixed delays after the edges of its command. For a
command from t_r to t_f:

| Switch | Time |
|---|---|
| Pull-down off | t_r + delay_down_off |
| Pull-up on, if t_f - t_r is at least min_command | t_on = t_r + delay_up_on |
| Pull-up off | t_off = max(t_f + delay_up_off, t_on + min_hold) |
| Pull-down on | t_off + delay_down_on - delay_up_off |
| Pull-down on, after a shorter command | t_f + delay_down_off |

A command shorter than the dead time (min_command) is swallowed as the
non-overlap cell swallows it: the pull-down lets go for about the command's
width and the output stays at 0 V. A command just longer holds the pull-up for
min_hold, as the cell's latched pull-up request does. A command that returns
before the pull-down is on again brings the pull-up back after delay_up_on -
min_command, because the cell's pull-down-off timer was not reset.

Between switchings each leg voltage approaches its target exponentially from
the last switching t_s:

    v(t) = v_end + (v(t_s) - v_end) exp(-(t - t_s) / tau)

(v_end, tau) is (level, tau_up) while the leg's pull-up is on, (0, tau_down)
while its pull-down is on, and (the other leg's voltage at t_s, tau_float)
while both are off. tau_float is 48 ns, the element's 1 kohm across 47 pF and a
1 pF pad, through which a floating leg droops toward the driven one. The
element sees OUTP - OUTN, so a leg's level and tau_up are those of its pulse
with the other leg's pull-down on, and its tau_down that of the trailing edge
with both pull-downs on. The dip of the idle terminal below ground at each
trailing edge (DR10) is left out.

The model is event-driven. While a leg moves it samples its voltage every
step_ns on a grid common to both legs, and it stops once within settle_v of its
target, so a rest costs nothing and the cost of a burst follows its number of
edges. In tests/test_model.py a pulse-width modulated burst of 32 cycles under
a Gaussian window, whose narrowest commands are 10 ns, gives every pulse.

The parameters are declared in `model/typical.svh`, the file that the model
testbench wrote in its tt run of the table below. An instance takes other values from an
override list of the form `.tau_up_p(2.68),`, as `benches/model_tb.sv` does.

| Parameter | Meaning | tt, leg P |
|---|---|---|
| delay_down_off_p, _n | Command rise to pull-down off, ns | 3.360 |
| delay_up_on_p, _n | Command rise to the start of the rising edge, ns | 8.989 |
| delay_up_off_p, _n | Command fall to pull-up off, ns | 3.505 |
| delay_down_on_p, _n | Command fall to the start of the falling edge, ns | 8.384 |
| min_command_p, _n | Shortest command that turns the pull-up on, ns | 4.870 |
| min_hold_p, _n | Shortest pull-up time, ns | 3.737 |
| tau_up_p, _n | Rising-edge time constant, ns | 2.676 |
| tau_down_p, _n | Falling-edge time constant, ns | 2.639 |
| level_p, _n | Output with the pull-up on, V | 3.168 |
| tau_float | Time constant of a floating leg, ns | 48 |
| step_ns, settle_v | Sample step, ns, and settling band, V | 0.05, 1e-4 |

### Model testbench

The bench model of `signoff/amrix.toml` (benches/model_bench.py) takes the
parameters from block runs at its corner and compares the model with the
transistors. It simulates three decks through signoff's header and netlist,
with the extracted core, and keeps its files in its run folder.

| Deck | Circuit and stimulus | Gives |
|---|---|---|
| benches/model_core.sp | amrix_in, amrix_bias and amrix_core, loaded by the pre-drivers and gate capacitors. P, N and P commands of the standard burst, then leg P's commands of 3.5 to 6.5 ns in steps of 0.75 ns | Delays from each pin edge to the middle of each shifter output, on the N command and the second P command, which follow the other leg's command as in the burst. The pull-up request of the narrowest short command that makes one |
| benches/model_leg.sp | Pre-drivers and bridge into the element, driven by shifter-strength inverters. A positive and then a negative pulse | Each leg's 10 to 90 % rise and fall times, its level and the delays from each pre-driver input to its switch |
| benches/model.sp | The whole macro with the sequencer co-simulated and the step limiter. PD released at 20 ns, three cycles of the standard burst from 260 ns, IN2 1 ns late | The comparison |

A model delay is the core run's delay to the shifter output plus the leg run's
delay from the pre-driver input, both at VDDH/2. tau_up and tau_down are the
edge times over ln 9. A switch that lets go does so at its gate's middle. A
switch that turns on does so where the exponential that passes the output's
50 % crossing starts. For the rising edge that is tau_up ln 2 before the
crossing, and the falling edge starts after the droop since the pull-up let
go.
min_command is the dead time between the shifter outputs, held within the
widths of the two short commands around the first that turns the pull-up on.
min_hold is that command's pull-up request, moved to switch times, and at
least one sample step. Leg P's min_hold serves both legs.

The bench then runs the model in Icarus (benches/model_tb.sv) on the edges of
IN1, IN2 and EN at the pins of the whole-circuit run, and measures both
waveforms as benches/measure.py measures the burst, over cycles 2 and 3, since
the first follows the wake-up: HD2, the slowest rise and fall (10 to 90 %) and
the mean positive and negative widths. It prints the absolute errors
hd2_error_db, rise_error_pct, fall_error_pct and width_error_pct (the worse
polarity), the model's own model_rise_ns, model_fall_ns, model_width_ns and
model_hd2_dbc, and the transistors' figures as circuit_rise_ns,
circuit_fall_ns, circuit_width_ns and circuit_hd2_dbc. Besides the locked rows
on the errors, the rows model_own_rise and model_own_fall of
`signoff/amrix.toml` hold the model's own edges to 12 ns at every corner, so
that a circuit slip that the model inherits fails a model figure (DR18).

`signoff sim signoff/amrix.toml model --corner CORNER --samples 0` on commit
2903f05 gave:

| Figure | Limit | tt | slow | fast | slow_cold |
|---|---|---|---|---|---|
| hd2_error_db | at most 3 | 0.003 | 0.054 | 0.013 | 0.053 |
| rise_error_pct | at most 10 | 0.07 | 0.12 | 0.63 | 0.03 |
| fall_error_pct | at most 10 | 0.60 | 0.09 | 0.27 | 0.32 |
| width_error_pct | at most 10 | 0.03 | 0.02 | 0.03 | 0.02 |
| model_rise_ns (row model_own_rise) | at most 12 | 5.90 | 8.29 | 4.64 | 5.97 |
| model_fall_ns (row model_own_fall) | at most 12 | 5.80 | 7.90 | 4.74 | 5.62 |
| model_width_ns | | 113.40 | 112.80 | 114.00 | 112.86 |
| model_hd2_dbc | | -43.06 | -42.88 | -43.21 | -42.86 |
| circuit_rise_ns | | 5.90 | 8.28 | 4.61 | 5.98 |
| circuit_fall_ns | | 5.84 | 7.89 | 4.76 | 5.64 |
| circuit_hd2_dbc | | -43.06 | -42.83 | -43.22 | -42.91 |

The 1 ns skew of IN2 sets HD2 near -43 dBc at every corner, so the HD2 row
checks mostly that the model keeps the two legs' delays (DR11).

### Pull-up fault

`tests/faults/pullup_per_finger.patch` enters the bridge pull-up's width per
finger (10 um with 32 fingers) instead of in total (320 um), so each pull-up
is 32 times too narrow. Its [[fault]] in `signoff/amrix.toml` expects the row
model_own_rise to fail. With the patch applied to a copy of commit 2903f05, the
model testbench (`signoff sim signoff/amrix.toml model --corner CORNER
--samples 0`) gave the model figures below. The burst rows come from the burst
testbench (`burst` in place of `model`) on a patched copy of commit d33350f,
whose circuit and burst testbench are those of 2903f05.

| Figure | Limit | tt | slow | fast | slow_cold |
|---|---|---|---|---|---|
| model_rise_ns (row model_own_rise) | at most 12 | 60.8 | 62.7 | 56.4 | 60.8 |
| model_fall_ns (row model_own_fall) | at most 12 | 5.13 | 6.87 | 4.32 | 4.86 |
| rise_error_pct (row model_rise) | at most 10 | 10.5 | 12.5 | 7.3 | 10.4 |
| circuit_rise_ns | | 67.9 | 71.6 | 60.8 | 67.8 |
| Burst rise_ns (row rise) | at most 12 | 67.9 | 71.6 | 60.8 | 67.8 |
| Burst fall_ns (row fall) | at most 12 | 5.14 | 6.86 | 4.29 | 4.85 |
| Burst pulses (rows function and function_tt) | 16 | 0 | 0 | 0 | 0 |

The model's own rise fails its row at every corner, and so does the
transistors' rise row. No burst pulse is counted as correct, because the
narrow pull-up, against the other leg's pull-down and the element, brings the
pulses of the leg run to only 1.1 V (slow) to 2.3 V (fast), under 80 % of
VDDH. Its rise is not exponential and does not settle within the pulse, so the
model's rise also misses the model_rise row except at fast. At fast the
exponential starts 0.36 ns after the shortest pull-up request lets go, so the
bench takes min_hold as one sample step there and says so.

## Ports

| Port | Domain | Direction | Description |
|---|---|---|---|
| IN1, IN2 | 1.2 V | in | Transmit commands. IN1 high asks for a positive pulse, IN2 high for a negative one. Both high is refused. |
| PD | 1.2 V | in | Power-down, active high. |
| CLK | 1.2 V | in | 28 MHz sequencer clock, gated off inside the macro while PD is high. |
| IBIAS | 1.2 V | in | 10 uA bias current, sunk by the macro. It must be present before PD is released. |
| OUTP, OUTN | 3.3 V | out | Element terminals. |
| VDD, VDDH, VSS | | supply | 1.08 to 1.32 V, 3.0 to 3.6 V, ground. |

## Use

The project needs the sign-off command `signoff`, which is installed on the
design machines and is not part of this repository, together with ngspice 45,
Icarus Verilog 13 and the IHP SG13G2 PDK in `$PDK_ROOT`. The sequencer's flow and
netlist need Yosys 0.69, OpenROAD 26Q2 and OpenROAD-flow-scripts, whose flow
folder is `$FLOW_HOME`. Python packages are listed in `requirements.txt`.

Simulate the standard eight-cycle burst at typical:

    make burst

Run the tests, the measurement tests and then the whole sign-off:

    make check

`make check` builds the co-simulated sequencer (`make rtl`), the synthesised one
(`make seq-netlist`) and the core's layout first. The sequencer's flow alone runs
with `flow/run.sh WORK`, in a folder WORK outside the tracked files.

`make check` runs both configurations at once and then prints each one's log
whole, `signoff/amrix.toml` first, so its output ends with the last line of
`signoff run signoff/amrix_core.toml`. Only a last line of SIGNOFF PASS is
signed off, for each configuration. SIGNOFF OPEN means that everything that
failed is in `signoff/pending`, the list of open items, which CI prints.
`make blocks` runs every block testbench at every corner and records the figures
in `runs/blocks.txt`; `make crossed` runs them once at each crossing of process,
supplies, temperature and passives that the locked corners leave out
(benches/blocks/crossed.toml) and records the figures and each block's budget
rows in `runs/crossed.txt`. Both run their corners at once, each with CORES
runs of its own (2 unless set). Both records of the present circuit (files of
commit aad7cc5; "dirty" because the record being written is itself a tracked
file) are whole but for the runt testbench, whose runs exceeded signoff's
30-minute time-out with both records and `make mismatch` sharing the machine,
and are written there as time-outs. The runt testbench's figures on the same
circuit, from separate runs at the same corners that finished (`signoff sim`
of signoff/amrix.toml or benches/blocks/crossed.toml, runt, in clones of
commits ceefad4 and aad7cc5, whose circuit is the same): least gap 2.99 ns at
tt, 2.68 at slow, 3.44 at fast, 2.57 at slow_cold, 3.40 at fast_hot, 2.64 at
slow_bcs, 2.53 at slow_cold_bcs and 3.49 at fast_wcs, and every window ended
with the leg at rest. `make mismatch` runs the block
testbenches that compare the two legs' copies of a block on one bias (input,
nov, ls, drv, leg) with 30 fixed-seed mismatch samples at every corner, and
records the mean and sigma of each leg-to-leg skew in `runs/mismatch.txt`
(CORNER=tt runs one corner). Each record names the commit whose files it ran.
`runs/mismatch.txt` holds every corner for the present circuit (`CORES=8 make
mismatch` on commit 494d1c9, with the input block rerun alone after 8 of its
runs exceeded signoff's 30-minute time-out beside a CI run; the record says
so). Two non-overlap cells on one bias differ by 0.020 to 0.024 ns (one sigma)
on the leading edge and 0.021 to 0.029 ns on the trailing edge over the four
corners, a shifter by 0.006 to 0.019 ns, the input stage by 0.006 to 0.015 ns,
the pre-drivers by 0.004 to 0.007 ns and the legs by 0.005 to 0.022 ns. The
non-overlap cells remain the largest share, at 0.096 to 0.107 ns for 3 sigma
of both edges, and the drawn core's leg-to-leg row holds the whole core to
0.29 ns (section Matched core). These configurations are outside signoff/, so CI does not run them. `make
mismatch` uses 3 cores unless CORES is set.

`make accuracy` checks the simulator options of `signoff/amrix.toml` against a
fine run (gear, reltol 1e-4, abstol 1e-12, vntol 1e-6, chgtol 1e-15). It runs the
burst testbench on eight mismatch samples at tt and at fast with each set and
records both sets of figures in `runs/accuracy.txt`. It fails when a run stops,
when the width difference or a leg's leading or trailing edge time differs by
more than 20 ps, or when a rise or fall time differs by more than 2 %. At tt the
eight runs of the chosen set took 5 minutes and those of the fine set 17 minutes
on 8 cores (`python3 benches/accuracy.py -j 8`; `make accuracy` uses 3). It is
not part of CI.

## Repository

| Folder | Contents |
|---|---|
| cells | One SPICE subcircuit a block. amrix_core and amrix are the levels above the leaf cells. amrix_seqwrap holds the sequencer's clock gate and output buffers, and amrix_seq_cosim the sequencer's co-simulation. |
| rtl | The wake-up sequencer in SystemVerilog. |
| flow | The stock OpenROAD flow of the sequencer: its configuration, constraints and flip-flop mapping, the script that runs it and reads its figures, and the Yosys script that writes the synthesised sequencer as a SPICE subcircuit. |
| model | The real-number model of the macro and its typical parameters. |
| benches | The testbenches of the whole macro (burst, wake, power, refresh) and the core, the model testbench with its decks, the measurement code, the accuracy check and the generator of the burst's step limiter. |
| benches/blocks | Block testbenches, run at each corner by `make blocks`. |
| benches/logic | The sequencer's self-checking testbench and reset test in Icarus, the pulse meter and the script that runs them. |
| signoff | The sign-off configuration, the copy of the locked limits and the open items. |
| layout | The KLayout script that draws amrix_core from the kit's PCells, and the one that plots it. |
| tests | Tests of the measurement code, the accuracy check, the flow's figures and the model, with their inputs in tests/cases, and the planted faults. |
| doc | The datasheet and its plots with the scripts that make them from a signoff run (`make datasheet`), the design review table and the notes on design failures. |
| runs | Recorded results. |

## Run time

CI (`.ci/run` with an empty HOME and CI=true, in a clean clone of commit
80bacde, on this 8-core machine with nothing else running) took 45 min 10 s of
wall time, 2,709 s of it in `make check`, and 334 min of CPU time (332 min 56 s
user, 1 min 15 s system). Both configurations ran at once. Summed from each
run's deck to its last file, the 124 burst runs took 301 of the about 388 run
minutes (78 %), 146 s each on average and 334 s at most; the core's 120 runs
took 54 minutes (27 s each, sharing the cores with the burst runs), and the
wake, refresh, power, model and flow runs about 25 minutes. The faults of
`signoff/amrix.toml` took 188 s after its spec check, the power-down fault's
power run being the longest. The build, the layout and the tests took about a
minute. That meets the 60 minutes budgeted, and is just over the 45 aimed at.
The clean-clone CI run of commit 494d1c9, whose circuit and testbenches are
those of 80bacde, took 46 min 10 s (make check 2,768 s) with 335 min of CPU
time, while `make mismatch` ran at the lowest priority beside it, and gave the
same values and SIGNOFF PASS for both configurations.

The burst testbench, its options and the circuit are those of the CI run of
commit f70b60b, whose burst runs took 355 to 520 s each, and the CI run of
commit 4b06ca6 on the CI machine took 7,174 s. The halving comes from the
machine, which ran faster on this day, more than from the changes of this
commit: the core's configuration at the burst's tolerances (below) saved about
40 CPU minutes, and running both configurations at once lets the core's runs
fill the cores. On a day as slow as that of commit f70b60b the same work would
take well over 60 minutes.

Almost all of a CI run is burst-length simulation: the 124 burst runs of the
function and mismatch rows, whose sample count is fixed, four wake runs, four
refresh runs and two power runs. The core's configuration adds the 120 short
runs of its row, and DRC, LVS and extraction. No row uses the block testbenches,
so they are not in CI.

The model testbench runs once at each corner and again at each corner for the
pull-up fault, eight runs in all, each running its three decks one after the
other. On commit 2903f05, two runs at once with other simulations on the
machine, a run took 88 to 102 s at the four corners (core run 33 to 43 s, leg
run 1 s, whole-circuit run 52 to 58 s), and 96 to 117 s with the fault. The
core run costs as much as it does because the extracted core alone has 1,856
circuit equations: its tt deck with ngspice's `rusage` added took 3,554
accepted time points and 16,879 iterations.

A burst run spends its time points where the circuit switches, not along its
length. In a tt burst run at the options below (tt nominal, `signoff sim` with
ngspice's `rusage`, on the circuit of commit abba339), 44 % of the 15,685
accepted time points lie within 6 ns after an edge at an input pin, where the
dead-time timers trip and the shifters and pre-drivers switch, and 62 % within
10 ns. Another 21 % lie near clock edges away from the commands, and 13 % are
steps of the 1 ns largest step. Of 21,000 steps tried, a quarter were rejected,
and 87 % of the 232 s went into evaluating the devices (about 2.5 ms an
iteration for the circuit's 330 PSP transistors, with four other runs on the
machine), so the cost follows the number of steps. The bad-input phase of the
burst testbench was packed closer earlier, which shortened the run from 3.5 to
3.28 us.

The Newton iterations, not the time points alone, set the cost. The tt burst
of the present circuit (`signoff sim signoff/amrix.toml burst --corner tt
--samples 0` on commit 4b06ca6, then the same deck with ngspice's `rusage` run
alone) took 75,185 iterations over 14,986 accepted and 4,967 rejected time
points, 3.8 iterations a point, and 285 s, of which 243 s went into loading the
devices. On the first 1.3 us of the same deck, options that loosen the Newton
test but keep the truncation-error test barely moved the count (26,351
iterations as chosen): itl4 of 20 or 40 gave the same 26,351, reltol 1e-3 with
xtrtol 5 gave 25,930, vntol 1e-5 25,763 and abstol 1e-10 25,962. No time
step failed to converge, so the rejected points are truncation-error rejects,
and the iterations follow the switching that the burst asks for.

The core's configuration used the fine tolerances (reltol 1e-4, chgtol 1e-15)
until commit c59a81d, because the burst's stopped 2 of its 120 runs at a timer
trip. Its testbench now holds the burst's step limiter, and it runs at the
burst's tolerances with rshunt. Against the fine run on samples 1 to 8 the
core's skew moved by at most 13 ps at tt and 7 ps at fast, and its edge times by
12 to 26 ps together on both legs (`signoff sim` of a scratch configuration with
each option set, commit c59a81d). A whole run of the configuration took 44 CPU
minutes, about half of what it took before, and none of its 124 runs stopped.
`make check` now starts both configurations at once, so that the core's runs
fill the cores that the last burst runs leave idle.

The simulator options (spice.options in `signoff/amrix.toml`) are
`method=gear reltol=5e-4 abstol=1e-12 vntol=1e-6 chgtol=5e-15 xtrtol=10`. The
charge tolerance is set by the dead-time timers (doc/failures.rst, Runs that
stopped with 'timestep too small'). ngspice lowers the truncation-error factor
trtol from 7 to 1 when the circuit holds XSPICE devices, as the co-simulated
sequencer is; xtrtol=7 gives the usual factor back and halves the time points
(29,981 to 15,840 at tt on the circuit of commit 66e3eef), and xtrtol=10 takes
another 13 % of the iterations (below). `runs/accuracy.txt`
compares these options with the fine run on eight samples at tt and fast.
Other sets were tried on the tt burst of commit abba339, before the step comb
below, against the fine run (lead_p, trail_p, lead_n and trail_n of 10.300,
9.377, 10.300 and 9.377 ns):

| Options (all gear, abstol 1e-12, vntol 1e-6) | Accepted points | Largest edge-time error, ps |
|---|---|---|
| reltol 5e-4, chgtol 5e-15, xtrtol 7 (chosen) | 15,685 | 13 |
| reltol 5e-4, chgtol 2e-14, xtrtol 7 | 10,802 | 72 |
| reltol 5e-4, chgtol 1e-14, xtrtol 7 | 13,049 | 33 |
| reltol 7e-4, chgtol 5e-15, xtrtol 7 | 13,892 | 16 |
| reltol 5e-4, chgtol 5e-15, xtrtol 10 | 13,744 | 22 |
| chosen, with a 2 ns largest step | 14,699 | 19 |

The looser sets save 10 to 30 % of the points but leave too little of the 20 ps
rule for the spread over samples, so the chosen set stays.

On eight mismatch samples at fast, the chosen set without more stopped three
runs with 'timestep too small' at timer trips, because xtrtol=7 lets the step
grow across them (Design failures, CI over two hours, and the stops back). The
burst testbench therefore holds a step limiter, written by
benches/step_limiter.py from the testbench's command and power-down sources; a
test checks that it follows them. Two 1 pF capacitors are driven by a 170 MHz
sine and cosine under Gaussian windows (sigma 0.45 ns) centred 4 ns after every
edge, and the truncation error of their charge keeps the step under 0.2 ns from
about 2.3 to 6 ns after each edge while leaving it free elsewhere. A second pair
on a 450 MHz carrier does the same from 20 to 90 ns after PD rises, where the
bias block's delayed power-down trips (Design failures, Runs that stopped at
the delayed power-down). The limiter replaced a step comb, breakpoints every
0.2 ns over the same command windows, after each of which ngspice restarted at
first order with a short step.

The candidates were run nominal at tt and fast with the options of that time,
xtrtol=7 and carriers of 150 and 400 MHz
(`signoff sim` of a scratch configuration, the deck with ngspice's `rusage`
added, on the circuit of commit 5fdfeff):

| Testbench | Accepted points, tt / fast | Rejected, tt / fast | Newton iterations, tt / fast |
|---|---|---|---|
| Step comb | 18,327 / 19,398 | 4,671 / 5,362 | 83,677 / 91,375 |
| Limiter, command windows only | 16,082 / not run | 5,401 / not run | 80,731 / not run |
| Limiter, command windows only, clock without breakpoints | 14,336 / 15,455 | 5,325 / 6,010 | 78,193 / 83,661 |
| Limiter with the power-down row (chosen) | 16,495 / 17,524 | 5,578 / 6,106 | 81,860 / 88,785 |

CPU time follows the iterations at 3 to 5 ms each, depending on the load. With
five of these runs at once, the comb took 275 s at tt and 300 s at fast, the
limiter with command windows only 260 s at tt, and with the clock without
breakpoints 257 s and 284 s. With the comb and the chosen limiter run in pairs
at each corner, while other work loaded the machine to 8 to 16 runs, the comb
took 351 s and 408 s and the limiter 386 s and 418 s. The limiter saves 2 to 3
% of the iterations, which is within what the load moves, and not the 35 % that
would bring CI near its budget.

A run of the limiter testbench takes about as many Newton iterations as one of
the comb, because the points that the comb added were cheap: each took one or
two iterations, while every point tried elsewhere takes about four, and a
quarter of them are rejected. A clock without breakpoints,
vdd/2*(1+tanh(12.5*sin(2*pi*(time-5.5 ns)/35.714 ns))), which has 1 ns edges
from 10 to 90 % at the same phase and frequency, removed another 1,750 accepted
points at tt but only 3 % of the iterations, and tt sample 1 then stopped at
3.255 us, at a clock edge in power-down, so the pulse source stays. A vntol of
1e-5, or reltol 1e-3 with xtrtol 3.5, changed the iterations by under 3 %.

Against the fine run on the same samples, at xtrtol=7 and carriers of 150 and
400 MHz (benches/accuracy.py on commit aebdd70, with the fine runs of the comb
testbench, whose circuit is the same because the comb and the limiter each
drive only their own load), eight tt samples gave width differences within
16.5 ps and trailing edges within 8.6 ps, but each leg's leading edge 21 to 37
ps late. At fast the width differences agreed within 15.4 ps, the leading edges
within 21.1 ps and the trailing edges within 7.1 ps. With the comb the leads had
been 21 to 42 ps late at tt and up to 24 ps at fast, so the late leads do not
come from the comb's first-order restarts, as was first thought; the limiter has
none and moved them by a few picoseconds.

The non-overlap cells of commit c9f9430, which hold a pull-up request (Design
failures, Shoot-through after a command a little longer than the dead time),
made a burst run 14 % dearer than on the circuit of commit 5fdfeff: 85,204
against 81,860 iterations and 290 s against 254 s at tt nominal, two runs at
once. In a CI run of commit ea8fcde, stopped after its first 16 burst runs,
those took 386 to 469 s each, eight at once, which put CI well over two hours.
xtrtol=10 lets the step grow 1.13 times as far for the same error ((10/7) to
the power 1/3). At tt nominal it took the iterations from 85,204 to 74,229 and
the run from 356 to 312 s (four runs at once), and moved the width difference
by 0.1 ps and each leg's lead by 12 ps. The limiter's carriers were raised by
the same factor, from 150 to 170 MHz and from 400 to 450 MHz, so that its
windows still hold the step under 0.2 ns. reltol 7e-4 on top cut the
iterations by 25 %, but fast sample 7 then stopped at 660.3 ns, 0.3 ns after an
IN1 edge and outside the windows, so that set was dropped.

`runs/accuracy.txt` holds the present options and testbench against the same
fine runs, on the circuit of commit 5fdfeff, for which the fine runs exist
(benches/accuracy.py in a worktree of commit ad8f9c3 with the present options
and testbench): the width differences agree within 13.5 ps at tt and 17.9 ps
at fast, the trailing edges within 13.4 ps, and rise and fall times within
0.76 %, but the leading edges come out up to 35.8 ps late at tt and 24.4 ps at
fast. The rule on each leg's edge times is still not met; the width
difference, which sets HD2, is. None of those 16 runs stopped, nor did the
present circuit's nominal runs and samples 1 to 8 at fast and at slow_cold. The
fine runs were not repeated on the present circuit, whose non-overlap cells add
a hold that only a command ending early exercises, and dead times 0.06 to
0.09 ns longer.

CI (`.ci/run` with an empty HOME, in a clean clone of commit 3688084, on this
8-core machine with nothing else running) took 85 min 17 s of wall time and 664
min of CPU time (660 min 47 s user, 3 min 12 s system). Of the summed run times
of its simulations (39,651 s, the time from each run's deck to its log), the 124
burst runs took 89.7 % (35,555 s, 287 s each on average), the wake runs 2.5 %,
the refresh runs 1.7 %, the power runs 0.3 % and the core's 120 runs 5.8 %. The
build, the layout and the tests took under a minute. That is over the 60 minutes
budgeted and the 45 aimed at, though inside CI's two hours. The core's
configuration ran at the burst's tolerances in that run, which stopped two of
its runs at fast; it is back at its tight tolerances, reltol 1e-4 and chgtol
1e-15, and its rerun on commit 57093dc passed with no stop (Matched core). Its
120 runs then took 7,066 s summed, 59 s each, while the fast part of `make
accuracy` shared the machine; alone they would add about 5 minutes to CI, which
puts it at about 90 minutes.

To fit 60 minutes a burst run would have to take about 170 s on a loaded core
instead of 287 s. The options that would give that (above) miss the accuracy
rule, and each burst run's 124 copies are fixed by the rows' samples and
corners, so the remaining room is in the circuit's count of transistor
evaluations: 87 % of a run is spent evaluating the 330 PSP transistors.

A clean-clone CI run of commit d4c030c, with the non-overlap cells' hold and
the present options, was started with an empty HOME. Its first 17 burst runs
took 311 to 418 s each, eight at once; the first eight shared the machine with
the last accuracy runs, and the next nine, with the machine to themselves, took
311 to 345 s. It was stopped to make room for later commits.

The clean-clone CI run of commit f70b60b (empty HOME; Results) ran its 124 burst
runs in 355 to 520 s each, eight at once, and `signoff run signoff/amrix.toml`
reported 7,241 s for its spec check. Other simulations shared the machine for
all of that time: three at the lowest priority from the start, two at full
priority for about 7 minutes, and up to 18 block runs at reduced and then the
lowest priority for the last 50 minutes. It was stopped after that
configuration, so it gives no total wall or CPU time.
The circuit change of that commit is not what made it slower: the slow_cold
nominal burst deck of that run and the same deck on the circuit of commit
9b75dd9, run side by side with ngspice's `rusage`, took 73,083 and 72,265
iterations (387 and 372 s), 1 % apart. The machine ran slower on that day than
on the day of the CI run of commit 3688084, in which a burst run took 287 s on
average. CI within 60 minutes was not met on that day. The attempts until then, each above:
xtrtol=7 (half the time points), the step limiter in place of the comb (no
gain), a clock without breakpoints (a stop), a looser vntol or reltol (under 3
%, or a stop), and xtrtol=10 (13 % of the iterations). The step limiter in the
wake testbench adds about 18 % to its four runs, which come at the end of CI
alongside the refresh and power runs.

The power testbench has simulated the synthesised sequencer since commit
c1de828, which made each of its two CI runs about five times dearer: at fast
and 85 C, with other simulations on the machine, 6 min 42 s against 1 min 18 s
with the co-simulated sequencer. The planted power-down switch fault adds a
third run of the same length. The sequencer's flow adds one run of about 92 s
on one core, and `make seq-netlist` about 4 s to the build.
