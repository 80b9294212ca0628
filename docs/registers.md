# guphi_ctrl: registers and start-up sequence

guphi_ctrl (rtl/guphi_ctrl.sv) is guphi's control logic in SystemVerilog. This page gives its
register map and its start-up sequence. The numbers of the sequence are the `localparam int`s of
rtl/guphi_pkg.sv, in reference cycles; the package's header says why each is what it is.

## The register port

`reg_addr[4:0]`, `reg_wdata[15:0]`, `reg_we`, `reg_rdata[15:0]`, all on clk_ref. A write takes
`reg_addr` and `reg_wdata` at the clk_ref rising edge where `reg_we` is high. A read is registered:
`reg_rdata` gives the register at `reg_addr` one clk_ref cycle later. Read-only registers ignore
writes, and CTRL reads 0 (every other address is in the map). The register block
leaves reset two clk_ref edges after rst_n rises (its reset synchroniser), so a write in those two
cycles is lost.

The reset column gives each register's value in reset and, where the start-up sequence moves it,
from the first clk_ref cycle after the release. "none" marks a result register whose flops have no
reset: it holds no defined value until the event named (the band search's or the sweep's end);
software reads it only after that event's status bit.

## Register map

| addr | name | access | reset | field | meaning |
|---|---|---|---|---|---|
| 0x00 | CTRL | W (reads 0) | 0 | [0] RESTART | write 1: start the sequence again from the power-up wait (en stays high), as from reset: a band search under way stops, the wait runs on band 8 from its first cycle, cal_done reads 0 until the new search ends (CALCOUNT keeps the last count; cal_fail, RING.ring_dead, lol and ref_loss stay held); RING.kicks is cleared; from state 4 (a kick) en rises at once, from state 5 (the ring dead) the sequence runs again |
| | | | | [1] SWEEP | write 1: start a monitor sweep (eighteen readings, twelve results) |
| | | | | [2] LOL_CLR | write 1: clear lol |
| | | | | [3] FAIL_CLR | write 1: clear cal_fail and RING.ring_dead |
| | | | | [4] CODES | write 1: start a sweep over codes (the pairs, then each lane of MONSTEP.lanes through the codes of MONSPAN and MONSTEP; below); with SWEEP in the same write a sweep runs; ignored while a sweep runs |
| | | | | [5] CODE_ACK | write 1: the code reading in MONCODE and MONCIDX is taken; the sweep over codes goes on |
| 0x01 | STATUS | R | 0 in reset, 0x0700 from the first cycle after (the power-up wait: en, vc_pre, state 1) | [0] lock | lock detect's lock (the lock output while clk_ref runs) |
| | | | | [1] lol | loss of lock, held until LOL_CLR: a slip of more than LOL_TOL, or the reference lost |
| | | | | [2] cal_fail | the last band search found no band within its tolerance, or the ring did not run after RING_RETRIES kicks (RING.ring_dead set too), held until FAIL_CLR |
| | | | | [3] cal_done | the last band search has ended |
| | | | | [4] search_busy | a band search is running |
| | | | | [5] sweep_busy | a monitor sweep is running |
| | | | | [6] sweep_done | the last sweep has ended (its results are in 0x10..0x1b) |
| | | | | [7] mon_err | the last sweep ended because a reading was not answered (mon_clk not running) |
| | | | | [8] vc_pre | the vc_pre output |
| | | | | [9] en | the en output |
| | | | | [12:10] state | start-up sequence: 0 off (in reset), 1 power-up wait, 2 band search, 3 loop free, 4 kick (fb dead: en low), 5 ring dead (the sequence stopped) |
| | | | | [13] ref_loss | the reference stopped (the watchdog below) since the last LOL_CLR; lol is set with it |
| | | | | [14] cfg_refused | a write of the monitor's configuration (MONCFG, MONSPAN, MONSTEP) was refused because a sweep ran (below: the configuration during a sweep); cleared when the next sweep starts |
| | | | | [15] code_ready | a sweep over codes waits with a reading in MONCODE and MONCIDX until CODE_ACK |
| 0x02 | BAND | R | 0x0008 in reset (band 8, icp 0), 0x0048 from the first cycle after (icp = TABLE[8] = 4) | [3:0] band, [7:4] icp | the band and pump code outputs |
| 0x03 | CALCOUNT | R | none until the first search ends (cal_done) | [7:0] | the chosen band's count of fb edges over BAND_COUNT_CYCLES (64 is 8 fref exactly) |
| 0x04 | OVERRIDE | RW | 0 | [3:0] band, [4] band_en | band_en 1: the band output is [3:0], not the search's choice, while the loop is free (state 3); in the power-up wait and the band search the band is the sequence's (8, then each trial's), so a write there is held and takes effect at the loop's release |
| | | | | [11:8] icp, [12] icp_en | icp_en 1: the pump code output is [11:8], not the table's code, also only in state 3 |
| 0x05 | MONCFG | RW (refused while a sweep runs) | 0x0200 | [6:0] code | the code the sweep sets on a lane while it reads that lane (the lane moves there one code a reference cycle, and the sweep reads it only once it has arrived: Lane codes, below) |
| | | | | [10:8] off | a lane's first reference r0 = (code[6:4] + off) mod 8: the ring phase that the lane leads by T/8 to 3T/8, best T/4 (the second is r0 + 4) |
| | | | | [12] force | 1: mon_en high outside a sweep (mon_ring runs) |
| 0x06 | MONMEAN | R | none until the first sweep ends (sweep_done) | [15:0] | mean of the eight pair readings (sum / 8, truncated): the value spacing is reported against |
| 0x07 | TABLE0 | RW | BAND_ICP[3:0] | [4b+3:4b] | pump code of band b, b = 0..3 |
| 0x08 | TABLE1 | RW | BAND_ICP[7:4] | [4(b-4)+3:4(b-4)] | bands 4..7 |
| 0x09 | TABLE2 | RW | BAND_ICP[11:8] | | bands 8..11 |
| 0x0a | TABLE3 | RW | BAND_ICP[15:12] | | bands 12..15 |
| 0x0b | MONNEAR | R | none until the first sweep ends | [11:0] | bit k: result k (0x10 + k) is not a reading: a count of it (for MONLANE, of either of its lane's readings R0 and R1; for MONEDGE, of any of its lane's five readings) ran with mon_ring near a ratio p/q, q <= 12, to the phases' half period (the monitor sweep's ratio check); cleared at a sweep's start |
| 0x0c | MONRATIO | R | none until the first sweep ends | [15:0] | the reference cycles over the last count's 2^16 samples: 4096 T_mon / (T/2) with the loop locked (T_ref = 8 T) |
| 0x0d | MONSPAN | RW (refused while a sweep runs) | 0x7f00 | [6:0] first, [14:8] count | a sweep over codes reads codes first + i stride (mod 128), i = 0..count: count + 1 codes (0x7f00: all 128 from 0) |
| 0x0e | MONSTEP | RW (refused while a sweep runs) | 0x0301 | [6:0] stride | the step from code to code (1: every code; 0 reads one code count + 1 times) |
| | | | | [9:8] lanes | bit l: the sweep over codes steps lane l (lane 0 first); 0: the pairs only |
| | | | | [15:12] xsel | which extreme MONX shows: [15] lane, [14:13] 0 the largest step, 1 the largest deviation, 2 the least deviation (3 reads 0), [12] 0 its value, 1 its code |
| 0x0f | MONCODE | R | none until the first reading of a sweep over codes | [15:0] | the reading handed out (valid while STATUS.code_ready): its code's deviation from the line through the lane's first code, two's complement, in counts of T/131072 (positive: the lane's edge later than the line; 1024 counts a code), saturated to +-32767 |
| 0x10..0x17 | MONPAIR0..7 | R | none until the first sweep ends | [15:0] | reading k: ones of mon_q over 2^16 samples with a = ph(k), b = ph(k+1 mod 8) |
| 0x18 | MONLANE0 | R | none until the first sweep ends | [15:0] | lane 0 at MONCFG.code: its lead on r0 = ph((code[6:4] + off) mod 8), the mean of its readings against r0 and r0 + 4, each referred to r0 by the ring's nominal spacing (below: a lane's two references); not taken against MONMEAN. As every XOR reading, the mean of the rising and falling edges' leads |
| 0x19 | MONLANE1 | R | none until the first sweep ends | [15:0] | lane 1, the same |
| 0x1a | MONEDGE0 | R | none until the first sweep ends | [15:0] | lane 0 at MONCFG.code: the time by which its rising edge (the edge its samplers take) precedes the mean of the rising edges of r0 and r0 + 4 less T/2: MONLANE0 + SL - (S0 + S4) / 2, saturated to 0..65535, from the high times of the lane, r0 and r0 + 4, each read against mon_mux's park code (below: a lane's sampling edge); the same scale as MONLANE |
| 0x1b | MONEDGE1 | R | none until the first sweep ends | [15:0] | lane 1, the same |
| 0x1c | MONCIDX | R | [15] 0, the rest none until a sweep over codes | [6:0] code, [8] lane, [9] near, [15] ready | the reading in MONCODE: its code and lane, near (a count of it ran near a small ratio: the ratio check), ready (= STATUS.code_ready) |
| 0x1d | MONX | R | none until a sweep over codes has read the lane | [15:0] | the extreme MONSTEP.xsel names: its value (two's complement counts, as MONCODE; a step is the change of deviation from the code read before, the step less stride T/128) or its code ([6:0]) |
| 0x1e | RING | R | 0 | [0] ring_dead | fb was still dead after RING_RETRIES = 2 kicks: the sequence stopped in state 5 with cal_fail; held until FAIL_CLR (a restart keeps it) |
| | | | | [1] fb_quiet | fb's watchdog: no round trip of its handshake through fb for FB_QUIET_CYCLES = 32 reference cycles (the ring not running) |
| | | | | [3:2] kicks | the kicks (en low for KICK_CYCLES) since the last reset or restart, 0 to 2 |
| 0x1f | ID | R | 0x6701 | [15:0] | a constant |

The pump code follows the band and the band search's final count (CALCOUNT, n): once the search
is done and the band is its own (no OVERRIDE.band_en, no restart since),

| count | icp |
|---|---|
| n >= ICP_N_FAST (67) | BAND_ICP_FAST[band], a constant |
| ICP_N_SLOW < n < ICP_N_FAST (65, 66) | TABLE[band] (the registers TABLE0..3) |
| n <= ICP_N_SLOW (64) | BAND_ICP_SLOW[band], a constant |

and icp = TABLE[band] in the power-up wait, through the search's trials, with OVERRIDE.band_en and
after a restart until the next search ends; OVERRIDE.icp_en overrides all (state 3). A band chosen
with its count well above 64 runs faster than 8 fref at the preset, so the loop settles below the
preset, where the ring's slope differs (one well below 64: above it); the columns keep the loop's
bandwidth within 6-15 MHz and its peaking under 2 dB there. The two constant columns, the bounds and
the table's reset values (BAND_ICP, the middle column) are rtl/band_table.svh's, which the
phase-domain model's generator (model/band_table.py, its header has the rule) writes from the
ring's dense tuning at tt, ss and ff, at the specified wire load and with it doubled, and vc_pre's
preset at each corner: every band and count the search can end with for 3.5-4.5 GHz, the local
slope where it locks, the five filters, the gain x 0.97 and 1.03 (the closed form's least margin
4.9 %, bw_min 6.30 MHz at tt with the wire doubled, band 5, count 67; the file's header gives each
cell). Taken from the specified load alone, the table left band 1, which only ss with the wire
doubled uses, at the single-column rule's code 2, and the model read 3.50 MHz there. No register was added for it: the count reads in CALCOUNT, the code
in BAND; software that writes TABLE sets the middle column only, and OVERRIDE.icp sets any code.

A reading is a duty ratio: for two clocks of period T apart by dt (0 <= dt <= T/2), the XOR is high
2 dt of each period, so ones / 65536 = 2 dt / T, and dt = reading x T / 131072; an ideal adjacent
pair (dt = T/8) reads 16384, and one count is T / 131072 (0.0019 ps at 4 GHz). The count is 17 bits
inside (0 to 65536) and reads 65535 when the XOR was high at every sample. The monitor reads well
for dt between T/8 and 3T/8 (the monitor's header), which MONCFG.off serves for the lanes.

## Start-up sequence

1. **Reset** (rst_n low, asynchronous): en low (bias, pump and ring off), vc_pre low, band 8, icp
   0, every output at its reset value. The clk_ref and fb domains leave reset two of their own
   edges after rst_n rises. mon_clk runs only while mon_en is high (mon_ring holds it low
   otherwise), so the monitor's counter domain takes no reset from rst_n: the sweep resets it at
   each start, with mon_clk running (Monitor sweep, below).
2. **Power-up wait** (state 1), STARTUP_CYCLES = 192 cycles (384 ns at 500 MHz): en goes high and
   vc_pre goes high at once, so bias, ring and the control voltage's preset settle (from a cold
   chip, vc and C1's node at 0 V, vc_pre brings both within 0.5 mV of its reference in at most
   251 ns: cells/vc_pre.sch). The band is 8 throughout (icp
   its table code): the band search's first trial, so the first count is of a ring already settled
   on its band and preset, and a ring at 2.5 to 4.9 GHz over the corners (pll_tuning.svh's
   mid-window frequencies), inside the range where the divider was checked (up to 8.6 GHz,
   cells/tspc_div2.sch) and drawing less than the fastest band, which runs at 9.6 GHz at ff: band 0
   is the one band not safe to start the divider on.
   From the wait's cycle FB_HOLD_CYCLES + WATCH_MASK_CYCLES = 168 (counted from 0: its 169th) the
   sequence needs fb running: step 6 (Ring not running) when it is not.
3. **Band search** (state 2), vc_pre still high, so each band runs at the mid-window control
   voltage. A trial sets the band, waits BAND_SETTLE_CYCLES = 16 cycles, then counts fb's rising
   edges over BAND_COUNT_CYCLES = 64 reference cycles (a count of 64 is 8 fref exactly; one count is
   1.6 %). A successive approximation over the band code's four bits, highest first (four trials),
   finds the slowest band whose count is at least 64 and, in the same trials, the count of the next
   slower band; of the two, the band whose count is nearer 64 is chosen (a tie takes the faster). If
   all four trials were slow, a fifth trial counts band 0 (BAND_TRIALS = 5 at most). The chosen
   band's pump code comes from the table. If the chosen band's count is more than CAL_TOL_COUNTS = 5
   (7.8 %) from 64, no band reaches 8 fref (or fb does not run): cal_fail is set and held until
   FAIL_CLR. The search always ends: every trial has a fixed length. fb dead in a trial: step 6.
4. **Loop free** (state 3): vc_pre goes low and the loop pulls in on the chosen band (also after a
   flagged search, with the nearest band), or on OVERRIDE's band and pump code where those are
   enabled: the override applies in this state only. Lock detect compares the count of fb edges with the count
   of reference cycles: over LOCK_WINDOWS = 6 windows of LOCK_WINDOW_CYCLES = 32 cycles in a row
   (192 cycles) their difference may move by at most one; then lock goes high. While locked, a
   drift of the difference by more than two fb cycles (a cycle slip) drops lock and sets lol, which
   stays high until LOL_CLR even when the loop locks again.
5. **Reference lost** (any state from the power-up wait's cycle 168 on): every flop of the sequence and of lock detect runs on clk_ref,
   so a reference that stops would freeze lock high. A watchdog on fb (ref_watch, 9 flops, and a
   2-flop synchroniser back) sees clk_ref through one bit of a 3-bit Gray count of it that changes
   every second reference cycle; 32 fb cycles without a change (about 70 ns at lock) set its flag, which takes
   the lock output low and the lol output high at once (each output is a gate of lock detect's flop
   and the flag). When the reference runs again, lock detect takes the flag through a synchroniser
   within two reference cycles, in whichever state the sequence is: lol and STATUS.ref_loss are set
   and held until LOL_CLR, lock is low and the acquisition starts over; the flag itself falls after
   four changes (8 reference cycles). In the power-up wait the stop only lengthens the wait (its
   timer is still while clk_ref is). In the band search the ring ran on through the stop, so the
   trial under way counted fb edges over a window longer than 64 reference cycles: while the flag
   is high the search starts again from its first trial (band 8), and its first count begins after
   the flag falls, so no count that saw the stop is taken (at most four trials more, 324 cycles). A
   stop shorter than 32 fb cycles (about 64 ns) raises no flag and is not seen.
   The watchdog's flops run on fb, which runs only while the ring does (its bias is off while en is
   low), so they take their reset from fb's own edges: held in reset in reset and through the first
   FB_HOLD_CYCLES = 160 cycles of every power-up wait (the ring then runs on band 8 at the preset),
   and the flag is taken (lock detect, the search, the lol output) from 8 cycles later (cycle 168),
   and only if fb runs then (RING.fb_quiet low: a ring dead through the hold never reset the domain,
   and the sequence kicks it instead, step 6).
   A stop before then only lengthens the wait and is not latched; a flag left from before the reset
   (at power-up, a random state) is never taken.
6. **Ring not running** (state 4 kick, state 5 ring dead). The pseudo-differential ring has a
   second stable state in which it does not run and fb stays flat; nothing in the loop leaves it.
   The ring's start cell holds the ring in a fixed differential state while en is low and starts it
   when en rises, so the logic's answer to a dead fb is to drop en for a moment. fb's watchdog
   (rtl/fb_watch.sv: 9 flops on clk_ref, the ping, the echo's two, a 5-bit count and quiet, and 2
   on fb) runs on clk_ref and needs no reset in the fb domain: a one-bit ping crosses into fb
   through two flops with no reset (they fill from the ping at fb's second edge, whatever they
   held) and back through two flops on clk_ref; each round trip takes two fb edges, and fb is quiet
   (RING.fb_quiet) when none ends in FB_QUIET_CYCLES = 32 reference cycles (a round trip takes at
   most 2 fb periods and 4 reference cycles, 10.3 cycles with the slowest ring of the logic bench's
   tuning, ss band 15 at the pump window's bottom, at 562.5 MHz; any fb above fref / 14 is seen
   running). The fb
   domain's own count (gray_cross) is not used for it: held at 0 through the hold, and while fb is
   dead never reset. fb quiet in the power-up wait from its cycle 168, or in the band search, is a
   kick: the search under way stops (band 8), en goes low for KICK_CYCLES = 4 reference cycles (8
   ns at 500 MHz, 7.1 ns at 562.5 MHz) with vc_pre high and the fb domain held (state 4), then a
   whole power-up wait starts again (step 2, 192 cycles on band 8), then the search. After
   RING_RETRIES = 2 kicks since the last reset or restart (RING.kicks), fb quiet once more sets
   cal_fail and RING.ring_dead and stops the sequence in state 5: en and vc_pre high, band 8, no
   search, the loop not freed, lock low; the fb domain held and its flag not taken. A RESTART runs
   the sequence again from the power-up wait (the kick count cleared); FAIL_CLR clears cal_fail and
   ring_dead. The kicks count from reset or a restart, so the sequence always ends, in state 3 or
   5. fb dead while the loop is free (state 3) is left to lock detect as before (lol within 20
   cycles in the logic bench, case fb_stop); software's RESTART then kicks. A ring that runs from
   the start is never kicked and its sequence is as above, to the cycle. Times: a ring dead from
   the start is kicked at the wait's cycle 168, 172 cycles after the release of reset, and when it
   runs after the kick it locks 173 cycles later than an undisturbed start; a ring that never runs
   sets ring_dead 3 x 169 + 2 x 4 + 3 = 518 cycles after the release (1.036 us at 500 MHz); one that
   dies in a trial is kicked within about 32 cycles of its death.
   In the logic bench (`signoff sim signoff/guphi.toml logic --out /tmp/logickick/logic`,
   2026-12-23; the model's ring latched: fb flat until en has been low for 5 ns and rises again) a
   start latched was kicked once at cycle 172, en low 4 cycles (8.0 ns), on band 8, then the whole
   wait, the search on the undisturbed band 7 (count 62, undisturbed 63: the crossing's one count)
   and lock 187 cycles after the loop's release, RING
   0x0004, no lol at any time also with the fb domain's watchdog flag set in reset (kick_start,
   kick_start_stale); a ring that never runs (the model's ring_dead, and a ring latched at every
   start with the stale flag) was kicked twice, 4 cycles each, and stopped in state 5 with cal_fail
   518 cycles after the release, RING 0x000b, no search run, no lol or ref_loss, held 1500 cycles;
   after FAIL_CLR and a RESTART the latched ring was kicked once and locked (ring_dead, ring_stuck);
   a ring that latched at the wait's cycle 100 was kicked at cycle 168 (69 cycles on), one that
   latched 20 cycles into the second trial's count 36 cycles later, each then the whole wait, one
   new search of four trials on the undisturbed band and count and lock (die_wait, die_trial).
   Cost: 15 flops more in guphi_ctrl (Yosys `synth; stat` by hand, 2026-12-23: 1008 against 993 on
   the logic before), 6418 generic cells against 6311.

The fixed part of the time from the release of reset to lock is 192 + 4 x (16 + 64 + 1) + 192 = 708
cycles and about 7 more of synchronisers and state changes, 715 cycles (1.43 us at 500 MHz, 1.63 us
at 437.5 MHz), plus the loop's pull-in after vc_pre falls, and one more trial (81 cycles) when band 0
must be counted; a ring that must be kicked adds the time to its kick and 4 cycles (step 6). In the logic bench's PLL model (`signoff sim signoff/guphi.toml logic`,
2026-12-20, with benches/logic/pll_tuning.svh and rtl/band_table.svh as model/export_tuning.py and
model/band_table.py wrote them from the vco bench's tuning at tt, ss and ff of 2026-12-20) lock came
1.270 us (562.5 MHz), 1.429 us (500 MHz) and 1.633 us (437.5 MHz) after the release of reset at each
of tt, ss and ff, every search in four trials; the bands chosen were 5, 7, 8 at tt, 2, 3, 4 at ss
and 9, 11, 14 at ff (562.5, 500, 437.5 MHz): the model pulled in within the first lock window. The
model's pull-in is ideal (no pump mismatch, no reset delay in the PFD); the phase-domain model gives
the lock-time figure. In the same run a reference stopped while locked took lock low and lol high
74.6 ns later (tt, 500 MHz), with the ring then drifting to 3.469 GHz.

A reference that stopped for 372 ns in the power-up wait or the band search (sixteen stop times,
cycles 10 to 500 after the release of reset, and one in band 4's count; tt, 500 MHz) left lol and
ref_loss set in STATUS (0x2b12 in the search, 0x2702 in the wait, 20 cycles after the reference ran
again; the stops at cycles 10 and 100, in the part of the wait where the fb domain is held in reset,
latch nothing since 2026-12-22: case refstop_*), and each search ended on band 7 with a count of 62 or 63 (undisturbed: band 7, 63), no
cal_fail, lock 187 cycles after the loop's release, the ring at 1.0001 x 8 fref
(`signoff sim signoff/guphi.toml logic --out build/signoff/a_after`, 2026-12-22, case refstop_*).

## When the lane clocks are valid

A lane clock is valid while lock is high: from lock's rise until reset, a loss of lock or a
restart. Before lock the lanes run at whatever the ring does: in the power-up wait on band 8 at the
preset, in the band search on each trial's band (a different frequency each trial), and in the
first nanoseconds after en rises the lane's first cycles are not those of its phases. en is low
only in reset (en = en_r & rst_n; the startup sequence's Q_OFF) and in a kick (state 4: KICK_CYCLES
with fb dead, in the power-up wait or the band search, never while the loop is free), so the lane's
bias returns only at the start of a power-up wait, which lasts 192 cycles (384 ns at 500 MHz), and
lock comes at the earliest 715 cycles after the release of reset or the end of a kick (above). The lane itself, in transistor runs of it
with en low for 4 ns and the phases running (benches/pi_dcc_stop.tcl, mode en, code 0, 2026-12-22;
docs/failures/2026-12-22-pi-en-restart-low-pulse.md), makes after en rises a first low pulse as
short as 76.2 ps at ss (114.9 ps at tt, 121.8 ps at ff) and is back within 0.5 ps of its phase and
1 % of its duty 4.0 to 7.7 ns later: all of it in the power-up wait, long before lock. The same
holds for the ring's phases: they stop only when the ring's supply is cut or its bias is off, both
outside lock. A receiver takes lock as its clocks' valid flag and holds its samplers (or ignores
their decisions) while lock is low.

## Lane codes

Each lane's target is the code written to it: its mission-mode port (lane0_code, lane1_code, taken
on clk_ref), or, while the monitor's sweep reads the lane, the sweep's code (MONCFG.code; in a
sweep over codes each code c_i). The lane's present code moves toward its target by one code a
clk_ref cycle, the shorter way round the 128-code circle (rtl/lane_slew.sv): 127 -> 0 is one step
up, 0 -> 127 one step down. At a distance of exactly 64, where both ways are 64 codes, it goes
up (+1). The lane pins (l0_sel, l0_therm, l1_sel, l1_therm) are flops that take lane_sel and
lane_legs of the present code, so that from one cycle to the next at most one pin changes: a step
inside a segment changes one leg pin; a segment boundary (16k - 1 <-> 16k) takes two cycles,
through a middle state whose pins are the select of 16k - 1 with the legs of 16k, which puts every
leg on the phase both segments share and is code 16k at the lane's output (its rising edge 0.05 to
0.22 ps early against code 16k held, at 15/16, 31/32 and 127/0 at tt, ss and ff, nominal devices,
least pulse 123.3 ps: a scratch deck of pi_mc's writer with the middle state's pins, six windows a
state, 2026-12-23, not kept). Up, the leg pin moves first, then the select; down, the select first,
then the leg pin. The logic never jumps a lane's
code, and never changes a select pin and a leg pin in one cycle.

