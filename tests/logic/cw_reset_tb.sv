// Reset test of cw_sequencer: RST_N released close to CLK edges, outputs watched for X and Z.

`timescale 1ns / 1ps

module cw_reset_tb;

    localparam real PERIOD = 2000.0;  // ns

    logic clk = 1'b0, rst_n = 1'b0, tm = 1'b0, tin = 1'b0, slice = 1'b0;
    logic win_lo = 1'b0, win_hi = 1'b0;
    wire  trigger, laden, strobe, reset_req, reset_hold, wake, cmp_lo, cmp_hi;

    cw_sequencer dut (
        .clk(clk), .rst_n(rst_n), .tm(tm), .tin(tin), .slice(slice), .win_lo(win_lo), .win_hi(win_hi),
        .trigger(trigger), .laden(laden), .strobe(strobe), .reset_req(reset_req), .reset_hold(reset_hold),
        .wake(wake), .cmp_lo(cmp_lo), .cmp_hi(cmp_hi)
    );

    wire [7:0] outputs = {trigger, laden, strobe, reset_req, reset_hold, wake, cmp_lo, cmp_hi};

    always #(PERIOD / 2) clk = !clk;

    // inputs keep moving: SLICE as a 100 kHz tone, TIN once a clock, and the
    // window comparators after every strobe
    int samples = 0;

    always @(posedge clk) begin
        samples++;
        #20;
        if (samples % 5 == 0 || samples % 5 == 2) slice = !slice;
        #80;
        if (tm) tin = !tin;
    end

    always @(posedge strobe) begin
        #50;
        win_lo = !win_lo;
        if (win_lo) win_hi = !win_hi;
    end

    // unknown outputs, sampled eight times a clock and at every change
    int    unknown = 0;
    bit    watching = 1'b0;
    string case_name = "";

    task automatic look(input string when);
        if ($isunknown(outputs)) begin
            unknown++;
            if (unknown <= 20)
                $display("UNKNOWN %s: outputs %b (trigger laden strobe reset_req reset_hold wake cmp_lo cmp_hi) %s at %0.4f us",
                         case_name, outputs, when, $realtime / 1000.0);
        end
    endtask

    always @(outputs) if (watching) look("on a change");

    always begin
        #(PERIOD / 8);
        if (watching) look("sampled");
    end

    // reset asserted between edges, released at an offset from a rising or
    // falling CLK edge, then two frames watched from the second rising edge
    // after the release
    task automatic release_case(input string name, input real offset, input bit falling, input bit test_mode);
        real edge_at;
        case_name = name;
        watching = 1'b0;
        @(posedge clk);
        #(PERIOD / 4);
        rst_n = 1'b0;
        tm = test_mode;
        repeat (3) @(posedge clk);
        edge_at = $realtime + PERIOD + (falling ? PERIOD / 2 : 0.0);
        #(edge_at + offset - $realtime);
        rst_n = 1'b1;
        repeat (2) @(posedge clk);
        watching = 1'b1;
        repeat (2 * 64 + 4) @(posedge clk);
        watching = 1'b0;
    endtask

    initial begin
        // from power-up, every flop unknown
        release_case("0.1 ns before a rising edge, from power-up", -0.1, 1'b0, 1'b0);
        release_case("0.1 ns after a rising edge", 0.1, 1'b0, 1'b0);
        release_case("far from an edge", PERIOD / 4, 1'b0, 1'b0);
        release_case("0.1 ns before a falling edge", -0.1, 1'b1, 1'b0);
        release_case("0.1 ns after a falling edge", 0.1, 1'b1, 1'b0);
        release_case("0.1 ns before a rising edge, TM high", -0.1, 1'b0, 1'b1);
        release_case("0.1 ns after a rising edge, TM high", 0.1, 1'b0, 1'b1);
        release_case("far from an edge, TM high", PERIOD / 4, 1'b0, 1'b1);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
