# The lane after en rises: a low pulse under 0.4 T at ss

## What was seen

The lane with its phases running and the bias cell's en low for 4 ns, then high
(benches/pi_dcc_stop.tcl, mode `en`: pi_mc's deck, code 0, en from a source behind 1 kohm with 20
ps edges, `-stop 16 -settle 10e-9 -recover 16e-9`; `-at` places en's fall and rise at that share of
a period after ph0's source rises; one ngspice thread a run, 3.4 to 3.5 CPU minutes a run;
2026-12-22 23:43 to 2026-12-23 00:01 UTC, beside the 30-sample sweep at tt):

| corner | devices | en at | out while en is low | first high, low pulse after en's rise | least high, low pulse after it | recovery: phase, duty (ns) |
|---|---|---|---|---|---|---|
| tt | nominal | 0.1 T | held, no edge | 133.7, 114.9 ps | 114.8, 114.9 ps | 5.5, 4.0 |
| ss | nominal | 0.1 T | held, no edge | 154.1, **76.2 ps** | 102.9, **76.2 ps** | 7.7, 7.2 |
| ss | nominal | 0.35 T | held, no edge | 136.5, 102.8 ps | 101.7, 102.8 ps | 7.7, 7.2 |
| ss | nominal | 0.6 T | held, no edge | 135.8, 101.3 ps | 102.3, 101.3 ps | 7.6, 7.1 |
| ss | nominal | 0.85 T | held, no edge | 141.7, **94.3 ps** | 102.8, **94.3 ps** | 7.6, 7.1 |
| ss | seed 1027 | 0.1 T | held, no edge | 153.7, **79.1 ps** | 101.2, **79.1 ps** | 7.7, 7.0 |
| ff | nominal | 0.1 T | held, no edge | 127.0, 121.8 ps | 118.3, 121.8 ps | 5.2, 2.9 |

Pulses under 0.4 T (100 ps) in bold. The scratch deck of the same day (en low 4 ns, tt, ss and ss
seed 1027) read the high pulses only (114.5, 103.0, 101.4 ps) and missed the low one.
The same bench with the phases stopped and held at their rails at ss (mode `held`, nominal, not run
before): least low pulse after the restart 54.6 ps, then 81.1 and 94.4 ps (high pulses 190.6, 178.9,
161.0 ps), back within 0.5 ps in 5.4 ns.

## Cause

By reading the circuit and the runs' waveforms: while en is low the bias cell gives the lane no ibn,
the mixer carries no current and out holds one level (no edge of out while en is low in any run);
pi_out's duty-cycle loop sees a duty of 0 or 1 and its integrator walks vc off its running value
(by 3.7 to 3.8 mV in the 4 ns). When en rises the mixer's current comes back, and out's first rising
edge comes 0.47 ns after en's rise at ss, its first cycle long high and short low (duty 0.59 to
0.67 at ss, 0.54 at tt): the slicer's gates and the sense filters start from where the stop left
them, not from their running state, and the loop then takes about 7 ns to bring the duty back. The
short low pulse is the first cycle's; where it falls against the phases depends on when en rises
(94.3 to 102.8 ps at ss over three other instants).

## What was done

Not mended in the circuit: a gate on out until ibn has settled, or a hold of the integrator while
out has no edges (the mend tried on a copy in the review of de4a6df), changes pi_out, and the
30-sample sweeps of the lane were being run on the lane as it stands. What bounds the case instead is
when guphi takes en low: only in reset (en = en_r & rst_n, rtl/startup_seq.sv's Q_OFF), and the
lane clocks are in use only while lock is high, which comes at the earliest 192 cycles of power-up
wait, a band search of four or five trials of 80 cycles and six lock windows of 32 cycles after
en rises (1.27 us after reset at 562.5 MHz in the logic bench's model), over 160 times the 7.7 ns the
lane takes to recover. docs/registers.md (When the lane clocks are valid) and the datasheet say so. The lane's
own behaviour stays pending (signoff/pending, pi_dcc_stopped_phases).
