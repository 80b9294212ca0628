# Monitor flop: a TSPC flop samples rising and falling data at different instants

- What: the first mon_flop was a nine-transistor TSPC positive-edge flop (rvt, nfin 1-2) with an
  output inverter. The design check's aperture part (benches/mon_accuracy.tcl, part aper, tt) stepped the
  XOR output's edge against the clock edge: a rising d was still taken as 1 when it arrived 3.1 ps
  after the clock, a falling d had to arrive 7.7 ps before it. The difference, 10.8 ps, widens every
  XOR pulse as the counter sees it, so every reading would come out about 10.8 ps high.
- Cause: after the clock rises, the TSPC first stage still pulls its node down (d rising) but can
  no longer pull it up (its clocked pmos is off), so the two data directions race the clock
  differently.
- Fix: a StrongARM sense-amplifier flop with an SR latch, whose decision is symmetric when its two
  inputs are mirror images (see 2026-12-18-mon-sa-complement.md).
