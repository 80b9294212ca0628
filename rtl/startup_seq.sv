// startup_seq: guphi's start-up sequence, reset to lock detect.
// Clock: clk_ref. Reset: rst_n (synchronised to clk_ref), synchronous, active low.
//
// Q_OFF      in reset: en low (the bias off, and with it the pump's and the lanes' currents; the
//            ring runs on whatever vc the filter holds, or not at all below its start), vc_pre low.
// Q_POWER    from the first cycle after reset (or a restart): en high, vc_pre high (the control
//            voltage held at its mid-window preset), for STARTUP_CYCLES: the bias, the ring and
//            the preset settle. fb_hold is high in Q_OFF and through the first FB_HOLD_CYCLES of
//            the wait (the fb domain held in reset, taking it from fb's own edges once the ring
//            runs), watch_ok low until WATCH_MASK_CYCLES after that (the watchdog's flag ignored
//            until the released domain's flag has crossed); both are registers, each a crossing's
//            or an output gate's input.
// Q_SEARCH   band_search runs (vc_pre stays high: every band is counted at the preset).
// Q_LOCK     vc_pre low, the loop free on the chosen band and its pump code; lock_detect runs.
// A search that ends flagged still goes on to Q_LOCK with the nearest band (the loop may yet lock
// if 8 fref is just past the search's tolerance) and sets cal_fail, held until fail_clr. A restart
// (a register write) goes back to Q_POWER from any state; en stays high. The same pulse stops a
// band search under way and sets band 8 (guphi_ctrl feeds it to band_search's stop), so the wait
// that follows is as from reset: on band 8, with no search running; cal_fail stays held.
// seq_state (3 bits, in the status register): the state's code below.
// Reset: the state and every output (fb_hold high, watch_ok low); timer and started have none (each is set in the state before
// the one that reads it).
module startup_seq
  import guphi_pkg::*;
(
    input  logic       clk,
    input  logic       rst_n,
    input  logic       restart,
    input  logic       search_done,
    input  logic       search_fail,
    input  logic       fail_clr,
    output logic       en,
    output logic       vc_pre,
    output logic       search_start,
    output logic       lock_en,
    output logic       cal_fail,
    output logic       fb_hold,
    output logic       watch_ok,
    output logic [2:0] seq_state
);
  typedef enum logic [2:0] {
    Q_OFF    = 3'd0,
    Q_POWER  = 3'd1,
    Q_SEARCH = 3'd2,
    Q_LOCK   = 3'd3
  } qstate_t;
  qstate_t state;

  localparam int TW = $clog2(STARTUP_CYCLES);

  logic [TW-1:0] timer;
  logic          started;

  assign seq_state = state;

  always_ff @(posedge clk) begin
    if (!rst_n) begin
      state        <= Q_OFF;
      en           <= 1'b0;
      vc_pre       <= 1'b0;
      search_start <= 1'b0;
      lock_en      <= 1'b0;
      cal_fail     <= 1'b0;
    end else begin
      search_start <= 1'b0;
      if (fail_clr) cal_fail <= 1'b0;
      if (restart) begin
        state   <= Q_POWER;
        en      <= 1'b1;
        vc_pre  <= 1'b1;
        lock_en <= 1'b0;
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
          default: ;  // Q_LOCK: stays until a restart
        endcase
      end
    end
  end

  // the fb domain's hold and the watchdog's mask: from the state and the wait's timer, registered
  // (the next cycle's values: a restart or Q_OFF starts both again)
  always_ff @(posedge clk) begin
    if (!rst_n) begin
      fb_hold  <= 1'b1;
      watch_ok <= 1'b0;
    end else if (restart || state == Q_OFF) begin
      fb_hold  <= 1'b1;
      watch_ok <= 1'b0;
    end else if (state == Q_POWER) begin
      fb_hold  <= (timer < TW'(FB_HOLD_CYCLES - 1));
      watch_ok <= (timer >= TW'(FB_HOLD_CYCLES + WATCH_MASK_CYCLES - 1));
    end else begin
      fb_hold  <= 1'b0;
      watch_ok <= 1'b1;
    end
  end

  // the power-up wait's timer (cleared on entering it) and the search's first cycle
  always_ff @(posedge clk) begin
    if (restart || state == Q_OFF) timer <= '0;
    else if (state == Q_POWER) timer <= timer + 1'b1;
    started <= (state == Q_SEARCH);   // band_search's done falls the cycle after its start
  end
endmodule
