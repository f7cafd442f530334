// bafsc_cal wrapper for d_cosim

`timescale 1ns / 1ps

// The ivlng bridge maps each instance vector onto one port, MSB first.
// One input and one output vector keep that mapping in a single place.
module bafsc_cal_cosim (
  input  wire [2:0] in_bits,
  output wire [8:0] out_bits
);

  wire       cal;
  wire [4:0] trim;
  wire       bleed;
  wire       cal_done;
  wire       pgood;

  bafsc_cal core (
    .clk      (in_bits[0]),
    .rst_n    (in_bits[1]),
    .dec      (in_bits[2]),
    .cal      (cal),
    .trim     (trim),
    .bleed    (bleed),
    .cal_done (cal_done),
    .pgood    (pgood)
  );

  // Send the complements, which the rail-side output inverters restore
  assign out_bits = ~{pgood, cal_done, bleed, cal, trim};

endmodule
