# The loop's reference sideband lies under the spectrum's floor

- Seen: in the CI run of 1bc97cc spur_dbc (-75.4 dBc at tt) was the spectrum's floor: bins 34 to 46
  from the carrier read up to -74.6 dBc, while vc's ripple at fref through Kvco gives -93 to -94 dBc.
  With the drift of the edges taken off the time axis and a 4-term Blackman-Harris window
  (measure::spur_bound, 2026-12-20), the floor beside the sidebands still reads -72.1 dBc at tt and
  -78.8 dBc at ss, the sidebands -70.3 and -77.8 dBc, and vc's ripple gives -84.7 and -89.5 dBc
  (signoff sim signoff/guphi.toml loop --corner tt, ss; 2026-12-20).
- Cause: the floor is the simulation's own edge scatter (about 0.2 ps from the time step at
  chgtol = 1e-16, spread over the spectrum of the 320 edges of ph0 in a window), not leakage of the window
  or drift; no window or drift removal takes it off, and a 10 dB margin under a -85 dBc sideband
  would need edges good to about 0.01 ps.
- So: spur_dbc prints the floor, an upper bound, and says so ("at most the floor"), with
  spur_sideband_dbc, spur_floor_dbc and spur_vc_ripple_dbc (the check from vc's ripple) beside it
  (benches/loop.tcl). The row's limit (-33 dBc) is met by more than 35 dB either way.
