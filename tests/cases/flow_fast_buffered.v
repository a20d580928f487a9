module sampler (clk,
    fast,
    slow,
    q);
 input clk;
 input fast;
 input slow;
 output q;

 wire net1;
 wire raw;

 sky130_fd_sc_hd__buf_2 input1 (.A(fast),
    .X(net1));
 sky130_fd_sc_hd__dfxtp_1 \raw$_DFF_P_  (.D(net1),
    .Q(raw),
    .CLK(slow));
 sky130_fd_sc_hd__dfxtp_1 \q$_DFF_P_  (.D(raw),
    .Q(q),
    .CLK(clk));
endmodule
