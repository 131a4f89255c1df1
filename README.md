# ciwirefit

ciwirefit builds a scalable two-section (two-Π) model of straight met3, met4 and met5 lines on sky130, by the method of "Equivalent Circuit Model of On-Wafer CMOS Interconnects for RFICs" (Shi, Ma, Yeo, Do and Li, IEEE Transactions on VLSI Systems, 2005). Where the paper probed fabricated lines with a network analyser, we draw each line and its open with KLayout, extract them with Magic, and let ngspice measure S and Y from 50 MHz to 25 GHz. The line's Y-parameters are de-embedded, fitted element by element to the two-Π, and the elements are fitted again to the paper's forms in length and width. A designer asks for a line by layer, length, width and corner and gets a SPICE subcircuit.

The models are proved in transient runs with the kit's transistor netlists at both ends, against the dense extracted net of the line drawn alone (the bare line, with both its ends, as a wire between two cells is drawn), on lines that no fit has seen. The drivers and loads are sky130_fd_sc_hd cells and the sky130_fd_io__top_gpiov2 pad, which the flow takes from the kit's netlist through a build copy (doc/gpiov2.rst). The sc_hd path cells get a Liberty of our own, characterised in ngspice on the same extracted netlists that the benches simulate (doc/pathcells.rst). The design is in doc/, starting with doc/flow.rst.

## Set up and run

Both commands work from the root of a fresh clone. They make a Python virtual environment in `.venv` from wheels at the versions in tools/requirements.txt, and keep every cache inside the clone, so HOME is left as it was. `ciwirefit report` and `python3 -m ciwirefit.mapping` also put matplotlib's cache and Yosys's history under build/ themselves, so they leave HOME alone when run by hand.

| Command | What it does |
|---|---|
| `tools/main` | builds the default sample (met5 at tt: the 20 training lines, the CI held-out lines, fits, forms) and writes build/report.md |
| `tools/check` | prints signoff/pending, runs the unit tests (the pad's whole-netlist tests beside the rest), builds met3, met4 and met5 at tt, ss and ff, compares the built models with models/, builds the gpiov2 pad netlist, builds the path-cell Liberty and the pad's own Liberty at tt, ss and ff, checks the path cells' side states in OpenSTA, maps a small design on each corner's library with Yosys, proves it and times it in OpenSTA, runs `signoff run signoff/ciwirefit.toml` whole, checks that the slews it gives at the path cells' load pins, and every lookup of OpenSTA on a path cell's or the pad's tables, lie inside the indexes of their corner, runs `signoff run signoff/pathcells.toml` and `signoff run signoff/gpiov2.toml` whole and writes build/report.md |
| `tools/main --lines FILE` | builds the training grid and the lines of a list of one's own (section Timing your own lines) at the layers that the list names |
| `python3 tools/signoff_tables.py --lines FILE` | writes signoff/heldout.NAME.toml, the benches and rows of that list, named after the file; `--drivers` and `--corners` narrow it |
| `signoff run signoff/ciwirefit.toml -D heldout=NAME` | times the list's lines against their own dense nets with all four copies, and `ciwirefit report` then names the set |

Every step's wall time goes to build/run.tsv, and the report's stage table gives the whole run that made the build. `tools/main --install` also copies the new coefficients into models/, which is how the committed models are made. `tools/main --layers met3 met4 met5 --corners tt ss ff` builds every layer and corner, as CI does, and `--heldout all` adds the whole held-out set, which `signoff run signoff/ciwirefit.toml -D heldout=all` then times.

The committed reports are written only by `ciwirefit report` with `--output`, after the run they describe:

| Report | Command, after the run |
|---|---|
| reports/report.md | `tools/check`, then `.venv/bin/ciwirefit report --layers met3 met4 met5 --corners tt ss ff --output reports/report.md` |
| reports/heldout_all.md | the build with `--heldout all` and `signoff run signoff/ciwirefit.toml -D heldout=all`, then the same report command with `--output reports/heldout_all.md` |
| reports/heldout_met3_all.md | met3's whole held-out and long sets as the listed set tests/cases/lines/met3_all.txt: `tools/main --lines tests/cases/lines/met3_all.txt --corners tt ss ff`, the gpiov2, extract, path-cell and pad steps of `tools/check`, `python3 tools/signoff_tables.py --lines tests/cases/lines/met3_all.txt` and `signoff run signoff/ciwirefit.toml -D heldout=met3_all`, then `.venv/bin/ciwirefit report --layers met3 --corners tt ss ff --output reports/heldout_met3_all.md` |

`.venv/bin/python tools/benchmark.py` times model emission against re-characterisation, both as a query among a thousand in one process and as one query from the command line, the two-Π path transient against the dense one, and OpenSTA against ngspice per whole path on the 12 paths of the CI sample's met5 held-out lines behind buf_8 into mux2_1 at tt, and the report shows the ratios. It needs the met5 build at tt of `tools/main` and the cells of `signoff extract signoff/pathcells.toml --to build/lib/extracted`. On the tree of c7b4f37, on two cores of a shared machine, a query in a loaded process took 0.35 ms and one from the command line 0.62 s, most of which is Python loading numpy, SciPy and KLayout, against 1.05 s to re-characterise the line (3040 and 1.7 times as long). ngspice took 0.43 s a whole path, with the dense and model copies as that bench runs them, and OpenSTA 7.2 ms (60 times less).

`python3 -m ciwirefit.kitcorners spread`, `current` and `libraries` measure why the path-cell libraries meet the kit's tables at tt and miss them at ss and ff, on the netlists of `signoff extract signoff/pathcells.toml --to build/lib/extracted` (Path-cell library, section The kit's ss and ff tables).

