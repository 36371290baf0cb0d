`timescale 1ns/1ps

module gray_counter (
  input  logic        mon_clk,
  input  logic        rst_n,
  output logic [11:0] gray
);

  logic [11:0] count;
  logic [11:0] next;

  assign next = count + 12'd1;

  always_ff @(posedge mon_clk or negedge rst_n)
    if (!rst_n) begin
      count <= '0;
      gray  <= '0;
    end else begin
      count <= next;
      gray  <= next ^ (next >> 1);
    end

endmodule
