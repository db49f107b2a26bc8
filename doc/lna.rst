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

Views
-----

.. list-table::
   :header-rows: 1

   * - view
     - file
     - written by
     - described in
   * - schematic
     - ``cells/lna.spice``
     - ``python -m ocobleed write`` from the design file
     - this page
   * - xschem symbol
     - ``xschem/lna.sym``
     - the project, as a source file
     - this section
   * - layout
     - ``build/gds/lna.gds``, not committed
     - ``make layout``
     - Layout, below
   * - LEF abstract
     - ``lef/lna.lef``
     - ``make lef`` from the layout
     - ``doc/lef.rst``
   * - Verilog-A model
     - ``cells/lna.va`` and the subcircuit ``cells/lna_va.spice``
     - ``python -m ocobleed model`` from runs of the schematic at tt
     - ``doc/model.rst``
   * - datasheet
     - ``doc/datasheet.rst``
     - the project, from the sign-off run
     - itself

Symbol
~~~~~~

The xschem symbol ``xschem/lna.sym`` is the project's own and copies no symbol of the kit. It is a box with RFIN, IBIAS and IBLEED on the left, OUTP and OUTN on the right, VDD on top and VSS at the bottom, on a grid of 20. VDD and VSS are inout pins, RFIN, IBIAS and IBLEED in pins and OUTP and OUTN out pins. The pins stand in the file in the order of the .subckt line, because ``@pinlist`` writes their nets in that order, and the format ``@name @pinlist @symname`` with the template ``name=x1`` makes an instance a call of ``lna``:

::

    x1 VDD VSS RFIN OUTP OUTN IBIAS IBLEED lna

The symbol is of type primitive, so xschem writes only that line, and a deck includes ``cells/lna.spice`` for the cell itself, as the benches do. A symbol of type subcircuit makes xschem look for ``lna.sch`` and, without one, write an empty ``.subckt lna`` into its netlist, which would hide the cell. ``xschem/xschemrc`` finds symbols in its own folder, then in xschem's devices library, then in the kit's xschem library where ``PDK_ROOT`` names the kit, so ``xschem --rcfile xschem/xschemrc`` places the symbol beside the kit's devices.

``tests/test_symbol.py`` holds the pins' names, order and directions to the ports of the design file and of the .subckt line, and the inputs, outputs and supplies to their sides. It also netlists ``tests/cases/lna_symbol.sch``, which places the symbol with a pin label on each pin, named after the port that the pin must be, and holds the instance line to the .subckt line. The labels are xschem's ipin, opin and iopin of each port's direction rather than plain net labels, because xschem's driver check fails on an input net that nothing drives, and with them an output pin drawn as an input fails that check. Each xschem run is made in batch mode with no display (``xschem -n -s -q -x -r --rcfile``) in a temporary folder of its own, with HOME and TMPDIR inside it, so the run reads nothing of the user's HOME and works with an empty one. A run that exits with an error, or that prints a symbol or a schematic that it cannot find, fails. The test bugs ``symbol_swapped_outputs.patch`` (the pin boxes of OUTP and OUTN exchanged under their texts), ``symbol_swapped_order.patch`` (IBIAS and IBLEED exchanged in the file) and ``symbol_missing_pin.patch`` (IBLEED's pin box deleted) are applied to a copy of ``xschem/``, and each of them, a deleted symbol file and a missing xschem must fail. CI installs Debian's ``xschem`` where it is missing, and without it the tests fail rather than skip.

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
     - one point at 100 MHz and a three-point sweep with L2 first and L1 in the middle, in both modes
     - gain and its phase in both modes, imbalance and phase error in both modes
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

