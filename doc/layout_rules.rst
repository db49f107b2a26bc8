Layout rules
============

Design
------

Sign-off judges the LNA's layout by DRC, LVS and RC extraction. None of them sees a substrate-tap guard ring, because a ring only ties the substrate to VSS and adds no device or net, and none of them asks whether the converter pair is drawn in common centroid with dummies. The kit's DRC deck judges the latch-up rule LU.b, the greatest distance from any part of N+ Activ to a substrate tie, only for Activ that lies wholly beyond that distance, so a transistor with one end near a tie passes however far its other end lies. The project's own rule script, ``layout/rules.py``, checks these four things on the GDS. It is KLayout Python that uses ``klayout.db`` only, so that it runs without the kit's PCell library. It takes its layer numbers from ``layout/layers.py``, the table that the layout generator draws with.

The script reads the GDS, flattens its one top cell and traces the nets through the following layers. The reading of the GDS and its texts and the tracing are in ``layout/connectivity.py``, which the LEF generator uses as well. The GDS layer and datatype numbers are those of the kit's KLayout layer properties.

.. list-table::
   :header-rows: 1
   :widths: 22 14 64

   * - layer
     - GDS
     - use
   * - Activ
     - 1/0
     - diffusion, gates and taps
   * - GatPoly
     - 5/0
     - poly, taken off the diffusion
   * - PolyRes
     - 128/0
     - taken off the poly, so that an rppd body does not join its two ends
   * - pSD, NWell
     - 14/0, 31/0
     - substrate taps and N+ Activ
   * - Cont
     - 6/0
     - joins poly and diffusion to Metal1
   * - Metal1 to Metal5, TopMetal1, TopMetal2
     - 8/0, 10/0, 30/0, 50/0, 67/0, 126/0, 134/0
     - metals
   * - Via1 to Via4, TopVia1, TopVia2
     - 19/0, 29/0, 49/0, 66/0, 125/0, 133/0
     - vias between neighbouring metals
   * - Vmim
     - 129/0
     - joins TopMetal1 only, because the MIM dielectric separates a capacitor's plates
   * - pin layers
     - datatype 2 of each metal
     - texts that name nets

Poly is GatPoly outside PolyRes, and source and drain diffusion is Activ outside GatPoly. A gate is poly inside Activ. A substrate tap, or substrate tie, is Activ inside pSD and outside NWell and GatPoly. N+ Activ is Activ outside pSD and NWell, gates included. A text on a pin layer of the top cell names the net of the metal under it, so the LNA's ports, labelled on Metal3.pin, name their nets.

Rules
-----

guard_ring
~~~~~~~~~~

The input transistor is found from the input label. Its gates are the gates on the label's net, and the transistor is every Activ outside the taps that those gates cross, with all the poly that crosses that Activ. The rule passes when a merged substrate-tap polygon has a hole that holds the whole transistor, carries contacts, has Metal1 over it that is itself closed around the transistor, and is on the ground label's net. Where several rings hold the transistor, the innermost one that meets every condition is reported.

A gap of any width opens a ring. The place of a gap is named where the tap or its Metal1 would close once gaps up to 2 um wide are filled. The enclosure that a pass reports is the least distance from the transistor's Activ to the ring's inner edge.

centroid
~~~~~~~~

The pair's transistors are those whose drain diffusion is on the first and the second pair label. A gate belongs to a transistor when it touches that transistor's drain diffusion. The rule computes the area-weighted centroid of each transistor's gate area and passes when the two centroids agree within one grid step, 0.005 um, in x and in y.

dummies
~~~~~~~

The pair's row is every gate whose span in y overlaps that of the pair's gates. At each end of the row, the nearest gate beyond the pair's outermost gate must lie within 2 um of the pair's Activ and must be a dummy. A dummy is on neither pair label, and its poly and the diffusion on both of its sides are on the ground label's net. A dummy that shares the outer diffusion of the pair has that side on the pair's source net, so the rule asks for the dummies to stand on Activ of their own.

substrate_ties
~~~~~~~~~~~~~~

The rule finds the farthest part of N+ Activ from the substrate ties and passes when it lies within 20 um of one, the kit's value for LU.b. Distance is Euclidean. The ties are grown by a Minkowski sum with a circle, drawn as sizing without corner extension, which moves every edge outwards, and a 256-cornered polygon at every corner of the ties and of their holes. The polygon's corners lie on or inside the circle, rounded towards its centre, so a grown tie never reaches further than the true one. The farthest distance is the least whole number of nanometres by which the grown ties cover all N+ Activ, found by bisection. It is exact along the axes and can read up to 3 nm long, and never short, in an oblique direction. A ring-shaped tie is grown into its hole as well, so a device inside a wide ring is judged by its distance to the ring's inner edge.

A failure names the number of separate places where N+ Activ lies out of reach. The farthest part is reported as the extent of the N+ Activ that lies beyond one nanometre less than the farthest distance. Where several parts lie equally far, that extent covers all of them. A layout with N+ Activ and no substrate tie fails, and so does a layout with no N+ Activ at all, which leaves the rule nothing to judge.

Messages
--------

