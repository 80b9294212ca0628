# guphi_ctrl.sdc: the control logic's constraints for the ASAP7 flow (flow/flow.tcl) and sign-off.
# Units are the kit's: ps and fF. Read from the project's root; sourced again after the clock tree
# (flow/post_cts.tcl sets ::clock_tree_built 1 first), so that the port budgets follow the built tree.
#
# Clocks, each at the fastest it can run:
#   clk_ref  562.5 MHz, the top of the reference's range (437.5 to 562.5 MHz): 1777.8 ps.
#   fb       the ring / 8. The ring's fastest is the fastest band's top at ff, 10.417 GHz (the vco
#            bench's f_high_ghz at ff, benches/vco.tcl's header): 1.302 GHz, 768 ps. In lock fb is
#            clk_ref's frequency; during the band search a band may run far above it.
#   mon_clk  mon_ring's free-running clock, fastest at ff: 1.343 GHz (the monitor bench's f_mon_ghz
#            at ff, benches/monitor.tcl's header): 744.6 ps, taken as 744 ps.
# The first -period below is the one the flow's synthesis reads as its target.
create_clock -name clk_ref -period 1777.8 [get_ports clk_ref]
create_clock -name fb -period 768 [get_ports fb]
create_clock -name mon_clk -period 744 [get_ports mon_clk]

# 5 % derate, early and late, on cells and nets (the kit's Liberty is a corner view, not a spread).
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# ---- Crossings, as the RTL synchronises them (rtl/guphi_ctrl.sv's header). Each keeps a bound on
# its data path without the clocks' latencies and drops the hold check, which between asynchronous
# clocks has no meaning.
# fb -> clk_ref: gray_cross's Gray count of fb's edges into sync2 on clk_ref, the watchdog's flag
# and fb_watch's pong (one bit, fb's copy of the ping) each into sync2 on clk_ref. One bit of the
# count changes at an fb edge; the bits' skew must stay below fb's shortest period, so that any
# sample is a count the source held.
set_max_delay 768 -ignore_clock_latency -from [get_clocks fb] -to [get_clocks clk_ref]
set_false_path -hold -from [get_clocks fb] -to [get_clocks clk_ref]
# clk_ref -> fb: the reference watchdog's ref_tog, one bit of clk_ref's 3-bit Gray count, into
# sync2 on fb (ref_watch), and fb_watch's ping (one bit, held until its echo returns) into sync2 on
# fb. Bound: fb's shortest period, below clk_ref's, so the Gray rule holds.
set_max_delay 768 -ignore_clock_latency -from [get_clocks clk_ref] -to [get_clocks fb]
set_false_path -hold -from [get_clocks clk_ref] -to [get_clocks fb]
# fb -> the ports lock and lol: each is a gate of lock detect's clk_ref flop and the watchdog's
# flag, a flop on fb, so the flag reaches the ports asynchronously to clk_ref (a loss of the
# reference while clk_ref is still). Bound: one clk_ref period from the flag's flop to the port,
# output budget included, so that a receiver on the reference sees a loss within one of its cycles.
set_max_delay 1777.8 -ignore_clock_latency -from [get_clocks fb] -to [get_ports {lock lol}]
set_false_path -hold -from [get_clocks fb] -to [get_ports {lock lol}]
# clk_ref -> mon_clk: clk_ref's cycles as a 3-bit Gray count and the request, a 2-bit Gray count,
# each into sync2 on mon_clk. Bound: mon_clk's shortest period, below clk_ref's, so the Gray
# rule (skew under the source's period) holds with room.
set_max_delay 744 -ignore_clock_latency -from [get_clocks clk_ref] -to [get_clocks mon_clk]
set_false_path -hold -from [get_clocks clk_ref] -to [get_clocks mon_clk]
# mon_clk -> clk_ref: the acknowledge (a 2-bit Gray count) into sync2 on clk_ref, and the count
# (ones, refs) that crosses as data held by the handshake: it is written before the acknowledge
# changes and read only after the acknowledge has passed clk_ref's two synchroniser flops. Bound: one clk_ref period, so the held
# data has settled before the synchronised ack can select it.
set_max_delay 1777.8 -ignore_clock_latency -from [get_clocks mon_clk] -to [get_clocks clk_ref]
set_false_path -hold -from [get_clocks mon_clk] -to [get_clocks clk_ref]

# ---- Ports. Drivers: an x2 buffer of the kit's at every input that is not a clock.
set inputs [get_ports {lane0_code* lane1_code* reg_addr* reg_wdata* reg_we}]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [concat $inputs [get_ports {rst_n mon_q}]]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [get_ports {clk_ref fb mon_clk}]

