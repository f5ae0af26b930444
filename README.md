# iscorr

iscorr extracts IBIS models of the IHP sg13g2_io pads from transistor-level ngspice runs and checks any IBIS file of those pads against the same transistor netlist on the same network. It plays the model back as a behavioural subcircuit beside the transistor pad and reports the five waveform metrics of both, with their errors. Every number comes from its own ngspice runs at the corner in question.

The reference manual is `doc/iscorr.rst`. The design review table is `doc/design_review.rst`.

## Set-up

On a fresh machine of this project's kind, two commands do all the set-up. The first installs iscorr and extracts one pad at the three corners:

    python3 -m pip install -e '.[test]' && python3 -m iscorr extract --pad sg13g2_IOPadOut16mA --corner typ,slow,fast -o build/ibis/

The second runs the tests:

    python3 -m pytest -q

`.ci/run` runs the second command, extracts both built pads, runs the sign-off and audits `signoff/pending` (see the manual, Sign-off).

## What the project needs

| tool | use |
|---|---|
| Python 3.11 with numpy, scipy, pandas and matplotlib | iscorr itself, installed by the first command |
| pytest | the tests |
| `setpriv` from util-linux, and `patch` | tests that deny a file to root, and the planted faults and mutants |
| ngspice-45 as a shared library (`libngspice.so.0`) | every simulation, driven through ctypes |
| the ihp-sg13g2 kit under `$PDK_ROOT` | device models, OSDI files and the IO netlist |
| `signoff` | the project's sign-off |

The sign-off is `signoff run signoff/iscorr.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on `signoff/pending`, which also lists every part of the plan not built yet. The sign-off also plants each fault of `tests/faults/` in a copy of the project and requires the row that it names to fail.

## Commands

The console script `iscorr` is the same program as `python3 -m iscorr`; where a Python version manager has not yet made its shim, use the second form.

| command | result |
|---|---|
| `iscorr extract --pad PAD --corner typ,slow,fast -o build/ibis/` | one IBIS file for the pad, package left out, named in lower case |
| `iscorr check FILE.ibs` | the check on every network of the gate at every corner, then the termination study |
| `iscorr check FILE.ibs --net NETWORK.cir --corner slow` | the check on one network at one corner |
| `iscorr check FILE.ibs --part tables` | only the named parts of the check: `tables`, `playback` or `study`, with commas between them |

`check` ends each pad and corner with a verdict of pass, miss, or undecided when a metric has too few well-posed points. On its own it exits 0 when every verdict is pass, 1 on a miss or undecided, and 2 on bad input or when the transistor side fails. Under signoff it exits 0 once its figures are printed.

The built pads are sg13g2_IOPadOut4mA and sg13g2_IOPadOut16mA. sg13g2_IOPadOut16mA misses the accuracy gate at every corner, so `extract` writes it only under `build/ibis/full/` and it stands on `signoff/pending`.

The accuracy gate is the specification's network form: the fifteen networks in `tests/cases/*.cir`, each a series resistor, a lossless line and a probe capacitance with no DC path at the far end. `check` refuses a file of any other form there. The networks with a DC path at the far end in `tests/cases/terminations/` form the termination study, which `check` runs and reports without gating; every study miss stands on `signoff/pending` with its cause. `check --pkg`, `export` and `report` are not built yet and say so. Results of every check are stored under `build/results/`.

The second IBIS parser of the plan is not built yet. pybis is not served by the package registry (the PyPI package of that name is an unrelated client), so pyibis-ami's parser is meant to stand in. Until it does, no written file has been compared with a second parser, and the comparison stands on `signoff/pending`.
