// lock_detect: lock, and loss of lock held until cleared.
// Clock: clk_ref. Reset: rst_n (synchronised to clk_ref), synchronous, active low, on lock, lol,
// ref_loss and the free-running reference count refcnt (d is a difference of two free-running
// counts: refcnt must step every cycle, enable or not, so the logic never clears it); the window
// timer, the count of good windows and d0 are cleared or taken while enable is low (it is low in
// reset and until the sequence frees the loop), so each is written before it is used.
//
// The loop is locked when fb makes exactly one rising edge for each reference edge, with no slip.
// d = (fb edges, carried by gray_cross) - (reference cycles), both counters modulo 2^FBCNT_W, is
// constant at lock up to the crossing's one count (an fb edge that lands near a reference edge is
// seen on one side or the other). While enable is high (the start-up sequence has chosen the band
// and released vc_pre), d is checked at the end of each window of LOCK_WINDOW_CYCLES cycles against
// d0, its value when the run of windows began: a window within LOCK_TOL (1) of d0 counts good, any
// other restarts the run at the new d. LOCK_WINDOWS good windows in a row set lock (a mean
// frequency error below about 1/192 = 0.5 % and no slip over 384 ns at 500 MHz) and take d0 anew.
// While locked, d is checked every cycle: a drift e = d - d0, taken signed, of more than LOL_TOL (2)
// fb cycles either way (a slip of three or more fb cycles, e.g. when the reference moves beyond the
// band's reach, or fb stops) drops lock and sets lol, which stays high until lol_clr (a register
// write), even if the loop locks again. The acquisition then starts over, so lock may return while
// lol is still held. enable low clears lock (not lol).
// ref_lost (the fb-domain watchdog's flag, through sync2: the reference stopped, now running again)
// does the same as a slip, at once, whether or not lock was high and whether or not enable is (a
// loss in the power-up wait or the band search is latched too), and also sets ref_loss (held until
// lol_clr, like lol): while clk_ref is stopped these flops cannot move, and guphi_ctrl gates the
// lock and lol outputs with the watchdog's own flag.
// Widths: FBCNT_W (8) bits hold d modulo 256; e's signed range (-128..127) is far beyond LOL_TOL,
// and a drift over a run of acquisition windows (at most 192 x 1.74, fb at most 2.74 fref) can only
// alias into LOCK_TOL of d0 at a window's end if it moved by a multiple of 256 in each 32-cycle
// window, an fb of 9 fref.
module lock_detect
  import guphi_pkg::*;
(
    input  logic               clk,
    input  logic               rst_n,
    input  logic               enable,
    input  logic [FBCNT_W-1:0] fbcnt,
    input  logic               lol_clr,
    input  logic               ref_lost,
    output logic               lock,
    output logic               lol,
    output logic               ref_loss
);
  localparam int TW = $clog2(LOCK_WINDOW_CYCLES);
  localparam int GW = $clog2(LOCK_WINDOWS + 1);

  logic [FBCNT_W-1:0] refcnt, d, d0;
  logic signed [FBCNT_W-1:0] e;
  logic [TW-1:0] timer;
  logic [GW-1:0] good;
  logic within_lock, beyond_lol, window_end, lock_set, restart_run;

  assign d           = fbcnt - refcnt;
  assign e           = $signed(d - d0);
  assign within_lock = (e <= FBCNT_W'(LOCK_TOL)) && (e >= -FBCNT_W'(LOCK_TOL));
  assign beyond_lol  = (e > FBCNT_W'(LOL_TOL)) || (e < -FBCNT_W'(LOL_TOL));
  assign window_end  = !lock && (timer == TW'(LOCK_WINDOW_CYCLES - 1));
  assign lock_set    = enable && !ref_lost && window_end && within_lock &&
                       (good == GW'(LOCK_WINDOWS - 1));
  // a loss (while locked, or of the reference), or a window out of tolerance: the run starts again
  assign restart_run = !enable || ref_lost || (lock && beyond_lol) || (window_end && !within_lock);

  always_ff @(posedge clk) begin
    if (!rst_n) begin
      lock     <= 1'b0;
      lol      <= 1'b0;
      ref_loss <= 1'b0;
      refcnt   <= '0;
    end else begin
      refcnt <= refcnt + 1'b1;
      if (lol_clr) begin
        lol      <= 1'b0;
        ref_loss <= 1'b0;
      end
      if (ref_lost) begin
        lock     <= 1'b0;
        lol      <= 1'b1;
        ref_loss <= 1'b1;
      end else if (!enable) lock <= 1'b0;
      else if (lock && beyond_lol) begin
        lock <= 1'b0;
        lol  <= 1'b1;
      end else if (lock_set) lock <= 1'b1;
    end
  end

  always_ff @(posedge clk) begin
    if (restart_run || lock_set) begin
      good  <= '0;
      timer <= '0;
      d0    <= d;
    end else if (!lock) begin
      timer <= timer + 1'b1;
      if (window_end) good <= good + 1'b1;
    end
  end
endmodule
