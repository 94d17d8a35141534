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