The stability bench runs each case twice. A 45 ns run with 20 ps steps has windows of 5 ns for the RF loop, and a 6 us run with 3 ns steps has windows of 0.9 us for the loop through the self-bias network. The fine run is sized from the RF loop's pole near 2 GHz, which the sizing tool finds in the low-power mode with RFIN open, so that its steps are a twenty-fifth of that period and its windows ten periods. The coarse run's windows are three periods of the self-bias loop's least damped pole, 3.49 MHz at fast. Its steps are not sized from that period, because the trapezoidal rule leaves an error of alternating sign on stiff nodes that grows with the step and reads as ringing. The bench written with each step and run on the settled stand-in of ``tests/test_bench_measurements.py``, a shunt that settles within a nanosecond, gave a ring ratio of 0.007 at 1 ns to 3 ns, 0.031 at 5 ns and 0.42 at 10 ns. Early and late windows have equal lengths. In each window the value at its start and then the least-squares quadratic over the window are taken out before the peak-to-peak value is read. A response that only settles therefore gives a ratio below one, and a growing one a ratio above one. Ringing below a thousandth of the signal's whole swing counts as none, because a window with no ringing at all would otherwise give a ratio near one.

Every ``ac`` command of ngspice solves the operating point again, and that solution takes most of an ac run on the RC netlist. The ac bench therefore reads L2 and L1 from one sweep of three points, from 1227.6 MHz to 1923.24 MHz, whose middle point is L1. A sweep of two points gave a single point in ngspice 45. The first Newton attempt of an operating point fails on the RC netlist, so every bench sets ``.option noopiter`` and starts with gmin stepping. Three runs of the ac bench at slow on the RC netlist, in one ngspice thread, took about 4.0 s each with one sweep per frequency, 3.0 s with the shared sweep and 2.1 s with the option as well. The bench with one sweep per frequency and the shared sweep gave equal figures on the RC netlist at slow and fast. ``signoff sim signoff/lna.toml op ac sp noise yfactor stability --corner tt,slow,fast --samples 0`` on the RC netlist gave the same figures with and without the option, within 1e-9 dB and 2e-6 of a ring ratio. The stand-in tests of ``tests/test_bench_measurements.py`` hold each band's figures at its own frequency.

Layout
------

The layout is drawn by ``layout/lna.py``, a KLayout script with the SG13_dev PCells, into ``build/gds/lna.gds`` (``make layout``). signoff extracts it with Magic with wire resistance (``parasitics = "rc"`` in ``signoff/lna.toml``), so every row of the specification is judged on a netlist in which each wire is a resistor network.

The script keeps the LNA's own parts and imports the parts that the polyphase filter, the mixer and the divider will share from the modules beside it.

.. list-table::
   :header-rows: 1

   * - file
     - content
   * - ``layout/lna.py``
     - the LNA's net widths and quiet nets, the amplifier block with its core and converter, the groups, the floorplan, the ports labelled on their track above a block's terminal, the lined-up terminals, and the top cell
   * - ``layout/kit.py``
     - the layout and the check of the kit's PCell library, the via table, the grid, the net widths with their defaults, the drawing helpers for rectangles, vias, metal stacks, lanes and labels, PCell placement, substrate and well taps, and the closed substrate tap ring
   * - ``layout/layers.py``
     - the GDS layer and datatype of each layer, which the layout rule script and the LEF generator read as well
   * - ``layout/blocks.py``
     - the netlist reader, the blocks of a single transistor, resistor or capacitor, the strapped fingers and gate straps of the larger transistors, the resistor contacts, and the blocks of a netlist with its groups
   * - ``layout/router.py``
     - the floorplan rows, the placement of the blocks in columns and rows, the channel router with its track planning, and the port labels
   * - ``layout/connectivity.py``
     - the reading of a GDS and the texts of its top cell, and the tracing of its nets, for the layout rule script and the LEF generator
   * - ``layout/rules.py``
     - the project's layout rule script, which ``doc/layout_rules.rst`` describes
   * - ``layout/lef.py``
     - the generator of the LEF abstract ``lef/lna.lef`` from the GDS (``make lef``), which ``doc/lef.rst`` describes

A block's own tables, its net widths, quiet nets, groups, floorplan, port pins and lined-up terminals, are handed to the shared modules as arguments, so that no shared module reads a block's globals. All modules draw into one layout, which ``layout/kit.py`` makes when it is first imported. KLayout sets ``__file__`` for a script run with ``-r`` but does not put the script's folder on the module path, so ``layout/lna.py`` puts its own folder there first and can be run from any working folder. It writes no bytecode, so that a copy of the project with a patched module never runs a stale compiled one. The rule for ``build/gds/lna.gds`` depends on every module in ``layout/``.

