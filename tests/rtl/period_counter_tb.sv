// Self-checking testbench of the period counter.
`timescale 1ns / 1ps

module period_counter_tb;

  localparam real CLOCK_PERIOD = 7812.5;    // ns, 128 kHz
  localparam real CMP_DELAY = 300.0;        // ns after the fall of clk, as from the comparator latch
  localparam int FULL = 1023;
  localparam int MAX_EDGES = 64;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic test = 1'b1;
  logic cmp = 1'b0;
  logic [9:0] code;
  logic done;
  logic hold;

  int passed = 0;
  int failed = 0;
  int cycle = 0;                     // clk rising edges since time 0
  int edge_cycle[MAX_EDGES];         // cycle of each rising edge of cmp since test rose
  int edge_total = 0;
  int pattern[16];                   // limit-cycle intervals from the model
  int pattern_length = 0;
  bit check_x = 1'b0;
  int unknown_count = 0;

  period_counter dut (
      .clk(clk),
      .rst_n(rst_n),
      .test(test),
      .cmp(cmp),
      .code(code),
      .done(done),
      .hold(hold)
  );

  int skip;                          // the counter's own parameters
  int periods;

  always #(CLOCK_PERIOD / 2) clk = ~clk;

  always @(posedge clk) cycle <= cycle + 1;

  // NO UNKNOWN OUTPUTS
  always @(negedge clk)
    if (check_x && ($isunknown(code) || $isunknown(done) || $isunknown(hold))) begin
      if (unknown_count < 5)
        $display("FAIL unknown output at %0.1f us: code %b done %b hold %b", $realtime / 1000.0, code, done, hold);
      unknown_count++;
      failed++;
    end

  // Outputs are also checked 1 ps after every change, because an unknown value that comes and goes between two
  // falling edges of clk would pass the check above. The delay lets hold, which follows its flop through an
  // assignment, settle in the same time step as code and done.
  always @(check_x, code, done, hold) begin
    #1ps;
    if (check_x && ($isunknown(code) || $isunknown(done) || $isunknown(hold))) begin
      if (unknown_count < 5)
        $display("FAIL unknown output change at %0.3f us: code %b done %b hold %b", $realtime / 1000.0, code, done,
                 hold);
      unknown_count++;
      failed++;
    end
  end

  // STIMULUS
  task automatic check(input string name, input bit condition);
    if (condition) passed++;
    else begin
      failed++;
      $display("FAIL %s: code %0d done %b", name, code, done);
    end
  endtask

  task automatic clocks(input int count);
    repeat (count) @(posedge clk);
  endtask

  // Set cmp after the fall of clk, where the latch changes it, and note the cycle of each rising edge.
  task automatic drive_cmp(input bit level);
    @(negedge clk);
    #(CMP_DELAY);
    if (level && !cmp && edge_total < MAX_EDGES) begin
      edge_cycle[edge_total] = cycle;
      edge_total++;
    end
    cmp = level;
  endtask

  task automatic period(input int length);
    int high;
    high = length / 2;
    drive_cmp(1'b1);
    repeat (high - 1) @(negedge clk);
    drive_cmp(1'b0);
    repeat (length - high - 1) @(negedge clk);
  endtask

  task automatic start(input bit cmp_level);
    test = 1'b0;
    edge_total = 0;
    clocks(3);
    cmp = cmp_level;
    @(negedge clk);
    test = 1'b1;
  endtask

  task automatic wait_done(input int limit);
    for (int index = 0; index < limit && !done; index++) @(negedge clk);
  endtask

  function automatic int expected_code();
    return edge_cycle[skip + periods] - edge_cycle[skip];
  endfunction

  // CASES
  initial begin
    string pattern_file;
    int file, value, rise_cycle, held_clocks;

    skip = dut.SKIP_PERIODS;
    periods = dut.PERIODS;
    if ($value$plusargs("pattern=%s", pattern_file)) begin
      file = $fopen(pattern_file, "r");
      if (file != 0) begin
        while (pattern_length < 16 && $fscanf(file, "%d", value) == 1) pattern[pattern_length++] = value;
        $fclose(file);
      end
    end
    check("model pattern read", pattern_length > 0);

    // reset holds outputs clear
    // The clear is asserted after time zero because a flop that starts cleared never sees its edge. Outputs are
    // checked for unknown values from 1 ns after the clear, for the rest of the run.
    #100;
    check("unknown outputs before the first reset", $isunknown(code) && $isunknown(done) && $isunknown(hold));
    rst_n = 1'b0;
    #1;
    check_x = 1'b1;
    check("reset clears at once", code == 0 && done == 0 && hold == 1);
    #99;
    test = 1'b0;
    clocks(4);
    check("reset clears", code == 0 && done == 0 && hold == 1);
    rst_n = 1'b1;
    clocks(2);
    check("idle with test low", code == 0 && done == 0 && hold == 1);

    // start hold: high for the first clocks after test rises, then low until test falls
    start(1'b0);
    held_clocks = 0;
    for (int index = 1; index <= 20; index++) begin
      @(posedge clk);
      #1;
      if (!hold && held_clocks == 0) held_clocks = index;
    end
    check("hold falls on the eighth clock", held_clocks == dut.HOLD_CLOCKS && !hold);
    test = 1'b0;
    #1;
    check("hold returns when test falls", hold == 1);

    // model limit cycle, with distinct first periods so that a wrong skip count shows
    if (pattern_length > 0) begin
      start(1'b0);
      clocks(2);
      period(21);
      period(45);
      for (int index = 0; index < 3 * periods; index++) period(pattern[index % pattern_length]);
      wait_done(100);
      check("model pattern code", done && code == expected_code());
    end

    // cleared when test falls
    test = 1'b0;
    #1;
    check("test low clears", code == 0 && done == 0);

    // steady period
    start(1'b0);
    for (int index = 0; index < skip + periods + 2; index++) period(33);
    wait_done(100);
    check("steady period", done && code == 8 * 33 && code == expected_code());

    // cmp high when test rises is no edge
    start(1'b1);
    clocks(5);
    drive_cmp(1'b0);
    clocks(3);
    period(25);
    period(41);
    for (int index = 0; index < skip + periods; index++) period(33);
    wait_done(100);
    check("cmp high at start", done && code == expected_code());

    // a long gap before the first edge, inside the timeout
    start(1'b0);
    clocks(1000);
    for (int index = 0; index < skip + periods + 2; index++) period(40);
    wait_done(100);
    check("long first gap", done && code == 8 * 40);

    // stuck low
    start(1'b0);
    rise_cycle = cycle;
    wait_done(FULL + 10);
    check("stuck low", done && code == FULL);
    check("timeout after 1023 clocks", cycle - rise_cycle >= FULL && cycle - rise_cycle <= FULL + 4);

    // stuck high
    start(1'b1);
    wait_done(FULL + 10);
    check("stuck high", done && code == FULL);

    // cmp stops after a few edges
    start(1'b0);
    for (int index = 0; index < skip + 3; index++) period(33);
    wait_done(FULL + 10);
    check("stopped cmp", done && code == FULL);

    // periods too long for the code
    start(1'b0);
    for (int index = 0; index < skip + periods + 2 && !done; index++) period(130);
    wait_done(100);
    check("saturation", done && code == FULL);
    check("done at saturation, before the last edge", edge_total <= skip + periods);

    // no done without the eighth period
    start(1'b0);
    for (int index = 0; index < skip + periods; index++) period(33);
    check("no early done", !done);
    drive_cmp(1'b1);
    rise_cycle = cycle;
    wait_done(10);
    check("done on the last edge", done && code == 8 * 33);
    check("two-flop synchroniser", cycle - rise_cycle == 3);

    // reset clears a result while test stays high
    check("result held", done && code == 8 * 33);
    rst_n = 1'b0;
    #1;
    check("reset clears a result", code == 0 && done == 0);
    clocks(2);
    rst_n = 1'b1;
    clocks(2);
    check("no result after reset", !done);

    $display("%0d passed, %0d failed", passed, failed);
    $finish(0);
  end

endmodule
