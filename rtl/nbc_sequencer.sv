// Start-up sequencer, band search, gain trim, frequency monitor, lock detector and drift watch.
// After bias and hold settle, the search walks the band code from 4 towards a count of 256 a 256-cycle window
// at mid-window, then the trim counts at the low and high taps and picks the pump code whose product with the
// count difference is nearest trim_target. Once the loop is closed the monitor compares the divided clock with
// the reference over back-to-back 512-cycle windows, and the lock detector and drift watch act on its results.
// Frequency lock starts the duty search, and locked rises when it has ended. Every line to the core and
// locked is a flip-flop loaded from the next state, so none of them can glitch on a change of state.
// A new pump code is set 17 cycles before cp_en rises, because the pump's replica loop needs about 50 ns to
// settle after a code change.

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
    input  logic        duty_done,
    input  logic        ref_lost_event,

    // cp_en and locked only, from the reference watchdog
    input  logic        clear_n,

    // to the core
    output logic [3:0]  band_code,
    output logic [7:0]  band,
    output logic [3:0]  dac,
    output logic [3:0]  m,
    output logic        cp_en,
    output logic        bias_en,
    output logic        hold_low,
    output logic        hold_mid,
    output logic        hold_high,
    output logic        duty_start,
    output logic        duty_run,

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
    localparam logic [11:0] PUMP_SETTLE   = 12'd16;
    localparam logic [11:0] MONITOR_WINDOW = 12'd512;
    localparam logic [3:0]  FIRST_BAND    = 4'd4;
    localparam logic [3:0]  LAST_BAND     = 4'd8;
    localparam logic [3:0]  ACQUIRE_WINDOWS = 4'd8;
    localparam logic [2:0]  DRIFT_SAMPLES = 3'd4;
    // nbc_duty sees duty_start one cycle into the duty step and drops its old done on the next, so done is read
    // from the third cycle on
    localparam logic [11:0] DUTY_WAIT     = 12'd2;

    typedef enum logic [4:0] {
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
        PUMP_SETTLE_STATE,
        CLOSE,
        ACQUIRE,
        DUTY,
        LOCKED,
        PARKED
    } state_t;

    state_t state;
    state_t state_next;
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
    logic               loop_closed;
    logic               lock_broken;

    // next values
    logic [11:0]        timer_next;
    logic [11:0]        base_next;
    logic [3:0]         band_code_next;
    logic [3:0]         dac_next;
    logic [3:0]         m_next;
    logic               search_first_next;
    logic [3:0]         previous_code_next;
    logic signed [12:0] previous_error_next;
    logic [11:0]        low_count_next;
    logic [11:0]        high_count_next;
    logic [4:0]         picked_code_next;
    logic [11:0]        monitor_timer_next;
    logic [11:0]        monitor_base_next;
    logic               monitor_blank_next;
    logic [1:0]         clean_windows_next;
    logic signed [12:0] lock_sum_next;
    logic [3:0]         acquire_windows_next;
    logic [2:0]         drift_run_next;
    logic               band_found_next;
    logic               pump_found_next;
    logic               lock_lost_next;
    logic               lock_failed_next;
    logic               drift_warning_next;
    logic               monitor_flag_next;
    logic               search_failed_next;
    logic               trim_failed_next;
    logic signed [12:0] monitor_difference_next;
    logic [11:0]        delta_count_next;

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
        loop_closed  = state == ACQUIRE || state == DUTY || state == LOCKED;
        monitor_done = loop_closed && monitor_timer == MONITOR_WINDOW - 1;
        monitor_diff = $signed({1'b0, 12'(div_total - monitor_base)}) - $signed({1'b0, MONITOR_WINDOW});
        window_clean = monitor_diff >= -13'sd1 && monitor_diff <= 13'sd1;
        next_sum     = lock_sum + monitor_diff;
        lock_broken  = !window_clean || next_sum >= 2 || next_sum <= -2;
    end

    always_comb begin
        state_next              = state;
        base_next               = base;
        band_code_next          = band_code;
        dac_next                = dac;
        m_next                  = m;
        search_first_next       = search_first;
        previous_code_next      = previous_code;
        previous_error_next     = previous_error;
        low_count_next          = low_count;
        high_count_next         = high_count;
        picked_code_next        = picked_code;
        monitor_timer_next      = monitor_timer;
        monitor_base_next       = monitor_base;
        monitor_blank_next      = monitor_blank;
        clean_windows_next      = clean_windows;
        lock_sum_next           = lock_sum;
        acquire_windows_next    = acquire_windows;
        drift_run_next          = drift_run;
        monitor_difference_next = monitor_difference;
        delta_count_next        = delta_count;
        band_found_next         = 1'b0;
        pump_found_next         = 1'b0;
        lock_lost_next          = 1'b0;
        lock_failed_next        = 1'b0;
        drift_warning_next      = 1'b0;
        monitor_flag_next       = 1'b0;
        search_failed_next      = 1'b0;
        trim_failed_next        = 1'b0;
        timer_next              = timer + 1'b1;

        // monitor runs whenever the loop is closed
        if (loop_closed) begin
            if (monitor_done) begin
                monitor_timer_next      = '0;
                monitor_base_next       = div_total;
                monitor_blank_next      = 1'b0;
                if (!monitor_blank) begin
                    monitor_difference_next = monitor_diff;
                    monitor_flag_next       = !window_clean;
                end
            end else begin
                monitor_timer_next = monitor_timer + 1'b1;
            end
        end

        case (state)
            IDLE: begin
                timer_next = '0;
            end

            BIAS: if (timer == BIAS_CYCLES - 1) begin
                state_next = HOLD;
                timer_next = '0;
            end

            HOLD: if (timer == HOLD_CYCLES - 1) begin
                timer_next = '0;
                if (manual) begin
                    state_next = CLOSE;
                end else begin
                    state_next        = SEARCH_SETTLE_STATE;
                    band_code_next    = FIRST_BAND;
                    search_first_next = 1'b1;
                end
            end

            SEARCH_SETTLE_STATE: if (timer == SEARCH_SETTLE - 1) begin
                state_next = SEARCH_COUNT;
                timer_next = '0;
                base_next  = div_total;
            end

            // Walk towards the target until the count passes 256, then keep the nearer of the last two
            // codes. An earlier code wins a tie.
            SEARCH_COUNT: if (timer == SEARCH_WINDOW - 1) begin
                timer_next          = '0;
                search_first_next   = 1'b0;
                previous_code_next  = band_code;
                previous_error_next = search_error;
                if (!search_done) begin
                    state_next     = SEARCH_SETTLE_STATE;
                    band_code_next = search_error[12] ? band_code - 1'b1 : band_code + 1'b1;
                end else begin
                    band_code_next = best_code;
                    if ({4'd0, best_error} > search_limit) begin
                        state_next         = PARKED;
                        search_failed_next = 1'b1;
                    end else begin
                        state_next      = LOW_SETTLE;
                        band_found_next = 1'b1;
                    end
                end
            end

            LOW_SETTLE: if (timer == TRIM_SETTLE - 1) begin
                state_next = LOW_COUNT;
                timer_next = '0;
                base_next  = div_total;
            end

            LOW_COUNT: if (timer == TRIM_WINDOW - 1) begin
                state_next     = HIGH_SETTLE;
                timer_next     = '0;
                low_count_next = window_count;
            end

            HIGH_SETTLE: if (timer == TRIM_SETTLE - 1) begin
                state_next = HIGH_COUNT;
                timer_next = '0;
                base_next  = div_total;
            end

            HIGH_COUNT: if (timer == TRIM_WINDOW - 1) begin
                state_next      = TRIM_PICK;
                timer_next      = '0;
                high_count_next = window_count;
            end

            TRIM_PICK: begin
                state_next       = TRIM_CHECK;
                timer_next       = '0;
                picked_code_next = nearest_code;
                delta_count_next = trim_delta[12] ? 12'd0 : trim_delta[11:0];
            end

            TRIM_CHECK: begin
                timer_next = '0;
                if (trim_clipped || !range_ok) begin
                    state_next         = PARKED;
                    trim_failed_next   = trim_clipped;
                    search_failed_next = !range_ok;
                end else begin
                    state_next      = PUMP_SETTLE_STATE;
                    dac_next        = picked_code[3:0];
                    pump_found_next = 1'b1;
                end
            end

            // Vctrl stays on the high tap while the pump settles to its new code with cp_en low.
            PUMP_SETTLE_STATE: if (timer == PUMP_SETTLE - 1) begin
                state_next = CLOSE;
                timer_next = '0;
            end

            CLOSE: begin
                state_next           = ACQUIRE;
                timer_next           = '0;
                monitor_timer_next   = '0;
                monitor_base_next    = div_total;
                monitor_blank_next   = 1'b1;
                clean_windows_next   = '0;
                lock_sum_next        = '0;
                acquire_windows_next = '0;
            end

            // Two clean windows in a row whose sum stays within one count give lock, so the running
            // sum starts exact.
            ACQUIRE: if (monitor_done && !monitor_blank) begin
                if (!window_clean) begin
                    clean_windows_next = '0;
                    lock_sum_next      = '0;
                end else if (clean_windows == 2'd0 || next_sum > 1 || next_sum < -1) begin
                    clean_windows_next = 2'd1;
                    lock_sum_next      = monitor_diff;
                end else begin
                    clean_windows_next = 2'd2;
                    lock_sum_next      = next_sum;
                end

                if (window_clean && clean_windows != 2'd0 && next_sum <= 1 && next_sum >= -1) begin
                    state_next = DUTY;
                    timer_next = '0;
                end else if (acquire_windows == ACQUIRE_WINDOWS - 1) begin
                    state_next       = PARKED;
                    lock_failed_next = 1'b1;
                end else begin
                    acquire_windows_next = acquire_windows + 1'b1;
                end
            end

            // The duty search runs on the frequency-locked loop, which the monitor keeps watching.
            DUTY: begin
                if (timer == DUTY_WAIT && duty_done) begin
                    state_next     = LOCKED;
                    drift_run_next = '0;
                end else if (timer == DUTY_WAIT) begin
                    timer_next = timer;
                end

                if (monitor_done && lock_broken) begin
                    state_next           = ACQUIRE;
                    lock_lost_next       = 1'b1;
                    clean_windows_next   = '0;
                    lock_sum_next        = '0;
                    acquire_windows_next = '0;
                end else if (monitor_done) begin
                    lock_sum_next = next_sum;
                end
            end

            LOCKED: begin
                if (above_high || below_low) begin
                    if (drift_run != DRIFT_SAMPLES)
                        drift_run_next = drift_run + 1'b1;
                end else begin
                    drift_run_next = '0;
                end

                if (monitor_done && lock_broken) begin
                    state_next           = ACQUIRE;
                    lock_lost_next       = 1'b1;
                    clean_windows_next   = '0;
                    lock_sum_next        = '0;
                    acquire_windows_next = '0;
                end else if (monitor_done) begin
                    lock_sum_next = next_sum;
                end

                // In manual mode no calibration runs, so a drift warning only flags.
                if ((above_high || below_low) && drift_run == DRIFT_SAMPLES - 1) begin
                    drift_warning_next = 1'b1;
                    if (recalibrate_on_drift && !manual) begin
                        state_next = HOLD;
                        timer_next = '0;
                    end
                end
            end

            PARKED: begin
                timer_next = '0;
            end

            default: begin
                state_next = IDLE;
                timer_next = '0;
            end
        endcase

        // a lost reference parks the loop once the reference is back
        if (ref_lost_event && state != IDLE) begin
            state_next = PARKED;
            timer_next = '0;
        end

        // start and enable take precedence over every step
        if (!enable) begin
            state_next = IDLE;
            timer_next = '0;
        end else if (start || state == IDLE) begin
            state_next = BIAS;
            timer_next = '0;
            m_next     = m_setting;
            if (manual) begin
                band_code_next = band_setting;
                dac_next       = pump_setting;
            end
        end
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
            state              <= state_next;
            timer              <= timer_next;
            base               <= base_next;
            band_code          <= band_code_next;
            dac                <= dac_next;
            m                  <= m_next;
            search_first       <= search_first_next;
            previous_code      <= previous_code_next;
            previous_error     <= previous_error_next;
            low_count          <= low_count_next;
            high_count         <= high_count_next;
            picked_code        <= picked_code_next;
            monitor_timer      <= monitor_timer_next;
            monitor_base       <= monitor_base_next;
            monitor_blank      <= monitor_blank_next;
            clean_windows      <= clean_windows_next;
            lock_sum           <= lock_sum_next;
            acquire_windows    <= acquire_windows_next;
            drift_run          <= drift_run_next;
            band_found         <= band_found_next;
            pump_found         <= pump_found_next;
            lock_lost          <= lock_lost_next;
            lock_failed        <= lock_failed_next;
            drift_warning      <= drift_warning_next;
            monitor_flag       <= monitor_flag_next;
            search_failed      <= search_failed_next;
            trim_failed        <= trim_failed_next;
            monitor_difference <= monitor_difference_next;
            delta_count        <= delta_count_next;
        end
    end

    // core controls and locked, loaded from the next state
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            bias_en   <= 1'b0;
            hold_low  <= 1'b0;
            hold_mid  <= 1'b0;
            hold_high <= 1'b0;
            band      <= '0;
        end else begin
            bias_en   <= state_next != IDLE;
            hold_mid  <= state_next == BIAS || state_next == HOLD || state_next == SEARCH_SETTLE_STATE ||
                         state_next == SEARCH_COUNT || state_next == PARKED;
            hold_low  <= state_next == LOW_SETTLE || state_next == LOW_COUNT;
            hold_high <= state_next == HIGH_SETTLE || state_next == HIGH_COUNT || state_next == TRIM_PICK ||
                         state_next == TRIM_CHECK || state_next == PUMP_SETTLE_STATE;
            for (int k = 0; k < 8; k++)
                band[k] <= 4'(k) < band_code_next;
        end
    end

    // The watchdog clears these at once, without the reference, so the duty loop is stopped before the
    // reference comes back.
    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) begin
            cp_en      <= 1'b0;
            locked     <= 1'b0;
            duty_start <= 1'b0;
            duty_run   <= 1'b0;
        end else begin
            cp_en      <= state_next == ACQUIRE || state_next == DUTY || state_next == LOCKED;
            locked     <= state_next == LOCKED;
            duty_start <= state_next == DUTY && state != DUTY;
            duty_run   <= state_next == DUTY || state_next == LOCKED;
        end
    end

    always_comb busy = !(state == IDLE || state == LOCKED || state == PARKED);

endmodule
