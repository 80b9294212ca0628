# make_tracks.tcl: the flow's routing tracks (MAKE_TRACKS, flow/flow.tcl): the platform's
# (platforms/asap7/openRoad/make_tracks.tcl) with fewer M4 and M5 tracks, against markers of the
# platform's KLayout deck for which the technology LEF gives the router no rule:
#   - M4.S.5 (two M4 on adjacent tracks, 24 nm apart, side by side for less than 44 nm): in the
#     build of 2026-12-20 12 edges, each where the router's line-end patch on one track ended 1 nm
#     past the start of a via's M4 landing on the next;
#   - M4.S.3 and M4.S.4 (tip to tip under 40 nm between M4 shapes on adjacent tracks; the deck
#     grows each shape by 48 nm across its length to find them, so it takes any two M4 under 96 nm
#     apart): with every other track (0.096 um, 2026-12-21) 8 edges, each between a signal wire's
#     end and the M4 landing of the power grid's V4 (flow/pdn.tcl), which lies on a cell row's rail
#     (y a multiple of 0.27 um), off M4's tracks, 42 nm from the nearest one.
# So M4 has one track a cell row, in the row's middle: four tracks every 1.08 um (four rows, 45
# times the deck's 24 nm grid for M4's edges, M4.AUX.1), at 0.132, 0.396, 0.684 and 0.948 um,
# each on that grid (0.012 + 0.024 k) and 0.126 to 0.144 um from both rails, so no two M4 shapes,
# wire or landing, are within 96 nm. M4 carried 2 % of the global router's demand in the build of
# 2026-12-20 (880 of 43520) and 7 % with every other track (840 of 11785), so a track a row leaves
# room.
#   - M5.S.5, the same rule on M5: 2 edges with every other M4 track, where more wires took M5;
#     M5 has every other track (0.096 um), so two M5 wires are at least 72 nm apart.
make_tracks Pad -x_offset 0.116 -x_pitch 0.080 -y_offset 0.116 -y_pitch 0.080
make_tracks M9 -x_offset 0.116 -x_pitch 0.080 -y_offset 0.116 -y_pitch 0.080
make_tracks M8 -x_offset 0.116 -x_pitch 0.080 -y_offset 0.116 -y_pitch 0.080
make_tracks M7 -x_offset 0.016 -x_pitch 0.064 -y_offset 0.016 -y_pitch 0.064
make_tracks M6 -x_offset 0.012 -x_pitch 0.048 -y_offset 0.016 -y_pitch 0.064
make_tracks M5 -x_offset 0.012 -x_pitch 0.096 -y_offset 0.012 -y_pitch 0.048
make_tracks M4 -x_offset 0.009 -x_pitch 0.036 -y_offset 0.132 -y_pitch 1.080
make_tracks M4 -x_offset 0.009 -x_pitch 0.036 -y_offset 0.396 -y_pitch 1.080
make_tracks M4 -x_offset 0.009 -x_pitch 0.036 -y_offset 0.684 -y_pitch 1.080
make_tracks M4 -x_offset 0.009 -x_pitch 0.036 -y_offset 0.948 -y_pitch 1.080
make_tracks M3 -x_offset 0.009 -x_pitch 0.036 -y_offset 0.009 -y_pitch 0.036

make_tracks M2 -x_offset 0.009 -x_pitch 0.036 -y_offset 0.045 -y_pitch 0.270
make_tracks M2 -x_offset 0.009 -x_pitch 0.036 -y_offset 0.081 -y_pitch 0.270
make_tracks M2 -x_offset 0.009 -x_pitch 0.036 -y_offset 0.117 -y_pitch 0.270
make_tracks M2 -x_offset 0.009 -x_pitch 0.036 -y_offset 0.153 -y_pitch 0.270
make_tracks M2 -x_offset 0.009 -x_pitch 0.036 -y_offset 0.189 -y_pitch 0.270
make_tracks M2 -x_offset 0.009 -x_pitch 0.036 -y_offset 0.225 -y_pitch 0.270
make_tracks M2 -x_offset 0.009 -x_pitch 0.036 -y_offset 0.270 -y_pitch 0.270

make_tracks M1 -x_offset 0.009 -x_pitch 0.036 -y_offset 0.009 -y_pitch 0.036
