# Gotsag

Gotsag is a 1.40 V digital LDO hard IP for the always-on domain of a wearable biosignal SoC, built on SKY130
1.8 V devices. It regulates VOUT to VREF from VIN of 1.62 to 1.98 V for loads of 0.5 to 3.5 mA, with 200 pF of MIM
capacitance on VOUT and a 50 MHz clock. A continuous-time undershoot detector catches a droop, a 3-bit flash
quantizer codes its slope, and a learned table fires that many dump pass units at once. The path from the detector
to the pass gates has no clock edge in it. After each event the controller measures the correction that its search
still had to make and adds it to the table entry, so the next event of the same slope recovers in one shot. The
pass units' drivers pull their gates to a low rail that a replica loop in the bias block sets, so every unit carries
about 0.18 mA at VOUT 1.40 V at every corner and VIN, and a fine unit is one of a coarse unit's eight fingers.

```
            VREF ──┬───────────────────────────────────────────────┐
                   │ ladder, 140 kohm                               │
   ┌──────────┐    ├─ UDS tap (−25 mV)      ┌──────────────┐        │
   │ bias     │──► │  flash taps (−31..−67) │ detector     │ uds    │
   │ (beta    │    │  OVS feed (+25 mV)     │ UDS, OVS     ├──┐     │
   │ multiplier)   └────────────┬───────────┤ comparators  │  │     │
   └──────────┘                 │           └──────────────┘  │     │
                         ┌──────┴───────────┐   strobe 1.3 ns │     │
                         │ quantizer        │◄────────────────┘     │
                         │ 7 double-tail    │ q[6:0], ready         │
                         │ latches, ready,  ├───────────┐           │
                         │ err latch        │           │           │
                         └──────────────────┘           ▼           │
                                              ┌──────────────────┐  │
                      clk ───────────────────►│ controller (RTL) │  │
                                              │ table, window,   │  │
                                              │ search, restore  │  │
                                              └───────┬──────────┘  │
                                 dump[31:0] coarse[23:0] fine[7:0]   │
                                              ┌───────▼──────────┐  │
                      VIN ───────────────────►│ pass array       ├──┴── VOUT ── 200 pF
                                              │ 64 units, 0.18 mA│
                                              └──────────────────┘
```

## Results

The figures below come from the whole sign-off run of `.ci/run` on a clean clone, recorded in the Results document
(`doc/results.rst`), on the transistor-level schematic with estimated wire loads, the pass array extracted from its
layout, and the controller's RTL in the loop through ngspice's d_cosim, unless the last column names another run. The
pass array is the only block drawn so far. Figures that miss their limit stand on the pending list,
`signoff/pending`, with their reason. The datasheet (`doc/datasheet.rst`) still gives the earlier landing's figures.

| Figure | Limit | Value | Run, corner, netlist |
|---|---|---|---|
| step.vout_error_mv | 25 mV | 1.8 mV at VIN 1.62 V, 222.2 mV at 1.98 V (missed at 1.98 V) | step, tt, schematic with extracted array |
| step.vout_error_mv | 25 mV | 5.0 mV at ff_hot, 51.4 mV at ss_cold, VIN 1.62 V (missed); no value at ss_cold and ff_hot, 1.98 V (missed) | step, every corner, schematic with extracted array |
| step.droop_mv | 150 mV | 126.3 mV at tt, 119.9 mV at ff_hot, 205.7 mV at ss_cold (missed); also fails at ss, 85 C, VIN 1.62 V with the routed controller's event-path delay | step, VIN 1.62 V, schematic with extracted array |
| step.settle_ns | 150 ns | 131.6 ns at tt, 38.2 ns at ff_hot, not settled at ss_cold (missed); met at tt with the controller given 3.0 ns; with a slower event path, as the routed controller's, the step fails 150 ns at some phases of the clock (honest_delays) | step, VIN 1.62 V, schematic with extracted array |
| step.model_error_mv | 15 mV | 7.4 mV (model 133.8 against 126.3 mV) | step, tt, VIN 1.62 V, model beside schematic with extracted array |
| learn.droop_ratio | 0.6 | 0.387, 4 table writes | learn, tt, schematic with extracted array |
| ripple.ripple_mv | 30 mV | 272.3 mV at tt and 311.6 mV at ff_hot (missed); 2.7 mV at ss_cold | ripple, every corner, schematic with extracted array |
| ripple.cycle_lsb | 4 LSB | 117 and 111 LSB at tt and ff_hot (missed); 3 at ss_cold | ripple, every corner, schematic with extracted array |
| threshold.uds_in_window | 0.99 | 0.995 of 200 samples | threshold, ss_cold, schematic with mismatch |
| iq.iq_ua | 200 uA | 146.7 uA, analog blocks alone; missed with the controller counted (power_goal) | iq, tt, schematic with extracted array |
| startup.start_us | 15 us | 7.52 us; 9.36 us at ss_cold | startup, every corner, schematic |
| logic.failures | 0 | 0 (four listed misses) | logic bench, controller RTL with the model's plant |
| reset.unknown_outputs | 0 | 0 | reset test, controller RTL in Icarus |
| flow.setup_slack_ns | 0 ns | -16.1 ns at the slow corner (missed), 0.98 ns at the fast | flow, routed controller |
| flow.hold_slack_ns | 0 ns | 0.105 ns | flow, routed controller |
| flow.violations | 0 | 0 | flow, routed controller |
| pass_array.unit_ma | 0.144 to 0.216 mA | 0.180 mA at tt, 0.161 at ss_cold, 0.199 at ff_hot | pass array configuration, extracted |
| unit current spread | 20 % | 0.1616 to 0.2022 mA, -10.8 to +11.6 % of the mean over three corners and both VIN ends | unit bench, schematic |
| detector delay | 1.0 ns at tt, 1.5 ns at ss_cold | 1.01 to 1.07 ns at tt (missed), 1.23 to 1.33 ns at ss_cold | detector bench, schematic |
| ripple.ripple_mv | 30 mV | 239.9 mV at tt, 1.80 V; 1.4 to 3.1 mV at VIN 1.62 V | loop model |

