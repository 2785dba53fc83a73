# Gotsag

Gotsag is a 1.40 V digital LDO hard IP for the always-on domain of a wearable biosignal SoC, built on SKY130
1.8 V devices. It regulates VOUT to VREF from VIN of 1.62 to 1.98 V for loads of 0.5 to 3.5 mA, with 200 pF of MIM
capacitance on VOUT and a 50 MHz clock. A continuous-time undershoot detector catches a droop, a 3-bit flash
quantizer codes its slope, and a learned table fires that many dump pass units at once. The path from the detector
to the pass gates has no clock edge in it. After each event the controller measures the correction that its search
still had to make and adds it to the table entry, so the next event of the same slope recovers in one shot.

```
            VREF ──┬───────────────────────────────────────────────┐
                   │ ladder, 140 kohm                               │
   ┌──────────┐    ├─ UDS tap (−25 mV)      ┌──────────────┐        │
   │ bias     │──► │  flash taps (−31..−67) │ detector     │ uds    │
   │ (beta    │    │  OVS feed (+25 mV)     │ UDS, OVS     ├──┐     │
   │ multiplier)   └────────────┬───────────┤ comparators  │  │     │
   └──────────┘                 │           └──────────────┘  │     │
                         ┌──────┴───────────┐   strobe 1.0 ns │     │
                         │ quantizer        │◄────────────────┘     │
                         │ 7 StrongARM,     │ q[6:0], ready         │
                         │ ready, err latch ├───────────┐           │
                         └──────────────────┘           ▼           │
                                              ┌──────────────────┐  │
                      clk ───────────────────►│ controller (RTL) │  │
                                              │ table, window,   │  │
                                              │ search, restore  │  │
                                              └───────┬──────────┘  │
                                 dump[31:0] coarse[23:0] fine[7:0]   │
                                              ┌───────▼──────────┐  │
                      VIN ───────────────────►│ pass array       ├──┴── VOUT ── 200 pF
                                              │ 64 pfet units    │
                                              └──────────────────┘
```

## Results

The figures below come from the whole sign-off run recorded in the Results document (`doc/results.rst`), on the
transistor-level schematic with estimated wire loads and the controller's RTL in the loop through ngspice's d_cosim.
No block is drawn yet, so no figure comes from an extracted layout. Figures that miss their limit stand on the
pending list, `signoff/pending`, with their reason.

| Figure | Limit | Value | Run, corner, netlist |
|---|---|---|---|
| step.vout_error_mv | 25 mV | 8.6 mV at VIN 1.62 V, 26.7 mV at 1.98 V (missed at 1.98 V) | step, tt, schematic |
| step.vout_error_mv | 25 mV | 151.7 mV worst, at ff_hot, VIN 1.98 V (missed); 22.2 mV worst at VIN 1.62 V | step, every corner, schematic |
| step.droop_mv | 150 mV | 114.7 mV; 140.8 mV worst, at ff_hot | step, tt, VIN 1.62 V, schematic |
| step.settle_ns | 150 ns | 30.7 ns; 50.4 ns worst, at ss_cold | step, tt, VIN 1.62 V, schematic |
| learn.droop_ratio | 0.6 | 0.132, 2 table writes | learn, tt, schematic |
| ripple.ripple_mv | 30 mV | 359.4 mV (missed); 13.9 mV at ss_cold, 642.2 mV at ff_hot | ripple, tt, schematic |
| ripple.cycle_lsb | 4 LSB | 54 LSB (missed); 5 at ss_cold, 90 at ff_hot | ripple, tt, schematic |
| threshold.uds_in_window | 0.99 | 1.00 of 200 samples | threshold, ss_cold, schematic with mismatch |
| iq.iq_ua | 200 uA | 120.2 uA | iq, tt, schematic |
| startup.start_us | 15 us | 9.55 us; 14.09 us at ss_cold | startup, tt, schematic |
| learn.droop_ratio | 0.6 | 0.134 | loop model, tt, VIN 1.80 V |
| ripple.ripple_mv | 30 mV | 9.8 mV at VIN 1.62 V, 549.6 mV at 1.98 V | loop model, tt |

At VIN 1.62 V the regulator meets its load-step rows at every corner: the learned dump fires on the measured step
and the hand-over to the main code settles within 51 ns. At VIN 1.98 V the first step from an empty table does not
settle, the light load is held at the detector's OVS threshold, and a 2 mA load cycles; the model shows the same
misses. The Results document holds every corner, the model's table, the detector's spread and the CPU times.

## Use

The typical load step, which builds the controller library and prints the step's figures at tt:

    make step

The tests, which build everything, run the measurement, model and controller tests, and then `signoff run` on
every configuration in `signoff/`:

    make test

The loop model at every corner and VIN end, in seconds (`--plots` on `model/run.py` draws VOUT, the load and the
unit counts of each run):

    make model

The model's parameters, from block runs of the schematic, and the detector's spread over 200 mismatch samples at
each corner:

    make params
    make thresholds

One bench at one corner, for example:

    signoff sim signoff/gotsag.toml step --corner tt

## Tools

The project needs ngspice 45 with its XSPICE code models, Verilator, Icarus Verilog, Yosys, Python 3 with NumPy and
pytest, the sky130A PDK under `$PDK_ROOT`, and `signoff`, the sign-off command installed on the design machines.
`signoff` judges every row of the specification over the corners and prints a verdict on its last line. Only the
verdict `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

## Layout

| Place | Holds |
|---|---|
| spice/ | one hand-written subcircuit a file, with the reason for each size beside the device |
| rtl/ | the controller and its one-vector cosimulation wrapper |
| bench/ | the ngspice decks, the controller harness, the measurement script and the detector spread script |
| model/ | the loop model: the controller's RTL with a real-number plant, its parameter extraction and parameters |
| tb/ | directed tests of the controller's sequences |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | design review, design failures and results |
| tests/ | tests of the measurement script and the controller cases |
