module pair(clk, rst_n, d, q);
  input clk;
  wire clk;
  input rst_n;
  wire rst_n;
  input d;
  wire d;
  output q;
  wire q;
  wire [1:0] mid;
  sg13g2_inv_1 _1_ (
    .A(d),
    .Y(mid[0])
  );
  sg13g2_dfrbpq_1 _2_ (
    .RESET_B(1'b1),
    .D(mid[0]),
    .CLK(clk),
    .Q(q)
  );
endmodule
