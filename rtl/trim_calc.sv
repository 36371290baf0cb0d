`timescale 1ns/1ps

module trim_calc (
  input  logic               long_window,
  input  logic [1:0]         mult,
  input  logic [11:0]        window_count,
  input  logic [11:0]        gain,
  output logic signed [12:0] error,
  output logic [8:0]         target,
  output logic [11:0]        prior_gain,
  output logic signed [12:0] level,
  output logic signed [23:0] steps
);

  logic [12:0] magnitude;
  logic [7:0]  limited;
  logic [9:0]  clamped;
  logic [21:0] product;

  // target W N / 8, and the prior gain of 0.21 % a trim cycle in 1/256 cycle per count of a final window
  always_comb begin
    case (mult)
      2'd0:    begin prior_gain = 12'd544; end
      2'd1:    begin prior_gain = 12'd476; end
      default: begin prior_gain = 12'd423; end
    endcase
    case ({long_window, mult})
      3'b000:          target = 9'd56;
      3'b001:          target = 9'd64;
      3'b010, 3'b011:  target = 9'd72;
      3'b100:          target = 9'd224;
      3'b101:          target = 9'd256;
      default:         target = 9'd288;
    endcase
  end

  // error in counts of a final window, a short window counting four
  assign error = $signed({1'b0, window_count}) - $signed({4'd0, target});
  assign magnitude = error < 0 ? 13'(-error) : 13'(error);
  assign limited = magnitude > 13'd255 ? 8'd255 : magnitude[7:0];
  assign clamped = long_window ? {2'd0, limited} : {limited, 2'd0};
  assign level = error < 0 ? -$signed({3'd0, clamped}) : $signed({3'd0, clamped});
  assign product = clamped * gain;
  assign steps = error < 0 ? -$signed({2'd0, product}) : $signed({2'd0, product});

endmodule
