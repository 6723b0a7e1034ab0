// Reference watchdog in the divided-clock domain. A flop toggles on every falling reference edge, half a period
// away from the divided edge in lock, and two flops on div synchronise it. We count the divided edges at which
// the synchronised toggle has not changed since the last change, and at LIMIT of them ref_lost is set. It holds
// until clear_n, a reference-domain flop that is low for one cycle at reset and at each start.

module nbc_ref_watchdog #(
    parameter int LIMIT = 64
) (
    input  logic ref_clk,
    input  logic div,
    input  logic clear_n,
    output logic ref_lost
);

    logic       toggle;
    logic       div_reset_meta;
    logic       div_reset_n;
    logic       toggle_meta;
    logic       toggle_sync;
    logic       toggle_seen;
    logic [6:0] quiet_edges;

    always_ff @(negedge ref_clk or negedge clear_n) begin
        if (!clear_n) toggle <= 1'b0;
        else          toggle <= ~toggle;
    end

    // clear released in step with div
    always_ff @(posedge div or negedge clear_n) begin
        if (!clear_n) begin
            div_reset_meta <= 1'b0;
            div_reset_n    <= 1'b0;
        end else begin
            div_reset_meta <= 1'b1;
            div_reset_n    <= div_reset_meta;
        end
    end

    // The edge that sees the change is itself an edge without a change of toggle_sync, so it counts as one.
    always_ff @(posedge div or negedge div_reset_n) begin
        if (!div_reset_n) begin
            toggle_meta <= 1'b0;
            toggle_sync <= 1'b0;
            toggle_seen <= 1'b0;
            quiet_edges <= '0;
        end else begin
            toggle_meta <= toggle;
            toggle_sync <= toggle_meta;
            toggle_seen <= toggle_sync;
            if (toggle_sync != toggle_seen)
                quiet_edges <= 7'd1;
            else if (quiet_edges != 7'(LIMIT))
                quiet_edges <= quiet_edges + 1'b1;
        end
    end

    always_ff @(posedge div or negedge clear_n) begin
        if (!clear_n)
            ref_lost <= 1'b0;
        else if (quiet_edges == 7'(LIMIT - 1) && toggle_sync == toggle_seen)
            ref_lost <= 1'b1;
    end

endmodule
