# Lane interpolator: a transmission-gate tree multiplexer puts a DNL step at segment boundaries

- What: the first pi_mux was a tree (s0, then s1, then s2, one transmission gate a level, nfin 1)
  with one output inverter (nfin 2/2) a mixer gate net. In a 3-sample mismatch run of the whole
  lane (benches/pi_linearity.tcl, tt, 15 mV Vt sigma) the largest DNL was 0.97 LSB, at a step from code
  16k-1 to 16k; a mismatch run on pi_mux alone (16 samples) put an rms delay difference of 0.55 ps
  between a phase's A path (s = k) and its B path (s = k-1), most of it from the output inverters
  fed by the tree's 20 ps edges.
- Cause: at a segment boundary the phase ph[k] moves from the B multiplexer to the A one; the two
  paths have different devices, and their delay difference is a DNL step. Every gate between the
  shared input inverter and the mixer adds to it, and a slow input edge turns an inverter's trip
  point mismatch into delay.
- Fix: a flat 8-to-1 multiplexer a output (one gate a path, one shared decoder) and four parallel
  unit inverters as each output buffer, whose trip points average: 0.26 ps rms between the paths
  in the same 16-sample run.
