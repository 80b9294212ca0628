// pll_model: a cycle model of guphi's PLL and monitor around guphi_ctrl, for the logic bench.
// Not synthesisable: a testbench model, event driven, time in ps (timescale 1ps/1fs).
//
// What it models (numbers from pll_tuning.svh, [corner][band], corner 0 tt, 1 ss, 2 ff):
//   reference  clk_ref, a clock of period 1e6 / fref_mhz ps (fref_mhz may change during a run: the
//              next edge takes the new period).
//   ring       frequency f = F_MID_GHZ[corner][band] + KVCO_GHZ_PER_V[corner][band] x (vc - VC_MID),
//              vc taken within the pump's window VC_LO..VC_HI; its phase phi (ring cycles) is the
//              integral of f. en low stops it (phi held, vc discharged to 0).
//   divider    fb = ring / N_DIV as a real clock: fb toggles each time phi crosses a multiple of
//              N_DIV / 2 (the crossing time solved by Newton's method on the exact phase integral;
//              a crossing that the solution placed just past a step that ends first, at a
//              reference edge, is taken at that step's end, never skipped).
//   PFD, pump  tri-state: a reference rising edge sets up, an fb rising edge sets dn, both reset at
//              once when both are set (no reset delay); the pump drives
//              Icp = ICP_UNIT_UA[corner] x (1 + icp) x (up - dn) into vc.
//   filter     R1 in series with C1 from vc to ground, C2 from vc to ground: with Q = C1 v1 + C2 vc
//              and u = vc - v1, Q' = I and u relaxes to I R1 C1 / (C1 + C2) with tau = R1 C1 C2 /
//              (C1 + C2); both solved exactly between events (the pump current is constant there).
//              vc is held within 0..0.7 V, and the pump stops pushing beyond the window (vc held at
//              VC_LO..VC_HI when a pulse would take it past).
//   vc_pre     while high, vc relaxes to VC_MID with a time constant of PRE_TAU_PS (20 ns, a
//              stand-in for the vc_pre cell's settling) and the pump's current is ignored.
//   phases     ph_k = (frac(phi - k/8 - off_k) < 1/2 + d_k), off_k = spacing_ps[k] delays ph_k and
//              d_k = high_ps[k] lengthens its high time (ps, turned into cycles at 8 fref: its
//              rising edge stays, its falling edge moves); lanes: code c gives a clock at phase
//              (c / 128 cycle) + lane_ps delay + lane_code_ps[c] (the interpolator's own error at
//              code c, 0 unless the bench sets it), high for half a cycle + lane_high_ps, c read
//              from the DUT's own sel (Gray) and therm outputs (lane_frac, lane_code).
//   monitor    mon_clk: a free-running clock at mon_ghz while mon_en is high (held low otherwise);
//              mon_q = XOR of the selected signals (mon_sa, mon_sb: 0..7 phases, 8 and even codes
//              up to 13 lane 0, 9 and odd codes up to 13 lane 1; 14 and 15, mon_mux's park codes,
//              hold that path low whatever the other path's code, so the XOR gives the other path's
//              signal itself, and 0 when both are parked), sampled at each mon_clk rising edge and
//              given out 15 ps later (the monitor flop's clock-to-q), 0 again 15 ps after mon_clk
//              falls (mon_flop has no latch: it holds its decision only while its clock is high). The b path (mon_sb) lags the a
//              path by mux_skew_ps (a mismatch of the multiplexer's two paths, which the sweep's
//              swapped count cancels). mon_sa = mon_sb = 4'hF (the logic's park): both paths held
//              still, mon_q 0.
//   latch      the pseudo-differential ring's second stable state (even nodes high, odd low): while
//              latched the ring does not run (f = 0, phi held) and fb stays flat (low). The ring's
//              start cell holds the ring in a fixed differential state while en is low and starts it
//              when en rises: a latched ring runs again when en rises after being low for at least
//              kick_hold_ps (5 ns, a stand-in for the start cell's hold of a few ns; a shorter low
//              pulse leaves it latched). latch_starts (set by the bench) is the number of en rises
//              from now on whose start ends latched instead (1: a start latched that one kick ends;
//              a large number: a ring that latches at every start, dead whatever the logic does);
//              the bench may also set latched itself (a ring that falls into the state while it runs).
// Faults the bench can set: ring_dead (f = 0: fb never toggles), mon_dead (mon_clk never runs),
// ref_dead (clk_ref holds its level: the reference stops; the PFD sees no reference edge), and
// fb_skip(n) (the divider drops n of its output's cycles, its next 2n toggles: fb, at the PFD and
// at the logic alike, loses n rising edges, a slip of n fb cycles).
// The phase between events is extrapolated at the last event's frequency (events are at most
// MAX_STEP_PS apart, 500 ps), for the monitor's samples and the bench's measurements.
`timescale 1ps / 1fs
module pll_model (
    output logic        clk_ref,
    output logic        fb,
    output logic        mon_clk,
    output logic        mon_q,
    input  logic        en,
    input  logic [3:0]  band,
    input  logic [3:0]  icp,
    input  logic        vc_pre,
    input  logic [2:0]  l0_sel,
    input  logic [15:0] l0_therm,
    input  logic [2:0]  l1_sel,
    input  logic [15:0] l1_therm,
    input  logic [3:0]  mon_sa,
    input  logic [3:0]  mon_sb,
    input  logic        mon_en
);
`include "pll_tuning.svh"

  localparam real PRE_TAU_PS  = 20000.0;
  localparam real MAX_STEP_PS = 500.0;
  localparam real VDD         = 0.7;

  // set by the bench
  int  corner    = 0;
  real fref_mhz  = 500.0;
  real mon_ghz   = 0.9191;
  bit  ring_dead = 1'b0;
  bit  latched   = 1'b0;     // the ring in its latch state (fb flat)
  int  latch_starts = 0;     // en rises from now on whose start ends latched
  real kick_hold_ps = 5000.0;
  real t_en_fell = 0.0;      // when en last fell
  real en_low_ps = 0.0;      // how long en was low before its last rise
  bit  mon_dead  = 1'b0;
  bit  ref_dead  = 1'b0;
  int  fb_skip_toggles = 0;
  real mux_skew_ps = 0.0;  // the b path's delay after the a path's
  real spacing_ps[8];
  real high_ps[8];      // ph_k's high time less half a cycle
  real lane_ps[2];
  real lane_high_ps[2]; // a lane's high time less half a cycle
  real lane_code_ps[2][128]; // a lane's phase error at each code (its rising and falling edges)

  // state
  real t;        // ps, time of the state below
  real phi;      // ring cycles
  real q;        // C1 v1 + C2 vc, coulombs
  real u;        // vc - v1, volts
  real f_now;    // GHz at t
  real phi_fb;   // phi of fb's next toggle
  real t_ref;    // next reference edge, ps
  bit  up, dn;
  real t_up, t_dn;      // when up and dn were last set
  real err_ps = 0.0;    // fb's rising edge less the reference's, at the PFD's last reset

  real ctot, tau_ps;

  function automatic real vc_of(input real qq, input real uu);
    return (qq + C1_F * uu) / (C1_F + C2_F);
  endfunction

  function automatic real clampw(input real v);
    if (v < VC_LO) return VC_LO;
    if (v > VC_HI) return VC_HI;
    return v;
  endfunction

  function automatic real freq_of(input real v);
    if (!en || ring_dead || latched) return 0.0;
    return F_MID_GHZ[corner][band] + KVCO_GHZ_PER_V[corner][band] * (clampw(v) - VC_MID);
  endfunction

  function automatic real icp_amps();
    if (vc_pre || !en) return 0.0;
    return ICP_UNIT_UA[corner] * 1.0e-6 * (1.0 + real'(icp)) * (real'(up) - real'(dn));
  endfunction

  // mean vc over dt ps from (q, u) with pump current i (exact for the two-pole filter)
  function automatic real vc_mean(input real dt, input real i);
    real ts, uinf, uint;
    if (dt <= 0.0) return vc_of(q, u);
    ts   = dt * 1.0e-12;
    uinf = i * R1_OHM * C1_F / ctot;
    uint = uinf * dt + (u - uinf) * tau_ps * (1.0 - $exp(-dt / tau_ps));
    return (q + i * ts / 2.0 + C1_F * uint / dt) / ctot;
  endfunction

  // phase advance over dt with pump current i
  function automatic real dphi(input real dt, input real i);
    return freq_of(vc_mean(dt, i)) * 1.0e-3 * dt;
  endfunction

  // advance the state by dt with pump current i
  task automatic advance(input real dt, input real i);
    real uinf, v;
    if (dt <= 0.0) return;
    phi  = phi + dphi(dt, i);
    uinf = i * R1_OHM * C1_F / ctot;
    q    = q + i * dt * 1.0e-12;
    u    = uinf + (u - uinf) * $exp(-dt / tau_ps);
    v    = vc_of(q, u);
    if (!en) begin
      q = 0.0;
      u = 0.0;
    end else if (vc_pre) begin
      v = VC_MID + (v - VC_MID) * $exp(-dt / PRE_TAU_PS);
      q = ctot * v;
      u = 0.0;
    end else if ((i > 0.0 && v > VC_HI) || (i < 0.0 && v < VC_LO)) begin
      // the pump leaves its window: it stops pushing at the edge
      v = (i > 0.0) ? VC_HI : VC_LO;
      q = ctot * v;
      u = 0.0;
    end
    if (vc_of(q, u) > VDD) begin
      q = ctot * VDD;
      u = 0.0;
    end
    t = t + dt;
    f_now = freq_of(vc_of(q, u));
  endtask

  // time from now until phi reaches target with pump current i (Newton on the exact integral);
  // a large number when the ring does not run
  function automatic real time_to(input real target, input real i);
    real dt, g, fr;
    fr = freq_of(vc_of(q, u));
    if (fr <= 1.0e-6) return 1.0e30;
    dt = (target - phi) / (fr * 1.0e-3);
    for (int k = 0; k < 4; k++) begin
      g  = phi + dphi(dt, i) - target;
      fr = freq_of(vc_mean(dt, i) + 0.0);
      if (fr <= 1.0e-6) return 1.0e30;
      dt = dt - g / (fr * 1.0e-3);
      if (dt < 0.0) dt = 0.0;
    end
    return dt;
  endfunction

  // the divider drops n output cycles from its next toggle on
  task automatic fb_skip(input int n);
    fb_skip_toggles = 2 * n;
  endtask

  // the ring's phase at time tt (ps), extrapolated from the last event
  function automatic real phi_at(input real tt);
    return phi + f_now * 1.0e-3 * (tt - t);
  endfunction

  function automatic real frac(input real x);
    return x - $floor(x);
  endfunction

  function automatic int ones16(input logic [15:0] v);
    int n;
    n = 0;
    for (int k = 0; k < 16; k++) n += int'(v[k]);
    return n;
  endfunction

  // a lane's phase (cycles) from its pins: the segment from the Gray select, the step from the
  // legs on the odd phase (all but those in an odd segment: lane_legs in guphi_pkg)
  function automatic real lane_frac(input logic [2:0] sel, input logic [15:0] legs);
    int sg, m;
    sg = int'({sel[2], sel[2] ^ sel[1], sel[2] ^ sel[1] ^ sel[0]});
    m  = sg % 2 == 1 ? 16 - ones16(legs) : ones16(legs);
    return (real'(sg) + real'(m) / 16.0) / 8.0;
  endfunction

  // a lane's code from its pins (lane_frac's segment and step): 16 s + m
  function automatic int lane_code(input logic [2:0] sel, input logic [15:0] legs);
    int sg;
    sg = int'({sel[2], sel[2] ^ sel[1], sel[2] ^ sel[1] ^ sel[0]});
    return 16 * sg + (sg % 2 == 1 ? 16 - ones16(legs) : ones16(legs));
  endfunction

  // the level of monitor input s at time tt (a park code, 14 or 15: low)
  function automatic bit level(input logic [3:0] s, input real tt);
    real cyc, p, h;
    cyc = 8.0 * fref_mhz * 1.0e-6;  // cycles a ps at lock
    if (s[3:1] == 3'b111) return 1'b0;
    if (s < 4'd8) begin
      p = real'(s) / 8.0 + spacing_ps[s[2:0]] * cyc;
      h = 0.5 + high_ps[s[2:0]] * cyc;
    end else if (s[0] == 1'b0) begin
      p = lane_frac(l0_sel, l0_therm) + (lane_ps[0] + lane_code_ps[0][lane_code(l0_sel, l0_therm) % 128]) * cyc;
      h = 0.5 + lane_high_ps[0] * cyc;
    end else begin
      p = lane_frac(l1_sel, l1_therm) + (lane_ps[1] + lane_code_ps[1][lane_code(l1_sel, l1_therm) % 128]) * cyc;
      h = 0.5 + lane_high_ps[1] * cyc;
    end
    return frac(phi_at(tt) - p) < h;
  endfunction

  // ---- the ring's start on en's rise: latched (latch_starts), or out of the latch state after en
  // was low for kick_hold_ps or more
  always @(en) begin
    if (en !== 1'b1) t_en_fell = $realtime;
    else begin
      en_low_ps = $realtime - t_en_fell;
      if (latch_starts > 0) begin
        latched = 1'b1;
        latch_starts--;
      end else if (latched && en_low_ps >= kick_hold_ps) latched = 1'b0;
    end
  end

  // ---- the loop's events: reference edges, fb toggles, and a step at least every MAX_STEP_PS
  initial begin
    real dt_ref, dt_fb, dt, i;
    bit  is_ref, is_fb, after_ref;
    ctot    = C1_F + C2_F;
    tau_ps  = R1_OHM * C1_F * C2_F / ctot * 1.0e12;
    for (int k = 0; k < 8; k++) spacing_ps[k] = 0.0;
    for (int k = 0; k < 8; k++) high_ps[k] = 0.0;
    lane_ps[0] = 0.0;
    lane_ps[1] = 0.0;
    lane_high_ps[0] = 0.0;
    lane_high_ps[1] = 0.0;
    for (int k = 0; k < 128; k++) begin
      lane_code_ps[0][k] = 0.0;
      lane_code_ps[1][k] = 0.0;
    end
    clk_ref = 1'b0;
    fb      = 1'b0;
    t       = 0.0;
    phi     = 0.0;
    q       = 0.0;
    u       = 0.0;
    f_now   = 0.0;
    phi_fb  = real'(N_DIV) / 2.0;
    up      = 1'b0;
    dn      = 1'b0;
    t_ref   = 0.5e6 / fref_mhz;
    after_ref = 1'b0;
    forever begin
      i      = icp_amps();
      dt_ref = t_ref - t;
      dt_fb  = time_to(phi_fb, i);
      // the DUT's outputs change on the reference edge: the step after it is 1 ps, so the ring
      // runs on the new band, pump code and vc_pre from then on
      dt     = after_ref ? 1.0 : MAX_STEP_PS;
      after_ref = 1'b0;
      is_ref = 1'b0;
      is_fb  = 1'b0;
      if (dt_ref <= dt) begin
        dt     = dt_ref;
        is_ref = 1'b1;
      end
      if (dt_fb < dt) begin
        dt     = dt_fb;
        is_fb  = 1'b1;
        is_ref = 1'b0;
      end
      #(dt);
      advance(dt, i);
      // a crossing that the prediction placed just past the step's end is taken now
      if (!is_fb && phi >= phi_fb) is_fb = 1'b1;
      if (is_fb) begin
        if (phi < phi_fb) phi = phi_fb;
        phi_fb = phi_fb + real'(N_DIV) / 2.0;
        if (fb_skip_toggles > 0) fb_skip_toggles--;
        else begin
          fb = ~fb;
          if (fb) begin
            dn   = 1'b1;
            t_dn = t;
          end
        end
      end
      if (is_ref) begin
        if (!ref_dead) clk_ref = ~clk_ref;
        t_ref   = t + 0.5e6 / fref_mhz;
        if (clk_ref && !ref_dead) begin
          up   = 1'b1;
          t_up = t;
        end
        after_ref = 1'b1;
      end
      if (!en || ring_dead || latched) begin
        dn = 1'b0;
        fb = 1'b0;
      end
      if (up && dn) begin
        err_ps = t_dn - t_up;
        up = 1'b0;
        dn = 1'b0;
      end
    end
  end

  // ---- the monitor's clock and flop
  initial begin
    real half;
    bit  v;
    mon_clk = 1'b0;
    mon_q   = 1'b0;
    forever begin
      if (!mon_en || mon_dead) begin
        mon_clk = 1'b0;
        #(1000.0);
      end else begin
        half = 0.5e3 / mon_ghz;
        #(half - 15.0);   // the low phase: 15 ps of it passed after mon_clk fell (below)
        mon_clk = 1'b1;
        v = level(mon_sa, $realtime) ^ level(mon_sb, $realtime - mux_skew_ps);
        #(15.0);
        mon_q = v;
        #(half - 15.0);
        mon_clk = 1'b0;
        #(15.0);
        mon_q = 1'b0;
      end
    end
  end
endmodule
