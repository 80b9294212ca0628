# The vco bench's divider check stopped when each band ran four control voltages

- Seen: with four control voltages a band in place of five (benches/vco.tcl, 2026-12-20), the run
  at tt stopped at band 2: "vco: band 2: fewer than two fb edges after the start".
- Cause: the check counted the ring's edges in each whole period of fb (eight ring periods) after
  the start and needed two fb edges there. A band's run now holds about 13 ring periods after the
  start (four windows of 3.3 estimated periods), against 16.5 with five windows, so where the
  divider's first edge after the start falls late there is one fb edge and no whole period.
- Fix: the check counts the whole fb periods (8 ring edges each) and the two parts either side of
  them, from the start to the first fb edge and from the last to the end (at most 8 ring edges
  each), prints the whole periods checked as div8_periods, and fails the bench where no band has a
  whole fb period at all. The runs were not made longer: that would have given back the saving.
