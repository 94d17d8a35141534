// Sequencer and phase drivers of the switched-current filter.

module ctrl #(
  parameter int RST_CYCLES   = 6,
  parameter int READY_CYCLES = 32
) (
  input  logic ph1,
  input  logic ph2,
  input  logic en,
  output logic w1,
  output logic w1b,
  output logic w2,
  output logic w2b,
  output logic p1,
  output logic p1b,
  output logic p2,
  output logic p2b,
  output logic ma,
  output logic mb,
  output logic rst,
  output logic bias_en,
  output logic bias_enb,
  output logic ready
);

  localparam int LAST  = RST_CYCLES + READY_CYCLES - 1;
  localparam int WIDTH = $clog2(LAST + 2);

  logic             enable_meta;
  logic             enable_sync;
  logic [WIDTH-1:0] count;
  logic             reset_hold;
  logic             ready_hold;
  logic             ph1_late;
  logic             ph2_late;

  // ENABLE SYNCHRONISER
  // Only the rising edge of en is synchronised. Its falling edge clears every
  // register at once, so power-down works with the clock stopped.
  always_ff @(posedge ph1 or negedge en) begin
    if (!en) begin
      enable_meta <= 1'b0;
      enable_sync <= 1'b0;
    end else begin
      enable_meta <= 1'b1;
      enable_sync <= enable_meta;
    end
  end

  // RESET AND READY SEQUENCE
  always_ff @(posedge ph1 or negedge en) begin
    if (!en) begin
      count      <= '0;
      reset_hold <= 1'b1;
      ready_hold <= 1'b0;
    end else if (enable_sync && !ready_hold) begin
      count <= count + 1'b1;
      if (count == WIDTH'(RST_CYCLES - 1)) reset_hold <= 1'b0;
      if (count == WIDTH'(LAST))           ready_hold <= 1'b1;
    end
  end

  // EDGE ORDER
  // The write and track-and-hold switches follow the phases, so they open at the
  // end of a phase. The swap gates, the inverter role switches and both modulators
  // hold their state through the non-overlap gap and change over at the start of
  // the next phase, from a set-reset latch set by one phase and reset by the other.
  // Every held sample is isolated 20 ns before anything that feeds a node moves,
  // the nodes keep the inflow that their memories absorbed while nothing writes,
  // and the change-over shares the next phase's cluster of time steps. The latch
  // reads the driven swap gates back, so a swap phase rises only once the other
  // has fallen at its pins: the swap gates break before they make, and the
  // modulators, driven the other way up, make before they break.
  ctrl_phase_latch order (
    .set1(ph1), .set2(ph2), .hold1(p1), .hold2(p2), .q1(ph1_late), .q2(ph2_late)
  );

  // OUTPUT DRIVERS
  // Every output leaves through an inverting driver that synthesis maps to a
  // strong cell. A phase and its complement share one pair driver, so both
  // edges come from the same gated phase and their skew stays small.
  ctrl_pair_driver driver_w1 (.a(~(ph1 | reset_hold)), .y(w1), .y_n(w1b));
  ctrl_pair_driver driver_w2 (.a(~(ph2 | reset_hold)), .y(w2), .y_n(w2b));
  ctrl_pair_driver driver_p1 (.a(~(ph1_late | reset_hold)), .y(p1), .y_n(p1b));
  ctrl_pair_driver driver_p2 (.a(~(ph2_late | reset_hold)), .y(p2), .y_n(p2b));

  ctrl_driver driver_ma       (.a(ph2_late & ~reset_hold), .y(ma));
  ctrl_driver driver_mb       (.a(ph1_late & ~reset_hold), .y(mb));
  ctrl_driver driver_rst      (.a(~reset_hold),       .y(rst));
  ctrl_driver driver_bias_en  (.a(~enable_sync),      .y(bias_en));
  ctrl_driver driver_bias_enb (.a(enable_sync),       .y(bias_enb));
  ctrl_driver driver_ready    (.a(~ready_hold),       .y(ready));

endmodule

module ctrl_driver (
  input  logic a,
  output logic y
);

  assign y = ~a;

endmodule

module ctrl_pair_driver (
  input  logic a,
  output logic y,
  output logic y_n
);

  assign y   = ~a;
  assign y_n = a;

endmodule

module ctrl_phase_latch (
  input  logic set1,
  input  logic set2,
  input  logic hold1,
  input  logic hold2,
  output logic q1,
  output logic q2
);

  // two cross-coupled NOR gates, each fed back from the other side's driven phase
  assign q1 = ~(set2 | hold2);
  assign q2 = ~(set1 | hold1);

endmodule
