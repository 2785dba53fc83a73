Design failures
===============

Each entry is a failure met while the regulator was built, with its cause and the fix that was kept. Model figures
come from ``make model`` (``python3 model/run.py``). Where an entry names no parameter files they are those of
``model/params``, taken from block runs of the schematic by ``make params``; the development set, named where it was
used, is ``tests/cases/model_params``: a square-law unit table scaled to the unit currents of the plan and the plan's
delay budget, not block runs. Schematic figures name the ``signoff sim`` command that made them.

Corners
-------

Bias start-up released too early
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ss_cold the bias reached half its current 14.09 us after VIN began its 10 us ramp, only 6 % inside the row's
15 us. While VIN ramped, leakage left nbias near 0.5 V with the beta multiplier still off, and the start-up's 1u by
1u NMOS already outpulled its 1u by 40u pull-up there, so the kick ended before the multiplier ran and the bias
started 4 us after VIN was full. The pull-up is now 1u by 10u and the NMOS 1u by 4u, so the kick holds until nbias
reaches 0.56 to 0.65 V (DC sweep of the three devices at ss_cold, tt and ff_hot), below the running 0.84 to 0.90 V.
The bias starts at 8.88 us at ss_cold (``signoff sim signoff/gotsag.toml startup --corner ss_cold``), with the
same final current within 0.2 %.

Fixed-current pass units
------------------------

Driver too slow into the low rail
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Once the drivers pulled the pass gates to the replica's rail instead of VSS, a 0.84 um standard NMOS turned a unit on
in 0.43 ns at tt and 0.70 ns at ff_hot, VIN 1.98 V, because its source sits up to 1.06 V above its body and its gate
drive is only VIN less the rail. A 2.52 um standard NMOS still took 0.40 ns. The pull-down is now a 1.68 um lvt NMOS,
which turns a unit on in 0.18 to 0.26 ns at the six corner and VIN pairs (``signoff sim signoff/gotsag.toml unit
--corner C --at vdd=V``, schematic).

Rail bump from the dump gates
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With about 4 pF of decoupling the rail rose 122 mV when the 32 dump gates switched at once, which would have cut the
dump's current just when it is needed. The rail now has about 33 pF of PMOS capacitance to VIN, and the bump is 12 to
15 mV at every corner and VIN (``rail`` bench, schematic).

Slow replica loop at low VIN
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ss_cold and VIN 1.62 V the replica finger works in triode with 0.22 V across it, its transconductance is low, and
the loop crossed over at 97 kHz, so the rail took over 600 ns to recover from the dump's bump. The amplifier's output
stage now runs at four times its pair's current; the loop crosses over at 386 kHz with 90 degrees of phase margin and
recovers in 285 ns there (``rail`` bench at ss_cold, VIN 1.62 V).

Slow decks with the replica loop and the fingered array
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the bias block and its replica loop in a deck, many points of a DC sweep need gmin stepping. The rail bench's
DC loop break (1 GH and 1 F) also rang in the transient and stalled it at VIN 1.62 V, so the bench makes both small
with ``alter`` before its transient. The pass array's sweep of VOUT now runs in 50 mV steps, and the detector bench
sweeps coarsely and then finely around each trip. A whole-circuit deck now takes about 50 s more to expand its
netlist (512 pass fingers in the extracted array), which the benches' time-outs allow for.

Output noise through the rail (open)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The output noise estimate (``make noise``, .noise of the pass array with 11 units on and the bias block in the deck)
rose from 9.4 to 345 uV rms, 2706 nV per root hertz at 1 kHz. The replica finger's flicker noise rides on the rail and
moves every unit together, then the amplifier's input pair and output mirror. It is an estimate from .noise, far below
the ripple rows, and a filter on the rail or a larger replica finger would lower it.

Rail after a slow VIN ramp (open)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The rail's capacitor to VIN makes the rail follow VIN while it ramps, which holds every unit off, and the rail is
within 10 mV of its final value only 19.3 us after the start of a 10 us ramp at ss_cold (a start-up run of the bias
block). The bias itself starts at 7.31 us at tt and 9.01 us at ss_cold, within its row.

Detector
--------

First-stage clamp that did not clamp
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The comparator's first-stage clamp (a follower one NMOS VGS below the mirror node driving an lvt PMOS) was meant to
hold the first stage's output near the second stage's switching level. The lvt PMOS needs about 0.95 V of gate drive
with its body at VIN, so the first node still idled 0.23 V above the mirror at tt and 0.32 V at ss_cold, and in its
subthreshold tail the clamp halved the first stage's gain (15 to 8). Tightening it lowered the idle level from 1.27
to 1.19 V with no change in delay (1.39 to 1.41 ns). The delay came from each stage lagging the ramp through its node
capacitance, about 0.3 ns in the first stage and 0.3 to 0.6 ns in the second. The clamp was removed, and the pair
(8u/0.35u), the lvt mirror (2u/0.35u), the second stage (0.75u/0.35u against a 0.42u/0.35u pull-down) and the first
inverter (lvt) were resized. A regular PMOS mirror could not trip at ss_cold, 1.62 V, because the pair left
saturation, and a cascode on the pair gated by its own input left the pair in triode with 11 to 12 mV of trip sigma.

