Results
=======

The figures come from these runs, and each table names its own:

* the whole sign-off run of ``.ci/run`` on a clean clone of the commit "Pending: rows and parts after the
  fixed-current units, the double-tail flash and the faster detector", on the transistor-level schematic with
  estimated wire loads, the pass array extracted from its layout (capacitance only), and the controller's RTL in the
  loop through ngspice's d_cosim. The step bench there also runs the threshold, unit and timing decks at its corner
  and VIN, and the loop model on the same step with the parameters they give;
* block runs of the pass unit, the rail, the flash and the detector at each corner and VIN (``signoff sim``, each
  table names its command);
* the pass array's own configuration, ``signoff run signoff/gotsag_pass_array.toml`` (DRC, LVS, extraction and its
  unit current row);
* the loop model, ``make model``: the same RTL with a real-number plant whose parameters come from block runs of the
  schematic (``make params``, files in ``model/params``), and its learning records, ``make records``;
* the crossings, ``make crossings``: each block's shortest bench at eight crossings of process, temperature, VIN and
  passives, on the schematic;
* the detector's spread runs, ``make thresholds``: 200 mismatch samples of the threshold bench at each corner;
* the output noise estimate, ``make noise``, on the schematic pass array.

The tables were copied from ``build/signoff/gotsag/spec/values.csv`` and the benches' own output of that run, and
from the printed tables of the other runs.

Rows
----

Whole sign-off run of ``.ci/run`` on a clean clone, schematic with the extracted pass array, the fixed-current
units, the double-tail flash and the faster detector, with the four-mode controller of the earlier landings in the
loop. VIN is the corner's own (1.80 V at tt, 1.62 V at ss_cold, 1.98 V at ff_hot) unless a row names it. "No value"
means the bench gave none: at ss_cold, VIN 1.62 V, VOUT had not settled by the end of the bench, and at ss_cold and
ff_hot, VIN 1.98 V, the step bench stopped with an error because no strobe followed the measured step within 100 ns
(VOUT stood near 1.1 V at the light load, so UDS was already high).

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
     - 1.8 / 222.2
     -
     -
     - missed at 1.98 V
   * - function, step.vout_error_mv, VIN 1.62 / 1.98 V
     - 25 mV
     - 1.8 / 222.2
     - 51.4 / no value
     - 5.0 / no value
     - missed
   * - droop, step.droop_mv, VIN 1.62 V
     - 150 mV
     - 126.3
     - 205.7
     - 119.9
     - missed at ss_cold; also fails at ss, 85 C, VIN 1.62 V with the routed controller's event-path delay
   * - settling, step.settle_ns, VIN 1.62 V
     - 150 ns
     - 131.6
     - no value
     - 38.2
     - missed at ss_cold; met at tt with the controller given 3.0 ns; with a slower event path, as the routed
       controller's, the step fails 150 ns at some phases of the clock (honest_delays)
   * - droop_stretch, VIN 1.62 V
     - 100 mV
     - 126.3
     - 205.7
     - 119.9
     - stretch, missed
   * - settling_stretch, VIN 1.62 V
     - 50 ns
     - 131.6
     - no value
     - 38.2
     - stretch, missed
   * - learning, learn.droop_ratio
     - 0.6
     - 0.387
     -
     -
     - met
   * - ripple, ripple.ripple_mv
     - 30 mV
     - 272.3
     - 2.7
     - 311.6
     - missed at tt and ff_hot
   * - loop_stability, ripple.cycle_lsb
     - 4 LSB
     - 117
     - 3
     - 111
     - missed at tt and ff_hot
   * - uds_threshold, threshold.uds_in_window, 200 samples
     - 0.99
     -
     - 0.995
     -
     - met
   * - iq, iq.iq_ua
     - 200 uA
     - 146.7 (analog blocks alone)
     -
     -
     - missed with the controller counted
   * - bias_startup, startup.start_us
     - 15 us
     - 7.52
     - 9.36
     - 6.01
     - met
   * - model_agreement, step.model_error_mv, VIN 1.62 V
     - 15 mV
     - 7.4
     - (66.3)
     - (8.3)
     - met (the row holds at tt)
   * - logic_bench, logic.failures
     - 0
     - 0
     -
     -
     - met
   * - reset_test, reset.unknown_outputs
     - 0
     - 0
     -
     -
     - met

