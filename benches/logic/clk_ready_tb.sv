// Bench of rtl/clk_ready.sv: prints one line per check and "failures = N" at the end, then
// "x_failures = N": samples of an unknown (X or Z) clk or rdy at any time after the first clear
// (!(en & up)) has been applied, through every later phase.
`timescale 1ns / 1ps
module clk_ready_tb;
  localparam int N = 32;
  logic clk_raw = 0, en = 0, up = 0;
  logic clk, rdy;
  int failures = 0;
  int x_failures = 0;
  int edges_to_ready;
  bit clk_on = 1;                     // 0: clk_raw stopped where it is
  bit x_watch = 0;                    // set once the first clear has been applied
  clk_ready #(.N(N)) dut (.*);

  always #25 if (clk_on) clk_raw = ~clk_raw;      // 20 MHz

  // Reset test: after the first clear, clk and rdy are never X or Z. Sampled at every change of
  // an input or an output and every 0.5 ns between (a value stuck at X is counted each sample).
  task automatic x_sample(input string at);
    if (x_watch && ($isunknown(clk) || $isunknown(rdy))) begin
      x_failures++;
      if (x_failures <= 10)
        $display("FAIL unknown output (%s): clk=%b rdy=%b en=%b up=%b clk_raw=%b at %0.3f ns",
                 at, clk, rdy, en, up, clk_raw, $realtime);
    end
  endtask
  always @(clk, rdy, clk_raw, en, up) #0 x_sample("change");
  always #0.5 x_sample("sample");
  initial begin
    wait ((en & up) === 1'b0);        // the first clear is applied
    #0.01 x_watch = 1;
  end

  // every clk pulse must be a whole clk_raw pulse: clk may rise and fall only with clk_raw
  always @(clk) if (clk !== clk_raw && !(clk === 1'b0 && (!en || !up))) begin
    failures++; $display("FAIL glitch: clk=%b clk_raw=%b at %0t", clk, clk_raw, $time);
  end

  task automatic check(input bit ok, input string what);
    if (!ok) begin failures++; $display("FAIL %s at %0t", what, $time); end
    else $display("ok   %s", what);
  endtask

  // offsets (ns) of an en or up change from a clk_raw edge: before (-), on and after it
  real toggle_offsets[] = '{-0.5, -0.01, 0.0, 0.01, 0.5};

  // Drops en (which = 0) or up (which = 1) at offset ns from a rising (rise = 1) or falling edge
  // of clk_raw, from ready; brings it back at the same offset from a later edge, half-way through
  // the count, and drops it once more there: each drop must clear rdy and clk within 1 ns.
  task automatic toggle_near_edge(input bit rise, input real offset, input bit which);
    int n;
    string edge_name = rise ? "rising" : "falling";
    string pin_name = which ? "up" : "en";
    count_to_ready(n);
    for (int k = 0; k < 2; k++) begin
      if (rise) @(posedge clk_raw); else @(negedge clk_raw);
      if (offset < 0) #(50.0 + offset); else #(offset);   // -x: x before the next such edge
      if (which) up = 0; else en = 0;
      #1;
      check(rdy === 1'b0 && clk === 1'b0,
            $sformatf("%s low %0.2f ns from a %s edge of clk_raw clears at once", pin_name,
                      offset, edge_name));
      if (rise) @(posedge clk_raw); else @(negedge clk_raw);
      if (offset < 0) #(50.0 + offset); else #(offset);
      if (which) up = 1; else en = 1;
      if (k == 0) repeat (N / 2) @(posedge clk_raw);
    end
  endtask

  task automatic count_to_ready(output int n);
    n = 0;
    while (rdy !== 1'b1 && n < 4 * N) begin @(posedge clk_raw); n++; end
  endtask

  initial begin
    // flops woken in an arbitrary state while up is low: nothing may pass
    en = 1; up = 0;
    #1 force dut.gate = 1'b1; force dut.done = 1'b1;
    #1 release dut.gate; release dut.done;
    repeat (5) @(posedge clk_raw);
    check(rdy === 1'b0 && clk === 1'b0, "held clear while up is low, from an all-ones state");
    // release: ready after N counted cycles plus two of synchronisation
    up = 1;
    count_to_ready(edges_to_ready);
    check(edges_to_ready >= N + 2 && edges_to_ready <= N + 3,
          $sformatf("ready after %0d rising edges (N + 2 .. N + 3 expected)", edges_to_ready));
    @(negedge clk_raw); @(posedge clk_raw); #1;
    check(clk === 1'b1, "clk follows clk_raw once ready");
    // clear on en low, at once
    #7 en = 0; #1;
    check(rdy === 1'b0 && clk === 1'b0, "en low clears rdy and clk at once");
    #50 en = 1;                       // a 50 ns low pulse restarts the count from zero
    count_to_ready(edges_to_ready);
    check(edges_to_ready >= N + 2 && edges_to_ready <= N + 3,
          $sformatf("after a 50 ns en-low pulse: ready after %0d edges", edges_to_ready));
    // clear on up low
    #3 up = 0; #1;
    check(rdy === 1'b0 && clk === 1'b0, "up low clears rdy and clk");
    repeat (3) @(posedge clk_raw);
    check(rdy === 1'b0, "stays clear while up is low");
    up = 1;
    count_to_ready(edges_to_ready);
    check(edges_to_ready >= N + 2 && edges_to_ready <= N + 3, "counts again after up returns");

    // clk_raw stopped (the ring held) while ready, high and then low: the outputs hold their values
    @(posedge clk_raw); #5 clk_on = 0;              // stopped high
    #400;
    check(rdy === 1'b1 && clk === 1'b1, "clk_raw stopped high while ready: clk high, rdy high");
    en = 0; #1;
    check(rdy === 1'b0 && clk === 1'b0, "en low with clk_raw stopped high clears at once");
    #200 en = 1; #200;
    check(rdy === 1'b0 && clk === 1'b0, "re-enabled with clk_raw stopped: held clear, no count");
    clk_on = 1;
    count_to_ready(edges_to_ready);
    check(edges_to_ready >= N + 2 && edges_to_ready <= N + 3,
          $sformatf("clk_raw restarted: ready after %0d edges", edges_to_ready));
    @(negedge clk_raw); #5 clk_on = 0;              // stopped low
    #400;
    check(rdy === 1'b1 && clk === 1'b0, "clk_raw stopped low while ready: clk low, rdy high");
    clk_on = 1;
    @(posedge clk_raw); #1;
    check(clk === 1'b1, "clk follows clk_raw after the restart");
    // stopped in the middle of the count, then restarted: the count resumes and ends in range
    en = 0; #10 en = 1;
    repeat (10) @(posedge clk_raw);
    #5 clk_on = 0; #300 clk_on = 1;
    count_to_ready(edges_to_ready);
    check(edges_to_ready >= N - 8 && edges_to_ready <= N - 7,
          $sformatf("stopped mid-count: ready after %0d more edges (N - 8 .. N - 7)", edges_to_ready));

    // en and up toggled close to clk_raw's edges (before, on and after each edge, on ready and
    // mid-count): each clear takes effect at once, and the counter comes back to ready
    foreach (toggle_offsets[i]) begin
      toggle_near_edge(1'b1, toggle_offsets[i], 1'b0);   // en, near a rising edge
      toggle_near_edge(1'b0, toggle_offsets[i], 1'b0);   // en, near a falling edge
      toggle_near_edge(1'b1, toggle_offsets[i], 1'b1);   // up, near a rising edge
      toggle_near_edge(1'b0, toggle_offsets[i], 1'b1);   // up, near a falling edge
    end
    count_to_ready(edges_to_ready);
    check(rdy === 1'b1 && edges_to_ready <= N + 3, "ready after the toggles near clk_raw edges");

    $display("failures = %0d", failures);
    $display("x_failures = %0d", x_failures);
    $finish;
  end
endmodule
