// Self-checking testbench of the sequencer around the filter's real-number model.

`timescale 1ns / 1ps

module sequencer_bench;

  localparam real PIN_VOLTAGE = 0.18;         // V, input pin with the bias on
  localparam real SOURCE_RESISTANCE = 2.0e6;  // ohm
  localparam real QUIESCENT = 2.0e-6;         // A
  localparam real TOLERANCE = 10e-9;          // A, of the settled output
  localparam real WAKE_LIMIT_US = 50.0;
  localparam int  BIAS_EDGE = 2;              // ph1 rising edges after en
  localparam int  RELEASE_EDGE = 8;
  localparam int  READY_EDGE = 40;
  localparam int  WAKE_PERIODS = 120;
  localparam int  TAIL_PERIODS = 20;

  // The source's resistor takes V(iin) / 2 MOhm out of the pin, where a positive
  // signal enters it. The input is held off in reset, so the draw steps into the
  // filter when the memories are released.
  localparam real DRAW = PIN_VOLTAGE / SOURCE_RESISTANCE;

  logic ph1 = 1'b0;
  logic ph2 = 1'b0;
  logic en;                                   // unknown until the supply is up
  logic running = 1'b0;

  logic w1, w1b, w2, w2b, p1, p1b, p2, p2b, ma, mb;
  logic rst, bias_en, bias_enb, ready;
  real  iin, iout;

  int failures = 0;
  int checks = 0;

  ctrl dut (.*);

  truswap_model filter (.ph1(ph1), .ph2(ph2), .rst(rst), .bias_en(bias_en), .iin(iin), .iout(iout));

  assign iin = rst === 1'b0 ? -DRAW : 0.0;

  // CLOCK
  `include "phases.svh"

  // PERIOD AVERAGES
  // iout is integrated exactly between its changes and closed at each ph1 rising edge
  real area = 0.0;
  real last_change = 0.0;
  real last_value = 0.0;
  real period_start = 0.0;
  real averages[$];
  real starts[$];

  always @(iout) begin
    area += last_value * ($realtime - last_change);
    last_change = $realtime;
    last_value = iout;
  end

  always @(posedge ph1) begin
    area += last_value * ($realtime - last_change);
    last_change = $realtime;
    if ($realtime > period_start) begin
      averages.push_back(area / ($realtime - period_start));
      starts.push_back(period_start);
    end
    area = 0.0;
    period_start = $realtime;
  end

  // CHECKS
  task automatic check(input bit condition, input string what);
    checks++;
    if (!condition) failures++;
    $display("%s %9.3f us  %s", condition ? "pass" : "FAIL", $realtime / 1000.0, what);
  endtask

  task automatic check_off(input string when);
    check(bias_en === 1'b0 && bias_enb === 1'b1, $sformatf("%s: bias off (bias_en %b, bias_enb %b)", when, bias_en, bias_enb));
    check(rst === 1'b1, $sformatf("%s: memories in reset (rst %b)", when, rst));
    check(ready === 1'b0, $sformatf("%s: ready low (%b)", when, ready));
    check(w1 === 1'b1 && w2 === 1'b1, $sformatf("%s: both write phases on (w1 %b, w2 %b)", when, w1, w2));
    check(iout == 0.0, $sformatf("%s: no output current (%.4g nA)", when, iout * 1e9));
  endtask

  // WAKE-UP
  // Follows WAKE_PERIODS ph1 edges from an en that has risen, counts the edges to
  // each output's change and reads the output's period averages against the mean
  // of the last TAIL_PERIODS.
  task automatic wake_up(input string name, input realtime enable_time);
    int bias_edge = 0;
    int release_edge = 0;
    int ready_edge = 0;
    int ready_fell = 0;
    int reset_errors = 0;
    int phase_errors = 0;
    int first;
    int late;
    real settled;
    real error;
    real worst_after_ready;
    real ready_time;
    real output_time;
    real wake_us;

    first = averages.size();
    for (int edge_count = 1; edge_count <= WAKE_PERIODS; edge_count++) begin
      @(posedge ph1);
      #1;
      if (bias_edge == 0 && bias_en === 1'b1) bias_edge = edge_count;
      if (release_edge == 0 && rst === 1'b0) release_edge = edge_count;
      if (ready_edge == 0 && ready === 1'b1) begin
        ready_edge = edge_count;
        ready_time = $realtime - 1;
      end
      if (ready_edge != 0 && ready !== 1'b1) ready_fell++;
      if (release_edge == 0 && bias_edge != 0 && iout != QUIESCENT) reset_errors++;
      if (release_edge != 0) begin
        if (w1 !== 1'b1 || w2 !== 1'b0) phase_errors++;
        #500;
        if (w1 !== 1'b0 || w2 !== 1'b1) phase_errors++;
      end
    end

    check(bias_edge == BIAS_EDGE, $sformatf("%s: bias enabled at ph1 edge %0d after en (expected %0d)", name, bias_edge, BIAS_EDGE));
    check(release_edge == RELEASE_EDGE, $sformatf("%s: memories released at ph1 edge %0d (expected %0d)", name, release_edge, RELEASE_EDGE));
    check(ready_edge == READY_EDGE, $sformatf("%s: ready at ph1 edge %0d (expected %0d)", name, ready_edge, READY_EDGE));
    check(ready_fell == 0, $sformatf("%s: ready stays high (%0d edges low after rising)", name, ready_fell));
    check(reset_errors == 0, $sformatf("%s: quiescent output with the bias on in reset (%0d periods off)", name, reset_errors));
    check(phase_errors == 0, $sformatf("%s: write phases follow the clock after release (%0d samples off)", name, phase_errors));

    // the period that ends at the last edge closes only when the next one starts
    @(posedge ph1);
    #1;
    settled = 0.0;
    for (int k = averages.size() - TAIL_PERIODS; k < averages.size(); k++) settled += averages[k];
    settled /= TAIL_PERIODS;
    check($abs(settled - (QUIESCENT - DRAW)) <= TOLERANCE,
          $sformatf("%s: settled output %.3f nA, quiescent less the draw %.3f nA", name, settled * 1e9, (QUIESCENT - DRAW) * 1e9));

    late = -1;
    worst_after_ready = 0.0;
    for (int k = first; k < averages.size(); k++) begin
      if (starts[k] < enable_time) continue;
      error = $abs(averages[k] - settled);
      if (error > TOLERANCE) late = k;
      if (ready_edge != 0 && starts[k] >= ready_time && error > worst_after_ready) worst_after_ready = error;
    end
    output_time = late < 0 ? enable_time : starts[late] + 1000.0;
    wake_us = ((ready_edge != 0 && ready_time > output_time ? ready_time : output_time) - enable_time) / 1000.0;
    $display("     %s: output within %.0f nA %.3f us after en, ready %.3f us after en",
             name, TOLERANCE * 1e9, (output_time - enable_time) / 1000.0, (ready_time - enable_time) / 1000.0);
    check(ready_edge != 0 && output_time <= ready_time,
          $sformatf("%s: ready only once the output is within %.0f nA (worst period after ready %.3f nA)", name, TOLERANCE * 1e9, worst_after_ready * 1e9));
    check(output_time < starts[averages.size() - TAIL_PERIODS],
          $sformatf("%s: output settled before the last %0d periods", name, TAIL_PERIODS));
    check(wake_us <= WAKE_LIMIT_US, $sformatf("%s: wake-up %.3f us (at most %.0f)", name, wake_us, WAKE_LIMIT_US));
  endtask

  // SEQUENCE
  realtime enable_time;

  initial begin
    // power-up: en settles low while the clock is stopped
    #100 en = 1'b0;
    #900 check_off("power-up, clock stopped");

    running = 1'b1;
    #10000 check_off("clock running, en low");

    // first wake-up, en rising away from any clock edge
    @(posedge ph2);
    #130 en = 1'b1;
    enable_time = $realtime;
    wake_up("first wake-up", enable_time);

    // en falls in mid-run with the clock stopped, and rises again before the clock restarts
    stop_clock();
    en = 1'b0;
    #1 check_off("en dropped, clock stopped");
    #5000 en = 1'b1;
    #5000 check_off("en risen, clock still stopped");

    // second wake-up: the synchroniser counts from the clock's restart
    enable_time = $realtime;
    running = 1'b1;
    wake_up("second wake-up", enable_time);

    stop_clock();
    $display("%0d checks", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
