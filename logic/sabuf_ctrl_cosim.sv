// Controller co-simulation wrapper

// Keep the time unit. d_cosim advances Icarus in whole units, and with the default of 1 s the logic never moves.
`timescale 1ns / 1ps

// Pack the ports into one input and one output vector, MSB first, for d_cosim.
// The upper 15 bits are the flop outputs (Q), the lower 14 their complements (QN) for the level shifters.
module sabuf_ctrl_cosim (
    input  wire [ 5:0] inputs,
    output wire [28:0] outputs
);

  wire [14:0] q;

  sabuf_ctrl controller (
      .clk(inputs[5]),
      .rst_n(inputs[4]),
      .start(inputs[3]),
      .din(inputs[2]),
      .cmp_out(inputs[1]),
      .share_en(inputs[0]),
      .dac_reset(q[14]),
      .p1_high(q[13]),
      .p1_low(q[12]),
      .p2(q[11]),
      .drive(q[10]),
      .share(q[9]),
      .trim(q[8:4]),
      .half(q[3]),
      .cmp_en(q[2]),
      .cmp_clk(q[1]),
      .cal_done(q[0])
  );

  assign outputs = {q, ~q[14:1]};

endmodule
