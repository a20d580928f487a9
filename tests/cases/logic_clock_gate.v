module gated(clk, enable, d, q);
  input clk;
  wire clk;
  input enable;
  wire enable;
  input d;
  wire d;
  output q;
  wire q;
  wire gated_clk;
  sky130_fd_sc_hd__dlclkp_1 counter_gate (
    .CLK(clk),
    .GATE(enable),
    .GCLK(gated_clk)
  );
  sky130_fd_sc_hd__dfxtp_1 _1_ (
    .CLK(gated_clk),
    .D(d),
    .Q(q)
  );
endmodule
