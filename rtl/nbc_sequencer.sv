// Start-up sequencer, band search, gain trim, frequency monitor, lock detector and drift watch.
// After bias and hold settle, the search walks the band code from 4 towards a count of 256 a 256-cycle window
// at mid-window, then the trim counts at the low and high taps and picks the pump code whose product with the
// count difference is nearest trim_target. Once the loop is closed the monitor compares the divided clock with
// the reference over back-to-back 512-cycle windows, and the lock detector and drift watch act on its results.

module nbc_sequencer (
    input  logic        clk,
    input  logic        rst_n,

    // settings
    input  logic        enable,
    input  logic        start,
    input  logic        recalibrate_on_drift,
    input  logic        manual,
    input  logic [3:0]  m_setting,
    input  logic [3:0]  band_setting,
    input  logic [3:0]  pump_setting,
    input  logic [15:0] trim_target,
    input  logic [15:0] search_limit,

    // from the core, in the reference domain
    input  logic [11:0] div_total,
    input  logic        above_high,
    input  logic        below_low,

    // to the core
    output logic [3:0]  band_code,
    output logic [3:0]  dac,
    output logic [3:0]  m,
    output logic        cp_en,
    output logic        bias_en,
    output logic        hold_low,
    output logic        hold_mid,
    output logic        hold_high,

    // state and events
    output logic        busy,
    output logic        locked,
    output logic        band_found,
    output logic        pump_found,
    output logic        lock_lost,
    output logic        lock_failed,
    output logic        drift_warning,
    output logic        monitor_flag,
    output logic        search_failed,
    output logic        trim_failed,
    output logic signed [12:0] monitor_difference,
    output logic [11:0] delta_count
);

    localparam logic [11:0] BIAS_CYCLES   = 12'd64;
    localparam logic [11:0] HOLD_CYCLES   = 12'd512;
    localparam logic [11:0] SEARCH_SETTLE = 12'd4;
    localparam logic [11:0] SEARCH_WINDOW = 12'd256;
    localparam logic [11:0] TRIM_SETTLE   = 12'd512;
    localparam logic [11:0] TRIM_WINDOW   = 12'd512;
    localparam logic [11:0] MONITOR_WINDOW = 12'd512;
    localparam logic [3:0]  FIRST_BAND    = 4'd4;
    localparam logic [3:0]  LAST_BAND     = 4'd8;
    localparam logic [3:0]  ACQUIRE_WINDOWS = 4'd8;
    localparam logic [2:0]  DRIFT_SAMPLES = 3'd4;

    typedef enum logic [3:0] {
        IDLE,
        BIAS,
        HOLD,
        SEARCH_SETTLE_STATE,
        SEARCH_COUNT,
        LOW_SETTLE,
        LOW_COUNT,
        HIGH_SETTLE,
        HIGH_COUNT,
        TRIM_PICK,
        TRIM_CHECK,
        CLOSE,
        ACQUIRE,
        LOCKED,
        PARKED
    } state_t;

    state_t state;
    logic [11:0] timer;
    logic [11:0] base;
    logic [11:0] window_count;

    // search
    logic               search_first;
    logic [3:0]         previous_code;
    logic signed [12:0] previous_error;
    logic signed [12:0] search_error;
    logic [11:0]        search_error_abs;
    logic [11:0]        previous_error_abs;
    logic               search_done;
    logic [3:0]         best_code;
    logic [11:0]        best_error;

    // trim
    logic [11:0]        low_count;
    logic [11:0]        high_count;
    logic signed [12:0] trim_delta;
    logic [4:0]         nearest_code;
    logic [4:0]         picked_code;
    logic signed [23:0] low_room;
    logic signed [23:0] high_room;
    logic signed [23:0] needed;
    logic               range_ok;
    logic               trim_clipped;

    // monitor and lock detector
    logic [11:0]        monitor_timer;
    logic [11:0]        monitor_base;
    logic               monitor_blank;
    logic               monitor_done;
    logic signed [12:0] monitor_diff;
    logic               window_clean;
    logic [1:0]         clean_windows;
    logic signed [12:0] lock_sum;
    logic signed [12:0] next_sum;
    logic [3:0]         acquire_windows;
    logic [2:0]         drift_run;

    assign window_count = div_total - base;

    // search error at the end of a window
    always_comb begin
        search_error       = $signed({1'b0, window_count}) - $signed(13'd256);
        search_error_abs   = search_error[12] ? 12'(-search_error) : search_error[11:0];
        previous_error_abs = previous_error[12] ? 12'(-previous_error) : previous_error[11:0];
    end

    // Walk towards the target until the count passes 256, then keep the nearer of the last two codes. The
    // earlier code wins a tie.
    always_comb begin
        search_done = 1'b0;
        best_code   = band_code;
        best_error  = search_error_abs;
        if (search_error == 0) begin
            search_done = 1'b1;
        end else if (!search_first && search_error[12] != previous_error[12]) begin
            search_done = 1'b1;
            if (previous_error_abs <= search_error_abs) begin
                best_code  = previous_code;
                best_error = previous_error_abs;
            end
        end else if (!search_error[12] && band_code == LAST_BAND) begin
            search_done = 1'b1;
        end else if (search_error[12] && band_code == 4'd0) begin
            search_done = 1'b1;
        end
    end

    // pump code nearest trim_target / delta, 0 and 16 meaning clipped; ties go to the lower code
    always_comb trim_delta = $signed({1'b0, high_count}) - $signed({1'b0, low_count});

    nbc_pump_code pump_code (
        .target  (trim_target),
        .delta   (trim_delta),
        .code    (nearest_code)
    );

    // Vctrl at least 0.21 delta inside the window: 100 (512 - low) >= 21 delta and 100 (high - 512) >= 21 delta
    always_comb begin
        low_room  = 24'sd100 * (24'sd512 - $signed({12'd0, low_count}));
        high_room = 24'sd100 * ($signed({12'd0, high_count}) - 24'sd512);
        needed    = 24'sd21 * $signed({{11{trim_delta[12]}}, trim_delta});
        range_ok  = (low_room >= needed) && (high_room >= needed);
        trim_clipped = trim_delta <= 0 || picked_code == 5'd0 || picked_code == 5'd16;
    end

    // monitor window
    always_comb begin
        monitor_done = (state == ACQUIRE || state == LOCKED) && monitor_timer == MONITOR_WINDOW - 1;
        monitor_diff = $signed({1'b0, 12'(div_total - monitor_base)}) - $signed({1'b0, MONITOR_WINDOW});
        window_clean = monitor_diff >= -13'sd1 && monitor_diff <= 13'sd1;
        next_sum     = lock_sum + monitor_diff;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state              <= IDLE;
            timer              <= '0;
            base               <= '0;
            band_code          <= FIRST_BAND;
            dac                <= 4'd8;
            m                  <= 4'd12;
            search_first       <= 1'b1;
            previous_code      <= FIRST_BAND;
            previous_error     <= '0;
            low_count          <= '0;
            high_count         <= '0;
            picked_code        <= '0;
            monitor_timer      <= '0;
            monitor_base       <= '0;
            monitor_blank      <= 1'b1;
            clean_windows      <= '0;
            lock_sum           <= '0;
            acquire_windows    <= '0;
            drift_run          <= '0;
            band_found         <= 1'b0;
            pump_found         <= 1'b0;
            lock_lost          <= 1'b0;
            lock_failed        <= 1'b0;
            drift_warning      <= 1'b0;
            monitor_flag       <= 1'b0;
            search_failed      <= 1'b0;
            trim_failed        <= 1'b0;
            monitor_difference <= '0;
            delta_count        <= '0;
        end else begin
            band_found    <= 1'b0;
            pump_found    <= 1'b0;
            lock_lost     <= 1'b0;
            lock_failed   <= 1'b0;
            drift_warning <= 1'b0;
            monitor_flag  <= 1'b0;
            search_failed <= 1'b0;
            trim_failed   <= 1'b0;
            timer         <= timer + 1'b1;

            // monitor runs whenever the loop is closed
            if (state == ACQUIRE || state == LOCKED) begin
                if (monitor_done) begin
                    monitor_timer      <= '0;
                    monitor_base       <= div_total;
                    monitor_blank      <= 1'b0;
                    if (!monitor_blank) begin
                        monitor_difference <= monitor_diff;
                        monitor_flag       <= !window_clean;
                    end
                end else begin
                    monitor_timer <= monitor_timer + 1'b1;
                end
            end

            case (state)
                IDLE: begin
                    timer <= '0;
                end

                BIAS: if (timer == BIAS_CYCLES - 1) begin
                    state <= HOLD;
                    timer <= '0;
                end

                HOLD: if (timer == HOLD_CYCLES - 1) begin
                    timer <= '0;
                    if (manual) begin
                        state <= CLOSE;
                    end else begin
                        state        <= SEARCH_SETTLE_STATE;
                        band_code    <= FIRST_BAND;
                        search_first <= 1'b1;
                    end
                end

                SEARCH_SETTLE_STATE: if (timer == SEARCH_SETTLE - 1) begin
                    state <= SEARCH_COUNT;
                    timer <= '0;
                    base  <= div_total;
                end

                // Walk towards the target until the count passes 256, then keep the nearer of the last two
                // codes. An earlier code wins a tie.
                SEARCH_COUNT: if (timer == SEARCH_WINDOW - 1) begin
                    timer          <= '0;
                    search_first   <= 1'b0;
                    previous_code  <= band_code;
                    previous_error <= search_error;
                    if (!search_done) begin
                        state     <= SEARCH_SETTLE_STATE;
                        band_code <= search_error[12] ? band_code - 1'b1 : band_code + 1'b1;
                    end else begin
                        band_code <= best_code;
                        if ({4'd0, best_error} > search_limit) begin
                            state         <= PARKED;
                            search_failed <= 1'b1;
                        end else begin
                            state      <= LOW_SETTLE;
                            band_found <= 1'b1;
                        end
                    end
                end

                LOW_SETTLE: if (timer == TRIM_SETTLE - 1) begin
                    state <= LOW_COUNT;
                    timer <= '0;
                    base  <= div_total;
                end

                LOW_COUNT: if (timer == TRIM_WINDOW - 1) begin
                    state     <= HIGH_SETTLE;
                    timer     <= '0;
                    low_count <= window_count;
                end

                HIGH_SETTLE: if (timer == TRIM_SETTLE - 1) begin
                    state <= HIGH_COUNT;
                    timer <= '0;
                    base  <= div_total;
                end

                HIGH_COUNT: if (timer == TRIM_WINDOW - 1) begin
                    state      <= TRIM_PICK;
                    timer      <= '0;
                    high_count <= window_count;
                end

                TRIM_PICK: begin
                    state       <= TRIM_CHECK;
                    timer       <= '0;
                    picked_code <= nearest_code;
                    delta_count <= trim_delta[12] ? 12'd0 : trim_delta[11:0];
                end

                TRIM_CHECK: begin
                    timer <= '0;
                    if (trim_clipped || !range_ok) begin
                        state         <= PARKED;
                        trim_failed   <= trim_clipped;
                        search_failed <= !range_ok;
                    end else begin
                        state      <= CLOSE;
                        dac        <= picked_code[3:0];
                        pump_found <= 1'b1;
                    end
                end

                CLOSE: begin
                    state           <= ACQUIRE;
                    timer           <= '0;
                    monitor_timer   <= '0;
                    monitor_base    <= div_total;
                    monitor_blank   <= 1'b1;
                    clean_windows   <= '0;
                    lock_sum        <= '0;
                    acquire_windows <= '0;
                end

                // Two clean windows in a row whose sum stays within one count give lock, so the running
                // sum starts exact.
                ACQUIRE: if (monitor_done && !monitor_blank) begin
                    if (!window_clean) begin
                        clean_windows <= '0;
                        lock_sum      <= '0;
                    end else if (clean_windows == 2'd0 || next_sum > 1 || next_sum < -1) begin
                        clean_windows <= 2'd1;
                        lock_sum      <= monitor_diff;
                    end else begin
                        clean_windows <= 2'd2;
                        lock_sum      <= next_sum;
                    end

                    if (window_clean && clean_windows != 2'd0 && next_sum <= 1 && next_sum >= -1) begin
                        state     <= LOCKED;
                        drift_run <= '0;
                    end else if (acquire_windows == ACQUIRE_WINDOWS - 1) begin
                        state       <= PARKED;
                        lock_failed <= 1'b1;
                    end else begin
                        acquire_windows <= acquire_windows + 1'b1;
                    end
                end

                LOCKED: begin
                    if (above_high || below_low) begin
                        if (drift_run != DRIFT_SAMPLES)
                            drift_run <= drift_run + 1'b1;
                    end else begin
                        drift_run <= '0;
                    end

                    if (monitor_done) begin
                        lock_sum <= next_sum;
                        if (!window_clean || next_sum >= 2 || next_sum <= -2) begin
                            state           <= ACQUIRE;
                            lock_lost       <= 1'b1;
                            clean_windows   <= '0;
                            lock_sum        <= '0;
                            acquire_windows <= '0;
                        end
                    end

                    if ((above_high || below_low) && drift_run == DRIFT_SAMPLES - 1) begin
                        drift_warning <= 1'b1;
                        if (recalibrate_on_drift) begin
                            state <= HOLD;
                            timer <= '0;
                        end
                    end
                end

                PARKED: begin
                    timer <= '0;
                end

                default: begin
                    state <= IDLE;
                    timer <= '0;
                end
            endcase

            // start and enable take precedence over every step
            if (!enable) begin
                state <= IDLE;
                timer <= '0;
            end else if (start || state == IDLE) begin
                state <= BIAS;
                timer <= '0;
                m     <= m_setting;
                if (manual) begin
                    band_code <= band_setting;
                    dac       <= pump_setting;
                end
            end
        end
    end

    // core controls
    always_comb begin
        bias_en   = state != IDLE;
        cp_en     = state == ACQUIRE || state == LOCKED;
        hold_mid  = state == BIAS || state == HOLD || state == SEARCH_SETTLE_STATE || state == SEARCH_COUNT ||
                    state == PARKED;
        hold_low  = state == LOW_SETTLE || state == LOW_COUNT;
        hold_high = state == HIGH_SETTLE || state == HIGH_COUNT || state == TRIM_PICK || state == TRIM_CHECK;
        busy      = !(state == IDLE || state == LOCKED || state == PARKED);
        locked    = state == LOCKED;
    end

endmodule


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
        else if (delta == 13'sd0 || {1'b0, target, 1'b0} - 18'd1 >= {divisor, 5'd0})
            code = 5'd16;
        else
            code = 5'((6'(quotient) + 6'd1) >> 1);
    end

endmodule
