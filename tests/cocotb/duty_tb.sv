// Testbench top for the cocotb cases of nbc_duty

`timescale 1ns / 1ps

module duty_tb;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic        run = 1'b0;
    logic        enable = 1'b1;
    logic        track = 1'b0;
    logic        track_hold = 1'b0;
    logic        manual = 1'b0;
    logic [6:0]  manual_code = 7'd0;
    logic [6:0]  dcc;
    logic        chop;
    logic        done;
    logic        failed;
    logic [6:0]  code_low;
    logic [6:0]  code_high;

    // Comparator decision for every code with chop low and with chop high, written by cocotb
    logic [127:0] high_at_chop_low = '0;
    logic [127:0] high_at_chop_high = '0;
    logic        compared;
    logic        duty_high;

    always #2 clk = ~clk;

    assign compared = chop ? high_at_chop_high[dcc] : high_at_chop_low[dcc];

    nbc_sync comparator_sync (
        .clk   (clk),
        .rst_n (rst_n),
        .d     (compared),
        .q     (duty_high)
    );

    nbc_duty dut (
        .clk         (clk),
        .rst_n       (rst_n),
        .start       (start),
        .run         (run),
        .enable      (enable),
        .track       (track),
        .track_hold  (track_hold),
        .manual      (manual),
        .manual_code (manual_code),
        .duty_high   (duty_high),
        .dcc         (dcc),
        .chop        (chop),
        .done        (done),
        .failed      (failed),
        .code_low    (code_low),
        .code_high   (code_high)
    );

endmodule
