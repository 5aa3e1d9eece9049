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

All figures below are from the transistor schematic with estimated wire loads
(no layout is extracted yet), with the sequencer co-simulated, from one run of
`signoff run signoff/amrix.toml` on commit 8d4c9e1 in a clean clone (report in
build/signoff/amrix/report.json of that run). Nominal figures are the plain run
at each corner. The mismatch rows take 30 fixed-seed samples at each corner.
Every row that is not met is listed, with its reason, in `signoff/pending`.

| Row | Limit | tt | slow | fast | slow_cold | Status |
|---|---|---|---|---|---|---|
| Correct pulses (function, function_tt) | 16 | 16 | 16 | 16 | 16 | met |
| Rise time, ns | at most 12 | 5.88 | 8.30 | 4.63 | 5.97 | met |
| Fall time, ns | at most 12 | 5.81 | 7.87 | 4.70 | 5.60 | met |
| HD2 nominal, dBc | | -72.2 | -75.0 | -69.7 | -63.8 | for information |
| HD2 mean + 3 sigma, dBc | at most -40 | -39.2 | -45.8 | -36.2 | -40.9 | open |
| SRDP mean + 3 sigma, % | at most 15 | 1.5 | 6.1 | 2.2 | 6.9 | open |
| Width difference mean +/- 3 sigma, ns | within 1 | -1.00 to 0.98 | -0.53 to 0.48 | -1.06 to 0.80 | -0.67 to 0.75 | open |
| Least gap between a leg's switches, ns | at least 0 | 2.26 | 2.37 | 2.14 | 2.15 | open |
| Wake-up to first valid pulse, ns | at most 500 | 329.6 | 331.5 | 328.8 | 330.4 | met |
| Output excursion in power-down and wake-up, mV | at most 50 | 5e-6 | 0.0015 | 2e-5 | 6e-7 | met |
| Enabled idle current, uA | at most 60 | 33.8 | | | | met |
| Power-down current at 85 C, uA | at most 2 | | | 0.96 | | met |
| Least gap with commands across the refresh, ns | at least 0 | 2.87 | 3.21 | 2.92 | 2.61 | met |
| Unexpected excursions across the refresh | 0 | 0 | 0 | 0 | 0 | met |
| Lowest output voltage (vout_min_v), V | | -0.85 | -0.72 | -0.97 | -0.91 | for information |

The four mismatch rows are open. In that run 25 of the 120 mismatch runs stopped
with ngspice's 'timestep too small', so the mismatch figures above come only
from the samples that finished (24 at tt, 30 at slow, 20 at fast and 21 at
slow_cold) and are not row results. Even so, HD2 misses -40 dBc at tt and fast,
and the width difference reaches the 1 ns limit. Block runs with mismatch put
most of the leg-to-leg timing spread in the non-overlap generators, whose dead
time varies by 0.13 ns (one sigma) at tt against 0.02 ns for a shifter and
0.004 ns for a pre-driver. The idle and power-down currents leave out the
sequencer's own flip-flops, because d_cosim draws no supply current.

The model, the sequencer's own bench and reset test, its layout flow, the
layout of amrix_core, the planted faults and the datasheet are not built yet
and are listed in `signoff/pending`.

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
Icarus Verilog 13 and the IHP SG13G2 PDK in `$PDK_ROOT`. Python packages are
listed in `requirements.txt`.

Simulate the standard eight-cycle burst at typical:

    make burst

Run the tests, the measurement tests and then the whole sign-off:

    make check

`make check` ends with the last line of `signoff run signoff/amrix.toml`. Only a
last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is in `signoff/pending`, the list of open items, which CI prints.
`make blocks` runs every block testbench at every corner and records the
figures in `runs/blocks.txt`. The record in the repository was made on the files
of the commit that added it, and every block testbench ran at every corner.
`make mismatch` runs the block testbenches that compare the two legs' copies of
a block on one bias (input, nov, ls, drv, leg) with 30 fixed-seed mismatch
samples at every corner, and records the mean and sigma of each leg-to-leg skew
in `runs/mismatch.txt`. `make crossed` runs every block testbench once at the
crossings of process, supplies, temperature and passives that the locked corners
leave out, and records the figures and each block's budget in
`runs/crossed.txt`. Their configurations are in benches/blocks, outside
signoff/, so CI does not run them. Both use 3 cores, and `make mismatch` takes
about three hours.

## Repository

| Folder | Contents |
|---|---|
| cells | One SPICE subcircuit a block. amrix_core and amrix are the levels above the leaf cells. amrix_seqwrap holds the sequencer's co-simulation, clock gate and output buffers. |
| rtl | The wake-up sequencer in SystemVerilog. |
| benches | The testbenches of the whole macro (burst, wake, power) and the measurement code. |
| benches/blocks | Block testbenches, run at each corner by `make blocks`. |
| signoff | The sign-off configuration, the copy of the locked limits and the open items. |
| tests | Tests of the measurement code, with their inputs in tests/cases. |
| doc | The design review table and the notes on design failures. |
| runs | Recorded results. |

## Run time

One burst run took 170 s at the slow corner and 176 s at tt in the CI run
named above, on 8 cores shared by 8 parallel runs. The whole CI run
(`.ci/run` on a clean clone, with two other simulation jobs on the machine) took
47 minutes, over the 30 minutes aimed at. Almost all of it is the 124 burst
runs of the mismatch rows, whose sample count is fixed. The burst testbench was
shortened once to 3.5 us for this reason, and the simulator tolerances were
loosened (spice.options in `signoff/amrix.toml`), which made a run about five
times faster. Those looser tolerances are also what lets about one mismatch run
in five stop with a time step too small. The burst figures have not yet been
checked against a run at the tighter tolerances. In the shifter's block
testbench the looser charge tolerance moved the falling delay by 0.12 ns, so
that testbench sets its own tighter tolerances. On a machine with 2 cores the same run
would take about three hours.
