Gotsag datasheet
================

Gotsag is a 1.40 V digital low-dropout regulator for an always-on domain, built on SKY130 1.8 V devices. It holds
VOUT at VREF for loads of 0.5 to 3.5 mA from VIN of 1.62 to 1.98 V, with 200 pF of MIM capacitance on VOUT and a
50 MHz clock. A continuous-time undershoot detector catches a droop, a flash quantizer of seven double-tail latches
codes its slope into one of eight states, and the controller fires the dump pass units that its table holds for
that state, with no clock edge in the path. After each event the controller's search finds the code that the load
needs, and the table entry of the state is moved towards the difference, so that the next step of the same slope
recovers in one shot.

The figures below name the run that made them and whether they come from the loop model, the transistor-level
schematic, or the schematic with the pass array extracted from its layout. A figure that misses its limit is marked
so and stands on the pending list with its reason.

The figures and curves below are those of the earlier landing's whole sign-off run, made with inverter drivers
that pulled the pass gates to VSS, StrongARM flash latches and the clamped comparator. The present blocks' figures
are in the Results document; the datasheet is regenerated from a whole run once the controller is redesigned for
the fixed-current units.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Block
     - Contents
   * - gotsag_bias
     - beta-multiplier current reference with a start-up branch, 10 uA units for the detector, strobe and OVS feed
   * - gotsag_detector
     - UDS and OVS comparators, 25 mV below and above VREF
   * - gotsag_quantizer
     - res_high_po ladder from VREF, strobe one-shot, seven flash latches at 31 to 67 mV below VREF in 6 mV steps,
       ready detect, error latch on the falling clock edge
   * - gotsag_pass_array
     - 32 dump units, 24 coarse units and 8 fine units at one eighth, each a pfet_01v8 with its inverter driver;
       drawn and extracted
   * - gotsag_ctrl
     - controller RTL: bubble correction and state decode, table of eight entries with their dump vectors, capture,
       window search, reward, release and the sigma-delta main code

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vin, vss
     - supply
     - 1.62 to 1.98 V
   * - vout
     - output
     - 1.40 V, 0.5 to 3.5 mA, 200 pF on chip
   * - vref
     - input
     - 1.40 V from at most 100 ohm; the ladder and the OVS feed draw it within 5 uA
   * - clk
     - input
     - 50 MHz at VIN levels; its falling edge strobes the error latch
   * - rst_n
     - input
     - controller reset, asserted low; the table takes its preload
   * - uds, ovs
     - internal
     - detector decisions, high while VOUT is past its threshold
   * - q[6:0], ready, err, qclr
     - internal
     - flash code, its ready, the error latch and the flash clear, between the quantizer and the controller
   * - dump[31:0], coarse[23:0], fine[7:0]
     - internal
     - unit enables from the controller to the pass array, high turns a unit on

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
   * - VIN
     - 1.62 to 1.98 V
   * - Load
     - 0.5 to 3.5 mA; 0.5 mA is the least load that the regulator holds, below it VOUT rises towards the OVS
       threshold and the drain
   * - VREF
     - 1.40 V
   * - Clock
     - 50 MHz
   * - Corners judged
     - tt (27 C, VIN 1.80 V), ss_cold (ss, -20 C, 1.62 V, high passives), ff_hot (ff, 85 C, 1.98 V, low passives)

Performance
-----------

