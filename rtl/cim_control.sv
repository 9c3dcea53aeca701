// Conversion controller

module cim_control (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       cmp,
    output logic       rsti,
    output logic       integ,
    output logic       disch,
    output logic       cmp_en,
    output logic       az,
    output logic       ready,
    output logic       valid,
    output logic [5:0] code
);

  // Encode the phases as a Gray sequence
  // Every step flips one phase bit, and each decoded output sees each phase
  // bit through one path only, so the switch controls cannot glitch.
  // INTEGRATE and DISCHARGE are the only codes with phase[2] low and
  // phase[1] high, and SETTLE and INTEGRATE the only ones with phase[1] and
  // phase[0] both high.
  typedef enum logic [2:0] {
    WAKE_FIRST  = 3'b000,
    WAKE_SECOND = 3'b100,
    IDLE        = 3'b101,
    SETTLE      = 3'b111,
    INTEGRATE   = 3'b011,
    DISCHARGE   = 3'b010,
    DONE        = 3'b110
  } phase_t;

  phase_t     phase;
  logic [5:0] count;
  logic       crossed_early;
  logic       crossed;

  logic active;
  logic last_count;

  assign active     = !phase[2] && phase[1];
  assign last_count = &count;

  // Synchronise the comparator
  // Both flops hold "above" until the DISCHARGE edge, and the first sample
  // is taken on the falling edge after it. A comparator that already reads
  // crossed then gives code 0.
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n)                   crossed_early <= 1'b0;
    else if (phase != DISCHARGE)  crossed_early <= 1'b0;
    else                          crossed_early <= !cmp;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)                   crossed <= 1'b0;
    else if (phase != DISCHARGE)  crossed <= 1'b0;
    else                          crossed <= crossed_early;

  // Sequence the phases
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase <= WAKE_FIRST;
      count <= '0;
    end else begin
      case (phase)
        // Run WAKE for 96 clocks, 64 and then 32 from count 32
        // The bias settles within 0.05% in at most 8.6 us after EN (rout bench).
        WAKE_FIRST:
          if (last_count) begin
            phase <= WAKE_SECOND;
            count <= 6'd32;
          end else begin
            count <= count + 1'b1;
          end

        WAKE_SECOND: begin
          count <= count + 1'b1;
          if (last_count) phase <= IDLE;
        end

        // Run SETTLE from 16 to 63, 48 clocks, and INTEGRATE from 32 to 63
        // VBN recovers within 0.2 mV in at most 44 clocks after every row
        // switches on (vbn_step bench), so 48 clocks leave it settled.
        IDLE, DONE:
          if (start) begin
            phase <= SETTLE;
            count <= 6'd16;
          end

        SETTLE:
          if (last_count) begin
            phase <= INTEGRATE;
            count <= 6'd32;
          end else begin
            count <= count + 1'b1;
          end

        // Hold the count at 63 so that it wraps to 0 on the first
        // DISCHARGE clock. That clock covers the synchroniser latency.
        INTEGRATE:
          if (last_count) phase <= DISCHARGE;
          else            count <= count + 1'b1;

        DISCHARGE:
          if (crossed) begin
            phase <= DONE;
          end else begin
            count <= count + 1'b1;
            if (count == 6'd62) phase <= DONE;
          end

        default: begin
          phase <= WAKE_FIRST;
          count <= '0;
        end
      endcase
    end

  // Decode the outputs
  assign rsti   = !active;
  assign integ  = phase == INTEGRATE;
  assign disch  = phase == DISCHARGE;

  // Zero the comparator in the last 16 clocks of SETTLE, counts 48 to 63
  // Its rising edge moves count[4] alone and its falling edge only lowers
  // inputs of the AND, so neither can glitch. A START from DONE with a held
  // count of 32 or more raises phase[0] as count[5] falls, which can pulse
  // az and cmp_en for a gate delay while the comparator is off; the zeroing
  // 32 clocks later overwrites whatever that stored.
  assign az = phase == SETTLE && count[5] && count[4];

  // Enable the comparator from count 32 of SETTLE until DONE
  // The second term holds across the edge from SETTLE to INTEGRATE and the
  // first across the edge from INTEGRATE to DISCHARGE, so the enable stays
  // high through the end of zeroing and through the count. The 16 clocks
  // ahead of az let VRST recover from the enable edge before it is stored.
  assign cmp_en = active || (phase[1] && phase[0] && count[5]);
  assign ready  = phase == IDLE || phase == DONE;
  assign valid  = phase == DONE;
  assign code   = valid ? count : 6'd0;

endmodule
