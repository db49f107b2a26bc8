Device tables
=============

Design
------

The sizing tool takes its transistor data from tables that ngspice makes from the kit's models. ``ocobleed/devices.py`` sweeps one finger of sg13_lv_nmos and one of sg13_lv_pmos, each 5 um wide as the netlist writer and the layout draw them, over VGS, VDS and L at every process and temperature that the specification's corners and the crossings name. The tables are committed in ``ocobleed/tables`` with a header that says they are generated and by what. A lookup interpolates in them at a given gm/ID, L and VDS.

Each finger is swept with its source on its bulk. PMOS voltages and currents are stored as magnitudes, so both devices are looked up in the same way. At each point one ngspice run does an operating point and a noise analysis at L1, and reads the operating-point values of the kit's PSP model.

Grid
----

.. list-table::
   :header-rows: 1

   * - variable
     - values
   * - L
     - 0.13, 0.18, 0.25, 0.3, 0.4, 0.5, 0.75 and 1.0 um
   * - VDS
     - 0 V, 0.05 V to 0.2 V in steps of 0.05 V, 0.3 V to 1.2 V in steps of 0.1 V, and 1.32 V
   * - VGS
     - 0.1 V to 1.3 V in steps of 0.05 V, and 1.32 V

Columns
-------

.. list-table::
   :header-rows: 1

   * - column
     - quantity
     - source
   * - l_um, vds_v, vgs_v
     - the grid point
     - the deck
   * - id_a
     - drain current
     - ids
   * - gm_s, gds_s
     - transconductance and output conductance, gds at VDS = 0 being gd0
     - gm, gds
   * - sid_a2_hz
     - white drain noise current density
     - sid
   * - sig_l1_a2_hz
     - induced gate noise current density into a short at 1575.42 MHz
     - .noise of the gate source's current, read through a noiseless CCVS
   * - cgg_f, cgd_f
     - gate and gate-drain capacitance, overlaps included
     - cgg, cgsol, cgdol and cgd
   * - vdsat_v
     - saturation voltage
     - vdss

From these a lookup gives gamma over alpha as the drain noise over 4kT gm, alpha as gm over gd0 and gamma as the drain noise over 4kT gd0, where T is the table's temperature.

Conditions
----------

A table is made for each process and temperature. The crossings are defined in ``ocobleed/crossings.toml`` in the same form as the corners of the specification. Supply and passives have no bearing on a lone device, so eleven corners and crossings share seven conditions.

.. list-table::
   :header-rows: 1

   * - condition
     - process
     - temperature
     - corners and crossings
   * - tt_27c
     - tt
     - 27 C
     - tt
   * - ss_85c
     - ss
     - 85 C
     - slow, ss_bcs
   * - ff_m40c
     - ff
     - -40 C
     - fast
   * - ss_m40c
     - ss
     - -40 C
     - slow_cold
   * - ff_85c
     - ff
     - 85 C
     - fast_hot, ff_wcs
   * - sf_85c
     - sf
     - 85 C
     - sf_wcs
   * - fs_85c
     - fs
     - 85 C
     - fs_bcs

The four crossings that set transistors against passives are placed at 85 C and 1.08 V, where the gain and the noise figure are worst.

Lookup
------

``devices.lookup(model, corner, gm_id, l_um, vds, fingers)`` returns an operating point with VGS, ID, gm, gds, gd0, the drain and gate noise densities, the capacitances and VDSAT, scaled to the number of fingers, with gamma over alpha, alpha and gamma as properties. For each grid length and VDS, VGS is found from gm/ID over the range of VGS where gm/ID falls, and every quantity is then read at that VGS by a shape-preserving cubic in VGS, on its logarithm where it is positive by nature. Between lengths a shape-preserving cubic in log L runs through the two lengths around L and one more on each side where gm/ID reaches it. Between VDS points the interpolation is linear.

A lookup is refused with a message that names the table and the range when L is outside 0.13 um to 1.0 um, when VDS is outside 0.05 V to 1.32 V, or when gm/ID is outside what both neighbouring lengths and drain voltages reach. ``Table.gm_id_range(l_um, vds)`` gives that range. A missing table file, a header that names another model, kit, process or temperature, a cell that is not a number, a row with too few cells and rows that do not fill the grid are all refused when the table is read. A kit other than ihp-sg13g2 is refused.

Making the tables
-----------------

``python -m ocobleed devices`` sweeps every table again and writes the figures of this document between its two marker comments. Each length is one ngspice run in its own folder, with one thread a run, and ``--jobs`` sets how many run at once. ``make tables`` runs it with ``--stale``, which sweeps again only the tables whose fingerprint has changed. The fingerprint is a hash of the rendered decks, the condition, the kit's lv model files and the PSP model's compiled library, and the code that writes the rows. CI runs ``make tables`` and fails if a table or the report then differs from the committed one, so a change of the generator or of the kit must be committed with its tables.

