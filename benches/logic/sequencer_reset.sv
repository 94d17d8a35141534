// Reset test of the sequencer in Icarus: no output may be unknown after a reset.

`timescale 1ns / 1ps

module sequencer_reset;

  logic ph1 = 1'b0;
  logic ph2 = 1'b0;
  logic en;                    // unknown until the supply is up
  logic running = 1'b0;

  logic w1, w1b, w2, w2b, p1, p1b, p2, p2b, ma, mb;
  logic rst, bias_en, bias_enb, ready;

  int unknown_outputs = 0;

  ctrl dut (.*);

  // CLOCK
  `include "phases.svh"

  // CHECK
  task automatic check(string name);
    logic [13:0] outputs;
    int unknown;
    outputs = {w1, w1b, w2, w2b, p1, p1b, p2, p2b, ma, mb, rst, bias_en, bias_enb, ready};
    unknown = 0;
    for (int i = 0; i < $bits(outputs); i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown++;
    unknown_outputs += unknown;
    $display("check %-40s ph1=%b ph2=%b en=%b  w1 w1b w2 w2b p1 p1b p2 p2b ma mb rst bias_en bias_enb ready = %b  unknown %0d",
             name, ph1, ph2, en, outputs, unknown);
  endtask

  // SEQUENCE
  initial begin
    // power-up: en settles low while the clock is stopped
    #100 en = 1'b0;
    #900 check("power-up, clock stopped");

    running = 1'b1;
    #5000 check("clock running, en low");

    // en rises away from any clock edge
    #230 en = 1'b1;
    #3000  check("enabled, memories in reset");
    #10000 check("reset released");
    #40000 check("ready");

    stop_clock();
    en = 1'b0;
    #1000 check("en fallen, clock stopped");
    en = 1'b1;
    #1000 check("en risen, clock stopped");

    running = 1'b1;
    #50000 check("second wake-up, ready");

    // en falls in the middle of ph1 and the clock runs on
    @(posedge ph1);
    #200 en = 1'b0;
    #1   check("en fallen during ph1");
    #5000 check("en low, clock running");

    stop_clock();
    check("clock stopped, en low");

    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
