Verilog-A model
===============

Design
------

``lna_va`` is a behavioural model of the cell ``lna`` for system simulation of the receive chain. It holds the schematic's operating point, port admittances, gain and noise figure at tt, 1.2 V and 27 C, in both modes. The model ``cells/lna.va`` is compiled by OpenVAF into an OSDI library, ``build/osdi/lna.osdi`` (``make osdi``), and ``cells/lna_va.spice`` holds the subcircuit ``lna`` with the cell's ports, which instantiates it. ngspice loads the library before the netlist, with ``osdi`` in ``.spiceinit`` or ``pre_osdi`` in the control block, and ``ocobleed/spice.py`` takes the libraries of a run as its ``osdi`` argument.

Both files are written by ``python -m ocobleed model`` (``make model``) from ``ocobleed/templates/model/`` and the design file. The command writes the schematic from the design file, runs a characterisation deck and the noise bench on it at tt, fits the parameters and writes the model. It must be run again whenever the design or the templates change, and ``tests/test_model.py`` fails until it is.

Ports
-----

.. list-table::
   :header-rows: 1

   * - terminal
     - model
   * - VDD, VSS
     - the supply current of each mode, part of it through the output loads
   * - RFIN
     - the input admittance and the outputs' feedback to RFIN, about the schematic's DC level in each mode
   * - OUTP, OUTN
     - the design's load resistors to VDD, the short-circuit current from X and the outputs' admittance matrix, about the schematic's DC levels
   * - IBIAS
     - a diode to VSS through the schematic's two points of voltage against current
   * - IBLEED
     - a diode from VDD through the schematic's voltages in the two modes, whose current sets the mode
   * - X
     - the first stage's output, V(X) over V(RFIN), kept inside the subcircuit so that the op bench reads V(X) as on the schematic

Normal operation
----------------

The bleed current sets the mode. The model takes the current of its IBLEED diode, and each parameter is interpolated linearly in that current between its low-power value at ``lp_ibleed`` and its low-noise value at ``ln_ibleed``. Outside that range the nearer mode's values hold. Only the two modes are characterised. IBIAS sets nothing in the model beyond its own pin.

Each small-signal path is a fitted function of the form d + c s + the sum of r_k/(1 + s tau_k), realised with one internal node for each pole. Only the three admittances of a port to ground have the term c s, a capacitance. A transfer has none, because the next stage would take its derivative again and a transient would then need the input's second derivative.

.. list-table::
   :header-rows: 1

   * - function
     - poles
     - meaning
   * - ``yin``
     - 4
     - admittance at RFIN with OUTP and OUTN shorted, with c
   * - ``y12``, ``y13``
     - 3
     - current into RFIN over V(OUTP) and over V(OUTN), the other ports shorted
   * - ``ax``
     - 3
     - V(X) over V(RFIN)
   * - ``hp``, ``hn``
     - 3
     - current into OUTP and into OUTN over V(X), outputs shorted
   * - ``y22``, ``y33``
     - 3
     - admittance at OUTP and at OUTN with the other ports shorted, with c
   * - ``y23``, ``y32``
     - 3
     - current into one output over the other's voltage, the other ports shorted

The input noise is one voltage in series with the first stage's input, whose power density is ``en2_white`` + ``en2_rising`` f^2. It drives X and the outputs and not RFIN.

The outputs' DC levels follow VDD through the load resistors, which the sizing tool's rppd model gives from the design file. The rest of the supply current, ``i_rest``, flows from VDD to VSS. With the benches' reference currents the model draws the schematic's supply current in each mode.

Parameters
----------

The table gives the parameters other than the fitted functions' coefficients, as ``python -m ocobleed model`` wrote them at the commit that last changed the table.

