// rtl/guphi_pkg.sv's sequence constants as at the model run of tests/cases/plot_lock/model_tt (commit 00ff146)
package guphi_pkg;
  localparam int STARTUP_CYCLES     = 192;
  localparam int BAND_SETTLE_CYCLES = 16;
  localparam int BAND_COUNT_CYCLES  = 64;
  localparam int BAND_TRIALS        = 5;
  localparam int LOCK_WINDOW_CYCLES = 32;
  localparam int LOCK_WINDOWS       = 6;
endpackage
