module sapsyn_ctrl (clk_ref,
    rst_n,
    enable,
    q);
 input clk_ref;
 input rst_n;
 input enable;
 output q;

 wire gated;
 wire d;

 sky130_fd_sc_hd__dlclkp_1 u_gate_u_cell (.CLK(clk_ref),
    .GATE(enable),
    .GCLK(gated));
 sky130_fd_sc_hd__dfrtp_1 \count[0]$_DFF_PN0_  (.CLK(gated),
    .D(d),
    .RESET_B(rst_n),
    .Q(q));
 sky130_fd_sc_hd__dfstp_2 \seed[0]$_DFF_PN1_  (.CLK(clk_ref),
    .D(d),
    .SET_B(rst_n),
    .Q());
 sky130_fd_sc_hd__dfrtn_1 dnm_fall$_DFF_NN0_ (.CLK_N(clk_ref),
    .D(d),
    .RESET_B(rst_n),
    .Q());
 sky130_fd_sc_hd__inv_1 _1_ (.A(q),
    .Y(d));
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_1 ();
endmodule
