`timescale 1ns/1ps

module amrix_logic_tb;

    localparam real CLOCK_PERIOD = 1000.0 / 28;
    localparam real CLOCK_START = 5.0;
    localparam real BURST_PERIOD = 8 * CLOCK_PERIOD;
    localparam real COMMAND_WIDTH = 0.4 * BURST_PERIOD;
    localparam real LEAST_COMMAND = 10.0;
    localparam real VDDH = 3.3;

    // pulse rules of the transistor benches
    // A command narrower than the standard 0.4 T cannot bring its pulse to the full level, so
    // it is held to half of VDDH and to the width rule alone.
    localparam real FULL_SHARE = 0.8;
    localparam real NARROW_SHARE = 0.5;
    localparam real WIDTH_TOLERANCE = 1.0;
    localparam real TAIL = 40.0;
    localparam real QUIET_VOLTS = 0.05;
    localparam real QUIET_ENTRY = 50.0;
    localparam real ADJACENT = 10.0;

    // sequencer timing in gated clock edges
    // After pd falls, edge a is the first clock edge: lset is high from a + 1 to a + 3 and en
    // rises at a + 5. A command that ends before edge k, with no command rising before
    // k + 13, starts the refresh at k + 15: en is low from there to k + 19, and lset is high
    // from k + 16 to k + 17. The refresh waits for en, so it never starts before a + 6.
    localparam int WAKE_LSET_ON = 1;
    localparam int WAKE_LSET_OFF = 3;
    localparam int WAKE_EN_ON = 5;
    localparam int CONTINUE_EDGES = 13;
    localparam int REFRESH_START = 15;
    localparam int REFRESH_LSET_ON = 1;
    localparam int REFRESH_LSET_OFF = 2;
    localparam int REFRESH_EN_ON = 4;
    localparam int SETTLE_EDGES = 2;

    // A command less than 12 clocks after the latest command's end belongs to its burst, and
    // one at least 20 clocks after it comes after the refresh, so both must pass whole.
    localparam int BURST_GAP_CLOCKS = 12;
    localparam int BURST_SEPARATION_CLOCKS = 20;

    // stimulus guard: no input edge this close to a clock edge, so each prediction is exact
    localparam real EDGE_GUARD = 0.01;

    localparam int GENERAL = 0;
    localparam int SWEPT = 1;
    localparam int GAUSSIAN = 2;

    // plusargs
    int  gaussian_cycles = 24;
    bit  gaussian_only = 0;
    bit  list = 0;

    // stimulus, commands in order of their rise
    int  command_polarity[$];
    real command_rise[$];
    real command_fall[$];
    int  command_group[$];
    real power_down_rise[$];
    real power_down_fall[$];
    real gaussian_start[$];
    real gaussian_end[$];
    real stop_time;

    // observed
    real en_rise[$];
    real en_fall[$];
    real lset_rise[$];
    real lset_fall[$];

    // predicted
    real expected_en_on[$];
    real expected_en_off[$];
    real expected_lset_on[$];
    real expected_lset_off[$];

    int  failures = 0;

    logic clk = 1'b0;
    logic pd = 1'b1;
    logic in1 = 1'b0;
    logic in2 = 1'b0;
    logic en;
    logic lset;
    real  outp;
    real  outn;
    real  full_level = VDDH;

    gated_sequencer sequencer (
        .clk(clk),
        .pd(pd),
        .in1(in1),
        .in2(in2),
        .en(en),
        .lset(lset)
    );

    amrix_model model (
        .in1(in1),
        .in2(in2),
        .en(en),
        .outp(outp),
        .outn(outn)
    );

    pulse_meter meter (
        .outp(outp),
        .outn(outn),
        .full_level(full_level)
    );

    task automatic fail(string message);
        if (failures < 60) $display("FAIL %s", message);
        failures++;
    endtask

    function automatic real clock_edge(int index);
        return CLOCK_START + index * CLOCK_PERIOD;
    endfunction

    function automatic int edge_after(real moment);
        return $rtoi($floor((moment - CLOCK_START) / CLOCK_PERIOD)) + 1;
    endfunction

    function automatic real maximum(real first, real second);
        return first > second ? first : second;
    endfunction

    function automatic real minimum(real first, real second);
        return first < second ? first : second;
    endfunction

    function automatic real absolute(real value);
        return value < 0 ? -value : value;
    endfunction

    task automatic wait_until(real moment);
        if (moment > $realtime) #(moment - $realtime);
    endtask

    // stimulus building

    task automatic add_command(int polarity, real rise, real width, int group);
        command_polarity.push_back(polarity);
        command_rise.push_back(rise);
        command_fall.push_back(rise + width);
        command_group.push_back(group);
    endtask

    task automatic add_power_down(real rise, real fall);
        power_down_rise.push_back(rise);
        power_down_fall.push_back(fall);
    endtask

    // IN1 from start, IN2 half a cycle later, each high for duty of a cycle
    task automatic add_burst(real start, int cycles, real duty);
        for (int cycle = 0; cycle < cycles; cycle++) begin
            add_command(+1, start + cycle * BURST_PERIOD, duty * BURST_PERIOD, GENERAL);
            add_command(-1, start + (cycle + 0.5) * BURST_PERIOD, duty * BURST_PERIOD, GENERAL);
        end
    endtask

    // Pulse-width modulation under a Gaussian window, widths in whole nanoseconds and never
    // under 10 ns. Each command is centred at centre_phase of a clock period after an edge.
    task automatic add_gaussian_burst(int cycles, real first_edge, real centre_phase);
        real sigma;
        real middle;
        real centre;
        real width;

        sigma = cycles * BURST_PERIOD / 4.5;
        middle = ((cycles - 1) * BURST_PERIOD + BURST_PERIOD / 2) / 2;
        for (int half = 0; half < 2 * cycles; half++) begin
            centre = half * BURST_PERIOD / 2;
            width = COMMAND_WIDTH * $exp(-(centre - middle) * (centre - middle) / (2 * sigma * sigma));
            width = maximum(LEAST_COMMAND, $floor(width + 0.5));
            add_command(half % 2 ? -1 : +1, first_edge + centre_phase * CLOCK_PERIOD + centre - width / 2,
                        width, GAUSSIAN);
            if (half == 0) gaussian_start.push_back(command_rise[command_rise.size() - 1]);
        end
        gaussian_end.push_back(command_fall[command_fall.size() - 1]);
    endtask

    // a start some clocks after the refresh that follows the latest command, 0.3 of a
    // clock after an edge
    function automatic real next_start(int clocks);
        real latest;
        latest = 0;
        foreach (command_fall[i]) latest = maximum(latest, command_fall[i]);
        return clock_edge(edge_after(latest) + REFRESH_START + REFRESH_EN_ON + clocks) + 0.3 * CLOCK_PERIOD;
    endfunction

    task automatic build_stimulus();
        real moment;
        int  after;
        real width;

        if (!gaussian_only) begin
            // power-up with a 40 % duty burst running through the release
            add_burst(20.3, 8, 0.4);
            add_power_down(0.0, 300.3);
            moment = next_start(40);

            // 50 % duty burst, pd raised 20 ns into a positive pulse, released mid-burst
            add_burst(moment, 10, 0.5);
            add_power_down(moment + 2 * BURST_PERIOD + 20, moment + 3 * BURST_PERIOD + 100);
            moment = next_start(8);

            // one command, then a second on the other input swept in half clocks across the
            // refresh, from 12 to 21 clock edges after the first one ends
            for (int width_choice = 0; width_choice < 2; width_choice++) begin
                width = width_choice ? LEAST_COMMAND : COMMAND_WIDTH;
                for (int step = 0; step < 2 * (BURST_SEPARATION_CLOCKS + 1 - BURST_GAP_CLOCKS); step++) begin
                    add_command(step % 2 ? -1 : +1, moment, COMMAND_WIDTH, GENERAL);
                    after = edge_after(moment + COMMAND_WIDTH);
                    add_command(step % 2 ? +1 : -1,
                                clock_edge(after + BURST_GAP_CLOCKS) + (step + 0.1) * CLOCK_PERIOD / 2,
                                width, SWEPT);
                    moment = next_start(2);
                end
            end

            add_gaussian_burst(gaussian_cycles, clock_edge(edge_after(moment) + 8), 0.5);
            moment = next_start(2);
        end else begin
            add_power_down(0.0, 300.3);
            add_gaussian_burst(gaussian_cycles, clock_edge(16), 0.5);
            moment = next_start(8);
            add_gaussian_burst(gaussian_cycles, clock_edge(edge_after(moment)), 0.0);
            moment = next_start(2);
        end

        // power-down at the end, judged quiet
        stop_time = moment + 300;
        add_power_down(moment, stop_time + 100);
    endtask

    task automatic check_stimulus();
        real last_fall [2];
        bit  ten [2];
        bit  thirty [2];
        real previous_rise;
        int  side;

        last_fall[0] = -1e9;
        last_fall[1] = -1e9;
        previous_rise = -1e9;
        ten = '{0, 0};
        thirty = '{0, 0};
        for (int i = 0; i < command_rise.size(); i++) begin
            side = command_polarity[i] > 0 ? 0 : 1;
            if (command_width(i) < LEAST_COMMAND - 1e-6)
                fail($sformatf("stimulus: command at %.3f ns is narrower than %.0f ns", command_rise[i],
                               LEAST_COMMAND));
            if (command_rise[i] < previous_rise || command_rise[i] < last_fall[side])
                fail($sformatf("stimulus: command at %.3f ns is out of order", command_rise[i]));
            if (near_clock_edge(command_rise[i]) || near_clock_edge(command_fall[i]))
                fail($sformatf("stimulus: command at %.3f ns has an edge on a clock edge", command_rise[i]));
            if (command_group[i] == GAUSSIAN) begin
                if (absolute(command_width(i) - 10) < 1e-6) ten[side] = 1;
                if (absolute(command_width(i) - 30) < 1e-6) thirty[side] = 1;
            end
            previous_rise = command_rise[i];
            last_fall[side] = command_fall[i];
        end
        if (!(ten[0] && ten[1] && thirty[0] && thirty[1]))
            fail("stimulus: the Gaussian burst lacks 10 ns or 30 ns commands on an input");
        for (int i = 0; i < power_down_rise.size(); i++)
            if ((i > 0 && near_clock_edge(power_down_rise[i])) || near_clock_edge(power_down_fall[i]))
                fail($sformatf("stimulus: pd edge on a clock edge near %.3f ns", power_down_rise[i]));
    endtask

    function automatic bit near_clock_edge(real moment);
        int index;
        index = edge_after(moment);
        return absolute(moment - clock_edge(index)) < EDGE_GUARD
            || absolute(moment - clock_edge(index - 1)) < EDGE_GUARD;
    endfunction

    // drivers

    initial begin
        for (int index = 0; ; index++) begin
            wait_until(clock_edge(index));
            clk = 1'b1;
            wait_until(clock_edge(index) + CLOCK_PERIOD / 2);
            clk = 1'b0;
        end
    end

    task automatic drive_commands(int polarity);
        for (int i = 0; i < command_rise.size(); i++)
            if (command_polarity[i] == polarity) begin
                wait_until(command_rise[i]);
                if (polarity > 0) in1 = 1'b1; else in2 = 1'b1;
                wait_until(command_fall[i]);
                if (polarity > 0) in1 = 1'b0; else in2 = 1'b0;
            end
    endtask

    task automatic drive_power_down();
        for (int i = 0; i < power_down_rise.size(); i++) begin
            wait_until(power_down_rise[i]);
            pd = 1'b1;
            wait_until(power_down_fall[i]);
            pd = 1'b0;
        end
    endtask

    // observed transitions
    logic en_before = 1'b0;
    logic lset_before = 1'b0;

    always @(en) begin
        if ($isunknown(en) && $realtime > 0)
            fail($sformatf("en is %b at %.3f ns", en, $realtime));
        if (en === 1'b1 && en_before === 1'b0) en_rise.push_back($realtime);
        if (en === 1'b0 && en_before === 1'b1) en_fall.push_back($realtime);
        en_before = en;
    end

    always @(lset) begin
        if ($isunknown(lset) && $realtime > 0)
            fail($sformatf("lset is %b at %.3f ns", lset, $realtime));
        if (lset === 1'b1 && lset_before === 1'b0) lset_rise.push_back($realtime);
        if (lset === 1'b0 && lset_before === 1'b1) lset_fall.push_back($realtime);
        lset_before = lset;
    end

    // state at a moment, from the transitions recorded in time order
    function automatic bit observed(real moment, bit which_lset);
        real last_rise;
        real last_fall;
        last_rise = -1;
        last_fall = -1;
        if (which_lset) begin
            foreach (lset_rise[i]) if (lset_rise[i] <= moment) last_rise = lset_rise[i];
            foreach (lset_fall[i]) if (lset_fall[i] <= moment) last_fall = lset_fall[i];
        end else begin
            foreach (en_rise[i]) if (en_rise[i] <= moment) last_rise = en_rise[i];
            foreach (en_fall[i]) if (en_fall[i] <= moment) last_fall = en_fall[i];
        end
        return last_rise > last_fall;
    endfunction

    // outputs at zero in power-down, from QUIET_ENTRY after pd rises, and from release until en rises
    bit  quiet = 1;
    bit  quiet_flagged = 0;

    always @(posedge pd) begin
        #(QUIET_ENTRY);
        if (pd === 1'b1) quiet = 1;
    end

    always @(posedge en) begin
        quiet = 0;
        quiet_flagged = 0;
    end

    always @(outp or outn)
        if (quiet && !quiet_flagged && (absolute(outp) > QUIET_VOLTS || absolute(outn) > QUIET_VOLTS)) begin
            fail($sformatf("outputs at %.3f V and %.3f V at %.3f ns, before en or in power-down",
                           outp, outn, $realtime));
            quiet_flagged = 1;
        end

    // prediction

    task automatic push_interval(bit which_lset, real on, real off);
        if (off <= on) return;
        if (which_lset) begin
            expected_lset_on.push_back(on);
            expected_lset_off.push_back(off);
        end else begin
            expected_en_on.push_back(on);
            expected_en_off.push_back(off);
        end
    endtask

    int  starts[$];

    task automatic predict();
        real release_time;
        real next_rise;
        int  first;
        real group_fall;
        bit  in_group;
        int  after;
        real en_from;

        for (int p = 0; p < power_down_fall.size(); p++) begin
            release_time = power_down_fall[p];
            next_rise = p + 1 < power_down_rise.size() ? power_down_rise[p + 1] : 1e12;
            first = edge_after(release_time);
            push_interval(1, clock_edge(first + WAKE_LSET_ON),
                          minimum(clock_edge(first + WAKE_LSET_OFF), next_rise));

            starts.delete();
            in_group = 0;
            for (int i = 0; i < command_rise.size(); i++) begin
                if (command_fall[i] <= release_time || command_rise[i] >= next_rise) continue;
                if (!in_group) begin
                    in_group = 1;
                    group_fall = command_fall[i];
                end else begin
                    after = edge_after(group_fall);
                    if (command_rise[i] < clock_edge(after + CONTINUE_EDGES)) begin
                        group_fall = maximum(group_fall, command_fall[i]);
                    end else begin
                        starts.push_back(after + REFRESH_START > first + WAKE_EN_ON ? after + REFRESH_START
                                                                                    : first + WAKE_EN_ON + 1);
                        group_fall = command_fall[i];
                    end
                end
            end
            if (in_group) begin
                after = edge_after(group_fall);
                starts.push_back(after + REFRESH_START > first + WAKE_EN_ON ? after + REFRESH_START
                                                                            : first + WAKE_EN_ON + 1);
            end

            en_from = clock_edge(first + WAKE_EN_ON);
            foreach (starts[i]) begin
                if (clock_edge(starts[i]) >= next_rise) break;
                push_interval(0, en_from, clock_edge(starts[i]));
                push_interval(1, clock_edge(starts[i] + REFRESH_LSET_ON),
                              minimum(clock_edge(starts[i] + REFRESH_LSET_OFF), next_rise));
                en_from = clock_edge(starts[i] + REFRESH_EN_ON);
            end
            push_interval(0, en_from, next_rise);
        end
    endtask

    function automatic bit expected(real moment, bit which_lset);
        if (which_lset) begin
            foreach (expected_lset_on[i])
                if (moment >= expected_lset_on[i] && moment < expected_lset_off[i]) return 1;
        end else begin
            foreach (expected_en_on[i])
                if (moment >= expected_en_on[i] && moment < expected_en_off[i]) return 1;
        end
        return 0;
    endfunction

    // checks of en and lset

    bit  mismatched [2];

    task automatic compare_at(real moment);
        string name;
        for (int which = 0; which < 2; which++) begin
            if (which) name = "lset";
            else name = "en";
            if (observed(moment, which) != expected(moment, which)) begin
                if (!mismatched[which])
                    fail($sformatf("%s is %0d at %.3f ns, %0d expected", name, observed(moment, which), moment,
                                   expected(moment, which)));
                mismatched[which] = 1;
            end else begin
                mismatched[which] = 0;
            end
        end
    endtask

    task automatic check_timeline();
        mismatched = '{0, 0};
        for (int index = 0; clock_edge(index) < stop_time; index++)
            compare_at(clock_edge(index) + CLOCK_PERIOD / 2);
        foreach (power_down_rise[i]) begin
            mismatched = '{0, 0};
            compare_at(power_down_rise[i] + 0.5);
        end
    endtask

    function automatic bit on_event(real moment);
        if (absolute(moment - clock_edge(edge_after(moment - 0.005))) < 0.005) return 1;
        foreach (power_down_rise[i]) if (absolute(moment - power_down_rise[i]) < 0.005) return 1;
        return 0;
    endfunction

    task automatic off_edge(string what, real moment);
        fail($sformatf("%s off a clock edge at %.3f ns", what, moment));
    endtask

    // transitions only on a clock edge or pd, lset and en never together, and en only after
    // the settle count that follows each lset pulse
    task automatic check_transitions();
        real last_lset_fall;

        foreach (en_rise[i]) if (!on_event(en_rise[i])) off_edge("en rises", en_rise[i]);
        foreach (en_fall[i]) if (!on_event(en_fall[i])) off_edge("en falls", en_fall[i]);
        foreach (lset_rise[i]) if (!on_event(lset_rise[i])) off_edge("lset rises", lset_rise[i]);
        foreach (lset_fall[i]) if (!on_event(lset_fall[i])) off_edge("lset falls", lset_fall[i]);

        foreach (en_rise[i]) begin
            last_lset_fall = -1e9;
            foreach (lset_fall[j])
                if (lset_fall[j] <= en_rise[i]) last_lset_fall = maximum(last_lset_fall, lset_fall[j]);
            if (observed(en_rise[i], 1))
                fail($sformatf("en rises while lset is high at %.3f ns", en_rise[i]));
            else if (en_rise[i] - last_lset_fall < SETTLE_EDGES * CLOCK_PERIOD - 0.01)
                fail($sformatf("en rises %.3f ns after lset falls at %.3f ns, before the settle count ends",
                               en_rise[i] - last_lset_fall, en_rise[i]));
        end

        foreach (lset_rise[i]) begin
            if (observed(lset_rise[i], 0))
                fail($sformatf("lset rises while en is high at %.3f ns", lset_rise[i]));
        end
    endtask

    // checks of pulses against commands

    function automatic bit en_high_before(real moment);
        return observed(moment - 0.005, 0);
    endfunction

    function automatic real en_fall_within(real from, real to);
        foreach (en_fall[i]) if (en_fall[i] > from && en_fall[i] < to) return en_fall[i];
        return -1;
    endfunction

    function automatic bit belongs(int pulse, int command);
        return meter.polarity[pulse] == command_polarity[command]
            && meter.start[pulse] >= command_rise[command]
            && meter.start[pulse] <= command_fall[command] + TAIL;
    endfunction

    function automatic real command_width(int command);
        return command_fall[command] - command_rise[command];
    endfunction

    function automatic string input_name(int command);
        return command_polarity[command] > 0 ? "in1" : "in2";
    endfunction

    function automatic real centre_after_edge(int command);
        real centre;
        centre = (command_rise[command] + command_fall[command]) / 2;
        return centre - clock_edge(edge_after(centre) - 1);
    endfunction

    function automatic real level_share(int command);
        return command_width(command) < COMMAND_WIDTH - 1 ? NARROW_SHARE : FULL_SHARE;
    endfunction

    // A pulse that swings straight from or into the opposite one (50 % duty) has its
    // half-level edges moved by half a swing, so its width is not judged.
    function automatic bit adjacent(int command);
        foreach (command_rise[i])
            if (command_polarity[i] != command_polarity[command]
                && (absolute(command_rise[i] - command_fall[command]) < ADJACENT
                    || absolute(command_fall[i] - command_rise[command]) < ADJACENT)) return 1;
        return 0;
    endfunction

    int  full_commands = 0;
    int  cut_commands = 0;
    int  lost_commands = 0;

    int  owner[$];

    task automatic check_pulses();
        int  matched;
        int  pulse;
        real cut_at;
        real offset_sum;
        int  offset_count;
        real offset;
        real width;
        string verdict;
        int  gaussian_failures;

        if (meter.errors > 0) fail($sformatf("%0d output samples could not be judged", meter.errors));
        if (meter.open) fail($sformatf("a pulse from %.3f ns has not ended", meter.open_start));

        // every pulse must answer a command
        for (int p = 0; p < meter.polarity.size(); p++) begin
            matched = -1;
            for (int c = 0; c < command_rise.size(); c++)
                if (belongs(p, c)) matched = c;
            owner.push_back(matched);
            if (matched < 0)
                fail($sformatf("%s pulse at %.3f ns answers no command",
                               meter.polarity[p] > 0 ? "positive" : "negative", meter.start[p]));
        end

        // steady width offset from the wide commands that passed whole
        offset_sum = 0;
        offset_count = 0;
        for (int c = 0; c < command_rise.size(); c++) begin
            if (command_width(c) < COMMAND_WIDTH - 1 || adjacent(c)) continue;
            if (!en_high_before(command_rise[c])) continue;
            if (en_fall_within(command_rise[c], command_fall[c]) >= 0) continue;
            matched = 0;
            for (int p = 0; p < owner.size(); p++) if (owner[p] == c) begin matched++; pulse = p; end
            if (matched == 1) begin
                offset_sum += meter.trail_half[pulse] - meter.lead_half[pulse] - command_width(c);
                offset_count++;
            end
        end
        if (offset_count == 0) begin
            fail("no wide command gave a pulse, so no steady width exists");
            offset = 0;
        end else begin
            offset = offset_sum / offset_count;
        end
        $display("steady width offset %.3f ns over %0d wide commands", offset, offset_count);

        gaussian_failures = 0;
        for (int c = 0; c < command_rise.size(); c++) begin
            matched = 0;
            for (int p = 0; p < owner.size(); p++) if (owner[p] == c) begin matched++; pulse = p; end
            cut_at = en_fall_within(command_rise[c], command_fall[c]);
            verdict = "pass";
            width = matched == 1 ? meter.trail_half[pulse] - meter.lead_half[pulse] : 0;

            if (!en_high_before(command_rise[c])) begin
                // the gate stays shut while its input is high, even if en rises meanwhile
                lost_commands++;
                if (matched != 0) verdict = "pulse from a command that came while en was low";
            end else if (cut_at >= 0) begin
                cut_commands++;
                if (matched > 1) verdict = "more than one pulse";
                else if (matched == 1 && meter.finish[pulse] > cut_at + TAIL) verdict = "pulse outlasts en";
            end else begin
                full_commands++;
                if (matched != 1) verdict = $sformatf("%0d pulses", matched);
                else if (meter.peak[pulse] < level_share(c) * VDDH) verdict = "below its level";
                else if (!adjacent(c) && absolute(width - command_width(c) - offset) > WIDTH_TOLERANCE)
                    verdict = "width off the steady width";
                else if (meter.finish[pulse] > command_fall[c] + TAIL) verdict = "pulse outlasts its command";
            end

            if (command_group[c] == GAUSSIAN) begin
                if (!en_high_before(command_rise[c]) || cut_at >= 0) verdict = "en low in the burst";
                if (list)
                    $display("gaussian %s %10.3f %6.1f %7.3f %8.3f %6.3f %s", input_name(c), command_rise[c],
                             command_width(c), centre_after_edge(c), width, matched == 1 ? meter.peak[pulse] : 0.0,
                             verdict);
                if (verdict != "pass") gaussian_failures++;
            end

            if (verdict != "pass")
                fail($sformatf("%s command at %.3f ns, %.1f ns wide: %s", input_name(c), command_rise[c],
                               command_width(c), verdict));
        end

        // no refresh inside a Gaussian burst
        foreach (gaussian_start[b]) begin
            foreach (lset_rise[i])
                if (lset_rise[i] > gaussian_start[b] && lset_rise[i] < gaussian_end[b])
                    fail($sformatf("lset rises inside a Gaussian burst at %.3f ns", lset_rise[i]));
            foreach (en_fall[i])
                if (en_fall[i] > gaussian_start[b] && en_fall[i] < gaussian_end[b])
                    fail($sformatf("en falls inside a Gaussian burst at %.3f ns", en_fall[i]));
        end

        $display("commands: %0d whole, %0d cut by en, %0d shut out by the gate", full_commands,
                 cut_commands, lost_commands);
        $display("gaussian commands failed: %0d", gaussian_failures);
    endtask

    task automatic check_gaps();
        real latest_fall;
        int  latest;
        real release_time;
        real first_en;
        real gap;

        for (int c = 1; c < command_rise.size(); c++) begin
            latest = 0;
            for (int i = 1; i < c; i++) if (command_fall[i] > command_fall[latest]) latest = i;
            latest_fall = command_fall[latest];

            release_time = -1;
            foreach (power_down_fall[i])
                if (power_down_fall[i] < command_rise[latest]) release_time = power_down_fall[i];
            if (release_time < 0) continue;
            first_en = -1;
            foreach (en_rise[i]) if (en_rise[i] > release_time && first_en < 0) first_en = en_rise[i];
            if (first_en < 0 || command_rise[latest] < first_en) continue;
            if (!in_one_release(release_time, command_fall[c])) continue;

            gap = command_rise[c] - latest_fall;
            if (gap >= BURST_GAP_CLOCKS * CLOCK_PERIOD && gap < BURST_SEPARATION_CLOCKS * CLOCK_PERIOD) continue;
            if (!en_high_before(command_rise[c]) || en_fall_within(command_rise[c], command_fall[c]) >= 0)
                fail($sformatf("%s command at %.3f ns, %.2f clocks after the latest command, does not pass whole",
                               input_name(c), command_rise[c], gap / CLOCK_PERIOD));
        end
    endtask

    function automatic bit in_one_release(real release_time, real moment);
        foreach (power_down_rise[i])
            if (power_down_rise[i] > release_time && power_down_rise[i] < moment) return 0;
        return 1;
    endfunction

    // sweep summary, gap from the first command's end to the swept command's rise
    task automatic report_sweep();
        real gap;
        string outcome;
        for (int c = 1; c < command_rise.size(); c++) begin
            if (command_group[c] != SWEPT) continue;
            gap = command_rise[c] - command_fall[c - 1];
            if (!en_high_before(command_rise[c])) outcome = "shut out";
            else if (en_fall_within(command_rise[c], command_fall[c]) >= 0) outcome = "cut";
            else outcome = "whole";
            if (list) $display("swept %s %5.1f ns wide, %7.2f clocks after the last command: %s", input_name(c),
                               command_width(c), gap / CLOCK_PERIOD, outcome);
        end
    endtask

    initial begin
        void'($value$plusargs("gaussian_cycles=%d", gaussian_cycles));
        gaussian_only = $test$plusargs("gaussian_only");
        list = $test$plusargs("list");

        build_stimulus();
        check_stimulus();
        predict();

        fork
            drive_commands(+1);
            drive_commands(-1);
            drive_power_down();
        join_none

        wait_until(stop_time);
        check_timeline();
        check_transitions();
        check_pulses();
        check_gaps();
        report_sweep();
        $display("simulated %.1f us, %0d commands, %0d pulses", stop_time / 1000, command_rise.size(),
                 meter.polarity.size());
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
