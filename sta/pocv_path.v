module pocv_path (in, out);
  input in;
  output out;
  wire n1;

  sky130_fd_sc_hd__mux2i_1 stage0 (.A0(in), .A1(1'b0), .S(1'b0), .Y(n1));
  sky130_fd_sc_hd__a21oi_1 stage1 (.A1(n1), .A2(1'b1), .B1(1'b0), .Y(out));
endmodule
