// ----------------------------------------------------------------------------
// paths.v  Selection chains for the written pin loads
// ----------------------------------------------------------------------------
module chelm_selection (sel1, sel2, sel3, sel4, sel5, sel6,
                       out1, out2, out3, out4, out5, out6);
  input  sel1, sel2, sel3, sel4, sel5, sel6;
  output out1, out2, out3, out4, out5, out6;
  wire   s1_o1_1, s1_o1_2, s1_o1_3, s1_o1_4, s1_o1_5, s1_o1_6;
  wire   s1_o1_7, s1_o1_8, s2_o1_1, s2_o1_2, s2_o1_3, s2_n1;
  wire   s3_o1_1, s3_o1_2, s3_o1_3, s3_n1, s4_o1_1, s4_o1_2;
  wire   s4_o1_3, s4_o1_4, s4_o1_5, s4_o1_6, s4_o1_7, s4_n1;
  wire   s4_n2, s5_o1_1, s5_o1_2, s5_o1_3, s5_o1_4, s5_o1_5;
  wire   s5_o1_6, s5_o1_7, s5_n1, s6_o1_1, s6_o1_2, s6_o1_3;
  wire   s6_n1;

  // Selection path 1: the clock buffer into eight isolation data inputs
  sky130_fd_sc_hd__lpflow_clkbufkapwr_8    s1_u1 (.A(sel1), .X(out1));
  sky130_fd_sc_hd__lpflow_isobufsrc_4      s1_f1_1 (.SLEEP(1'b0), .A(out1), .X(s1_o1_1));
  sky130_fd_sc_hd__lpflow_isobufsrc_4      s1_f1_2 (.SLEEP(1'b0), .A(out1), .X(s1_o1_2));
  sky130_fd_sc_hd__lpflow_isobufsrc_4      s1_f1_3 (.SLEEP(1'b0), .A(out1), .X(s1_o1_3));
  sky130_fd_sc_hd__lpflow_isobufsrc_4      s1_f1_4 (.SLEEP(1'b0), .A(out1), .X(s1_o1_4));
  sky130_fd_sc_hd__lpflow_isobufsrc_4      s1_f1_5 (.SLEEP(1'b0), .A(out1), .X(s1_o1_5));
  sky130_fd_sc_hd__lpflow_isobufsrc_4      s1_f1_6 (.SLEEP(1'b0), .A(out1), .X(s1_o1_6));
  sky130_fd_sc_hd__lpflow_isobufsrc_4      s1_f1_7 (.SLEEP(1'b0), .A(out1), .X(s1_o1_7));
  sky130_fd_sc_hd__lpflow_isobufsrc_4      s1_f1_8 (.SLEEP(1'b0), .A(out1), .X(s1_o1_8));

  // Selection path 2: the stacked enable into four inverters driving 10 fF each, then an inverter
  sky130_fd_sc_hd__lpflow_isobufsrc_4      s2_u1 (.A(1'b1), .SLEEP(sel2), .X(s2_n1));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2    s2_f1_1 (.A(s2_n1), .Y(s2_o1_1));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2    s2_f1_2 (.A(s2_n1), .Y(s2_o1_2));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2    s2_f1_3 (.A(s2_n1), .Y(s2_o1_3));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2    s2_u2 (.A(s2_n1), .Y(out2));

  // Selection path 3: the inverter into four latch data inputs, then the latch
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2    s3_u1 (.A(sel3), .Y(s3_n1));
  sky130_fd_sc_hd__lpflow_inputisolatch_1  s3_f1_1 (.SLEEP_B(1'b1), .D(s3_n1), .Q(s3_o1_1));
  sky130_fd_sc_hd__lpflow_inputisolatch_1  s3_f1_2 (.SLEEP_B(1'b1), .D(s3_n1), .Q(s3_o1_2));
  sky130_fd_sc_hd__lpflow_inputisolatch_1  s3_f1_3 (.SLEEP_B(1'b1), .D(s3_n1), .Q(s3_o1_3));
  sky130_fd_sc_hd__lpflow_inputisolatch_1  s3_u2 (.SLEEP_B(1'b1), .D(s3_n1), .Q(out3));

  // Selection path 4: the weak isolation gate into eight isolation enables, then an inverter
  sky130_fd_sc_hd__lpflow_inputiso0n_1     s4_u1 (.SLEEP_B(1'b1), .A(sel4), .X(s4_n1));
  sky130_fd_sc_hd__lpflow_inputiso1p_1     s4_f1_1 (.A(1'b0), .SLEEP(s4_n1), .X(s4_o1_1));
  sky130_fd_sc_hd__lpflow_inputiso1p_1     s4_f1_2 (.A(1'b0), .SLEEP(s4_n1), .X(s4_o1_2));
  sky130_fd_sc_hd__lpflow_inputiso1p_1     s4_f1_3 (.A(1'b0), .SLEEP(s4_n1), .X(s4_o1_3));
  sky130_fd_sc_hd__lpflow_inputiso1p_1     s4_f1_4 (.A(1'b0), .SLEEP(s4_n1), .X(s4_o1_4));
  sky130_fd_sc_hd__lpflow_inputiso1p_1     s4_f1_5 (.A(1'b0), .SLEEP(s4_n1), .X(s4_o1_5));
  sky130_fd_sc_hd__lpflow_inputiso1p_1     s4_f1_6 (.A(1'b0), .SLEEP(s4_n1), .X(s4_o1_6));
  sky130_fd_sc_hd__lpflow_inputiso1p_1     s4_f1_7 (.A(1'b0), .SLEEP(s4_n1), .X(s4_o1_7));
  sky130_fd_sc_hd__lpflow_inputiso1p_1     s4_u2 (.A(1'b0), .SLEEP(s4_n1), .X(s4_n2));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2    s4_u3 (.A(s4_n2), .Y(out4));

  // Selection path 5: the inverter into eight clock buffers driving 10 fF each, then a buffer
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2    s5_u1 (.A(sel5), .Y(s5_n1));
  sky130_fd_sc_hd__lpflow_clkbufkapwr_8    s5_f1_1 (.A(s5_n1), .X(s5_o1_1));
  sky130_fd_sc_hd__lpflow_clkbufkapwr_8    s5_f1_2 (.A(s5_n1), .X(s5_o1_2));
  sky130_fd_sc_hd__lpflow_clkbufkapwr_8    s5_f1_3 (.A(s5_n1), .X(s5_o1_3));
  sky130_fd_sc_hd__lpflow_clkbufkapwr_8    s5_f1_4 (.A(s5_n1), .X(s5_o1_4));
  sky130_fd_sc_hd__lpflow_clkbufkapwr_8    s5_f1_5 (.A(s5_n1), .X(s5_o1_5));
  sky130_fd_sc_hd__lpflow_clkbufkapwr_8    s5_f1_6 (.A(s5_n1), .X(s5_o1_6));
  sky130_fd_sc_hd__lpflow_clkbufkapwr_8    s5_f1_7 (.A(s5_n1), .X(s5_o1_7));
  sky130_fd_sc_hd__lpflow_clkbufkapwr_8    s5_u2 (.A(s5_n1), .X(out5));

  // Selection path 6: the clock buffer into four stacked enables, then the isolation gate
  sky130_fd_sc_hd__lpflow_clkbufkapwr_8    s6_u1 (.A(sel6), .X(s6_n1));
  sky130_fd_sc_hd__lpflow_isobufsrc_4      s6_f1_1 (.A(1'b1), .SLEEP(s6_n1), .X(s6_o1_1));
  sky130_fd_sc_hd__lpflow_isobufsrc_4      s6_f1_2 (.A(1'b1), .SLEEP(s6_n1), .X(s6_o1_2));
  sky130_fd_sc_hd__lpflow_isobufsrc_4      s6_f1_3 (.A(1'b1), .SLEEP(s6_n1), .X(s6_o1_3));
  sky130_fd_sc_hd__lpflow_isobufsrc_4      s6_u2 (.A(1'b1), .SLEEP(s6_n1), .X(out6));
endmodule