# Loads. vc_pre drives the vc_pre cell's pre net: the gates of Ninp and Ninn (2 + 2 fins), Nft
# (32), Nsn (48) and, since 2026-12-23, Ncn (24: the second transmission gate, onto C1's node vc1),
# 108 fins (the cell's schematic; preb's fins are driven by the cell's own inverter, not by this
# port). A fin's gate: 0.10 fF, from the kit: INVx1_ASAP7_75t_R's pin A, 0.62 fF in the TT NLDM
# Liberty, over its 3 + 3 fins (nmos_rvt and pmos_rvt nfin=3, the kit's cell netlist
# asap7sc7p5t_28_R.sp), so with the cell's own gate wiring. The bare device model gives less: 0.046
# fF a fin (BSIM-CMG, 7nm_TT, the gate charge of one nmos_lvt fin from 0 to 0.7 V with source and
# drain at 0, ngspice by hand, 2026-12-20). 108 x 0.10 = 10.8 fF, and 1 fF of wire: 11.8 fF (9.4 fF
# for the 84 fins before C1's switch).
set_load 11.8 [get_ports vc_pre]
# Every other output goes to one gate or a lane's retiming flop nearby (about 0.6 fF a D pin, the
# kit's Liberty) through a short wire: 2 fF; but en (set after, so that it overrides): it drives the
# bias cell's enable gates and, since 2026-12-23, ring_kick's (cells/ring_kick.sch): its PMOS Nkp
# (30 fins) and the inverter Nip/Nin (2 + 2), with the bias cell's few fins about 40 fins at 0.10
# fF, and 1 fF of wire: 5 fF.
set outputs [get_ports {en band* icp* l0_sel* l0_therm* l1_sel* l1_therm* mon_sa* mon_sb* mon_en
                        lock lol cal_fail reg_rdata*}]
set_load 2 $outputs
set_load 5 [get_ports en]

# Port budgets against clk_ref's mean arrival at its registers (/opt/signoff/sdc.tcl: '-clock
# clk_ref' before the tree, a reference pin after it). The lane codes and the register port come
# from clk_ref's registers beside the block: at most 600 ps (a third of the period) and at least 30
# ps after clk_ref's mean arrival. The outputs leave 600 ps to their receivers (-max) and must not
# change before the mean arrival (-min 0).
# The block's rising-edge registers are the kit's falling-edge flop on an inverted clock (the
# rising-edge flops carry markers of the deck in their own layout: flow/flow.tcl's DONT_USE_CELLS),
# so clk_ref reaches them inverted; the band and pump-code registers take clk_ref's falling edge on
# the clock itself (rtl/guphi_ctrl.sv), so clk_ref reaches them upright, and at_mean_arrival takes
# its reference pin among them, the one nearest the mean arrival of every register at each corner.
# (mean_clock_arrival, the number instead, gives one value for both corners of a session; taken as
# the tighter corner's for each check, slow 174 ps and fast 85 ps on the layout of 2026-12-22, it
# held the fast corner's outputs 89 ps past their own tree and the flow put 443 hold buffers on them.)
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk_ref]
set_input_delay {*}$outside -max 600 $inputs
set_input_delay {*}$outside -min 30 $inputs
set_output_delay {*}$outside -max 600 [concat $outputs [get_ports vc_pre]]
set_output_delay {*}$outside -min 0 [concat $outputs [get_ports vc_pre]]

# rst_n is asynchronous: it is the data of the three domains' reset synchronisers (sync2 with
# d = rst_n, no reset of their own), whose output resets each domain's registers synchronously, and
# it forces every output to its reset value through one gate (guphi_ctrl's end). It has no
# launching clock: its delay is 0 at the port (given on clk_ref, without a reference pin, so that
# no clock latency is added to it), and its bound from the port to every register and output it
# reaches is one mon_clk period, latencies aside (the three domains see a reset edge within one of
# the fastest clock's cycles of each other; an output takes the forced value within that bound less
# its output delay). Its hold checks are dropped: each synchroniser's first flop may take a change
# one cycle late, which costs one cycle of latency, not a wrong state, and the forced outputs have
# no capturing clock of their own.
set_input_delay -clock clk_ref 0 [get_ports rst_n]
set_max_delay 744 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
# To the outputs it forces, the same bound on its own path: 744 ps from the port to the output pin,
# the outputs' 600 ps of output delay on top (a max_delay to an output counts the output delay in
# the path; this one, from and to, takes precedence over the one above for these paths).
set_max_delay [expr {744 + 600}] -ignore_clock_latency -from [get_ports rst_n] -to [concat $outputs [get_ports vc_pre]]

# mon_q: the monitor flop's decision, launched by mon_clk's rising edge at the monitor flop (the
# clock at the port, before this block's tree) and taken by mon_count on mon_clk's falling edge.
# Its window about the clock at the port, so that the flow times it against the real tree (no
# reference pin). From the monitor's flop with its hold latch (mon_flop of 37 devices), measured on
# transistors at sclk (the monitor bench's part qwin, `MON_PARTS="ring aper qwin" signoff sim
# signoff/guphi.toml monitor --corner C`, 2026-12-20, tt, ss and ff; spice/monitor.spice's header):
# after sclk rises q first changes 24.2 ps (tt) / 34.5 ps (ss) / 17.9 ps (ff) and settles by 83.1 /
# 120.8 / 60.7 ps (far arrivals), or by 130.9 / 158.0 ps at tt / ss when its input arrives within
# 0.4 to 3 ps of the sampling instant; after sclk falls q holds (at most 2.7 mV of excursion) until
# the next rise. So one launch, the rising edge: -max the latest settle, 158 ps (ss, the near
# arrival; ff is faster); -min the earliest change, 0 here, below every corner's (17.9 ps at ff,
# the least), which leaves the hold check that much room (the check against the fall has half a
# period of room: at 744 ps, 372 ps). The fall launches nothing: q does not return to 0 after it,
# so no -clock_fall delay.
set_input_delay -clock mon_clk -max 158 [get_ports mon_q]
set_input_delay -clock mon_clk -min 0 [get_ports mon_q]
