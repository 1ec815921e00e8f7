module tiny(a, b, y);
  input a;
  wire a;
  input b;
  wire b;
  output [1:0] y;
  wire [1:0] y;
  wire n1;
  wire n2;
  sky130_fd_sc_hd__nand2_1 g1 (
    .A(a),
    .B(b),
    .Y(n1)
  );
  sky130_fd_sc_hd__inv_1 g2 (
    .A(n1),
    .Y(y[0])
  );
  sky130_fd_sc_hd__buf_2 \g3.out  (
    .A(n2),
    .X(y[1])
  );
  assign n2 = n1;
endmodule
