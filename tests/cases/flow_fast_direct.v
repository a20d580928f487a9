module sampler (clk,
    fast,
    slow,
    q);
 input clk;
 input fast;
 input slow;
 output q;

 wire raw;
 wire clknet_0_slow;

 sky130_fd_sc_hd__clkbuf_16 clkbuf_0_slow (.A(slow),
    .X(clknet_0_slow));
 sky130_fd_sc_hd__dfxtp_1 \raw$_DFF_P_  (.D(fast),
    .Q(raw),
    .CLK(clknet_0_slow));
 sky130_fd_sc_hd__dfxtp_1 \q$_DFF_P_  (.D(raw),
    .Q(q),
    .CLK(clk));
endmodule
