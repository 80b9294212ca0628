# A downward segment boundary lands in a falling edge at ss

- Seen (pi_mc's own deck writer, ss, seed 1027, the code stepped down one code a cycle, 2026-12-22):
  a one-cycle error of +2 to +3.3 ps at every downward segment boundary (steps of 1.67 LSB at
  96 -> 95, 1.53 at 0 -> 127, 1.06 at 32 -> 31), +2.5 ps at ss nominal, under 0.2 ps at tt and ff;
  the upward steps passed (under 0.45 LSB). Again on the lane before the fix, below.
- Cause (96 -> 95 at ss): the retiming pulse came from ph[s]'s rising edge (ph6, the earlier
  selected phase) and four delay stages. It ran 82 to 114 ps after ph6 rose, g1 switched at 120 ps
  and leg 15 moved at 115 to 127 ps. The new code puts ph5 on the idle odd path and leg 15 onto it,
  but ph5 had already fallen at its gate net (about 116 ps): the odd path's gate nets, which carried
  ph7 (still high) until the select changed, fell only at about 155 ps instead of with ph5 at about
  116, so leg 15 steered its share of the falling edge 39 ps late. out's rising edge follows the
  phases' falling edges, so that share moved the edge that the linearity reads. At a downward
  boundary the new code takes ph[s-1], whose fall comes first; the window in which the four phases
  involved (ph[s-1] to ph[s+2]) were all high closed with ph[s-1]'s fall at 116 ps at ss, while the
  landing ran to 125 ps. Upward boundaries meet ph[s+2], which had risen long before (85 ps).
