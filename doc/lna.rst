LNA with single-to-differential converter
=========================================

Design
------

The cell ``lna`` is an inductorless common-drain feedback LNA with current bleeding, after section II of "Design of the RF Front-end for L1/L2 Dual-Band GPS Receiver", followed by a differential pair that turns its single-ended output into OUTP and OUTN. Its netlist ``cells/lna.spice`` is written by ``python -m ocobleed write`` from ``ocobleed/templates/lna.spice.j2`` and the sizes in ``ocobleed/designs/lna.toml``. Only sg13_lv_nmos, sg13_lv_pmos, rppd and cap_cmim are used. Every transistor type has one finger width of 5 um, and the writer refuses any other.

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
