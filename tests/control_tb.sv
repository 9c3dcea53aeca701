// Controller testbench

`timescale 1ns / 1ps

module control_tb;

  localparam time PERIOD = 100;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  logic       cmp = 1'b1;
  logic       rsti, integ, disch, cmp_en, az, ready, valid;
  logic [5:0] code;

  int passed = 0;
  int failed = 0;

  // Comparator model, falling a set time after the DISCHARGE edge
  time fall_delay = 0;
  bit  never_falls = 1'b0;
  bit  low_before = 1'b0;

  cim_control dut (.*);

  always #(PERIOD / 2) clk = !clk;

  always @(posedge disch) begin
    if (!low_before && !never_falls) begin
      cmp = 1'b1;
      #(fall_delay) cmp = 1'b0;
    end
  end

  // Count phase lengths in clocks
  int integ_clocks, disch_clocks, settle_clocks, cmp_en_lead, start_to_valid;
  int zero_clocks, zero_gap_clocks;
  bit zero_outside = 1'b0;
  bit converting = 1'b0;
  time start_edge;
  bit ready_while_busy = 1'b0;

  always @(posedge clk) begin
    if (integ) integ_clocks++;
    if (disch) disch_clocks++;
    if (cmp_en && !disch) cmp_en_lead++;
    if (az) zero_clocks++;
    if (az && (!cmp_en || !rsti || integ || disch || ready)) zero_outside = 1'b1;
    if (converting && !az && zero_clocks > 0 && integ_clocks == 0 && !integ) zero_gap_clocks++;
    if (converting && rsti && !ready && !integ && !disch && !valid && disch_clocks == 0) settle_clocks++;
    if (converting && ready && !valid) ready_while_busy = 1'b1;
  end

  // Run one conversion and return the code
  task automatic convert(input bit extra_starts, output logic [5:0] result);
    integ_clocks = 0;
    disch_clocks = 0;
    settle_clocks = 0;
    cmp_en_lead = 0;
    zero_clocks = 0;
    zero_gap_clocks = 0;
    zero_outside = 1'b0;
    start_to_valid = 0;
    ready_while_busy = 1'b0;
    cmp = low_before ? 1'b0 : 1'b1;

    wait (ready);
    @(negedge clk) start = 1'b1;
    @(posedge clk) start_edge = $time;
    @(negedge clk) start = 1'b0;
    converting = 1'b1;

    // Pulse START in SETTLE, INTEGRATE and DISCHARGE
    if (extra_starts) begin
      repeat (30) @(negedge clk);
      start = 1'b1;
      @(negedge clk) start = 1'b0;
      wait (integ);
      repeat (5) @(negedge clk);
      start = 1'b1;
      @(negedge clk) start = 1'b0;
      wait (disch);
      repeat (2) @(negedge clk);
      start = 1'b1;
      @(negedge clk) start = 1'b0;
    end

    @(posedge valid) start_to_valid = ($time - start_edge + PERIOD / 2) / PERIOD;
    @(posedge clk) converting = 1'b0;
    result = code;

    // Check that CODE and VALID hold
    repeat (5) @(negedge clk);
    if (code !== result || !valid || !ready) result = 6'bx;
  endtask

  // Judge one conversion
  function automatic bit judge(input string name, input logic [5:0] result, input int expected);
    bit good;
    good = result === 6'(expected) && integ_clocks == 32 && settle_clocks == 48
           && cmp_en_lead == 64 && zero_clocks == 16 && zero_gap_clocks == 0
           && !zero_outside && !ready_while_busy
           && start_to_valid == 48 + 32 + disch_clocks;
    $display("  %-22s code %0d (expected %0d), settle %0d, zero %0d, integrate %0d, discharge %0d, cmp_en lead %0d, start to valid %0d",
             name, result, expected, settle_clocks, zero_clocks, integ_clocks, disch_clocks, cmp_en_lead,
             start_to_valid);
    return good;
  endfunction

  // Count one case
  task automatic report(input string name, input bit good);
    if (good) passed++;
    else failed++;
    $display("%s: %s", name, good ? "pass" : "FAIL");
  endtask

  logic [5:0] result;
  int wake_clocks;
  bit unknown;
  bit good;

  initial begin
    // Check outputs right after reset
    #(PERIOD * 2.3);
    unknown = $isunknown(rsti) || $isunknown(integ) || $isunknown(disch) || $isunknown(cmp_en)
              || $isunknown(az) || $isunknown(ready) || $isunknown(valid) || $isunknown(code);
    if (unknown || !rsti || integ || disch || cmp_en || az || ready || valid || code != 0) begin
      $display("outputs after reset: %b %b %b %b %b %b %b %b %b: FAIL", unknown,
               rsti, integ, disch, cmp_en, az, ready, valid, code);
      failed++;
    end

    // Release reset and time WAKE
    @(posedge clk) #1 rst_n = 1'b1;
    wake_clocks = 0;
    while (!ready) begin
      @(posedge clk) wake_clocks++;
      #1;
    end
    if (wake_clocks != 96) begin
      $display("wake took %0d clocks: FAIL", wake_clocks);
      failed++;
    end

    // Case a: comparator low before DISCHARGE
    low_before = 1'b1;
    convert(1'b0, result);
    good = judge("crossed before", result, 0);
    report("a comparator low before DISCHARGE gives 0", good);
    low_before = 1'b0;

    // Case b: comparator never falls
    never_falls = 1'b1;
    convert(1'b0, result);
    good = judge("never crosses", result, 63);
    report("b comparator never falling gives 63", good);
    never_falls = 1'b0;

    // Case c: START during a conversion
    fall_delay = 10 * PERIOD + 20;
    convert(1'b1, result);
    good = judge("starts ignored", result, 10);
    report("c start during a conversion is ignored", good);

    // Case d: crossing at the 22nd clock, and at both ends of its window
    fall_delay = 22 * PERIOD + 20;
    convert(1'b0, result);
    good = judge("centre", result, 22);
    fall_delay = 22 * PERIOD - PERIOD / 2 + 1;
    convert(1'b0, result);
    good &= judge("early end", result, 22);
    fall_delay = 22 * PERIOD + PERIOD / 2 - 1;
    convert(1'b0, result);
    good &= judge("late end", result, 22);
    fall_delay = 22 * PERIOD - PERIOD / 2 - 1;
    convert(1'b0, result);
    good &= judge("just before the window", result, 21);
    fall_delay = 22 * PERIOD + PERIOD / 2 + 1;
    convert(1'b0, result);
    good &= judge("just after the window", result, 23);
    report("d crossing at clock 22 gives 22", good);

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "controller testbench failed");
    $finish;
  end

  // Stop a hung run
  initial begin
    #(PERIOD * 5000);
    $display("%0d passed, %0d failed", passed, failed + 1);
    $fatal(1, "controller testbench timed out");
  end

endmodule
