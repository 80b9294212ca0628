// guphi_ctrl: guphi's control logic: start-up, band search with the pump table, lock and loss of
// lock, the monitor's sweep, the register block.
// Pump code: by band and by the band search's final count (band_table.svh's three columns: the
// register table between the bounds, constant columns beyond them; the comment above icp_next).
//
// Clocks (three, every crossing synchronised):
//   clk_ref  the reference, 437.5 to 562.5 MHz: the sequence, the search, lock detect, the sweep's
//            control, the registers and every output.
//   fb       the divided clock (ring / 8): the edge counter of gray_cross, whose Gray count
//            crosses into clk_ref through sync2, the reference's watchdog (ref_watch), which
//            sees clk_ref through one bit of clk_ref's 3-bit Gray count, and the two flops of fb's
//            own watchdog (fb_watch: a one-bit handshake from clk_ref through fb and back, each way
//            through sync2), which tells the sequence that fb is dead (the ring not running).
//   mon_clk  mon_ring's clock (about 0.6 to 1.35 GHz; it runs only while mon_en is high): only
//            mon_count; its request and acknowledge are 2-bit Gray counts through sync2, its reset
//            is the sweep's hold through sync2 and answered by rack through sync2, clk_ref's cycles
//            reach it as the 3-bit Gray count, its count crosses as data held by the handshake.
// Reset: rst_n, asynchronous, active low, at the port. Every register of clk_ref and fb resets
// synchronously to its own domain's copy of rst_n (sync2 with d = rst_n, no reset of its own:
// asserted and released two of that domain's edges after the port), so the logic needs no flop with
// an asynchronous clear (fb_watch's two fb flops have none: a data crossing that fills from its input
// at fb's second edge, so that fb's watchdog needs no reset of the domain it watches); mon_clk does not run while the logic is in reset or idle (mon_en low), so
// mon_count's domain takes its reset from the sweep instead, at the start of each sweep with mon_clk
// running (mon_sweep's hold, mon_count's header);
// every output is forced to its reset value by rst_n itself (the end of this module), so the
// analog side sees known settings while rst_n is low, whether or not clk_ref runs. The registers
// take their reset from two edges of their clock while rst_n is low: rst_n stays low for at least
// three clk_ref cycles of a running reference (and fb's for the watchdog) before it rises.
//
// Ports: those of the logic's interface in the blocks document, and two more that go to the analog
// side:
//   vc_pre    out: high holds the loop's control voltage at a mid-window reference through a
//             transistor switch (the vc_pre cell), while the band search counts each band;
//   cal_fail  out: the band search found no band that reaches 8 fref, or the ring did not run
//             after RING_RETRIES kicks (startup_seq: en low for KICK_CYCLES when fb is dead in the
//             power-up wait or the search; RING.ring_dead tells the two apart); held until cleared
//             (control register, bit 3).
// Outputs are flops on clk_ref (mon_en: the OR of two flops), each forced by rst_n, but lock and lol: lock is lock
// detect's flop AND NOT the watchdog's flag (a flop on fb), lol its flop OR that flag, so that a
// reference that stops drops lock and raises lol within about 70 ns, while every clk_ref flop is
// still; when the reference runs again, lock detect takes the loss (its lol held, lock low, a new
// acquisition) before the flag falls, and the outputs stay glitch-free: each is a gate of two flops
// of which only one changes at a time.
// Reset: the sequence's and the search's state, the outputs, the register block's control and
// configuration, the handshakes and the synchronisers of reset and of the watchdog reset; counters
// that the logic clears and results written before they are read do not (each module's header). Lane codes: a code c is segment
// s = c[6:4] (from ph[s] to ph[s+1]) and step c[3:0]; the lane's pins take the select as the Gray
// code of s (l_sel = lane_sel(c)) and the legs as l_therm = lane_legs(c) = therm16(c[3:0]) ^
// {16{c[4]}} (leg i on the segment's odd phase when set), so that every one-code step changes one
// leg pin and a segment boundary one select pin too, which lane_slew changes a cycle apart
// (guphi_pkg; the lane retimes them to its own clock, spice/lane.spice). The code written is each lane's target: in mission mode its port,
// taken on clk_ref (the lane codes come from logic on the reference clock), during the sweep's
// reading of a lane the sweep's code. The lane's present code moves toward its target one code a
// clk_ref cycle, the shortest way round the 128 codes (a distance of 64 up), so the pins never
// jump: a jump of many codes at once makes the interpolator's output runt or drop an edge
// (lane_slew's header). A write of distance d (1..64) reaches the pins d + b cycles late, b the
// segment boundaries crossed (1: one cycle late, as before the slew), and the sweep reads a lane
// only once it has arrived. Monitor selects:
// 0..7 = ph0..ph7, 8 = lane 0, 9 = lane 1.
module guphi_ctrl
  import guphi_pkg::*;
