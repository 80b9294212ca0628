# The model bench's ISF linearity check failed with the wire load doubled

- Seen: `signoff sim signoff/guphi.toml model --corner tt --at cwire=3e-16` (2026-12-19, the first
  job of `make margins`) stopped at the bench's linearity check: "a half kick's Gamma is 0.755 of
  the full kicks'", against 0.8 to 1.25. The other half kick that the check weighs read 1.056.
- Cause: noise of the measurement, not a kick too large. A kick of 1 % of the node's charge swing
  moves the ring's phase by about 0.15 ps at Gamma_rms 0.35, and a half kick by about 0.07 ps; the
  edges scatter by about 0.1 ps a time point at a step of T/200, so one half kick's Gamma is known to
  about 25 %. Two half kicks of four fall where Gamma is large enough to weigh (above 0.3 of its
  peak), and one of them fell short.
- Fix (benches/model.tcl): kicks of 2 % of q_max, half kicks of 1 %: twice the signal over the same
  scatter, still small against the swing. The same runs then read 1.011 and 0.885 (tt, wire doubled)
  and 0.995 and 0.966 (tt), 1.150 and 0.998 (ss), 0.992 and 1.050 (ff); jitter 1.257, 1.553 and
  1.062 ps against 1.25, 1.56 and 1.06 ps with 1 % kicks (signoff sim, 2026-12-19).
