// fb_watch: fb's watchdog, in the clk_ref domain (ref_watch's converse: is the ring running?).
// Clocks: clk_ref for the ping, the echo's synchroniser and the quiet count; fb for the ping's
// synchroniser alone. Reset: rst_n (synchronised to clk_ref), synchronous, active low, on the clk_ref
// flops; the two fb flops have none (below).
//
// Why not the fb domain's own count: the fb domain (gray_cross's count, ref_watch) takes its reset
// from fb's own edges (guphi_ctrl: u_rst_fb, held by startup_seq's fb_hold in the power-up wait's
// first FB_HOLD_CYCLES), so while fb is dead its flops never reset and hold whatever they powered
// up with; while fb_hold is high its count is held at 0 even with fb running. This block relies on
// no reset in the fb domain: a handshake of one bit. ping (clk_ref) crosses into fb through sync2
// with no reset (a data crossing: its two flops take ping's value at the second fb edge, whatever
// they held, so they need no reset and start from any state); its output, pong, crosses back into
// clk_ref through sync2 (echo). When echo equals ping a round trip is done: fb has made at least two
// edges since ping last changed (pong's two flops took the new value); ping then changes and the
// next round trip begins. A round trip takes at most 2 fb periods and 4 reference cycles (ping's
// flop, echo's two, the compare); quiet rises when FB_QUIET_CYCLES (guphi_pkg) pass without one.
// The first round trip after reset may be spurious (echo resets to ping's reset value; pong powers
// up at either value): it only clears the count, as clear does; every later one takes fb's edges.
// A full count rather than one toggle flop on fb sampled in clk_ref: fb may run at 2 fref in the
// band search (up to 2.74 fref, guphi_pkg's FBCNT_W), where a toggle at fb / 2 sampled once a
// reference cycle can read the same level for many cycles; the handshake waits for fb's edges
// whatever their rate.
// clear (one cycle, from the sequence: the start of each power-up wait) restarts the quiet count, so
// quiet speaks of the present wait only.
// Outputs: quiet (a register), high from FB_QUIET_CYCLES cycles after the last round trip or clear
// until the next round trip or clear.
module fb_watch
  import guphi_pkg::*;
(
    input  logic clk,     // clk_ref
    input  logic rst_n,   // clk_ref's synchronised reset
    input  logic fb,
    input  logic clear,
    output logic quiet
);
  localparam int QW = $clog2(FB_QUIET_CYCLES);

  logic          ping, pong, echo, trip;
  logic [QW-1:0] cnt;

  // ping into fb: no reset (a data crossing whose flops fill from ping at fb's second edge)
  sync2 #(.RST(1'b0)) u_ping (
      .clk  (fb),
      .rst_n(1'b1),
      .d    (ping),
      .q    (pong)
  );
  sync2 u_echo (
      .clk  (clk),
      .rst_n(rst_n),
      .d    (pong),
      .q    (echo)
  );

  assign trip = (echo == ping);

  always_ff @(posedge clk) begin
    if (!rst_n) begin
      ping  <= 1'b0;
      cnt   <= '0;
      quiet <= 1'b0;
    end else begin
      if (trip) ping <= ~ping;
      if (trip || clear) begin
        cnt   <= '0;
        quiet <= 1'b0;
      end else if (!quiet) begin
        if (cnt == QW'(FB_QUIET_CYCLES - 1)) quiet <= 1'b1;
        else cnt <= cnt + 1'b1;
      end
    end
  end
endmodule
