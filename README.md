# dancap_sizer

dancap_sizer sizes, netlists and lays out switched-capacitor and gm-C circuits on the SKY130 1.8 V devices. Its first product is the analog core of an 8 MHz FLL-locked RC frequency reference. A ping-pong switched-capacitor resistor (SCR) is balanced against three delta-sigma switched resistors, a gm-C integrator closes the loop, and a current-starved ring VCO runs at the output frequency. The core is trimmed at three temperatures over −40 to 125 °C.

The loop is the temperature-compensated oscillator of "Highly Stable Integrated RC-Based Frequency References", Chapter 2. This release builds the balance network (tco_bal) from the sizing tables through layout and sign-off: the SCR (tco_scr), the three reference paths (tco_rref), C_FB (tco_cfb), the V_REF divider (tco_vref), the V_FB buffer (tco_buf) and its bias (tco_bias). It also builds the first cells of the loop: the chopped integrator (tco_int, sized from gm/ID tables by a linear loop model) and the current-starved VCO (tco_vco, sized from a swept VCO table, with a least starve current and a Schmitt-trigger restorer so that it runs cleanly with V_C on either rail), each drawn and signed off in DRC, LVS, extraction and LEF. The whole core (tco_core) places tco_bal, tco_int, tco_vco and a second tco_bias for the integrator in one layout, signed off in the same four checks. Its lock bench is listed in signoff/pending until it is built, and so is the integrator's offset row until tco_int meets it. The built core does not yet lock, and at ff_hot its blocks draw more than the specification's 40 µA.

## Installing

You need the following on PATH:

| Tool | Used for |
|---|---|
| tclsh 8.6 with tcllib | the program and its unit tests (tcltest) |
| ngspice 45 | tables and benches, with XSPICE and d_cosim |
| Verilator | the modulators' library for d_cosim, built by `ngspice -- vlnggen` |
| Icarus Verilog | the modulators' unit tests |
| Magic 8.3 | layout, LEF, extraction |
| Netgen, KLayout | LVS and DRC inside `signoff` |
| `signoff` | the project's sign-off command (required) |

The sky130A process kit must lie under `$PDK_ROOT`. On Debian, `apt-get install tcl tcllib make rsync patch` gives the rest. `.ci/run` installs the Debian packages it finds missing and checks that the other tools are present.

## Commands

Run these from the project's root.

| Command | What it does |
|---|---|
| `make` | sizes the cells, writes every netlist and layout into build/, and runs `signoff run signoff/tco.toml` |
| `make test` | runs the unit tests (Tcl, and the Icarus tests of the modulators), then `make`; a failing case named in tests/misses.txt is a listed miss and does not fail the run |
| `make lock` | copies the locked specification into signoff/ (`rsync -rl --exclude pending ../shared/lock/ .`) |
| `make crossings` | runs each cell's bench outside CI at the crossing corners (ss transistors with low passives at −40 °C, ff with high passives at 125 °C) and at ss with high passives at −40 °C, all at 1.62 V |
| `make views` | copies the built LEF into lef/, the committed view that sign-off compares with each new build |
| `make clean` | removes build/ |

The program itself is `bin/dancap_sizer STEP ?CELL? ?--design FILE?`. Without a cell, a step runs on every cell that has it, in the order of the package's cell list. Every step takes `--design FILE` (default design/tco.tcl) and prints its progress.

