# pi_out's duty-cycle loop with the phases stopped: a free-running relaxation, and short pulses at the restart

## What was seen

The lane with all eight phases stopped for 20 ns and then restarted at the phase they had
(benches/pi_dcc_stop.tcl, `make pi-dcc-stop CORNER=C`: pi_mc's deck, nominal devices, code 0
held, the phase sources held at an extreme from t1 = 10.025 ns for 80 periods; `held`: each
phase stops at the rail it was heading for, ph7, ph0, ph1, ph2 high; `low`: all eight low;
2026-12-21 23:22 to 2026-12-22 00:09 UTC, one ngspice thread a run, two at a time, about 3.4
CPU minutes a run with the phases stopped). "Edges in the stop" counts out's crossings of
vdd/2 from t1 + 0.5 ns to the phases' first possible crossing after the stop; "after" covers
16 ns from the restart tr (the first crossing of any phase after the stop); recovery is from tr
to the first cycle from which every cycle has its rising edge within 0.5 ps of the settled phase
(phase) and its duty within 0.01 of 0.5 (duty), or of the duty it settled at before the stop
(own duty).

| corner | mode | rises / falls in the stop | least pulse in the stop | vc running / in the stop / at tr (V) | first high, low pulse after tr | least high, low pulse after tr | recovery: phase, duty, own duty |
|---|---|---|---|---|---|---|---|
| tt | held | 10 / 9 | 988 ps | 0.498 / 0.368 to 0.605 / 0.436 | 166.7, **55.8 ps** | 118.1, **55.8 ps** | 3.9, 6.4, 3.4 ns |
| tt | low  | 9 / 9  | 970 ps | 0.498 / 0.423 to 0.609 / 0.561 | 175.8, **50.3 ps** | 100.9, **50.3 ps** | 4.9, 5.9, 2.9 ns |
| ss | held | 7 / 7  | 1287 ps | 0.491 / 0.367 to 0.572 / 0.556 | 162.6, **75.5 ps** | 118.8, **75.5 ps** | 6.2, 6.7, 3.9 ns |
| ss | low  | 7 / 7  | 1208 ps | 0.491 / 0.413 to 0.574 / 0.457 | 121.0, 115.0 ps | **96.4**, 114.8 ps | 7.7, 10.2, 5.2 ns |
| ff | held | 13 / 13 | 727 ps | 0.507 / 0.377 to 0.637 / 0.616 | 134.1, 122.4 ps | 116.6, 122.4 ps | 3.1, 2.1, 2.6 ns |
| ff | low  | 12 / 13 | 726 ps | 0.507 / 0.436 to 0.643 / 0.531 | 173.6, 122.5 ps | 127.2, 112.0 ps | 2.9, 3.4, 2.4 ns |
| ss, seed 1027 | held | 7 / 7 | 1291 ps | 0.444 / 0.320 to 0.543 / 0.542 | 148.0, **93.4 ps** | 116.3, **93.4 ps** | 5.7, never, 4.9 ns |
| ss, seed 1027 | low  | 7 / 7 | 1237 ps | 0.444 / 0.369 to 0.545 / 0.373 | 135.7, 102.7 ps | 111.9, 102.7 ps | 7.7, never, 5.2 ns |

Pulses under 0.4 T (100 ps) in bold. The same deck with no stop (mode `none`) keeps every rising
edge within 0.5 ps of its settled phase and the duty constant over the whole run at all three
corners, so what the table shows is the stop's doing. Seed 1027 (pi_mc's sample 27, the largest
static INL of the 30-sample ss sweep) settles at a duty of 0.518 before the stop, so its duty is
never within 1 % of 50 % (the loop's residual, not the stop's); the nominal lane settles at 0.509
(tt, ff) and 0.510 (ss).

The first pulses depend on when the stop ends. At tt with stops of 80, 82, 84 and 86 periods
(`-stop N -run build/dev/pi_dcc_stop_nN`): `held` first low pulse 55.8, 92.1, 113.2, 104.3 ps
(least high after tr 118.1, 109.0, 109.3, 126.3 ps), recovery of both 6.4, 6.4, 6.1, 2.4 ns;
`low` first low pulse 50.3, 135.9, 116.9, 119.2 ps (least low after tr 50.3, 119.2, 107.7,
119.2 ps), recovery 5.9, 4.1, 3.1, 5.9 ns.

