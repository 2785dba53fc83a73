Results
=======

The figures come from three kinds of run, and each table names its own:

* the whole sign-off run, ``signoff run signoff/gotsag.toml -j 8`` on eight cores, of the controller and circuits
  committed as "Controller: windows after a dump write their reward at the first fine reversal, a release met by
  an undershoot is undone", on the transistor-level schematic with estimated wire loads and the controller's RTL in
  the loop through ngspice's d_cosim. Its spec check took 374 s;
* the loop model, ``make model``: the same RTL with a real-number plant whose parameters come from block runs of the
  schematic (``make params``, files in ``model/params``);
* the detector's spread runs, ``make thresholds``: 200 mismatch samples of the threshold bench at each corner.

No block is drawn yet, so no figure comes from an extracted layout. The tables were typed in from
``build/signoff/full/spec/values.csv``, the benches' own output of that run, and the model's printed table.

Rows, schematic
---------------

Whole sign-off run as above. VIN is the corner's own (1.80 V at tt, 1.62 V at ss_cold, 1.98 V at ff_hot) unless a
row names it.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Status
   * - function_typical, step.vout_error_mv, VIN 1.62 / 1.98 V
     - 25 mV
     - 8.6 / 26.7
     -
     -
     - missed at 1.98 V
   * - function, step.vout_error_mv, VIN 1.62 / 1.98 V
     - 25 mV
     - 8.6 / 26.7
     - 9.4 / 143.4
     - 22.2 / 151.7
     - missed at 1.98 V
   * - droop, step.droop_mv, VIN 1.62 V
     - 150 mV
     - 114.7
     - 123.3
     - 140.8
     - met
   * - settling, step.settle_ns, VIN 1.62 V
     - 150 ns
     - 30.7
     - 50.4
     - 32.9
     - met
   * - droop_stretch, VIN 1.62 V
     - 100 mV
     - 114.7
     - 123.3
     - 140.8
     - stretch, missed
   * - settling_stretch, VIN 1.62 V
     - 50 ns
     - 30.7
     - 50.4
     - 32.9
     - stretch, missed at ss_cold
   * - learning, learn.droop_ratio
     - 0.6
     - 0.132
     -
     -
     - met
   * - ripple, ripple.ripple_mv
     - 30 mV
     - 359.4
     - 13.9
     - 642.2
     - missed
   * - loop_stability, ripple.cycle_lsb
     - 4 LSB
     - 54
     - 5
     - 90
     - missed
   * - uds_threshold, threshold.uds_in_window, 200 samples
     - 0.99
     -
     - 1.00
     -
     - met
   * - iq, iq.iq_ua
     - 200 uA
     - 120.2
     -
     -
     - met
   * - bias_startup, startup.start_us
     - 15 us
     - 9.55
     - 14.09
     - 7.67
     - met

The rows model_agreement, logic_bench, reset_test and the three flow rows have no bench yet and stand on the
pending list.

Load step in detail, schematic
------------------------------

Same run. The light load is 0.5 mA, the heavy 3.5 mA; the table learns from the step at 0.5 us, the load falls at
0.9 us, and the figures are those of the step at 1.5 us.

.. list-table::
   :header-rows: 1

   * - Run
     - VOUT at 0.5 mA
     - VOUT at 3.5 mA
     - light ripple
     - dump units
     - dump dropouts
   * - tt, 1.62 V
     - 1.391 V
     - 1.399 V
     - 83.2 mV
     - 12
     - 1
   * - tt, 1.98 V
     - 1.423 V
     - 1.427 V
     - 83.2 mV
     - 0
     - 6
   * - ss_cold, 1.62 V
     - 1.391 V
     - 1.401 V
     - 64.7 mV
     - 13
     - 1
   * - ss_cold, 1.98 V
     - 1.395 V
     - 1.257 V
     - 21.7 mV
     - 5
     - 2
   * - ff_hot, 1.62 V
     - 1.422 V
     - 1.400 V
     - 157.3 mV
     - 10
     - 1
   * - ff_hot, 1.98 V
     - 1.552 V
     - 1.373 V
     - 339.3 mV
     - 4
     - 1