## Using a model

After either command has set up `.venv`, the `ciwirefit` command is installed there:

```
.venv/bin/ciwirefit model --layer met5 --length 700 --width 2 --corner tt > met5_l700_w2_tt.sp
```

It prints one subcircuit, named after the line and corner, with the ports `p1 p2 sub`. Length and width are first put on the kit's 0.005 µm manufacturing grid, so a name always stands for one set of elements (1234.567 µm is `met5_l1234p565_w2_tt`), and a value that the grid moved is printed on standard error. The second comment line names the coefficient file and its SHA-256 digest, which every read checks, so a coefficient file edited by hand is refused. p1 and p2 are the line's two ends, and sub is the substrate, which must be tied to ground, as it is in every deck the models were fitted and timed in. Length and width are in µm, and the elements are in Ω and F. A deck that drives the line through 1 kΩ into 10 fF:

```
* met5 700 x 2 um at tt, driven through 1 kOhm into 10 fF
.include met5_l700_w2_tt.sp
Vin in 0 pulse(0 1.8 0 10p 10p 1n 2n)
Rdrive in near 1k
Xwire near far 0 met5_l700_w2_tt
Cload far 0 10f
.tran 1p 1n
.meas tran delay trig v(in) val=0.9 rise=1 targ v(far) val=0.9 rise=1
.end
```

For OpenSTA the same line goes into SPEF as one net from a driver pin to a load pin, with the chain of a long line flattened and its inner nodes named `NET:k`:

```
.venv/bin/ciwirefit spef --layer met5 --length 700 --width 2 --corner tt \
    --driver sky130_fd_sc_hd__buf_8:X --load sky130_fd_sc_hd__mux2_1:A0 > met5_l700_w2_tt.spef
```

| Item | Value |
|---|---|
| Layers | met3, met4 and met5 |
| Corners | tt (tt FETs, 1.80 V, 25 °C, typical R and C), ss (ss FETs, 1.60 V, 100 °C, high R and C), ff (ff FETs, 1.95 V, −40 °C, low R and C), from the kit's combined model set (doc/model_sets.rst) |
| Training box, met3 | length 100 to 800 µm, width 0.30 to 20 µm |
| Training box, met4 | length 100 to 800 µm, width 0.30 to 20 µm |
| Training box, met5 | length 100 to 800 µm, width 1.60 to 20 µm |
| Narrowest width | the layer's minimum from rule met3.1, met4.1 or met5.1 in the kit's Magic technology file; a narrower line is refused |

