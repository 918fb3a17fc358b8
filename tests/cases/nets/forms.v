// not wrong: t.v with declarations in the port list, comments, a list of wires and an open pin
module t (input p0, output p2); // header
  wire p1, p3;
  /* two
     inverters */
  sky130_fd_sc_hd__inv_1 u0 (.A(p0), .Y(p1));
  sky130_fd_sc_hd__inv_1 u1 (
    .A(p1),
    .Y(p2)
  );
  sky130_fd_sc_hd__fa_1 u2 (.A(p1), .B(p1), .CIN(p1), .COUT(), .SUM(p3));
endmodule
