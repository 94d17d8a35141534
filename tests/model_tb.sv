// Testbench that drives the filter model from a case file and writes its output a phase.
`timescale 1ns / 1ps
module model_tb;
  logic ph1 = 1'b0;
  logic ph2 = 1'b0;
  logic rst = 1'b1;
  logic bias_en = 1'b0;
  real iin = 0.0;
  real iout;

  truswap_model dut (.ph1(ph1), .ph2(ph2), .rst(rst), .bias_en(bias_en), .iin(iin), .iout(iout));

  string errors_path, stimulus_path, output_path;
  int errors_file, stimulus_file, output_file;
  int swap;

  // ERROR SET
  // one line a device group: GROUP NODE DEVICE VALUE, or input VALUE and output VALUE;
  // lines that start with # are comments
  task automatic read_errors();
    string line, group;
    int node, device, count;
    real value;
    while ($fgets(line, errors_file)) begin
      if (line.len() == 0 || line[0] == "#" || line == "\n") continue;
      if ($sscanf(line, "%s", group) != 1) continue;
      if (group == "input" || group == "output") begin
        if ($sscanf(line, "%s %f", group, value) != 2) $fatal(1, "model_tb: bad line: %s", line);
        if (group == "input") dut.input_error = value;
        else dut.output_error = value;
      end else begin
        count = $sscanf(line, "%s %d %d %f", group, node, device, value);
        if (count != 4) $fatal(1, "model_tb: bad line: %s", line);
        if (node < 1 || node > 3) $fatal(1, "model_tb: node %0d out of range", node);
        if (device < 0 || device > (group == "switched" || group == "gate" ? 3 : 1)) $fatal(1, "model_tb: device %0d out of range", device);
        if (group == "memory") dut.memory_error[node][device] = value;
        else if (group == "hold") dut.hold_error[node][device] = value;
        else if (group == "inverter") dut.inverter_error[node][device] = value;
        else if (group == "pair") dut.pair_error[node][device] = value;
        else if (group == "switched") dut.switched_error[node][device] = value;
        else if (group == "cross") dut.cross_error[node][device] = value;
        else if (group == "gate") dut.gate_residue[node][device] = value;
        else $fatal(1, "model_tb: unknown group %s", group);
      end
    end
  endtask

  // PHASES
  // 1 us period, 480 ns phases with 20 ns gaps; samples are taken as each phase falls
  task automatic phase(input int q, input real value);
    iin = value;
    if (q == 0) begin
      #10 ph1 = 1'b1;
      #478 ph1 = 1'b0;
      #12;
    end else begin
      #10 ph2 = 1'b1;
      #478 ph2 = 1'b0;
      #12;
    end
  endtask

  initial begin
    real value;
    int index;
    string line, rest;
    if (!$value$plusargs("errors=%s", errors_path)) $fatal(1, "model_tb: no +errors");
    if (!$value$plusargs("stimulus=%s", stimulus_path)) $fatal(1, "model_tb: no +stimulus");
    if (!$value$plusargs("output=%s", output_path)) $fatal(1, "model_tb: no +output");
    if (!$value$plusargs("swap=%d", swap)) $fatal(1, "model_tb: no +swap");
    errors_file = $fopen(errors_path, "r");
    if (errors_file == 0) $fatal(1, "model_tb: cannot open %s", errors_path);
    stimulus_file = $fopen(stimulus_path, "r");
    if (stimulus_file == 0) $fatal(1, "model_tb: cannot open %s", stimulus_path);
    output_file = $fopen(output_path, "w");
    read_errors();
    dut.swap = swap != 0;

    // reset with the bias on for two periods, released before ph1
    bias_en = 1'b1;
    phase(0, 1e-6);
    phase(1, 1e-6);
    phase(0, 1e-6);
    phase(1, 1e-6);
    if (iout != 2e-6) $fatal(1, "model_tb: output %g during reset", iout);
    rst = 1'b0;

    index = 0;
    while ($fgets(line, stimulus_file)) begin
      if (line.len() == 0 || line[0] == "#" || line == "\n") continue;
      if ($sscanf(line, "%f%s", value, rest) != 1) $fatal(1, "model_tb: %s: not a number: %s", stimulus_path, line);
      phase(index % 2, value);
      $fdisplay(output_file, "%.17e", iout - 2e-6);
      index++;
    end
    if (index == 0) $fatal(1, "model_tb: %s: no samples", stimulus_path);

    // power-down drops the output and clears the samples
    bias_en = 1'b0;
    #1;
    if (iout != 0.0) $fatal(1, "model_tb: output %g with the bias off", iout);
    $fclose(output_file);
    $finish;
  end
endmodule
