# pdn.tcl: the flow's power grid (PDN_TCL, flow/flow.tcl): the platform's own strategy for a block
# without macros (platforms/asap7/openRoad/pdn/grid_strategy-M1-M2-M5-M6.tcl: followpin rails on
# M1 and M2, straps on M5 and M6, pins on M6), changed in three places so that pdngen's via stacks
# pass the platform's KLayout deck (asap7.lydrc), whose rules V2.M3.AUX.2, V4.M5.AUX.2 and
# V5.M6.AUX.2 want each cut to share at least one edge with the metal above it:
#   - M5 straps 0.216 um wide (0.12 in the platform's): the technology LEF's via rule for that
#     width (M5_M4widePWR0p864) makes V4 one cut as wide as the strap. With 0.12 um straps pdngen
#     placed two 24 nm cuts inside the strap, neither flush with it (V4.M5.AUX.2). 0.216 um is
#     nine times M5's least width (the deck's M5.W.3 forbids even multiples).
#   - one cut a via in the M2-M5 stack (-max_rows 1 -max_columns 1): V2 and V3 are then the
#     technology LEF's own single vias (VIA23, VIA34), whose M3 is as wide as the cut, so V2 lies
#     on M3's edges; at the platform's setting pdngen placed three V2 cuts on a 90 nm M3 landing,
#     the middle one on no edge (V2.M3.AUX.2), and under a 0.216 um strap six, on a 198 nm landing
#     that also took five or six M3 tracks from the router at every crossing of rail and strap.
#   - no M6 straps, and the grid's pins on M5: the deck's V5.M6.AUX.2 looks for the cut's edge on
#     M6's vertical edges, while the platform's M6 is horizontal (technology LEF: M6 DIRECTION
#     HORIZONTAL), so every V5 under an M6 strap is marked (both of pdngen's via5_6 arrays were,
#     at 0.12 and at 0.216 um). The block's grid ends at M5; the level above connects to its M5
#     straps.
# Checked on the grid alone (pdngen on a floorplan of 2026-12-21, the grid's shapes without cells
# written flat to a GDS and the platform's deck run on it as flow.tcl runs it): the platform's
# strategy 959, 1918 and 196 markers (V2.M3.AUX.2, V4.M5.AUX.2, V5.M6.AUX.2), this one none.
# And one change for the deck's time, not its markers:
#   - the rails' V1 cuts 1.08 um apart (-cut_pitch on the M1-M2 connect, 20 cell sites): at
#     pdngen's default a V1 every 36 nm along each M1-M2 rail pair, the bulk of what the deck's
#     V1.M1 enclosure rules read (about 100 s each, most of 291 s in a build of 2026-12-21); a
#     cell's rail current now runs at most 0.54 um along M1 to a cut (not checked for IR drop).
#     Tried on a copy of the build of 2026-12-21 (`tclsh flow/flow.tcl`, the settings otherwise
#     as then): the same routing (route violations 0), slacks and 32 markers, the deck 17.7 CPU
#     minutes instead of 22.7 (15.0 minutes of wall), those rules about 1 s each; detailed
#     routing 33.2 CPU minutes against 36.5.
####################################
# global connections
####################################
add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {^VDD$} -power
add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {^VDDPE$}
add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {^VDDCE$}
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {^VSS$} -ground
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {^VSSE$}
global_connect
####################################
# voltage domains
####################################
set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}
####################################
# standard cell grid
####################################
define_pdn_grid -name {top} -voltage_domains {CORE} -pins {M5}
add_pdn_stripe -grid {top} -layer {M1} -width {0.018} -pitch {0.54} -offset {0} -followpins
add_pdn_stripe -grid {top} -layer {M2} -width {0.018} -pitch {0.54} -offset {0} -followpins
add_pdn_stripe -grid {top} -layer {M5} -width {0.216} -spacing {0.072} -pitch {5.4} -offset {0.300}
add_pdn_connect -grid {top} -layers {M1 M2} -cut_pitch {1.08 1.08}
add_pdn_connect -grid {top} -layers {M2 M5} -max_rows 1 -max_columns 1
