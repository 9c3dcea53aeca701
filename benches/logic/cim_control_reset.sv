// Controller reset test

`timescale 1ns / 1ps

module cim_control_reset;

  localparam realtime PERIOD = 100;
  localparam int OUTPUTS = 13;
  localparam int CHECKED_CLOCKS = 400;

  logic        clk = 1'b0;
  logic        rst_n = 1'bx;
  logic        start = 1'bx;
  logic        cmp = 1'bx;
  logic [12:0] outputs;
  logic [12:0] seen_unknown = '0;
  int          checks = 0;
  int          seed = 7;

  cim_control dut (
      .clk   (clk),
      .rst_n (rst_n),
      .start (start),
      .cmp   (cmp),
      .rsti  (outputs[12]),
      .integ (outputs[11]),
      .disch (outputs[10]),
      .cmp_en(outputs[9]),
      .az    (outputs[8]),
      .ready (outputs[7]),
      .valid (outputs[6]),
      .code  (outputs[5:0])
  );

  always #(PERIOD / 2) clk = !clk;

  // Draw 0, 1 or x
  function automatic logic any_level;
    int draw;
    draw = $unsigned($random(seed)) % 3;
    return draw == 0 ? 1'b0 : draw == 1 ? 1'b1 : 1'bx;
  endfunction

  // Note every unknown output bit
  // Each bit is checked separately, because Icarus reports a concatenation
  // as unknown in $isunknown even when every bit is known.
  task automatic look(input string when);
    checks++;
    for (int bit_index = 0; bit_index < OUTPUTS; bit_index++)
      if ($isunknown(outputs[bit_index]) && !seen_unknown[bit_index]) begin
        seen_unknown[bit_index] = 1'b1;
        $display("  output bit %0d unknown %s at %0.1f ns", bit_index, when, $realtime);
      end
  endtask

  int unknown_outputs;
  int limit;

  initial begin
    // Toggle every input through 0, 1 and x before reset
    $display("inputs unknown and toggling");
    repeat (20) begin
      #(PERIOD / 3);
      rst_n = any_level();
      start = any_level();
      cmp = any_level();
    end

    // Assert reset with the other inputs still wild
    $display("reset asserted");
    rst_n = 1'b0;
    #1 look("as reset is asserted");
    repeat (10) begin
      #(PERIOD / 3);
      start = any_level();
      cmp = any_level();
      look("in reset");
    end

    // Release reset with known inputs
    // The comparator toggles at random, so the synchroniser sees both levels.
    $display("reset released");
    @(negedge clk);
    start = 1'b0;
    cmp = 1'b0;
    look("before release");
    @(posedge clk) #1 rst_n = 1'b1;
    fork
      repeat (4 * CHECKED_CLOCKS) begin
        #(PERIOD / 4) look("after release");
        cmp = $random(seed);
      end
      begin
        limit = 0;
        while (outputs[7] !== 1'b1 && limit < CHECKED_CLOCKS) begin
          @(negedge clk);
          limit++;
        end
        start = 1'b1;
        @(negedge clk) start = 1'b0;
        $display("conversion started after %0d clocks", limit);
      end
    join

    unknown_outputs = $countones(seen_unknown);
    $display("%0d looks over %0d clocks", checks, CHECKED_CLOCKS);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
