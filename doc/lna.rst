LNA with single-to-differential converter
=========================================

Design
------

The cell ``lna`` is an inductorless common-drain feedback LNA with current bleeding, after section II of "Design of the RF Front-end for L1/L2 Dual-Band GPS Receiver", followed by a differential pair that turns its single-ended output into OUTP and OUTN. Its sizes in ``ocobleed/designs/lna.toml`` are written by the sizing tool (``doc/sizing.rst``), and its netlist ``cells/lna.spice`` is written from ``ocobleed/templates/lna.spice.j2`` and those sizes. Only sg13_lv_nmos, sg13_lv_pmos, rppd and cap_cmim are used. Every transistor type has one finger width of 5 um, and the writer refuses any other.

Stage 1
~~~~~~~

M1 is the input transconductor, with its gate on RFIN and its drain on the internal node X. R1 is the load from VDD to X. The bleed PMOS M4 supplies most of M1's current, so that M1's transconductance is raised without a larger drop across R1. M4 mirrors the diode M4R, which carries the IBLEED reference, through the filter RB4 and CB4.

The follower M2 closes the feedback loop of the paper. Its gate is AC-coupled from X by CG2 and biased from VDD by RG2. Its source FB drives RFIN through CF, and the mirror sink M5 sets its current. The input resistance is 1/(gm2 (1 - Av)), where Av is the gain from RFIN to X.

The DC path of the paper's stage does not fit in 1.2 V, so it is broken. The low-pass RD1, CD, RD2 from X to RFIN holds V(RFIN) equal to V(X) at DC. M1 then runs as a diode at DC, and its current is the load current plus the bleed current.

Converter
~~~~~~~~~

M6 and M7 form a differential pair. M6's gate is AC-coupled from X by CC6, and M7's gate is AC-grounded by CC7 of the same size. Both gates are biased from VDD by RB6 and RB7. The output currents differ by the tail admittance over gm7, so the tail is cascoded. MT is mirrored from the IBIAS diode MB, and the cascode MTC takes its gate from the divider RC1 and RC2 between VDD and the mirror diode, decoupled by CNC. RL6 and RL7 are the loads.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - kind
     - function
   * - VDD
     - supply
     - 1.2 V nominal, 1.08 V to 1.32 V
   * - VSS
     - ground
     - ground and substrate
   * - RFIN
     - input
     - RF input for a 50 ohm source, DC-blocked outside the cell
   * - OUTP, OUTN
     - output
     - differential output, in phase with RFIN at OUTP
   * - IBIAS
     - input
     - bias reference current sourced into the pin, the same value in both modes
   * - IBLEED
     - input
     - bleed reference current drawn out of the pin, which selects the mode

Modes
-----

The bleed current is the mode control. In the low-noise mode IBLEED takes the design file's ``ibleed_ln_ua`` and M4 carries N times that, where N is the ratio of M4's fingers to M4R's. In the low-power mode IBLEED falls to ``ibleed_lp_ua`` and M1 carries little more than the load current. IBIAS keeps one value, so the converter's tail and the follower's current are the same in both modes.

Benches
-------

Every bench is a plain ngspice deck that instantiates the cell by name, feeds it from ``{vdd}`` and prints ``name = value``. The 100 pF DC block, the 50 ohm source, the 100 fF loads and the reference sources are ideal elements of the benches. IBIAS is a source from VDD into its pin and IBLEED a sink from its pin to VSS, so both currents pass through the bench's VDD source.

.. list-table::
   :header-rows: 1

   * - bench
     - analyses
     - figures
   * - op
     - operating point in both modes
     - idd_ln_ma, idd_lp_ma, V(IBLEED), V(X), V(RFIN), V(IBIAS) and the outputs' DC level
   * - devices
     - operating point in both modes and noise at L1, on the schematic only
     - bleed current over N times IBLEED, VDS minus VDSAT of every transistor, each device's share of F - 1
   * - ac
     - one frequency at a time at 100 MHz, L2 and L1, in both modes
     - gain in both modes, imbalance and phase error in the low-noise mode
   * - sp
     - S-parameters with port 1 behind the DC block and port 2 of 100 ohm across the outputs
     - s11_max_db (1.1 GHz to 1.7 GHz), s11_wide_max_db (50 MHz to 3 GHz), s11_lp_max_db
   * - noise
     - noise at L1 and L2 in the low-noise mode, source held at 290 K by dtemp={t0_dtemp}
     - nf_l1_db, nf_l2_db, and the source's own output noise against 4k 290 K 50 ohm times the gain squared
   * - stability
     - transients after a 1 mA, 100 ps current pulse into RFIN and a 20 mV step on VDD, RFIN open and shorted, both modes
     - ring_ratio, the largest late over early ringing

