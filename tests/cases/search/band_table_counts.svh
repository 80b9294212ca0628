// A test table of model/search.py's reader (tests/search_test.py), written by hand: the three count
// columns of rtl/band_table.svh's format, with unequal codes so that a swapped column shows.
localparam int ICP_N_FAST = 67;
localparam int ICP_N_SLOW = 61;
localparam logic [3:0] BAND_ICP_FAST [16] = '{4'd1, 4'd1, 4'd2, 4'd3, 4'd4, 4'd5, 4'd6, 4'd7, 4'd8, 4'd9, 4'd10, 4'd11, 4'd12, 4'd13, 4'd14, 4'd15};
localparam logic [3:0] BAND_ICP [16] = '{4'd2, 4'd2, 4'd3, 4'd4, 4'd5, 4'd6, 4'd7, 4'd8, 4'd9, 4'd10, 4'd11, 4'd12, 4'd13, 4'd14, 4'd15, 4'd15};
localparam logic [3:0] BAND_ICP_SLOW [16] = '{4'd3, 4'd3, 4'd4, 4'd5, 4'd6, 4'd7, 4'd8, 4'd9, 4'd10, 4'd11, 4'd12, 4'd13, 4'd14, 4'd15, 4'd15, 4'd15};