How long a write takes: a write of distance d (the shorter way, 1 to 64 codes) that crosses b
segment boundaries (d / 16 rounded down or up, 4 for d = 64; 127 -> 0 is one) arrives d + b
reference cycles after the clk_ref edge that first takes it. That edge makes the first step (a
one-code write reaches the pins one cycle late, as the port did before the slew, two across a
boundary), and the pins stand at the written code from the (d + b)-th edge on. The longest, d = 64
with b = 4, takes 136 ns at 500 MHz (155 ns at 437.5 MHz). A target that changes during a slew is
followed from the edge that takes it, the shorter way from the present code (not from where the
slew began), so a slew may turn; from a boundary's middle state the next step is the select (up, or
arrived) or the leg pin (down). A lane arrives at most 69 cycles after its target's last change
(64 codes and 4 boundaries from a middle state, whose select takes one more).

Reset: the present code resets to 0 (sel 0, legs 0, code 0's pins, the pins' reset as before the
slew). rst_n low forces the pins to 0 at once (the outputs' reset, which is a jump from the code
before; the lane's clock is not in use in reset), and after the release each lane slews from 0 to
its port. Why: the interpolator takes any one-code step cleanly, but a jump of many codes in one
step makes a runt or drops an edge at its output (transistor runs of the lane: at ff 0 -> 64 gave a
37.2 ps high pulse and 50 -> 0 a 45.2 ps low pulse; at ss a backward jump dropped an edge), which
would clock the receiver's samplers twice or not at all; and the two-cycle boundary, because the
lane's retiming latches take each pin at a pulse that the logic's code change can meet (below):
with the select and the leg pin changed in one cycle, latches that took them apart would show the
code one step beyond for a cycle (the select of 16k with the legs of 16k - 1 is code 16k + 1), a
one-cycle error of one LSB; in the middle state the select moves only the phase that carries no
leg. Cost: 8 flops a lane for the present code and the middle state beside the pins' 19 (before the
middle state Yosys `synth; stat` counted 10 more flops in guphi_ctrl in all, 970 against 960, as it
merges each lane's sel[2] with code[6] and therm[15] with code[4]; 6254 generic cells against 6155).

In the logic bench (`signoff sim signoff/guphi.toml logic`, 2026-12-23, cases lanes, slew_* and
slew_watch), both lanes at once: 0 -> 64 and 64 -> 0 (the tie, both up, the second across 127 -> 0,
68 cycles), 100 <-> 36 (the tie, 68), 127 -> 0 and 0 -> 127 (2 cycles), 120 <-> 5 across the wrap
(14), 10 <-> 50 (43), 0 <-> 65 (67), a write that turns a slew (0 -> 60, then 5 at cycle 20: there
at cycle 35; 100 -> 40, then 127 at cycle 20: there at cycle 68, up across 127), a write at the tie
from the present code in the middle of a slew (both there at cycle 78), and 3000 cycles of random
targets. Each arrived at the cycle computed from the rule, each cycle's code and pin state was the
bench's own step toward the target, and throughout the run (8274 lane-cycles of a code moving, 557
select changes) no cycle changed more than one pin, every select change came alone at a boundary
code, and the pins were always a code's own or a boundary's middle state. The faults lane_slew_jump
(the code in one step) and lane_slew_boundary_together (a boundary in one step, as before the middle
state) fail 12 and 11 of its checks.

