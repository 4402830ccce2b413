module lock_detect (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       outside,
    input  logic [7:0] lock_in,
    input  logic [7:0] lock_out,
    output logic       locked,
    output logic [7:0] losses
);

    logic [7:0] run_length;
    logic [7:0] limit;
    logic       against;
    logic       flip;

    // a limit of zero acts as one
    always_comb begin
        limit = locked ? lock_out : lock_in;
        if (limit == 8'd0)
            limit = 8'd1;
        against = locked ? outside : !outside;
        flip = against && ({1'b0, run_length} + 9'd1 >= {1'b0, limit});
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            locked     <= 1'b0;
            run_length <= '0;
            losses     <= '0;
        end else if (!enable) begin
            locked     <= 1'b0;
            run_length <= '0;
        end else if (!against) begin
            run_length <= '0;
        end else if (flip) begin
            locked     <= !locked;
            run_length <= '0;
            if (locked && losses != 8'hff)
                losses <= losses + 8'd1;
        end else begin
            run_length <= run_length + 8'd1;
        end
    end

endmodule