The step bench prints model_error_mv at every corner and VIN; the row holds it at tt, VIN 1.62 V, and the figures in
parentheses are printed only. The three flow rows are in the controller's section below.

Load step in detail
-------------------

Same run. The light load is 0.5 mA, the heavy 3.5 mA; the table learns from the step at 0.5 us, the load falls at
0.9 us, and the figures are those of the step at 1.5 us. The sampled droop is VREF minus the sense line at the
strobe's rising edge, the state is the number of ladder taps it passes, and the tap distance is its distance from
the nearest tap.

.. list-table::
   :header-rows: 1

   * - Run
     - VOUT at 0.5 mA
     - VOUT at 3.5 mA
     - light ripple
     - dump units
     - dropouts
     - sampled droop, state, tap distance
   * - tt, 1.62 V
     - 1.402 V
     - 1.402 V
     - 103.1 mV
     - 15
     - 0
     - 61.4 mV, 6, 0.55 mV
   * - tt, 1.98 V
     - 1.394 V
     - 1.178 V
     - 40.3 mV
     - 9
     - 0
     - 55.9 mV, 5, 1.51 mV
   * - ss_cold, 1.62 V
     - 1.413 V
     - 1.349 V
     - 7.9 mV
     - 13
     - 0
     - 67.4 mV, 7, 0.95 mV
   * - ff_hot, 1.62 V
     - 1.399 V
     - 1.405 V
     - 120.5 mV
     - 16
     - 0
     - 52.9 mV, 4, 1.38 mV

The learned dump fires on the measured step at every run that strobes, and no dump unit is lost at the hand-over. At
tt and ff_hot, VIN 1.62 V, the main code takes the load over and settles in 132 and 38 ns. At ss_cold the 13-unit
dump falls after about 80 ns while the main code climbs one unit a clock from three coarse units, so VOUT droops
206 mV and has not settled by the end. At VIN 1.98 V the controller does not regulate the fixed-current units: at tt
the teaching step pulls VOUT down to 0.43 V and the measured step's main code is still climbing at the end of the
bench, and at ss_cold and ff_hot VOUT sinks to about 1.1 V at the light load before the measured step. The
controller, designed for units whose current grew 2.8 times from VIN 1.62 to 1.98 V, is redesigned on the model's
battery next.

In the learn bench the eight droops were 1194, 636, 796, 513, 389, 1450, 503 and 462 mV, with 4 table writes, and the
worst overshoot on a release was 368 mV. The 2 mA ripple at tt and ff_hot cycles through windows and releases, 272
and 312 mV peak to peak with 117 and 111 LSBs of code; at ss_cold it holds 2.7 mV and 3 LSBs. The bias draws 60.6 uA
at tt, 49.8 uA at ss_cold and 77.9 uA at ff_hot in the start-up bench, the replica loop included.

Loop model beside the transistors
---------------------------------

Same run. At each corner and VIN the step bench runs the threshold, unit and timing decks on the same netlists,
writes the loop model's parameters from them, and runs the model on the step bench's own load sequence from an
empty table.

.. list-table::
   :header-rows: 1

   * - Corner, VIN
     - Transistor droop (mV)
     - Model droop (mV)
     - model_error_mv
   * - tt, 1.62 V
     - 126.3
     - 133.8
     - 7.4
   * - tt, 1.98 V
     - 528.5
     - 388.9
     - 139.6
   * - ss_cold, 1.62 V
     - 205.7
     - 139.4
     - 66.3
   * - ff_hot, 1.62 V
     - 119.9
     - 111.6
     - 8.3

The model_agreement row, at tt and VIN 1.62 V, is met. At ss_cold the model's hand-over keeps the load where the
transistors' dump falls early, and at VIN 1.98 V, where the teaching step does not settle on either, the two part by
140 mV. The runs at ss_cold and ff_hot, VIN 1.98 V, stopped before the model ran (no strobe on the measured step).

Pass units at a fixed current
-----------------------------

Each driver pulls its unit's gate to a low rail, which a replica loop in the bias block sets so that a fine finger
with its drain at VREF carries VREF over 62 kohm of res_high_po. A coarse or dump unit is eight such 1u/0.15u fingers,
a fine unit one. Unit and fine figures from ``signoff sim signoff/gotsag.toml unit --corner C --at vdd=V``, the
loop and the rail's bump when the 32 dump units switch at once from ``signoff sim signoff/gotsag.toml rail --corner C
--at vdd=V``, the extracted unit from ``signoff sim signoff/gotsag_pass_array.toml pass_array --corner C --at vdd=V``;
schematic unless marked, VOUT held at 1.40 V. Recovery is the time for the rail to come back within 1 mV.