Nothing sticks and nothing rails: out toggles after every restart, vc stays between 0.32 and
0.64 V (at ff 0.09 V under vdd), and every run recovers within 10.2 ns of tr (phase within 7.7 ns;
seed 1027's duty to within 0.01 of its own 0.518 within 5.2 ns).

## Cause

1. With no phase edges, the slicer's AC-coupled gates lose their signal: gp and gn settle to vc
   and vcm through Rbp and Rbn (45 kohm against Ccp, Ccn and the gates: about 0.2 ns), so out's
   level is set by vc - vcm alone. out then holds one level, the sense filters read a duty of 0 or
   1 (da2 and db2 go to 0.08 and 0.6 V), and the transconductor, fully unbalanced, drives vc at
   its tail current until the slicer flips; the loop's delay (two filter poles of 150 ps and the
   gate's bias pole) carries vc past the flip, and the loop settles into a relaxation oscillation:
   at tt vc swings between about 0.47 and 0.57 V (0.37 V on the first swing, as the stop begins)
   and out toggles about every 1.05 ns, 9 or 10 rising edges in 20 ns; 7 at ss, 12 or 13 at ff.
2. The oscillation runs free of the phases, so at the restart it stands anywhere in its cycle.
   The first edge that a phase drives can come at any distance after out's last edge of the
   oscillation: at tt in `low` the oscillation's fall came 34 ps after tr and the first rise from
   the phases 50 ps after that (50.3 ps). Nothing bounds that distance from below: over stop
   lengths it takes any value up to the oscillation's half period.
3. vc at the restart is off its running value by up to the oscillation's swing (tt `held`: 63 mV
   low; ss `low`: 33 mV low), and the filters hold the oscillation's last duty, which the
   transconductor keeps integrating for a few hundred ps after tr (ff `low`: vc from 0.531 down to
   0.400 V before it turns). The first cycles' duty follows (tt `held`: 0.631, 0.561, 0.521,
   then an undershoot to 0.473 in the seventh cycle), and where vc starts on the other side the
   high pulse thins instead (ss `low`: duty 0.472, 0.432, 0.404, 0.388, 0.387: a high pulse of
   96.4 ps in the fifth cycle, 1.0 ns after tr).
4. In `held` the mixer's output sat at its full difference for the stop (rp - rn = +0.33 V at tt),
   to which Ccp and Ccn charged. At the restart the coupled signal swings on one side of the
   threshold until the coupling's DC comes back (the pending list's "0.15 ns of memory"), which
   moves the first fall late: tt `held` fell 43 ps after its settled place and rose 24 ps early:
   55.8 ps.

## What would mend it (a circuit change, not made here)

- Hold the loop while the phases are absent: turn the transconductor's two tails (Nta1..Ntb2)
  off, so that vc keeps its running value on Ci, from an activity detector (pi_pulse's retiming
  pulse p runs only while the phases do: a node it pumps, leaking with about 1 ns, would serve) or
  from a lane-enable pin that the logic drives. With the integrator held there is no relaxation
  and no edge in the stop (out holds one level), and at the restart vc is already where it
  settled; the coupling's memory in `held` (point 4) remains and needs its own check.
- Or gate out with a glitch-free clock gate (a latch on out's low phase and an AND, the enable
  released by the logic a fixed time after the phases return, 16 lane cycles or more by the
  recoveries above): the receiver then sees neither the oscillation's edges nor the short pulses.
  In guphi the phases stop only when the ring's supply is cut (the ring has no enable; en low
  turns off the bias cell, the pump and the lanes' ibn, and the ring keeps running on the vc the
  filter holds), and after a restart the PLL starts up, searches its band and locks over
  microseconds; an enable released at lock detect would cover the loop's 2 to 10 ns.
- Not a mend: a larger Ci slows the oscillation (fewer edges in the stop) but lengthens the
  recovery (docs/failures/2026-12-21-pi-dcc-loop-speed.md) and leaves the first pulse's width to
  chance all the same.

Not simulated: the lane with en low (its ibn pulled to 0 by the bias cell: every tail off, vc
floating on Ci); a code other than 0; other seeds; the wire doubled.
