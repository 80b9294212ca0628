// startup_seq: guphi's start-up sequence, reset to lock detect.
// Clock: clk_ref. Reset: rst_n (synchronised to clk_ref), synchronous, active low.
//
// Q_OFF      in reset: en low (the bias off, and with it the pump's and the lanes' currents; the
//            ring runs on whatever vc the filter holds, or not at all below its start), vc_pre low.
// Q_POWER    from the first cycle after reset (or a restart, or a kick's end): en high, vc_pre high
//            (the control voltage held at its mid-window preset), for STARTUP_CYCLES: the bias, the
//            ring and the preset settle. fb_hold is high in Q_OFF and Q_KICK and through the first
//            FB_HOLD_CYCLES of the wait (the fb domain held in reset, taking it from fb's own edges
//            once the ring runs), watch_ok low until WATCH_MASK_CYCLES after that (the watchdog's
//            flag ignored until the released domain's flag has crossed); both are registers, each a
//            crossing's or an output gate's input.
// Q_SEARCH   band_search runs (vc_pre stays high: every band is counted at the preset).
// Q_LOCK     vc_pre low, the loop free on the chosen band and its pump code; lock_detect runs.
// Q_KICK     fb dead (below): en low for KICK_CYCLES (the ring's start cell holds the ring in a fixed
//            differential state while en is low and starts it when en rises), vc_pre high, the fb
//            domain held; then Q_POWER, a whole power-up wait again.
// Q_DEAD     fb still dead after RING_RETRIES kicks: cal_fail and ring_dead set, the sequence
//            stopped with the wait's outputs (en high, vc_pre high, band 8, no search, the loop not
//            freed) until a restart or reset.
// fb dead: fb_quiet (fb_watch: no fb round trip for FB_QUIET_CYCLES, counted in clk_ref without the fb
// domain's reset) in Q_POWER from the wait's cycle FB_HOLD_CYCLES + WATCH_MASK_CYCLES (168, where
// watch_ok rises; the ring must run by then: guphi_pkg, FB_HOLD_CYCLES), or in Q_SEARCH. The cycle
// it is seen (kick, one cycle) the sequence goes to Q_KICK, or to Q_DEAD when RING_RETRIES kicks
// were made since the last reset or restart; guphi_ctrl feeds kick to band_search's stop beside
// restart, so a search under way ends and the band is 8 through the kick and the wait that follows,
// as after a restart. watch_ok does not rise while fb is quiet (a ring dead through the hold never
// reset the fb domain, whose watchdog flag is then whatever it powered up with), so a dead ring
// latches no loss of the reference.
// The kicks are counted since the last reset or restart, not since the last live wait, so the
// sequence always ends, in Q_LOCK or Q_DEAD, after at most RING_RETRIES + 1 waits and searches.
// In Q_LOCK a dead fb is left to lock detect (lol, no lock), as before.
// A search that ends flagged still goes on to Q_LOCK with the nearest band (the loop may yet lock
// if 8 fref is just past the search's tolerance) and sets cal_fail, held until fail_clr. A restart
// (a register write) goes back to Q_POWER from any state; en stays high (from Q_KICK it rises, the
// kick cut short). The same pulse stops a band search under way
// and sets band 8 (guphi_ctrl feeds it to band_search's stop), so the wait that follows is as from
// reset: on band 8, with no search running; cal_fail and ring_dead stay held, the kick count is
// cleared.
// seq_state (3 bits, in the status register): the state's code below.
// Reset: the state, the kick count and every output (fb_hold high, watch_ok low); timer and started
// have none (each is set in the state before the one that reads it).
module startup_seq
  import guphi_pkg::*;
