# dancap_sizer

dancap_sizer sizes, netlists and lays out switched-capacitor and gm-C circuits on the SKY130 1.8 V devices. Its first product is the analog core of an 8 MHz FLL-locked RC frequency reference. A ping-pong switched-capacitor resistor (SCR) is balanced against three delta-sigma switched resistors, a gm-C integrator closes the loop, and a current-starved ring VCO runs at the output frequency. The core is trimmed at three temperatures over −40 to 125 °C.

The loop is the temperature-compensated oscillator of "Highly Stable Integrated RC-Based Frequency References", Chapter 2. This release builds its first cell, the SCR (tco_scr), from the sizing tables through layout and sign-off. The other cells are listed in signoff/pending until they are built.

## Installing

You need the following on PATH:

| Tool | Used for |
|---|---|
| tclsh 8.6 with tcllib | the program and its unit tests (tcltest) |
| ngspice 45 | switch tables and benches |
| Magic 8.3 | layout, LEF, extraction |
| Netgen, KLayout | LVS and DRC inside `signoff` |
| `signoff` | the project's sign-off command (required) |

The sky130A process kit must lie under `$PDK_ROOT`. On Debian, `apt-get install tcl tcllib make rsync patch` gives the rest. `.ci/run` installs the Debian packages it finds missing and checks that the other tools are present.

## Commands

Run these from the project's root.

| Command | What it does |
|---|---|
| `make` | sizes the cells, writes every netlist and layout into build/, and runs `signoff run signoff/tco.toml` |
| `make test` | runs the unit tests, then `make` |
| `make lock` | copies the locked specification into signoff/ (`rsync -rl --exclude pending ../shared/lock/ .`) |
| `make crossings` | runs each cell's bench outside CI at the crossing corners (ss transistors with low passives at −40 °C, ff with high passives at 125 °C) and at ss with high passives at −40 °C, all at 1.62 V |
| `make views` | copies the built LEF into lef/, the committed view that sign-off compares with each new build |
| `make clean` | removes build/ |

The program itself is `bin/dancap_sizer STEP ?CELL? ?--design FILE?`. Without a cell, a step runs on every cell that has it, in the order of the package's cell list. Every step takes `--design FILE` (default design/tco.tcl) and prints its progress.

| Step | Output |
|---|---|
| `tables` | switch tables at tt, ss and ff and at −40, 27 and 125 °C, cached in build/tables by a hash of their deck |
| `size` | build/sizing/CELL.tcl, stamped with a hash of the design input, and the cell's report in build/sizing/CELL.txt |
| `netlist` | build/netlist/CELL.spice |
| `layout` | build/layout/CELL.mag, drawn by Magic, and build/lef/CELL.lef |
| `crossings` | the cell's bench on build/extracted/CELL.spice at the crossing corners |

A design input that is garbled, names an unknown key or a kit that is not installed stops the program before it writes anything. A step that reads a sizing refuses one that was written for another design input, so you must run `size` again after you change the design.

The specification's limits are read from signoff/tco.limits.toml, never copied into the design input. The design input holds the start values and the aims of the sizing, such as `gamma_target`.

## Sign-off

`signoff run signoff/tco.toml` judges the build: DRC, LVS, extraction and LEF of each cell, and the specification rows on the extracted netlists at the corners tt, ss_cold and ff_hot. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every item that failed stands in signoff/pending, and no release is made while that list holds a row.

signoff/pending has one row for each row, cell and fault of the specification that is not built or not yet met, with its reason. Rows keyed `tco:CHECK:ITEM` are judged by `signoff`. Rows keyed `tco_core:...` name the cells, faults and stretch rows that do not exist yet. signoff/tco.limits.toml is the locked specification and is never edited.

## SCR sizing

The SCR resistance follows the two-phase form of eq. 2.5,

    R_SCR = (T / C_R) · (coth(γ_c/2) + coth(γ_s/2)) / 2,   γ_p = (T − t_dead − t_d,p) / τ_p

which equals (T/C_R)(1 − x_c x_s)/((1 − x_c)(1 − x_s)) with x_p = exp(−γ_p). The delay t_d,p and tail time constant τ_p of each path come from a transient of C_R settling through that path from its real starting voltage, fitted between 5 % and 0.5 % of the step. C_R is the charge that one share delivers into V_FB over VDD − V_FB, so it holds the switch junctions as well as the MIM capacitor. After layout, the program extracts the cell with Magic and adds the wiring capacitance of the top plate to C_R, stretching each path's settling in proportion. The program picks the narrowest switch whose γ at the worst corner reaches `gamma_target`, fails where γ drops below `gamma_min` (16), sizes the dummies at half the switch, and picks the narrowest steering switch that keeps the leakage into V_FB at 125 °C within `leak_ppm` of the SCR current.

The SCR bench (benches/scr.tcl) drives the extracted tco_scr with ideal non-overlapping phases against ideal V_FB and V_BUF sources at VDD/4. It measures R_SCR from the mean current into V_FB at the design period and at a short period where the coth–tanh term 2/sinh(γ) averages 4 %, and prints `error_pct`, the measured value over the program's less one, for both. It also prints `gamma_min`, the smaller γ of the two paths at the design period from the program's tables. doc/tco_scr.rst lists the sizes and the figures of the last recorded run.

## Layout of the project

| Path | Contents |
|---|---|
| bin/dancap_sizer | command entry, which only dispatches a step to the cells |
| lib/dancap/ | Tcl package: kit devices and corners, design input, specification limits, ngspice runner, switch tables, netlist primitives, Magic runner, drawing primitives (draw.tcl, sourced inside Magic) and extraction reader |
| lib/dancap/cell/ | one file and namespace per cell, each with the procs size, netlist, draw and bench |
| lib/dancap/model/ | system models: the three-point trim solver |
| design/tco.tcl | design input |
| benches/ | sign-off benches; benches/probes/ holds single-block probe decks |
| lef/ | committed LEF abstracts, generated by `make views` |
| signoff/ | tco.toml, the locked tco.limits.toml, pending |
| tests/ | unit tests; tests/cases/ for the project's own inputs, tests/faults/ for planted faults |
| doc/ | datasheet of tco_scr (doc/tco_scr.rst) and the design review table |
| build/ | everything generated (never committed) |
