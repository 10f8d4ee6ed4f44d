Design review
=============

This table is the project's own record of the ways the TCO core is known to fail its specification. For each row you find a failing case in numbers, its severity, what the design does about it, and the test, sign-off row or planted fault that you can run to see that the fix holds. Rows R1 to R15 are the findings of the Design review of the TCO plan, and their figures are the ones given there. Rows C1 to C4 are the four cases of "Cases from a second review of the plan", and their figures come from the probe decks in benches/probes. When a row names a part that is not built yet, its rule goes into that part's description and the row stays on signoff/pending until the part lands.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 16 26 7 24 23

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - Eq. 2.5 written with the shortened phase in the prefactor and one switch resistance for both phases
     - An SCR half with C_R = 1.1 pF and 1 ns dead time at 18 ns per phase reads 17.69 kΩ in ngspice, while the old formula gives 15.66 kΩ (−11.5 %).
     - high
     - T stays in the prefactor, and the charge and share phases each get their own γ. With equal phases the two-phase form reduces to (T/C_R) coth(γ/2) (Highly Stable Integrated RC-Based Frequency References, section 2.2.1).
     - tests/scr.test checks the two-phase form against hand values (coth(2.5) = 1.01357 at γ = 5, and 305.698 kΩ for γ_c = 4 and γ_s = 8 at T/C_R = 300 kΩ) and the program's R_SCR against a hand calculation, tightly enough to catch a factor of 2. Row scr_resistance held within −0.05 to +0.02 % at both periods in the sign-off run of 2026-12-21 (doc/tco_scr.rst).
   * - R2
     - The small-signal on-resistance misses the switch's saturation at the start of each phase
     - With 20 ns phases at tt, ngspice lies above the formula by 2.2 % at −40 °C, 3.5 % at 27 °C and 6.7 % at 125 °C. At 80 ns it agrees within 0.4 %.
     - high
     - R_S of each phase comes from a transient table of C_R settling through that switch path from its real starting voltage, fitted to a delay and a tail time constant, per corner and temperature.
     - The transient settling tables of ``bin/dancap_sizer tables``. On them the small-signal γ reads 3 to 7 % above the transient one at T = 125 ns (``make`` of 2026-12-21), and tests/tables.test holds the two within 15 % of each other. tests/runner.test makes a failed, empty or garbled ngspice run an error, so it can never enter a table as zero. Row scr_resistance at both phase lengths, on the extracted cell with its junctions and top-plate wiring in the model.
   * - R3
     - At the design γ, coth and tanh cannot be told apart
     - At γ = 60, coth(30) − tanh(30) is about 4e-26.
     - high
     - scr_resistance adds a phase short enough that the settling term 2/sinh(γ) is at least 3 %.
     - The [[fault]] coth_to_tanh must fail spec:scr_resistance at the short phase, where the bench sets 2/sinh(γ) to 4 %. In the sign-off run of 2026-12-21 it moved the error to +4.10 % and was caught.
   * - R4
     - Switching whole paths with the modulators breaks F = Σ α_i F_i at C_FB/C_R = 16
     - In the period model at r = 16 with a 2/T clock, the error is −2,750 ppm at α = (0.9, 0.05, 0.05), −31,000 ppm at (0.5, 0.3, 0.2) and −64,800 ppm at (¼, ¼, ½), and 100 µs windows spread by ±1.2 %.
     - high
     - One modulator decision per period on the share edge, r sized from a modulated period model (start 64), and the words fine-tuned and the trimmed error measured with the modulators running.
     - The period model (lib/dancap/model/period.tcl) simulates the share, the paths and the modulated fine legs period by period, each toggling leg as a distributed RC line; tests/period.test holds it against a hand case, a two-period closed form, an ideal ngspice run and a 40-section ngspice line. It picks C_FB/C_R from every corner's trim words in both cases (48). The own row period_model compares it with the balance bench on the extracted tco_bal, whose model takes the fine legs' switching charge from tco_rref as extracted: met at tt (+84 ppm) and pending at ss_cold (+604 ppm) and ff_hot (not judged), .ci/run of 2026-12-22. Rows trim_error and trim_linearity come with the trim bench, not built yet.
   * - R5
     - Raising C_FB/C_R alone breaks the lock budget
     - At r = 100 and N = 4, τ_F2V is 12.6 µs, the unity-gain frequency at 60° margin is at most 7.3 kHz, and settling to 0.1 % takes 120 to 180 µs.
     - high
     - N = 1 (T = 125 ns), so τ_F2V is about 2 µs at r = 64. The integrator may add a zero.
     - tests/design.test makes a garbled design input or an unknown key an error, so the N = 1 of design/tco.tcl cannot be lost to a silent default. Rows lock_time and lock_model come with tco_int, tco_vco and the lock bench, not built yet.
   * - R6
     - A one-stage gm-C integrator leaves the VCO's own drift in the output
     - R_out = 11.5 MΩ, C_INT = 5 pF and a 25 kHz unity-gain frequency give LG(0) ≈ 9. The ring moves −106 %/V open loop, which leaves −10.6 %/V closed loop.
     - high
     - A two-stage integrator with 80 dB or more at every corner, and LG(0) in the supply and temperature budgets.
     - Row supply_sensitivity and the program's report of LG(0). These come with tco_int, tco_vco and the supply bench, not built yet.
   * - R7
     - The series R_on of the path switches depends on VDD
     - 115 kΩ with two nfet 1/0.15 in series gains 0.28 % of conductance from 1.62 to 1.98 V (0.26 % when run again), which is 0.78 %/V from this term alone.
     - high
     - Path switches sized so that R_on stays below 0.05 % of the path. The program computes every term of the supply budget.
     - Rows supply_sensitivity and supply_sensitivity_mc, with tco_rref and the supply bench, not built yet.
   * - R8
     - An off diffusion resistor hanging on V_FB leaks at 125 °C
     - res_generic_nd of 150 kΩ at w = 0.42 µm with both ends at 0.45 V leaks 17.4 nA at 125 °C. That is 5,800 ppm of a 3 µA path and still +2,770 ppm after trim.
     - high
     - The modulator switch of a diffusion path sits at its V_FB end so that an off resistor does not rest on V_FB. The junction diodes count in the leakage budget, and R_REF is lowered to 100 kΩ. Row C4 changes where an off resistor rests.
     - The off-current tables at 125 °C give the SCR's share of the leakage budget: 11.9 pA out of V_FB against 450 pA (``make`` of 2026-12-21). Row trim_error at 125 °C and the leakage figure of the trim bench come with tco_rref and the trim bench, not built yet.
   * - R9
     - The CI compute budget did not close
     - A 154-device probe costs 3.3 ms per timepoint at 680 timepoints per µs, so 100 µs costs 150 to 225 s. Trim, Monte Carlo and faults needed at least 370 CPU-minutes against 120.
     - high
     - Test-clock mode for trim, verification and supply. Closed-loop runs only for lock and the loop check. Monte Carlo from operating-point conductances with one full check.
     - .ci/run prints the time of each stage. A clean clone on two cores took 3471 s on 2026-12-22: 868 s of sizing (tco_rref's tables and period model about 480 s, tco_vco's table about 240 s), 426 s of unit tests and about 2100 s of sign-off, most of it the balance bench at three corners, which has since dropped its nominal words. A closed-loop lock bench on the extracted core would cost about 55 s of one core per simulated µs at the balance network's present size, so the lock and loop-check runs must be short or the core's device count must come down. Row loop_check comes with tco_core and the closed-loop bench, not built yet.
   * - R10
     - Lock within ±0.1 % per feedback period never holds with the words running
     - With the words toggling at r = 16, single periods deviate by 1.1 to 3.7 %, and a 2 mV offset leaves 930 ppm peak to peak of chopper ripple.
     - medium
     - Lock is judged on 4 µs windows (whole chopper periods) with the trimmed words running.
     - Row lock_time, with the lock bench, not built yet.
   * - R11
     - The C_FB/20 fault was mapped to rows that cannot see it
     - The static product F·R·C_R depends only on C_FB/C_R, and the trim absorbs it as a scale factor (0.9715 at 16, 0.8113 at 0.8). Only the modulated run moves, by −99,000 to −213,000 ppm.
     - medium
     - trim_error is taken from modulated runs, and the fault gets a second entry on trim_linearity.
     - [[fault]] cfb_twentieth as two named entries, with tco_cfb and the trim bench, not built yet. Both stand on the pending list.
   * - R12
     - The trim may absorb the γ ≈ 4 fault at 1.8 V
     - With γ from 4.0 to 6.3, 126 to 330 ppm remain after trim, while the same copy moves −8.4 to −13.6 %/V with supply.
     - high
     - A second entry on supply_sensitivity. The trim_error entry stays, and a pass there is listed as a miss.
     - tests/scr.test holds the γ ≥ 16 rule with a case just past 16. [[fault]] scr_switch_narrow as two named entries waits for the trim and supply benches and stands on the pending list.
   * - R13
     - Modulated measurements of 17-bit words need milliseconds to average
     - The first-order error is bounded by one step, so 200 ppm needs at least 1.25 ms of toggling.
     - medium
     - Words are rounded to 8 bits for measurement and averaged over whole 256-period sequences (32 µs). The rounding offset is added back through the static F_i.
     - A trim bench unit test of the rounding correction against one direct long run, with the trim bench, not built yet.
   * - R14
     - Lock from a far preset is slew-limited, and the lock model ignored it
     - V_C slews at a few hundred nA into C_INT across a 0.4 V move.
     - medium
     - The lock model adds slewing from the preset to the lock value. The preset comes from the VCO table per corner.
     - Row lock_model, with tco_int, tco_vco and the lock bench, not built yet.
   * - R15
     - With a flat res_xhigh_po the trim matrix is nearly singular and the negative branch is never used
     - The F2 and F3 columns differ only by their tc1 (1.422e-3 against 1.259e-3) and tc2, and the solution is α ≈ (0.82, −0.01, −0.02).
     - medium
     - The program reports the condition number, and a unit test with the card TC of res_xhigh_po exercises SEL = 1. Row C1 extends this from the solver to the sized core.
     - tests/trim.test solves the card case (R1 on its card TC, the diffusion resistors on theirs, at −30, 43 and 115 °C) to shares of 0.3120, −0.3967 and 1.0850 with a condition number of 516.9, and checks that R2 gets SEL = 1. It also holds a hand 3 × 3 case, a singular matrix and a garbled input. The path sizing prints the condition number at every corner in both cases (build/sizing/tco_rref.txt).

