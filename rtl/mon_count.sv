// mon_count: the monitor's counter, in the monitor's own clock.
// Clock: mon_clk (mon_ring's free-running clock, about 0.6 to 1.3 GHz over the corners). Reset:
// rst_n (synchronised to mon_clk), asynchronous, active low.
//
// mon_q is the monitor flop's output: its decision at mon_clk's rising edge, held while mon_clk is
// high and 0 while it is low (mon_flop has no latch: one that holds a decision through the next
// evaluation gave the flop a memory of it). It is taken on mon_clk's falling edge (q_n), then into
// one more flop on the rising edge, and its ones are counted over 2^MON_SAMPLES_LOG2 = 65536 samples (the specification's count). A reading starts
// when the request toggle from clk_ref (req, through sync2) differs from the last one served; at its
// end the count goes into `ones` and the acknowledge toggle `ack` flips on the same edge, and both
// hold until the next reading: the clk_ref side sees ack through its own sync2, two or three of its
// cycles later, when `ones` has long been stable (a toggle handshake, the count crossing as held
// data). `ones` is 17 bits: 0 to 65536 (all ones when the XOR is always high).
// ref_cnt is clk_ref's cycle count in this clock (gray_cross, lagging two to three mon_clk edges, the
// same lag at both ends): it is taken at the edge that starts a count and at the edge of its last
// sample, 2^16 mon_clk cycles later, and `refs` = their difference (modulo 2^MON_REF_W, exact to
// one count) goes out with `ones`, held the same way: the reference cycles over the count's samples.
module mon_count
  import guphi_pkg::*;
(
    input  logic                      mon_clk,
    input  logic                      rst_n,
    input  logic                      req,
    input  logic                      mon_q,
    input  logic [MON_REF_W-1:0]      ref_cnt,
    output logic                      ack,
    output logic [MON_SAMPLES_LOG2:0] ones,
    output logic [MON_REF_W-1:0]      refs
);
  logic req_s, req_seen, counting, q_n, q_r;
  logic [MON_SAMPLES_LOG2-1:0] n;
  logic [MON_SAMPLES_LOG2:0]   acc;
  logic [MON_REF_W-1:0]        ref0;

  sync2 u_req (
      .clk  (mon_clk),
      .rst_n(rst_n),
      .d    (req),
      .q    (req_s)
  );

  // the flop's decision, taken while it is held (mon_clk high, half a period after the edge)
  always_ff @(negedge mon_clk or negedge rst_n) begin
    if (!rst_n) q_n <= 1'b0;
    else q_n <= mon_q;
  end

  always_ff @(posedge mon_clk or negedge rst_n) begin
    if (!rst_n) begin
      q_r      <= 1'b0;
      req_seen <= 1'b0;
      counting <= 1'b0;
      n        <= '0;
      acc      <= '0;
      ack      <= 1'b0;
      ones     <= '0;
      ref0     <= '0;
      refs     <= '0;
    end else begin
      q_r <= q_n;
      if (counting) begin
        acc <= acc + q_r;
        n   <= n + 1'b1;
        if (n == '1) begin
          counting <= 1'b0;
          ones     <= acc + q_r;
          refs     <= ref_cnt - ref0;
          ack      <= ~ack;
        end
      end else if (req_s != req_seen) begin
        req_seen <= req_s;
        counting <= 1'b1;
        n        <= '0;
        acc      <= '0;
        ref0     <= ref_cnt;
      end
    end
  end
endmodule
