// Wake-up of the model under the stimulus of the model bench's transistor run. The parameters
// come from model_parameters.svh, which tools/model_bench.py writes for each corner.

module fujel_model_tb;

  timeunit 1ns;
  timeprecision 1ps;

  `include "model_parameters.svh"

  localparam real WAKE_LEVEL = 4.80;
  localparam real ENABLE_AT = 500.1;
  localparam real MEAN_FROM = 5000.0;
  localparam real MEAN_TO = 6000.0;

  real vdd = SUPPLY;
  real vref = 1.2;
  real iload = 20e-6;
  logic clk = 1'b0;
  logic en = 1'b0;
  logic rst_n = 1'b0;
  real vout;
  logic ready;

  fujel_model #(
    .PUMP_CAPACITANCE(PUMP_CAPACITANCE),
    .STAGE_LOSS(STAGE_LOSS),
    .PRECHARGE_DROP(PRECHARGE_DROP),
    .DIVIDER_RATIO(DIVIDER_RATIO),
    .DIVIDER_RESISTANCE(DIVIDER_RESISTANCE),
    .TRIP_RISE(TRIP_RISE),
    .TRIP_FALL(TRIP_FALL),
    .DELAY_RISE(DELAY_RISE),
    .DELAY_FALL(DELAY_FALL),
    .ENABLE_DELAY(ENABLE_DELAY),
    .DISCHARGE_CURRENT(DISCHARGE_CURRENT),
    .DISCHARGE_CONDUCTANCE(DISCHARGE_CONDUCTANCE)
  ) dut (
    .VDD(vdd),
    .VREF(vref),
    .ILOAD(iload),
    .CLK(clk),
    .EN(en),
    .RST_N(rst_n),
    .VOUT(vout),
    .READY(ready)
  );

  // 25 MHz with the transistor run's edge times at half supply
  initial begin
    #10.1;
    forever begin
      clk = 1'b1;
      #20;
      clk = 1'b0;
      #20;
    end
  end

  // the sequencer's bridges start it in reset, so the transistor run's clock gate is open
  // from the first edge with busy high; the model does the same
  initial begin
    #1 rst_n = 1'b1;
    #(ENABLE_AT - 1) en = 1'b1;
  end

  // wake-up time and regulated mean
  real last_vout = 0.0;
  realtime last_time = 0;
  real reached = -1.0;
  real area = 0.0;

  always @(vout) begin
    if (reached < 0 && en && vout >= WAKE_LEVEL)
      reached = last_time + ($realtime - last_time) * (WAKE_LEVEL - last_vout) / (vout - last_vout);
    if ($realtime > MEAN_FROM && $realtime <= MEAN_TO)
      area = area + 0.5 * (vout + last_vout) * ($realtime - last_time);
    last_vout = vout;
    last_time = $realtime;
  end

  // VOUT every 10 ns from EN rising, for the datasheet's wake-up curve
  integer trace;

  initial begin
    trace = $fopen("model_wake.csv", "w");
    $fdisplay(trace, "time_s,vout_v");
    #(ENABLE_AT);
    repeat (400) begin
      $fdisplay(trace, "%.4e,%.5f", ($realtime - ENABLE_AT) * 1e-9, vout);
      #10;
    end
    $fclose(trace);
  end

  initial begin
    #(MEAN_TO + 1);
    if (reached < 0) begin
      $display("error: the model's VOUT never reached %.2f V", WAKE_LEVEL);
      $fatal(1);
    end
    $display("t_wake_us = %.6f", (reached - ENABLE_AT) / 1000.0);
    $display("vout_mean_v = %.6f", area / (MEAN_TO - MEAN_FROM));
    $display("ready = %0d", ready);
    $finish;
  end

endmodule
