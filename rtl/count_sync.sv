`timescale 1ns/1ps

module count_sync (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [11:0] gray,
  output logic [11:0] count
);

  logic [11:0] synced;

  // gray changes one bit per mon_clk edge, so a sample is either the old or the new count
  synchroniser #(.WIDTH(12)) sync (
    .clk  (clk),
    .rst_n(rst_n),
    .d    (gray),
    .q    (synced)
  );

  always_comb
    for (int bit_index = 0; bit_index < 12; bit_index++)
      count[bit_index] = ^(synced >> bit_index);

endmodule
