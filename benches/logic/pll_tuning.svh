// stand-in until model/export_tuning.py writes it
// Plausible numbers, not measured: tt has band 6 at 4.0 GHz at VC_MID, the bands 9 % apart (a higher
// code is a lower frequency), ss 20 % slower and ff 20 % faster than tt, every band's gain
// 3.4 GHz/V; the pump's unit current at tt, ss, ff; the loop filter and window of the design.
// Index [corner][band]: corner 0 tt, 1 ss, 2 ff.
localparam real F_MID_GHZ [3][16] = '{
  '{6.7084, 6.1545, 5.6463, 5.1801, 4.7524, 4.3600, 4.0000, 3.6697, 3.3667, 3.0887, 2.8337, 2.5997, 2.3851, 2.1881, 2.0075, 1.8417},
  '{5.3667, 4.9236, 4.5171, 4.1441, 3.8019, 3.4880, 3.2000, 2.9358, 2.6934, 2.4710, 2.2670, 2.0798, 1.9081, 1.7505, 1.6060, 1.4734},
  '{8.0501, 7.3854, 6.7756, 6.2161, 5.7029, 5.2320, 4.8000, 4.4037, 4.0401, 3.7065, 3.4004, 3.1197, 2.8621, 2.6258, 2.4090, 2.2101}};
localparam real KVCO_GHZ_PER_V [3][16] = '{
  '{3.4000, 3.4000, 3.4000, 3.4000, 3.4000, 3.4000, 3.4000, 3.4000, 3.4000, 3.4000, 3.4000, 3.4000, 3.4000, 3.4000, 3.4000, 3.4000},
  '{3.4000, 3.4000, 3.4000, 3.4000, 3.4000, 3.4000, 3.4000, 3.4000, 3.4000, 3.4000, 3.4000, 3.4000, 3.4000, 3.4000, 3.4000, 3.4000},
  '{3.4000, 3.4000, 3.4000, 3.4000, 3.4000, 3.4000, 3.4000, 3.4000, 3.4000, 3.4000, 3.4000, 3.4000, 3.4000, 3.4000, 3.4000, 3.4000}};
localparam real VC_LO = 0.20;
localparam real VC_HI = 0.45;
localparam real VC_MID = 0.325;
localparam real ICP_UNIT_UA [3] = '{3.75, 2.98, 5.03};
localparam real R1_OHM = 6.0e3;
localparam real C1_F = 30.0e-12;
localparam real C2_F = 1.8e-12;
localparam int N_DIV = 8;
