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
     - ``step`` prints ``dump_dropouts`` (must be 0; 1 at VIN 1.62 V in the whole sign-off run, from a 0.3 ns
       dip of the enables at the hand-over, on the pending list as ``handover_edges``); controller case
       ``handover``; the logic bench (``logic_bench`` row: checks ``capture_register``, ``capture_qclr``,
       ``qclr_release``, ``capture_hold``)
   * - 2
     - An overshoot inside the reward window closed the event without a table write. From an empty table the coarse
       search always overshoots, so the table never learned.
     - high
     - Inside the window an overshoot is only a search input and the table is written at the window's end.
     - ``learn`` (``learning`` row, ``table_updates``), ``step`` (``settling`` row); controller case
       ``window_overshoot``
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
       error latch showed VOUT below VREF shortly before. The second review replaced the rest of this rule
       (findings 12, 19 and 20).
     - ``learn`` prints ``release_overshoot_mv``; ``ripple`` prints ``idle_events``; controller case
       ``release_restore``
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

Review of the first landing
---------------------------

The first whole-circuit landing was read as a design review: its netlists, the step waveforms of its clean-clone run
at every corner, and a rough event-level model of the loop. The revised controller was then read by a reviewer who
had no part in it. The controller was rewritten to four modes (idle, capture, window, release) and designed on the
loop model (``make model``). The first controller and the changes found in its simulations were replaced whole.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - No dump unit fired in the measured step at any corner: the teaching step's search fell short, VOUT fell
       through UDS again, and that second capture closed the window with no table write.
     - high
     - Four modes. A strobe inside a window whose entry dumps nothing only clears the quantizer, and the window
       goes on to write its reward.
     - ``step`` prints ``dump_units`` of the measured step; controller cases ``teach`` and ``step_in_window``
   * - 12
     - After the release at tt and VIN 1.98 V, VOUT stayed near 1.88 V for 600 ns with two to four coarse units on.
     - high
     - Release mode: the code before the event at once, the main code held at 0 while the raw OVS is high, and
       the code halved if OVS comes back and holds once the drain has ended.
     - controller case ``release_restore``; ``learn`` prints ``release_overshoot_mv``; the model's learn sequence
   * - 13
     - Coarse episodes on a held UDS or OVS cycled between the thresholds: 86.6 mV and 10 LSB at tt, 589.7 mV and
       42 LSB at ff_hot, at 2 mA.
     - high
     - Idle moves an eighth of a fine LSB a clock with a proportional term of four eighths, and takes no coarse
       steps on a held detector. Two exceptions were found on the model (see the next table).
     - ``ripple`` and ``loop_stability`` rows; the model's ripple and light-load sequences; controller cases
       ``short_uds`` and ``idle_no_episode`` (a listed miss, see below)
   * - 14
     - The comparators tripped 6 mV early at tt and ss_cold and 14 mV early at ff_hot, so at ff_hot UDS sat inside
       the light-load ripple, and 19 of 200 mismatch samples left UDS high with VOUT at VREF.
     - high
     - The detector was redesigned for a systematic offset within 3 mV of its tap at every corner, with input
       pairs sized for the spread.
     - detector block runs at three corners; ``make thresholds`` (200 samples at tt, ss_cold and ff_hot);
       ``uds_threshold`` row
   * - 15
     - The controller was designed against 8-minute transistor runs, one corner at a time.
     - high
     - The loop model: the controller's RTL with a real-number plant whose parameters come from block runs of the
       schematic, run at three corners and both VIN ends in seconds.
     - ``make model``; the model's table in the results; ``tests/test_model.py``
   * - 16
     - The step bench took about 8 min and learn 17.4 min against budgets of 4 and 8.
     - medium
     - Shorter sequences: step 1.9 us, learn 3.7 us.
     - CPU times in the results
   * - 17
     - ``.ci/run`` did not install Icarus, which the controller's directed cases need.
     - medium
     - ``.ci/run`` installs from apt whatever it and the tests use that apt provides, and stops with a clear error
       for the tools of the machine image.
     - ``.ci/run`` with an empty HOME
   * - 18
     - A 0.5 to 1.0 mA step reads state 0; a quantizer re-armed with UDS still high strobed at once, read state 7
       and fired its entry into a 1 mA load.
     - high
     - The strobe one-shot fires only on a fresh rise of UDS with qclr low. State 0 opens a window with no dump
       and no table write.
     - controller cases ``state0_climb`` and ``state0_window`` (a listed miss, see below); the model's record
   * - 19
     - A single err sample refused about half of the real releases.
     - high
     - A regulating flag: err showed VOUT below VREF at one of the last eight falling edges and the synchronised
       OVS is low.
     - controller cases ``release_restore`` and ``release_unregulated``
   * - 20
     - The drain followed the synchronised OVS, 20 to 40 ns late, and pulled VOUT low enough to fire a spurious
       capture.
     - high
     - The drain follows the raw OVS through the combinational path.
     - controller case ``drain_raw_ovs``
   * - 21
     - A second step inside a window got no dump while qclr was held through the window.
     - medium
     - The quantizer is re-armed once ready has fallen. A strobe whose entry dumps ends the window with no write
       and is captured with the current code as the code before the event.
     - controller case ``step_in_window``; the logic bench's ``window_capture`` check and its random runs; the
       model's record (open on the pending list)
   * - 22
     - A load pulse that ended between the strobe and the capture let a release fire with the combinational dump
       still on. A neighbour filled at the full value gave a 0.5 to 2.5 mA step 0.6 mA too much.
     - high
     - A release needs ready low. Untrained neighbours take the learned value scaled by the ratio of their slopes;
       the model changed this for the neighbour above (see the next table).
     - controller cases ``short_pulse`` and ``teach``; the logic bench's ``short_pulse`` case

