// band_search: chooses the ring's band by counting divided cycles against reference cycles.
// Clock: clk_ref. Reset: rst_n (synchronised to clk_ref), synchronous, active low.
//
// While it runs, the start-up sequence holds vc_pre high, so the ring runs at its mid-window
// control voltage and each band's count is that band's frequency at the preset. A trial sets the
// band code, waits BAND_SETTLE_CYCLES, then counts fb's rising edges (fbcnt, carried from fb by
// gray_cross) over BAND_COUNT_CYCLES = M reference cycles: n = M means 8 fref exactly, one count is
// 1/M of frequency. A higher band code is a lower frequency, so "n >= M" (fast enough) holds for
// every band up to some code c and fails above it.
//
// Search: successive approximation over the 4 bits, most significant first (4 trials). It finds c,
// the largest code with n >= M, and the trials always include c + 1 (the smallest failing code, the
// trial that set c's lowest zero bit): the two bands that bracket 8 fref. Of those the one whose
// count is nearer M is chosen (on a tie the faster band, c). If every trial fails, band 0 was not
// tried: a fifth trial counts it. If every trial passes, c = 15 has no slower neighbour and is
// chosen. At most BAND_TRIALS = 5 trials, each of fixed length: the search always ends.
//
// A loss of the reference: while clk_ref is stopped this block is still, but fb runs on and its
// edges enter the count of the trial under way, modulo 256 (a stop of 372 ns in band 4's count at
// tt, 500 MHz: the search chose band 4, the ring 12 % fast, for band 7; the note
// docs/failures/2026-12-22-search-ref-lost.md).
// lost (the fb-domain watchdog's flag, through sync2 in guphi_ctrl) is high for about 8 reference
// cycles after the reference runs again; while busy, each cycle of it starts the search again from
// its first trial, so the search's first trial begins after the flag falls and no count that saw
// the stop is taken. It is in time: the count of fb edges reaches clk_ref through two synchroniser
// flops, as lost does, so a window that ends at the first or second edge after the reference
// resumes is decided two edges later (S_EVAL, then S_DECIDE or the next trial), at the third edge
// at the earliest, when lost is already seen; a window that ended before the stop is clean, and a
// loss seen after the decision is left to lock detect (lol and ref_loss, a new acquisition). A
// stop shorter than the watchdog's 32 fb cycles raises no flag and is not seen here.
//
// Flag: fail is set when the chosen band's count is more than CAL_TOL_COUNTS from M: no band's
// reach (about +-8 % around its mid-window frequency) takes in 8 fref, or fb does not run (n = 0).
// The chosen band is still given (the nearest), so the loop can try it; fail is held by the caller.
// Stop (the sequence's restart): in any state the search ends at once, unfinished, and the block
// is as from reset (idle, not busy, not done, no fail, band 8), so the power-up wait that follows
// runs on band 8 and the old search's trials no longer move the band (before, a restart during a
// search let it run on: 190 of the wait's 192 cycles on bands 6 and 7;
// docs/failures/2026-12-22-restart-search.md). count keeps its value (defined once done).
// Priority: stop, then start, then lost.
// Outputs: band (the trial band while busy, the chosen band once done; 8, the first trial's band,
// from reset or a stop until the next search's first trial), count (the chosen band's n, defined
// once done).
// Reset: the state, busy, done, fail and band; the trial's registers are set by each start or trial
// before they are read, and count once done.
module band_search
  import guphi_pkg::*;
