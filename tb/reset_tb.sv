`timescale 1ns / 1ps

module reset_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       lead = 1'b0;
    logic       outside = 1'b0;
    logic       vc_high = 1'b0;
    logic       vc_low = 1'b0;
    logic       bus_sel = 1'b0;
    logic       bus_write = 1'b0;
    logic [3:0] bus_addr = 4'h0;
    logic [7:0] bus_wdata = 8'h00;

    logic [2:0] band_a;
    logic [2:0] band_b;
    logic       run;
    logic [3:0] trim;
    logic [5:0] balance;
    logic       cal;
    logic       pump_en;
    logic       preset;
    logic       clear;
    logic       gated;
    logic       cmp_arm;
    logic       bias_en;
    logic       locked;
    logic       cal_fail;
    logic [7:0] bus_rdata;

    logic [32:0] outputs;
    logic [32:0] unknown;
    int          unknowns;

    abaskew_logic dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .lead      (lead),
        .outside   (outside),
        .vc_high   (vc_high),
        .vc_low    (vc_low),
        .band_a    (band_a),
        .band_b    (band_b),
        .run       (run),
        .trim      (trim),
        .balance   (balance),
        .cal       (cal),
        .pump_en   (pump_en),
        .preset    (preset),
        .clear     (clear),
        .gated     (gated),
        .cmp_arm   (cmp_arm),
        .bias_en   (bias_en),
        .locked    (locked),
        .cal_fail  (cal_fail),
        .bus_sel   (bus_sel),
        .bus_write (bus_write),
        .bus_addr  (bus_addr),
        .bus_wdata (bus_wdata),
        .bus_rdata (bus_rdata)
    );

    always #1 clk = !clk;

    assign outputs = {band_a, band_b, run, trim, balance, cal, pump_en, preset, clear, gated, cmp_arm,
                      bias_en, locked, cal_fail, bus_rdata};

    // every output bit that is ever unknown at a sample counts once
    task automatic sample();
        for (int i = 0; i < $bits(outputs); i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                unknown[i] = 1'b1;
    endtask

    task automatic sample_cycles(input int cycles);
        repeat (cycles) begin
            @(posedge clk);
            #0.5 sample();
            bus_addr = bus_addr + 4'h1;
            #0.5 sample();
        end
    endtask

    initial begin
        unknown = '0;

        // held in reset with the clock running
        sample_cycles(4);

        // released, then started so that the outputs move
        rst_n = 1'b1;
        sample_cycles(4);
        @(negedge clk);
        bus_sel   = 1'b1;
        bus_write = 1'b1;
        bus_addr  = 4'h0;
        bus_wdata = 8'h13;
        @(negedge clk);
        bus_sel   = 1'b0;
        bus_write = 1'b0;
        sample_cycles(30);

        // asserted between edges, sampled at once
        #0.3 rst_n = 1'b0;
        #0.01 sample();
        sample_cycles(3);
        rst_n = 1'b1;
        sample_cycles(6);

        unknowns = 0;
        for (int i = 0; i < $bits(unknown); i++)
            unknowns += unknown[i];
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