Cases of the second review
--------------------------

All four cases hold. Cases 1 and 4 were run in ngspice on the installed sky130A models. Cases 2 and 3 concern tco_int and tco_vco. They were worked from the formulas of dancap_sizer architecture (sections Test clock, Supply budget and Loop sizing) before those cells were built; both cells are now drawn, and case 3's floor is a sign-off row.

.. list-table::
   :header-rows: 1
   :widths: 4 16 30 7 22 21

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - C1
     - The paths are sized for a flat R1 that only the simulator has, so silicon may not trim
     - ngspice drops the body TC of res_xhigh_po. At w = 0.35 µm and l = 10 µm it reads 73,540.6, 73,546.4 and 73,507.9 Ω at −40, 27 and 125 °C, a fitted tc1 of −1.5e-6/°C against the card's −2.47e-3. The diffusion resistors follow their cards (tc1 1.416e-3 for res_generic_nd, 1.259e-3 for the p-diffusion card). With the card TCs, cancelling the first-order slope needs 63.5 % (n-diffusion alone) to 66.2 % (p-diffusion alone) of the conductance in the diffusion paths, while two 300 kΩ paths fully on give 66.7 % against R_REF = 100 kΩ. The full three-point solve at −30, 43 and 115 °C gives conductance shares of 0.312, −0.397 and 1.085, so a 300 kΩ p-diffusion path would need α3 = 3.26.
     - high
     - The paths are sized, and the trim rows are run, both on the kit's flat R1 and with R1 scaled by its card TC at each temperature, and one layout must pass both.
     - Probe resistor_tc.sp. The rule goes into the description of tco_rref and the trim bench, which are not built yet, and C1 stands on the pending list under trim_range.
   * - C2
     - The supply and trim rows read V_FB in test-clock mode, so the integrator's offset under mismatch is never counted
     - By the formula of dancap_sizer architecture (section Test clock), a residual offset V_os moves the frequency by 16 V_os/(3 VDD), which is 2,960 ppm per mV at 1.8 V, and its supply term is 16 V_os/(3 VDD²), 0.165 %/V per mV. A mismatch sample with 5 mV left after chopping gives 0.82 %/V against the 0.5 %/V limit, and the 0.02 %/V that the supply budget allots to this term allows only 0.12 mV. The locked loop_check row runs at 27 °C and 1.8 V on nominal devices, so no row sees a mismatch offset, and an integrator whose chopper cancels nothing could pass.
     - high
     - The simulated input offset of the extracted, chopped tco_int is added to every test-clock reading of the supply and trim rows, per mismatch sample.
     - Worked from the formulas of dancap_sizer architecture, no simulation. Once tco_int is built, a transient of the extracted integrator alone on a mismatch sample (tt_mm) at 1.62 and 1.98 V, chopper running and stopped, shows the offset as the mean V_FB − V_REF that holds V_C still. The rule goes into tco_int's description, and C2 stands on the pending list under supply_sensitivity_mc. The own row int_offset (benches/int.tcl) now measures the offset of the extracted, chopped tco_int while tracking, from the drift of V_C at two input levels, at −30, 43 and 115 °C and 1.62 and 1.98 V over mismatch samples, and files each run's figure for the supply and trim benches. A 2 mV source planted in series with VFB on the schematic while acquiring reads back as 1.998 mV (tests/intoff.test). The present cell has no null while tracking, because its output chopper pumps about 5 nA out of the first stage's output, so the row stands on the pending list.
   * - C3
     - The loop can stop for good when a reversed path is on and the VCO stalls
     - With SEL3 = 1 and the modulators frozen at S1 = S2 = 0 and S3 = 1 while EN is low, R3 pulls V_FB to 1.8 V. When EN rises, V_FB starts 1.35 V above V_REF and decays with τ_F2V ≈ 2 µs. The error integrates to 2.7 V·µs. Divided by 3 VDD/16 = 0.3375 V, the V_FB shift of a 100 % frequency error, that is 8 µs, and times the unity-gain angular frequency 2π·25 kHz the loop asks for a 126 % drop in frequency. V_C reaches the low rail, a ring without a least starve current stops, the modulators freeze in whatever state they held, and with S3 alone on the loop never restarts. A lock bench that starts from reset modulators cannot see this.
     - high
     - The ring keeps a least starve current so that it oscillates at every V_C between the rails, and the lock bench adds a restart from this state.
     - Own row vco_floor: benches/vco.tcl runs the extracted tco_vco with V_C on either rail at −40, 27 and 125 °C and prints the least frequency, 2.00 MHz at ss_cold, 2.18 MHz at tt and 2.36 MHz at ff_hot in the sign-off run of ``make`` of 2026-12-22 before the row drawing was compacted (build/signoff/tco/spec/table.md). The closed-loop restart from V_FB = VDD with S3 alone on belongs to the lock bench, not built yet, and stands in the pending row of lock_time.
   * - C4
     - Charging the junction of each diffusion resistor at every turn-on breaks the 2000 ppm linearity limit
     - A 150 kΩ res_generic_nd at w = 0.42 µm (l = 546.2 µm), stepped from VSS to 0.45 V at 27 °C, draws 71.1 fC beyond its resistive current as one kit device and 48.8 fC as ten series segments. Stepped from VDD to 0.45 V as a reversed path it pushes 167 fC and 108 fC. The SCR delivers 563 fC per period, and a first-order modulator at word 0.1 turns the path on 0.1 times per period, so the error is 12,600 ppm (one device) and 8,700 ppm (ten segments) for a normal path and 29,700 and 19,200 ppm for a reversed path at the same word. The charge acts as extra conductance of the path and is absent from the static F_i. At a fixed conductance share it grows with the square of the path resistance, because both the word and the junction area scale with it.
     - high
     - Each diffusion path is steered between V_FB and V_BUF, so its resistor keeps its voltage when its word is 0. tco_buf carries the diverted current, and the period model counts the charge that remains.
     - Probe nd_turn_on_charge.sp. The rule goes into the descriptions of tco_rref, tco_buf and the period model, which are not built yet, and C4 stands on the pending list under tco_rref.

