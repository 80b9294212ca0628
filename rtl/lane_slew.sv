// lane_slew: one lane's present code, moved toward the code written one code a reference cycle,
// the shortest way round the 128-code circle, and the lane's pins (select and legs) from it.
// Clock: clk_ref. Reset: rst_n (the clk_ref domain's synchronised reset), synchronous, active low:
// the present code and the pins to code 0 (sel 0, legs 0), the reset the lane pins had before this
// module (guphi_ctrl's l0_sel_r, l0_therm_r).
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
// codes), goes up. A write of circular distance d (the shorter way, at most 64) arrives d cycles
// after the edge that first takes it; a target that changes during the slew is followed from its
// own cycle on (the direction may turn; the distance left shrinks by one every cycle the target
// holds, so the slew ends within 64 cycles of the target's last change).
//
// The pins: the registers sel and therm take lane_sel and lane_legs (guphi_pkg) of the next code,
// at the edge where code takes it, so they are always lane_sel(code), lane_legs(code), each a flop
// (the outputs stay glitch-free, as guphi_ctrl's header has them) and each step changes one leg pin
// and, at a segment boundary (16k - 1 <-> 16k), one select pin too (the package's functions). A
// write of distance 1 reaches the pins one cycle late, as the port did before this module.
//
// arrived (combinational): code equals target. The monitor's sweep holds its settle count at its
// start while the lane it reads has not arrived (mon_sweep's header), so no count reads a lane on
// its way.
//
// Flops: code 7, sel 3, therm 16: 26 a lane (the pins' 19 as before, 7 more).
module lane_slew
  import guphi_pkg::*;
(
    input  logic        clk,
    input  logic        rst_n,
    input  logic [6:0]  target,   // the code written (the port, or the sweep's code)
    output logic [2:0]  sel,      // lane_sel(code)
    output logic [15:0] therm,    // lane_legs(code)
    output logic        arrived   // code == target
);
  logic [6:0] code;               // the present code
  logic [6:0] d, code_next;
  logic       up, down;

  assign d         = target - code;                 // mod 128
  assign arrived   = (d == 7'd0);
  assign up        = !arrived && (!d[6] || d == 7'd64);   // 1..64, the tie up
  assign down      = d[6] && (d[5:0] != 6'd0);             // 65..127
  assign code_next = up ? code + 7'd1 : (down ? code - 7'd1 : code);

  always_ff @(posedge clk) begin
    if (!rst_n) begin
      code  <= 7'd0;
      sel   <= 3'd0;
      therm <= 16'h0000;
    end else begin
      code  <= code_next;
      sel   <= lane_sel(code_next);
      therm <= lane_legs(code_next);
    end
  end
endmodule
