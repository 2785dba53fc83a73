Design failures
===============

Each entry is a failure met while the first cut was built, with its cause and the fix that was kept.

Undershoot lost at power-up
---------------------------

In the first whole-circuit run at tt, VOUT fell from 1.40 V to below 0.95 V within 200 ns and kept falling. The
main code started at zero, so VOUT dropped at 2.5 mV/ns and UDS rose about 10 ns into the run, while reset still
held qclr high. The strobe one-shot is triggered by the rising edge of UDS, so it never fired once qclr was
released, and the idle search alone moved the code by one eighth of a fine LSB a clock. The controller now takes
coarse steps up, one unit a clock, while the synchronised UDS stays high for more than two clocks with no window
open. This mirrors the step-down on a held OVS, and it also catches an undershoot that begins while qclr is
asserted after a hand-over.

Coarse search limit cycle
-------------------------

With the controller as first planned, the ripple bench at tt swung VOUT by 475 mV peak to peak at 2 mA and the main
code over 43 fine LSBs. Every coarse step (a whole unit a clock while a synchronised detector was held) went on for
the two or three clocks of synchroniser delay after VOUT had turned, and VOUT, a double integrator of the code through
200 pF, kept swinging through both detector thresholds. Halving the step at every reversal of err did not help: the
code at a reversal of a bang-bang loop on an integrating plant sits as far from the load's code as before, whatever
the step. The search was rebuilt on the mean of two reversal codes (see below). One intermediate version gave 19.7 mV
and 2 LSB at tt in a ripple run of its own; the committed controller gives 86.6 mV and 10 LSB at tt and 8.1 mV and
5 LSB at ss_cold in the clean-clone run, so the ripple and loop-stability rows stay open.

Fill of every untrained entry
-----------------------------

In the first load step at tt, the learned value of the 3 mA step was copied into every untrained entry, state 0
among them. The next slow droop at 0.5 mA (state 0, no flash tap crossed) then fired 12 dump units, drove VOUT to
1.58 V and started a cycle of coarse searches. Only the two untrained neighbours of the learned state are filled now,
and state 0 neither dumps nor learns: a slow droop is left to the fine search.

Search wind-up near VIN
-----------------------

At VIN 1.62 V the array has 220 mV of headroom, and an overshoot of 100 mV halves its current. After an overshoot the
code had to fall far below the load's before VOUT came back through VREF, so a search that waited for err to reverse
wound far past the load, and at the second reversal the window had timed out. The search now jumps, at the first
reversal of err, to the mean of the code it started from and the code at the reversal, and goes on in fine steps.
A held OVS after an accepted restore no longer starts a coarse search: the code sinks in fine steps while OVS is held
and returns to the restored code as soon as OVS falls.

Load step taught nothing (open)
-------------------------------

In the step runs the measured step fires no dump units at any corner. A run at tt with the quantizer and
controller signals saved showed why. The first step from the empty table was captured, and its coarse search
brought VOUT back, but the jump to the mean at the first reversal fell short of the load, VOUT fell through the UDS
threshold again, and the quantizer caught a new event in state 1. A capture inside an open window closes that
window with no table write, so the step's entry stayed empty. A slow droop (state 0) inside a window already only
clears the quantizer. Writing the old entry at any other capture inside a window, with the code found there, was
tried once and made the tt step at VIN 1.62 V worse (VOUT at 3.5 mA fell to 0.39 V), so it was not kept. The fault
stays open.

Whole-circuit transient too slow
--------------------------------

The first step bench ran at about 1 s of CPU for each nanosecond of simulated time, because a 50 ps print step
also set the largest time step. The decks now print at 1 ns and let the error control choose the step, and they
use the KLU solver. The controller's output cells were changed from buffers to inverters of the complemented
outputs, which removes 130 transistors from every whole-circuit run. Netlist expansion alone still takes about
36 s of every run.

StrongARM decisions wrong at 15 mV
----------------------------------

The first flash latch had a 2 um tail and a 2 um by 0.3 um input pair, and its two outputs drove gates of unequal
size. The internal nodes collapsed before the input pair had built an imbalance, and the latch decided wrongly with
15 mV of input. The tail was cut to 1 um, the pair was made 3 um by 0.2 um, and each output drives an identical
inverter. The latch then decides correctly from 3 mV, at the cost of a slower ready (0.45 ns at tt against the
0.3 ns budget, in block runs of the quantizer alone, schematic).

Detector speed against its threshold
------------------------------------

With balanced sizing the comparators took 1.2 to 1.3 ns past threshold at tt on a 15 mV/ns ramp, against a 1.0 ns
budget (block runs, schematic). The first-stage node was made lighter and the second-stage PMOS three times stronger than its pull-down,
which gives 0.96 ns at tt and 1.13 ns at ss_cold, but makes each comparator trip about 6 mV early at tt and ss_cold
and about 14 mV early at ff_hot (block runs of the detector alone, schematic). The UDS threshold stays inside its
25 mV window in all 200 mismatch samples of the threshold bench at ss_cold.

Controller library would not build
----------------------------------

vlnggen cannot pass a port of more than 32 bits, and a 65-bit output failed to compile. The wrapper splits its
output into three 22-bit ports, declared in node order so that the d_cosim output list still runs from the highest
dump bit down. Verilator also starts every register at zero, so the internal reset never saw a falling edge and the
gated table never loaded its preload. The library is built with ``--x-initial-edge``.
