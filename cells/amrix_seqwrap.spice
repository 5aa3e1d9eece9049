.subckt amrix_seqwrap CLK PD IN1 IN2 EN LSET VDD VSS

* clock gate, open while pd is low
xgateinv gate PD VDD VSS sg13g2_inv_1
xclkgate gclk CLK gate VDD VSS sg13g2_lgcp_1

* sequencer inputs
* Both thresholds sit at half the supply. A gap between them passes every edge through
* X, which Verilog counts as two rising edges.
ainbridge [gclk PD IN1 IN2] [gclk_d pd_d in1_d in2_d] seq_in
.model seq_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

* sequencer
aseq [gclk_d pd_d in1_d in2_d] [en_d lset_d] seq
.model seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/amrix_seq.vvp"] delay=0.1n

* outputs through kit buffers, an unknown output reads low
aoutbridge [en_d lset_d] [en_int lset_int] seq_out
.model seq_out dac_bridge(out_low=0 out_high={vdd} out_undef=0 input_load=1f t_rise=100p t_fall=100p)
xenbuf EN en_int VDD VSS sg13g2_buf_1
xlsetbuf LSET lset_int VDD VSS sg13g2_buf_1

.ends
