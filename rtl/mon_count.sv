// mon_count: the monitor's counter, in the monitor's own clock.
// Clock: mon_clk (mon_ring's clock, about 0.6 to 1.35 GHz over the corners; it runs only while
// mon_en is high: mon_ring holds sclk low while its enable is low, spice/monitor.spice). Reset:
// hold, mon_sweep's request that this domain be held in reset (clk_ref), through sync2 into mon_clk
// (hold_s), synchronous, active high, on the handshake's flops only (req_seen, ack, the state,
// rack): every count register is cleared when a count starts. The domain takes no reset from
// rst_n: mon_clk does not run while the logic is in reset or idle (mon_en low), so a clocked reset
// there would never come; mon_sweep holds the domain in reset from the start of each sweep, with
// mon_clk running, until rack shows that it took it (the handshake below).
//
// mon_q is the monitor flop's output: its decision at mon_clk's rising edge, taken by the flop's
// hold latch shortly after that edge and held until shortly after the next rising edge, whatever
// the sense amplifier does after mon_clk falls. It is taken on mon_clk's falling edge (q_n), then
// into one more flop on the rising edge, and its ones are counted over 2^MON_SAMPLES_LOG2 = 65536
// samples (the specification's count). Setup is the high phase less q's settle after the rise (in
// transistors, far arrivals: 83 / 121 / 61 ps of a 514 / 784 / 352 ps high phase at tt / ss / ff);
// hold is the low phase plus q's first change after the next rise (24 / 35 / 18 ps), less the clock
// tree's insertion delay to q_n and that flop's hold time (docs/failures/2026-12-20-mon-q-capture-race.md;
// flow/guphi_ctrl.sdc states the window to the flow).
//
// Handshake. req is a 2-bit Gray count from clk_ref (mon_sweep), taken through sync2: a reading
// starts whenever the request seen here changes, also in the middle of a count or of its flush (the
// count starts again: a request that changes is a new reading, and the one before it is served by
// none). At its end `ack` takes the request it served and holds it; the clk_ref side takes `ones`
// and `refs` when its own sync2 of ack equals its own request, two or three of its cycles later,
// when both have long been stable (the count crossing as data held by the handshake). So a request
// left unanswered (a time-out: mon_clk not running) is never answered late for the next one, and a
// count that began before the selects settled is never credited to them.
// Reset answer. While hold_s is high the domain is in reset: no count runs (counting, flushing
// low), req_seen and ack take the request seen (so the request that comes after the release is a
// change, and starts a fresh count) and rack is high; with hold_s low rack is low. mon_sweep takes
// the reset as done only when it sees rack high and ack equal to the request it stepped at the
// sweep's start (a change that only this reset answer can return with rack high), and takes a
// count's answer only with rack low: a count that the domain was running when mon_clk stopped (a
// logic reset, a sweep timed out) is dropped by the reset, never credited.
//
// Timing: every path between flops is a few gate levels at mon_clk's fastest (about 740 ps at ff):
//   the sample count n: four 4-bit counters; each higher one steps with a flag registered one cycle
//     ahead (z1..z3: the lower counters all ones on the next cycle), and `last` (n = 65535) the same;
//   the count of ones: four 4-bit counters with the carry between them registered (c1..c4), so each
//     carry reaches the next counter one cycle late; 4 cycles after the last sample (the flush)
//     every carry has arrived and `ones` = {o16, o3, o2, o1, o0} is exact (17 bits, 0 to 65536);
//   the reference count: clk_ref runs a 3-bit Gray count (guphi_ctrl), carried by sync2 and decoded
//     here (two XORs, registered); each cycle the step since the cycle before (0 to 7, modulo 8) is
//     registered and added into four 4-bit counters with registered carries like the ones. A step
//     is exact while clk_ref makes fewer than 8 cycles a mon_clk cycle (it makes at most one: mon_clk
//     is faster than clk_ref at every corner, 0.6 GHz against 0.5625 GHz at the least). `refs` =
//     the reference cycles over the count's 65536 samples (modulo 2^16), exact to one count (the
//     same lag of the crossing at both ends).
module mon_count
  import guphi_pkg::*;
