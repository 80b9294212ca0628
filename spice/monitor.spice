* monitor: the phase monitor (draft)
.subckt monitor ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 lane0 lane1 sa0 sa1 sa2 sa3 sb0 sb1 sb2 sb3 en q sclk vdd vss
xmux ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 lane0 lane1 sa0 sa1 sa2 sa3 sb0 sb1 sb2 sb3 a b vdd vss mon_mux
xxor a b y yb vdd vss mon_xor
xflop y yb sclk q vdd vss mon_flop
xring en sclk vdd vss mon_ring
.ends monitor
