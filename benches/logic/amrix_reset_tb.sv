`timescale 1ns/1ps

module amrix_reset_tb;

    localparam real CLOCK_PERIOD = 1000.0 / 28;
    localparam real BURST_PERIOD = 8 * CLOCK_PERIOD;
    localparam real STOP = 3000;
    localparam int  UNITS = 3;

    // Unit 0 has pd high before time zero, as co-simulation starts it, so its flops see no
    // rising edge. Units 1 and 2 raise pd at 1 ns with the clock held low and held high. The
    // clock gate's latch stays unknown in unit 2 until the clock first falls.
    logic clk [UNITS];
    logic pd [UNITS];
    logic in1 [UNITS];
    logic in2 [UNITS];
    logic en [UNITS];
    logic lset [UNITS];
    real  outp [UNITS];
    real  outn [UNITS];

    int checks = 0;
    int unknown_outputs = 0;

    for (genvar unit = 0; unit < UNITS; unit++) begin : units
        gated_sequencer sequencer (
            .clk(clk[unit]),
            .pd(pd[unit]),
            .in1(in1[unit]),
            .in2(in2[unit]),
            .en(en[unit]),
            .lset(lset[unit])
        );

        amrix_model model (
            .in1(in1[unit]),
            .in2(in2[unit]),
            .en(en[unit]),
            .outp(outp[unit]),
            .outn(outn[unit])
        );
    end

    initial begin
        pd[0] = 1'b1;
        clk[0] = 1'b0;
        clk[1] = 1'b0;
        clk[2] = 1'b1;
        for (int unit = 0; unit < UNITS; unit++) begin
            in1[unit] = 1'b0;
            in2[unit] = 1'b0;
        end
        #1;
        pd[1] = 1'b1;
        pd[2] = 1'b1;
    end

    // clocks start at 50 ns
    for (genvar unit = 0; unit < UNITS; unit++) begin : clocks
        initial begin
            #(50 + unit * 7.0);
            forever begin
                clk[unit] = 1'b1;
                #(CLOCK_PERIOD / 2);
                clk[unit] = 1'b0;
                #(CLOCK_PERIOD / 2);
            end
        end
    end

    // release, a short burst, pd raised 20 ns into a pulse, and a second release
    for (genvar unit = 0; unit < UNITS; unit++) begin : stimulus
        initial begin
            #(300 + unit * 11.0);
            pd[unit] = 1'b0;
            #(250);
            for (int cycle = 0; cycle < 3; cycle++) begin
                in1[unit] = 1'b1;
                #(0.4 * BURST_PERIOD);
                in1[unit] = 1'b0;
                #(0.1 * BURST_PERIOD);
                in2[unit] = 1'b1;
                #(0.4 * BURST_PERIOD);
                in2[unit] = 1'b0;
                #(0.1 * BURST_PERIOD);
            end
            in1[unit] = 1'b1;
            #(20);
            pd[unit] = 1'b1;
            #(0.4 * BURST_PERIOD - 20);
            in1[unit] = 1'b0;
            #(200);
            pd[unit] = 1'b0;
        end
    end

    function automatic bit is_number(real value);
        return value == value && value - value == 0.0;
    endfunction

    task automatic judge(int unit);
        checks += 4;
        if ($isunknown(en[unit])) begin
            unknown_outputs++;
            $display("unit %0d: en is %b at %.3f ns", unit, en[unit], $realtime);
        end
        if ($isunknown(lset[unit])) begin
            unknown_outputs++;
            $display("unit %0d: lset is %b at %.3f ns", unit, lset[unit], $realtime);
        end
        if (!is_number(outp[unit])) begin
            unknown_outputs++;
            $display("unit %0d: outp is %g at %.3f ns", unit, outp[unit], $realtime);
        end
        if (!is_number(outn[unit])) begin
            unknown_outputs++;
            $display("unit %0d: outn is %g at %.3f ns", unit, outn[unit], $realtime);
        end
    endtask

    // every output of every unit, each nanosecond from 1 ns after pd is high
    initial begin
        #2;
        while ($realtime < STOP) begin
            for (int unit = 0; unit < UNITS; unit++) judge(unit);
            #1;
        end
        $display("reset test: %0d checks", checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
