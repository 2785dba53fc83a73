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

Every figure below comes from the transistor-level schematic, with the controller's RTL in the loop through
ngspice's d_cosim, in one whole `signoff run signoff/gotsag.toml` of a clean clone. No block is drawn yet, so no figure comes from an extracted layout,
and the model is not built yet. Figures that miss their limit stand on the pending list, `signoff/pending`, with
their reason.

| Figure | Limit | Value | Run, corner, netlist |
|---|---|---|---|
| step.vout_error_mv | 25 mV | 142.3 mV at VIN 1.62 V, 405.8 mV at 1.98 V (missed) | step, tt, schematic |
| step.droop_mv | 150 mV | 323.8 mV (missed) | step, tt, VIN 1.62 V, schematic |
| step.settle_ns | 150 ns | no value, VOUT unsettled at the end (missed) | step, tt, VIN 1.62 V, schematic |
| learn.droop_ratio | 0.6 | 0.364, 7 table updates | learn, tt, schematic |
| ripple.ripple_mv | 30 mV | 86.6 mV (missed) | ripple, tt, schematic |
| ripple.cycle_lsb | 4 LSB | 10 LSB (missed) | ripple, tt, schematic |
| threshold.uds_in_window | 0.99 | 1.00 of 200 samples | threshold, ss_cold, schematic with mismatch |
| iq.iq_ua | 200 uA | 86.0 uA | iq, tt, schematic |
| startup.start_us | 15 us | 9.85 us | startup, tt, schematic |

The Results document (`doc/results.rst`) holds every corner of the recorded run and the CPU time of each bench.
The first cut regulates at 2 mA at ss_cold and meets its learning, threshold, quiescent-current and start-up rows, but the
learned dump does not fire in the transistor step runs yet, and the light load is not regulated at VIN 1.98 V.

## Use

The typical load step, which builds the controller library and prints the step's figures at tt:

    make step

The tests, which build everything, run the measurement and controller tests, and then `signoff run` on every
configuration in `signoff/`:

    make test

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
| bench/ | the ngspice decks, the controller harness and the measurement script |
| tb/ | directed tests of the controller's sequences |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | design review, design failures and results |
| tests/ | tests of the measurement script and the controller cases |