## When a lane's code changes at the lane pins

Where, in the ring's cycle, guphi_ctrl's lane code changes at the lane pins (l0_sel, l0_therm,
l1_sel, l1_therm), as a time after ph0's rising edge modulo the period T = 250 ps (4 GHz, fref 500
MHz, the loop locked, the specified wire of 0.15 fF). The pin registers take clk_ref's rising edge
(the kit's falling-edge flop on the inverted clock), so

    t_pin - t_ph0 = (t_fb - t_ph0) - E + (t_pin - t_clk_ref)   (mod T)

with the loop aligning clk_ref's rising edge with fb's up to its static phase error E = t_fb - t_ref
at the pfd (positive: fb late), and clk_ref at guphi_ctrl's port taken as the same edge as ref at
the pfd (the reference's wiring to the two is not drawn or timed anywhere; any delay between them
adds to every figure below). The ingredients, each with its source:

- t_fb - t_ph0, fb's delay from ph0: div8's clock is ring node n0 (spice/guphi_pll.spice, `xdiv
  n0 fb`), the node ph0's buffer takes; inside div8 it passes a ninth phase_buf, the same cell as
  ph0's, and fb rises three tspc_div2 clock-to-q delays later (spice/div8.spice; each stage toggles
  on its clock's rising edge, cells/tspc_div2.sch). Neither header gives the delay, so it is read
  from the loop bench's closed-loop run of the CI run of 8ecfaed (2026-12-22, loop_run.txt, the
  columns v(xtop.ph0), v(ref), v(fb); rising edges at vdd/2; the window's last 40 fb cycles):
  39.87 ps at tt (39.71 to 39.97 from cycle to cycle), 52.38 ps at ss (52.21 to 52.48), 32.38 ps
  at ff (32.24 to 32.53).
- E: the loop bench's phase_err_ps (benches/loop.tcl's header; signoff/pending, loop_static_fit),
  10.35 / 1.03 / -2.11 ps at tt / ss / ff in the same CI run, as in the runs by hand on f457304.
  E is fitted with the model's shape and includes its slow tail. Read straight off the same
  waveforms, t_ref - t_ph0 in the window's 40 cycles was 28.00 to 28.85 ps at tt, 50.11 to 51.83 at
  ss and 34.45 to 35.55 at ff, against 29.52 / 51.35 / 34.49 ps from the divider's delay less E.
  The window below takes both.
