module tiny(a, b, y);
  input a;
  input b;
  output [1:0] y;
  sky130_fd_sc_hd__nand2_1 g1 (
    .A(a & b),
    .B(b),
    .Y(y[0])
  );
