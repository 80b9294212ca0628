# mon_flop remembered its last decision

- Seen: with the previous decision forced (the monitor bench's part thr: a cycle whose XOR output is
  held high or low across the clock edge, then the test arrival, clocked at mon_ring's own period),
  the flop of 1bc97cc took a rising y - yb up to 10.70 ps after the clock's mid-swing after a 1
  but up to 9.76 ps after a 0, and a falling one up to 10.82 ps after a 0 but 9.79 ps after a 1
  (tt, cwire 0.15 fF: `MON_PARTS="ring thr" signoff sim signoff/guphi.toml monitor --corner tt`,
  2026-12-20, the bench's thr part on that flop, 11 bisection steps of 0.03 ps). The threshold
  moved by 1.04 ps with the previous decision; the count model had no memory, so lane readings
  carried errors of 1 to 2 ps that the bench did not see (the single-instant aperture search of
  the bench before it stepped one arrival a cycle, so each decision followed the one before).
  The same memory is why the aperture search found no single instant with the wire doubled
  (docs/failures/2026-12-19-mon-aper-wire-doubled.md): its run-in cycles left q at 1, and every
  falling arrival in the fine window then read 1.
- Cause: the SR latch (two NAND2) hung directly on the sense amplifier's nodes op and on. When op
  falls and the latch flips, the latch's gate charge moves with it (the NAND's output swings
  against its input's gate-drain capacitance); when the latch already holds that decision, it
  does not. So the side that decided last regenerated with the lighter load, and the flop leaned
  towards its previous decision.
- Fix: op and on each drive one matched inverter and nothing else; an SR latch of two NOR2 sits
  on the inverters' outputs, and a dummy inverter on the latch's other node matches the output
  inverter's load (27 devices, was 21). The count model (model/monitor.py) now takes the four
  thresholds and decides each sample with the pair that follows its previous decision, and the
  bench's part thr bisects 13 steps (0.007 ps) and fails above THR_BOUND = 0.1 ps.
- Not whole after that fix: on that flop at tt (`MON_PARTS="ring thr" signoff sim signoff/guphi.toml
  monitor --corner tt`, 2026-12-20, 13 steps) the thresholds were 10.5685 / 10.5125 ps (rise after
  a 1 / after a 0) and 10.465 / 10.5675 ps (fall): 0.056 and 0.1025 ps of memory, just over the 0.1
  ps bound. At the other corners (the bench runs of 2026-12-20): ss 15.376 / 14.8755 and 14.7465 /
  15.2245 ps (0.50 ps), ff 7.969 / 7.9855 and 7.9635 / 7.943 ps (0.02 ps). A second inverter in
  each path (op to a NAND2 latch through two inverters, 31 devices) measured 0.1035 and 0.056 ps at
  tt: no better.
- Where the rest was (design checks of 2026-12-20 at ss, the spec bench's part thr run on copies of
  the flop, 13 steps): with mon_xor replaced by inverters driving y and yb, the memory stayed (0.71
  ps), so the XOR's history is not it; every internal node of the flop (tl, p1, p2, op, on, opb,
  onb) stood at the same voltage 200, 30 and 5 ps before the test edge after a 1 and after a 0,
  only the latch's qs and qr differing; with the latch taken out (qr and qs plain inverters of opb
  and onb, no cross-coupling) the memory fell to 0.0125 ps at ss and 0.004 ps at tt. With the latch
  kept but behind a NAND2 of opb (onb) and clk delayed by 2 or 4 inverters, either order of its
  stack, it was 0.70 to 0.75 ps: the latch's state reaches the decision even when its inputs are
  gated, near the threshold where the sense amplifier resolves late. Skewed inverters (two pmos in
  series, nmos nfin 2) made it 4.2 ps.
- Fix: no latch. op and on each drive one inverter, opb and onb each one more (qr, qs), q = NOT qr
  and a dummy inverter on qs (23 devices). q holds the decision while clk is high and is 0 while it
  is low; rtl/mon_count.sv takes mon_q on mon_clk's falling edge (half a period after the decision)
  and counts it on the next rising edge. The logic bench's model of the flop gives q back to 0
  after mon_clk falls, so a counter that took q on the rising edge would read every sample 0.
  Figures on the new flop: the monitor benches' headers (runs of 2026-12-20).
