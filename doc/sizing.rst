Sizing tool
===========

Design
------

``python -m ocobleed size lna`` sizes the LNA and its converter for both modes, writes ``ocobleed/designs/lna.toml``, writes the cell netlist and the benches from it, and prints its predictions at every corner of the specification and every crossing that ``ocobleed/crossings.toml`` defines. ``make run`` runs it. Its inputs are the designer's choices in ``ocobleed/designs/lna.choices.toml``, the specification's limits, the device tables of ``ocobleed/tables`` and the noise equations of ``ocobleed/noise.py``. The design file says that it is generated, and CI sizes again and fails if the committed design file, netlist or benches differ from what the tool writes.

The tool predicts and does not simulate. Simulated figures of the schematic come from ``signoff sim signoff/lna.toml BENCH --schematic``, and sign-off is ``signoff run signoff/lna.toml`` on the extracted netlist.

Model
-----

Operating point
~~~~~~~~~~~~~~~

``ocobleed/lna.py`` solves the DC operating point of the cell in the benches' set-up at each corner and mode. IBIAS and the divider current set the mirror diode MB, whose gate voltage sets the follower sink M5 and the tail MT. The follower M2 carries M5's current with its gate at VDD. The pair's gates are at VDD, so the tail node T lies one gate-source voltage of the pair below VDD, and the cascode's source lies one gate-source voltage of MTC below the divider's output. The bleed diode M4R carries IBLEED, and M4 takes its gate voltage. The self-bias makes V(X) equal to M1's gate-source voltage, so M1's current equals the load current (VDD - V(X))/R1 plus M4's current. Each transistor is looked up in the device tables by its current or by its gate voltage at its own VDS.

The tables hold the source on the bulk. A source above the bulk raises the threshold by 0.095 V for each volt of VSB, which is the slope that a single-device ngspice run gave at L = 0.13 um at tt (0.434 V to 0.491 V from VSB = 0 to 0.6 V), and the body transconductance is taken as the same share of gm. The tables do not hold the drain junction, so each finger adds 0.45 fF from drain to bulk, and from source to bulk where the source is not on the bulk.

The rppd resistors follow the kit's model, with the sheet resistance of the corner's passives over the effective length and width, the end contacts and the body's temperature coefficients. The MIM capacitors follow the kit's area and edge capacitance. ``tests/test_lna.py`` compares both with ngspice at tt, slow and fast within 0.5%.

Figures
~~~~~~~

A nodal admittance matrix G + sC is built from the cell netlist with every transistor's gm, gmb, gds, gate capacitances and junctions, every resistor and capacitor, and the bench's 50 ohm source, 100 pF DC block and 100 fF loads. It gives the stage gain, the differential gain, the input impedance at the RFIN pin and S11 behind the DC block.

The noise figure is given twice. Eq. (4) of section II is evaluated with the paper's definitions, where Av is -gm1 times the whole load at X (the impedance at X with RFIN grounded) and gm1 and Av are those of M1 at the load current alone, raised by sqrt(1 + ID4/ID3). The extended model adds the follower sink M5, the converter's input noise resistance referred through Av Rin/(RS + Rin), the resistors RD1, RB6 and RG2 at X, RD2 at RFIN and M1's induced gate noise, with every term at the corner's temperature. Most of the load at X is the output resistance of M1 and M4, which has no noise of its own, so the extended model counts only the thermal noise of the resistor R1 where eq. (4) counts the whole load.

gm7 times the tail impedance is gm7 times the impedance into MTC's drain at L1, with the pair left out. It holds MTC's drain junction and gate-drain capacitance, the capacitance at the node between MTC and MT, and the cascode's gain.

Sizing rules
------------

Each rule is applied at tt in the low-noise mode unless it names another corner, and each step holds what the steps before it sized. Resistor lengths are rounded to 0.01 um, the feedback capacitor's side to 0.1 um and the other capacitors' sides to 1 um. The passives of the self-bias, the couplings and the bleed filter are sized first, because they carry no DC current. The corners of these filters set the poles of the combined loop, and the loop check below holds them.

