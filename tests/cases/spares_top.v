module spare_top (a, y);
  input a;
  output y;

  sg13g2_inv_1 u_inv (.A(a), .Y(y));
endmodule
