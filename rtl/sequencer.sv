module sequencer #(
    parameter int BIAS_SETTLE = 16,
    parameter int START_WAIT  = 3,
    parameter int CAL_WAIT    = 16
) (
    input  logic       clk,
    input  logic       rst_n,

    input  logic       enable,
    input  logic       gated_mode,
    input  logic       hold_mode,
    input  logic       cal_enable,
    input  logic       cal_start,

    input  logic       found,
    input  logic       locked,
    input  logic       cal_finish,
    input  logic       cal_gated,
    input  logic       cal_arm,
    input  logic       balance_known,
    input  logic       band_walking,
    input  logic       standby_enter,
    input  logic       standby_leave,
    input  logic       woken,

    output logic [3:0] state,
    output logic       center,
    output logic       search,
    output logic       track,
    output logic       watch,
    output logic       running,
    output logic       asleep,
    output logic       waking,
    output logic       band_owned,
    output logic       cal_begin,
    output logic       cal_balance_only,
    output logic       cal_abort,
    output logic       cal_pending,

    output logic       run,
    output logic       preset,
    output logic       clear,
    output logic       pump_en,
    output logic       gated,
    output logic       cal,
    output logic       bias_en,
    output logic       cmp_arm
);

    typedef enum logic [3:0] {
        IDLE    = 4'd0,
        BIAS    = 4'd1,
        START   = 4'd2,
        SEARCH  = 4'd3,
        TRACK   = 4'd4,
        HOLD    = 4'd5,
        CAL     = 4'd6,
        STANDBY = 4'd7,
        WAKE    = 4'd8
    } state_t;

    localparam logic [4:0] BIAS_LAST  = 5'(BIAS_SETTLE - 1);
    localparam logic [4:0] START_LAST = 5'(START_WAIT - 1);
    localparam logic [4:0] WAIT_LAST  = 5'(CAL_WAIT - 1);

    state_t     current;
    state_t     next;
    logic [4:0] timer;
    logic       searched;

    logic       run_next;
    logic       preset_next;
    logic       clear_next;
    logic       pump_next;
    logic       gated_next;
    logic       cal_next;
    logic       bias_next;
    logic       arm_next;
    logic       arm_rise;
    logic       arm_fall;

    assign state       = current;
    assign center      = current == IDLE && enable;
    assign search      = current == SEARCH;
    assign track       = current == TRACK;
    assign watch       = current == TRACK || current == HOLD;
    assign running     = current == TRACK || current == HOLD || current == CAL;
    assign asleep      = current == STANDBY;
    assign waking      = current == WAKE;
    assign band_owned  = current == BIAS || current == START || current == SEARCH || current == CAL;
    assign cal_begin   = current != CAL && next == CAL;
    assign cal_balance_only = current == WAKE;
    assign cal_abort   = current == CAL && (!enable || standby_enter);

    // state sequence
    always_comb begin
        next = current;
        if (!enable) begin
            next = IDLE;
        end else begin
            case (current)
                IDLE:
                    next = BIAS;
                BIAS:
                    if (timer == BIAS_LAST)
                        next = START;
                START:
                    if (timer == START_LAST)
                        next = SEARCH;
                SEARCH:
                    if (found)
                        next = TRACK;
                // Every calibration starts from the preset and a band search,
                // so VC starts near vmid, and then after a fixed settle, not
                // on locked, because outside may stay set until the balance
                // is trimmed. A band write still being walked holds the
                // start, so the calibration marks the written bands.
                TRACK:
                    if (standby_enter)
                        next = STANDBY;
                    else if (cal_pending && !searched)
                        next = SEARCH;
                    else if (cal_pending && timer >= WAIT_LAST && !band_walking)
                        next = CAL;
                    else if (locked && hold_mode && !cal_pending)
                        next = HOLD;
                HOLD:
                    if (standby_enter)
                        next = STANDBY;
                    else if (cal_pending)
                        next = SEARCH;
                    else if (!locked || !hold_mode)
                        next = TRACK;
                CAL:
                    if (standby_enter)
                        next = STANDBY;
                    else if (cal_finish)
                        next = TRACK;
                STANDBY:
                    if (standby_leave)
                        next = WAKE;
                // a die woken with no balance, calibration enabled, runs
                // the balance search alone
                WAKE:
                    if (standby_enter)
                        next = STANDBY;
                    else if (woken && cal_enable && !balance_known) begin
                        if (!band_walking)
                            next = CAL;
                    end else if (woken)
                        next = TRACK;
                default:
                    next = IDLE;
            endcase
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            current     <= IDLE;
            timer       <= '0;
            searched    <= 1'b0;
            cal_pending <= 1'b0;
        end else begin
            current <= next;
            if (next != current)
                timer <= '0;
            else if (timer != 5'h1f)
                timer <= timer + 5'd1;
            // only a search made with the calibration already asked for counts
            searched <= (current == SEARCH && cal_pending) || (current == TRACK && next == TRACK && searched);
            // A request is dropped as standby is entered or enable cleared,
            // and an aborted calibration does not stay pending. One written
            // during standby or idle, or with the write that leaves it, is
            // kept.
            if (next != current && (next == STANDBY || next == IDLE))
                cal_pending <= 1'b0;
            else if (cal_start || (center && cal_enable))
                cal_pending <= 1'b1;
            else if (cal_begin && !cal_balance_only)
                cal_pending <= 1'b0;
        end
    end

    // macro controls, decoded from the next state so that they move on the
    // same edge as the state and the band codes
    always_comb begin
        run_next    = 1'b1;
        preset_next = 1'b0;
        clear_next  = 1'b0;
        pump_next   = 1'b0;
        gated_next  = gated_mode;
        cal_next    = 1'b0;
        bias_next   = 1'b1;
        arm_next    = 1'b0;
        case (next)
            IDLE: begin
                run_next    = 1'b0;
                preset_next = 1'b1;
                clear_next  = 1'b1;
                gated_next  = 1'b0;
                bias_next   = 1'b0;
            end
            BIAS: begin
                run_next    = 1'b0;
                preset_next = 1'b1;
                clear_next  = 1'b1;
            end
            START, WAKE: begin
                preset_next = 1'b1;
                clear_next  = 1'b1;
            end
            SEARCH: begin
                preset_next = 1'b1;
                arm_next    = gated_mode;
            end
            TRACK: begin
                pump_next = 1'b1;
                arm_next  = gated_mode;
            end
            HOLD:
                arm_next = gated_mode;
            CAL: begin
                pump_next  = 1'b1;
                gated_next = cal_gated;
                cal_next   = 1'b1;
                arm_next   = cal_arm;
            end
            STANDBY: begin
                run_next   = 1'b0;
                clear_next = 1'b1;
            end
            default: begin
                run_next    = 1'b0;
                preset_next = 1'b1;
                clear_next  = 1'b1;
                bias_next   = 1'b0;
            end
        endcase
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            run     <= 1'b0;
            preset  <= 1'b1;
            clear   <= 1'b1;
            pump_en <= 1'b0;
            gated   <= 1'b0;
            cal     <= 1'b0;
            bias_en <= 1'b0;
        end else begin
            run     <= run_next;
            preset  <= preset_next;
            clear   <= clear_next;
            pump_en <= pump_next;
            gated   <= gated_next;
            cal     <= cal_next;
            bias_en <= bias_next;
        end
    end

    // One arm pulse a cycle, high for the first half, from the xor of a
    // rising-edge toggle and its falling-edge copy. Only one input of the
    // xor moves at a time, so the pulse cannot glitch.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            arm_rise <= 1'b0;
        else if (arm_next)
            arm_rise <= !arm_rise;
    end

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            arm_fall <= 1'b0;
        else
            arm_fall <= arm_rise;
    end

    assign cmp_arm = arm_rise ^ arm_fall;

endmodule
