Design review
=============

The plan of Gotsag was read by reviewers who had no part in it, working concrete cases by hand against the
specification. Each fault below was shown with a failing case. The plan was changed for every one of them, and no
limit was eased. The last column names the bench, row or test that now covers the case; a cover that is not
built yet stands on the pending list (``signoff/pending``).

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The quantizer was cleared at the first clock edge after ready, before the synchroniser had let the state be
       registered. The latches reset, ready fell and the dump turned off about 7 ns after it had turned on, with no
       registered dump behind it, so VOUT fell again.
     - high
     - The capture sequence is fixed: the state, the dump count and the main code are registered at the first edge
       that sees the synchronised ready, and the quantizer is cleared only after that.
     - ``step`` prints ``dump_dropouts`` (must be 0); the controller bench (pending)
   * - 2
     - An overshoot inside the reward window closed the event without a table write. From an empty table the coarse
       search always overshoots, so the table never learned.
     - high
     - Inside the window an overshoot is only a search input and the table is written at the window's end.
     - ``learn`` (``learning`` row, ``table_updates``), ``step`` (``settling`` row)
   * - 3
     - The synchronised UDS stays high for two to three clocks after VOUT has recovered, so coarse units were added
       after a correct dump, tripping OVS and biasing the reward upwards.
     - medium
     - Coarse steps inside the window only while the dump is empty, or while the synchronised UDS or OVS is still
       high two clocks after the dump took effect.
     - ``step``, ``learn``
   * - 4
     - With the error latch on the controller's own edge and a one-LSB search, the main code cycled over five to
       seven LSBs, about 55 mV peak to peak at 2 mA and ff_hot.
     - high
     - The error latch decides on the falling edge, and the idle search moves in eighths of a fine LSB with a
       first-order sigma-delta dither of one fine unit.
     - ``ripple`` and ``loop_stability`` rows at every corner
   * - 5
     - At 0.5 mA and VIN 1.98 V the array is nearly a current source, so one fine unit moves VOUT by up to 100 mV and
       the plain search fired UDS and OVS in steady state.
     - high
     - The search of finding 4.
     - ``step`` prints ``light_ripple_mv`` and ``idle_events`` before the measured step, at VIN 1.98 V
   * - 6
     - The event path through a bubble count, a select, a rounding and a 32-bit decoder took 6 to 7 ns at the slow
       corner against the 2.0 ns that the cosimulation assumed.
     - high
     - A registered 32-bit dump vector for each state, so the path is about six gate levels. The bridges carry
       3.0 ns, and the flow holds the same figure with a maximum-delay constraint.
     - the bridge delays in ``bench/gotsag_harness.spice``; ``flow_setup_slack`` (pending); ``droop`` row
   * - 7
     - OVS acted only through its synchroniser, 40 to 60 ns late, so a load release at ff_hot drove VOUT about 0.4 V
       high.
     - high
     - With no window open, OVS restores the main code of the last event through the combinational path, when the
       error latch showed VOUT below VREF shortly before. Otherwise the code steps down after a two-clock hold-off.
     - ``learn`` prints ``release_overshoot_mv``; ``ripple`` prints ``idle_events``
   * - 8
     - About 111 flops on the 50 MHz clock would draw about 165 uA, and with the analog 105 uA the IP would exceed
       200 uA.
     - medium
     - The table, the dump vectors and the event registers are clock-gated, leaving about 40 flops on the clock.
     - clock gates in ``rtl/gotsag_ctrl.sv``; the flow's power figure and its goal (pending)
   * - 9
     - Learning inside the step bench and a long learning bench pushed CI to about 36 minutes on 8 cores.
     - medium
     - Short benches with CPU budgets, and circuit faults aimed at short rows.
     - CPU time of each bench, recorded with each change
   * - 10
     - The binding step's sampled droop lay 1.5 mV from a flash tap, so the state flipped with clock phase, and a
       neighbouring state left empty gave no dump at all.
     - medium
     - Entries never trained take every newly learned value.
     - ``step`` at tt, whose table is taught by one event and filled; the model's tap distance (pending)

