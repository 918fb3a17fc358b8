// wire p1 is a bus
module t (p0, p2);
  input p0;
  output p2;
  wire [1:0] p1;
  sky130_fd_sc_hd__inv_1 u0 (.A(p0), .Y(p1));
endmodule
