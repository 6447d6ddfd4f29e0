// ----------------------------------------------------------------------------
// paths.v  Two stages on a lumped wire
// ----------------------------------------------------------------------------
module chelm_two (in1, out1);
  input  in1;
  output out1;
  wire   n1;

  sky130_fd_sc_hd__lpflow_clkinvkapwr_2 u1 (.A(in1), .Y(n1));
  sky130_fd_sc_hd__lpflow_clkbufkapwr_8 u2 (.A(n1),  .X(out1));
endmodule
