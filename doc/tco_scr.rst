tco_scr datasheet
=================

tco_scr is the ping-pong switched-capacitor resistor of the TCO core. Two halves, each holding one C_R, take turns: while one half is charged to VDD, the other shares its charge into V_FB, so that exactly one C_R is shared every feedback period T. Each half has a PMOS charge path to VDD and an NMOS share path to V_FB. Both paths are T-switches, whose middle node is held at V_BUF while the path is off, so that the device next to C_R sees almost no voltage when it is off. Half-size dummies, driven by the complementary phase, take back the channel charge of the inner switches. Local inverters drive every gate from PHA and PHB.

Half 1 charges while PHA is high and shares while PHB is high, and half 2 does the opposite. PHA and PHB must not overlap. The steering switch of each path is driven by the other phase, so a middle node is only pulled to V_BUF after its path has opened.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VDD
     - supply
     - 1.8 V supply, and the charge level of C_R
   * - VSS
     - supply
     - ground, bottom plate of both MIM capacitors
   * - VFB
     - inout
     - integrating node, held near VDD/4 by the loop
   * - VBUF
     - input
     - buffered copy of V_FB that the off paths are steered to
   * - PHA
     - input
     - phase A, high for T less the dead time every 2T
   * - PHB
     - input
     - phase B, the same delayed by T

Sizes
-----

These are the sizes that ``make`` chose from design/tco.tcl on 2026-12-21 (build/sizing/tco_scr.tcl). Every switch length is 0.15 µm.

.. list-table::
   :header-rows: 1

   * - Device
     - Count
     - W (µm)
   * - Charge switch, pfet_01v8
     - 4
     - 0.84
   * - Share switch, nfet_01v8
     - 4
     - 0.84
   * - Steering switch, nfet_01v8
     - 4
     - 0.42
   * - Dummy, pfet_01v8 and nfet_01v8
     - 2 and 2
     - 0.42
   * - Phase driver, nfet_01v8 and pfet_01v8
     - 4 and 4
     - 0.42 and 0.84
   * - C_R, cap_mim_m3_1
     - 2
     - 14.22 by 14.22

The sizer takes the narrowest switch in ``switch_w`` whose worst γ reaches ``gamma_target`` (24, so that the limit of 16 holds with 50 % to spare), and then trims the MIM so that C_R with the switch junctions is T/(3 R_REF) = 416.7 fF at tt and 27 °C. The schematic gives each device diffusion areas of 0.29 µm by W on each side, so that the tables see the junctions that extraction adds.

Settling and resistance
-----------------------

The table below is build/sizing/tco_scr.txt of the same run. γ_c and γ_s are the settling exponents of the charge and share paths at the design period, from the transient settling tables. The columns marked ss are the same exponents from the small-signal on-resistance, T_p/(2 R_on C_R), which reads 3 to 7 % high because the switches start each phase in saturation. C_R holds the switch junctions but not the wiring. Leakage is the current into V_FB with the share path off, negative where it flows out of V_FB. Below 125 °C it is the 0.45 pA that ngspice's gmin of 1e-12 S carries at 0.45 V, not a device current.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temp (°C)
     - γ_c
     - γ_s
     - γ_c, ss
     - γ_s, ss
     - R_SCR (kΩ)
     - C_R (fF)
     - Leakage (pA)
   * - tt
     - −40
     - 32.84
     - 105.48
     - 34.13
     - 110.53
     - 300.07
     - 416.57
     - −0.45
   * - tt
     - 27
     - 33.08
     - 85.95
     - 34.16
     - 90.05
     - 299.95
     - 416.74
     - −0.45
   * - tt
     - 125
     - 33.60
     - 68.42
     - 34.50
     - 71.61
     - 299.77
     - 416.99
     - −11.9
   * - ss
     - −40
     - 25.09
     - 76.02
     - 26.45
     - 81.04
     - 265.82
     - 470.25
     - −0.45
   * - ss
     - 125
     - 25.84
     - 49.62
     - 26.75
     - 52.80
     - 265.59
     - 470.65
     - −11.9
   * - ff
     - −40
     - 42.66
     - 146.05
     - 43.95
     - 151.23
     - 341.34
     - 366.21
     - −0.45
   * - ff
     - 125
     - 43.75
     - 94.44
     - 44.67
     - 97.71
     - 340.93
     - 366.65
     - −11.9