Detector delay at tt (open)
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The comparator answers 1.01 to 1.07 ns past its trip at tt against the plan's 1.0 ns, and 1.23 to 1.33 ns at
ss_cold against 1.5 ns (``signoff sim signoff/gotsag.toml detector --corner C --at vdd=V``, schematic). Attempts, each
at tt:

- the old clamp resized (follower 0.42u/2u at three times the current, the clamp device 0.42u or 2u by 0.35u):
  1.39 to 1.45 ns;
- a short lvt mirror with a matched second stage: 1.27 ns, then with a 8u/0.5u pair: 1.17 ns;
- a 0.42u/0.3u second-stage pull-down: 0.90 ns, but its offset drifted from -3.6 mV (ss_cold) to +6.5 mV (ff_hot);
- a 5.1u/0.3u pair: 0.98 ns with 8.6 mV of trip sigma at ss_cold, against 6.1 mV for the 8u/0.35u pair kept;
- a fifth tail unit (50 uA): 0.988 ns at VIN 1.62 V with the offset at -2.67 mV, for 10 uA more in each
  comparator, which the controller's share of the 200 uA would not then leave.

The 0.07 ns left costs about 1 mV of droop at 15 mV/ns, so the kept design trades it for the current budget, and
``detector_delay`` stays on the pending list with its figure.

Trip spread of the faster comparator (open)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The mirror must be lvt for the pair's headroom at ss_cold, and the kit's lvt PMOS mismatch constant is 10.9 mV um
against 5.9 for the regular device, so the short 2u/0.35u mirror that made the comparator fast raised the UDS trip
sigma from about 3 mV to 4.8 to 6.1 mV (``make thresholds``, 200 samples a corner), and 5 to 11 samples a corner now
fall outside the plan's 13 to 37 mV aim, though all 200 stay within the row's 0 to 50 mV. Pair sizes tried at tt,
VIN 1.62 V, against the sigma at ss_cold (40 samples each of a scratch deck, except the kept size): 5.1u/0.3u gave
0.98 ns and 8.6 mV, 8u/0.35u (kept) 1.07 ns and 6.1 mV (200 samples), 12u/0.35u 1.17 ns and 4.9 mV. A longer mirror
cost 0.25 ns. ``threshold_spread`` stays on the pending list with these figures.

Flash quantizer
---------------

StrongARM offsets against the tap spacing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first flash was sized for a correct decision from 3 mV without mismatch, with taps 6 mV apart. Its first
mismatch run (``make taps``, 20 samples at each corner, StrongARM latches) put each trip point 12 to 19 mV sigma
about its tap, because the regenerative pair's offset passed through a low-gain 3u/0.2u input pair, and its tail
floated between strobes, so a strobe after a long idle tripped up to 31 mV away from one 20 ns after the last. The
latches are now double-tail latches with an integrating first stage (20u/0.5u pair, 10 um2 a side) whose every node
is reset while the strobe is low.

First stage too fast to give gain
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With a 4 um tail the first stage's drains fell in about 50 ps, before the regenerative stage started, so the second
stage's own mismatch decided the trip (9 to 17 mV of spread). A 1 um tail lets the pair integrate for long enough;
a charge-limited tail (a reservoir capacitor) was tried and dropped, because the reset charge of the pair's source
filled most of the reservoir and the decision took 0.8 to 3.8 ns.

Gate charge through the sense line
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Seven 10 um2 pairs drew their gate charge through the core's 9 ohm sense line at the strobe, and every latch read
VOUT 8 to 15 mV too deep. A copy of the pair driven in antiphase cancelled the charge without mismatch, but under
mismatch the cancelled charge was a small difference of two large ones and gave shared errors of tens of mV. Each
input now passes a 10u/0.15u PMOS switch onto a 0.1 pF MIM hold capacitor, and the switches open as the strobe rises,
two gate delays before the first stage's tail turns on. Kickback on a tap is 0.48 mV at tt (``signoff sim
bench/taps.toml taps --corner tt``, schematic), and a strobe after a 1 us idle trips at the same level as one 20 ns
after the last.

Decisions wrong at the default tolerance
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ngspice's default relative tolerance (1e-3, about 1.4 mV on a 1.4 V node) and 1 to 5 ns maximum steps, the held
inputs of a latch decided wrongly in a single-strobe deck that decided correctly at 1e-4, so every flash figure taken
before the benches set ``reltol=1e-4`` was discarded. The taps decks now set it. The timing deck steps at 10 ps and
did not show the error.

