module ctrl_driver (
  input  wire a,
  output wire y
);

  `DRIVER _TECHMAP_REPLACE_ (.A(a), .Y(y));

endmodule

module ctrl_pair_driver (
  input  wire a,
  output wire y,
  output wire y_n
);

  wire split;

  `DRIVER _TECHMAP_REPLACE_ (.A(a), .Y(y));
  `SPLITTER splitter (.A(a), .Y(split));
  `DRIVER complement (.A(split), .Y(y_n));

endmodule

module ctrl_phase_latch (
  input  wire set1,
  input  wire set2,
  input  wire hold1,
  input  wire hold2,
  output wire q1,
  output wire q2
);

  `LATCH_GATE first (.A(set2), .B(hold2), .Y(q1));
  `LATCH_GATE second (.A(set1), .B(hold1), .Y(q2));

endmodule
