# xschem set-up for guphi: the stock device library (pins, labels, ideal R and C) and the
# project's own cells, among them its ASAP7 device symbols (asap7_nfet, asap7_pfet), which
# write N-prefixed BSIM-CMG instances: N<name> d g s b <model> l=<l> nfin=<nfin>.
set XSCHEM_LIBRARY_PATH {}
append XSCHEM_LIBRARY_PATH /usr/local/share/xschem/xschem_library/devices
append XSCHEM_LIBRARY_PATH :[file normalize [file dirname [info script]]]/cells
set netlist_type spice
