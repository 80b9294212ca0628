// lane_slew: one lane's present code, moved toward the code written one code a reference cycle,
// the shortest way round the 128-code circle, and the lane's pins (select and legs) from it.
// Clock: clk_ref. Reset: rst_n (the clk_ref domain's synchronised reset), synchronous, active low:
// the present code and the pins to code 0 (sel 0, legs 0, not mid), the reset the lane pins had
// before this module (guphi_ctrl's l0_sel_r, l0_therm_r).
//
// Why: the lane's phase interpolator takes any one-code step cleanly, but a jump of many codes in
// one step makes a runt or drops an edge at its output (transistor runs: at ff 0 -> 64 gave a
// 37.2 ps high pulse, 50 -> 0 a 45.2 ps low pulse; at ss a backward jump dropped an edge), which
// would clock the receiver's samplers twice or not at all. So the logic never jumps: the target
// (the mission-mode port, or the monitor sweep's code while it reads the lane) may change by any
// amount at any cycle, and the present code follows it at most one code a cycle.
//
// The step: d = target - code (mod 128). d = 0: stay (arrived). d = 1..64: up (+1, 127 -> 0 is
// one step up); d = 65..127: down (-1, 0 -> 127 one step down). The tie, d = 64 (both ways are 64
// codes), goes up. A target that changes during the slew is followed from its own cycle on (the
// direction may turn; the distance left shrinks by one every cycle the target holds, but for a
// boundary's second cycle, so the slew ends within 69 cycles of the target's last change: 64
// codes, 4 boundaries, and a middle state's select).
//
// The pins: the registers sel and therm take the next state's pins at the edge where code takes
// it, each a flop (the outputs stay glitch-free, as guphi_ctrl's header has them), so that each
// cycle changes one pin at most: a step inside a segment one leg pin; a segment boundary (16k - 1
// <-> 16k) takes two cycles, through the boundary's middle state mid, whose pins are the select of
// 16k - 1 with the legs of 16k: every leg on the phase the two segments share, which is code 16k
// at the lane's output (the even or odd phase that the select changes carries no leg; transistor
// decks of the lane, nominal, tt/ss/ff: within 0.22 ps of code 16k, docs/registers.md). Up, the
// leg pin moves first (16k - 1 -> mid) and the select next (mid -> 16k); down, the select first
// (16k -> mid) and the leg pin next (mid -> 16k - 1). So whichever level the lane's retiming
// latch takes of the one pin that changes in a cycle, the lane shows the code before or the code
// after (spice/lane.spice, Retiming): a select and its leg never change in one cycle, where
// latches taking them apart would show a code one step beyond. While mid, code holds 16k (the
// code the lane shows), and mid's next step is the select (up, or arrived) or the leg (down).
// A write of circular distance d (the shorter way, at most 64) reaches the pins d + b cycles
// after the edge that first takes it, b the segment boundaries it crosses (at most 4; b = 1 for
// 127 -> 0); a write of distance 1 one cycle late, as the port did before this module, or two
// across a boundary.
//
// arrived (combinational): code equals target and the pins are not at a boundary's middle state.
// The monitor's sweep holds its settle count at its start while the lane it reads has not arrived
// (mon_sweep's header), so no count reads a lane on its way.
//
// Flops: code 7, mid 1, sel 3, therm 16: 27 a lane (the pins' 19 as before, 8 more).
module lane_slew
  import guphi_pkg::*;
(
    input  logic        clk,
    input  logic        rst_n,
    input  logic [6:0]  target,   // the code written (the port, or the sweep's code)
    output logic [2:0]  sel,      // lane_sel(code), lane_sel(code - 1) at a boundary's middle state
    output logic [15:0] therm,    // lane_legs(code)
    output logic        arrived   // code == target, not at a middle state
);
  logic [6:0] code;               // the present code (the code the lane shows)
  logic       mid;                // the pins at the boundary's middle state (code = 16k)
  logic [6:0] d, code_next, sel_code;
  logic       up, down, mid_next;

  assign d         = target - code;                 // mod 128
  assign arrived   = (d == 7'd0) && !mid;
  assign up        = (d != 7'd0) && (!d[6] || d == 7'd64);   // 1..64, the tie up
  assign down      = d[6] && (d[5:0] != 6'd0);               // 65..127

  // the next state: from mid, down takes the leg (16k - 1), up or arrived the select (16k); else a
  // step up into 16k or down from 16k goes to mid, any other step one code
  always_comb begin
    code_next = code;
    mid_next  = 1'b0;
    if (mid) begin
      if (down) code_next = code - 7'd1;
    end else if (up) begin
      code_next = code + 7'd1;
      mid_next  = (code[3:0] == 4'hf);
    end else if (down) begin
      if (code[3:0] == 4'h0) mid_next = 1'b1;
      else                   code_next = code - 7'd1;
    end
  end
  // mid's pins: the select of the code below
  assign sel_code = mid_next ? code_next - 7'd1 : code_next;

  always_ff @(posedge clk) begin
    if (!rst_n) begin
      code  <= 7'd0;
      mid   <= 1'b0;
      sel   <= 3'd0;
      therm <= 16'h0000;
    end else begin
      code  <= code_next;
      mid   <= mid_next;
      sel   <= lane_sel(sel_code);
      therm <= lane_legs(code_next);
    end
  end
endmodule
