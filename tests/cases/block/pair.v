`default_nettype none

module glean_pair (din_hv, dout_hv);
  input din_hv;
  output dout_hv;

  wire level;

  glean_lsdn_ss_x1 shift_in (.A(din_hv), .Y(level));
  glean_lsup_ss_x1 shift_out (.A(level), .Y(dout_hv));
endmodule
