module small(clk, d, \q[0] , \q[1] );
  input clk;
  wire clk;
  input d;
  wire d;
  output \q[0] ;
  wire \q[0] ;
  output \q[1] ;
  wire \q[1] ;
  sky130_fd_sc_hd__dfxtp_1 _1_ (
    .CLK(clk),
    .D(d),
    .Q(\q[0] )
  );
  sky130_fd_sc_hd__conb_1 _2_ (
    .LO(\q[1] )
  );
endmodule
