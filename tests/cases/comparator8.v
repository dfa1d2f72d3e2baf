// Eight-bit magnitude and equality comparator with the larger operand and a parity bit.
module comparator8 (a, b, equal, greater, less, larger, parity);
  input [7:0] a, b;
  output equal, greater, less, parity;
  output [7:0] larger;

  assign equal = a == b;
  assign greater = a > b;
  assign less = a < b;
  assign larger = greater ? a : b;
  assign parity = ^{a, b};
endmodule
