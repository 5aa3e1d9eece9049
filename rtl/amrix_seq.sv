`timescale 1ns/1ps

module amrix_seq (
    input  logic clk,
    input  logic pd,
    input  logic in1,
    input  logic in2,
    output logic en,
    output logic lset
);

    localparam logic [3:0] QUIET_CLOCKS = 4'd12;

    // reset and catcher loads
    // These are written by a process, not assigned, because always_comb runs once at
    // time zero after the flops wait. A pd that co-simulation sets high before time
    // zero then still gives the flops their reset edge.
    logic reset;
    logic load1, load2;

    always_comb begin
        reset = pd;
        load1 = pd | in1;
        load2 = pd | in2;
    end

    // wake-up chain, stages 0 and 1 synchronise the release of pd
    logic [4:0] wake;

    always_ff @(posedge clk or posedge reset)
        if (reset) wake <= '0;
        else       wake <= {wake[3:0], 1'b1};

    // command catchers
    // A command narrower than a clock period loads its catcher at once and holds it
    // until the next edge, so the synchroniser behind it never misses the command.
    // Reset shares the asynchronous load and wins, because a flop takes only one. Its
    // level is the loaded value, which lint reads as a synchronous use of reset.
    logic caught1, caught2;

    /* verilator lint_off SYNCASYNCNET */
    always_ff @(posedge clk or posedge load1)
        if (load1) caught1 <= !reset;
        else       caught1 <= 1'b0;

    always_ff @(posedge clk or posedge load2)
        if (load2) caught2 <= !reset;
        else       caught2 <= 1'b0;
    /* verilator lint_on SYNCASYNCNET */

    // command synchronisers
    logic [1:0] sync1, sync2;
    logic activity;

    always_ff @(posedge clk or posedge reset)
        if (reset) begin
            sync1 <= '0;
            sync2 <= '0;
        end else begin
            sync1 <= {sync1[0], caught1};
            sync2 <= {sync2[0], caught2};
        end

    assign activity = sync1[1] | sync2[1];

    // quiet count and refresh arming
    logic [3:0] quiet;
    logic armed;
    logic start;
    logic [2:0] step;

    assign start = armed && quiet == QUIET_CLOCKS && !activity && en;

    always_ff @(posedge clk or posedge reset)
        if (reset) begin
            quiet <= '0;
            armed <= 1'b0;
        end else if (activity) begin
            quiet <= '0;
            armed <= 1'b1;
        end else begin
            if (quiet != QUIET_CLOCKS) quiet <= quiet + 4'd1;
            if (start) armed <= 1'b0;
        end

    // refresh steps: 1 drops en, 2 holds lset, 3 and 4 hold en low
    always_ff @(posedge clk or posedge reset)
        if (reset)             step <= '0;
        else if (start)        step <= 3'd1;
        else if (step == 3'd4) step <= '0;
        else if (step != 3'd0) step <= step + 3'd1;

    // outputs
    // lset samples the first pd stage in parallel with the second, so the preset
    // starts with the synchronised release and en can rise on the sixth clock edge.
    always_ff @(posedge clk or posedge reset)
        if (reset) begin
            lset <= 1'b0;
            en   <= 1'b0;
        end else begin
            lset <= (wake[0] && !wake[2]) || step == 3'd1;
            en   <= wake[4] && !start && (step == 3'd0 || step == 3'd4);
        end

endmodule