A query outside the training box still gets a model. The subcircuit then starts with a `* range:` comment and the command warns on standard error, because the forms are extrapolated there and no run has checked them. A line longer than 4000 µm, the longest one timed against its own dense net (the long set), is flagged the same way. A width below the layer's minimum, a length or width that is not a positive number or is 0 on the grid, a length past 41 pieces of 800 µm (32.8 mm, the longest straight line that fits a scanner's 33 mm exposure field), a query at which a form is not positive, a corner that is not in the corner table and a coefficient file of another layer or corner are refused with a one-line error.

Today's models are RC only, with Rs in series and Cox to sub in each section, and an end correction Cend from each end to sub: the fringe capacitance that de-embedding with the open takes from the line as drawn, 4 W f in all (doc/fitting.rst). The dense reference nets hold no inductance or substrate loss, and the little that lumping a distributed line into two sections lends Ls and Rsub is not resolved on every training line, so Ls, Lsk, Rsk, Csub and Rsub are pinned for the whole layer and corner (doc/fitting.rst). A line longer than 800 µm is split into ceil(l / 800) equal pieces inside the training box and emitted as a chain of piece subcircuits (1000 µm is two pieces of 500 µm), with Cend at its two outer ends and a capacitor of the same value at each joint, which gives back the pad-edge fringe of the two piece ends that meet there. The long set (803 to 4000 µm) times those chains against each line's own dense net in signoff, and the report sets a lumped capacitance beside them (doc/flow.rst, section Long lines). `ciwirefit spef` writes the SPEF of a line's model, or of its dense net, from a driver pin to a load pin. Each bench times its own paths in OpenSTA on the model's SPEF with our Liberty of its corner (the path cells' and the pad's), and signoff holds each whole path (driver input to load output) within 10% of ngspice on the bare line's dense net; the pad's paths are timed with a Liberty of the pad's own, and a path into the pad's OUT ends at that pin (doc/flow.rst, section Whole paths in OpenSTA; doc/gpiov2.rst, section The pad's own Liberty).

## Timing your own lines

A list of one's own lines is timed as a set of its own, beside the training grid. The list is a text file with one line a row, as layer, length and width in µm, and `#` starts a comment:

```
# tests/cases/lines/met4_pair.txt
met4 350 1.2
met4 1700 0.5
```

The set is named after the file (`met4_pair`), so the name must be letters, digits and `_` only, and ci, all, none and minimum are taken. Each length and width is put on the kit's grid as `ciwirefit model` does, and a row that `ciwirefit model` would refuse, a row with the wrong number of fields, an unknown layer and a line that another row already gives on the grid are refused with the file, the row number and the cause. A line up to 800 µm is timed on the held-out benches and a longer one, as a chain, on the long-line benches:

```
tools/main --lines tests/cases/lines/met4_pair.txt --corners tt
.venv/bin/python tools/signoff_tables.py --lines tests/cases/lines/met4_pair.txt --drivers sky130_fd_sc_hd__buf_8 --corners tt
signoff run signoff/ciwirefit.toml -D heldout=met4_pair
```

The table writer puts signoff/heldout.met4_pair.toml beside the built-in sets' files, for the drivers and corners that it was given (every driver and corner by default), with time limits from the list's size. That file is not committed (.gitignore keeps it out), and it must be written again after the list changes. The sign-off needs what `tools/check` builds before its own sign-off run at those corners: the gpiov2 build, the extracted cells, the path-cell Liberty and the pad's Liberty. A listed set runs all four copies and carries no planted fault and no last-cell row, because both belong to the built-in sets. The report names the set, counts its timed lines, and says for each line whether it lies on the training grid: a training line was fitted, so it is timed but is not held out, and a chain whose pieces are training lines (met5 1600 × 1.6 µm is two 800 µm ones) tests the chaining, not the forms.

## Tools

The flow needs ngspice 45, Magic 8.3, the sky130A kit in `$PDK_ROOT` (default /opt/pdk), `patch`, and `signoff`, the project's sign-off command. OpenSTA 3.1.0 runs as `sta`, which tools/setup.sh requires, to check that the path-cell Liberty's side-state groups are the ones OpenSTA picks and to time the mapped design (doc/pathcells.rst). Yosys 0.69 (`yosys`) maps that design with ABC on each corner's library and proves the mapping equal to its source with its equivalence commands. Each bench times its paths in OpenSTA on the model's SPEF, and the report times every path of a corner again in one session per Liberty, on the model's and the dense net's SPEF with dmp_ceff_elmore and arnoldi. Only a run whose last line is SIGNOFF PASS is signed off. What is not built or not met yet is listed in signoff/pending, which CI prints. The Python packages are numpy, scipy, spicelib (raw files), scikit-rf (S to Y and Touchstone), matplotlib, liberty-parser (the kit's Liberty headers and our own libraries), KLayout's Python module and pytest. Each named package is served as it is, so none stands in for another. All come as wheels except liberty-parser, which has no wheel after 0.0.4 and is packed from its pure-Python source, so nothing is compiled.

## Layout

| Folder | Contents |
|---|---|
| ciwirefit/run/ | the jobs on a process pool, the run folders and run log, and the one runner of the external tools with its time-outs and one-line errors |
| ciwirefit/kits/ | the kit description (sky130.toml) and its reader, and the kit's rules, corners, model includes, Liberty headers, resistor cards and bench pins |
| ciwirefit/line/ | the stages from draw to scale, the model of a layer and corner that emission evaluates, the line sets and the stage pipeline |
| ciwirefit/cells/ | the cell netlists, the gpiov2 build copy and its blocks, and the path-cell and pad characterisers with their Liberty |
| ciwirefit/sta/ | the SPEF writer and its read-back, the OpenSTA sessions of whole paths and of side states, and the Yosys mapping |
| ciwirefit/bench/ | the timing benches: their decks, sessions, figures and whole paths in OpenSTA |
| ciwirefit/ | the command line, the report, the pending list, and the commands run as `python3 -m ciwirefit.NAME` |
| decks/ | SPICE deck templates for the AC sweep, the timing bench, the path-cell characterisation, the pad's, and the FET on-current of the kit-corner study |
| models/ | generated coefficient files, one per layer and corner, made by `tools/main --install`, the path-cell Liberty at tt, made by `python3 -m ciwirefit.pathcells build --install`, and the pad's Liberty at tt, made by `python3 -m ciwirefit.padlib build --install` |
| signoff/ | the sign-off configurations of the wire models (ciwirefit.toml, with its limits file) of the path-cell Liberty (pathcells.toml) and of the pad's Liberty (gpiov2.toml), the corner table that all three include (corners.toml), the benches and timing rows of each line set (heldout.ci.toml and heldout.all.toml, written by tools/signoff_tables.py, which bring the planted faults of ciwirefit.faults.toml) and the pending list |
| tests/ | unit tests, test inputs (cases/), files from elsewhere (fixtures/), planted faults (faults/) |
| scripts/ | the Yosys scripts, OpenSTA Tcl and SDC of the mapping step, the OpenSTA Tcl that reads a SPEF back, and the one that times the benches' whole paths (time_paths.tcl) |
| tools/ | the two commands, their set-up and pinned package versions, the sign-off table writer, the benchmark and the comparison of two held-out runs (compare_runs.py) |
| doc/ | the design notes and the design review table |
| reports/ | the committed reports of the last full runs |

A package imports only those above it in the table, and line and cells do not import each other. tests/test_layout.py fails on any other import, on modules that import each other in a circle and on a module of more than 600 lines. The code takes every cell, layer and resistor name, and the place of every fact it reads in the kit, from the kit description, so a second kit comes as a file of its own beside sky130.toml (for example, `[layers.met4]` gives the GDS layer 71/20, the Magic type `allm4`, the width rule met4.1 and the card `sky130_fd_pr__res_generic_m4`).
