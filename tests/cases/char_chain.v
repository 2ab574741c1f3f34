// Test input of tests/test_sta_read.py: three ondivra__inv_1 in a chain, with a tap and a fill.
module char_chain (in, out);
  input in;
  output out;
  wire n1, n2;
  ondivra__inv_1 u1 (.A(in), .Y(n1));
  ondivra__inv_1 u2 (.A(n1), .Y(n2));
  ondivra__inv_1 u3 (.A(n2), .Y(out));
  ondivra__tap_1 t1 ();
  ondivra__fill_1 f1 ();
endmodule
