// Two-channel controller co-simulation wrapper

`timescale 1ns / 1ps

// Icarus's vvp engine runs once in a process, so a bench with two channels holds both controllers
// in one d_cosim. Both share clk, rst_n, start and share_en; each has its own din and comparator.
// Outputs: the left channel's 29 bits (as sabuf_ctrl_cosim), then the right channel's, on two ports:
// ngspice's Icarus interface keeps a port in one 32-bit word and never finishes a wider one.
module sabuf_ctrl_pair_cosim (
    input  wire [ 7:0] inputs,
    output wire [28:0] left_outputs,
    output wire [28:0] right_outputs
);

  sabuf_ctrl_cosim left (
      .inputs ({inputs[7:6], inputs[5], inputs[3], inputs[2], inputs[4]}),
      .outputs(left_outputs)
  );

  sabuf_ctrl_cosim right (
      .inputs ({inputs[7:6], inputs[5], inputs[1], inputs[0], inputs[4]}),
      .outputs(right_outputs)
  );

endmodule
