`timescale 1ns / 1ps

module orit_pair_tb;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        en = 1'b0;
  logic        cmp_i = 1'bx;
  logic        cmp_q = 1'bx;
  logic [15:0] outputs;

  logic [5:0] code_i, code_q;
  logic       cal_en_i, cal_en_q, done_i, done_q;

  int failures = 0;
  int reset_unknowns = 0;
  int target_i = 0;
  int target_q = 0;
  int strobes_i = 0;
  int strobes_q = 0;

  // pairs of targets, each flipping other bits than its partner at the same edges
  int targets[8][2] = '{'{22, 42}, '{42, 22}, '{0, 63}, '{63, 0}, '{21, 22}, '{1, 62}, '{32, 31}, '{5, 5}};

  orit_pair dut (
      .inputs({cmp_q, cmp_i, en, rst_n, clk}),
      .outputs(outputs)
  );

  assign {done_q, cal_en_q, code_q} = outputs[15:8];
  assign {done_i, cal_en_i, code_i} = outputs[7:0];

  always #500 clk = ~clk;

  // Comparator models: each strobes on the falling edge while its own cal_en is high, and
  // says 1 while its output is still positive, which is above its own target code.
  always @(negedge clk) begin
    if (cal_en_i === 1'b1) begin
      cmp_i <= (code_i > target_i);
      strobes_i++;
    end
    if (cal_en_q === 1'b1) begin
      cmp_q <= (code_q > target_q);
      strobes_q++;
    end
  end

  task automatic fail(input string what);
    failures++;
    $display("FAIL at %0t: %s (i: code %b, cal_en %b, done %b; q: code %b, cal_en %b, done %b)", $time,
             what, code_i, cal_en_i, done_i, code_q, cal_en_q, done_q);
  endtask

  task automatic count_unknowns(input string when);
    // Icarus 13 gives $isunknown of a vector as 1, so take the XOR reduction.
    if ((^outputs) === 1'bx) begin
      reset_unknowns++;
      $display("UNKNOWN at %0t %s: outputs %b", $time, when, outputs);
    end
  endtask

  task automatic expect_idle(input string when);
    if (code_i !== 6'b100000 || cal_en_i !== 1'b0 || done_i !== 1'b0) fail({"i not idle ", when});
    if (code_q !== 6'b100000 || cal_en_q !== 1'b0 || done_q !== 1'b0) fail({"q not idle ", when});
  endtask

  task automatic expect_state(input string channel, input int edge_count, input logic [5:0] code,
                              input logic cal_en, input logic done);
    if (edge_count < 3 && (cal_en !== 1'b0 || done !== 1'b0 || code !== 6'b100000))
      fail($sformatf("%s search started early, edge %0d", channel, edge_count));
    if (edge_count == 3 && (cal_en !== 1'b1 || code !== 6'b100000))
      fail($sformatf("%s MSB trial not set at the third edge", channel));
    if (edge_count > 3 && edge_count < 9 && (cal_en !== 1'b1 || done !== 1'b0))
      fail($sformatf("%s search left early, edge %0d", channel, edge_count));
    if (edge_count == 9 && (done !== 1'b1 || cal_en !== 1'b0))
      fail($sformatf("%s done not raised at the ninth edge", channel));
  endtask

  // Raise en between edges, then follow both searches edge by edge.
  task automatic search(input int goal_i, input int goal_q);
    @(negedge clk);
    #250 en = 1'b1;
    follow(goal_i, goal_q);
  endtask

  // Both searches from a rise of en: idle for two edges, the MSB trials at the third, done at
  // the ninth, and each code held until en falls.
  task automatic follow(input int goal_i, input int goal_q);
    target_i = goal_i;
    target_q = goal_q;
    strobes_i = 0;
    strobes_q = 0;
    for (int edge_count = 1; edge_count <= 9; edge_count++) begin
      @(posedge clk);
      #1;
      expect_state("i", edge_count, code_i, cal_en_i, done_i);
      expect_state("q", edge_count, code_q, cal_en_q, done_q);
    end
    if (code_i !== goal_i[5:0]) fail($sformatf("i final code for targets %0d and %0d", goal_i, goal_q));
    if (code_q !== goal_q[5:0]) fail($sformatf("q final code for targets %0d and %0d", goal_i, goal_q));
    if (strobes_i != 6) fail($sformatf("i %0d strobes instead of 6", strobes_i));
    if (strobes_q != 6) fail($sformatf("q %0d strobes instead of 6", strobes_q));

    repeat (5) begin
      @(posedge clk);
      #1;
      if (code_i !== goal_i[5:0] || done_i !== 1'b1 || cal_en_i !== 1'b0) fail("i final code not held");
      if (code_q !== goal_q[5:0] || done_q !== 1'b1 || cal_en_q !== 1'b0) fail("q final code not held");
    end
    @(negedge clk);
    #250 en = 1'b0;
    repeat (3) @(posedge clk);
    #1 expect_idle("after en fell");
  endtask

  // Drop en after a few decisions: both searches stop, and a new en runs both in full.
  task automatic abort(input int goal_i, input int goal_q, input int edges);
    target_i = goal_i;
    target_q = goal_q;
    @(negedge clk);
    #250 en = 1'b1;
    repeat (edges) @(posedge clk);
    #250 en = 1'b0;
    repeat (3) @(posedge clk);
    #1 expect_idle($sformatf("after en fell at edge %0d", edges));
  endtask

  // An en-low pulse shorter than a clock period, wholly between two rising edges.
  task automatic glitch(input int goal_i, input int goal_q, input int edges, input int width);
    target_i = goal_i;
    target_q = goal_q;
    @(negedge clk);
    #250 en = 1'b1;
    repeat (edges) @(posedge clk);
    #100 en = 1'b0;
    #1 expect_idle($sformatf("during an en-low pulse of %0d ns after edge %0d", width, edges));
    #(width - 1) en = 1'b1;
    follow(goal_i, goal_q);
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

    foreach (targets[k]) search(targets[k][0], targets[k][1]);

    abort(42, 22, 5);
    search(22, 42);
    glitch(22, 42, 4, 300);
    glitch(42, 22, 7, 1);

    // asynchronous reset mid-search
    target_i = 7;
    target_q = 56;
    @(negedge clk);
    #250 en = 1'b1;
    repeat (5) @(posedge clk);
    #200 rst_n = 1'b0;
    #1 expect_idle("in reset mid-search");
    count_unknowns("in reset mid-search");
    #300 rst_n = 1'b1;
    en = 1'b0;
    repeat (3) @(posedge clk);
    search(7, 56);

    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish;
  end

endmodule
