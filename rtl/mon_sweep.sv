// mon_sweep: the monitor's sweep over the eight adjacent phase pairs and the two lanes.
// Clock: clk_ref. Reset: rst_n (synchronised to clk_ref), asynchronous, active low. The count
// itself runs in mon_clk (mon_count); this side sets the selects, asks for each reading and takes
// its result.
//
// A start runs MON_ITEMS = 16 readings (item 0..15) into MON_READINGS = 10 results: reading k =
// 0..7 selects a = ph(k), b = ph(k+1 mod 8) (mon_mux selects 0..7 are ph0..ph7), result k; readings
// 8..11 set lane 0 to the configured code c and select a = lane 0 (select 8) against four ring
// phases, result 8; readings 12..15 the same for lane 1 (select 9), result 9. During its readings
// a lane follows the sweep's code (the lane override), otherwise its mission-mode code.
// A lane's references. The monitor reads well for |t_b - t_a| between T/8 and 3T/8, and a lane at
// pair s lies between ph(s) and ph(s+1) plus its own delay. off (a register field, 2 after reset)
// names the first reference r0 = (c[6:4] + off) mod 8, the ring phase that the lane leads by T/8
// to 3T/8 (software sets off so; 2 serves a lane whose delay is small against T/8). Its reading
// R0 is that lead, L. Every ring phase whose distance from the lane lies between T/8 and 3T/8 is a
// valid reference, and for L in [T/8, 3T/8] there are four: r0; r0 + 4 (the lane lags it by
// T/2 - L); and, when L < T/4, r0 + 1 (lead L + T/8) and r0 + 5 (lag 3T/8 - L), else r0 - 1 (lead
// L - T/8) and r0 + 3 (lag 5T/8 - L). The sweep reads them in that order (j = 0..3), the pair
// chosen from R0 (L < T/4: R0 below 32768, half of the 16-bit scale), and keeps
//     acc = R0 + K - R1 + R2 - R3,   K = 98304 (3T/4) when R0 < 32768, else 163840 (5T/4)
// (T/2 = 65536 counts), so that the result (acc + 2) / 4 (rounded, saturated to 0..65535) is the
// mean of the four readings each referred to ph(r0) by the ring's nominal spacing: the lane's lead
// on the mean of its four references, each moved by its nominal offset from ph(r0). A mismatch of
// one reference's path through the multiplexer moves it by a quarter of what it moves R0; two
// readings of each sense (R0, R2 against R1, R3) take off the offset common to all readings (the
// flop's and XOR's), so the result is not taken against MONMEAN as the pairs are. The pair after
// R0 is chosen from acc's bit 17, no flop of its own: after R0, acc = R0 + K lies in [98304,
// 131071] when R0 < 32768 and in [196608, 229375] otherwise, and after R1 (taken off) in [32769,
// 131071] and [131073, 229375], for any readings 0..65535: bit 17 is 0 in the first case and 1 in
// the second at both steps where the choice is made (the selects of R2 and R3).
// Handshake with mon_count: the request req is a 2-bit Gray count; each count asks with the next
// value (the one after that when the next equals the acknowledge seen, which only a run of
// unanswered requests leaves), and waits until the acknowledge (mon_count's ack, the request it
// served, through sync2) equals its own request. An answer to an earlier request, or a count that
// began before the selects settled, is never taken (mon_count starts its count again whenever the
// request changes).
// Each reading is two counts, the pair read both ways: first a, b as above, then the selects swapped
// (b, a); the stored result is the mean of the two (their 17-bit sum halved, truncated), so that a
// delay difference between the multiplexer's two paths (mismatch), which adds to one order and takes
// off the other, cancels. Each count: mon_en high (the monitor's ring runs from the sweep's start to
// its end), the selects settle for MON_SETTLE_CYCLES, then the request steps and the sweep
// waits for its acknowledge; `ones` (17 bits, 0..65536, from mon_count) is
// then stable and is taken saturated to 16 bits (65536 reads 65535).
// Park: whenever no sweep runs (after reset, after a sweep, after a time-out) the selects are
// MON_PARK (4'hF on both, mon_mux's park code: both paths held still) and mon_en is low unless the
// configuration's force bit is set: in mission mode the monitor draws no dynamic power. A reading not answered in 2^MON_TIMEOUT_LOG2
// cycles (mon_clk not running) ends the sweep with err set. The reading is a duty ratio: for two
// clocks of period T apart by dt (0 <= dt <= T/2), ones / 65536 = 2 dt / T; an ideal adjacent pair
// (dt = T/8) reads 16384. mean = the mean of the eight pairs' readings (sum / 8, truncated), the value
// spacing is reported against. A start while a sweep runs is ignored.
// Ratio check: each count comes with refs (mon_count: the reference cycles over its 2^16 samples,
// 4096 r for r = T_mon / (T/2)); a count is near when, for some q = 1..MON_NEAR_QMAX, q refs lies
// within mon_near_w(q) of a multiple of 4096 (the low 12 bits of q refs within w of 0 or 4096): mon_ring's period is then near a ratio p/q of small q to the XOR's half period, where the
// count errs (the package's comment). A reading is near when either of its counts is: near[k] is
// set with res[k] (cleared at a sweep's start; a lane's when any count of its four readings is),
// and refs of the last count is kept (ratio). The
// reading is still stored; software takes a near reading as no reading (the register document).
// Reset: the state, the request, the selects, mon_en, the lane overrides and the status flags
// (busy, done, err) reset; the results (res, near, ratio, the mean's sum, the lane's acc) and the
// counters are written before they are read (a sweep's start clears near and sum; acc is set at
// each lane's first reading; res holds a reading once done): they have no reset, and read as
// undefined until the first sweep ends.
// Widths: item 4 bits (readings 0..15); sum 19 bits (eight 16-bit readings); acc 20 bits, signed
// (R0 + K up to 229375, then +- readings: -32766 .. 294910); first 16 bits (the a, b count while
// b, a runs), pair 17 bits (the two counts' sum); wait_cnt MON_TIMEOUT_LOG2 = 17 bits (the
// time-out); settle log2(MON_SETTLE_CYCLES) = 5 bits.
module mon_sweep
  import guphi_pkg::*;
