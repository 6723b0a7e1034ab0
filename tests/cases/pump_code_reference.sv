// The pump code as the sequencer first computed it, one product and comparison a code: the reference that
// the division in nbc_pump_code is proved equal to.

module pump_code_reference (
    input  logic [15:0]        target,
    input  logic signed [12:0] delta,
    output logic [4:0]         code
);

    logic [17:0] twice_target;

    always_comb begin
        twice_target = {1'b0, target, 1'b0};
        code = 5'd0;
        for (int c = 1; c <= 16; c++) begin
            if (!delta[12] && (18'(2 * c - 1) * 18'(delta[11:0])) < twice_target)
                code = code + 5'd1;
        end
    end

endmodule
