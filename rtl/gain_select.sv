`timescale 1ns/1ps

module gain_select (
  input  logic [1:0]  mult,
  input  logic [11:0] gain,
  output logic [3:0]  code
);

  // With the acquisition current at Icp/128 of code 1, a gain of g (1/256 trim cycle per count of a
  // final window) means G = 512 (3 + code) / (g N) on the main pump. The calibration's ramp and the
  // count's synchroniser make g read about 9 % high, so the code taken is the one nearest
  // G = 0.215 by g, where 3 + code = g N / 2381, which centres the trimmed G near 0.234.
  localparam int UNIT = 2381;

  logic [4:0]  n;
  logic [16:0] product;

  always_comb
    case (mult)
      2'd0:    n = 5'd14;
      2'd1:    n = 5'd16;
      default: n = 5'd18;
    endcase

  assign product = gain * n;

  always_comb begin
    code = 4'd0;
    for (int step = 4; step <= 18; step++)
      if (product >= 17'(UNIT * step - UNIT / 2))
        code = 4'(step - 3);
  end

endmodule
