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
- Fix, proposed and not yet run: DONT_USE_CELLS += AND3x1, OR3x1, OAI21x1, AOI21x1 (synthesis
  then maps that logic to other cells, AND3x2 and OR3x2 among them), aimed at the 55 top-level
  markers at those cells' pins;
  -cut_pitch on the M2-M5 and M5-M6 connects of a project PDN script for the via cells; the kit
  cells' own markers stay the kit's. Each needs a run from synthesis (about 20 minutes) and the
  deck (about 36 CPU minutes).
