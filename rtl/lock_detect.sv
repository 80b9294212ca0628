// lock_detect: lock, and loss of lock held until cleared.
// Clock: clk_ref. Reset: rst_n (synchronised to clk_ref), asynchronous, active low.
//
// The loop is locked when fb makes exactly one rising edge for each reference edge, with no slip.
// d = (fb edges, carried by gray_cross) - (reference cycles), both counters modulo 2^FBCNT_W, is
// constant at lock up to the crossing's one count (an fb edge that lands near a reference edge is
// seen on one side or the other). While enable is high (the start-up sequence has chosen the band
// and released vc_pre), d is checked at the end of each window of LOCK_WINDOW_CYCLES cycles against
// d0, its value when the run of windows began: a window within LOCK_TOL (1) of d0 counts good, any
// other restarts the run at the new d. LOCK_WINDOWS good windows in a row set lock (a mean
// frequency error below about 1/192 = 0.5 % and no slip over 384 ns at 500 MHz) and take d0 anew.
// While locked, d is checked every cycle: a drift of more than LOL_TOL (2) fb cycles from d0 (a slip
// of two or more fb cycles, e.g. when the reference moves beyond the band's reach) drops lock and
// sets lol, which stays high until lol_clr (a register write), even if the loop locks again. The
// acquisition then starts over, so lock may return while lol is still held. enable low clears lock
// (not lol).
module lock_detect
  import guphi_pkg::*;
(
    input  logic               clk,
    input  logic               rst_n,
    input  logic               enable,
    input  logic [FBCNT_W-1:0] fbcnt,
    input  logic               lol_clr,
    output logic               lock,
    output logic               lol
);
  localparam int TW = $clog2(LOCK_WINDOW_CYCLES);
  localparam int GW = $clog2(LOCK_WINDOWS + 1);

  logic [FBCNT_W-1:0] refcnt, d, d0;
  logic signed [FBCNT_W-1:0] e;
  logic [TW-1:0] timer;
  logic [GW-1:0] good;
  logic within_lock, beyond_lol;

  assign d           = fbcnt - refcnt;
  assign e           = $signed(d - d0);
  assign within_lock = (e <= FBCNT_W'(LOCK_TOL)) && (e >= -FBCNT_W'(LOCK_TOL));
  assign beyond_lol  = (e > FBCNT_W'(LOL_TOL)) || (e < -FBCNT_W'(LOL_TOL));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      refcnt <= '0;
      d0     <= '0;
      timer  <= '0;
      good   <= '0;
      lock   <= 1'b0;
      lol    <= 1'b0;
    end else begin
      refcnt <= refcnt + 1'b1;
      if (lol_clr) lol <= 1'b0;
      if (!enable) begin
        lock  <= 1'b0;
        good  <= '0;
        timer <= '0;
        d0    <= d;
      end else if (lock) begin
        if (beyond_lol) begin
          lock  <= 1'b0;
          lol   <= 1'b1;
          good  <= '0;
          timer <= '0;
          d0    <= d;
        end
      end else begin
        timer <= timer + 1'b1;
        if (timer == TW'(LOCK_WINDOW_CYCLES - 1)) begin
          if (within_lock) begin
            if (good == GW'(LOCK_WINDOWS - 1)) begin
              lock <= 1'b1;
              good <= '0;
              d0   <= d;
            end else begin
              good <= good + 1'b1;
            end
          end else begin
            good <= '0;
            d0   <= d;
          end
        end
      end
    end
  end
endmodule