Changes made on the loop model
------------------------------

The controller's rules below were found on the loop model and go beyond or against the plan's Controller section.
Each is explained in the design failures. They change the architecture and wait for the same independent review as
the plan, which stands on the pending list (``controller_review``).

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Change
     - Covered by
   * - M1
     - On an integrating plant (VIN 1.98 V) a search that halves its step at each reversal swings as far as before.
     - high
     - From its second reversal on the search jumps to the mean of the last two reversal codes.
     - the model's step sequence at VIN 1.98 V
   * - M2
     - A UDS that rises while qclr is held never strobes (power-up).
     - high
     - A UDS held two clocks in idle with no strobe opens a state-0 window.
     - the model's light-load and step sequences; controller case ``idle_no_episode`` is a listed miss
   * - M3
     - A climb of one coarse unit a clock overshoots a slow droop several times over at VIN 1.98 V.
     - medium
     - The state-0 climb starts at one fine LSB, doubles up to a unit, and ends at least one fine LSB up.
     - controller case ``state0_climb``; ``state0_window`` is a listed miss
   * - M4
     - A code left above the load after a state-0 window has no way down but the eighth-LSB integral.
     - medium
     - An OVS held five clocks in idle with no load step behind it cuts the code by a quarter.
     - controller case ``held_ovs_cut``; the model's light-load sequence
   * - M5
     - An oversized dump took a window's own overshoot for a release and cycled without a table write.
     - high
     - For the first six clocks after a dump a held OVS speeds the search down; later it is a release. The
       neighbour above a learned state takes the learned value unscaled.
     - the model's step sequence at ff_hot, VIN 1.62 V; controller case ``teach``
   * - M6
     - The untrained window did not end before the next release, so nothing was learned.
     - high
     - An untrained window writes its reward at the first reversal at half a unit or finer; the search goes on.
     - ``learn`` (``table_updates``); controller case ``teach``
   * - M7
     - The drain in the window kept VOUT at the OVS threshold and the search ended 20 % high.
     - high
     - The drain acts only in idle after a captured load step, and in release.
     - the model's ripple sequence
   * - M8
     - A window after a dump wrote only at its end, and the learn bench's release closed it unwritten first.
     - high
     - Every window writes its reward at the first reversal at half a unit or finer, or else at its end.
     - controller case ``dumped_reward``; ``learn`` (``table_updates``)
   * - M9
     - A window release restored the pre-event code under the full load, and the state-0 climb was too slow.
     - high
     - A release met by UDS before its OVS has been quiet for two clocks restores the code from before it, and
       ends before a held OVS can halve the code.
     - controller case ``release_undo``; the logic bench's ``release_undo`` and ``release_uds_held_ovs`` checks;
       the model's step sequence at ss_cold, VIN 1.98 V
   * - M10
     - At 2 mA a slow droop read as state 1 dumped on top of a code already at the load; the held OVS then doubled
       the search step down past the pre-event code while the synchronised OVS lagged, VOUT collapsed and the same
       dump fired again, a cycle of 250 ns (schematic ripple run at tt).
     - high
     - A fast descent after a dump stops at the code from before the event, and a window whose descent has come back
       to that code ends unwritten.
     - controller case ``descent_floor``; ``ripple`` at tt on the schematic; the model's ripple sequence with the
       unit current and detector trips perturbed

