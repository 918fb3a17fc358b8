// Five inputs of NAND, AND-OR-invert and inverting logic for the map check.
module small (
    input  wire a,
    input  wire b,
    input  wire c,
    input  wire d,
    input  wire e,
    output wire y,
    output wire z,
    output wire w
);

  wire aoi = ~((a & b) | (c & d));

  assign y = aoi;
  assign z = ~(aoi & e);
  assign w = ~e | (b & ~d);

endmodule
