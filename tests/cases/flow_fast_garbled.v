module sampler (clk,
    fast,
    slow,
    q);
 input clk;
 input fast;
 input slow;
 output q;

 wire raw;

 sky130_fd_sc_hd__dfxtp_1 \raw$_DFF_P_  (.D(fast),
    .Q(raw), CLK slow);
 sky130_fd_sc_hd__dfxtp_1 \q$_DFF_P_  (.D(raw),
    .Q(q),
    .CLK(clk));
endmodule
