// Pump code nearest target / delta: the number of codes c from 1 to 16 with (2c - 1) delta < 2 target, so 0
// and 16 mean clipped and a tie goes to the lower code. That count is (q + 1) / 2 for q = (2 target - 1) / delta
// rounded down, and only q up to 31 matters, so five steps of a restoring division replace sixteen products.

module nbc_pump_code (
    input  logic [15:0]        target,
    input  logic signed [12:0] delta,
    output logic [4:0]         code
);

    logic [16:0] remainder;
    logic [16:0] divisor;
    logic [4:0]  quotient;

    always_comb begin
        remainder = {target, 1'b0} - 17'd1;
        divisor   = {5'd0, delta[11:0]};
        quotient  = '0;

        for (int bit_index = 4; bit_index >= 0; bit_index--) begin
            if (remainder >= (divisor << bit_index)) begin
                remainder           = remainder - (divisor << bit_index);
                quotient[bit_index] = 1'b1;
            end
        end

        if (delta[12] || target == 16'd0)
            code = 5'd0;
        else if (delta == 13'sd0 || {1'b0, target, 1'b0} - 18'd1 >= {divisor[12:0], 5'd0})
            code = 5'd16;
        else
            code = 5'((6'(quotient) + 6'd1) >> 1);
    end

endmodule
