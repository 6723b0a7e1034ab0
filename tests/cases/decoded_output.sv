// Test input for the netlist check: hold_mid and cp_en decode a state register, locked is a flop.

module decoded_output (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       go,
    output logic       hold_mid,
    output logic       cp_en,
    output logic       locked
);

    logic [1:0] state;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state  <= 2'd0;
            locked <= 1'b0;
        end else begin
            state  <= go ? state + 2'd1 : state;
            locked <= state == 2'd3;
        end
    end

    assign hold_mid = state == 2'd1;
    assign cp_en    = state == 2'd2;

endmodule
