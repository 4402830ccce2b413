module trim_cal #(
    parameter int         COUNT_LIMIT  = 255,
    parameter int         BLIND        = 4,
    parameter int         SETTLE       = 64,
    parameter int         SAMPLES      = 7,
    parameter int         PAIRS        = 4,
    parameter int         ROUNDS       = 3,
    parameter int         DSUM_TARGET  = 18586,  // 72.6 in q8
    parameter int         DSUM_LOW     = 62,
    parameter int         DSUM_HIGH    = 87,
    parameter logic [3:0] TRIM_DEFAULT = 4'd4
) (
    input  logic       clk,
    input  logic       rst_n,

    input  logic       start,
    input  logic       abort,
    input  logic       lead,
    input  logic       outside,
    input  logic       vc_high,
    input  logic       room,
    input  logic       write,
    input  logic [3:0] write_data,
    input  logic       balance_write,
    input  logic [4:0] balance_write_data,

    output logic [3:0] trim,
    output logic [4:0] balance,
    output logic       step_up,
    output logic       step_down,
    output logic       finish,
    output logic       restore,
    output logic       gated_next,
    output logic       arm_next,
    output logic       done,
    output logic       fail,
    output logic [7:0] count_sum
);

    // 2^26 / DSUM_TARGET, applied with a shift of 18, is 1 / 72.6 to within
    // 0.006 %, under 0.02 of a pump unit over the whole product range
    localparam int SHIFT      = 18;
    localparam int RECIPROCAL = ((1 << (SHIFT + 8)) + DSUM_TARGET / 2) / DSUM_TARGET;

    localparam logic [7:0]         COUNT_LAST  = 8'(COUNT_LIMIT);
    localparam logic [7:0]         BLIND_COUNT = 8'(BLIND);
    localparam logic [7:0]         SETTLE_LAST = 8'(SETTLE - 1);
    localparam logic [7:0]         SAMPLE_LAST = 8'(SAMPLES - 1);
    localparam logic [3:0]         MAJORITY    = 4'((SAMPLES + 1) / 2);
    localparam logic [4:0]         LOWEST      = 5'b10000;
    localparam logic [4:0]         HIGHEST     = 5'b01111;
    localparam logic [7:0]         TWO_LAST    = 8'd1;
    localparam logic [7:0]         FOUR_LAST   = 8'd3;
    localparam logic [1:0]         PAIR_LAST   = 2'(PAIRS - 1);
    localparam logic [1:0]         ROUND_LAST  = 2'(ROUNDS);
    localparam logic signed [10:0] WINDOW_LOW  = 11'(DSUM_LOW);
    localparam logic signed [10:0] WINDOW_HIGH = 11'(DSUM_HIGH);

    typedef enum logic [3:0] {
        CAL_IDLE,
        BAL_SETTLE,
        BAL_SAMPLE,
        BAL_DECIDE,
        CAL_STEP_FIRST,
        CAL_COUNT_FIRST,
        CAL_SETTLE_FIRST,
        CAL_STEP_SECOND,
        CAL_COUNT_SECOND,
        CAL_SETTLE_SECOND,
        CAL_STEP_BACK,
        CAL_SETTLE_BACK,
        CAL_EVAL
    } phase_t;

    phase_t             phase;
    phase_t             phase_next;
    logic [7:0]         count;
    logic [7:0]         first_count;
    logic signed [10:0] dsum;
    logic [1:0]         pair;
    logic [1:0]         round;
    logic               measured;
    logic               direction_up;
    logic [3:0]         trim_saved;
    logic [4:0]         balance_saved;
    logic [3:0]         highs;
    logic               balance_read;
    logic               first_high;

    logic               count_stop;
    logic               count_over;
    logic               settle_last;
    logic               step;
    logic               step_direction;
    logic               failing;
    logic               passing;
    logic               rescale;
    logic               lead_high;
    logic               balanced;
    logic               balance_step;

    logic [9:0]         dsum_positive;
    logic [4:0]         units;
    logic [14:0]        product;
    logic [14:0]        product_held;
    logic [26:0]        rounded;
    logic [8:0]         units_new;
    logic [8:0]         units_held;
    logic [3:0]         trim_new;
    logic               in_window;

    // skip samples still in flight from before the step
    assign count_stop  = count >= BLIND_COUNT && !outside;
    assign count_over  = count == COUNT_LAST && !count_stop;
    assign settle_last = count == SETTLE_LAST;

    // lead by majority, since it dithers at a small residual
    assign lead_high = highs >= MAJORITY;
    assign balanced  = balance_read && lead_high != first_high;

    // rescale towards the target
    assign dsum_positive = dsum[10] ? 10'd0 : dsum[9:0];
    assign units         = {1'b0, trim} + 5'd4;
    assign product       = {10'd0, units} * {5'd0, dsum_positive};
    assign rounded       = {12'd0, product_held} * 27'(RECIPROCAL) + 27'(1 << (SHIFT - 1));
    assign units_new     = 9'(rounded >> SHIFT);
    assign in_window     = dsum >= WINDOW_LOW && dsum <= WINDOW_HIGH;

    always_comb begin
        if (units_held < 9'd4)
            trim_new = 4'd0;
        else if (units_held > 9'd19)
            trim_new = 4'd15;
        else
            trim_new = 4'(units_held - 9'd4);
    end

    // cal is held through every phase, so the added capacitance joins once
    // and every settle runs in the continuous mode at one eighth of the gain.
    // A settle of 64 cycles is ten time constants at an untrimmed K of 0.15
    // (about 1/K logic cycles at K/8 with eight updates a cycle), which takes
    // the jump of the join or a four-band step to well under the 0.3 ps that
    // moves a count by one at that gain with 8 ps bands.
    //
    // The balance is stepped one code after each settle and majority read of
    // lead, lead high (DN too strong at the settled point) stepping it down,
    // until lead reads the other way. The counts then follow a two-band and
    // a four-band step of D, so even the smaller step (16 ps or more) leaves
    // the skew outside the widest window. A one-band step can stay inside an
    // 8 ps window, which cuts its count to the blind count and reads K high.
    // The steps are taken one a cycle in gated cycles without an arm, which
    // also ready the sensor's arm latch, so the first arm of every count is
    // admitted alike.
    always_comb begin
        phase_next     = phase;
        step           = 1'b0;
        step_direction = direction_up;
        failing        = 1'b0;
        passing        = 1'b0;
        rescale        = 1'b0;
        balance_step   = 1'b0;
        case (phase)
            CAL_IDLE:
                if (start)
                    phase_next = BAL_SETTLE;

            // balance until lead changes sign
            BAL_SETTLE:
                if (settle_last)
                    phase_next = BAL_SAMPLE;
            BAL_SAMPLE:
                if (count == SAMPLE_LAST)
                    phase_next = BAL_DECIDE;
            BAL_DECIDE:
                if (balanced)
                    phase_next = CAL_STEP_FIRST;
                else if (lead_high ? balance == LOWEST : balance == HIGHEST)
                    failing = 1'b1;
                else begin
                    balance_step = 1'b1;
                    phase_next   = BAL_SETTLE;
                end

            // two bands out, counted
            CAL_STEP_FIRST:
                if (count == 8'd0 && !room) begin
                    failing = 1'b1;
                end else begin
                    step = 1'b1;
                    if (count == TWO_LAST)
                        phase_next = CAL_COUNT_FIRST;
                end
            CAL_COUNT_FIRST:
                if (count_stop)
                    phase_next = CAL_SETTLE_FIRST;
                else if (count_over)
                    failing = 1'b1;
            CAL_SETTLE_FIRST:
                if (settle_last)
                    phase_next = CAL_STEP_SECOND;

            // four bands across, counted
            CAL_STEP_SECOND: begin
                step           = 1'b1;
                step_direction = !direction_up;
                if (count == FOUR_LAST)
                    phase_next = CAL_COUNT_SECOND;
            end
            CAL_COUNT_SECOND:
                if (count_stop)
                    phase_next = CAL_SETTLE_SECOND;
                else if (count_over)
                    failing = 1'b1;
            CAL_SETTLE_SECOND:
                if (settle_last)
                    phase_next = CAL_STEP_BACK;

            // two bands back to the start
            CAL_STEP_BACK: begin
                step = 1'b1;
                if (count == TWO_LAST)
                    phase_next = CAL_SETTLE_BACK;
            end
            CAL_SETTLE_BACK:
                if (settle_last && pair == PAIR_LAST)
                    phase_next = CAL_EVAL;
                else if (settle_last)
                    phase_next = CAL_STEP_FIRST;

            // A measured Dsum that maps to another code is acted on even
            // inside 62..87, so an overshoot of the first rescale is undone.
            // A trim at an end fails only once its clamped code stays put.
            CAL_EVAL:
                if (!measured) begin
                    rescale    = 1'b1;
                    phase_next = CAL_STEP_FIRST;
                end else if (trim_new != trim && round != ROUND_LAST) begin
                    rescale    = 1'b1;
                    phase_next = CAL_STEP_FIRST;
                end else if (in_window) begin
                    passing = 1'b1;
                end else begin
                    failing = 1'b1;
                end

            default:
                phase_next = CAL_IDLE;
        endcase
        if (failing || passing)
            phase_next = CAL_IDLE;
        if (abort) begin
            phase_next   = CAL_IDLE;
            step         = 1'b0;
            balance_step = 1'b0;
        end
    end

    assign step_up    = step && step_direction;
    assign step_down  = step && !step_direction;
    assign finish     = (failing || passing) && !abort;
    assign restore    = failing || abort;
    assign gated_next = phase_next == CAL_STEP_FIRST || phase_next == CAL_COUNT_FIRST ||
                        phase_next == CAL_STEP_SECOND || phase_next == CAL_COUNT_SECOND;
    assign arm_next   = phase_next == CAL_COUNT_FIRST || phase_next == CAL_COUNT_SECOND;

    // The rescale is spread over three cycles by two pipeline registers.
    // dsum and trim hold for at least 2 * SETTLE cycles before the evaluation.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            product_held <= '0;
            units_held   <= '0;
        end else begin
            product_held <= product;
            units_held   <= units_new;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase         <= CAL_IDLE;
            count         <= '0;
            first_count   <= '0;
            dsum          <= '0;
            pair          <= '0;
            round         <= '0;
            measured      <= 1'b0;
            direction_up  <= 1'b1;
            trim          <= TRIM_DEFAULT;
            trim_saved    <= TRIM_DEFAULT;
            balance       <= '0;
            balance_saved <= '0;
            highs         <= '0;
            balance_read  <= 1'b0;
            first_high    <= 1'b0;
            done          <= 1'b0;
            fail          <= 1'b0;
            count_sum     <= '0;
        end else begin
            phase <= phase_next;

            if (phase_next != phase)
                count <= '0;
            else if (count != 8'hff)
                count <= count + 8'd1;

            if (phase == CAL_IDLE && start) begin
                trim_saved    <= trim;
                balance_saved <= balance;
                balance_read  <= 1'b0;
                highs         <= '0;
                pair          <= '0;
                round         <= '0;
                measured      <= 1'b0;
                dsum          <= '0;
                done          <= 1'b0;
                fail          <= 1'b0;
            end else if (phase == CAL_IDLE) begin
                if (write)
                    trim <= write_data;
                if (balance_write)
                    balance <= balance_write_data;
            end

            // majority of lead, then one balance code towards the other sign
            if (phase == BAL_SAMPLE)
                highs <= highs + {3'd0, lead};
            if (phase == BAL_DECIDE) begin
                highs <= '0;
                if (!balance_read) begin
                    balance_read <= 1'b1;
                    first_high   <= lead_high;
                end
            end
            if (balance_step)
                balance <= lead_high ? balance - 5'd1 : balance + 5'd1;

            // first excursion of VC towards the middle of its window
            if (phase == BAL_DECIDE && balanced)
                direction_up <= !vc_high;

            if (phase == CAL_COUNT_FIRST && count_stop)
                first_count <= count;
            if (phase == CAL_COUNT_SECOND && count_stop)
                dsum <= dsum + $signed({3'b0, count}) - $signed({3'b0, first_count});
            if (phase == CAL_SETTLE_BACK && settle_last) begin
                pair         <= pair + 2'd1;
                direction_up <= !direction_up;
            end

            if (phase == CAL_EVAL) begin
                count_sum <= dsum[10] ? 8'd0 : (dsum > 11'sd255 ? 8'hff : dsum[7:0]);
                dsum      <= '0;
            end
            if (rescale) begin
                trim     <= trim_new;
                measured <= 1'b1;
                round    <= round + 2'd1;
            end

            // a failure keeps the default codes, an abort the codes from before
            if (abort) begin
                trim    <= trim_saved;
                balance <= balance_saved;
            end else if (failing) begin
                trim    <= TRIM_DEFAULT;
                balance <= '0;
                fail    <= 1'b1;
                done    <= 1'b1;
            end else if (passing) begin
                done <= 1'b1;
            end
        end
    end

endmodule
