`timescale 1ns/1ps

module amrix_model #(
`include "typical.svh"
) (
    input  logic in1, in2, en,
    output real  outp, outn
);

    localparam int DOWN = 0, FLOAT = 1, UP = 2;

    // input gates and return-to-zero decode
    // A gate opens only while its input is low, so a command already high when EN rises
    // waits for the next one. EN falling clears both gates at once, and an unknown EN or
    // input keeps them closed, so the outputs stay at zero rather than follow an X.
    logic gate_p = 1'b0, gate_n = 1'b0;
    logic command [2];

    always @(en or in1)
        if (en !== 1'b1) gate_p = 1'b0;
        else if (in1 === 1'b0) gate_p = 1'b1;

    always @(en or in2)
        if (en !== 1'b1) gate_n = 1'b0;
        else if (in2 === 1'b0) gate_n = 1'b1;

    always @* begin
        command[0] = in1 === 1'b1 && in2 !== 1'b1 && gate_p;
        command[1] = in2 === 1'b1 && in1 !== 1'b1 && gate_n;
    end

    // leg voltages, index 0 is OUTP and 1 is OUTN
    real voltage [2];

    initial begin
        voltage[0] = 0.0;
        voltage[1] = 0.0;
    end

    always @(voltage[0]) outp = voltage[0];
    always @(voltage[1]) outn = voltage[1];

    for (genvar leg = 0; leg < 2; leg++) begin : legs
        localparam real delay_down_off = leg ? delay_down_off_n : delay_down_off_p;
        localparam real delay_up_on    = leg ? delay_up_on_n    : delay_up_on_p;
        localparam real delay_up_off   = leg ? delay_up_off_n   : delay_up_off_p;
        localparam real delay_down_on  = leg ? delay_down_on_n  : delay_down_on_p;
        localparam real min_command    = leg ? min_command_n    : min_command_p;
        localparam real min_hold       = leg ? min_hold_n       : min_hold_p;
        localparam real tau_up         = leg ? tau_up_n         : tau_up_p;
        localparam real tau_down       = leg ? tau_down_n       : tau_down_p;
        localparam real level          = leg ? level_n          : level_p;
        localparam int  other          = 1 - leg;

        // present segment: v(t) = target + (start_value - target) exp(-(t - start_time) / tau)
        int  drive = DOWN;
        real start_time = 0.0, start_value = 0.0, target = 0.0, tau = 1.0;
        logic moving = 1'b0;

        // command state
        int  generation = 0;
        logic granted = 1'b0;
        logic rested = 1'b1;
        real rise_time = 0.0, up_time = 0.0;

        function automatic real value_at(input real now);
            return target + (start_value - target) * $exp(-(now - start_time) / tau);
        endfunction

        task automatic switch_to(input int next);
            start_value = value_at($realtime);
            start_time = $realtime;
            drive = next;
            case (next)
                UP: begin
                    target = level;
                    tau = tau_up;
                    rested = 1'b0;
                end
                DOWN: begin
                    target = 0.0;
                    tau = tau_down;
                    rested = 1'b1;
                end
                default: begin
                    target = voltage[other];
                    tau = tau_float;
                end
            endcase
            moving = 1'b1;
        endtask

        // Each scheduled switch carries the generation of the command that asked for it, and
        // a later command that starts before it fires cancels it.
        task automatic switch_after(input real delay, input int id, input int next);
            #(delay);
            if (id == generation) switch_to(next);
        endtask

        // the dead-time timer trips only if the command is still high
        task automatic grant_after(input real delay, input int id);
            #(delay);
            if (id == generation && command[leg]) begin
                granted = 1'b1;
                up_time = rise_time + delay_up_on;
                switch_after(up_time - $realtime, id, UP);
            end
        endtask

        always @(posedge command[leg]) begin
            generation += 1;
            rise_time = $realtime;
            if (rested) begin
                granted = 1'b0;
                fork
                    switch_after(delay_down_off, generation, FLOAT);
                    grant_after(min_command, generation);
                join_none
            end else begin
                // The pull-down has not come back since the last pull-up, so the pull-down-off
                // timer was never reset and the pull-up returns without a new dead time.
                granted = 1'b1;
                up_time = rise_time + delay_up_on - min_command;
                fork
                    switch_after(delay_up_on - min_command, generation, UP);
                join_none
            end
        end

        always @(negedge command[leg]) begin
            real release_time;
            if (granted) begin
                granted = 1'b0;
                release_time = $realtime + delay_up_off;
                if (release_time < up_time + min_hold) release_time = up_time + min_hold;
                fork
                    switch_after(release_time - $realtime, generation, FLOAT);
                    switch_after(release_time - $realtime + delay_down_on - delay_up_off, generation, DOWN);
                join_none
            end else begin
                // swallowed: the pull-down comes back through the path that turned it off
                fork
                    switch_after(delay_down_off, generation, DOWN);
                join_none
            end
        end

        // samples while the output moves, none at rest
        // Both legs sample on one grid of step_ns, so that every sample of one output has a
        // sample of the other at the same time.
        always begin
            wait (moving);
            #(step_ns * ($floor($realtime / step_ns + 1e-6) + 1.0) - $realtime);
            voltage[leg] = value_at($realtime);
            if (voltage[leg] - target <= settle_v && target - voltage[leg] <= settle_v) begin
                voltage[leg] = target;
                moving = 1'b0;
            end
        end
    end

endmodule