The kit's PCell library writes each preprocessed PCell module to a fixed file name in the temporary folder, imports it and deletes it, so two KLayout runs that share the folder can delete each other's files. ``make layout`` and the layout tests therefore give every KLayout run a temporary folder of its own. Where SG13_dev is not registered when the script starts, the script runs the kit's loader once more and stops with the loader's error, or, where that second attempt loads the library, with a message that points at a shared temporary folder.

Floorplan
~~~~~~~~~

Most devices stand in rows on either side of horizontal routing channels on Metal3. A row above a channel reaches its tracks on Metal2 and a row below on Metal4. The nets that set the gain and the noise figure stay out of the channels. The devices on X and G6, the converter and its loads are drawn as one amplifier block below the first channel, and only its terminals for RFIN, VDD, VSS, the bias nets GB4, NC and TM, G2 and D reach the channel. Above the amplifier stand CF over the RFIN terminal and M2 and RG2 over the G2 terminal. Beside its converter end stand the tail mirror MT, the bias diode MB, the follower sink M5 and the bias decoupling CNB. The second channel holds the bleed diode M4R, the bias resistors RB4, RC1 and RC2, and the decoupling capacitors CD and CNC.

MB stands beside MT so that the two sources see the same stretch of the VSS track, and the IBIAS pin is labelled on its track above MB, where the reference current enters the diode. A pin labelled away from MB puts the reference current's drop along the track between MB's gate and the mirrored gates. In the landed RC layout the pin sat on the first channel's track, about 36 ohm of wire from MB in the second channel, and the pin read 8 mV above the schematic's V(IBIAS) in the op bench at tt. Moving the pin to MB lowered the gain at L1 at tt by 0.33 dB on an intermediate layout, so a part of the landed layout's gain came from a tail current that was about 6% too high. With MB beside MT the op bench's output level at tt is within 3 mV of the schematic's, which puts the tail current within 1.5%.

Amplifier block
~~~~~~~~~~~~~~~

The block holds, from left to right, the core of M1, M4 and CB4, the resistors R1 and RD1, the follower coupling CG2, and the converter with CC6, CC7, RB6, RB7, RL6 and RL7.

In the core, M1 sits inside its guard ring between a VSS bus and M4, and M4 between the ring and a VDD bus. Each finger's metal strip rises through Via1 and Via2 only in its own part of the finger, the sources in one part and the drains in the other, and the parts are joined on bands that lie over the device. M1's sources take nearly three quarters of each finger, because wire resistance in M1's source degenerates it. The source bands are on Metal3 and Metal4 and reach their buses on Metal4 and Metal5 for M1 and on Metal3 and Metal4 for M4. The drain bands of M1 and M4 are on Metal3 alone and are joined by 2 um straps across the gap between the devices, because a plate over the gap only added capacitance to X. M1's gates are contacted twice on every finger along a poly bar and strapped on Metal1, Metal2 and Metal3, fed from RFIN at one end. The strap's Metal1 ends inside the guard ring, and RFIN crosses the ring on a Metal2 and Metal3 plate as tall as M1. CB4 lies over M4's sources and the VDD bus, with its bottom plate on VDD and its top plate strapped on TopMetal1 to M4's gate strap.

X leaves the core at the right end of M4's drain band on a 2 um Metal3 band. R1 and RD1 stand beside the core with their upper contacts on this band, and the band ends in a via stack under the left edge of CG2's bottom plate. CG2 and CC6 both have X on the bottom plate, so their Metal5 plates are drawn abutting as one plate, and X reaches CC6 through it. The netlist has CG2's terminals in that order for this reason.

The converter is described below. CC7's bottom plate reaches the VSS track by a Metal5 tab. VDD reaches the converter's rail from the core's VDD bus on a Metal2 run above the capacitors, because under their shared bottom plate it would load X, and from the channel by a lane beside CC7.