``make benchmark`` times one corner's sweep in a scratch folder and writes nothing. On an 8-core AMD EPYC machine of the project's kind, with one worker, it printed ``corner tt (tt, 27 C): 16 ngspice runs of 416 points each, 9.6 s with 1 worker`` in an earlier run. Three later runs on the same machine printed 6.4 s, and 6.0 s and 4.6 s when pinned to one core with ``taskset -c 0``, so the figure can vary by a factor of two from run to run. On the same machine, ``python -m ocobleed devices`` with its default of four workers swept all fourteen tables in 20 s and, in a later run on a clean clone, in 17 s. That run rewrote every table and the figures of this document unchanged.

Checks
------

.. list-table::
   :header-rows: 1

   * - check
     - test
   * - Every committed table carries the fingerprint of the present generator and kit.
     - ``tests/test_devices.py``
   * - gamma at VDS = 0 is the model's thermal noise coefficient within 5% at 0.13 um and 0.5 um in every table, 1 for the NMOS and 1.85 for the PMOS. A wrong temperature in kT would move it by 19% at 85 C.
     - ``tests/test_devices.py``
   * - ID and gm from the table agree within 5% with an operating point of the netlist writer's instance at 2 and 12 fingers, at tt and slow, for both devices.
     - ``tests/test_device_simulation.py``
   * - ID and gm at 0.15, 0.22, 0.35 and 0.6 um, between the grid's lengths, agree within 2% with a one-finger operating point at tt.
     - ``tests/test_device_simulation.py``
   * - gamma over alpha from the table, at 4 fingers of 0.2 um at the slow corner, gives the output noise of a common-source stage with a noiseless resistor load, 4kT (gamma/alpha) gm Rout^2, within 10%.
     - ``tests/test_device_simulation.py``
   * - A point just past each edge, a missing file, a garbled cell, a truncated row, a missing row, a table of another model or temperature and the kit nokit are refused.
     - ``tests/test_devices.py``

Figures
-------

The tables below give gm/ID, gamma and alpha at three biases for each device and condition. They were written by ``python -m ocobleed devices`` from the committed tables, at the lengths of M1 and M4 in the first cut.

.. generated by python -m ocobleed devices from the tables in ocobleed/tables; do not edit below

Each row is one finger of 5 um at VDS = 0.6 V with the source on the bulk, interpolated from the committed tables. gamma at VDS 0 is taken at VGS = 0.9 V. The gate term is what the finger's induced gate noise at L1 adds to F - 1 when its gate is on the input of a 50 ohm source held at 290 K.

sg13_lv_nmos, L = 0.18 um
~~~~~~~~~~~~~~~~~~~~~~~~~

======= ============= ========= ===== ====== =========== ===== ===== ============== =========
process temperature C gm/ID 1/V VGS V ID uA  gamma/alpha alpha gamma gamma at VDS 0 gate term
======= ============= ========= ===== ====== =========== ===== ===== ============== =========
tt      27            6         0.689 345.65 0.846       0.833 0.705 1.028          1.6e-05
tt      27            10        0.531 100.85 0.830       0.974 0.808 1.028          1.6e-05
tt      27            14        0.444 36.38  0.835       1.167 0.974 1.028          1.4e-05
ss      85            6         0.690 260.70 0.869       0.824 0.716 1.032          2.0e-05
ss      85            10        0.530 74.89  0.851       0.994 0.846 1.032          1.9e-05
ss      85            14        0.442 26.71  0.831       1.241 1.031 1.032          1.5e-05
ff      -40           6         0.690 454.22 0.817       0.844 0.689 1.022          1.3e-05
ff      -40           10        0.536 137.07 0.799       0.953 0.762 1.022          1.4e-05
ff      -40           14        0.454 52.17  0.820       1.086 0.891 1.022          1.4e-05
ss      -40           6         0.781 390.92 0.836       0.767 0.642 1.022          1.3e-05
ss      -40           10        0.638 129.44 0.804       0.924 0.743 1.022          1.4e-05
ss      -40           14        0.561 52.23  0.824       1.065 0.877 1.022          1.4e-05
ff      85            6         0.590 287.17 0.862       0.872 0.751 1.032          2.0e-05
ff      85            10        0.420 76.76  0.846       1.011 0.856 1.032          1.9e-05
ff      85            14        0.330 26.52  0.811       1.258 1.021 1.032          1.5e-05
sf      85            6         0.666 268.50 0.866       0.839 0.726 1.032          1.9e-05
sf      85            10        0.501 74.70  0.851       1.002 0.852 1.032          1.9e-05
sf      85            14        0.412 26.27  0.825       1.257 1.037 1.032          1.4e-05
fs      85            6         0.615 281.71 0.862       0.862 0.743 1.032          1.9e-05
fs      85            10        0.446 75.66  0.848       1.010 0.856 1.032          1.9e-05
fs      85            14        0.356 26.12  0.816       1.265 1.032 1.032          1.4e-05
======= ============= ========= ===== ====== =========== ===== ===== ============== =========

