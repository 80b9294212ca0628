// regs: guphi_ctrl's register block (the register document lists every field).
// Clock: clk_ref. Reset: rst_n (synchronised to clk_ref), synchronous, active low.
//
// A write takes reg_addr and reg_wdata at the clk_ref edge where reg_we is high; a read gives
// reg_rdata one cycle after reg_addr (registered, so the output never glitches). The control
// register's bits are one-cycle pulses (restart, sweep, lol clear, cal_fail clear) and read 0.
// Read-only registers ignore writes; CTRL reads 0 (every other address is in the map).
// The monitor's configuration (MONCFG, MONSPAN, MONSTEP) is refused while a sweep runs (from the cycle after the
// write that starts it, the start pulse, until its end: sweep_busy): the register holds, so the
// sweep reads with the configuration it started with and needs no copy of it, and cfg_refused is
// set (STATUS[14]), held until the next sweep's start is taken.
// Reset: the control pulses, the override and monitor configuration and the band table reset (the
// register document's values); reg_rdata has no reset: it is taken every cycle, in reset too, from
// the registers' reset values at reg_addr.
//
// The band table (16 bands x a 4-bit pump code, in four registers of four codes) resets to
// BAND_ICP from band_table.svh, the middle column of the table that the model's generator writes
// from the ring's tuning at tt, ss and ff; the band search's choice reads its pump code from this
// table, which software may rewrite, when its final count lies between the table's bounds
// (ICP_N_SLOW < count < ICP_N_FAST); beyond them guphi_ctrl takes the constant columns
// BAND_ICP_FAST / BAND_ICP_SLOW (guphi_ctrl's header). Icarus 13 has no unpacked array parameters:
// compiled with GUPHI_FLAT_BAND_TABLE, the same values come from band_table_flat.svh
// (BAND_ICP_FLAT, band b at bits 4b+3:4b), which the reset bench writes from band_table.svh before
// it compiles.
module regs
  import guphi_pkg::*;
(
    input  logic                          clk,
    input  logic                          rst_n,
    input  logic [4:0]                    reg_addr,
    input  logic [15:0]                   reg_wdata,
    input  logic                          reg_we,
    output logic [15:0]                   reg_rdata,
    // status in
    input  logic                          lock,
    input  logic                          lol,
    input  logic                          ref_loss,
    input  logic                          cal_fail,
    input  logic                          cal_done,
    input  logic                          ring_dead,
    input  logic                          fb_quiet,
    input  logic [KICK_W-1:0]             kicks,
    input  logic                          search_busy,
    input  logic                          sweep_busy,
    input  logic                          sweep_done,
    input  logic                          mon_err,
    input  logic                          vc_pre,
    input  logic                          en,
    input  logic [2:0]                    seq_state,
    input  logic [3:0]                    band,
    input  logic [3:0]                    icp,
    input  logic [FBCNT_W-1:0]            cal_count,
    input  logic [MON_READINGS-1:0][15:0] mon_res,
    input  logic [15:0]                   mon_mean,
    input  logic [MON_READINGS-1:0]       mon_near,
    input  logic [MON_REF_W-1:0]          mon_ratio,
    input  logic [15:0]                   mon_cdev,    // the code reading handed out
    input  logic [15:0]                   mon_cidx,    // [6:0] its code, [7] lane, [8] near, [9] ready
    input  logic [15:0]                   mon_xval,    // the extreme xsel names
    // control out
    output logic                          restart,
    output logic                          sweep,
    output logic                          lol_clr,
    output logic                          fail_clr,
    output logic [3:0]                    ovr_band,
    output logic                          ovr_band_en,
    output logic [3:0]                    ovr_icp,
    output logic                          ovr_icp_en,
    output logic [6:0]                    mon_code,
    output logic [2:0]                    mon_off,
    output logic                          mon_force,
    output logic                          codes,       // start a sweep over codes (pulse)
    output logic                          code_ack,    // the code reading taken (pulse)
    output logic [6:0]                    code_first,
    output logic [6:0]                    code_last_n,
    output logic [6:0]                    code_stride,
    output logic [1:0]                    code_lanes,
    output logic [3:0]                    xsel,
    output logic [63:0]                   table_icp   // band b's pump code at bits 4b+3:4b
);
`ifdef GUPHI_FLAT_BAND_TABLE
`include "band_table_flat.svh"
  function automatic logic [3:0] icp_reset(input int b);
    return BAND_ICP_FLAT[4*b+:4];
  endfunction
`else
`include "band_table.svh"
  function automatic logic [3:0] icp_reset(input int b);
    return BAND_ICP[b];
  endfunction