Flash trip spread, fast ramp and ready (open)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At tt without mismatch the latches trip 0.6 to 1.6 mV past their taps on the staircase, 1.1 to 1.2 mV on a 2.5 mV/ns
ramp and 3.3 to 3.5 mV on a 15 mV/ns ramp, where the hold node lags VOUT by about 150 ps (``signoff sim
bench/taps.toml taps --corner tt`` and ``taps_ramp``). A scratch deck of the seven latches on a ladder with four
mismatch seeds gave about 3.9 mV of trip sigma against the 2 mV aimed at; ``make taps`` has not run its 20 samples a
corner on this latch, because a sample takes about 14 min on one core. Ready follows the strobe by 1.06 ns at tt and
1.10 ns at ss_cold against 0.6 ns, and the strobe now comes 1.34 ns after UDS at tt (1.17 ns before) because of the
switch gates on the strobe net (``signoff sim signoff/gotsag.toml timing --corner C --at vdd=1.62``). Attempts kept
in order: a 1 um tail (single-latch spread about 4.5 mV over six seeds), a larger regenerative pair (worse), the
charge-cancelling copy (tens of mV under mismatch) and the sampling front end. These stay on the pending list.

Loop model and the four-mode controller
---------------------------------------

Window search on an integrating plant
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The window search that halves its step at each reversal of err settled at VIN 1.62 V, where VOUT follows the code
within a clock at heavy load, but swung VOUT between 0.8 V and VIN at VIN 1.98 V. There the array is nearly a current
source and VOUT integrates the code error, and the codes at two successive crossings of VREF by a ramping code lie
symmetric about the load's code whatever the step, so halving the step lengthens each swing without shrinking it.
The search now jumps, from its second reversal on, to the mean of the last two reversal codes, which on an
integrating plant is the load's code and at VIN 1.62 V lies near it anyway, and halves its step as before.

Drain inside the window
~~~~~~~~~~~~~~~~~~~~~~~

With the drain (main code held at 0 while the raw OVS is high) enabled in the window, a search that overshot at
2 mA held VOUT at the OVS threshold, err alternated, and the search ended about 20 % above the load's code. The idle
loop then crossed OVS, the release restored a code that a state-0 capture had just overwritten, and the cycle
repeated (115 mV peak to peak at tt, VIN 1.62 V, on the development set). The drain acts only in idle after a
captured load step and in release, and the code restored on release is taken only at captures of states 1 to 7.

Stale detector flags after a jump
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The synchronised UDS and OVS, and the counts of clocks they have been held, lag VOUT by two to three clocks. After
any jump of the code a rule that read them saw the state before the jump: a state-0 window opened on a UDS that had
already fallen, and a release fired on an OVS left over from the search's own overshoot and restored the 0.5 mA code
under a 3.5 mA load. The missed-UDS rule reads the synchronised UDS itself as well as its count, and every rule on a
held detector waits for a hold-off after a jump of the code.

Power-up undershoot without a strobe
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the light load drawing current from power-up and the code at 0, UDS rises while reset still holds qclr high,
and the strobe one-shot, which needs a fresh rise of UDS with qclr low, never fires. A UDS that the synchroniser has
held for two clocks in idle with no strobe opens a state-0 window. This replaces the plan's rule that idle never
acts on a held detector; the directed case ``idle_no_episode`` that checks the plan's rule stays in as a listed
miss.

State-0 climb at VIN 1.98 V
~~~~~~~~~~~~~~~~~~~~~~~~~~~

A slow droop means a load change of less than about 0.6 mA, less than one coarse unit at VIN 1.98 V (0.74 mA at tt),
so a climb of one coarse unit a clock overshot by several units and left VOUT near 1.6 V. The state-0 climb starts
at one fine LSB and doubles up to a unit a clock while the synchronised UDS is high, then takes back the two steps of
synchroniser lag but ends at least one fine LSB above the code it started from, so that a short climb still makes
progress (without that floor a 2 mA load at ff_hot, VIN 1.98 V, cycled through state-0 windows at 135 mV peak to
peak on the development set). The directed case ``state0_window`` that checks the plan's one-unit climb stays in as a
listed miss.

Idle speed-up and light-load cycles
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A code left above the load after a state-0 window had no way down but the eighth-LSB integral, about 2 us for
100 eighths, while VOUT sat 150 to 230 mV high at VIN 1.98 V. Speeding the integral up after a few clocks without a
reversal, inside or outside the detectors' band, made the 0.5 mA load cycle between the thresholds at 260 to 620 mV
peak to peak, as the plan warned. Idle keeps its eighth-LSB integral, and an OVS held for five clocks in idle with no
load step behind it cuts the code by a quarter; a code left low is caught by the next undershoot.

Oversized dump and the release cycle
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

