// one period is a 20 ns gap, ph1, a 20 ns gap and ph2; a stop waits for the period's end
always begin
  wait (running);
  #20  ph1 = 1'b1;
  #480 ph1 = 1'b0;
  #20  ph2 = 1'b1;
  #480 ph2 = 1'b0;
end

task automatic stop_clock();
  running = 1'b0;
  #1500;
endtask