The ss and ff corners move the MIM capacitance by +13 % and −12 %, so R_SCR follows. The worst γ is 25.09 at ss and −40 °C, and the leakage of 11.9 pA at 125 °C is 2.6 % of the 450 pA budget (100 ppm of the 4.5 µA SCR current). The off-current is the junction leakage of the outer share switch, which sits on V_FB whatever the steering does. With a gate at 0 V and V_FB at 0.45 V the channel is off by 0.45 V, so the T-switch and a plain switch leak the same here.

Layout
------

The layout is drawn by ``bin/dancap_sizer layout`` through Magic's device generators. Its area is 749.27 µm², 51.25 µm by 14.62 µm in the LEF. The NMOS and PMOS rows lie on either side of a channel of metal2 gate tracks, each half sits next to its MIM capacitor, and the drivers are in the middle. Taps to VSS and VDD run under the supply rails.

The top plate of each MIM is contacted by a 1 µm strip along its inner edge, not over the whole plate. With the full contact, Magic extracts about 18.7 fF from the metal4 over the plate to the bottom plate, about 5 % of C_R, although the plate lies between the two. The strip keeps the extracted top-plate wiring at 5.19 fF on each half, and the program adds that figure to C_R, stretching the settling in proportion, when it predicts the extracted cell. The strip adds plate resistance in series with the switches, which is ohms against their kilohms. ``make crossings`` reads the same figure again from the netlist of ``signoff extract`` and stops where the two differ by more than 20 %. On 2026-12-21 both gave 5.19 fF.

Bench results
-------------

``signoff run signoff/tco.toml`` on 2026-12-21 ran benches/scr.tcl on the extracted cell against ideal V_FB and V_BUF sources at VDD/4. The error is the measured R_SCR over the program's value, less one. The short period is the one at which the coth–tanh term 2/sinh(γ) averages 4 % over the two paths.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temp (°C)
     - Error at T = 125 ns (%)
     - Short period (ns)
     - Error at the short period (%)
     - γ at T
   * - tt
     - −40
     - −0.043
     - 19.33
     - +0.009
     - 32.42
   * - tt
     - 125
     - −0.032
     - 18.04
     - −0.002
     - 33.18
   * - ss_cold
     - −40
     - −0.050
     - 25.13
     - −0.001
     - 24.81
   * - ss_cold
     - 125
     - −0.042
     - 23.27
     - −0.013
     - 25.55
   * - ff_hot
     - −40
     - −0.025
     - 15.15
     - +0.023
     - 42.05
   * - ff_hot
     - 125
     - −0.041
     - 14.13
     - +0.018
     - 43.13

The specification's limit is ±1 % for the error and 16 for γ. The planted fault coth_to_tanh, which puts tanh in place of coth in the program's eq. 2.5, moved the short-period error to +4.10 % at ff_hot and −40 °C in the same run and failed the row.

Crossing corners
----------------

``make crossings`` runs the same bench outside CI where the passives cross the transistors at the low supply, and at the ss corner of the rows at the low supply. It sweeps the program's tables again at 1.62 V for those corners, extracts the cell with ``signoff extract``, and fails where the error leaves ±1 % or γ drops below 16. Its run on 2026-12-21 gave the figures below (build/crossings/tco_scr.txt).

.. list-table::
   :header-rows: 1

   * - Corner
     - Temp (°C)
     - VDD (V)
     - γ_c
     - γ_s
     - Short period (ns)
     - Error at T (%)
     - Error at the short period (%)
   * - ss transistors, low passives
     - −40
     - 1.62
     - 26.92
     - 70.37
     - 24.32
     - −0.070
     - −0.001
   * - ff transistors, high passives
     - 125
     - 1.62
     - 30.06
     - 58.82
     - 20.04
     - +0.013
     - +0.015
   * - ss transistors, high passives
     - −40
     - 1.62
     - 20.73
     - 54.03
     - 30.83
     - −0.042
     - +0.006

The last line is the slowest settling that the supply range allows, with the ss corner of the rows at the low supply. Its γ of 20.73 is still above 16, which is why the sizer aims at 24 at 1.8 V.
