// Control logic of ninebandclock: register port, synchronisers, the sequencer and the duty search on the
// reference clock, and the reference watchdog on the divided clock. The register block refuses a divide value
// outside 10..15, a band above 8, pump code 0 and a duty code above 127, and the status register's sticky bits
// are cleared by writing ones to them. ref is a SystemVerilog keyword, so the reference port is called ref_clk.

module ninebandclock_logic (
    input  logic        ref_clk,
    input  logic        rst_n,

    // register port
    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_write,
    output logic [15:0] reg_rdata,
    output logic        locked,
    output logic        alarm,

    // analog core
    input  logic        div,
    input  logic        above_high,
    input  logic        below_low,
    input  logic        duty_high,
    output logic [7:0]  band,
    output logic [3:0]  dac,
    output logic [3:0]  m,
    output logic        cp_en,
    output logic        bias_en,
    output logic        hold_low,
    output logic        hold_mid,
    output logic        hold_high,
    output logic [6:0]  dcc,
    output logic        chop,
    output logic        comparator_en
);

    localparam logic [15:0] TRIM_TARGET_RESET  = 16'd1170;
    localparam logic [15:0] SEARCH_LIMIT_RESET = 16'd31;

    localparam logic [6:0]  DUTY_CENTRE        = 7'd64;

    localparam logic [3:0] ADDR_CONTROL      = 4'd0;
    localparam logic [3:0] ADDR_DIVIDE       = 4'd1;
    localparam logic [3:0] ADDR_BAND         = 4'd2;
    localparam logic [3:0] ADDR_PUMP         = 4'd3;
    localparam logic [3:0] ADDR_TRIM_TARGET  = 4'd4;
    localparam logic [3:0] ADDR_SEARCH_LIMIT = 4'd5;
    localparam logic [3:0] ADDR_STATUS       = 4'd6;
    localparam logic [3:0] ADDR_MEASURE      = 4'd7;
    localparam logic [3:0] ADDR_DUTY         = 4'd8;
    localparam logic [3:0] ADDR_IN_USE       = 4'd9;

    logic        rst_meta;
    logic        rst_sync_n;

    logic        enable;
    logic        start;
    logic        recalibrate_on_drift;
    logic        manual;
    logic [3:0]  divide_setting;
    logic [3:0]  band_setting;
    logic [3:0]  pump_setting;
    logic [15:0] trim_target;
    logic [15:0] search_limit;
    logic        duty_enable;
    logic        duty_track;
    logic [6:0]  duty_setting;
    logic [7:0]  sticky;
    logic        duty_failed_status;

    logic [11:0] div_total;
    logic [2:0]  comparators_raw;
    logic [2:0]  comparators_sync;

    logic [3:0]  band_code;
    logic        duty_start;
    logic        duty_run;
    logic        duty_done;
    logic        duty_failed;
    logic        duty_failed_seen;
    // The two chopped codes have no register and are read by the testbench only.
    /* verilator lint_off UNUSEDSIGNAL */
    logic [6:0]  duty_code_low;
    logic [6:0]  duty_code_high;
    /* verilator lint_on UNUSEDSIGNAL */
    logic        watchdog_clear_n;
    logic        ref_lost;
    logic        ref_lost_sync;
    logic        ref_lost_seen;
    logic        ref_lost_event;
    logic        core_clear_n;
    logic        busy;
    logic        band_found;
    logic        pump_found;
    logic        lock_lost;
    logic        lock_failed;
    logic        drift_warning;
    logic        monitor_flag;
    logic        search_failed;
    logic        trim_failed;
    logic signed [12:0] monitor_difference;
    logic [11:0] delta_count;
    logic [7:0]  events;
    logic [5:0]  measure_difference;
    logic [9:0]  measure_delta;

    // reset released in step with the reference
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            rst_meta   <= 1'b0;
            rst_sync_n <= 1'b0;
        end else begin
            rst_meta   <= 1'b1;
            rst_sync_n <= rst_meta;
        end
    end

    // core inputs
    nbc_div_sampler #(.WIDTH(12)) div_sampler (
        .ref_clk (ref_clk),
        .rst_n   (rst_sync_n),
        .div     (div),
        .total   (div_total)
    );

    assign comparators_raw = {duty_high, above_high, below_low};

    nbc_sync #(.WIDTH(3)) comparator_sync (
        .clk   (ref_clk),
        .rst_n (rst_sync_n),
        .d     (comparators_raw),
        .q     (comparators_sync)
    );

    // reference watchdog, cleared at reset, at each start and while disabled
    always_ff @(posedge ref_clk or negedge rst_sync_n) begin
        if (!rst_sync_n) watchdog_clear_n <= 1'b0;
        else             watchdog_clear_n <= enable && !start;
    end

    nbc_ref_watchdog watchdog (
        .ref_clk  (ref_clk),
        .div      (div),
        .clear_n  (watchdog_clear_n),
        .ref_lost (ref_lost)
    );

    assign core_clear_n = rst_sync_n && !ref_lost;

    nbc_sync #(.WIDTH(1)) ref_lost_sync_flops (
        .clk   (ref_clk),
        .rst_n (rst_sync_n),
        .d     (ref_lost),
        .q     (ref_lost_sync)
    );

    always_ff @(posedge ref_clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            ref_lost_seen    <= 1'b0;
            duty_failed_seen <= 1'b0;
        end else begin
            ref_lost_seen    <= ref_lost_sync;
            duty_failed_seen <= duty_failed;
        end
    end

    assign ref_lost_event = ref_lost_sync && !ref_lost_seen;

    nbc_sequencer sequencer (
        .clk                  (ref_clk),
        .rst_n                (rst_sync_n),
        .enable               (enable),
        .start                (start),
        .recalibrate_on_drift (recalibrate_on_drift),
        .manual               (manual),
        .m_setting            (divide_setting),
        .band_setting         (band_setting),
        .pump_setting         (pump_setting),
        .trim_target          (trim_target),
        .search_limit         (search_limit),
        .div_total            (div_total),
        .above_high           (comparators_sync[1]),
        .below_low            (comparators_sync[0]),
        .duty_done            (duty_done),
        .ref_lost_event       (ref_lost_event),
        .clear_n              (core_clear_n),
        .band_code            (band_code),
        .band                 (band),
        .dac                  (dac),
        .m                    (m),
        .cp_en                (cp_en),
        .bias_en              (bias_en),
        .hold_low             (hold_low),
        .hold_mid             (hold_mid),
        .hold_high            (hold_high),
        .duty_start           (duty_start),
        .duty_run             (duty_run),
        .busy                 (busy),
        .locked               (locked),
        .band_found           (band_found),
        .pump_found           (pump_found),
        .lock_lost            (lock_lost),
        .lock_failed          (lock_failed),
        .drift_warning        (drift_warning),
        .monitor_flag         (monitor_flag),
        .search_failed        (search_failed),
        .trim_failed          (trim_failed),
        .monitor_difference   (monitor_difference),
        .delta_count          (delta_count)
    );

    nbc_duty duty (
        .clk         (ref_clk),
        .rst_n       (rst_sync_n),
        .start       (duty_start),
        .run         (duty_run),
        .enable      (duty_enable),
        .track       (duty_track),
        .track_hold  (duty_failed_status),
        .manual      (manual),
        .manual_code (duty_setting),
        .duty_high   (comparators_sync[2]),
        .dcc         (dcc),
        .chop        (chop),
        .done        (duty_done),
        .failed      (duty_failed),
        .code_low    (duty_code_low),
        .code_high   (duty_code_high)
    );

    // Standby is not built, so the comparators run whenever the logic is out of reset.
    always_ff @(posedge ref_clk or negedge rst_sync_n) begin
        if (!rst_sync_n) comparator_en <= 1'b0;
        else             comparator_en <= 1'b1;
    end

    // registers
    assign events = {duty_failed && !duty_failed_seen, ref_lost_event, trim_failed, search_failed, monitor_flag,
                     drift_warning, lock_failed, lock_lost};

    always_ff @(posedge ref_clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            enable               <= 1'b0;
            start                <= 1'b0;
            recalibrate_on_drift <= 1'b0;
            manual               <= 1'b0;
            divide_setting       <= 4'd12;
            band_setting         <= 4'd4;
            pump_setting         <= 4'd8;
            trim_target          <= TRIM_TARGET_RESET;
            search_limit         <= SEARCH_LIMIT_RESET;
            duty_enable          <= 1'b1;
            duty_track           <= 1'b0;
            duty_setting         <= DUTY_CENTRE;
            sticky               <= '0;
        end else begin
            start <= 1'b0;

            // calibration results
            if (band_found && !manual)
                band_setting <= band_code;
            if (pump_found && !manual)
                pump_setting <= dac;

            if (reg_write) begin
                case (reg_addr)
                    ADDR_CONTROL: begin
                        enable               <= reg_wdata[0];
                        start                <= reg_wdata[1];
                        recalibrate_on_drift <= reg_wdata[2];
                        manual               <= reg_wdata[3];
                    end
                    ADDR_DIVIDE:
                        if (reg_wdata >= 16'd10 && reg_wdata <= 16'd15)
                            divide_setting <= reg_wdata[3:0];
                    ADDR_BAND:
                        if (reg_wdata <= 16'd8)
                            band_setting <= reg_wdata[3:0];
                    ADDR_PUMP:
                        if (reg_wdata >= 16'd1 && reg_wdata <= 16'd15)
                            pump_setting <= reg_wdata[3:0];
                    ADDR_TRIM_TARGET:
                        trim_target <= reg_wdata;
                    ADDR_SEARCH_LIMIT:
                        search_limit <= reg_wdata;
                    ADDR_DUTY:
                        if (!reg_wdata[15]) begin
                            duty_enable  <= reg_wdata[0];
                            duty_track   <= reg_wdata[1];
                            duty_setting <= reg_wdata[14:8];
                        end
                    default: ;
                endcase
            end

            // sticky status, write one to clear; a new event wins over the clear
            if (reg_write && reg_addr == ADDR_STATUS)
                sticky <= (sticky & ~reg_wdata[9:2]) | events;
            else
                sticky <= sticky | events;
        end
    end

    assign alarm              = |sticky;
    assign duty_failed_status = sticky[7];

    // measure: last monitor difference (signed, saturated) and last count difference (saturated)
    always_comb begin
        if (monitor_difference > 13'sd31)
            measure_difference = 6'd31;
        else if (monitor_difference < -13'sd32)
            measure_difference = 6'h20;
        else
            measure_difference = monitor_difference[5:0];
        measure_delta = delta_count > 12'd1023 ? 10'd1023 : delta_count[9:0];
    end

    always_comb begin
        case (reg_addr)
            ADDR_CONTROL:      reg_rdata = {12'd0, manual, recalibrate_on_drift, 1'b0, enable};
            ADDR_DIVIDE:       reg_rdata = {12'd0, divide_setting};
            ADDR_BAND:         reg_rdata = {12'd0, band_setting};
            ADDR_PUMP:         reg_rdata = {12'd0, pump_setting};
            ADDR_TRIM_TARGET:  reg_rdata = trim_target;
            ADDR_SEARCH_LIMIT: reg_rdata = search_limit;
            ADDR_STATUS:       reg_rdata = {6'd0, sticky, locked, busy};
            ADDR_MEASURE:      reg_rdata = {measure_difference, measure_delta};
            ADDR_DUTY:         reg_rdata = {1'b0, dcc, 6'd0, duty_track, duty_enable};
            ADDR_IN_USE:       reg_rdata = {4'd0, dac, band_code, m};
            default:           reg_rdata = '0;
        endcase
    end

endmodule
