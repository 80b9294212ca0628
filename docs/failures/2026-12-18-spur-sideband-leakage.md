# Sideband search reads the carrier's Hann leakage (measure::spur_dbc)

What failed: the first test of `measure::spur_dbc` (phase-modulated limited square wave, 4 GHz,
fm 500 MHz, beta 0.01, so -46.02 dBc expected) read -45.53 dBc with a window of 8 fm periods
(2 to 18 ns, 1 ps samples).

Cause: each tone is read as the largest DFT magnitude over +- 0.5 bin around its frequency. Off the
bin centre the Hann window's leakage of the carrier is not zero: 8 bins away it is about -62 dBc at
a half-bin offset, and added to a -46 dBc sideband it raised the reading by 0.5 dB. On the bin
centre it is zero, so sidebands well above the floor read true.

Fix: the method stays (it reads a carrier a little off fc); the floor is stated in the proc's header
(|W(N - 1/2)|: -62 dBc at N = 8 fm periods, -81 dBc at N = 16), and the tests use 16 periods, where
beta = 0.01 to 0.04 read within 0.02 dB. Measured floor with a clean carrier: -62.3 dBc at N = 8,
-81.3 dBc at N = 16. Benches measuring spurs below about -45 dBc should use N >= 16.
