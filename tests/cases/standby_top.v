module standby_top (clk, a, y, q);
  input clk;
  input a;
  output y;
  output q;
  wire held;

  sg13g2_tiehi u_tie (.L_HI(held));
  sg13g2_nand2_1 u_nand (.A(a), .B(held), .Y(y));
  sg13g2_dfrbpq_1 u_flop (.CLK(clk), .D(a), .RESET_B(held), .Q(q));
  sg13g2_decap_4 u_decap ();
endmodule
