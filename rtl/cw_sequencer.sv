// Frame sequencer of the crestwake wake-up detector.
// A two-flop synchroniser releases a 64-phase frame counter whose low bit
// runs on CLK and whose upper bits ripple, so only three flops and the beat
// guard see every clock. Phase 63 enables the ladder, strobes the window
// comparators and requests the reset of C1; the WAKE register loads on the
// counter's wrap. TM routes TIN to the monostable and strobes every clock.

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
    logic [1:0] sync;
    logic run;

    always_ff @(posedge clk or negedge rst_n)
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
    // The ripple settles within a few ns of the rising edge, so every decode
    // used while CLK is low is stable. LADEN may dip for the ripple time at
    // the wrap; the window comparators have held their decision by then.
    logic last_phase, first_phase;

    assign last_phase  = &phase;
    assign first_phase = ~|phase;

    assign strobe    = run && !clk && (tm || last_phase);
    assign reset_req = run && !clk && last_phase;
    assign laden     = tm || (run && (last_phase || (first_phase && clk)));

    // test-mode routing
    assign trigger = tm ? tin : slice;
    assign cmp_lo  = tm && win_lo;
    assign cmp_hi  = tm && win_hi;

    // beat guard
    // SLICE changing on three consecutive clocks needs a tone above 166.7 kHz;
    // near 250 kHz the sampled tone beats and a frame can show an in-band
    // count, so such a frame never raises WAKE.
    logic slice_seen;
    logic [1:0] toggles;
    logic beat, beat_clear;

    always_ff @(posedge clk or negedge run)
        if (!run) begin
            slice_seen <= 1'b0;
            toggles    <= 2'd0;
        end else begin
            slice_seen <= slice;
            if (slice != slice_seen) toggles <= (toggles == 2'd3) ? 2'd3 : toggles + 2'd1;
            else                     toggles <= 2'd0;
        end

    always_ff @(posedge clk or negedge run)
        if (!run)            beat <= 1'b0;
        else if (beat_clear) beat <= (toggles == 2'd3);
        else if (toggles == 2'd3) beat <= 1'b1;

    assign beat_clear = first_phase;

    // frame result, loaded as the counter wraps from 63 to 0
    logic blank, tm_last;

    always_ff @(negedge phase[5] or negedge run)
        if (!run) begin
            wake    <= 1'b0;
            blank   <= 1'b1;
            tm_last <= 1'b0;
        end else begin
            wake    <= win_lo && !win_hi && !blank && !beat;
            blank   <= tm || tm_last;
            tm_last <= tm;
        end

endmodule
