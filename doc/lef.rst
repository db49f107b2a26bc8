LEF abstract
============

``lef/lna.lef`` is the LNA's LEF abstract, the view that a tool which places and routes the LNA in a larger layout reads in place of the GDS. ``layout/lef.py`` writes it from the top cell of ``build/gds/lna.gds`` into ``build/lef/lna.lef`` (``make lef``), and ``lef/lna.lef`` is the committed copy of that file. The generator is a KLayout script that uses ``klayout.db`` only. It takes the cell's name and its ports from ``ocobleed/designs/lna.toml``, the GDS layer numbers from ``layout/layers.py``, and the names, least widths and least spacings of the routing layers Metal1 to TopMetal2 from the kit's ``sg13g2_tech.lef``, against which a test holds its table. The file's first lines say that it is generated and by what.

Macro
-----

The macro ``lna`` is of CLASS BLOCK with FOREIGN ``lna``. Its ORIGIN and SIZE are those of the top cell's bounding box, and coordinates are those of the GDS, to 1 nm. ``layout/lna.py`` moves the cell's lower left corner to the origin, so ORIGIN is 0 0. The block stands in no row and has no SITE, and with no SYMMETRY a placer keeps it as drawn.

Pins
----

There is one PIN for each port of the design file, in its order:

.. list-table::
   :header-rows: 1

   * - port
     - DIRECTION
     - USE
   * - VDD
     - INOUT
     - POWER
   * - VSS
     - INOUT
     - GROUND
   * - RFIN, IBIAS, IBLEED
     - INPUT
     - SIGNAL
   * - OUTP, OUTN
     - OUTPUT
     - SIGNAL

Each text of a port on a pin layer of the top cell, datatype 2 of a metal, gives the port the pin shape under the text, on that metal's LEF layer. The LNA labels each port once, on Metal3.pin (``doc/lna.rst``, Ports). A port labelled on several pin shapes gets one PORT for each, where the layout joins them through metal, vias, contacts, poly or diffusion, as ``layout/connectivity.py`` traces the nets for the layout rule script too. Texts that name no port are passed over.

The generator refuses, with one line on standard error that starts with ``error:`` and names the file, and with exit status 2, and writes nothing, where:

- the GDS or the design file is missing or cannot be read,
- the GDS has another top cell than the design's cell, or more than one,
- a port of the design file has no label, or no DIRECTION and USE in the generator,
- a label lies on no metal of its layer, or on no pin shape,
- a pin shape reaches off the metal under it,
- a port is labelled on shapes that the layout does not join. Such a port would need pins that the level above joins, and signoff reads a second pin of a port as a pin that is no port.

Obstructions
------------

OBS covers every piece of metal on the routing layers that no PIN covers, coarsely. On each layer the metal is merged, every gap is filled that holds no wire, one least width and a least spacing on each side, and each piece is replaced by its bounding box, again until no two boxes overlap or touch. The pin shapes of the layer are taken out of these boxes, and so is the room within one spacing of every pin shape, on any layer, that the layer's filled metal leaves free, so that a pin that the layout leaves open from above stays open in the abstract. What is left is cut into horizontal slabs, written as RECTs sorted by layer and then by bottom, left, top and right edge, so that a rebuild of the same GDS writes the same bytes.

For the LNA, ``make lef`` at the commit that last changed this page wrote 209 rectangles on six layers, Metal1 to TopMetal1. Cut layers get no obstruction, because a via needs metal on the layers on both of its sides.

VDD, VSS and IBIAS are labelled on Metal3 under metal of their own nets on Metal4 and above, which the abstract covers with OBS, so a router can reach these three pins only on Metal3. RFIN, OUTP, OUTN and IBLEED are open from above.

Checks
------

``signoff/lna.toml`` names the abstract with ``lef = "lef/lna.lef"``, and signoff's lef check holds its SIZE against the layout, each PIN to its own net's metal, and every piece of metal to a PIN or an OBS. A ``[[rebuilt]]`` entry holds ``lef/lna.lef`` equal to ``build/lef/lna.lef``, which CI writes after ``make layout`` and before the tests. Note that the lef check did not refuse a SIZE that was too small. An abstract of the layout of the commit that added it, with SIZE cut to 300 BY 224.4 where the cell is 327.42 um wide, passed ``signoff run signoff/lna.toml --only lef``, and the strip that it cut off held only the port nets' metal. That abstract is not kept. The item stays open in ``signoff/pending`` as ``ocobleed:tool:lef_size``. The generator takes SIZE from the bounding box of the whole cell, and the tests below hold the written SIZE to the drawing and the committed abstract to the generator's output.

``tests/test_lef.py`` draws small layouts with ``tests/cases/lef_layout.py``, with the ports of ``tests/cases/lef_design.toml``, and holds the written ORIGIN, SIZE, pins and obstructions of the good case, with a port labelled at both ends of a rail, a pin on Metal2 and a text that names no port, to the drawing. A missing label, a label off metal, a pin shape that reaches off its metal, a port labelled on two rails that do not meet, and a missing GDS must each fail with their line. The test also builds the layout and holds ``lef/lna.lef`` equal to what the generator writes from it, and holds the generator's table of routing layers to the kit's LEF.

After a change of the layout, ``make lef`` writes the abstract again, and ``build/lef/lna.lef`` is copied to ``lef/lna.lef`` and committed with the change.