Second review
-------------

A second reading of the plan found four cases in the controller's sequences. The controller was changed for
each before it was written, and each case is a directed test of the controller (``tb/gotsag_ctrl_cases.sv``,
run by ``make test``).

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - With the main code at zero and an oversized dump, the search could only lower a code that was already at its
       floor, so the dump stayed on and the table learned the oversized value again. VOUT cycled towards VIN.
     - high
     - The dump count moves into the main code one edge after the capture, so the search can lower it like any
       other part of the code, and the reward counts that move.
     - controller case ``oversized_dump_state1``; the same case in state 0 is a listed miss, since state 0 no
       longer dumps
   * - 12
     - A second load step while a reward window was open got no dump, and the clocked search alone let VOUT droop
       far past 150 mV.
     - high
     - After the hand-over the quantizer is cleared and re-armed inside the window, so a new undershoot fires the
       dump again and opens a new event.
     - controller case ``step_in_window``; a transistor bench of the case is not built yet (pending)
   * - 13
     - The restore on load release depended on the error latch at the last falling edge, which refused it about half
       of the time and cancelled it within a clock otherwise.
     - high
     - The restore is accepted if the error latch showed VOUT below VREF at any of the last 32 falling edges, and is
       held through two synchronised stages until the main code has been loaded.
     - controller case ``release_restore`` (both phases of err); ``learn`` prints ``release_overshoot_mv``
   * - 14
     - After the hand-over a stale flash code, with ready still high, could fire a second full dump.
     - high
     - The quantizer clear stays asserted until the synchronised ready is low, and only then is the combinational
       dump path enabled again.
     - controller case ``stale_ready``; ``step`` prints ``dump_dropouts``

Changes found in simulation
---------------------------

The first whole-circuit runs showed faults in the controller's sequences that the reviews had not covered. The
controller was changed as below. These changes alter the architecture, so they wait for the same review as the
plan; that review is on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - At power-up the main code starts at zero, VOUT falls and UDS rises while reset still holds qclr high. The
       strobe is edge-triggered, so no capture follows, and the idle search alone cannot catch up.
     - high
     - A held UDS that no capture took, or a held OVS with no accepted restore, starts a search episode.
     - ``step`` and ``ripple`` start from a zero code
   * - 16
     - Coarse steps on a held detector made VOUT a bang-bang double integrator with a two-clock delay: 475 mV peak
       to peak at 2 mA, tt.
     - high
     - The search jumps to the mean of its start code and the code at the first reversal of err, goes on in fine
       steps, and ends on the mean of the two reversal codes.
     - ``ripple`` and ``loop_stability`` rows
   * - 17
     - Filling every untrained entry gave state 0 the value of a 3 mA step, so a slow droop at 0.5 mA fired 12 dump
       units and drove VOUT to 1.58 V.
     - high
     - Only the two untrained neighbours are filled, and state 0 neither dumps nor learns.
     - ``step`` at VIN 1.98 V (``light_ripple_mv``, ``idle_events``)
   * - 18
     - After an accepted restore the charge left by the release holds OVS high, and a coarse step-down wound the
       code far below the load.
     - medium
     - While OVS stays high after a restore, the code sinks in fine steps and returns to the restored code when OVS
       falls.
     - ``learn`` prints ``release_overshoot_mv``
   * - 19
     - A new capture inside the window of a load step (a slow droop, or a second droop after a short jump) closed
       that window with no table write, so the first step at tt taught nothing.
     - high
     - A state-0 capture inside a window only clears the quantizer. A capture in any other state still closes the
       window with no write; this stays open.
     - ``step`` (``dump_units`` of the measured step); open on the pending list
   * - 20
     - After a deep droop the array gives much more current than at VREF, so the mean at the first reversal falls
       short of the load's code, VOUT reverses at once, and the second reversal locked in that short code.
     - medium
     - A reversal within two clocks of the jump restarts the bracket in half coarse units.
     - ``step`` (``dump_units``), ``learn``
