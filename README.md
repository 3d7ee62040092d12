# fujel

fujel is a 5.0 V charge-pump hard macro on SKY130 that drives the antenna-switch gate of a
duty-cycled sub-GHz radio. A four-stage, four-phase charge-transfer pump of g5v0d10v5 NMOS in
deep n-well runs from the 1.62 to 1.98 V supply at 25 MHz. Its transfer switches have gates
boosted through auxiliary transistors and capacitors, switched bulks, a 3 pF cap_mim_m3_1 pump
capacitor and a Cmid and a Cblnc per stage. A comparator watches a resistive divider of the output
against the radio's 1.2 V reference and stops the pump clock between pulses (skip regulation).
A small SystemVerilog sequencer orders wake-up and power-down, and the macro powers down to
leakage and wakes in a few microseconds.

```
 CLK 25 MHz ─┬──────────────────────────────┐
 EN ─────┐   │ gated                        v
 RST_N ──┤ ┌─┴──────────┐ clk_en  ┌──────────────┐ p1 p2 b1 b2 ┌─────────────┐
         └>│ fujel_seq  ├────────>│ fujel_clkgen ├────────────>│ fujel_pump  ├──┬──> VOUT
 READY <───┤            │         └──────────────┘             └─────────────┘  │   20 pF and
           │            │ dis_on          ^ above                ┌───────────┐  │   load outside
           │            ├─────────────────┼─────────────────────>│ fujel_dis ├──┤
           │            │ div_en  ┌───────┼──────┐               └───────────┘  │
           │            ├────────>│ fujel_div    │<─────────────────────────────┘
           │            │ comp_en └───────┼──────┘
           │            │                 │ vfb
           │            │<──above─┤ fujel_comp   │<── VREF 1.2 V
           └────────────┘
```

## Results

The figures below come from the whole `signoff run` of `signoff/fujel.toml`,
`signoff/fujel_pump.toml` and `signoff/fujel_margin.toml` in the `.ci/run` of 901130e on a clean
clone, with the pump core simulated from its extracted layout (Magic, capacitance only), the other
blocks from their schematics, and the sequencer in Verilator. The model rows compare the
real-number model with the transistors, and the seq rows judge the sequencer's RTL, its Yosys
netlist and its routed layout. The run ended SIGNOFF PASS for fujel_pump and fujel_margin and
SIGNOFF OPEN for fujel, whose only open row is pw_forward, listed in `signoff/pending` with its
reason.