.. list-table::
   :header-rows: 1

   * - Corner, VIN
     - Unit (mA)
     - Fine finger (uA)
     - Fine ratio
     - Unit, extracted (mA)
     - Rail (V)
     - Loop gain, crossover
     - Phase margin
     - Bump, recovery
     - Driver delay (ns)
   * - tt, 1.62 V
     - 0.1783
     - 22.29
     - 0.125
     - 0.1780
     - 0.434
     - 35.9 dB, 445 kHz
     - 90.0 deg
     - 12.7 mV, 215 ns
     - 0.210
   * - tt, 1.98 V
     - 0.1807
     - 22.58
     - 0.125
     - 0.1806
     - 0.914
     - 50.0 dB, 2.54 MHz
     - 84.9 deg
     - 15.0 mV, 62 ns
     - 0.248
   * - ss_cold, 1.62 V
     - 0.1616
     - 20.20
     - 0.125
     - 0.1613
     - 0.332
     - 36.6 dB, 386 kHz
     - 90.0 deg
     - 12.4 mV, 285 ns
     - 0.249
   * - ss_cold, 1.98 V
     - 0.1644
     - 20.54
     - 0.125
     - 0.1643
     - 0.783
     - 50.2 dB, 1.93 MHz
     - 85.5 deg
     - 13.6 mV, 89 ns
     - 0.256
   * - ff_hot, 1.62 V
     - 0.2001
     - 25.01
     - 0.125
     - 0.1966
     - 0.531
     - 34.6 dB, 499 kHz
     - 90.2 deg
     - 13.4 mV, 204 ns
     - 0.185
   * - ff_hot, 1.98 V
     - 0.2022
     - 25.27
     - 0.125
     - 0.1992
     - 1.060
     - 48.9 dB, 3.24 MHz
     - 84.5 deg
     - 14.4 mV, 47 ns
     - 0.250

The six units lie within -10.8 and +11.6 % of their mean, 0.1812 mA, against the plan's 20 %, where the inverter
drivers gave 0.23 to 0.81 mA. The fine ratio is 0.125 at every pair by construction. At tt and VIN 1.80 V the unit
carries 0.1802 mA (0.1801 extracted) on a 0.704 V rail. The reference follows res_high_po's corners: at tt, VIN 1.62
V, it is 19.74, 22.46 and 26.33 uA with high, nominal and low passives (``signoff sim bench/crossings.toml unit
--corner C``), and over all the crossings the unit stays between 0.154 and 0.214 mA with the rail at 0.227 V or more.
The array's current with 56 units on, against VOUT (extracted, whole pass-array run):

.. list-table::
   :header-rows: 1

   * - VOUT
     - tt, 1.80 V
     - ss_cold, 1.62 V
     - ff_hot, 1.98 V
   * - 0 V
     - 20.6 mA
     - 22.4 mA
     - 22.1 mA
   * - 1.0 V
     - 13.2 mA
     - 14.7 mA
     - 14.3 mA
   * - 1.4 V
     - 10.1 mA
     - 9.0 mA
     - 11.2 mA
   * - 1.5 V
     - 8.9 mA
     - 5.6 mA
     - 10.3 mA

The reference and the replica loop draw about 31 uA at tt.

Pass array layout
-----------------

``layout/gotsag_pass_array.tcl`` (``make layout``) draws the array in Magic from the kit's device generators: an 8 by
8 grid of 7.6 by 8.0 um tiles, each holding an eight-finger unit (or a one-finger fine unit at the same row height, so
at the same distance from the well edges) and its driver, the fine units in the middle, a ring of dummies of the
same fingers, a metal-3 rail strap on every row joined by a spine in the left edge column, and straps for VIN and
VOUT. The cell is 65.6 by 80.0 um (5248 um2).

.. list-table::
   :header-rows: 1

   * - Check, ``signoff run signoff/gotsag_pass_array.toml``
     - Result
   * - DRC (Magic full rules, KLayout deck)
     - 0 errors
   * - LVS
     - match
   * - wiring capacitance
     - 1498 fF
   * - unit_current, pass_array.unit_ma (0.144 to 0.216 mA)
     - 0.1801 mA at tt, 0.1613 at ss_cold, 0.1992 at ff_hot, extracted

