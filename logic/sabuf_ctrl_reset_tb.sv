// Controller reset test

`timescale 1ns / 1ps

module sabuf_ctrl_reset_tb;

  localparam real ClockPeriod = 500.0;
  localparam int Checks = 12;

  // Inputs, unknown except rst_n
  // rst_n starts unknown and falls at 1 ns, since a variable that starts at 0 gives the
  // asynchronous reset no negative edge to act on.
  logic rst_n = 1'bx;
  logic clock_unknown = 1'bx;
  logic clock_running = 1'b0;
  logic start = 1'bx;
  logic din = 1'bx;
  logic cmp_out = 1'bx;
  logic share_en = 1'bx;

  logic [14:0] idle_outputs;
  logic [14:0] clocked_outputs;
  int unknown_idle = 0;
  int unknown_clocked = 0;

  // Controller with no clock
  sabuf_ctrl idle_clock (
      .clk(clock_unknown),
      .rst_n(rst_n),
      .start(start),
      .din(din),
      .cmp_out(cmp_out),
      .share_en(share_en),
      .dac_reset(idle_outputs[14]),
      .p1_high(idle_outputs[13]),
      .p1_low(idle_outputs[12]),
      .p2(idle_outputs[11]),
      .drive(idle_outputs[10]),
      .share(idle_outputs[9]),
      .trim(idle_outputs[8:4]),
      .half(idle_outputs[3]),
      .cmp_en(idle_outputs[2]),
      .cmp_clk(idle_outputs[1]),
      .cal_done(idle_outputs[0])
  );

  // Controller with a running clock
  sabuf_ctrl running_clock (
      .clk(clock_running),
      .rst_n(rst_n),
      .start(start),
      .din(din),
      .cmp_out(cmp_out),
      .share_en(share_en),
      .dac_reset(clocked_outputs[14]),
      .p1_high(clocked_outputs[13]),
      .p1_low(clocked_outputs[12]),
      .p2(clocked_outputs[11]),
      .drive(clocked_outputs[10]),
      .share(clocked_outputs[9]),
      .trim(clocked_outputs[8:4]),
      .half(clocked_outputs[3]),
      .cmp_en(clocked_outputs[2]),
      .cmp_clk(clocked_outputs[1]),
      .cal_done(clocked_outputs[0])
  );

  always #(ClockPeriod / 2) clock_running = !clock_running;

  // Count unknown or floating bits
  function automatic int unknown_bits(input logic [14:0] value);
    int count;
    count = 0;
    for (int k = 0; k < 15; k++) if (value[k] === 1'bx || value[k] === 1'bz) count++;
    return count;
  endfunction

  initial begin
    $display("sabuf_ctrl reset test, rst_n low, every other input unknown");
    #1 rst_n = 1'b0;

    // Check once a cycle, on both clock levels
    for (int check = 1; check <= Checks; check++) begin
      int idle_count;
      int clocked_count;
      #(ClockPeriod / 2);
      idle_count = unknown_bits(idle_outputs);
      clocked_count = unknown_bits(clocked_outputs);
      unknown_idle += idle_count;
      unknown_clocked += clocked_count;
      $display("  check %0d at %0d ns: clock unknown %b, %0d unknown; clock running %b, %0d unknown", check,
               $time, idle_outputs, idle_count, clocked_outputs, clocked_count);
    end

    $display("clock unknown: %0d unknown output bits in %0d checks", unknown_idle, Checks);
    $display("clock running: %0d unknown output bits in %0d checks", unknown_clocked, Checks);
    $display("unknown = %0d", unknown_idle + unknown_clocked);
    $finish;
  end

endmodule