(
    input  logic                                 clk,
    input  logic                                 rst_n,
    input  logic                                 start,
    input  logic [6:0]                           lane_code,   // the code the lanes are read at
    input  logic [2:0]                           ref_off,     // ring phase against a lane: s + off
    input  logic                                 force_en,    // run mon_ring outside a sweep
    input  logic [1:0]                           ack,         // from mon_count, mon_clk domain
    input  logic [MON_SAMPLES_LOG2:0]            ones,        // from mon_count, held with ack
    input  logic [MON_REF_W-1:0]                 refs,        // from mon_count, held with ack
    output logic [1:0]                           req,
    output logic [3:0]                           mon_sa,
    output logic [3:0]                           mon_sb,
    output logic                                 mon_en,
    output logic                                 l0_ovr,
    output logic                                 l1_ovr,
    output logic [MON_READINGS-1:0][15:0]        res,
    output logic [15:0]                          mean,
    output logic [MON_READINGS-1:0]              near,
    output logic [MON_REF_W-1:0]                 ratio,
    output logic                                 busy,
    output logic                                 done,
    output logic                                 err
);
  typedef enum logic [1:0] {
    M_IDLE, M_SETTLE, M_WAIT
  } mstate_t;
  mstate_t state;

  localparam int SW = $clog2(MON_SETTLE_CYCLES);

  logic [1:0]                  ack_s, req_next, req_after;
  logic                        run;
  logic [3:0]                  item;
  logic [SW-1:0]               settle;
  logic [MON_TIMEOUT_LOG2-1:0] wait_cnt;
  logic [18:0]                 sum;
  logic signed [19:0]          acc;        // a lane's R0 + K - R1 + R2 - R3 (the header)
  logic [15:0]                 sat;
  logic [2:0]                  lane_ref;
  logic                        swapped;    // the second count of a reading (b, a) runs
  logic [15:0]                 first;      // the first count (a, b) of the reading
  logic [16:0]                 pair;
  logic [15:0]                 avg;
  logic [3:0]                  nitem;      // the reading after this one
  logic [3:0]                  nsa, nsb;   // its selects
  logic                        lead_lo;    // the lane's R0 below T/4 (acc's bit 17, the header)
  logic signed [19:0]          lane_sum;   // acc with the lane's last reading, R3, taken off, + 2
  logic [15:0]                 lane_res;   // lane_sum / 4, saturated to 0..65535
  logic                        answered, ev_start, ev_req, ev_first, ev_second, ev_end, ev_timeout;

  localparam logic [3:0] MON_PARK = 4'hF;
  localparam logic signed [19:0] K_LO = 20'sd98304;   // 3T/4: R0 < T/4, references r0 + 1, r0 + 5
  localparam logic signed [19:0] K_HI = 20'sd163840;  // 5T/4: R0 >= T/4, references r0 - 1, r0 + 3

  // a count near a small ratio: q refs within mon_near_w(q) of a multiple of 4096, q = 1..QMAX
  function automatic logic near_ratio(input logic [MON_REF_W-1:0] r);
    logic [11:0] x;
    logic        hit;
    hit = 1'b0;
    for (int q = 1; q <= MON_NEAR_QMAX; q++) begin
      x = 12'(r * 16'(q));
      if (x < 12'(mon_near_w(q)) || x > 12'(4096 - mon_near_w(q))) hit = 1'b1;
    end
    return hit;
  endfunction

  // the 2-bit Gray count's next value: 00, 01, 11, 10, 00
  function automatic logic [1:0] gray2_next(input logic [1:0] g);
    return {g[0], ~g[1]};
  endfunction

  // a lane's reference j (0..3) from r0 and the choice of the pair (the header)
  function automatic logic [2:0] lane_refj(input logic [2:0] r0, input logic [1:0] j, input logic lo);
    case (j)
      2'd0:    return r0;
      2'd1:    return r0 + 3'd4;
      2'd2:    return lo ? r0 + 3'd1 : r0 - 3'd1;
      default: return lo ? r0 + 3'd5 : r0 + 3'd3;
    endcase
  endfunction

  logic first_near;   // the first count of the reading was near

  sync2 #(.W(2)) u_ack (
      .clk  (clk),
      .rst_n(rst_n),
      .d    (ack),
      .q    (ack_s)
  );

  assign sat       = ones[MON_SAMPLES_LOG2] ? 16'hffff : ones[15:0];
  assign lane_ref  = lane_code[6:4] + ref_off;
  assign mean      = sum[18:3];
  assign pair      = 17'(first) + 17'(sat);
  assign avg       = pair[16:1];
  assign mon_en    = run | force_en;
  assign req_after = gray2_next(req);
  assign req_next  = (req_after == ack_s) ? gray2_next(req_after) : req_after;
  assign lead_lo   = ~acc[17];
  assign lane_sum  = acc - $signed({4'd0, avg}) + 20'sd2;
  assign lane_res  = lane_sum < 0 ? 16'h0000 : (lane_sum[19:18] != 2'b00 ? 16'hffff : 16'(lane_sum[17:2]));
  assign nitem     = item + 4'd1;
  // the selects of the reading after this one (a first; its swap follows): pairs 0..7, then the
  // lanes (item[2] the lane, item[1:0] the reference j)
  assign nsa       = nitem[3] ? {3'b100, nitem[2]} : nitem;
  assign nsb       = nitem[3] ? {1'b0, lane_refj(lane_ref, nitem[1:0], lead_lo)} : {1'b0, 3'(nitem + 4'd1)};

  assign answered   = (state == M_WAIT) && (ack_s == req);
  assign ev_start   = (state == M_IDLE) && start;
  assign ev_req     = (state == M_SETTLE) && (settle == SW'(MON_SETTLE_CYCLES - 1));
  assign ev_first   = answered && !swapped;
  assign ev_second  = answered && swapped;
  assign ev_end     = ev_second && (item == 4'(MON_ITEMS - 1));
  assign ev_timeout = (state == M_WAIT) && !answered && (wait_cnt == '1);

  // state, request, selects and flags (reset)
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state  <= M_IDLE;
      run    <= 1'b0;
      req    <= 2'b00;
      mon_sa <= MON_PARK;
      mon_sb <= MON_PARK;
      l0_ovr <= 1'b0;
      l1_ovr <= 1'b0;
      busy   <= 1'b0;
      done   <= 1'b0;
      err    <= 1'b0;
    end else begin
      if (ev_start) begin
        state  <= M_SETTLE;
        run    <= 1'b1;
        mon_sa <= 4'd0;
        mon_sb <= 4'd1;
        busy   <= 1'b1;
        done   <= 1'b0;
        err    <= 1'b0;
      end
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
      if (ev_second) begin
        if (ev_end) begin
          state  <= M_IDLE;
          run    <= 1'b0;
          l1_ovr <= 1'b0;
          mon_sa <= MON_PARK;
          mon_sb <= MON_PARK;
          busy   <= 1'b0;
          done   <= 1'b1;
        end else begin
          state  <= M_SETTLE;
          mon_sa <= nsa;
          mon_sb <= nsb;
          if (nitem == 4'd8) l0_ovr <= 1'b1;
          if (nitem == 4'd12) begin
            l0_ovr <= 1'b0;
            l1_ovr <= 1'b1;
          end
        end
      end
      if (ev_timeout) begin
        state  <= M_IDLE;
        run    <= 1'b0;
        l0_ovr <= 1'b0;
        l1_ovr <= 1'b0;
        mon_sa <= MON_PARK;
        mon_sb <= MON_PARK;
        busy   <= 1'b0;
        done   <= 1'b1;
        err    <= 1'b1;
      end
    end
  end

  // counters and results (no reset: written before they are read)
  always_ff @(posedge clk) begin
    if (state == M_SETTLE) settle <= settle + 1'b1;
    if (state == M_WAIT) wait_cnt <= wait_cnt + 1'b1;
    if (ev_start) begin
      item    <= 4'd0;
      settle  <= '0;
      sum     <= '0;
      near    <= '0;
      swapped <= 1'b0;
    end
    if (ev_req) wait_cnt <= '0;
    if (ev_first) begin
      first      <= sat;
      first_near <= near_ratio(refs);
      ratio      <= refs;
      swapped    <= 1'b1;
      settle     <= '0;
    end
    if (ev_second) begin
      swapped <= 1'b0;
      ratio   <= refs;
      if (!item[3]) begin
        res[item]  <= avg;
        near[item] <= first_near | near_ratio(refs);
        sum        <= sum + 19'(avg);
      end else begin
        // a lane's reading j = item[1:0]: R0 starts acc with K, R1 and R3 are taken off, R2 added;
        // the result is written at R3
        case (item[1:0])
          2'd0:    acc <= $signed({4'd0, avg}) + (avg[15] ? K_HI : K_LO);
          2'd1:    acc <= acc - $signed({4'd0, avg});
          2'd2:    acc <= acc + $signed({4'd0, avg});
          default: res[8+item[2]] <= lane_res;
        endcase
        near[8+item[2]] <= (item[1:0] != 2'd0 && near[8+item[2]]) | first_near | near_ratio(refs);
      end
      settle <= '0;
      if (!ev_end) item <= item + 1'b1;
    end
    if (ev_timeout) swapped <= 1'b0;
  end
endmodule