Guard ring
~~~~~~~~~~

M1 is enclosed by a closed p+ substrate tap, so that substrate current from the converter and the bias is collected before it reaches M1's body. The ring is drawn by ``ring`` in ``layout/kit.py`` from Activ, pSD, a row of contacts along its middle and Metal1 over it, with no PCell, because the kit's tap PCell draws only straight strips.

.. list-table::
   :header-rows: 1

   * - property
     - value
   * - tap width
     - 0.48 um of Activ, with 0.3 um of Metal1 over it
   * - distance from M1's Activ
     - 0.6 um on three sides, and 3.94 um on the side under the VSS bus, beyond M1's gate strap
   * - lower side
     - under M1's VSS bus (Metal1 to Metal5), where the VSS pin is labelled
   * - crossings
     - RFIN on Metal2 and Metal3, M1's sources on Metal4 and Metal5, X on Metal3
   * - distance to M4's well
     - 0.4 um, where the kit asks for 0.24 um

The ring needs no wire of its own to VSS, because its lower side is the substrate tap under the bus that carries M1's source current to the pin. Every wire that leaves the ring crosses it on Metal2 or above, because a Metal1 crossing would short the wire to VSS or open the ring's Metal1. In the netlists that ``signoff extract signoff/lna.toml lna`` wrote, X's capacitance to VSS rose from 46.9 fF to 48.4 fF with a first ring 0.78 um wide, and it is 48.1 fF with the ring of this layout. X's whole capacitance is 92.9 fF, where it was 92.5 fF before the ring, and its capacitance to VDD fell from 25.9 fF to 24.9 fF.

Extraction cannot see the ring, so ``make rules`` checks it with the project's layout rule script, which is described in ``doc/layout_rules.rst``. The planted fault no_guard_ring deletes the ring, and the faults check of ``signoff run`` holds that the script then fails.

Converter pair
~~~~~~~~~~~~~~

M6 and M7 each have 16 fingers of 5 um. Each is drawn as two PCells of 8 fingers, and the four stand in one row in common centroid about the converter's axis, M7, M6, M6, M7 from left to right. The Activ spacing is 0.9 um between M6's two parts and 1.5 um between an M6 part and an M7 part. A dummy of two fingers of the same size stands at each end, 1.24 um from the pair's active area, with its gate, drain, source and bulk on VSS and its metal tied to the substrate tap bus under the converter. The tap bus lies beyond the gate line and the cascode, out of reach of the row's upper edge under the kit's latch-up rule LU.b, so a second substrate tie, a ptap1 strip 0.78 um tall, runs 1 um above the row from the left dummy to the right one, and the dummies' Metal1 joins it to VSS. ``make rules`` checks LU.b for every part of the layout's N+ Activ (``doc/layout_rules.rst``). The planted fault no_row_tie takes the strip away, and the faults check of ``signoff run`` holds that the script then fails. LVS drops the dummies as shorted devices, and ``python -m ocobleed wiring`` passes over them for the same reason. A device with an odd finger count, as a planted fault makes it, is split into parts that differ by one finger.

Three Metal3 bands lie along the row over the fingers, and each finger's strip rises to Metal2 only inside its own band.

.. list-table::
   :header-rows: 1

   * - band
     - height over the 5 um fingers
     - net
     - leaves
   * - lower
     - 0 um to 1.1 um
     - OUTN, M7's drains
     - to the right, to RL7
   * - middle
     - 1.6 um to 3.4 um, Metal3 and Metal4
     - T, every source
     - down to MTC by a Metal4 riser at the axis
   * - upper
     - 3.9 um to 5.0 um
     - OUTP, M6's drains
     - to the left, to RL6

T is therefore one plate under the pair, and both outputs run beside it along the same length. OUTP and OUTN leave on their bands, on Metal3, by routes of equal length, OUTP from the upper band to the left end of the row and OUTN from the lower band to the right end, to the loads RL6 and RL7. The two routes are each other's image under a half turn about the row's centre. The loads lie with their bodies horizontal across the row's two ends, mirrored about the axis, and their outer contacts rise on Metal2 to the VDD rail above the row. The T riser crosses the lower band on Metal4, and a Metal4 stub of T of the same width lies over the upper band, so that both outputs see the same crossing.

