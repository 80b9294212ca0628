# pfd: pump gain near zero phase error 20 % above its value at larger errors

What failed: with the output latches in place and a reset delay of four plain nfin 1 inverters, the
pfd + cp (code 7, out held at 0.325 V, tt) gave a charge a cycle whose slope against phase difference was
36-37 uA within +-5 ps of zero and 30 uA beyond +-10 ps: no dead zone, but a gain that rose by 20 % at
lock. The both-on overlap was 39 ps at tt and about 30 ps at ff.

Cause: two couplings between the sides while both switch at once: the reset NAND's input load on the
latch outputs depends on the other input (Miller), and both sides' latches shared one reset line, which
each side's switching kicked. The short overlap added to it.

Fix: two nfin 1 inverters between each latch output and the reset NAND, a separate last reset stage for
each side, and slow delay stages of two series devices (overlap 91 ps tt, 127 ps ss, 71 ps ff). The
slope is now 30.2-31.4 uA in every interval from -20 to +20 ps (tt).

Also met: with eight plain inverters in the reset path the pfd + cp deck at ff did not find an operating
point (gmin stepping, source stepping and the transient operating point all failed, nodes nan); the
two-stage stacked chain converges at tt, ss and ff. A deck holding the pfd may need a .nodeset or .ic on
its latch nodes if it fails to find one.