| row | limit | tt | ss | ff | status |
|---|---|---|---|---|---|
| function_tt, mean VOUT at 10 uA | 4.80 to 5.20 V | 4.966 V | | | met |
| reg_window, steady state, the mean VOUT furthest from 5.0 V over 1 us windows across the 4 us that end where EN falls, 0 / 20 uA | 4.80 to 5.20 V | 4.970 / 4.976 V | 5.089 / 4.976 V | 4.988 / 4.967 V | met |
| reg_window_mismatch, 10 samples at 10 uA | 4.80 to 5.20 V | 4.938 to 5.026 V | | | met |
| wake at 20 uA | 10 us at most | 1.98 us | 2.27 us | 1.86 us | met |
| open_loop, 20 samples | 35 uA at least | | 53.73 to 53.95 uA | | met |
| open_loop_low_passives, 1.62 V, -40 C, low passives, slow / fast transistors, `signoff/fujel_margin.toml` (own) | 40 uA at least | | 41.24 uA (ss_passives_low) | 42.57 uA (ff_cold_low) | met |
| stress_vgs_5v, 0 and 20 uA | 5.5 V at most | 3.48 V | 3.38 V | 3.64 V | met |
| stress_vgb_5v | 5.5 V at most | 3.58 V | 3.38 V | 3.87 V | met |
| stress_vds_5v | 6.0 V at most | 5.18 V | 5.18 V | 5.15 V | met |
| stress_lv | 2.1 V at most | 1.944 V | 1.804 V | 2.094 V | met |
| pd_current (with 0.5 uA for the sequencer), 0 uA | 2 uA at most | 0.57 uA | 0.56 uA | 0.58 uA | met |
| pd_discharge, VOUT 2 us after EN falls, 0 uA | 100 mV at most | 0.064 mV | 0.040 mV | 0.059 mV | met |
| iq_reg at 10 uA | 400 uA at most | 131.1 uA | | | met |
| iq_stretch at 10 uA (stretch) | 250 uA at most | 131.1 uA | | | met |
| ripple_stretch at 20 uA (stretch) | 250 mV at most | 242 mV | 254 mV | 203 mV | met at ff, where the row stands |
| dnw_forward, 0 and 20 uA (own) | 0.3 V at most | 0.032 V | 0.029 V | 0.040 V | met |
| pw_forward, switched p-wells, 0 and 20 uA (own) | 0.5 V at most | 0.836 V | 0.902 V | 0.761 V | open, listed in `signoff/pending` |
| pd_clock_stopped, CLK stops with EN (own) | 100 mV at most | | 0.052 mV | 0.056 mV | met |
| pd_clock_stopped_current (own) | 2 uA at most | | 0.62 uA | 0.65 uA | met |
| phase_overlap, clock generator on the pump (own) | 1 ns at least | 2.56 ns | 4.32 ns | 1.81 ns | met |
| phase_boost_inside (own) | 1 ns at least | 1.79 ns | 3.20 ns | 1.28 ns | met |
| phase_rest_low (own) | 0.1 V at most | 0.84 mV | 7.7 mV | 0.17 mV | met |
| phase_one_transfer, p1 pulses after `above` rises (own) | 1 at most | 0 | 0 | 0 | met |
| comp_decision, rising / falling (own) | 20 ns at most | 7.1 / 7.0 ns | 8.1 / 8.5 ns | 5.1 / 4.9 ns | met |
| comp_startup (own) | 640 ns at most | 14.8 ns | 19.3 ns | 11.7 ns | met |
| pump_open_loop, pump core alone, `signoff/fujel_pump.toml` (own) | 35 uA at least | 68.01 uA | 55.80 uA | 75.04 uA | met on the extracted core |
| model_wake, model's wake-up against the transistors' at 20 uA | 15% at most | 2.60% | 4.96% | 0.45% | met |
| div_ratio, divider at 5.0 V (own) | 4.10 to 4.19 | 4.1414 | 4.1414 | 4.1414 | met |
| seq_bench, failures on the RTL and on its netlist | 0 | 0 | | | met |
| seq_reset, unknown outputs after reset | 0 | 0 | | | met |
| seq_reset_values, seq_reset_clock_gate (own) | 0 | 0, 0 | | | met |
| seq_route, routing violations | 0 | 0 | | | met |
| seq_setup_slow / seq_hold_slow, ss_100C_1v60, 5% derate | 0 ns at least | 9.724 / 0.094 ns | | | met |
| seq_setup_fast / seq_hold_fast, ff_n40C_1v95, 5% derate | 0 ns at least | 9.868 / 0.057 ns | | | met |
| seq_leakage, routed sequencer at ff_100C_1v95 (own) | 0.5 uA at most | 0.443 uA | | | met |
| seq_antenna (own) | 0 | 0 | | | met |

The largest 1.8 V pair at ff (2.094 V) is the CLK pin gate's NMOS at the RST_N pulse, and the main
phases, which the pump still lifts to about 2.10 V at ff, carry only 5 V devices (short benches of
the note on the main phase drivers). The p-well figure comes from the switched wells of the pump,
whose junctions conduct at each swap. The note on the pump well switches gives the trials and the
three structures that were tried; the smaller boost network of 77d4b2a raised the worst case from
0.880 to 0.902 V at ss. The mean VOUT at ss with no load, 5.089 V, is the 1 us that follows a
skip burst, which ends 0.18 V above the lower trip: with no load only the 4.6 MOhm divider
discharges VOUT, at about 50 mV/us, so a 1 us window no longer averages the sawtooth (note on the
open-loop current at low passives).

The four planted faults were caught in the same run:

