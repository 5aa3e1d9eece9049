.subckt amrix_seqwrap CLK PD IN1 IN2 EN LSET VDD VSS

* clock gate, open while pd is low
xgateinv gate PD VDD VSS sg13g2_inv_1
xclkgate gclk CLK gate VDD VSS sg13g2_lgcp_1

* sequencer
* The deck includes amrix_seq, either co-simulated (amrix_seq_cosim.spice) or synthesised to
* kit cells (build/seq/amrix_seq.spice, from make seq-netlist).
xseq gclk PD IN1 IN2 en_int lset_int VDD VSS amrix_seq

* outputs through kit buffers
xenbuf EN en_int VDD VSS sg13g2_buf_1
xlsetbuf LSET lset_int VDD VSS sg13g2_buf_1

.ends
