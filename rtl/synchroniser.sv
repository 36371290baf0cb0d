`timescale 1ns/1ps

module synchroniser #(
  parameter int WIDTH = 1
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic [WIDTH-1:0] d,
  output logic [WIDTH-1:0] q
);

  logic [WIDTH-1:0] stage;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      {q, stage} <= '0;
    else
      {q, stage} <= {stage, d};

endmodule
