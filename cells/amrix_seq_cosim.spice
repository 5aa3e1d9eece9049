.subckt amrix_seq clk pd in1 in2 en lset VDD VSS

* inputs
* Both thresholds sit at half the supply. A gap between them passes every edge through
* X, which Verilog counts as two rising edges.
ainbridge [clk pd in1 in2] [clk_d pd_d in1_d in2_d] seq_in
.model seq_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

* sequencer in icarus
aseq [clk_d pd_d in1_d in2_d] [en_d lset_d] seq
.model seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/amrix_seq.vvp"] delay=0.1n

* outputs, an unknown output reads low
aoutbridge [en_d lset_d] [en lset] seq_out
.model seq_out dac_bridge(out_low=0 out_high={vdd} out_undef=0 input_load=1f t_rise=100p t_fall=100p)

.ends