.. list-table::
   :header-rows: 1
   :widths: 18 52 30

   * - devices
     - rule
     - choice
   * - R1
     - (VDD - V(X))/I at tt, for the load current I, drawn 2 um wide
     - ``load_ua`` 730
   * - RC1, RC2
     - a fixed total, shared so that MT and MTC have the same VDS - VDSAT at slow
     - ``divider_kohm`` 97.8
   * - RL6, RL7
     - the drop across the load at half the tail current, drawn 6 um wide
     - ``load_drop_v`` 0.256
   * - M1
     - the fewest fingers, in steps of two, that leave M4 its VDS - VDSAT at slow, because more fingers lower V(X) and give M4 more headroom
     - ``m4_margin_v`` 0.07
   * - M5
     - the fewest fingers whose predicted worst S11 from 1.1 GHz to 1.7 GHz meets the target at every corner and crossing, because a smaller sink adds less noise but lowers gm2 and raises Rin
     - ``s11_db`` -11.5
   * - RL7
     - lengthened from RL6's length, after every other device, until the converter balance model (below) puts the schematic's nominal imbalance at tt, the mean of L1 and L2, at the given value
     - ``imbalance_db`` -0.05
   * - CF
     - a square plate whose reactance at L2 is the given value
     - ``cf_reactance_ohm`` 42.5
   * - RD2
     - RS over the share of F - 1 that its noise may take, drawn 0.5 um wide
     - ``rd2_noise_share`` 0.01
   * - CD
     - a square plate that puts the corner of RD2 and CD at the given frequency
     - ``rd2_cd_hz`` 6.3 MHz
   * - RD1
     - the corner of RD1 and CD at the given frequency
     - ``rd1_cd_hz`` 1.6 MHz
   * - CG2, CC6, CC7
     - square plates of the given coupling capacitance
     - ``coupling_pf`` 1.0
   * - RG2
     - the high-pass corner of CG2 and RG2 at the given frequency
     - ``rg2_cg2_hz`` 3.2 MHz
   * - RB6, RB7
     - the high-pass corner of CC6 and RB6 at the given frequency
     - ``rb6_cc6_hz`` 8 MHz
   * - RB4
     - the corner of the bleed filter RB4 and CB4 at the given frequency
     - ``rb4_cb4_hz`` 6.4 MHz
   * - M4, M4R
     - M4 has the bleed ratio times M4R's fingers, L = 0.5 um
     - ``bleed_ratio`` 32
   * - MT, MB
     - MT has the tail ratio times MB's fingers, L = 0.3 um
     - ``tail_ratio`` 8
   * - M2, M6, M7, MTC, MB
     - given fingers and lengths
     - 1, 16, 16, 12 and 4 fingers
   * - CB4, CNB, CNC
     - given sizes, CB4 drawn to lie over M4
     - as in the choices file

The bias currents are 200 uA for IBIAS in both modes and 180 uA and 5 uA for IBLEED in the low-noise and the low-power mode.

Input files
-----------