| Step | Output |
|---|---|
| `tables` | switch tables at tt, ss and ff and at −40, 27 and 125 °C, and resistor tables of the three path devices at −40, −30, 27, 43, 115 and 125 °C, cached in build/tables and build/resistors by a hash of their deck; the gm/ID tables of nfet_01v8 and pfet_01v8 (build/gmid) and the VCO table (build/vco) are built the same way by the sizing of tco_int and tco_vco |
| `digital` | the d_cosim library of the three delta-sigma modulators and the acquisition counter (digital/tco_dsm.v: BW stays high for `acq_periods` CK edges after EN rises, then steps the integrator's bandwidth down), cached in build/digital by a hash of the Verilog |
| `size` | build/sizing/CELL.tcl, stamped with a hash of the design input, and the cell's report in build/sizing/CELL.txt |
| `netlist` | build/netlist/CELL.spice |
| `layout` | build/layout/CELL.mag, drawn by Magic, and build/lef/CELL.lef |
| `crossings` | the cell's bench on build/extracted/CELL.spice at the crossing corners |

A design input that is garbled, names an unknown key or a kit that is not installed stops the program before it writes anything. A step that reads a sizing refuses one that was written for another design input, so you must run `size` again after you change the design.

The specification's limits are read from signoff/tco.limits.toml, never copied into the design input. The design input holds the start values and the aims of the sizing, such as `gamma_target`.

## Sign-off

`signoff run signoff/tco.toml` judges the build: DRC, LVS, extraction and LEF of each cell, and the specification rows on the extracted netlists at the corners tt, ss_cold and ff_hot. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every item that failed stands in signoff/pending, and no release is made while that list holds a row.

signoff/pending has one row for each row, cell and fault of the specification that is not built or not yet met, with its reason. Rows keyed `tco:CHECK:ITEM` are judged by `signoff`. Rows keyed `tco_core:...` name the own rows, rules, faults and stretch rows that are not built or not met yet. signoff/tco.limits.toml is the locked specification and is never edited.

## SCR sizing

The SCR resistance follows the two-phase form of eq. 2.5,

    R_SCR = (T / C_R) · (coth(γ_c/2) + coth(γ_s/2)) / 2,   γ_p = (T − t_dead − t_d,p) / τ_p

which equals (T/C_R)(1 − x_c x_s)/((1 − x_c)(1 − x_s)) with x_p = exp(−γ_p). The delay t_d,p and tail time constant τ_p of each path come from a transient of C_R settling through that path from its real starting voltage, fitted between 5 % and 0.5 % of the step. C_R is the charge that one share delivers into V_FB over VDD − V_FB, so it holds the switch junctions as well as the MIM capacitor. After layout, the program extracts the cell with Magic and adds the wiring capacitance of the top plate to C_R, stretching each path's settling in proportion. The program picks the narrowest switch whose γ at the worst corner reaches `gamma_target`, fails where γ drops below `gamma_min` (16), sizes the dummies at half the switch, and picks the narrowest steering switch that keeps the leakage into V_FB at 125 °C within `leak_ppm` of the SCR current.

The SCR bench (benches/scr.tcl) drives the extracted tco_scr with ideal non-overlapping phases against ideal V_FB and V_BUF sources at VDD/4. It measures R_SCR from the mean current into V_FB at the design period and at a short period where the coth–tanh term 2/sinh(γ) averages 4 %, and prints `error_pct`, the measured value over the program's less one, for both. It also prints `gamma_min`, the smaller γ of the two paths at the design period from the program's tables. doc/tco_scr.rst lists the sizes and the figures of the last recorded run.

## Reference paths and C_FB

`size tco_rref` sizes the three paths from the resistor and switch tables and the trim solver, in the flat case (res_xhigh_po as ngspice simulates it) and the card case (R1 scaled by its card TC), at tt, ss and ff. Each path has a fine leg of `fine_fraction` of its 100 kΩ unit leg and binary static legs from the fine leg up to the count that reaches every share the trim needs with the specification's range factor. Every switch in a leg keeps R_on below `path_ron` of the leg at every corner and temperature of the switch tables. No fine leg may leak more than `leak_share_max` of its own current at 125 °C. The step then measures the net charge that one on-off cycle of each fine leg moves into V_FB on the cell's own netlist (build/toggles), and the period model (lib/dancap/model/period.tcl) picks the smallest C_FB/C_R of `cfb_ratios` for which modulated minus static stays within 2000 ppm for every corner's trim words in both cases, and for which that difference moves by at most 200 ppm from −40 to 125 °C. Where no ratio meets both, it takes the one with the least worst gap and prints UNMET. It also runs the closed loop on every word set. build/sizing/tco_rref.txt holds the shares, codes and words, range factor and condition number per corner and case, the legs with their leakage, the switching charge, the ratio pick and the closed-loop runs.

## Balance bench

benches/bal.tcl runs the extracted tco_bal in test-clock mode with the digital side in the deck (the modulators through d_cosim, the divider, phases and chopper as XSPICE models). Every run starts from the operating point with EN high, holds V_FB for one period at the period model's mean, and settles the mean of V_FB from two windows of whole periods (two periods each for a unit leg, four for a word set, or whole modulator sequences) with the node's time constant. The runs share one ngspice session and change the legs, words and presets with `alter` on their sources, since a `reset` would expand the extracted netlist again (about 15 s each). Each corner runs one word set, the model's worst, with its fine legs off and modulated; the nominal words were left out to keep the bench within the CI budget on two cores (at tt they read a gap of +250 ppm against the model's +304 in a run of 2026-12-22). It prints:

| Figure | Meaning |
|---|---|
| `static_error_pct` | the static F_i of each path's unit leg, the others off, against the period model's; the path farthest off |
| `gap_worst` | modulated minus static, in ppm of the balance figure (mean V_FB − V_REF over 3 VDD/16), at the model's worst words, fine words rounded to 3 bits so that a modulated run repeats every 8 periods |
| `model_error_ppm` | the bench's gap at the worst words less the model's, printed only where the model's gap is 600 ppm or more, so that a model off by a factor of 2 either way would miss the row; where no trim solution reaches it, the bench also tries the worst solution's static codes with every fine word at 1, 4 or 7 eighths, and then moves one static code or fine word a step at a time, for up to four rounds, toward a larger gap |
| `buffer_offset_mv` | V_BUF − V_FB at the toggle instants of the modulated runs, the sample farthest off |
| `wander_ppm` | the period model's wander of the 4 µs windows after lock, late in a 400 µs closed-loop run, every corner's words, with the loop at `ugf_acquire` for `acq_periods` and then at `ugf_track` (8 kHz; the plan's 12 kHz wandered by 593 ppm) |

The static estimate takes the run with every fine leg off and adds each fine leg's conductance (from the unit runs) and half its leakage (from the resistor tables, taken with both ends at V_FB; a leg's junction current spreads along it and splits between its two ends, and an operating point of the extracted R2 leg at tt, 125 °C read 0.52) in proportion to its word, linear in the node current. The fine legs' switching charge in the model is measured on tco_rref as extracted (`make` extracts it before sign-off), since the drawn cell's wiring couples each leg's top node unequally to its two steering gates. `make crossings` runs the bench at the crossing corners.

## Core

tco_core holds the blocks below. The switch drivers of the reference paths are the gate column inside tco_bal, and tco_scr, tco_int and tco_vco drive their own switches, so the core adds no drivers of its own.

| Block | Connections |
|---|---|
| tco_bal | every port of the core but CKSEL, CKEXT, CKOUT, CHOP and BW; its VBUF stays inside |
| tco_int | VFB and VREF from tco_bal, V_C to tco_vco, IBIAS from the second tco_bias, and CHOP, EN and BW from the ports |
| tco_vco | V_C, EN, CKSEL, CKEXT and CKOUT |
| tco_bias | EN, and IBIAS to tco_int |

BW is a port beyond the plan's list, because the acquisition counter of the digital side steps the integrator's bandwidth through it. tco_int's IBIAS is a diode-connected PMOS from VDD whose current leaves through the pin into the NMOS sink of tco_bias, and `size tco_core` checks both netlists for that. The sizing of tco_int reads 0.67 to 1.47 µA from that pair over the corners (0.96 µA at tt, 27 °C, against ΔV_GS/R = 0.105 V/105 kΩ = 1.0 µA).

The layout keeps tco_bal in its own frame and carries its metal3 channel to the right. tco_int stands above the channel to the right of tco_rref, the second tco_bias in the free corner between them, and tco_vco, turned half round, under a deeper part of the channel to the right of tco_vref. Every block port drops to its track on metal2. The ports of tco_bal stay where it has them, SEL1 to SEL3 are carried up to the top edge, and CHOP, BW, CKSEL, CKEXT and CKOUT leave at the right edge. The cell measures 384.94 by 214.76 µm (82,670 µm²), over the 80,000 µm² of the specification. tco_bal alone takes 67,654 µm², and with tco_int and tco_vco the blocks take 83,000 µm² before any wiring.

## Integrator offset bench