Each failure prints one line on standard output that starts with the rule's name and ends with the place in um. Each rule that passes prints one line with its figures. The messages below use the LNA's labels, and another block's labels take their place.

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - rule
     - message
   * - guard_ring
     - no transistor has its gate on RFIN, label at (x, y) um
   * - guard_ring
     - no closed tap ring around the transistor on RFIN, gap in the tap at (x1, y1)-(x2, y2) um, or transistor at (x1, y1)-(x2, y2) um where no gap is found
   * - guard_ring
     - the Metal1 over the tap ring is not closed around the transistor on RFIN, gap at (x1, y1)-(x2, y2) um, or ring at (x1, y1)-(x2, y2) um where no gap is found
   * - guard_ring
     - the closed tap ring does not enclose the transistor on RFIN, ring at ..., transistor at ...
   * - guard_ring
     - the closed tap ring does not enclose the whole transistor on RFIN, ring at ..., transistor at ...
   * - guard_ring
     - the tap ring carries no contacts, ring at ...
   * - guard_ring
     - the tap ring is not tied to VSS but to NET, ring at ...
   * - centroid
     - no transistor has its drain on OUTP, label at (x, y) um
   * - centroid
     - a gate has drains on both OUTP and OUTN, at ...
   * - centroid
     - the gate centroids of OUTP and OUTN differ by DX um in x and DY um in y, more than 0.005 um, OUTP at (x, y) um and OUTN at (x, y) um
   * - dummies
     - no dummy at the left end of the pair, no gate lies beyond it in its row, pair gate at ...
   * - dummies
     - no dummy at the left end of the pair, the nearest gate beyond it is D um from the pair's active area (at most 2 um), gate at ...
   * - dummies
     - the gate at the left end is not a dummy, its poly is on NET, gate at ...
   * - dummies
     - the gate at the left end is not a dummy, it has diffusion on one side only, gate at ...
   * - dummies
     - the gate at the left end is not a dummy, a diffusion side is on NET, gate at ...
   * - substrate_ties
     - N+ Activ lies more than 20 um from a substrate tie in N places, the farthest D um from one, at (x1, y1)-(x2, y2) um
   * - substrate_ties
     - no substrate tie in the layout, N+ Activ at (x1, y1)-(x2, y2) um
   * - substrate_ties
     - no N+ Activ outside NWell in the layout

The dummies messages name the right end in the same words. The dummies rule reports both ends, and it repeats the centroid rule's message when no transistor has its drain on a pair label. A net is named by its labels, or as an unlabelled net.

A pass prints these figures.

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - rule
     - figures
   * - guard_ring
     - the enclosure in um, the transistor's Activ, the ring's inner edge and outer extent, and the number of contacts on the ring
   * - centroid
     - the centroid differences in x and y in um, and both centroids
   * - dummies
     - the distance of each end's dummy from the pair's Activ in um, and both dummy gates
   * - substrate_ties
     - the distance of the farthest part of N+ Activ from a substrate tie in um, and the extent of that part

Running
-------

``make rules`` draws the layout where it is out of date and runs the script on ``build/gds/lna.gds``. The script can be run on another GDS, and for another block, with the labels given as KLayout variables::

    klayout -zz -r layout/rules.py -rd gds=build/gds/lna.gds -rd input=RFIN -rd ground=VSS -rd first=OUTP -rd second=OUTN

.. list-table::
   :header-rows: 1
   :widths: 14 20 66

   * - variable
     - default
     - meaning
   * - gds
     - build/gds/lna.gds
     - the layout
   * - input
     - RFIN
     - the label on the gate of the transistor that the ring guards
   * - ground
     - VSS
     - the label of the net of the ring and the dummies
   * - first
     - OUTP
     - the label on the drains of one transistor of the pair
   * - second
     - OUTN
     - the label on the drains of the other

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - status
     - meaning
   * - 0
     - every rule passes
   * - 1
     - at least one rule fails
   * - 2
     - the GDS is missing or cannot be read, it has more or fewer than one top cell, or a label is missing, lies on no metal of its pin layer, or names more than one net. One line on standard error that starts with ``error:`` names the file and the problem, and no rule is run.

A run of KLayout that stops on an error of its own also exits with a status other than 0. ``tests/test_rules.py`` draws its cases with ``tests/cases/rules_layout.py`` and runs the script on each of them and on the LNA.

The layout at the commit that added the script has no ring and draws M6 and M7 side by side, and ``make rules`` on it printed one guard_ring line, one centroid line with a difference of -10.46 um in x, and a dummies line for each end, and exited with status 1. The layout of commit 0dd2a7c had no tie along the far side of the converter row, and the script on it printed one substrate_ties line with 6 places, the farthest 20.320 um from a tie. On the layout of commit cb55086, which added that tie, the farthest part is the edge of the cascode MTC that faces the row, 8.040 um from the tap bus.

Limits
------

The script does not check the following.

* The ring's width, its contact pitch and its spacings, which DRC judges.
* Whether a substrate tie carries contacts or is on the ground net, and the distance from P+ Activ in NWell to a well tie (LU.a).
* The nSD block, PWell block and DigiSub layers, which the kit's deck takes off N+ Activ and the PWell. The LNA's layout draws none of them.
* Rings of any other device than the input transistor, and n-well rings.
* A tie of the ring to the ground net through the substrate or through another tap. The ring must reach the ground label through its own contacts and metal.
* The size of the dummies against the pair's fingers, dummies above or below the row, and gates beyond the nearest one at each end.
* The symmetry of the pair's wiring and of its loads, which the extracted netlist and the balance rows judge.
* Labels in cells below the top cell, and labels on layers other than the pin layers.
