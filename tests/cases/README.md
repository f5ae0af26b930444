# Networks of the check

## The accuracy gate

Every `*.cir` file in this folder is a check point of the accuracy gate, at every corner of every pad. Each has the specification's network form: a series resistor (left out at 0 ohm), one lossless line with stated Zo and Td, and a probe capacitance at the far end, with no DC path there. `iscorr check` refuses a file of any other form from this folder and names the element that breaks the form. No network here is used by the extraction.

The first six networks were written with the first landing. The other nine were fixed by a rule before any of them was run, and a network that misses stays in the list. The rule is the L9 orthogonal array over four factors at three levels, which `gate_networks.py` holds and writes out. Each level set spans the range that users of these pads drive, with the middle level at the arithmetic mean for the resistances and at the geometric mean for the delay and the capacitance.

| factor | level 1 | level 2 | level 3 |
|---|---|---|---|
| series R (ohm) | 0 | 30 | 60 |
| Zo (ohm) | 30 | 60 | 90 |
| Td (ns) | 0.05 | 0.39 | 3 |
| probe capacitance (pF) | 0.5 | 3.2 | 20 |

| network | series R (ohm) | Zo (ohm) | Td (ns) | probe (pF) |
|---|---|---|---|---|
| heavy_load | 5 | 40 | 0.2 | 15 |
| long_line | 47 | 75 | 0.5 | 10 |
| lumped_load | 15 | 50 | 0.1 | 8 |
| short_stub | 10 | 65 | 0.3 | 5 |
| short_trace | 27 | 60 | 0.15 | 3 |
| tline_probe | 22 | 50 | 1 | 2 |
| r0_z30_td50p_c0p5 | 0 | 30 | 0.05 | 0.5 |
| r0_z60_td390p_c3p2 | 0 | 60 | 0.39 | 3.2 |
| r0_z90_td3n_c20 | 0 | 90 | 3 | 20 |
| r30_z30_td390p_c20 | 30 | 30 | 0.39 | 20 |
| r30_z60_td3n_c0p5 | 30 | 60 | 3 | 0.5 |
| r30_z90_td50p_c3p2 | 30 | 90 | 0.05 | 3.2 |
| r60_z30_td3n_c3p2 | 60 | 30 | 3 | 3.2 |
| r60_z60_td50p_c20 | 60 | 60 | 0.05 | 20 |
| r60_z90_td390p_c0p5 | 60 | 90 | 0.39 | 0.5 |

## The termination study

The networks in `terminations/` have a DC path at the far end. `iscorr check` runs them at every corner after the gate and reports them in a section of their own, with the same metrics and bounds, without gating. A network that refers to `{iovdd}` takes the corner's iovdd in both decks.

| network | near end | line | far end |
|---|---|---|---|
| terminated_line | 33 ohm | 50 ohm, 2 ns | 150 ohm to ground, 1 pF |
| series_parallel | 33 ohm | 50 ohm, 1.5 ns | 50 ohm to ground, 2 pF |
| thevenin_midrail | 22 ohm | 50 ohm, 1 ns | 100 ohm to iovdd and 100 ohm to ground, 2 pF |
| pullup_iovdd | 10 ohm | 60 ohm, 0.5 ns | 150 ohm to iovdd, 1 pF |
| load_33r | none | 50 ohm, 20 ps | 33 ohm to ground |
| load_83r | none | 50 ohm, 20 ps | 83 ohm to ground |
| load_150r | none | 50 ohm, 20 ps | 150 ohm to ground |
| load_47r_10p | none | 50 ohm, 20 ps | 47 ohm to ground, 10 pF |
| load_100r_5p | none | 50 ohm, 20 ps | 100 ohm to ground, 5 pF |
| load_220r_2p | none | 50 ohm, 20 ps | 220 ohm to ground, 2 pF |