(
    input  logic               clk,
    input  logic               rst_n,
    input  logic               start,   // one-cycle pulse: start a new search
    input  logic               stop,    // one-cycle pulse: stop any search, back to band 8
    input  logic               lost,    // the reference was lost (the watchdog's flag in clk_ref)
    input  logic [FBCNT_W-1:0] fbcnt,   // fb rising edges, in clk_ref, modulo 2^FBCNT_W
    output logic               busy,
    output logic               done,    // the last search has ended (until the next start)
    output logic               fail,    // the last search found no band within CAL_TOL_COUNTS
    output logic [3:0]         band,
    output logic [FBCNT_W-1:0] count
);
  localparam logic [FBCNT_W-1:0] M   = FBCNT_W'(BAND_COUNT_CYCLES);
  localparam logic [FBCNT_W-1:0] TOL = FBCNT_W'(CAL_TOL_COUNTS);
  // the timer counts both waits: it must hold the longer of them
  localparam int TW = $clog2((BAND_SETTLE_CYCLES > BAND_COUNT_CYCLES ? BAND_SETTLE_CYCLES
                                                                     : BAND_COUNT_CYCLES) + 1);

  typedef enum logic [2:0] {
    S_IDLE, S_SETTLE, S_COUNT, S_EVAL, S_DECIDE
  } state_t;
  state_t state;

  logic [TW-1:0]      timer;
  logic [3:0]         code;      // band under trial
  logic [1:0]         bitpos;    // SAR bit being decided
  logic               extra;     // the trial of band 0 after four failing trials
  logic [FBCNT_W-1:0] c0, n;     // fb count at the window's start; edges in the window
  logic               have_pass, have_fail;
  logic [3:0]         pass_code, fail_code;
  logic [FBCNT_W-1:0] pass_n, fail_n;

  // this trial's verdict and the SAR's next code
  logic       pass;
  logic [3:0] kept, bitmask;
  assign pass    = (n >= M);
  assign bitmask = 4'b0001 << bitpos;
  assign kept    = pass ? code : (code & ~bitmask);

  // the decision between the two bracketing bands
  logic [FBCNT_W-1:0] err_p, err_f;
  logic               pick_pass;
  assign err_p     = pass_n - M;
  assign err_f     = M - fail_n;
  assign pick_pass = have_pass && (!have_fail || (err_p <= err_f));

  // a start, or a loss of the reference during a search: the search begins again
  logic begin_search;
  assign begin_search = start || (busy && lost);

  // the state, the band output and the flags (reset)
  always_ff @(posedge clk) begin
    if (!rst_n) begin
      state <= S_IDLE;
      busy  <= 1'b0;
      done  <= 1'b0;
      fail  <= 1'b0;
      band  <= 4'b1000;
    end else if (stop) begin
      state <= S_IDLE;
      band  <= 4'b1000;
      busy  <= 1'b0;
      done  <= 1'b0;
      fail  <= 1'b0;
    end else if (begin_search) begin
      // a start in any state begins a new search
      state <= S_SETTLE;
      band  <= 4'b1000;
      busy  <= 1'b1;
      done  <= 1'b0;
      fail  <= 1'b0;
    end else begin
      case (state)
        S_IDLE: ;
        S_SETTLE: if (timer == TW'(BAND_SETTLE_CYCLES - 1)) state <= S_COUNT;
        S_COUNT:  if (timer == TW'(BAND_COUNT_CYCLES - 1)) state <= S_EVAL;
        S_EVAL: begin
          if (extra) begin
            state <= S_DECIDE;
          end else if (bitpos == 2'd0) begin
            if (!have_pass && !pass) begin
              band  <= 4'd0;          // every trial was slow: count band 0 too
              state <= S_SETTLE;
            end else begin
              state <= S_DECIDE;
            end
          end else begin
            band  <= kept | (bitmask >> 1);
            state <= S_SETTLE;
          end
        end
        S_DECIDE: begin
          band  <= pick_pass ? pass_code : fail_code;
          fail  <= pick_pass ? (err_p > TOL) : (err_f > TOL);
          busy  <= 1'b0;
          done  <= 1'b1;
          state <= S_IDLE;
        end
        default: ;
      endcase
    end
  end

  // the trials' registers (no reset: each is set before it is read)
  always_ff @(posedge clk) begin
    if (begin_search) begin
      timer     <= '0;
      code      <= 4'b1000;
      bitpos    <= 2'd3;
      extra     <= 1'b0;
      have_pass <= 1'b0;
      have_fail <= 1'b0;
    end else begin
      case (state)
        S_IDLE: ;
        S_SETTLE: begin
          if (timer == TW'(BAND_SETTLE_CYCLES - 1)) begin
            timer <= '0;
            c0    <= fbcnt;
          end else begin
            timer <= timer + 1'b1;
          end
        end
        S_COUNT: begin
          if (timer == TW'(BAND_COUNT_CYCLES - 1)) begin
            n <= fbcnt - c0;
          end else begin
            timer <= timer + 1'b1;
          end
        end
        S_EVAL: begin
          // record this trial: the last passing code is c, the smallest failing one c + 1
          if (pass) begin
            have_pass <= 1'b1;
            pass_code <= code;
            pass_n    <= n;
          end else if (!have_fail || code < fail_code) begin
            have_fail <= 1'b1;
            fail_code <= code;
            fail_n    <= n;
          end
          timer <= '0;
          if (!extra && bitpos == 2'd0) begin
            if (!have_pass && !pass) begin
              extra <= 1'b1;
              code  <= 4'd0;
            end
          end else if (!extra) begin
            code   <= kept | (bitmask >> 1);
            bitpos <= bitpos - 1'b1;
          end
        end
        S_DECIDE: count <= pick_pass ? pass_n : fail_n;
        default: ;
      endcase
    end
  end
endmodule
