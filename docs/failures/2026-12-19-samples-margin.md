# ring_samples reads a margin of 0 %, pi_samples misses

- ring_samples (at least 30) reads 30 at every corner in the CI run of 3d69170 and in the margins
  run: the bench runs the specification's count, so the margin is 0 by construction, and more
  samples would only spend CPU time. It is marked "under 10 %" in docs/margins.md by the tool's
  rule for every row, and is left so.
- pi_samples reads 4 (CI's budget: 30 samples cost about 245 CPU minutes a corner at the 2.5 ps
  step that the bench needs); `make pi-mc-sweep` runs 30. It stays on the pending list, with that
  reason, until a sample costs about a sixth of what it does now (a step that runs at 5 ps, or a
  deck of fewer devices).
