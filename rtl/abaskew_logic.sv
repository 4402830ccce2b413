module abaskew_logic (
    input  logic       clk,
    input  logic       rst_n,

    input  logic       lead,
    input  logic       outside,
    input  logic       vc_high,
    input  logic       vc_low,

    output logic [2:0] band_a,
    output logic [2:0] band_b,
    output logic       run,
    output logic [3:0] trim,
    output logic [5:0] balance,
    output logic       cal,
    output logic       pump_en,
    output logic       preset,
    output logic       clear,
    output logic       gated,
    output logic       cmp_arm,
    output logic       bias_en,

    output logic       locked,
    output logic       cal_fail,

    input  logic       bus_sel,
    input  logic       bus_write,
    input  logic [3:0] bus_addr,
    input  logic [7:0] bus_wdata,
    output logic [7:0] bus_rdata
);

    parameter int BIAS_SETTLE = 16;
    parameter int START_WAIT  = 3;
    parameter int SEARCH_STEP = 4;
    parameter int BLANK_MIN   = 4;
    parameter int BLANK_TAIL  = 3;
    parameter int BLANK_LIMIT = 12;
    parameter int WAKE_WAIT   = 3;
    parameter int COUNT_LIMIT = 255;
    parameter int CAL_WAIT    = 16;
    parameter int CAL_SETTLE  = 64;
    parameter int DSUM_TARGET = 18586;  // 72.6 in q8

    logic       reset_n;

    logic       lead_sync;
    logic       outside_sync;
    logic       vc_high_sync;
    logic       vc_low_sync;

    logic       enable;
    logic       gated_mode;
    logic       hold_mode;
    logic       standby_request;
    logic       cal_enable;
    logic       cal_start;
    logic       band_write;
    logic [2:0] band_write_a;
    logic [2:0] band_write_b;
    logic       trim_write;
    logic [3:0] trim_write_data;
    logic       balance_write;
    logic [5:0] balance_write_data;
    logic [7:0] lock_in;
    logic [7:0] lock_out;

    logic [3:0] state;
    logic       center;
    logic       search;
    logic       track;
    logic       watch;
    logic       running;
    logic       asleep;
    logic       waking;
    logic       band_owned;
    logic       cal_begin;
    logic       cal_balance_only;
    logic       cal_abort;
    logic       cal_pending;

    logic [2:0] band_a_binary;
    logic [2:0] band_b_binary;
    logic       found;
    logic       room;
    logic       room_up;
    logic       room_down;
    logic       band_walking;

    logic       cal_step_up;
    logic       cal_step_down;
    logic       cal_finish;
    logic       cal_restore;
    logic       cal_gated;
    logic       cal_arm;
    logic       cal_done;
    logic       cal_balancing;
    logic       balance_known;
    logic [7:0] cal_count;

    logic [7:0] losses;

    logic       standby_enter;
    logic       standby_leave;
    logic       woken;

    // reset: asserted at once, released on the clock
    sync u_reset_sync (
        .clk      (clk),
        .rst_n    (rst_n),
        .data_in  (1'b1),
        .data_out (reset_n)
    );

    // macro flags
    sync #(.WIDTH(4)) u_input_sync (
        .clk      (clk),
        .rst_n    (reset_n),
        .data_in  ({lead, outside, vc_high, vc_low}),
        .data_out ({lead_sync, outside_sync, vc_high_sync, vc_low_sync})
    );

    regs u_regs (
        .clk             (clk),
        .rst_n           (reset_n),
        .bus_sel         (bus_sel),
        .bus_write       (bus_write),
        .bus_addr        (bus_addr),
        .bus_wdata       (bus_wdata),
        .bus_rdata       (bus_rdata),
        .enable          (enable),
        .gated_mode      (gated_mode),
        .hold_mode       (hold_mode),
        .standby         (standby_request),
        .cal_enable      (cal_enable),
        .cal_start       (cal_start),
        .band_write      (band_write),
        .band_write_a    (band_write_a),
        .band_write_b    (band_write_b),
        .trim_write      (trim_write),
        .trim_write_data (trim_write_data),
        .balance_write   (balance_write),
        .balance_data    (balance_write_data),
        .lock_in         (lock_in),
        .lock_out        (lock_out),
        .locked          (locked),
        .cal_fail        (cal_fail),
        .cal_done        (cal_done),
        .searching       (search),
        .state           (state),
        .cal_pending     (cal_pending),
        .band_a          (band_a_binary),
        .band_b          (band_b_binary),
        .trim            (trim),
        .balance         (balance),
        .losses          (losses),
        .cal_count       (cal_count)
    );

    sequencer #(
        .BIAS_SETTLE (BIAS_SETTLE),
        .START_WAIT  (START_WAIT),
        .CAL_WAIT    (CAL_WAIT)
    ) u_sequencer (
        .clk              (clk),
        .rst_n            (reset_n),
        .enable           (enable),
        .gated_mode       (gated_mode),
        .hold_mode        (hold_mode),
        .cal_enable       (cal_enable),
        .cal_start        (cal_start),
        .found            (found),
        .locked           (locked),
        .cal_finish       (cal_finish),
        .cal_gated        (cal_gated),
        .cal_arm          (cal_arm),
        .balance_known    (balance_known),
        .band_walking     (band_walking),
        .standby_enter    (standby_enter),
        .standby_leave    (standby_leave),
        .woken            (woken),
        .state            (state),
        .center           (center),
        .search           (search),
        .track            (track),
        .watch            (watch),
        .running          (running),
        .asleep           (asleep),
        .waking           (waking),
        .band_owned       (band_owned),
        .cal_begin        (cal_begin),
        .cal_balance_only (cal_balance_only),
        .cal_abort        (cal_abort),
        .cal_pending      (cal_pending),
        .run              (run),
        .preset           (preset),
        .clear            (clear),
        .pump_en          (pump_en),
        .gated            (gated),
        .cal              (cal),
        .bias_en          (bias_en),
        .cmp_arm          (cmp_arm)
    );

    band_search #(
        .SEARCH_STEP (SEARCH_STEP),
        .BLANK_MIN   (BLANK_MIN),
        .BLANK_TAIL  (BLANK_TAIL),
        .BLANK_LIMIT (BLANK_LIMIT)
    ) u_band_search (
        .clk       (clk),
        .rst_n     (reset_n),
        .center    (center),
        .mark      (cal_begin),
        .restore   (cal_restore),
        .search    (search),
        .track     (track),
        .cal_up    (cal_step_up),
        .cal_down  (cal_step_down),
        .write     (band_write && !band_owned && !cal_begin),
        .write_a   (band_write_a),
        .write_b   (band_write_b),
        .lead      (lead_sync),
        .outside   (outside_sync),
        .vc_high   (vc_high_sync),
        .vc_low    (vc_low_sync),
        .band_a    (band_a_binary),
        .band_b    (band_b_binary),
        .gray_a    (band_a),
        .gray_b    (band_b),
        .found     (found),
        .room      (room),
        .room_up   (room_up),
        .room_down (room_down),
        .walking   (band_walking)
    );

    trim_cal #(
        .COUNT_LIMIT (COUNT_LIMIT),
        .BLIND       (BLANK_MIN),
        .SETTLE      (CAL_SETTLE),
        .DSUM_TARGET (DSUM_TARGET)
    ) u_trim_cal (
        .clk                (clk),
        .rst_n              (reset_n),
        .start              (cal_begin),
        .balance_only       (cal_balance_only),
        .abort              (cal_abort),
        .lead               (lead_sync),
        .outside            (outside_sync),
        .vc_high            (vc_high_sync),
        .room               (room),
        .room_up            (room_up),
        .room_down          (room_down),
        .write              (trim_write),
        .write_data         (trim_write_data),
        .balance_write      (balance_write),
        .balance_write_data (balance_write_data),
        .trim               (trim),
        .balance            (balance),
        .step_up            (cal_step_up),
        .step_down          (cal_step_down),
        .finish             (cal_finish),
        .restore            (cal_restore),
        .gated_next         (cal_gated),
        .arm_next           (cal_arm),
        .balancing          (cal_balancing),
        .balance_known      (balance_known),
        .done               (cal_done),
        .fail               (cal_fail),
        .count_sum          (cal_count)
    );

    lock_detect u_lock_detect (
        .clk      (clk),
        .rst_n    (reset_n),
        .enable   (watch),
        .outside  (outside_sync),
        .lock_in  (lock_in),
        .lock_out (lock_out),
        .locked   (locked),
        .losses   (losses)
    );

    standby #(
        .WAKE_WAIT (WAKE_WAIT)
    ) u_standby (
        .clk     (clk),
        .rst_n   (reset_n),
        .request (standby_request),
        .running (running),
        .busy    (cal_balancing || (cal_pending && !balance_known)),
        .asleep  (asleep),
        .waking  (waking),
        .enter   (standby_enter),
        .leave   (standby_leave),
        .woken   (woken)
    );

endmodule
