`timescale 1ns/1ps

module pulse_meter_cases;

    real outp = 0.0;
    real outn = 0.0;
    real full_level = 3.3;
    string name;

    pulse_meter meter (.outp(outp), .outn(outn), .full_level(full_level));

    // a straight edge on one output, 10 ps steps
    task automatic ramp(input bit negative, input real target, input real length);
        real begin_value;
        int  steps;

        begin_value = negative ? outn : outp;
        steps = $rtoi(length / 0.01 + 0.5);
        for (int i = 1; i <= steps; i++) begin
            #0.01;
            if (negative) outn = begin_value + (target - begin_value) * i / steps;
            else          outp = begin_value + (target - begin_value) * i / steps;
        end
    endtask

    task automatic wait_until(real when);
        #(when - $realtime);
    endtask

    initial begin
        if (!$value$plusargs("case=%s", name)) $fatal(1, "no case given");

        if (name == "positive") begin
            wait_until(100); ramp(0, 3.3, 2);
            wait_until(150); ramp(0, 0.0, 2);
        end else if (name == "negative") begin
            wait_until(100); ramp(1, 3.3, 2);
            wait_until(130); ramp(1, 0.0, 2);
        end else if (name == "unequal_edges") begin
            wait_until(100); ramp(0, 3.3, 2);
            wait_until(150); ramp(0, 0.0, 8);
        end else if (name == "low_peak") begin
            wait_until(100); ramp(0, 2.0, 4);
            wait_until(110); ramp(0, 0.0, 4);
        end else if (name == "two_pulses") begin
            wait_until(100); ramp(0, 3.3, 2);
            wait_until(150); ramp(0, 0.0, 2);
            wait_until(200); ramp(1, 3.3, 2);
            wait_until(220); ramp(1, 0.0, 2);
        end else if (name == "swing") begin
            wait_until(100); ramp(0, 3.3, 2);
            wait_until(150); fork ramp(0, 0.0, 4); ramp(1, 3.3, 4); join
            wait_until(200); ramp(1, 0.0, 2);
        end else if (name == "steps") begin
            wait_until(100); outp = 3.3;
            wait_until(150); outp = 0.0;
        end else if (name == "small") begin
            wait_until(100); ramp(0, 0.2, 2);
            wait_until(150); ramp(0, 0.0, 2);
        end else if (name == "common_mode") begin
            wait_until(100); fork ramp(0, 3.3, 2); ramp(1, 3.3, 2); join
            wait_until(150); fork ramp(0, 0.0, 2); ramp(1, 0.0, 2); join
        end else if (name == "not_a_number") begin
            wait_until(100); ramp(0, 3.3, 2);
            wait_until(120); outp = 0.0 / 0.0;
            wait_until(121); outp = 3.3;
            wait_until(150); ramp(0, 0.0, 2);
        end else if (name == "no_level") begin
            full_level = 0.0;
            wait_until(100); ramp(0, 3.3, 2);
            wait_until(150); ramp(0, 0.0, 2);
        end else if (name == "unfinished") begin
            wait_until(100); ramp(0, 3.3, 2);
        end else begin
            $fatal(1, "unknown case %s", name);
        end

        wait_until(300);
        for (int i = 0; i < meter.polarity.size(); i++)
            $display("pulse %0d %.4f %.4f %.4f %.4f %.4f", meter.polarity[i], meter.start[i],
                     meter.lead_half[i], meter.trail_half[i], meter.finish[i], meter.peak[i]);
        $display("open %0d", meter.open);
        $display("errors %0d", meter.errors);
        $finish;
    end

endmodule
