module standby #(
    parameter int WAKE_WAIT = 3
) (
    input  logic clk,
    input  logic rst_n,
    input  logic request,
    input  logic running,
    input  logic busy,
    input  logic asleep,
    input  logic waking,
    output logic enter,
    output logic leave,
    output logic woken
);

    localparam logic [2:0] WAKE_LAST = 3'(WAKE_WAIT - 1);

    logic [2:0] wake_count;

    // a request during the cold start waits for tracking, and one during a
    // balance search, or before the first one that a calibration asked for,
    // waits for its end
    assign enter = request && (running || waking) && !busy;
    assign leave = asleep && !request;
    assign woken = waking && wake_count == WAKE_LAST;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            wake_count <= '0;
        else if (!waking)
            wake_count <= '0;
        else if (wake_count != WAKE_LAST)
            wake_count <= wake_count + 3'd1;
    end

endmodule
