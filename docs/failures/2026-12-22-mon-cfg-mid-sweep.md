# MONCFG written during a sweep mixed two codes into one reading

- Seen (the logic bench's case mon_cfg, new): MONCFG written from 0x0200 (code 0, off 2) to 0x0220
  (code 0x20) during lane 0's swapped count of its first reading R0. The lane override follows
  MONCFG.code at once, so the swapped count read part of it at code 0 and part at code 0x20, and
  the selects of the readings after it took the new code's references: MONLANE0 read 25725 and
  MONEDGE0 25725 where code 0 reads 32768 (T/4), with no mon_err and no MONNEAR, and MONCFG read
  back 0x0220 (`signoff sim signoff/guphi.toml logic --corner tt`, 2026-12-22, on a copy of ae2fbbb
  with the new bench; 25726 and 25728 on 4afb274).
- Fix (rtl/regs.sv): a write of MONCFG is refused from the cycle after the write that starts a
  sweep (the start pulse) until the sweep ends (sweep_busy low): the register keeps its value, so
  the sweep reads with the configuration it started with and needs no copy of it (no flop added for
  it), and STATUS[14] cfg_refused is set, held until the next sweep's start is taken (1 flop).
- Check: the same case on the fixed logic: MONCFG holds 0x0200 through the sweep, STATUS 0x4e49
  (cfg_refused, no mon_err), MONLANE0 and MONEDGE0 read 32768 (tolerance 35 and 71 counts), a write
  after the sweep is taken; the whole logic bench 0 failures, line coverage 99.57 %, 1.63 CPU
  minutes (`signoff sim signoff/guphi.toml logic --corner tt`, 2026-12-22).