The gates are contacted twice on every finger along poly bars under the row. M6's pad is in the middle. G6 rises from it by two via stacks under the pad, one on each side of the T riser, to a TopMetal1 run that crosses to the landing of CC6 on the left, because G6's capacitance loads X through CC6 and TopMetal1 lies farthest from the substrate. M7's two pads at the row's ends are joined by a Metal2 and Metal3 line 2.7 um under the pads, which runs out to the landing of CC7 on the right. CC6 and CC7 stand outside the columns in which RB6 and RB7 rise from the landings to the VDD rail. The cascode MTC stands under the gate line.

Ports
~~~~~

Each port is labelled where its current enters. VSS is labelled on the VSS bus under M1, VDD on the VDD bus over M4, and RFIN on M1's gate strap. OUTP and OUTN are labelled on their bands, over the outer part of M7 on each side. IBIAS is labelled on its track above MB, and IBLEED at the left end of its track.

Wire resistance
~~~~~~~~~~~~~~~

``python -m ocobleed wiring`` reads the netlist that ``signoff extract signoff/lna.toml lna`` writes to ``build/extracted/lna.spice`` and prints the resistance of the wires from a pin, or from a device's terminals where the net has no pin, to every terminal of one device, with the terminals of each end joined. Resistors of the kit's rppd devices are not counted. Each terminal of the narrow resistors RD1 and RD2 joins the metal through an extracted wire segment of 40 ohm to 60 ohm next to the terminal, so those rows read tens of ohm. The table below is its output for the layout of the commit that last changed the table.

===== ============= ================ ==============
net   from          to               resistance ohm
===== ============= ================ ==============
RFIN  pin RFIN      M1 gates         0.47
RFIN  pin RFIN      CF top plate     3.57
RFIN  pin RFIN      RD2 end 2        38.81
VSS   pin VSS       M1 sources       0.23
VSS   pin VSS       M5 sources       4.57
VSS   pin VSS       MT sources       2.93
VDD   pin VDD       M4 sources       0.21
VDD   pin VDD       R1 end 1         10.25
VDD   pin VDD       M2 drains        10.22
VDD   pin VDD       RL6 end 1        5.86
VDD   pin VDD       RL7 end 1        5.73
X     M1 drains     M4 drains        0.67
X     M1 drains     R1 end 2         8.54
X     M1 drains     CG2 bottom plate 3.00
X     M1 drains     CC6 bottom plate 3.09
X     M1 drains     RD1 end 1        34.68
FB    M2 sources    CF bottom plate  10.84
FB    M2 sources    M5 drains        18.62
OUTP  pin OUTP      M6 drains        1.89
OUTP  pin OUTP      RL6 end 2        4.53
OUTN  pin OUTN      M7 drains        1.64
OUTN  pin OUTN      RL7 end 2        4.54
T     M6 sources    M7 sources       1.24
T     M6 sources    MTC drains       2.31
G6    CC6 top plate M6 gates         2.45
G7    CC7 top plate M7 gates         2.57
G2    CG2 top plate M2 gates         27.22
GB4   CB4 top plate M4 gates         3.13
IBIAS pin IBIAS     MT gates         13.59
IBIAS pin IBIAS     M5 gates         11.30
===== ============= ================ ==============

Extracted against schematic
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The layout's allowance against the schematic is 0.3 dB of noise figure and 1 dB of gain at each corner. The noise figure allowance is held at tt and fast and missed at L1 at slow, where the RC netlist reads 0.310 dB above the schematic. The layout before the guard ring and the common-centroid pair read 0.298 dB there, and the attempts to win that back are listed under the next heading. The gain allowance is not held. It is missed at L1 at every corner, by 0.30 dB to 0.39 dB, and at L2 by 0.10 dB at most. The table compares ``signoff sim signoff/lna.toml noise ac --corner tt,slow,fast --samples 0 --schematic`` with the figures of ``signoff run signoff/lna.toml --only spec`` on the RC netlist, both at the commit that last changed the table.

