// ----------------------------------------------------------------------------
// paths.v  Timed paths of the written cells
// ----------------------------------------------------------------------------
// Each chain runs from one input port to one output port. Side inputs are tied
// to the levels that the written when of the timed arc gives.
//
// Paths 4 to 7, 10 to 12, 15 and 16 hold only the cells of the corner sample,
// so that every corner CI builds has paths to time.
//
// An instance whose output no instance reads is a side load of its input net. On a
// net between stages each is a copy of the next stage's cell and pin, tied to the
// same state; on an output port's net each is tied to a state of its arc's when.
// Either way the net carries four or eight pins that switch as the path does.
module chelm_paths (in1, in2, in3, in4, in5, in6, in7, in8, in9, in10, in11, in12,
                    in13, in14, in15, in16, in17, out1, out2, out3, out4, out5,
                    out6, out7, out8, out9, out10, out11, out12, out13, out14,
                    out15, out16, out17);
  input  in1, in2, in3, in4, in5, in6, in7, in8, in9, in10, in11, in12, in13, in14,
         in15, in16, in17;
  output out1, out2, out3, out4, out5, out6, out7, out8, out9, out10, out11, out12;
  output out13, out14, out15, out16, out17;
  wire   p1_n1, p1_n2, p1_n3, p1_n4, p1_n5;
  wire   p2_n1, p2_n2, p2_n3;
  wire   p3_n1, p3_n2, p3_n3;
  wire   p4_n1, p4_n2, p4_n3, p4_n4;
  wire   p5_n1, p5_n2, p5_n3;
  wire   p6_n1, p6_n2;
  wire   p6_s1_1, p6_s1_2, p6_s1_3, p6_s1_4, p6_s1_5, p6_s1_6, p6_s1_7, p6_s2_1;
  wire   p6_s2_2, p6_s2_3, p6_s2_4, p6_s2_5, p6_s2_6, p6_s2_7;
  wire   p7_n1, p7_n2, p7_n3;
  wire   p7_s1_1, p7_s1_2, p7_s1_3, p7_s2_1, p7_s2_2, p7_s2_3, p7_s3_1, p7_s3_2;
  wire   p7_s3_3;
  wire   p8_n1, p8_n2;
  wire   p8_s1_1, p8_s1_2, p8_s1_3, p8_s1_4, p8_s1_5, p8_s1_6, p8_s1_7, p8_s2_1;
  wire   p8_s2_2, p8_s2_3, p8_s2_4, p8_s2_5, p8_s2_6, p8_s2_7;
  wire   p9_n1, p9_n2, p9_n3;
  wire   p9_s1_1, p9_s1_2, p9_s1_3, p9_s2_1, p9_s2_2, p9_s2_3, p9_s3_1, p9_s3_2;
  wire   p9_s3_3;
  wire   p10_s1_1, p10_s1_2, p10_s1_3, p10_s1_4;
  wire   p11_s1_1, p11_s1_2, p11_s1_3, p11_s1_4, p11_s1_5, p11_s1_6, p11_s1_7, p11_s1_8;
  wire   p12_s1_1, p12_s1_2, p12_s1_3, p12_s1_4, p12_s1_5, p12_s1_6, p12_s1_7, p12_s1_8;
  wire   p13_n1;
  wire   p13_s1_1, p13_s1_2, p13_s1_3, p13_s1_4, p13_s1_5, p13_s1_6, p13_s1_7, p13_s2_1;
  wire   p13_s2_2, p13_s2_3, p13_s2_4, p13_s2_5, p13_s2_6, p13_s2_7, p13_s2_8;
  wire   p14_n1;
  wire   p14_s1_1, p14_s1_2, p14_s1_3, p14_s2_1, p14_s2_2, p14_s2_3, p14_s2_4;
  wire   p15_n1, p15_n2, p15_n3;
  wire   p15_s1_1, p15_s1_2, p15_s1_3;
  wire   p15_s2_1, p15_s2_2, p15_s2_3;
  wire   p15_s3_1, p15_s3_2, p15_s3_3;
  wire   p15_s4_1, p15_s4_2, p15_s4_3, p15_s4_4;
  wire   p16_n1, p16_n2, p16_n3;
  wire   p16_s1_1, p16_s1_2, p16_s1_3, p16_s1_4, p16_s1_5, p16_s1_6, p16_s1_7;
  wire   p16_s2_1, p16_s2_2, p16_s2_3, p16_s2_4, p16_s2_5, p16_s2_6, p16_s2_7;
  wire   p16_s3_1, p16_s3_2, p16_s3_3, p16_s3_4, p16_s3_5, p16_s3_6, p16_s3_7;
  wire   p16_s4_1, p16_s4_2, p16_s4_3, p16_s4_4, p16_s4_5, p16_s4_6, p16_s4_7, p16_s4_8;
  wire   p17_n1, p17_n2, p17_n3;
  wire   p17_s1_1, p17_s1_2, p17_s1_3, p17_s1_4, p17_s1_5, p17_s1_6, p17_s1_7;
  wire   p17_s2_1, p17_s2_2, p17_s2_3, p17_s2_4, p17_s2_5, p17_s2_6, p17_s2_7;
  wire   p17_s3_1, p17_s3_2, p17_s3_3, p17_s3_4, p17_s3_5, p17_s3_6, p17_s3_7;
  wire   p17_s4_1, p17_s4_2, p17_s4_3, p17_s4_4, p17_s4_5, p17_s4_6, p17_s4_7, p17_s4_8;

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
  // Path 6: fanout 8 on the stacked enable and on the inverter, whose copies
  // drive 10 fF each
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2   p6_u1 (.A(in6), .Y(p6_n1));
  sky130_fd_sc_hd__lpflow_isobufsrc_4     p6_u2 (.A(1'b1), .SLEEP(p6_n1), .X(p6_n2));
  sky130_fd_sc_hd__lpflow_isobufsrc_4     p6_f1_1 (.A(1'b1), .SLEEP(p6_n1), .X(p6_s1_1));
  sky130_fd_sc_hd__lpflow_isobufsrc_4     p6_f1_2 (.A(1'b1), .SLEEP(p6_n1), .X(p6_s1_2));
  sky130_fd_sc_hd__lpflow_isobufsrc_4     p6_f1_3 (.A(1'b1), .SLEEP(p6_n1), .X(p6_s1_3));
  sky130_fd_sc_hd__lpflow_isobufsrc_4     p6_f1_4 (.A(1'b1), .SLEEP(p6_n1), .X(p6_s1_4));
  sky130_fd_sc_hd__lpflow_isobufsrc_4     p6_f1_5 (.A(1'b1), .SLEEP(p6_n1), .X(p6_s1_5));
  sky130_fd_sc_hd__lpflow_isobufsrc_4     p6_f1_6 (.A(1'b1), .SLEEP(p6_n1), .X(p6_s1_6));
  sky130_fd_sc_hd__lpflow_isobufsrc_4     p6_f1_7 (.A(1'b1), .SLEEP(p6_n1), .X(p6_s1_7));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2   p6_u3 (.A(p6_n2), .Y(out6));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2   p6_f2_1 (.A(p6_n2), .Y(p6_s2_1));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2   p6_f2_2 (.A(p6_n2), .Y(p6_s2_2));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2   p6_f2_3 (.A(p6_n2), .Y(p6_s2_3));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2   p6_f2_4 (.A(p6_n2), .Y(p6_s2_4));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2   p6_f2_5 (.A(p6_n2), .Y(p6_s2_5));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2   p6_f2_6 (.A(p6_n2), .Y(p6_s2_6));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2   p6_f2_7 (.A(p6_n2), .Y(p6_s2_7));

  // Path 7: fanout 4 on the sample's data pins, the latch's D among them
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2   p7_u1 (.A(in7), .Y(p7_n1));
  sky130_fd_sc_hd__lpflow_isobufsrc_4     p7_u2 (.A(p7_n1), .SLEEP(1'b0), .X(p7_n2));
  sky130_fd_sc_hd__lpflow_isobufsrc_4     p7_f1_1 (.A(p7_n1), .SLEEP(1'b0), .X(p7_s1_1));
  sky130_fd_sc_hd__lpflow_isobufsrc_4     p7_f1_2 (.A(p7_n1), .SLEEP(1'b0), .X(p7_s1_2));
  sky130_fd_sc_hd__lpflow_isobufsrc_4     p7_f1_3 (.A(p7_n1), .SLEEP(1'b0), .X(p7_s1_3));
  sky130_fd_sc_hd__lpflow_inputisolatch_1 p7_u3 (.D(p7_n2), .SLEEP_B(1'b1), .Q(p7_n3));
  sky130_fd_sc_hd__lpflow_inputisolatch_1 p7_f2_1 (.D(p7_n2), .SLEEP_B(1'b1), .Q(p7_s2_1));
  sky130_fd_sc_hd__lpflow_inputisolatch_1 p7_f2_2 (.D(p7_n2), .SLEEP_B(1'b1), .Q(p7_s2_2));
  sky130_fd_sc_hd__lpflow_inputisolatch_1 p7_f2_3 (.D(p7_n2), .SLEEP_B(1'b1), .Q(p7_s2_3));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2   p7_u4 (.A(p7_n3), .Y(out7));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2   p7_f3_1 (.A(p7_n3), .Y(p7_s3_1));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2   p7_f3_2 (.A(p7_n3), .Y(p7_s3_2));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2   p7_f3_3 (.A(p7_n3), .Y(p7_s3_3));

  // Path 8: the inverter drives eight clock buffers, whose copies drive 10 fF
  // each, and the buffer drives eight isolation inputs
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2   p8_u1 (.A(in8), .Y(p8_n1));
  sky130_fd_sc_hd__lpflow_clkbufkapwr_8   p8_u2 (.A(p8_n1), .X(p8_n2));
  sky130_fd_sc_hd__lpflow_clkbufkapwr_8   p8_f1_1 (.A(p8_n1), .X(p8_s1_1));
  sky130_fd_sc_hd__lpflow_clkbufkapwr_8   p8_f1_2 (.A(p8_n1), .X(p8_s1_2));
  sky130_fd_sc_hd__lpflow_clkbufkapwr_8   p8_f1_3 (.A(p8_n1), .X(p8_s1_3));
  sky130_fd_sc_hd__lpflow_clkbufkapwr_8   p8_f1_4 (.A(p8_n1), .X(p8_s1_4));
  sky130_fd_sc_hd__lpflow_clkbufkapwr_8   p8_f1_5 (.A(p8_n1), .X(p8_s1_5));
  sky130_fd_sc_hd__lpflow_clkbufkapwr_8   p8_f1_6 (.A(p8_n1), .X(p8_s1_6));
  sky130_fd_sc_hd__lpflow_clkbufkapwr_8   p8_f1_7 (.A(p8_n1), .X(p8_s1_7));
  sky130_fd_sc_hd__lpflow_inputiso1p_1    p8_u3 (.A(p8_n2), .SLEEP(1'b0), .X(out8));
  sky130_fd_sc_hd__lpflow_inputiso1p_1    p8_f2_1 (.A(p8_n2), .SLEEP(1'b0), .X(p8_s2_1));
  sky130_fd_sc_hd__lpflow_inputiso1p_1    p8_f2_2 (.A(p8_n2), .SLEEP(1'b0), .X(p8_s2_2));
  sky130_fd_sc_hd__lpflow_inputiso1p_1    p8_f2_3 (.A(p8_n2), .SLEEP(1'b0), .X(p8_s2_3));
  sky130_fd_sc_hd__lpflow_inputiso1p_1    p8_f2_4 (.A(p8_n2), .SLEEP(1'b0), .X(p8_s2_4));
  sky130_fd_sc_hd__lpflow_inputiso1p_1    p8_f2_5 (.A(p8_n2), .SLEEP(1'b0), .X(p8_s2_5));
  sky130_fd_sc_hd__lpflow_inputiso1p_1    p8_f2_6 (.A(p8_n2), .SLEEP(1'b0), .X(p8_s2_6));
  sky130_fd_sc_hd__lpflow_inputiso1p_1    p8_f2_7 (.A(p8_n2), .SLEEP(1'b0), .X(p8_s2_7));

  // Path 9: fanout 4 on the isolation enables and data pin, the first net
  // behind a pi wire
  sky130_fd_sc_hd__lpflow_inputiso0n_1    p9_u1 (.A(1'b1), .SLEEP_B(in9), .X(p9_n1));
  sky130_fd_sc_hd__lpflow_isobufsrc_4     p9_u2 (.A(1'b1), .SLEEP(p9_n1), .X(p9_n2));
  sky130_fd_sc_hd__lpflow_isobufsrc_4     p9_f1_1 (.A(1'b1), .SLEEP(p9_n1), .X(p9_s1_1));
  sky130_fd_sc_hd__lpflow_isobufsrc_4     p9_f1_2 (.A(1'b1), .SLEEP(p9_n1), .X(p9_s1_2));
  sky130_fd_sc_hd__lpflow_isobufsrc_4     p9_f1_3 (.A(1'b1), .SLEEP(p9_n1), .X(p9_s1_3));
  sky130_fd_sc_hd__lpflow_inputiso0n_1    p9_u3 (.A(p9_n2), .SLEEP_B(1'b1), .X(p9_n3));
  sky130_fd_sc_hd__lpflow_inputiso0n_1    p9_f2_1 (.A(p9_n2), .SLEEP_B(1'b1), .X(p9_s2_1));
  sky130_fd_sc_hd__lpflow_inputiso0n_1    p9_f2_2 (.A(p9_n2), .SLEEP_B(1'b1), .X(p9_s2_2));
  sky130_fd_sc_hd__lpflow_inputiso0n_1    p9_f2_3 (.A(p9_n2), .SLEEP_B(1'b1), .X(p9_s2_3));
  sky130_fd_sc_hd__lpflow_inputiso1p_1    p9_u4 (.A(1'b0), .SLEEP(p9_n3), .X(out9));
  sky130_fd_sc_hd__lpflow_inputiso1p_1    p9_f3_1 (.A(1'b0), .SLEEP(p9_n3), .X(p9_s3_1));
  sky130_fd_sc_hd__lpflow_inputiso1p_1    p9_f3_2 (.A(1'b0), .SLEEP(p9_n3), .X(p9_s3_2));
  sky130_fd_sc_hd__lpflow_inputiso1p_1    p9_f3_3 (.A(1'b0), .SLEEP(p9_n3), .X(p9_s3_3));

  // Paths 10 to 12: one stage from the input port, whose output net carries four
  // or eight inverter inputs or eight stacked enables
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2   p10_u1 (.A(in10), .Y(out10));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2   p10_f1_1 (.A(out10), .Y(p10_s1_1));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2   p10_f1_2 (.A(out10), .Y(p10_s1_2));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2   p10_f1_3 (.A(out10), .Y(p10_s1_3));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2   p10_f1_4 (.A(out10), .Y(p10_s1_4));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2   p11_u1 (.A(in11), .Y(out11));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2   p11_f1_1 (.A(out11), .Y(p11_s1_1));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2   p11_f1_2 (.A(out11), .Y(p11_s1_2));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2   p11_f1_3 (.A(out11), .Y(p11_s1_3));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2   p11_f1_4 (.A(out11), .Y(p11_s1_4));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2   p11_f1_5 (.A(out11), .Y(p11_s1_5));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2   p11_f1_6 (.A(out11), .Y(p11_s1_6));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2   p11_f1_7 (.A(out11), .Y(p11_s1_7));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2   p11_f1_8 (.A(out11), .Y(p11_s1_8));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2   p12_u1 (.A(in12), .Y(out12));
  sky130_fd_sc_hd__lpflow_isobufsrc_4     p12_f1_1 (.A(1'b1), .SLEEP(out12), .X(p12_s1_1));
  sky130_fd_sc_hd__lpflow_isobufsrc_4     p12_f1_2 (.A(1'b1), .SLEEP(out12), .X(p12_s1_2));
  sky130_fd_sc_hd__lpflow_isobufsrc_4     p12_f1_3 (.A(1'b1), .SLEEP(out12), .X(p12_s1_3));
  sky130_fd_sc_hd__lpflow_isobufsrc_4     p12_f1_4 (.A(1'b1), .SLEEP(out12), .X(p12_s1_4));
  sky130_fd_sc_hd__lpflow_isobufsrc_4     p12_f1_5 (.A(1'b1), .SLEEP(out12), .X(p12_s1_5));
  sky130_fd_sc_hd__lpflow_isobufsrc_4     p12_f1_6 (.A(1'b1), .SLEEP(out12), .X(p12_s1_6));
  sky130_fd_sc_hd__lpflow_isobufsrc_4     p12_f1_7 (.A(1'b1), .SLEEP(out12), .X(p12_s1_7));
  sky130_fd_sc_hd__lpflow_isobufsrc_4     p12_f1_8 (.A(1'b1), .SLEEP(out12), .X(p12_s1_8));

  // Path 13: two stages at fanout 8, the inverter into 8 isolation data
  // inputs and the isolation gate into 8 inverter inputs
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2   p13_u1 (.A(in13), .Y(p13_n1));
  sky130_fd_sc_hd__lpflow_inputiso1p_1    p13_u2 (.A(p13_n1), .SLEEP(1'b0), .X(out13));
  sky130_fd_sc_hd__lpflow_inputiso1p_1    p13_f1_1 (.A(p13_n1), .SLEEP(1'b0), .X(p13_s1_1));
  sky130_fd_sc_hd__lpflow_inputiso1p_1    p13_f1_2 (.A(p13_n1), .SLEEP(1'b0), .X(p13_s1_2));
  sky130_fd_sc_hd__lpflow_inputiso1p_1    p13_f1_3 (.A(p13_n1), .SLEEP(1'b0), .X(p13_s1_3));
  sky130_fd_sc_hd__lpflow_inputiso1p_1    p13_f1_4 (.A(p13_n1), .SLEEP(1'b0), .X(p13_s1_4));
  sky130_fd_sc_hd__lpflow_inputiso1p_1    p13_f1_5 (.A(p13_n1), .SLEEP(1'b0), .X(p13_s1_5));
  sky130_fd_sc_hd__lpflow_inputiso1p_1    p13_f1_6 (.A(p13_n1), .SLEEP(1'b0), .X(p13_s1_6));
  sky130_fd_sc_hd__lpflow_inputiso1p_1    p13_f1_7 (.A(p13_n1), .SLEEP(1'b0), .X(p13_s1_7));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2   p13_f2_1 (.A(out13), .Y(p13_s2_1));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2   p13_f2_2 (.A(out13), .Y(p13_s2_2));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2   p13_f2_3 (.A(out13), .Y(p13_s2_3));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2   p13_f2_4 (.A(out13), .Y(p13_s2_4));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2   p13_f2_5 (.A(out13), .Y(p13_s2_5));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2   p13_f2_6 (.A(out13), .Y(p13_s2_6));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2   p13_f2_7 (.A(out13), .Y(p13_s2_7));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2   p13_f2_8 (.A(out13), .Y(p13_s2_8));

  // Path 14: two stages at fanout 4, the inverter into 4 isolation data
  // inputs and the isolation gate into 4 inverter inputs
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2   p14_u1 (.A(in14), .Y(p14_n1));
  sky130_fd_sc_hd__lpflow_inputiso1p_1    p14_u2 (.A(p14_n1), .SLEEP(1'b0), .X(out14));
  sky130_fd_sc_hd__lpflow_inputiso1p_1    p14_f1_1 (.A(p14_n1), .SLEEP(1'b0), .X(p14_s1_1));
  sky130_fd_sc_hd__lpflow_inputiso1p_1    p14_f1_2 (.A(p14_n1), .SLEEP(1'b0), .X(p14_s1_2));
  sky130_fd_sc_hd__lpflow_inputiso1p_1    p14_f1_3 (.A(p14_n1), .SLEEP(1'b0), .X(p14_s1_3));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2   p14_f2_1 (.A(out14), .Y(p14_s2_1));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2   p14_f2_2 (.A(out14), .Y(p14_s2_2));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2   p14_f2_3 (.A(out14), .Y(p14_s2_3));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2   p14_f2_4 (.A(out14), .Y(p14_s2_4));

  // Path 15: four inverters at fanout 4
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2   p15_u1 (.A(in15), .Y(p15_n1));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2   p15_f1_1 (.A(p15_n1), .Y(p15_s1_1));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2   p15_f1_2 (.A(p15_n1), .Y(p15_s1_2));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2   p15_f1_3 (.A(p15_n1), .Y(p15_s1_3));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2   p15_u2 (.A(p15_n1), .Y(p15_n2));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2   p15_f2_1 (.A(p15_n2), .Y(p15_s2_1));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2   p15_f2_2 (.A(p15_n2), .Y(p15_s2_2));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2   p15_f2_3 (.A(p15_n2), .Y(p15_s2_3));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2   p15_u3 (.A(p15_n2), .Y(p15_n3));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2   p15_f3_1 (.A(p15_n3), .Y(p15_s3_1));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2   p15_f3_2 (.A(p15_n3), .Y(p15_s3_2));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2   p15_f3_3 (.A(p15_n3), .Y(p15_s3_3));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2   p15_u4 (.A(p15_n3), .Y(out15));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2   p15_f4_1 (.A(out15), .Y(p15_s4_1));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2   p15_f4_2 (.A(out15), .Y(p15_s4_2));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2   p15_f4_3 (.A(out15), .Y(p15_s4_3));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2   p15_f4_4 (.A(out15), .Y(p15_s4_4));

  // Path 16: four inverters at fanout 8
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2   p16_u1 (.A(in16), .Y(p16_n1));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2   p16_f1_1 (.A(p16_n1), .Y(p16_s1_1));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2   p16_f1_2 (.A(p16_n1), .Y(p16_s1_2));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2   p16_f1_3 (.A(p16_n1), .Y(p16_s1_3));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2   p16_f1_4 (.A(p16_n1), .Y(p16_s1_4));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2   p16_f1_5 (.A(p16_n1), .Y(p16_s1_5));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2   p16_f1_6 (.A(p16_n1), .Y(p16_s1_6));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2   p16_f1_7 (.A(p16_n1), .Y(p16_s1_7));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2   p16_u2 (.A(p16_n1), .Y(p16_n2));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2   p16_f2_1 (.A(p16_n2), .Y(p16_s2_1));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2   p16_f2_2 (.A(p16_n2), .Y(p16_s2_2));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2   p16_f2_3 (.A(p16_n2), .Y(p16_s2_3));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2   p16_f2_4 (.A(p16_n2), .Y(p16_s2_4));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2   p16_f2_5 (.A(p16_n2), .Y(p16_s2_5));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2   p16_f2_6 (.A(p16_n2), .Y(p16_s2_6));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2   p16_f2_7 (.A(p16_n2), .Y(p16_s2_7));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2   p16_u3 (.A(p16_n2), .Y(p16_n3));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2   p16_f3_1 (.A(p16_n3), .Y(p16_s3_1));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2   p16_f3_2 (.A(p16_n3), .Y(p16_s3_2));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2   p16_f3_3 (.A(p16_n3), .Y(p16_s3_3));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2   p16_f3_4 (.A(p16_n3), .Y(p16_s3_4));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2   p16_f3_5 (.A(p16_n3), .Y(p16_s3_5));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2   p16_f3_6 (.A(p16_n3), .Y(p16_s3_6));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2   p16_f3_7 (.A(p16_n3), .Y(p16_s3_7));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2   p16_u4 (.A(p16_n3), .Y(out16));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2   p16_f4_1 (.A(out16), .Y(p16_s4_1));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2   p16_f4_2 (.A(out16), .Y(p16_s4_2));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2   p16_f4_3 (.A(out16), .Y(p16_s4_3));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2   p16_f4_4 (.A(out16), .Y(p16_s4_4));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2   p16_f4_5 (.A(out16), .Y(p16_s4_5));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2   p16_f4_6 (.A(out16), .Y(p16_s4_6));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2   p16_f4_7 (.A(out16), .Y(p16_s4_7));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2   p16_f4_8 (.A(out16), .Y(p16_s4_8));

  // Path 17: the clock chain of buffer, two inverters and buffer at fanout 8
  sky130_fd_sc_hd__lpflow_clkbufkapwr_8   p17_u1 (.A(in17), .X(p17_n1));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2   p17_f1_1 (.A(p17_n1), .Y(p17_s1_1));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2   p17_f1_2 (.A(p17_n1), .Y(p17_s1_2));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2   p17_f1_3 (.A(p17_n1), .Y(p17_s1_3));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2   p17_f1_4 (.A(p17_n1), .Y(p17_s1_4));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2   p17_f1_5 (.A(p17_n1), .Y(p17_s1_5));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2   p17_f1_6 (.A(p17_n1), .Y(p17_s1_6));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2   p17_f1_7 (.A(p17_n1), .Y(p17_s1_7));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2   p17_u2 (.A(p17_n1), .Y(p17_n2));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2   p17_f2_1 (.A(p17_n2), .Y(p17_s2_1));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2   p17_f2_2 (.A(p17_n2), .Y(p17_s2_2));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2   p17_f2_3 (.A(p17_n2), .Y(p17_s2_3));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2   p17_f2_4 (.A(p17_n2), .Y(p17_s2_4));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2   p17_f2_5 (.A(p17_n2), .Y(p17_s2_5));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2   p17_f2_6 (.A(p17_n2), .Y(p17_s2_6));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2   p17_f2_7 (.A(p17_n2), .Y(p17_s2_7));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2   p17_u3 (.A(p17_n2), .Y(p17_n3));
  sky130_fd_sc_hd__lpflow_clkbufkapwr_8   p17_f3_1 (.A(p17_n3), .X(p17_s3_1));
  sky130_fd_sc_hd__lpflow_clkbufkapwr_8   p17_f3_2 (.A(p17_n3), .X(p17_s3_2));
  sky130_fd_sc_hd__lpflow_clkbufkapwr_8   p17_f3_3 (.A(p17_n3), .X(p17_s3_3));
  sky130_fd_sc_hd__lpflow_clkbufkapwr_8   p17_f3_4 (.A(p17_n3), .X(p17_s3_4));
  sky130_fd_sc_hd__lpflow_clkbufkapwr_8   p17_f3_5 (.A(p17_n3), .X(p17_s3_5));
  sky130_fd_sc_hd__lpflow_clkbufkapwr_8   p17_f3_6 (.A(p17_n3), .X(p17_s3_6));
  sky130_fd_sc_hd__lpflow_clkbufkapwr_8   p17_f3_7 (.A(p17_n3), .X(p17_s3_7));
  sky130_fd_sc_hd__lpflow_clkbufkapwr_8   p17_u4 (.A(p17_n3), .X(out17));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2   p17_f4_1 (.A(out17), .Y(p17_s4_1));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2   p17_f4_2 (.A(out17), .Y(p17_s4_2));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2   p17_f4_3 (.A(out17), .Y(p17_s4_3));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2   p17_f4_4 (.A(out17), .Y(p17_s4_4));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2   p17_f4_5 (.A(out17), .Y(p17_s4_5));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2   p17_f4_6 (.A(out17), .Y(p17_s4_6));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2   p17_f4_7 (.A(out17), .Y(p17_s4_7));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2   p17_f4_8 (.A(out17), .Y(p17_s4_8));
endmodule
