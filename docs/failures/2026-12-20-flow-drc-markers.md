# The routed logic's GDS carries 100 markers of the kit's KLayout deck

- Seen (`signoff sim signoff/guphi.toml flow --out build/signoff/flow`, 2026-12-20, the logic of
  add3af2 as merged at 08dd98b; flow/flow.tcl, the kit's asap7.lydrc in deep mode on
  6_final_drc.gds): drc_violations 100, so the row flow_drc fails. Route violations 0.
- Where (the report database gives each marker's cell; a marker inside a cell counts once per
  variant of that cell, r0 and m0):
  - the top level, the design's own routing, 72: M1.S.2 (its name printed blank by the deck) 46,
    all where a V1 via's M1 pad lands on a pin of AND3x1 (33) or OR3x1 (13); M1.S.6 9, at
    OAI21x1 and AOI21x1 pins beside a V1 pad; V1.S.4 5, at HAxp5, NAND2x1 and OA22x2 pins; M4.S.5
    12 (parallel run of two M4 wires on adjacent tracks under 44 nm).
  - inside the kit's own cells, 23: DFFASRHQNx1 (LIG.SDT.S.8 2, V0.S.1 2, V1.S.4 4), TIEHIx1
    (LIG.LISD.S.7 8, V0.S.1 2), DFFHQx4 (LIG.S.4-5 2, V1.S.4 2), DFFLQx4 (V1.S.4 1). These are the
    kit's layouts; no setting of the flow reaches them, only not using the cells.
  - pdngen's via cells, 5: V2.M3.AUX.2 in VIA_VIA23_1_3_36_36 1, V4.M5.AUX.2 in VIA_VIA45_1_2_58_58
    2, V5.M6.AUX.2 in via5_6_120_288_1_2_58_322 2 (a via not as wide as the metal above it).
- Cause: the router's pin access on those cells' M1 pins leaves M1 pads closer than the deck's
  25 nm (M1.S.2) and 20 nm corner rule (M1.S.6), which the technology LEF's rules do not carry; the
  router has no rule for M4.S.5; the kit's cells and pdngen's via arrays carry their own.
- Fix, as run on 2026-12-21 (the logic of 642d7ed; flow/flow.tcl's settings, their reasons in
  flow/flow.tcl, flow/pdn.tcl and flow/make_tracks.tcl; runs 1 to 3 as benches/flow.tcl's header
  names them; markers before -> after):
  - AND3x1, OR3x1, OAI21x1, AOI21x1 in DONT_USE_CELLS (run 1 on): M1.S.2 46 -> 0, M1.S.6 9 -> 0 in
    runs 1 and 2; run 3 has one M1.S.2 (its name printed blank), where a V1 landing meets an
    AOI211x1 pin.
  - DFFHQx4 and DFFLQx4 in DONT_USE_CELLS (run 1 on): synthesis maps to DFFHQNx1 with an inverter
    and to DFFLQNx1 (cells 544.8 -> 525.7 um2). DFFHQNx1 carries the same two markers in its own
    layout (LIG.S.4-5, V1.S.4, 4 with its two variants), as do DFFHQNx2 and x3: the kit's cells each
    alone in a GDS under the deck (2026-12-21), every rising-edge flop marked, the falling-edge
    DFFLQNx1 to x3 and DFFLQx4 not. DFFLQx4's 1 marker is gone.
  - AO211x2 in DONT_USE_CELLS (run 3 on): it came in at run 1 with GATE.ACTIVE.S.4 in its own layout
    (1), which the kit's cells alone show too.
  - The power grid (flow/pdn.tcl, run 1 on): pdngen's via-cell markers 5 -> 0 (V4 one cut as wide as
    a 0.216 um M5 strap; one V2 and one V3 cut a via; no M6 straps). Run 1's first version, two V2
    cuts 0.180 um apart, took M3 tracks from the router (docs/failures/2026-12-21-flow-pdn-m3-landings.md).
  - M4's tracks (flow/make_tracks.tcl): every other one (runs 1, 2): M4.S.5 12 -> 0, but M4.S.3 6 and
    M4.S.4 2 (run 1), M4.S.3 4 (run 2), each between a wire's end and the grid's V4 landing on a
    rail, 42 nm from the nearest track; one track a cell row, in its middle (run 3): 0.
  - M5.S.5: 2 in run 1 (more wires on M5), 0 in run 2; every other M5 track (run 3): 0.
  - V5.M6.AUX.2 on the router's own VIA56: 1 in runs 1 and 2; signals to M5 (MAX_ROUTING_LAYER, run
    3): 0.
  - V1.S.4 at the top level (corner to corner under 27 nm between a V1 with a 5 nm M2 end cap and
    one without; the technology LEF gives the router V1's 18 nm spacing only): 5 -> 6 (run 1), 9
    (run 2), 9 (run 3), each two V1 cuts of the router's on diagonally adjacent M1 and M2 tracks
    (18 nm apart in x and y, 25.5 nm corner to corner). Mended since, with the M1.S.2 at
    AOI211x1, by a V1 spacing table in the flow's technology LEF and AOI211x1 in DONT_USE_CELLS
    (docs/failures/2026-12-21-flow-v1-diagonal-cuts.md): 0 at the top level from run 4 on.
  - Left, the kit's own layouts, 23 in runs 1 and 2, 22 in run 3 (each cell's two variants, r0
    and m0): DFFASRHQNx1 8 (LIG.SDT.S.8 2, V0.S.1 2, V1.S.4 4), TIEHIx1 10 (LIG.LISD.S.7 8, V0.S.1
    2), DFFHQNx1 4
    (LIG.S.4-5 2, V1.S.4 2), AO211x2 1 (GATE.ACTIVE.S.4, runs 1 and 2). DFFASRHQNx1 is the kit's only
    flop with an asynchronous clear and set (232 of them; TIEHIx1 ties the unused SETN high, 235),
    DFFHQNx1 every rising-edge flop: the logic's reset scheme stays, so these stay.
- Totals: 100 (2026-12-20) -> 40 (run 1) -> 37 (run 2) -> 32 (run 3: the kit's cells 22, V1.S.4 9,
  M1.S.2 1) -> 22 (runs 4 to 8: the kit's cells only). flow_drc still fails: the kit's 22 stay
  whatever the flow does.
- The deck's time, with CORE_UTILIZATION 40 -> 65 and PLACE_DENSITY 0.50 -> 0.72: the
  die 40.9 -> 32.4 um square, fill 3799 DECAP and 2852 FILLER cells -> 1615 and 2635 (run 1); the
  deck 36.2 -> 23.0, 23.7 and 22.7 CPU minutes (runs 1 to 3). Its two ACTIVE.LUP.1 lines 869 ->
  533 s, the V1.M1 enclosure rules 570 -> 291 s (run 2). Detailed routing did not get cheaper:
  24.2 -> 46.5, 24.8 and 36.5 CPU minutes, runs 1 and 3 each with a stubborn-tiles pass (16.2 and
  6.9 CPU minutes) for three or four violations left on M3 (run 1) and M2 (run 3).
- Not yet run on the layout: the V1.M1 enclosure rules' time is mostly the grid's own rail vias
  (pdngen puts a V1 every 36 nm along each M1 and M2 rail pair). On the grid alone, flat, without
  cells (2026-12-21), the deck took 12.9 s in all with a V1 every 1.08 um (`-cut_pitch {1.08 1.08}`
  on the M1-M2 connect) and 74 s on two of those rules alone with the full arrays (stopped there).
