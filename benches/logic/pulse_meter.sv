`timescale 1ns/1ps

// Excursions of outp - outn beyond a share of the full level, timed by linear interpolation
// between changes of the outputs. Each finished pulse is appended to the queues below, oldest
// first. The half-level edges are taken at half of the pulse's own peak, as the transistor
// benches take them.
module pulse_meter #(
    parameter real HOLD_NS = 1.0,
    parameter real EXCURSION_SHARE = 0.1
) (
    input real outp,
    input real outn,
    input real full_level
);

    int  polarity[$];
    real start[$];
    real finish[$];
    real peak[$];
    real lead_half[$];
    real trail_half[$];

    // samples that could not be judged (not a number, no full level)
    int  errors = 0;

    bit  open = 0;
    int  open_polarity = 0;
    real open_start;
    real open_time[$];
    real open_value[$];

    bit  have_previous = 0;
    real previous_time;
    real previous_value;

    function automatic bit is_number(real value);
        return value == value && value - value == 0.0;
    endfunction

    function automatic real crossing(real time0, real value0, real time1, real value1, real level);
        if (value1 == value0) return time1;
        return time0 + (level - value0) * (time1 - time0) / (value1 - value0);
    endfunction

    // half-level edges and peak of the pulse in open_time and open_value
    task automatic close_pulse(real end_time);
        real highest;
        real half;
        real lead;
        real trail;
        int  count;

        count = open_time.size();
        highest = open_value[0];
        foreach (open_value[i])
            if (open_value[i] > highest) highest = open_value[i];
        half = highest / 2;

        lead = open_time[0];
        for (int i = 1; i < count; i++)
            if (open_value[i] >= half) begin
                lead = crossing(open_time[i - 1], open_value[i - 1], open_time[i], open_value[i], half);
                break;
            end

        trail = open_time[count - 1];
        for (int i = count - 2; i >= 0; i--)
            if (open_value[i] >= half) begin
                trail = crossing(open_time[i], open_value[i], open_time[i + 1], open_value[i + 1], half);
                break;
            end

        polarity.push_back(open_polarity);
        start.push_back(open_start);
        finish.push_back(end_time);
        peak.push_back(highest);
        lead_half.push_back(lead);
        trail_half.push_back(trail);
        open = 0;
        open_time.delete();
        open_value.delete();
    endtask

    task automatic open_pulse(int sign, real threshold, real time0, real value0, real time1, real value1);
        open = 1;
        open_polarity = sign;
        open_start = crossing(time0, sign * value0, time1, sign * value1, threshold);
        open_time.push_back(time0);
        open_value.push_back(sign * value0);
        open_time.push_back(time1);
        open_value.push_back(sign * value1);
    endtask

    task automatic advance(real now, real value, real level);
        real threshold;

        if (!is_number(value) || !is_number(level) || level <= 0.0) begin
            if (errors < 5)
                $display("pulse_meter: cannot judge outp - outn = %g against a full level of %g at %.3f ns",
                         value, level, now);
            errors++;
            have_previous = 0;
            return;
        end
        threshold = EXCURSION_SHARE * level;

        if (!have_previous) begin
            have_previous = 1;
            previous_time = now;
            previous_value = value;
            return;
        end

        if (open) begin
            open_time.push_back(now);
            open_value.push_back(open_polarity * value);
            if (open_polarity * value <= threshold) begin
                close_pulse(crossing(previous_time, open_polarity * previous_value,
                                     now, open_polarity * value, threshold));
                // a swing straight through zero into the opposite pulse
                if (-open_polarity * value > threshold)
                    open_pulse(-open_polarity, threshold, previous_time, previous_value, now, value);
            end
        end else if (value > threshold) begin
            open_pulse(+1, threshold, previous_time, previous_value, now, value);
        end else if (value < -threshold) begin
            open_pulse(-1, threshold, previous_time, previous_value, now, value);
        end

        previous_time = now;
        previous_value = value;
    endtask

    initial #0 advance($realtime, outp - outn, full_level);

    // A change after a level held longer than HOLD_NS is a step at its own time, so the
    // held level is repeated there before the new one.
    always @(outp or outn) begin
        if (have_previous && $realtime - previous_time > HOLD_NS)
            advance($realtime, previous_value, full_level);
        advance($realtime, outp - outn, full_level);
    end

endmodule
