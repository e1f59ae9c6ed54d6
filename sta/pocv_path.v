module pocv_path (in, out);
  input in;
  output out;
  wire n1;

  sky130_fd_sc_hd__nand2_1 stage0 (.A(in), .B(1'b1), .Y(n1));
  sky130_fd_sc_hd__a21oi_1 stage1 (.A1(n1), .A2(1'b1), .B1(1'b0), .Y(out));
endmodule
