// Frame sequencer of the crestwake wake-up detector.
// A two-flop synchroniser releases a 64-phase frame counter whose low bit runs
// on CLK and whose upper bits ripple. Phase 63 enables the ladder, strobes the
// window comparators and requests the reset of C1, and WAKE loads as the
// counter wraps. A frame guard times the intervals between SLICE changes and
// refuses a frame that no steady tone in the band could give. TM routes TIN
// to the monostable, strobes every clock and blanks the frames it touches.

module cw_sequencer (
    input  logic clk,
    input  logic rst_n,
    input  logic tm,
    input  logic tin,
    input  logic slice,
    input  logic win_lo,
    input  logic win_hi,
    output logic trigger,
    output logic laden,
    output logic strobe,
    output logic reset_req,
    output logic reset_hold,
    output logic wake,
    output logic cmp_lo,
    output logic cmp_hi
);

    // reset synchroniser
    // Its clock is held high once run is set, so the two flops stop switching.
    // run rises while CLK is high, so the OR makes no extra edge; it is a kit
    // cell so that CLK enters one gate and nothing else can be built round it.
    logic [1:0] sync;
    logic run, sync_clock;

    sky130_fd_sc_hd__or2_0 sync_gate (.A(clk), .B(run), .X(sync_clock));

    always_ff @(posedge sync_clock or negedge rst_n)
        if (!rst_n) sync <= 2'b00;
        else        sync <= {sync[0], 1'b1};

    assign run = sync[1];
    assign reset_hold = !run;

    // phase counter: bit 0 on CLK, bits 1 to 5 ripple on the falling edge of the bit below
    logic [5:0] phase;

    always_ff @(posedge clk or negedge run)
        if (!run) phase[0] <= 1'b0;
        else      phase[0] <= !phase[0];

    genvar bit_index;
    generate
        for (bit_index = 1; bit_index < 6; bit_index++) begin : ripple
            always_ff @(negedge phase[bit_index - 1] or negedge run)
                if (!run) phase[bit_index] <= 1'b0;
                else      phase[bit_index] <= !phase[bit_index];
        end
    endgenerate

    // phase decodes
    // The ripple moves only while CLK is high. Carries pass through phase 0
    // (at 1 to 2, 3 to 4 and so on) but never through phase 63, so first_phase
    // is only sampled as CLK falls and never reaches an output.
    logic last_phase, first_phase;

    assign last_phase  = &phase;
    assign first_phase = ~|phase;

    assign strobe    = run && !clk && (tm || last_phase);
    assign reset_req = run && !clk && last_phase;

    // ladder enable
    // The latch closes as CLK rises into phase 0 and so holds LADEN through
    // the first half of that phase while the counter wraps. In reset the
    // counter holds phase 0, so the latch needs no reset of its own.
    logic laden_held;

    always_latch
        if (!clk) laden_held = last_phase;

    assign laden = tm || last_phase || laden_held;

    // test-mode routing
    assign trigger = tm ? tin : slice;
    assign cmp_lo  = tm && win_lo;
    assign cmp_hi  = tm && win_hi;

    // frame guard
    // SLICE is read as CLK falls, long after the input comparator has decided.
    // A steady tone in the band gives intervals of 1 and 2, 2 and 3, or 3 and
    // 4 clocks between changes. A frame is refused if it holds an interval of 1
    // and one of 3 or more (the open interval after its last change counts),
    // or two intervals of 1 in a row, as a beat near 250 kHz, a weak tone that
    // loses half-cycles, or a tone that starts or stops inside it gives.
    localparam logic [1:0] QUIET_LONG = 2'b00, QUIET_ONE = 2'b01, CHANGED = 2'b11, CHANGED_AGAIN = 2'b10;

    // gap: what SLICE did at the last phases, Gray coded so that a tone in the
    // band flips few bits (CHANGED_AGAIN: changed after an interval of 1)
    logic slice_before;
    logic [1:0] gap;
    logic changed, interval_one, interval_long, beat_now;

    assign changed       = slice != slice_before;
    assign interval_one  = changed && gap[1];
    assign interval_long = changed && gap == QUIET_LONG;
    assign beat_now      = changed && gap == CHANGED_AGAIN && !first_phase;

    always_ff @(negedge clk or negedge run)
        if (!run) begin
            slice_before <= 1'b0;
            gap          <= QUIET_LONG;
        end else begin
            slice_before <= slice;
            if (changed) gap <= interval_one ? CHANGED_AGAIN : CHANGED;
            else         gap <= gap[1] ? QUIET_ONE : QUIET_LONG;
        end

    // frame flags, clocked only when one of them sets or a frame starts
    // A flop on CLK draws about 9 nW at tt even when its data rests, so the
    // flags see CLK only through this gate. The latch takes the enable while
    // CLK is high, and CLK enters the kit NOR directly, which holds its output
    // low all through the high half.
    logic seen_one, seen_long, beat;
    logic flags_enable, flags_enable_held, flags_clock;

    assign flags_enable = first_phase || (interval_one && !seen_one)
                          || (interval_long && !seen_long) || (beat_now && !beat);

    always_latch
        if (clk) flags_enable_held = flags_enable;

    sky130_fd_sc_hd__nor2b_1 flags_gate (.A(clk), .B_N(flags_enable_held), .Y(flags_clock));

    always_ff @(posedge flags_clock or negedge run)
        if (!run) begin
            seen_one  <= 1'b0;
            seen_long <= 1'b0;
            beat      <= 1'b0;
        end else begin
            seen_one  <= interval_one  || (seen_one  && !first_phase);
            seen_long <= interval_long || (seen_long && !first_phase);
            beat      <= beat_now      || (beat      && !first_phase);
        end

    // After phase 63, gap gives the open interval: 3 or more when SLICE
    // changed at neither phase 62 nor phase 63.
    logic refused;

    assign refused = beat || (seen_one && (seen_long || gap == QUIET_LONG));

    // test-mode flag, set at once by TM and cleared at a wrap that finds TM low
    // A kit flop with both an asynchronous set and reset, which the RTL front
    // end cannot infer. Set dominates if both are low for a gate delay.
    logic tm_seen, tm_set_n;

    assign tm_set_n = !(tm && run);

    sky130_fd_sc_hd__dfbbn_1 tm_flag (
        .CLK_N(phase[5]), .D(1'b0), .SET_B(tm_set_n), .RESET_B(run), .Q(tm_seen), .Q_N()
    );

    // frame result, loaded as the counter wraps from 63 to 0
    // WAKE stays low after the first frame, after a frame that saw TM, and
    // after the frame that follows it, while the bias gate settles.
    logic first_frame, tm_before;

    always_ff @(negedge phase[5] or negedge run)
        if (!run) begin
            wake        <= 1'b0;
            first_frame <= 1'b1;
            tm_before   <= 1'b0;
        end else begin
            wake        <= win_lo && !win_hi && !refused && !first_frame && !tm_seen && !tm_before;
            first_frame <= 1'b0;
            tm_before   <= tm_seen;
        end

endmodule
