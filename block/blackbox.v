// Port list of kapri_hqlat_1 for synthesis, until its Liberty exists.
(* blackbox *)
module kapri_hqlat_1 (D, CLK, Q);
  input D, CLK;
  output Q;
endmodule