====== ======= ========= ========== ==========
corner row     schematic RC netlist difference
====== ======= ========= ========== ==========
tt     nf_l1   3.46 dB   3.68 dB    +0.22 dB
tt     nf_l2   3.37 dB   3.53 dB    +0.15 dB
tt     gain_l1 24.00 dB  22.62 dB   -1.39 dB
tt     gain_l2 24.79 dB  23.71 dB   -1.08 dB
slow   nf_l1   4.28 dB   4.59 dB    +0.31 dB
slow   nf_l2   4.17 dB   4.39 dB    +0.22 dB
slow   gain_l1 21.90 dB  20.51 dB   -1.39 dB
slow   gain_l2 22.72 dB  21.62 dB   -1.10 dB
fast   nf_l1   2.74 dB   2.89 dB    +0.15 dB
fast   nf_l2   2.68 dB   2.78 dB    +0.10 dB
fast   gain_l1 25.32 dB  24.02 dB   -1.30 dB
fast   gain_l2 26.04 dB  25.03 dB   -1.01 dB
====== ======= ========= ========== ==========

The loss of the previous layout, before the guard ring and the common-centroid pair, was taken apart on copies of its RC netlist, in which every wire resistor was set to 1 milliohm or the wiring capacitance of one net was removed, run with the ac and noise decks that signoff wrote for tt. The copies were run with ngspice directly and are not kept. The gain at L1 at tt falls from the schematic's 23.92 dB as follows.

=========================================================================== ============= ========
netlist                                                                     gain_l1 at tt change
=========================================================================== ============= ========
schematic                                                                   23.92 dB
extracted devices, every wire resistor at 1 milliohm, no wiring capacitance 23.78 dB      -0.14 dB
the same with the wire resistance                                           23.54 dB      -0.24 dB
the same with the wiring capacitance, the RC netlist                        22.57 dB      -0.97 dB
=========================================================================== ============= ========

The first step is the kit's own. Magic writes each finger as a device of its own, with the kit's post-layout parameter ``pre_layout=0``, which shortens the model's gate overlap. Copies of the schematic run with the same ac deck show both parts. With its devices split into single fingers the schematic reads 1.5 dB lower at L1 at tt, and with the post-layout parameter on its own devices 1.4 dB higher.

Removing the wiring capacitance of one net at a time from the RC netlist recovers the gain below. The wiring capacitance is the sum of Magic's capacitors on the net, which include the PCells' own. The landed layout is that of the first RC extraction, before the amplifier block.

============= ================ ============== ===============================
net           landed layout fF previous fF     gain_l1 recovered without it dB
============= ================ ============== ===============================
X             124.1            92.5           0.64
G6 and G7     29.5 and 28.7    15.8 and 14.7  0.17
OUTP and OUTN 21.7 each        14.0 each      0.14
G2            34.5             21.9           0.11
T             34.7             36.3           0.09
FB            48.7             60.8           0.02
RFIN          65.0             65.6           0.02
============= ================ ============== ===============================

The capacitance on X, G6, the outputs and T is largely the devices' own. A Magic extraction of M1's and M4's PCells alone, with no wiring of the project's, gives 26 fF from X to VSS, 23 fF from X to VDD and 6 fF from X to GB4 between the finger strips and the gates, and the bottom plates of CG2 and CC6 add 17 fF to the substrate. The pair's strips give 10.5 fF from each output to T. A copy of the RC netlist with the capacitance of X, G2, G6, G7, the outputs, T and TM cut to these estimates, and with the resistance of every other wire kept, still reads 1.08 dB, 1.10 dB and 1.01 dB below the schematic at tt, slow and fast. With the VSS wires' resistance also cut to 30% and that of the other signal nets to half, it reads 0.93 dB, 0.94 dB and 0.85 dB. The gain allowance at L1 is therefore out of reach with these devices and this circuit. Even with the wiring capacitance cut to the devices' own, the allowance needs the wire resistance cut as well. The ac bench at tt was run on the RC netlist of each step of the previous layout. The landed layout lost 1.56 dB at L1. The converter with its capacitors, resistors and loads drawn inside it lost 1.47 dB, with G6 at 15 fF, and the amplifier block with X on its own metal lost 1.19 dB, with X at 94 fF. All three carried the bias error above. With the IBIAS pin at MB the loss was 1.49 dB, and after MB moved beside MT and the last supply run left the capacitors' underside it was 1.35 dB.