At VIN 1.62 V the learned dump fires at every corner and the hand-over to the main code settles within 51 ns. The
one dropout counted there is a 0.3 ns dip at the hand-over (see the design failures). At VIN 1.98 V the teaching step
does not settle, and the measured step fires no dump at tt and a short one at the other corners.

In the learn bench the eight droops were 1068, 594, 440, 139, 840, 471, 152 and 141 mV, with 2 table writes, and the
worst overshoot on a release was 371 mV. The bias draws 29.3 uA at tt, 23.9 uA at ss_cold and 38.0 uA at ff_hot in
the start-up bench.

Loop model
----------

``make model``, with ``model/params`` from block runs of the schematic. Figures at VIN 1.62 and 1.98 V; the last
row is the model at tt, VIN 1.80 V, the VIN of the tt ripple and learning rows. The record is 48 load events at
random times with a fixed seed; its figures are the worst droop of an event whose state was trained and the worst
error 300 ns after an event.

.. list-table::
   :header-rows: 1

   * - Corner, VIN
     - step droop (mV)
     - settle (ns)
     - error (mV)
     - learning ratio
     - ripple at 2 mA (mV)
     - record droop / error (mV)
   * - tt, 1.62 V
     - 117.5
     - 49.6
     - 4.0
     - 0.209
     - 9.8
     - 330 / 210
   * - tt, 1.98 V
     - 799.8
     - none
     - 53.2
     - 1.229
     - 549.6
     - 564 / 382
   * - ss_cold, 1.62 V
     - 144.0
     - 43.6
     - 3.5
     - 0.178
     - 5.6
     - 141 / 129
   * - ss_cold, 1.98 V
     - 500.8
     - none
     - 173.9
     - 0.397
     - 485.4
     - 480 / 468
   * - ff_hot, 1.62 V
     - 129.0
     - 32.3
     - 23.2
     - 1.186
     - 7.8
     - 203 / 116
   * - ff_hot, 1.98 V
     - 119.2
     - none
     - 71.1
     - 0.365
     - 240.2
     - 705 / 467
   * - tt, 1.80 V
     -
     -
     -
     - 0.134
     - 7.7
     -

Against the schematic: the step at VIN 1.62 V agrees within 3 mV of droop at tt (117.5 against 114.7 mV) and the
learn run at tt agrees in its ratio (0.134 against 0.132) and, through its first four events, in its waveform. The
ripple run at tt, 1.80 V, does not: the model settles at 7.7 mV and the schematic cycles at 359.4 mV (see the design
failures). At VIN 1.98 V both miss, by different figures.

Detector spread
---------------

``make thresholds``, 200 mismatch samples at each corner, trip points below VREF (UDS) and above it (OVS).

.. list-table::
   :header-rows: 1

   * - Detector, corner
     - Mean (mV)
     - Sigma (mV)
     - Min (mV)
     - Max (mV)
     - Outside 13 to 37 mV
   * - UDS, tt
     - 26.15
     - 2.77
     - 19.70
     - 36.14
     - 0
   * - UDS, ss_cold
     - 27.23
     - 3.07
     - 19.33
     - 38.53
     - 1
   * - UDS, ff_hot
     - 25.11
     - 2.61
     - 18.59
     - 34.10
     - 0
   * - OVS, tt
     - 26.22
     - 2.60
     - 18.76
     - 34.14
     - 0
   * - OVS, ss_cold
     - 27.01
     - 2.87
     - 18.79
     - 35.22
     - 0
   * - OVS, ff_hot
     - 24.63
     - 2.42
     - 17.56
     - 31.89
     - 0

CPU time
--------

Wall times in the whole sign-off run, with eight simulations sharing eight cores, so each is somewhat above its time
on an idle core. They are the times between the deck's writing and its log's last line.

.. list-table::
   :header-rows: 1

   * - Bench
     - Budget on one core
     - Measured
   * - step (each corner and VIN)
     - 4 min
     - 1.9 to 2.7 min
   * - learn
     - 8 min
     - 5.3 min
   * - ripple (each corner)
     - 3 min
     - 2.4 to 3.2 min
   * - iq
     - 2 min
     - 1.9 min
   * - startup (each corner)
     - 1 min
     - 0.1 min
   * - threshold (each sample)
     - 5 s
     - 2 to 4 s, 2.4 s on average
   * - spec check of the whole run
     - 30 min for CI
     - 6.2 min
