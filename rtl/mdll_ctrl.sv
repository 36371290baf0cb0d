`timescale 1ns/1ps

module mdll_ctrl (
  input  logic        \ref ,
  input  logic        rst_n,
  input  logic        mon_clk,
  input  logic        ref_lost,
  input  logic        early,
  input  logic        late,
  input  logic        reg_wr,
  input  logic [1:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  output logic [15:0] reg_rdata,
  output logic        bias_en,
  output logic        preset,
  output logic        acq_up,
  output logic        acq_dn,
  output logic        inj_en,
  output logic        free_run,
  output logic        pfd_en,
  output logic [3:0]  band,
  output logic [3:0]  icp_trim,
  output logic [1:0]  mult,
  output logic        lock,
  output logic        cal_fail,
  output logic        mon_err
);

  logic clk;
  assign clk = \ref ;

  // resets: registers on rst_n, the sequence also on ref_lost, the monitor counter in its own domain
  logic reg_rst_n, seq_rst_n, mon_rst_n;

  reset_sync reg_reset (.clk(clk), .async_rst_n(rst_n), .rst_n(reg_rst_n));
  reset_sync seq_reset (.clk(clk), .async_rst_n(rst_n && !ref_lost), .rst_n(seq_rst_n));
  reset_sync mon_reset (.clk(mon_clk), .async_rst_n(rst_n), .rst_n(mon_rst_n));

  // monitor count, mon_clk domain into ref
  logic [11:0] gray, count;

  gray_counter counter (.mon_clk(mon_clk), .rst_n(mon_rst_n), .gray(gray));
  count_sync count_in (.clk(clk), .rst_n(reg_rst_n), .gray(gray), .count(count));

  logic ref_lost_synced;

  synchroniser lost_in (.clk(clk), .rst_n(reg_rst_n), .d(ref_lost), .q(ref_lost_synced));

  // registers
  logic [1:0]  requested_mult;
  logic        relock, band_override, monitor_enable, restart;
  logic [3:0]  forced_band;
  logic [2:0]  state;
  logic [11:0] mon_count;
  logic        mon_done;
  logic        lol_set, lost, was_locked;

  ctrl_regs registers (
    .clk           (clk),
    .rst_n         (reg_rst_n),
    .reg_wr        (reg_wr),
    .reg_addr      (reg_addr),
    .reg_wdata     (reg_wdata),
    .reg_rdata     (reg_rdata),
    .lock          (lock),
    .lol_set       (lol_set),
    .cal_fail      (cal_fail),
    .ref_lost      (ref_lost_synced),
    .mon_err       (mon_err),
    .state         (state),
    .band          (band),
    .icp_trim      (icp_trim),
    .mon_count     (mon_count),
    .mon_done      (mon_done),
    .mult          (requested_mult),
    .relock        (relock),
    .band_override (band_override),
    .monitor_enable(monitor_enable),
    .forced_band   (forced_band),
    .restart       (restart)
  );

  // lol on a loss of lock, or on a lock that ref_lost cleared
  always_ff @(posedge clk or negedge reg_rst_n)
    if (!reg_rst_n)
      was_locked <= 1'b0;
    else
      was_locked <= lock;

  assign lol_set = lost || (was_locked && !lock && !seq_rst_n);

  always_ff @(posedge clk or negedge reg_rst_n)
    if (!reg_rst_n)
      bias_en <= 1'b0;
    else
      bias_en <= 1'b1;

  // sequence
  logic inject, run;

  // mult reaches the select counter only while the counter is held
  always_ff @(posedge clk or negedge reg_rst_n)
    if (!reg_rst_n)
      mult <= 2'd1;
    else if (!inject && !inj_en)
      mult <= requested_mult;

  sequencer sequence_control (
    .clk          (clk),
    .rst_n        (seq_rst_n),
    .mult         (mult),
    .relock       (relock),
    .band_override(band_override),
    .forced_band  (forced_band),
    .restart      (restart),
    .count        (count),
    .lock         (lock),
    .lost         (lost),
    .state        (state),
    .run          (run),
    .preset       (preset),
    .acq_up       (acq_up),
    .acq_dn       (acq_dn),
    .inject       (inject),
    .inj_en       (inj_en),
    .free_run     (free_run),
    .pfd_en       (pfd_en),
    .cal_fail     (cal_fail),
    .band         (band),
    .icp_trim     (icp_trim)
  );

  lock_detect lock_window (
    .clk   (clk),
    .rst_n (seq_rst_n),
    .run   (run),
    .pfd_en(pfd_en),
    .early (early),
    .late  (late),
    .lock  (lock),
    .lost  (lost)
  );

  freq_monitor monitor (
    .clk         (clk),
    .rst_n       (reg_rst_n),
    .run         (monitor_enable && lock),
    .mult        (mult),
    .count       (count),
    .window_count(mon_count),
    .done        (mon_done),
    .error       (mon_err)
  );

endmodule