On the previous layout, the low-power gain at L1 lost more, 2.27 dB at tt, because M1 then carries little more than the load current and the impedance at X is higher. It has no allowance of its own, and on this layout it keeps 2.8 dB of margin at slow (12.82 dB in ``signoff run signoff/lna.toml --only spec``).

Guard ring and common-centroid pair
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The table compares the previous layout with the one that added the guard ring and the common-centroid pair, both from ``signoff run signoff/lna.toml --only spec`` on the RC netlist. The previous figures are of the commit before the guard ring and the common-centroid pair, and the others of the commit that last changed the table, which had RL7 equal to RL6. The longer RL7 came later, and ``doc/sizing.rst`` (Load asymmetry) gives the balance rows with it. The balance rows give the mean minus and the mean plus three sigma of 40 mismatch samples.

============ ====== ================== ==================
row          corner previous layout     ring and pair
============ ====== ================== ==================
nf_l1        tt     3.672 dB           3.680 dB
nf_l1        slow   4.587 dB           4.599 dB
nf_l1        fast   2.887 dB           2.893 dB
nf_l2        tt     3.524 dB           3.529 dB
nf_l2        slow   4.384 dB           4.392 dB
nf_l2        fast   2.780 dB           2.784 dB
gain_l1      tt     22.570 dB          22.543 dB
gain_l1      slow   20.474 dB          20.439 dB
gain_l1      fast   23.959 dB          23.941 dB
gain_l2      tt     23.644 dB          23.631 dB
gain_l2      slow   21.566 dB          21.546 dB
gain_l2      fast   24.952 dB          24.949 dB
imbalance_l1 tt     0.203 to 0.297 dB  0.224 to 0.327 dB
imbalance_l1 slow   0.287 to 0.378 dB  0.318 to 0.415 dB
imbalance_l1 fast   0.166 to 0.263 dB  0.179 to 0.287 dB
imbalance_l2 tt     0.183 to 0.286 dB  0.194 to 0.307 dB
imbalance_l2 slow   0.252 to 0.353 dB  0.271 to 0.380 dB
imbalance_l2 fast   0.154 to 0.259 dB  0.161 to 0.277 dB
phase_l1     tt     -2.04 to -1.58 deg -1.80 to -1.30 deg
phase_l1     slow   -1.51 to -1.02 deg -1.22 to -0.70 deg
phase_l1     fast   -2.29 to -1.85 deg -2.09 to -1.62 deg
phase_l2     tt     -1.66 to -1.28 deg -1.46 to -1.05 deg
phase_l2     slow   -1.22 to -0.81 deg -0.98 to -0.54 deg
phase_l2     fast   -1.87 to -1.51 deg -1.71 to -1.32 deg
============ ====== ================== ==================

The phase error moved towards zero by 0.2 to 0.3 degrees at every corner. The nominal imbalance rose by about 0.03 dB, and the spread over the samples grew a little, from a sigma of 0.016 dB to 0.017 dB at L1 at tt. The imbalance row at slow keeps 0.085 dB of margin, where it kept 0.122 dB.

The noise figure at L1 at slow rose by 0.012 dB, which puts the layout's loss against the schematic at 0.310 dB, past the 0.3 dB allowance. Each step below was built, checked with ``signoff run signoff/lna.toml --only drc,lvs`` and run with ``signoff sim signoff/lna.toml noise ac --corner tt,slow,fast --samples 0`` on its RC netlist. None of the intermediate layouts is kept.

