# Real-number model

`model/fujel_model.sv` models the macro for the radio's top-level simulations in Icarus Verilog
(`iverilog -g2012`). `fujel_model` holds the unchanged sequencer `rtl/fujel_seq.sv`, the CLK pin
gate and `fujel_analog`, which models the clock generator, pump, divider, comparator and discharge
switch. Every analog quantity advances on a fixed step of 0.5 ns (STEP_NS).

## Equations

The pump follows Equation (1) of "Evaluation of Charge Transfer Blocks in CP Circuit Topologies":

    Vout = (N+1)VDD - N·Iout/(f·Cp) - N·(Vohm + Vstry)

with N = 4 and f = 25 MHz. It is built as a ladder of N stages, each a source of
VDD - (Vohm + Vstry) behind 1/(f·Cp), with Cp on each inner node. The ladder gives Equation (1)
in steady state and also charges its inner nodes when the output starts from 0 V. Every stage
conducts one way only, and the precharge diodes hold each inner node at or above VDD less
PRECHARGE_DROP.

The clock generator's input latch is transparent while the gated clock is low and passes it while
clk_en is high and `above` is low. A period whose rising edge finds the latch passing lets the
ladder run for one period, so at most one period follows a trip. The output node carries
OUTPUT_CAPACITANCE, the load ILOAD·tanh(VOUT/0.2 V), the divider's VOUT/DIVIDER_RESISTANCE while
div_en is high, and the discharge switch's
DISCHARGE_CURRENT·tanh(VOUT·DISCHARGE_CONDUCTANCE/DISCHARGE_CURRENT) while dis_on is high.

The comparator sees VOUT/DIVIDER_RATIO, or VOUT itself while the divider is open. `above` rises
DELAY_RISE after vfb has passed VREF + TRIP_RISE and falls DELAY_FALL after it has dropped below
VREF + TRIP_FALL. It is held low while comp_en is low and for ENABLE_DELAY after comp_en rises.
The CLK pin gate passes CLK while RST_N and (EN or busy), and rests high while closed.

## Ports

| module | port | direction | type | unit |
|---|---|---|---|---|
| fujel_model | VDD, VREF | input | real | V |
| fujel_model | ILOAD | input | real | A, a sink that cannot pull VOUT below 0 V |
| fujel_model | CLK, EN, RST_N | input | logic | |
| fujel_model | VOUT | output | real | V |
| fujel_model | READY | output | logic | |
| fujel_analog | vdd, vref, iload | input | real | V, V, A |
| fujel_analog | clk (CLK after the pin gate), clk_en, dis_on, div_en, comp_en | input | logic | |
| fujel_analog | vout | output | real | V |
| fujel_analog | above | output | logic | |

## Parameters

The defaults are the model bench's figures at tt. Both modules take the same parameters.

| parameter | unit | source | tt | ss | ff |
|---|---|---|---|---|---|
| PUMP_CAPACITANCE | pF | N/(f·Rout) from the pump line | 3.564 | 3.611 | 3.203 |
| STAGE_LOSS | V | ((N+1)VDD - open-circuit voltage)/N | 0.236 | 0.168 | 0.279 |
| PRECHARGE_DROP | V | VDD less the mean of n1 to n4 before the clock starts | 0.860 | 0.976 | 0.748 |
| DIVIDER_RATIO | | divider at 5.0 V, switch on, 15 us after it closes | 4.1413 | 4.1405 | 4.1414 |
| DIVIDER_RESISTANCE | MOhm | 5.0 V over the divider's current | 4.620 | 4.943 | 4.211 |
| TRIP_RISE, TRIP_FALL | mV | vfb at the decision on 10 mV/us ramps, less VREF | 5.32, -5.26 | 4.49, -4.37 | 1.74, -1.73 |
| DELAY_RISE, DELAY_FALL | ns | 20 mV overdrive steps | 7.06, 7.00 | 8.10, 8.54 | 5.06, 4.90 |
| ENABLE_DELAY | ns | comp_en rising to `above` with vfb 20 mV high | 15.0 | 19.7 | 11.7 |
| DISCHARGE_CURRENT | uA | discharge switch at 5.0 V | 252.5 | 188.6 | 310.8 |
| DISCHARGE_CONDUCTANCE | mS | discharge switch at 0.1 V | 0.530 | 0.521 | 0.531 |
| OUTPUT_CAPACITANCE | pF | the output capacitor outside the macro | 20 | 20 | 20 |

## Model bench

The `model` bench (`tools/model_bench.py`) runs three ngspice decks from `model/` at the corner
through the header and cells that signoff supplies:

| deck | circuit | figures |
|---|---|---|
| blocks.sp | comparator with a standard-cell load, divider held at 5.0 V, discharge switch at 5.0 and 0.1 V | trip points, delays, enable time, ratio, resistance, discharge current and conductance |
| pump_line.sp | two copies of the clock generator and pump core, VOUT held at 3.5 and 5.0 V, clock off for the first 0.3 us | mean current over 10 periods from 1.0 us, precharge level |
| wake.sp | whole macro as in the cycle bench, 20 pF and 20 uA, EN rising at 0.5 us, stopped once VOUT passes 4.85 V | t_wake |

The pump line and the macro wake-up run side by side, one thread each. The parameters are then
written to `model_parameters.svh` in the run folder, and `model/fujel_model_tb.sv` runs the model
with the same CLK and EN edges. The sequencer's bridges start it in reset, so the transistor run's
clock gate is open before EN rises, and the testbench gives the model a reset of 1 ns at the start
for the same state. The wake-up time runs from EN at half supply to VOUT first at 4.80 V in both.
The bench prints wake_err_pct, both wake-up times, the model's mean VOUT from 5 to 6 us and every
parameter. Any failed run, missing figure or unreadable value ends it with a non-zero exit.

Results of the model bench in the whole run of the `.ci/run` of 901130e, the three corners side by
side with the other benches, with the pump core extracted and the other blocks from their
schematics. The run time is that of the whole bench, whose two long simulations run side by side:

| figure | tt | ss | ff |
|---|---|---|---|
| wake_err_pct | 2.60 | 4.96 | 0.45 |
| t_wake_model_us | 1.927 | 2.154 | 1.848 |
| t_wake_transistor_us | 1.979 | 2.267 | 1.857 |
| vout_mean_model_v (20 uA) | 4.982 | 4.987 | 4.992 |
| pump_iout_low_ua (3.5 V), pump_iout_high_ua (5.0 V) | 101.5, 68.0 | 88.6, 54.8 | 105.8, 75.7 |
| pump_open_v, pump_rout_kohm | 8.051, 44.8 | 7.427, 44.3 | 8.784, 50.0 |
| bench run time | 87 s | 97 s | 90 s |