When the measured step read a state next to the taught one, its entry, filled from the neighbour and scaled up by the
ratio of slopes, was two units above the load. VOUT held OVS, the window took that for a load release and restored
the pre-event code under the full load, the droop strobed the same state and the same dump fired again, with no table
write to break the cycle (ff_hot, VIN 1.62 V, on the development set). A learned entry that is half a unit high
cycled the same way at VIN 1.98 V. A held OVS in the first six clocks of a window after a dump now speeds the search
down, later it is a release, and the neighbour above a learned state takes the learned value unscaled, since a dump
short of the load is caught up within a few clocks while one above it is not.

Teaching step swallowed at start-up
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the teaching step at 0.4 us, start-up had not settled at some corners: a state-0 capture or an open state-0
window held qclr, UDS was already high when the load stepped, and the step was never captured, so the measured step
found no entry. The step bench now settles the light load for 0.5 us before teaching (teach at 0.5 us, release at
0.9 us, measured step at 1.5 us, 1.9 us in all).

Detector trip points against the idle band
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first comparators got their speed from a second-stage PMOS three times stronger than its pull-down, so they
tripped 6 mV early at tt and ss_cold and 14 mV early at ff_hot. Their 4 um by 0.5 um pair and 1.2 um by 0.5 um loads
gave 5.3 mV of trip sigma, and at ff_hot 19 of 200 mismatch samples left UDS high with VOUT at VREF. The
second-stage PMOS now carries exactly the pull-down current at balance, which puts every trip point within 1.4 mV
of its tap at every corner and VIN end. The pair was widened to 16 um by 0.5 um, the loads made 6 um by 0.8 um and
the tail raised from 26 to 40 uA, for a trip sigma of 2.4 to 3.1 mV in the threshold bench. Most of the delay came
from the first-stage output, which rose to within 0.2 V of VIN while idle and had to fall about 0.45 V after the
trip. An LVT PMOS between the two first-stage nodes, gated one NMOS VGS below the mirror node, limits that rise to
0.1 to 0.25 V and carries no current at balance. The OVS tap ranged from 19 to 34 mV over the corners because its
feed copied the beta-multiplier current; the feed is now an NMOS VGS across res_high_po and holds the tap between
24.8 and 25.3 mV at the three corners. The delay past the trip point on a 15 mV/ns ramp is still 1.77 ns at tt and
2.3 to 2.4 ns at ss_cold, against 1.0 and 1.5 ns in the plan's budget, and one UDS sample of 200 at ss_cold trips
38.5 mV below VREF, 1.5 mV outside the 13 to 37 mV aimed at (block runs of the detector and the threshold bench,
schematic). Both stay open on the pending list.

Slow droops read above state 0
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the detector's 1.77 ns and the strobe's 1.17 ns at tt, a droop of 2.5 mV/ns (a 0.5 mA step) is about 33 mV
below VREF at the strobe, and the flash latches, kicked by their own strobe through the 9 ohm sense line, read VOUT
2 to 5 mV low (block runs of the quantizer, schematic). The power-up droop and other slow droops then read state 1
or 2 rather than 0, and a 3 mA step at 15 mV/ns saturates the flash at state 7. In the transistor step run at tt the
power-up droop was captured as state 2 and its untrained window overshot to 1.55 V. The benches now apply the light
load from power-up, while reset still holds qclr, so that the missed-UDS path starts the regulator, and the model's
clock and reset follow the harness, whose buffered reset rises before its first clock edge. The taps against the
detector's delay stay open on the pending list.

A later try moved every flash tap half a step (3 mV) deeper, with 300 ohm of ten ladder units in parallel between
the UDS tap and tap0. At tt the measured step's sample moved from 0.95 to 1.77 mV from the nearest tap and the error
at VIN 1.98 V from 120.5 to 84.6 mV, but the 2 mA ripple at tt went from 84.1 to 174.0 mV (``signoff sim`` of step
and ripple at tt). Replayed into the RTL, that ripple run showed a different cycle: the idle code sat a few eighths
below the load, VOUT drifted down to the UDS trip, and every window that followed, a state-0 climb or a state-1 dump
brought back down by its fast descent, ended at the code from before it, so the idle integral never caught up. With
one run of each figure and a loop this sensitive, the shift was not kept.

Teaching step at VIN 1.98 V (open)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first step from an empty table droops VOUT to 0.2 to 0.6 V before its window moves the code: the strobe reaches
the controller through the two-flop synchroniser, the capture and the window's start take a clock each, and the
first climb step comes a clock later, about 100 ns after the strobe in all. At VIN 1.98 V a coarse unit gives
0.74 mA at tt and the array is nearly a current source, so VOUT moves by about 74 mV a clock for each unit of code
error, and with three clocks of delay in the loop every search step of half a unit or more swings VOUT across both
detector thresholds. The teaching window overshoots to 1.8 V, the light load after it is held by the drain at the
OVS threshold, and the measured step fires no dump. At tt, VIN 1.98 V, the step on the schematic
(``signoff sim signoff/gotsag.toml step --corner tt --at vdd=1.62,1.98``) drooped 1205 mV and ended 26.7 mV from
VREF, with no dump unit; the model gives 53.2 mV. Three changes were tried on the model at the six corner and VIN
pairs, and none was kept:

