# cp: compliance window too narrow at the slow corner

What failed: the first charge pump (2 fins a unit in its mirror stacks, transmission-gate switches of
6 fins) met the 0.20-0.45 V window at tt (0.145-0.505 V at code 7) but not at ss (0.665 V, 100 C):
0.17-0.42 V at code 7 and 0.195-0.39 V at code 15 (benches/cp_window.tcl, 15 uA ideal into ibias). The
up current fell first at high out (the PMOS stack and switch left too little of the 0.215 V between out
and vdd), the down current at low out.

Cause: at about 1.9 uA a fin the mirror devices needed more than 0.2 V to stay saturated at 100 C, and
the 6-fin switches dropped most of the rest at 60 uA.

Fix: 4 fins a unit (half the current density, weak inversion) and 12-fin switches. ss window now
0.14-0.485 V at code 7 and 0.155-0.465 V at code 15; tt and ff wider (see the header of cells/cp.sch).
