`timescale 1ns/1ps

module model_tb;

    logic in1 = 1'b0, in2 = 1'b0, en = 1'b0;
    real outp, outn;

    amrix_model #(
`include "parameters.svh"
    ) model (.in1, .in2, .en, .outp, .outn);

    string events_path, table_path;
    real vddh;
    int table_file;

    // output table, one row at each change of an output and at each event
    // The model holds its outputs between samples, so a change after a rest gets a row one
    // sample earlier with the old values, where its segment began.
    real last_time = 0.0, last_p = 0.0, last_n = 0.0;

    task automatic write_row(input real time_ns, input real p, input real n);
        $fdisplay(table_file, "%.12e %.9e %.9e %.6e", time_ns * 1e-9, p, n, vddh);
    endtask

    task automatic record;
        if ($realtime - model.step_ns > last_time) write_row($realtime - model.step_ns, last_p, last_n);
        write_row($realtime, outp, outn);
        last_time = $realtime;
        last_p = outp;
        last_n = outn;
    endtask

    always @(outp or outn) record;

    // stimulus, one edge a line: time in ns, in1, in2, en or stop, level
    initial begin
        int events_file, level;
        real time_ns;
        logic [8 * 8 - 1:0] name;

        if (!$value$plusargs("events=%s", events_path) || !$value$plusargs("table=%s", table_path)
                || !$value$plusargs("vddh=%f", vddh))
            $fatal(1, "usage: vvp model_tb.vvp +events=FILE +table=FILE +vddh=VOLTS");
        events_file = $fopen(events_path, "r");
        if (events_file == 0) $fatal(1, "cannot read %s", events_path);
        table_file = $fopen(table_path, "w");
        if (table_file == 0) $fatal(1, "cannot write %s", table_path);
        $fdisplay(table_file, "time outp outn vddh");
        write_row(0.0, 0.0, 0.0);

        while ($fscanf(events_file, "%f %s %d\n", time_ns, name, level) == 3) begin
            if (time_ns < $realtime) $fatal(1, "event at %f ns is out of order", time_ns);
            #(time_ns - $realtime);
            record;
            case (name)
                "in1": in1 = level;
                "in2": in2 = level;
                "en":  en = level;
                "stop": begin
                    $fclose(table_file);
                    $finish;
                end
                default: $fatal(1, "unknown signal %s", name);
            endcase
        end
        $fatal(1, "%s has no stop event", events_path);
    end

endmodule
