`timescale 1ns/1ps

// the sequencer behind the kit clock gate, as amrix_seqwrap places it
module gated_sequencer (
    input  logic clk,
    input  logic pd,
    input  logic in1,
    input  logic in2,
    output logic en,
    output logic lset
);

    wire gate;
    wire gated_clock;

    sg13g2_inv_1 gate_inverter (.Y(gate), .A(pd));
    sg13g2_lgcp_1 clock_gate (.GCLK(gated_clock), .CLK(clk), .GATE(gate));

    amrix_seq sequencer (
        .clk(gated_clock),
        .pd(pd),
        .in1(in1),
        .in2(in2),
        .en(en),
        .lset(lset)
    );

endmodule