(
    input  logic       clk,
    input  logic       rst_n,
    input  logic       restart,
    input  logic       search_done,
    input  logic       search_fail,
    input  logic       fail_clr,
    input  logic       fb_quiet,
    output logic       en,
    output logic       vc_pre,
    output logic       search_start,
    output logic       lock_en,
    output logic       cal_fail,
    output logic       ring_dead,
    output logic       kick,
    output logic       wait_start,
    output logic [KICK_W-1:0] kicks,
    output logic       fb_hold,
    output logic       watch_ok,
    output logic [2:0] seq_state
);
  typedef enum logic [2:0] {
    Q_OFF    = 3'd0,
    Q_POWER  = 3'd1,
    Q_SEARCH = 3'd2,
    Q_LOCK   = 3'd3,
    Q_KICK   = 3'd4,
    Q_DEAD   = 3'd5
  } qstate_t;
  qstate_t state;

  localparam int TW = $clog2(STARTUP_CYCLES);

  logic [TW-1:0] timer;
  logic          started, kick_end;

  assign seq_state = state;

  // fb dead in the wait (from its cycle FB_HOLD_CYCLES + WATCH_MASK_CYCLES, where watch_ok would
  // rise) or in the search: this cycle leaves for Q_KICK or Q_DEAD
  logic live_from;
  assign live_from = (timer > TW'(FB_HOLD_CYCLES + WATCH_MASK_CYCLES - 1));
  assign kick      = !restart && fb_quiet &&
                     ((state == Q_POWER && live_from) || state == Q_SEARCH);
  assign kick_end = (state == Q_KICK) && (timer == TW'(KICK_CYCLES - 1));
  // the cycle before a power-up wait's first: fb_watch's quiet count starts again with the wait
  assign wait_start = restart || state == Q_OFF || kick_end;

  always_ff @(posedge clk) begin
    if (!rst_n) begin
      state        <= Q_OFF;
      en           <= 1'b0;
      vc_pre       <= 1'b0;
      search_start <= 1'b0;
      lock_en      <= 1'b0;
      cal_fail     <= 1'b0;
      ring_dead    <= 1'b0;
      kicks        <= '0;
    end else begin
      search_start <= 1'b0;
      if (fail_clr) begin
        cal_fail  <= 1'b0;
        ring_dead <= 1'b0;
      end
      if (restart) begin
        state   <= Q_POWER;
        en      <= 1'b1;
        vc_pre  <= 1'b1;
        lock_en <= 1'b0;
        kicks   <= '0;
      end else if (kick) begin
        if (kicks == KICK_W'(RING_RETRIES)) begin
          state     <= Q_DEAD;
          cal_fail  <= 1'b1;
          ring_dead <= 1'b1;
        end else begin
          state <= Q_KICK;
          en    <= 1'b0;
          kicks <= kicks + 1'b1;
        end
      end else begin
        case (state)
          Q_OFF: begin
            state  <= Q_POWER;
            en     <= 1'b1;
            vc_pre <= 1'b1;
          end
          Q_POWER: begin
            if (timer == TW'(STARTUP_CYCLES - 1)) begin
              state        <= Q_SEARCH;
              search_start <= 1'b1;
            end
          end
          Q_SEARCH: begin
            if (started && search_done) begin
              state   <= Q_LOCK;
              vc_pre  <= 1'b0;
              lock_en <= 1'b1;
              if (search_fail) cal_fail <= 1'b1;
            end
          end
          Q_KICK: begin
            if (kick_end) begin
              state <= Q_POWER;
              en    <= 1'b1;
            end
          end
          default: ;  // Q_LOCK: stays until a restart; Q_DEAD: the same
        endcase
      end
    end
  end

  // the fb domain's hold and the watchdog's mask: from the state and the wait's timer, registered
  // (the next cycle's values: a restart, Q_OFF or a kick starts both again). watch_ok does not rise
  // while fb is quiet: a ring dead through the hold never reset the fb domain, whose flag is then
  // whatever it powered up with (the kick follows in that cycle). In Q_KICK and Q_DEAD the domain is
  // held and its flag ignored, as in reset.
  always_ff @(posedge clk) begin
    if (!rst_n) begin
      fb_hold  <= 1'b1;
      watch_ok <= 1'b0;
    end else if (wait_start || kick || state == Q_KICK || state == Q_DEAD) begin
      fb_hold  <= 1'b1;
      watch_ok <= 1'b0;
    end else if (state == Q_POWER) begin
      fb_hold  <= (timer < TW'(FB_HOLD_CYCLES - 1));
      watch_ok <= (timer >= TW'(FB_HOLD_CYCLES + WATCH_MASK_CYCLES - 1)) && !fb_quiet;
    end else begin
      fb_hold  <= 1'b0;
      watch_ok <= 1'b1;
    end
  end

  // the power-up wait's timer (cleared on entering it or a kick; in a kick it counts the kick's
  // cycles) and the search's first cycle
  always_ff @(posedge clk) begin
    if (wait_start || kick) timer <= '0;
    else if (state == Q_POWER || state == Q_KICK) timer <= timer + 1'b1;
    started <= (state == Q_SEARCH);   // band_search's done falls the cycle after its start
  end
endmodule
