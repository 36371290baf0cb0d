`timescale 1ns/1ps

module ctrl_regs (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        reg_wr,
  input  logic [1:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  output logic [15:0] reg_rdata,

  input  logic        lock,
  input  logic        lol_set,
  input  logic        cal_fail,
  input  logic        ref_lost,
  input  logic        mon_err,
  input  logic [2:0]  state,
  input  logic [3:0]  band,
  input  logic [3:0]  icp_trim,
  input  logic [11:0] mon_count,
  input  logic        mon_done,

  output logic [1:0]  mult,
  output logic        relock,
  output logic        band_override,
  output logic        monitor_enable,
  output logic [3:0]  forced_band,
  output logic        restart
);

  localparam logic [1:0] CTRL = 2'd0;
  localparam logic [1:0] BAND = 2'd1;
  localparam logic [1:0] STATUS = 2'd2;
  localparam logic [1:0] MON_COUNT = 2'd3;

  logic lol;
  logic write_ctrl, write_band, clear_lol;

  assign write_ctrl = reg_wr && reg_addr == CTRL;
  assign write_band = reg_wr && reg_addr == BAND;
  assign clear_lol = reg_wr && reg_addr == STATUS && reg_wdata[1];

  assign restart = write_band
                || (write_ctrl && (reg_wdata[1:0] != mult || reg_wdata[3] != band_override));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      mult           <= 2'd1;
      relock         <= 1'b1;
      band_override  <= 1'b0;
      monitor_enable <= 1'b1;
      forced_band    <= 4'd8;
    end else if (write_ctrl) begin
      mult           <= reg_wdata[1:0];
      relock         <= reg_wdata[2];
      band_override  <= reg_wdata[3];
      monitor_enable <= reg_wdata[4];
    end else if (write_band) begin
      forced_band    <= reg_wdata[3:0];
    end

  // a new loss of lock wins over a clearing write in the same cycle
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      lol <= 1'b0;
    else
      lol <= (lol && !clear_lol) || lol_set;

  always_comb
    case (reg_addr)
      CTRL:      reg_rdata = {11'd0, monitor_enable, band_override, relock, mult};
      BAND:      reg_rdata = {4'd0, icp_trim, forced_band, band};
      STATUS:    reg_rdata = {8'd0, state, mon_err, ref_lost, cal_fail, lol, lock};
      MON_COUNT: reg_rdata = {mon_done, 3'd0, mon_count};
      default:   reg_rdata = 16'd0;
    endcase

endmodule
