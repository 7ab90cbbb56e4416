// Self-checking testbench of cw_sequencer around a behavioural analog side

`timescale 1ns / 1ps

module cw_sequencer_tb;

    localparam real PERIOD         = 2000.0;  // ns
    localparam real LOWER_TAP      = 19.2;    // packets below VDD
    localparam real UPPER_TAP      = 34.6;
    localparam real SLICE_DELAY    = 20.0;    // input comparator decision after the rising edge
    localparam real TIN_DELAY      = 100.0;   // tester's TIN edge after the rising edge
    localparam real WINDOW_DELAY   = 50.0;    // window comparator decision after STROBE
    localparam real SHORTEST_PULSE = PERIOD / 4;
    localparam int  LINES_PER_CASE = 12;
    localparam int  LINES          = 200;

    logic clk = 1'b0, rst_n = 1'b0, tm = 1'b0, tin = 1'b0, slice = 1'b0;
    logic win_lo = 1'b0, win_hi = 1'b0;
    wire  trigger, laden, strobe, reset_req, reset_hold, wake, cmp_lo, cmp_hi;

    cw_sequencer dut (
        .clk(clk), .rst_n(rst_n), .tm(tm), .tin(tin), .slice(slice), .win_lo(win_lo), .win_hi(win_hi),
        .trigger(trigger), .laden(laden), .strobe(strobe), .reset_req(reset_req), .reset_hold(reset_hold),
        .wake(wake), .cmp_lo(cmp_lo), .cmp_hi(cmp_hi)
    );

    always #(PERIOD / 2) clk = !clk;

    // failures
    int    failures = 0;
    int    case_failures = 0;
    string case_name = "power-up";

    int listed = 0;

    task automatic fail(input string message);
        failures++;
        case_failures++;
        if (case_failures <= LINES_PER_CASE && listed < LINES) begin
            listed++;
            $display("FAIL %s: %s (%0.3f us)", case_name, message, $realtime / 1000.0);
        end
    endtask

    // phase reference: edges counted from the release of RST_N
    int edges = 0;  // rising edges since RST_N rose; phase 0 of frame 1 is edge 2
    int frame = 0;  // from 1; 0 before the first frame
    int phase = 0;

    function automatic bit running();
        return rst_n && edges >= 2;
    endfunction

    // tone and slicer
    real tone_frequency = 0.0;     // Hz
    real tone_amplitude = 0.0;     // mV
    real tone_phase     = 0.0;     // degrees at tone_origin
    real tone_origin    = 0.0;     // ns, a rising CLK edge
    real tone_on        = 0.0;     // ns
    real tone_off       = 1.0e18;  // ns
    int  tone_on_frame  = 0, tone_on_phase = 0;    // 0: on from the start
    int  tone_off_frame = 0, tone_off_phase = 0;   // 0: never off
    real hysteresis     = 5.0;     // mV, trip to threshold
    real offset         = 0.0;     // mV
    bit  slicer         = 1'b0;

    // SLICE drawn by hand in place of the tone: x toggles it at that phase,
    // one character a phase from phase 0 of frame 1
    string drawn = "";

    function automatic real tone_at(input real time_ns);
        if (time_ns < tone_on || time_ns >= tone_off) return 0.0;
        return tone_amplitude * $sin(2.0 * 3.14159265358979 * tone_frequency * (time_ns - tone_origin) * 1.0e-9
                                     + tone_phase * 3.14159265358979 / 180.0);
    endfunction

    // reference frame guard
    // Written from the rule itself (intervals between changes, saturating at
    // 3), not from the sequencer's encoding, so that the two can disagree.
    int  samples = 0;          // rising edges since time zero, through every reset
    int  last_change = -1000;  // sample index of the last change
    bit  sample_before = 1'b0;
    bit  one_before = 1'b0;    // the last change had an interval of 1 and lies in this frame
    bit  seen_one = 1'b0, seen_long = 1'b0, seen_beat = 1'b0;
    int  changes = 0;          // changes of SLICE in this frame
    int  frame_start = 0;

    // per-frame record, indexed by frame
    int  expected_count[0:99];
    bit  expected_refused[0:99];
    bit  tm_touched[0:99];

    // case settings
    string wake_plan = "";     // per frame: 0 low, 1 high, - not judged
    int    tm_on_frame = 0, tm_on_phase = 0, tm_off_frame = 0, tm_off_phase = 0;
    bit    tm_at_reset = 1'b0;
    int    tm_pulse_frame = 0, tm_pulse_phase = 0;    // a TM pulse shorter than a clock, from 700 ns into the phase
    real   tm_pulse_width = 0.0;
    real   tm_pulse_at = -1.0;
    bit    read_counts = 1'b0;                        // read the test-mode counts in frame 1
    int    testmode_lower = -1, testmode_upper = -1;  // TIN edges up to the first strobe showing CMP_LO, CMP_HI
    int    tin_edges = 0;

    // sampling edge: slicer, reference guard, phase count
    always @(posedge clk) begin
        real sample;
        int interval;
        samples++;
        if (rst_n) edges++;
        if (running()) begin
            phase = (edges - 2) % 64;
            frame = (edges - 2) / 64 + 1;
        end

        if (drawn.len() > 0) begin
            if (running() && edges - 2 < drawn.len() && drawn[edges - 2] == "x") slicer = !slicer;
        end else begin
            sample = tone_at($realtime) - offset;
            if (!slicer && sample > hysteresis) slicer = 1'b1;
            else if (slicer && sample < -hysteresis) slicer = 1'b0;
        end
        slice <= #(SLICE_DELAY) slicer;

        if (running()) begin
            if (phase == 0) begin
                frame_start = samples;
                changes = 0;
                one_before = 1'b0;
                {seen_one, seen_long, seen_beat} = 3'b000;
                tm_touched[frame] = tm;
            end
            if (slicer != sample_before) begin
                interval = samples - last_change;
                if (interval > 3) interval = 3;
                changes++;
                if (interval == 1 && one_before) seen_beat = 1'b1;
                if (interval == 1) seen_one = 1'b1;
                if (interval >= 3) seen_long = 1'b1;
                one_before = interval == 1;
                last_change = samples;
            end
            if (phase == 63) begin
                interval = frame_start + 64 - last_change;
                if (last_change < frame_start || interval > 3) interval = 3;
                expected_count[frame] = changes;
                expected_refused[frame] = seen_beat || (seen_one && (seen_long || interval >= 3));
            end
        end
        if (slicer != sample_before && !running()) last_change = samples;
        sample_before = slicer;
    end

    // tester: TIN once a clock while TM is high
    always @(posedge clk) begin
        #(TIN_DELAY);
        if (tm && running()) begin
            tin = !tin;
            tin_edges++;
        end
    end

    // TM schedule, late in the first half of a clock, where STROBE is low and
    // no edge of SLICE or TIN lies within a quarter clock
    always @(posedge clk) begin
        #(PERIOD / 4 + 250.0);
        if (running() && frame == tm_on_frame && phase == tm_on_phase) tm = 1'b1;
        if (running() && frame == tm_off_frame && phase == tm_off_phase) tm = 1'b0;
    end

    always @(posedge tm) if (running()) tm_touched[frame] = 1'b1;

    // C1 and the window comparators
    int packets = 0;
    int packets_at_strobe = 0;

    always @(trigger) begin
        if ((trigger === 1'b0 || trigger === 1'b1) && rst_n && reset_hold === 1'b0) begin
            if (reset_req === 1'b1) fail("a trigger edge while C1 is being reset");
            else packets++;
        end
    end

    always @(negedge reset_req) packets = 0;
    always @(posedge reset_hold) packets = 0;

    always @(posedge strobe) begin
        packets_at_strobe = packets;
        win_lo <= #(WINDOW_DELAY) packets >= LOWER_TAP;
        win_hi <= #(WINDOW_DELAY) packets >= UPPER_TAP;
    end

    // test-mode counts, as the tester reads them after every strobe
    always @(negedge clk) begin
        #(PERIOD / 4);
        if (tm && running() && frame == 1) begin
            if (cmp_lo === 1'b1 && testmode_lower < 0) testmode_lower = tin_edges;
            if (cmp_hi === 1'b1 && testmode_upper < 0) testmode_upper = tin_edges;
        end
    end

    // decodes against the timing table, a quarter clock into each half
    task automatic expect_level(input string name, input logic value, input logic wanted);
        string half;
        half = clk ? "first" : "second";
        if (value !== wanted)
            fail($sformatf("%s is %b, not %b, in frame %0d phase %0d, %s half", name, value, wanted, frame, phase, half));
    endtask

    task automatic check_decodes();
        bit last, first, out_of_reset;
        out_of_reset = running();
        last  = out_of_reset && phase == 63;
        first = out_of_reset && phase == 0 && frame > 1;
        expect_level("RESET_HOLD", reset_hold, !out_of_reset);
        expect_level("TRIGGER", trigger, tm ? tin : slice);
        expect_level("CMP_LO", cmp_lo, tm && win_lo);
        expect_level("CMP_HI", cmp_hi, tm && win_hi);
        if (clk) begin
            expect_level("LADEN", laden, tm || last || first);
            expect_level("STROBE", strobe, 1'b0);
            expect_level("RESET_REQ", reset_req, 1'b0);
        end else begin
            expect_level("LADEN", laden, tm || last);
            expect_level("STROBE", strobe, out_of_reset && (tm || last));
            expect_level("RESET_REQ", reset_req, last);
        end
    endtask

    bit checking = 1'b0;

    always @(posedge clk) begin
        #(PERIOD / 4);
        if (checking) check_decodes();
    end

    always @(negedge clk) begin
        #(PERIOD / 4);
        if (checking) check_decodes();
    end

    // WAKE after each frame, read a quarter clock into the next
    always @(posedge clk) begin
        #(PERIOD / 4);
        if (checking && running() && phase == 0 && frame > 1) judge_frame(frame - 1);
    end

    task automatic judge_frame(input int judged);
        bit blank, wanted, counted;
        blank = judged == 1 || tm_touched[judged] || tm_touched[judged - 1];
        counted = !tm_touched[judged] && !tm_touched[judged - 1];
        wanted = !blank && !expected_refused[judged]
                 && expected_count[judged] >= LOWER_TAP && expected_count[judged] < UPPER_TAP;
        if (wake !== wanted)
            fail($sformatf("WAKE is %b after frame %0d, the guard's rule gives %b (%0d edges, refused %b, blank %b)",
                           wake, judged, wanted, expected_count[judged], expected_refused[judged], blank));
        if (counted && packets_at_strobe != expected_count[judged])
            fail($sformatf("C1 held %0d packets at the strobe of frame %0d against %0d changes of SLICE",
                           packets_at_strobe, judged, expected_count[judged]));
        if (judged <= wake_plan.len() && wake_plan[judged - 1] != "-" && (wake === 1'b1) != (wake_plan[judged - 1] == "1"))
            fail($sformatf("WAKE is %b after frame %0d, the case wants %s", wake, judged, wake_plan.substr(judged - 1, judged - 1)));
    endtask

    // outputs to the analog side never pulse shorter than a quarter clock
    task automatic pulse_check(input string name, input logic value, inout logic previous, inout realtime since);
        if (value !== 1'b0 && value !== 1'b1) begin
            previous = 1'bx;
            return;
        end
        if (previous !== 1'bx && value !== previous) begin
            if (checking && $realtime - since < SHORTEST_PULSE)
                fail($sformatf("%s pulsed for %0.3f ns", name, $realtime - since));
            since = $realtime;
        end else if (previous === 1'bx) begin
            since = $realtime;
        end
        previous = value;
    endtask

    logic    laden_before = 1'bx, strobe_before = 1'bx, request_before = 1'bx, hold_before = 1'bx;
    logic    trigger_before = 1'bx, wake_before = 1'bx;
    realtime laden_since = 0, strobe_since = 0, request_since = 0, hold_since = 0, trigger_since = 0, wake_since = 0;

    always @(laden)      pulse_check("LADEN", laden, laden_before, laden_since);
    always @(strobe)     pulse_check("STROBE", strobe, strobe_before, strobe_since);
    always @(reset_req)  pulse_check("RESET_REQ", reset_req, request_before, request_since);
    always @(reset_hold) pulse_check("RESET_HOLD", reset_hold, hold_before, hold_since);
    always @(trigger)    pulse_check("TRIGGER", trigger, trigger_before, trigger_since);
    always @(wake)       pulse_check("WAKE", wake, wake_before, wake_since);

    // one case: reset, release between edges, then whole frames
    real origin = 0.0;

    // the rising edge that samples a phase: phase 0 of frame 1 is the second
    // edge after the release
    function automatic real edge_time(input int at_frame, input int at_phase);
        return origin + (2 + (at_frame - 1) * 64 + at_phase) * PERIOD;
    endfunction

    task automatic run_case(input string name, input string plan);
        int frames;
        case_name = name;
        case_failures = 0;
        wake_plan = plan;
        frames = plan.len();
        for (int index = 0; index < 100; index++) begin
            tm_touched[index] = 1'b0;
            expected_count[index] = 0;
            expected_refused[index] = 1'b0;
        end
        testmode_lower = -1;
        testmode_upper = -1;

        // reset in the second half of a clock, with the test pins as the case starts them
        @(negedge clk);
        #(PERIOD / 4);
        checking = 1'b0;
        rst_n = 1'b0;
        tm = tm_at_reset;
        edges = 0;
        frame = 0;
        phase = 0;
        tin_edges = 0;
        repeat (3) @(posedge clk);
        origin = $realtime;
        tone_origin = origin;
        tone_on = tone_on_frame ? edge_time(tone_on_frame, tone_on_phase) - 300.0 : 0.0;
        tone_off = tone_off_frame ? edge_time(tone_off_frame, tone_off_phase) - 300.0 : 1.0e18;
        tm_pulse_at = tm_pulse_frame ? edge_time(tm_pulse_frame, tm_pulse_phase) + 700.0 : -1.0;

        // release midway through the high half
        #(PERIOD / 4);
        rst_n = 1'b1;
        checking = 1'b1;
        while (!(running() && frame == frames + 1 && phase == 1)) @(posedge clk);
        #(PERIOD / 2);
        checking = 1'b0;

        if (read_counts) begin
            if (testmode_lower != 20) fail($sformatf("test-mode lower count %0d, the taps give 20", testmode_lower));
            if (testmode_upper != 35) fail($sformatf("test-mode upper count %0d, the taps give 35", testmode_upper));
        end
        if (case_failures > LINES_PER_CASE && listed < LINES)
            $display("FAIL %s: %0d more failures in this case", case_name, case_failures - LINES_PER_CASE);

        // settings back to a quiet pin
        tone_amplitude = 0.0;
        tone_on_frame = 0;
        tone_off_frame = 0;
        hysteresis = 5.0;
        offset = 0.0;
        tm_at_reset = 1'b0;
        read_counts = 1'b0;
        tm_on_frame = 0;
        tm_off_frame = 0;
        tm_pulse_frame = 0;
        drawn = "";
        tm = 1'b0;
    endtask

    // a short TM pulse inside one clock
    always @(posedge clk) begin
        if (tm_pulse_at >= 0.0 && $realtime < tm_pulse_at && $realtime + PERIOD > tm_pulse_at) begin
            #(tm_pulse_at - $realtime);
            tm = 1'b1;
            #(tm_pulse_width);
            tm = 1'b0;
        end
    end

    real sweep_amplitude[0:2] = '{50.0, 12.0, 7.0};

    // SLICE changing every other clock for some frames, and one phase of it redrawn
    function automatic string every_other(input int frames);
        string plan;
        plan = "";
        for (int index = 0; index < 64 * frames; index++) plan = {plan, index % 2 ? "." : "x"};
        return plan;
    endfunction

    function automatic string redraw(input string plan, input int at_frame, input int at_phase, input bit change);
        int index;
        index = (at_frame - 1) * 64 + at_phase;
        return {plan.substr(0, index - 1), change ? "x" : ".", plan.substr(index + 1, plan.len() - 1)};
    endfunction

    task automatic steady(input real frequency, input real amplitude, input real degrees);
        tone_frequency = frequency;
        tone_amplitude = amplitude;
        tone_phase = degrees;
    endtask

    initial begin
        // in the band: WAKE by frame 2, and the first frame blanked
        steady(80.0e3, 50.0, 0.0);   run_case("80 kHz, 50 mV", "0111111");
        steady(100.0e3, 50.0, 0.0);  run_case("100 kHz, 50 mV", "0111111");
        steady(130.0e3, 50.0, 0.0);  run_case("130 kHz, 50 mV", "0111111");

        // out of the band
        steady(40.0e3, 50.0, 0.0);   run_case("40 kHz, 50 mV", "000000");
        steady(70.0e3, 50.0, 0.0);   run_case("70 kHz, 50 mV", "000000");
        steady(140.0e3, 50.0, 0.0);  run_case("140 kHz, 50 mV", "000000");
        steady(150.0e3, 50.0, 0.0);  run_case("150 kHz, 50 mV", "000000");
        steady(200.0e3, 50.0, 18.0); run_case("200 kHz, 50 mV", "000000");

        // beats near 250 kHz, through more than one null
        steady(249.0e3, 50.0, 0.0);  run_case("249 kHz beat, 50 mV", "000000000000000000000000");
        steady(249.5e3, 50.0, 0.0);  run_case("249.5 kHz beat, 50 mV", "000000000000000000000000");

        // a weak tone that loses half-cycles (SLICE - - - + -)
        steady(200.0e3, 12.0, 18.0);
        hysteresis = 5.25;
        run_case("200 kHz, 12 mV, 18 degrees", "0000000000");
        steady(100.0e3, 50.0, 18.0);
        hysteresis = 5.25;
        run_case("100 kHz, 50 mV, 5.25 mV hysteresis", "0111111");

        // tones that start or stop inside a frame
        steady(150.0e3, 50.0, 0.0);
        tone_on_frame = 2;
        tone_on_phase = 24;
        run_case("150 kHz starting at phase 24 of frame 2", "000000");
        steady(150.0e3, 50.0, 0.0);
        tone_off_frame = 3;
        tone_off_phase = 40;
        run_case("150 kHz stopping at phase 40 of frame 3", "000000");
        steady(100.0e3, 50.0, 0.0);
        tone_on_frame = 2;
        tone_on_phase = 24;
        run_case("100 kHz starting at phase 24 of frame 2", "0011111");

        // test mode: TM raised in frame 2 with TIN running, cleared in frame 4
        tm_on_frame = 2;
        tm_on_phase = 40;
        tm_off_frame = 4;
        tm_off_phase = 20;
        run_case("TM from phase 40 of frame 2 to phase 20 of frame 4, no tone", "000000");

        // the tester's release with TM high and its counts, then a tone in the
        // band after TM falls
        steady(100.0e3, 50.0, 0.0);
        tm_at_reset = 1'b1;
        read_counts = 1'b1;
        tm_off_frame = 3;
        tm_off_phase = 20;
        run_case("TM from reset to phase 20 of frame 3, 100 kHz", "0000111");

        // A TM pulse shorter than a clock blanks its frame and the next. It
        // spans the fall of CLK so that STROBE, LADEN and TRIGGER all pulse
        // for over a quarter clock.
        steady(100.0e3, 50.0, 0.0);
        tm_pulse_frame = 3;
        tm_pulse_phase = 30;
        tm_pulse_width = 810.0;
        run_case("810 ns TM pulse in phase 30 of frame 3, 100 kHz", "0100111");

        // the guard's rule at its edges, with SLICE drawn by hand
        drawn = redraw(redraw(every_other(4), 2, 63, 1), 3, 0, 1);
        run_case("intervals of 1 at phase 63 and phase 0, one in each frame", "0111");
        drawn = redraw(every_other(4), 2, 11, 1);
        run_case("two intervals of 1 in a row at phase 11", "0011");
        drawn = redraw(redraw(every_other(4), 2, 63, 1), 3, 1, 1);
        run_case("two intervals of 1 in a row at phases 0 and 1", "0101");
        drawn = every_other(4);
        for (int at = 31; at < 64; at++) drawn = redraw(drawn, 2, at, at % 2 && at < 62);
        run_case("an interval of 1, then an open interval of 3", "0011");
        drawn = every_other(4);
        for (int at = 31; at < 64; at++) drawn = redraw(drawn, 2, at, (at % 2 && at < 62) || at == 62);
        run_case("an interval of 1, then an open interval of 2", "0111");
        drawn = every_other(4);
        for (int at = 31; at < 64; at++) drawn = redraw(drawn, 2, at, (at % 2 && at > 31 && at < 62) || at == 62);
        run_case("an interval of 3 and an interval of 1", "0011");

        // sweep: frequency, amplitude and tone phase against the guard's rule
        for (int frequency = 30; frequency <= 250; frequency += 10) begin
            for (int level = 0; level < 3; level++) begin
                for (int degrees = 0; degrees < 180; degrees += 45) begin
                    steady(frequency * 1.0e3, sweep_amplitude[level], degrees);
                    offset = 0.5;
                    run_case($sformatf("sweep %0d kHz, %0.0f mV, %0d degrees", frequency, sweep_amplitude[level], degrees),
                             sweep_plan(frequency, sweep_amplitude[level]));
                end
            end
        end

        if (failures > listed) $display("FAIL: %0d failures in all, %0d of them listed", failures, listed);
        $display("failures = %0d", failures);
        $finish;
    end

    // What a steady tone must do: at 50 mV it wakes by frame 2 in the band and
    // never outside it. A weak tone from 136 to 142 kHz can lose half-cycles
    // into intervals of 2 and 5 clocks, which the guard's rule does not refuse
    // (140 kHz, 7 mV, 90 degrees wakes), so weak tones below 150 kHz are held
    // to the rule alone.
    function automatic string sweep_plan(input int frequency, input real amplitude);
        if (amplitude >= 50.0 && frequency >= 80 && frequency <= 130) return "01111";
        if (frequency < 75 || frequency >= 150 || (amplitude >= 50.0 && frequency > 135)) return "00000";
        return "0----";
    endfunction

endmodule