benches/int.tcl measures the residual input offset of the extracted, chopped tco_int while it tracks (BW low), the state that holds after lock and during every trim or supply reading. The cell runs with tco_bias and the ring's load on V_C, chopped at F_OUT/N/16. Its VFB pin sees VDD/4 behind 3 R_REF/4 with C_FB, and its VREF pin sees VDD/4 behind the divider's Thevenin resistance and decoupling, so the chopper's DC charge into either node shifts the figure as it does in the core. For the operating point an ideal servo from V_C drives the VFB pin and holds V_C at the VCO's lock value. Then the servo opens and an ideal source holds the input at −0.5 mV and later at +0.5 mV, for one chopper period each, after three periods of settling from the operating point and one after the step. V_C drifts by d = −g (x + V_os) a period at input x, so the two windows give the cell's own gain g and its offset V_os. The bench stops where g lies outside 0.25 to 4 times the model's G_M T_CHOP/C_INT.

| Figure | Meaning |
|---|---|
| `offset_mv` | V_os, the input in series with V_FB that the integrator nulls. The loop settles where mean V_FB − V_REF = −V_os, so a test-clock reading leaves out −16 V_os/(3 VDD) of frequency |
| `gain_ratio` | g of the run over the model's |
| `drift_uv` | mean drift of V_C per chopper period over the two windows |
| `kick_vfb_na`, `kick_vref_na` | mean current from the VDD/4 source into V_FB and into V_REF, the chopper's DC charge |

An offset far outside ±0.5 mV is extrapolated on the run's own gain and tells you only that the cell has no null near zero. Each run files its figure in build/offsets/tco_int/CORNER_TEMP_VDD_SEED.tcl (a minus sign written as m, seed 0 without mismatch), a dict with `offset_mv`, the gain ratio and the two kick currents. The supply and trim benches read it with `::dancap::offsets::offset_mv`, which fails on a missing, garbled or mislabelled file.

The own row int_offset holds `offset_mv` within ±0.125 mV, the supply budget's 0.02 %/V at 0.16 %/V per mV, at −30, 43 and 115 °C and at 1.62 and 1.98 V, over 3 mismatch samples at tt. A run takes 12 to 15 s of CPU, so the row's 18 runs take about 4 minutes, and the 10 samples of supply_sensitivity_mc would take 13. You can run the row alone with `signoff sim signoff/tco.toml int --samples 3`.

The present tco_int fails the row by three orders of magnitude. At every chopper edge the output chopper moves each pair drain between the mirror diode (about 0.40 V while tracking) and the first stage's output (about 0.58 V), and the charge comes out of the output node, about 5 nA at 500 kHz on the extracted cell against tracking legs of 2.5 nA. V_C then rises by 1.2 to 5.4 mV a period at either input level, and still by 0.7 mV a period with 300 mV at the input, so the cell has no null while tracking. In a signoff sim of 10 samples on 2026-12-22 the extrapolated figure read −86 to −213 mV. The drift halves with the chopper clock and stops with the chopper held, and the schematic drifts by 1.15 mV a period against 3.07 mV extracted, the rest being the wiring on the drain nodes.

## Layout of the project

| Path | Contents |
|---|---|
| bin/dancap_sizer | command entry, which only dispatches a step to the cells |
| lib/dancap/ | Tcl package: kit devices and corners, design input, specification limits, ngspice runner, switch tables, netlist primitives, Magic runner, drawing primitives (draw.tcl, sourced inside Magic), extraction reader and the integrator's filed offsets |
| lib/dancap/cell/ | one file and namespace per cell, each with the procs size, netlist and draw, and a bench where the cell has one; tco_core.tcl assembles the core |
| lib/dancap/model/ | system models: the three-point trim solver, the reference path sizing and the period model |
| digital/ | the modulators in Verilog and their Icarus testbench |
| design/tco.tcl | design input |
| benches/ | sign-off benches; benches/probes/ holds single-block probe decks |
| lef/ | committed LEF abstracts, generated by `make views` |
| signoff/ | tco.toml, the locked tco.limits.toml, pending |
| tests/ | unit tests; tests/cases/ for the project's own inputs, tests/faults/ for planted faults |
| doc/ | datasheets of tco_scr and tco_bal, and the design review table |
| build/ | everything generated (never committed) |