- t_pin - t_clk_ref, clk_ref's port to the lane pins: OpenSTA on the routed, filled result of that
  CI run's flow (6_final.odb with its extraction 6_final.spef and 6_final.sdc;
  /tmp/cirun/guphi/build/flow, the RTL of 8ecfaed, before the slew), by hand on 2026-12-22, the
  kit's RVT NLDM Liberty at SS, TT and FF for ss, tt and ff (0.63 V 100 C, 0.70 V 25 C, 0.77 V
  0 C, the libraries' own points; the transistor decks run 0.665, 0.70 and 0.735 V, so the
  Liberty's ss and ff figures are the further out). These are paths of the routed tree
  before lane_slew, not a flow run on this RTL. The slew changes only what feeds each pin flop's D
  input; the clock tree to those flops, their clock-to-q and the output gate and buffer after them
  are the same kind. Over all 38 lane pins and both edges, with the SDC's 5 % early and late
  derates: 301.1 to 389.4 ps at SS, 203.2 to 259.4 at TT, 146.8 to 184.9 at FF. For l0_therm[0] at
  SS (late) that is 14.9 ps into the port, 213 ps of clock tree (three buffers and the flop's
  inverter), 90.5 ps clock-to-q, 20.7 ps for rst_n's forcing gate and 41.0 ps for the output buffer.
  The flow's own report gives the tree's latency alone: 188.6 to 208.4 ps at slow, 88.5 to 106.3 at
  fast (6_clock_tree.rpt). The SDC bounds the same paths by a budget only: from the mean clock
  arrival (-min 0) to 600 ps before the next edge (-max 600, 1177.8 ps at 562.5 MHz), which the
  measured paths keep far inside. The wire from the block's pins to the lanes is not included (the
  SDC's 2 fF load stands for it).