| fault | slip | caught by |
|---|---|---|
| `tests/faults/clkgen_rest_high.patch` | the p2 gate loses its run input | phase_rest_low (clkphase) |
| `tests/faults/div_leg_length.patch` | the second part of the divider's upper leg entered as 1670 um in place of 1760 um, which also moves the model's divider ratio | div_ratio (divdis) |
| `tests/faults/pump_dnw_tie.patch` | the deep n-well of stage 2 drawn without its tie | the well-tie check `make wells` |
| `tests/faults/seq_settle_skipped.patch` | the settle count skipped, so the pump clock starts with the bias | seq_bench (seqbench) |

## fujel_neg, the negative-output variant

fujel_neg holds the antenna switch's off-state gates and wells at -3.0 V, so that an RF swing of
2.5 V peak can neither turn an off device on nor put more than 5.5 V across its gate. It is a
second macro from fujel's blocks where they serve: the pin receivers, CLK pin gate and sequencer
(`spice/fujel_glue.spice`, shared by both top cells), the same clock generator, and fujel's
charge-transfer stage in a three-stage chain of switched polarity. The chain's VSS end is its
output and VNEG its input, so charge is taken out of VNEG, and every deep n-well sits on VDD. A
5.6 MOhm divider from VREF to VNEG puts its tap at VSS for VNEG = -3.0 V, a comparator with a PMOS
input pair compares the tap with VSS, and its `above` tells the sequencer and the clock generator
that VNEG has reached regulation. In power-down a g5v0d10v5 NMOS in a p-well on VNEG takes VNEG
to VSS, its gate driven by a level shifter between VDD and VNEG.

```
 CLK ─┐          ┌──────────────┐ p1 p2 b1 b2 ┌──────────────┐
 EN ──┤ fujel_   │ fujel_clkgen ├────────────>│ fujel_npump  │ VSS end
 RST_N┤ glue     └──────────────┘             │ 3 stages     │ VNEG end ──┬──> VNEG
 READY┤ (seq)  clk_en ^     ^ above          └──────────────┘             │   20 pF and
      │               │     │                                             │   load outside
      │ div_en ┌──────┴─────┴┐ gate ┌────────────┐                        │
      ├───────>│ fujel_nshift├─────>│ fujel_ndiv │<── VREF 1.2 V          │
      │        └─────────────┘      │ 5.6 MOhm   │<───────────────────────┤
      │                             └─────┬──────┘                        │
      │ comp_en       ┌─────────────┐     │ vmid                          │
      ├──────────────>│ fujel_ncomp │<────┘ (against VSS)                 │
      │ dis_on ┌─────────────┐ gate ┌────────────┐                        │
      └───────>│ fujel_nshift├─────>│ fujel_ndis ├────────────────────────┘
               └─────────────┘      └────────────┘
```

| cell | source | function |
|---|---|---|
| fujel_neg | `spice/fujel_neg.spice` (hand-written) | top cell: fujel_glue, the clock generator, the pump with its well junctions, two level shifters, divider, comparator, discharge switch |
| fujel_glue | `spice/fujel_glue.spice` (hand-written) | pin receivers, CLK pin gate and its enable, sequencer bridges and output cells, shared with fujel |
| fujel_npump | `xschem/fujel_npump.sch` | three charge-transfer stages from VNEG to VSS with fujel's boosted gates and switched bulks, no precharge; the switch at VSS has its auxiliary gate on n4, pumped by p2 and reset to VSS during each boost; Cmid and Cwell 2 by 2 um and well switches of 40 um, because the deep n-wells are on VDD (note on the negative pump's p-wells); well junctions in `spice/fujel_npump_wells.spice` |
| fujel_ndiv | `xschem/fujel_ndiv.sch` | res_high_po divider of 10 and 25 segments of 160 um, a pfet_g5v0d10v5 switch at VREF with its gate at VNEG when on, and MIM capacitors of 24 units from the tap to VNEG and 57 across the upper leg |
| fujel_ncomp | `xschem/fujel_ncomp.sch` | two-stage comparator, PMOS input pair with its n-well on the tail, hysteresis by a steered current of 0.1 uA, current-limited enable |
| fujel_nshift | `xschem/fujel_nshift.sch` | level shifter from VDD logic to VDD and VNEG levels, cross-coupled g5v0d10v5 NMOS on VNEG with PMOS keepers, no static current; one drives the divider's switch, one the discharge switch |
| fujel_ndis | `xschem/fujel_ndis.sch` | g5v0d10v5 discharge NMOS in its own p-well on VNEG |