(
    input  logic                      mon_clk,
    input  logic                      hold,       // clk_ref domain: hold this domain in reset
    input  logic [1:0]                req,
    input  logic                      mon_q,
    input  logic [2:0]                ref_gray,   // clk_ref's cycles, 3-bit Gray, clk_ref domain
    output logic [1:0]                ack,
    output logic                      rack,       // the domain is in reset (hold seen)
    output logic [MON_SAMPLES_LOG2:0] ones,
    output logic [MON_REF_W-1:0]      refs
);
  logic [1:0] req_s, req_seen;
  logic       counting, flushing;
  logic [1:0] fl;
  logic       q_n, q_r;
  logic [3:0] n0, n1, n2, n3;
  logic       z1, z2, z3, last;
  logic [3:0] o0, o1, o2, o3;
  logic       o16, c1, c2, c3, c4;
  logic [2:0] g_s, rb, rb_prev, step;
  logic [3:0] r0, r1, r2, r3;
  logic       k1, k2, k3;
  logic [4:0] r0_sum;
  logic       inc;
  logic       hold_s;

  // the reset request: no reset of its own (the domain's reset synchroniser; it holds hold's value
  // two edges after mon_clk starts)
  sync2 #(.RST(0)) u_hold (
      .clk  (mon_clk),
      .rst_n(1'b1),
      .d    (hold),
      .q    (hold_s)
  );

  // the request: a data crossing (no reset: the domain's reset takes req_seen from it)
  sync2 #(.W(2), .RST(0)) u_req (
      .clk  (mon_clk),
      .rst_n(1'b1),
      .d    (req),
      .q    (req_s)
  );

  // the reference's Gray count, a data crossing (no reset: it is defined two cycles after mon_clk
  // starts, long before a count uses it)
  sync2 #(.W(3), .RST(0)) u_ref (
      .clk  (mon_clk),
      .rst_n(1'b1),
      .d    (ref_gray),
      .q    (g_s)
  );

  assign ones   = {o16, o3, o2, o1, o0};
  assign refs   = {r3, r2, r1, r0};
  assign inc    = counting & q_r;
  assign r0_sum = {1'b0, r0} + (counting ? {2'b00, step} : 5'd0);

  // the flop's decision, taken while it is held (mon_clk high, half a period after the edge)
  always_ff @(negedge mon_clk) q_n <= mon_q;

  // handshake and state; in reset (hold_s) the reset answer: req_seen and ack take the request
  always_ff @(posedge mon_clk) begin
    rack <= hold_s;
    if (hold_s) begin
      req_seen <= req_s;
      ack      <= req_s;
      counting <= 1'b0;
      flushing <= 1'b0;
    end else if (req_s != req_seen) begin
      req_seen <= req_s;
      counting <= 1'b1;
      flushing <= 1'b0;
    end else if (counting && last) begin
      counting <= 1'b0;
      flushing <= 1'b1;
    end else if (flushing && fl == 2'd3) begin
      flushing <= 1'b0;
      ack      <= req_seen;
    end
  end

  // counters: cleared at a count's start, held after its end until the next start
  always_ff @(posedge mon_clk) begin
    q_r     <= q_n;
    rb      <= {g_s[2], g_s[2] ^ g_s[1], g_s[2] ^ g_s[1] ^ g_s[0]};
    rb_prev <= rb;
    step    <= rb - rb_prev;
    if (req_s != req_seen) begin
      {n3, n2, n1, n0} <= '0;
      {z1, z2, z3, last} <= '0;
      {o16, o3, o2, o1, o0} <= '0;
      {c1, c2, c3, c4} <= '0;
      {r3, r2, r1, r0} <= '0;
      {k1, k2, k3} <= '0;
      fl <= 2'd0;
    end else begin
      if (counting) begin
        n0   <= n0 + 1'b1;
        n1   <= n1 + 4'(z1);
        n2   <= n2 + 4'(z2);
        n3   <= n3 + 4'(z3);
        z1   <= (n0 == 4'he);
        z2   <= (n0 == 4'he) && (n1 == 4'hf);
        z3   <= (n0 == 4'he) && (n1 == 4'hf) && (n2 == 4'hf);
        last <= (n0 == 4'he) && (n1 == 4'hf) && (n2 == 4'hf) && (n3 == 4'hf);
      end
      if (flushing) fl <= fl + 1'b1;
      // ones: the carries run on through the flush
      o0  <= o0 + 4'(inc);
      c1  <= inc && (o0 == 4'hf);
      o1  <= o1 + 4'(c1);
      c2  <= c1 && (o1 == 4'hf);
      o2  <= o2 + 4'(c2);
      c3  <= c2 && (o2 == 4'hf);
      o3  <= o3 + 4'(c3);
      c4  <= c3 && (o3 == 4'hf);
      o16 <= o16 | c4;
      // reference cycles (modulo 2^16)
      r0  <= r0_sum[3:0];
      k1  <= r0_sum[4];
      r1  <= r1 + 4'(k1);
      k2  <= k1 && (r1 == 4'hf);
      r2  <= r2 + 4'(k2);
      k3  <= k2 && (r2 == 4'hf);
      r3  <= r3 + 4'(k3);
    end
  end
endmodule