The greatest gamma over alpha at gm/ID = 6 1/V is 0.869, at ss at 85 C.
The greatest gamma over alpha at gm/ID = 10 1/V is 0.851, at ss at 85 C.
The greatest gamma over alpha at gm/ID = 14 1/V is 0.835, at tt at 27 C.

sg13_lv_pmos, L = 0.5 um
~~~~~~~~~~~~~~~~~~~~~~~~

======= ============= ========= ===== ===== =========== ===== ===== ============== =========
process temperature C gm/ID 1/V VGS V ID uA gamma/alpha alpha gamma gamma at VDS 0 gate term
======= ============= ========= ===== ===== =========== ===== ===== ============== =========
tt      27            6         0.679 40.08 1.506       0.845 1.273 1.884          2.1e-03
tt      27            10        0.533 13.02 1.432       0.880 1.261 1.884          3.1e-03
tt      27            14        0.461 5.58  1.371       0.909 1.247 1.884          3.6e-03
ss      85            6         0.684 32.13 1.495       0.837 1.252 1.889          2.8e-03
ss      85            10        0.530 9.82  1.415       0.868 1.227 1.889          3.9e-03
ss      85            14        0.452 3.89  1.345       0.891 1.198 1.889          4.4e-03
ff      -40           6         0.668 52.24 1.524       0.851 1.297 1.877          1.5e-03
ff      -40           10        0.529 18.00 1.460       0.894 1.304 1.877          2.1e-03
ff      -40           14        0.463 8.25  1.410       0.931 1.312 1.877          2.6e-03
ss      -40           6         0.760 50.70 1.518       0.854 1.296 1.877          1.4e-03
ss      -40           10        0.621 17.33 1.460       0.897 1.310 1.877          2.0e-03
ss      -40           14        0.555 7.95  1.413       0.934 1.321 1.877          2.4e-03
ff      85            6         0.590 34.39 1.500       0.831 1.246 1.889          2.9e-03
ff      85            10        0.437 10.56 1.414       0.863 1.220 1.889          4.1e-03
ff      85            14        0.359 4.15  1.342       0.886 1.190 1.889          4.5e-03
sf      85            6         0.614 33.67 1.499       0.833 1.249 1.889          2.9e-03
sf      85            10        0.461 10.33 1.414       0.864 1.222 1.889          4.0e-03
sf      85            14        0.382 4.08  1.343       0.887 1.192 1.889          4.4e-03
fs      85            6         0.661 32.55 1.497       0.836 1.252 1.889          2.8e-03
fs      85            10        0.507 9.97  1.415       0.867 1.226 1.889          4.0e-03
fs      85            14        0.429 3.95  1.344       0.890 1.196 1.889          4.4e-03
======= ============= ========= ===== ===== =========== ===== ===== ============== =========

The greatest gamma over alpha at gm/ID = 6 1/V is 1.524, at ff at -40 C.
The greatest gamma over alpha at gm/ID = 10 1/V is 1.460, at ss at -40 C.
The greatest gamma over alpha at gm/ID = 14 1/V is 1.413, at ss at -40 C.

.. end of the generated tables

Findings
--------

The findings below are read from the figures above.

The kit's lv PMOS card sets its thermal noise coefficient fnto to 1.85, where the NMOS card has 1. The PMOS drain noise is therefore 1.88 times 4kT gd0 at VDS = 0, and gamma over alpha of a 0.5 um PMOS lies between 1.34 and 1.52 at gm/ID of 6 to 14 per volt, against 0.80 to 0.87 for a 0.18 um NMOS. This is why the bleed PMOS M4 takes a large share of the noise factor, and why its gm must stay well below M1's.

The induced gate noise of one NMOS finger of 0.18 um at L1 adds at most 2.0e-5 to F - 1 when its gate sits on a 50 ohm input. The first cut's M1 has 52 fingers, so the term is about 1e-3, which moves the noise figure by less than 0.005 dB. The extended noise model keeps the term, and ``doc/noise.rst`` describes it.

From the tt corner to the slow corner, an NMOS finger of 0.18 um at the same gm/ID carries 25% to 27% less current, and its gamma over alpha changes by -0.5% to +2.7%.
