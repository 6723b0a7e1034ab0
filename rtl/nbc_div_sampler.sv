// Counts divided-clock edges in a Gray counter clocked by div and hands the total to the reference domain.
// The counter is sampled through two flops on the falling reference edge, half a period away from the
// divided edge in lock, and converted to binary on the next rising edge. Only differences of the total are
// used, so the counter wraps freely and its reset value does not matter.

module nbc_div_sampler #(
    parameter int WIDTH = 12
) (
    input  logic             ref_clk,
    input  logic             rst_n,
    input  logic             div,
    output logic [WIDTH-1:0] total
);

    logic [WIDTH-1:0] binary;
    logic [WIDTH-1:0] gray;
    logic [WIDTH-1:0] gray_meta;
    logic [WIDTH-1:0] gray_sampled;
    logic [WIDTH-1:0] decoded;

    // counter in the div domain
    always_ff @(posedge div or negedge rst_n) begin
        if (!rst_n) begin
            binary <= '0;
            gray   <= '0;
        end else begin
            binary <= binary + 1'b1;
            gray   <= (binary + 1'b1) ^ ((binary + 1'b1) >> 1);
        end
    end

    // sampled on the falling reference edge
    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            gray_meta    <= '0;
            gray_sampled <= '0;
        end else begin
            gray_meta    <= gray;
            gray_sampled <= gray_meta;
        end
    end

    always_comb begin
        decoded[WIDTH-1] = gray_sampled[WIDTH-1];
        for (int i = WIDTH - 2; i >= 0; i--)
            decoded[i] = decoded[i+1] ^ gray_sampled[i];
    end

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) total <= '0;
        else        total <= decoded;
    end

endmodule
