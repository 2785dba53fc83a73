Results
=======

Every figure here comes from one run of ``signoff run signoff/gotsag.toml`` (the ``make test`` of a clean clone,
17.8 min on eight cores) on the transistor-level schematic, with estimated wire loads and the controller's RTL in
the loop through ngspice's d_cosim (a Verilator library built by ``make cosim``). No block is drawn yet, so no
figure comes from an extracted layout, and the model is not built yet. The tables were typed in from
``build/signoff/gotsag/spec/values.csv`` and the benches' own output of that run.

Rows
----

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
     - 142.3 / 405.8
     -
     -
     - missed
   * - function, step.vout_error_mv, VIN 1.62 / 1.98 V
     - 25 mV
     - 142.3 / 405.8
     - 633.5 / 155.1
     - 971.1 / 406.6
     - missed
   * - droop, step.droop_mv, VIN 1.62 V
     - 150 mV
     - 323.8
     - 1129.3
     - 1055.2
     - missed
   * - settling, step.settle_ns, VIN 1.62 V
     - 150 ns
     - no value
     - no value
     - no value
     - missed (VOUT outside the band at the end of the run)
   * - learning, learn.droop_ratio
     - 0.6
     - 0.364
     -
     -
     - met
   * - ripple, ripple.ripple_mv
     - 30 mV
     - 86.6
     - 8.1
     - 589.7
     - missed
   * - loop_stability, ripple.cycle_lsb
     - 4 LSB
     - 10
     - 5
     - 42
     - missed
   * - uds_threshold, threshold.uds_in_window, 200 samples
     - 0.99
     -
     - 1.00
     -
     - met
   * - iq, iq.iq_ua
     - 200 uA
     - 86.0
     -
     -
     - met
   * - bias_startup, startup.start_us
     - 15 us
     - 9.85
     - 14.25
     - 7.89
     - met

In the learn bench the eight droops were 1196, 774, 518, 436, 433, 438, 438 and 436 mV, with 7 table writes, and the worst
overshoot on release was 350 mV.

The 200 threshold samples at ss_cold put the UDS threshold at 21.1 mV below VREF on average, with a standard
deviation of 6.1 mV and a range of 3.3 to 37.0 mV. The detector trips early by design (see the design failures),
which moves the mean below the nominal 25 mV. The bias draws 22.0 uA at tt, 15.5 uA at ss_cold and 33.5 uA at
ff_hot, OVS feed included.

Load step in detail
-------------------

.. list-table::
   :header-rows: 1

   * - Run
     - VOUT at 0.5 mA
     - VOUT at 3.5 mA
     - light ripple
     - idle events
     - dump units
     - dump dropouts
   * - tt, 1.62 V
     - 1.542 V
     - 1.355 V
     - 187.5 mV
     - 1
     - 0
     - 1
   * - tt, 1.98 V
     - 1.806 V
     - 1.117 V
     - 225.9 mV
     - 0
     - 0
     - 1
   * - ss_cold, 1.62 V
     - 1.401 V
     - 0.766 V
     - 68.8 mV
     - 1
     - 0
     - 0
   * - ss_cold, 1.98 V
     - 1.501 V
     - 1.245 V
     - 311.9 mV
     - 3
     - 0
     - 1
   * - ff_hot, 1.62 V
     - 1.406 V
     - 0.429 V
     - 37.5 mV
     - 3
     - 0
     - 0
   * - ff_hot, 1.98 V
     - 1.807 V
     - 1.195 V
     - 275.7 mV
     - 0
     - 0
     - 1

The measured step fired no dump unit at any corner, so the table did not learn from the first step in the
transistor runs. A tt run with the controller's signals saved shows the cause: a second capture inside the first
step's reward window closes it with no table write (see the design failures). The load reached 0.51 to 0.52 mA and
3.09 to 3.52 mA. At VIN 1.98 V one coarse unit gives more than the 0.5 mA load, and the light-load output sits far
above VREF.

CPU time
--------

Wall times of the same run, with eight simulations sharing eight cores, so each is somewhat above its time on an
idle core. Netlist expansion takes about 36 s of every whole-circuit run.

.. list-table::
   :header-rows: 1

   * - Bench
     - Budget on one core
     - Measured
   * - step (each corner and VIN)
     - 4 min
     - 7.8 to 8.3 min
   * - learn
     - 8 min
     - 17.4 min
   * - ripple (each corner)
     - 3 min
     - 6.2 to 7.2 min
   * - iq
     - 2 min
     - 4.1 min
   * - startup (each corner)
     - 1 min
     - 0.3 to 0.4 min
   * - threshold (each sample)
     - 5 s
     - 5.2 to 10.9 s, 7.6 s on average
   * - whole run
     - 30 min for CI
     - 17.8 min
