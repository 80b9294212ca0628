# The monitor reads the real lane high

- Seen: with the real lane (spice/lane.spice at fixed codes) on a lane pin in place of the
  stand-in pulse, the lane readings err more than the spacing readings: at tt (sample 1, lane 0 at
  code 37, nominal f_mon) +1.09 ps against at most 0.64 for the eight spacings; at ss +1.98 ps
  (sample 1) against at most 0.63 (samples 1 and 2 of the run that stopped,
  build/sim_mon_ss, the model run by hand on their pairs files).
- Cause: the lane's output edge (pi_out's inverters) is slower than the phases' (about 27 against
  15 ps at tt), and the multiplexer's delay grows with its input's edge time (about 0.12 ps a ps
  of edge, a design check of 1bc97cc): the lane's path is later than the ring phase's it is read
  against, by more than the mismatch; each pair read both ways takes off the a/b path difference
  but not the difference of the two inputs' own buffers.
- Fix, not made here (mon_mux and the lane are other parts' cells): give the multiplexer's inputs
  the same edge (a lane output buffer sized to the phases' edge, or an input stage in mon_mux
  whose delay does not depend on the edge), or calibrate: the logic reads one ring phase through
  the lane path at a known code and takes the difference off the lane readings.
