# Monotrim and dac8

Monotrim sizes segmented current-steering DACs on IHP SG13G2 with the 3.3 V devices, and this repository holds the blocks it sizes. The first block is dac8, an 8-bit DAC with 4 thermometer MSBs, 4 binary LSBs and a 4 uA unit current into 500 ohm loads. Today the repository builds dac8_msb, the bias with one 16-unit MSB cell, from sizing through layout to sign-off, and the decoder, which is tested in Icarus and in ngspice through d_cosim (doc/decoder.rst). The whole dac8 stands on its schematic, with its switch drivers, a static bench that rebuilds the 256-code transfer from 21 measured codes, a dynamic bench for settling, glitch and supply current, and an output resistance bench of every cell (doc/dac8.rst). Every MSB cell carries its 4-bit trim, which `monotrim size` sizes from the fitted mismatch and a trim bench holds at every corner and sample (doc/dac8_msb.rst, Trim). Calibration, the array layout and the rest of dac8 are listed as open in signoff/pending.

## Set-up

On a fresh machine with the tools below, two commands do everything.

```
make          # build the decoder library, netlists and layouts, then signoff run signoff/dac8.toml
make test     # the same build, signoff run whole, every pytest test, then make check
```

The first call of either makes .venv and installs the Python packages into it, and every later call uses it. The Makefile puts .venv/bin first on PATH for everything it runs, because signoff runs the benches' post scripts with the python3 it finds there. It sets PDK=ihp-sg13g2 and takes the kit from PDK_ROOT. `make size` rewrites design/dac8.json from design/dac8.in.toml with `monotrim size`, and the build only reads that file. The sizing searches the unit, cascode and switch overdrives and the cascode diode for the least cell area that keeps 100 mV of saturation margin at every corner and crossing, and then the trim step, range and devices, in about 90 s on two cores (doc/dac8_msb.rst, Sizing). The sizing takes its matching coefficients from design/sg13_hv_nmos_fit.json, which `make fit` rewrites from a Monte Carlo of single devices (about 90 s on two cores, see doc/matching.rst). Neither runs inside `make` or `make test`. `make check` holds the lecture's linearity relations against brute force and runs the release 1 proof in about 15 s, rewriting design/relations.json and the plots of doc/relations.rst. `make test` runs it after pytest. `make mc` runs the static bench over 500 fixed-seed mismatch samples at tt on the schematic, on every core unless `MC_WORKERS` names fewer, and writes the spread of the INL beside Monotrim's prediction to build/mc/summary.txt, in about 25 minutes on 6 cores and outside `make test`. CI holds the committed fit against a short run of the same code, and the design file against a fresh `monotrim size`. .ci/run installs the system packages that are missing and calls `make test`.

## Tools the project needs

| Tool | Use |
|---|---|
| signoff | the project's sign-off: DRC, LVS, extraction, benches over corners and mismatch, faults and the lock |
| ngspice | benches and the sizing runs, with the kit's OSDI models |
| klayout | layout generators, run as `klayout -zz -r` |
| magic, netgen | extraction and LVS inside signoff |
| iverilog | the decoder's stand-alone tests |
| verilator, a C++ compiler, make | the decoder's d_cosim library, built by ngspice's vlnggen script in `make rtl` |
| yosys, with read_slang built in | the decoder's synthesis check in pytest |
| IHP SG13G2 kit | under PDK_ROOT as ihp-sg13g2 |

Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which CI prints at the end.

The Python packages are numpy, scipy, jinja2, spicelib, matplotlib and pytest, all installed from PyPI as named in pyproject.toml. The Makefile installs them into .venv.

## Specification and open items

signoff/dac8.limits.toml is the locked specification, copied unchanged with `rsync -rl --exclude pending ../shared/lock/ .`, and signoff/pending started as a copy of the locked pending list with `cp ../shared/lock/signoff/pending signoff/pending`. `signoff run` compares both with the lock. We drop a pending row once nothing fails under it and add only rows whose reason starts with 'tool:'.

## Layout of the repository

| Folder | Contents |
|---|---|
| rtl/ | the decoder's Verilog, built into build/rtl by `make rtl` |
| monotrim/ | the Python package: kit paths, ngspice runs, matching fit, brute-force Monte Carlo, relations and their check, sizing, netlist build, the measurements of the static, dynamic, output resistance and trim benches, and the summary of `make mc` |
| design/ | fit, sizing and check inputs, the fit written by `monotrim fit`, the design file written by `monotrim size` and the relations written by `monotrim check` |
| templates/ | jinja2 netlist templates |
| netlist/ | generated schematic netlists |
| layout/ | KLayout Python generators |
| benches/ | ngspice decks, their code files and post scripts, and dac8_bench.inc, the circuit that the static, staircase and dynamic benches share |
| signoff/ | dac8.toml, the locked limits and the pending list |
| doc/ | design notes, the review table and the cost report |
| tests/ | pytest tests, tests/cases/, tests/fixtures/ and the planted faults in tests/faults/ |

## Adding a cell or a bench

A new cell starts as a jinja2 template in templates/ that takes its sizes from the `devices` table of design/dac8.json. We add it to `CELLS` in monotrim/build.py, so that `make netlist` writes netlist/CELL.spice with the others, and commit that netlist. Its layout is a KLayout script in layout/ built on layout/sg13.py, with a line of its own under the `layout` target of the Makefile that writes build/layout/CELL.gds. The cell then gets a `[[cell]]` entry in signoff/dac8.toml with its layout, schematic and ports. While it has no layout yet, `layout = ""` holds its rows on the schematic.

A bench is a plain ngspice deck in benches/ that instantiates the cell by name, takes its supply from `{vdd}` and prints each figure as `name = number`. It ends with `rusage all`, and its `[[bench]]` entry in signoff/dac8.toml runs `python3 benches/cost.py` as its post script (with `--stimulus FILE` when the deck writes its stimulus traces to FILE), so every run reports its cost. A figure that the bench cannot decide is not printed at all, so its row fails rather than passes. Each bench gets a pytest test that runs it on a stand-in or on the real cell through the `bench_deck` fixture of tests/conftest.py and holds one figure against a hand calculation or a second simulation. For example, tests/test_switching_bench.py checks the settling time against the exact response of an RC to a current ramp, and tests/test_cross_checks.py checks the cell bench's output resistance with a deck of its own.
