// mon_sweep: the monitor's sweep over the eight adjacent phase pairs and the two lanes, and its sweep
// over codes (the pairs, then each lane through a span of its codes: below).
// Clock: clk_ref. Reset: rst_n (synchronised to clk_ref), synchronous, active low. The count
// itself runs in mon_clk (mon_count); this side sets the selects, asks for each reading and takes
// its result.
//
// A start runs MON_ITEMS = 18 readings (item 0..17) into MON_READINGS = 12 results: reading k =
// 0..7 selects a = ph(k), b = ph(k+1 mod 8) (mon_mux selects 0..7 are ph0..ph7), result k; readings
// 8..12 set lane 0 to the configured code c and read it (select 8) five times, into results 8
// (MONLANE0) and 10 (MONEDGE0); readings 13..17 the same for lane 1 (select 9), results 9 and 11.
// During its five readings a lane follows the sweep's code (the lane override), otherwise its
// mission-mode code. A lane's readings, in this order:
//     R0  the lane against r0          R1  the lane against r0 + 4
//     S0  r0 against the park code     S4  r0 + 4 against the park code
//     SL  the lane against the park code
// A lane's references. The monitor reads well for |t_b - t_a| between T/8 and 3T/8, and a lane at
// pair s lies between ph(s) and ph(s+1) plus its own delay. off (a register field, 2 after reset)
// names the first reference r0 = (c[6:4] + off) mod 8, the ring phase that the lane leads by T/8
// to 3T/8, best by T/4 (software sets off so; 2 serves a lane whose delay is small against T/8).
// Its reading R0 is that lead, L. The second reference is r0 + 4, which the lane lags by T/2 - L
// (R1), as far from T/4 as r0. The lane's first result is
//     MONLANE = (R0 + T/2 - R1) / 2   (T/2 = 65536 counts; rounded, saturated to 0..65535)
// the mean of the two readings each referred to ph(r0) by the ring's nominal spacing: the lane's
// lead on the mean of ph(r0) and ph(r0 + 4) - T/2. A mismatch of one reference's path through the
// multiplexer moves it by half of what it moves R0 alone, and the offset common to all readings
// (the flop's and XOR's) enters R0 and R1 with opposite signs and cancels, so the result is not
// taken against MONMEAN as the pairs are. What stays is the lane's own path. The two other valid
// references (r0 +- 1 and its complement, one pair of them T/8..3T/8 away) lie near T/8 and 3T/8
// when L is near T/4, where a lane's narrower pulse or gap reads 1.5 to 2 ps off (the row's bench,
// ss, 2026-12-21: docs/failures/2026-12-21-mon-lane-four-refs.md); they are not read.
// The sampling edge. The XOR's duty reads the mean of the two clocks' rising and falling edge
// distances: against a reference of high time h_r, R0 = L_rise + (h_r - h_L)/2, so a lane whose
// rising edge moves with its high time h_L reads as if it had not moved. The static readings give
// the high times through the same matched path: mon_mux's codes 14 and 15 park one path's output
// low whatever the other path's code, and the XOR then gives the other input itself, so S0, S4, SL
// count h_0/T, h_4/T, h_L/T times 65536 (a 50 % duty reads 32768): on the pairs' scale (a full
// count is T/2) each reads h/2. The lane's second result is
//     MONEDGE = MONLANE + SL - (S0 + S4)/2   (counts, saturated to 0..65535)
// the time by which the lane's rising edge precedes the mean of the references' rising edges
// ph(r0) and ph(r0 + 4) - T/2: MONLANE + h_L/2 - (h_0 + h_4)/4 (a longer high time puts the mean edge later,
// so the rising edge leads the mean by more). The static readings' own offset (the path's and
// the flop's duty distortion) enters SL, S0 and S4 alike and cancels in SL - (S0 + S4)/2.
// No flop is added for a lane's arithmetic: R0 is held in MONLANE's register until R1 is in, S0 in
// MONEDGE's until S4 makes (S0 + S4)/2 (truncated) there, and SL then makes MONEDGE from MONLANE's
// register and that one. One adder makes every value a lane's readings write (acc = x + y - z, 19
// bits signed; held is the reading just in, l the lane), so that each of the four registers takes
// the adder's one output (lval) and no mux of its own:
//     reading  x + y - z                    written               acc
//     R0       0 + held - 0                 acc                   0 .. 65535
//     R1       res[8+l] + 65537 - held      acc / 2, saturated    2 .. 131072 (R0 + T/2 - R1 + 1)
//     S0       0 + held - 0                 acc                   0 .. 65535
//     S4       res[10+l] + held - 0         acc / 2               0 .. 131070 (never saturates)
//     SL       res[8+l] + held - res[10+l]  acc, saturated        -65535 .. 131070
// R0 and R1 write res[8+l] (MONLANE), S0, S4 and SL res[10+l] (MONEDGE); idx[0] set: halved.
// Muxes of each register's own values took about 220 cells more in the flow's synthesis (ORFS on
// ASAP7, 2026-12-21).
// Handshake with mon_count: the request req is a 2-bit Gray count; each count asks with the next
// value (the one after that when the next equals the acknowledge seen, which only a run of
// unanswered requests leaves), and waits until the acknowledge (mon_count's ack, the request it
// served, through sync2) equals its own request with rack low. An answer to an earlier request, or
// a count that began before the selects settled, is never taken (mon_count starts its count again
// whenever the request changes).
// The monitor domain's reset. mon_clk runs only while mon_en is high, so mon_count's domain takes
// its reset here, with mon_clk running: hold (a flop, 1 in reset and whenever no sweep runs) holds
// it in reset through mon_count's sync2. At a start mon_en rises with hold high and the request
// steps (M_RST); the domain's reset answer (rack high and ack equal to that request, both through
// sync2: mon_count's header) shows that it has been reset since the start, with mon_clk running:
// then hold falls (M_REL), and once rack is low the first count settles and asks. A count that the
// domain was running when mon_clk stopped (a logic reset in the middle of a sweep, a sweep timed
// out), whatever its request, is dropped by that reset and never credited. M_RST and M_REL are
// bounded by the reading's time-out (2^MON_TIMEOUT_LOG2 cycles: mon_clk not running ends the sweep
// with err). At the end and on a time-out hold rises again with mon_en still high (M_STOP), and
// mon_en falls when rack shows the domain in reset, or after MON_SETTLE_CYCLES without it (mon_clk
// not running); done (and busy's fall) come then.
// Each reading is two counts, the pair read both ways: first a, b as above, then the selects swapped
// (b, a); the stored result is the mean of the two (their 17-bit sum halved, truncated), so that a
// delay difference between the multiplexer's two paths (mismatch), which adds to one order and takes
// off the other, cancels; a static reading too (a = X, b = the park code, then a = the park code,
// b = X), so that each path carries X once. The mean is registered (held) when the b, a count is
// in, and the reading is taken from it the cycle after (M_TAKE): the results and the lane's adder
// start from a flop, not from mon_count's count through the pair's adder (a crossing that the SDC
// bounds by one clk_ref period, and the chain of the two adders and the saturation had 35 ps of
// setup slack left at the flow's slow corner, 105 ps with the register: flow bench by hand,
// 2026-12-21). Each count: mon_en high (the monitor's ring runs from
// the sweep's start to its end), the selects settle for MON_SETTLE_CYCLES, then the request steps
// and the sweep waits for its acknowledge; `ones` (17 bits, 0..65536, from mon_count) is
// then stable and is taken saturated to 16 bits (65536 reads 65535).
// The lane's arrival. A lane does not take the sweep's code at once: its present code moves
// toward the code set one code a reference cycle (guphi_ctrl's lane_slew, up to 64 cycles for the
// longest way), so during a lane's readings (a lane override set) the settle is held at its start
// (0) while the lane read, ln, has not arrived (lane_arrived[ln]: its present code equals ovr_code)
// and the request needs it arrived: every count of a lane reading begins MON_SETTLE_CYCLES after
// the lane's last code step, as it began MON_SETTLE_CYCLES after the code's one change before the
// slew. The wait is bounded without a time-out of its own: ovr_code holds through a settle (the
// configuration is refused while a sweep runs, ccode moves only at a take or CODE_ACK), so the
// lane arrives within 64 cycles; a pair reading waits for no lane. The code sweep's pair sum into
// cacc (settle 0..7) runs again from settle 0 while the settle is held, the same sum.
// Park: whenever no sweep runs (after reset, after a sweep, after a time-out) the selects are
// MON_PARK (4'hF on both, mon_mux's park code: both paths held still) and mon_en is low unless the
// configuration's force bit is set: in mission mode the monitor draws no dynamic power. A reading not answered in 2^MON_TIMEOUT_LOG2
// cycles (mon_clk not running), or a reset answer not returned in as many, ends the sweep with err set. The reading is a duty ratio: for two
// clocks of period T apart by dt (0 <= dt <= T/2), ones / 65536 = 2 dt / T; an ideal adjacent pair
// (dt = T/8) reads 16384. mean = the mean of the eight pairs' readings (sum / 8, truncated), the value
// spacing is reported against. A start while a sweep runs is ignored.
// Ratio check: each count comes with refs (mon_count: the reference cycles over its 2^16 samples,
// 4096 r for r = T_mon / (T/2)); a count is near when, for some q = 1..MON_NEAR_QMAX, q refs lies
// within mon_near_w(q) of a multiple of 4096 (the low 12 bits of q refs within w of 0 or 4096): mon_ring's period is then near a ratio p/q of small q to the XOR's half period, where the
// count errs (the package's comment). A reading is near when either of its counts is: near[k] is
// set with res[k] (cleared at a sweep's start; MONLANE's when any count of its lane's R0 and R1
// is, MONEDGE's when any count of its lane's five readings is), and refs of the last count is kept
// (ratio). The reading is still stored; software takes a near reading as no reading (the register
// document).
// The item: {l0_ovr, l1_ovr, idx}, no counter of its own: with neither override set idx is the
// pair k (0..7); with l0_ovr (l1_ovr) set it is lane 0's (lane 1's) reading 0..4 (R0, R1, S0, S4,
// SL). The overrides step 00 -> 10 -> 01 -> 00 at the last reading of each part.
// The sweep over codes. A start of the other kind (start_codes, CTRL.CODES) runs the eight pairs as
// a sweep does (results 0..7, mean, near[7:0]; near[11:8] stay clear, MONLANE and MONEDGE are not
// read or written), then each lane enabled in code_lanes (lane 0 first) at the codes
// c_i = code_first + i code_stride (mod 128), i = 0..code_last_n, with the lane override at c_i
// (ovr_code). Code c is one reading, both ways as every reading (the lane on path a against ph(r),
// then swapped), against the ring phase r(c) = ((c + 8) >> 4) + off (mod 8): the segment start
// nearest c, plus off, which the lane leads by off T/8 - T/16 .. off T/8 + T/16 less its own delay,
// the middle of the monitor's range (T/8 .. 3T/8) for off = 2. The ring's phases are placed by the
// pairs of the same sweep: ph(k) at k T/8 + e(k), e(k) = sum over j < k of (res[j] - mean) (counts
// of T/131072, against the mean, so that the offset common to every reading goes), summed during
// the code's first settle, one pair a reference cycle (settle 0..7, one adder, into cacc; each
// pair's term registered first, term_r, and added a cycle later, at settle 1..8, so that the
// choice of res[j] by settle and its difference from the mean are one cycle and the 17-bit sum
// the next: in one cycle the two missed setup at the flow's slow corner, -19.42 ps in the run of
// 2026-12-22 on the slewed lanes' logic, docs/failures/2026-12-22-flow-sweep-sum-path.md). The
// lane's edge lies at r T/8 + e(r) - L (L its reading) and its distance from code c's place on the
// ideal line, c T/128 (1024 counts a code), is
//     u(c) = (r << 14) - (c << 10) + e(r) - L   (17 bits, modulo 2^17 counts = one period T)
// the mid-point of the lane's high time, as every XOR reading reads it; a positive u is an edge later
// than the line. The offset common to every reading and the lane's own path and delay are the same
// at every code and drop out of
//     dev(c)  = u(c) - u(c_0)       the deviation from the line through the lane's first code
//     step(c) = u(c) - u(c_prev)    the step error between adjacent codes read (the step less
//                                   code_stride T/128)
// each taken modulo 2^17 and saturated to 16 bits signed (+-32767 counts, +-62 ps at 4 GHz). Each
// lane keeps the step of the largest magnitude (the first on a tie), the largest and the least
// deviation, each with its code (all 0 at the lane's first code); xval shows the one xsel names. A
// reading is handed out as it comes: after its take the sweep waits (M_HAND) with cready set, cdev
// = dev(c) and cidx = {cready, near, lane, code}, until software's code_ack, then reads the next
// code (or the next lane, or ends); 2^MON_TIMEOUT_LOG2 cycles without code_ack end it with err. No
// reading is stored beyond the one handed out. Flops for it here: ccode, crem 14; cacc, ufirst,
// uprev 51; cmode, cready, cnear 3; the extremes 2 x 3 x (16 + 7) = 138: 206.
// Reset: the state, the request, hold (to 1), the selects, mon_en, the lane overrides, the mode
// (cmode), cready and the status flags (busy, done, err) reset; the code sweep's registers (ccode,
// crem, cacc, ufirst, uprev, cnear, the extremes) are written before they are read, like the
// results; the results (res, near, ratio, the mean's sum) and the counters are written before
// they are read (a sweep's start clears near and sum; a lane's results hold its R0
// and S0 between its readings; res holds a reading once done): they have no reset, and read as
// undefined until the first sweep ends.
// Widths: idx 3 bits (pairs 0..7, a lane's readings 0..4); sum 19 bits (eight 16-bit readings);
// held 16 bits (the a, b count while b, a runs, then the reading), pair 17 bits (the two counts'
// sum); acc 19 bits signed (-65535 .. 131072, above); wait_cnt MON_TIMEOUT_LOG2 = 17 bits (the
// time-out); settle
// log2(MON_SETTLE_CYCLES) = 5 bits.
module mon_sweep
  import guphi_pkg::*;
