// p2 is driven by an assign
module t (p0, p2);
  input p0;
  output p2;
  wire p1;
  sky130_fd_sc_hd__inv_1 u0 (.A(p0), .Y(p1));
  assign p2 = p1;
endmodule