1. A fresh OVS in idle cuts the code by a fine LSB at once: tt, 1.98 V, 108 mV (53 mV before), and at ff_hot,
   1.62 V, the measured step lost its dump (488 mV).
2. The climb of a state with no dump starts at the capture edge, a clock earlier: tt, 1.98 V, 199 mV, and the
   learning ratio at tt, 1.62 V, rose from 0.54 to 0.65.
3. The climb starts at the capture edge and adds its first step again at the hand-over: tt, 1.98 V, 78 mV with a
   4-unit dump, but ss_cold, 1.98 V, 140 mV, ff_hot, 1.98 V, 694 mV of droop, and learning 0.81 at tt, 1.62 V.

The search needs a step that follows the plant's gain at each VIN end, or a VIN-dependent start, which the plan's
table of units does not give. Three more changes were tried on the model in a later round, again at the six corner
and VIN pairs, and none was kept:

4. At the window's first reversal the code jumps to its mean since the droop began, which on an integrating plant
   is the load's code by charge balance. At VIN 1.62 V the unit gives up to three times its current near 0.4 V, so
   the mean lies far below the load: the measured step lost its dump at ss_cold and ff_hot (147 and 319 mV), and at
   tt, 1.98 V, the error rose to 125 mV.
5. Steps that follow the plant's gain through the learned entry: after a dump the search's first step, and the
   step of a renewed climb, are one 64th of the dump (one to eight eighths of a unit) instead of a unit, every
   untrained entry above a taught state takes its value, and the reversal is not lost during the hold-off. The
   measured step at ss_cold, 1.98 V, went from 173.9 to 3.4 mV, but at tt it stayed at 30 to 45 mV and at ff_hot
   at 60 mV. With a preload of the ideal entries at each corner the same rules gave 1.9 to 24 mV at VIN 1.98 V, and
   one more change (the window's release asking for the synchronised OVS as well as its held count, which lags it by
   a clock) moved tt, 1.98 V, from 11 to 127 mV. A loop whose figure moves that far with one such rule is not
   designed, so none was kept.
6. Telling a load release from the search's own overshoot: an OVS that follows two quiet clocks, an OVS that rises
   within three clocks of an err showing VOUT low, an OVS that does not follow a rise of the code, and a release
   that puts the pre-release code back while the raw UDS is high. The first three missed the real release at VIN
   1.62 V (error 90 to 104 mV at the three corners) or after the teaching step at 1.98 V (VOUT near 1.9 V for
   300 ns, 327 mV at tt), and the last cycled at 2 mA (1205 mV peak to peak at tt, 1.80 V).

At VIN 1.98 V the search's overshoot and a load release look alike to the OVS comparator and err alone: both hold
VOUT above the OVS threshold with the code steady or falling. The plan's sensors do not give the loop's gain or the
direction of VOUT, and the figure at 1.98 V depends on the order in which the window, the release and the next
strobe happen to meet. A gain that the controller takes from its first learned entry, or a range bit from a VIN
comparator, would let the search's steps and the release rule follow the plant; that is a change of the plan. The
row stays open on the pending list.

Table refined only at a window's end
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the learn bench the load falls 0.2 us after each step, while a window lasts up to 31 clocks (620 ns). A window
after a dump wrote its reward only at its end, so the release closed every such window unwritten: one table write in
eight events, and a learning ratio of 0.603 at tt on the schematic (``signoff sim signoff/gotsag.toml learn --corner
tt``) against 0.6. Every window now writes at its first reversal at half a unit or finer, as the untrained windows
already did. With the release undo below, the learning ratio is 0.134 on the model and 0.132 on the schematic
(2 table writes, same command), and the directed case ``dumped_reward`` checks the write before a release.

Release restored under the full load
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A learned dump half a unit above the load held OVS past the window's first six clocks, the window took it for a
load release and restored the pre-event code under 3.5 mA. VOUT fell to 0.1 V and the state-0 climb, a fine LSB
doubling to a unit a clock, took 150 ns to catch it (ss_cold, VIN 1.98 V, on the model). A release whose OVS has not
been quiet for two clocks when UDS comes back was a wrong guess: the code from before the release comes back at
once. The directed case ``release_undo`` checks it. The step at ss_cold, 1.98 V, on the model went from 695 to
174 mV with it; it still misses.