============================================================================================================ ============
layout                                                                                                       nf_l1 at slow
============================================================================================================ ============
previous layout                                                                                              4.5874 dB
guard ring 0.78 um wide, previous converter                                                                  4.5925 dB
pair as M6 M7 M7 M6, gate lines on Metal2 1 um wide under the row                                            4.6190 dB
the same, gate lines on Metal2 and Metal3 1.5 um wide, output bands opened to the row's height at the ends   4.6201 dB
G6 on TopMetal1 from stacks over M6's two pads at the row's ends                                             4.6065 dB
pair as M7 M6 M6 M7, G6 from one narrow stack beside the T riser                                             4.6126 dB
the same, G6 from a stack on each side of the riser                                                          4.6049 dB
ring 0.48 um wide, RFIN over the ring on a plate as tall as M1, G7's line 1.5 um from the pads               4.5988 dB
RL7 mirrored and the VDD rail on Metal1 to Metal4                                                            4.5987 dB
this layout, G6's stacks under M6's pad, G7's line 2.7 um from the pads, 1.5 um between M6's and M7's parts  4.5990 dB
============================================================================================================ ============

A breakdown of the noise at slow by device, read from ngspice's noise contributions on copies of the decks that signoff wrote, put the rise mainly on M6 and M7, whose terms grew by 2% to 3% of the source's, and on the resistance of RFIN, G6 and G7. The pair's terms follow X's load through CC6, which is G6's capacitance. G6 carries 20 fF of wiring and PCell capacitance in this layout, where the previous converter had 15.8 fF, because M6's fingers are now split and its gate is reached from two stacks and a TopMetal1 run. Among the nets, the review of this floorplan (``doc/design_review.rst``, V4) measured the largest shares of the loss at slow as 0.096 dB for X's 93 fF, 0.062 dB for the VSS wiring, 0.040 dB for RFIN's 68 fF and 0.040 dB for G6's 20 fF.

Crossings
~~~~~~~~~

The crossings of the specification's ranges that ``ocobleed/crossings.toml`` defines were run once on the RC netlist, outside CI, with ``signoff sim signoff/crossings.toml op ac sp noise stability --corner slow_cold,fast_hot,ss_bcs,ff_wcs,sf_wcs,fs_bcs --samples 0`` at the commit that last changed the table. The balance rows were run without mismatch samples there, so the imbalance and phase columns are the nominal values only.

========== ======= ======= ======= ======= ======= ======= ======= ========== ========= ======= ======
crossing   nf_l1   nf_l2   gain_l1 gain_l2 s11     idd_ln  idd_lp  gain_lp_l1 imbalance phase   ring
           dB      dB      dB      dB      dB      mA      mA      dB         l1 dB     l1 deg  ratio
========== ======= ======= ======= ======= ======= ======= ======= ========== ========= ======= ======
slow_cold  3.00    2.87    23.55   24.70   -15.65  7.87    2.48    15.60      0.12      0.10    0.0027
fast_hot   4.54    4.35    19.97   20.91   -13.08  8.62    3.11    13.04      0.13      -1.52   0.0108
ss_bcs     4.73    4.52    19.16   20.14   -11.16  8.12    2.79    12.46      0.18      -0.20   0.0090
ff_wcs     4.45    4.26    21.03   22.10   -13.80  8.48    2.95    13.19      0.12      -1.77   0.0091
sf_wcs     4.54    4.34    20.76   21.87   -12.37  8.15    2.72    12.97      0.17      -0.57   0.0086
fs_bcs     4.58    4.38    19.76   20.72   -12.70  8.48    3.03    12.79      0.14      -1.20   0.0104
========== ======= ======= ======= ======= ======= ======= ======= ========== ========= ======= ======

The table leaves out gain_lp_l2, whose least value is 14.33 dB at ss_bcs, and the stretch rows, which miss there as at the corners. Every binding row is met at every crossing. The noise figure at L1 is 4.73 dB at ss with bcs passives, 85 C and 1.08 V, against a limit of 5 dB, and S11 is -11.16 dB there. The nominal phase error at ff with wcs passives, -1.77 degrees, leaves 2.23 degrees for mismatch, which was not run there.