Note that the kit model puts half of a diffusion resistor's junction at each of its two ends, so one long device overstates the turn-on charge of a distributed resistor. A path drawn as an array of unit segments comes closer to the distributed value, which is why C4 gives both figures.

Findings of the third review
----------------------------

The third review read the revised reference paths. Each row names the test, run or pending row that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 16 26 7 24 23

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - T1
     - The start values of R1 and R3 cannot reach 8 MHz at the high passive corner
     - R1 rises 15.0 % and C_R 12.95 % at ss, so the flat case needs α1 = 1.14, past a path that ends at 1.
     - high
     - The program sizes the static legs of each path from the union of the flat and the card case at tt, ss and ff, so that every share the trim needs is reached with the specification's range factor of 1.2.
     - The path sizing (lib/dancap/model/paths.tcl) prints per corner and case the shares, the static codes and fine words and the range factor k, and fails where a path cannot reach a share. In ``make`` of 2026-12-21 the flat case needs α1 = 1.300 at ss and the card case α3 = 1.456 at ss, and k is 2.55 or more everywhere (build/sizing/tco_rref.txt). tests/paths.test holds the leg count against hand cases just past their ends. The locked rows trim_range and trim_range_card come with the trim bench and stand on the pending list.
   * - T2
     - Whole-path bits put the modulators' idle tones inside the loop bandwidth
     - One reversed bit of R2 moves 0.56 pC against a 0.57 pC share, and the 4 µs windows span 2475 ppm after lock.
     - high
     - Static binary legs with one modulated fine leg per path (1/16 of the unit on R1, 1/8 on R2 and R3), and a bandwidth step from 40 kHz to 8 kHz after 400 periods, long enough for the loop to settle before the step at every corner (the plan's 12 kHz wandered by 593 ppm on the flat ff words, whose R1 word sits at 0.998 of a fine leg).
     - Own row lock_wander, from the period model in closed-loop mode on every corner's trim words in both cases, printed by the balance bench. tests/period.test checks the model against a hand case, a closed form and an ideal ngspice run. In ``make`` of 2026-12-22 the loop locked in 4 to 16 µs on every set but wandered by up to 593 ppm late in the run, so the row stands unmet on the pending list.
   * - T3
     - A Newton fine trim through the static F_i diverges in the flat case
     - A 3 MΩ n-diffusion leg leaks 76.7 nA at 115 °C, so the static F2 reads 51 % high and the iteration grows.
     - high
     - The fine trim takes its Jacobian from modulated finite differences. No fine leg leaks more than leak_share_max (20 %) of its own current at 125 °C, and the path sizing prints every leg's share. Each fine leg is switched by one nfet to V_FB and one to V_BUF, driven never to overlap, so that a toggle moves almost no channel charge into V_FB.
     - The leakage bound is in the path sizing (the R2 fine leg sits at 19.8 %). The sizing measures each fine leg's net charge per on-off cycle on the cell's netlist (build/toggles; 0.01 to 0.05 fC in ``make`` of 2026-12-22, against 3 to 4.5 fC with the first T-switch) and the period model counts it, and tests/rref.test holds it below 0.5 fC. The modulated Jacobian and its unit test belong to the trim bench and stand in the pending row of trim_error.
   * - T4
     - The restart from a held state doubles lock time
     - V_FB starting at 1.8 V puts 36 pC on the integrator, which hits its rail.
     - medium
     - While EN is low tco_bal holds V_FB at V_REF through MHOLD, and its gates hold every fine leg on V_BUF and every static leg off.
     - tco_bal's schematic and layout (LVS in the sign-off run). The restart case belongs to the lock bench and stands in the pending row of lock_time.
   * - T5
     - A buffer that meets a mean-offset row can still break the linearity limit
     - The V_FB sawtooth leaves about 10 mV at each toggle when the buffer holds only the mean.
     - medium
     - tco_buf is a two-integrator loop with a 2 µm PMOS pair, a 1 µm NMOS mirror, a mirrored pull-up and 6.65 pF from V_FB to V_BUF. The class-AB pull-up of an earlier draw was dropped, because its 1 µs gate tail left 1.5 to 1.75 mV at the toggles. Its own toggle bench drives the fine legs as tco_rref draws them, since ideal legs hid a 6 mV error at ss −40 °C.
     - Own row buffer_offset, V_BUF − V_FB sampled at the toggle instants of the balance bench on the extracted tco_bal at every corner. In the .ci/run of 2026-12-22 on two cores with the redrawn buffer it read 0.50 mV at tt, 0.73 mV at ss_cold and 1.61 mV at ff_hot, where the bench runs R2's reversed fine leg onto V_BUF for single periods. The row stands unmet at ff_hot on the pending list with the attempts made.

Probe decks
-----------

Every deck in benches/probes loads the combined sky130A library at tt, runs on one thread, and prints its figures as ``name = value`` lines. You can run each one again from any folder with ``ngspice -b FILE``. Each takes about 6 s of CPU on ngspice-45.

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Deck
     - What it runs
     - Figures it printed
   * - resistor_tc.sp
     - res_xhigh_po (as …_0p35 and as the generic at w = 0.35 µm), res_high_po_0p35, res_generic_nd and the p-diffusion body card at −40, 27 and 125 °C, then the first-order shares and the three-point trim with the card TCs
     - r_xhigh_po_0p35 = 73540.6, 73546.4, 73507.9. tc1_xhigh_po_sim = −1.47e-6. tc1_generic_nd_sim = 1.416e-3. tc1_pd_card_sim = 1.259e-3. diffusion_share_nd_only = 0.635, diffusion_share_pd_only = 0.662, diffusion_share_two_300k_full_on = 0.667. trim_share_poly = 0.312, trim_share_nd = −0.397, trim_share_pd = 1.085. trim_alpha_pd_300k = 3.26.
   * - nd_turn_on_charge.sp
     - 150 kΩ res_generic_nd as one device and as ten segments, stepped to 0.45 V from VSS and from VDD, each against a twin without junctions
     - excess_normal_single_fc = 71.1, excess_normal_ten_fc = 48.8, excess_reversed_single_fc = 167.2, excess_reversed_ten_fc = 108.2. ppm_normal_single_word_0p1 = 12635, ppm_normal_ten_word_0p1 = 8660, ppm_reversed_single_word_0p1 = 29703, ppm_reversed_ten_word_0p1 = 19214.
   * - pd_quantization.sp
     - The res_generic_pd kit subcircuit against its own body card, l stepped from 100 to 104 µm, then with the series resistance of both body diodes cleared
     - r_pd_kit = 41943 at l = 100 to 102 µm, 52428.8 at 103 µm and 41943 at 104 µm, against r_pd_card = 46462.3 to 48320.8. r_pd_kit_rs0 = 48320.8.

Found while probing
-------------------

The res_generic_pd subcircuit of the kit cannot be trusted for DC in ngspice-45. Its value moves in steps of about 25 % and misses its own card by up to 10 % (pd_quantization.sp). The cause is the series resistance of its two pd2nw body diodes, whose card value becomes a near-zero resistance on the resistor's terminals. With that resistance cleared by ``altermod`` the subcircuit returns exactly to its card. This bears on the p-diffusion path of tco_rref and on every figure that reads F3. Until the kit is fixed, a bench that holds res_generic_pd must clear that resistance and say so. The rule goes into tco_rref's description and stands on the pending list with it. The n-diffusion resistor reads its card value, because the series resistance of its diodes sits on the body side.