Whole sign-off run of ``.ci/run`` on a clean clone (see the Results document), transistor-level schematic with the
pass array extracted from its layout and the controller's RTL in the loop. VIN is the corner's own unless a row names
it. The step figures are taken after the bench has taught its table with one step from an empty table.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source
   * - Output error after the step, VIN 1.62 V
     - 25 mV
     - 8.4
     - 9.1
     - 16.9
     - schematic, extracted array
   * - Output error after the step, VIN 1.98 V
     - 25 mV
     - 120.5 (missed)
     - 5.2
     - 151.4 (missed)
     - schematic, extracted array
   * - Droop, 0.5 to 3.5 mA step in 1 ns, VIN 1.62 V
     - 150 mV (stretch 100)
     - 113.0
     - 120.5
     - 134.2
     - schematic, extracted array
   * - Settling to 25 mV, VIN 1.62 V
     - 150 ns (stretch 50)
     - 30.3
     - 49.4
     - 33.5
     - schematic, extracted array
   * - Learning, droop of the 8th event over the 1st
     - 0.6
     - 0.273
     -
     -
     - schematic, extracted array
   * - Ripple at 2 mA, peak to peak
     - 30 mV
     - 84.1 (missed)
     - 5.0
     - 18.8
     - schematic, extracted array
   * - Limit cycle of the main code at 2 mA
     - 4 fine LSB
     - 11 (missed)
     - 2
     - 2
     - schematic, extracted array
   * - Undershoot threshold within 25 mV of nominal, 200 mismatch samples
     - 0.99
     -
     - 1.00
     -
     - schematic
   * - Quiescent current at no load
     - 200 uA
     - 120.2, analog blocks alone (missed with the controller counted)
     -
     -
     - schematic, extracted array
   * - Bias start-up, VIN ramped in 10 us
     - 15 us
     - 7.21
     - 8.88
     - 5.78
     - schematic
   * - Model droop against transistor droop, VIN 1.62 V
     - 15 mV
     - 4.5
     -
     -
     - model and schematic
   * - Failed checks of the controller's logic bench
     - 0
     - 0
     -
     -
     - RTL with the model's plant
   * - Outputs unknown after reset
     - 0
     - 0
     -
     -
     - RTL in Icarus
   * - Setup slack of the routed controller at 50 MHz, slow and fast Liberty
     - 0 ns
     - -16.1 (missed)
     -
     -
     - routed gate netlist
   * - Hold slack of the routed controller
     - 0 ns
     - 0.105
     -
     -
     - routed gate netlist
   * - Routing and DRC violations of the routed controller
     - 0
     - 0
     -
     -
     - routed gate netlist

The controller's rows come from the same run, with no transistor corner. Its flow on sky130_fd_sc_hd at 50 MHz,
timed on the routed netlist with its extracted parasitics, routes with no violation and meets hold, but misses setup
by 16.1 ns at the slow corner, and its event path takes 6.9 ns against the 3.0 ns budget. The core is 148,016 um2.

Operation
---------

In steady operation the main code (coarse units and eight fine units, with an eighth-LSB sigma-delta on top) follows
the error latch, which samples VOUT against VREF at each falling clock edge. A load step pulls VOUT down at a slope
set by the step and the 200 pF. UDS trips 25 mV below VREF, a fixed delay later the flash latches sample VOUT against
their taps, and the state they read selects the dump vector that the table holds for it. The dump units turn on
within about 3 ns of the strobe, before any clock edge. The controller registers the state and the code before the
event at the first clock that sees ready, hands the dump over to the main code at the next, and opens a window in
which a search on the error latch refines the code. The change of code that the window finds is the reward: it
replaces the state's entry when the two differ by a unit or more, and moves it halfway otherwise; untrained
neighbouring states take it too. A rising OVS after a load step is read as the load's release, and the code from
before the event comes back.

At reset the table takes its preload, a parameter of the RTL. The transistor benches start from an empty table and
teach it with their own first step.

Curves
------

``make plots`` draws these from the whole sign-off run and ``make records``:

.. image:: step_corners.png

The measured step at VIN 1.62 V at each corner (schematic, extracted pass array).

.. image:: ripple_corners.png

The 2 mA load at each corner's own VIN. At tt an idle droop read as a load step keeps a cycle of about 200 ns going.

.. image:: learning_record.png

The loop model's learning record from an empty table, 500 steps at each corner and VIN end. The droop does not fall
with the step number, because the table does not converge (see Limitations).

.. image:: pass_array_layout.png

The pass array as drawn: 64 units on an 8 by 8 common-centroid grid with the fine units in the middle and a ring of
dummies, 38.4 by 90.5 um.

Noise
-----

An estimate from .noise, since ngspice has no periodic noise analysis: with four coarse units carrying 2 mA into
200 pF at tt, VIN 1.80 V, the output noise is 61.9 nV/rtHz at 1 kHz, 3.4 nV/rtHz at 1 MHz and 9.4 uV rms from 10 Hz to
100 MHz (``make noise``, schematic pass array). The clocked loop's idle ripple, given by the ripple rows, is far
larger.

Limitations
-----------

These stand on the pending list with their figures:

* At VIN 1.98 V the step bench's first step from an empty table does not settle, and the measured step misses the
  output error row at tt (120.5 mV) and ff_hot (151.4 mV). The array is nearly a current source there, and the
  window's search overshoots.
* At tt the 2 mA ripple is 84.1 mV and the code cycles over 11 fine LSBs: an idle droop just past the UDS trip is
  read as state 1 and dumps. The flash latches' trip points spread 12 to 19 mV (sigma) over mismatch against 6 mV
  between taps.
* The loop model's learning record does not converge, so no per-corner preload is compiled yet and the transistor
  benches teach themselves.
* The routed controller misses setup timing, its event path misses 3.0 ns, and at the assumed activity it draws far
  more than the plan's budget, so the quiescent current row is missed (see the Results document).
* Only the pass array is drawn.