| corner | t_fb - t_ph0 | E | t_ref - t_ph0 | t_pin - t_clk_ref | the code's change at the pins, after ph0's rising edge (mod 250 ps) |
|---|---|---|---|---|---|
| tt | 39.87 ps | 10.35 ps | 28.00 to 29.52 ps | 203.2 to 259.4 ps (TT) | 231.2 to 289.0 ps, i.e. 231.2 ps to 39.0 ps past the next rising edge (-18.8 to +39.0 ps about a rising edge; 57.8 ps wide) |
| ss | 52.38 ps | 1.03 ps | 50.11 to 51.83 ps | 301.1 to 389.4 ps (SS) | 101.2 to 191.2 ps (90.0 ps wide) |
| ff | 32.38 ps | -2.11 ps | 34.45 to 35.55 ps | 146.8 to 184.9 ps (FF) | 181.2 to 220.5 ps (39.2 ps wide) |

What follows from it. Each window (39 to 90 ps wide) is wider than the 31.25 ps between adjacent
phases, and it sits at a different place in the cycle at each corner. The lane's retiming latches
are open on pi_pulse's pulse, which rises at ph[s]'s fall plus about 59, 80 and 47 ps at tt, ss and
ff and lasts about 24, 31 and 19 ps (pi_pulse's header, Timing; the pulse from ph[s]'s fall since
2026-12-22), that is from 125 + 59 + 31.25 s ps after ph0's rise at tt (modulo 250 ps), and so on.
Against the windows above the pulse of segment s meets a pin's change (within the window's spread
over all 38 pins and both edges; the latches' own delay and the wire to the lanes left out):

