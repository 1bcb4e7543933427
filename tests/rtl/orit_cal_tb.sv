`timescale 1ns / 1ps

module orit_cal_tb;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       en = 1'b0;
  logic       cmp = 1'bx;
  logic [5:0] code;
  logic       cal_en;
  logic       done;

  int failures = 0;
  int reset_unknowns = 0;
  int target = 0;
  int strobes = 0;
  int targets[6] = '{0, 1, 21, 22, 62, 63};

  orit_cal dut (
      .clk(clk),
      .rst_n(rst_n),
      .en(en),
      .cmp(cmp),
      .code(code),
      .cal_en(cal_en),
      .done(done)
  );

  always #500 clk = ~clk;

  // Comparator model: strobes on the falling edge while cal_en is high, and says 1
  // while the output is still positive, which is above the target code.
  always @(negedge clk) begin
    if (cal_en === 1'b1) begin
      cmp <= (code > target);
      strobes++;
    end
  end

  task automatic fail(input string what);
    failures++;
    $display("FAIL at %0t: %s (code %b, cal_en %b, done %b)", $time, what, code, cal_en, done);
  endtask

  task automatic count_unknowns(input string when);
    // Icarus 13 gives $isunknown of a concatenation as 1, so take the XOR reduction.
    if ((^{code, cal_en, done}) === 1'bx) begin
      reset_unknowns++;
      $display("UNKNOWN at %0t %s: code %b, cal_en %b, done %b", $time, when, code, cal_en, done);
    end
  endtask

  task automatic expect_idle(input string when);
    if (code !== 6'b100000 || cal_en !== 1'b0 || done !== 1'b0) fail({"not idle ", when});
  endtask

  // Raise en between edges, then follow the search edge by edge.
  task automatic search(input int goal);
    @(negedge clk);
    #250 en = 1'b1;
    follow(goal);
  endtask

  // The search from a rise of en: idle for two edges, the MSB trial at the third, done at
  // the ninth, and the code held until en falls.
  task automatic follow(input int goal);
    target = goal;
    strobes = 0;
    for (int edge_count = 1; edge_count <= 9; edge_count++) begin
      @(posedge clk);
      #1;
      if (edge_count < 3 && (cal_en !== 1'b0 || done !== 1'b0 || code !== 6'b100000))
        fail($sformatf("search started early, edge %0d", edge_count));
      if (edge_count == 3 && (cal_en !== 1'b1 || code !== 6'b100000))
        fail("MSB trial not set at the third edge");
      if (edge_count > 3 && edge_count < 9 && (cal_en !== 1'b1 || done !== 1'b0))
        fail($sformatf("search left early, edge %0d", edge_count));
      if (edge_count == 9 && (done !== 1'b1 || cal_en !== 1'b0))
        fail("done not raised at the ninth edge");
    end
    if (code !== goal[5:0]) fail($sformatf("final code for target %0d", goal));
    if (strobes != 6) fail($sformatf("%0d strobes instead of 6", strobes));

    repeat (5) begin
      @(posedge clk);
      #1;
      if (code !== goal[5:0] || done !== 1'b1 || cal_en !== 1'b0) fail("final code not held");
    end
    @(negedge clk);
    #250 en = 1'b0;
    repeat (3) @(posedge clk);
    #1 expect_idle("after en fell");
  endtask

  // An en-low pulse shorter than a clock period, wholly between two rising edges: the
  // search must stop at once and start again in full from the end of the pulse.
  task automatic glitch(input int goal, input int edges, input int width);
    target = goal;
    @(negedge clk);
    #250 en = 1'b1;
    repeat (edges) @(posedge clk);
    #100 en = 1'b0;
    #1 expect_idle($sformatf("during an en-low pulse of %0d ns after edge %0d", width, edges));
    #(width - 1) en = 1'b1;
    #1 expect_idle($sformatf("at the end of an en-low pulse of %0d ns", width));
    follow(goal);
  endtask

  // The same pulse after done: the held code is dropped and a full search follows.
  task automatic glitch_after_done(input int goal, input int width);
    target = goal;
    @(negedge clk);
    #250 en = 1'b1;
    repeat (11) @(posedge clk);
    #1 if (done !== 1'b1) fail("no done before the en-low pulse");
    #99 en = 1'b0;
    #1 expect_idle($sformatf("during an en-low pulse of %0d ns after done", width));
    #(width - 1) en = 1'b1;
    follow(goal);
  endtask

  // Drop en after a few decisions, then check that a new en runs a full search.
  task automatic abort(input int goal, input int edges);
    target = goal;
    @(negedge clk);
    #250 en = 1'b1;
    repeat (edges) @(posedge clk);
    #250 en = 1'b0;
    repeat (3) @(posedge clk);
    #1 expect_idle($sformatf("after en fell at edge %0d", edges));
  endtask

  initial begin
    $timeformat(-9, 0, " ns", 0);

    // reset with unknown inputs
    #10 rst_n = 1'b0;
    #1 count_unknowns("in reset");
    #300 count_unknowns("in reset, before any edge");
    repeat (2) @(posedge clk);
    #1 count_unknowns("in reset, clocked");
    #200 rst_n = 1'b1;
    repeat (2) @(posedge clk);
    #1 count_unknowns("after reset");
    expect_idle("after reset");

    foreach (targets[i]) search(targets[i]);

    abort(42, 5);
    abort(42, 2);
    search(21);
    abort(10, 8);
    search(42);

    // short en-low pulses, in the search and after done
    glitch(22, 4, 300);
    glitch(22, 6, 1);
    glitch(40, 3, 800);
    glitch(9, 8, 300);
    glitch_after_done(22, 300);
    glitch_after_done(50, 1);

    // asynchronous reset mid-search
    target = 7;
    @(negedge clk);
    #250 en = 1'b1;
    repeat (5) @(posedge clk);
    #200 rst_n = 1'b0;
    #1 expect_idle("in reset mid-search");
    count_unknowns("in reset mid-search");
    #300 rst_n = 1'b1;
    en = 1'b0;
    repeat (3) @(posedge clk);
    search(7);

    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish;
  end

endmodule
