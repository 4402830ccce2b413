module band_search #(
    parameter int SEARCH_STEP = 4,
    parameter int BLANK_MIN   = 4,
    parameter int BLANK_TAIL  = 3,
    parameter int BLANK_LIMIT = 12
) (
    input  logic       clk,
    input  logic       rst_n,

    input  logic       center,
    input  logic       mark,
    input  logic       restore,
    input  logic       search,
    input  logic       track,
    input  logic       cal_up,
    input  logic       cal_down,
    input  logic       write,
    input  logic [2:0] write_a,
    input  logic [2:0] write_b,

    input  logic       lead,
    input  logic       outside,
    input  logic       vc_high,
    input  logic       vc_low,

    output logic [2:0] band_a,
    output logic [2:0] band_b,
    output logic [2:0] gray_a,
    output logic [2:0] gray_b,
    output logic       found,
    output logic       room,
    output logic       room_up,
    output logic       room_down,
    output logic       walking
);

    localparam logic [2:0] MID         = 3'd4;
    localparam logic [3:0] SEARCH_LAST = 4'(SEARCH_STEP - 1);
    localparam logic [4:0] BLANK_FIRST = 5'(BLANK_MIN - 1);
    localparam logic [4:0] TAIL_LAST   = 5'(BLANK_TAIL - 1);
    localparam logic [4:0] LIMIT_LAST  = 5'(BLANK_LIMIT - 1);

    typedef enum logic [1:0] {
        BLANK_IDLE,
        BLANK_WAIT,
        BLANK_INSIDE,
        BLANK_TAIL_WAIT
    } blank_t;

    function automatic logic [2:0] to_gray(input logic [2:0] value);
        return value ^ (value >> 1);
    endfunction

    // one step of D = band_a - band_b, taken on whichever line keeps the
    // pair nearer mid-code, so the lines alternate
    function automatic logic [5:0] stepped(input logic [2:0] line_a, input logic [2:0] line_b,
                                           input logic up);
        logic [3:0] sum;
        sum = {1'b0, line_a} + {1'b0, line_b};
        if (up) begin
            if ((sum <= 4'd8 || line_b == 3'd0) && line_a != 3'd7)
                return {line_a + 3'd1, line_b};
            else if (line_b != 3'd0)
                return {line_a, line_b - 3'd1};
            else
                return {line_a, line_b};
        end else begin
            if ((sum >= 4'd8 || line_b == 3'd7) && line_a != 3'd0)
                return {line_a - 3'd1, line_b};
            else if (line_b != 3'd7)
                return {line_a, line_b + 3'd1};
            else
                return {line_a, line_b};
        end
    endfunction

    // The calibration's bands are a function of D's offset k from the marked
    // bands alone, so that every excursion retraces its path and each band
    // step is taken by the same line out and back. The lines share k, A
    // taking the odd steps, until one reaches its end.
    function automatic logic [5:0] offset_bands(input logic [2:0] line_a, input logic [2:0] line_b,
                                                input logic signed [3:0] k);
        logic       down;
        logic [2:0] magnitude;
        logic [2:0] room_a;
        logic [2:0] room_b;
        logic [2:0] share_a;
        logic [2:0] share_b;
        down      = k < 4'sd0;
        magnitude = down ? 3'(-k) : 3'(k);
        room_a    = down ? line_a : 3'd7 - line_a;
        room_b    = down ? 3'd7 - line_b : line_b;
        share_a   = 3'(({1'b0, magnitude} + 4'd1) >> 1);
        if (share_a > room_a)
            share_a = room_a;
        share_b = magnitude - share_a;
        if (share_b > room_b) begin
            share_b = room_b;
            share_a = magnitude - share_b;
        end
        if (down)
            return {line_a - share_a, line_b + share_b};
        return {line_a + share_a, line_b - share_b};
    endfunction

    logic [2:0] target_a;
    logic [2:0] target_b;
    logic [2:0] mark_a;
    logic [2:0] mark_b;
    logic signed [3:0] offset;
    logic [2:0] next_a;
    logic [2:0] next_b;
    logic       moved;

    logic [3:0] search_count;
    logic       search_started;
    logic       search_up;
    logic       search_due;
    logic       search_step;

    blank_t     blank;
    logic [4:0] blank_count;
    logic       track_before;
    logic       track_due;
    logic       track_up;
    logic       track_down;

    logic       can_up;
    logic       can_down;
    logic       step_up;
    logic       step_down;

    assign can_up   = !(band_a == 3'd7 && band_b == 3'd0);
    assign can_down = !(band_a == 3'd0 && band_b == 3'd7);

    // room for the calibration to move D two bands either way (|D| <= 5)
    assign room = {1'b0, band_a} + 4'd2 <= {1'b0, band_b} + 4'd7 &&
                  {1'b0, band_b} + 4'd2 <= {1'b0, band_a} + 4'd7;

    // room to move D four bands up (D <= 3) or down (D >= -3)
    assign room_up   = {1'b0, band_a} + 4'd4 <= {1'b0, band_b} + 4'd7;
    assign room_down = {1'b0, band_b} + 4'd4 <= {1'b0, band_a} + 4'd7;

    // band search
    assign search_due  = search && !walking && search_count == SEARCH_LAST;
    assign found       = search_due && ((search_started && lead != search_up) ||
                                        (lead ? !can_up : !can_down));
    assign search_step = search_due && !found;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            search_count   <= '0;
            search_started <= 1'b0;
            search_up      <= 1'b0;
        end else if (!search) begin
            search_count   <= '0;
            search_started <= 1'b0;
        end else if (walking) begin
            search_count   <= '0;
        end else if (search_due) begin
            search_count   <= '0;
            search_started <= 1'b1;
            search_up      <= lead;
        end else begin
            search_count   <= search_count + 4'd1;
        end
    end

    // tracking steps on the vc limits
    assign track_due  = track && !walking && blank == BLANK_IDLE && vc_high != vc_low;
    assign track_up   = track_due && vc_low && can_up;
    assign track_down = track_due && vc_high && can_down;

    assign step_up   = (search_step && lead) || track_up;
    assign step_down = (search_step && !lead) || track_down;

    // next band: a register walk first, then one step of D
    always_comb begin
        next_a = band_a;
        next_b = band_b;
        if (walking) begin
            if (band_a < target_a)
                next_a = band_a + 3'd1;
            else if (band_a > target_a)
                next_a = band_a - 3'd1;
            else if (band_b < target_b)
                next_b = band_b + 3'd1;
            else if (band_b > target_b)
                next_b = band_b - 3'd1;
        end else if (cal_up) begin
            {next_a, next_b} = offset_bands(mark_a, mark_b, offset + 4'sd1);
        end else if (cal_down) begin
            {next_a, next_b} = offset_bands(mark_a, mark_b, offset - 4'sd1);
        end else if (step_up) begin
            {next_a, next_b} = stepped(band_a, band_b, 1'b1);
        end else if (step_down) begin
            {next_a, next_b} = stepped(band_a, band_b, 1'b0);
        end
        moved = next_a != band_a || next_b != band_b;
    end

    // the gray codes are loaded from the next band, so they leave with it
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            band_a <= MID;
            band_b <= MID;
            gray_a <= to_gray(MID);
            gray_b <= to_gray(MID);
        end else begin
            band_a <= next_a;
            band_b <= next_b;
            gray_a <= to_gray(next_a);
            gray_b <= to_gray(next_b);
        end
    end

    // The mark takes the bands loaded on its own edge, because a tracking
    // step can fall on the cycle that starts the calibration.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            mark_a <= MID;
            mark_b <= MID;
            offset <= '0;
        end else if (mark) begin
            mark_a <= next_a;
            mark_b <= next_b;
            offset <= '0;
        end else if (cal_up) begin
            offset <= offset + 4'sd1;
        end else if (cal_down) begin
            offset <= offset - 4'sd1;
        end
    end

    // register walk, and the walk back to the marked band
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            walking  <= 1'b0;
            target_a <= MID;
            target_b <= MID;
        end else if (center) begin
            walking  <= 1'b1;
            target_a <= MID;
            target_b <= MID;
        end else if (restore) begin
            walking  <= 1'b1;
            target_a <= mark_a;
            target_b <= mark_b;
        end else if (write) begin
            walking  <= 1'b1;
            target_a <= write_a;
            target_b <= write_b;
        end else if (next_a == target_a && next_b == target_b) begin
            walking  <= 1'b0;
        end
    end

    // After any band move the vc flags are ignored for BLANK_MIN cycles,
    // then until outside has been seen low, then BLANK_TAIL more cycles, so
    // samples taken before the loop moved VC back never reach a step. The
    // wait for outside ends after BLANK_LIMIT cycles, because a skew that
    // one band cannot bring inside needs a second step.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            blank        <= BLANK_IDLE;
            blank_count  <= '0;
            track_before <= 1'b0;
        end else begin
            track_before <= track;
            if (moved) begin
                blank       <= BLANK_WAIT;
                blank_count <= '0;
            end else begin
                case (blank)
                    BLANK_WAIT: begin
                        blank_count <= blank_count + 5'd1;
                        if (blank_count == BLANK_FIRST)
                            blank <= BLANK_INSIDE;
                    end
                    BLANK_INSIDE: begin
                        blank_count <= blank_count + 5'd1;
                        if (!outside) begin
                            blank       <= BLANK_TAIL_WAIT;
                            blank_count <= '0;
                        end else if (blank_count >= LIMIT_LAST) begin
                            blank <= BLANK_IDLE;
                        end
                    end
                    BLANK_TAIL_WAIT: begin
                        blank_count <= blank_count + 5'd1;
                        if (blank_count == TAIL_LAST)
                            blank <= BLANK_IDLE;
                    end
                    default: begin
                        // flags may still hold samples from before tracking
                        if (track && !track_before) begin
                            blank       <= BLANK_TAIL_WAIT;
                            blank_count <= '0;
                        end
                    end
                endcase
            end
        end
    end

endmodule
