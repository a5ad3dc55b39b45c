# KAPRI

KAPRI is a library of upset-hardened storage and counter cells for IHP SG13G2, drawn to sit in the kit's 3.78 um rows beside sg13g2_stdcell. The cells are double height (two kit rows, ground on both outer rails and VDD in the middle) on the site `kapri_double`, 0.48 by 7.56 um. The circuits follow the HQNUT paper (Sections 2.1 and 3.1), re-sized for sg13_lv devices at 1.2 V.

## Cells

| cell | function | ports | size (um) |
|---|---|---|---|
| kapri_c2_1 | two-input C-element, inverting, weak keeper | A B Y | 2.88 x 7.56 |
| kapri_mc2_1 | modified C-element (C-element of A and not B), weak keeper | A B Y | 3.84 x 7.56 |
| kapri_isinv_1 | input-split inverter, A on the PMOS gate, B on the NMOS gate, three-state output | A B Y | 2.40 x 7.56 |
| kapri_hqlat_1 | HQNUT latch, transparent while CLK = 1, Q follows D | D CLK Q | 32.16 x 7.56 |

Every cell also has VDD and VSS, and every cell has a Liberty file at each corner and a Verilog model. kapri_hqlat_1 is a Liberty latch (enable CLK, data_in D) whose setup, hold and pulse-width points pass only when Q and every storage node settle at the captured value. The rest of the plan (flip-flop, counter bit, hit register, spacing and leakage benches and the test chip) is listed in `signoff/pending`.

## Node-upset checker

`kapri.upset` runs the node-upset checking algorithm of the HQNUT paper (Section 3.2) on logic models of storage cells, with values 0, 1 and X. The models of the SHLR and HQNUT latches are in `tests/cases/upset`. A recogniser reads a drawn cell from its schematic or its extracted netlist into the same model: transmission gates, channel-connected stages, clock enables and keepers. The design note on the checker in `doc/` gives the results.

    python3 -m kapri.upset check tests/cases/upset/hqnut.txt --largest 5 --reverse   # every set of one to five nodes, both stored values
    make upset-models                                                              # the paper models against the paper's results
    make upset-hqlat                                                               # the extracted kapri_hqlat_1, as bench upset_hqlat runs it
    make upset-compare                                                             # the extracted latch, folded, against the hand model

Bench upset_hqlat in signoff/kapri.toml runs the checker on the extracted latch, and signoff judges its locked row hqlat_extracted. The [[fault]] feedback_cut, which ties one input of n1's modified C-element to VSS, must fail that row.

The paper's results stand in the locked table `tests/fixtures/hqnut_paper_results.toml`, and `make upset-models`, part of `make check`, judges them. signoff's spec table takes only figures of extracted cells, which a bench reads from the cell's netlist, and the paper models are logic with no netlist.

## Strike benches

`kapri.strike` strikes the extracted kapri_hqlat_1 in ngspice with the double-exponential current of the HQNUT paper's Equation (1), written as a PWL source whose delivered charge every run checks to within 1%. Bench qcrit finds the critical charge of every node of the latch and of the storage nodes of sg13g2_dfrbp_1, and bench sets_hqlat strikes a fixed list of node sets at 150 fC a node and compares each verdict with the node-upset checker. signoff runs both at each locked corner; the design note on strikes in `doc/` gives the results.

    make strike-qcrit CORNER=typ_1p20V_25C   # critical charge, table in build/strike/qcrit/CORNER
    make strike-sets CORNER=slow_1p08V_125C  # the fixed sets, table in build/strike/sets/CORNER

The [[fault]] feedback_cut_sets plants the patch of feedback_cut and must fail the locked row hqlat_sets.

## Set-up on a fresh machine

The project needs the machine's EDA tools (KLayout with its Python module, Magic, Netgen, ngspice, OpenROAD and Yosys), OpenROAD-flow-scripts in `$FLOW_HOME`, the IHP SG13G2 PDK in `$PDK_ROOT`, GNU make, the sign-off command `signoff`, and a `python3` of 3.11 or newer with pip and the klayout module, into which pip may install (the machine's pyenv Python, not Debian's own `/usr/bin/python3`, which refuses pip installs). These come with the machine. Everything else is installed by the two commands below, run from a fresh clone:

    make          # builds the library: GDS, LEF, extracted netlists, Liberty and Verilog under build/
    make check    # installs what the checks use, runs the unit tests, rebuilds every view and the routed block, runs the own checks, `signoff run signoff/kapri.toml` and `signoff run signoff/kapri_fast.toml`, and prints signoff/pending

`make` first looks for the tools the build needs and stops with the name of one that is missing. `make check` (through `make setup`) also looks for the tools of the checks, installs pytest from `requirements.txt` with pip, and installs the Debian packages `patch` (signoff's fault runs) and `time` (the step timings) with apt-get where they are missing, which needs root. `.ci/run` installs make where it is missing and then runs `make check`.

`make block` has OpenROAD-flow-scripts place and route block/, a small block with every row cell beside kit cells, into build/block (about two minutes); `make check` builds it too, and signoff's routed check runs the kit's DRC and LVS on it.

`signoff` is the project's sign-off. Only a run whose last line is `SIGNOFF PASS` is signed off. signoff/kapri.toml signs off the library at the two locked corners, and signoff/kapri_fast.toml the fast-corner Liberty, which no locked corner covers. `SIGNOFF OPEN` means that every failing item stands on the pending list, which is the state of this library until every row of `signoff/pending` is gone.

## Layout

| path | holds |
|---|---|
| kapri/pcells | own PCells (library KAPRI): rails and taps, wells and implants, transistor stacks, gate contacts, vias |
| kapri/cells | one layout generator a cell; `python3 -m kapri.cells` writes build/gds |
| kapri/lef.py | LEF writer that reads the GDS; `lef/` holds the committed LEF |
| kapri/characterise | ngspice characterisation on the extracted netlists and the Liberty writer; `lib/` holds the committed Liberty of each locked corner and of the kit's fast corner |
| kapri/verilog.py | Verilog writer that reads the typical Liberty; `verilog/` holds the committed models |
| cells | schematics, written apart from the layouts |
| block | the routed block: its netlist generator and netlist, constraints and ORFS configuration; kapri/blockplace.py reports its placement |
| kapri/upset | the node-upset checker: circuit model, Algorithm 1, model files, netlist recogniser, report |
| kapri/strike | strike source, hold states, critical-charge bisection, fixed node sets and their agreement with the checker |
| benches | ngspice benches and their runners, among them the write, retention and function benches of the latch |
| signoff | kapri.toml, kapri_fast.toml, the locked limits copy, the pending list |
| tests | unit tests; tests/cases for own inputs, tests/fixtures for files from elsewhere (the locked table of paper results), tests/faults for fault patches; tests marked `extracted` read build/extracted and run with the own checks (`make recognise-extracted`) |
| doc | design notes, the review table, the CI budget |

The locked limits and the locked table of paper results are copied in with `rsync -rl --exclude pending ../shared/lock/ .` and are never edited here. After a change to a generator, a schematic or the characteriser, `make update-views` copies the rebuilt LEF, Liberty and Verilog into `lef/`, `lib/` and `verilog/`, and the committed files are compared with the rebuilt ones in sign-off. `make` runs `signoff extract` for the netlists that the characterisation simulates, and takes about half an hour of CPU time, most of it in ngspice on the latch (see the CI budget note in `doc/`).