The devices bench is apart from the op bench because signoff renumbers the devices of an extracted netlist, so a device's operating-point values can only be read on the schematic. signoff runs the other benches on the extracted netlist.

The stability bench runs each case twice. A 60 ns run with 5 ps steps has windows of 5 ns for the RF loop, and a 6 us run with 1 ns steps has windows of 0.9 us for the loop through the self-bias network. Early and late windows have equal lengths. In each window the value at its start and then the least-squares quadratic over the window are taken out before the peak-to-peak value is read. A response that only settles therefore gives a ratio below one, and a growing one a ratio above one. Ringing below a thousandth of the signal's whole swing counts as none, because a window with no ringing at all would otherwise give a ratio near one.

Layout
------

The layout is drawn by ``layout/lna.py``, a KLayout script with the SG13_dev PCells, into ``build/gds/lna.gds`` (``make layout``). signoff extracts it with Magic with wire resistance (``parasitics = "rc"`` in ``signoff/lna.toml``), so every row of the specification is judged on a netlist in which each wire is a resistor network.

Floorplan
~~~~~~~~~

The devices stand in rows on either side of horizontal routing channels on Metal3. A row above a channel reaches its tracks on Metal2 and a row below on Metal4. The first channel holds the input stage and the converter, with the capacitors CF, CG2, CC6 and CC7 above it. The second channel holds the mirror diodes MB and M4R, the bias resistors RB4, RC1 and RC2, and the large decoupling capacitors CD, CNC and CNB. Nets that carry signal or current have their own stub and track widths, from 8 um for the VSS track down to 1 um for G2. Two blocks are drawn whole rather than from single devices.

Input core
~~~~~~~~~~

M1, M4 and CB4 form one block. M1 sits between a VSS bus and the X plate, and M4 between the X plate and a VDD bus. Each finger's metal strip rises through Via1 and Via2 only in its own part of the finger, the sources in one part and the drains in the other, and the parts are joined on Metal3 and Metal4 bands that lie over the device. A drain strip therefore has no Metal2 beside a source strip, which keeps the capacitance from X to the supplies low. M4's fingers are split in halves. M1's sources take nearly three quarters of each finger, because wire resistance in M1's source degenerates it, while resistance in its drain only adds to a load of several hundred ohm. M1's source band reaches the VSS bus on Metal4 and Metal5 across the gate strap, and M4's source band reaches the VDD bus on Metal3 and Metal4. The buses lie over the substrate and well taps. M1's gates are contacted twice on every finger along a poly bar and strapped on Metal1, Metal2 and Metal3, fed from RFIN at one end. The pair and the cascode of the converter have the same gate straps. CB4 lies over M4's sources and the VDD bus, with its bottom plate on VDD and its top plate strapped on TopMetal1 to M4's gate strap, so that M4's gate is held to its source by a few ohm.

Converter
~~~~~~~~~

M6, M7 and the cascode MTC form one block, mirrored about the floorplan's axis. The pair's sources are joined on one Metal3 and Metal4 plate, and MTC stands under the pair with its drains on the same plate, so that T is one piece of metal. The drains leave on Metal4 lanes outside the pair, and the gates on Metal2 lanes outside those. RL6 and RL7, CC6 and CC7, and RB6 and RB7 are mirrored pairs on either side of the block.

Ports
~~~~~

Each port is labelled where its current enters. VSS is labelled on the VSS bus under M1, VDD on the VDD bus over M4, and RFIN on M1's gate strap. OUTP and OUTN are labelled on their tracks above the drain lanes of M6 and M7. IBIAS and IBLEED are labelled at the left end of their tracks.

Wire resistance
~~~~~~~~~~~~~~~

``python -m ocobleed wiring`` reads the netlist that ``signoff extract signoff/lna.toml lna`` writes to ``build/extracted/lna.spice`` and prints the resistance of the wires from a pin, or from a device's terminals where the net has no pin, to every terminal of one device, with the terminals of each end joined. Resistors of the kit's rppd devices are not counted. The table below is its output for the layout of the commit that last changed the table.

==== ============= ================ ==============
net  from          to               resistance ohm
==== ============= ================ ==============
RFIN pin RFIN      M1 gates         0.47
RFIN pin RFIN      CF top plate     3.68
RFIN pin RFIN      RD2 end 2        40.07
VSS  pin VSS       M1 sources       0.23
VSS  pin VSS       M5 sources       2.88
VSS  pin VSS       MT sources       1.53
VDD  pin VDD       M4 sources       0.21
VDD  pin VDD       R1 end 1         8.71
VDD  pin VDD       M2 drains        12.06
VDD  pin VDD       RL6 end 1        6.01
VDD  pin VDD       RL7 end 1        6.99
X    M1 drains     M4 drains        0.62
X    M1 drains     R1 end 2         11.86
X    M1 drains     CG2 top plate    7.30
X    M1 drains     CC6 bottom plate 7.95
X    M1 drains     RD1 end 1        41.29
FB   M2 sources    CF bottom plate  11.53
FB   M2 sources    M5 drains        14.16
OUTP pin OUTP      M6 drains        3.29
OUTP pin OUTP      RL6 end 2        6.62
OUTN pin OUTN      M7 drains        3.29
OUTN pin OUTN      RL7 end 2        6.62
T    M6 sources    M7 sources       1.46
T    M6 sources    MTC drains       1.73
G6   CC6 top plate M6 gates         9.34
G7   CC7 top plate M7 gates         9.18
GB4  CB4 top plate M4 gates         3.02
==== ============= ================ ==============

