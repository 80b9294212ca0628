// tb_reset: guphi_ctrl's outputs after reset, in Icarus (benches/reset.tcl builds and runs it).
// Time in ps. Two cases, each on its own guphi_ctrl, every flop of both starting unknown; the
// inputs sit at valid levels (lane codes 0x15 and 0x6a, mon_q 0, the register port idle at
// address 0).
//   clocks running (dut): clk_ref runs from the start at 500 MHz; fb at 500 MHz (a quarter period
//     after it) while en is high, held low while it is low (the ring stopped, as the logic bench's
//     model has it, so the fb domain takes its reset in the power-up wait); mon_clk at 0.9191 GHz
//     (mon_ring at tt) while mon_en is high, held low while it is low, as mon_ring gives it (so
//     the monitor's domain sees no reset edge). rst_n is high at first, low from 3 ns to 43 ns
//     (an asynchronous reset with clk_ref running), then high. Checked
//     at 40 ns (in reset), at 243 ns (100 reference cycles after the release, the start-up
//     sequence running) and at 443 ns (200 cycles after it: the watchdog, held in reset through
//     the wait's first 160 cycles, released and its flag taken from cycle 168).
//   clk_ref stopped through reset (dut_s): rst_n_s low from 3 ns; clk_ref_s, fb_s and mon_clk_s
//     stopped (low) from the start (mon_clk_s then runs only while mon_en_s is high), so that no
//     register has taken its reset: checked at 40 ns, in reset with every clock still stopped
//     (the outputs forced by rst_n itself). The clocks then
//     start at 50 ns as in the first case, rst_n_s stays low for 10 more reference cycles (the
//     registers take their reset) and rises at 70 ns; checked again at 270 ns.
// fb's watchdog (rtl/fb_watch.sv) has two flops on fb with no reset: in Icarus they are unknown
// until fb's second edge after en rises and then hold the ping; the sequence reads only its
// clk_ref side, so no output takes an unknown from them (the first case reads state 2, no kick, at
// 443 ns: a probe by hand, 2026-12-23, not kept).
// Prints `unknown: PORT at WHEN = VALUE` for each port with an unknown bit at a check, then
// `unknown_outputs = N`, N the number of ports unknown at any check of either case (15 ports).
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
  // the second case's DUT: its clocks stopped through the start of its reset
  logic        clk_ref_s = 1'b0, fb_s = 1'b0, mon_clk_s = 1'b0, rst_n_s = 1'b1, run_s = 1'b0;
  wire         en_s, mon_en_s, lock_s, lol_s, vc_pre_s, cal_fail_s;
  wire  [3:0]  band_s, icp_s, mon_sa_s, mon_sb_s;
  wire  [2:0]  l0_sel_s, l1_sel_s;
  wire  [15:0] l0_therm_s, l1_therm_s, reg_rdata_s;

  guphi_ctrl dut (
      .clk_ref(clk_ref), .rst_n(rst_n), .fb(fb), .mon_q(mon_q), .mon_clk(mon_clk),
      .lane0_code(lane0_code), .lane1_code(lane1_code), .en(en), .band(band), .icp(icp),
      .l0_sel(l0_sel), .l0_therm(l0_therm), .l1_sel(l1_sel), .l1_therm(l1_therm),
      .mon_sa(mon_sa), .mon_sb(mon_sb), .mon_en(mon_en), .lock(lock), .lol(lol),
      .vc_pre(vc_pre), .cal_fail(cal_fail), .reg_addr(reg_addr), .reg_wdata(reg_wdata),
      .reg_we(reg_we), .reg_rdata(reg_rdata)
  );

  guphi_ctrl dut_s (
      .clk_ref(clk_ref_s), .rst_n(rst_n_s), .fb(fb_s), .mon_q(mon_q), .mon_clk(mon_clk_s),
      .lane0_code(lane0_code), .lane1_code(lane1_code), .en(en_s), .band(band_s), .icp(icp_s),
      .l0_sel(l0_sel_s), .l0_therm(l0_therm_s), .l1_sel(l1_sel_s), .l1_therm(l1_therm_s),
      .mon_sa(mon_sa_s), .mon_sb(mon_sb_s), .mon_en(mon_en_s), .lock(lock_s), .lol(lol_s),
      .vc_pre(vc_pre_s), .cal_fail(cal_fail_s), .reg_addr(reg_addr), .reg_wdata(reg_wdata),
      .reg_we(reg_we), .reg_rdata(reg_rdata_s)
  );

  // the second case's clocks: stopped (low) until run_s, then as the first case's
  always #1000 if (run_s) clk_ref_s = ~clk_ref_s;
  always #1000 if (run_s) fb_s = ~fb_s;
  always #544 mon_clk_s = (run_s && mon_en_s) ? ~mon_clk_s : 1'b0;

  always #1000 clk_ref = ~clk_ref;
  initial begin
    #500;
    forever #1000 fb = en ? ~fb : 1'b0;  // the ring runs once en is high (the logic bench's model)
  end
  // mon_clk as mon_ring gives it: running only while mon_en is high (en low holds sclk low)
  always #544 mon_clk = mon_en ? ~mon_clk : 1'b0;  // 1088 ps: 0.9191 GHz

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

  task automatic look_s(input string when);
    `define LOOK(i, sig) if ($isunknown(sig)) begin bad[i] = 1'b1; $display("unknown: %s at %s = %b", `"sig`", when, sig); end
    `LOOK(0, en_s)
    `LOOK(1, band_s)
    `LOOK(2, icp_s)
    `LOOK(3, l0_sel_s)
    `LOOK(4, l0_therm_s)
    `LOOK(5, l1_sel_s)
    `LOOK(6, l1_therm_s)
    `LOOK(7, mon_sa_s)
    `LOOK(8, mon_sb_s)
    `LOOK(9, mon_en_s)
    `LOOK(10, lock_s)
    `LOOK(11, lol_s)
    `LOOK(12, vc_pre_s)
    `LOOK(13, cal_fail_s)
    `LOOK(14, reg_rdata_s)
    `undef LOOK
  endtask

  // the second case: rst_n_s low from 3 ns, the clocks stopped until 50 ns, rst_n_s high at 70 ns
  initial begin
    #3000 rst_n_s = 1'b0;
    #37000 look_s("40 ns (in reset, clk_ref stopped)");
    #10000 run_s = 1'b1;
    #20000 rst_n_s = 1'b1;
    #200000 look_s("270 ns (after a reset begun with clk_ref stopped)");
  end

  initial begin
    int n;
    for (int i = 0; i < 15; i++) bad[i] = 1'b0;
    #3000 rst_n = 1'b0;
    #37000 look("40 ns (in reset)");
    #3000 rst_n = 1'b1;
    #200000 look("243 ns (after reset)");
    #200000 look("443 ns (200 cycles after the release: the watchdog's flag taken)");
    n = 0;
    for (int i = 0; i < 15; i++) n += bad[i];
    $display("checked_outputs = 15");
    $display("unknown_outputs = %0d", n);
    $finish;
  end
endmodule
