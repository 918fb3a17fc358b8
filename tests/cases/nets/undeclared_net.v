// net p9 on u1 is neither a port nor a wire
module t (p0, p2);
  input p0;
  output p2;
  wire p1;
  sky130_fd_sc_hd__inv_1 u0 (.A(p0), .Y(p1));
  sky130_fd_sc_hd__inv_1 u1 (.A(p9), .Y(p2));
endmodule