The choices file, the design file, the limits and crossings files, the device tables and the planted faults of the sign-off configuration are checked when they are read, before anything is computed or written. A table or a key that the tool does not know, a key that is missing, and a value of the wrong type or outside its physical range are refused. Currents, lengths, widths, frequencies and resistances must be above zero, finger counts must be whole numbers above zero, and bend counts must be whole numbers of at least zero. The S11 target must be below zero, RD2's share of the noise must lie between zero and one, and the voltage margins must not be negative. A whole number must be written without a decimal point, so ``fingers = 16.0`` is refused. The message names the file, the table, the key and what was expected, and an unknown key is given with the nearest known names.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - file
     - known keys
     - checked by
   * - ``ocobleed/designs/lna.choices.toml``
     - ``CHOICE_KEYS``
     - ``lna.load_choices``
   * - ``ocobleed/designs/lna.toml`` and any design file given to the tool
     - ``DESIGN_KEYS``, with the devices of ``CELL_DEVICES`` and their keys in ``DEVICE_KEYS``
     - ``netlist.load_design``
   * - ``signoff/lna.limits.toml`` and ``ocobleed/crossings.toml``
     - ``CORNER_KEYS`` and ``SPEC_KEYS``
     - ``spice.limits``
   * - ``ocobleed/tables/*.csv``
     - the header and the columns of ``COLUMNS``
     - ``devices.read_table``
   * - the ``[[fault]]`` entries of ``signoff/lna.toml``
     - ``FAULT_KEYS``
     - ``faults.entries``

The known keys are defined in ``ocobleed/lna.py``, ``ocobleed/netlist.py``, ``ocobleed/spice.py``, ``ocobleed/devices.py`` and ``ocobleed/faults.py``, beside the code that reads them. A ``[[corner]]`` of a limits file may hold only the keys that signoff defines for a corner. A ``[[spec]]`` row and a ``[[fault]]`` entry may hold keys that the tool does not read, such as ``statistic`` and ``build``, because the rest of the entry is signoff's, and only the keys that the tool reads are checked there.

``python -m ocobleed`` prints an error of its inputs or its runs as one line that starts with ``error:`` on standard error and exits with status 2, with no traceback. Such errors are a missing, unreadable or garbled file, a bad entry, an unknown corner, an output file in a folder that does not exist, a failed ngspice run and a command that needs a signoff run that has not been made, such as ``proof`` before the runs that ``doc/noise_proof.rst`` names. A fault in the tool's own code keeps its traceback and exits with status 1. The ``write`` command renders the cell and every bench before it writes any of them, and ``run`` checks its corner before it writes, so a refused input leaves the committed files as they were. ``tests/test_inputs.py`` runs the command on a copy of the package in a temporary folder with each bad entry of ``tests/cases``, and holds it to one line, exit status 2 and no file written, in the copy or in the project.

Checks
------

The tool prints every predicted figure at every corner and crossing, and then, for each bound, the corner with the least margin. The bounds are the specification's binding rows whose figure the tool predicts, and the design margins below, which the schematic must hold so that extraction, the crossings and mismatch do not use them up.

.. list-table::
   :header-rows: 1

   * - margin
     - bound
     - corners
   * - noise figure at L1 and L2
     - at most 4.5 dB
     - every corner and crossing
   * - VDS - VDSAT of MT and of MTC
     - at least 0.1 V
     - slow
   * - gm7 times the tail impedance at L1
     - at least 40
     - slow
   * - low-power supply current
     - at most 3.6 mA
     - fast
   * - VDS - VDSAT of M4
     - at least 0 V
     - every corner and crossing

Loop check
~~~~~~~~~~

The poles of the combined self-bias and RF loop are the roots of det(G + sC) = 0 for the whole small-signal network, with RFIN open and with RFIN on the 50 ohm source behind the DC block, in both modes, at every corner and crossing. Every pole must lie in the left half plane with a damping ratio of at least 0.3. A pole that fails is printed as unstable.

The design's least damped pole in the ``make run`` output is at 3.49 MHz with a damping ratio of 0.425, at fast in the low-noise mode with RFIN open. The slow-loop case of ``tests/cases/slow_loop.toml`` has a pole pair at 3.80 MHz with a damping ratio of 0.032 at tt with RFIN open, and it is reported unstable. ``tests/test_lna.py`` compares that pole with ngspice. An .ac run of the same case, driven by a current into the open RFIN, puts the peak of the input impedance at 3.90 MHz, 2.6% from the model's natural frequency. The peak of a resonance with so little damping lies at its natural frequency within 0.1%. A ``.pz`` run of the first cut at tt, which is not kept, found real poles at 2.47 MHz, 3.75 MHz and 7.06 MHz, within 2.5% of the model's, but returned its complex poles as repeated pairs with an imaginary part of exactly 1e8 rad/s, so ``.pz`` is not used for the comparison.

Predicted against simulated
---------------------------

The predicted figures are the ``make run`` output of the committed design. The simulated figures are ``signoff sim signoff/lna.toml op ac sp noise --schematic --corner tt,slow,fast --samples 0``, and the VDS - VDSAT figures come from the devices bench of ``python -m ocobleed run --corner CORNER``.

.. list-table::
   :header-rows: 1

   * - figure
     - tt predicted
     - tt simulated
     - slow predicted
     - slow simulated
     - fast predicted
     - fast simulated
   * - IDD, low-noise mode, mA
     - 8.58
     - 8.58
     - 8.02
     - 8.02
     - 9.12
     - 9.11
   * - IDD, low-power mode, mA
     - 3.07
     - 3.06
     - 2.68
     - 2.68
     - 3.49
     - 3.48
   * - differential gain at L1, dB
     - 23.1
     - 23.9
     - 21.1
     - 21.8
     - 24.3
     - 25.2
   * - differential gain at L2, dB
     - 24.0
     - 24.7
     - 22.0
     - 22.6
     - 25.2
     - 26.0
   * - low-power gain at L1, dB
     - 16.3
     - 17.3
     - 14.4
     - 15.3
     - 18.4
     - 19.6
   * - worst S11, 1.1 GHz to 1.7 GHz, dB
     - -14.6
     - -18.2
     - -12.1
     - -13.4
     - -13.4
     - -15.2
   * - noise figure at L1, eq. (4), dB
     - 2.53
     - 3.46
     - 3.45
     - 4.29
     - 1.77
     - 2.74
   * - noise figure at L1, extended, dB
     - 3.58
     - 3.46
     - 4.68
     - 4.29
     - 2.71
     - 2.74
   * - noise figure at L2, extended, dB
     - 3.41
     - 3.38
     - 4.43
     - 4.17
     - 2.59
     - 2.68
   * - VDS - VDSAT of M4, V
     - 0.260
     - 0.260
     - 0.074
     - 0.074
     - 0.449
     - 0.449
   * - VDS - VDSAT of MT, V
     - 0.157
     - 0.153
     - 0.045
     - 0.041
     - 0.270
     - 0.266
   * - VDS - VDSAT of MTC, V
     - 0.082
     - 0.082
     - 0.044
     - 0.043
     - 0.123
     - 0.124

The operating point agrees within 0.02 mA and 5 mV. The stage gain and the input resistance are not simulated by signoff. ``tests/test_lna.py`` compares them with an .ac run of the schematic at L1 at tt, which gave 17.74 dB from RFIN to X against the model's 16.96 dB, and 48.5 ohm against 43.1 ohm. Runs of the same kind at slow, which are not kept, put the stage gain 0.7 dB low at L1 and 0.25 dB low at 100 MHz, while the converter's gain from X to the outputs agreed within 0.1 dB, so the model overstates the capacitance at X. The extended noise figure is within 0.4 dB of the simulation, and it is pessimistic where the corner is hot, because the low stage gain raises every term after M1's. gm7 times the tail impedance is not simulated by signoff. ``tests/test_lna.py`` drives the tail alone at the predicted bias in ngspice at slow, which gave 1.87 kohm at L1 against the model's 1.70 kohm.

Results
-------

The tool meets every binding row of the specification in its predictions, with the least margin at ss with bcs passives at 85 C and 1.08 V. Of the design margins, the low-power current at fast (3.49 mA) and M4's saturation hold. The noise figure margin holds on the schematic, where the greatest is 4.42 dB at L1 at ss with bcs passives in ``signoff sim signoff/crossings.toml noise op --schematic --corner slow_cold,fast_hot,ss_bcs,ff_wcs,sf_wcs,fs_bcs --samples 0``, and 4.29 dB at slow. The prediction there is 4.80 dB, so the tool prints the margin as missed. The tail's margins are missed and are out of reach, as the next section shows.

Tail requirements out of reach
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At slow the pair's gates are at VDD = 1.08 V, and the pair's gate-source voltage with its source 0.49 V above the substrate puts T at 0.49 V. MT and MTC must share that headroom. Their VDSAT is 0.19 V and 0.21 V at 1.4 mA, so 0.1 V of margin on each needs about 0.6 V at T. gm7 |Zt| of 40 at L1 with gm7 = 9 mS needs at most 23 fF at T from the tail, and MTC's gate-drain overlap and drain junction come to about 0.7 fF per micrometre of width, so MTC can be at most about 33 um wide. At 1.4 mA that is deep in strong inversion, where its VDSAT alone takes most of the headroom. The two requirements therefore move against each other, and neither is reached.

``python -m ocobleed size lna --tail-study`` prints the trade at slow over MTC's fingers and over MT, MB and M5 scaled together, with the divider shared between MT and MTC as the tool shares it.

====== ===== ============== ======
scale  MTC   least margin V gm7 Zt
====== ===== ============== ======
1      6     0.024          23.0
1      12    0.044          15.4
1      32    0.063          6.9
2      12    0.058          13.9
3      6     0.044          17.2
3      32    0.081          6.3
====== ===== ============== ======

Three changes were also run on the schematic at the nine corners, on copies of the first cut's design file that are not kept. MT at 48 fingers, MB at 6, M5 at 9 and MTC at 20 gave 0.077 V and 0.044 V at slow, raised the imbalance at L1 at slow from 0.23 dB to 0.34 dB, and raised the noise figure at ss with bcs passives to 4.57 dB. MT at 24 fingers (1.2 mA of tail current) with RL6 and RL7 at 10 um gave 0.055 V and 0.061 V, and the noise figure at ss with bcs passives rose to 4.72 dB. MT at 96 fingers, MB at 12, M5 at 18 and MTC at 16 gave 0.067 V and 0.068 V, with 0.34 dB of imbalance at slow and 4.66 dB at ss with bcs passives. The pair at 24 and 32 fingers lowered the noise figure but took the phase error at tt to -3.9 and -6.0 degrees before mismatch. The committed design keeps the divider's equal share, 0.044 V on both devices at slow, where the first cut had 0.031 V on MT and 0.056 V on MTC.

Without the cascode, one transistor has the whole headroom at T. ``python -m ocobleed size lna --tail-study`` also prints, for each length of the device tables, the single tail transistor that gives the largest gm7 |Zt| at L1 with the design's tail current of 1.39 mA at T = 0.487 V and at least 0.1 V of margin. The best is 18.1, at L = 0.5 um in 6 fingers, and no length reaches 19. A gm7 |Zt| of 40 needs 4.4 kohm at T, while a single device that carries this current with the margin has at most 3.1 kohm of output resistance in the tables, at L = 1 um, before its drain capacitance is counted. ``tests/test_lna.py`` drives that device alone in ngspice at slow, which gave 2.07 kohm at L1 against the model's 2.00 kohm. The plain tail would also bring back the imbalance of finding R2 in ``doc/design_review.rst``.

Against the first cut
~~~~~~~~~~~~~~~~~~~~~

The tool's design differs from the first cut in M5 (5 fingers where there were 6), in the divider (RC1 13.59 um and RC2 16.3 um, where they were 14.7 um and 15.74 um), and in the lengths of R1, RL6, RL7, RD1, RD2, RG2, RB4, RB6 and RB7, each by less than 0.2 um. The smaller sink lowers the noise figure by about 0.15 dB at every corner, and the divider evens the tail's margins. Both designs were signed off with ``signoff run signoff/lna.toml``, the first cut at the commit before the sizing tool and the tool's design at the commit that last changed this table. The table gives the binding rows that moved by more than 0.02 in their unit, at the corner where each is worst, and S11 at all three corners because it moved both ways. The stretch rows are left out.

================================= ============ ========= ================
row                               corner       first cut tool's design
================================= ============ ========= ================
nf_l1, dB                         slow         4.867     4.729
nf_l2, dB                         slow         4.657     4.513
s11, dB                           slow         -12.95    -11.88
s11, dB                           tt           -19.70    -17.58
s11, dB                           fast         -16.54    -17.86
idd_ln, mA                        fast         9.348     9.307
idd_lp, mA                        fast         3.626     3.588
phase_l1, mean - 3 sigma, deg     fast         -2.710    -2.510
================================= ============ ========= ================

The gain rows moved by less than 0.015 dB, and the imbalance rows rose by at most 0.013 dB (0.400 dB to 0.414 dB at L1 at slow). The tool's design is therefore not at least as good on every row. Its S11 at slow and tt and its imbalance are worse, because the smaller sink lowers gm2 and raises Rin at the hot corners, and the divider's share lowers MTC's margin and with it the tail impedance. It replaces the first cut because the first cut misses the noise figure margin on the schematic (4.56 dB at L1 at ss with bcs passives, from the same command at the earlier commit) and missed the noise figure row itself at that crossing after extraction (5.009 dB, where the tool's design reads 4.87 dB), while the S11 row keeps 1.88 dB to its limit. The low-power current at fast now also holds its 3.6 mA margin after extraction.

Converter balance
-----------------

The converter's balance rows hold the imbalance 20 log(abs(V(OUTP)/V(OUTN))) and the phase error angle(-V(OUTP)/V(OUTN)) at L1 and L2 over 40 mismatch samples. Most of what the rows see is the nominal value, which the circuit sets, because mismatch adds a sigma of only about 0.016 dB and 0.09 degrees on the RC netlist. ``python -m ocobleed balance`` (``ocobleed/balance.py``) predicts the nominal figures in the low-noise mode at L1 and L2 at tt, slow and fast, or at the corners that ``--corner`` names, and takes each apart by cause. With ``--extracted`` it predicts the netlist that ``signoff extract signoff/lna.toml lna`` writes to ``build/extracted/lna.spice``, or the file given, with its wiring. With ``--simulated FOLDER`` it reads the ac bench's figures from the run logs that ``signoff sim signoff/lna.toml ac --samples 0 --out FOLDER`` leaves, prints them beside the predictions with the differences, and marks a prediction that lies more than 0.05 dB or 0.3 degrees from the simulation as a miss. A missing or garbled netlist or run log is refused with one line that names the file.

Model
~~~~~

The model is the sizing tool's small-signal network at the operating point of the low-noise mode, solved for ln(-V(OUTP)/V(OUTN)). Its real part times 20/ln(10) is the imbalance in dB, and its imaginary part is the phase error in radians. The operating point gives each side of the pair the VDS of its own load.

The device tables hold a single finger, and n of their fingers overstate the gate capacitance of a device as the netlists draw it. The kit's model adds a gate fringe once per instance, so a schematic device of n fingers has (n - 1) times 1.0 fF less gate-drain and gate-source capacitance than n table fingers for the NMOS, and (n - 1) times 0.5 fF for the PMOS. For M7 at tt the tables give 49.5 fF of gate-drain capacitance, where an .ac of the 16-finger device gives 34.5 fF. An extracted finger is an instance of its own with ``pre_layout=0``, which shortens the gate overlap and the charge length. It has 0.64 fF less gate-drain and 1.22 fF less gate-source capacitance than a table finger for the NMOS. The junctions take the drain and source areas that the kit's netlist gives, a capacitance per area and its law in reverse bias and temperature fitted to the kit's model within 2.1% from -40 C to 85 C and 0 V to 1.2 V, and the corner's junction scale. ``tests/test_balance.py`` holds M7's gate-drain, gate-source, drain junction and source junction capacitance in both forms against an .ac in ngspice at tt, slow and fast, within 3% for the schematic device and 5% for the extracted fingers. The rest of the sizing tool keeps the tables' capacitances and its junction of 0.45 fF a finger.

With ``--extracted`` the network takes the extracted wire capacitance between the cell's nets, lumped at the net's pin. A net without a pin takes it where the net is fed, which is MTC's drains for T, the top plates of CC6 and CC7 for G6 and G7, MT's drains for TM and CNC's top plate for NC. A net that the schematic does not have floats on its couplings, mostly to VSS, and is taken as ground. The wire resistance of the pair's nets (OUTP, OUTN, T, G6 and G7), the tail's (TM, NC and IBIAS) and the supplies (VDD and VSS) is reduced to conductances between the terminals of the devices on each net, with every other node of the net eliminated. The wire resistance of the other nets is left out.

Shares
~~~~~~

Each cause below is taken out of the network in the way the table gives. A cause's share is the change in ln(-V(OUTP)/V(OUTN)) that adding it makes, averaged over every order in which the causes can be added to the pair alone. The pair alone and the shares therefore sum to the whole, and no share depends on an order of the causes. The wiring shares are given for an extracted netlist only.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - share
     - taken out
   * - pair alone
     - what is left with every cause below taken out
   * - RL7 over RL6
     - RL7 given RL6's resistance
   * - tail
     - MTC's drain and the pair's source junctions, so that nothing but the pair holds T
   * - G7 on CC7
     - G7's finite ground, by grounding G7
   * - Cgd6 from G6
     - the feed of G6's signal into OUTP, by taking M6's gate-drain capacitance to ground at G6 and at OUTP
   * - pair wiring
     - the wire capacitance and resistance of OUTP, OUTN, T, G6 and G7
   * - tail wiring
     - the same for TM, NC and IBIAS
   * - other wiring
     - the wire capacitance of every other net and the wire resistance of VDD and VSS

The table gives the shares at L1 on the RC netlist of the committed layout, in dB and degrees, from ``python -m ocobleed balance --extracted --simulated build/signoff/balance_extracted``. The command prints L2 as well, and the schematic's shares without ``--extracted``.

.. list-table::
   :header-rows: 1

   * - share
     - tt
     - slow
     - fast
   * - pair alone
     - -0.023, -1.08
     - -0.026, -1.16
     - -0.018, -0.97
   * - RL7 over RL6
     - -0.187, +0.67
     - -0.178, +0.70
     - -0.195, +0.62
   * - tail
     - +0.264, +4.75
     - +0.366, +5.77
     - +0.205, +3.87
   * - G7 on CC7
     - -0.003, -0.38
     - +0.001, -0.33
     - -0.005, -0.46
   * - Cgd6 from G6
     - -0.061, -5.45
     - -0.072, -5.86
     - -0.044, -5.00
   * - pair wiring
     - +0.039, +0.24
     - +0.045, +0.27
     - +0.034, +0.21
   * - tail wiring
     - +0.009, +0.28
     - +0.011, +0.31
     - +0.007, +0.26
   * - other wiring
     - +0.018, -0.05
     - +0.016, -0.05
     - +0.019, -0.04
   * - whole
     - +0.055, -1.03
     - +0.162, -0.34
     - +0.004, -1.51

The tail and Cgd6 are the large shares, and their phases nearly cancel. The tail's admittance lets T follow G6's signal, so that M7 carries less of the signal current than M6. That raises the imbalance and advances the phase. Cgd6 feeds G6's signal into OUTP against M6's drain current, which retards the phase by about 2 omega Cgd6/gm6. The pair alone retards the phase by about one degree, because the body effect and the output conductance keep T from half of G6's signal, and the gate-source capacitances then carry a common-mode current. With gmb and gds of the pair set to zero, or with its gate-source capacitance set to zero, the model put the pair alone within 0.001 dB and 0.02 degrees of zero at tt, in runs of the model that are not kept.

A hand calculation of the tail's share of the phase at slow at L1 takes the capacitance at T outside the pair, C_T = 26.7 fF (MTC's gate-drain) + 12.4 fF (MTC's drain junction) + 36.4 fF (the pair's two source junctions) = 75.6 fF, and gm7 = 9.07 mS. The ratio omega C_T/gm7 is 0.0825 rad, or 4.73 degrees, where the model's share on the schematic is 5.40 degrees. The same hand calculation for Cgd6, -2 omega Cgd6/gm6 with Cgd6 = 33.0 fF, gives -4.13 degrees against the share of -5.05 degrees. ``tests/test_balance.py`` holds the first within 20% and the second within 25%, and holds the change of a 2 fF wire capacitance on OUTN alone to j omega Z_N times 2 fF within 30%, where Z_N is RL7 in parallel with 180 fF.

Predicted against simulated
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The simulated figures are ``signoff sim signoff/lna.toml ac --corner tt,slow,fast --samples 0 --schematic --out build/signoff/balance_schematic`` and ``signoff sim signoff/lna.toml ac --corner tt,slow,fast --samples 0 --out build/signoff/balance_extracted``. The predictions are ``python -m ocobleed balance --simulated build/signoff/balance_schematic`` and ``python -m ocobleed balance --extracted --simulated build/signoff/balance_extracted``, the second after ``make layout`` and ``signoff extract signoff/lna.toml lna``. All are of the committed design at the commit that last changed the table.

.. list-table::
   :header-rows: 1

   * - corner
     - band
     - netlist
     - imbalance predicted, dB
     - imbalance simulated, dB
     - phase predicted, degrees
     - phase simulated, degrees
   * - tt
     - L1
     - schematic
     - -0.038
     - -0.020
     - -1.13
     - -0.95
   * - tt
     - L2
     - schematic
     - -0.062
     - -0.047
     - -0.90
     - -0.75
   * - slow
     - L1
     - schematic
     - 0.058
     - 0.059
     - -0.50
     - -0.30
   * - slow
     - L2
     - schematic
     - 0.021
     - 0.019
     - -0.36
     - -0.20
   * - fast
     - L1
     - schematic
     - -0.084
     - -0.061
     - -1.60
     - -1.38
   * - fast
     - L2
     - schematic
     - -0.097
     - -0.079
     - -1.30
     - -1.13
   * - tt
     - L1
     - RC
     - 0.052
     - 0.088
     - -1.04
     - -0.85
   * - tt
     - L2
     - RC
     - 0.015
     - 0.045
     - -0.81
     - -0.65
   * - slow
     - L1
     - RC
     - 0.158
     - 0.187
     - -0.34
     - -0.22
   * - slow
     - L2
     - RC
     - 0.103
     - 0.126
     - -0.22
     - -0.11
   * - fast
     - L1
     - RC
     - 0.002
     - 0.038
     - -1.51
     - -1.21
   * - fast
     - L2
     - RC
     - -0.022
     - 0.008
     - -1.22
     - -0.96

On the schematic the imbalance is within 0.023 dB, and the phase is 0.14 to 0.22 degrees more negative than the simulation at every corner. The cause of that offset was not isolated. The pair's drain-gate transcapacitance, which the model leaves out, moves the phase by 0.01 degrees only. On the RC netlist the imbalance is 0.023 dB to 0.036 dB low at every corner, and the phase is 0.11 to 0.30 degrees more negative. The phase at L1 at fast lies just over 0.3 degrees from the simulation, which rounds to 0.30 degrees and misses the aim of 0.3 degrees, and every other prediction lies within the aim of 0.05 dB and 0.3 degrees. About 0.01 dB of the imbalance's offset at tt remained with every wire taken out of both the model and the netlist, in an .ac of an earlier layout's extracted netlist with its wire resistors shorted and its wire capacitors removed, which is not kept. The rest is wiring that the model lumps or leaves out. The sizing tool's network with the tables' capacitances, which gives ``ac.imbalance`` in its predictions, lay up to 0.055 dB and 4.46 degrees from the schematic on the layout before the common-centroid pair.

Load asymmetry
~~~~~~~~~~~~~~

M7 carries less of the signal current than M6, so the tail alone leaves the imbalance positive, about 0.2 dB to 0.35 dB at L1 on the RC netlist. The offset is systematic, and mismatch adds a sigma of only about 0.02 dB, so the sizing tool centres it with the loads. After every other device is sized, RL7 is lengthened from RL6's length until the model's nominal imbalance on the schematic at tt, the mean of L1 and L2, is the choice ``imbalance_db``, -0.05 dB. That is about the wiring's share at tt, so that the extracted layout lies near zero. The tool gives RL7 7.64 um against RL6's 7.42 um, 3% longer, which also advances the phase by about 0.65 degrees at L1. ``python -m ocobleed balance --centre DB`` prints the RL7 for another target and changes no file.

The table compares the design with RL7 equal to RL6 with the tool's design. Both columns come from the spec check and the faults check of ``signoff run signoff/lna.toml`` in CI, the first at commit 5e93171, before the longer RL7, and the second at commit 3050d43. The other binding rows moved by less than 0.1 dB, 0.01 mA and 0.001 of a ring ratio between the two.

.. list-table::
   :header-rows: 1

   * - row, with 40 samples
     - RL7 equal to RL6
     - RL7 at 7.64 um
   * - imbalance_l1, worst
     - 0.415 dB at slow
     - 0.257 dB at slow
   * - phase_l1, worst
     - -2.08 degrees at fast
     - -1.51 degrees at fast
   * - imbalance_l1 with wide_pair_device_m7
     - 0.588 dB at slow, caught
     - 0.426 dB at slow, missed
   * - phase_l1 with wide_pair_device_phase
     - -4.70 degrees at fast, caught
     - -4.06 degrees at fast, caught

With the longer RL7, M7 19% wide moves the imbalance by about 0.14 dB from a nominal value near zero, and the row is not failed. The fault stands in ``signoff/pending`` as ``lna:faults:wide_pair_device_m7``, because the design is not made less balanced so that the fault gets caught.