.. list-table::
   :header-rows: 1

   * - parameter
     - meaning
     - low-noise mode
     - low-power mode
   * - ``vdd``
     - supply of the characterisation
     - 1.2 V
     - 1.2 V
   * - ``r_load_p``, ``r_load_n``
     - RL6 and RL7 at tt, from the sizing tool's rppd model
     - 332.6 ohm, 342.1 ohm
     - the same
   * - ``ln_ibleed``, ``lp_ibleed``
     - IBLEED of each mode, from the design file
     - 180 uA
     - 5 uA
   * - ``ibias_beta``, ``ibias_vt``
     - the IBIAS diode, through V(IBIAS) at 200 uA and at 220 uA
     - 0.01023 A/V^2, 0.3124 V
     - the same
   * - ``ibleed_beta``, ``ibleed_vt``
     - the IBLEED diode, through VDD - V(IBLEED) in the two modes
     - 7.672e-4 A/V^2, 0.3563 V
     - the same
   * - ``diode_slope``
     - 2 n kT/q of both diodes, with n = 1.3 at 27 C
     - 67.25 mV
     - the same
   * - ``g_leak``
     - across each diode, so that a pin without current has a defined voltage
     - 1 pS
     - the same
   * - ``v_rfin``, ``v_x``
     - DC level at RFIN and at X
     - 0.5535 V, 0.5535 V
     - 0.4169 V, 0.4169 V
   * - ``v_outp``, ``v_outn``
     - DC level at OUTP and at OUTN
     - 0.9439 V, 0.9384 V
     - 0.9439 V, 0.9384 V
   * - ``i_rest``
     - supply current past the loads and the reference pins
     - 6.665 mA
     - 1.324 mA
   * - ``en2_white``
     - white part of the input noise
     - 2.129e-19 V^2/Hz
     - 6.198e-19 V^2/Hz
   * - ``en2_rising``
     - part of the input noise that rises with f^2
     - 9.095e-39 V^2/Hz^3
     - 1.310e-37 V^2/Hz^3

Characterisation and fit
------------------------

``ocobleed/templates/model/characterise.sp.j2`` sets up the cell as the benches do, with IBIAS and IBLEED from VDD and to VSS and with each of RFIN, OUTP and OUTN behind an ideal DC block to a source of 0 V. In each mode it solves the operating point and sweeps .ac from 100 kHz to 5 GHz with 20 points a decade, once with each port driven, and writes V(X) and the three ports' currents. A last operating point at 1.1 times IBIAS gives the IBIAS diode's second point. The noise bench gives the noise figures at L1 and L2 in both modes.

Each function is fitted from 100 kHz to 4 GHz in relative error, with the points from 1.1 GHz to 1.7 GHz counted four times. Where a function's magnitude falls below 1% of its largest, the error is taken against that 1% instead, because the outputs' feedback to RFIN falls by four decades towards DC. The poles lie between 100 kHz and 50 GHz and are found by least squares from starts spread over that range, with the coefficients solved for each set of poles. Each coefficient is held towards zero with a weight of 1e-3 of the function's largest magnitude. Without that, two poles at the top of the range took opposite residues of some millions to mimic a derivative, and the transient then failed at its first step. The input admittance at DC is held at the schematic's conductance at 100 kHz. The fit is refused where the real part of the admittance at RFIN, OUTP or OUTN falls to zero or below anywhere from 1 kHz to 100 GHz, or where the capacitance of one of them is not positive.

The input noise is fitted last. With the model's own network in the noise bench, the noise power that gives the schematic's noise figure at L1 and at L2 follows from the gains of the source and of the input noise to the output. The two values give ``en2_white`` and ``en2_rising``, neither below zero.

The largest relative error of each function, as ``python -m ocobleed model`` printed it at the commit that last changed the table:

======== ========= ========= ========== ==========
function band, ln  band, lp  range, ln  range, lp
======== ========= ========= ========== ==========
yin      0.027%    0.024%    0.161%     0.151%
y12      0.356%    0.379%    3.967%     3.993%
y13      0.292%    0.224%    1.786%     3.107%
ax       0.012%    0.022%    0.093%     0.163%
hp       0.057%    0.060%    0.331%     0.345%
hn       0.057%    0.060%    0.199%     0.209%
y22      0.024%    0.011%    0.061%     0.064%
y23      0.034%    0.016%    0.111%     0.074%
y32      0.035%    0.015%    0.118%     0.081%
y33      0.028%    0.031%    0.070%     0.072%
======== ========= ========= ========== ==========