.. image:: pass_array_layout.png
   :width: 200

Flash trip points
-----------------

The flash latches are double-tail latches with an integrating first stage, whose inputs are sampled onto hold
capacitors as the strobe rises. ``bench/taps.sp`` (``signoff sim bench/taps.toml taps --corner C``) holds each level
of a 1 mV staircase from 21 to 77 mV below VREF for 1 us with no strobe, then strobes it twice 20 ns apart;
``bench/taps_ramp.sp`` reads VOUT at the strobe on ramps of 2.5 and 15 mV/ns. Trip minus tap at tt, VIN 1.80 V,
schematic, no mismatch, in mV (the staircase's figures are to within 0.5 mV):

.. list-table::
   :header-rows: 1

   * - Latch
     - Tap (mV)
     - Staircase, after 1 us idle
     - Staircase, 20 ns after a strobe
     - Ramp, 2.5 mV/ns
     - Ramp, 15 mV/ns
   * - 0
     - 30.96
     - +1.5
     - +1.5
     - +1.13
     - +3.53
   * - 1
     - 36.95
     - +1.6
     - +1.6
     - +1.15
     - +3.53
   * - 2
     - 42.94
     - +1.6
     - +1.6
     - +1.17
     - +3.53
   * - 3
     - 48.93
     - +0.6
     - +0.6
     - +1.18
     - +3.49
   * - 4
     - 54.92
     - +0.6
     - +0.6
     - +1.20
     - +3.42
   * - 5
     - 60.91
     - +0.6
     - +0.6
     - +1.22
     - +3.34
   * - 6
     - 66.91
     - +0.6
     - +0.6
     - +1.23
     - +3.35

A strobe after a long idle now trips exactly where one 20 ns after the last does (the StrongARM latches differed by
up to 31 mV). Kickback on a tap until ready is 0.48 mV, and the slowest ready in the staircase 1.03 ns after the
strobe, with no bubble. On the 15 mV/ns ramp the hold node lags VOUT by about 150 ps, so the latches read 3.5 mV late.
The input capacitance is 0.147 pF a latch between strobes, about 1.03 pF on the sense line for the seven. The tap
capacitors are six 30 by 30 um MIM cells each (10.8 pF), three on the OVS feed.

The same staircase at the other corners (``signoff sim bench/taps.toml taps --corner ss_cold,ff_hot``, schematic, no
mismatch) puts every latch 0.5 to 0.6 mV past its tap at ss_cold and 1.5 to 1.6 mV past at ff_hot, with equal trips
after an idle and 20 ns after a strobe, kickback 0.35 and 0.71 mV, no bubble, and the slowest ready 1.70 ns after
the strobe at ss_cold and 0.67 ns at ff_hot. The ramps were run at tt only.

Mismatch: a scratch deck of the seven latches on a ladder (tt, seeds 1 to 4, latches 0, 3 and 6) gave about 3.9 mV
of trip sigma against the plan's 2 mV; ``make taps``, 20 signoff samples a corner, has not run on this latch, because
one sample takes about 14 min and a ramp run 17 min on one core. Its summary for the StrongARM latches, 12 to 19 mV
of sigma, is in the design failures.

Timing of the quantizer at VIN 1.62 V (``signoff sim signoff/gotsag.toml timing --corner C --at vdd=1.62``,
schematic), in ns, with the StrongARM latches' figures in parentheses:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - strobe after UDS
     - 1.344 (1.170)
     - 2.172 (1.980)
     - 0.852
   * - ready after the strobe
     - 1.062 (0.568)
     - 1.098 (0.633)
     - 0.850
   * - clear after qclr
     - 0.822 (0.603)
     - 1.031 (0.781)
     - 0.682
   * - error latch
     - 0.472
     - 0.581
     - 0.395

Detector
--------

Each comparator draws 40 uA from four nbias units at tt. Delays on a 15 mV/ns ramp past the trip, the DC trips
below and above VREF, and each trip's offset from its tap, from ``signoff sim signoff/gotsag.toml detector --corner
C --at vdd=V``, schematic:

.. list-table::
   :header-rows: 1

   * - Corner, VIN
     - UDS / OVS delay (ns)
     - Release (ns)
     - Trip UDS / OVS (mV)
     - Offset UDS / OVS (mV)
     - Comparator (uA)
   * - tt, 1.62 V
     - 1.068 / 1.045
     - 1.28 / 1.22
     - 24.30 / 23.00
     - -0.67 / -0.69
     - 39.2
   * - tt, 1.98 V
     - 1.013 / 0.993
     - 1.26 / 1.21
     - 23.79 / 24.62
     - -1.18 / -1.19
     - 41.0
   * - ss_cold, 1.62 V
     - 1.328 / 1.304
     - 1.69 / 1.62
     - 22.75 / 22.75
     - -2.21 / -2.30
     - 27.9
   * - ss_cold, 1.98 V
     - 1.232 / 1.214
     - 1.66 / 1.60
     - 22.62 / 24.58
     - -2.35 / -2.41
     - 29.2
   * - ff_hot, 1.62 V
     - 0.822 / 0.801
     - 0.93 / 0.88
     - 27.12 / 24.42
     - +2.16 / +2.18
     - 62.8
   * - ff_hot, 1.98 V
     - 0.787 / 0.769
     - 0.90 / 0.90
     - 26.18 / 25.99
     - +1.22 / +1.17
     - 65.8

The delay at tt is 1.01 to 1.07 ns against the plan's 1.0 ns (was 1.77 ns), and 1.23 to 1.33 ns at ss_cold
against 1.5 ns (was 2.3 ns); every offset lies within 2.41 mV of its tap.

``make thresholds``, 200 fixed-seed mismatch samples of the threshold bench at each corner, schematic: VOUT held at
VREF, then ramped 60 mV below and 60 mV above, and a sample counts in the window only when UDS is low at VREF and
rises once, on the falling ramp, 0 to 50 mV below VREF.

.. list-table::
   :header-rows: 1

   * - Comparator, corner
     - Mean (mV)
     - Sigma (mV)
     - Min (mV)
     - Max (mV)
     - Outside 13 to 37 mV
     - In the window
   * - UDS, tt
     - 25.31
     - 5.29
     - 11.53
     - 40.14
     - 5
     - 200
   * - UDS, ss_cold
     - 24.55
     - 6.08
     - 8.50
     - 43.06
     - 11
     - 200
   * - UDS, ff_hot
     - 27.19
     - 4.76
     - 13.84
     - 39.05
     - 6
     - 200
   * - OVS, tt
     - 24.81
     - 5.04
     - 9.44
     - 37.47
     - 4
     -
   * - OVS, ss_cold
     - 23.77
     - 5.75
     - 5.95
     - 36.38
     - 5
     -
   * - OVS, ff_hot
     - 26.14
     - 4.59
     - 13.06
     - 39.50
     - 2
     -

The faster comparator's short lvt mirror raised the trip sigma from about 3 to 5 to 6 mV. With the UDS comparator's
inputs swapped (the planted fault ``detector_uds_swapped``, three samples at ss_cold on a patched copy), UDS was high
at VREF and rose on the rising ramp, and every sample counted out, though its trip value alone (18.0 to 31.9 mV)
would have read in the window.

Crossings
---------

This run was made on the earlier blocks (inverter drivers to VSS, StrongARM latches, the clamped comparator) and
has not been repeated on the present ones. ``make crossings``, schematic, one run of each block's shortest bench at
each crossing. Every bias start-up meets
its row; no detector trips at VREF.

.. list-table::
   :header-rows: 1

   * - Crossing (process, temp, VIN, passives)
     - start_us
     - unit_ma
     - UDS / OVS trip (mV)
     - UDS delay (ns)
     - flash latch 3 at -2, +2, +3, +4 mV
   * - ss, -20 C, 1.62 V, low
     - 8.86
     - 0.228
     - 25.1 / 25.9
     - 2.04
     - 1 0 0 0
   * - ss, 85 C, 1.62 V, high
     - 7.28
     - 0.237
     - 24.6 / 22.8
     - 2.12
     - 1 1 1 0
   * - ff, -20 C, 1.98 V, low
     - 7.04
     - 0.812
     - 24.2 / 25.4
     - 1.50
     - 1 1 1 1
   * - ff, 85 C, 1.62 V, low
     - 6.94
     - 0.293
     - 24.1 / 21.2
     - 1.57
     - 1 1 1 1
   * - tt, 27 C, 1.62 V, high
     - 7.94
     - 0.260
     - 24.4 / 22.8
     - 2.00
     - 1 1 1 0
   * - tt, 27 C, 1.62 V, low
     - 7.96
     - 0.260
     - 24.9 / 23.9
     - 1.70
     - 1 1 0 0
   * - tt, 27 C, 1.98 V, high
     - 6.60
     - 0.736
     - 23.9 / 24.3
     - 1.88
     - 1 1 1 1
   * - tt, 27 C, 1.98 V, low
     - 6.62
     - 0.736
     - 24.6 / 26.0
     - 1.56
     - 1 1 1 1

Flash latch 3 should read 1 at 2 mV below its tap and 0 above it. It does so only at ss with low passives and at
ss_cold; elsewhere it reads VOUT up to 4 mV low, which stands on the pending list with the taps.

Planted faults
--------------

Each fault is a patch in ``tests/faults`` whose first lines say that it is a deliberate test bug. The sign-off
command applies it to a copy of the project and reruns the check it names, which must fail there. In the whole
sign-off run the three faults of the regulator's configuration took 297 s together and the pass array's 4 s, and
each was caught.

.. list-table::
   :header-rows: 1

   * - Fault
     - Caught by
   * - the undershoot comparator's inputs swapped (``detector_uds_swapped``)
     - uds_threshold: 0.86 of 200 samples at ss_cold
   * - the coarse pass unit's schematic at twice its channel length (``pass_unit_double_length``), so that the unit
       bench from which the loop model takes its unit current no longer matches the drawn array
     - model_agreement: 471.6 mV at tt, VIN 1.62 V
   * - qclr asserted at the capture edge (``logic_qclr_at_capture``)
     - logic_bench: 702 failures
   * - one enable via left out of the pass array (``pass_array_open_enable``)
     - LVS of the pass array

The reset test's own fault, the registered dump left out of the reset (``ctrl_dump_reset_dropped``), is applied by
``tests/test_reset.py`` to a copy of the controller, where the reset test finds unknown output bits.

Loop model
----------

``make model``, with ``model/params`` from block runs of the schematic with the fixed-current units, the double-tail
flash and the faster detector (``make params``), and a fine unit at the fine finger's measured current. Figures at
VIN 1.62 and 1.98 V; the last row is the model at tt, VIN 1.80 V, the VIN of the tt ripple and learning rows. The
ripple sequence runs 3 us and judges the last microsecond, as the bench does. The record is 48 load events at random
times with a fixed seed; its figures are the worst droop of an event whose state was trained and the worst error
300 ns after an event.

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
     - 133.8
     - 230.4
     - 12.7
     - 0.098
     - 3.1
     - 226 / 54
   * - tt, 1.98 V
     - 388.9
     - none
     - 120.4
     - 0.329
     - 355.5
     - 534 / 477
   * - ss_cold, 1.62 V
     - 139.4
     - 228.5
     - 13.4
     - 0.128
     - 1.4
     - 409 / 134
   * - ss_cold, 1.98 V
     - 1157
     - none
     - 851.3
     - 0.380
     - 370.8
     - 359 / 544
   * - ff_hot, 1.62 V
     - 111.6
     - 112.2
     - 3.4
     - 0.149
     - 1.8
     - 221 / 51
   * - ff_hot, 1.98 V
     - 351.1
     - none
     - 81.3
     - 0.273
     - 304.6
     - 514 / 413
   * - tt, 1.80 V
     -
     -
     -
     - 0.196
     - 239.9
     -

With units at a fixed 0.18 mA the four-mode controller regulates at VIN 1.62 V (ripple 1.4 to 3.1 mV, 2 to 3 fine
LSBs of code cycle) but not at 1.98 V, where the 2 mA ripple is 305 to 371 mV with 109 to 134 LSBs of cycle and at tt,
VIN 1.80 V, 240 mV with 116. Its rules were tuned to units whose current grew 2.8 times from VIN 1.62 to 1.98 V; at
1.98 V a fixed-current unit still works near saturation and returns little of a droop's charge on its own, which the
controller's redesign must take on. Settling at VIN 1.62 V is 112 to 230 ns on the model against 38 to 131 ns on the
schematic where it settles.

Learning record
---------------

This record was made with the earlier blocks' parameters and has not been repeated. ``make records``: 500 steps up from the 0.5 mA light load to a level between 1.0 and 3.5 mA and back, each level
held 1.4 to 1.6 us, each edge at a random phase of the clock, on the loop model from an empty table. The table does
not converge to the steps that each state reads; the figures and the cause are in the design failures (Learning
record), and ``doc/learning_record.png`` shows the droop against the step number.

Controller benches
------------------

Same run, with no transistor corner. The logic bench (``tb/logic.py``) runs the controller with the loop model's
plant at tt, VIN 1.62 V, through six directed cases and two records of 300 random load events (seed 4049, one at
VIN 1.62 V and one at 1.98 V), with an empty and a trained preload. Its 32 checks work out each rule from the ports
and compare. It reports 0 failures; four checks fail and stay in as listed misses, with their reasons:
``window_length_plan`` (the plan's 16-clock window against the controller's 31), ``reward_neighbour_plan`` (the
neighbour above takes the learned value unscaled since M5), and ``state0_end`` and ``release_halve`` (see the design
failures, Controller against its design notes). The reset test (``bench/reset.py``, Icarus) checks 272 samples of
every output bit for each preload after two resets and finds no unknown bit.

The flow (``flow/run.py``, bench ``flow``) runs the stock OpenROAD flow on the controller with sky130_fd_sc_hd at
50 MHz, with the slow (ss, -40 C, 1.60 V) and fast (ff, 100 C, 1.95 V) Liberty, a 5 % derate, and a 3.0 ns
maximum delay from q, ready and ovs to the unit enables; each corner is timed in its own session on the routed
database with its extracted parasitics. Power uses the typical Liberty at 1.8 V with every data net at 0.1
transitions a clock, an assumption.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Slow
     - Fast
     - Status
   * - setup slack
     - 0 ns
     - -16.108
     - 0.978
     - missed at the slow corner
   * - hold slack
     - 0 ns
     - 0.414
     - 0.105
     - met
   * - event path, q, ready and ovs to the enables
     - 3.0 ns
     - 6.944
     -
     - missed (printed, no row)
   * - clocked enables after the clock
     - 3.0 ns in the cosimulation
     - 13.828
     -
     - missed (printed, no row)

Routing, DRC and antenna violations are 0, as are slew and capacitance violations. The core is 148,016 um2 with 9
clock gates, and the controller draws 2669 uW (1483 uA at 1.8 V) at the assumed activity. The worst setup path is
the reward's, from err through the window search, the target and the table update to the entries (see the design
failures).

