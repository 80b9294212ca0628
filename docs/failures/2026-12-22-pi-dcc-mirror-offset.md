# pi_out's duty-cycle loop: its own offset twice the aim, and a slow ring after the start (2026-12-22)

**Seen.** pi_out's header put what the loop leaves (its transconductor's offset) at about 13 mV,
about 1 % of duty at ss. Measured on pi_mc's deck (the lane, code 0 held, every device drawn as in
pi_mc's sample; a scratch driver of pi_mc's deck writer, 2026-12-22): seed 1024 at ss settles at a
duty of 0.542 (135.5 / 114.5 ps), 4.2 % off; per 15 mV on one device of the loop, each device alone
(a reduced deck of pi_out alone, below), the duty moved -0.0026 (a pair device, four a side),
-0.0010 to +0.0019 (a tail device), +0.0069 and -0.0075 (a mirror device, two a side) at ss, a duty
sigma of 1.75 % over the cell's 44 devices (1.86 % at tt, 1.75 % at ff), 1.92 % over pi_mc's 30
seeds with the largest 4.1 % off 50 %; the nominal lane itself settled at 0.509. The start from
dcc_ic rang: at ss seed 1024 the duty went 0.389 (1 ns), 0.585 (3.5 ns), 0.531 (6 ns), 0.545 (8.5
ns), and the rising edge was within 0.2 ps of its final place only after 10.0 ns; pi_mc's windows
start at 6 ns, where the edge still moved 1.1 ps.

**Cause.** The mirror's offset counts against the pair's transconductance: a mirror device's
threshold shift moves its side's current by its gm, and the loop must then unbalance the pair by
that current over the pair's transconductance. The pair was degenerated for range (40 kohm between
its tails' sources: about 0.4 V of linear range at 10 uA), the mirror not at all, so the mirror's
gm per ampere (weak inversion, about 7 /V) was above the pair's transconductance per ampere of tail,
and a mirror side's offset counted 1.4 times a pair side's; with two devices a side in the mirror
against four in the pair, the mirror held two thirds of the variance. The ring: the integrator
alone (60 fF) against the filters' ladder (its first pole near 0.4 GHz) and gp's bias pole (Rbp
against Ccp and the gate, near 0.9 GHz) left little phase margin at ss (a 20 uA step between outp
and outn: the duty's error undershot by 24 % of the step and the edge settled within 0.2 ps after
5.9 ns), and the lane's power-up drives the loop far from its end state (out high and o2 low for
about 0.25 ns while the bias cell starts: 0.2 V between da2 and db2).

**Fix.** In cells/pi_out.sch: the mirror four devices a side, each side's sources to vdd through
5 kohm x rscale (about 40 mV; the output side has 0.17 V of headroom at ss, vdd less vc); Rdg 10
kohm (the pair's transconductance about 1.6 times; its range still well over the filters' ripple);
the pair eight devices a side (then the largest term); Ci 200f x cscale in place of 60f, so that
the faster transconductor does not speed the loop. lib/lane_code.tcl's dcc_ic now starts the loop
at the operating point it ends at. Each step on the reduced deck at ss, a mirror device's share:
0.0072 (before), 0.0049 (the resistors), 0.0034 (four a side), 0.0021 (Rdg 10 kohm), 0.0018 to
0.0019 with the pair at eight. After: a duty sigma of 0.87 / 0.83 / 0.79 % at ss / tt / ff, 0.81 %
over pi_mc's 30 seeds at ss, the largest 1.65 % off 50 %; seed 1024 at ss 0.512 on pi_mc's deck;
the nominal lane 0.504 to 0.506. The step at ss undershoots by 11 % (24 % before); from dcc_ic on
pi_mc's deck the edge is within 0.2 ps and the duty within 0.5 % after at most 9.3 ns (ss seed
1024; nominal 5.7 / 7.5 / 6.0 ns at tt / ss / ff), so pi_mc needs 10 ns of settling, not 6.

Not kept: a zero in the integrator (Ci 60f behind Rz 10k, 10f on vc) settled within 5.5 ns and
took the ring away, but pi_mc's static DNL at the held codes (a segment's first code, whose second
window follows a period of T after the sweep's T + T/128) rose: on pi_mc's deck at ss, codes 8 to
24, 12 ns of settling, nominal / sample 1 with the old design's draws, 0.417 / 0.547 LSB against
0.327 / 0.486 before; all 128 codes, samples 1 and 2, 0.543 / 0.433 against 0.473 / 0.363 (INL
0.896 / 0.912 ps against 0.981 / 1.123). Any gain the loop has near 1 to 2 GHz moves those windows'
edges: 140f behind 5k read 0.390 / 0.535, plain 100f 0.335 / 0.503, 150f 0.311 / 0.482 on the
short list. With 200f all 128 codes read INL 1.197 / 1.246 ps and DNL 0.487 / 0.401 LSB (10 ns of
settling, the same draws): the DNL within 0.014 LSB of before, the INL 0.12 ps more, as a slower
loop corrects less of each segment's own duty within the sweep's 16 cycles (100f: 0.955 / 1.164
ps, 0.491 / 0.364 LSB, but it undershoots by 30 % and took 14 ns to settle at ss seed 1008). The
figures and their runs: cells/pi_out.sch's header.

The reduced deck (a scratch deck, not a bench of the project): pi_out alone, outp and outn each
sinking a smooth square of 16 ibn at 4 GHz, ibn a current source at the bias cell's corner values,
out under pi_mc's loads. Its sensitivities summed with pi_mc's draws against pi_mc's own deck at
ss: seed 1024 0.5110 against 0.5120, seed 1008 0.4835 against 0.4858; before the change seed 1024
0.537 against 0.542 (the sum is linear, and that seed's draws reach 3 sigma).
