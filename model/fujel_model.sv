// Pump after Equation (1) of "Evaluation of Charge Transfer Blocks in CP Circuit Topologies":
//   Vout = (N+1)VDD - N*Iout/(f*Cp) - N*(Vohm + Vstry)
// Each stage is a source of VDD - (Vohm + Vstry) behind 1/(f*Cp), with Cp on every inner node, so
// the ladder meets Equation (1) in steady state and also charges its inner nodes at start-up.
// Every part advances on a fixed step of STEP_NS. The defaults are the model bench's figures at tt.

module fujel_analog #(
  parameter int  STAGES = 4,
  parameter real FREQUENCY = 25e6,                // Hz
  parameter real PUMP_CAPACITANCE = 3.564e-12,    // F, Cp from the slope of the open-loop line
  parameter real STAGE_LOSS = 0.236,              // V, Vohm + Vstry of one stage
  parameter real PRECHARGE_DROP = 0.860,          // V, VDD less the precharged node level
  parameter real OUTPUT_CAPACITANCE = 20e-12,     // F
  parameter real DIVIDER_RATIO = 4.1413,
  parameter real DIVIDER_RESISTANCE = 4.620e6,    // Ohm
  parameter real TRIP_RISE = 5.32e-3,             // V above VREF, vfb rising
  parameter real TRIP_FALL = -5.26e-3,            // V above VREF, vfb falling
  parameter real DELAY_RISE = 7.06e-9,            // s
  parameter real DELAY_FALL = 7.00e-9,            // s
  parameter real ENABLE_DELAY = 15.0e-9,          // s
  parameter real DISCHARGE_CURRENT = 252.5e-6,    // A, saturated
  parameter real DISCHARGE_CONDUCTANCE = 0.530e-3, // S, at 0.1 V
  parameter real STEP_NS = 0.5
) (
  input  real  vdd,
  input  real  vref,
  input  real  iload,
  input  logic clk,
  input  logic clk_en,
  input  logic dis_on,
  input  logic div_en,
  input  logic comp_en,
  output real  vout,
  output logic above
);

  timeunit 1ns;
  timeprecision 1ps;

  localparam real PERIOD_NS = 1e9 / FREQUENCY;
  localparam real STAGE_RESISTANCE = 1.0 / (FREQUENCY * PUMP_CAPACITANCE);
  localparam real LOAD_KNEE = 0.2;

  // clock generator: the input latch is transparent while clk is low, so a stop or a start
  // falls between pulses and at most one transfer follows a trip
  logic pass;
  realtime pump_until = 0;

  always_latch
    if (!clk) pass = clk_en && !above;

  always @(posedge clk)
    if (pass) pump_until = $realtime + PERIOD_NS;

  // comparator enable
  realtime enabled_at = 0;

  always @(posedge comp_en)
    enabled_at = $realtime;

  // analog state
  real level [0:STAGES];
  real current [1:STAGES];
  real vfb, floor_level, step_gain, dt;
  real i_load, i_divider, i_discharge;
  logic decided, waiting;
  realtime decide_at;

  initial begin
    vout = 0.0;
    above = 1'b0;
    waiting = 1'b0;
    for (int k = 0; k <= STAGES; k++) level[k] = 0.0;
  end

  always #(STEP_NS) begin
    dt = STEP_NS * 1e-9;
    step_gain = vdd - STAGE_LOSS;
    floor_level = vdd - PRECHARGE_DROP;

    // pump ladder; every transfer switch conducts one way only
    level[0] = vdd;
    level[STAGES] = vout;
    for (int k = 1; k <= STAGES; k++)
      if ($realtime < pump_until && level[k-1] + step_gain > level[k])
        current[k] = (level[k-1] + step_gain - level[k]) / STAGE_RESISTANCE;
      else
        current[k] = 0.0;

    // the precharge diodes catch every inner node at VDD less a threshold
    for (int k = 1; k < STAGES; k++) begin
      level[k] = level[k] + (current[k] - current[k+1]) * dt / PUMP_CAPACITANCE;
      if (level[k] < floor_level) level[k] = floor_level;
    end

    // output node
    i_load = iload * $tanh(vout / LOAD_KNEE);
    i_divider = div_en ? vout / DIVIDER_RESISTANCE : 0.0;
    i_discharge = dis_on ? DISCHARGE_CURRENT * $tanh(vout * DISCHARGE_CONDUCTANCE / DISCHARGE_CURRENT) : 0.0;
    vout = vout + (current[STAGES] - i_load - i_divider - i_discharge) * dt / OUTPUT_CAPACITANCE;
    if (vout < 0.0) vout = 0.0;

    // divider and comparator; an open divider lets vfb follow VOUT
    vfb = div_en ? vout / DIVIDER_RATIO : vout;
    if (comp_en !== 1'b1 || $realtime - enabled_at < ENABLE_DELAY * 1e9) begin
      above = 1'b0;
      waiting = 1'b0;
    end else begin
      decided = above ? vfb > vref + TRIP_FALL : vfb > vref + TRIP_RISE;
      if (decided == above)
        waiting = 1'b0;
      else if (!waiting) begin
        waiting = 1'b1;
        decide_at = $realtime + (decided ? DELAY_RISE : DELAY_FALL) * 1e9;
      end else if ($realtime >= decide_at) begin
        above = decided;
        waiting = 1'b0;
      end
    end
  end

endmodule

module fujel_model #(
  parameter int  STAGES = 4,
  parameter real FREQUENCY = 25e6,
  parameter real PUMP_CAPACITANCE = 3.564e-12,
  parameter real STAGE_LOSS = 0.236,
  parameter real PRECHARGE_DROP = 0.860,
  parameter real OUTPUT_CAPACITANCE = 20e-12,
  parameter real DIVIDER_RATIO = 4.1413,
  parameter real DIVIDER_RESISTANCE = 4.620e6,
  parameter real TRIP_RISE = 5.32e-3,
  parameter real TRIP_FALL = -5.26e-3,
  parameter real DELAY_RISE = 7.06e-9,
  parameter real DELAY_FALL = 7.00e-9,
  parameter real ENABLE_DELAY = 15.0e-9,
  parameter real DISCHARGE_CURRENT = 252.5e-6,
  parameter real DISCHARGE_CONDUCTANCE = 0.530e-3,
  parameter real STEP_NS = 0.5
) (
  input  real  VDD,
  input  real  VREF,
  input  real  ILOAD,
  input  logic CLK,
  input  logic EN,
  input  logic RST_N,
  output real  VOUT,
  output logic READY
);

  logic clk_gated;
  logic clk_en, dis_on, div_en, comp_en, busy, above;

  // pin gate, resting high while closed
  assign clk_gated = (RST_N && (EN || busy)) ? CLK : 1'b1;

  fujel_seq sequencer (
    .clk(clk_gated),
    .en(EN),
    .rst_n(RST_N),
    .above(above),
    .clk_en(clk_en),
    .dis_on(dis_on),
    .div_en(div_en),
    .comp_en(comp_en),
    .ready(READY),
    .busy(busy)
  );

  fujel_analog #(
    .STAGES(STAGES),
    .FREQUENCY(FREQUENCY),
    .PUMP_CAPACITANCE(PUMP_CAPACITANCE),
    .STAGE_LOSS(STAGE_LOSS),
    .PRECHARGE_DROP(PRECHARGE_DROP),
    .OUTPUT_CAPACITANCE(OUTPUT_CAPACITANCE),
    .DIVIDER_RATIO(DIVIDER_RATIO),
    .DIVIDER_RESISTANCE(DIVIDER_RESISTANCE),
    .TRIP_RISE(TRIP_RISE),
    .TRIP_FALL(TRIP_FALL),
    .DELAY_RISE(DELAY_RISE),
    .DELAY_FALL(DELAY_FALL),
    .ENABLE_DELAY(ENABLE_DELAY),
    .DISCHARGE_CURRENT(DISCHARGE_CURRENT),
    .DISCHARGE_CONDUCTANCE(DISCHARGE_CONDUCTANCE),
    .STEP_NS(STEP_NS)
  ) analog (
    .vdd(VDD),
    .vref(VREF),
    .iload(ILOAD),
    .clk(clk_gated),
    .clk_en(clk_en),
    .dis_on(dis_on),
    .div_en(div_en),
    .comp_en(comp_en),
    .vout(VOUT),
    .above(above)
  );

endmodule
