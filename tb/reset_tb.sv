`timescale 1ns/1ps

// Unknown outputs of pll_ctrl after reset, with every input unknown before it.
module reset_tb;

  logic       ref_clk, rst_n, wr, cnt_ck;
  logic [3:0] addr;
  logic [7:0] wdata;
  logic [2:0] cnt_lsb;

  logic [7:0] rdata;
  logic [4:0] band, ndiv;
  logic [3:0] icp;
  logic [2:0] ta_gain;
  logic [1:0] pre_sel;
  logic       cnt_en, cnt_clr, pd, ldo_en, kick, ta_en, pfd_rst, pre_en, div_rst;
  logic       locked, lol, cal_done, cal_fail;

  pll_ctrl dut (.*);

  localparam int OUTPUTS = 19;

  logic [OUTPUTS-1:0] unknown_seen;
  integer             unknown_count, i;

  function automatic logic [OUTPUTS-1:0] unknown_now();
    unknown_now = {$isunknown(rdata), $isunknown(cnt_en), $isunknown(cnt_clr), $isunknown(pd),
                   $isunknown(ldo_en), $isunknown(kick), $isunknown(band), $isunknown(ta_en),
                   $isunknown(ta_gain), $isunknown(icp), $isunknown(pfd_rst), $isunknown(pre_en),
                   $isunknown(pre_sel), $isunknown(ndiv), $isunknown(div_rst), $isunknown(locked),
                   $isunknown(lol), $isunknown(cal_done), $isunknown(cal_fail)};
  endfunction

  // Clocks start only once reset is applied
  logic clocks_on = 1'b0;

  always #10 if (clocks_on) ref_clk = ~ref_clk;
  always #2.5 if (clocks_on) cnt_ck = cnt_en ? ~cnt_ck : 1'b0;

  initial begin
    ref_clk = 1'bx;
    rst_n   = 1'bx;
    wr      = 1'bx;
    cnt_ck  = 1'bx;
    addr    = 'x;
    wdata   = 'x;
    cnt_lsb = 'x;
    unknown_seen = '0;
    #100;

    // Reset with inputs driven
    rst_n   = 1'b0;
    #5;
    ref_clk = 1'b0;
    cnt_ck  = 1'b0;
    wr      = 1'b0;
    addr    = 4'h0;
    wdata   = 8'h00;
    cnt_lsb = 3'd0;
    clocks_on = 1'b1;
    #200;
    unknown_seen = unknown_seen | unknown_now();

    // Release and watch every register address
    @(negedge ref_clk) rst_n = 1'b1;
    for (i = 0; i < 3000; i = i + 1) begin
      @(negedge ref_clk) addr = 4'(i);
      #1 unknown_seen = unknown_seen | unknown_now();
    end

    unknown_count = 0;
    for (i = 0; i < OUTPUTS; i = i + 1)
      unknown_count = unknown_count + unknown_seen[i];
    $display("reset_unknown_outputs = %0d", unknown_count);
    $finish;
  end

endmodule
