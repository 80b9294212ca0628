# The monitor's counter domain took its reset from a clock that was not running

- Seen (reading of the logic, then the logic bench): mon_count (in mon_clk) reset from sync2(rst_n)
  on mon_clk. mon_clk is mon_ring's clock and runs only while mon_en is high (mon_ring holds it low
  otherwise, spice/monitor.spice), and mon_en is low in reset and whenever no sweep runs, so that
  reset never came: it worked only where a bench ran mon_clk free, or where one edge of mon_clk
  happened to fall while rst_n was low. The logic bench's case mon_reset (new): a logic reset in the
  middle of a count on request 01 of a lane reading (sample 18384 of 65536), mon_clk stopped before
  rst_n falls, and mon_clk running again only 1 ns after the next sweep's first request (again 01,
  the request after a reset). On the logic of ae2fbbb mon_count went on with the count it had begun
  before the reset, the sweep took it for pair 0's first count: reading 0 read 18680 against 16646
  (+2034 counts, 3.88 ps), one count begun 21998 ns before its selects (`signoff sim
  signoff/guphi.toml logic --corner tt`, 2026-12-22, on a copy of ae2fbbb with the new bench).
- Fix (rtl/mon_sweep.sv, rtl/mon_count.sv, rtl/guphi_ctrl.sv): the domain takes its reset from the
  sweep, with mon_clk running. mon_sweep holds it in reset (hold, a clk_ref flop, 1 in reset and
  whenever no sweep runs; sync2 into mon_clk); at a start mon_en rises with hold high and the
  request steps; in reset mon_count clears its state, takes the request into req_seen and ack, and
  sets rack; the sweep releases the domain only when it sees rack high and the acknowledge equal to
  that request (through sync2), waits for rack low, then counts; a count's answer is taken only with
  rack low. At the end and on a time-out hold rises with mon_en still high, and mon_en falls when
  rack is seen or after 32 cycles. Cost: 6 flops (hold and its two synchroniser flops, rack and its
  two) and one more state bit, less the reset synchroniser on mon_clk (2 flops): 5 more.
- Check: the same run on the fixed logic: mon_after_reset's 36 counts all begun at least 66.2 ns
  after their selects, every reading within the count's quantisation (reading 0 16641 against
  16646); in that run, whose bench held the later cases too, only mon_cfg's four checks failed
  (docs/failures/2026-12-22-mon-cfg-mid-sweep.md); the reset bench 0 unknown outputs (`signoff sim
  signoff/guphi.toml logic` and `reset`, tt, 2026-12-22).
