Design review
=============

The plan was reviewed by reading before any circuit work, and a second reading of the plan and the
specification followed. Each finding below gives the failing case, its severity, the fix taken, and
the bench and row that cover it. Rows named in lower case with an underscore are rows of
``signoff/fujel.toml`` (the project's own) or of the locked limits it includes.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A discharge switch sized by on-resistance stays saturated and sinks 13 to 34 uA, so VOUT is
       still 1.5 V at 2 us (ff) and vfb floats to about 3 V when the divider opens (ss).
     - high
     - ``fujel_dis`` is sized by its saturation current (189 uA at ss, -40 C, 1.62 V against the
       60 uA needed, divdis bench on the schematic). The divider stays connected for 100 cycles.
     - ``pd_discharge`` (cycle, ff), ``pd_discharge_all`` (cycle, every corner), ``stress_lv``
       (cycle, every corner)
   * - R2
     - A 40 ns comparator and two retiming flops let two or three transfers through after a trip,
       so the window and the ripple fail at ff.
     - high
     - ``above`` stops CLK at the clock generator's input latch, which is transparent while CLK is
       low, so at most one transfer follows a trip. The comparator decides in 5 to 9 ns at
       20 mV overdrive (comp bench, schematic, every corner).
     - ``reg_window``, ``reg_window_mismatch``, ``ripple_stretch`` (cycle); ``phase_one_transfer``
       (clkphase); ``comp_decision`` and ``comp_decision_fall`` (comp)
   * - R3
     - CLK reaches the sequencer in power-down, and about 15 flops draw about 10 uA that no figure
       contains.
     - high
     - CLK passes a transmission gate at its pin, at transistor level, which is open only while
       RST_N and (EN or busy), so neither the sequencer nor the clock generator is clocked in
       settled power-down (see F3 and F4 below).
     - ``pd_current`` (cycle, ff). The sequencer's own power from the flow bench is not built yet
       and is listed in ``signoff/pending``.
   * - R4
     - A clock that stops as EN falls leaves the comparator biased and the discharge switch off.
     - high
     - Power-down is cleared asynchronously by EN low or RST_N low, with no clock.
     - ``pd_clock_stopped`` and ``pd_clock_stopped_current`` (pdstop, ff and ss)
   * - R5
     - A gated cross-coupled NOR pair rests with p2 and b2 high, so an idle transfer switch is held
       on while VOUT discharges.
     - high
     - The gate acts on both NOR latches, and two RC timers force them low when CLK itself stops
       high or low.
     - ``phase_rest_low`` (clkphase, every corner), the planted fault
       ``tests/faults/clkgen_rest_high.patch``, and the 5 V stress rows (cycle)
   * - R6
     - A short power-down re-enters wake-up and pumps blind past 6 V.
     - high
     - The pump clock is enabled only after the settle count, and is gated by ``above`` from its
       first pulse.
     - The cycle bench's 0.2 us EN pulse and one-period RST_N pulse, with every stress row over the
       whole run. A short power-down discharges VOUT by several volts before wake-up restarts, so
       the regulation windows lie 4.5 us after the RST_N pulse.
   * - R7
     - A well-formed raw file that ends early reads low maxima and passes.
     - medium
     - The measurement takes the stop time from the deck and fails on a raw file that ends short of
       it. signoff fails a run whose log reports an aborted analysis.
     - ``tests/test_measure.py``: the early-ending, truncated and garbled raw-file cases
   * - R8
     - The open-loop loss allowance was stated at the limit, leaving about 36 uA.
     - medium
     - The allowance is 0.70 V at nominal MIM capacitance and 0.95 V at ss.
     - ``open_loop`` (iopen, ss, 20 samples)

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - RST_N held low with CLK running keeps the sequencer clock gate open, and the clock pins of
       the flops draw several uA.
     - high
     - The gate is enabled by RST_N and (EN or busy). Reset clears the registers asynchronously
       and presets the hold count with ``busy`` high, so the count runs once reset is released.
     - The sequencer's reset test is not built yet (``signoff/pending``). The gate cell is
       simulated at transistor level in every cycle run.
   * - 2
     - The power-down row leaves out the sequencer's leakage, so 1.9 uA of transistor current
       passes while the macro draws 2.4 uA.
     - high
     - cycle and pdstop add a fixed 0.5 uA to ``idd_pd_ua`` before it is judged.
     - ``pd_current`` (cycle), ``pd_clock_stopped_current`` (pdstop). The flow bench's leakage
       bound is not built yet (``signoff/pending``).
   * - 3
     - A deep n-well tied to VOUT is forward biased from its p-well at power-down, and no row
       shows it.
     - high
     - The stress measurement reports the largest forward voltage of every pw2dn and ps2dn diode
       over the whole run.
     - ``dnw_forward`` (cycle, 0 and 20 uA, every corner)
   * - 4
     - One fixed 1 us window can miss a mean out of range in a 2 us skip period.
     - medium
     - ``vout_mean_v`` is the mean furthest from 5.0 V over 1 us windows sliding in 50 ns steps
       across the 4 us that end where EN falls.
     - ``function_tt``, ``reg_window``, ``reg_window_mismatch`` (cycle), and the sliding-window
       cases of ``tests/test_measure.py``
   * - 5
     - iopen leaves out the divider's current, so 36 uA in the bench can be 31 uA at the pin.
     - medium
     - iopen connects ``fujel_div`` switched on and ``fujel_dis`` switched off to VOUT, and
       reports only the current into the held 5.0 V source.
     - ``open_loop`` (iopen)

Review of the first circuit
---------------------------

The first whole circuit was read at its landing, and the revised clock order was read again
before the repairs. Figures below are from the schematic, and each names its bench.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - F1
     - p1 and p2 did not overlap, so each auxiliary transistor released its transfer gate at the
       input node's low level and Cblnc took half of every boost. About 0.8 V of gate drive at
       ss and 6 uA into 5.0 V (iopen).
     - high
     - The main phases overlap high at each swap and each boost lies where its own main phase
       alone is high. Cblnc is 4 by 4 um, the auxiliary transistor 10 um wide, and the boost
       capacitor 12 by 12 um. The pump bench at ss on the schematic of 29f3d47 gave 54.4 uA
       with bench phases and a smallest boosted drive of 1.10 V on the inner stages (1.59 V on
       the output switch); in the clean-clone CI run of 7b8dff3 (schematic) it gives 52.99 uA.
     - ``open_loop`` (iopen, ss, 20 samples); ``phase_overlap``, ``phase_boost_inside`` and
       ``phase_rest_low`` (clkphase, every corner); ``vgs_boost_min0_v`` to
       ``vgs_boost_min4_v`` printed by the pump bench at every corner
   * - F2
     - The schematics were typed out by Python scripts and a test held each to its script, so an
       edit in xschem was overwritten.
     - high
     - The scripts, their test and their make target are gone. The .sch files are the sources.
     - Reading the tree: no script writes a schematic.
   * - F3
     - The node between the series PMOS of the ``o21a`` that enabled the sequencer's clock gate
       floated when EN rose while ``busy`` was high, and reached 2.43 V at ff.
     - high
     - The enable RST_N and (EN or ``busy``) is built from two transmission gates, each backed by
       a holding device on the same control signal, so no node is ever left floating.
     - ``stress_lv`` (cycle, every corner)
   * - F4
     - CLK toggled the pin receiver and the clock generator's input latch in power-down,
       2.545 uA at ff and 85 C.
     - high
     - A transmission gate at the CLK pin, enabled by the same RST_N and (EN or ``busy``), holds
       its output high when closed, so nothing behind it toggles. Opening it never makes a
       rising edge.
     - ``pd_current`` (cycle, ff), ``pd_clock_stopped_current`` (pdstop, ff and ss)
   * - F5
     - At wake-up each pump node dumped into an empty next stage and dipped below ground when its
       phase fell, and the last stage's deep n-well conducted 0.5 to 0.6 V to the substrate.
     - high
     - Diode-connected g5v0d10v5 NMOS precharge n1 to n4 from VDD, and the deep n-wells of
       stages 1 to 4 are tied to their input nodes. A deep n-well on VOUT could not follow the
       discharge switch and stopped a cycle run. The output switch's gate bleeds to VSS through
       about 3 MOhm, so no chain of diodes leads from VDD into a discharged VOUT.
     - ``dnw_forward`` (cycle, 0 and 20 uA, every corner), ``dnw_fwd_max_v`` and ``ipd_na``
       printed by the pump bench
   * - F6
     - Seven iopen samples and one cycle sample at tt stalled ngspice at start-up, so
       ``open_loop`` and ``reg_window_mismatch`` had no figure.
     - medium
     - The step collapsed where n4 was pulled below ground onto its deep n-well junction at
       start-up (1.375 us into a run at ss), in the combined library's ps2dn subcircuit with its
       picoohm series resistance. The wells use the kit's ngspice diode models, and the precharge
       diodes on n1 to n4 (F5) keep every pump node above ground at wake-up. Later stops, logged
       at the clock generator's p2_d1 after a power-down, came from the output stage's p-well,
       which floated with both well switches off while its gate bleed charged it above n4 and
       VOUT. That gate now bleeds to VSS through about 3 MOhm, so no floating well is charged.
       The samples and limits are unchanged.
     - ``open_loop`` (iopen, 20 samples), ``reg_window_mismatch`` (cycle, 10 samples)
   * - F7
     - One cycle run took 4.5 minutes alone and 8 to 9 minutes with eight side by side, because
       ``.tran 0.1n`` held ngspice to 0.1 ns steps.
     - medium
     - The deck's largest step is 0.3 ns, and the truncation error sets the step below it. At
       ss, tt and ff every figure stays within 1% of its limit window of the 0.1 ns run (the
       mean at ss with 20 uA at that bound, 4.0 mV), and at ss and ff within that of a 0.05 ns
       run save the unjudged ripple at ff with no load. A run at ss with 20 uA takes 4 min 3 s
       alone (tree of d1507fe, pump core extracted). Larger steps of 0.25 and 0.5 ns on the schematic of 29f3d47 had moved the ss
       figures, and a 0.3 ns step first stepped over the kick of F8.
     - The run times in the README and the comparison in the note on the largest step of the
       cycle deck
   * - F8
     - The receiver outputs en_i, rst_i and above_i carried none of the sequencer's input load,
       so each edge kicked above_i to -0.31 V and 1.92 V for under 100 ps, and that peak set
       ``stress_lv`` at ss by a figure that followed the step (1.930 V at 0.05 ns, 1.908 V at
       0.1 ns, cycle at ss with no load, tree of 991abd1, pump core extracted).
     - low
     - The top cell carries the routed sequencer's input loads (3, 11 and 4 fF, from the flow's
       SPEF and the tt Liberty). The kick falls to 0.09 V, and the worst pair at ss reads 1.838
       to 1.826 V for steps of 0.05 to 0.3 ns.
     - ``stress_lv`` (cycle, every corner)
   * - V1
     - The output switch's auxiliary gate is VOUT, which does not swing, so its gate was carried
       only to VOUT less a threshold (0.12 V of drive at ss with the overlap).
     - high
     - The auxiliary gate of the output switch sits on n5, a small node pumped by p1 and reset to
       VOUT during each b2 boost, so g4 is carried up with n4 as in the inner stages (1.39 V of
       drive at ss).
     - ``vgs_boost_min4_v`` (pump bench, every corner), ``open_loop`` (iopen)
   * - V2
     - The precharge stops a threshold below the output node, so the drive at the end of a
       transfer is about beta·VDD + s - 2·Vt, which mismatch can take away.
     - high
     - The boost capacitor dominates the gate node, and the overlap is counted between the 90%
       points of the edges. The smallest drive over 20 mismatch samples at ss is 1.06 V.
     - ``vgs_boost_min0_v`` to ``vgs_boost_min3_v`` (pump bench), ``open_loop`` (iopen, 20
       samples), ``phase_overlap`` (clkphase)
   * - V3
     - A 0.6 pF boost capacitor made the gate node a fifth of Cp, and it rode on the pump node
       through each swing.
     - medium
     - The boost capacitor is 12 by 12 um, near a tenth of Cp, which gave 6.5 uA more at ss
       than 17.3 by 17.3 um.
     - ``open_loop`` (iopen)
   * - V4
     - Main phases resting high would pull n3 and n4 below ground at the first edge of a wake-up
       and leave n4 above VOUT after a stop.
     - high
     - Every phase is gated low by ``run`` when the clock stops, and after a start only the
       phase of the first window rises, so the first window has no overlap before it.
     - ``phase_rest_low`` (clkphase, every corner) and the planted fault
       ``tests/faults/clkgen_rest_high.patch``; ``dnw_forward`` (cycle)

