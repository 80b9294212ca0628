# The sweep's pair sum missed setup after the lanes' slew was added

**What failed.** The flow from RTL on the logic with each lane's code slewed one code a reference
cycle (rtl/lane_slew.sv, and mon_sweep's settle held until the lane read has arrived), `signoff sim
signoff/guphi.toml flow --out /tmp/mine/flow1` (2026-12-22, 18:43-19:23 UTC, beside other
simulations): setup slack -19.42 ps at the flow's slow corner (hold 26.1 ps, route 0, DRC 0), on
the path u_sweep.settle[0] to u_sweep.cacc[16]. Before the slew the same path had 13.03 ps
(signoff/pending, flow_setup_margin).

**Cause.** The path is the sweep over codes' pair sum: settle chooses res[j], its difference from
the mean is taken and added to cacc, a 17-bit carry chain after another, in one reference cycle
(1777.8 ps at the SDC's 562.5 MHz, about 1.6 ns of it logic and clock tree at slow). It had 13 ps
to spare; the slew's flops and the settle's new hold term moved the placement, and the clock tree's
leaves, by more than that.

**Fix.** The sum in two stages (rtl/mon_sweep.sv): each pair's term is registered (term_r, with
flags of its settle cycle) and added a cycle later, at settle 1..8 instead of 0..7. The sum is the
same; cacc is read only at the take, at least 32 settle cycles and a count later. The logic bench
met after it (`signoff sim signoff/guphi.toml logic --out /tmp/mine/logic2`, 0 failures, line
coverage 99.68 %; reset bench 0 unknown outputs), and the flow from RTL after it (`signoff sim
signoff/guphi.toml flow --out /tmp/mine/flow2`, 2026-12-22, 19:26-20:03 UTC, beside other
simulations, 55.8 CPU minutes): setup 53.23 ps at slow (the worst path now OVERRIDE.band_en to the
pump code's register icp_r, a half-cycle path; the sum's is no longer the worst), hold 23.7 ps, route 0, DRC 0.
