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

RESULTS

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
figures in `runs/blocks.txt`.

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

RUNTIME