(
    input  logic                                 clk,
    input  logic                                 rst_n,
    input  logic                                 start,
    input  logic                                 start_codes, // a sweep over codes (the header)
    input  logic                                 code_ack,    // software took the code reading
    input  logic [6:0]                           code_first,  // its first code
    input  logic [6:0]                           code_last_n, // its number of codes less one
    input  logic [6:0]                           code_stride, // the step from code to code
    input  logic [1:0]                           code_lanes,  // the lanes it steps (bit l: lane l)
    input  logic [3:0]                           xsel,        // which extreme xval shows
    input  logic [6:0]                           lane_code,   // the code the lanes are read at
    input  logic [2:0]                           ref_off,     // ring phase against a lane: s + off
    input  logic                                 force_en,    // run mon_ring outside a sweep
    input  logic [1:0]                           lane_arrived, // lane l at the code it is set to
    input  logic [1:0]                           ack,         // from mon_count, mon_clk domain
    input  logic                                 rack,        // from mon_count: its domain in reset
    input  logic [MON_SAMPLES_LOG2:0]            ones,        // from mon_count, held with ack
    input  logic [MON_REF_W-1:0]                 refs,        // from mon_count, held with ack
    output logic [1:0]                           req,
    output logic                                 hold,        // hold mon_count's domain in reset
    output logic [3:0]                           mon_sa,
    output logic [3:0]                           mon_sb,
    output logic                                 mon_en,
    output logic                                 l0_ovr,
    output logic                                 l1_ovr,
    output logic [6:0]                           ovr_code,    // the code a lane takes in override
    output logic [15:0]                          cdev,        // the code reading handed out
    output logic [15:0]                          cidx,        // its code, lane, near, ready
    output logic [15:0]                          xval,        // the extreme xsel names
    output logic [MON_READINGS-1:0][15:0]        res,
    output logic [15:0]                          mean,
    output logic [MON_READINGS-1:0]              near,
    output logic [MON_REF_W-1:0]                 ratio,
    output logic                                 busy,
    output logic                                 done,
    output logic                                 err
);
  typedef enum logic [2:0] {
    M_IDLE, M_RST, M_REL, M_SETTLE, M_WAIT, M_TAKE, M_STOP, M_HAND
  } mstate_t;
  mstate_t state;

  localparam int SW = $clog2(MON_SETTLE_CYCLES);

  // a lane's readings (idx while a lane override is set)
  localparam logic [2:0] L_R0 = 3'd0, L_R1 = 3'd1, L_S0 = 3'd2, L_S4 = 3'd3, L_SL = 3'd4;

  logic [1:0]                  ack_s, req_next, req_after;
  logic                        rack_s;     // mon_count's domain in reset, through sync2
  logic                        run;
  logic [2:0]                  idx;        // the reading within its part (the item: the header)
  logic [SW-1:0]               settle;
  logic [MON_TIMEOUT_LOG2-1:0] wait_cnt;
  logic [18:0]                 sum;
  logic [15:0]                 sat;
  logic [2:0]                  lane_ref;
  logic                        swapped;    // the second count of a reading (b, a) runs
  logic [15:0]                 held;       // the a, b count while b, a runs; then the reading
  logic [16:0]                 pair;
  logic [15:0]                 avg;
  logic                        lane_on;    // a lane's readings run (items 8..17)
  logic                        ln;         // which lane (1: lane 1)
  logic                        last;       // this reading is its part's last (pair 7, a lane's SL)
  logic [2:0]                  nidx;       // the reading after this one
  logic                        nlane_on, nln;
  logic [2:0]                  nref;       // its ring reference, r0 or r0 + 4
  logic [3:0]                  nsa, nsb;   // its selects
  logic [15:0]                 lres, eres; // the lane's MONLANE and MONEDGE registers
  logic [15:0]                 x, z;       // the lane's adder's operands (the header)
  logic [16:0]                 y;          // 65537 (R1) or the reading just in
  logic [18:0]                 acc;        // x + y - z, two's complement
  logic [15:0]                 half;       // acc / 2, saturated to 0..65535 (R1, S4)
  logic [15:0]                 full;       // acc saturated to 0..65535 (R0, S0, SL)
  logic [15:0]                 lval;       // the value a lane's reading writes
  logic                        fnear;      // a count of this reading was near
  logic                        answered, ev_start, ev_req, ev_first, ev_second, ev_take, ev_end;
  logic                        lane_ok;    // no lane read, or the lane read has arrived
  logic                        ev_timeout, ev_reset, ev_released, ev_stopped, waiting;

  localparam logic [3:0] MON_PARK = 4'hF;

  // the sweep over codes (the header): the mode, the code and the codes left in the lane, the
  // pairs' correction then the lane's u (cacc), the first code's and the previous code's u, each
  // lane's three extremes (largest step, largest and least deviation) with their codes
  logic                        cmode;
  logic [6:0]                  ccode, crem;
  logic [16:0]                 cacc, ufirst, uprev;
  logic                        cnear;
  logic                        cready;     // a code reading waits for software (cidx[9])
  logic [1:0][15:0]            xstep, xmax, xmin;
  logic [1:0][6:0]             cstep, cmax, cmin;
  logic                        cfirst;     // the lane's first code is handed out
  logic                        clane;      // a code reading runs (a lane part of a code sweep)
  logic [2:0]                  cref_now;   // the ring phase the code reading needs
  logic [6:0]                  ncode;      // the next code of the lane
  logic [16:0]                 term;       // a pair's deviation from the mean, or 0
  logic [16:0]                 term_r;     // term, a cycle later (the sum's second stage)
  logic                        tadd;       // term_r is a pair's term of the first settle
  logic                        tfirst;     // ... of settle 0 (the sum starts from it)
  logic [16:0]                 unew;       // the code's u at its take
  logic [16:0]                 ddev, dstep;
  logic [15:0]                 sdev, sstep, astep, axstep;
  logic                        ev_hand, ev_next;
  logic                        gt_max, lt_min, gt_step;

  // the ring phase that code c is read against: the segment start nearest c, plus off
  function automatic logic [2:0] cref(input logic [6:0] c, input logic [2:0] off);
    logic [7:0] c8;
    c8 = {1'b0, c} + 8'd8;
    return c8[6:4] + off;
  endfunction

  // a 17-bit two's complement value saturated to 16 bits
  function automatic logic [15:0] sat16(input logic [16:0] v);
    if (v[16] && !v[15]) return 16'h8001;
    if (!v[16] && v[15]) return 16'h7fff;
    return v[15:0];
  endfunction

  // the magnitude of a 16-bit two's complement value (0x8001 at the least)
  function automatic logic [15:0] mag16(input logic [15:0] v);
    return v[15] ? (~v + 16'd1) : v;
  endfunction

  // a count near a small ratio: q refs within mon_near_w(q) of a multiple of 4096, q = 1..QMAX
  function automatic logic near_ratio(input logic [MON_REF_W-1:0] r);
    logic [11:0] xq;
    logic        hit;
    hit = 1'b0;
    for (int q = 1; q <= MON_NEAR_QMAX; q++) begin
      xq = 12'(r * 16'(q));
      if (xq < 12'(mon_near_w(q)) || xq > 12'(4096 - mon_near_w(q))) hit = 1'b1;
    end
    return hit;
  endfunction

  // the 2-bit Gray count's next value: 00, 01, 11, 10, 00
  function automatic logic [1:0] gray2_next(input logic [1:0] g);
    return {g[0], ~g[1]};
  endfunction

  logic first_near;   // the first count of the reading was near

  sync2 #(.W(2)) u_ack (
      .clk  (clk),
      .rst_n(rst_n),
      .d    (ack),
      .q    (ack_s)
  );
  sync2 u_rack (
      .clk  (clk),
      .rst_n(rst_n),
      .d    (rack),
      .q    (rack_s)
  );

  assign sat       = ones[MON_SAMPLES_LOG2] ? 16'hffff : ones[15:0];
  assign lane_ref  = lane_code[6:4] + ref_off;
  assign mean      = sum[18:3];
  assign pair      = 17'(held) + 17'(sat);
  assign avg       = pair[16:1];
  assign mon_en    = run | force_en;
  assign ovr_code  = cmode ? ccode : lane_code;
  assign req_after = gray2_next(req);
  assign req_next  = (req_after == ack_s) ? gray2_next(req_after) : req_after;
  assign fnear     = first_near | near_ratio(refs);

  // the item and the next one's selects: pairs 0..7, then each lane's R0, R1, S0, S4, SL
  assign lane_on   = l0_ovr | l1_ovr;
  assign ln        = l1_ovr;
  assign last      = lane_on ? (idx == L_SL) : (idx == 3'd7);
  assign nidx      = last ? 3'd0 : idx + 3'd1;
  assign nlane_on  = lane_on | last;
  assign nln       = l1_ovr | (l0_ovr & last);
  assign nref      = lane_ref + {nidx[0], 2'b00};  // R0, S0: r0; R1, S4: r0 + 4
  always_comb begin
    if (cmode && nlane_on) begin
      // after the pairs of a sweep over codes: the first enabled lane at the first code
      nsa = {3'b100, !code_lanes[0]};
      nsb = {1'b0, cref(code_first, ref_off)};
    end else if (!nlane_on) begin
      nsa = {1'b0, nidx};
      nsb = {1'b0, nidx + 3'd1};
    end else if (nidx[1]) begin
      // S0, S4: the reference against the park code
      nsa = {1'b0, nref};
      nsb = MON_PARK;
    end else begin
      // R0, R1: the lane against its reference; SL: the lane against the park code
      nsa = {3'b100, nln};
      nsb = nidx[2] ? MON_PARK : {1'b0, nref};
    end
  end

  // the sweep over codes (the header): the reading's reference, the next code, the pairs'
  // correction (one pair a settle cycle, res[j] chosen at constant indices), the code's u at its
  // take, its deviation and step, saturated, and the extremes' comparison
  logic [15:0] resj;
  always_comb begin
    resj = res[0];
    for (int k = 1; k < 8; k++) if (settle[2:0] == 3'(k)) resj = res[k];
  end
  assign clane    = cmode & lane_on;
  assign cref_now = cref(ccode, ref_off);
  assign ncode    = ccode + code_stride;
  assign cfirst   = (crem == code_last_n);
  assign term     = (settle[2:0] < cref_now) ? (17'(resj) - 17'(mean)) : 17'd0;
  assign unew     = {cref_now, 14'd0} - {ccode, 10'd0} + cacc - 17'(held);
  assign ddev     = cacc - ufirst;
  assign dstep    = cacc - uprev;
  assign sdev     = sat16(ddev);
  assign sstep    = sat16(dstep);
  assign astep    = mag16(sstep);
  // the lane's extremes, one comparison each (a mux on ln, the lane's registers at constant indices)
  assign axstep   = mag16(ln ? xstep[1] : xstep[0]);
  assign gt_max   = $signed(sdev) > $signed(ln ? xmax[1] : xmax[0]);
  assign lt_min   = $signed(sdev) < $signed(ln ? xmin[1] : xmin[0]);
  assign gt_step  = astep > axstep;
  assign cdev     = sdev;
  assign cidx     = {6'd0, cready, cnear, l1_ovr, ccode};
  assign ev_hand  = (state == M_HAND) && !cready;
  assign ev_next  = (state == M_HAND) && cready && code_ack;

  // the extreme that xsel names: [3] lane, [2:1] 0 largest step, 1 largest deviation, 2 least
  // (3: 0), [0] 0 its value, 1 its code
  logic [15:0] xv;
  logic [6:0]  xc;
  always_comb begin
    xv = 16'd0;
    xc = 7'd0;
    for (int l = 0; l < 2; l++) begin
      if (xsel[3] == l[0]) begin
        case (xsel[2:1])
          2'd0: begin xv = xstep[l]; xc = cstep[l]; end
          2'd1: begin xv = xmax[l];  xc = cmax[l];  end
          2'd2: begin xv = xmin[l];  xc = cmin[l];  end
          default: ;
        endcase
      end
    end
  end
  assign xval = xsel[0] ? {9'd0, xc} : xv;

  // the lane's arithmetic, one adder (the header) for each of its readings. The
  // results are read and written at constant indices (a mux on ln, an enable a register): an index
  // computed from ln into the packed results made Yosys build a shifter over all of them, about
  // 1000 cells more for the sweep (read_slang, synth, 2026-12-21)
  assign lres     = ln ? res[9] : res[8];
  assign eres     = ln ? res[11] : res[10];
  assign x        = (idx == L_R0 || idx == L_S0) ? 16'd0 : (idx[1] ? eres : lres);
  assign y        = (idx == L_R1) ? 17'd65537 : 17'(held);
  assign z        = (idx == L_R1) ? held : ((idx == L_SL) ? eres : 16'd0);
  assign acc      = 19'(x) + 19'(y) - 19'(z);
  assign half     = acc[17] ? 16'hffff : acc[16:1];
  assign full     = acc[18] ? 16'h0000 : ((acc[17] | acc[16]) ? 16'hffff : acc[15:0]);
  assign lval     = idx[0] ? half : full;

  // a count's answer only with the domain out of reset; the reset's answer (M_RST) only with it in
  // reset and the acknowledge at the request stepped at the start (mon_count's header)
  assign answered    = (state == M_WAIT) && (ack_s == req) && !rack_s;
  assign ev_reset    = (state == M_RST) && rack_s && (ack_s == req);
  assign ev_released = (state == M_REL) && !rack_s;
  assign ev_stopped  = (state == M_STOP) && (rack_s || settle == SW'(MON_SETTLE_CYCLES - 1));
  assign waiting     = (state == M_WAIT) || (state == M_RST) || (state == M_REL) || (state == M_HAND);
  assign ev_start    = (state == M_IDLE) && (start || start_codes);
  assign lane_ok    = !lane_on || (ln ? lane_arrived[1] : lane_arrived[0]);
  assign ev_req     = (state == M_SETTLE) && lane_ok && (settle == SW'(MON_SETTLE_CYCLES - 1));
  assign ev_first   = answered && !swapped;
  assign ev_second  = answered && swapped;
  assign ev_take    = (state == M_TAKE);
  assign ev_end     = ev_take && !clane && last && (cmode ? (code_lanes == 2'b00) : l1_ovr);
  assign ev_timeout = waiting && !answered && !ev_reset && !ev_released && !ev_next && (wait_cnt == '1);

  // state, request, selects, lane overrides and flags (reset)
  always_ff @(posedge clk) begin
    if (!rst_n) begin
      state  <= M_IDLE;
      run    <= 1'b0;
      hold   <= 1'b1;
      req    <= 2'b00;
      mon_sa <= MON_PARK;
      mon_sb <= MON_PARK;
      l0_ovr <= 1'b0;
      l1_ovr <= 1'b0;
      cmode  <= 1'b0;
      cready <= 1'b0;
      busy   <= 1'b0;
      done   <= 1'b0;
      err    <= 1'b0;
    end else begin
      if (ev_start) begin
        // mon_en rises with the monitor's domain held in reset; the request steps, and the
        // domain's reset answer returns it (M_RST)
        state  <= M_RST;
        run    <= 1'b1;
        cmode  <= !start;
        cready <= 1'b0;
        req    <= req_next;
        mon_sa <= 4'd0;
        mon_sb <= 4'd1;
        busy   <= 1'b1;
        done   <= 1'b0;
        err    <= 1'b0;
      end
      if (ev_reset) begin
        // the domain has been reset with mon_clk running: release it
        state <= M_REL;
        hold  <= 1'b0;
      end
      // released (rack low): the first count's settling (the selects are pair 0's since the start)
      if (ev_released) state <= M_SETTLE;
      if (ev_req) begin
        state <= M_WAIT;
        req   <= req_next;
      end
      if (ev_first) begin
        // the a, b count is in: read the pair again as b, a
        mon_sa <= mon_sb;
        mon_sb <= mon_sa;
        state  <= M_SETTLE;
      end
      // the b, a count is in: the reading (held) is taken in M_TAKE, the cycle after
      if (ev_second) state <= M_TAKE;
      if (ev_take && clane) begin
        // a code reading is in: its u is made (cacc), then handed out (M_HAND)
        state <= M_HAND;
      end else if (ev_take) begin
        // the overrides step at each part's last reading: pairs -> lane 0 -> lane 1 -> none; in a
        // sweep over codes pairs -> the first enabled lane (none: the end)
        if (last) begin
          if (cmode) begin
            l0_ovr <= code_lanes[0];
            l1_ovr <= !code_lanes[0] && code_lanes[1];
          end else begin
            l0_ovr <= !lane_on;
            l1_ovr <= l0_ovr;
          end
        end
        if (ev_end) begin
          // the domain back to reset before mon_en falls (M_STOP)
          state  <= M_STOP;
          hold   <= 1'b1;
          mon_sa <= MON_PARK;
          mon_sb <= MON_PARK;
        end else begin
          state  <= M_SETTLE;
          mon_sa <= nsa;
          mon_sb <= nsb;
        end
      end
      // the code reading handed out (ready); software's CODE_ACK takes it: the next code, the next
      // lane at the first code, or the end
      if (ev_hand) cready <= 1'b1;
      if (ev_next) begin
        cready <= 1'b0;
        if (crem != 7'd0) begin
          state  <= M_SETTLE;
          mon_sa <= {3'b100, l1_ovr};
          mon_sb <= {1'b0, cref(ncode, ref_off)};
        end else if (l0_ovr && code_lanes[1]) begin
          state  <= M_SETTLE;
          l0_ovr <= 1'b0;
          l1_ovr <= 1'b1;
          mon_sa <= 4'b1001;
          mon_sb <= {1'b0, cref(code_first, ref_off)};
        end else begin
          state  <= M_STOP;
          hold   <= 1'b1;
          l0_ovr <= 1'b0;
          l1_ovr <= 1'b0;
          mon_sa <= MON_PARK;
          mon_sb <= MON_PARK;
        end
      end
      if (ev_timeout) begin
        state  <= M_STOP;
        hold   <= 1'b1;
        cready <= 1'b0;
        l0_ovr <= 1'b0;
        l1_ovr <= 1'b0;
        mon_sa <= MON_PARK;
        mon_sb <= MON_PARK;
        err    <= 1'b1;
      end
      // the domain in reset again (rack high), or MON_SETTLE_CYCLES without its answer (mon_clk
      // not running): mon_en falls
      if (ev_stopped) begin
        state <= M_IDLE;
        run   <= 1'b0;
        busy  <= 1'b0;
        done  <= 1'b1;
      end
    end
  end

  // counters and results (no reset: written before they are read)
  always_ff @(posedge clk) begin
    // a lane reading's settle counts from the lane's arrival (held at 0 while it moves: the header)
    if (state == M_SETTLE && !lane_ok) settle <= '0;
    else if (state == M_SETTLE || state == M_STOP) settle <= settle + 1'b1;
    if (waiting) wait_cnt <= wait_cnt + 1'b1;
    if (ev_start) begin
      idx      <= 3'd0;
      settle   <= '0;
      wait_cnt <= '0;
      sum     <= '0;
      near    <= '0;
      swapped <= 1'b0;
    end
    if (ev_req || ev_reset || ev_take) wait_cnt <= '0;
    // a code reading's first settle: e(r) = the sum over j < r of (res[j] - mean), the position of
    // the reference ph(r) less r T/8, one pair a cycle (settle 0..7)
    // (registered: term_r and its flags from settle 0..7, added at settle 1..8)
    term_r <= term;
    tadd   <= (state == M_SETTLE) && clane && !swapped && (settle[4:3] == 2'b00);
    tfirst <= (settle[2:0] == 3'd0);
    if (tadd)
      cacc <= (tfirst ? 17'd0 : cacc) + term_r;
    if (ev_take && clane) begin
      cacc  <= unew;
      cnear <= fnear;
    end
    // the lane's first code: every extreme 0 at it; then each extreme that the code passes
    if (ev_hand) begin
      if (cfirst) ufirst <= cacc;
      for (int l = 0; l < 2; l++) begin
        if (ln == l[0]) begin
          if (cfirst) begin
            xstep[l] <= 16'd0;
            cstep[l] <= ccode;
            xmax[l]  <= 16'd0;
            cmax[l]  <= ccode;
            xmin[l]  <= 16'd0;
            cmin[l]  <= ccode;
          end else begin
            if (gt_step) begin
              xstep[l] <= sstep;
              cstep[l] <= ccode;
            end
            if (gt_max) begin
              xmax[l] <= sdev;
              cmax[l] <= ccode;
            end
            if (lt_min) begin
              xmin[l] <= sdev;
              cmin[l] <= ccode;
            end
          end
        end
      end
    end
    if (ev_next) begin
      uprev <= cacc;
      if (crem != 7'd0) begin
        ccode <= ncode;
        crem  <= crem - 7'd1;
      end else begin
        ccode <= code_first;
        crem  <= code_last_n;
      end
    end
    if (ev_first) begin
      held       <= sat;
      first_near <= near_ratio(refs);
      ratio      <= refs;
      swapped    <= 1'b1;
      settle     <= '0;
    end
    if (ev_second) held <= avg;
    if (ev_take) begin
      // mon_count holds refs until the next request: still the b, a count's
      swapped <= 1'b0;
      ratio   <= refs;
      if (cmode && !lane_on && last) begin
        ccode <= code_first;
        crem  <= code_last_n;
      end
      if (!lane_on) begin
        for (int k = 0; k < 8; k++) begin
          if (idx == 3'(k)) begin
            res[k]  <= held;
            near[k] <= fnear;
          end
        end
        sum <= sum + 19'(held);
      end else if (!cmode) begin
        // a lane's reading: R0 into MONLANE, R1 makes it; S0 into MONEDGE, S4 makes (S0 + S4)/2
        // there, SL makes MONEDGE (lval: the header)
        for (int l = 0; l < 2; l++) begin
          if (ln == l[0]) begin
            if (!idx[2] && !idx[1]) begin
              res[8+l]  <= lval;
              near[8+l] <= (idx[0] && near[8+l]) | fnear;
            end else begin
              res[10+l] <= lval;
            end
            near[10+l] <= ((idx != L_R0) && near[10+l]) | fnear;
          end
        end
      end
      settle <= '0;
      if (!clane) idx <= nidx;
    end
    if (ev_timeout) swapped <= 1'b0;
    if (ev_timeout || ev_end || ev_next) settle <= '0;
  end
endmodule