| corner | the pulse of segment s, after ph0's rise (mod 250 ps) | segments whose pulse meets the window |
|---|---|---|
| tt | 184 + 31.25 s to 208 + 31.25 s | 1 (231.2 to 239.3 ps), 2 (all of it), 3 (27.8 to 39.0 ps) |
| ss | 205 + 31.25 s to 236 + 31.25 s | 4 (101.2 to 111.0), 5 and 6 (all), 7 (173.8 to 191.2) |
| ff | 172 + 31.25 s to 191 + 31.25 s | 0 (181.2 to 191.0), 1 (203.3 to 220.5) |

No timing of the code against the phases is arranged or relied on: a pin that changes inside the
pulse gives the old or the new level. Because each cycle changes one pin (at a segment boundary
the leg pin and the select pin a cycle apart, through the middle state: Lane codes, above), the
latch gives the old code or the new one at every code, boundaries included; that is why the logic
never jumps and never changes a select and a leg pin together. Before 2026-12-23 a boundary's two
pins changed in one cycle, and in the segments above, latches taking them apart would have shown
the code one step beyond for one cycle (a one-cycle error of one LSB, 1.95 ps; never simulated).
Where the change falls in a pulse the latch takes the pin late, within the pulse (spice/lane.spice,
Retiming); pi_mc changes its code outside the pulse, so that case is not simulated either. The
figures hold until a run of the flow on this RTL and a loop run at the other frequencies replace
them.

## Monitor sweep

