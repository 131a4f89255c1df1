# ciwirefit

ciwirefit builds a scalable two-section (two-Π) model of straight top-metal lines on sky130, by the method of "Equivalent Circuit Model of On-Wafer CMOS Interconnects for RFICs" (Shi, Ma, Yeo, Do and Li, IEEE Transactions on VLSI Systems, 2005). Where the paper probed fabricated lines with a network analyser, we draw each line and its open with KLayout, extract them with Magic, and let ngspice measure S and Y from 50 MHz to 25 GHz. The line's Y-parameters are de-embedded, fitted element by element to the two-Π, and the elements are fitted again to the paper's forms in length and width. A designer asks for a line by layer, length, width and corner and gets a SPICE subcircuit:

```
python3 -m ciwirefit model --layer met5 --length 700 --width 2 --corner tt
```

The models are proved in transient runs with the kit's transistor netlists at both ends, against the dense extracted net, on lines that no fit has seen. The drivers and loads are sky130_fd_sc_hd cells and the sky130_fd_io__top_gpiov2 pad, which the flow takes from the kit's netlist through a build copy (doc/gpiov2.rst). The design is in doc/, starting with doc/flow.rst.

## Set up and run

Both commands work from the root of a fresh clone. They make a Python virtual environment in `.venv` and keep every cache inside the clone.

| Command | What it does |
|---|---|
| `tools/main` | builds the default sample (met5 at tt: the 20 training lines, the CI held-out lines, fits, forms) and writes reports/report.md |
| `tools/check` | prints signoff/pending, runs the unit tests, builds met4 and met5 at tt, ss and ff, compares the built coefficients with models/, builds the gpiov2 pad netlist, runs `signoff run signoff/ciwirefit.toml` whole and writes the report |

`tools/main --install` also copies the new coefficients into models/, which is how the committed models are made. `tools/main --layers met4 met5 --corners tt ss ff` builds every layer and corner, as CI does, and `--heldout all` adds the whole held-out set, which `signoff run signoff/ciwirefit.toml -D heldout=all` then times. `.venv/bin/python tools/benchmark.py` measures model emission against re-characterisation and the two-Π path against the dense one, and the report shows the ratios.

## Tools

The flow needs ngspice 45, Magic 8.3, the sky130A kit in `$PDK_ROOT` (default /opt/pdk), `patch`, and `signoff`, the project's sign-off command. Only a run whose last line is SIGNOFF PASS is signed off. What is not built or not met yet is listed in signoff/pending, which CI prints. The Python packages are numpy, scipy, spicelib (raw files), scikit-rf (S to Y and Touchstone), matplotlib, liberty-parser (the kit's Liberty headers), KLayout's Python module and pytest. Each named package is served as it is, so none stands in for another.

## Layout

| Folder | Contents |
|---|---|
| ciwirefit/ | the stages (draw, extract, densify, measure, deembed, fit, scale, emit), the timing bench and the report |
| decks/ | SPICE deck templates for the AC sweep and the timing bench |
| models/ | generated coefficient files, one per layer and corner, made by `ciwirefit run --install` |
| signoff/ | the sign-off configuration, its limits file (which holds the corner table) and the pending list |
| tests/ | unit tests, test inputs (cases/), planted faults (faults/) |
| doc/ | the design notes and the design review table |
| reports/ | the committed report of the last full run |
