tco_bal datasheet
=================

tco_bal is the balance network of the TCO core. The SCR (tco_scr) shares one C_R into V_FB every feedback period, and the reference resistor (tco_rref) pulls it back through three paths of res_xhigh_po, res_generic_nd and res_generic_pd. C_FB (tco_cfb) averages V_FB, and the divider tco_vref sets V_REF = VDD/4. The buffer tco_buf copies V_FB onto V_BUF, where the SCR's steering switches and every fine leg that is off are held, and tco_bias biases it. In lock the mean of V_FB equals V_REF, so F_OUT = N/(3 R_REF C_R).

The cell also holds the gates that make EN the master of every path control: while EN is low every fine leg is steered to V_BUF, every static leg is off, and V_FB is held at V_REF by the switch MHOLD. MHOLD shares C_FB onto the divider's node, so when EN falls with V_FB away from V_REF, V_REF leaves VDD/4 and returns at the divider's time constant.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.8 V supply and ground
   * - EN
     - input
     - high to run; low holds V_FB at V_REF and turns every path control off
   * - PHA, PHB
     - input
     - SCR phases, non-overlapping, each high for T less the dead time every 2T
   * - S1, S2, S3
     - input
     - fine-leg bits of the three modulators, high steers the fine leg onto V_FB
   * - SEL1, SEL2, SEL3
     - input
     - static path signs; high connects the path's far end to VDD (a reversed path)
   * - B1[0..4], B2[0..3], B3[0..3]
     - input
     - static legs; leg k of a path has 2^k times the fine leg's conductance
   * - VFB
     - inout
     - integrating node, labelled in the top cell
   * - VREF
     - output
     - VDD/4 from the divider, labelled in the top cell
   * - VBUF
     - output
     - buffered copy of V_FB, labelled in the top cell

Blocks
------

.. list-table::
   :header-rows: 1

   * - Block
     - Contents
   * - tco_scr
     - two C_R halves with T-switches and half-size dummies (doc/tco_scr.rst)
   * - tco_rref
     - per path a common-centroid array of 100 kΩ units with a dummy bar at each end, binary static legs disconnected at both ends when off, a fine leg steered at its V_FB end by one nfet to V_FB and one to V_BUF, driven never to overlap, and the path's SEL pair on its far node
   * - tco_cfb
     - C_FB as an array of equal cap_mim_m3_1 units at the ratio that the period model picks
   * - tco_vref
     - eight 250 kΩ res_xhigh_po units (six over two) in a common-centroid row with a dummy at each end, and 3.5 pF of MIM decoupling
   * - tco_buf
     - two-integrator unity-gain buffer: 2 µm PMOS pair, 1 µm NMOS mirror, an output of nine bias units under a mirrored pull-up, 6.65 pF from V_FB to V_BUF, 44.5° of phase margin on its drawn load at tt, 27 °C
   * - tco_bias
     - beta multiplier on a res_xhigh_po resistor with start-up, off while EN is low

The sizes of every block are in build/sizing/BLOCK.txt after ``make size``. The reference paths' report lists the shares, codes, words, range factor and condition number per corner and temperature case, every leg's switches and leakage, the fine legs' switching charge, the C_FB/C_R pick and the closed-loop runs of the period model.

Balance bench
-------------

The figures below are from the .ci/run of 2026-12-22 on two cores with the redrawn buffer (build/signoff/tco/spec/bal/CORNER/command.log), on the extracted tco_bal at the three corners of the specification. F_i is the static balance of each path's 100 kΩ unit leg alone, against the period model's. The gap is modulated minus static in ppm of the balance figure, with the fine words rounded to 3 bits, at the words where the model's gap is largest. At ff_hot no trim solution reached 600 ppm, so the bench moved the worst solution's fine words and then R2's static code. The period model takes the fine legs' switching charge from tco_rref as extracted.

.. list-table::
   :header-rows: 1

   * - Corner
     - F_i error (%)
     - Gap at worst words, bench / model (ppm)
     - V_BUF − V_FB at toggles (mV)
   * - tt, 27 °C
     - +0.172 to +0.173
     - −660 / −613 (card ss words)
     - 0.50
   * - ss_cold, −40 °C
     - +0.184 to +0.229
     - −422 / −607 (card ss words)
     - 0.73
   * - ff_hot, 125 °C
     - +0.090 to +0.242
     - −29 / −666 (card ss codes, R2's code and the fine words moved)
     - 1.61

balance_static holds at every corner, and period_model at tt and ss_cold. period_model and buffer_offset at ff_hot stand on signoff/pending with their figures and the attempts made. lock_wander, from the period model's closed loop at 8 kHz after acquisition, is 377.95 ppm. The period model picked C_FB/C_R = 48, where its worst gap is −169 ppm and its worst drift from −40 to 125 °C is 172 ppm (build/sizing/tco_rref.txt).

Every run starts from the operating point with EN high and V_FB held for one period at the period model's mean, and the mean of V_FB is settled from two windows of whole periods with the node's time constant, so that a run needs about 12 periods instead of the 100 that settling from rest would take. The runs share one ngspice session and change their sources with ``alter``. The whole sign-off stage, with the three corners of this bench, took 752 s of that run on two cores.
