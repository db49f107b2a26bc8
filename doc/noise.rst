Noise equations
===============

Design
------

``ocobleed/noise.py`` holds the noise factor of the common-drain feedback LNA with current bleeding from "Design of the RF Front-end for L1/L2 Dual-Band GPS Receiver", section II, eq. (3) and eq. (4). Each equation is a sympy expression kept term by term, with a numeric form that the sizing tool calls with values from the device tables. Beside them stand the terms of the parts that this design has and the paper's circuit does not, and the Y-factor formulas of section III, eq. (6) and eq. (7).

``doc/noise_proof.rst`` compares the numeric forms with ngspice's .noise of the LNA and describes the Y-factor bench.

Eq. (3)
-------

.. list-table::
   :header-rows: 1

   * - term
     - noise of
     - expression
   * - M1
     - the input device's drain current
     - (1 + 1/(1 - Av))^2 gamma1/(alpha1 gm1 RS)
   * - M2
     - the follower's drain current
     - gamma2/(alpha2 (1 - Av))
   * - R2
     - the follower's source resistor
     - RS/R2
   * - R1
     - the load
     - ((2 - Av)/(Av (1 - Av)))^2 R1/RS

F is 1 plus the sum of the terms. Av is the stage gain, -gm1 R1 in the paper, and must be negative. The M2 term already assumes that the input is matched, gm2 (1 - Av) = 1/RS. This design biases its follower with the sink M5 in place of R2, so R2 is infinite unless it is given, and the R2 term is then zero.

Eq. (4)
-------

Eq. (4) is eq. (3) with gm1 and Av replaced by g'm1 = sqrt(1 + ID4/ID3) gm1 and A'v = sqrt(1 + ID4/ID3) Av, as written in the paper, plus a term for the bleed source M4. ID3 is the load current and ID4 the bleed current, and the numeric form takes gm1 and Av at ID3 alone. gamma3 and alpha3 are the bleed source's, because the paper's text names the last term as M4's noise.

As printed, the last term is (1 + 1/(1 - A'v))^2 gamma3/(alpha3 g'm1^2 RS), which has the unit of ohms. The engine multiplies it by gm4, written as M4's gm/ID times ID4, so that it is M4's drain noise current at X referred to the source in the same way as M1's. The term is then dimensionless and vanishes with the bleed current, and eq. (4) reduces to eq. (3) at ID4 = 0.

Temperature
-----------

The noise factor is taken against a source at T0 = 290 K, as the noise benches hold it. Every term is the noise of a part at the circuit's temperature T, so the numeric forms multiply each term by T/T0. The symbolic forms are the printed ones, which hold at T = T0. gamma and alpha from the device tables are defined with kT at the table's temperature.

Extended terms
--------------

.. list-table::
   :header-rows: 1

   * - term
     - noise of
     - expression
   * - M5
     - the follower's sink, a drain noise current at FB, which CF ties to RFIN at RF
     - gamma5 gm5 RS/alpha5
   * - converter
     - the pair and its loads, as an input noise resistance Rn at X, referred to the source through A'v Rin/(RS + Rin)
     - Rn/RS ((RS + Rin)/(A'v Rin))^2
   * - X resistors
     - the resistors from X to AC ground besides R1, in parallel Rx (RD1, and RG2 and RB6 through their coupling capacitors)
     - ((2 - A'v)/(A'v (1 - A'v)))^2 R1^2/(Rx RS)
   * - input resistors
     - the resistors from RFIN to AC ground, in parallel Rinput (RD2)
     - RS/Rinput
   * - M1 gate
     - M1's induced gate noise current density Sig at RFIN
     - Sig RS/(4kT)

A noise current at X reaches the output as M1's drain noise does, and one at RFIN as the source's own noise current does, so each new term follows the form of a printed one. With the input matched, Rin = RS, the converter's term is 4 Rn/(A'v^2 RS). For a pair driven on one gate with a high tail impedance, ``converter_noise_resistance`` gives Rn = 2 gamma6/(alpha6 gm6) + 2/(gm6^2 RL), from the drain noise of both devices and both loads.

The device tables give the induced gate noise of a 0.18 um NMOS finger at L1. It adds at most 2.0e-5 to F - 1 a finger (the figures of ``doc/devices.rst``), about 1e-3 for the first cut's 52 fingers of M1. The term is kept, and it does not matter at 1.6 GHz.

Y-factor
--------

.. list-table::
   :header-rows: 1

   * - function
     - result
   * - ``enr_db(t_hot, t_cold)``
     - eq. (7), ENR = 10 log10((Ts_on - Ts_off)/T0) in dB
   * - ``y_factor_db(hot, cold)``
     - Y = 10 log10(N_hot/N_cold) in dB, from the output noise densities of the hot and the cold run
   * - ``noise_figure_y_db(enr, y)``
     - eq. (6), NF = 10 log10(10^(ENR/10)/(10^(Y/10) - 1)) in dB

Eq. (6) holds when the cold source is at T0. A hot temperature that is not above the cold one, a Y of 0 dB or less, and an input that is missing or not a finite number are refused.

Tests
-----

.. list-table::
   :header-rows: 1

   * - check
     - test
   * - Eq. (4) minus eq. (3) simplifies to zero at ID4 = 0 in sympy, and the numeric forms agree to 1e-12 at two operating points from the tables, at tt and slow.
     - ``tests/test_noise_equations.py``
   * - Every term of eq. (3), eq. (4) and the extended model is dimensionless, and the printed last term of eq. (4) has the unit of ohms. ``noise.dimension`` finds the powers of volt, ampere and second of an expression and refuses a sum of unlike terms.
     - ``tests/test_noise_equations.py``
   * - Eq. (3), eq. (4), the extended terms and the converter's noise resistance against hand calculations, and the T/T0 scaling.
     - ``tests/test_noise_equations.py``
   * - The Y-factor functions against a 50 ohm source into an amplifier whose only noise is a 50 ohm series resistor at T0, which gives ENR = 10 dB at 3190 K, Y = 6 and NF = 3.01 dB. Hot equal to cold, a swapped pair and garbled inputs are refused.
     - ``tests/test_noise_equations.py``