A SWEEP write runs eighteen readings into twelve results: the eight adjacent phase pairs (mon_sa =
k, mon_sb = k + 1 mod 8), then lane 0 and lane 1 five readings each: the lane (mon_sa = 8 or 9)
against two ring phases r0 and r0 + 4 (R0, R1: below), then r0, r0 + 4 and the lane each against
mon_mux's park code (S0, S4, SL: a lane's sampling edge, below). Each lane is at MONCFG.code during
its own readings and at its mission-mode code otherwise. mon_en is high from the start of the sweep
to its end. Each reading is two counts, the pair read both ways (the mean of the two takes off a
difference of the multiplexer's two paths); a static reading too (a = X, b = the park code, then
a = the park code, b = X).
Before each count the selects settle for MON_SETTLE_CYCLES = 32
cycles. During a lane's readings the 32 cycles count from the lane's arrival at the sweep's code
(its present code equal to the code the sweep set: lane_slew's arrived): the settle is held at its
start while the lane moves, up to 64 cycles, so the lane's code and pins are still for the 32
cycles before each of its counts, as they were when the code changed in one step. A pair reading
waits for no lane. The wait needs no time-out of its own: the sweep's code does not change during
a settle, so the lane arrives within 64 cycles. Then the reading's request crosses to mon_clk,
mon_count counts 2^16 samples (about 49 to 109 us at mon_ring's 1.34 to 0.60 GHz), and the result crosses back by a handshake: the request is
a 2-bit Gray count, the acknowledge returns the request served, and the sweep takes a result only
when the acknowledge equals its own request. mon_count starts its count again whenever the request
changes, so a count that began before the selects settled (a request left pending by a time-out)
is never credited to a reading. A reading that is not answered within 2^17 reference cycles ends
the sweep with mon_err; the next sweep reads right (the logic bench's mon_after_dead case). A SWEEP
write while a sweep runs is ignored.

In the logic bench (the run above) each of the 175 requests of a lane reading's count (every sweep
and both sweeps over codes) found the lane at the sweep's code with its pins still for at least 31
cycles, and the sweep mon_after_dead ran with both mission codes at 0x65, 64 from the sweep's 0x25
(the longest slew, the tie: up across 127), its readings right. With the arrival taken out (the
request on the settle count alone, by hand on a copy of the tree, 2026-12-22) the bench failed 7
checks: counts requested with lane 0 at code 31 and lane 1 at 30 (the monitor case, from mission
codes 0 and 0x7f, 37 and 38 codes from 0x25) or both at 4 (mon_after_dead), and counts begun less
than 50 ns after the lane's last step, though every reading stayed within its tolerance: a slew
left running into a count is short against the count's 2^16 samples, so only the timing shows it.

The configuration during a sweep. A sweep reads with the configuration it started with: a write of
MONCFG from the cycle after the write that starts a sweep until the sweep ends (sweep_busy low) is
refused, the register keeps its value, and STATUS.cfg_refused is set (held until the next sweep
starts); the sweep's results are those of the configuration it started with, and no flop holds a
copy of it. In the logic bench MONCFG written from 0x0200 to 0x0220 during lane 0's swapped count
of its first reading (mon_cfg) is refused and lane 0 reads code 0 (32768 within the count's
quantisation); before the write was refused the lane read 25725, a count of each code, with no
mon_err and no MONNEAR (docs/failures/2026-12-22-mon-cfg-mid-sweep.md). Software that needs another
configuration waits for sweep_done.

The monitor domain's reset. mon_clk is mon_ring's clock and runs only while mon_en is high, so
mon_count (the counter in mon_clk) cannot take a clocked reset while the logic is in reset or idle.
The sweep holds that domain in reset whenever no sweep runs (a request `hold` from clk_ref, through a
synchroniser into mon_clk) and, at each start, raises mon_en with the domain still held and steps
the request; the domain, in reset with mon_clk running, answers with an acknowledge equal to that
request and its flag rack high (both through synchronisers into clk_ref). Only then does the sweep
release it, wait for rack low and start its first count; a count's answer is taken only with rack
low. So a count that the domain was running when mon_clk stopped (a logic reset in the middle of a
sweep, a sweep timed out) is dropped, whatever its request, and never credited. The wait for the
reset answer is bounded by the same 2^17 reference cycles: a sweep with no running mon_clk ends with
mon_err. At the end of a sweep, and after a time-out, hold rises again while mon_en is still high,
and mon_en falls once rack shows the domain in reset, or after 32 cycles without it (mon_clk not
running); sweep_done comes then. In the logic bench a logic reset in the middle of a count on
request 01, with mon_clk back only 1 ns after the next sweep's first request (mon_reset), and a
count stopped with mon_clk, three sweeps timed out and the fourth asking the same request again
(mon_stale), are read right (docs/failures/2026-12-22-mon-domain-reset.md and
2026-12-22-mon-stale-count.md); the model's mon_clk, like mon_ring's, is held low while mon_en is
low.

## Sweep over codes

A CODES write runs the eight pair readings as a sweep does (MONPAIR0..7, MONMEAN, MONNEAR[7:0];
MONNEAR[11:8] stay clear and MONLANE, MONEDGE are neither read nor written), then steps each lane
of MONSTEP.lanes (lane 0 first) through the codes c_i = first + i x stride (mod 128), i = 0..count
(MONSPAN), each one reading, both ways (the lane on mon_mux's path a against a ring phase, then the
paths swapped), against the ring phase that the code needs: r(c) = ((c + 8) >> 4) + off (mod 8),
the segment start nearest c plus MONCFG.off, which a lane of small delay leads by T/4 - T/16 to
T/4 + T/16 at off = 2 (the middle of the monitor's T/8 to 3T/8). The change of ring phase between
codes is taken out with the pairs' own readings, read first in the same sweep: ph(k) lies at
k T/8 + e(k), e(k) = the sum over j < k of (MONPAIRj - MONMEAN). The lane's edge at code c,
against its place on the ideal line c T/128 (1024 counts a code), is u(c) = r(c) T/8 + e(r) - L(c)
- c T/128 (L the reading; modulo T); what every code shares (the lane's delay and path, the offset
common to every reading) drops out of the two figures the sweep gives, in counts of T/131072:

- the deviation dev(c) = u(c) - u(c_0), from the line through the lane's first code (positive: the
  edge later than the line), handed out for every code in MONCODE;
- the step error step(c) = u(c) - u(c_prev) between adjacent codes read (the step less stride
  T/128).

Each lane keeps, in hardware, the step of the largest magnitude, the largest deviation and the least
(max - min is the spread about the line), each with its code (MONX through MONSTEP.xsel); all three
are 0 at the lane's first code. No reading is stored beyond the one handed out.

Software drives it so: write MONCFG.off, MONSPAN and MONSTEP (stride, lanes), then CTRL.CODES; for
each code, poll STATUS until code_ready, read MONCODE and MONCIDX (its code and lane; near set: take
the reading as none), write CTRL.CODE_ACK; the sweep then reads the next code. It waits for
CODE_ACK at most 2^17 reference cycles (262 us at 500 MHz) and otherwise ends with mon_err. After
sweep_done, write MONSTEP.xsel (keeping stride and lanes) and read MONX for each extreme's value and
code. A sweep over codes takes 2 x (8 + lanes x (count + 1)) counts: with all 128 codes of both
lanes 528 counts, about 18.85 million reference cycles, 37.7 ms at 500 MHz with mon_ring at
0.919 GHz (tt): 35701 cycles a count in the logic bench (its 12-code sweep: 1428021 cycles for 40
counts, software's loop included), against about 183 ms for 128 sweeps that each read the pairs
and one code of both lanes (128 x 20 counts at the same rate). The reading handed out waits for software: each code adds software's
time from code_ready to CODE_ACK. In the logic bench (case mon_codes) lane 0 alone at
0x14..0x1f, then both lanes at 0x76, 0x79, 0x7c, 0x7f, 0x02 (stride 3, past 127), each code with a
known phase error in the model, read with the monitor case's unequal ring phases (pair 3, ph3 to
ph4, reads 1054 counts, 2.0 ps, above the mean: lane 0's change of reference at 0x18 crosses it),
every handed-out deviation read within 8 counts (0.015 ps) of the model's, and each lane's
extremes at their codes: lane 0's largest step -846 counts (-1.614 ps) at 0x18 (its change of reference), largest deviation +787 (+1.501 ps) at 0x17, least
-1055 (-2.012 ps) at 0x1b; lane 1's largest step +733 (+1.398 ps) at 0x7c, largest deviation +529
(+1.009 ps) at 0x02, least -416 (-0.793 ps) at 0x79 (`signoff sim signoff/guphi.toml logic
--corner tt`, 2026-12-22). Flops: 236 more in guphi_ctrl (Yosys `synth; stat`: 958 against 722),
138 of them the six extremes with their codes; Yosys's generic cells 6018 against 3822.

A lane's two references. The monitor reads well for a distance between T/8 and 3T/8 (16384 to
49152). MONCFG.off names the first reference, r0 = (code[6:4] + off) mod 8, which software sets so
that the lane leads it by T/8 to 3T/8, best by T/4 (off = 2, its reset value, for a lane whose own
delay is small against T/8). The sweep reads the lane against r0 (R0: L, the time by which the lane leads it) and r0 + 4 (R1 =
T/2 - L, as far from T/4 as R0). MONLANE = (R0 + 65536 - R1 + 1) / 2, saturated to 65535: the
lane's lead on the mean of ph(r0) and ph(r0 + 4) - T/2 (dt = MONLANE x T / 131072, as for a pair).
A delay of one reference's path through the multiplexer (its mismatch) moves MONLANE by half of
what it moves R0 alone; the offset common to every reading (the flop's and XOR's, which MONMEAN
shows for the pairs) enters R0 and R1 with opposite signs and cancels, so MONLANE is not taken
against MONMEAN. What stays is the lane's own path through the multiplexer. The other two ring
phases at T/8 to 3T/8 from a lane (r0 +- 1 and its complement) lie near T/8 and 3T/8 when L is near
T/4, where the lane's narrow pulses read 1.5 to 2 ps off in the row's bench: the sweep does not read
them (docs/failures/2026-12-21-mon-lane-four-refs.md). The sweep takes 18 readings (36 counts):
about 1.8 to 3.9 ms at mon_ring's 1.34 to 0.60 GHz. The logic bench reads lanes whose first
reference carries a known unequal phase, and lanes and references of known unequal high times
(benches/logic/tb_logic.sv, case monitor).

A lane's sampling edge. The XOR's duty reads the mean of its two inputs' rising and falling edge
distances: against a reference of high time h_r, R0 = L_rise + (h_r - h_L) / 2, so MONLANE is the
lane's lead with each edge taken at the middle of its high time: a lane whose rising edge moves with
its duty reads the mean of that move and its falling edge's, half of it when the falling edge stays,
none when the falling edge moves as far the other way. The lane's samplers take its rising edge.
mon_mux's codes 14 and 15 park one path's output low whatever the other path's code, and the XOR
then gives the other path's input itself: the sweep reads r0 (S0), r0 + 4 (S4) and the lane (SL)
each against the park code, through the same matched path as every reading. A static reading's count
is the input's high time over T times 65536 (a 50 % duty reads 32768), h / 2 on the pairs' scale
(where a full count is T/2). MONEDGE = MONLANE + SL - (S0 + S4) / 2 (counts, (S0 + S4) / 2
truncated, saturated to 0..65535) is the time by which the lane's rising edge precedes the mean of
r0's and (r0 + 4)'s rising edges, the latter less T/2: MONLANE + h_L / 2 - (h_0 + h_4) / 4. A longer high time
puts the lane's mean edge later, so its rising edge leads the mean by more: hence + SL. The static
readings' own duty distortion (the multiplexer's paths, the XOR and the flop, which lengthen or
shorten a high time alike whatever the input) enters SL, S0 and S4 alike and cancels in SL - (S0 +
S4) / 2; what stays is again the lane's own path. MONLANE stays the mean of the edges, so software
has both. No flop holds the static readings: S0 is held in MONEDGE's register until S4 makes (S0 +
S4) / 2 there, and SL makes MONEDGE from MONLANE's register and that one (rtl/mon_sweep.sv).

