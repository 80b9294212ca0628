# mon_count served a request left over from a time-out

- Seen (reading of the code, then the logic bench): the monitor's request and acknowledge were
  one-bit toggles, and mon_count began a count whenever its synchronised request differed from the
  last one it served. A sweep that timed out (mon_clk not running) left its request toggled and
  unserved; the next sweep's mon_en started mon_ring, mon_count saw the stale request at once and
  counted with selects that had not settled, and from then on each count was one behind: begun 5 to
  7 ns before the selects it was credited to, with no settling, until reset. The logic bench's
  dead-monitor case was its last, so no sweep ever ran after one.
- Fix (rtl/mon_count.sv, rtl/mon_sweep.sv): the request is a 2-bit Gray count; each count asks with
  the next value (skipping the acknowledge's present value, which only a run of unanswered requests
  can make it equal); the acknowledge returns the request it served; the sweep takes a result only
  when the acknowledge equals its own request; and mon_count starts its count again whenever the
  request changes, also mid-count. A count begun on a stale request is abandoned when the real one
  arrives, after the selects settled.
- Check: the logic bench's mon_after_dead case: a sweep timed out with mon_clk stopped, then a sweep
  of known spacings and lane delays, every reading within the count's quantisation, and each of its
  20 counts begun at least 50 ns after its selects last changed (the least 66.2 ns; the model's
  multiplexer settles at once, so only this timing shows a count begun early). On the logic before
  the fix the same case read right but all 20 counts had begun too early, the least 4.8 ns before
  their selects changed (`signoff sim signoff/guphi.toml logic`, 2026-12-20, both).
