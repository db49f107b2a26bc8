Noise proof
===========

Design
------

The sizing tool predicts the noise figure from eq. (4) of "Design of the RF Front-end for L1/L2 Dual-Band GPS Receiver", section II, and from its extended model (``doc/sizing.rst``). The proof holds both against ngspice .noise of the cell, on the schematic at every corner and crossing and on the RC netlist at the specification's corners. A second bench measures the noise figure by the Y-factor method of section III, eq. (6) and eq. (7), and the project's own rows in ``signoff/lna.toml`` hold it to the direct figure on the RC netlist at every corner.

Direct noise figure
-------------------

The noise bench runs .noise from the 50 ohm source to the differential output at L1 and L2, first in the low-noise mode and then in the low-power mode, with the source resistor held at 290 K by ``dtemp={t0_dtemp}``. The noise figure is the total output noise over the source's own output noise. The low-power figures have no row in the specification and are printed for the proof only.

Y-factor bench
--------------

``benches/yfactor.sp`` is written from ``ocobleed/templates/benches/yfactor.sp.j2`` like the other benches. It runs .noise twice at each band in the low-noise mode. In the cold run the 50 ohm source resistor RS sits at 290 K. In the hot run RS is opened to 1e12 ohm by ``alter`` and a second 50 ohm resistor RH, held at 4890 K by ``dtemp={t0_dtemp + 4600}``, takes its place. The second resistor is needed because dtemp in the netlist can follow the corner's t0_dtemp, while a value given to ``alter`` cannot.

.. list-table::
   :header-rows: 1

   * - figure
     - formed as
   * - ``enr_db``
     - eq. (7), 10 log10((4890 K - 290 K)/290 K) = 12.0 dB
   * - ``y_l1_db``, ``y_l2_db``
     - 10 log10 of the hot run's output noise power density over the cold run's
   * - ``nf_y_l1_db``, ``nf_y_l2_db``
     - eq. (6), 10 log10(10^(ENR/10)/(10^(Y/10) - 1))
   * - ``nf_l1_db``, ``nf_l2_db``
     - the direct noise figure of the cold run
   * - ``nf_y_diff_l1_db``, ``nf_y_diff_l2_db``
     - the Y-factor noise figure less the direct one

Where Y is below 1 dB the bench prints an error line and no noise figure, because the hot and the cold run then do not differ as they must. At an ENR of 12 dB that happens only above a noise figure of 18 dB, or when the hot run is not hot, the two runs are swapped, or the hot run is missing. The rows ``yfactor_l1`` and ``yfactor_l2`` of ``signoff/lna.toml`` hold the difference within 0.1 dB at tt, slow and fast on the RC netlist.

Both runs are small-signal noise analyses of the same linear circuit, so the method agrees with the direct figure to the rounding of the printed numbers. The bench checks the arithmetic and the set-up of the measurement, and a difference would show a source that is not at the temperature it should be.

Prediction table
----------------

``python -m ocobleed proof`` reads the noise bench's figures from the run logs that signoff leaves, predicts the same figures with the sizing tool, and prints the table below. The schematic figures come from ``signoff sim signoff/lna.toml noise yfactor --schematic --corner tt,slow,fast --samples 0 --out build/signoff/schematic`` and ``signoff sim signoff/crossings.toml noise --schematic --corner slow_cold,fast_hot,ss_bcs,ff_wcs,sf_wcs,fs_bcs --samples 0 --out build/signoff/crossings_schematic``, and the extracted ones from ``signoff run signoff/lna.toml``, all at the commit that last changed the table. The model knows the schematic only, so the extracted rows hold the same predictions against the RC netlist. The target is 1 dB.

