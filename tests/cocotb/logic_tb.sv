// Testbench top for the cocotb cases of the logic bench

`timescale 1ns / 1ps

module logic_tb;

    logic        ref_clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [3:0]  reg_addr = 4'd6;
    logic [15:0] reg_wdata = 16'd0;
    logic        reg_write = 1'b0;
    logic [15:0] reg_rdata;
    logic        locked;
    logic        alarm;
    logic        div = 1'b0;
    logic        above_high = 1'b0;
    logic        below_low = 1'b0;
    logic        duty_high = 1'b0;
    logic [7:0]  band;
    logic [3:0]  dac;
    logic [3:0]  m;
    logic        cp_en;
    logic        bias_en;
    logic        hold_low;
    logic        hold_mid;
    logic        hold_high;
    logic [6:0]  dcc;
    logic        chop;
    logic        comparator_en;

    // Divided-clock edges of the coming reference period, as four offsets in ps from the rising reference
    // edge (16'hffff for none). They are written by cocotb on the edge and read 1 ps later.
    logic [63:0] edges = {4{16'hffff}};
    logic [50:0] observe;

    // Free-running divided clock at the reference period and a fixed phase, and a reference that can stop at
    // either level; cocotb sets these for the watchdog cases.
    logic        div_free = 1'b0;
    real         div_phase_ns = 0.0;
    logic        ref_run = 1'b1;

    ninebandclock_logic dut (
        .ref_clk    (ref_clk),
        .rst_n      (rst_n),
        .reg_addr   (reg_addr),
        .reg_wdata  (reg_wdata),
        .reg_write  (reg_write),
        .reg_rdata  (reg_rdata),
        .locked     (locked),
        .alarm      (alarm),
        .div        (div),
        .above_high (above_high),
        .below_low  (below_low),
        .duty_high  (duty_high),
        .band       (band),
        .dac        (dac),
        .m          (m),
        .cp_en      (cp_en),
        .bias_en    (bias_en),
        .hold_low   (hold_low),
        .hold_mid   (hold_mid),
        .hold_high  (hold_high),
        .dcc        (dcc),
        .chop       (chop),
        .comparator_en (comparator_en)
    );

    always #2 if (ref_run) ref_clk = ~ref_clk;

    always @(posedge div_free) begin
        #(div_phase_ns);
        while (div_free) begin
            div = 1'b1;
            #0.4 div = 1'b0;
            #3.6;
        end
    end

    // pulse of 0.4 ns for every divided edge; the counter only sees rising edges
    always @(posedge ref_clk) begin
        #0.001;
        for (int k = 0; k < 4; k++) begin
            if (edges[16*k +: 16] != 16'hffff) begin
                div <= #((edges[16*k +: 16] > 1 ? edges[16*k +: 16] - 1 : 0) * 0.001) 1'b1;
                div <= #((edges[16*k +: 16] > 1 ? edges[16*k +: 16] + 399 : 400) * 0.001) 1'b0;
            end
        end
    end

    // flag and lock-loss pulses come from inside, so that every event is seen, not only the sticky bit
    assign observe = {dut.duty_run, comparator_en, chop, dcc, dut.sequencer.monitor_flag, dut.sequencer.lock_lost, reg_rdata,
                      locked, alarm, band, dac, m, cp_en, bias_en, hold_low, hold_mid, hold_high};

endmodule
