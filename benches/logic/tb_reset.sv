// tb_reset: guphi_ctrl's outputs after reset, in Icarus (benches/reset.tcl builds and runs it).
// Time in ps.
//
// All three clocks run from the start: clk_ref at 500 MHz, fb at 500 MHz (a quarter period after
// it), mon_clk at 0.9191 GHz (mon_ring at tt); the inputs sit at valid levels (lane codes 0x15 and
// 0x6a, mon_q 0, the register port idle at address 0). Every flop starts unknown. rst_n is high at
// first, low from 3 ns to 43 ns (an asynchronous reset with the clocks running), then high.
// Each output port of guphi_ctrl is checked for x or z bits twice: at 40 ns (in reset) and at
// 243 ns (100 reference cycles after the release, the start-up sequence running).
// Prints `unknown: PORT at WHEN = VALUE` for each port with an unknown bit at a check, then
// `unknown_outputs = N`, N the number of ports unknown at either check (15 ports in all).
`timescale 1ps / 1fs
module tb_reset;
  logic        clk_ref = 1'b0, fb = 1'b0, mon_clk = 1'b0, mon_q = 1'b0, rst_n = 1'b1;
  logic [6:0]  lane0_code = 7'h15, lane1_code = 7'h6a;
  logic [4:0]  reg_addr = 5'd0;
  logic [15:0] reg_wdata = 16'd0;
  logic        reg_we = 1'b0;
  wire         en, mon_en, lock, lol, vc_pre, cal_fail;
  wire  [3:0]  band, icp, mon_sa, mon_sb;
  wire  [2:0]  l0_sel, l1_sel;
  wire  [15:0] l0_therm, l1_therm, reg_rdata;

  guphi_ctrl dut (
      .clk_ref(clk_ref), .rst_n(rst_n), .fb(fb), .mon_q(mon_q), .mon_clk(mon_clk),
      .lane0_code(lane0_code), .lane1_code(lane1_code), .en(en), .band(band), .icp(icp),
      .l0_sel(l0_sel), .l0_therm(l0_therm), .l1_sel(l1_sel), .l1_therm(l1_therm),
      .mon_sa(mon_sa), .mon_sb(mon_sb), .mon_en(mon_en), .lock(lock), .lol(lol),
      .vc_pre(vc_pre), .cal_fail(cal_fail), .reg_addr(reg_addr), .reg_wdata(reg_wdata),
      .reg_we(reg_we), .reg_rdata(reg_rdata)
  );

  always #1000 clk_ref = ~clk_ref;
  initial begin
    #500;
    forever #1000 fb = ~fb;
  end
  always #544 mon_clk = ~mon_clk;  // 1088 ps: 0.9191 GHz

  bit bad [15];

  task automatic look(input string when);
    `define LOOK(i, sig) if ($isunknown(sig)) begin bad[i] = 1'b1; $display("unknown: %s at %s = %b", `"sig`", when, sig); end
    `LOOK(0, en)
    `LOOK(1, band)
    `LOOK(2, icp)
    `LOOK(3, l0_sel)
    `LOOK(4, l0_therm)
    `LOOK(5, l1_sel)
    `LOOK(6, l1_therm)
    `LOOK(7, mon_sa)
    `LOOK(8, mon_sb)
    `LOOK(9, mon_en)
    `LOOK(10, lock)
    `LOOK(11, lol)
    `LOOK(12, vc_pre)
    `LOOK(13, cal_fail)
    `LOOK(14, reg_rdata)
    `undef LOOK
  endtask

  initial begin
    int n;
    for (int i = 0; i < 15; i++) bad[i] = 1'b0;
    #3000 rst_n = 1'b0;
    #37000 look("40 ns (in reset)");
    #3000 rst_n = 1'b1;
    #200000 look("243 ns (after reset)");
    n = 0;
    for (int i = 0; i < 15; i++) n += bad[i];
    $display("checked_outputs = 15");
    $display("unknown_outputs = %0d", n);
    $finish;
  end
endmodule
