`default_nettype none

module glean_bank (clk, rst_n, load, din_hv, dout_hv);
  input clk;
  input rst_n;
  input load;
  input [3:0] din_hv;
  output [3:0] dout_hv;

  wire din_0, capture_0, next_0, hold_0;
  wire din_1, capture_1, next_1, hold_1;
  wire din_2, capture_2, next_2, hold_2;
  wire din_3, capture_3, next_3, hold_3;

  glean_lsdn_ss_x1 shift_in_0 (.A(din_hv[0]), .Y(din_0));
  sg13g2_dfrbpq_1 capture_reg_0 (.D(din_0), .CLK(clk), .RESET_B(rst_n), .Q(capture_0));
  sg13g2_mux2_1 load_mux_0 (.A0(hold_0), .A1(capture_0), .S(load), .X(next_0));
  sg13g2_dfrbpq_1 hold_reg_0 (.D(next_0), .CLK(clk), .RESET_B(rst_n), .Q(hold_0));
  glean_lsup_ss_x1 shift_out_0 (.A(hold_0), .Y(dout_hv[0]));

  glean_lsdn_ss_x1 shift_in_1 (.A(din_hv[1]), .Y(din_1));
  sg13g2_dfrbpq_1 capture_reg_1 (.D(din_1), .CLK(clk), .RESET_B(rst_n), .Q(capture_1));
  sg13g2_mux2_1 load_mux_1 (.A0(hold_1), .A1(capture_1), .S(load), .X(next_1));
  sg13g2_dfrbpq_1 hold_reg_1 (.D(next_1), .CLK(clk), .RESET_B(rst_n), .Q(hold_1));
  glean_lsup_ss_x1 shift_out_1 (.A(hold_1), .Y(dout_hv[1]));

  glean_lsdn_ss_x1 shift_in_2 (.A(din_hv[2]), .Y(din_2));
  sg13g2_dfrbpq_1 capture_reg_2 (.D(din_2), .CLK(clk), .RESET_B(rst_n), .Q(capture_2));
  sg13g2_mux2_1 load_mux_2 (.A0(hold_2), .A1(capture_2), .S(load), .X(next_2));
  sg13g2_dfrbpq_1 hold_reg_2 (.D(next_2), .CLK(clk), .RESET_B(rst_n), .Q(hold_2));
  glean_lsup_ss_x1 shift_out_2 (.A(hold_2), .Y(dout_hv[2]));

  glean_lsdn_ss_x1 shift_in_3 (.A(din_hv[3]), .Y(din_3));
  sg13g2_dfrbpq_1 capture_reg_3 (.D(din_3), .CLK(clk), .RESET_B(rst_n), .Q(capture_3));
  sg13g2_mux2_1 load_mux_3 (.A0(hold_3), .A1(capture_3), .S(load), .X(next_3));
  sg13g2_dfrbpq_1 hold_reg_3 (.D(next_3), .CLK(clk), .RESET_B(rst_n), .Q(hold_3));
  glean_lsup_ss_x1 shift_out_3 (.A(hold_3), .Y(dout_hv[3]));

endmodule
