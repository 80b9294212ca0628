# model_ss: the model bench's inputs of one run at ss

kvco.csv, preset.csv and pump.csv are written by benches/model.tcl (its run folder) in the run
`signoff sim signoff/guphi.toml model --corner ss --out build/model_ss`, 2026-12-22, commit 9126599:
the preset 0.309993 V, bands 1-5 on the 1/30 V grid about it (bands 2-4 with more levels where the
band search leaves them in use), the pump's current by code. band_table.svh is rtl/band_table.svh
of that commit (written by model/band_table.py; its first lines say how). tests/model_test.py
(RealSs) reads them: that run's bw_min_mhz 5.89187 (band 2, count 68, 4.1877 GHz, R1 x 0.8,
C x 1.1), bw_max_mhz 12.6578, peaking_db 1.78254, the lock case band 3 count 64. Since
2026-12-23 the model takes each case's up and down currents at its own lock vc (pump_vc.csv, not
in that run): the test lets pump.csv's currents at 0.325 V stand for every case's vc and takes
both, which reads bw_min_mhz 5.85409 (the same case, the down current), bw_max_mhz 12.7218 (the
up current) and peaking_db 1.79023.
