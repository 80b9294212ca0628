# vco bench at ff: band 0 stops with "timestep too small" at a 4 ps step

What failed: with the maximum step set to the estimated period / 64 (held within 1 to 4 ps), the vco
bench at ff stopped in its first run, band 0: "Timestep too small; time = 5.008e-09 ... trouble with
node xring.x1.vbp" (tt and ss had passed).

Cause: band 0 is the first band, whose period is not known yet; its estimate is the 300 ps start
value, so its step came out at the 4 ps cap, while the ring at ff in band 0 runs at 7.4 to 8.6 GHz
(116 to 136 ps): about 30 steps a cycle, too coarse for the BSIM-CMG devices to converge.

Fix: band 0 runs with a 1.5 ps step (fine enough for the fastest ring); every later band's step comes
from the periods measured in the band before. A band whose ngspice run still fails is run again with
half the step (noted in the bench's output), at most three runs a band.
