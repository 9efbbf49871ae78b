// Controller co-simulation wrapper

// Keep the time unit. d_cosim advances Icarus in whole units, and with the default of 1 s the logic never moves.
`timescale 1ns / 1ps

// Pack the ports into one input and one output vector, MSB first, for d_cosim.
// The upper 14 bits are the flop outputs (Q), the lower 13 their complements (QN) for the level shifters.
module sabuf_ctrl_cosim (
    input  wire [ 4:0] inputs,
    output wire [26:0] outputs
);

  wire [13:0] q;

  sabuf_ctrl controller (
      .clk(inputs[4]),
      .rst_n(inputs[3]),
      .start(inputs[2]),
      .din(inputs[1]),
      .cmp_out(inputs[0]),
      .dac_reset(q[13]),
      .p1_high(q[12]),
      .p1_low(q[11]),
      .p2(q[10]),
      .drive(q[9]),
      .trim(q[8:4]),
      .half(q[3]),
      .cmp_en(q[2]),
      .cmp_clk(q[1]),
      .cal_done(q[0])
  );

  assign outputs = {q, ~q[13:1]};

endmodule
