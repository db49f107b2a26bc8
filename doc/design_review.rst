Review findings
===============

This table holds the findings of the two reviews of the LNA plan, each with its failing case, its severity, the fix taken in the plan or in the first cut, and the test or run that covers it. Findings R1 to R10 come from the review held before design work. Findings S1 and S2 come from a second reading of the plan and the specification. Finding L1 comes from the first signoff run with wire resistance extracted, and L2 from the layout work that followed it. Findings V1 to V6 come from a review of the floorplan with the converter pair in common centroid and the guard ring around M1, by a reviewer who had only the specification and the plan of that layout and worked on its RC netlist at the worst corner. The reviewer's runs were ``signoff sim`` on the reviewed layout and ngspice runs of copies of its extracted netlist with one group of parasitics removed, which are not kept. Where a covering test is named, it is in ``tests/`` and runs with ``make test``. Where a run is named, it is ``signoff run signoff/lna.toml`` in CI, ``python -m ocobleed size lna`` (``make run``) or ``python -m ocobleed run --corner NAME``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - finding and failing case
     - severity
     - fix, or reason for none
     - covering test or run
   * - R1
     - IBLEED fed from VDD into the PMOS mirror diode drives the pin above VDD and turns the bleed off, so a low-noise bench measures the low-power circuit, and the reference current returns through the n-well and is missing from IDD.
     - high
     - Every bench sinks IBLEED from the pin to VSS, so its current passes through the bench's VDD source.
     - The devices bench prints V(IBLEED) and the bleed current over N times IBLEED in both modes. ``tests/test_bleed.py`` holds the mirror to 0.8 to 1.25 times N times IBLEED with the pin at least 0.2 V below VDD, and fails a copy of the bench whose IBLEED source is reversed.
   * - R2
     - A plain NMOS tail gives 0.7 dB to 2 dB and over 5 degrees of imbalance at L1 before mismatch, and a common-mode gate voltage taken from the tail's own diode puts the tail in triode.
     - high
     - The first cut has a cascoded tail whose cascode gate comes from a resistor divider between VDD and the mirror diode, with a 2 pF capacitor to VSS. The pair's gates are biased from VDD through about 20 kohm, not from a replica. A replica of the pair stacked on the mirror diode puts V(IBIAS) two gate-source voltages above VSS, which leaves an IBIAS reference source no headroom at 1.08 V, and the cascode needs the tail node as high as VDD allows. The loads RL6 and RL7 are 6 um wide, because the rppd mismatch of narrower loads set most of the imbalance's spread over the mismatch samples. The sizing tool shares the divider so that MT and MTC keep the same margin at the slow corner, 0.044 V each in its prediction and 0.041 V and 0.043 V on the schematic, where the first cut had 0.031 V on MT. gm7 times the tail impedance at L1 is 15.4 at slow. Neither reaches the required 0.1 V or 40, and ``doc/sizing.rst`` shows why both are out of reach with this tail at 1.08 V. A plain tail that keeps 0.1 V of margin reaches a gm7 |Zt| of 18.1 at best.
     - ``python -m ocobleed size lna`` prints VDS minus VDSAT of MT and MTC and gm7 times the tail impedance at every corner and crossing, and its margin check at slow misses both. ``tests/test_lna.py`` compares the predicted margins with the devices bench at tt, slow and fast within 20 mV, and the tail impedance with ngspice at slow within 20%, for the cascoded tail and for the best plain one. The ac bench prints imbalance and phase error at 100 MHz, L2 and L1, and the four balance rows run 40 samples at tt, slow and fast in ``signoff run``. The tail's margin and gm7 times the tail impedance stay open under ``ocobleed:sizing:lna``.
   * - R3
     - The plan's noise budget counted the converter as 0.1, where outside the loop it refers to the source through Av/2 and gives about 0.3, and M4's term was under-counted.
     - high
     - The plan's budget was re-done. The equation engine in ``ocobleed/noise.py`` models the converter beside eq. (4), referred to the source through A'v Rin/(RS + Rin), with the follower's sink, the bias resistors and M1's gate noise.
     - The nf rows in ``signoff run``. ``tests/test_noise_equations.py`` holds the converter's term against a hand calculation. ``python -m ocobleed proof`` compares eq. (4) and the extended model with .noise at every corner and crossing, and ``doc/noise_proof.rst`` gives the table. The extended model lies within 1 dB everywhere, and the converter's term is the largest part of its error at the hot corners. Eq. (4) alone misses by up to 1.28 dB, listed under ``ocobleed:proof:prediction``.
   * - R4
     - A source resistor whose dtemp is an expression of temper becomes a noiseless B-source in ngspice without a warning, so the 290 K noise figure silently breaks.
     - high
     - The noise bench writes ``dtemp={t0_dtemp}``, a corner parameter of the specification, and prints the source's own output noise against 4k 290 K 50 ohm times the gain squared.
     - ``tests/test_noise_source.py`` holds that figure within 0.1 dB at tt and slow, and fails a copy of the bench whose source has a dtemp written as an expression of temper.
   * - R5
     - The kit's thin-oxide models collapse on wide single fingers, so sizes from tables swept only in VGS, VDS and L are not reproduced by the written netlist.
     - high
     - Each device type has one fixed finger width of 5 um. The writer sets ng so that w/ng equals it and refuses any other, and the layout draws the same fingers.
     - ``tests/test_fingers.py`` compares the drain current of written instances at two widths and finger counts with a fresh single-device operating point within 5%, and shows that one wide finger differs by more. ``tests/test_device_simulation.py`` compares ID and gm from the device tables, which are swept at the fixed finger width, with written instances of 2 and 12 fingers at tt and slow within 5%. ``tests/test_netlist.py`` covers the refusal.
   * - R6
     - The balance rows had samples but no corners, so they ran at tt only, while the tail's term grows at the slow corner.
     - high
     - The locked limits name tt, slow and fast for the four balance rows, with 40 samples at each.
     - ``signoff run``, whose report.json lists the balance figures at the three corners.
   * - R7
     - The planted quarter-width bleed fault and a 20% wide pair transistor cannot move their rows far enough to be caught.
     - high
     - Every fault is a ``[[fault]]`` entry of ``signoff/lna.toml`` with a patch under ``tests/faults/``. ``python -m ocobleed faults`` prints each design fault's predicted shift at tt, slow and fast against the design's margin, and ``doc/faults.rst`` holds it against schematic runs of the patched copies. The bleed fault keeps an entry for the noise figure and one for the gain. The converter fault is planted on the load RL6. The pair transistor case in M6 moves the imbalance towards zero, and the same fault in M7, which moves it away from zero, is an entry of its own. In the faults check of a whole ``signoff run`` the noise figure catches the bleed fault at 5.52 dB at slow, the gain misses it at 19.06 dB, the converter fault is caught at -1.10 dB, M6 is missed by the imbalance at 0.229 dB and caught by the phase at -4.70 degrees (V2), and M7 is caught at 0.588 dB (the results table of ``doc/faults.rst``). The margin was not trimmed.
     - The faults check of ``signoff run``. ``tests/test_faults.py`` applies every patch to a fresh copy and holds the prediction code at its margin. The two misses are listed as ``lna:faults:quarter_bleed_gain`` and ``lna:faults:wide_pair_device``, and the guard ring fault is open as ``ocobleed:faults:no_guard_ring``.
   * - R8
     - A bleed PMOS of 80 um by 0.3 um leaves the slow corner in triode, stage gain falls, the follower's current falls with its gate on VDD, and S11 spreads to -9.65 dB at the slow corner.
     - medium
     - The first cut's bleed PMOS is 320 um by 0.5 um in 64 fingers. The follower is biased by the mirror sink M5.
     - The devices bench prints VDS minus VDSAT of every transistor, and ``python -m ocobleed run --corner slow`` names the least. S11 at slow and fast is a row of ``signoff run`` on the extracted netlist. The crossings ran once on the RC netlist with ``signoff/crossings.toml``, and their table is in ``doc/lna.rst``. Every binding row is met at every crossing, with the noise figure at L1 at 4.73 dB at ss with bcs passives.
   * - R9
     - At the fast corner the low-power current nears 4 mA, because the load current and a resistor-biased follower rise with VDD and with low rppd.
     - medium
     - The follower is on a mirror sink and the converter's tail is 1.6 mA in both modes.
     - The idd_lp row at every corner in ``signoff run``.
   * - R10
     - Keeping S11 below -10 dB down to 50 MHz needs CF of 10 pF to 15 pF, so the wideband S11 and area stretch rows cannot both be met.
     - low
     - None in the first cut. Both are stretch rows, which gate nothing.
     - The stretch rows s11_wide and area in ``signoff run``.
   * - S1
     - With RFIN open, the loop through the self-bias low-pass and the loop through the follower's high-pass can oscillate together at a few megahertz. Windows of some 20 ns, natural for gigahertz ringing, see a decaying response and pass.
     - high
     - The stability bench runs 6 us per case. Its gigahertz windows are 5 ns long and its megahertz windows 0.9 us long, each measured after a quadratic fit is taken out, so that a response that only settles gives a ratio below one. The sizing tool finds the poles of the whole small-signal network with RFIN open and on 50 ohm, in both modes at every corner and crossing, and requires a damping ratio of at least 0.3. The design's least damped pole has 0.425, at 3.49 MHz.
     - ``tests/test_slow_loop.py`` runs the stability bench on the reviewer's component values, finds the largest ringing in a megahertz window and holds its ring ratio above the stability row's 0.5 (0.946 with the bench's 3 ns steps). ``tests/test_lna.py`` reports the same values unstable in the loop check (a damping ratio of 0.032 at 3.80 MHz), passes the design, and holds the model's pole within 20% of the peak of the input impedance that ngspice gives (3.90 MHz).
   * - S2
     - The plan's low-power budget lowers the converter's tail, which only IBIAS can set, while the ports say that IBLEED alone selects the mode. A user who lowers only IBLEED exceeds 4 mA at the fast corner.
     - high
     - Every bench uses one IBIAS value in both modes and changes only IBLEED. The sizing tool takes one IBIAS value and two IBLEED values, and holds the low-power current at fast to at most 3.6 mA as a design margin.
     - ``tests/test_modes.py`` checks the written benches. ``python -m ocobleed size lna`` predicts 3.49 mA at fast, and ``tests/test_lna.py`` holds the predicted supply current of both modes within 2% of the op bench at tt, slow and fast. The idd_lp row at every corner in ``signoff run``.
   * - L1
     - The first layout was judged on a netlist extracted for capacitance only. With wire resistance extracted, it missed the gain, noise figure and S11 rows at every corner (7.55 dB and 14.4 dB at tt, 8.90 dB and 11.7 dB at ss with bcs passives at 85 C and 1.08 V), because RFIN reached M1's gates through about 34 ohm, VSS its sources through about 10 ohm and FB its devices through about 100 ohm.
     - high
     - ``signoff/lna.toml`` extracts with ``parasitics = "rc"``. The devices on X and G6, the converter and its loads are one amplifier block, so that X, G6, G7, OUTP, OUTN and T never enter a routing channel. M1's gates are strapped on every finger, its sources reach a VSS bus on Metal4 and Metal5, and the ports are labelled at the devices that carry their current. CG2 and CC6 share one bottom plate on X. The converter's loads stand over the drain bands, the gate straps below the fingers, and the coupling capacitors' top plates reach the gate straps on TopMetal1. IBLEED in the low-noise mode is 180 uA, for margin on the noise figure at the hot corners. Against the schematic, the noise figure allowance of 0.3 dB is held at tt, slow and fast (0.298 dB at L1 at slow). The gain allowance of 1 dB is not held (1.35 dB at L1 at tt and slow), and ``doc/lna.rst`` shows that the devices' own capacitance leaves it out of reach with this circuit.
     - Every row in ``signoff run`` on the RC netlist, the crossings on the RC netlist with ``signoff/crossings.toml``, and the wire resistance table and the comparison with the schematic in ``doc/lna.rst``.
   * - L2
     - The IBIAS pin was labelled at the left end of its track in the first channel, while the mirror diode MB stood in the second. The reference current's drop along about 36 ohm of track put the gates of MT and M5 above MB's, the op bench at tt read V(IBIAS) 8 mV above the schematic's, and the tail current ran about 6% high. On an intermediate layout this flattered the gain at L1 by 0.33 dB against the schematic.
     - medium
     - IBIAS is labelled on its track above MB, and MB stands beside MT, so that the two sources share one stretch of the VSS track and no reference current flows between MB's gate and the mirrored gates. V(IBIAS) still reads 4.7 mV above the schematic's at tt, because MB's source sits that far up the VSS track, as MT's does.
     - The op bench's V(IBIAS) and output level on the RC netlist in ``signoff run``, against ``signoff sim signoff/lna.toml op --schematic``. At tt the output level is within 3 mV of the schematic's.
   * - V1
     - The layout took most of the imbalance row's margin at slow. On the reviewed layout, imbalance_l1 at slow read 0.429 dB as the mean plus three sigma of 40 samples, against 0.5 dB, where the schematic read 0.295 dB. Removing one group of parasitics at a time lowered the mean by 0.035 dB for the capacitance between the output bands and T, 0.027 dB for G7's capacitance, 0.023 dB for the 3.1 ohm of VDD rail that the tops of RL6 and RL7 share, and 0.016 dB for the VSS wiring.
     - high
     - The VDD rail over the loads is 3 um tall on Metal1 to Metal4, where it was 2 um on Metal1 and Metal2, and RL7 is drawn as RL6's mirror image (V6). The nominal imbalance at L1 at slow fell from 0.370 dB to 0.366 dB. The bands keep their 0.5 um gaps to T, because the fingers are 5 um tall. The systematic offset is modelled in ``doc/sizing.rst``.
     - imbalance_l1 and imbalance_l2 with 40 samples at tt, slow and fast in ``signoff run``, with the figures before and after the floorplan in ``doc/lna.rst``.
   * - V2
     - M6 20% wide passes imbalance_l1. With every M6 finger widened by 20% in the RC netlist, imbalance_l1 fell to 0.209 dB, 0.139 dB and 0.120 dB at slow, tt and fast, while phase_l1 read -3.95 degrees at tt and -4.11 degrees at fast before mismatch.
     - high
     - The planted fault wide_pair_device stays a listed miss on imbalance_l1, and a second entry, wide_pair_device_phase, plants the same patch against phase_l1. On a copy with the patch (M6 with 19 fingers), ``signoff sim signoff/lna.toml ac --corner tt,fast --samples 40`` read phase_l1 at -4.57 degrees at tt and -4.71 degrees at fast as the mean minus three sigma, past -4 degrees at both.
     - The faults check of ``signoff run``, with wide_pair_device_phase.
   * - V3
     - Only the ring's side under the VSS bus matters to any row. With the other three sides removed from the GDS, nf_l1 at slow read 4.5989 dB against 4.5987 dB, and S11 did not move. With the whole ring deleted, M1's bulk tie rose from 0.35 ohm to 475 ohm, and nf_l1 and S11 failed at slow only (5.081 dB and -9.89 dB).
     - medium
     - The ring is checked by the project's layout rule script, and the planted fault no_guard_ring deletes it. The script requires the tap and its Metal1 to be closed around M1, contacts on the ring and the ring on the VSS net. It does not require contacts on every side.
     - ``make rules`` on every layout, ``tests/test_rules.py``, and the faults check of ``signoff run`` with no_guard_ring.
   * - V4
     - The layout costs 0.31 dB of noise figure at L1 at slow against the schematic (4.289 dB to 4.599 dB), past the 0.3 dB allowance. Removing X's 93 fF lowered it by 0.096 dB, shorting the VSS wiring by 0.062 dB, removing RFIN's 68 fF by 0.040 dB and removing G6's 20 fF by 0.040 dB.
     - medium
     - None in this floorplan beyond the attempts listed in ``doc/lna.rst``. The reviewer's proposal to put X on CC6's top plate was not tried, because the share of X's capacitance that the Metal5 plates carry was not measured.
     - nf_l1 and nf_l2 in ``signoff run`` against ``signoff sim signoff/lna.toml noise --schematic``, in ``doc/lna.rst``.
   * - V5
     - Gate-to-output coupling is not symmetric. G6 couples 1.05 fF to OUTP and 0.93 fF to OUTN, and G7 1.60 fF to OUTN but 0.07 fF to OUTP. Removing the G6 to OUTP coupling moved phase_l1 at slow by +0.34 degrees and imbalance_l1 by +0.017 dB, and removing the G7 to OUTN coupling by -0.23 degrees and -0.023 dB.
     - low
     - None. The two effects have opposite signs, and the balance rows keep their margin.
     - The balance rows with 40 samples in ``signoff run``.
   * - V6
     - The plan did not match the layout. The ring is 0.6 um from M1's Activ on three sides but 3.94 um on the side under the VSS bus, beyond M1's gate strap, and RL6 and RL7 were placed rotated by 90 and 270 degrees rather than mirrored, so that the floating pieces of both resistor bodies lay at their left ends.
     - low
     - RL7 is placed as the mirror image of RL6 about the axis, and ``doc/lna.rst`` gives the ring's distance on each side.
     - ``make rules`` prints the ring's least enclosure, 0.6 um.

One finding of the first review was not taken. It held that the balance rows judge the mean and the spread apart. signoff's 3sigma statistic holds both the mean minus and the mean plus three sigma against both bounds, so no fix was needed.
