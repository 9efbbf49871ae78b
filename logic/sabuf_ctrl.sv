// Channel controller

`timescale 1ns / 1ps

module sabuf_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       din,
    input  logic       cmp_out,
    input  logic       share_en,
    output logic       dac_reset,
    output logic       p1_high,
    output logic       p1_low,
    output logic       p2,
    output logic       drive,
    output logic       share,
    output logic [4:0] trim,
    output logic       half,
    output logic       cmp_en,
    output logic       cmp_clk,
    output logic       cal_done
);

  localparam logic [4:0] CalibrationLast = 5'd30;
  localparam logic [4:0] ConversionLast = 5'd23;

  logic [1:0] reset_sync;
  logic       reset_n;

  logic [4:0] calibration_cycle;
  logic [4:0] trial;

  logic       converting;
  logic [4:0] conversion_cycle;
  logic       accept;
  logic       converting_next;
  logic [4:0] conversion_next;
  logic [4:0] bit_offset;
  logic       bit_cycle;
  logic       last_transfer;
  logic       share_mode;
  logic       share_next;

  // Synchronise reset release
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  // Next conversion cycle
  // A start is taken only while idle or in the closing gap, so it can't cut a conversion short.
  assign accept = cal_done && start && (!converting || conversion_cycle == ConversionLast);
  assign converting_next = accept || (converting && conversion_cycle != ConversionLast);
  assign conversion_next = accept ? 5'd0 : converting ? conversion_cycle + 5'd1 : conversion_cycle;

  // Bit phase: p1, gap, p2, gap
  assign bit_offset = conversion_next - 5'd3;
  assign bit_cycle = converting_next && conversion_next >= 5'd3 && conversion_next <= 5'd22;

  // Fifth p2 held to the next start
  // M1's gate-source capacitance is several times C2, so a bias-line kick that decays after p2 opens
  // would move vin. With C1 still attached, vin returns once the kick has decayed.
  assign last_transfer = converting_next && conversion_next >= 5'd21;

  // Share phase, E2 to E20
  // share_en is taken with the start, so a conversion runs in one mode from E1 to E23.
  // The phase opens one cycle after drive falls and closes three cycles before it rises.
  assign share_next = share_mode && converting_next && conversion_next >= 5'd2 && conversion_next < 5'd20;

  // Sequence
  // Every output is decoded ahead and registered, so no phase can glitch.
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      calibration_cycle <= 5'd0;
      trial <= 5'b10000;
      converting <= 1'b0;
      conversion_cycle <= 5'd0;
      dac_reset <= 1'b1;
      p1_high <= 1'b0;
      p1_low <= 1'b0;
      p2 <= 1'b0;
      drive <= 1'b0;
      share_mode <= 1'b0;
      share <= 1'b0;
      trim <= 5'b10000;
      half <= 1'b0;
      cmp_en <= 1'b0;
      cmp_clk <= 1'b0;
      cal_done <= 1'b0;
    end else if (!cal_done) begin
      // Bias wait and mid-scale load
      calibration_cycle <= calibration_cycle + 5'd1;
      dac_reset <= calibration_cycle < 5'd8;
      p1_high <= calibration_cycle == 5'd9;
      p1_low <= 1'b0;
      p2 <= calibration_cycle == 5'd11;
      cmp_en <= calibration_cycle < CalibrationLast;
      cal_done <= calibration_cycle == CalibrationLast;

      // Precharge the line from the last decision
      // drive rises on the edge that takes the last decision, not earlier, because fo's slew onto a
      // line at 0 V would reach the comparator while it decides. The DAC still holds mid-scale, so the
      // line charges toward it until the first conversion opens the switch at E1.
      drive <= calibration_cycle == CalibrationLast;

      // Search MSB first
      half <= calibration_cycle >= 5'd15 && calibration_cycle < CalibrationLast;
      cmp_clk <= 1'b0;
      case (calibration_cycle)
        5'd17, 5'd20, 5'd23, 5'd26, 5'd29: cmp_clk <= 1'b1;
        5'd18, 5'd21, 5'd24, 5'd27, 5'd30: begin
          trim <= (cmp_out ? trim & ~trial : trim) | (trial >> 1);
          trial <= trial >> 1;
        end
        default: ;
      endcase
    end else begin
      // Convert LSB first
      converting <= converting_next;
      conversion_cycle <= conversion_next;
      dac_reset <= converting_next && conversion_next == 5'd1;
      p1_high <= bit_cycle && bit_offset[1:0] == 2'd0 && din;
      p1_low <= bit_cycle && bit_offset[1:0] == 2'd0 && !din;
      p2 <= (bit_cycle && bit_offset[1:0] == 2'd2) || last_transfer || (p2 && !converting_next);
      if (accept) share_mode <= share_en;
      share <= share_next;

      // Connect the line two cycles after the last transfer begins
      if (converting_next && conversion_next == 5'd1) drive <= 1'b0;
      else if (converting_next && conversion_next == 5'd23) drive <= 1'b1;
    end
  end

endmodule