Review of the landed circuit and of the plan beyond the specification
-----------------------------------------------------------------------

The landed circuit was read node by node in the cycle runs of a clean-clone CI run with the pump
core extracted, and the new plan for drawn blocks and the negative-output variant was read by hand.
Findings that belong to parts not built yet are listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - L1
     - At the first overlap after a wake-up p1 rises while p2 holds high. Cmid1 and Cmid3 carry
       n1's and n3's step through the p-wells into n2 and n4, and Cp2 and Cp4 lift p2 to
       2.19 V at ff, on the 1.8 V devices of the p2 driver.
     - high
     - The last stage of the main phase drivers and the first inverter of their sense chains are
       g5v0d10v5 devices, so no 1.8 V device sits on a node that a pump capacitor pushes past a
       rail (note on the main phase drivers).
     - ``stress_lv`` (cycle, 0 and 20 uA, every corner)
   * - L2
     - Every switched p-well stands 0.7 to 0.9 V forward of a diffusion inside it at each swap,
       because Cmid holds the well at the input node when the output node falls.
     - high
     - Not met. The well switch's gate drive is the forward voltage it is to relieve, so the
       junction conducts first. Sizes and three structures were tried (note on the pump well
       switches), and none meets the rule with the open-loop current and the deep n-well row.
     - ``pw_forward`` (cycle, 0 and 20 uA, every corner), listed in ``signoff/pending`` with its
       figure. In fujel_neg, whose deep n-wells sit on VDD, Cmid has no role left, and the same
       row is met with Cmid and Cwell of 2 by 2 um and well switches of 40 um (``pw_forward`` of
       ``signoff/fujel_neg.toml``, ncycle, 0 and 10 uA, every corner; note on the negative pump's
       p-wells)
   * - L3
     - The stop timer output tl_b dips 0.12 V below ground when its reset NMOS discharges tl in
       0.5 ns, 2.102 V across xm44 at ff. Short benches at ff showed clr_m, nx, n2_b and
       stop2_m kicked 0.10 to 0.13 V past a rail.
     - medium
     - The timer resets are 0.42 by 0.5 um, so the L = 1 inverter follows its input. The stack
       nodes carry MIM capacitors, and the comparator's output stack is reordered (note on the
       timer and stack nodes).
     - ``stress_lv`` (cycle, every corner); ``phase_rest_low`` (clkphase) for the timers
   * - L4
     - clkphase loaded the clock generator with grounded capacitors, which show neither the kick
       of the boosts through the pump nor the coupling of p1 into p2.
     - medium
     - clkphase drives the extracted pump core with its well junctions and VOUT held at 5.0 V.
       Its figures are measured on full-swing edges, because the pump's kicks cross one level
       only (note on the clock-phase bench).
     - ``phase_overlap``, ``phase_boost_inside``, ``phase_rest_low``, ``phase_one_transfer``
       (clkphase, every corner, and the five crossings in the recorded sweep), the planted fault
       ``tests/faults/clkgen_rest_high.patch``, and the clkphase tests of ``tests/test_measure.py``
   * - L5
     - The macro gives 34.0 uA open-loop at slow transistors with low passives.
     - high
     - The divider is 4.6 MOhm with MIM capacitors across its legs, and the pump's boost network
       is smaller (Mpass 16 um, Caux 10 by 10 um, Cblnc 2 by 2 um, Maux 4 um), because Caux,
       recharged from the input node every period, loaded each pump node like a stray. The deep
       n-wells are lower. The pump bench starts its phases in the macro's order, and Mpc4 is
       24 um for the start into an empty output (notes on the open-loop current at low passives
       and on the pump bench's start).
     - ``open_loop_low_passives`` (iopen at both crossings, ``signoff/fujel_margin.toml``, in CI);
       ``open_loop`` (iopen, ss, 20 samples); ``pump_open_loop`` and ``pump_dnw_forward`` at the
       five crossings in the recorded sweep ``sweeps/crossings.toml``
   * - N1
     - A divider of several megaohm for the negative variant reports VNEG two or three pump
       periods late.
     - high
     - MIM capacitors across both legs in the inverse ratio: 24 units of 5 by 5 um from the tap to
       VNEG and 57 across the upper leg, 3 units short of the inverse ratio for the poly's own
       capacitance. The upper one sits across the leg rather than on VSS, because on VSS it held
       the tap at 0 V for microseconds after the switch closed at each wake-up, and the comparator
       tripped early (note on the negative divider).
     - ``transfers_after_trip`` (ncycle, 0 and 10 uA, every corner) and ``ndiv_trip`` (ndiv,
       every corner); the ndiv bench also prints the tap's lag on a ramp and its settling after a
       step
   * - N2
     - A 4.2 MOhm divider draws 1.14 to 1.18 uA from VREF at ff.
     - high
     - 5.6 MOhm in all, 10 and 25 segments of 160 um.
     - ``ndiv_vref_current`` (ndiv, VNEG held at -3.3 V, every corner) and ``vref_current``
       (ncycle, the regulation window, 0 and 10 uA, every corner)
   * - N3
     - A stronger well switch cannot close stress_lv, because Cmid's charge ends on the lower node
       whichever way it goes.
     - high
     - stress_lv is closed at the phase drivers (L1), and the p-well rule stands as its own row
       (L2).
     - ``stress_lv`` and ``pw_forward`` (cycle)
   * - N4
     - The weak end switch of the negative pump is the one at VSS, whose auxiliary gate does not
       swing.
     - medium
     - The switch at VSS has its auxiliary gate on n4, pumped by p2 through 10 by 10 um and reset to
       VSS by Mfol3 during each boost, the phases swapped against fujel's n5. The switch at VNEG
       is fujel's stage 0.
     - ``open_loop`` (niopen, ss, 20 samples), ``wake`` and ``reg_window`` (ncycle, every corner)
   * - N5
     - The second macro and the drawn blocks would take CI near 38 minutes.
     - medium
     - The variant's cycle deck is 11.1 us, the mismatch samples and the 5 uA rows run a 3.4 us
       regulation deck (nreg), the open-loop deck is 1.5 us, and rows share runs at 0 and
       10 uA.
     - The CI time recorded in the README at each landing
   * - L6
     - At light load the divider's tap lags VOUT on the wake-up slope, so VOUT overshoots the window
       after READY rises.
     - medium
     - Circuit unchanged. The datasheet states READY and the steady-state rows.
     - No row. Datasheet, Pins, Operation and Results

Review of the negative-output variant and of the forward p-wells
------------------------------------------------------------------

fujel_neg's first cut was read in its netlists, benches and notes, and the ncycle and well runs of
the CI of f97eb22 were read again. None of these fixes is built yet. Each is listed in
``signoff/pending`` under the key named below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - M1
     - The VREF pin charges and discharges fujel_neg's divider capacitors at each wake-up and
       power-down, and ``vref_current`` was redefined as the regulation-window mean after its
       largest 1 us mean failed.
     - high
     - Not built. A follower of VREF inside the macro drives the divider's top, and the row goes
       back to the largest 1 us mean over the whole cycle run, either sign.
     - ``review_m1_vref_follower`` in ``signoff/pending``
   * - M2
     - With VREF at 0 V or late, ``above`` is high at once, so READY rises with the output far
       from its level in both macros.
     - high
     - Not built. READY on the first rising edge of ``above`` after the pump clock starts, decks
       with VREF late and held at 0 V, and the datasheet requiring VREF settled before EN.
     - ``review_m2_ready_without_vref`` in ``signoff/pending``
   * - M3
     - fujel_neg's switched p-wells are forward at the first edges after a power-up, and no row
       judges a cold start. The well areas allow for 20 um well switches.
     - medium
     - Not built. A power-up deck judged by ``pw_forward`` at every corner, and the well areas
       brought up to date.
     - ``review_m3_pwell_powerup`` in ``signoff/pending``
   * - M4
     - The level shifter's hardest flip, fast NMOS with slow PMOS at 1.62 V and -40 C, is at no
       corner, and no row judges its delay.
     - medium
     - Not built. Rows on the flip delay and the gate-source voltage with VNEG at -3.45 V, also
       at fs and sf.
     - ``review_m4_shifter_corners`` in ``signoff/pending``
   * - M5
     - ncycle ends before the divider hold, so fujel_neg's normal power-down is never simulated.
     - medium
     - Not built. ncycle runs past the hold's end, and the power-down, VREF and junction figures
       are taken there.
     - ``review_m5_neg_hold_end`` in ``signoff/pending``
   * - M6
     - The planted fault ``tests/faults/npump_dnw_tie.patch`` is caught by a run that stalls into
       its time-out.
     - medium
     - Not built. The fault is caught by ``npump_dnw_forward`` from a run that finishes.
     - ``review_m6_neg_fault_timeout`` in ``signoff/pending``
   * - M7
     - The vertical NPN of each switched p-well is in no netlist, so the cost of L2 is not
       simulated.
     - medium
     - Not built. The kit's npn_05v5, scaled to each diffusion, in both well netlists.
     - ``review_m7_pwell_npn`` in ``signoff/pending``
