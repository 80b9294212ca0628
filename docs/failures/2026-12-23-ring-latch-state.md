# The ring's latched state: a second stable state that nothing left

## What was seen

The pseudo-differential ring (spice/ring.spice, four ring_stage) has, besides its oscillation, a
static state: x(k) = y(k) in every stage, alternating over k, n0, n2, n4, n6 high (0.52 to 0.58 V)
and n1, n3, n5, n7 low (0.09 to 0.12 V), and its mirror. In the vco bench's ring deck it held at ss
with vc 0 through a 50 uA x 20 ps kick into n0, and at ss with vc 0.31 V and at ff with vc 0 through
the vco bench's own start kick (200 uA x 30 ps); fb stayed flat. No start tried reached it (a 2 ns
supply ramp, the DC point with a 1 uA kick, 8 random initial states, the 5 ns cold ramp as wired),
but nothing in the chip left it: en and a restart did not touch the ring, so the band search would
count 0, set cal_fail and the loop would never lock.

Started in that state by .ic (benches/ring_start.tcl, en held high for the first 2 ns), the ring
held it at tt, ss and ff, at vc 0 and at each corner's preset, both ways (ph0 did not cross vdd/2
in 0.3 to 2.0 ns, nor did fb but at tt in the mirror state: below; the bench's figures are in its
header).

## Cause

The ring's differential mode is a loop of four differential inversions with the last pair crossed:
inverting, so it oscillates. Its common mode (x(k) + y(k)) is a loop of four inversions with no
crossing: non-inverting, so it can latch. Each stage's cross-coupled pair pulls x(k) and y(k) apart,
but it is weak against the fixed inverters (6 against 24 fins a side, drawn so for the spacing), so
it does not undo the latched common mode. Seen as one loop of eight single-ended inversions
(x1 x2 x3 x4 y1 y2 y3 y4), the oscillation is two kinks travelling half a loop apart; the latched
state is that loop with no kink.

Forcing one node does not help: the forced node makes two kinks, one of them travels round and
meets the other, and the ring settles in the latched state that agrees with the force (the mirror
of where it was, or the same), and stays there on release.

## Fix

cells/ring_kick.sch, inside the ring (spice/ring.spice's new port en): while en is low a PMOS holds
x(1) = n0 at vdd and an NMOS holds y(1) = n4 at vss, each sized to overpower stage 1's own drive
(lvt, nfin 30 and nfin 15: at ss with vc 0.45 V, the weakest case, n0 0.43 V and n4 0.22 V at
the DC point, and the stages downstream at their rails). Two kinks are then pinned half a loop
apart, the ring downstream settles in its differential mode against stage 1, and when en rises it
oscillates from that one state, whatever it started from. spice/guphi_pll.spice ties the ring's en
to its own en (guphi_ctrl drives en = en_r & rst_n: low only in reset), so every reset and every
power-up releases the ring from the kicked state. The off devices load every node alike (one PMOS
and one NMOS drain on each of the eight, dummies on the six others), so the spacing does not move;
they add 0.62 to 0.69 fF to each node and slow the ring by 2.1 % at tt in band 7, 2.8 to 3.0 %
at ss in band 3 and 3.7 % at tt in band 0 (the vco bench's band alone against the tree before; ring_kick's header has the
runs), over the 1 % aimed for: a hold of stage 1 against its own drive needs about 45 fins of
device on each node. The tuning, the band table and the benches' figures are of the ring before
it and are not run again (signoff/pending, ring_kick_reruns).

Also seen: at tt, with the ring at rest in the mirror state (n0 low, so div8's clock stopped low),
fb toggles on its own: tspc_div2's dynamic qb floats to about 0.34 V and the stages after it run on
that level (signoff/pending, div8_stopped_clock; not mended). A ring stopped with n0 low need not
give a dead fb.

The bench that shows it: benches/ring_start.tcl (`make ring-start CORNER=C`): the ring with its
buffers, div8 and real loads, started in the latched state and its mirror at vc 0 and at the
preset, en high 2 ns, then en low 2 ns and high; and a cold start (supplies over 5 ns, vc 0, en low until the
supply is up). fb runs in every case at tt, ss and ff: ph0 first crosses 14 to 26 ps after en's rise, at the
ring's own frequency, and fb's first edge follows within 0.25 to 1.73 ns (the bench's header has
the figures).
