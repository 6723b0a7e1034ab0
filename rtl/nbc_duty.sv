// Duty-cycle search and tracking for the forwarded clock.
// On run the code is found by a binary search over six bits from 32, each bit decided 128 cycles after it is
// applied, first with chop low and then with chop high, and the rounded mean of the two results is applied.
// With track set the two codes are kept, chop alternates every 2048 cycles, and both codes take one step every
// 4096 cycles when the two chopped decisions at the applied code agree, and hold when they disagree.

module nbc_duty (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       run,
    input  logic       enable,
    input  logic       track,
    input  logic       manual,
    input  logic [5:0] manual_code,
    input  logic       duty_high,
    output logic [5:0] dcc,
    output logic       chop,
    output logic       done,
    output logic       failed,
    output logic [5:0] code_low,
    output logic [5:0] code_high
);

    localparam logic [5:0] CENTRE = 6'd32;
    localparam int WAIT_CYCLES = 128;
    localparam int TRACK_CYCLES = 4096;
    localparam logic [10:0] WAIT_LAST = 11'(WAIT_CYCLES - 1);
    localparam logic [10:0] HALF_LAST = 11'(TRACK_CYCLES / 2 - 1);

    typedef enum logic [1:0] {IDLE, SEARCH, HOLD, TRACK} state_t;

    state_t      state;
    logic [10:0] count;
    logic [2:0]  bit_index;
    logic        armed;
    logic        high_at_low;

    function automatic logic [5:0] mean(input logic [5:0] a, input logic [5:0] b);
        return 6'(({1'b0, a} + {1'b0, b} + 7'd1) >> 1);
    endfunction

    function automatic logic [5:0] step(input logic [5:0] code, input logic down);
        if (down)
            return (code == 6'd0) ? code : code - 6'd1;
        return (code == 6'd63) ? code : code + 6'd1;
    endfunction

    function automatic logic at_end(input logic [5:0] code);
        return code == 6'd0 || code == 6'd63;
    endfunction

    // one search decision
    logic [5:0] trial, mask, next_bit, decided;

    assign trial    = chop ? code_high : code_low;
    assign mask     = 6'd1 << bit_index;
    assign next_bit = (bit_index == 3'd0) ? 6'd0 : mask >> 1;
    assign decided  = (duty_high ? (trial & ~mask) : trial) | next_bit;

    // one tracking step, taken when both chopped decisions agree
    logic [5:0] stepped_low, stepped_high;
    logic       agree;

    assign stepped_low  = step(code_low, duty_high);
    assign stepped_high = step(code_high, duty_high);
    assign agree        = high_at_low == duty_high;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= IDLE;
            count       <= '0;
            bit_index   <= 3'd5;
            armed       <= 1'b0;
            high_at_low <= 1'b0;
            code_low    <= CENTRE;
            code_high   <= CENTRE;
            dcc         <= CENTRE;
            chop        <= 1'b0;
            done        <= 1'b0;
            failed      <= 1'b0;
        end else if (!enable || manual) begin
            state     <= IDLE;
            armed     <= 1'b0;
            code_low  <= CENTRE;
            code_high <= CENTRE;
            dcc       <= enable ? manual_code : CENTRE;
            chop      <= 1'b0;
            done      <= 1'b1;
            failed    <= 1'b0;
        end else if (run && !armed) begin
            state     <= SEARCH;
            armed     <= 1'b1;
            count     <= '0;
            bit_index <= 3'd5;
            code_low  <= CENTRE;
            code_high <= CENTRE;
            dcc       <= CENTRE;
            chop      <= 1'b0;
            done      <= 1'b0;
            failed    <= 1'b0;
        end else begin
            if (!run)
                armed <= 1'b0;

            case (state)
                SEARCH: begin
                    if (count != WAIT_LAST) begin
                        count <= count + 11'd1;
                    end else begin
                        count     <= '0;
                        bit_index <= bit_index - 3'd1;
                        if (chop)
                            code_high <= decided;
                        else
                            code_low <= decided;
                        dcc <= decided;

                        if (bit_index == 3'd0) begin
                            bit_index <= 3'd5;
                            if (at_end(decided))
                                failed <= 1'b1;
                            if (!chop) begin
                                chop <= 1'b1;
                                dcc  <= CENTRE;
                            end else begin
                                chop  <= 1'b0;
                                dcc   <= mean(code_low, decided);
                                done  <= 1'b1;
                                if (track)
                                    state <= TRACK;
                                else
                                    state <= HOLD;
                            end
                        end
                    end
                end

                HOLD: begin
                    count <= '0;
                    chop  <= 1'b0;
                    if (track)
                        state <= TRACK;
                end

                TRACK: begin
                    if (!track) begin
                        state <= HOLD;
                        count <= '0;
                        chop  <= 1'b0;
                    end else if (count != HALF_LAST) begin
                        count <= count + 11'd1;
                    end else begin
                        count <= '0;
                        chop  <= !chop;
                        if (!chop) begin
                            high_at_low <= duty_high;
                        end else if (agree) begin
                            code_low  <= stepped_low;
                            code_high <= stepped_high;
                            dcc       <= mean(stepped_low, stepped_high);
                        end
                    end
                end

                default: begin
                    count <= '0;
                    chop  <= 1'b0;
                end
            endcase
        end
    end

endmodule
