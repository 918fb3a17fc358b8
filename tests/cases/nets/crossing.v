module crossing (a0, a1, a2, a3, y0, y1, y2, y3);
  input a0, a1, a2, a3;
  output y0, y1, y2, y3;
  sky130_fd_sc_hd__inv_1 u0 (.A(a0), .Y(y0));
  sky130_fd_sc_hd__inv_1 u1 (.A(a1), .Y(y1));
  sky130_fd_sc_hd__inv_1 u2 (.A(a2), .Y(y2));
  sky130_fd_sc_hd__inv_1 u3 (.A(a3), .Y(y3));
endmodule
