// tb_logic: guphi_ctrl's self-checking bench, the loops closed around pll_model (Verilator
// --timing; benches/logic.tcl builds and runs it). Time in ps.
//
// Cases, in this order (each resets the DUT unless it says it goes on from the one before):
//   regs       register reset values (ID, the band table = BAND_ICP, the monitor's configuration),
//              read-only registers that ignore writes, an unmapped address, read back of writes.
//   lanes      mission mode: all 128 codes on lane 0 and the reverse on lane 1; sel and therm must
//              follow one cycle late: sel the Gray code of c[6:4], therm[i] = (i < c[3:0]) xor c[4].
//   lock_C_F   for each corner C (tt, ss, ff) and reference F (437.5, 500, 562.5 MHz): the search
//              ends unflagged with vc_pre high while it counts, the band is the nearest to 8 F at
//              the preset (or one as near within 2 counts of the search's resolution, 2/64), icp is
//              the table's code for it, vc_pre is low and lock high within 5000 reference cycles,
//              lol low, and the ring's mean frequency over 256 cycles after lock is 8 F within 0.1 %.
//   override   (goes on from lock_tt_500) band and pump overrides reach the outputs; a new table
//              code for the chosen band reaches icp; both undone.
//   monitor    (goes on) ph3 late by 2.0 ps and ph6 early by 1.5 ps, lane delays 7 ps and 3 ps, the
//              lanes read at code 0x25 against ph(2 + 2): each of the ten readings within the count's
//              quantisation (sample_tol: the sampling pattern of mon_clk against the ring, from the
//              discrepancy of 2^16 sample phases; a 1 ps error is 524 counts) of 65536 x 2 dt / T, the mean
//              register = the pairs' sum / 8, mon_en high during the sweep only, no error; the
//              multiplexer's b path 3 ps later than its a path (mux_skew_ps, 1500 counts of a count
//              read one way only), which the swapped count of each reading cancels; the selects
//              at the park code 4'hF on both, and mon_en low, before and after the sweep; no
//              reading flagged near a small ratio (MONNEAR 0), and MONRATIO (the reference cycles
//              over the last count's 2^16 samples) 8192 f_ring / f_mon within 2.
//   mon_near   (goes on) mon_clk at 6/26 of the ring (T_mon / (T/2) = 26/3 exactly): every
//              reading flagged near (MONNEAR 0x3ff), MONRATIO 4096 x 26/3 within 2; then mon_clk
//              back at its own 0.9191 GHz.
//   park       after reset: mon_sa = mon_sb = 4'hF and mon_en low.
//   restart    (goes on) a restart drops lock, raises vc_pre, and the loop locks again.
//   lol        (goes on) the reference jumps to 575 MHz (past the band's reach): lol high and lock
//              low; back at 500 MHz the loop locks again and lol stays high until cleared.
//   fail_low   tt, 8 fref at 0.75 of the slowest band: the search ends within its bound with
//              cal_fail, on band 15, no lock; cal_fail held until cleared.
//   fail_high  ss, 8 fref at 1.25 of the fastest band: cal_fail, band 0.
//   ring_dead  fb never toggles: cal_fail, band 0, a count of 0.
//   mon_dead   mon_clk never runs: the sweep ends with mon_err after its time-out.
//   force_en   the configuration's force bit runs mon_en outside a sweep.
// Every wait has a limit in reference cycles; a case that reaches it fails its check ("... within
// N cycles"). A watchdog on simulated time ends the run with a failure if a case never returns.
// Prints `ok`/`FAIL` a check, `case ...` lines, then `checks = N` and `failures = N`.
`timescale 1ps / 1fs
module tb_logic;
  import guphi_pkg::*;
`include "pll_tuning.svh"
`include "band_table.svh"

  localparam int LOCK_LIMIT = 5000;  // reference cycles from reset release to lock
  localparam int SEARCH_BOUND = STARTUP_CYCLES + BAND_TRIALS * (BAND_SETTLE_CYCLES + BAND_COUNT_CYCLES + 3) + 16;
  localparam int NSAMP = 1 << MON_SAMPLES_LOG2;
  localparam real WATCHDOG_PS = 4.0e9;

  logic        clk_ref, fb, mon_clk, mon_q, rst_n;
  logic [6:0]  lane0_code, lane1_code;
  logic        en, mon_en, lock, lol, vc_pre, cal_fail, reg_we;
  logic [3:0]  band, icp, mon_sa, mon_sb;
  logic [2:0]  l0_sel, l1_sel;
  logic [15:0] l0_therm, l1_therm, reg_wdata, reg_rdata;
  logic [4:0]  reg_addr;

  pll_model m (
      .clk_ref(clk_ref), .fb(fb), .mon_clk(mon_clk), .mon_q(mon_q), .en(en), .band(band),
      .icp(icp), .vc_pre(vc_pre), .l0_sel(l0_sel), .l0_therm(l0_therm), .l1_sel(l1_sel),
      .l1_therm(l1_therm), .mon_sa(mon_sa), .mon_sb(mon_sb), .mon_en(mon_en)
  );

  guphi_ctrl dut (
      .clk_ref(clk_ref), .rst_n(rst_n), .fb(fb), .mon_q(mon_q), .mon_clk(mon_clk),
      .lane0_code(lane0_code), .lane1_code(lane1_code), .en(en), .band(band), .icp(icp),
      .l0_sel(l0_sel), .l0_therm(l0_therm), .l1_sel(l1_sel), .l1_therm(l1_therm),
      .mon_sa(mon_sa), .mon_sb(mon_sb), .mon_en(mon_en), .lock(lock), .lol(lol),
      .vc_pre(vc_pre), .cal_fail(cal_fail), .reg_addr(reg_addr), .reg_wdata(reg_wdata),
      .reg_we(reg_we), .reg_rdata(reg_rdata)
  );

  int failures = 0;
  int checks = 0;
  string cname[3] = '{"tt", "ss", "ff"};
  real mon_ghz_of[3] = '{0.9191, 0.6009, 1.3434};  // mon_ring at tt, ss, ff (the monitor's header)

  task automatic check(input bit ok, input string what);
    checks++;
    if (ok) $display("ok   %s", what);
    else begin
      failures++;
      $display("FAIL %s", what);
    end
  endtask

  task automatic cycles(input int n);
    repeat (n) @(posedge clk_ref);
  endtask

  task automatic wr(input logic [4:0] a, input logic [15:0] d);
    @(negedge clk_ref);
    reg_addr  = a;
    reg_wdata = d;
    reg_we    = 1'b1;
    @(negedge clk_ref);
    reg_we    = 1'b0;
  endtask

  task automatic rd(input logic [4:0] a, output logic [15:0] d);
    @(negedge clk_ref);
    reg_addr = a;
    reg_we   = 1'b0;
    @(negedge clk_ref);
    d = reg_rdata;
  endtask

  task automatic do_reset();
    rst_n = 1'b0;
    #(20000.0);
    @(negedge clk_ref);
    rst_n = 1'b1;
  endtask

  // wait up to n reference cycles for a named condition; returns the cycles taken, or -1
  // (conditions: 0 lock, 1 search done, 2 lol, 3 sweep done)
  task automatic wait_for(input int what, input int n, output int took);
    took = -1;
    for (int k = 0; k < n; k++) begin
      @(posedge clk_ref);
      if ((what == 0 && lock) || (what == 1 && dut.search_done && !dut.search_busy && dut.u_seq.started) ||
          (what == 2 && lol) || (what == 3 && dut.sweep_done && !dut.sweep_busy)) begin
        took = k + 1;
        return;
      end
    end
  endtask

  function automatic int nearest_band(input int c, input real fmhz);
    real best, e, tgt;
    int  b;
    tgt  = 8.0 * fmhz * 1.0e-3;
    best = 1.0e9;
    b    = 0;
    for (int k = 0; k < 16; k++) begin
      e = F_MID_GHZ[c][k] / tgt - 1.0;
      if (e < 0.0) e = -e;
      if (e < best) begin
        best = e;
        b    = k;
      end
    end
    return b;
  endfunction

  function automatic real band_err(input int c, input int b, input real fmhz);
    real e;
    e = F_MID_GHZ[c][b] / (8.0 * fmhz * 1.0e-3) - 1.0;
    return (e < 0.0) ? -e : e;
  endfunction

  // The count's quantisation for a clock pair of frequency ratio r = f_ring / f_mon: NSAMP samples
  // at ring phases frac(n r); the XOR is high on two intervals of the ring's cycle, and any one
  // interval of width w holds N w + e of the samples with |e| at most N times the extreme
  // discrepancy of those phases, itself at most twice their star discrepancy D*: returns
  // ceil(4 N D*) + 2 (one count more for the window's start and one for its end).
  function automatic int sample_tol(input real r);
    real th[$];
    real dstar, a, b;
    for (int n = 0; n < NSAMP; n++) th.push_back(real'(n) * r - $floor(real'(n) * r));
    th.sort();
    dstar = 0.0;
    for (int k = 0; k < NSAMP; k++) begin
      a = real'(k + 1) / real'(NSAMP) - th[k];
      b = th[k] - real'(k) / real'(NSAMP);
      if (a > dstar) dstar = a;
      if (b > dstar) dstar = b;
    end
    return int'($ceil(4.0 * real'(NSAMP) * dstar)) + 2;
  endfunction

  // mean ring frequency over n reference cycles, as a ratio to 8 fref
  task automatic freq_ratio(input int n, output real r);
    real p0, p1;
    @(posedge clk_ref);
    p0 = m.phi_at($realtime);
    cycles(n);
    p1 = m.phi_at($realtime);
    r  = (p1 - p0) / (real'(N_DIV) * real'(n));
  endtask

  task automatic lock_case(input int c, input real fmhz, input bit quiet_reset);
    string nm;
    int took, bexp, pre_seen, n;
    real r, t0;
    logic [15:0] st;
    nm = $sformatf("lock_%s_%0.1f", cname[c], fmhz);
    m.corner    = c;
    m.fref_mhz  = fmhz;
    m.ring_dead = 1'b0;
    m.mon_ghz   = mon_ghz_of[c];
    if (!quiet_reset) do_reset();
    t0 = $realtime;
    // the search, with vc_pre high while it counts
    pre_seen = 0;
    took = -1;
    for (n = 0; n < SEARCH_BOUND; n++) begin
      @(posedge clk_ref);
      if (dut.search_busy && vc_pre) pre_seen = 1;
      if (dut.u_seq.state == 3'd3) begin
        took = n + 1;
        break;
      end
    end
    check(took > 0, $sformatf("%s: search ends within %0d cycles", nm, SEARCH_BOUND));
    check(pre_seen == 1, $sformatf("%s: vc_pre high during the search", nm));
    bexp = nearest_band(c, fmhz);
    check(band == 4'(bexp) || (band_err(c, band, fmhz) - band_err(c, bexp, fmhz) < 2.0 / 64.0),
          $sformatf("%s: band %0d (nearest %0d, %.2f %% and %.2f %% from 8 fref)", nm, band, bexp,
                    100.0 * band_err(c, band, fmhz), 100.0 * band_err(c, bexp, fmhz)));
    cycles(2);
    check(icp == dut.table_icp[4*band+:4] && icp == BAND_ICP[band],
          $sformatf("%s: icp %0d is the table's %0d", nm, icp, BAND_ICP[band]));
    check(!cal_fail, $sformatf("%s: no cal_fail", nm));
    wait_for(0, LOCK_LIMIT, took);
    check(took > 0, $sformatf("%s: lock within %0d cycles", nm, LOCK_LIMIT));
    check(!vc_pre && en, $sformatf("%s: vc_pre low, en high at lock", nm));
    $display("case %s: band %0d icp %0d, lock at %.3f us from reset release", nm, band, icp,
             ($realtime - t0) * 1.0e-6);
    freq_ratio(256, r);
    $display("case %s: phase error (fb less ref at the PFD) 256 cycles after lock %.3f ps", nm, m.err_ps);
    check(lock && !lol, $sformatf("%s: still locked 256 cycles on, no lol", nm));
    check((r - 1.0 < 1.0e-3) && (1.0 - r < 1.0e-3),
          $sformatf("%s: ring at 8 fref within 0.1 %% (ratio %.6f)", nm, r));
    rd(A_STATUS, st);
    check(st[0] == 1'b1 && st[3] == 1'b1 && st[2] == 1'b0 && st[12:10] == 3'd3,
          $sformatf("%s: status 0x%04h (lock, cal done, no fail, state 3)", nm, st));
  endtask

  task automatic fail_case(input string nm, input int c, input real fmhz, input bit dead,
                           input int bexp);
    int took;
    logic [15:0] st, cnt;
    m.corner    = c;
    m.fref_mhz  = fmhz;
    m.ring_dead = dead;
    do_reset();
    wait_for(1, SEARCH_BOUND, took);
    check(took > 0, $sformatf("%s: search ends within %0d cycles (took %0d)", nm, SEARCH_BOUND, took));
    cycles(3);
    check(cal_fail, $sformatf("%s: cal_fail set", nm));
    check(band == 4'(bexp), $sformatf("%s: band %0d, the nearest (%0d)", nm, band, bexp));
    rd(A_CALCOUNT, cnt);
    $display("case %s: band %0d, count %0d of %0d", nm, band, cnt, BAND_COUNT_CYCLES);
    if (dead) check(cnt == 16'd0, $sformatf("%s: count 0", nm));
    cycles(1500);
    check(!lock && cal_fail, $sformatf("%s: no lock, cal_fail held 1500 cycles on", nm));
    rd(A_STATUS, st);
    check(st[2] == 1'b1, $sformatf("%s: status shows cal_fail (0x%04h)", nm, st));
    wr(A_CTRL, 16'h0008);
    cycles(2);
    check(!cal_fail, $sformatf("%s: cal_fail cleared by the control register", nm));
    m.ring_dead = 1'b0;
  endtask

  initial begin
    logic [15:0] d, d2;
    int took, bad;
    int exp_cnt[10];
    int mon_tol;
    int swaps;
    logic [3:0] last_sa, last_sb;
    real cyc, dl, pl, pr;
    logic [15:0] res[10];
    int sum;
    rst_n      = 1'b1;
    lane0_code = 7'd0;
    lane1_code = 7'd0;
    reg_addr   = 5'd0;
    reg_wdata  = 16'd0;
    reg_we     = 1'b0;
    #(5000.0);

    // ---------------- regs
    do_reset();
    cycles(4);
    rd(A_ID, d);
    check(d == ID_VALUE, $sformatf("regs: ID 0x%04h", d));
    for (int r = 0; r < 4; r++) begin
      rd(A_TABLE0 + 5'(r), d);
      check(d == {BAND_ICP[4*r+3], BAND_ICP[4*r+2], BAND_ICP[4*r+1], BAND_ICP[4*r]},
            $sformatf("regs: table %0d resets to BAND_ICP (0x%04h)", r, d));
    end
    rd(A_MONCFG, d);
    check(d == 16'h0200, $sformatf("regs: monitor configuration resets to 0x0200 (0x%04h)", d));
    check(mon_sa == 4'hF && mon_sb == 4'hF && !mon_en,
          $sformatf("park: after reset the selects are parked (%h, %h) and mon_en low", mon_sa, mon_sb));
    rd(A_OVERRIDE, d);
    check(d == 16'h0000, $sformatf("regs: override resets to 0 (0x%04h)", d));
    wr(A_ID, 16'h1234);
    rd(A_ID, d);
    check(d == ID_VALUE, "regs: ID ignores a write");
    wr(5'h0c, 16'hbeef);
    rd(5'h0c, d);
    check(d == 16'h0000, "regs: an unmapped address reads 0 after a write");
    rd(A_CTRL, d);
    check(d == 16'h0000, "regs: control reads 0");
    for (int r = 0; r < 4; r++) wr(A_TABLE0 + 5'(r), 16'ha5c3 ^ 16'(r * 16'h1111));
    for (int r = 0; r < 4; r++) begin
      rd(A_TABLE0 + 5'(r), d);
      check(d == (16'ha5c3 ^ 16'(r * 16'h1111)), $sformatf("regs: table %0d reads back its write (0x%04h)", r, d));
    end
    for (int r = 0; r < 4; r++)
      wr(A_TABLE0 + 5'(r), {BAND_ICP[4*r+3], BAND_ICP[4*r+2], BAND_ICP[4*r+1], BAND_ICP[4*r]});
    wr(A_MONCFG, 16'h1745);
    rd(A_MONCFG, d);
    check(d == 16'h1745, $sformatf("regs: monitor configuration reads back 0x1745 (0x%04h)", d));
    cycles(2);
    check(mon_en == 1'b1, "force_en: mon_en high with the force bit");
    wr(A_MONCFG, 16'h0200);
    cycles(2);
    check(mon_en == 1'b0, "force_en: mon_en low without it");

    // ---------------- lanes
    bad = 0;
    for (int c = 0; c < 128; c++) begin
      @(negedge clk_ref);
      lane0_code = 7'(c);
      lane1_code = 7'(127 - c);
      @(posedge clk_ref);
      @(negedge clk_ref);
      for (int k = 0; k < 2; k++) begin
        int cc, sg, m;
        logic [15:0] want;
        cc = k == 0 ? c : 127 - c;
        sg = cc >> 4;
        m  = cc & 15;
        for (int i = 0; i < 16; i++) want[i] = (i < m) != ((sg & 1) == 1);
        if ((k == 0 ? l0_sel : l1_sel) != 3'(sg ^ (sg >> 1)) || (k == 0 ? l0_therm : l1_therm) != want) bad++;
      end
      // known answers: 0x25 (segment 2, even: Gray 3'b011, five legs on the odd phase) and 0x15
      // (segment 1, odd: Gray 3'b001, the legs other than 0..4 on the odd phase)
      if (c == 37 && (l0_sel != 3'b011 || l0_therm != 16'h001f)) bad++;
      if (c == 21 && (l0_sel != 3'b001 || l0_therm != 16'hffe0)) bad++;
    end
    check(bad == 0, $sformatf("lanes: 128 codes passed through (%0d wrong)", bad));
    lane0_code = 7'd0;
    lane1_code = 7'h7f;

    // ---------------- lock at each corner and both ends of the reference range
    for (int c = 0; c < 3; c++) begin
      lock_case(c, 437.5, 1'b0);
      lock_case(c, 562.5, 1'b0);
      lock_case(c, 500.0, 1'b0);
    end
    lock_case(0, 500.0, 1'b0);

    // ---------------- override (tt 500, locked)
    wr(A_OVERRIDE, 16'h1319);
    cycles(2);
    check(band == 4'd9 && icp == 4'd3, $sformatf("override: band %0d icp %0d (9, 3)", band, icp));
    wr(A_OVERRIDE, 16'h0000);
    cycles(2);
    rd(A_TABLE0 + 5'(band >> 2), d);
    d2 = d;
    d[4*band[1:0]+:4] = ~d[4*band[1:0]+:4];
    wr(A_TABLE0 + 5'(band >> 2), d);
    cycles(2);
    check(icp == ~4'(BAND_ICP[band]), $sformatf("override: icp follows the table (%0d)", icp));
    wr(A_TABLE0 + 5'(band >> 2), d2);
    cycles(2);
    check(icp == BAND_ICP[band], "override: table restored");
    rd(A_BAND, d);
    check(d[3:0] == band && d[7:4] == icp, $sformatf("override: band register 0x%04h", d));
    wait_for(0, LOCK_LIMIT, took);
    check(took > 0, "override: locked again");

    // ---------------- monitor (tt 500, locked)
    m.spacing_ps[3] = 2.0;
    m.spacing_ps[6] = -1.5;
    m.lane_ps[0]    = 7.0;
    m.lane_ps[1]    = 3.0;
    m.mux_skew_ps   = 3.0;
    wr(A_MONCFG, 16'h0225);
    check(mon_sa == 4'hF && mon_sb == 4'hF && !mon_en, "monitor: selects parked (4'hF) and mon_en low before the sweep");
    $display("case monitor: phase error at the sweep's start %.4f ps", m.err_ps);
    wr(A_CTRL, 16'h0002);
    cycles(3);
    check(mon_en && dut.sweep_busy, "monitor: mon_en high, sweep running");
    swaps = 0;
    last_sa = mon_sa;
    last_sb = mon_sb;
    took = -1;
    for (int n = 0; n < 1200000; n++) begin
      @(posedge clk_ref);
      if (mon_sa == last_sb && mon_sb == last_sa && mon_sa != mon_sb) swaps++;
      last_sa = mon_sa;
      last_sb = mon_sb;
      if (dut.sweep_done && !dut.sweep_busy) begin
        took = n + 1;
        break;
      end
    end
    check(took > 0, $sformatf("monitor: sweep ends within 1200000 cycles (took %0d)", took));
    check(swaps == 10, $sformatf("monitor: each of the ten pairs read both ways (%0d swaps of a and b)", swaps));
    cycles(2);
    check(!mon_en, "monitor: mon_en low after the sweep");
    check(mon_sa == 4'hF && mon_sb == 4'hF, $sformatf("monitor: selects parked after the sweep (%h, %h)", mon_sa, mon_sb));
    $display("case monitor: phase error at the sweep's end %.4f ps", m.err_ps);
    rd(A_STATUS, d);
    check(d[6] == 1'b1 && d[7] == 1'b0 && d[5] == 1'b0, $sformatf("monitor: status done, no error (0x%04h)", d));
    cyc = 8.0 * m.fref_mhz * 1.0e-6;
    mon_tol = sample_tol(8.0 * m.fref_mhz * 1.0e-3 / m.mon_ghz);
    $display("case monitor: ring / mon_clk = %.5f, the count's quantisation %0d counts (%.4f ps)",
             8.0 * m.fref_mhz * 1.0e-3 / m.mon_ghz, mon_tol, real'(mon_tol) / 65536.0 / 2.0 / cyc);
    sum = 0;
    for (int k = 0; k < 8; k++) begin
      dl = 0.125 + (m.spacing_ps[(k+1)%8] - m.spacing_ps[k]) * cyc;
      exp_cnt[k] = int'(65536.0 * 2.0 * dl);
    end
    for (int l = 0; l < 2; l++) begin
      pl = (2.0 + 5.0 / 16.0) / 8.0 + m.lane_ps[l] * cyc;
      pr = 4.0 / 8.0 + m.spacing_ps[4] * cyc;
      dl = pr - pl;
      dl = dl - $floor(dl);
      if (dl > 0.5) dl = 1.0 - dl;
      exp_cnt[8+l] = int'(65536.0 * 2.0 * dl);
    end
    for (int k = 0; k < 10; k++) begin
      rd(A_MONRES0 + 5'(k), res[k]);
      if (k < 8) sum += int'(res[k]);
      check(int'(res[k]) - exp_cnt[k] <= mon_tol && exp_cnt[k] - int'(res[k]) <= mon_tol,
            $sformatf("monitor: reading %0d = %0d, expected %0d +- %0d (error %0d counts, %.4f ps)",
                      k, res[k], exp_cnt[k], mon_tol, int'(res[k]) - exp_cnt[k],
                      real'(int'(res[k]) - exp_cnt[k]) / 65536.0 / 2.0 / cyc));
    end
    rd(A_MONMEAN, d);
    check(int'(d) == sum / 8, $sformatf("monitor: mean %0d = sum / 8 (%0d)", d, sum / 8));
    rd(A_MONNEAR, d);
    check(d == 16'h0000, $sformatf("monitor: no reading near a small ratio (MONNEAR 0x%04h)", d));
    rd(A_MONRATIO, d);
    pr = 8192.0 * 8.0 * m.fref_mhz * 1.0e-3 / m.mon_ghz;
    check(real'(d) > pr - 2.0 && real'(d) < pr + 2.0,
          $sformatf("monitor: MONRATIO %0d, 8192 f_ring / f_mon = %.2f", d, pr));
    for (int k = 0; k < 8; k++) m.spacing_ps[k] = 0.0;
    m.mux_skew_ps = 0.0;

    // ---------------- mon_near (tt 500, locked): T_mon / (T/2) = 26/3 exactly
    m.mon_ghz = 2.0 * 8.0 * m.fref_mhz * 1.0e-3 * 3.0 / 26.0;
    wr(A_CTRL, 16'h0002);
    cycles(3);
    check(dut.sweep_busy, "mon_near: sweep running");
    wait_for(3, 1200000, took);
    check(took > 0, $sformatf("mon_near: sweep ends within 1200000 cycles (took %0d)", took));
    rd(A_STATUS, d);
    check(d[6] == 1'b1 && d[7] == 1'b0, $sformatf("mon_near: status done, no error (0x%04h)", d));
    rd(A_MONNEAR, d);
    check(d == 16'h03ff, $sformatf("mon_near: every reading flagged near (MONNEAR 0x%04h)", d));
    rd(A_MONRATIO, d);
    pr = 4096.0 * 26.0 / 3.0;
    check(real'(d) > pr - 2.0 && real'(d) < pr + 2.0, $sformatf("mon_near: MONRATIO %0d, 4096 x 26/3 = %.2f", d, pr));
    m.mon_ghz = mon_ghz_of[0];

    // ---------------- restart (tt 500)
    wr(A_CTRL, 16'h0001);
    cycles(3);
    check(vc_pre && !lock, "restart: vc_pre high, lock low");
    lock_case(0, 500.0, 1'b1);

    // ---------------- loss of lock (tt 500, locked)
    m.fref_mhz = 575.0;
    wait_for(2, 3000, took);
    check(took > 0, $sformatf("lol: lol within 3000 cycles of the jump to 575 MHz (took %0d)", took));
    check(!lock, "lol: lock low");
    m.fref_mhz = 500.0;
    wait_for(0, LOCK_LIMIT, took);
    check(took > 0, $sformatf("lol: locks again at 500 MHz (took %0d)", took));
    check(lol, "lol: lol held after the loop locks again");
    rd(A_STATUS, d);
    check(d[1] == 1'b1, "lol: status shows lol");
    wr(A_CTRL, 16'h0004);
    cycles(2);
    check(!lol && lock, "lol: cleared by the control register, lock stays");

    // ---------------- calibration that cannot succeed
    fail_case("fail_low", 0, 0.75 * F_MID_GHZ[0][15] * 125.0, 1'b0, 15);
    fail_case("fail_high", 1, 1.25 * F_MID_GHZ[1][0] * 125.0, 1'b0, 0);
    fail_case("ring_dead", 0, 500.0, 1'b1, 0);

    // ---------------- monitor clock dead
    m.corner   = 0;
    m.fref_mhz = 500.0;
    do_reset();
    cycles(4);  // the register block leaves reset two reference edges after rst_n
    m.mon_dead = 1'b1;
    wr(A_CTRL, 16'h0002);
    wait_for(3, (1 << MON_TIMEOUT_LOG2) + 1000, took);
    check(took > 0, $sformatf("mon_dead: sweep ends within %0d cycles", (1 << MON_TIMEOUT_LOG2) + 1000));
    rd(A_STATUS, d);
    check(d[7] == 1'b1, $sformatf("mon_dead: status shows mon_err (0x%04h)", d));
    m.mon_dead = 1'b0;

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #(WATCHDOG_PS);
    $display("FAIL watchdog: the bench did not end within %.0f us of simulated time", WATCHDOG_PS * 1.0e-6);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures + 1);
    $finish;
  end
endmodule
