// =============================================================================
// reset_tb.sv  Unknown outputs of sbpll_ctrl after reset
// =============================================================================

`timescale 1ns / 1ps

module reset_tb;

    localparam real REF_HALF_NS = 20.0;
    localparam real FB_HALF_NS  = 13.3;
    localparam int  RESET_NS    = 200;
    localparam int  RUN_CYCLES  = 400;

    logic       ref_clk = 1'b0;
    logic       fb_clk  = 1'b0;
    logic       rst_n   = 1'b1;
    logic [3:0] reg_addr  = '0;
    logic [7:0] reg_wdata = '0;
    logic       reg_we = 1'b0, reg_re = 1'b0;
    logic       early = 1'b0, late = 1'b0, hold = 1'b0, duty_lo = 1'b0, duty_hi = 1'b0;

    logic [7:0] reg_rdata;
    logic [2:0] band;
    logic [3:0] div_p;
    logic       pump_en, preset, div_rst, arm, clear, duty_en, lock;

    sbpll_ctrl dut (.*);

    // -------------------------------------------------------------------------
    // Clocks
    // -------------------------------------------------------------------------

    always #(REF_HALF_NS) ref_clk = ~ref_clk;

    // The divider runs only while div_rst is low, as in the analog top
    always #(FB_HALF_NS) fb_clk = (div_rst === 1'b0) ? ~fb_clk : 1'b0;

    // -------------------------------------------------------------------------
    // Checks
    // -------------------------------------------------------------------------

    int checked = 0;
    int unknown = 0;

    task automatic check(input string when);
        checked++;
        if ($isunknown(reg_rdata) || $isunknown(band) || $isunknown(div_p) || $isunknown(pump_en) ||
            $isunknown(preset) || $isunknown(div_rst) || $isunknown(arm) || $isunknown(clear) ||
            $isunknown(duty_en) || $isunknown(lock)) begin
            unknown++;
            $display("UNKNOWN %s t=%0t reg_rdata=%b band=%b div_p=%b pump_en=%b preset=%b div_rst=%b arm=%b clear=%b duty_en=%b lock=%b",
                     when, $time, reg_rdata, band, div_p, pump_en, preset, div_rst, arm, clear, duty_en, lock);
        end
    endtask

    initial begin
        #1 rst_n = 1'b0;
        #1 check("in reset");
        #(RESET_NS - 2) check("in reset");

        @(negedge ref_clk) rst_n = 1'b1;
        repeat (RUN_CYCLES) begin
            @(posedge ref_clk);
            #1 check("after reset");
            reg_re   = 1'b1;
            reg_addr = (reg_addr == 4'd15) ? 4'd0 : reg_addr + 4'd1;
        end

        $display("RESET_TEST checked=%0d unknown=%0d", checked, unknown);
        $finish;
    end

endmodule
