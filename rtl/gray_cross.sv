// gray_cross: counts rising edges of a source clock and carries the count into a destination
// clock as a Gray code.
// Clocks: clk_src (the counted clock, fb here) for the counter; clk_dst (clk_ref) for the
// synchroniser and the binary count_dst.
// The counter is kept in Gray code in the source domain (one bit changes an edge), sampled by
// sync2 in the destination: any sample is a count that the source really held, even when the
// source runs faster than the destination. count_dst lags the source by two to three destination
// cycles, the same lag at the start and end of any window, so differences over a window are exact
// to one count. Width W, FBCNT_W (8) unless set: differences are taken modulo 2^W; for fb into
// clk_ref 2^8 holds the edges in any window used (the package's comment).
// Reset: the source's counter resets, synchronously (its Gray register must start at a code its binary holds);
// the destination's sync2 has none (a data crossing: defined two destination edges after the
// source's reset, before any window is counted).
module gray_cross
  import guphi_pkg::*;
#(
    parameter int W = FBCNT_W
) (
    input  logic         clk_src,
    input  logic         rst_src_n,
    input  logic         clk_dst,
    input  logic         rst_dst_n,
    output logic [W-1:0] count_dst
);
  logic [W-1:0] bin_src, bin_next, gray_src, gray_dst;

  assign bin_next = bin_src + 1'b1;

  always_ff @(posedge clk_src) begin
    if (!rst_src_n) begin
      bin_src  <= '0;
      gray_src <= '0;
    end else begin
      bin_src  <= bin_next;
      gray_src <= bin_next ^ (bin_next >> 1);
    end
  end

  sync2 #(.W(W), .RST(1'b0)) u_sync (
      .clk  (clk_dst),
      .rst_n(rst_dst_n),
      .d    (gray_src),
      .q    (gray_dst)
  );

  // the binary value of the Gray code: bit i is the XOR of Gray bits i and up
  always_comb begin
    count_dst[W-1] = gray_dst[W-1];
    for (int i = W - 2; i >= 0; i--) count_dst[i] = count_dst[i+1] ^ gray_dst[i];
  end
endmodule