Review of the second to fourth landings
---------------------------------------

The landings that built the loop model, the drawn pass array, the flow and the datasheet were read as a design
review: the six step waveforms of a clean-clone run, the netlists, the benches and measurement scripts, and two
prototype controllers on the loop model, with the real pass units and with units scaled to a fixed 0.20 mA. The
revised plan was then read by one reviewer who had no part in it. Findings 23 and 27 to 30 and 32 changed the analog
blocks and the benches, and are built. The controller findings (24 to 26, 31 and 33 to 38) go with the controller's
redesign on the model's battery, and their covers stand on the pending list until then.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 23
     - A pass unit carried 0.23 to 0.29 mA at VIN 1.62 V and 0.67 to 0.81 mA at 1.98 V, so the loop's gain moved
       3.5 times. At tt and VIN 1.98 V the measured step fired no dump and VOUT swung between 0.4 and 1.8 V.
     - high
     - The drivers pull a unit's gate to a low rail that a replica loop sets, so a unit carries about 0.18 mA at every
       corner and VIN.
     - ``unit`` and ``rail`` block runs at the six corner and VIN pairs (Results, Pass units); ``function`` and
       ``function_typical`` rows; the pass array's ``unit_current`` row
   * - 24
     - At ff_hot and VIN 1.98 V, OVS stayed high for 135 ns with 2.2 mA of main code on a 0.5 mA load and VOUT rose to
       1.85 V, because no rule applied to a held OVS outside a window.
     - high
     - A held OVS outside a window takes an eighth of the main code a clock.
     - pending (``controller_redesign``)
   * - 25
     - Cutting every main unit on the raw OVS at 3.5 mA let VOUT fall 86 to 115 mV through the OVS release and driver
       delay, and most later strobes read a false full-load step.
     - high
     - The combinational drain cuts only part of the code, and a strobe soon after a drain is cleared without a dump.
     - pending (``controller_redesign``)
   * - 26
     - The cosimulation and the model gave the controller 3.0 ns where the routed controller takes 6.9 ns on the event
       path and 13.8 ns to the clocked enables at the slow corner.
     - high
     - Each path's set_max_delay equals its bridge delay, the enables come straight from flops, the reward has a
       register stage, and a test compares the SDC, the harness and the model.
     - ``flow_setup_slack`` (missed, pending); pending (``honest_delays``)
   * - 27
     - The threshold bench ramped VOUT only 8 to 42 mV below VREF and took the first UDS rise anywhere, so a detector
       with its inputs swapped still read in the window.
     - high
     - VOUT is held at VREF, then ramped 60 mV below and 60 mV above; a sample counts only when UDS is low at VREF and
       rises once, inside the falling ramp, 0 to 50 mV below VREF.
     - ``uds_threshold`` row; fault ``detector_uds_swapped``; ``tests/test_measure.py`` (threshold cases)
   * - 28
     - The flash latches tripped 12 to 19 mV sigma about taps 6 mV apart, and their tail floated between strobes, so a
       strobe after a long idle tripped up to 31 mV from one 20 ns after the last.
     - high
     - Double-tail latches with a dynamic integrating preamplifier of at least 10 um2 a side, every internal node
       reset between strobes.
     - ``taps`` and ``taps_ramp`` benches in ``bench/taps.toml`` (after an idle and 20 ns after a strobe, run at
       three corners without mismatch); ``make taps`` with 20 samples a corner, not yet run on this latch (pending,
       ``quantizer_mismatch``); the step's ``tap_distance_mv``
   * - 29
     - The detector answered 1.77 ns past its trip at tt and 2.3 ns at ss_cold, so the ss_cold droop budget added up to
       151 mV.
     - medium
     - The first stage's swing is clamped near the second stage's switching level.
     - ``detector`` block runs at three corners and both VIN ends; ``droop`` row
   * - 30
     - A fine unit gave 0.105 to 0.126 of a coarse unit, and the model took exactly an eighth.
     - medium
     - Coarse and dump units are eight fingers of the fine device, and the model takes the measured fine current.
     - ``unit`` block runs (``fine_ma``); ``tests/test_model.py`` (a fine finger at a fifth of a unit)
   * - 31
     - The iq row sees only the analog blocks, and the flow's figure for the controller came from an assumed activity.
     - medium
     - The flow prints the controller's current with the logic bench's idle activity; the datasheet gives both and
       their sum.
     - pending (``power_goal``)
   * - 32
     - CI called pip on the system Python, which Debian refuses, had no patch, and found openroad missing only 45
       minutes in; the run was about 220 CPU minutes.
     - high
     - A virtual environment, patch from Debian's packages, the tools checked first, and a 150 CPU-minute budget.
     - ``.ci/run`` with an empty HOME on a clean clone; CPU budget pending (``cpu_budget``)
   * - 33
     - The step bench's settling reference overlapped the settling it measured, and its droop reference included the
       light-load ripple.
     - medium
     - 0.6 us after the step, settling to the mean from 150 ns on, VOUT at the step printed, a light-load ripple goal.
     - pending (``step_bench``)
   * - 34
     - The 500-event learning records ended with every entry near the largest step, because an oversized entry's
       overshoot was taken for a release.
     - high
     - Writes only at the first reversal at half a unit or finer, never from a window that a second strobe ended, and
       per-corner preloads from the records.
     - pending (``model``, ``controller_redesign``)
   * - 35
     - With a descent voiding a window's write, the untrained climb's overshoot past OVS voided every first write, so an
       empty table never learned.
     - high
     - Inside a window an OVS is a search input.
     - pending (``controller_redesign``)
   * - 36
     - Keeping a quarter of a 3.5 mA dump after the hand-over, and re-arming while ready was still high, pushed VOUT past
       OVS; one descent then left VOUT low for microseconds.
     - high
     - Keep at most E/16; release qclr only once ready is seen low; no descent inside a window.
     - pending (``controller_redesign``)
   * - 37
     - A UDS held with no strobe (load on from power-up, or a step during a descent) got only the eighth-LSB integral
       and took microseconds to reach the load.
     - high
     - A UDS held two synchronised clocks in idle with no strobe opens a state-0 window.
     - pending (``controller_redesign``)
   * - 38
     - About 54 flops clocked every cycle draw about 70 uA, against the 45 uA left by the analog budget.
     - medium
     - The unit enables and the table are clock-gated and change only when their value changes.
     - pending (``power_goal``)
   * - 39
     - The step bench stepped the load at one clock phase with the controller at 3.0 ns, so tt settling printed met
       and droop at ss, 85 C went unrun.
     - high
     - Steps at several clock phases with the routed controller's delays.
     - pending (``step_bench``)
