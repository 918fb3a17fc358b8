// instance u0 is declared twice
module t (p0, p2);
  input p0;
  output p2;
  wire p1;
  sky130_fd_sc_hd__inv_1 u0 (.A(p0), .Y(p1));
  sky130_fd_sc_hd__inv_1 u0 (.A(p1), .Y(p2));
endmodule