### Results of fujel_neg

The figures come from the whole `signoff run signoff/fujel_neg.toml` in the `.ci/run` of 901130e
on a clean clone, every block from its schematic and the sequencer in Verilator. It ended SIGNOFF
PASS, with every row met and the planted fault caught. The rows are those of the architecture's table for the variant, with its
limits, and the project's own rows below them.

| row | limit | tt | ss | ff | status |
|---|---|---|---|---|---|
| function_tt, mean VNEG at 5 uA (regulation deck) | -3.15 to -2.85 V | -2.970 V | | | met |
| reg_window, mean VNEG at 0 / 10 uA | -3.15 to -2.85 V | -3.050 / -2.984 V | -3.018 / -2.989 V | -3.033 / -3.015 V | met |
| reg_window_mismatch, 10 samples at 5 uA | -3.15 to -2.85 V | -2.991 to -2.960 V | | | met |
| wake, EN to VNEG first at -2.85 V, 10 uA | 10 us at most | 1.76 us | 2.33 us | 1.68 us | met |
| open_loop, VNEG held at -3.0 V, 20 samples | 20 uA at least | | 32.69 to 33.33 uA | | met |
| stress_vgs_5v / stress_vgb_5v, 0 and 10 uA | 5.5 V at most | 4.89 V | 4.69 V | 5.07 V | met |
| stress_vds_5v | 6.0 V at most | 4.89 V | 4.69 V | 5.07 V | met |
| stress_lv | 2.1 V at most | 1.912 V | 1.877 V | 2.096 V | met |
| dnw_forward | 0.3 V at most | 0 V | 0.021 V | 0 V | met |
| pw_forward, switched p-wells | 0.5 V at most | 0.458 V | 0.471 V | 0.352 V | met |
| pd_current, CLK stopped with EN, with 0.5 uA for the sequencer | 2 uA at most | | | 0.50 uA | met |
| pd_discharge, \|VNEG\| 2 us after EN falls, 0 uA | 100 mV at most | | 0.42 mV | 0.33 mV | met |
| vref_current, mean over the regulation window | 1 uA at most | 0.789 uA | 0.711 uA | 0.827 uA | met |
| iq_reg at 5 uA (regulation deck) | 200 uA at most | 85.4 uA | | | met |
| ripple_stretch at 10 uA (stretch) | 150 mV at most | 101 mV | 146 mV | 144 mV | met at ff, where the row stands |
| sub_forward, substrate over an NMOS diffusion (own) | 0.3 V at most | 0.182 V | 0.288 V | 0.132 V | met |
| transfers_after_trip, p1 pulses after VNEG passes -3.0 V (own) | 2 at most | 1 | 1 | 1 | met |
| pd_clock_stopped (own) | 100 mV at most | | 0.42 mV | 0.33 mV | met |
| npump_dnw_forward, pump alone from its start (own) | 0.3 V at most | 0 V | 0 V | 0 V | met |
| ndiv_trip, VNEG at which the tap crosses VSS (own) | -3.03 to -2.97 V | -2.9958 V | -2.9964 V | -2.9952 V | met |
| ndiv_vref_current, VNEG held at -3.3 V (own) | 1 uA at most | 0.802 uA | 0.750 uA | 0.880 uA | met |
| ncomp_decision, rising / falling (own) | 20 ns at most | 14.1 / 12.0 ns | 14.7 / 11.9 ns | 12.7 / 12.1 ns | met |
| ncomp_startup (own) | 640 ns at most | 65.0 ns | 80.3 ns | 55.0 ns | met |
| ndis_discharge, \|VNEG\| 2 us after the shifter's input rises (own) | 100 mV at most | 0.30 mV | 0.29 mV | 0.30 mV | met |

