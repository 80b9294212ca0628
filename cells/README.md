# Leaf cells

One block a file: `NAME.sch` (xschem schematic) and `NAME.sym` (its symbol, pins in the port order
of `../docs/blocks.md`). `make netlists` writes `build/netlist/NAME.spice` from each schematic,
headless, with the project's `xschemrc`.

## How the schematics are drawn
- Devices are the project's ASAP7 symbols `asap7_nfet.sym` and `asap7_pfet.sym` (pins d g s b),
  which write BSIM-CMG instances `N<name> d g s b <model> l=<l> nfin=<nfin>`; instance names start
  with N. Models: nmos_/pmos_ lvt, rvt, slvt (the kit has no statistical models).
- Nets are joined by name: each device pin carries a `lab_pin.sym` label, and the ports are
  `ipin.sym`, `opin.sym` and `iopin.sym`, placed in port order.
- Every local net (every net but vdd and vss) carries its wire load: a `capa.sym` of value
  `{cwire}` to vss.
- Every resistor is `res.sym` with value `{R*rscale}` and every capacitor `capa.sym` with value
  `{C*cscale}` (ASAP7 has neither, so both are ideal and carry the corner's spread).
- The header (a text block at the top of the schematic) gives the topology, the operating point and
  the reason for each size.

## Where the schematics came from
The first drafts of these schematics were written from device lists by each designer's drafting
script (Tcl or Python, in their own run folders), which are not in the tree. From now on the
schematic files are the source, edited as schematics; the scripts are not kept up with them.
