// tb_logic: guphi_ctrl's self-checking bench, the loops closed around pll_model (Verilator
// --timing; benches/logic.tcl builds and runs it). Time in ps.
//
// Cases, in this order (each resets the DUT unless it says it goes on from the one before):
//   regs       register reset values (ID, the band table = BAND_ICP, the monitor's configuration,
//              MONSPAN and MONSTEP, STATUS 0x0700, BAND 0x0048 and RING 0 in the power-up wait),
//              read-only registers that ignore writes (ID, MONCIDX, RING), read back of writes.
//   lanes      mission mode: all 128 codes on lane 0 and the reverse on lane 1; sel and therm must
//              follow one cycle late (two across a segment boundary, where the lanes must not have
//              arrived after one): sel the Gray code of c[6:4], therm[i] = (i < c[3:0]) xor c[4].
//   slew_*     (rtl/lane_slew.sv) mission mode, both lanes at once: jumps of 64 both ways (the tie:
//              up, also across 127 -> 0), 127 -> 0 and 0 -> 127 (one step), 13 across the wrap both
//              ways, 40 both ways, 63 both ways, a write that turns a slew (20 cycles up, then 15
//              down; 20 down, then 47 up across 127), a write mid-slew at the tie from the present
//              code (one lane going on up, the other turning from down to up): each cycle's code and
//              pin state the bench's own step toward the code written, the arrival at exactly the
//              cycle computed from the rule (the distance d plus the segment boundaries crossed,
//              each two cycles), then held; then 3000 cycles of random targets.
//   slew_watch (the whole run) every cycle out of reset: each lane's pins change by at most one pin
//              a cycle: a leg pin with the code one step, or a select pin alone with the code held
//              at a boundary code 16k; the pins always a code's own or a boundary's middle state (the
//              select of 16k - 1 with the legs of 16k, code 16k at the lane); the code and state the
//              bench's own step toward the target of the cycle before, the shorter way (64 up), a
//              boundary through its middle state (up: the leg, then the select; down: the select,
//              then the leg); each request of a lane reading's count (every sweep, every
//              sweep over codes) with the lane at the sweep's code, still for MON_SETTLE_CYCLES - 1
//              cycles (mon_after_dead runs with the mission codes 64 from the sweep's, the longest
//              slew); a lane's pins count as a select in the counts' settle check while selected.
//   search_*   a band_search of its own (u_bs, on clk_ref) whose fb count the bench scripts: each
//              trial's count is set exactly (bands up to c count np + 8 (c - b), bands above c
//              nf - 8 (b - c - 1)): counts 64 +- 5 pass and 64 +- 6 (CAL_TOL_COUNTS = 5, written out)
//              are flagged, whichever band is chosen; a tie of the two bracketing bands takes the
//              faster, one count off the tie either way takes the nearer; every trial slow counts
//              band 0 (the fifth trial), every trial fast gives band 15.
//   detect_*   a lock_detect of its own (u_ld), fb scripted one edge a cycle: a one-count step
//              during acquisition (LOCK_TOL = 1) still locks after 6 windows (192 cycles), a two-count
//              step restarts the run at its window's end (lock at 256 cycles, not 192); locked,
//              slips of +2 then +1 more (3 in all) and, after a new acquisition, -2 then -1: lol at
//              the third count and not before (LOL_TOL = 2); a reference loss flag: lock low, lol and
//              ref_loss set, both cleared by lol_clr.
//   icp_cols   the pump code by the search's final count (band_table.svh's columns): searches from
//              reset on the model at fref set to bring a band's count to ICP_N_FAST, ICP_N_FAST - 1,
//              ICP_N_SLOW + 1 and ICP_N_SLOW (both sides of both bounds; the first search that ends
//              on each count): icp the register table's code through the trials, then the column's
//              code for the band and count (want_icp), BAND and CALCOUNT read back; a changed
//              register-table code reaches icp in the middle column only, and restored.
//   lock_C_F   for each corner C (tt, ss, ff) and reference F (437.5, 500, 562.5 MHz): the search
//              ends unflagged with vc_pre high while it counts, the band is the search's pick at
//              the preset from the model's frequencies (of the two bands that bracket 8 F, the one
//              whose count is nearer 64, a tie the faster; either only where the two are within 2
//              counts of a tie, or the faster within one count of 64, the count's resolution), icp is
//              the table's code for it and its count (want_icp), vc_pre is low and lock high within 5000 reference cycles,
//              lol low, and the ring's mean frequency over 256 cycles after lock is 8 F within 0.1 %.
//   override   (goes on from lock_tt_500) band and pump overrides reach the outputs; a new table
//              code for the chosen band reaches icp where the count takes the middle column (and
//              not in a count column); both undone.
//   monitor    (goes on) ph3 late by 2.0 ps, ph4 late by 2.5 ps and ph6 early by 1.5 ps; ph4
//              high 3 ps longer than half a cycle and ph0 1 ps shorter (their falling edges move);
//              lane delays 7 ps and -15 ps, lane 0 high 6 ps longer than half a cycle and lane 1
//              4 ps shorter; the lanes read at code 0x25 against ph(2 + 2) = ph4 and ph0 (lane 0's
//              rising edge leads ph4's by 48.2 ps, lane 1's by 70.2 ps): each of the twelve results
//              within the count's quantisation (sample_tol: the sampling pattern of mon_clk against
//              the ring, from the discrepancy of 2^16 sample phases; a 1 ps error is 524 counts; one
//              count more for MONLANE, its mean of two rounded; 2 x sample_tol + 3 for MONEDGE, the
//              sum of three readings) of 65536 times the XOR's high share of the cycle for a pair,
//              of 131072 times the lane's lead on the mean of ph4 and ph0 - T/2 for MONLANE, each
//              lead the mean of the rising and falling edges' (the mid-points of the high times),
//              and of 131072 times the time by which the lane's rising edge precedes the mean of
//              ph4's and ph0's rising edges (ph0's less T/2) for MONEDGE (rtl/mon_sweep.sv); (R0 + T/2 - R1)
//              / 2 of the XOR's shares against ph4 and ph0 within a count of the mean of the
//              edges' lead (the model's own arithmetic); each lane's mean told from its first
//              reading alone by more than 4 tolerances (ph4's unequal phase), and its rising edge
//              from the mean of its edges by more than 4 of MONEDGE's (2.5 ps, 1310 counts, each
//              lane its own sign: the unequal high times), the mean register = the pairs' sum / 8,
//              mon_en high during the sweep only, no error; the multiplexer's b path 3 ps later
//              than its a path (mux_skew_ps, 1500 counts of a count read one way only), which the
//              swapped count of each reading cancels (18 readings, 36 counts); the selects at the
//              park code 4'hF on both, and mon_en low, before and after the sweep; no reading
//              flagged near a small ratio (MONNEAR 0), and MONRATIO (the reference cycles over the
//              last count's 2^16 samples) 8192 f_ring / f_mon within 2.
//   mon_near   (goes on) mon_clk at 6/26 of the ring (T_mon / (T/2) = 26/3 exactly): every
//              result flagged near (MONNEAR 0xfff), MONRATIO 4096 x 26/3 within 2; then mon_clk
//              back at its own 0.9191 GHz.
//   park       after reset: mon_sa = mon_sb = 4'hF and mon_en low.
//   restart    (goes on) a restart while locked drops lock, raises vc_pre, no lol, and the loop
//              locks again.
//   lol        (goes on) the reference jumps to 575 MHz (past the band's reach): lol high and lock
//              low; back at 500 MHz the loop locks again and lol stays high until cleared.
//   mon_dead   (goes on) mon_clk never runs: the sweep ends with mon_err after its time-out; then
//              mon_clk runs again and a second sweep (the monitor case's spacings and lane delays)
//              must read right, and no count of it may be one begun before its selects settled:
//              each of the 36 counts that ends must have taken its request at least 50 ns after the
//              selects (or mon_en) last changed (also checked in the monitor case).
//   mon_reset  (goes on) a logic reset in the middle of a count on request 01 of a lane reading,
//              mon_clk stopped before rst_n falls and running again only 1 ns after the next
//              sweep's first request: the sweep after it (mon_after_reset, the monitor case's
//              spacings) must read right, no count of it begun before its selects (the count
//              begun before the reset is never credited: the monitor domain's reset at each start).
//   mon_stale  (goes on) mon_clk stops in the middle of a count on request 01 of a lane reading; three
//              sweeps time out with mon_err (requests 01, 11, 10); the fourth asks 01 again, and
//              mon_clk runs again 1 ns after that request: the fourth must read right (the monitor
//              case's checks), no count of it begun before its selects (the count begun 786.6 us
//              before them is dropped by the domain's reset, never credited).
//   mon_cfg    (goes on) MONCFG written in the middle of a sweep (code 0x00 -> 0x20 during lane 0's
//              swapped count of R0): the write refused, MONCFG holds 0x0200 and STATUS.cfg_refused is
//              set, no mon_err; lane 0's MONLANE0 and MONEDGE0 read code 0's 32768 (no spacings);
//              a write after the sweep is taken.
//   mon_codes  (goes on) two sweeps over codes (CTRL.CODES), software's loop on the register port
//              (STATUS.code_ready, MONCODE, MONCIDX, CODE_ACK): lane 0 alone at 0x14..0x1f (stride
//              1; its reference ph3, then ph4 from 0x18), then both lanes at 0x76, 0x79, 0x7c, 0x7f,
//              0x02 (stride 3; ph1, then ph2 from 0x79; the codes wrap past 127; lane 0 there
//              without errors, its extremes then within tol of 0), each code with a phase error of
//              its own in the model (lane_code_ps), the ring's phases, high times and the
//              multiplexer's skew unequal as in the monitor case: each reading handed out is its
//              code's deviation from the line through the first code (1024 counts a code) within 4
//              quantisations + 4; each lane's largest step, largest and least deviation (a negative
//              and a positive step, a positive and a negative deviation) value and code through
//              MONSTEP.xsel and MONX; every count begun after its selects settled; MONLANE0 and 1
//              untouched; lane 1's last reading never taken: mon_err after the time-out, mon_en
//              low; the sweep's time, and the full sweep's (128 codes on both lanes).
//   slip       (goes on) the divider drops 2 fb cycles while locked: no lol over 300 cycles; a
//              restart, lock, then it drops 4: lol within 100 cycles, and the loop locks again with
//              lol held. In the loop the drift is not the count of dropped cycles: the PFD pumps up
//              through the gap and the ring wins back some of them (3 dropped came out as a drift
//              of -2, then -1, in the model), and while fb leads the reference the crossing reads
//              one count more; so the exact thresholds are pinned by detect_* (scripted counts).
//   fb_stop    (goes on) fb stops while locked (the ring dead): lol within 20 cycles.
//   ref_stop   a new lock; the reference stops while locked: lock low and lol high within 200 ns
//              (the fb-domain watchdog, while every clk_ref flop is still); the reference runs
//              again: lol held, STATUS shows ref_loss, the loop locks again, LOL_CLR clears both.
//   fail_low   tt, 8 fref at 0.75 of the slowest band: the search ends within its bound with
//              cal_fail, on band 15, no lock; cal_fail held until cleared; RING 0 (the ring ran: no
//              kick, no ring_dead; in fail_high too).
//   fail_high  ss, 8 fref at 1.25 of the fastest band: cal_fail, band 0.
//   force_en   (in regs) the configuration's force bit runs mon_en outside a sweep.
//   seq_ref    tt 500, a start undisturbed: the search's band and count (the reference of the cases
//              below), a power-up wait of 192 cycles all on band 8 with no search running, every
//              count cycle on the search's own band, lock, the ring at 8 fref within 0.1 %.
//   refstop_*  tt 500, the reference stopped for 372 ns in band 4's count and at 16 times from
//              cycle 10 to 500 after the release of reset (the power-up wait, every part of the
//              search's trials): 20 cycles after it runs again STATUS shows lol and ref_loss (a
//              stop in the wait's first FB_HOLD_CYCLES, cycles 10 and 100, where the fb domain is
//              held in reset: nothing latched, the start as undisturbed, no lol at lock); the
//              search ends on the undisturbed band, its count within one of the undisturbed count,
//              no cal_fail; lock, the ring at 8 fref within 0.1 %; lol and ref_loss held at lock,
//              LOL_CLR clears both.
//   fb_stale_* tt 500, the fb domain (its clock stopped in reset with en low) put at a stale state
//              in reset: the watchdog's flag set, or its count one short of the flag with the fb
//              count's source at 77; no lol output in the power-up wait, nothing latched, the start
//              as undisturbed, no lol at lock.
//   ovr_*      tt 500, OVERRIDE written during the sequence: ovr_search forces band 7 at the
//              search's first trial and releases it at its last trial's start, ovr_wait forces band
//              9 in the power-up wait and holds it through the search; each trial must count the band
//              the search chose to try (all 256 count cycles), the power-up wait run on band 8, the
//              search end on the undisturbed band and count, no cal_fail; ovr_wait: the override
//              reaches band and icp once the loop is free (state 3), and released, the search's band;
//              lock, the ring at 8 fref within 0.1 %.
//   restart_*  tt 500, RESTART written in the search's first, second and fourth trials (cycles 210,
//              300, 480 after the release of reset) and once locked: the search under way stops (no
//              search running in the power-up wait), the wait lasts 192 cycles all on band 8 (as
//              from reset), one new search of four trials ends on the undisturbed band and count,
//              no cal_fail, no lol; lock, the ring at 8 fref within 0.1 %.
//   kick_*     tt 500, the model's ring latched at its first start (latch_starts 1: fb flat until en
//              has been low for kick_hold_ps, 5 ns, and rises again); kick_start_stale also sets the
//              fb domain's watchdog flag in reset (that domain never resets while fb is dead): fb seen
//              dead at the wait's cycle 168 (FB_HOLD_CYCLES + WATCH_MASK_CYCLES; 169 cycles of wait),
//              no search before, one kick with en low for exactly KICK_CYCLES (4) on band 8, a whole
//              wait again (192 cycles on band 8, no search running), the ring running, one search of
//              four trials on the undisturbed band and count, no cal_fail, lock, the ring at 8 fref
//              within 0.1 %, RING 0x0004 (one kick), no lol output at any time, no lol or ref_loss.
//   ring_dead  tt 500, the model's ring_dead (f = 0 whatever en does); ring_stuck: a ring latched at
//              every start (latch_starts 1000) with the watchdog flag set in reset: RING_RETRIES (2)
//              kicks, en low 4 cycles each on band 8, then state 5 with cal_fail at the third wait's
//              cycle 168 (518 cycles after the release of reset, +- 1), no search ever run, en and
//              vc_pre high, band 8, RING 0x000b (ring_dead, fb quiet, two kicks), STATUS with
//              cal_fail and state 5 and no lol, ref_loss or cal_done, no lol output; held 1500
//              cycles with no more kicks; FAIL_CLR clears cal_fail and ring_dead. ring_stuck goes
//              on with a ring that the next kick starts: RESTART from state 5 gives one kick (the
//              count cleared), a wait of 169 + 192 cycles, the undisturbed search, lock, RING 0x0004.
//   die_*      tt 500, the ring falls into its latch state while running: die_wait at the wait's
//              cycle 100 (the fb domain held), die_trial 20 cycles into the second trial's count:
//              the kick at the wait's cycle 168 (69 cycles on) or within FB_QUIET_CYCLES + 6 of the
//              death, the search under way stopped, one kick of 4 cycles on band 8 that starts the
//              ring, a whole wait on band 8 with no search, one search of four trials on the
//              undisturbed band and count, no cal_fail or lol, lock, RING 0x0004.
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
  // simulated time for the whole run: seven sweeps of 18 readings (about 2.6 ms each at tt 500),
  // three timed out (0.26 ms each), two sweeps over codes (about 4.7 ms) and the rest (about 2 ms)
  localparam real WATCHDOG_PS = 40.0e9;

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

  // ---- a band_search and a lock_detect of their own, on clk_ref, their fb counts scripted
  logic               s_rst_n = 1'b0, s_start = 1'b0, s_en = 1'b0, s_lol_clr = 1'b0, s_lost = 1'b0;
  logic [FBCNT_W-1:0] s_fb_bs = '0, s_fb_ld = '0;
  logic               s_busy, s_done, s_fail, s_lock, s_lol, s_loss;
  logic [3:0]         s_band;
  logic [FBCNT_W-1:0] s_count;
  int                 s_cnt[16];
  int                 s_slip = 0;

  band_search u_bs (
      .clk(clk_ref), .rst_n(s_rst_n), .start(s_start), .stop(1'b0), .lost(1'b0), .fbcnt(s_fb_bs), .busy(s_busy),
      .done(s_done), .fail(s_fail), .band(s_band), .count(s_count)
  );
  lock_detect u_ld (
      .clk(clk_ref), .rst_n(s_rst_n), .enable(s_en), .fbcnt(s_fb_ld), .lol_clr(s_lol_clr),
      .ref_lost(s_lost), .lock(s_lock), .lol(s_lol), .ref_loss(s_loss)
  );
  // a trial's whole count lands on fbcnt in the first cycle of its count window (state 2, S_COUNT)
  always @(negedge clk_ref) begin
    if (u_bs.state == 3'd2 && u_bs.timer == '0) s_fb_bs <= s_fb_bs + FBCNT_W'(s_cnt[u_bs.code]);
    s_fb_ld <= s_fb_ld + FBCNT_W'(1 + s_slip);
    s_slip  = 0;
  end

  // every count that mon_count ends during a sweep must have begun (its request taken: req_seen
  // changes) at least SETTLE_MIN_PS after the selects or mon_en last changed (the sweep waits
  // MON_SETTLE_CYCLES, 64 ns at 500 MHz); the model's multiplexer settles at once, so a count begun
  // too early reads right here and only this timing shows it
  localparam real SETTLE_MIN_PS = 50000.0;
  real t_sel = 0.0, t_req = 0.0, settle_min_ps = 1.0e30;
  int  counts_done = 0, unsettled = 0;
  always @(mon_sa or mon_sb or posedge mon_en) t_sel = $realtime;
  always @(dut.u_count.req_seen) t_req = $realtime;
  // a count ends when mon_count's flush ends (flushing high before the edge that changes ack);
  // an acknowledge that no count made (the monitor domain's reset answer) is not a count
  bit was_flushing = 1'b0;
  always @(negedge mon_clk) was_flushing = dut.u_count.flushing;
  always @(dut.u_count.ack) begin
    if (dut.sweep_busy && was_flushing) begin
      counts_done++;
      if (t_req - t_sel < settle_min_ps) settle_min_ps = t_req - t_sel;
      if (t_req - t_sel < SETTLE_MIN_PS) unsettled++;
    end
  end
  // a lane's pins count as a select of the count while the lane is selected (8: lane 0, 9: lane 1),
  // so a lane still moving to the sweep's code when its count begins shows here too
  always @(l0_sel or l0_therm) if (mon_sa == 4'd8 || mon_sb == 4'd8) t_sel = $realtime;
  always @(l1_sel or l1_therm) if (mon_sa == 4'd9 || mon_sb == 4'd9) t_sel = $realtime;

  // The lanes' slew, watched through the whole run (rtl/lane_slew.sv), 2 ps after each clk_ref
  // falling edge (the bench's writes at that edge or 1 ps after it made, every flop settled). While
  // rst_n is high at
  // both samples (a reset forces the pins to code 0 at once: the outputs' reset):
  //   pins     from one sample to the next at most one pin changes: a leg pin, with the code the
  //            pins stand for moving by 1 (mod 128), or a select pin, with the code held at a
  //            boundary code 16k; the pins are a code's own or a boundary's middle state
  //            (pin_state): slew_pin_bad
  //   step     the code and pin state are the bench's own step (slew_ref) toward the lane's target
  //            as it stood at the sample before (dut.code0, dut.code1: the port, or the sweep's
  //            code), and hold once equal (where the clk_ref domain was out of reset at the earlier
  //            sample): slew_step_bad
  //   sweep    at each request of a count of a lane reading (u_sweep.ev_req with a lane override
  //            set) the lane read stands at the sweep's code (dut.mon_ovr_code) and has not moved
  //            for MON_SETTLE_CYCLES - 1 cycles: slew_req_bad, of slew_reqs such requests
  // slew_moves and slew_bounds count the cycles in which a lane's code moved, and in which a select
  // pin changed (a boundary's second step), so that the checks are not empty.
  int slew_pin_bad = 0, slew_step_bad = 0, slew_req_bad = 0, slew_reqs = 0, slew_moves = 0, slew_bounds = 0;
  int slew_still[2] = '{0, 0};
  bit slew_valid = 1'b0;
  logic [2:0]  slew_psel[2];
  logic [15:0] slew_pleg[2];
  int          slew_pcode[2], slew_ptgt[2], slew_pst[2];
  bit          slew_prst;

  // a lane's pin state at code c (the code its pins stand for): 0 at c's own select, 1 at a
  // boundary's middle state (c = 16k with the select of c - 1), -1 for any other select
  function automatic int pin_state(input logic [2:0] sel, input int c);
    int sg, sb;
    sg = c >> 4;
    sb = ((c + 127) % 128) >> 4;
    if (sel == 3'(sg ^ (sg >> 1))) return 0;
    if (c % 16 == 0 && sel == 3'(sb ^ (sb >> 1))) return 1;
    return -1;
  endfunction

  // the bench's own step of the slew from code p (pin state m) toward t: the shorter way, 64 up,
  // none when there; a segment boundary in two steps through its middle state (up from 16k - 1:
  // the legs of 16k first, then the select; down from 16k: the select of 16k - 1 first, then the
  // legs); from the middle state the select (up, or there) or the legs (down). Returns the next
  // code + 128 x its pin state.
  function automatic int slew_ref(input int p, input int m, input int t);
    int up;
    up = (t - p + 128) % 128;
    if (m == 1) return (up <= 64) ? p : (p + 127) % 128;
    if (up == 0) return p;
    if (up <= 64) return (p + 1) % 128 + ((p % 16 == 15) ? 128 : 0);
    return (p % 16 == 0) ? p + 128 : (p + 127) % 128;
  endfunction

  always @(negedge clk_ref) begin
    logic [2:0]  sl[2];
    logic [15:0] lg[2];
    int          c[2], t[2], st[2], nl, ns, dc;
    #2;
    sl[0] = l0_sel;
    lg[0] = l0_therm;
    sl[1] = l1_sel;
    lg[1] = l1_therm;
    t[0]  = int'(dut.code0);
    t[1]  = int'(dut.code1);
    for (int l = 0; l < 2; l++) begin
      c[l]  = m.lane_code(sl[l], lg[l]) % 128;
      st[l] = pin_state(sl[l], c[l]);
    end
    if (rst_n && slew_valid) begin
      for (int l = 0; l < 2; l++) begin
        nl = $countones(lg[l] ^ slew_pleg[l]);
        ns = $countones(sl[l] ^ slew_psel[l]);
        dc = (c[l] - slew_pcode[l] + 128) % 128;
        if (nl + ns > 1 || st[l] < 0 || (ns == 1 && !(dc == 0 && c[l] % 16 == 0)) ||
            (nl == 1 && !(dc == 1 || dc == 127)) || (nl == 0 && ns == 0 && dc != 0)) begin
          if (slew_pin_bad < 10)
            $display("FAIL slew: lane %0d pins %b %h -> %b %h (code %0d -> %0d) at %.1f ns", l, slew_psel[l],
                     slew_pleg[l], sl[l], lg[l], slew_pcode[l], c[l], $realtime * 1.0e-3);
          slew_pin_bad++;
        end
        if (slew_prst && c[l] + 128 * st[l] != slew_ref(slew_pcode[l], slew_pst[l], slew_ptgt[l])) begin
          if (slew_step_bad < 10)
            $display("FAIL slew: lane %0d code %0d (state %0d) -> %0d (state %0d) toward %0d (want %0d) at %.1f ns", l,
                     slew_pcode[l], slew_pst[l], c[l], st[l], slew_ptgt[l], slew_ref(slew_pcode[l], slew_pst[l], slew_ptgt[l]),
                     $realtime * 1.0e-3);
          slew_step_bad++;
        end
        if (dc != 0) slew_moves++;
        if (ns != 0) slew_bounds++;
        slew_still[l] = (dc != 0 || nl != 0 || ns != 0) ? 0 : slew_still[l] + 1;
      end
      if (dut.u_sweep.ev_req && dut.u_sweep.lane_on) begin
        int ln;
        ln = int'(dut.u_sweep.ln);
        slew_reqs++;
        if (c[ln] != int'(dut.mon_ovr_code) || slew_still[ln] < MON_SETTLE_CYCLES - 1) begin
          if (slew_req_bad < 10)
            $display("FAIL slew: a count of lane %0d requested at code %0d (the sweep's %0d), still %0d cycles, at %.1f ns",
                     ln, c[ln], dut.mon_ovr_code, slew_still[ln], $realtime * 1.0e-3);
          slew_req_bad++;
        end
      end
    end else begin
      slew_still = '{0, 0};
    end
    slew_valid = rst_n;
    slew_prst  = rst_n && dut.rst_ref_n;
    for (int l = 0; l < 2; l++) begin
      slew_psel[l]  = sl[l];
      slew_pleg[l]  = lg[l];
      slew_pcode[l] = c[l];
      slew_pst[l]   = st[l];
      slew_ptgt[l]  = t[l];
    end
  end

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

  // the search's pick from the model's frequencies at the preset: returns the band the search's
  // rule takes (of the two that bracket 8 fref, the nearer in count, a tie the faster) and, in alt,
  // the other candidate where a count's resolution (one count, the crossing) could move the pick
  // (alt = -1 where it cannot)
  task automatic search_pick(input int c, input real fmhz, output int pick, output int alt);
    real cnt[16];
    int  cf;
    real ep, ef;
    for (int b = 0; b < 16; b++) cnt[b] = 64.0 * F_MID_GHZ[c][b] / (8.0 * fmhz * 1.0e-3);
    cf = -1;
    for (int b = 0; b < 16; b++) if (cnt[b] >= 64.0) cf = b;
    alt = -1;
    if (cf < 0) begin
      pick = 0;
      return;
    end
    if (cf == 15) begin
      pick = 15;
      return;
    end
    ep   = cnt[cf] - 64.0;
    ef   = 64.0 - cnt[cf+1];
    pick = (ep <= ef) ? cf : cf + 1;
    if ((ep - ef < 2.0 && ef - ep < 2.0) || ep < 1.0 || ef < 1.0) alt = (pick == cf) ? cf + 1 : cf;
  endtask

  // a scripted search: bands 0..c count np + 8 (c - b), bands above c count nf - 8 (b - c - 1)
  // (c = -1: every band slow, c = 15: every band fast)
  task automatic search_case(input string nm, input int c, input int np, input int nf,
                             input int xband, input int xcount, input bit xfail);
    int took;
    for (int b = 0; b < 16; b++) begin
      s_cnt[b] = (b <= c) ? np + 8 * (c - b) : nf - 8 * (b - c - 1);
      if (s_cnt[b] < 0) s_cnt[b] = 0;
    end
    @(negedge clk_ref);
    s_start = 1'b1;
    @(negedge clk_ref);
    s_start = 1'b0;
    took = -1;
    for (int k = 0; k < BAND_TRIALS * (BAND_SETTLE_CYCLES + BAND_COUNT_CYCLES + 3) + 8; k++) begin
      @(posedge clk_ref);
      if (s_done && !s_busy) begin
        took = k + 1;
        break;
      end
    end
    #1;
    check(took > 0 && s_band == 4'(xband) && int'(s_count) == xcount && s_fail == xfail,
          $sformatf("%s: band %0d count %0d fail %0d (want %0d, %0d, %0d; %0d cycles)", nm, s_band,
                    s_count, s_fail, xband, xcount, xfail, took));
  endtask

  // the scripted lock_detect: enable low for 4 cycles, then high; lock's cycle after enable, or -1
  task automatic detect_acquire(input int step_at, input int step, input int limit,
                                output int took);
    @(negedge clk_ref);
    s_en = 1'b0;
    cycles(4);
    @(negedge clk_ref);
    s_en = 1'b1;
    took = -1;
    for (int k = 0; k < limit; k++) begin
      @(posedge clk_ref);
      if (k == step_at) s_slip = step;
      if (s_lock) begin
        took = k + 1;
        break;
      end
    end
  endtask

  // ---- the lanes' slew in mission mode (rtl/lane_slew.sv): lanes at a0, a1, then b0, b1 written at
  // once (sample 0); with w > 0, c0, c1 written w cycles later (mid-slew). Each cycle's code (the
  // pins read 1 ps after clk_ref's falling edge) and pin state must be the bench's own step
  // (slew_ref) from the cycle before toward the code written, and each lane must arrive at its last
  // code, at its own pins, at exactly sample x0 (x1), then hold there (140 cycles in all)
  task automatic slew_case(input string nm, input int a0, input int a1, input int b0, input int b1,
                           input int w, input int c0, input int c1, input int x0, input int x1);
    int p[2], pm[2], tg[2], fin[2], got[2], gm[2], arr[2], bad;
    @(negedge clk_ref);
    lane0_code = 7'(a0);
    lane1_code = 7'(a1);
    cycles(70);
    @(negedge clk_ref);
    #1;
    p[0] = m.lane_code(l0_sel, l0_therm) % 128;
    p[1] = m.lane_code(l1_sel, l1_therm) % 128;
    pm[0] = pin_state(l0_sel, p[0]);
    pm[1] = pin_state(l1_sel, p[1]);
    check(p[0] == a0 && p[1] == a1 && pm[0] == 0 && pm[1] == 0 && dut.u_slew0.arrived && dut.u_slew1.arrived,
          $sformatf("%s: lanes at %0d, %0d before the write (%0d, %0d)", nm, a0, a1, p[0], p[1]));
    lane0_code = 7'(b0);
    lane1_code = 7'(b1);
    tg  = '{b0, b1};
    fin = (w > 0) ? '{c0, c1} : '{b0, b1};
    arr = '{-1, -1};
    bad = 0;
    for (int k = 1; k <= 140; k++) begin
      @(negedge clk_ref);
      #1;
      got[0] = m.lane_code(l0_sel, l0_therm) % 128;
      got[1] = m.lane_code(l1_sel, l1_therm) % 128;
      gm[0] = pin_state(l0_sel, got[0]);
      gm[1] = pin_state(l1_sel, got[1]);
      for (int l = 0; l < 2; l++) begin
        if (got[l] + 128 * gm[l] != slew_ref(p[l], pm[l], tg[l])) begin
          if (bad < 4) $display("FAIL %s: lane %0d sample %0d code %0d (state %0d) after %0d (state %0d) toward %0d", nm, l, k,
                                got[l], gm[l], p[l], pm[l], tg[l]);
          bad++;
        end
        if (arr[l] < 0 && tg[l] == fin[l] && got[l] == fin[l] && gm[l] == 0) arr[l] = k;
        p[l] = got[l];
        pm[l] = gm[l];
      end
      if (k == w) begin
        lane0_code = 7'(c0);
        lane1_code = 7'(c1);
        tg = '{c0, c1};
      end
    end
    if (w > 0)
      check(bad == 0 && arr[0] == x0 && arr[1] == x1,
            $sformatf("%s: %0d -> %0d then %0d at cycle %0d, %0d -> %0d then %0d: one code a cycle, arrived at cycles %0d, %0d (want %0d, %0d; %0d steps wrong)",
                      nm, a0, b0, c0, w, a1, b1, c1, arr[0], arr[1], x0, x1, bad));
    else
      check(bad == 0 && arr[0] == x0 && arr[1] == x1,
            $sformatf("%s: %0d -> %0d and %0d -> %0d one code a cycle, arrived at cycles %0d, %0d (want %0d, %0d; %0d steps wrong)",
                      nm, a0, b0, a1, b1, arr[0], arr[1], x0, x1, bad));
    check(dut.u_slew0.arrived && dut.u_slew1.arrived, $sformatf("%s: both lanes arrived", nm));
  endtask

  // targets changed at random (both lanes, each cycle with probability 1/3, any code) for n cycles:
  // the watch (slew_step_bad, slew_pin_bad) checks every cycle; then both lanes reach a last code
  task automatic slew_random(input string nm, input int n);
    int moves0, p0, p1;
    moves0 = slew_moves;
    for (int k = 0; k < n; k++) begin
      @(negedge clk_ref);
      if ($urandom_range(2) == 0) lane0_code = 7'($urandom_range(127));
      if ($urandom_range(2) == 0) lane1_code = 7'($urandom_range(127));
    end
    @(negedge clk_ref);
    lane0_code = 7'h33;
    lane1_code = 7'h4c;
    cycles(66);
    @(negedge clk_ref);
    #1;
    p0 = m.lane_code(l0_sel, l0_therm) % 128;
    p1 = m.lane_code(l1_sel, l1_therm) % 128;
    check(p0 == 8'h33 && p1 == 8'h4c && slew_moves - moves0 > n,
          $sformatf("%s: %0d cycles of random targets (%0d lane moves), then at 0x33, 0x4c within 66 cycles (%0d, %0d)", nm, n,
                    slew_moves - moves0, p0, p1));
  endtask

  // a distance in cycles folded to [0, 1/2]: what the XOR of two clocks that far apart reads
  function automatic real fold(input real x);
    real y;
    y = x - $floor(x);
    return (y > 0.5) ? 1.0 - y : y;
  endfunction

  // a lead in cycles taken to [0, 1)
  function automatic real ahead(input real x);
    return x - $floor(x);
  endfunction

  // the share of a cycle where the XOR of two clocks is high: clock a rises at phase pa (cycles)
  // and is high for ha of the cycle, b at pb for hb; the two high arcs' overlap on the circle taken
  // exactly (each arc against the other shifted by -1, 0, +1 cycle)
  function automatic real xor_share(input real pa, input real ha, input real pb, input real hb);
    real a0, b0, ov, lo, hi;
    a0 = pa - $floor(pa);
    b0 = pb - $floor(pb);
    ov = 0.0;
    for (int k = -1; k <= 1; k++) begin
      lo = (a0 > b0 + real'(k)) ? a0 : b0 + real'(k);
      hi = (a0 + ha < b0 + hb + real'(k)) ? a0 + ha : b0 + hb + real'(k);
      if (hi > lo) ov += hi - lo;
    end
    return ha + hb - 2.0 * ov;
  endfunction

  // the twelve results of a sweep against the model's spacings, high times and lane delays (tt
  // 500, locked)
  // the model's ring and lanes at known, unequal phases and high times (mon_sweep_check and
  // mon_codes_case): unequal phases, one of them a lanes' reference (ph4, the first; the second is
  // ph0); the lanes' two references ph4 high 3 ps longer than half a cycle, ph0 1 ps shorter; lane
  // 0 high 6 ps longer, lane 1 4 ps shorter, so that each lane's rising edge and the mean of its
  // edges differ (by 2.5 ps, 1310 counts, either way: the header)
  task automatic model_unequal_ring();
    m.spacing_ps[3]   = 2.0;
    m.spacing_ps[4]   = 2.5;
    m.spacing_ps[6]   = -1.5;
    m.high_ps[4]      = 3.0;
    m.high_ps[0]      = -1.0;
    m.lane_high_ps[0] = 6.0;
    m.lane_high_ps[1] = -4.0;
  endtask

  task automatic mon_sweep_check(input string nm, input bit revive = 1'b0);
    logic [15:0] d;
    int took, swaps, sum, mon_tol, edge_tol, tol;
    int exp_cnt[MON_READINGS];
    logic [3:0] last_sa, last_sb;
    real cyc, pl, hl, pr, lam, led, r[2], pk[8], hk[8];
    int  r0, r4;
    logic [15:0] res[MON_READINGS];
    model_unequal_ring();
    // lane 0 leads ph4 by 48.2 ps, lane 1 by 70.2 ps (below and above T/4)
    m.lane_ps[0]    = 7.0;
    m.lane_ps[1]    = -15.0;
    m.mux_skew_ps   = 3.0;
    wr(A_MONCFG, 16'h0225);
    check(mon_sa == 4'hF && mon_sb == 4'hF && !mon_en, $sformatf("%s: selects parked (4'hF) and mon_en low before the sweep", nm));
    counts_done   = 0;
    unsettled     = 0;
    settle_min_ps = 1.0e30;
    $display("case %s: phase error at the sweep's start %.4f ps", nm, m.err_ps);
    wr(A_CTRL, 16'h0002);
    if (revive) begin
      // mon_clk runs again 1 ns after the sweep's first request (mon_reset, mon_stale)
      d = dut.u_sweep.req;
      for (int n = 0; n < 200 && dut.u_sweep.req == d[1:0]; n++) @(posedge clk_ref);
      check(dut.u_sweep.req != d[1:0], $sformatf("%s: the sweep's first request %b (mon_clk stopped)", nm, dut.u_sweep.req));
      #(1000.0);
      $display("case %s: mon_clk runs again; mon_count then: request seen %b, acknowledge %b, counting %b, sample %0d",
               nm, dut.u_count.req_seen, dut.u_count.ack, dut.u_count.counting,
               int'({dut.u_count.n3, dut.u_count.n2, dut.u_count.n1, dut.u_count.n0}));
      m.mon_dead = 1'b0;
    end
    cycles(3);
    check(mon_en && dut.sweep_busy, $sformatf("%s: mon_en high, sweep running", nm));
    swaps = 0;
    last_sa = mon_sa;
    last_sb = mon_sb;
    took = -1;
    for (int n = 0; n < 2000000; n++) begin
      @(posedge clk_ref);
      if (mon_sa == last_sb && mon_sb == last_sa && mon_sa != mon_sb) swaps++;
      last_sa = mon_sa;
      last_sb = mon_sb;
      if (dut.sweep_done && !dut.sweep_busy) begin
        took = n + 1;
        break;
      end
    end
    check(took > 0, $sformatf("%s: sweep ends within 2000000 cycles (took %0d)", nm, took));
    check(swaps == MON_ITEMS, $sformatf("%s: each of the %0d readings read both ways (%0d swaps of a and b)", nm, MON_ITEMS, swaps));
    check(counts_done == 2 * MON_ITEMS && unsettled == 0,
          $sformatf("%s: %0d counts ended, %0d begun less than %.0f ns after their selects (the least %.1f ns)",
                    nm, counts_done, unsettled, SETTLE_MIN_PS * 1.0e-3, settle_min_ps * 1.0e-3));
    cycles(2);
    check(!mon_en, $sformatf("%s: mon_en low after the sweep", nm));
    check(mon_sa == 4'hF && mon_sb == 4'hF, $sformatf("%s: selects parked after the sweep (%h, %h)", nm, mon_sa, mon_sb));
    $display("case %s: phase error at the sweep's end %.4f ps", nm, m.err_ps);
    rd(A_STATUS, d);
    check(d[6] == 1'b1 && d[7] == 1'b0 && d[5] == 1'b0, $sformatf("%s: status done, no error (0x%04h)", nm, d));
    cyc = 8.0 * m.fref_mhz * 1.0e-6;
    mon_tol = sample_tol(8.0 * m.fref_mhz * 1.0e-3 / m.mon_ghz);
    // a lane's MONEDGE = MONLANE + SL - (S0 + S4)/2: MONLANE within mon_tol + 1 (two readings,
    // rounded), SL and (S0 + S4)/2 each count one high interval of the cycle where the XOR's
    // readings count two, so each within half of mon_tol and one count of truncation
    edge_tol = 2 * mon_tol + 3;
    $display("case %s: ring / mon_clk = %.5f, the count's quantisation %0d counts (%.4f ps), a lane's edge %0d", nm,
             8.0 * m.fref_mhz * 1.0e-3 / m.mon_ghz, mon_tol, real'(mon_tol) / 65536.0 / 2.0 / cyc, edge_tol);
    sum = 0;
    // a phase's rising edge and high time in cycles, as the model makes them
    for (int k = 0; k < 8; k++) begin
      pk[k] = real'(k) / 8.0 + m.spacing_ps[k] * cyc;
      hk[k] = 0.5 + m.high_ps[k] * cyc;
    end
    // a pair: 65536 times the share of the cycle where the XOR is high (2 dt / T for two clocks of
    // half-cycle high times dt apart; with unequal high times, the distance of their mid-points)
    for (int k = 0; k < 8; k++) exp_cnt[k] = int'(65536.0 * xor_share(pk[k], hk[k], pk[(k+1)%8], hk[(k+1)%8]));
    // a lane: its readings against r0 = (2 + 2) mod 8 = ph4 (code 0x25, off 2) and r0 + 4 = ph0.
    // MONLANE (rtl/mon_sweep.sv) reads the mean of the lane's rising and falling edges: its lead on
    // the mean of ph4 and ph0 - T/2, each edge's lead the mean of the rising and falling edges'
    // leads (the mid-points of the high times); MONEDGE reads the rising edges alone, the lane's
    // lead on the mean of ph4's and ph0's rising edges (ph0's referred by - T/2)
    r0 = 4;
    r4 = 0;
    for (int l = 0; l < 2; l++) begin
      pl = (2.0 + 5.0 / 16.0) / 8.0 + m.lane_ps[l] * cyc;
      hl = 0.5 + m.lane_high_ps[l] * cyc;
      lam = (ahead((pk[r0] + hk[r0] / 2.0) - (pl + hl / 2.0)) + ahead((pk[r4] + hk[r4] / 2.0 - 0.5) - (pl + hl / 2.0))) / 2.0;
      led = (ahead(pk[r0] - pl) + ahead(pk[r4] - 0.5 - pl)) / 2.0;
      exp_cnt[8+l]  = int'(131072.0 * lam);
      exp_cnt[10+l] = int'(131072.0 * led);
      // the XOR's readings, as the lane's first result makes them: (R0 + T/2 - R1) / 2
      r[0] = xor_share(pl, hl, pk[r0], hk[r0]) / 2.0;
      r[1] = xor_share(pl, hl, pk[r4], hk[r4]) / 2.0;
      check(int'(65536.0 * (r[0] + 0.5 - r[1])) - exp_cnt[8+l] <= 1 && exp_cnt[8+l] - int'(65536.0 * (r[0] + 0.5 - r[1])) <= 1,
            $sformatf("%s: lane %0d: (R0 + T/2 - R1) / 2 of the XOR's readings (%0d) is the mean of its edges' lead (%0d)", nm, l,
                      int'(65536.0 * (r[0] + 0.5 - r[1])), exp_cnt[8+l]));
      // the mean differs from the first reading alone by half ph4's 2.5 ps (655 counts)
      pr = 131072.0 * r[0];
      check(int'(pr) - exp_cnt[8+l] > 4 * mon_tol || exp_cnt[8+l] - int'(pr) > 4 * mon_tol,
            $sformatf("%s: lane %0d: the mean of two references (%0d) is told from the first alone (%0d)", nm, l,
                      exp_cnt[8+l], int'(pr)));
      // the rising edge differs from the mean of the edges by (h_L - (h_4 + h_0)/2) / 2 = +-2.5 ps
      check(exp_cnt[10+l] - exp_cnt[8+l] > 4 * edge_tol || exp_cnt[8+l] - exp_cnt[10+l] > 4 * edge_tol,
            $sformatf("%s: lane %0d: the rising edge's lead (%0d) is told from the mean of the edges' (%0d)", nm, l,
                      exp_cnt[10+l], exp_cnt[8+l]));
      $display("case %s: lane %0d references ph%0d ph%0d, readings %.4f %.4f ps, mean lead %.4f ps, rising edge lead %.4f ps",
               nm, l, r0, r4, r[0] / cyc, r[1] / cyc, lam / cyc, led / cyc);
    end
    for (int k = 0; k < MON_READINGS; k++) begin
      rd(A_MONRES0 + 5'(k), res[k]);
      if (k < 8) sum += int'(res[k]);
      // a lane's MONLANE is the mean of two readings, rounded: one count more; its MONEDGE edge_tol
      tol = (k >= 10) ? edge_tol : mon_tol + int'(k >= 8);
      check(int'(res[k]) - exp_cnt[k] <= tol && exp_cnt[k] - int'(res[k]) <= tol,
            $sformatf("%s: reading %0d = %0d, expected %0d +- %0d (error %0d counts, %.4f ps)", nm,
                      k, res[k], exp_cnt[k], tol, int'(res[k]) - exp_cnt[k],
                      real'(int'(res[k]) - exp_cnt[k]) / 65536.0 / 2.0 / cyc));
    end
    rd(A_MONMEAN, d);
    check(int'(d) == sum / 8, $sformatf("%s: mean %0d = sum / 8 (%0d)", nm, d, sum / 8));
    rd(A_MONNEAR, d);
    check(d == 16'h0000, $sformatf("%s: no reading near a small ratio (MONNEAR 0x%04h)", nm, d));
    rd(A_MONRATIO, d);
    pr = 8192.0 * 8.0 * m.fref_mhz * 1.0e-3 / m.mon_ghz;
    check(real'(d) > pr - 2.0 && real'(d) < pr + 2.0,
          $sformatf("%s: MONRATIO %0d, 8192 f_ring / f_mon = %.2f", nm, d, pr));
    for (int k = 0; k < 8; k++) m.spacing_ps[k] = 0.0;
    for (int k = 0; k < 8; k++) m.high_ps[k] = 0.0;
    m.lane_ps[0]  = 0.0;
    m.lane_ps[1]  = 0.0;
    m.lane_high_ps[0] = 0.0;
    m.lane_high_ps[1] = 0.0;
    m.mux_skew_ps = 0.0;
  endtask

  // ---- the monitor domain's reset and stale counts (mon_reset, mon_stale, mon_cfg)

  // start a sweep (MONCFG 0x0225) and wait until mon_count runs a count on request 01 whose
  // acknowledge before it was 00 (the sweep's next request after a logic reset or after three
  // requests left unanswered: 01, 11, 10, then 00 equals the acknowledge and is skipped), of a
  // lane reading (mon_sa a lane: a reading far from pair 0's), then n more reference cycles
  task automatic mon_mid_count(input string nm, input int n);
    bit seen;
    wr(A_MONCFG, 16'h0225);
    wr(A_CTRL, 16'h0002);
    seen = 1'b0;
    for (int k = 0; k < 2000000; k++) begin
      @(posedge clk_ref);
      if (dut.u_count.counting && dut.u_count.req_seen == 2'b01 && dut.u_count.ack == 2'b00 && mon_sa[3]) begin
        seen = 1'b1;
        break;
      end
    end
    check(seen, $sformatf("%s: a count on request 01 (acknowledge 00) of a lane reading runs", nm));
    cycles(n);
    check(dut.u_count.counting, $sformatf("%s: the count still runs %0d cycles on (sample %0d of 65536)", nm, n,
                                          int'({dut.u_count.n3, dut.u_count.n2, dut.u_count.n1, dut.u_count.n0})));
  endtask

  // a logic reset in the middle of a count: mon_en falls with rst_n and mon_clk stops (the model's
  // mon_clk, as mon_ring's: held low while mon_en is low), so mon_count's registers see no edge in
  // reset; mon_clk runs again only 1 ns after the next sweep's first request, which must not take
  // the count begun before the reset
  task automatic mon_reset_case();
    mon_mid_count("mon_reset", 10000);
    m.mon_dead = 1'b1;
    // mon_clk stopped before rst_n falls (no edge of it while rst_n is low)
    cycles(10);
    lock_case(0, 500.0, 1'b0);
    check(!mon_en, "mon_reset: mon_en low after the reset");
    mon_sweep_check("mon_after_reset", 1'b1);
  endtask

  // mon_clk stops in the middle of a count on request 01; three sweeps time out (requests 01,
  // 11, 10), the fourth asks 01 again and mon_clk runs again 1 ns after its mon_en rises: the
  // fourth must read right, no count begun before its selects taken (mon_clk runs again 1 ns
  // after the fourth's first request)
  task automatic mon_stale_case();
    int took;
    logic [15:0] d;
    real t_stop;
    mon_mid_count("mon_stale", 5000);
    m.mon_dead = 1'b1;
    t_stop = $realtime;
    wait_for(3, (1 << MON_TIMEOUT_LOG2) + 1000, took);
    check(took > 0, "mon_stale: the sweep whose mon_clk stopped ends (time-out)");
    rd(A_STATUS, d);
    check(d[7] == 1'b1, $sformatf("mon_stale: mon_err (0x%04h)", d));
    for (int k = 0; k < 2; k++) begin
      wr(A_CTRL, 16'h0002);
      cycles(3);
      wait_for(3, (1 << MON_TIMEOUT_LOG2) + 1000, took);
      rd(A_STATUS, d);
      check(took > 0 && d[7] == 1'b1, $sformatf("mon_stale: sweep %0d without mon_clk ends with mon_err (0x%04h)", k + 2, d));
    end
    check(dut.u_sweep.req == 2'b10, $sformatf("mon_stale: the last request 10 (%b)", dut.u_sweep.req));
    $display("case mon_stale: mon_clk stopped %.1f us before the fourth sweep", ($realtime - t_stop) * 1.0e-6);
    mon_sweep_check("mon_stale", 1'b1);
  endtask

  // MONCFG written in the middle of a sweep (code 0x00 -> 0x20 during lane 0's swapped count of
  // its reading R0): the write is refused (MONCFG holds, STATUS.cfg_refused), lane 0 reads code 0
  task automatic mon_cfg_case();
    int took, tol;
    bit seen;
    logic [15:0] d;
    wr(A_MONCFG, 16'h0200);
    wr(A_CTRL, 16'h0002);
    seen = 1'b0;
    for (int k = 0; k < 2000000; k++) begin
      @(posedge clk_ref);
      if (dut.u_sweep.l0_ovr && dut.u_sweep.idx == 3'd0 && dut.u_sweep.swapped && dut.u_count.counting) begin
        seen = 1'b1;
        break;
      end
    end
    check(seen, "mon_cfg: lane 0's swapped count of R0 runs");
    cycles(5000);
    wr(A_MONCFG, 16'h0220);
    wait_for(3, 2000000, took);
    check(took > 0, "mon_cfg: the sweep ends");
    tol = sample_tol(8.0 * m.fref_mhz * 1.0e-3 / m.mon_ghz) + 1;
    rd(A_MONRES0 + 5'd8, d);
    // lane 0 at code 0 (no spacings, no delays): it leads r0 = ph2 by T/4: 32768
    check(int'(d) - 32768 <= tol && 32768 - int'(d) <= tol,
          $sformatf("mon_cfg: MONLANE0 %0d, code 0's 32768 +- %0d", d, tol));
    rd(A_MONRES0 + 5'd10, d);
    check(int'(d) - 32768 <= 2 * tol + 1 && 32768 - int'(d) <= 2 * tol + 1,
          $sformatf("mon_cfg: MONEDGE0 %0d, code 0's 32768 +- %0d", d, 2 * tol + 1));
    rd(A_MONCFG, d);
    check(d == 16'h0200, $sformatf("mon_cfg: MONCFG holds 0x0200 through the sweep (0x%04h)", d));
    rd(A_STATUS, d);
    check(d[14] == 1'b1 && d[7] == 1'b0, $sformatf("mon_cfg: STATUS shows cfg_refused, no mon_err (0x%04h)", d));
    wr(A_MONCFG, 16'h0220);
    rd(A_MONCFG, d);
    check(d == 16'h0220, $sformatf("mon_cfg: a write outside a sweep is taken (0x%04h)", d));
    wr(A_MONCFG, 16'h0200);
  endtask

  // ---- the sweep over codes (mon_codes)

  // one sweep over codes of the lanes in mask lanes (MONSTEP.lanes; lane 0 first) from code c0, n
  // codes, stride st, lane l's phase error at its i-th code err0[i] or err1[i] (ps, set in the
  // model): each reading handed out (software's loop: STATUS.code_ready, MONCODE, MONCIDX,
  // CODE_ACK) must be the deviation of its code from the line through the lane's first code at
  // one code a T/128 (1024 counts), (err[i] - err[0]) x 131072 / T, within tol; returns the
  // sweep's reference cycles in took. With no_ack the last reading is never taken: the sweep must
  // end with mon_err after its 2^17 cycles
  task automatic mon_codes_sweep(input string nm, input int lanes, input int c0, input int n, input int st,
                                 input real err0[], input real err1[], input int tol, input bit no_ack,
                                 output int took);
    logic [15:0] d, v, ix;
    int  c, want, polls, nl, k;
    real cyc, t0, e, e_first;
    bit  ready;
    cyc = 8.0 * m.fref_mhz * 1.0e-6;
    nl  = lanes[0] + lanes[1];
    for (int l = 0; l < 2; l++)
      if (lanes[l]) for (int i = 0; i < n; i++) m.lane_code_ps[l][(c0 + i * st) % 128] = l == 1 ? err1[i] : err0[i];
    wr(A_MONSPAN, 16'((n - 1) << 8 | c0));
    wr(A_MONSTEP, 16'(lanes << 8 | st));
    counts_done   = 0;
    unsettled     = 0;
    settle_min_ps = 1.0e30;
    t0 = $realtime;
    wr(A_CTRL, 16'h0010);
    cycles(3);
    check(mon_en && dut.sweep_busy, $sformatf("%s: mon_en high, sweep over codes running", nm));
    k = 0;
    for (int l = 0; l < 2; l++) begin
      if (!lanes[l]) continue;
      e_first = l == 1 ? err1[0] : err0[0];
      for (int i = 0; i < n; i++) begin
        k++;
        c = (c0 + i * st) % 128;
        e = l == 1 ? err1[i] : err0[i];
        ready = 1'b0;
        for (polls = 0; polls < 20000 && !ready; polls++) begin
          cycles(100);
          rd(A_STATUS, d);
          ready = d[15];
        end
        rd(A_MONCODE, v);
        rd(A_MONCIDX, ix);
        want = int'((e - e_first) * cyc * 131072.0);
        check(ready && ix == {1'b1, 5'd0, 1'b0, 1'(l), 1'b0, 7'(c)},
              $sformatf("%s: lane %0d reading %0d handed out: MONCIDX 0x%04h (ready, code 0x%02h, not near)", nm, l, i, ix, c));
        check($signed(v) - want <= tol && want - $signed(v) <= tol,
              $sformatf("%s: lane %0d code 0x%02h: MONCODE %0d, expected %0d +- %0d (%.3f ps)", nm, l, c, $signed(v), want,
                        tol, real'($signed(v)) / 131072.0 / cyc));
        if (!no_ack || k < nl * n) wr(A_CTRL, 16'h0020);
      end
    end
    wait_for(3, no_ack ? (1 << MON_TIMEOUT_LOG2) + 1000 : 100000, polls);
    took = int'(($realtime - t0) * m.fref_mhz * 1.0e-6);
    check(polls > 0, $sformatf("%s: the sweep ends after the last reading", nm));
    check(counts_done == 2 * (8 + nl * n) && unsettled == 0,
          $sformatf("%s: %0d counts ended (%0d), %0d begun less than %.0f ns after their selects", nm, counts_done,
                    2 * (8 + nl * n), unsettled, SETTLE_MIN_PS * 1.0e-3));
    rd(A_STATUS, d);
    check(d[6] == 1'b1 && d[7] == no_ack && d[5] == 1'b0 && d[15] == 1'b0,
          $sformatf("%s: status done, %s, nothing handed out (0x%04h)", nm,
                    no_ack ? "mon_err (the last reading not taken)" : "no error", d));
    cycles(2);
    check(!mon_en && mon_sa == 4'hF && mon_sb == 4'hF, $sformatf("%s: mon_en low, selects parked after the sweep", nm));
    for (int l = 0; l < 2; l++) for (int i = 0; i < n; i++) m.lane_code_ps[l][(c0 + i * st) % 128] = 0.0;
  endtask

  // an extreme of lane ln (kind 0 the largest step, 1 the largest deviation, 2 the least) through
  // MONSTEP.xsel: value (counts) and code
  task automatic mon_extreme(input int ln, input int kind, output int v, output int c);
    logic [15:0] d;
    wr(A_MONSTEP, 16'((ln * 8 + kind * 2) << 12 | 16'h0301));
    rd(A_MONX, d);
    v = int'($signed(d));
    wr(A_MONSTEP, 16'((ln * 8 + kind * 2 + 1) << 12 | 16'h0301));
    rd(A_MONX, d);
    c = int'(d);
  endtask

  // lane 0 at codes 0x14..0x1f (stride 1: its reference ph3 up to 0x17, ph4 from 0x18), lane 1 at
  // 0x76, 0x79, 0x7c, 0x7f, 0x02 (stride 3: ph(1 + 8) = ph1, then ph2 from 0x79; the codes wrap
  // past 127), each code with a phase error of its own; the ring's phases, high times and the
  // multiplexer's skew unequal as in the monitor case, so that the change of reference between
  // codes is taken out only by the pairs' readings. Known answers (ps; counts = ps x 131072 / T):
  //   lane 0 errors  0 .3 .6 1.5 -.1 -.5 -1 -2 -1.2 -.5 .2 .1: the largest step -1.6 at 0x18 (the
  //                  change of reference), the largest deviation +1.5 at 0x17, the least -2 at 0x1b
  //   lane 1 errors  0 -.8 .6 .1 1: the largest step +1.4 at 0x7c, the largest deviation +1 at
  //                  0x02, the least -.8 at 0x79
  task automatic mon_codes_case();
    real e0[] = '{0.0, 0.3, 0.6, 1.5, -0.1, -0.5, -1.0, -2.0, -1.2, -0.5, 0.2, 0.1};
    real e1[] = '{0.0, -0.8, 0.6, 0.1, 1.0};
    real z5[] = '{0.0, 0.0, 0.0, 0.0, 0.0};
    int  tol, took, v, c, mon_tol, want;
    int  xv[2][3], xc[2][3];
    real xps[2][3];
    logic [15:0] l0, l1, d;
    real cyc, per;
    cyc = 8.0 * m.fref_mhz * 1.0e-6;
    model_unequal_ring();
    m.lane_ps[0]    = 5.0;
    m.lane_ps[1]    = -6.0;
    m.mux_skew_ps   = 3.0;
    wr(A_MONCFG, 16'h0200);
    rd(A_MONRES0 + 5'd8, l0);
    rd(A_MONRES0 + 5'd9, l1);
    mon_tol = sample_tol(8.0 * m.fref_mhz * 1.0e-3 / m.mon_ghz);
    // two readings (each within mon_tol) and the pairs' correction across one change of reference
    // (a pair and the mean: 2 mon_tol)
    tol = 4 * mon_tol + 4;
    // the known extremes: {step, largest, least} x {value (ps), code}
    xps = '{'{-1.6, 1.5, -2.0}, '{1.4, 1.0, -0.8}};
    xc  = '{'{8'h18, 8'h17, 8'h1b}, '{8'h7c, 8'h02, 8'h79}};
    mon_codes_sweep("mon_codes_l0", 1, 8'h14, 12, 1, e0, e0, tol, 1'b0, took);
    per = real'(took) / real'(2 * (8 + 12));
    $display("case mon_codes: lane 0's sweep over 12 codes took %0d reference cycles (%.1f us at %.1f MHz), %.0f a count (the pairs' 16 and the codes' 24)",
             took, real'(took) / m.fref_mhz, m.fref_mhz, per);
    $display("case mon_codes: the full sweep, 128 codes on both lanes after the pairs (264 readings, 528 counts): about %.0f reference cycles, %.1f ms at 500 MHz",
             528.0 * per, 528.0 * per / 500.0e3);
    // the ring's step that lane 0's change of reference at 0x18 crosses (ph3 to ph4: pair 3 against
    // the mean) is many tolerances: a sweep that did not take it out would misread that step
    rd(A_MONRES0 + 5'd3, d);
    rd(A_MONMEAN, l1);
    check(int'(d) - int'(l1) > 4 * tol || int'(l1) - int'(d) > 4 * tol,
          $sformatf("mon_codes: pair 3 %0d against the mean %0d: the change of reference at 0x18 moves %0d counts", d, l1,
                    int'(d) - int'(l1)));
    rd(A_MONRES0 + 5'd9, l1);
    for (int k = 0; k < 3; k++) begin
      mon_extreme(0, k, v, c);
      want = int'(xps[0][k] * cyc * 131072.0);
      check(v - want <= tol && want - v <= tol && c == xc[0][k],
            $sformatf("mon_codes: lane 0's %s %0d at code 0x%02h (%.3f ps), expected %0d +- %0d at 0x%02h",
                      k == 0 ? "largest step" : (k == 1 ? "largest deviation" : "least deviation"), v, c,
                      real'(v) / 131072.0 / cyc, want, tol, xc[0][k]));
    end
    // both lanes at lane 1's codes (lane 0 without errors there), lane 1's last reading not taken
    mon_codes_sweep("mon_codes_l01", 3, 8'h76, 5, 3, z5, e1, tol, 1'b1, took);
    rd(A_MONRES0 + 5'd8, d);
    check(d == l0, $sformatf("mon_codes: MONLANE0 untouched by the sweeps over codes (0x%04h, 0x%04h)", d, l0));
    rd(A_MONRES0 + 5'd9, d);
    check(d == l1, $sformatf("mon_codes: MONLANE1 untouched (0x%04h, 0x%04h)", d, l1));
    // lane 1's known extremes; lane 0's, at codes without errors, all 0 (each within tol)
    for (int k = 0; k < 3; k++) begin
      mon_extreme(0, k, v, c);
      check(v <= tol && -v <= tol, $sformatf("mon_codes: lane 0's extreme %0d at codes without errors %0d (within %0d of 0)", k, v, tol));
    end
    for (int l = 1; l < 2; l++) begin
      for (int k = 0; k < 3; k++) begin
        mon_extreme(l, k, v, c);
        want = int'(xps[l][k] * cyc * 131072.0);
        check(v - want <= tol && want - v <= tol && c == xc[l][k],
              $sformatf("mon_codes: lane %0d's %s %0d at code 0x%02h (%.3f ps), expected %0d +- %0d at 0x%02h", l,
                        k == 0 ? "largest step" : (k == 1 ? "largest deviation" : "least deviation"), v, c,
                        real'(v) / 131072.0 / cyc, want, tol, xc[l][k]));
      end
    end
    mon_extreme(1, 3, v, c);
    check(v == 0 && c == 0, $sformatf("mon_codes: xsel kind 3 reads 0 (%0d, %0d)", v, c));
    wr(A_MONSPAN, 16'h7f00);
    wr(A_MONSTEP, 16'h0301);
    for (int k = 0; k < 8; k++) m.spacing_ps[k] = 0.0;
    for (int k = 0; k < 8; k++) m.high_ps[k] = 0.0;
    m.lane_ps[0]  = 0.0;
    m.lane_ps[1]  = 0.0;
    m.lane_high_ps[0] = 0.0;
    m.lane_high_ps[1] = 0.0;
    m.mux_skew_ps = 0.0;
  endtask

  // The pump code the logic must give for band b and the search's final count n with the register
  // table tbl: band_table.svh's count columns (n >= ICP_N_FAST: BAND_ICP_FAST, n <= ICP_N_SLOW:
  // BAND_ICP_SLOW), otherwise the register table's code.
  function automatic logic [3:0] want_icp(input logic [3:0] b, input logic [7:0] n, input logic [63:0] tbl);
    if (int'(n) >= ICP_N_FAST) return BAND_ICP_FAST[b];
    if (int'(n) <= ICP_N_SLOW) return BAND_ICP_SLOW[b];
    return tbl[4*b+:4];
  endfunction

  // icp_cols: the chosen band's count on each side of each bound (ICP_N_FAST, ICP_N_FAST - 1,
  // ICP_N_SLOW + 1, ICP_N_SLOW). For each wanted count n the bench sets 8 fref to bring a band's
  // count at the preset to n + off (off 0.001, 0.35, 0.7: each trial's floor or ceil hangs on the
  // window's phase) over the corners and bands whose fref lies in 430-570 MHz, each from reset,
  // until the search ends with count n. Every search checks: through the trials icp is the
  // register table's code of the band tried; at its end icp = want_icp(band, count), BAND reads
  // that band and code, CALCOUNT the count; then a changed register-table code for the band
  // reaches icp in the middle column only (the count columns are constants), and the table
  // restored gives the code back.
  task automatic icp_cols_case();
    int want[4];
    int got, took, tries, bad;
    real fmhz;
    real offs[3];
    logic [15:0] d, d2;
    logic [3:0] w;
    want[0] = ICP_N_FAST;
    want[1] = ICP_N_FAST - 1;
    want[2] = ICP_N_SLOW + 1;
    want[3] = ICP_N_SLOW;
    offs[0] = 0.001;
    offs[1] = 0.35;
    offs[2] = 0.7;
    for (int k = 0; k < 4; k++) begin
      got = 0;
      tries = 0;
      for (int oi = 0; oi < 3 && got == 0; oi++)
        for (int c = 0; c < 3 && got == 0; c++)
          for (int b = 0; b < 16 && got == 0; b++) begin
            fmhz = 1.0e3 * 64.0 * F_MID_GHZ[c][b] / (8.0 * (real'(want[k]) + offs[oi]));
            if (fmhz < 430.0 || fmhz > 570.0) continue;
            tries++;
            m.corner    = c;
            m.fref_mhz  = fmhz;
            m.ring_dead = 1'b0;
            m.mon_ghz   = mon_ghz_of[c];
            do_reset();
            bad = 0;
            took = -1;
            for (int n = 0; n < SEARCH_BOUND; n++) begin
              @(posedge clk_ref);
              if (dut.search_busy && icp != dut.table_icp[4*band+:4]) bad++;
              if (dut.u_seq.state == 3'd3) begin
                took = n + 1;
                break;
              end
            end
            cycles(2);
            check(took > 0 && bad == 0,
                  $sformatf("icp_cols: %s %.3f MHz: the search ends, icp the register table's code in every trial (%0d cycles off)",
                            cname[c], fmhz, bad));
            w = want_icp(band, dut.cal_count, dut.table_icp);
            check(icp == w, $sformatf("icp_cols: %s %.3f MHz: band %0d count %0d: icp %0d is the table's %0d", cname[c],
                                      fmhz, band, dut.cal_count, icp, w));
            rd(A_BAND, d);
            check(d[3:0] == band && d[7:4] == w, $sformatf("icp_cols: BAND reads band %0d code %0d (0x%04h)", band, w, d));
            rd(A_CALCOUNT, d);
            check(d == 16'(dut.cal_count), $sformatf("icp_cols: CALCOUNT reads %0d (0x%04h)", dut.cal_count, d));
            if (int'(dut.cal_count) == want[k]) begin
              got = 1;
              // a changed register-table code reaches icp in the middle column only
              rd(A_TABLE0 + 5'(band >> 2), d);
              d2 = d;
              d[4*band[1:0]+:4] = ~d[4*band[1:0]+:4];
              wr(A_TABLE0 + 5'(band >> 2), d);
              cycles(2);
              w = want_icp(band, dut.cal_count, dut.table_icp);
              check(icp == w && (w == ~d2[4*band[1:0]+:4]) == (want[k] < ICP_N_FAST && want[k] > ICP_N_SLOW),
                    $sformatf("icp_cols: count %0d: a changed table code %s icp (%0d)", want[k],
                              (want[k] < ICP_N_FAST && want[k] > ICP_N_SLOW) ? "reaches" : "does not reach", icp));
              wr(A_TABLE0 + 5'(band >> 2), d2);
              cycles(2);
              check(icp == want_icp(band, dut.cal_count, dut.table_icp),
                    $sformatf("icp_cols: count %0d: the table restored (icp %0d)", want[k], icp));
              $display("case icp_cols_%0d: %s %.3f MHz, band %0d count %0d icp %0d (%0d searches)", want[k], cname[c],
                       fmhz, band, dut.cal_count, icp, tries);
            end
          end
      check(got == 1, $sformatf("icp_cols: a search ends with count %0d (%0d searches)", want[k], tries));
    end
  endtask

  task automatic lock_case(input int c, input real fmhz, input bit quiet_reset);
    string nm;
    int took, bexp, balt, pre_seen, n;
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
    search_pick(c, fmhz, bexp, balt);
    check(band == 4'(bexp) || (balt >= 0 && band == 4'(balt)),
          $sformatf("%s: band %0d (the search's pick %0d, %0d where within a count; %.2f %% from 8 fref, the nearest band %0d)",
                    nm, band, bexp, balt, 100.0 * band_err(c, band, fmhz), nearest_band(c, fmhz)));
    cycles(2);
    check(icp == want_icp(band, dut.cal_count, dut.table_icp) && dut.table_icp[4*band+:4] == BAND_ICP[band],
          $sformatf("%s: icp %0d is the table's %0d (count %0d)", nm, icp, want_icp(band, dut.cal_count, dut.table_icp),
                    dut.cal_count));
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

  task automatic fail_case(input string nm, input int c, input real fmhz, input int bexp);
    int took;
    logic [15:0] st, cnt;
    m.corner    = c;
    m.fref_mhz  = fmhz;
    m.ring_dead = 1'b0;
    do_reset();
    wait_for(1, SEARCH_BOUND, took);
    check(took > 0, $sformatf("%s: search ends within %0d cycles (took %0d)", nm, SEARCH_BOUND, took));
    cycles(3);
    check(cal_fail, $sformatf("%s: cal_fail set", nm));
    check(band == 4'(bexp), $sformatf("%s: band %0d, the nearest (%0d)", nm, band, bexp));
    rd(A_CALCOUNT, cnt);
    $display("case %s: band %0d, count %0d of %0d", nm, band, cnt, BAND_COUNT_CYCLES);
    cycles(1500);
    check(!lock && cal_fail, $sformatf("%s: no lock, cal_fail held 1500 cycles on", nm));
    rd(A_STATUS, st);
    check(st[2] == 1'b1, $sformatf("%s: status shows cal_fail (0x%04h)", nm, st));
    rd(A_RING, cnt);
    check(cnt == 16'h0000, $sformatf("%s: the ring ran: no kick, no ring_dead (RING 0x%04h)", nm, cnt));
    wr(A_CTRL, 16'h0008);
    cycles(2);
    check(!cal_fail, $sformatf("%s: cal_fail cleared by the control register", nm));
    m.ring_dead = 1'b0;
  endtask

  // ---- the sequence against events during the power-up wait and the band search (tt, 500 MHz)
  // seq_ref: an undisturbed start's band and count, against which each case below is taken
  int seq_band0 = -1, seq_count0 = -1;
  // the cycles after the release of reset at which refstop_* stops the reference: three in the
  // power-up wait (cycles 3 to 195), thirteen 25 cycles apart through the search's four trials
  // (cycles 196 to about 520: settle, count, evaluation and decision alike)
  int refstop_at[16] = '{10, 100, 190, 200, 225, 250, 275, 300, 325, 350, 375, 400, 425, 450, 475, 500};
  // sampled at each falling edge of clk_ref (between the logic's edges): cycles of a trial's count
  // window (band_search in S_COUNT) and those of them where the band output is not the band the
  // search is trying; cycles of the power-up wait (state 1), those on band 8, those with a search
  // running
  int trial_cycles = 0, trial_other = 0, pw_cycles = 0, pw_band8 = 0, pw_busy = 0;
  always @(negedge clk_ref) begin
    if (dut.u_search.state == 3'd2) begin
      trial_cycles++;
      if (band != dut.search_band) trial_other++;
    end
    if (dut.seq_state == 3'd1) begin
      pw_cycles++;
      if (band == 4'd8) pw_band8++;
      if (dut.search_busy) pw_busy++;
    end
  end

  // en's low pulses after the release of reset (kicks), in reference cycles sampled at clk_ref's
  // falling edges: a pulse counts from en's fall while rst_n is high (the low time from reset to the
  // power-up wait's first cycle is not a kick) to its rise; kick_state counts cycles in state 4
  // (Q_KICK), and kick_other those of them after the first with the band output not 8 (the band
  // registers take the stopped search's band 8 at the kick's first falling edge, with en low already)
  int kick_lows[$];
  int en_low_run = 0, kick_state = 0, kick_other = 0, search_seen = 0;
  bit en_seen_high = 1'b0, was_kick = 1'b0;
  always @(negedge clk_ref) begin
    if (!rst_n) begin
      en_seen_high = 1'b0;
      en_low_run   = 0;
    end else if (en) begin
      if (en_seen_high && en_low_run > 0) kick_lows.push_back(en_low_run);
      en_low_run   = 0;
      en_seen_high = 1'b1;
    end else if (en_seen_high) en_low_run++;
    if (dut.seq_state == 3'd4) begin
      kick_state++;
      if (was_kick && band != 4'd8) kick_other++;
    end
    was_kick = (dut.seq_state == 3'd4);
    if (dut.search_busy) search_seen++;
  end

  task automatic kick_counters_clear();
    kick_lows.delete();
    kick_state  = 0;
    kick_other  = 0;
    search_seen = 0;
  endtask

  // the kicks seen so far as text, and whether each lasted exactly n cycles
  function automatic string kick_list();
    string t;
    t = "";
    foreach (kick_lows[i]) t = {t, (i > 0) ? " " : "", $sformatf("%0d", kick_lows[i])};
    return (t == "") ? "none" : t;
  endfunction

  function automatic bit kicks_all(input int n);
    foreach (kick_lows[i]) if (kick_lows[i] != n) return 1'b0;
    return 1'b1;
  endfunction

  task automatic seq_counters_clear();
    trial_cycles = 0;
    trial_other  = 0;
    pw_cycles    = 0;
    pw_band8     = 0;
    pw_busy      = 0;
  endtask

  function automatic string seq_where();
    string s;
    case (int'(dut.u_search.state))
      0: s = "idle";
      1: s = "settle";
      2: s = "count";
      3: s = "eval";
      default: s = "decide";
    endcase
    return $sformatf("state %0d, band %0d, search %s (timer %0d)", dut.seq_state, band, s,
                     dut.u_search.timer);
  endfunction

  // to state 3 (the loop free) within n cycles: the search's band and count (CALCOUNT) against the
  // undisturbed start's (the count within the crossing's one count), no cal_fail
  task automatic seq_free_check(input string nm, input int n, output int cnt);
    int took;
    logic [15:0] c;
    took = -1;
    for (int k = 0; k < n; k++) begin
      @(negedge clk_ref);
      if (dut.seq_state == 3'd3) begin
        took = k + 1;
        break;
      end
    end
    check(took > 0, $sformatf("%s: the loop free (state 3) within %0d cycles", nm, n));
    cycles(3);
    rd(A_CALCOUNT, c);
    cnt = int'(c);
    check(int'(dut.search_band) == seq_band0 && (cnt - seq_count0 <= 1 && seq_count0 - cnt <= 1) && !cal_fail,
          $sformatf("%s: the search's band %0d count %0d cal_fail %0d (undisturbed: band %0d count %0d, no cal_fail)",
                    nm, dut.search_band, cnt, cal_fail, seq_band0, seq_count0));
  endtask

  // lock within LOCK_LIMIT cycles and the ring at 8 fref within 0.1 % over 256 cycles after it (or
  // after the limit: the figure is printed either way)
  task automatic seq_lock_check(input string nm, input int cnt);
    int took;
    real r;
    logic [15:0] st;
    rd(A_STATUS, st);
    wait_for(0, LOCK_LIMIT, took);
    freq_ratio(256, r);
    check(took > 0, $sformatf("%s: lock within %0d cycles (took %0d)", nm, LOCK_LIMIT, took));
    check((r - 1.0 < 1.0e-3) && (1.0 - r < 1.0e-3),
          $sformatf("%s: ring at 8 fref within 0.1 %% (ratio %.4f)", nm, r));
    $display("case %s: band %0d count %0d cal_fail %0d status 0x%04h at the loop's release; lock %s; ring %.4f x 8 fref",
             nm, band, cnt, cal_fail, st, took > 0 ? $sformatf("after %0d cycles", took) :
             $sformatf("not within %0d cycles", LOCK_LIMIT), r);
  endtask

  // an undisturbed start at tt, 500 MHz: the reference for the cases below
  task automatic seq_ref();
    int bexp, balt, cnt;
    m.corner    = 0;
    m.fref_mhz  = 500.0;
    m.ring_dead = 1'b0;
    m.mon_ghz   = mon_ghz_of[0];
    do_reset();
    seq_counters_clear();
    seq_band0  = -1;
    seq_count0 = -1;
    for (int k = 0; k < SEARCH_BOUND; k++) begin
      @(negedge clk_ref);
      if (dut.seq_state == 3'd3) break;
    end
    cycles(3);
    seq_band0  = int'(dut.search_band);
    seq_count0 = int'(dut.cal_count);
    search_pick(0, 500.0, bexp, balt);
    check(seq_band0 == bexp || seq_band0 == balt,
          $sformatf("seq_ref: undisturbed band %0d count %0d (the search's pick %0d)", seq_band0, seq_count0, bexp));
    check(pw_cycles == STARTUP_CYCLES && pw_band8 == STARTUP_CYCLES && pw_busy == 0 && trial_other == 0,
          $sformatf("seq_ref: power-up wait %0d cycles, %0d on band 8, %0d with a search running; %0d of %0d count cycles on another band",
                    pw_cycles, pw_band8, pw_busy, trial_other, trial_cycles));
    seq_lock_check("seq_ref", seq_count0);
  endtask

  // the reference stops for dur_ps at cycle `at` after the release of reset (at < 0: in band 4's
  // count, 20 cycles in): lol and ref_loss latched (STATUS), whatever the state; the search's
  // band and count those of an undisturbed start, no cal_fail, lock; LOL_CLR clears both
  task automatic refstop_case(input string nm, input int at, input real dur_ps);
    logic [15:0] st;
    int k, cnt;
    string where;
    m.corner    = 0;
    m.fref_mhz  = 500.0;
    m.ring_dead = 1'b0;
    do_reset();
    for (k = 1; k <= SEARCH_BOUND; k++) begin
      @(negedge clk_ref);
      if (at >= 0 ? (k == at) : (dut.u_search.state == 3'd2 && dut.search_band == 4'd4 &&
                                 int'(dut.u_search.timer) == 20)) break;
    end
    where = $sformatf("cycle %0d, %s", k, seq_where());
    m.ref_dead = 1'b1;
    #(dur_ps);
    m.ref_dead = 1'b0;
    cycles(20);
    rd(A_STATUS, st);
    $display("case %s: the reference stopped %.0f ns at %s; 20 cycles after it runs again STATUS 0x%04h",
             nm, dur_ps * 1.0e-3, where, st);
    if (at >= 0 && at < FB_HOLD_CYCLES) begin
      // in the part of the power-up wait where the fb domain is held in reset (guphi_pkg's
      // FB_HOLD_CYCLES): the watchdog cannot see the stop, which only pauses the wait; nothing is
      // latched and the start goes on as undisturbed
      check(!st[1] && !st[13], $sformatf("%s: nothing latched while the fb domain is held (STATUS 0x%04h; stop at %s)", nm, st, where));
      seq_free_check(nm, SEARCH_BOUND + 20, cnt);
      seq_lock_check(nm, cnt);
      rd(A_STATUS, st);
      check(!st[1] && !st[13] && !lol, $sformatf("%s: no lol or ref_loss at lock (STATUS 0x%04h)", nm, st));
    end else begin
      check(st[1] && st[13], $sformatf("%s: lol and ref_loss latched (STATUS 0x%04h; stop at %s)", nm, st, where));
      seq_free_check(nm, SEARCH_BOUND + 20, cnt);
      seq_lock_check(nm, cnt);
      rd(A_STATUS, st);
      check(st[1] && st[13] && lol, $sformatf("%s: lol and ref_loss held at lock (STATUS 0x%04h)", nm, st));
      wr(A_CTRL, 16'h0004);
      cycles(2);
      rd(A_STATUS, st);
      check(!st[1] && !st[13] && !lol, $sformatf("%s: LOL_CLR clears both (STATUS 0x%04h)", nm, st));
    end
  endtask

  // the fb domain's state at power-up (tt 500): in reset the model's ring stops with en low, so fb
  // has no edge and the fb domain keeps what it held; mode 0 puts the watchdog's flag set, mode 1
  // its count one short of the flag (cnt 30 of 31) and the fb count's source at a value of its own,
  // into the stopped domain halfway through the reset. The domain must take its reset from fb's
  // edges in the power-up wait: no lol or ref_loss latched, the lol output low through the wait,
  // the start as undisturbed, no lol at lock
  task automatic fb_powerup_case(input string nm, input int mode);
    int k, cnt, lol_hi;
    logic [15:0] st;
    m.corner    = 0;
    m.fref_mhz  = 500.0;
    m.ring_dead = 1'b0;
    rst_n = 1'b0;
    #(10000.0);
    check(!en, $sformatf("%s: en low in reset", nm));
    if (mode == 0) dut.u_watch.lost = 1'b1;
    else begin
      dut.u_watch.lost = 1'b0;
      dut.u_watch.cnt  = 5'd30;
      dut.u_fbcnt.bin_src  = 8'd77;
      dut.u_fbcnt.gray_src = 8'd77 ^ (8'd77 >> 1);
    end
    #(10000.0);
    @(negedge clk_ref);
    rst_n = 1'b1;
    lol_hi = 0;
    for (k = 0; k < STARTUP_CYCLES; k++) begin
      @(negedge clk_ref);
      if (lol) lol_hi++;
    end
    rd(A_STATUS, st);
    $display("case %s: power-up wait with the fb domain at a stale state: lol output high %0d cycles, STATUS 0x%04h at its end",
             nm, lol_hi, st);
    check(lol_hi == 0 && !st[1] && !st[13],
          $sformatf("%s: no lol in the power-up wait and nothing latched (lol high %0d cycles, STATUS 0x%04h)", nm, lol_hi, st));
    seq_free_check(nm, SEARCH_BOUND, cnt);
    seq_lock_check(nm, cnt);
    rd(A_STATUS, st);
    check(!st[1] && !st[13] && !lol, $sformatf("%s: no lol or ref_loss at lock (STATUS 0x%04h)", nm, st));
  endtask

  // OVERRIDE written during the sequence (tt 500). mode 0: band 7 forced at the search's first
  // trial, released at its last trial's start; mode 1: band 9 forced in the power-up wait (cycle
  // 20), held through the search, released 50 cycles after the loop's release. Each trial must count
  // the band the search chose to try (no count cycle on another band), the power-up wait must run on
  // band 8, the search end on the undisturbed band and count, no cal_fail, and the loop lock; in
  // mode 1 the override must reach the band output once the loop is free (state 3)
  task automatic ovr_case(input string nm, input int mode);
    int k, cnt;
    bit held_ok;
    m.corner    = 0;
    m.fref_mhz  = 500.0;
    m.ring_dead = 1'b0;
    do_reset();
    seq_counters_clear();
    if (mode == 0) begin
      for (k = 0; k < SEARCH_BOUND; k++) begin
        @(negedge clk_ref);
        if (dut.search_busy && dut.u_search.state == 3'd1) break;
      end
      wr(A_OVERRIDE, 16'h0017);
      for (k = 0; k < SEARCH_BOUND; k++) begin
        @(negedge clk_ref);
        if (dut.u_search.bitpos == 2'd0 && dut.u_search.state == 3'd1) break;
      end
      wr(A_OVERRIDE, 16'h0000);
    end else begin
      cycles(20);
      wr(A_OVERRIDE, 16'h0019);
    end
    seq_free_check(nm, SEARCH_BOUND, cnt);
    $display("case %s: %0d of %0d count cycles on a band other than the trial's; power-up wait %0d cycles, %0d on band 8",
             nm, trial_other, trial_cycles, pw_cycles, pw_band8);
    check(trial_other == 0 && trial_cycles == 4 * BAND_COUNT_CYCLES,
          $sformatf("%s: every trial counted its own band (%0d of %0d count cycles on another)", nm, trial_other, trial_cycles));
    check(pw_cycles == STARTUP_CYCLES && pw_band8 == STARTUP_CYCLES,
          $sformatf("%s: the power-up wait on band 8 (%0d of %0d cycles)", nm, pw_band8, pw_cycles));
    if (mode == 1) begin
      check(band == 4'd9 && icp == BAND_ICP[9],
            $sformatf("%s: the override held reaches the outputs once the loop is free (band %0d icp %0d)", nm, band, icp));
      cycles(50);
      wr(A_OVERRIDE, 16'h0000);
      cycles(2);
      check(int'(band) == seq_band0, $sformatf("%s: released: band %0d, the search's", nm, band));
    end
    seq_lock_check(nm, cnt);
  endtask

  // RESTART during the band search or while locked (tt 500): at cycle `at` after the release of
  // reset (in the search), or at < 0 once locked. From the restart, as from reset: the search under
  // way stops (no search running in the power-up wait), the wait lasts 192 cycles all on band 8, a
  // new search of four trials (256 count cycles) ends on the undisturbed band and count, no
  // cal_fail, no lol, lock
  task automatic restart_search_case(input string nm, input int at);
    int k, took, cnt;
    string where;
    m.corner    = 0;
    m.fref_mhz  = 500.0;
    m.ring_dead = 1'b0;
    do_reset();
    if (at >= 0) cycles(at);
    else wait_for(0, LOCK_LIMIT, took);
    @(negedge clk_ref);
    where = seq_where();
    wr(A_CTRL, 16'h0001);
    // the edge that takes the restart pulse: from it on, every falling edge sampled is the
    // sequence's after the restart
    @(posedge clk_ref);
    seq_counters_clear();
    seq_free_check(nm, SEARCH_BOUND, cnt);
    $display("case %s: restart at %s: power-up wait %0d cycles, %0d on band 8, %0d with a search running; %0d count cycles after it",
             nm, where, pw_cycles, pw_band8, pw_busy, trial_cycles);
    check(pw_cycles == STARTUP_CYCLES && pw_band8 == STARTUP_CYCLES && pw_busy == 0,
          $sformatf("%s: the power-up wait as from reset: %0d cycles, %0d on band 8, %0d with a search running (192, 192, 0)",
                    nm, pw_cycles, pw_band8, pw_busy));
    check(trial_cycles == 4 * BAND_COUNT_CYCLES && trial_other == 0,
          $sformatf("%s: one new search of four trials after the wait (%0d count cycles, %0d on another band)", nm,
                    trial_cycles, trial_other));
    check(!lol, $sformatf("%s: no lol", nm));
    seq_lock_check(nm, cnt);
  endtask

  // The kicks' length and count are written out (KICK_CYCLES 4, RING_RETRIES 2), not taken from the
  // package, so that a change of either fails here.
  // A ring latched at the start (tt 500): the model's first start after the reset ends in the latch
  // state (latch_starts 1), fb flat. mode 1 also puts the fb domain's watchdog flag set in reset
  // (the domain, never reset with fb dead, keeps it). The power-up wait must see fb dead at its
  // cycle FB_HOLD_CYCLES + WATCH_MASK_CYCLES (no search started), drop en for KICK_CYCLES (one
  // kick, band 8), and run a whole wait again (192 cycles, on band 8, no search running); the ring
  // runs after the kick; one search of four trials ends on the undisturbed band and count, no
  // cal_fail; lock; RING reads one kick, no ring_dead; no lol output at any time and nothing latched
  task automatic kick_start_case(input string nm, input int mode);
    int k, k_kick, pw_first, cnt, lol_hi;
    logic [15:0] st, rg;
    m.corner       = 0;
    m.fref_mhz     = 500.0;
    m.ring_dead    = 1'b0;
    m.latched      = 1'b0;
    m.latch_starts = 1;
    rst_n = 1'b0;
    #(10000.0);
    if (mode == 1) dut.u_watch.lost = 1'b1;
    #(10000.0);
    @(negedge clk_ref);
    rst_n = 1'b1;
    kick_counters_clear();
    seq_counters_clear();
    k_kick   = -1;
    pw_first = -1;
    lol_hi   = 0;
    for (k = 1; k <= 3 * STARTUP_CYCLES; k++) begin
      @(negedge clk_ref);
      if (lol) lol_hi++;
      if (dut.seq_state == 3'd4 && k_kick < 0) begin
        k_kick   = k;
        pw_first = pw_cycles;
        seq_counters_clear();
      end
      if (k_kick > 0 && dut.seq_state == 3'd2) break;
    end
    check(k_kick > 0 && pw_first == FB_HOLD_CYCLES + WATCH_MASK_CYCLES + 1 && search_seen == 0 && m.latch_starts == 0,
          $sformatf("%s: fb dead at the wait's cycle %0d: kicked after %0d cycles of the wait (want %0d), no search before (%0d cycles busy)",
                    nm, FB_HOLD_CYCLES + WATCH_MASK_CYCLES, pw_first, FB_HOLD_CYCLES + WATCH_MASK_CYCLES + 1, search_seen));
    check(pw_cycles == STARTUP_CYCLES && pw_band8 == STARTUP_CYCLES && pw_busy == 0 && kick_state == 4 &&
          kick_other == 0 && kick_lows.size() == 1 && kicks_all(4) && !m.latched,
          $sformatf("%s: one kick, en low %s cycles (want %0d), %0d in state 4 (%0d off band 8); then a whole wait, %0d cycles, %0d on band 8, %0d with a search; the ring %s",
                    nm, kick_list(), 4, kick_state, kick_other, pw_cycles, pw_band8, pw_busy,
                    m.latched ? "latched" : "running"));
    $display("case %s: kicked at cycle %0d after the release of reset, en low %.1f ns", nm, k_kick, m.en_low_ps * 1.0e-3);
    seq_free_check(nm, SEARCH_BOUND, cnt);
    check(trial_cycles == 4 * BAND_COUNT_CYCLES && trial_other == 0,
          $sformatf("%s: one search of four trials after the kick (%0d count cycles, %0d on another band)", nm,
                    trial_cycles, trial_other));
    seq_lock_check(nm, cnt);
    rd(A_STATUS, st);
    rd(A_RING, rg);
    check(rg == 16'h0004 && !st[1] && !st[13] && !st[2] && lol_hi == 0 && !lol && kick_lows.size() == 1,
          $sformatf("%s: at lock RING 0x%04h (one kick, no ring_dead, fb running: 0x0004), STATUS 0x%04h: no lol, ref_loss or cal_fail; lol output high %0d cycles",
                    nm, rg, st, lol_hi));
  endtask

  // A ring that never runs (tt 500): mode 0 the model's ring_dead (f = 0 whatever en does), mode 1 a
  // ring that latches at every start (latch_starts large), with the fb domain's watchdog flag set in
  // reset. Each power-up wait sees fb dead at its cycle 168 and kicks: RING_RETRIES kicks, each en
  // low for KICK_CYCLES on band 8, then at the third wait's cycle 168 cal_fail and ring_dead, state 5
  // (the sequence stopped: en and vc_pre high, band 8), no search ever run, no lock, lol or ref_loss;
  // held 1500 cycles with no more kicks; FAIL_CLR clears cal_fail and ring_dead. mode 1 goes on: the
  // model's ring now starts when kicked (latch_starts 0, still latched), and a RESTART runs the
  // sequence again from its wait, the kick count cleared: one kick, then the undisturbed search and
  // lock.
  task automatic ring_dead_case(input string nm, input int mode);
    int k, took, cnt, lol_hi, want_k;
    logic [15:0] st, rg;
    m.corner       = 0;
    m.fref_mhz     = 500.0;
    m.ring_dead    = (mode == 0);
    m.latched      = 1'b0;
    m.latch_starts = (mode == 1) ? 1000 : 0;
    rst_n = 1'b0;
    #(10000.0);
    if (mode == 1) dut.u_watch.lost = 1'b1;
    #(10000.0);
    @(negedge clk_ref);
    rst_n = 1'b1;
    kick_counters_clear();
    seq_counters_clear();
    lol_hi = 0;
    took   = -1;
    // the third wait's cycle 168 follows three waits of 169 cycles and two kicks, and the cycles of
    // the reset's release (the reset synchroniser and state 0)
    want_k = 3 * (FB_HOLD_CYCLES + WATCH_MASK_CYCLES + 1) + 2 * 4 + 3;
    for (k = 1; k <= want_k + 50; k++) begin
      @(negedge clk_ref);
      if (lol) lol_hi++;
      if (dut.seq_state == 3'd5) begin
        took = k;
        break;
      end
    end
    check(took > 0 && took <= want_k + 1 && took >= want_k - 1,
          $sformatf("%s: the sequence stops (state 5) %0d cycles after the release of reset (want %0d +- 1)", nm, took, want_k));
    check(kick_lows.size() == 2 && kicks_all(4) && kick_state == 8 && kick_other == 0,
          $sformatf("%s: %0d kicks before (want 2), en low %s cycles each (want 4), %0d cycles in state 4 (%0d off band 8)",
                    nm, kick_lows.size(), kick_list(), kick_state, kick_other));
    cycles(3);
    rd(A_STATUS, st);
    rd(A_RING, rg);
    check(cal_fail && en && vc_pre && band == 4'd8 && !lock && search_seen == 0,
          $sformatf("%s: cal_fail %0d, en %0d, vc_pre %0d, band %0d, lock %0d; %0d cycles with a search running",
                    nm, cal_fail, en, vc_pre, band, lock, search_seen));
    check(rg == 16'h000b && st[2] && st[12:10] == 3'd5 && !st[1] && !st[13] && !st[3] && lol_hi == 0,
          $sformatf("%s: RING 0x%04h (0x000b: ring_dead, fb quiet, 2 kicks), STATUS 0x%04h (cal_fail, state 5, no lol, ref_loss or cal_done); lol output high %0d cycles",
                    nm, rg, st, lol_hi));
    $display("case %s: ring_dead %.3f us after the release of reset, kicks of %s cycles", nm,
             real'(took) * 1.0e-3 * 1.0e3 / m.fref_mhz, kick_list());
    cycles(1500);
    rd(A_STATUS, st);
    check(cal_fail && !lock && !lol && st[12:10] == 3'd5 && kick_lows.size() == 2 && en,
          $sformatf("%s: 1500 cycles on: still stopped (STATUS 0x%04h), no lock or lol, en high, no more kicks (%0d)", nm, st,
                    kick_lows.size()));
    wr(A_CTRL, 16'h0008);
    cycles(2);
    rd(A_RING, rg);
    check(!cal_fail && rg[0] == 1'b0, $sformatf("%s: FAIL_CLR clears cal_fail and ring_dead (RING 0x%04h)", nm, rg));
    if (mode == 1) begin
      // the ring latched, the next kick starts it; a restart runs the sequence again
      m.latch_starts = 0;
      kick_counters_clear();
      wr(A_CTRL, 16'h0001);
      @(posedge clk_ref);
      seq_counters_clear();
      for (k = 0; k < 2 * STARTUP_CYCLES; k++) begin
        @(negedge clk_ref);
        if (dut.seq_state == 3'd2) break;
      end
      check(kick_lows.size() == 1 && kicks_all(4) && !m.latched && pw_cycles == FB_HOLD_CYCLES + WATCH_MASK_CYCLES + 1 + STARTUP_CYCLES,
            $sformatf("%s: RESTART from state 5: one kick (en low %s cycles), the ring %s, %0d cycles of power-up wait (want %0d)", nm,
                      kick_list(), m.latched ? "latched" : "running", pw_cycles, FB_HOLD_CYCLES + WATCH_MASK_CYCLES + 1 + STARTUP_CYCLES));
      seq_free_check(nm, SEARCH_BOUND, cnt);
      seq_lock_check(nm, cnt);
      rd(A_RING, rg);
      check(rg == 16'h0004, $sformatf("%s: at lock RING 0x%04h (the kick count cleared by the restart: one kick)", nm, rg));
    end
    m.ring_dead = 1'b0;
    m.latch_starts = 0;
    m.latched = 1'b0;
  endtask

  // fb dies while the sequence runs (tt 500): the model's ring falls into its latch state, mode 0 at
  // the power-up wait's cycle 100 (while the fb domain is held), mode 1 20 cycles into the second
  // trial's count. The dead fb must be seen (mode 0 at the wait's cycle 168; mode 1 within
  // FB_QUIET_CYCLES + 6 cycles of the death), the search under way stopped, one kick of
  // KICK_CYCLES on band 8 that starts the ring, then a whole wait on band 8 with no search running,
  // one new search of four trials on the undisturbed band and count, no cal_fail, no lol, lock, RING
  // one kick
  task automatic die_case(input string nm, input int mode);
    int k, k_die, k_kick, cnt;
    logic [15:0] rg;
    string where;
    m.corner       = 0;
    m.fref_mhz     = 500.0;
    m.ring_dead    = 1'b0;
    m.latched      = 1'b0;
    m.latch_starts = 0;
    do_reset();
    kick_counters_clear();
    k_die  = -1;
    k_kick = -1;
    for (k = 1; k <= SEARCH_BOUND; k++) begin
      @(negedge clk_ref);
      if (k_die < 0 && (mode == 0 ? (dut.seq_state == 3'd1 && int'(dut.u_seq.timer) == 100) :
                        (dut.u_search.state == 3'd2 && dut.u_search.bitpos == 2'd2 && int'(dut.u_search.timer) == 20))) begin
        k_die = k;
        where = seq_where();
        m.latched = 1'b1;
      end
      if (k_die > 0 && dut.seq_state == 3'd4) begin
        k_kick = k;
        break;
      end
    end
    check(k_kick > 0 && (mode == 0 ? int'(dut.u_seq.timer) == 0 && k_kick - k_die == FB_HOLD_CYCLES + WATCH_MASK_CYCLES + 1 - 100
                                   : k_kick - k_die <= FB_QUIET_CYCLES + 6),
          $sformatf("%s: the ring latched at %s, kicked %0d cycles later", nm, where, k_kick - k_die));
    @(posedge clk_ref);
    seq_counters_clear();
    seq_free_check(nm, SEARCH_BOUND, cnt);
    $display("case %s: fb died at %s; kicked %0d cycles later, en low %s cycles", nm, where, k_kick - k_die, kick_list());
    check(kick_lows.size() == 1 && kicks_all(4) && kick_state == 4 && kick_other == 0 && !m.latched,
          $sformatf("%s: one kick, en low %s cycles (want %0d), %0d cycles in state 4 (%0d off band 8), the ring %s", nm,
                    kick_list(), 4, kick_state, kick_other, m.latched ? "latched" : "running"));
    check(pw_cycles == STARTUP_CYCLES && pw_band8 == pw_cycles && pw_busy == 0 &&
          trial_cycles == 4 * BAND_COUNT_CYCLES && trial_other == 0 && !lol,
          $sformatf("%s: after the kick a whole wait (%0d cycles, %0d on band 8, %0d with a search), one search of four trials (%0d count cycles, %0d on another band), no lol",
                    nm, pw_cycles, pw_band8, pw_busy, trial_cycles, trial_other));
    seq_lock_check(nm, cnt);
    rd(A_RING, rg);
    check(rg == 16'h0004 && !cal_fail, $sformatf("%s: at lock RING 0x%04h (one kick), no cal_fail", nm, rg));
  endtask

  initial begin
    logic [15:0] d, d2;
    int took, bad, emin, emax;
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
    rd(A_STATUS, d);
    check(d == 16'h0700, $sformatf("regs: status 0x0700 in the power-up wait (en, vc_pre, state 1) (0x%04h)", d));
    rd(A_BAND, d);
    check(d == {8'h00, BAND_ICP[8], 4'd8}, $sformatf("regs: band 8 with its table code in the power-up wait (0x%04h)", d));
    wr(A_ID, 16'h1234);
    rd(A_ID, d);
    check(d == ID_VALUE, "regs: ID ignores a write");
    // the sweep over codes' span and step: reset values, read back (0x0d, 0x0e)
    rd(A_MONSPAN, d);
    check(d == 16'h7f00, $sformatf("regs: MONSPAN resets to 0x7f00, all 128 codes from 0 (0x%04h)", d));
    rd(A_MONSTEP, d);
    check(d == 16'h0301, $sformatf("regs: MONSTEP resets to 0x0301, stride 1, both lanes (0x%04h)", d));
    wr(A_MONSPAN, 16'hbeef);
    rd(A_MONSPAN, d);
    check(d == 16'h3e6f, $sformatf("regs: MONSPAN reads back 0xbeef's fields 0x3e6f (0x%04h)", d));
    wr(A_MONSTEP, 16'hffff);
    rd(A_MONSTEP, d);
    check(d == 16'hf37f, $sformatf("regs: MONSTEP reads back 0xffff's fields 0xf37f (0x%04h)", d));
    wr(A_MONSPAN, 16'h7f00);
    wr(A_MONSTEP, 16'h0301);
    wr(A_RING, 16'hffff);
    rd(A_RING, d);
    check(d == 16'h0000, $sformatf("regs: RING (0x1e) reads 0 in the power-up wait (no kick, no ring_dead, fb running) and ignores a write (0x%04h)", d));
    wr(A_MONCIDX, 16'hffff);
    rd(A_MONCIDX, d);
    check(d[15] == 1'b0 && d[14:10] == 5'd0 && d[7] == 1'b0, $sformatf("regs: MONCIDX (0x1c) ignores a write, nothing ready (0x%04h)", d));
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
      // one cycle late, two across a segment boundary (both lanes cross theirs at c = 16k; at c = 0
      // lane 1 comes from where the case before left it)
      if (c % 16 == 0) begin
        if (c > 0 && (dut.u_slew0.arrived || dut.u_slew1.arrived)) bad++;
        @(negedge clk_ref);
      end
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

    // ---------------- the lanes' slew (mission mode): jumps both ways, across 127 -> 0 and
    // 0 -> 127, the tie (64: up), writes that turn a slew, targets at random
    // each arrival the distance plus the segment boundaries crossed (a boundary takes two cycles)
    slew_case("slew_tie",      0, 64, 64, 0,    0, 0, 0,      68, 68);
    slew_case("slew_tie_b",  100, 36, 36, 100,  0, 0, 0,      68, 68);
    slew_case("slew_wrap1",  127, 0, 0, 127,    0, 0, 0,      2, 2);
    slew_case("slew_wrap13", 120, 5, 5, 120,    0, 0, 0,      14, 14);
    slew_case("slew_40",      10, 50, 50, 10,   0, 0, 0,      43, 43);
    slew_case("slew_63",       0, 65, 65, 0,    0, 0, 0,      67, 67);
    // lane 0 up to 19 (across 16), then down to 5 (35); lane 1 down to 81 (across 96), then up
    // across 127 (68)
    slew_case("slew_turn",     0, 100, 60, 40,  20, 5, 127,   35, 68);
    // at cycle 10 each lane 64 from its new code: lane 0 (at 10) goes on up to 74, lane 1 (at 119,
    // on its way down across 127 -> 0) turns up, across 127 -> 0 again, to 55: both at cycle 78
    slew_case("slew_turn_tie", 0, 0, 30, 100,   10, 74, 55,   78, 78);
    slew_random("slew_random", 3000);
    @(negedge clk_ref);
    lane0_code = 7'd0;
    lane1_code = 7'h7f;
    cycles(70);

    // ---------------- scripted band searches (u_bs): the calibration's tolerance and the tie rule
    @(negedge clk_ref);
    s_rst_n = 1'b1;
    // the thresholds are written out (CAL_TOL_COUNTS 5, LOCK_TOL 1, LOL_TOL 2, 6 windows of 32
    // cycles), not taken from the package, so that a change of one of them fails here
    search_case("search_tol_in_fast",  6, 69, 50, 6, 69, 1'b0);
    search_case("search_tol_out_fast", 6, 70, 50, 6, 70, 1'b1);
    search_case("search_tol_in_slow",  9, 72, 59, 10, 59, 1'b0);
    search_case("search_tol_out_slow", 9, 72, 58, 10, 58, 1'b1);
    search_case("search_tie",          6, 67, 61, 6, 67, 1'b0);
    search_case("search_tie_slow",     6, 67, 62, 7, 62, 1'b0);
    search_case("search_tie_fast",     6, 66, 61, 6, 66, 1'b0);
    search_case("search_exact",        3, 64, 40, 3, 64, 1'b0);
    search_case("search_all_slow",    -1, 0, 60, 0, 60, 1'b0);
    search_case("search_all_fast",    15, 66, 0, 15, 66, 1'b0);

    // ---------------- scripted lock detect (u_ld): LOCK_TOL, LOL_TOL both ways, a lost reference
    detect_acquire(40, 1, 400, took);
    check(took >= 191 && took <= 194,
          $sformatf("detect_tol_in: a 1-count step in the second window still locks at 192 cycles (took %0d)", took));
    detect_acquire(40, 2, 400, took);
    check(took >= 255 && took <= 258,
          $sformatf("detect_tol_out: a 2-count step in the second window restarts the run: lock at 256 cycles (took %0d)", took));
    for (int dir = 0; dir < 2; dir++) begin
      string sg;
      sg = dir == 0 ? "+" : "-";
      if (dir == 1) detect_acquire(-1, 0, 400, took);
      @(posedge clk_ref);
      s_slip = dir == 0 ? 2 : -2;
      cycles(100);
      check(s_lock && !s_lol, $sformatf("detect_slip: %s2 counts while locked: no lol", sg));
      s_slip = dir == 0 ? 1 : -1;
      cycles(3);
      check(!s_lock && s_lol, $sformatf("detect_slip: %s3 counts while locked: lol, lock low", sg));
      @(negedge clk_ref);
      s_lol_clr = 1'b1;
      @(negedge clk_ref);
      s_lol_clr = 1'b0;
      check(!s_lol, "detect_slip: lol_clr clears lol");
    end
    detect_acquire(-1, 0, 400, took);
    @(negedge clk_ref);
    s_lost = 1'b1;
    @(negedge clk_ref);
    s_lost = 1'b0;
    check(!s_lock && s_lol && s_loss, "detect_ref_lost: the reference loss flag drops lock, sets lol and ref_loss");
    @(negedge clk_ref);
    s_lol_clr = 1'b1;
    @(negedge clk_ref);
    s_lol_clr = 1'b0;
    check(!s_lol && !s_loss, "detect_ref_lost: lol_clr clears lol and ref_loss");

    // ---------------- the pump code by the search's count
    icp_cols_case();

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
    check(icp == want_icp(band, dut.cal_count, dut.table_icp) && dut.table_icp[4*band+:4] == ~4'(BAND_ICP[band]),
          $sformatf("override: icp follows the table by the count (%0d, count %0d)", icp, dut.cal_count));
    wr(A_TABLE0 + 5'(band >> 2), d2);
    cycles(2);
    check(icp == want_icp(band, dut.cal_count, dut.table_icp), "override: table restored");
    rd(A_BAND, d);
    check(d[3:0] == band && d[7:4] == icp, $sformatf("override: band register 0x%04h", d));
    wait_for(0, LOCK_LIMIT, took);
    check(took > 0, "override: locked again");

    // ---------------- monitor (tt 500, locked)
    mon_sweep_check("monitor");

    // ---------------- mon_near (tt 500, locked): T_mon / (T/2) = 26/3 exactly
    m.mon_ghz = 2.0 * 8.0 * m.fref_mhz * 1.0e-3 * 3.0 / 26.0;
    wr(A_CTRL, 16'h0002);
    cycles(3);
    check(dut.sweep_busy, "mon_near: sweep running");
    wait_for(3, 2000000, took);
    check(took > 0, $sformatf("mon_near: sweep ends within 2000000 cycles (took %0d)", took));
    rd(A_STATUS, d);
    check(d[6] == 1'b1 && d[7] == 1'b0, $sformatf("mon_near: status done, no error (0x%04h)", d));
    rd(A_MONNEAR, d);
    check(d == 16'h0fff, $sformatf("mon_near: every reading flagged near (MONNEAR 0x%04h)", d));
    rd(A_MONRATIO, d);
    pr = 4096.0 * 26.0 / 3.0;
    check(real'(d) > pr - 2.0 && real'(d) < pr + 2.0, $sformatf("mon_near: MONRATIO %0d, 4096 x 26/3 = %.2f", d, pr));
    m.mon_ghz = mon_ghz_of[0];

    // ---------------- restart (tt 500)
    wr(A_CTRL, 16'h0001);
    cycles(3);
    check(vc_pre && !lock && !lol, "restart: vc_pre high, lock low, no lol");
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

    // ---------------- monitor clock dead, then a sweep that must read right (tt 500, locked)
    m.mon_dead = 1'b1;
    wr(A_CTRL, 16'h0002);
    cycles(3);
    check(dut.sweep_busy, "mon_dead: sweep running");
    wait_for(3, (1 << MON_TIMEOUT_LOG2) + 1000, took);
    check(took > 0, $sformatf("mon_dead: sweep ends within %0d cycles", (1 << MON_TIMEOUT_LOG2) + 1000));
    rd(A_STATUS, d);
    check(d[7] == 1'b1, $sformatf("mon_dead: status shows mon_err (0x%04h)", d));
    m.mon_dead = 1'b0;
    check(lock, "mon_dead: still locked");
    // the mission codes 64 from the sweep's 0x25 (the longest slew, the tie: up, 0x65 -> 0x7f -> 0
    // -> 0x25), so that each lane's readings wait 64 cycles for its code (the watch's slew_req_bad)
    @(negedge clk_ref);
    lane0_code = 7'h65;
    lane1_code = 7'h65;
    mon_sweep_check("mon_after_dead");
    cycles(70);
    check(m.lane_code(l0_sel, l0_therm) == 8'h65 && m.lane_code(l1_sel, l1_therm) == 8'h65,
          $sformatf("mon_after_dead: both lanes back at their mission code 0x65 (%0d, %0d)",
                    m.lane_code(l0_sel, l0_therm), m.lane_code(l1_sel, l1_therm)));
    @(negedge clk_ref);
    lane0_code = 7'd0;
    lane1_code = 7'h7f;
    cycles(70);

    // ---------------- the monitor domain's reset, a stale count, a configuration write mid-sweep
    mon_reset_case();
    mon_stale_case();
    mon_cfg_case();
    mon_codes_case();

    // ---------------- slips while locked (tt 500)
    m.fb_skip(2);
    emin = 1000;
    emax = -1000;
    for (int k = 0; k < 300; k++) begin
      @(posedge clk_ref);
      if (int'(dut.u_lock.e) < emin) emin = int'(dut.u_lock.e);
      if (int'(dut.u_lock.e) > emax) emax = int'(dut.u_lock.e);
    end
    $display("case slip: drift from lock over 300 cycles after 2 fb cycles dropped: %0d to %0d", emin, emax);
    check(lock && !lol, "slip: 2 fb cycles dropped while locked: no lol, lock held");
    wr(A_CTRL, 16'h0001);
    cycles(3);
    lock_case(0, 500.0, 1'b1);
    m.fb_skip(4);
    wait_for(2, 100, took);
    check(took > 0 && !lock, $sformatf("slip: 4 fb cycles dropped while locked: lol within 100 cycles (took %0d)", took));
    wait_for(0, LOCK_LIMIT, took);
    check(took > 0 && lol, $sformatf("slip: locks again (took %0d), lol held", took));
    wr(A_CTRL, 16'h0004);
    cycles(2);
    check(!lol && lock, "slip: lol cleared, lock stays");

    // ---------------- the reference stops while locked (tt 500)
    begin
      real t0, tl;
      t0 = $realtime;
      m.ref_dead = 1'b1;
      tl = -1.0;
      for (int k = 0; k < 2000; k++) begin
        #(100.0);
        if (!lock && lol) begin
          tl = $realtime - t0;
          break;
        end
      end
      check(tl > 0.0 && tl < 200000.0, $sformatf("ref_stop: lock low and lol high %.1f ns after the reference stops (within 200 ns)", tl * 1.0e-3));
      #(1000000.0);
      check(!lock && lol, $sformatf("ref_stop: lock low, lol high 1 us on (ring at %.3f GHz)", m.f_now));
      m.ref_dead = 1'b0;
      cycles(20);
      check(!lock && lol, "ref_stop: the reference back: lock low, lol held");
      rd(A_STATUS, d);
      check(d[1] == 1'b1 && d[13] == 1'b1, $sformatf("ref_stop: status shows lol and ref_loss (0x%04h)", d));
      wait_for(0, LOCK_LIMIT, took);
      check(took > 0 && lol, $sformatf("ref_stop: locks again (took %0d), lol held", took));
      wr(A_CTRL, 16'h0004);
      cycles(2);
      rd(A_STATUS, d);
      check(!lol && lock && d[13] == 1'b0, $sformatf("ref_stop: LOL_CLR clears lol and ref_loss, lock stays (0x%04h)", d));
    end

    // ---------------- fb stops while locked (tt 500)
    m.ring_dead = 1'b1;
    wait_for(2, 20, took);
    check(took > 0 && !lock, $sformatf("fb_stop: lol within 20 cycles of fb stopping (took %0d)", took));
    m.ring_dead = 1'b0;

    // ---------------- calibration that cannot succeed
    fail_case("fail_low", 0, 0.75 * F_MID_GHZ[0][15] * 125.0, 15);
    fail_case("fail_high", 1, 1.25 * F_MID_GHZ[1][0] * 125.0, 0);

    // ---------------- the reference lost in the power-up wait or the band search (tt 500)
    seq_ref();
    refstop_case("refstop_band4", -1, 372000.0);
    foreach (refstop_at[i]) refstop_case($sformatf("refstop_%0d", refstop_at[i]), refstop_at[i], 372000.0);

    // ---------------- the fb domain at a stale state after a reset without fb edges (tt 500)
    fb_powerup_case("fb_stale_flag", 0);
    fb_powerup_case("fb_stale_count", 1);

    // ---------------- OVERRIDE written during the power-up wait or the band search (tt 500)
    ovr_case("ovr_search", 0);
    ovr_case("ovr_wait", 1);

    // ---------------- RESTART during the band search or while locked (tt 500)
    restart_search_case("restart_trial1", 210);
    restart_search_case("restart_trial2", 300);
    restart_search_case("restart_trial4", 480);
    restart_search_case("restart_locked", -1);

    // ---------------- a ring that does not run: latched at the start, never running, dying (tt 500)
    kick_start_case("kick_start", 0);
    kick_start_case("kick_start_stale", 1);
    ring_dead_case("ring_dead", 0);
    ring_dead_case("ring_stuck", 1);
    die_case("die_wait", 0);
    die_case("die_trial", 1);

    // ---------------- the slew's watch over the whole run
    check(slew_pin_bad == 0 && slew_moves > 5000 && slew_bounds > 100,
          $sformatf("slew_watch: %0d cycles of a lane moving, %0d select changes (each alone, at a boundary code), one pin a cycle, each a code's own pins or a boundary's middle: %0d wrong",
                    slew_moves, slew_bounds, slew_pin_bad));
    check(slew_step_bad == 0, $sformatf("slew_watch: every cycle the bench's step toward the target, the shorter way (64 up), a boundary in two (up the leg then the select, down the select then the leg): %0d wrong", slew_step_bad));
    check(slew_req_bad == 0 && slew_reqs >= 150,
          $sformatf("slew_watch: %0d requests of a lane's count, each with the lane at the sweep's code for %0d cycles: %0d wrong",
                    slew_reqs, MON_SETTLE_CYCLES - 1, slew_req_bad));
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