Every coefficient of a derivative stands inside ``ddt()`` in the model. OpenVAF turns a coefficient outside it that depends on the mode into an implicit equation, and the stability bench's transient failed at its first step on such a model.

Comparison with the schematic
-----------------------------

``tests/test_model.py`` compiles ``cells/lna.va`` with OpenVAF and runs the op, ac, sp and noise benches at tt, written from the project's templates, once on the schematic and once on the subcircuit of ``cells/lna_va.spice``, each in one ngspice thread. Each figure below is one test case. ``python -m ocobleed model --compare`` runs the same comparison on the committed benches and prints the table.

.. list-table::
   :header-rows: 1

   * - figures
     - tolerance
     - reason
   * - ``op.idd_ln_ma``, ``op.idd_lp_ma``
     - 1%
     - The model carries the schematic's current in each mode. A lost mode moves IDD by 5.5 mA.
   * - DC levels at OUTP, OUTN, RFIN, X, IBIAS and IBLEED
     - 2 mV
     - The model holds the schematic's levels. 2 mV is under 1% of the 0.256 V across a load.
   * - ``ac.gain_*_l1_db``, ``ac.gain_*_l2_db``, ``ac.gain_*_low_db``, both modes
     - 0.1 dB
     - A tenth of the layout's gain allowance. A factor of 2 is 6 dB, and a lost mode moves the gain by 2.8 dB to 6.6 dB.
   * - ``ac.gain_phase_*_deg``, L1 and L2, both modes
     - 1 degree
     - Swapped outputs turn the gain over by 180 degrees.
   * - ``ac.imbalance_l1_db``, ``ac.imbalance_l2_db``
     - 0.05 dB
     - A tenth of the imbalance row's 0.5 dB.
   * - ``ac.phase_error_l1_deg``, ``ac.phase_error_l2_deg``
     - 0.25 degree
     - Swapped outputs turn the phase error's sign, 1.5 degrees to 1.9 degrees apart at tt.
   * - ``sp.s11_max_db``, ``sp.s11_lp_max_db``, ``sp.s11_wide_max_db``
     - 0.5 dB
     - 6% of the reflection at -18 dB. A lost mode moves the worst S11 by 9 dB.
   * - ``noise.nf_*_db``, L1 and L2, both modes
     - 0.1 dB
     - The Y-factor rows' own resolution. Without its noise the model reads 0 dB, and with twice the noise power 1.9 dB more.

The table is the output of ``python -m ocobleed model --compare`` at the commit that last changed it.

======================= ========= ========= ============ =========
figure                  schematic model     difference   tolerance
======================= ========= ========= ============ =========
op.idd_ln_ma            8.5794    8.5794    +0 %         1 %
op.idd_lp_ma            3.0639    3.0639    +0 %         1 %
op.v_outp_ln            0.94394   0.94394   +0 V         0.002 V
op.v_outn_ln            0.93837   0.93837   +0 V         0.002 V
op.v_rfin_ln            0.55354   0.55354   +0 V         0.002 V
op.v_rfin_lp            0.41689   0.41689   +0 V         0.002 V
op.v_x_ln               0.55354   0.55354   +0 V         0.002 V
op.v_x_lp               0.41689   0.41689   +0 V         0.002 V
op.v_ibleed_ln          0.35937   0.35937   +0 V         0.002 V
op.v_ibleed_lp          0.78706   0.78706   +0 V         0.002 V
op.v_ibias_ln           0.44325   0.44325   +0 V         0.002 V
ac.gain_ln_l1_db        24.003    24.001    -0.00112 dB  0.1 dB
ac.gain_ln_l2_db        24.789    24.787    -0.00217 dB  0.1 dB
ac.gain_ln_low_db       26.225    26.226    +0.00101 dB  0.1 dB
ac.gain_lp_l1_db        17.421    17.42     -0.00067 dB  0.1 dB
ac.gain_lp_l2_db        19.027    19.025    -0.00261 dB  0.1 dB
ac.gain_lp_low_db       23.396    23.397    +0.00129 dB  0.1 dB
ac.gain_phase_ln_l1_deg -57.18    -57.174   +0.0061 deg  1 deg
ac.gain_phase_ln_l2_deg -46.108   -46.105   +0.0036 deg  1 deg
ac.gain_phase_lp_l1_deg -83.114   -83.104   +0.0097 deg  1 deg
ac.gain_phase_lp_l2_deg -71.096   -71.087   +0.0092 deg  1 deg
ac.imbalance_l1_db      -0.019908 -0.012439 +0.00747 dB  0.05 dB
ac.imbalance_l2_db      -0.047163 -0.039056 +0.00811 dB  0.05 dB
ac.phase_error_l1_deg   -0.94623  -0.94114  +0.00509 deg 0.25 deg
ac.phase_error_l2_deg   -0.75354  -0.69721  +0.0563 deg  0.25 deg
sp.s11_max_db           -18.192   -18.187   +0.00472 dB  0.5 dB
sp.s11_lp_max_db        -9.2956   -9.2967   -0.00108 dB  0.5 dB
sp.s11_wide_max_db      -1.5064   -1.504    +0.00233 dB  0.5 dB
noise.nf_l1_db          3.4578    3.4578    +1e-06 dB    0.1 dB
noise.nf_l2_db          3.3741    3.3741    +1e-06 dB    0.1 dB
noise.nf_lp_l1_db       5.6723    5.6723    +1e-06 dB    0.1 dB
noise.nf_lp_l2_db       5.4356    5.4356    +1e-06 dB    0.1 dB
======================= ========= ========= ============ =========