The pass units now carry a fixed 0.18 mA each, the flash latches are double-tail latches with sampled inputs, and the
detector answers in about 1 ns. The four-mode controller in the loop was designed for the earlier units, whose
current grew 2.8 times from VIN 1.62 to 1.98 V. With the fixed-current units it regulates at VIN 1.62 V at tt and
ff_hot, but at ss_cold its hand-over lets the dump fall before the main code has climbed, and above VIN 1.62 V its
windows and releases cycle, so the load-step rows miss at ss_cold and the function, ripple and loop-stability rows
above VIN 1.62 V. The controller is redesigned on the loop model's battery for these units next. The Results
document holds every corner, the step's detail, the model beside the transistors, the pass units and rail, the flash,
the detector and its spread, the pass array's layout and the CPU times.

## Use

The typical load step, which builds the controller library and prints the step's figures at tt:

    make step

The tests, which build everything, run the measurement, model and controller tests, and then `signoff run` on
every configuration in `signoff/`:

    make test

The loop model at every corner and VIN end, in seconds (`--plots` on `model/run.py` draws VOUT, the load and the
unit counts of each run), and its 500-step learning records at every corner and VIN end, in a few minutes:

    make model
    make records

The controller's logic bench, its OpenROAD flow (about 40 min on two cores), the output noise estimate, and the
datasheet's curves from the last whole sign-off run and the records:

    make logic
    make flow
    make noise
    make plots

The model's parameters, from block runs of the schematic, the detector's spread over 200 mismatch samples at each
corner, the flash latches' trip points over 20 samples at each corner, and each block's shortest bench at the crossings of process, temperature, VIN and passives:

    make params
    make thresholds
    make taps
    make crossings

The pass array's layout, drawn by Magic from the kit's device generators into `build/layout`, and its picture in
`doc/`:

    make layout
    make layout-plot

One bench at one corner, for example:

    signoff sim signoff/gotsag.toml step --corner tt

## Tools

The project needs ngspice 45 with its XSPICE code models, Verilator, Icarus Verilog, Yosys, OpenROAD with
OpenROAD-flow-scripts under `$FLOW_HOME`, Magic, Netgen, KLayout, GNU patch, Python 3 with NumPy, Matplotlib and
pytest, the sky130A PDK under `$PDK_ROOT`, and `signoff`, the sign-off command installed on the design machines.
`.ci/run` checks the tools of the machine image first, installs Icarus, patch and the Python virtual environment
module from Debian's packages where they are missing, puts NumPy, Matplotlib and pytest into a virtual environment
in `build/venv`, and runs `make test` with that environment first on `PATH`.
`signoff` judges every row of the specification over the corners and prints a verdict on its last line. Only the
verdict `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

## Layout

| Place | Holds |
|---|---|
| spice/ | one hand-written subcircuit a file, with the reason for each size beside the device |
| rtl/ | the controller and its one-vector cosimulation wrapper |
| layout/ | the pass array's Magic script and the script that draws its picture |
| bench/ | the ngspice decks, the controller harness, the step bench's command with the model beside it, the measurement script, the detector spread, flash, crossing and reset scripts |
| model/ | the loop model: the controller's RTL with a real-number plant, its parameter extraction and parameters |
| tb/ | directed tests of the controller's sequences, its logic bench around the model's plant and its reset test |
| flow/ | the controller's OpenROAD flow script, SDC and report script |
| signoff/ | the configurations (the regulator, and the pass array alone), the locked limits and the pending list |
| doc/ | datasheet, design review, design failures, results, and the script that draws the datasheet's curves |
| tests/ | tests of the measurement script and the controller cases |
