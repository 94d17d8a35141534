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

module ctrl_delay (
  input  wire a,
  output wire y
);

  wire [`DELAY_STAGES:0] stage;

  assign stage[0] = a;
  assign y = stage[`DELAY_STAGES];

  genvar index;
  generate
    for (index = 0; index < `DELAY_STAGES; index = index + 1) begin : chain
      `DELAY step (.A(stage[index]), .X(stage[index + 1]));
    end
  endgenerate

endmodule
