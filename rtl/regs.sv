module regs (
    input  logic       clk,
    input  logic       rst_n,

    input  logic       bus_sel,
    input  logic       bus_write,
    input  logic [3:0] bus_addr,
    input  logic [7:0] bus_wdata,
    output logic [7:0] bus_rdata,

    output logic       enable,
    output logic       gated_mode,
    output logic       hold_mode,
    output logic       standby,
    output logic       cal_enable,
    output logic       cal_start,
    output logic       band_write,
    output logic [2:0] band_write_a,
    output logic [2:0] band_write_b,
    output logic       trim_write,
    output logic [3:0] trim_write_data,
    output logic       balance_write,
    output logic [5:0] balance_data,
    output logic [7:0] lock_in,
    output logic [7:0] lock_out,

    input  logic       locked,
    input  logic       cal_fail,
    input  logic       cal_done,
    input  logic       searching,
    input  logic [3:0] state,
    input  logic       cal_pending,
    input  logic [2:0] band_a,
    input  logic [2:0] band_b,
    input  logic [3:0] trim,
    input  logic [5:0] balance,
    input  logic [7:0] losses,
    input  logic [7:0] cal_count
);

    localparam logic [3:0] ADDR_CONTROL   = 4'h0;
    localparam logic [3:0] ADDR_STATUS    = 4'h1;
    localparam logic [3:0] ADDR_BAND      = 4'h2;
    localparam logic [3:0] ADDR_TRIM      = 4'h3;
    localparam logic [3:0] ADDR_LOCK_IN   = 4'h4;
    localparam logic [3:0] ADDR_LOCK_OUT  = 4'h5;
    localparam logic [3:0] ADDR_LOSSES    = 4'h6;
    localparam logic [3:0] ADDR_CAL_COUNT = 4'h7;
    localparam logic [3:0] ADDR_BALANCE   = 4'h8;

    logic       write;
    logic [4:0] control;
    logic [7:0] balance_extended;

    assign write = bus_sel && bus_write;

    // the balance reads back sign-extended
    assign balance_extended = {{2{balance[5]}}, balance};

    assign enable     = control[0];
    assign gated_mode = control[1];
    assign hold_mode  = control[2];
    assign standby    = control[3];
    assign cal_enable = control[4];

    // strobes to the band walk, the trims and the calibration request
    assign cal_start       = write && bus_addr == ADDR_CONTROL && bus_wdata[5];
    assign band_write      = write && bus_addr == ADDR_BAND;
    assign band_write_a    = bus_wdata[2:0];
    assign band_write_b    = bus_wdata[6:4];
    assign trim_write      = write && bus_addr == ADDR_TRIM;
    assign trim_write_data = bus_wdata[3:0];
    assign balance_write   = write && bus_addr == ADDR_BALANCE;
    assign balance_data    = bus_wdata[5:0];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            control  <= '0;
            lock_in  <= 8'd4;
            lock_out <= 8'd4;
        end else if (write) begin
            case (bus_addr)
                ADDR_CONTROL:  control  <= bus_wdata[4:0];
                ADDR_LOCK_IN:  lock_in  <= bus_wdata;
                ADDR_LOCK_OUT: lock_out <= bus_wdata;
                default: ;
            endcase
        end
    end

    // read data is combinational from the address
    always_comb begin
        case (bus_addr)
            ADDR_CONTROL:   bus_rdata = {2'b00, cal_pending, control};
            ADDR_STATUS:    bus_rdata = {state, searching, cal_done, cal_fail, locked};
            ADDR_BAND:      bus_rdata = {1'b0, band_b, 1'b0, band_a};
            ADDR_TRIM:      bus_rdata = {4'h0, trim};
            ADDR_LOCK_IN:   bus_rdata = lock_in;
            ADDR_LOCK_OUT:  bus_rdata = lock_out;
            ADDR_LOSSES:    bus_rdata = losses;
            ADDR_CAL_COUNT: bus_rdata = cal_count;
            ADDR_BALANCE:   bus_rdata = balance_extended;
            default:        bus_rdata = 8'h00;
        endcase
    end

endmodule