(
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        fb,
    input  logic        mon_q,
    input  logic        mon_clk,
    input  logic [6:0]  lane0_code,
    input  logic [6:0]  lane1_code,
    output logic        en,
    output logic [3:0]  band,
    output logic [3:0]  icp,
    output logic [2:0]  l0_sel,
    output logic [15:0] l0_therm,
    output logic [2:0]  l1_sel,
    output logic [15:0] l1_therm,
    output logic [3:0]  mon_sa,
    output logic [3:0]  mon_sb,
    output logic        mon_en,
    output logic        lock,
    output logic        lol,
    output logic        vc_pre,
    output logic        cal_fail,
    input  logic [4:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_we,
    output logic [15:0] reg_rdata
);
  // ---- resets, one a domain
  // (mon_clk's domain: the sweep's hold, below)
  logic rst_ref_n, rst_fb_n;
  sync2 #(.RST(0)) u_rst_ref (.clk(clk_ref), .rst_n(rst_n), .d(rst_n), .q(rst_ref_n));
  // fb runs only while the ring does (its bias is off while en is low), so the fb domain takes its
  // reset from fb's own edges in the power-up wait too: held while startup_seq's fb_hold is high
  // (in reset and through the wait's first FB_HOLD_CYCLES; guphi_pkg)
  logic fb_hold, watch_ok;
  sync2 #(.RST(0)) u_rst_fb  (.clk(fb),      .rst_n(rst_n), .d(rst_n & ~fb_hold), .q(rst_fb_n));

  // ---- clk_ref's cycles as a 3-bit Gray count (000 001 011 010 110 111 101 100): mon_count's
  // reference count, and bit 0 (a change every second cycle) for the watchdog
  logic [2:0] ref_gray;
  always_ff @(posedge clk_ref) begin
    if (!rst_ref_n) ref_gray <= 3'b000;
    else begin
      case (ref_gray)
        3'b000:  ref_gray <= 3'b001;
        3'b001:  ref_gray <= 3'b011;
        3'b011:  ref_gray <= 3'b010;
        3'b010:  ref_gray <= 3'b110;
        3'b110:  ref_gray <= 3'b111;
        3'b111:  ref_gray <= 3'b101;
        3'b101:  ref_gray <= 3'b100;
        default: ref_gray <= 3'b000;
      endcase
    end
  end

  // ---- the reference's watchdog (fb domain) and its flag in clk_ref
  logic ref_lost_fb, ref_lost;
  ref_watch u_watch (
      .fb     (fb),
      .rst_n  (rst_fb_n),
      .ref_tog(ref_gray[0]),
      .lost   (ref_lost_fb)
  );
  // the flag as clk_ref takes it: ignored until watch_ok (a flag held from before the fb domain's
  // reset, at power-up a random one, must not latch a loss)
  logic ref_lost_s;
  sync2 u_lost (.clk(clk_ref), .rst_n(rst_ref_n), .d(ref_lost_fb), .q(ref_lost_s));
  assign ref_lost = ref_lost_s & watch_ok;

  // ---- fb's watchdog in clk_ref (fb_watch): a one-bit handshake through fb that needs no reset in
  // the fb domain; quiet when no round trip ends in FB_QUIET_CYCLES, the count started again with
  // each power-up wait (startup_seq's wait_start)
  logic fb_quiet, wait_start;
  fb_watch u_fbwatch (
      .clk  (clk_ref),
      .rst_n(rst_ref_n),
      .fb   (fb),
      .clear(wait_start),
      .quiet(fb_quiet)
  );

  // ---- fb's edges into clk_ref
  logic [FBCNT_W-1:0] fbcnt;
  gray_cross u_fbcnt (
      .clk_src  (fb),
      .rst_src_n(rst_fb_n),
      .clk_dst  (clk_ref),
      .rst_dst_n(rst_ref_n),
      .count_dst(fbcnt)
  );

  // ---- registers
  logic restart, sweep, lol_clr, fail_clr;
  logic [3:0] ovr_band, ovr_icp;
  logic ovr_band_en, ovr_icp_en;
  logic [6:0] mon_code;
  logic [2:0] mon_off;
  logic mon_force;
  logic codes, code_ack;
  logic [6:0] code_first, code_last_n, code_stride, mon_ovr_code;
  logic [1:0] code_lanes;
  logic [3:0] xsel;
  logic [15:0] mon_cdev, mon_cidx, mon_xval;
  logic [63:0] table_icp;
  logic [2:0] seq_state;
  logic search_start, search_busy, search_done, search_fail, lock_en;
  logic ring_dead, kick, seq_stop;
  logic [KICK_W-1:0] kicks;
  logic [3:0] search_band;
  logic [FBCNT_W-1:0] cal_count;
  logic sweep_busy, sweep_done, mon_err;
  logic [MON_READINGS-1:0][15:0] mon_res;
  logic [15:0] mon_mean;
  logic [MON_READINGS-1:0] mon_near;
  logic [MON_REF_W-1:0] mon_ratio;
  logic lock_q, lol_q, ref_loss;
  // the outputs' registers (each output is its register forced by rst_n: the end of this module)
  logic en_r, vc_pre_r, cal_fail_r, mon_en_r, lock_r, lol_r;
  logic [3:0] band_r, icp_r, mon_sa_r, mon_sb_r;
  logic [2:0] l0_sel_r, l1_sel_r;
  logic [15:0] l0_therm_r, l1_therm_r, rdata_r;

  // The pump code by band AND by the search's final count (band_table.svh, model/band_table.py):
  // a band chosen with a count well above M runs below the preset once locked, one well below M
  // above it, where the band's gain differs; so the code comes from one of three columns:
  // cal_count >= ICP_N_FAST the constant column BAND_ICP_FAST, cal_count <= ICP_N_SLOW the
  // constant column BAND_ICP_SLOW, otherwise the register table (table_icp, reset to BAND_ICP,
  // which software may rewrite). The count columns apply only to the search's own band once it
  // is done (search_done, no band override, no restart); in the search's trials, with the band
  // override on, and after a restart until the next search ends, the code is the register
  // table's. OVERRIDE's icp overrides all. No register is added: cal_count (CALCOUNT) and icp
  // (BAND) read back. The column select comes from registers (cal_count, search_done, the
  // override's), beside band_next's path; band_next's path gains one 2:1 mux level.
`ifdef GUPHI_FLAT_BAND_TABLE
`include "band_table_flat.svh"
  function automatic logic [3:0] icp_fast(input logic [3:0] b);
    return BAND_ICP_FAST_FLAT[4*b+:4];
  endfunction
  function automatic logic [3:0] icp_slow(input logic [3:0] b);
    return BAND_ICP_SLOW_FLAT[4*b+:4];
  endfunction
`else
`include "band_table.svh"
  function automatic logic [3:0] icp_fast(input logic [3:0] b);
    return BAND_ICP_FAST[b];
  endfunction
  function automatic logic [3:0] icp_slow(input logic [3:0] b);
    return BAND_ICP_SLOW[b];
  endfunction
`endif
  logic       cnt_fast, cnt_slow, cnt_on;
  logic [3:0] icp_next;

  regs u_regs (
      .clk        (clk_ref),
      .rst_n      (rst_ref_n),
      .reg_addr   (reg_addr),
      .reg_wdata  (reg_wdata),
      .reg_we     (reg_we),
      .reg_rdata  (rdata_r),
      .lock       (lock_q),
      .lol        (lol_q),
      .ref_loss   (ref_loss),
      .cal_fail   (cal_fail_r),
      .cal_done   (search_done),
      .ring_dead  (ring_dead),
      .fb_quiet   (fb_quiet),
      .kicks      (kicks),
      .search_busy(search_busy),
      .sweep_busy (sweep_busy),
      .sweep_done (sweep_done),
      .mon_err    (mon_err),
      .vc_pre     (vc_pre_r),
      .en         (en_r),
      .seq_state  (seq_state),
      .band       (band_r),
      .icp        (icp_r),
      .cal_count  (cal_count),
      .mon_res    (mon_res),
      .mon_mean   (mon_mean),
      .mon_near   (mon_near),
      .mon_ratio  (mon_ratio),
      .mon_cdev   (mon_cdev),
      .mon_cidx   (mon_cidx),
      .mon_xval   (mon_xval),
      .restart    (restart),
      .sweep      (sweep),
      .lol_clr    (lol_clr),
      .fail_clr   (fail_clr),
      .ovr_band   (ovr_band),
      .ovr_band_en(ovr_band_en),
      .ovr_icp    (ovr_icp),
      .ovr_icp_en (ovr_icp_en),
      .mon_code   (mon_code),
      .mon_off    (mon_off),
      .mon_force  (mon_force),
      .codes      (codes),
      .code_ack   (code_ack),
      .code_first (code_first),
      .code_last_n(code_last_n),
      .code_stride(code_stride),
      .code_lanes (code_lanes),
      .xsel       (xsel),
      .table_icp  (table_icp)
  );

  // ---- sequence, band search, lock detect
  startup_seq u_seq (
      .clk         (clk_ref),
      .rst_n       (rst_ref_n),
      .restart     (restart),
      .search_done (search_done),
      .search_fail (search_fail),
      .fail_clr    (fail_clr),
      .fb_quiet    (fb_quiet),
      .en          (en_r),
      .vc_pre      (vc_pre_r),
      .search_start(search_start),
      .lock_en     (lock_en),
      .cal_fail    (cal_fail_r),
      .ring_dead   (ring_dead),
      .kick        (kick),
      .wait_start  (wait_start),
      .kicks       (kicks),
      .fb_hold     (fb_hold),
      .watch_ok    (watch_ok),
      .seq_state   (seq_state)
  );

  // a restart or a kick (fb dead: startup_seq) stops a search under way and sets band 8
  assign seq_stop = restart | kick;

  band_search u_search (
      .clk  (clk_ref),
      .rst_n(rst_ref_n),
      .start(search_start),
      .stop (seq_stop),
      .lost (ref_lost),
      .fbcnt(fbcnt),
      .busy (search_busy),
      .done (search_done),
      .fail (search_fail),
      .band (search_band),
      .count(cal_count)
  );

  lock_detect u_lock (
      .clk     (clk_ref),
      .rst_n   (rst_ref_n),
      .enable  (lock_en),
      .fbcnt   (fbcnt),
      .lol_clr (lol_clr),
      .ref_lost(ref_lost),
      .lock    (lock_q),
      .lol     (lol_q),
      .ref_loss(ref_loss)
  );
  assign lock_r = lock_q & ~(ref_lost_fb & watch_ok);
  assign lol_r  = lol_q | (ref_lost_fb & watch_ok);

  // band and pump code: the search's band (or the override) and its code from the table. In reset
  // and through the power-up wait the band is 8, the search's first trial (band_search's header):
  // the ring then runs at 2.5 to 4.9 GHz over the corners, inside the divider's checked range (up to
  // 8.6 GHz) and far from band 0's 9.6 GHz at ff, and the first trial counts a ring already settled
  // on its band. icp resets to 0 (the pump is off in reset: en low), then follows the table.
  // The override takes effect only while the loop is free (lock_en: state 3): in the power-up wait
  // and the search the band is the sequence's, so every trial counts the band the search chose to
  // try (an override written during a search made each trial count the override's band:
  // docs/failures/2026-12-22-search-override.md); one written earlier is held and applies from the
  // loop's release. A restart (the register's one-cycle pulse) sets band 8 at once, as band_search
  // does on it, so the power-up wait that follows runs on band 8 from its first cycle, as from reset.
  // A kick (fb dead in the wait or the search) stops the search through band_search alone: its band
  // is 8 from the kick's first cycle on (these registers take it half a cycle after the search's),
  // with en low, so the wait after the kick runs on band 8 throughout; the kick stays out of
  // band_next's half-cycle path.
  logic [3:0] band_next;
  logic       ovr_band_on, ovr_icp_on;
  assign ovr_band_on = lock_en && !restart && ovr_band_en;
  assign ovr_icp_on  = lock_en && !restart && ovr_icp_en;
  assign band_next   = restart ? 4'd8 : ovr_band_on ? ovr_band : search_band;
  // the pump code by the count's column (the comment above icp_next's declaration)
  assign cnt_on   = search_done && !ovr_band_on && !restart;
  assign cnt_fast = cnt_on && (cal_count >= FBCNT_W'(ICP_N_FAST));
  assign cnt_slow = cnt_on && (cal_count <= FBCNT_W'(ICP_N_SLOW));
  assign icp_next = ovr_icp_on ? ovr_icp :
                    cnt_fast   ? icp_fast(band_next) :
                    cnt_slow   ? icp_slow(band_next) : table_icp[4*band_next+:4];

  // These eight registers take clk_ref's falling edge, half a cycle after the rising edge that
  // launches band_next (the override registers and the search, a few gates): the kit's
  // falling-edge flop on clk_ref itself, where every other clk_ref register is that flop on the
  // inverted clock. So they are the block's registers that clk_ref reaches upright, among which
  // the SDC's port budgets take their reference pin (flow/guphi_ctrl.sdc). The band and pump code
  // reach the analog side half a cycle earlier than they would on the rising edge; both are static
  // settings between the search's trials (hundreds of cycles apart).
  always_ff @(negedge clk_ref) begin
    if (!rst_ref_n) begin
      band_r <= 4'd8;
      icp_r  <= 4'd0;
    end else begin
      band_r <= band_next;
      icp_r  <= icp_next;
    end
  end

  // ---- monitor
  logic [1:0] req, ack;
  logic mon_hold, mon_rack;
  logic l0_ovr, l1_ovr;
  logic [1:0] lane_arrived;  // lane l's present code at its target (lane_slew, below)
  logic [MON_SAMPLES_LOG2:0] ones;
  logic [MON_REF_W-1:0] refs;

  mon_sweep u_sweep (
      .clk      (clk_ref),
      .rst_n    (rst_ref_n),
      .start    (sweep),
      .start_codes(codes),
      .code_ack (code_ack),
      .code_first(code_first),
      .code_last_n(code_last_n),
      .code_stride(code_stride),
      .code_lanes(code_lanes),
      .xsel     (xsel),
      .lane_code(mon_code),
      .ref_off  (mon_off),
      .force_en (mon_force),
      .ack      (ack),
      .rack     (mon_rack),
      .ones     (ones),
      .refs     (refs),
      .req      (req),
      .hold     (mon_hold),
      .mon_sa   (mon_sa_r),
      .mon_sb   (mon_sb_r),
      .mon_en   (mon_en_r),
      .l0_ovr   (l0_ovr),
      .l1_ovr   (l1_ovr),
      .lane_arrived(lane_arrived),
      .ovr_code (mon_ovr_code),
      .cdev     (mon_cdev),
      .cidx     (mon_cidx),
      .xval     (mon_xval),
      .res      (mon_res),
      .mean     (mon_mean),
      .near     (mon_near),
      .ratio    (mon_ratio),
      .busy     (sweep_busy),
      .done     (sweep_done),
      .err      (mon_err)
  );

  mon_count u_count (
      .mon_clk (mon_clk),
      .hold    (mon_hold),
      .req     (req),
      .mon_q   (mon_q),
      .ref_gray(ref_gray),
      .ack    (ack),
      .rack   (mon_rack),
      .ones   (ones),
      .refs   (refs)
  );

  // ---- lanes: mission-mode codes, or the sweep's code while it reads that lane (MONCFG.code, or
  // in a sweep over codes the code it reads): each the target of its lane's slew (lane_slew), which
  // moves the lane's present code toward it one code a reference cycle, the shortest way (the tie
  // of 64 up), and drives the pins from the present code; arrived (present = target) tells the
  // sweep that the lane it reads is at its code
  logic [6:0] code0, code1;
  assign code0 = l0_ovr ? mon_ovr_code : lane0_code;
  assign code1 = l1_ovr ? mon_ovr_code : lane1_code;

  lane_slew u_slew0 (
      .clk    (clk_ref),
      .rst_n  (rst_ref_n),
      .target (code0),
      .sel    (l0_sel_r),
      .therm  (l0_therm_r),
      .arrived(lane_arrived[0])
  );
  lane_slew u_slew1 (
      .clk    (clk_ref),
      .rst_n  (rst_ref_n),
      .target (code1),
      .sel    (l1_sel_r),
      .therm  (l1_therm_r),
      .arrived(lane_arrived[1])
  );

  // ---- the outputs: each its register (lock and lol their gate of two flops), forced by rst_n
  // itself to its reset value while rst_n is low, so that every output is known in reset whether
  // or not the clocks run (the registers reset synchronously, two edges of their own clock after
  // rst_n falls); each is one gate of its register and rst_n, glitch-free as its register is.
  // rst_n high forces nothing: the registers hold their reset values until rst_ref_n rises.
  assign en        = en_r & rst_n;
  assign vc_pre    = vc_pre_r & rst_n;
  assign cal_fail  = cal_fail_r & rst_n;
  assign band      = {band_r[3] | ~rst_n, band_r[2:0] & {3{rst_n}}};
  assign icp       = icp_r & {4{rst_n}};
  assign l0_sel    = l0_sel_r & {3{rst_n}};
  assign l0_therm  = l0_therm_r & {16{rst_n}};
  assign l1_sel    = l1_sel_r & {3{rst_n}};
  assign l1_therm  = l1_therm_r & {16{rst_n}};
  assign mon_sa    = mon_sa_r | {4{~rst_n}};  // 4'hF: mon_mux's park code (mon_sweep)
  assign mon_sb    = mon_sb_r | {4{~rst_n}};
  assign mon_en    = mon_en_r & rst_n;
  assign lock      = lock_r & rst_n;
  assign lol       = lol_r & rst_n;
  assign reg_rdata = rdata_r & {16{rst_n}};
endmodule
