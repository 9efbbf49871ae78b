// Controller testbench

`timescale 1ns / 1ps

module sabuf_ctrl_tb;

  localparam real ClockPeriod = 500.0;
  localparam real TrimStep = 1.1;

  logic clk = 1'b0;
  logic rst_n;
  logic start;
  logic din;
  logic cmp_out;
  logic share_en;
  logic dac_reset, p1_high, p1_low, p2, drive, share, half, cmp_en, cmp_clk, cal_done;
  logic [4:0] trim;

  real raw_offset = 0.0;
  int passed = 0;
  int failed = 0;
  int overlap_errors = 0;
  int gap_errors = 0;
  int share_drive_errors = 0;
  int share_calibration_errors = 0;
  logic [3:0] previous_phases = 4'b0000;

  sabuf_ctrl dut (.*);

  always #(ClockPeriod / 2) clk = !clk;

  // Model the follower offset and a clocked comparator
  // The half unit lowers the offset by half a step during the search.
  function automatic real offset_mv(input logic [4:0] code, input logic half_on);
    return raw_offset + TrimStep * ($itor(code) - 16.0) - (half_on ? TrimStep / 2.0 : 0.0);
  endfunction

  always @(posedge cmp_clk) cmp_out <= offset_mv(trim, half) > 0.0;

  // Watch phase overlap and gaps
  // An asynchronous reset may turn the held p2 straight into dac_reset; both only tie vin and C1 to VL.
  always @(negedge clk) begin : watch_phases
    logic [3:0] phases;
    phases = {dac_reset, p1_high, p1_low, p2};
    if ((phases & (phases - 4'd1)) != 4'd0) overlap_errors++;
    if (phases != 4'd0 && previous_phases != 4'd0 && phases != previous_phases
        && !(previous_phases == 4'b0001 && phases == 4'b1000 && !rst_n)) gap_errors++;
    previous_phases = phases;
  end

  // Watch the share phase against drive and calibration
  always @(negedge clk) begin : watch_share
    if (share !== 1'b0 && drive !== 1'b0) share_drive_errors++;
    if (share !== 1'b0 && cal_done !== 1'b1) share_calibration_errors++;
  end

  // Count a check
  task automatic check(input bit condition, input string name);
    if (condition) begin
      passed++;
      $display("  ok    %s", name);
    end else begin
      failed++;
      $display("  FAIL  %s", name);
    end
  endtask

  function automatic logic [14:0] outputs();
    return {dac_reset, p1_high, p1_low, p2, drive, share, trim, half, cmp_en, cmp_clk, cal_done};
  endfunction

  // Find the code the search should reach
  function automatic int expected_code();
    int code;
    code = 0;
    for (int k = 0; k < 32; k++) if (offset_mv(5'(k), 1'b1) <= 0.0) code = k;
    return code;
  endfunction

  // Reset, then run and check the calibration
  task automatic calibrate(input real raw_mv, input bit hold_start);
    int cycle;
    int schedule_errors;
    int done_cycle;
    int expected;
    real residual;
    logic [14:0] want;

    $display("calibration, offset before trim %+.2f mV, share_en high", raw_mv);
    raw_offset = raw_mv;
    @(negedge clk);
    rst_n = 1'b0;
    start = hold_start;
    din = 1'b0;
    share_en = 1'b1;
    repeat (3) @(negedge clk);
    check(outputs() === 15'b1_000_0_0_10000_0_0_0_0, "reset state");

    // Release mid-cycle and follow every cycle
    rst_n = 1'b1;
    schedule_errors = 0;
    done_cycle = 0;
    for (cycle = 1; cycle <= 40 && done_cycle == 0; cycle++) begin
      int n;
      @(negedge clk);
      n = cycle - 3;
      if (cal_done) begin
        done_cycle = cycle;
        start = 1'b0;
      end
      if (n < 0) want = 15'b1_000_0_0_10000_0_0_0_0;
      else if (n < 30) begin
        want = 15'b0;
        want[14] = n < 8;
        want[13] = n == 9;
        want[11] = n == 11;
        want[3] = n >= 15;
        want[2] = 1'b1;
        want[1] = n >= 17 && (n - 17) % 3 == 0;
      end else want = {4'b0, 2'b10, trim, 4'b0001};
      if (n < 15) want[8:4] = 5'b10000;
      else want[8:4] = trim;
      if (outputs() !== want) schedule_errors++;
    end
    share_en = 1'b0;
    check(schedule_errors == 0, $sformatf("schedule, %0d cycles wrong", schedule_errors));
    check(done_cycle == 33, $sformatf("done %0d cycles after release, %.2f us at 2 MHz", done_cycle,
                                      (done_cycle - 0.5) * ClockPeriod / 1000.0));

    // Compare the code and the residual
    expected = expected_code();
    residual = offset_mv(trim, 1'b0);
    check(trim === 5'(expected), $sformatf("trim %0d, expected %0d", trim, expected));
    if (expected > 0 && expected < 31)
      check(residual <= TrimStep / 2.0 && residual > -TrimStep / 2.0,
            $sformatf("residual %+.2f mV within half a step", residual));
  endtask

  // Run one conversion and check every cycle
  // share_en is valid only at E0 and unknown after it, so a mode taken at any other edge shows as unknown.
  task automatic convert(input logic [4:0] code, input bit interrupt, input bit share_on);
    int errors;
    logic [4:0] captured;
    logic [14:0] want;
    logic [4:0] held_trim;

    if (interrupt) $display("conversion, code %0d, share_en %b, start repeated in cycle 10", code, share_on);
    else $display("conversion, code %0d, share_en %b", code, share_on);
    held_trim = trim;
    errors = 0;
    captured = 5'bx;
    @(negedge clk);
    start = 1'b1;
    din = 1'bx;
    share_en = share_on;
    @(negedge clk);
    start = 1'b0;
    share_en = 1'bx;

    // The line stays connected through E0, after calibration as after a conversion
    if (outputs() !== {4'b0, 2'b10, held_trim, 4'b0001}) errors++;
    for (int cycle = 1; cycle <= 26; cycle++) begin
      int j;
      bit p1_cycle;
      j = (cycle - 3) / 4;
      p1_cycle = cycle >= 3 && cycle <= 19 && (cycle - 3) % 4 == 0;

      // Offer the bit only at its capture edge
      din = p1_cycle ? code[j] : 1'bx;
      start = interrupt && cycle == 10;
      @(negedge clk);
      if (p1_cycle) captured[j] = p1_high;

      want = {4'b0, cycle >= 23, share_on && cycle >= 2 && cycle < 20, held_trim, 4'b0001};
      want[14] = cycle == 1;
      want[13] = p1_cycle && code[j];
      want[12] = p1_cycle && !code[j];
      want[11] = (cycle >= 5 && cycle <= 21 && (cycle - 5) % 4 == 0) || cycle >= 21;
      if (outputs() !== want) errors++;
    end
    start = 1'b0;
    din = 1'b0;
    share_en = 1'b0;
    check(captured === code, $sformatf("captured code %0d", captured));
    check(errors == 0, $sformatf("sequence, %0d cycles wrong", errors));
  endtask

  // Idle after calibration with the line precharged
  task automatic idle(input int cycles);
    int errors;
    logic [14:0] want;

    $display("idle for %0d cycles after calibration", cycles);
    want = {4'b0, 2'b10, trim, 4'b0001};
    errors = 0;
    repeat (cycles) begin
      @(negedge clk);
      if (outputs() !== want) errors++;
    end
    check(errors == 0, $sformatf("drive high and every other output still, %0d cycles wrong", errors));
  endtask

  initial begin
    $display("sabuf_ctrl testbench");

    // Reset with unknown inputs
    $display("reset with unknown inputs");
    rst_n = 1'b0;
    start = 1'bx;
    din = 1'bx;
    cmp_out = 1'bx;
    share_en = 1'bx;
    repeat (3) @(negedge clk);
    check(^outputs() !== 1'bx, "no unknown output under reset");

    calibrate(5.0, 1'b1);
    check(^outputs() !== 1'bx, "no unknown output after calibration");

    convert(5'd0, 1'b0, 1'b0);
    convert(5'd1, 1'b0, 1'b1);
    convert(5'd16, 1'b0, 1'b0);
    convert(5'd31, 1'b1, 1'b1);
    convert(5'd16, 1'b0, 1'b1);
    convert(5'd10, 1'b1, 1'b0);

    calibrate(-7.5, 1'b0);
    idle(12);
    convert(5'd31, 1'b0, 1'b1);
    calibrate(0.44, 1'b0);
    calibrate(-4.07, 1'b0);
    calibrate(20.0, 1'b0);
    calibrate(-20.0, 1'b0);

    $display("phases");
    check(overlap_errors == 0, $sformatf("no two phases high together, %0d cycles wrong", overlap_errors));
    check(gap_errors == 0, $sformatf("an idle cycle between phases, %0d cycles wrong", gap_errors));
    check(share_drive_errors == 0, $sformatf("share and drive never high together, %0d cycles wrong",
                                             share_drive_errors));
    check(share_calibration_errors == 0, $sformatf("share low until cal_done, %0d cycles wrong",
                                                   share_calibration_errors));

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
