// Controller testbench with a column model

`timescale 1ns / 1ps

// Column around the controller
// EN reaches the controller as in noumac_column: it clears the two-flop
// reset synchroniser, switches VDDL off and isolates every output.
module column_model #(
    parameter realtime PERIOD = 100
) (
    input  logic       clk,
    input  logic       en,
    input  logic       start,
    input  real        units,
    input  bit         stuck_above,
    input  realtime    cmp_delay,
    output logic       rsti,
    output logic       integ,
    output logic       disch,
    output logic       cmp_en,
    output logic       az,
    output logic       ready,
    output logic       valid,
    output logic [5:0] code,
    output logic       rst_n
);

  // 20 mV a unit after 32 clocks, and 10 mV a clock of discharge
  localparam real UNIT_SLOPE = 20.0 / (32 * PERIOD);
  localparam real DISCHARGE_SLOPE = 10.0 / PERIOD;

  logic        synchroniser;
  logic        cmp;
  logic [12:0] switched;
  logic [12:0] powered;

  // Release reset two clocks after EN
  always_ff @(posedge clk or negedge en)
    if (!en) {rst_n, synchroniser} <= 2'b00;
    else     {rst_n, synchroniser} <= {synchroniser, 1'b1};

  cim_control control (
      .clk   (clk),
      .rst_n (rst_n),
      .start (start),
      .cmp   (cmp),
      .rsti  (switched[12]),
      .integ (switched[11]),
      .disch (switched[10]),
      .cmp_en(switched[9]),
      .az    (switched[8]),
      .ready (switched[7]),
      .valid (switched[6]),
      .code  (switched[5:0])
  );

  // Lose the outputs with VDDL, then isolate them
  assign powered = en ? switched : 'x;
  assign {rsti, integ, disch, cmp_en, az, ready, valid, code} = powered & {13{en}};

  // Integrate and discharge VINT above VRST
  real     vint = 0;
  real     slope = 0;
  realtime stamp = 0;
  logic    above = 1'b0;
  event    changed;

  task automatic advance;
    vint  = vint + slope * ($realtime - stamp);
    stamp = $realtime;
  endtask

  always @(rsti or integ or disch or en or units) begin
    advance();
    slope = 0;
    if (en && integ === 1'b1) slope = slope + units * UNIT_SLOPE;
    if (en && disch === 1'b1) slope = slope - DISCHARGE_SLOPE;
    if (rsti === 1'b1) begin
      vint  = 0;
      slope = 0;
    end
    above = vint > 0 || (vint == 0 && slope > 0);
    ->changed;
  end

  // Cross VRST unless VINT changes course first
  always begin
    if (slope < 0 && above)
      fork
        begin
          #(vint / -slope);
          advance();
          vint  = 0;
          above = 1'b0;
        end
        @(changed);
      join_any
    else
      @(changed);
    disable fork;
  end

  // Compare after its delay
  // A disabled comparator holds its output high. While it is zeroed its
  // output is at no defined level, so the model makes it unknown there.
  always @(above or cmp_en or az or stuck_above)
    if (cmp_en !== 1'b1)  cmp <= #(cmp_delay) 1'b1;
    else if (az !== 1'b0) cmp <= #(cmp_delay) 1'bx;
    else                  cmp <= #(cmp_delay) above || stuck_above;

endmodule

module cim_control_tb;

  localparam realtime PERIOD = 100;
  localparam int SETTLE_CLOCKS = 48;
  localparam int INTEGRATE_CLOCKS = 32;
  localparam int ENABLE_LEAD = 64;
  localparam int ZERO_CLOCKS = 16;
  localparam int WAKE_CLOCKS = 2 + 96;
  localparam int LAST_CODE = 63;

  logic       clk = 1'b0;
  logic       en;
  logic       start = 1'b0;
  real        units = 0;
  bit         stuck_above = 1'b0;
  realtime    cmp_delay = 33;
  logic       rsti, integ, disch, cmp_en, az, ready, valid, rst_n;
  logic [5:0] code;

  int failures = 0;
  int case_failures;

  column_model #(.PERIOD(PERIOD)) column (.*);

  // Gather the outputs into one vector
  // Icarus reports a concatenation as unknown in $isunknown even when
  // every bit is known, so the checks read this vector instead.
  logic [12:0] outputs;
  assign outputs = {rsti, integ, disch, cmp_en, az, ready, valid, code};

  // Clock, held low while stopped
  bit clock_stopped = 1'b0;
  always #(PERIOD / 2) clk = clock_stopped ? 1'b0 : !clk;

  // Record one failure
  task automatic check(input bit good, input string what);
    if (!good) begin
      failures++;
      case_failures++;
      $display("    FAIL %s at %0.1f ns", what, $realtime);
    end
  endtask

  // Watch the outputs mid-clock
  bit watching = 1'b0;
  always @(negedge clk) if (watching) begin
    if (en) begin
      check(!$isunknown(outputs), "outputs known");
      check(!(integ && disch), "INTEG and DISCH apart");
      check(rsti == !(integ || disch), "RSTI exactly outside INTEG and DISCH");
      check(!(valid && !ready), "READY with VALID");
      check(valid || code == 0, "CODE 0 while VALID is low");
      check(!disch || cmp_en, "CMP_EN through DISCH");
      check(!az || (cmp_en && rsti && !ready), "AZ only in SETTLE with CMP_EN");
    end else begin
      check(outputs === '0, "outputs isolated while EN is low");
    end
  end

  // Count clocks in each phase mid-clock
  int  settle_clocks, integrate_clocks, discharge_clocks, enable_lead, busy_clocks;
  int  zero_clocks, zero_gap_clocks;
  bit  converting = 1'b0;
  bit  ready_while_busy;
  always @(negedge clk) if (converting) begin
    if (integ) integrate_clocks++;
    if (disch) discharge_clocks++;
    if (cmp_en && !disch) enable_lead++;
    if (az) zero_clocks++;
    if (!az && zero_clocks > 0 && integrate_clocks == 0 && !integ) zero_gap_clocks++;
    if (!integ && !disch && !valid && integrate_clocks == 0) settle_clocks++;
    if (!valid) busy_clocks++;
    if (ready && !valid) ready_while_busy = 1'b1;
  end

  // Pulse START for one clock from this falling edge
  task automatic pulse_start;
    start = 1'b1;
    @(negedge clk) start = 1'b0;
  endtask

  // Run one conversion and check it
  task automatic convert(input string name, input real conversion_units, input int expected,
                         input int busy_starts = 0, input bit restart = 1'b0,
                         input bit chained = 1'b0);
    logic [5:0] result;
    int         limit;

    case_failures = 0;
    units = conversion_units;
    settle_clocks = 0;
    integrate_clocks = 0;
    discharge_clocks = 0;
    enable_lead = 0;
    zero_clocks = 0;
    zero_gap_clocks = 0;
    busy_clocks = 0;
    ready_while_busy = 1'b0;

    // Start on READY, or on the clock after VALID
    if (!restart) begin
      limit = 0;
      while (!ready && limit < 200) begin
        @(negedge clk);
        limit++;
      end
      check(ready === 1'b1, "READY before START");
    end else begin
      check(valid === 1'b1 && ready === 1'b1, "READY with VALID");
    end
    start = 1'b1;
    @(posedge clk) converting = 1'b1;
    @(negedge clk) start = 1'b0;
    check(!ready && !valid, "READY and VALID fall after START");

    // Pulse START in SETTLE, INTEGRATE and DISCHARGE
    if (busy_starts > 0) begin
      repeat (20) @(negedge clk);
      pulse_start();
      limit = 0;
      while (!integ && limit < 200) begin
        @(negedge clk);
        limit++;
      end
      repeat (5) @(negedge clk);
      pulse_start();
      limit = 0;
      while (!disch && limit < 200) begin
        @(negedge clk);
        limit++;
      end
      repeat (busy_starts - 1) @(negedge clk);
      if (!valid) pulse_start();
    end

    // Wait for VALID
    limit = 0;
    while (valid !== 1'b1 && limit < 200) begin
      @(negedge clk);
      limit++;
    end
    converting = 1'b0;
    result = code;
    check(valid === 1'b1, "VALID within 200 clocks");
    check(result === 6'(expected), $sformatf("code %0d, expected %0d", result, expected));
    check(settle_clocks == SETTLE_CLOCKS, $sformatf("SETTLE %0d clocks", settle_clocks));
    check(integrate_clocks == INTEGRATE_CLOCKS, $sformatf("INTEGRATE %0d clocks", integrate_clocks));
    check(enable_lead == ENABLE_LEAD, $sformatf("CMP_EN %0d clocks before DISCHARGE", enable_lead));
    check(zero_clocks == ZERO_CLOCKS, $sformatf("AZ %0d clocks", zero_clocks));
    check(zero_gap_clocks == 0, $sformatf("%0d clocks of SETTLE after AZ", zero_gap_clocks));
    check(!ready_while_busy, "READY low while busy");
    if (expected < LAST_CODE)
      check(discharge_clocks == expected + 2, $sformatf("DISCHARGE %0d clocks", discharge_clocks));
    else
      check(discharge_clocks == LAST_CODE + 1, $sformatf("DISCHARGE %0d clocks", discharge_clocks));
    check(busy_clocks == SETTLE_CLOCKS + INTEGRATE_CLOCKS + discharge_clocks,
          $sformatf("START to VALID %0d clocks", busy_clocks));

    // Hold the result while idle
    if (!chained) begin
      repeat (4) @(negedge clk);
      check(valid === 1'b1 && ready === 1'b1 && code === result, "CODE held with VALID and READY");
      check(cmp_en === 1'b0 && az === 1'b0, "comparator off and not zeroed in DONE");
    end
    $display("  %-32s code %2d, expected %2d, settle %0d, zero %0d, integrate %0d, discharge %0d: %s",
             name, result, expected, settle_clocks, zero_clocks, integrate_clocks, discharge_clocks,
             case_failures == 0 ? "pass" : "FAIL");
  endtask

  // Drop EN in a phase and wake again
  task automatic drop_enable(input string name, input int clocks_in, input bit stop_clock = 1'b0);
    int limit;
    int wake;

    case_failures = 0;
    units = 16;
    @(negedge clk);
    check(ready === 1'b1, "READY before START");
    pulse_start();
    repeat (clocks_in) @(negedge clk);

    // Drop EN mid-clock for a few clocks
    #(PERIOD / 4) en = 1'b0;
    #1 check(outputs === '0, "outputs low at once after EN");
    clock_stopped = stop_clock;
    #(5 * PERIOD) check(rst_n === 1'b0, "controller reset while EN is low");
    clock_stopped = 1'b0;

    // Raise EN and time WAKE
    @(negedge clk) #(PERIOD / 4) en = 1'b1;
    wake = 0;
    limit = 0;
    while (ready !== 1'b1 && limit < 400) begin
      @(posedge clk) wake++;
      #1 check(rsti === 1'b1 && !valid && !cmp_en && !az, "integrator reset through WAKE");
      limit++;
    end
    check(wake == WAKE_CLOCKS, $sformatf("READY %0d clocks after EN", wake));
    $display("  %-32s READY %0d clocks after EN: %s", name, wake, case_failures == 0 ? "pass" : "FAIL");
    convert({name, ", next conversion"}, 11, 22);
  endtask

  real delay_ns = 33;

  initial begin
    if ($value$plusargs("cmp_delay_ns=%f", delay_ns)) cmp_delay = delay_ns;
    $display("comparator delay %0.1f ns", cmp_delay);

    // Power up with EN low, then wake
    case_failures = 0;
    #(PERIOD / 10) en = 1'b0;
    repeat (3) @(negedge clk);
    watching = 1'b1;
    #(PERIOD / 4) en = 1'b1;
    repeat (WAKE_CLOCKS - 1) @(posedge clk);
    #1 check(ready === 1'b0, "READY low through WAKE");
    @(posedge clk) #1 check(ready === 1'b1, "READY after WAKE");
    $display("first wake: %s", case_failures == 0 ? "pass" : "FAIL");

    // Convert every count
    $display("every count:");
    for (int count = 0; count <= 16; count++)
      convert($sformatf("k = %0d", count), count, 2 * count);

    // Move the comparator delay across half a clock
    // The first sample is taken on the falling edge, so a delay past half a
    // clock adds one code, except at k = 0, where the comparator already
    // reads crossed before DISCHARGE.
    $display("comparator delay:");
    cmp_delay = 0;
    convert("k = 5, no delay", 5, 10);
    cmp_delay = PERIOD / 2 - 1;
    convert("k = 5, delay 49 ns", 5, 10);
    convert("k = 0, delay 49 ns", 0, 0);
    cmp_delay = PERIOD / 2 + 1;
    convert("k = 5, delay 51 ns", 5, 11);
    convert("k = 0, delay 51 ns", 0, 0);
    cmp_delay = delay_ns;

    // Convert beyond the range
    $display("beyond the range:");
    convert("31 units", 31, 62);
    convert("32 units, saturates", 32, LAST_CODE);
    stuck_above = 1'b1;
    convert("comparator never falls", 16, LAST_CODE);
    stuck_above = 1'b0;

    // Ignore START while busy
    $display("START while busy:");
    convert("k = 7, START in each phase", 7, 14, 3);
    convert("k = 0, START in DISCHARGE", 0, 0, 2);

    // Start on the clock after VALID
    $display("START on the clock after VALID:");
    convert("k = 3", 3, 6, 0, 1'b0, 1'b1);
    convert("k = 9, START with VALID", 9, 18, 0, 1'b1, 1'b1);
    convert("k = 16, START with VALID", 16, 32, 0, 1'b1);
    repeat (2) @(negedge clk);

    // Drop EN in each phase
    $display("EN falling:");
    drop_enable("EN low in SETTLE", 10);
    drop_enable("EN low in INTEGRATE", 60);
    drop_enable("EN low in DISCHARGE", 85);
    drop_enable("EN low in DONE", 120);
    drop_enable("EN low in INTEGRATE, CLK stopped", 60, 1'b1);

    $display("failures = %0d", failures);
    $finish;
  end

  // Stop a hung run without a figure
  initial begin
    #(PERIOD * 20000);
    $fatal(1, "controller testbench timed out");
  end

endmodule