Release inside an unsettled window (open)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A window that began without a dump is still searching when the learn bench releases the load. Its step is still
above half a unit and it has written no reward, so the release rule does not apply, and the search walks the code
down at two units a clock while VOUT sits near 1.6 V for 140 to 200 ns. In untrained windows the teaching step's own
overshoot held OVS for 4 to 9 clocks and a release for 10 to 13 (model, the six corner and VIN pairs), so a rule on
the held OVS tells them apart only when the walk-down is nearly over. Two rules were tried on the model and broke the
teaching step (a doubling step down on a held OVS: tt, 1.62 V, droop 131 to 1311 mV; holding the code at its
pre-event value while OVS is high: 131 to 1232 mV). This stays open.

Light load held at the OVS threshold (open)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At VIN 1.98 V the code left after a window is often above the 0.5 mA load, and the drain, which holds the main code
at 0 while the raw OVS is high, then regulates VOUT at the OVS threshold, 25 mV above VREF, while the eighth-LSB
integral takes microseconds to bring the code down (light-load mean 1.423 V at tt on the schematic, same step run).
In the model a 2 mA load at 1.98 V cycles through windows at 549.6 mV peak to peak at tt and 240.2 mV at ff_hot.
This stays open.

Ripple bench judged the start-up
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ripple bench held 2 mA from power-up for 2 us and judged its last microsecond, but the start-up windows and
releases at 2 mA last up to 2 us. On the model, with the unit current scaled by 0.94 to 1.06, the 2 us runs gave up
to 415 mV peak to peak at ff_hot and 172 mV at tt, VIN 1.80 V, while the same runs carried on to 3 us settled to 3 to
15 mV and 2 to 3 fine LSBs at all three ripple corners. The bench now runs 3 us and judges the last microsecond, at
about 1.5 times the CPU time.

Descent past the pre-event code
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

On the schematic at tt, VIN 1.80 V, 2 mA, VOUT kept cycling between 1.33 and 1.50 V every 250 ns (172 mV in the 3 us
ripple run, ``signoff sim signoff/gotsag.toml ripple --corner tt``). The model makes the same cycle with the unit
current 8 % higher or the OVS trip 3 mV closer, and its trace of the controller's modes shows how: a slow droop read
as state 1 fired a dump on top of a code that already matched the load, the held OVS then doubled the window's step
down while the synchronised OVS stayed high for two more clocks, and the code fell far below the load. VOUT
collapsed, the window took the stale OVS for a release, and the next strobe fired the same dump. A fast descent
after a dump now stops at the code from before the event, and a window whose descent comes back to that code ends
unwritten (the directed case ``descent_floor``). With the stop alone the schematic run gave 214 mV, and its
controller inputs, replayed into the RTL in Icarus, showed the window sitting at that code with OVS held until its
31 clocks ran out. With both, the same run gave 84 mV and 11 fine LSBs. The replay of that run shows the rest of
the cycle: an idle droop just past the UDS trip is read as state 1 and fires a 1.25-unit dump, which the model does
not do because it takes its flash taps from the ladder, while the latches read VOUT 2 to 5 mV low (see Slow droops
read above state 0). The ripple at tt stays open.

Carry glitches counted as code
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ss_cold the 2 mA ripple run settled to 5.0 mV with the main code between 71 and 73 fine LSBs, yet the bench
printed a code cycle of 5 LSBs, over the row's 4. The code is read back as the sum of the unit enables, and at every
carry between the coarse and the fine units that sum passes through other values for a fraction of a nanosecond (74
and 75, 22 samples in 5000). The measure now counts only values held for a nanosecond or more, and the same run
(``signoff sim signoff/gotsag.toml ripple --corner ss_cold``) gives 2 LSBs; tt, which really cycles, gives 48
rather than 51 on its own run.

Hand-over edges
~~~~~~~~~~~~~~~

In the step run at tt, VIN 1.62 V, the 12 dump enables fell within 0.3 ns at the hand-over while the 11 new coarse
enables rose over 0.6 ns, so the sum of enables dipped by 4.7 units for about 0.3 ns, and the step bench counted
that as one dump dropout. VOUT moved by less than 1 mV. The controller's output cells were buf_1, whose rise into a
unit's enable is 2.6 times slower than its fall and crosses half the supply 60 ps later. They are now clkbuf_2, whose
two edges cross half the supply within 10 ps of each other (a kit-cell run into one pass unit and 12 fF at tt,
VIN 1.62 V). The dropout measure also counted search steps and that sub-nanosecond dip. It now counts a fall of the
dump by two units or more that the main code has not taken over 1 ns later, with fine units at an eighth. The step
at tt (``signoff sim signoff/gotsag.toml step --corner tt --at vdd=1.62,1.98``) then gives 0 dropouts at both VIN
ends, and the function figure at VIN 1.62 V went from 8.6 to 5.3 mV.

Random record (open)
~~~~~~~~~~~~~~~~~~~~

