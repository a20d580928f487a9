module capture(clk, rst_n, slow, fast, \q[0] , \q[1] );
  input clk;
  wire clk;
  input rst_n;
  wire rst_n;
  input slow;
  wire slow;
  input fast;
  wire fast;
  output \q[0] ;
  wire \q[0] ;
  output \q[1] ;
  wire \q[1] ;
  wire raw;
  wire slow_meta;
  wire rst_sync_n;
  wire one;
  sky130_fd_sc_hd__dfxtp_1 _1_ (
    .CLK(slow),
    .D(fast),
    .Q(raw)
  );
  sky130_fd_sc_hd__dfstp_1 _2_ (
    .CLK(clk),
    .D(slow),
    .Q(slow_meta),
    .SET_B(rst_sync_n)
  );
  sky130_fd_sc_hd__conb_1 _3_ (
    .HI(one)
  );
  sky130_fd_sc_hd__dfrtp_1 _4_ (
    .CLK(clk),
    .D(one),
    .Q(rst_sync_n),
    .RESET_B(rst_n)
  );
  sky130_fd_sc_hd__dfrtp_1 _5_ (
    .CLK(clk),
    .D(raw),
    .Q(\q[0] ),
    .RESET_B(rst_sync_n)
  );
  sky130_fd_sc_hd__dfrtp_1 _6_ (
    .CLK(clk),
    .D(slow_meta),
    .Q(\q[1] ),
    .RESET_B(rst_sync_n)
  );
endmodule
