Planted faults
==============

Design
------

Each planted fault is a deliberate test bug kept as a patch under ``tests/faults/``, whose first lines say so, and a ``[[fault]]`` entry of ``signoff/lna.toml``. ``signoff run`` applies the patch to a copy of the project, runs the entry's build there and then the one check or row that the entry names, which must fail. A fault of the design file changes ``ocobleed/designs/lna.toml``, and its build writes the netlist and draws the layout from it, so that both follow. A fault of the layout changes only the layout generator in ``layout/``, and its build draws the layout.

.. list-table::
   :header-rows: 1
   :widths: 20 42 20 18

   * - entry
     - fault
     - build
     - must fail
   * - quarter_bleed_nf
     - M4 with 16 fingers where the design has 64 (``quarter_bleed.patch``)
     - netlist and layout
     - nf_l1
   * - quarter_bleed_gain
     - the same patch
     - netlist and layout
     - gain_l1
   * - wide_converter
     - RL6 7.2 um wide where RL7 is 6 um (``wide_converter.patch``)
     - netlist and layout
     - imbalance_l1
   * - wide_pair_device
     - M6 with 19 fingers where M7 has 16, 19% wide, the whole number of fingers nearest to 20% (``wide_pair_device.patch``)
     - netlist and layout
     - imbalance_l1
   * - wide_pair_device_phase
     - the same patch as wide_pair_device
     - netlist and layout
     - phase_l1
   * - wide_pair_device_m7
     - M7 with 19 fingers where M6 has 16, the same fault in the other device of the pair (``wide_pair_device_m7.patch``)
     - netlist and layout
     - imbalance_l1
   * - shorted_feedback
     - a Metal2 plate over both contacts of RD1, in the layout only (``shorted_feedback.patch``)
     - layout
     - lvs
   * - cut_spacing
     - a Metal1 square 0.1 um from a contact of RD1, where the kit asks for 0.18 um (``cut_spacing.patch``)
     - layout
     - drc
   * - no_guard_ring
     - the guard ring around M1 not drawn, with M4 and the VSS bus in their places (``no_guard_ring.patch``)
     - layout
     - ``make rules``, which must print "no closed tap ring around the transistor on RFIN"
   * - no_row_tie
     - the substrate tie along the far side of the converter row not drawn, with the dummies' Metal1 ending at the row (``no_row_tie.patch``)
     - layout
     - ``make rules``, which must print "N+ Activ lies more than 20 um from a substrate tie"

An entry names either a check or row of signoff's in ``fails``, or a command of the project's own in ``command`` with the words that it must print in ``says``. no_guard_ring and no_row_tie are of the second kind. Extraction cannot see a ring, and the kit's DRC deck judges the latch-up rule LU.b only for N+ Activ that lies wholly out of a substrate tie's reach, so the layout rule script of ``doc/layout_rules.rst`` is the check that fails for both. The review of the common-centroid floorplan found that the wide pair transistor M6, which cannot move the imbalance past its bound, moves the phase error past 4 degrees at tt and fast (``doc/design_review.rst``, V2), so the same patch is planted a second time against phase_l1.

The layout generator draws the faulted designs too. Where M4 is narrower than M1, X leaves the core at M1's right end by a Metal3 piece from M4's drain band, and CB4 moves right, clear of the gate's landing. A pair device with an odd number of fingers is drawn in two parts that differ by one finger. ``signoff run signoff/lna.toml --only drc,lvs`` passed on a copy of the project with each of the four design patches applied and built with its entry's build command.

Predictions
-----------

``python -m ocobleed faults`` applies each patch of the design file to a copy of it, predicts the named row with the sizing tool at tt, slow and fast, and prints the shift against the design's margin, the distance of the design's own prediction to the row's bound. The model has no mismatch, so for the balance rows it predicts the shift of the nominal imbalance, while the row holds the mean plus and minus three sigma of 40 samples. Three sigma is about 0.06 dB at L1 on the RC netlist in ``signoff run signoff/lna.toml``. A fault is predicted caught when its predicted figure lies past the bound.

The simulated shifts are ``signoff sim signoff/lna.toml noise ac --schematic --corner tt,slow,fast --samples 0`` of a copy with the patch applied and the netlist written again, less the same run of the design, both at the commit that last changed the table.

