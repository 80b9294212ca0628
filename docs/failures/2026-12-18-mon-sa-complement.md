# Monitor flop: a sense-amplifier flop needs a complement with mirrored timing

- What: two single-ended ways of feeding the StrongARM flop failed in the aperture part of
  benches/mon_accuracy.tcl (tt):
  1. d against a vdd/2 reference from a divider: q read 1 even for a d that rose 23 ps after the
     clock; no sampling instant could be found. At a gate voltage of 0.35 V the reference side of the
     input pair barely conducts, so the decision is slow and a late d at full swing overrides it.
  2. d against its own complement from an inverter inside the flop: the sampling instants for rising
     and falling d differed by 5.3 ps. The complement lags d by an inverter delay, so the rising input
     of the pair leads for a rising d and lags for a falling d.
- Fix: mon_xor became dual-rail: two AOI22 of identical structure give XNOR and XOR from the same
  input edges, each buffered by one inverter, so y and yb cross with mirrored timing. The flop
  compares y with yb. Offset measured after the change: 0.31 ps (tt), 0.20 ps (ss), 0.10 ps (ff),
  at 0.1 ps steps. The cell ports grew by yb (mon_xor) and db (mon_flop).
