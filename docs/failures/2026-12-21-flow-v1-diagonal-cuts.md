# The router's own V1 cuts and one AOI211x1 landing carried 10 markers of the kit's deck

- Seen (run 3 of 2026-12-21, benches/flow.tcl's header: `tclsh flow/flow.tcl` in a copy, then
  `signoff sim signoff/guphi.toml flow --out build/signoff/flow3` on its build): drc_violations 32,
  22 inside the kit's cells and 10 at the top level, in the router's own vias: V1.S.4 9 and
  M1.S.2 1 (the deck prints its name blank).
- Where (the report database's marker shapes, the final GDS's shapes around each):
  - V1.S.4, all 9: two VIA12 cuts of the router's on diagonally adjacent M1 and M2 tracks, 18 nm
    apart in x and in y, 25.5 nm corner to corner, each on the pins of a NAND2x1 (5), HAxp5 (2),
    OAI22x1 or XNOR2x2 (1 each), one cut's M2 running on past it and the other's stopping at it. The deck wants such corners 27 nm apart (V1.S.4: one cut with a
    5 nm M2 end cap, one without), 23 nm (V1.S.2, both with) or 30 nm (V1.S.3, neither).
  - M1.S.2, 1: at an AOI211x1, the router's VIA12 on the output pin Y put its 22 nm M1 pad 11 nm
    above the pin's bar, and the pad's corner lay 22.8 nm from the corner of pin C's M1 (the deck:
    25 nm beside an edge over 36 nm long).
- Cause: the platform's technology LEF gives V1 one rule, SPACING 0.018, which the router keeps
  edge to edge (25.5 nm diagonally passes it); it gives M1 18 nm. Neither of the deck's rules
  reaches the router.
- Fix (flow/flow.tcl):
  - TECH_LEF: the platform's file as the script writes it out again, with a cut class for V1 and a
    LEF58 spacing table: 27 nm for cuts that overlap neither in x nor in y, 18 nm (the LEF's own)
    for those that do (tech_lef_text; the platform's file is copied, nothing else in it changes,
    and the script stops when its V1 is not the one this was written for).
  - AOI211x1 in DONT_USE_CELLS (8 instances; synthesis maps that logic to other cells, 525.3 um2
    of cells against 525.6).
- Runs (benches/flow.tcl's header has each one's figures):
  - run 4, the table at 30 nm (the largest of the deck's three): top-level markers 10 -> 0, the
    deck's 22 in the kit's cells left. But the 30 nm also kept signal cuts on a row's outer M2
    track off the rails' own V1 cuts beside them (27 nm apart in y): 267 of the router's 1258
    violations after its first pass, one of the three left for its last, stubborn-tiles pass,
    which took 14.3 CPU minutes; detailed routing 53.5 CPU minutes.
  - run 5, the table at 27 nm, V1.S.4's own figure (on the tracks the same forbidden diagonal,
    25.5 nm, and the rails' neighbours at 27 nm allowed, as the deck allows them): 2 V1 violations
    of 1014 after the first pass; top-level markers 0; detailed routing 35.6 CPU minutes.
  - runs 6 to 8 (the table at 27 nm, less of the core filled): top-level markers 0 in each.
- Left: the 22 markers inside the kit's cells (DFFASRHQNx1 8, TIEHIx1 10, DFFHQNx1 4;
  docs/failures/2026-12-20-flow-drc-markers.md), so flow_drc still fails on them alone.