=================== ============ ====== ================ ================ ========== =================
entry               row          corner predicted shift  simulated shift  margin     predicted
=================== ============ ====== ================ ================ ========== =================
quarter_bleed_nf    nf_l1        tt     +0.81 dB         +0.79 dB         1.42 dB    missed
quarter_bleed_nf    nf_l1        slow   +0.84 dB         +0.87 dB         0.32 dB    caught
quarter_bleed_nf    nf_l1        fast   +0.54 dB         +0.55 dB         2.29 dB    missed
quarter_bleed_gain  gain_l1      tt     -1.44 dB         -1.48 dB         9.19 dB    missed
quarter_bleed_gain  gain_l1      slow   -0.75 dB         -0.72 dB         7.15 dB    missed
quarter_bleed_gain  gain_l1      fast   -1.22 dB         -1.29 dB         10.41 dB   missed
wide_converter      imbalance_l1 tt     -1.25 dB         -1.28 dB         0.43 dB    caught
wide_converter      imbalance_l1 slow   -1.20 dB         -1.23 dB         0.50 dB    caught
wide_converter      imbalance_l1 fast   -1.30 dB         -1.33 dB         0.41 dB    caught
wide_pair_device    imbalance_l1 tt     -0.17 dB         -0.14 dB         0.43 dB    missed
wide_pair_device    imbalance_l1 slow   -0.19 dB         -0.17 dB         0.50 dB    missed
wide_pair_device    imbalance_l1 fast   -0.14 dB         -0.12 dB         0.41 dB    missed
wide_pair_device_m7 imbalance_l1 tt     +0.13 dB         +0.12 dB         0.43 dB    missed
wide_pair_device_m7 imbalance_l1 slow   +0.15 dB         +0.14 dB         0.50 dB    missed
wide_pair_device_m7 imbalance_l1 fast   +0.11 dB         +0.10 dB         0.41 dB    missed
=================== ============ ====== ================ ================ ========== =================

The predicted shifts agree with the schematic within 0.07 dB. A row needs only one corner to fail, so the quarter-width bleed PMOS is caught by the noise figure at slow, where the schematic reads 5.15 dB with the fault. Its gain rows move by 0.7 dB to 1.5 dB against 7 dB of margin, because a smaller M4 also raises the output resistance at X, and that entry is a listed miss. The wide converter load puts the nominal imbalance at -1.2 dB to -1.4 dB, well past -0.5 dB. The longer RL7 puts the design's nominal imbalance near zero (``doc/sizing.rst``, Load asymmetry), so a pair transistor 19% wide moves it by 0.10 dB to 0.17 dB, M6 below zero and M7 above, and leaves it well inside 0.5 dB. The model predicts both missed, and the row, which holds the mean plus and minus three sigma of 40 samples, misses both as well. Both entries are listed misses. The wide M6 is caught by the phase row instead, at fast, where it moves the phase error past -4 degrees.

Results
-------

The faults check of ``signoff run signoff/lna.toml`` plants each entry in a copy of the project and runs the named check on the RC netlist of the copy's own layout. The figures below come from that check in the whole ``signoff run`` of the CI run of commit 7240acb.

====================== ============ ========================================================== ======
entry                  check        result                                                     state
====================== ============ ========================================================== ======
quarter_bleed_nf       nf_l1        5.51 dB at slow, against at most 5 dB                      caught
quarter_bleed_gain     gain_l1      19.13 dB at slow, against at least 14 dB                   missed
wide_converter         imbalance_l1 -1.30 dB at fast, mean minus 3 sigma of 40 samples         caught
wide_pair_device       imbalance_l1 -0.163 dB at fast, mean minus 3 sigma of 40 samples        missed
wide_pair_device_phase phase_l1     -4.08 degrees at fast, mean minus 3 sigma of 40 samples    caught
wide_pair_device_m7    imbalance_l1 0.418 dB at slow, mean plus 3 sigma of 40 samples          missed
shorted_feedback       lvs          RD1 missing from the layout, X and D one net               caught
cut_spacing            drc          one Metal1 spacing violation (M1.b) next to RD1            caught
no_guard_ring          make rules   exit status 2, with the line that names no closed tap ring caught
no_row_tie             make rules   exit status 2, 6 places, the farthest 20.320 um from a tie caught
====================== ============ ========================================================== ======

The CI run of commit 2bcf89b, on the same layout, read 0.419 dB for wide_pair_device_m7 and the other figures of the table unchanged. The three misses are listed in ``signoff/pending`` as ``lna:faults:quarter_bleed_gain``, ``lna:faults:wide_pair_device`` and ``lna:faults:wide_pair_device_m7`` with their figures. None is a weakness that the design can mend without losing what it is for. A gain row that a quarter-width M4 could fail would need a stage gain within 1.5 dB of the limit, and a pair transistor could only move the balance past its bound if the converter were left unbalanced by its tail or its loads. The design is not changed so that any of them gets caught.
