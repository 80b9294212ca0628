// ref_watch: the reference's watchdog, in the fb domain.
// Clock: fb (the divided clock, which runs while the ring runs, also when clk_ref has stopped).
// Reset: rst_n (synchronised to fb), synchronous, active low, on every flop: a count that started
// high could flag a loss at power-up.
//
// Every flop of the sequence and of lock detect runs on clk_ref, so when the reference stops they
// all stop with it, lock held high, while the loop's pump, with fb edges only, runs the ring to the
// bottom of its window. This block sees clk_ref through ref_tog, a bit of clk_ref's 3-bit Gray count
// (guphi_ctrl: it changes every second reference cycle), taken through sync2: fb counts its own
// cycles since ref_tog last changed, and LOST_FB_CYCLES = 32 of them with no change set `lost`.
// While the reference runs, ref_tog changes every 2 reference cycles, at most about 6 fb cycles
// (fb up to 1.30 GHz, the vco bench's fastest ring at ff, 10.42 GHz, over 8, against 437.5 MHz at
// the least: 2.98 fb cycles a reference cycle), so 32 is about five times that; the loss is seen 32 fb cycles (about 70 ns at
// lock) after the last reference edge. `lost` falls again after CLEAR_CHANGES = 4 changes of ref_tog
// (8 reference cycles): long after clk_ref's own sync2 of lost has seen it (two reference edges),
// so the clk_ref side always takes a loss that ended (guphi_ctrl: lock low and lol set).
module ref_watch (
    input  logic fb,
    input  logic rst_n,
    input  logic ref_tog,
    output logic lost
);
  localparam int LOST_FB_CYCLES = 32;
  localparam int CLEAR_CHANGES  = 4;
  localparam int CW = $clog2(LOST_FB_CYCLES);

  logic          t_s, t_last, chg;
  logic [CW-1:0] cnt;

  sync2 u_tog (
      .clk  (fb),
      .rst_n(rst_n),
      .d    (ref_tog),
      .q    (t_s)
  );

  assign chg = t_s ^ t_last;

  always_ff @(posedge fb) begin
    if (!rst_n) begin
      t_last <= 1'b0;
      cnt    <= '0;
      lost   <= 1'b0;
    end else begin
      t_last <= t_s;
      if (!lost) begin
        if (chg) cnt <= '0;
        else if (cnt == CW'(LOST_FB_CYCLES - 1)) begin
          lost <= 1'b1;
          cnt  <= '0;
        end else cnt <= cnt + 1'b1;
      end else if (chg) begin
        if (cnt == CW'(CLEAR_CHANGES - 1)) begin
          lost <= 1'b0;
          cnt  <= '0;
        end else cnt <= cnt + 1'b1;
      end
    end
  end
endmodule
