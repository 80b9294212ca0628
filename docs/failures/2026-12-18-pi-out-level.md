# Lane interpolator: the amplifier's output low level sat at the next inverter's trip point

- What: in one mismatch sample the lane's INL was 2.9 ps; a run with mismatch on pi_out alone gave
  1.5 ps. The amplifier's output o1 swung 0.32 V to 0.63 V and the first inverter (slvt 1/1, trip
  about 0.33 V) reached only 0.52 V at its output.
- Cause: the 5-transistor amplifier cannot pull o1 below its tail node (about 0.25 V); a 1/1 inverter
  trips near that level, so the edge was taken on the slow tail of o1's fall, and a few mV of
  mismatch moved it a lot.
- Fix: the first inverter skewed to nfin 1/3 (trip about 0.39 V, the middle of o1's swing), the
  mirror widened (two devices of nfin 2 a side: om about 0.40 V) and the pair split into two parallel
  devices a side: the same sample then gave 0.58 ps from pi_out alone.