The ratio check. mon_ring runs free, and where its period T_mon is a ratio p/q of small q to the
XOR's half period T/2 the 2^16 samples fall on q phases of it only and the count errs by up to
T/(2q) (tens of ps). Each count therefore also counts the reference cycles over its samples
(clk_ref counted in Gray code and carried into mon_clk, taken at the count's first and last edge:
exact to one count): refs = 2^16 T_mon / T_ref = 4096 T_mon / (T/2), the ratio with 12 fractional
bits. A count is near when q refs lies within w(q) = q + ceil(7.2 / q) of a multiple of 4096 for
some q = 1..12 (9, 6, 6, 6, 7, 8, 9, 9, 10, 11, 12, 13 for q = 1..12); a reading is near when either
of its two counts is, and its MONNEAR bit is set. The reading is stored as always; software takes a
near reading as none (and may read again once the ring has moved, or at another supply or
temperature). The width: the count's own error falls to about 1.8 / (q d) ps at a distance d (in
1/4096) of q T_mon / (T/2) from p, and refs is exact to one count (q refs to q): d >= ceil(7.2 / q)
leaves at most about 0.25 ps (model/monitor.py, ideal pulses). The zones take about 3 % of the
ratios out. At a ratio of larger q (13 and up) the count's own error stays, T/(2q) at most at an
exact ratio; only a ring whose period moves during the count would take it off.

In the logic bench's model (tt, 500 MHz, mon_clk at 0.9191 GHz; ph4 2.5 ps late and 3 ps longer high
than half a cycle, ph0 1 ps shorter, lane 0 6 ps longer and lane 1 4 ps shorter) the eight pair
readings came within 6 counts (0.011 ps) of 65536 times the XOR's high share of the model's clocks,
the lanes' MONLANE within 4 counts of their mean edges' lead on ph4 and ph0 - T/2, and MONEDGE
within 3 counts of their rising edges' lead (24633 and 36168: 46.98 and 68.98 ps, 2.5 ps from the
mean of the edges, each lane its own way); in the sweep after a timed-out one (mon_after_dead) the
pairs within 6 counts, MONLANE within 3 and MONEDGE within 4, inside the count's quantisation of 34
counts that the bench computes from the discrepancy of the 2^16 sample phases (71 for MONEDGE, the
sum of three readings); MONRATIO read 35653 and 35652 against 8192 f_ring / f_mon = 35652.27
(`signoff sim signoff/guphi.toml logic --corner tt --out build/signoff/logic_edge`, 2026-12-21,
commit 82fc226, the sweep of eighteen readings, 1284859 reference cycles, 2.57 ms).

MONNEAR and the sweep. About 3 % of mon_ring's frequencies lie in a zone: there every count of
a sweep is flagged (mon_ring runs free at one frequency through the sweep, no trim or dither moves
it), and the whole sweep reads as none. Only a trim of mon_ring's period (a circuit change) would
let software move it out of a zone and read again; the logic has none.