In the model's record of 48 load events the worst droop of an event whose entry was trained is 141 to 705 mV and the
worst error 300 ns after an event is 116 to 468 mV over the corners and VIN ends (``make model``). Steps that arrive
while a window or a release is open, windows trained to less than half a unit by a load that fell inside them,
restores under a new load, and slope quantisation (state 1, 4 units, used for a 1.6 mA step) are the main causes.
This stays open.

Learning record (open)
~~~~~~~~~~~~~~~~~~~~~~

The learning record (``make records``) steps the loop model 500 times from the 0.5 mA light load to a level between
1.0 and 3.5 mA and back, each level held 1.4 to 1.6 us and each edge at a random phase of the clock (seed 20262),
from an empty table. The table should end near the median step of the steps read as each state, which rises
evenly with the state (21 to 91 fine LSBs at tt, VIN 1.62 V, and 8 to 31 at 1.98 V). It does not:

.. list-table::
   :header-rows: 1

   * - Corner, VIN
     - Median droop, first and last 50 steps (mV)
     - Steps settled, last 50
     - Learned table, states 1 to 7 (fine LSBs)
     - Median step of each state (fine LSBs)
   * - tt, 1.62 V
     - 89.9, 77.0
     - 23
     - 95 - 98 92 91 85 108
     - 21 31 44 56 69 82 91
   * - tt, 1.98 V
     - 94.1, 81.2
     - 8
     - 58 52 40 44 44 44 44
     - 8 11 16 21 26 31 30
   * - ss_cold, 1.62 V
     - 146.1, 104.4
     - 17
     - 69 95 101 118 80 87 128
     - 34 26 36 45 54 64 86
   * - ss_cold, 1.98 V
     - 165.3, 161.3
     - 11
     - 52 58 - 52 52 46 52
     - 8 9 8 11 16 19 29
   * - ff_hot, 1.62 V
     - 88.8, 65.6
     - 23
     - 69 68 83 74 75 - -
     - 23 39 53 69 80 - -
   * - ff_hot, 1.98 V
     - 87.5, 87.1
     - 8
     - 40 47 43 43 44 44 -
     - 9 14 20 25 29 29 -

Each table write measures its step well: at tt, VIN 1.62 V, the 106 writes lie within a few fine LSBs of the step
that caused them. But only 106 of the 500 steps wrote at all, and 377 strobed three times or more without a write.
An entry above its step overshoots, the window takes the held OVS for a load release and restores the code from
before the event under the full load, and the droop that follows strobes again with the same dump. A later strobe
of such a cycle reads a lower state and writes the whole step into it, so by the end of the record every entry sits
near the largest step's value. Three changes were tried on the model, with the record and the bench sequences at the
six corner and VIN pairs, and none was kept:

1. A strobe that arrives while a window's release is still open shows that the load had not fallen, and the entry
   that overshot is halved. At VIN 1.62 V the steps settled in the last 50 rose to 36 to 44 and the strobes of a
   60-step record fell from between 277 and 426 to between 162 and 246, but at 1.98 V the entries fell to a few fine
   LSBs, 1 to 7 of the last 50 steps settled, and the learn bench's ratio at tt, 1.80 V, rose from 0.2 to 0.4.
2. As 1, with the fast descent after a dump moving at most an eighth of the dump a clock: settled 41 to 46 of 50 at
   1.62 V with the upper entries within a few LSBs of the medians, but 7 to 19 of 50 at 1.98 V, where the tables
   ended at 2 to 49 fine LSBs, and a learning ratio of 0.5.
3. As 2, with a climb after a dump moving at most a quarter of the dump a clock, so that the search follows the
   plant's gain through the dumped entry: 45 to 46 of 50 settled at 1.62 V, 12 to 18 of 50 at 1.98 V, and the same
   learning ratio of 0.5.

Even the medians themselves, preloaded at tt, VIN 1.98 V, did not hold: a 30-step record strobed 257 times, and the
step bench ended 73.8 mV from VREF. There an idle droop at the light load captured a state-0 event just before a
step, the quantizer was not yet armed again when the step's UDS rose, and the state-0 climb that the missed UDS
opened let VOUT fall to 0.1 V. The transistor benches therefore still teach themselves from an empty table, and the
record's table is not used as a preload. This stays open.

