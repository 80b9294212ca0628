# A count begun before three timed-out sweeps was credited to the fourth

- Seen (the logic bench's case mon_stale, new): mon_clk stopped in the middle of a count on request
  01 of a lane reading (sample 9192 of 65536); that sweep and the next two timed out with mon_err
  (requests 01, 11, 10: mon_count saw none of them, its clock stopped); the fourth sweep asked 01
  again (00, the next Gray value, equals the acknowledge and is skipped), and with mon_clk running
  again 1 ns after that request mon_count's request seen was still 01: it finished the count it had
  begun 786.6 us earlier, and the sweep took it as pair 0's first count. Reading 0 read 17301
  against 16646 (+655 counts, 1.25 ps), no mon_err, no MONNEAR (`signoff sim signoff/guphi.toml
  logic --corner tt`, 2026-12-22, on a copy of ae2fbbb with the new bench). The 2-bit request
  comes round after four steps, so a request left pending can meet the same value again; the
  handshake's skip of the acknowledge's value does not see a request the other side never took.
- Fix: the monitor domain's reset at each sweep's start (docs/failures/2026-12-22-mon-domain-reset.md):
  the domain is reset with mon_clk running before the first count, whatever count it was running
  when its clock stopped, and a count's answer is taken only after that reset; a sweep whose
  mon_clk does not run ends with mon_err (the reset answer's wait is bounded by the reading's
  time-out, 2^17 reference cycles).
- Check: the same case on the fixed logic (4afb274): the fourth sweep's 36 counts all begun at
  least 66.2 ns after their selects, every reading within the count's quantisation (reading 0
  16642 against 16646, MONLANE within 4 counts, MONEDGE within 3), the three sweeps without
  mon_clk each ended with mon_err (`signoff sim signoff/guphi.toml logic --corner tt`, 2026-12-22).
