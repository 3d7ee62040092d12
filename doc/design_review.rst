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
     - The sequencer's clock passes a ``sky130_fd_sc_hd__dlclkp_1`` at transistor level, enabled by
       an ``o21a`` cell while RST_N and (EN or busy).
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
