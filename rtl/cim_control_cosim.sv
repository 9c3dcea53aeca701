// Controller wrapper for d_cosim

`timescale 1ns / 10ps

// Pack the ports into one input and one output vector, most significant
// first, which is the order of the d_cosim instance's node lists.
module cim_control_cosim (
    input  logic [3:0]  inputs,
    output logic [12:0] outputs
);

  logic [3:0] held = '0;

  // Hold each input through the bridge's unknown band
  // The adc_bridge reports an unknown level between its thresholds, and a
  // kit flip-flop clocked through 0 to x to 1 loads x. Holding the last
  // known level turns the band into hysteresis instead.
  always @(inputs)
    for (int bit_index = 0; bit_index < 4; bit_index++)
      if (!$isunknown(inputs[bit_index])) held[bit_index] = inputs[bit_index];

  cim_control control (
      .clk   (held[3]),
      .rst_n (held[2]),
      .start (held[1]),
      .cmp   (held[0]),
      .rsti  (outputs[12]),
      .integ (outputs[11]),
      .disch (outputs[10]),
      .cmp_en(outputs[9]),
      .az    (outputs[8]),
      .ready (outputs[7]),
      .valid (outputs[6]),
      .code  (outputs[5:0])
  );

endmodule