========= ========= ==== ==== ========= ========== ========== =========== ========== =========
corner    netlist   mode band .noise dB eq. (4) dB difference extended dB difference past 1 dB
========= ========= ==== ==== ========= ========== ========== =========== ========== =========
tt        schematic ln   L1   3.46      2.53       -0.93      3.58        +0.12      none
tt        schematic ln   L2   3.38      2.48       -0.90      3.41        +0.03      none
tt        schematic lp   L1   5.68      5.51       -0.16      6.28        +0.60      none
tt        schematic lp   L2   5.44      5.23       -0.21      5.86        +0.42      none
slow      schematic ln   L1   4.29      3.45       -0.84      4.68        +0.39      none
slow      schematic ln   L2   4.17      3.38       -0.79      4.43        +0.26      none
slow      schematic lp   L1   7.16      7.38       +0.22      8.12        +0.96      none
slow      schematic lp   L2   6.82      7.00       +0.19      7.57        +0.75      none
fast      schematic ln   L1   2.74      1.77       -0.97      2.71        -0.03      none
fast      schematic ln   L2   2.68      1.74       -0.95      2.59        -0.09      none
fast      schematic lp   L1   4.21      3.71       -0.50      4.48        +0.27      none
fast      schematic lp   L2   4.06      3.52       -0.54      4.19        +0.14      none
slow_cold schematic ln   L1   2.80      2.03       -0.77      2.95        +0.15      none
slow_cold schematic ln   L2   2.73      1.98       -0.75      2.79        +0.06      none
slow_cold schematic lp   L1   5.10      5.18       +0.07      5.79        +0.68      none
slow_cold schematic lp   L2   4.87      4.88       +0.01      5.37        +0.50      none
fast_hot  schematic ln   L1   4.28      3.25       -1.03      4.56        +0.28      eq. (4)
fast_hot  schematic ln   L2   4.16      3.19       -0.98      4.33        +0.17      none
fast_hot  schematic lp   L1   6.66      6.46       -0.21      7.41        +0.75      none
fast_hot  schematic lp   L2   6.38      6.15       -0.23      6.92        +0.55      none
ss_bcs    schematic ln   L1   4.42      3.44       -0.98      4.80        +0.38      none
ss_bcs    schematic ln   L2   4.30      3.37       -0.93      4.54        +0.25      none
ss_bcs    schematic lp   L1   6.95      6.82       -0.13      7.74        +0.79      none
ss_bcs    schematic lp   L2   6.63      6.49       -0.14      7.23        +0.60      none
ff_wcs    schematic ln   L1   4.18      3.27       -0.91      4.49        +0.30      none
ff_wcs    schematic ln   L2   4.08      3.20       -0.87      4.26        +0.19      none
ff_wcs    schematic lp   L1   6.91      7.03       +0.12      7.83        +0.92      none
ff_wcs    schematic lp   L2   6.60      6.67       +0.07      7.30        +0.70      none
sf_wcs    schematic ln   L1   4.25      3.41       -0.84      4.62        +0.37      none
sf_wcs    schematic ln   L2   4.13      3.33       -0.80      4.38        +0.24      none
sf_wcs    schematic lp   L1   7.11      7.33       +0.23      8.09        +0.98      none
sf_wcs    schematic lp   L2   6.78      6.96       +0.18      7.54        +0.76      none
fs_bcs    schematic ln   L1   4.30      3.28       -1.02      4.59        +0.29      eq. (4)
fs_bcs    schematic ln   L2   4.18      3.22       -0.97      4.36        +0.18      none
fs_bcs    schematic lp   L1   6.76      6.56       -0.20      7.50        +0.74      none
fs_bcs    schematic lp   L2   6.46      6.25       -0.21      7.01        +0.55      none
tt        extracted ln   L1   3.67      2.53       -1.14      3.58        -0.09      eq. (4)
tt        extracted ln   L2   3.52      2.48       -1.04      3.41        -0.11      eq. (4)
tt        extracted lp   L1   6.20      5.51       -0.69      6.28        +0.07      none
tt        extracted lp   L2   5.80      5.23       -0.57      5.86        +0.07      none
slow      extracted ln   L1   4.59      3.45       -1.13      4.68        +0.09      eq. (4)
slow      extracted ln   L2   4.38      3.38       -1.01      4.43        +0.05      eq. (4)
slow      extracted lp   L1   7.89      7.38       -0.51      8.12        +0.23      none
slow      extracted lp   L2   7.33      7.00       -0.32      7.57        +0.25      none
fast      extracted ln   L1   2.89      1.77       -1.11      2.71        -0.17      eq. (4)
fast      extracted ln   L2   2.78      1.74       -1.04      2.59        -0.19      eq. (4)
fast      extracted lp   L1   4.56      3.71       -0.84      4.48        -0.07      none
fast      extracted lp   L2   4.29      3.52       -0.77      4.19        -0.09      none
========= ========= ==== ==== ========= ========== ========== =========== ========== =========

