// ----------------------------------------------------------------------------
// paths.v  Timed paths of the written cells
// ----------------------------------------------------------------------------
// Each chain runs from one input port to one output port. Side inputs are tied
// to the levels that the written when of the timed arc gives.
//
// Paths 4 and 5 hold only the cells of the corner sample, so that every corner CI
// builds has paths to time.
module chelm_paths (in1, in2, in3, in4, in5, out1, out2, out3, out4, out5);
  input  in1, in2, in3, in4, in5;
  output out1, out2, out3, out4, out5;
  wire   p1_n1, p1_n2, p1_n3, p1_n4, p1_n5;
  wire   p2_n1, p2_n2, p2_n3;
  wire   p3_n1, p3_n2, p3_n3;
  wire   p4_n1, p4_n2, p4_n3, p4_n4;
  wire   p5_n1, p5_n2, p5_n3;

  // Path 1: the data arcs, one a cell
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2   p1_u1 (.A(in1),   .Y(p1_n1));
  sky130_fd_sc_hd__lpflow_inputiso1p_1    p1_u2 (.A(p1_n1), .SLEEP(1'b0),   .X(p1_n2));
  sky130_fd_sc_hd__lpflow_inputiso0n_1    p1_u3 (.A(p1_n2), .SLEEP_B(1'b1), .X(p1_n3));
  sky130_fd_sc_hd__lpflow_isobufsrc_4     p1_u4 (.A(p1_n3), .SLEEP(1'b0),   .X(p1_n4));
  sky130_fd_sc_hd__lpflow_clkbufkapwr_8   p1_u5 (.A(p1_n4), .X(p1_n5));
  sky130_fd_sc_hd__lpflow_inputisolatch_1 p1_u6 (.D(p1_n5), .SLEEP_B(1'b1), .Q(out1));

  // Path 2: the isolation enables
  sky130_fd_sc_hd__lpflow_inputiso1p_1    p2_u1 (.A(1'b0),  .SLEEP(in2),    .X(p2_n1));
  sky130_fd_sc_hd__lpflow_inputiso0n_1    p2_u2 (.A(1'b1),  .SLEEP_B(p2_n1), .X(p2_n2));
  sky130_fd_sc_hd__lpflow_isobufsrc_4     p2_u3 (.A(1'b1),  .SLEEP(p2_n2),  .X(p2_n3));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2   p2_u4 (.A(p2_n3), .Y(out2));

  // Path 3: the latch enable, with D high and Q stored low
  sky130_fd_sc_hd__lpflow_clkbufkapwr_8   p3_u1 (.A(in3),   .X(p3_n1));
  sky130_fd_sc_hd__lpflow_inputisolatch_1 p3_u2 (.D(1'b1),  .SLEEP_B(p3_n1), .Q(p3_n2));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2   p3_u3 (.A(p3_n2), .Y(p3_n3));
  sky130_fd_sc_hd__lpflow_inputiso1p_1    p3_u4 (.A(p3_n3), .SLEEP(1'b0),   .X(out3));

  // Path 4: the sample's data arcs and the stacked enable of isobufsrc_4
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2   p4_u1 (.A(in4),   .Y(p4_n1));
  sky130_fd_sc_hd__lpflow_isobufsrc_4     p4_u2 (.A(p4_n1), .SLEEP(1'b0),   .X(p4_n2));
  sky130_fd_sc_hd__lpflow_inputisolatch_1 p4_u3 (.D(p4_n2), .SLEEP_B(1'b1), .Q(p4_n3));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2   p4_u4 (.A(p4_n3), .Y(p4_n4));
  sky130_fd_sc_hd__lpflow_isobufsrc_4     p4_u5 (.A(1'b1),  .SLEEP(p4_n4),  .X(out4));

  // Path 5: the sample's latch enable, with D high and Q stored low
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2   p5_u1 (.A(in5),   .Y(p5_n1));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2   p5_u2 (.A(p5_n1), .Y(p5_n2));
  sky130_fd_sc_hd__lpflow_inputisolatch_1 p5_u3 (.D(1'b1),  .SLEEP_B(p5_n2), .Q(p5_n3));
  sky130_fd_sc_hd__lpflow_isobufsrc_4     p5_u4 (.A(p5_n3), .SLEEP(1'b0),   .X(out5));
endmodule
