# The power grid's first mend took M3 from the router: 46.5 CPU minutes of detailed routing

- Seen (`signoff sim signoff/guphi.toml flow --out build/signoff/flow1`, 2026-12-21, the logic of
  642d7ed; flow/flow.tcl with the cells' DONT_USE list, M4's every other track, CORE_UTILIZATION 65,
  PLACE_DENSITY 0.72, and a first flow/pdn.tcl: M5 straps 0.216 um wide, M6 dropped, and the M2-M5
  connect's `-cut_pitch {0.180 0.180}`): the detailed router went 721, 89, 47, 3, 3 and stopped at
  3 (two shorts and a spacing, all on M3) until a stubborn-tiles pass cleared them: six passes,
  5_2_route 46.5 CPU minutes (2732 s user, 60 s system; 17.2 minutes of wall on three threads),
  against 24.2 at 40 % with the platform's grid (2026-12-20).
- Cause: under a 0.216 um strap pdngen gave each V2 an M3 landing of 198 nm across M3's vertical
  tracks (two cuts 0.180 um apart, M3 as wide as the pair); at every crossing of a rail and a
  strap that took five or six M3 tracks from the router (the global router's M3 resources: 34111,
  against 36366 with one-cut vias), where the cells under the strap have their pins.
- Fix: one cut a via in the stack (`-max_rows 1 -max_columns 1`): V2 and V3 are the technology
  LEF's own single vias, whose M3 is 18 nm wide, as wide as the cut, so V2 still lies on M3's edges
  (the deck's V2.M3.AUX.2). Checked on the grid alone with the deck (no marker) and in the run of
  flow/flow.tcl that followed (benches/flow.tcl's header): 775, 61, 51, 0 in four passes, 24.8
  CPU minutes.
