// Reset test of rx_logic: clocks run and every other input is unknown, then toggles; no output may be X or Z.
`timescale 1ns / 1ps

module logic_reset;
    logic clk_core = 1'b0, refclk = 1'b0, clk_byte = 1'b0, rst_n = 1'b0;
    logic [1:0] reg_addr;
    logic reg_write;
    logic [15:0] reg_wdata;
    logic [7:0] rxbyte;
    logic hit_p, hit_n;
    logic [15:0] reg_rdata, rx_data;
    logic lock, cal_fail, los, clk_word, sel, pfd_rst, cp_en, preset;
    logic [4:0] band;
    logic [1:0] boost;
    logic [46:0] outputs, unknown;
    logic checking = 1'b0;
    logic toggling = 1'b0;
    int seed = 7;

    rx_logic dut (.*);

    always #4 clk_core = ~clk_core;
    always #2 refclk = ~refclk;
    always #2.05 clk_byte = ~clk_byte;

    assign outputs = {reg_rdata, rx_data, lock, cal_fail, los, clk_word, sel, pfd_rst, cp_en, preset, band, boost};

    // INPUTS: unknown, or random on every core edge once toggling
    always @(posedge clk_core) begin
        if (toggling) begin
            reg_addr <= 2'($urandom(seed));
            reg_write <= 1'($urandom(seed));
            reg_wdata <= 16'($urandom(seed));
            rxbyte <= 8'($urandom(seed));
            hit_p <= 1'($urandom(seed));
            hit_n <= 1'($urandom(seed));
        end
    end

    always @(negedge clk_core) begin
        if (checking)
            for (int k = 0; k < 47; k++)
                if (outputs[k] === 1'bx || outputs[k] === 1'bz)
                    unknown[k] = 1'b1;
    end

    initial begin
        unknown = '0;
        {reg_addr, reg_write, reg_wdata, rxbyte, hit_p, hit_n} = 'x;
        // reset with unknown inputs; checked from the fourth core cycle on
        #32 checking = 1'b1;
        #400;
        // reset with toggling inputs
        toggling = 1'b1;
        #400;
        // released with the inputs still toggling
        rst_n = 1'b1;
        #4000;
        $display("reset_unknown_outputs = %0d", $countones(unknown));
        $finish;
    end
endmodule
