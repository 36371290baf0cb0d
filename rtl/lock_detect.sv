`timescale 1ns/1ps

module lock_detect (
  input  logic clk,
  input  logic rst_n,
  input  logic run,
  input  logic pfd_en,
  input  logic early,
  input  logic late,
  output logic lock,
  output logic lost
);

  localparam int CLEAN_CYCLES = 32;
  localparam int HISTORY = 16;
  localparam int LOSS_FLAGS = 4;

  logic                compared, flagged;
  logic [5:0]          clean;
  logic [HISTORY-1:0]  history, shifted;
  logic [4:0]          flags;

  // flags of the comparison at the last rising edge, with pfd_en as it stood at that edge
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      compared <= 1'b0;
      flagged  <= 1'b0;
    end else begin
      compared <= pfd_en;
      flagged  <= early || late;
    end

  assign shifted = {history[HISTORY-2:0], flagged};

  always_comb begin
    flags = '0;
    for (int index = 0; index < HISTORY; index++)
      flags = flags + 5'(shifted[index]);
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      clean   <= '0;
      history <= '0;
      lock    <= 1'b0;
      lost    <= 1'b0;
    end else if (!run) begin
      clean   <= '0;
      history <= '0;
      lock    <= 1'b0;
      lost    <= 1'b0;
    end else begin
      lost <= 1'b0;
      if (compared) begin
        history <= shifted;
        if (flagged)
          clean <= '0;
        else if (clean != 6'(CLEAN_CYCLES))
          clean <= clean + 6'd1;

        if (!lock && !flagged && clean == 6'(CLEAN_CYCLES - 1))
          lock <= 1'b1;

        if (lock && flags >= 5'(LOSS_FLAGS)) begin
          lock    <= 1'b0;
          lost    <= 1'b1;
          clean   <= '0;
          history <= '0;
        end
      end
    end

endmodule
