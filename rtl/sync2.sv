// sync2: two-flop synchroniser, W independent bits into the clock clk (the destination's clock).
// Clock: clk. Reset: rst_n, synchronous, active low (the destination domain's synchronised reset),
// clears both flops (RST = 1, the default); with RST = 0 the flops have no reset (a data crossing
// whose value is first used long after the clock starts: the first two edges fill it).
// Used for single bits (the watchdog's flag, the reference's toggle), for the monitor's 2-bit Gray
// request and acknowledge, for a Gray-coded count, where only one bit changes at a time so each
// sample is the old or the new value, and, with RST = 0 and d = the port's rst_n, as each domain's
// reset synchroniser (guphi_ctrl: asserted and released two of that domain's edges after the port).
// Two flops: the first may go metastable, the second gives it a full period to resolve.
module sync2 #(
    parameter int W   = 1,
    parameter bit RST = 1'b1
) (
    input  logic         clk,
    input  logic         rst_n,
    input  logic [W-1:0] d,
    output logic [W-1:0] q
);
  logic [W-1:0] s1;

  if (RST) begin : g_rst
    always_ff @(posedge clk) begin
      if (!rst_n) begin
        s1 <= '0;
        q  <= '0;
      end else begin
        s1 <= d;
        q  <= s1;
      end
    end
  end else begin : g_norst
    always_ff @(posedge clk) begin
      s1 <= d;
      q  <= s1;
    end
  end
endmodule