Supply current in regulation is 38.4 and 119.0 uA at tt with no load and 10 uA, and
`iref_peak_ua`, the largest 1 us mean of the current from VREF over a cycle run, is 2.8 to 3.2 uA:
at each wake-up the divider's capacitors take about 3 pC from VREF as its switch closes, which the
row's mean over the regulation window leaves out. The pump bench shows the p-wells 0.52 to 0.75 V
forward at the first clock edges, which it starts 80 ns after the supply ramp. The macro starts its
clock only after the sequencer's settle count, and its cycle runs, with three wake-ups each, are
the ones the row judges (note on the negative pump's p-wells).

The planted fault `tests/faults/npump_dnw_tie.patch` ties the deep n-well of stage 1 to its own
input node n1, as fujel ties its inner stages. The substrate junction to that well then conducts
as soon as n1 is pumped below ground, and ngspice stalls on the diode, so the pump bench gives no
value at any corner and the row npump_dnw_forward fails: the fault is caught, by a run that cannot
finish rather than by its figure.

The cycle deck is 9.95 us: EN rises at 0.2 us, a 0.2 us EN pulse at 2.6 us, a one-period RST_N
pulse at 3.6 us (during the wake-up that follows the EN pulse), the regulation windows from 6.4 to
7.9 us, and EN falls at 7.9 us. The settled power-down current comes from the npdstop bench, where
CLK stops with EN, because in the cycle deck the divider hold keeps the clock running for 4 us.
The mismatch samples and the 5 uA rows run the regulation deck nreg (3.12 us, EN from the start).
In that run, with eight side by side, each of the 6 ncycle runs took 2.7 to 3.5 minutes, each of
the 11 nreg runs 59 to 80 s, each of the 20 niopen runs 31 to 39 s, each npdstop run 2.1 to
2.3 minutes, each npump run 40 to 43 s, and the ndiv, ncomp and ndis runs 14 s at most. The rows
took 369 s, with fujel_margin's two runs beside them, and the planted fault 61 s, because its pump
runs stop at their one-minute time-out.

## Pump core layout

![fujel_pump layout](doc/img/fujel_pump_layout.png)

`layout/fujel_pump.tcl` draws the pump core in Magic with the kit's device generators, one
column a stage from VDD on the left to VOUT on the right. Each column holds the stage's deep
n-well with its two p-wells and tap rings, the bleed resistor and precharge diode in the
substrate below, and the MIM capacitors above, with the four clock phases on metal 5 rails
between the small capacitors and the pump capacitor. The picture is drawn from the GDS by
`tools/layout_png.py` (`make figures`). The figures are those of the pump's own run in the
`.ci/run` of 901130e, where the deep n-wells are 9.6 um high and the transfer switches have four
4 um fingers.

| figure | value |
|---|---|
| fujel_pump.area_um2 | 29,539 um^2 (about 240 by 123 um) |
| fujel_pump.wiring_fF (capacitance only) | 1,751 fF |
| DRC, the kit's KLayout deck and Magic's full rules | 0 errors |
| LVS, Magic and Netgen | matched |

The well junctions are no drawn devices and Magic extracts none, so they sit in
`spice/fujel_pump_wells.spice` with the drawn areas, next to every instance of the pump, on the
well ports n1 to n4, pw0 to pw4 and pa0 to pa4. LVS cannot see a deep n-well whose tie is left
out, so `make wells` follows VDD and n1 to n4 from their labels into a deep n-well; this stands
in for a check that signoff cannot make and is listed in `signoff/pending`.

## Blocks

| cell | source | function |
|---|---|---|
| fujel | `spice/fujel.spice` (hand-written) | top cell: fujel_glue (`spice/fujel_glue.spice`: pin receivers, the CLK pin gate and its enable, sequencer bridges and output cells) and the five blocks |
| fujel_clkgen | `xschem/fujel_clkgen.sch` | input latch gated by clk_en and `above`, NOR latches with sense chains, main phases taken from the inverted latch outputs so that they overlap high at each swap, a run gate that rests every phase low, tapered drivers for p1, p2, b1, b2; the last stage of the p1 and p2 drivers and the first inverter of their sense chains are g5v0d10v5 devices, because the pump pushes the main phases past VDD |
| fujel_pump | `xschem/fujel_pump.sch`, `layout/fujel_pump.tcl` | four charge-transfer stages with boosted gates, switched bulks, precharge diodes on n1 to n4, and an output switch whose auxiliary gate sits on a small pumped node n5; its well junctions are in `spice/fujel_pump_wells.spice` |
| fujel_div | `xschem/fujel_div.sch` | res_high_po divider of 4.6 MOhm in 22 and 7 segments of 160 um, ratio 4.143, with MIM capacitors across its legs so that the tap follows VOUT at once, and a low-side g5v0d10v5 disconnect switch |
| fujel_comp | `xschem/fujel_comp.sch` | two-stage comparator, NMOS input pair, cross-coupled load for hysteresis, res_high_po bias |
| fujel_dis | `xschem/fujel_dis.sch` | g5v0d10v5 discharge switch sized by its saturation current |
| fujel_seq | `rtl/fujel_seq.sv`, `flow/` | EN and RST_N synchronisers, asynchronous power-down, one counter for the settle count and the divider hold, READY; placed and routed on sky130hd by `flow/seqflow.sh` |

The schematics are the sources, edited in xschem or as text. The sequencer runs in ngspice through
d_cosim, compiled by Verilator from `rtl/fujel_seq.sv` behind `rtl/fujel_seq_cosim.v`, which gives
d_cosim one input vector and one output vector. Its pins pass sky130_fd_sc_hd cells at transistor
level. CLK passes a transmission gate at its pin that is open only while RST_N and (EN or busy),
so nothing behind the pin toggles in settled power-down. The enable is built from transmission
gates with holding devices, so none of its nodes is ever left floating.

## Benches

| bench | circuit and stimulus | figures |
|---|---|---|
| cycle | whole macro, settled power-down, EN rises, regulation, a 0.2 us EN low pulse, a one-period RST_N pulse, regulation, EN falls, power-down held | t_wake_us, vout_mean_v, ripple_mv, idd_reg_ua, vout_pd_mv, idd_pd_ua, stress maxima, dnw_fwd_max_v, pw_fwd_max_v |
| pdstop | whole macro, CLK stops as EN falls | vout_pd_mv, idd_pd_ua |
| iopen | clock generator, pump, divider on and discharge switch off, VOUT held at 5.0 V | iout_ua |
| clkphase | clock generator driving the extracted pump core with its well junctions, VOUT held at 5.0 V, gated and stopped clocks | overlap_ns, boost_margin_ns, rest_max_v, pulses_after_trip, idd_drive_ua, idd_stop_ua |
| comp | comparator with a standard-cell load | t_rise_ns, t_fall_ns, hyst_mv, t_enable_ns |
| divdis | divider and discharge switch | ratio, isat_ua, vout_2us_mv |
| pump | pump with bench-made phases, which start 640 ns after the supply, in the macro's own order; one copy held at 5.0 V, one starting from 0 V into 20 pF and 20 uA, one in power-down | iout_ua, boosted drive, stress, start-up and deep n-well forward voltage |
| ncycle | fujel_neg, settled power-down, EN rises, a 0.2 us EN pulse, a one-period RST_N pulse during the wake-up that follows, regulation, EN falls, 20 pF and a load that cannot lift VNEG above ground | t_wake_us, vneg_mean_v, ripple_mv, idd_reg_ua, vneg_pd_mv, iref_ua, iref_peak_ua, transfers_after_trip, stress maxima, dnw_fwd_max_v, pw_fwd_max_v, sub_fwd_max_v |
| nreg | fujel_neg, EN high from the start, the last microsecond of regulation | vneg_mean_v, idd_reg_ua and the cycle figures |
| npdstop | fujel_neg, CLK stops as EN falls | vneg_pd_mv, idd_pd_ua |
| niopen | clock generator, negative pump, divider on and discharge switch off, VNEG held at -3.0 V | iout_ua |
| npump | clock generator and negative pump from a cold start into 20 pF and 10 uA | stress, well junctions, t_start_us |
| ndiv | divider with VNEG held, ramped and stepped, and its switch opened and closed | vneg_trip_v, iref_ua, lag_mv, settle_ns, on_t95_us, switch stress |
| ncomp | negative comparator with a standard-cell load, the mid-point stepped 20 mV about VSS | t_rise_ns, t_fall_ns, hyst_mv, t_enable_ns, idd_ua |
| ndis | level shifter and discharge switch, VNEG held at 0 and -3.45 V and discharged from -3.0 V | shift_delay_ns, vneg_2us_mv, ileak_na, idd_static_na, stress |
| seqbench | sequencer RTL and its own Yosys netlist on sky130_fd_sc_hd, with the CLK pin gate, around the real-number model, self-checking, in Icarus | failures, cells |
| seqreset | sequencer RTL held in reset from X with CLK running and stopped, EN low and high, in Icarus | unknown_outputs, reset_value_errors, gate_edges_in_reset |
| seqflow | the kit's stock OpenROAD flow on sky130hd at 40 ns, then OpenSTA on the routed netlist at ss_100C_1v60 and ff_n40C_1v95 with a 5% derate | route_violations, antenna_nets, setup and hold slacks, leakage_ff_ua, cells, area_um2 |

Stress, the p-well forward voltage, the regulation mean and the ripple are measured by
`tools/cycle_post.py` from the raw file and ngspice's expanded listing, for VOUT and, with the
sign turned, for VNEG. The source of a MOS is its
lower diffusion (NMOS) or higher (PMOS) at each instant, a MOS or diode of no known class is an
error, and a raw file that ends before the deck's stop time fails. `vout_mean_v` is the mean
furthest from 5.0 V over 1 us windows sliding in 50 ns steps across the 4 us that end where EN
falls. `pw_fwd_max_v` is the largest forward voltage of any isolated p-well over the lower diffusion
of each g5v0d10v5 NMOS in it, and `sub_fwd_max_v` the largest forward voltage of the substrate over
the lower diffusion of any NMOS whose bulk is ground (note on the substrate junctions). For VNEG
the wake-up crossing falls, `transfers_after_trip` counts the p1 pulses in the train that follows
each pass of VNEG through -3.0 V, and `iref_ua` is the current from VREF over the regulation
window. Power-down current adds a fixed 0.5 uA for the sequencer, because
Verilator draws no current.

The clock-phase figures are measured by `tools/clkphase_post.py` on full-swing edges: a rising edge
crosses 90% of VDD after the phase was last below 10%, and a falling edge the reverse. The pump
kicks a high main phase down to 86 to 89% when a boost rises, and a low one up to about 11%, and
these excursions are not edges. `idd_drive_ua` is the clock generator's supply current while it
drives the pump.

## Running

The project needs these tools on the machine: `signoff` (the sign-off command, which judges every
figure against the specification), ngspice 45 with XSPICE and d_cosim, xschem, Verilator, Magic,
Icarus Verilog, Yosys with read_slang, OpenROAD with the stock OpenROAD-flow-scripts under
`$FLOW_HOME`, OpenSTA, GNU make, Python 3 and the sky130A PDK under `$PDK_ROOT`. The Python packages are in `requirements.txt`
(spicelib is imported only by a test that records what it gets wrong, and matplotlib only by the datasheet's plot script).

| command | what it does |
|---|---|
| `make cycle` | installs the Python packages, builds the netlists and the sequencer library, and runs the cycle bench at the typical corner, printing its figures |
| `make neg` | the same set-up and fujel_neg's cycle bench at the typical corner with 10 uA |
| `make crossings` | each block's shortest bench and the macro's open-loop current at the crossings of the ranges (sweeps/crossings.toml), a sweep outside CI whose results the datasheet records |
| `make figures` | the layout picture and the datasheet's curves, from the last whole run of `make test` |
| `make test` | the same set-up and the pump core's layout with its well-tie check, then the measurement tests, the whole `signoff run` of each configuration in `signoff/` (`fujel_pump.toml`, the pump core alone; `fujel.toml`, the macro; `fujel_margin.toml`, the open-loop margin at low passives, beside `fujel_neg.toml`, the negative-output variant), and prints `signoff/pending` |

`.ci/run` installs the Debian packages it uses and calls `make test`.

The crossings of the ranges (slow transistors with low passives, fast ones cold, and so on) are a
recorded sweep, not a configuration that CI runs: `sweeps/crossings.toml` takes every block's
shortest bench and the macro's open-loop current to five crossings in about 5 minutes on 8 cores,
which CI's 45 minutes do not leave room for, and its cycle runs take about 6 minutes each. The
datasheet records the sweep with the tree that made it. The one crossing row that gates is the
open-loop target of 40 uA at 1.62 V and -40 C with low passives, for slow and for fast
transistors: it is the row `open_loop_low_passives` of `signoff/fujel_margin.toml`, which CI runs
whole. The last line of
`signoff run` is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed is listed in `signoff/pending`, which holds every row not met and every part not built
yet, each with its reason.

One cycle run took 4 min 3 s at ss with 20 uA by itself (`signoff sim signoff/fujel.toml cycle
--corner ss --at iload=20e-6 --samples 0 -j 1`, pump core extracted, tree of d1507fe), within the 5
minutes aimed at. The deck's largest step is 0.3 ns, and below it the truncation error sets the
step. Its figures agree with runs at 0.1 and 0.05 ns to 1% of each row's limit window (see the note
on the largest step of the cycle deck). In the whole `signoff run signoff/fujel.toml` of the
`.ci/run` of 901130e, with eight side by side, each of the 17 cycle runs took 3.6 to 5.4 minutes,
each clkphase run 2.1 to 2.3 minutes, each of the 20 iopen runs 1.1 to 1.5 minutes, each pdstop
run 2.8 minutes and each model bench 1.5 to 1.6 minutes. The rows took 15.4 minutes and the three
planted faults 4.5 minutes. `signoff run signoff/fujel_margin.toml` took 98 s for its two iopen
runs beside fujel_neg, whose times are in its own section, and `make crossings` 4 minutes 40 s on
8 cores (tree of 77d4b2a).

The whole `.ci/run` of 901130e took 28.9 minutes (1,731 s) on a clean clone with an empty HOME on
8 cores (the set-up, the layout, the measurement tests and the four configurations). It ended
SIGNOFF PASS for fujel_pump, fujel_margin and fujel_neg and SIGNOFF OPEN for fujel, with
pw_forward the only open row, and caught all five planted faults. pytest gave 47 passed and 2
listed expected failures. The `.ci/run` of 5e82140, whose decks, circuits and measurement are
those of d0a4305, gave the same verdicts and the same worst figures in 43.5 minutes (2,608 s):
fujel's rows took 1,568 s and its faults 317 s, fujel_neg's rows 496 s and its fault 61 s, and
fujel_margin 141 s. Its fujel cycle runs took 5.5 to 9.1 minutes each against 3.6 to 5.4 minutes
in the run of 901130e, so the same decks ran about 1.6 times slower. CI's budget is 45 minutes on
8 cores, and that run left 1.5 minutes of it.

## Listed misses

These test cases fail and stay in as expected failures, and they do not fail CI.

| test | miss |
|---|---|
| `tests/test_measure.py::test_spicelib_reads_ngspice_axis` | spicelib 1.6.4 `get_axis()` refuses ngspice's transient axis of type `time` |
| `tests/test_measure.py::test_spicelib_reads_bridge_currents` | spicelib 1.6.4 cannot read a raw file in which an XSPICE bridge repeats a current's name |

Because of these, and because spicelib ran out of memory on a 280 MB cycle raw file, the
measurement reads raw files with numpy.

## Documents

`doc/datasheet.md` is the macro's datasheet, `doc/model.md` the reference of the real-number
model, `doc/design_review.rst` holds the review findings with the rows that cover them, and
`doc/notes/` one short note for each design failure met, with its cause and fix.
