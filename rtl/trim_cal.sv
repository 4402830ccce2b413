module trim_cal #(
    parameter int         COUNT_LIMIT  = 255,
    parameter int         BLIND        = 4,
    parameter int         SETTLE       = 64,
    parameter int         SAMPLES      = 7,
    parameter int         GROUPS       = 4,
    parameter int         ROUNDS       = 3,
    parameter int         DSUM_TARGET  = 18586,  // 72.6 in q8
    parameter int         DSUM_LOW     = 62,
    parameter int         DSUM_HIGH    = 87,
    parameter logic [3:0] TRIM_DEFAULT = 4'd4
) (
    input  logic       clk,
    input  logic       rst_n,

    input  logic       start,
    input  logic       balance_only,
    input  logic       abort,
    input  logic       lead,
    input  logic       outside,
    input  logic       vc_high,
    input  logic       room,
    input  logic       room_up,
    input  logic       room_down,
    input  logic       write,
    input  logic [3:0] write_data,
    input  logic       balance_write,
    input  logic [5:0] balance_write_data,

    output logic [3:0] trim,
    output logic [5:0] balance,
    output logic       step_up,
    output logic       step_down,
    output logic       finish,
    output logic       restore,
    output logic       gated_next,
    output logic       arm_next,
    output logic       balancing,
    output logic       balance_known,
    output logic       done,
    output logic       fail,
    output logic [7:0] count_sum
);

    // Dsum is kept in half counts. 2^26 / DSUM_TARGET, applied with a shift
    // of 19, is 1 / 145.2 to within 0.006 %, under 0.02 of a pump unit over
    // the whole product range.
    localparam int SHIFT      = 19;
    localparam int RECIPROCAL = ((1 << (SHIFT + 7)) + DSUM_TARGET / 2) / DSUM_TARGET;

    localparam logic [7:0]         COUNT_LAST  = 8'(COUNT_LIMIT);
    localparam logic [7:0]         BLIND_COUNT = 8'(BLIND);
    localparam logic [7:0]         SETTLE_LAST = 8'(SETTLE - 1);
    localparam logic [7:0]         SAMPLE_LAST = 8'(SAMPLES - 1);
    localparam logic [3:0]         MAJORITY    = 4'((SAMPLES + 1) / 2);
    localparam logic [5:0]         LOWEST      = 6'b100000;
    localparam logic [5:0]         HIGHEST     = 6'b011111;
    localparam logic [7:0]         TWO_LAST    = 8'd1;
    localparam logic [7:0]         FOUR_LAST   = 8'd3;
    localparam logic [1:0]         LEG_LAST    = 2'd2;
    localparam logic [1:0]         GROUP_LAST  = 2'(GROUPS - 1);
    localparam logic [1:0]         ROUND_LAST  = 2'(ROUNDS);
    localparam logic signed [12:0] WINDOW_LOW  = 13'(2 * DSUM_LOW);
    localparam logic signed [12:0] WINDOW_HIGH = 13'(2 * DSUM_HIGH);

    typedef enum logic [3:0] {
        CAL_IDLE,
        BAL_SETTLE,
        BAL_SAMPLE,
        BAL_DECIDE,
        LEG_STEP,
        LEG_COUNT,
        LEG_SETTLE,
        CAL_EVAL
    } phase_t;

    phase_t             phase;
    phase_t             phase_next;
    logic [7:0]         count;
    logic signed [12:0] dsum;
    logic [1:0]         leg;
    logic [1:0]         group;
    logic [1:0]         round;
    logic               measured;
    logic               one_sided;
    logic               only;
    logic               direction_up;
    logic               reach_up;
    logic               reach_down;
    logic signed [11:0] gap_sum;
    logic               corrected;
    logic [5:0]         factor;
    logic [3:0]         trim_saved;
    logic [5:0]         balance_saved;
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
    logic               balance_end;
    logic               balance_step;

    logic               larger_second;
    logic               unequal;
    logic               long_room;
    logic               turning;
    logic               staying;

    logic [11:0]        gap;
    logic [18:0]        gap_scaled;
    logic [11:0]        dsum_held;
    logic [5:0]         factor_new;
    logic signed [19:0] dsum_product;
    logic signed [12:0] dsum_used;

    logic               group_odd;
    logic               four;
    logic               reverse;
    logic               counted;
    logic signed [12:0] weighted;

    logic [11:0]        dsum_positive;
    logic [4:0]         units;
    logic [16:0]        product;
    logic [16:0]        product_held;
    logic [29:0]        rounded;
    logic [9:0]         units_new;
    logic [9:0]         units_held;
    logic [3:0]         trim_new;
    logic               in_window;

    // skip samples still in flight from before the step
    assign count_stop  = count >= BLIND_COUNT && !outside;
    assign count_over  = count == COUNT_LAST && !count_stop;
    assign settle_last = count == SETTLE_LAST;

    // lead by majority, since it dithers at a small residual
    assign lead_high   = highs >= MAJORITY;
    assign balanced    = balance_read && lead_high != first_high;
    assign balance_end = lead_high ? balance == LOWEST : balance == HIGHEST;

    assign group_odd = group[0];

    // Each group takes three legs and leaves D where it found it. Alternating
    // groups step two bands out (counted), four across (counted) and two back,
    // and turn round from group to group. One-sided groups, used where D has
    // no two bands of room on one side, step two and two out and four back,
    // then four out and two and two back, all counted and all towards the
    // side with room.
    always_comb begin
        if (!one_sided) begin
            four    = leg == 2'd1;
            reverse = leg == 2'd1;
            counted = leg != LEG_LAST;
        end else if (!group_odd) begin
            four    = leg == LEG_LAST;
            reverse = leg == LEG_LAST;
            counted = 1'b1;
        end else begin
            four    = leg == 2'd0;
            reverse = leg != 2'd0;
            counted = 1'b1;
        end
    end

    // N4 - N2 per alternating group and N4 - (N2a + N2b) / 2 per one-sided
    // group, both ln 2 / -ln(1 - K/8) for equal band steps, in half counts
    always_comb begin
        if (four)
            weighted = $signed({4'd0, count, 1'b0});
        else if (one_sided)
            weighted = -$signed({5'd0, count});
        else
            weighted = -$signed({4'd0, count, 1'b0});
    end

    // Pairs over unequal two-band steps u and l read K long, by a factor of
    // ln((u + l)^2 / (u l)) / ln 4. The two counts of a group summed, less
    // those of the next group, give ln(l / u) / c. This is free of the
    // count's delay and of the settled offset, which moves the window's two
    // edges apart and so biases the two-band counts alone. N4 - N2 summed
    // over both groups is ln((u + l)^2 / (u l)) / c, so their ratio g
    // depends on l / u alone, not on K or the window. dsum is in half
    // counts.
    //
    // Where the first two groups show g above 0.5 (l / u above about 2.15,
    // 10 % long), the measurement starts again with one-sided groups
    // towards the longer steps, given four bands of room there. Otherwise
    // the pairs stay and their sum is scaled by ln 4 / ln((1 + r)^2 / r),
    // r from g over all four groups. The ladder holds that factor in 64ths
    // at the middle of each segment, within 2/64 of it from g = 0.5 to 0.94
    // (r of 2.15 to 12). Finer segments would not help, because a pair sum
    // near 20 counts already leaves g uncertain by about 0.02.
    assign gap           = gap_sum[11] ? 12'(-gap_sum) : 12'(gap_sum);
    assign larger_second = gap_sum[11];
    assign unequal       = $signed({1'b0, gap, 2'b00}) > 15'(dsum);
    assign long_room     = larger_second == direction_up ? reach_up : reach_down;
    assign turning       = phase == LEG_SETTLE && settle_last && leg == LEG_LAST && group == 2'd1 &&
                           !one_sided && unequal && long_room;
    assign staying       = phase == LEG_SETTLE && settle_last && leg == LEG_LAST && group == 2'd1 &&
                           !one_sided && unequal && !long_room;

    assign gap_scaled = {gap, 7'd0};
    assign dsum_held  = dsum[12] ? 12'd0 : dsum[11:0];

    always_comb begin
        if (gap_scaled >= 19'(60) * {7'd0, dsum_held})
            factor_new = 6'd32;
        else if (gap_scaled >= 19'(58) * {7'd0, dsum_held})
            factor_new = 6'd36;
        else if (gap_scaled >= 19'(55) * {7'd0, dsum_held})
            factor_new = 6'd40;
        else if (gap_scaled >= 19'(51) * {7'd0, dsum_held})
            factor_new = 6'd44;
        else if (gap_scaled >= 19'(46) * {7'd0, dsum_held})
            factor_new = 6'd48;
        else if (gap_scaled >= 19'(40) * {7'd0, dsum_held})
            factor_new = 6'd52;
        else
            factor_new = 6'd56;
    end

    assign dsum_product = dsum * $signed({1'b0, factor}) + 20'sd32;
    assign dsum_used    = corrected ? 13'(dsum_product >>> 6) : dsum;

    // rescale towards the target
    assign dsum_positive = dsum_used[12] ? 12'd0 : dsum_used[11:0];
    assign units         = {1'b0, trim} + 5'd4;
    assign product       = {12'd0, units} * {5'd0, dsum_positive};
    assign rounded       = {13'd0, product_held} * 30'(RECIPROCAL) + 30'(1 << (SHIFT - 1));
    assign units_new     = 10'(rounded >> SHIFT);
    assign in_window     = dsum_used >= WINDOW_LOW && dsum_used <= WINDOW_HIGH;

    always_comb begin
        if (units_held < 10'd4)
            trim_new = 4'd0;
        else if (units_held > 10'd19)
            trim_new = 4'd15;
        else
            trim_new = 4'(units_held - 10'd4);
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
    // until lead reads the other way. The counts follow two-band and
    // four-band steps of D, so even the smaller step (16 ps or more) leaves
    // the skew outside the widest window. A one-band step can stay inside an
    // 8 ps window, which cuts its count to the blind count and reads K high.
    // The steps are taken one a cycle in gated cycles without an arm, which
    // also ready the sensor's arm latch, so the first arm of every count is
    // admitted alike.
    always_comb begin
        phase_next     = phase;
        step           = 1'b0;
        step_direction = direction_up ^ reverse;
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
                if (balanced && only)
                    passing = 1'b1;
                else if (balanced)
                    phase_next = LEG_STEP;
                else if (balance_end)
                    failing = 1'b1;
                else begin
                    balance_step = 1'b1;
                    phase_next   = BAL_SETTLE;
                end

            // one leg: the band step, its count, a settle
            LEG_STEP: begin
                step = 1'b1;
                if (count == (four ? FOUR_LAST : TWO_LAST) && counted)
                    phase_next = LEG_COUNT;
                else if (count == (four ? FOUR_LAST : TWO_LAST))
                    phase_next = LEG_SETTLE;
            end
            LEG_COUNT:
                if (count_stop)
                    phase_next = LEG_SETTLE;
                else if (count_over)
                    failing = 1'b1;
            LEG_SETTLE:
                if (settle_last && leg == LEG_LAST && group == GROUP_LAST)
                    phase_next = CAL_EVAL;
                else if (settle_last)
                    phase_next = LEG_STEP;

            // A measured Dsum that maps to another code is acted on even
            // inside 62..87, so an overshoot of the first rescale is undone.
            // A trim at an end fails only once its clamped code stays put.
            CAL_EVAL:
                if (!measured) begin
                    rescale    = 1'b1;
                    phase_next = LEG_STEP;
                end else if (trim_new != trim && round != ROUND_LAST) begin
                    rescale    = 1'b1;
                    phase_next = LEG_STEP;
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
    assign gated_next = phase_next == LEG_STEP || phase_next == LEG_COUNT;
    assign arm_next   = phase_next == LEG_COUNT;
    assign balancing  = phase == BAL_SETTLE || phase == BAL_SAMPLE || phase == BAL_DECIDE;

    // The rescale is spread over four cycles by three pipeline registers.
    // dsum and trim hold for at least 2 * SETTLE cycles before the evaluation.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            factor       <= 6'd56;
            product_held <= '0;
            units_held   <= '0;
        end else begin
            factor       <= factor_new;
            product_held <= product;
            units_held   <= units_new;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase         <= CAL_IDLE;
            count         <= '0;
            dsum          <= '0;
            leg           <= '0;
            group         <= '0;
            round         <= '0;
            measured      <= 1'b0;
            one_sided     <= 1'b0;
            only          <= 1'b0;
            direction_up  <= 1'b1;
            reach_up      <= 1'b0;
            reach_down    <= 1'b0;
            gap_sum       <= '0;
            corrected     <= 1'b0;
            trim          <= TRIM_DEFAULT;
            trim_saved    <= TRIM_DEFAULT;
            balance       <= '0;
            balance_saved <= '0;
            balance_known <= 1'b0;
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
                only          <= balance_only;
                balance_read  <= 1'b0;
                highs         <= '0;
                leg           <= '0;
                group         <= '0;
                round         <= '0;
                measured      <= 1'b0;
                dsum          <= '0;
                gap_sum       <= '0;
                corrected     <= 1'b0;
                if (!balance_only) begin
                    done <= 1'b0;
                    fail <= 1'b0;
                end
            end else if (phase == CAL_IDLE) begin
                if (write)
                    trim <= write_data;
                if (balance_write) begin
                    balance       <= balance_write_data;
                    balance_known <= 1'b1;
                end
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
                if (!abort && (balanced || balance_end))
                    balance_known <= 1'b1;
            end
            if (balance_step)
                balance <= lead_high ? balance - 6'd1 : balance + 6'd1;

            // first excursion towards the side with room, or from vc_high
            // where both sides have it
            if (phase == BAL_DECIDE && balanced) begin
                one_sided    <= !room;
                direction_up <= room ? !vc_high : room_up;
                reach_up     <= room_up;
                reach_down   <= room_down;
            end

            if (phase == LEG_COUNT && count_stop) begin
                dsum <= dsum + weighted;
                if (!one_sided)
                    gap_sum <= group_odd ? gap_sum - $signed({4'd0, count}) : gap_sum + $signed({4'd0, count});
            end
            if (phase == LEG_SETTLE && settle_last) begin
                leg <= leg == LEG_LAST ? 2'd0 : leg + 2'd1;
                if (leg == LEG_LAST) begin
                    group <= group + 2'd1;
                    if (!one_sided)
                        direction_up <= !direction_up;
                end
            end

            // start again with one-sided groups towards the longer steps
            if (turning) begin
                one_sided    <= 1'b1;
                direction_up <= larger_second == direction_up;
                group        <= '0;
                dsum         <= '0;
                gap_sum      <= '0;
            end
            if (staying)
                corrected <= 1'b1;

            if (phase == CAL_EVAL) begin
                count_sum <= dsum_used[12] ? 8'd0 : (dsum_used > 13'sd511 ? 8'hff : dsum_used[8:1]);
                dsum      <= '0;
                gap_sum   <= '0;
                corrected <= 1'b0;
            end
            if (rescale) begin
                trim     <= trim_new;
                measured <= 1'b1;
                round    <= round + 2'd1;
            end

            // An abort during the balance search restores the codes from
            // before, and an abort or a failure after it keeps the balance
            // reached and gives up the trim, the failure for the default.
            if (abort) begin
                trim <= trim_saved;
                if (balancing)
                    balance <= balance_saved;
            end else if (failing) begin
                trim <= TRIM_DEFAULT;
                fail <= 1'b1;
                done <= 1'b1;
            end else if (passing && !only) begin
                done <= 1'b1;
            end
        end
    end

endmodule
