// Reset test of the logic in plain Icarus

`timescale 1ns / 1ps

module reset_tb;

    localparam int OUTPUTS = 14;

    logic        ref_clk = 1'b0;
    logic        rst_n = 1'b1;
    logic [3:0]  reg_addr = 4'd0;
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

    logic [15:0] lfsr = 16'hace1;
    logic        checking = 1'b0;
    int          checks = 0;
    int          unknown = 0;
    logic [OUTPUTS-1:0] seen_unknown = '0;
    logic [OUTPUTS-1:0] now_unknown;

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

    always #2 ref_clk = ~ref_clk;

    // divided clock at the reference rate, off the sampling edge
    initial begin
        #1.3;
        forever begin
            div = 1'b1;
            #0.4 div = 1'b0;
            #3.6;
        end
    end

    // comparators toggle now and then, register reads walk every address
    always @(posedge ref_clk) begin
        lfsr <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
        above_high <= lfsr[3] & lfsr[7] & lfsr[11];
        below_low  <= lfsr[5] & lfsr[9] & lfsr[13];
        duty_high  <= lfsr[2] ^ lfsr[6];
        if (!reg_write)
            reg_addr <= reg_addr + 4'd1;
    end

    // every output, half a cycle after each rising edge
    always @(negedge ref_clk) begin
        now_unknown = {$isunknown(comparator_en), $isunknown(chop), $isunknown(dcc), $isunknown(reg_rdata),
                       $isunknown(locked), $isunknown(alarm), $isunknown(band), $isunknown(dac), $isunknown(m),
                       $isunknown(cp_en), $isunknown(bias_en), $isunknown(hold_low), $isunknown(hold_mid),
                       $isunknown(hold_high)};
        if (checking) begin
            checks++;
            for (int k = 0; k < OUTPUTS; k++) begin
                if (now_unknown[k] && !seen_unknown[k]) begin
                    unknown++;
                    $display("reset_tb unknown output %0s at %0t ps", name(k), $time);
                end
            end
            seen_unknown = seen_unknown | now_unknown;
        end
    end

    function automatic string name(input int k);
        case (k)
            13: return "comparator_en";
            12: return "chop";
            11: return "dcc";
            10: return "reg_rdata";
            9: return "locked";
            8: return "alarm";
            7: return "band";
            6: return "dac";
            5: return "m";
            4: return "cp_en";
            3: return "bias_en";
            2: return "hold_low";
            1: return "hold_mid";
            default: return "hold_high";
        endcase
    endfunction

    task automatic write_register(input logic [3:0] address, input logic [15:0] value);
        @(posedge ref_clk);
        reg_write <= 1'b1;
        reg_addr  <= address;
        reg_wdata <= value;
        @(posedge ref_clk);
        reg_write <= 1'b0;
    endtask

    // Reset is asserted before the first clock edge and the outputs are checked while it is low too.
    initial begin
        #0.5 rst_n = 1'b0;
        @(posedge ref_clk);
        checking = 1'b1;
        repeat (10) @(posedge ref_clk);
        rst_n <= 1'b1;
        @(posedge ref_clk);

        // automatic start-up, which parks with a failed trim because div does not follow the holds
        repeat (5) @(posedge ref_clk);
        write_register(4'd0, 16'h0001);
        repeat (6000) @(posedge ref_clk);

        // manual close: the monitor and the lock detector run
        write_register(4'd0, 16'h0000);
        write_register(4'd0, 16'h000b);
        repeat (4000) @(posedge ref_clk);

        // reset again in the middle of the band search
        write_register(4'd0, 16'h0000);
        write_register(4'd0, 16'h0001);
        repeat (900) @(posedge ref_clk);
        rst_n <= 1'b0;
        repeat (5) @(posedge ref_clk);
        rst_n <= 1'b1;
        @(posedge ref_clk);
        write_register(4'd0, 16'h0005);
        repeat (3000) @(posedge ref_clk);

        $display("reset_tb checks %0d", checks);
        $display("reset_tb unknown %0d", unknown);
        $display("reset_tb done");
        $finish;
    end

endmodule