- Fix (pi_mux, pi_pulse, the lane; no device added or removed, 572 a lane): pi_pulse is clocked from
  the complement paths' buffer outputs (pi_mux's ports end and ond in place of epd and opd) at the
  earlier of their rising edges, ph[s+4]'s, that is at ph[s]'s fall, with the same four stages. The
  code now lands after ph[s], ph[s+1] and ph[s+2] have fallen, in or near the window in which
  ph[s-1] to ph[s+2] are all low at their gate nets (after ph[s]'s fall: 79 to 111 ps at tt, 84 to
  116 at ss, 76 to 107 at ff); the falling edges that make out's rising edge are then all past. The
  window is fixed by the phases (31.25 ps wide) while the landing is gate delay, 1.67 times as long
  at ss as at ff, so no count of stages puts it inside at every corner; four leave the two
  shortfalls about equal: the legs move 9.7 ps before the window opens at ff and end 8.4 ps after
  it closes at ss (3.3 and 17.4 ps inside at tt; pi_pulse's header, Timing). The early end cost
  nothing seen (the two phases a leg moves between have fallen 21 ps before, and the idle path's
  gate nets did not move when its select changed); the late end leaves at ss a one-cycle step of
  about +0.3 to +0.4 LSB at a downward boundary. Even counts only (an odd count inverts the clock:
  the pulse would come at ph[s]'s rise). Two stages (probed at ss and ff, nominal, not built): the
  legs end 4.2 ps inside the window at ss, the step 96 -> 95 reads about 0.1 LSB less there, ff
  reads the same.
- The code's source must now change half a period earlier: the pulse that takes the code of window
  k + 1 rises 54 to 86 ps before window k's output edge at ss (47 to 76 at tt, 37 to 66 at ff) and
  is 19 to 32 ps wide, so pi_mc's 70 ps before the output edge falls inside it. With the source 190
  ps before that edge (-delta -190e-12) its edges (10 % to 90 % of vdd) keep from p's fall before
  them / to p's rise after them at vdd/2: tt 83.6 / 95.6 ps, ss 82.6 / 87.5, ff 78.0 / 106.5 (the
  decks of the checks below rerun with the pulse and the code pins saved: at tt and ff the three
  boundary lists, nominal, with the codes 14, 15, 0, 1 and 2 of a segment, the ends of the span;
  at ss the whole ramp at seed 1027, every code both ways). -185e-12 would even the least two, ff's
  before and ss's after, at about 83 ps (by these figures, not run).
- Check (`tclsh benches/pi_mc.tcl -corner C -nominal 1 -codes LIST -delta -190e-12`, ss also with
  `-samples 27 -from 27`, design-aid mode, each run in its own -run folder, 2026-12-22 18:19 to
  18:46 UTC; before: the same on the lane before the fix, at the bench's -delta of -70e-12, 18:18
  to 18:56 UTC). The boundary step once a cycle (each code's first window), DNL in LSB (its error in
  ps), of the lists 14,15,16,17,18,17,16,15,14, 94,95,96,97,98,97,96,95,94 and
  126,127,0,1,2,1,0,127,126 (tt and ff nominal only; seed 1027 at ss alone):

  | boundary c - 1 / c (up: c - 1 -> c; down: c -> c - 1) | corner | sample | before: up | before: down | after: up | after: down |
  |---|---|---|---|---|---|---|
  | 15 / 16 | tt | nominal | -0.07 (-0.13 ps) | -0.18 (-0.35 ps) | +0.01 (+0.01 ps) | +0.04 (+0.08 ps) |
  | 15 / 16 | ss | nominal | -0.09 (-0.18 ps) | -0.77 (-1.50 ps) | +0.01 (+0.03 ps) | +0.31 (+0.60 ps) |
  | 15 / 16 | ss | seed 1027 | -0.09 (-0.17 ps) | -0.68 (-1.32 ps) | -0.04 (-0.07 ps) | +0.43 (+0.84 ps) |
  | 15 / 16 | ff | nominal | -0.12 (-0.24 ps) | -0.18 (-0.35 ps) | -0.05 (-0.09 ps) | -0.01 (-0.02 ps) |
  | 95 / 96 | tt | nominal | -0.07 (-0.13 ps) | -0.34 (-0.65 ps) | -0.05 (-0.09 ps) | +0.03 (+0.06 ps) |
  | 95 / 96 | ss | nominal | -0.13 (-0.25 ps) | -1.46 (-2.85 ps) | -0.04 (-0.08 ps) | +0.36 (+0.71 ps) |
  | 95 / 96 | ss | seed 1027 | -0.12 (-0.24 ps) | -1.55 (-3.03 ps) | -0.04 (-0.09 ps) | +0.38 (+0.73 ps) |
  | 95 / 96 | ff | nominal | -0.13 (-0.26 ps) | -0.17 (-0.34 ps) | -0.07 (-0.14 ps) | -0.01 (-0.02 ps) |
  | 127 / 0 | tt | nominal | -0.07 (-0.13 ps) | -0.29 (-0.56 ps) | -0.02 (-0.04 ps) | -0.01 (-0.03 ps) |
  | 127 / 0 | ss | nominal | -0.17 (-0.33 ps) | -1.34 (-2.62 ps) | -0.08 (-0.16 ps) | +0.33 (+0.65 ps) |
  | 127 / 0 | ss | seed 1027 | -0.17 (-0.33 ps) | -1.39 (-2.71 ps) | -0.08 (-0.16 ps) | +0.31 (+0.60 ps) |
  | 127 / 0 | ff | nominal | -0.13 (-0.26 ps) | -0.17 (-0.33 ps) | -0.08 (-0.16 ps) | -0.03 (-0.05 ps) |

  The whole ramp, seed 1027 (`-corner C -samples 27 -from 27 -codes all`: 0..127, 0 up, 127..0
  down, then 127 and 0 held 8 windows each; before at -delta -70e-12, after at -190e-12; ss
  18:31-18:43 UTC, tt and ff 19:04-19:27 UTC, 9.3 to 11.4 CPU minutes a run):

  | figure | tt before | tt after | ss before | ss after | ff before | ff after |
  |---|---|---|---|---|---|---|
  | dnl_up_lsb (static) | 0.394 | 0.368 | 0.452 | 0.577 | 0.307 | 0.303 |
  | dnl_down_lsb (static) | 0.368 | 0.338 | 0.757 | 0.560 | 0.326 | 0.338 |
  | dnl_step_up_lsb (once a cycle) | 0.383 | 0.368 | 0.452 | 0.577 | 0.282 | 0.303 |
  | dnl_step_down_lsb (once a cycle) | 0.442 | 0.338 | 1.820 | 0.847 | 0.326 | 0.338 |
  | inl_up_ps / inl_down_ps | 1.397 / 1.583 | 1.341 / 1.368 | 2.103 / 1.815 | 2.126 / 1.613 | 1.127 / 1.216 | 1.294 / 1.173 |
  | dnl_slew_lsb | 0.263 | 0.630 | 0.201 | 0.857 | 0.094 | 0.408 |
  | high_min_ps / low_min_ps | 125.4 / 116.9 | 125.4 / 117.2 | 124.6 / 116.2 | 124.6 / 116.8 | 126.2 / 117.7 | 125.9 / 118.1 |

  At the downward boundaries of the ramp, once a cycle (the steps 16 s -> 16 s - 1 -> 16 s - 2):
  before up to 1.82 LSB (96 -> 95 -1.82 then 95 -> 94 +1.21; 111 -> 110 +1.80, 47 -> 46 +1.68, 32
  -> 31 -1.19), after up to 0.85 (95 -> 94 -0.85, 112 -> 111 +0.75, 31 -> 30 -0.68, 16 -> 15 +0.62,
  48 -> 47 +0.61). The static up figure grew (0.45 to 0.58: leg 7's step in odd segments, 23 -> 24,
  55 -> 56, 87 -> 88, 119 -> 120, read 0.54 to 0.58 against 0.39 to 0.43), and every step of 0.4
  LSB or more in the up ramp by 0.05 to 0.19 LSB; the ramp's phases moved by +0.68 ps (up) and
  -0.63 ps (down) on average. By reading: the code now lands before the rising edge of the period
  whose falling edge it sets, so a window stepped once a cycle no longer carries the previous code
  in the poles' memory, and the steps read their legs' mismatch more fully. At tt and ff the
  DNL figures moved by 0.03 LSB or less (but tt's once-a-cycle down, 0.44 to 0.34), INL by 0.22 ps
  or less. dnl_slew_lsb
  grew at every corner: it reads the last code of the down ramp against the held 127, and after the
  fix the held 127 settles over four windows (at ss 5.4, 6.4, 6.8, 7.0 ps against ph0), before
  within one; by reading, pi_out's duty-cycle
  loop returning after the ramp, in which each window's high pulse is now a step shorter where its
  low pulse was before (not simulated apart; the logic steps once a reference cycle, 8 periods, not
  every period).
- Raw jumps (a design aid: the logic slews one step a reference cycle, so none reaches the lane;
  `-nominal 1 -codes 0,1,2 -jump 64,64,0,0,50,50,0,0` at each corner, after at -delta -190e-12,
  before at -70e-12, 18:43 to 18:48 UTC): every run, before and after,
  fails the bench's window check (a pulse under 0.4 T), so the bench prints no jump_high_ps or
  jump_low_ps; read from its own wrdata file from the window of code 2 on, the least high / low
  pulse:

  | corner | before: high / low | after: high / low |
  |---|---|---|
  | tt | 100.3 / 39.2 ps | 51.4 / 88.7 ps |
  | ss | 40.8 / 67.7 ps | 92.4 / 123.3 ps |
  | ff | 39.9 / 41.7 ps | 47.7 / 32.2 ps |

  The transient changes sign: before, the shortest pulse at tt and ss was a low one; after, a high
  one (at ff both kinds are short either way: after, a 32.2 ps low pulse at the jump 2 -> 64).
- Not covered: the whole ramp at other seeds; signoff's own pi_mc run (4 samples a
  corner, which still sets the code 70 ps before the output edge, inside the new pulse, until the
  bench's delta moves); the wire doubled; the monitor, loop and top-level decks that include the
  lane (its ports and device count are unchanged); two stages in place of four beyond the probes and
  one ss ramp (seed 1027, -delta -190e-12, not built into the cell: dnl_up_lsb 0.440, dnl_down_lsb
  0.648, once a cycle down 0.542, inl_up_ps 1.643, dnl_slew_lsb 0.763, 807 devices).
