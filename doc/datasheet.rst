LNA datasheet
=============

Description
-----------

``lna`` is an inductorless low-noise amplifier for the GPS L1 (1575.42 MHz) and L2 (1227.6 MHz) bands on IHP SG13G2 with 1.2 V thin-oxide devices. A common-drain feedback stage with current bleeding, after section II of "Design of the RF Front-end for L1/L2 Dual-Band GPS Receiver", matches the 50 ohm input without an inductor. A differential pair turns its single-ended output into OUTP and OUTN. The bleed reference current selects a low-noise and a low-power mode. ``doc/lna.rst`` describes the circuit, its benches and its layout.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - VDD
     - supply
     - 1.2 V nominal
   * - VSS
     - ground
     - ground and substrate
   * - RFIN
     - input
     - RF input for a 50 ohm source, DC-blocked outside the cell, at about 0.56 V DC at tt
   * - OUTP, OUTN
     - output
     - differential output, in phase with RFIN at OUTP, at about 0.94 V DC at tt
   * - IBIAS
     - input
     - bias reference current sourced into the pin
   * - IBLEED
     - input
     - bleed reference current drawn out of the pin, which selects the mode

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - condition
     - value
   * - supply
     - 1.08 V to 1.32 V
   * - temperature
     - -40 C to 85 C
   * - IBIAS
     - 200 uA from VDD into the pin, in both modes
   * - IBLEED
     - 180 uA out of the pin to VSS in the low-noise mode, 5 uA in the low-power mode
   * - source
     - 50 ohm, through a DC block of 100 pF
   * - load
     - 100 fF from each output to VSS

The reference currents pass through the VDD pin, so the supply currents below include them. IBLEED fed the other way drives the bleed mirror's diode above VDD and turns the bleed off.

Corners
-------

Every figure below is of the layout's netlist extracted by Magic with wire resistance, at the three corners of the specification.

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - VDD
     - temperature
     - rppd and cap_cmim
   * - tt
     - tt
     - 1.20 V
     - 27 C
     - typ
   * - slow
     - ss
     - 1.08 V
     - 85 C
     - wcs
   * - fast
     - ff
     - 1.32 V
     - -40 C
     - bcs

Characteristics
---------------

The figures come from ``signoff run signoff/lna.toml`` in the CI run of commit 7240acb, from ``build/signoff/lna/spec/values.csv`` and the run logs of its benches. The limits are those of the specification, ``signoff/lna.limits.toml``. The balance rows give the mean minus and the mean plus three sigma of 40 mismatch samples at each corner.

Low-noise mode
~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - tt
     - slow
     - fast
     - unit
   * - differential gain at L1
     - at least 14
     - 22.62
     - 20.51
     - 24.02
     - dB
   * - differential gain at L2
     - at least 14
     - 23.71
     - 21.62
     - 25.03
     - dB
   * - differential gain at 100 MHz
     -
     - 25.90
     - 23.83
     - 27.01
     - dB
   * - noise figure at L1, source at 290 K
     - at most 5.0
     - 3.68
     - 4.59
     - 2.89
     - dB
   * - noise figure at L2, source at 290 K
     - at most 5.0
     - 3.53
     - 4.39
     - 2.78
     - dB
   * - worst S11, 1.1 GHz to 1.7 GHz
     - at most -10
     - -16.37
     - -11.65
     - -16.75
     - dB
   * - supply current
     - at most 10
     - 8.57
     - 8.01
     - 9.10
     - mA
   * - imbalance at L1
     - -0.5 to 0.5
     - 0.023 to 0.153
     - 0.124 to 0.251
     - -0.029 to 0.106
     - dB
   * - imbalance at L2
     - -0.5 to 0.5
     - -0.028 to 0.118
     - 0.054 to 0.198
     - -0.067 to 0.082
     - dB
   * - phase error at L1
     - -4 to 4
     - -1.18 to -0.52
     - -0.57 to 0.14
     - -1.52 to -0.90
     - degrees
   * - phase error at L2
     - -4 to 4
     - -0.93 to -0.37
     - -0.41 to 0.19
     - -1.22 to -0.71
     - degrees
   * - late over early ringing, both modes
     - at most 0.5
     - 0.0057
     - 0.0082
     - 0.0090
     -
   * - DC level at OUTP and OUTN
     -
     - 0.939, 0.933
     - 0.818, 0.813
     - 1.064, 1.059
     - V

The imbalance is 20 log(abs(V(OUTP)/V(OUTN))) and the phase error is angle(-V(OUTP)/V(OUTN)). The ringing figure is the largest ratio of late to early ringing after a current pulse into RFIN and a step on VDD, with RFIN open and shorted.

Low-power mode
~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - tt
     - slow
     - fast
     - unit
   * - differential gain at L1
     - at least 10
     - 15.10
     - 12.89
     - 17.52
     - dB
   * - differential gain at L2
     - at least 10
     - 16.99
     - 14.92
     - 19.29
     - dB
   * - supply current
     - at most 4
     - 3.02
     - 2.65
     - 3.43
     - mA
   * - noise figure at L1, source at 290 K
     -
     - 6.22
     - 7.91
     - 4.57
     - dB
   * - noise figure at L2, source at 290 K
     -
     - 5.81
     - 7.34
     - 4.29
     - dB
   * - worst S11, 1.1 GHz to 1.7 GHz
     - at most -10, stretch
     - -7.34
     - -5.35
     - -10.48
     - dB

Figures without a limit are given for information. The specification has no noise figure row in the low-power mode.

Crossings
~~~~~~~~~

The crossings of the specification's ranges (ss at -40 C, ff at 85 C and 1.08 V, sf and fs, ss with bcs passives and ff with wcs passives) are run outside CI, without mismatch samples, and ``doc/lna.rst`` gives their table. Every binding row is met there. The least margins are those of the noise figure at L1, 4.73 dB, and of S11, -11.16 dB, both at ss with bcs passives.

Physical data
-------------

.. list-table::
   :header-rows: 1

   * - item
     - value
   * - size
     - 327.64 um by 224.40 um, 73,522 um2
   * - pins
     - all seven on Metal3, as the LEF abstract ``lef/lna.lef`` gives them
   * - metal layers used
     - Metal1 to TopMetal1
   * - devices
     - sg13_lv_nmos, sg13_lv_pmos, rppd and cap_cmim only

VDD, VSS and IBIAS are covered above their pins by metal of their own nets, so they can be reached only on Metal3 (``doc/lef.rst``).

Figures not met
---------------

The stretch rows of the specification are printed by the sign-off and gate nothing. Each one below stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - worst figure
   * - worst S11 from 50 MHz to 3 GHz, low-noise mode
     - at most -10 dB
     - -1.30 dB at fast
   * - worst S11 from 1.1 GHz to 1.7 GHz, low-power mode
     - at most -10 dB
     - -5.35 dB at slow
   * - IIP3 at L1
     - at least -10 dBm
     - not measured, the two-tone bench is not written
   * - area
     - at most 10,000 um2
     - 73,522 um2

Keeping S11 below -10 dB down to 50 MHz needs a feedback capacitor of 10 pF to 15 pF, which alone takes most of the area row, so the two rows trade against each other. The layout is also held against the schematic. It keeps the noise figure within 0.3 dB of the schematic at tt and fast and misses that allowance by 0.01 dB at L1 at slow, and it loses 1.0 dB to 1.4 dB of gain, past the 1 dB allowance at L1 at every corner (``doc/lna.rst``, Extracted against schematic).