Controller against its design notes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The logic bench found three places where the controller did not follow its own design notes. A UDS that rose in a
release while the OVS was still held was met by a halving of the code, because the halving was tested before the
release's end, and the undo of the release never came; the end is now tested first, which left the step, learn,
ripple, light-load and 48-event record figures of the loop model unchanged at the six corner and VIN pairs (the
learning record's table above is with it). The other two
were tried and not kept. A state-0 window that ends one fine LSB above the code before it, as the notes say, raised
the teaching step's droop at ss_cold, VIN 1.62 V, from 144.0 to 151.3 mV on the model. Clearing the drain flag on a
release from a window, so that a held OVS halves the code only after the drain has ended, raised the teaching step's
error at tt, VIN 1.62 V, from 4.0 to 29.4 mV. Both stay in the logic bench as listed misses.

Controller flow
---------------

Delay cells as port buffers
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The stock port buffering placed clkdlybuf4s15_1 cells on the inputs and outputs, and the resizer keeps a buffer's
footprint, so they stayed on the event path, 7.63 ns at the slow corner. The flow now buffers the ports with
sky130_fd_sc_hd__buf_4, which gave 6.93 ns.

Propagated power activity
~~~~~~~~~~~~~~~~~~~~~~~~~

Propagating a switching activity from the inputs through the adders and the neighbour scaling's divider gave 0.52 W
for the controller. The power report now gives every data net 0.1 transitions a clock, with the gated clocks
following their enables, an assumption rather than a simulated activity.

Flow run time
~~~~~~~~~~~~~

With the stock repair of every endpoint's negative slack at 40 % utilisation the flow took 39.5 min on two cores,
and the repair, which could not close a path 40 ns long, grew the cells from 53,000 to 79,000 um2. Repairing the
worst 5 % of endpoints at 30 % utilisation and a placement density of 0.5 gave 30.7 min.

Controller timing and power (open)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The routed controller missed setup by 41.6 ns at the slow corner (ss, -40 C, 1.60 V Liberty with a 5 % derate) and
5.1 ns at the fast one (``signoff sim signoff/gotsag.toml flow``). The worst path ran from err through the window
search, the reward's target and the table update to the entries, about 180 cell levels, and the neighbour scaling
divided by the event's state through a ripple divider. The divisor is now a constant of each neighbour, which gives
the same result, and the flow in the whole sign-off run then missed setup by 16.1 ns at the slow corner and met it
at the fast one, so the reward still needs a register stage. The event path takes 6.9 ns from ready and ovs,
through the drain and the sigma-delta adder, to the enables, against its 3.0 ns, and the clocked enables settle
13.8 ns after the clock where the cosimulation's bridges assume 3.0 ns. At the assumed activity the controller draws
1483 uA at 1.8 V against the 70 uA that the plan gives it. These stay open.

First cut
---------

Coarse search limit cycle
~~~~~~~~~~~~~~~~~~~~~~~~~

With the first controller, the ripple bench at tt swung VOUT by 475 mV peak to peak at 2 mA and the main code over 43
fine LSBs. Every coarse step taken while a synchronised detector was held went on for the two or three clocks of
synchroniser delay after VOUT had turned, and VOUT, a double integrator of the code through 200 pF, kept swinging
through both detector thresholds. The four-mode controller takes no coarse steps on a held detector in idle.

Fill of every untrained entry
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the first load step at tt, the learned value of the 3 mA step was copied into every untrained entry, state 0
among them. The next slow droop at 0.5 mA then fired 12 dump units, drove VOUT to 1.58 V and started a cycle of coarse
searches. Only the two untrained neighbours of the learned state are filled, and state 0 neither dumps nor learns.

Load step taught nothing
~~~~~~~~~~~~~~~~~~~~~~~~

In the first cut's step runs the measured step fired no dump units at any corner, because a second capture inside
the first step's reward window closed it with no table write. In the four-mode controller a strobe inside a window
whose entry dumps nothing (a slow droop, an untrained state, or the search's own undershoot) only clears the
quantizer, and the window goes on.

Whole-circuit transient too slow
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first step bench ran at about 1 s of CPU for each nanosecond of simulated time, because a 50 ps print step
also set the largest time step. The decks print at 1 ns and let the error control choose the step, and they
use the KLU solver. The controller's output cells were changed from buffers to inverters of the complemented
outputs, which removes 130 transistors from every whole-circuit run. Netlist expansion alone still takes about
36 s of every run.

StrongARM decisions wrong at 15 mV
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first flash latch had a 2 um tail and a 2 um by 0.3 um input pair, and its two outputs drove gates of unequal
size. The internal nodes collapsed before the input pair had built an imbalance, and the latch decided wrongly with
15 mV of input. The tail was cut to 1 um, the pair was made 3 um by 0.2 um, and each output drives an identical
inverter. The latch then decides correctly from 3 mV, at the cost of a slower ready (0.45 ns at tt against the
0.3 ns budget, in block runs of the quantizer alone, schematic).

Controller library would not build
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

vlnggen cannot pass a port of more than 32 bits, and a 65-bit output failed to compile. The wrapper splits its
output into three 22-bit ports, declared in node order so that the d_cosim output list still runs from the highest
dump bit down. Verilator also starts every register at zero, so the internal reset never saw a falling edge and the
gated table never loaded its preload. The library is built with ``--x-initial-edge``.
