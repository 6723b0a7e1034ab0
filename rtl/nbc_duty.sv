// Duty-cycle search and tracking for the forwarded clock.
// A start from the sequencer's duty step runs a binary search over seven bits from 64, each bit decided 128
// cycles after it is applied, first with chop low and then with chop high, and applies the rounded mean of the
// two results. If either search ends on 0 or 127 we apply 64 to both codes and raise failed instead. With track
// set the two codes then move together, one step every 4096 cycles when the two chopped decisions at the
// applied code agree. Everything stops, keeping the code on dcc, while run is low.

module nbc_duty (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       run,
    input  logic       enable,
    input  logic       track,
    input  logic       track_hold,
    input  logic       manual,
    input  logic [6:0] manual_code,
    input  logic       duty_high,
    output logic [6:0] dcc,
    output logic       chop,
    output logic       done,
    output logic       failed,
    output logic [6:0] code_low,
    output logic [6:0] code_high
);

    localparam logic [6:0] CENTRE = 7'd64;
    localparam int WAIT_CYCLES = 128;
    localparam int TRACK_CYCLES = 4096;
    localparam logic [10:0] WAIT_LAST = 11'(WAIT_CYCLES - 1);
    localparam logic [10:0] HALF_LAST = 11'(TRACK_CYCLES / 2 - 1);
    localparam logic [2:0]  FIRST_BIT = 3'd6;

    typedef enum logic [1:0] {IDLE, SEARCH, HOLD, TRACK} state_t;

    state_t      state;
    logic [10:0] count;
    logic [2:0]  bit_index;
    logic        high_at_low;

    function automatic logic [6:0] mean(input logic [6:0] a, input logic [6:0] b);
        return 7'(({1'b0, a} + {1'b0, b} + 8'd1) >> 1);
    endfunction

    function automatic logic [6:0] step(input logic [6:0] code, input logic down);
        if (down)
            return (code == 7'd0) ? code : code - 7'd1;
        return (code == 7'd127) ? code : code + 7'd1;
    endfunction

    function automatic logic at_end(input logic [6:0] code);
        return code == 7'd0 || code == 7'd127;
    endfunction

    // one search decision
    logic [6:0] trial, mask, next_bit, decided;

    assign trial    = chop ? code_high : code_low;
    assign mask     = 7'd1 << bit_index;
    assign next_bit = (bit_index == 3'd0) ? 7'd0 : mask >> 1;
    assign decided  = (duty_high ? (trial & ~mask) : trial) | next_bit;

    // one tracking step, taken when both chopped decisions agree
    logic [6:0] stepped_low, stepped_high;
    logic       agree;
    logic       may_track;

    assign stepped_low  = step(code_low, duty_high);
    assign stepped_high = step(code_high, duty_high);
    assign agree        = high_at_low == duty_high;
    assign may_track    = track && !failed && !track_hold;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= IDLE;
            count       <= '0;
            bit_index   <= FIRST_BIT;
            high_at_low <= 1'b0;
            code_low    <= CENTRE;
            code_high   <= CENTRE;
            dcc         <= CENTRE;
            chop        <= 1'b0;
            done        <= 1'b0;
            failed      <= 1'b0;
        end else if (!enable || manual) begin
            state     <= IDLE;
            code_low  <= CENTRE;
            code_high <= CENTRE;
            dcc       <= enable ? manual_code : CENTRE;
            chop      <= 1'b0;
            done      <= 1'b1;
            failed    <= 1'b0;
        end else if (start) begin
            state     <= SEARCH;
            count     <= '0;
            bit_index <= FIRST_BIT;
            code_low  <= CENTRE;
            code_high <= CENTRE;
            dcc       <= CENTRE;
            chop      <= 1'b0;
            done      <= 1'b0;
            failed    <= 1'b0;
        end else if (!run) begin
            // The loop is open: a search in progress is dropped and nothing steps until the next start.
            if (state != IDLE)
                state <= HOLD;
            count <= '0;
            chop  <= 1'b0;
        end else begin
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
                            bit_index <= FIRST_BIT;
                            chop      <= !chop;
                            if (!chop) begin
                                failed <= at_end(decided);
                                dcc    <= CENTRE;
                            end else if (failed || at_end(decided)) begin
                                done      <= 1'b1;
                                failed    <= 1'b1;
                                code_low  <= CENTRE;
                                code_high <= CENTRE;
                                dcc       <= CENTRE;
                                state     <= HOLD;
                            end else begin
                                done <= 1'b1;
                                dcc  <= mean(code_low, decided);
                                if (may_track)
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
                    if (may_track && done)
                        state <= TRACK;
                end

                TRACK: begin
                    if (!may_track) begin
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
