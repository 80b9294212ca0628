// rtl/band_table.svh's BAND_ICP as at the model run of tests/cases/plot_lock/model_tt (commit 00ff146)
localparam logic [3:0] BAND_ICP [16] = '{4'd2, 4'd2, 4'd4, 4'd5, 4'd5, 4'd3, 4'd3, 4'd4, 4'd4, 4'd2, 4'd2, 4'd3, 4'd3, 4'd3, 4'd3, 4'd7};