The model must fail the comparison when it is wrong. ``tests/test_model.py`` applies each patch of ``tests/cases`` below to a copy of the model, compiles it and runs the benches that judge it.

.. list-table::
   :header-rows: 1

   * - patch
     - fault
     - figures that must miss
   * - ``model_swapped_outputs.patch``
     - OUTP and OUTN swapped in the module's terminals
     - the gain's phase at L1 and L2 in both modes
   * - ``model_noiseless.patch``
     - the input noise removed
     - every noise figure
   * - ``model_double_noise.patch``
     - twice the input noise power
     - every noise figure
   * - ``model_undeclared.patch``
     - a variable that the model does not declare
     - OpenVAF refuses the model, and the compile raises an error

A model that OpenVAF refuses and a machine without ``openvaf`` make the tests fail, and ``make osdi`` and ``.ci/run`` stop with one line. The tests also write the model again from the design file in a folder of their own and fail where a fitted function differs from the committed one by more than 0.1% over the band, or another parameter by more than 0.1% of its value. A model written again from the same design differs from the committed one only in rounding. When RL7 was made 3% longer than RL6, the model written before the change missed the design with the longer RL7 in ``python -m ocobleed model --compare``, by 6.4 mV at OUTN's output level, 0.19 dB and 0.21 dB of imbalance and 0.71 degrees and 0.55 degrees of phase error at L1 and L2, and the model written again met every tolerance.

What the model leaves out
-------------------------

- Corners, temperature and supply. The model is the schematic at tt, 1.2 V and 27 C. Only the output levels follow VDD, through the loads.
- The extracted layout. The RC netlist reads 1.39 dB less gain and 0.22 dB more noise figure at L1 at tt than the schematic (``doc/lna.rst``).
- Large signals. The model is linear about its operating point, with no compression, no IIP3 and no large-signal behaviour of the self-bias loop.
- IBIAS. Its current sets only its own pin's voltage.
- Modes between the two. The interpolation in the IBLEED current is not characterised.
- Noise parameters. The one input noise voltage gives the noise figure with a 50 ohm source. The model has no input noise current, so it does not give the noise figure with another source impedance, and its outputs carry no noise of their own apart from the input noise's.
- Supply rejection, apart from the loads, and mismatch.
- X's response to the outputs. X follows RFIN alone, so with loaded outputs V(X) on the model differs from the schematic's by the outputs' feedback through M6, while the outputs themselves are right.

The model runs the stability bench. Its ring ratio at tt was 0.080 where the schematic's was 0.021 (ngspice runs of ``benches/stability.sp`` on both at the commit that last changed this sentence), mostly after the VDD step, which the model passes only through its loads.
