// Controller co-simulation wrapper

// Keep the time unit. d_cosim advances Icarus in whole units, and with the default of 1 s the logic never moves.
`timescale 1ns / 1ps

// Pack the ports into one input and one output vector, MSB first, for d_cosim.
module sabuf_ctrl_cosim (
    input  wire [ 4:0] inputs,
    output wire [13:0] outputs
);

  sabuf_ctrl controller (
      .clk(inputs[4]),
      .rst_n(inputs[3]),
      .start(inputs[2]),
      .din(inputs[1]),
      .cmp_out(inputs[0]),
      .dac_reset(outputs[13]),
      .p1_high(outputs[12]),
      .p1_low(outputs[11]),
      .p2(outputs[10]),
      .drive(outputs[9]),
      .trim(outputs[8:4]),
      .half(outputs[3]),
      .cmp_en(outputs[2]),
      .cmp_clk(outputs[1]),
      .cal_done(outputs[0])
  );

endmodule