Noise estimate
--------------

``make noise`` (``bench/noise.sp``, .noise at tt, VIN 1.80 V, schematic pass array with the bias block): eleven
coarse units carry a noiseless 2 mA sink into 200 pF. The output noise is 345 uV rms from 10 Hz to 100 MHz, 2706
nV/rtHz at 1 kHz, against 9.4 uV rms with the units' gates on VSS, because the replica finger's flicker noise rides on
the drivers' rail and moves every unit together. This is an estimate: ngspice has no periodic noise analysis, so the
clocked loop, whose limit cycle and idle ripple (the ripple rows) are far larger, is held at one code.

CPU time
--------

Wall times in the second whole sign-off run of ``.ci/run`` on a clean clone of the present blocks, whose row figures
equal the first's (124 min wall, 418 min of user CPU on eight cores), with up to eight simulations and the flow sharing
eight cores, so each is above its time on an idle core. They are the times from a run folder's first file to its last.
Each bench's time-out in ``signoff/gotsag.toml`` is at least three times its time here.

.. list-table::
   :header-rows: 1

   * - Bench
     - Budget on one core
     - Measured
   * - step (each corner and VIN), with its block decks and the loop model
     - 4 min
     - 16.9 to 19.0 min
   * - learn
     - 8 min
     - 21.9 min
   * - ripple (each corner), 3 us
     - 3 min
     - 16.7 to 20.2 min
   * - iq
     - 2 min
     - 9.4 min
   * - startup (each corner)
     - 1 min
     - 0.5 to 0.6 min
   * - threshold (each of 200 samples)
     - 10 s
     - 8 to 17 s
   * - logic, reset and flow
     - 15 min
     - 1.7, 0.0 and 79.2 min (flow on two cores)

Every whole-circuit deck spends about 50 s expanding the 512 fingers of the extracted pass array before it
simulates, and the double-tail flash needs finer steps at each strobe. The CPU budget is on the pending list.
