`timescale 1ns/1ps

module freq_monitor (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        run,
  input  logic [1:0]  mult,
  input  logic [11:0] count,
  output logic [11:0] window_count,
  output logic        done,
  output logic        error
);

  localparam int WINDOW = 1024;

  logic        active;
  logic [9:0]  cycles;
  logic [11:0] start, measured, expected;
  logic [3:0]  tolerance;
  logic signed [12:0] difference;
  logic [12:0] magnitude;

  // 128 N counts expected, flagged beyond floor(0.6 % of that)
  always_comb
    case (mult)
      2'd0:    begin expected = 12'd1792; tolerance = 4'd10; end
      2'd1:    begin expected = 12'd2048; tolerance = 4'd12; end
      default: begin expected = 12'd2304; tolerance = 4'd13; end
    endcase

  assign measured = count - start;
  assign difference = $signed({1'b0, measured}) - $signed({1'b0, expected});
  assign magnitude = difference < 0 ? 13'(-difference) : 13'(difference);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      active       <= 1'b0;
      cycles       <= '0;
      start        <= '0;
      window_count <= '0;
      done         <= 1'b0;
      error        <= 1'b0;
    end else if (!run) begin
      active <= 1'b0;
      cycles <= '0;
    end else if (!active) begin
      active <= 1'b1;
      start  <= count;
      cycles <= '0;
    end else begin
      cycles <= cycles + 10'd1;
      if (cycles == 10'(WINDOW - 1)) begin
        start        <= count;
        window_count <= measured;
        done         <= 1'b1;
        error        <= magnitude > 13'(tolerance);
      end
    end

endmodule