Extracted against schematic
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The layout's allowance against the schematic is 0.3 dB of noise figure and 1 dB of gain at each corner. The layout does not yet hold it. The table compares ``signoff sim signoff/lna.toml noise ac --corner CORNER --schematic`` with the figures of ``signoff run signoff/lna.toml`` on the RC netlist, both at the commit that last changed the table.

====== ============== ============= ========== ================= ================ ==========
corner nf_l1 schematic nf_l1 RC      difference gain_l1 schematic gain_l1 RC       difference
====== ============== ============= ========== ================= ================ ==========
tt     3.46 dB        3.82 dB       0.35 dB    23.92 dB          22.37 dB         -1.56 dB
slow   4.29 dB        4.73 dB       0.44 dB    21.82 dB          20.24 dB         -1.58 dB
fast   2.74 dB        3.04 dB       0.30 dB    25.23 dB          23.81 dB         -1.43 dB
====== ============== ============= ========== ================= ================ ==========

The first cut, whose follower sink had six fingers, read 3.97 dB and 22.38 dB at tt on the RC netlist. Setting every wire resistor of its RC netlist to a milliohm gave 3.78 dB and 22.32 dB. The wire resistance therefore cost 0.20 dB of noise figure and almost no gain, and the wiring capacitance the rest. Of the wiring capacitance, the 124 fF on X weighs most. Removing it as well gave 3.69 dB and 23.13 dB. These two runs used ``signoff sim`` with ``extracted`` pointed at edited copies of the RC netlist, which are not kept. Part of X's capacitance comes with the kit's PCells. A one-off Magic extraction of M1's and of M4's PCell alone, flattened and without any wiring of the project's, gave 27.8 fF and 47.6 fF between the PCells' own finger strips and gates, which the transistor models leave out. Even with no wiring capacitance on X at all, the first cut's gain at tt stayed 0.80 dB below its schematic's.

Crossings
~~~~~~~~~

The crossings of the specification's ranges that ``ocobleed/crossings.toml`` defines were run once on the RC netlist, outside CI, with ``signoff sim signoff/crossings.toml op ac sp noise stability --corner slow_cold,fast_hot,ss_bcs,ff_wcs,sf_wcs,fs_bcs --samples 0`` at the commit that last changed the table. The balance rows were run without mismatch samples there, so the imbalance and phase columns are the nominal values only.

========== ======= ======= ======= ======= ======= ======= ======= ========== ========= ======= ======
crossing   nf_l1   nf_l2   gain_l1 gain_l2 s11     idd_ln  idd_lp  gain_lp_l1 imbalance phase   ring
           dB      dB      dB      dB      dB      mA      mA      dB         l1 dB     l1 deg  ratio
========== ======= ======= ======= ======= ======= ======= ======= ========== ========= ======= ======
slow_cold  3.12    2.99    23.37   24.60   -16.79  8.03    2.61    15.16      0.29      -1.09   0.0023
fast_hot   4.69    4.49    19.68   20.71   -13.64  8.77    3.23    12.50      0.31      -2.74   0.0093
ss_bcs     4.87    4.64    18.94   20.00   -11.43  8.25    2.89    11.96      0.36      -1.44   0.0077
ff_wcs     4.60    4.41    20.62   21.77   -14.34  8.63    3.06    12.52      0.28      -3.19   0.0094
sf_wcs     4.67    4.46    20.48   21.67   -12.67  8.29    2.83    12.42      0.34      -1.89   0.0089
fs_bcs     4.72    4.51    19.50   20.55   -13.16  8.62    3.14    12.27      0.33      -2.41   0.0090
========== ======= ======= ======= ======= ======= ======= ======= ========== ========= ======= ======

The table leaves out gain_lp_l2, whose least value is 13.90 dB at ss_bcs, and the stretch rows, which miss there as at the corners. Every binding row is met at every crossing. The noise figure at L1 is 4.87 dB at ss with bcs passives, 85 C and 1.08 V, against a limit of 5 dB. The first cut, whose follower sink had six fingers, read 5.009 dB there and missed the row. The nominal phase error at ff with wcs passives, -3.19 degrees, leaves 0.81 degrees for mismatch, which was not run there.
