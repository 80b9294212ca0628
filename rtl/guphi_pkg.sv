// guphi_pkg: the constants of guphi_ctrl's sequence, its register map and two small functions.
// No clock (a package). Every count is in reference cycles (clk_ref, 437.5 to 562.5 MHz) unless its
// comment says otherwise; the phase-domain model reads the six sequence names below by name to
// compute the time from reset to lock, so they stay `localparam int` with these names.
//
// Why each count is what it is (at 500 MHz, 2 ns a reference cycle):
//   STARTUP_CYCLES      192 (384 ns): en high and vc_pre high from the first cycle; covers the bias's
//                       and the ring's start and the settling of the control voltage onto its
//                       mid-window preset before the first band is counted (416 ns in at 500 MHz,
//                       369.8 ns at 562.5 MHz): from a cold chip (vc and C1's node at 0 V) vc_pre,
//                       which holds vc and C1's node each through a switch of its own, brings both
//                       within 0.5 mV of its reference in at most 251 ns (C1's node at ss; 164 ns at
//                       tt, 101 at ff; vc 234 / 153 / 95 ns), and from the window's 0.45 V edge vc
//                       within 5 mV in at most 108 ns (ss; cells/vc_pre.sch, `tclsh
//                       benches/vc_pre_check.tcl -corner C`, 2026-12-23), so the first count starts
//                       165 ns (119 at 562.5 MHz) after the slowest; the four trials count within
//                       0.0022 mV of the preset. Before C1's own switch (C1 charged through R1) a
//                       cold chip's vc came within 5 mV only 526 ns after pre rose at ss and its
//                       trials counted at -6.0 / -3.3 / -1.8 / -1.0 mV (the same bench, the same
//                       day). model/lock_time.py checks this margin against its figures.
//   FB_HOLD_CYCLES      160 (320 ns): the fb domain (the reference's watchdog and the source
//                       count of the fb edges) resets synchronously from fb's own edges, and fb runs
//                       only while the ring does: the ring's bias is off while en is low, so the
//                       domain is held in reset (guphi_ctrl: u_rst_fb) in reset and through the first
//                       160 cycles of each power-up wait, when the ring runs on band 8 at the preset,
//                       and released 32 cycles (64 ns, over 40 fb edges) before the first trial. The
//                       ring must run within those 160 cycles: from a cold chip vc is within 5 mV of
//                       its preset 148 ns after vc_pre rises at ss (above), and the ring alone runs
//                       16 to 25 ps after en rises with vc at 0 V (benches/ring_start.tcl, its cold
//                       case, 2026-12-23). A ring that has not run in the 32 cycles before the
//                       wait's cycle 168 is kicked there (FB_QUIET_CYCLES, KICK_CYCLES).
//   WATCH_MASK_CYCLES   8: the watchdog's flag is taken (lock detect, the band search, the lol
//                       output) only from FB_HOLD_CYCLES + 8 cycles into the wait: the flag of the
//                       released watchdog crosses into clk_ref through two flops after fb's two
//                       synchroniser flops, so a flag held from before the domain's reset is gone.
//   BAND_SETTLE_CYCLES  16 (32 ns): after each change of band code, before counting: the ring moves
//                       to the new band within a few of its periods (vc is held throughout), and the
//                       fb count's crossing (two synchroniser flops) is flushed by the first 3 cycles.
//   BAND_COUNT_CYCLES   64: fb rising edges are counted over 64 reference cycles; one count is
//                       1/64 = 1.6 % of frequency and the crossing adds at most one count, against
//                       steps of about 5 to 9 % between adjacent bands (3 to 6 counts), so the band
//                       nearest the target is told from its neighbours.
//   BAND_TRIALS         5: a successive approximation over the 4-bit band code (4 trials) finds the
//                       slowest band that is not slower than 8 fref and, in the same trials, the
//                       count of the next slower band; a fifth trial (band 0) only when every trial
//                       was slow. At most 5 trials: the search always ends.
//   LOCK_WINDOW_CYCLES  32 and LOCK_WINDOWS 6: lock is declared when, over 6 windows of 32 cycles in a
//                       row (192 cycles, 384 ns), the count of fb edges less the count of reference
//                       edges has moved by at most LOCK_TOL = 1 from its value at the first window's
//                       start, i.e. a mean frequency error below about 1/192 = 0.5 %.
//   CAL_TOL_COUNTS      5 of 64 (7.8 %): the largest distance of the chosen band's count from 64
//                       that the search accepts; beyond it the band search flags cal_fail. The
//                       nearest band is at most about half a band step (up to 4.5 %) plus one count
//                       (1.6 %) away, and each band reaches about +-8 % of its mid-window frequency
//                       over the pump's window, so a larger distance means no band reaches 8 fref.
//   LOL_TOL             2: once locked, a drift of the fb-less-reference edge count by more than two
//                       fb cycles from its value at lock (a cycle slip) sets lol.
//   FB_QUIET_CYCLES     32: fb is taken as dead (fb_watch's quiet) when no round trip of its one-bit
//                       handshake with clk_ref ends in 32 reference cycles. A round trip takes at
//                       most 2 fb periods and 4 reference cycles: 10.3 cycles with the slowest ring
//                       the model's tuning has, ss band 15 at the pump window's bottom (1.42 GHz,
//                       fb 178 MHz) at 562.5 MHz, so 32 is three times that; any fb above fref / 14
//                       (a ring above 250 MHz at 437.5 MHz) is seen running. The check runs from the
//                       power-up wait's cycle FB_HOLD_CYCLES + WATCH_MASK_CYCLES (168, counted from 0:
//                       the wait's 169th) and through the band search (startup_seq), so a ring dead
//                       from the start is seen there; the watchdog's flag is not taken (watch_ok)
//                       while fb is quiet, as a dead fb never reset its domain.
//   KICK_CYCLES         4 (8 ns at 500 MHz, 7.1 ns at 562.5 MHz): en held low that long when fb is
//                       dead in the power-up wait or the search; while en is low the ring's start cell
//                       (cells/ring_kick.sch) holds the ring in a fixed differential state, out of
//                       either latched state: 2 ns of en low reach it at tt, ss and ff, from both
//                       latched states, and ph0 runs 14 to 25 ps after en rises (benches/ring_start.tcl,
//                       make ring-start CORNER=C, 2026-12-23), so 7.1 ns is over three times the hold
//                       shown (the logic bench's model releases a latched ring after 5 ns, a stand-in
//                       longer than that).
//                       vc_pre stays high through it (the vc_pre cell needs no bias), so vc is at its
//                       preset when the wait starts again.
//   RING_RETRIES        2: kicks made, each followed by a whole power-up wait, before fb still dead sets
//                       cal_fail and ring_dead and the sequence stops (state 5): a ring the first kick
//                       did not start gets one more; the kicks count from reset or a restart, so the
//                       sequence always ends, after at most 3 waits: with the ring dead from the start,
//                       3 x 169 + 2 x 4 = 515 cycles and 3 of the reset's release, 518 cycles (1.036
//                       us at 500 MHz) from the release of reset to ring_dead (the logic bench's case
//                       ring_dead: signoff sim signoff/guphi.toml logic, tt, 2026-12-23).
//   Sequence from the release of reset to lock: 192 + 4 x (16 + 64 + 1) + 192 = 708 cycles and about
//   7 of synchronisers and state changes, 715 cycles (1.43 us at 500 MHz), plus the loop's pull-in
//   from the preset (which the phase-domain model adds), plus 81 cycles when band 0 must be counted.
//   A ring that runs from the start is never kicked, and none of this changes. Each kick adds the
//   time already spent, KICK_CYCLES, and a whole sequence again: with the ring dead from the start and
//   running after the first kick, 169 + 4 = 173 cycles more (346 ns at 500 MHz); a ring that dies in
//   a trial adds the cycles from the wait's start to about FB_QUIET_CYCLES after its death, and 4.
package guphi_pkg;

  localparam int STARTUP_CYCLES     = 192;
  localparam int FB_HOLD_CYCLES     = 160;
  localparam int WATCH_MASK_CYCLES  = 8;
  localparam int BAND_SETTLE_CYCLES = 16;
  localparam int BAND_COUNT_CYCLES  = 64;
  localparam int BAND_TRIALS        = 5;
  localparam int LOCK_WINDOW_CYCLES = 32;
  localparam int LOCK_WINDOWS       = 6;

  localparam int CAL_TOL_COUNTS = 5;
  localparam int LOCK_TOL       = 1;
  localparam int LOL_TOL        = 2;

  localparam int FB_QUIET_CYCLES = 32;
  localparam int KICK_CYCLES     = 4;
  localparam int RING_RETRIES    = 2;
  // the kick count's width (the RING register's kicks field holds up to 3: RING_RETRIES <= 3)
  localparam int KICK_W          = $clog2(RING_RETRIES + 1);

  // Width of the fb edge counter and its crossing: 8 bits hold the largest count in a window, 64
  // reference cycles of an fb of at most 2.74 fref (the fastest band at ff, 9.6 GHz at the preset,
  // against 437.5 MHz: 176 counts; a band search counts band 0 only when every other trial was
  // slow), and differences are taken modulo 2^8 (lock_detect's header for the drift).
  localparam int FBCNT_W = 8;

  // Monitor: 2^16 samples of mon_q on mon_clk a reading (the specification's count); the selects
  // settle for MON_SETTLE_CYCLES reference cycles (64 ns: mon_ring's start and the multiplexer's
  // settling) before each reading, a lane reading's from the lane's arrival at the sweep's code
  // (lane_slew: up to 64 cycles before it); a reading not answered within 2^MON_TIMEOUT_LOG2 reference
  // cycles (233 us at 562.5 MHz, twice 2^16 samples of the slowest mon_ring, 0.6 GHz at ss) ends
  // the sweep with mon_err set.
  localparam int MON_SAMPLES_LOG2  = 16;
  localparam int MON_SETTLE_CYCLES = 32;
  localparam int MON_TIMEOUT_LOG2  = 17;
  // results: eight adjacent phase pairs, each lane's mean edge (MONLANE0, 1), each lane's rising
  // edge (MONEDGE0, 1)
  localparam int MON_READINGS      = 12;
  // A lane is read against MON_LANE_REFS ring phases, each reading both ways; its MONLANE is their
  // mean, each referred to the first by the ring's nominal spacing, and MONEDGE adds the high times
  // of the lane and of the two references, each read against the park code (mon_sweep's header):
  // MON_LANE_READINGS = 2 + 3 = 5 readings a lane, so a sweep takes MON_ITEMS = 8 + 2 x 5 = 18
  // readings (36 counts).
  localparam int MON_LANE_REFS     = 2;
  localparam int MON_LANE_READINGS = MON_LANE_REFS + 3;
  localparam int MON_ITEMS         = 8 + 2 * MON_LANE_READINGS;

  // The monitor's ratio check. Each count also counts the reference cycles over its 2^16 samples
  // (clk_ref's cycles counted in mon_clk from a 3-bit Gray count): refs = 2^16 T_mon / T_ref, which with
  // T_ref = 8 T (the loop locked) is 4096 r, r = T_mon / (T/2) in fixed point with 12 fractional
  // bits. Near r = p/q of small q the 2^16 samples fall on q phases of the XOR's half period only
  // and the count errs by up to T/(2q) (tens of ps at q <= 6, a few at q up to 12;
  // docs/failures/2026-12-20-mon-ring-ratio.md): a count is flagged near when q refs lies within
  // mon_near_w(q) of a multiple of 4096 for some q = 1..MON_NEAR_QMAX. 16 bits hold refs for r
  // below 16 (r is 5.8 to 13.7 over the corners and +-3 % about each); the check needs only its low
  // 12 bits. The width: the count's own error falls to about 1.8 / (q d) ps at a distance d (in
  // 1/4096) of q r from p (model/monitor.py, ideal pulses), and refs is exact to one count, which
  // moves q refs by up to q: w(q) = q + ceil(7.2 / q) leaves d >= ceil(7.2 / q), at most 0.25 ps.
  localparam int MON_REF_W      = 16;
  localparam int MON_NEAR_QMAX  = 12;
  function automatic int mon_near_w(input int q);
    return q + (72 + 10 * q - 1) / (10 * q);   // q + ceil(7.2 / q)
  endfunction

  // Register map (5-bit addresses, 16-bit data; see the register document for fields).
  localparam logic [4:0] A_CTRL      = 5'h00;
  localparam logic [4:0] A_STATUS    = 5'h01;
  localparam logic [4:0] A_BAND      = 5'h02;
  localparam logic [4:0] A_CALCOUNT  = 5'h03;
  localparam logic [4:0] A_OVERRIDE  = 5'h04;
  localparam logic [4:0] A_MONCFG    = 5'h05;
  localparam logic [4:0] A_MONMEAN   = 5'h06;
  localparam logic [4:0] A_TABLE0    = 5'h07;  // bands 0..3, 4 bits each; A_TABLE0+1..+3: 4..15
  localparam logic [4:0] A_MONNEAR   = 5'h0b;  // [11:0] result k's count was near a small ratio
  localparam logic [4:0] A_MONRATIO  = 5'h0c;  // the last count's refs (4096 T_mon / (T/2))
  // 0x10..0x17 pairs 0..7, 0x18 lane 0, 0x19 lane 1 (MONLANE), 0x1a lane 0, 0x1b lane 1 (MONEDGE)
  localparam logic [4:0] A_MONRES0   = 5'h10;
  // the sweep over codes (mon_sweep's header): its span and step (RW), the reading handed out,
  // its code, and the extreme MONSTEP.xsel names (R)
  localparam logic [4:0] A_MONSPAN   = 5'h0d;  // [6:0] first code, [14:8] codes less one
  localparam logic [4:0] A_MONSTEP   = 5'h0e;  // [6:0] stride, [9:8] lanes, [15:12] xsel
  localparam logic [4:0] A_MONCODE   = 5'h0f;  // the code reading's deviation (signed)
  localparam logic [4:0] A_MONCIDX   = 5'h1c;  // [6:0] its code, [8] lane, [9] near, [15] ready
  localparam logic [4:0] A_MONX      = 5'h1d;  // the extreme xsel names: its value or its code
  localparam logic [4:0] A_RING      = 5'h1e;  // [0] ring_dead, [1] fb quiet, [3:2] kicks
  localparam logic [4:0] A_ID        = 5'h1f;
  localparam logic [15:0] ID_VALUE   = 16'h6701;

  // Leg bits of a lane code's low four bits: therm[i] = (i < n).
  function automatic logic [15:0] therm16(input logic [3:0] n);
    logic [15:0] t;
    for (int i = 0; i < 16; i++) t[i] = (i < int'(n));
    return t;
  endfunction

  // A lane's select pins for code c: the Gray code of the segment s = c[6:4], so that a segment
  // boundary changes one pin (the select of the lane's path that carries no leg there).
  function automatic logic [2:0] lane_sel(input logic [6:0] c);
    return c[6:4] ^ (c[6:4] >> 1);
  endfunction

  // A lane's leg pins for code c: leg[i] = 1 puts leg i on the odd phase of the segment. In an even
  // segment the c[3:0] legs 0..c[3:0]-1 are on the odd phase ph[s+1]; in an odd segment the odd
  // phase is ph[s] and carries the other 16 - c[3:0] legs: leg = therm16(c[3:0]) ^ {16{c[4]}}. Every
  // one-code step changes one leg pin (spice/lane.spice).
  function automatic logic [15:0] lane_legs(input logic [6:0] c);
    return therm16(c[3:0]) ^ {16{c[4]}};
  endfunction

endpackage
