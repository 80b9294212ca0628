# Lane interpolator: slow gate edges turn the pairs' offsets into large leg errors

- What: with the mixer's gate nets driven through a 5 kohm level shifter (edges about 27 ps, gates
  0.45 V to 0.64 V) a 4-sample mismatch run of the lane (benches/pi_linearity.tcl, tt) showed single legs'
  steps 0.6 LSB off, repeated in all eight segments; a run with mismatch on the pair devices alone
  reproduced them, one on the tails alone did not (0.1 LSB).
- Cause: each pair's offset (two devices of 15 mV sigma) shifts its leg's current step by the offset
  over the gates' differential slope (17 mV/ps there); the output filter then weights a leg's
  timing more where the mix crosses. One device at +30 mV moved its leg's step by 0.16 LSB.
- Fix: a 1.7 kohm shifter with a larger swing (0.39 V to 0.64 V) for faster gate edges, leaving the
  interpolation to the two RC poles of pi_out: 0.07 LSB for the same 30 mV, and the legs' errors in
  the same samples about halved.
