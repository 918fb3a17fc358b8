// a second module follows the first
module t (p0, p2);
  input p0;
  output p2;
  wire p1;
  sky130_fd_sc_hd__inv_1 u0 (.A(p0), .Y(p1));
  sky130_fd_sc_hd__inv_1 u1 (.A(p1), .Y(p2));
endmodule

module s (a);
  input a;
endmodule