The extended model lies within 1 dB of .noise at every corner, crossing and mode, on the schematic and on the RC netlist. Its largest difference is +0.98 dB at sf with wcs passives in the low-power mode at L1. Eq. (4) alone misses the target eight times, all by being low. On the schematic it misses at fast and hot at low supply (1.03 dB) and at fs with bcs passives (1.02 dB) in the low-noise mode at L1. On the RC netlist it misses in the low-noise mode at both bands at tt, slow and fast (1.01 dB to 1.14 dB). These misses stay listed under ``ocobleed:proof:prediction``. Eq. (4) leaves out the converter, the follower's sink and the bias devices, whose noise shares in the devices bench add up to 0.49 of F - 1 at tt, 0.69 at slow and 0.78 at ss with bcs passives in the low-noise mode, so it is low by design. The extended model reads high in the low-power mode, where the stage gain is lower, so the converter's term weighs more.

Dominant terms
~~~~~~~~~~~~~~

``python -m ocobleed proof`` also runs the devices bench on the schematic at every corner and crossing, and sets the extended model's terms of F - 1 at L1 in the low-noise mode beside the bench's noise shares of the same devices. The converter's term is M6, M7, RL6 and RL7, the term of the resistors at X is RD1, RB6 and RG2, and the input resistor is RD2. The table gives the three terms farthest from the bench at the specification's corners and at the crossing with the greatest noise figure.

====== ========= ===== ============= ==========
corner term      model devices bench difference
====== ========= ===== ============= ==========
tt     converter 0.406 0.355         +0.051
tt     M1        0.362 0.388         -0.026
tt     M2        0.104 0.084         +0.020
slow   converter 0.690 0.557         +0.134
slow   M2        0.157 0.089         +0.068
slow   M4        0.404 0.355         +0.049
fast   M1        0.229 0.260         -0.031
fast   converter 0.262 0.244         +0.019
fast   other     0.001 0.007         -0.006
ss_bcs converter 0.771 0.643         +0.128
ss_bcs M2        0.159 0.089         +0.070
ss_bcs M4        0.397 0.347         +0.050
====== ========= ===== ============= ==========

The converter's term dominates the error at every corner and crossing but fast, where M1's term does by less. The model's stage gain from RFIN to X is 0.7 dB low at slow (``doc/sizing.rst``), and the converter's noise is referred to the input through that gain, so its term is too large by about a fifth. The follower M2 comes second.

Y-factor table
--------------

The figures are those of the yfactor bench in ``signoff run signoff/lna.toml`` on the RC netlist, at the commit that last changed the table.

====== ==== ========= ====== ============== =============
corner band direct dB Y dB   Y-factor NF dB difference dB
====== ==== ========= ====== ============== =============
tt     L1   3.6723    8.9264 3.6723         -0.000000
tt     L2   3.5241    9.0559 3.5241         +0.000020
slow   L1   4.5874    8.1398 4.5874         -0.000001
slow   L2   4.3842    8.3124 4.3842         +0.000007
fast   L1   2.8871    9.6186 2.8871         -0.000004
fast   L2   2.7804    9.7138 2.7804         -0.000014
====== ==== ========= ====== ============== =============

Tests
-----

.. list-table::
   :header-rows: 1

   * - test
     - what it holds
   * - ``tests/test_yfactor.py``
     - The Y-factor bench on a stand-in cell of a shunt resistor and noiseless amplifiers, where the added noise temperature is T RS/RP, gives Y = (4890 K + Te)/(290 K + Te) and the noise figure 10 log10(1 + Te/290 K) within 0.01 dB, for shunts of 50 ohm and 100 ohm at tt and 300 ohm at slow. A hot run at 290 K, swapped sources, a missing hot run and a garbled line of eq. (6) each make the bench fail.
   * - ``tests/test_noise_equations.py``
     - eq. (6) and eq. (7) in ``ocobleed/noise.py`` against a hand calculation, and their refusal of equal, swapped and garbled inputs.
   * - ``tests/test_proof.py``
     - A prediction 1.001 dB above or below .noise is a miss and one 0.999 dB off is not. A missing run, a run without a figure and a figure that is not a number fail. The term farthest from the bench comes first whichever of two terms is larger.