`endif

  logic [63:0] table_rst;
  for (genvar b = 0; b < 16; b++) begin : g_rst
    assign table_rst[4*b+:4] = icp_reset(b);
  end

  logic wr_ctrl, mon_locked, cfg_refused;
  assign wr_ctrl = reg_we && (reg_addr == A_CTRL);
  // a sweep runs or is starting: the monitor's configuration is refused
  assign mon_locked = sweep_busy | sweep | codes;

  always_ff @(posedge clk) begin
    if (!rst_n) begin
      restart     <= 1'b0;
      sweep       <= 1'b0;
      lol_clr     <= 1'b0;
      fail_clr    <= 1'b0;
      ovr_band    <= 4'd0;
      ovr_band_en <= 1'b0;
      ovr_icp     <= 4'd0;
      ovr_icp_en  <= 1'b0;
      mon_code    <= 7'd0;
      mon_off     <= 3'd2;
      mon_force   <= 1'b0;
      codes       <= 1'b0;
      code_ack    <= 1'b0;
      code_first  <= 7'd0;
      code_last_n <= 7'd127;
      code_stride <= 7'd1;
      code_lanes  <= 2'b11;
      xsel        <= 4'd0;
      cfg_refused <= 1'b0;
      table_icp   <= table_rst;
    end else begin
      // cleared when a start is taken (none runs), set by a refused write (which wins)
      if ((sweep || codes) && !sweep_busy) cfg_refused <= 1'b0;
      restart  <= wr_ctrl && reg_wdata[0];
      sweep    <= wr_ctrl && reg_wdata[1];
      lol_clr  <= wr_ctrl && reg_wdata[2];
      fail_clr <= wr_ctrl && reg_wdata[3];
      codes    <= wr_ctrl && reg_wdata[4];
      code_ack <= wr_ctrl && reg_wdata[5];
      if (reg_we) begin
        case (reg_addr)
          A_OVERRIDE: begin
            ovr_band    <= reg_wdata[3:0];
            ovr_band_en <= reg_wdata[4];
            ovr_icp     <= reg_wdata[11:8];
            ovr_icp_en  <= reg_wdata[12];
          end
          A_MONCFG: begin
            if (mon_locked) cfg_refused <= 1'b1;
            else begin
              mon_code  <= reg_wdata[6:0];
              mon_off   <= reg_wdata[10:8];
              mon_force <= reg_wdata[12];
            end
          end
          A_MONSPAN: begin
            if (mon_locked) cfg_refused <= 1'b1;
            else begin
              code_first  <= reg_wdata[6:0];
              code_last_n <= reg_wdata[14:8];
            end
          end
          A_MONSTEP: begin
            if (mon_locked) cfg_refused <= 1'b1;
            else begin
              code_stride <= reg_wdata[6:0];
              code_lanes  <= reg_wdata[9:8];
              xsel        <= reg_wdata[15:12];
            end
          end
          A_TABLE0:     table_icp[15:0]  <= reg_wdata;
          A_TABLE0 + 1: table_icp[31:16] <= reg_wdata;
          A_TABLE0 + 2: table_icp[47:32] <= reg_wdata;
          A_TABLE0 + 3: table_icp[63:48] <= reg_wdata;
          default: ;
        endcase
      end
    end
  end

  // registered read
  always_ff @(posedge clk) begin
      if (reg_addr >= A_MONRES0 && reg_addr < A_MONRES0 + 5'(MON_READINGS)) begin
        reg_rdata <= mon_res[reg_addr-A_MONRES0];
      end else begin
        case (reg_addr)
          A_STATUS:
          reg_rdata <= {mon_cidx[9], cfg_refused, ref_loss, seq_state, en, vc_pre, mon_err, sweep_done, sweep_busy,
                        search_busy, cal_done, cal_fail, lol, lock};
          A_BAND:       reg_rdata <= {8'h00, icp, band};
          A_CALCOUNT:   reg_rdata <= 16'(cal_count);
          A_OVERRIDE:   reg_rdata <= {3'b000, ovr_icp_en, ovr_icp, 3'b000, ovr_band_en, ovr_band};
          A_MONCFG:     reg_rdata <= {3'b000, mon_force, 1'b0, mon_off, 1'b0, mon_code};
          A_MONMEAN:    reg_rdata <= mon_mean;
          A_MONNEAR:    reg_rdata <= 16'(mon_near);
          A_MONRATIO:   reg_rdata <= 16'(mon_ratio);
          A_MONSPAN:    reg_rdata <= {1'b0, code_last_n, 1'b0, code_first};
          A_MONSTEP:    reg_rdata <= {xsel, 2'b00, code_lanes, 1'b0, code_stride};
          A_MONCODE:    reg_rdata <= mon_cdev;
          A_MONCIDX:    reg_rdata <= {mon_cidx[9], 5'b00000, mon_cidx[8:7], 1'b0, mon_cidx[6:0]};
          A_MONX:       reg_rdata <= mon_xval;
          A_RING:       reg_rdata <= {12'h000, 2'(kicks), fb_quiet, ring_dead};
          A_TABLE0:     reg_rdata <= table_icp[15:0];
          A_TABLE0 + 1: reg_rdata <= table_icp[31:16];
          A_TABLE0 + 2: reg_rdata <= table_icp[47:32];
          A_TABLE0 + 3: reg_rdata <= table_icp[63:48];
          A_ID:         reg_rdata <= ID_VALUE;
          default:      reg_rdata <= 16'h0000;
        endcase
      end
  end
endmodule
