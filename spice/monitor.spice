* monitor: the on-chip phase monitor (hand-written level above the leaf cells)
*
* Ports: ph0..ph7 lane0 lane1 sa0..sa3 sb0..sb3 en q sclk vdd vss (docs/blocks.md).
*
* Topology
*   taps      each lane enters the multiplexer through a phase_buf, the phases' own buffer (xt0: lane0
*             -> tap0, xt1: lane1 -> tap1), so that in8 and in9 carry a ring phase's edge: mon_mux's delay
*             grows with its input's edge time, and the lane's own output edge (pi_out's) is slower
*             than a phase's (20.7 / 15.4 ps rise / fall against 13.9 / 10.9 ps at ss): the lane read
*             late by about 0.4 ps (docs/failures/2026-12-20-mon-lane-edge.md). The monitor reads a
*             lane at its tap's output, as it reads a phase at phase_buf's output: the tap's delay
*             (and its own offsets, which its seven first-stage units average) is outside the
*             reading, a constant of the lane's phase at every code. Its load is a phase's: one
*             mon_mux input, phase_buf's own 2 fF wire and, since 2026-12-21, two dummy pi_mux
*             inputs (Ntl*: slvt inverters of nfin 2/2, the input inverter of pi_mux, each output on
*             {cwire}), the two lanes' inputs that a phase drives besides the monitor: with only
*             the mux and the wire on it the tap's edge was faster than a phase's and the lanes read
*             early (docs/failures/2026-12-20-mon-lane-edge.md). The taps and their loads switch
*             with the lanes, in mission mode too: the monitor's only power when parked.
*   mon_mux   a = in(sa3:0), b = in(sb3:0); in0..in7 = ph0..ph7, in8 = tap0, in9 = tap1; codes 10..13
*             alias (even: lane0, odd: lane1), 14 and 15 park a and b low (4'hF: no sweep running).
*             Two paths of identical devices and loads.
*   mon_xor   dual-rail XOR: y = a XOR b and its complement yb, crossing with mirrored timing.
*   mon_flop  StrongARM sense-amplifier flop on y - yb, clocked by sclk, two matched inverters on
*             each of its outputs and no latch on them (no memory of its last decision), then a hold
*             latch on the last inverter's output qf (transparent while sclk is high, holding while it
*             is low, on its own local inverted clock): q takes each decision shortly after sclk rises
*             and holds it until shortly after the next rise, so the counter's capture on sclk's
*             falling edge has about half a period of setup and half a period of hold, whatever the
*             sense amplifier's return to 0 after sclk falls (since 2026-12-20; before it q was 0
*             while sclk was low, 26 to 49 ps after the fall: a hold race).
*   mon_ring  free-running ring, en high runs it (en low holds sclk low); sclk also goes out to the
*             counter, which counts the ones of q over 2^16 clocks (in the logic, not here).
*   Reading: duty = ones / 2^16, phase difference = duty * T/2 for |t_b - t_a| between 0 and T/2; a sweep
*   picks pairs with |t_b - t_a| between T/8 and 3T/8 (every lane phase has such a ring phase), since the
*   XOR's pulses (or the gaps between them) shorter than about 20 ps are read short. A lone input
*   against a parked path (code 14 or 15 on the other select) reads its own high time h: ones / 2^16
*   = h / T; the sweep reads each lane and its two references so, and gives the lane's sampling
*   (rising) edge, MONEDGE = MONLANE + SL - (S0 + S4) / 2 (rtl/mon_sweep.sv), beside the mean of its
*   edges that the XOR's duty reads (MONLANE).
*   Ports yb (mon_xor) and db (mon_flop) are added to the leaf cells' interface; this level's ports are
*   unchanged. 459 transistors: the two taps 40 and their loads 8, mon_mux 310 (26 of them the park
*   logic, 80 the inverters of level 1's enable lines, a pair of lines for each input and path:
*   cells/mon_mux.sch), mon_xor 40, mon_flop 37, mon_ring 24; capacitors: wire loads and mon_ring's
*   five stage capacitors.
*   mon_mux gives each input's level-1 stage enable lines of its own, so that no input's edges reach
*   another's path through a shared select line: a lane, whose edges can fall anywhere against a ring
*   phase's, reading its mission code while the sweep reads the ring pairs, does not move them
*   (docs/failures/2026-12-24-mon-mux-shared-enable.md).
*
* Sizes: see each cell's schematic header.
*
* Measured now (the row's bench, benches/monitor_spec.tcl, with its deck p; by hand, 2026-12-24,
* `signoff sim signoff/guphi.toml monitor --corner C`: the bench's header): err_ps 0.830 / 0.941 /
* 0.665 ps at tt / ss / ff (each from a lane); the ring pairs 0.591 / 0.810 / 0.478 ps with the lanes
* at their samples' code phase and 0.572 / 0.799 / 0.529 ps with both lanes placed against each
* sample's worst pair; f_mon 0.9191 / 0.6009 / 1.3434 GHz; the supply 113 / 97 / 143 uW running, 50 /
* 47 / 60 uW parked.
* Measured before, on nominal devices and stand-in lanes (benches/monitor.tcl, then the signoff
* bench, a design aid since; `signoff sim signoff/guphi.toml monitor --corner C`, 2026-12-20, the
* circuit of ee19865, with the hold latch): err_ps 0.168 (tt), 0.407 (ss), 0.188 (ff), against 0.183, 0.416, 0.195 without it;
* f_mon 0.9191, 0.6009, 1.3434 GHz (unchanged); 365 devices in acc's deck; flop_memory_ps 0.005,
* 0.012, 0.008 (benches/monitor_spec.tcl's part thr, MON_BENCH=spec MON_PARTS="ring thr"); q's
* first change 24.2, 34.5, 17.9 ps after sclk rises, its settle 83.1, 120.8, 60.7 ps (far
* arrivals), no change while sclk is low (benches/monitor.tcl's part qwin, MON_PARTS="ring aper
* qwin"; docs/failures/2026-12-20-mon-q-capture-race.md).
* Measured before, on the flop of 21 devices, with benches/mon_accuracy.tcl (since renamed benches/monitor.tcl; plain ngspice; the reading is the duty of y - yb > 0 in the
* transient times T/2, the transient measurement is |t_b - t_a| at the mux inputs; see its header):
*   Runs of 2026-12-19, 07:55-08:29 UTC: tclsh benches/mon_accuracy.tcl -corner tt|ss|ff (one run each)
*   -parts "acc aper ring cin". A design check (plain ngspice, not a signoff bench;
*   the reading is the transient duty, not a count of 2^16 samples). Corners: tt 0.700 V 25 C,
*   ss 0.665 V 100 C, ff 0.735 V 0 C (rscale/cscale 1.0/1.0, 1.2/1.1, 0.8/0.9).
*   acc, max |reading - transient measurement| in ps (acc_*_err_max; adj_err_mean is a mean):
*   corner  err_max  spacing  spacing_swap  lane   lane_cal  codes10_15  adj_err_mean  q ok/bad
*   tt      0.258    0.116    0.131         0.153  0.266     0.147       -0.113        42/0
*   ss      0.448    0.169    0.160         0.170  0.448     0.190       -0.279        29/0
*   ff      0.235    0.192    0.189         0.183  0.251     0.164       -0.068        58/0
*           <--- flop (aper), ps --->  <----------- mon_ring (ring) ----------->      acc     acc
*   corner  t_rise  t_fall  offset  freq GHz power uW en low V  4GHz/f count ps power uW  mux ps
*   tt       10.68   10.84    0.15    0.9191    14.00    0.000  4.3522    0.002   82.199  24.821
*   ss       15.03   15.18    0.15    0.6009     9.36    0.000  6.6569    0.017   68.707  32.403
*   ff        8.40    8.40   -0.00    1.3434    21.10    0.000  2.9775    0.008  105.772  20.477
*   (en low V = ring_stopped_v; 4GHz/f = ring_ratio_4ghz; count ps = count_model_err_ps, a model of
*   the 2^16-sample count, no circuit; acc power = the monitor's supply after 1 ns; mux ps =
*   acc_mux_delay_ps; q ok/bad = acc_q_ok/acc_q_bad.) mux_cin_ff (cin), each of in0..in9:
*   tt 0.818 fF, ss 0.737-0.738 fF, ff 0.947 fF (mux_cin_spread_pct 0.07, 0.13, 0.06).
.subckt monitor ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 lane0 lane1 sa0 sa1 sa2 sa3 sb0 sb1 sb2 sb3 en q sclk vdd vss
xt0 lane0 tap0 vdd vss phase_buf
xt1 lane1 tap1 vdd vss phase_buf
* each tap's load as a phase's: the two lanes' pi_mux inputs that a phase drives besides mon_mux (pi_mux's
* input inverter, slvt nfin 2/2), as dummies whose outputs carry only their own wire
Ntl0an tl0a tap0 vss vss nmos_slvt l=20n nfin=2
Ntl0ap tl0a tap0 vdd vdd pmos_slvt l=20n nfin=2
Ctl0a tl0a vss {cwire}
Ntl0bn tl0b tap0 vss vss nmos_slvt l=20n nfin=2
Ntl0bp tl0b tap0 vdd vdd pmos_slvt l=20n nfin=2
Ctl0b tl0b vss {cwire}
Ntl1an tl1a tap1 vss vss nmos_slvt l=20n nfin=2
Ntl1ap tl1a tap1 vdd vdd pmos_slvt l=20n nfin=2
Ctl1a tl1a vss {cwire}
Ntl1bn tl1b tap1 vss vss nmos_slvt l=20n nfin=2
Ntl1bp tl1b tap1 vdd vdd pmos_slvt l=20n nfin=2
Ctl1b tl1b vss {cwire}
xmux ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 tap0 tap1 sa0 sa1 sa2 sa3 sb0 sb1 sb2 sb3 a b vdd vss mon_mux
xxor a b y yb vdd vss mon_xor
xflop y yb sclk q vdd vss mon_flop
xring en sclk vdd vss mon_ring
.ends monitor
