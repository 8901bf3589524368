The budget chain
================

``skilta derive`` works through the design chain of the first stage in the master's thesis (Design of an integrated circuit for the readout and drive of an off-resonance Lorentz-force MEMS magnetometer, section 3.3), from the smallest field to the tail current, the bandwidth floor and the feedback resistor. It prints every step with its formula, its inputs and its result, so that you can see where each number of the stage comes from:

.. code-block:: console

   $ build/venv/bin/skilta derive specs/chargeamp.toml
   $ build/venv/bin/skilta derive tests/cases/derive_thesis.toml --n 1.45
   $ make derive

For the SKY130 block the input pair's gm/ID, its thermal-noise factor gamma and its gate capacitance per current come from the tables of ``skilta lut`` (see Device tables). ``make derive`` reads them from ``build/lut``, so run ``make lut`` first. With ``--n`` the chain takes the weak-inversion model of the thesis instead, gm/ID = 1/(n UT) and gamma = n/2, reads no table and leaves the pair's Cin out.

Options
-------

.. list-table::
   :header-rows: 1

   * - Option
     - Default
     - Meaning
   * - ``FILE``
     - (required)
     - Design inputs, such as ``specs/chargeamp.toml``
   * - ``--n``
     - none
     - Slope factor of the input pair, at least 1, in place of the tables
   * - ``--tables``
     - ``build/lut``
     - Folder of the tables
   * - ``--json``
     - off
     - Print one JSON object in place of the steps

A missing or unreadable file, a missing or unknown key, a value with the wrong unit, a value that is not finite, a negative capacitance and a resistor count that is not a whole number give status 2 with a message that names the key. So do a missing table, which names the ``skilta lut`` command that builds it, and a table at another temperature than the file's. A budget that no current can meet gives status 1 after the steps worked before it.

Design inputs
-------------

Every value carries its unit, such as ``"600 fF"``, ``"0.67 aF/uT"`` or ``"33.3 nA/um"``. Ratios and counts are plain numbers.

.. list-table::
   :header-rows: 1

   * - Section
     - Key
     - Meaning
   * - ``[sensor]``
     - ``cm``, ``sensitivity``, ``vbias``, ``f0``, ``full_scale``
     - Rest capacitance of each side, sensitivity of the differential capacitance change, rotor bias, drive frequency and full-scale field
   * - ``[system]``
     - ``bmin``, ``bandwidth``
     - Smallest field to resolve and the bandwidth of the low-pass at the end of the chain
   * - ``[stage]``
     - ``cf``, ``cc``, ``cpar``, ``swing``
     - Feedback and compensation capacitance, parasitic capacitance of each input, and the differential peak output that the stage allows
   * - ``[stage]``
     - ``corner_ratio``, ``loop_ratio``, ``feedback_resistors``, ``temperature``
     - f0 over the high-pass corner (a), the loop unity gain over f0 (b), the number of feedback resistors whose noise reaches the output (k), and the temperature of the chain
   * - ``[input_pair]``
     - ``device``, ``corner``, ``l``, ``id_w``, ``vds``, ``vsb``
     - The pair's device and table corner and its bias, with the current density that sets its operating point. Optional.
   * - ``[reference]``
     - ``source``, ``tolerance``, ``en``, ``ibias``, ``i1``, ``cf_max``
     - Figures of a published design to compare with. Optional.
   * - (top level)
     - ``limits``
     - The specification whose rows the predicted figures are set against, relative to the file. Optional.

``specs/chargeamp.toml`` holds the block's inputs. Cpar is the extracted wiring of each input in the whole block, 67.8 fF (The charge amplifier, section Layout). The corner ratio is 40, because the code search holds each feedback half at 500 Hz or above (The charge amplifier, section Best code), and both halves count. The chain runs at the ss corner and 85 C, where the pair's gm/ID is lowest and kT highest, and at the drawn pair's density, 5 uA over 150 um.

The chain
---------

.. list-table::
   :header-rows: 1

   * - Step
     - Formula
   * - Slope factor
     - gm/ID, gamma and Cgg/ID from the table at the pair's current density, and n = 1/(UT gm/ID). With ``--n``, gm/ID = 1/(n UT) and gamma = n/2.
   * - Least Cf
     - Cf >= Vbias S Bfs / swing
   * - Greatest Cf
     - Cf <= a 2 pi f0 (Vbias S Bmin)^2 / (k 4kT BW), where the feedback resistors' noise in the band equals the signal of Bmin
   * - Input capacitance
     - Cin = Cgg/ID Ibias / 2
   * - Noise gain
     - NG = 1 + (CM + Cpar + Cin) / Cf
   * - White-noise limit
     - En = Vbias S Bmin / (Cf sqrt(pi/2 BW) NG)
   * - Tail current for the noise
     - Ibias = 16kT gamma / (gm/ID En^2), which is n^2 UT 8kT / En^2 in weak inversion
   * - Bandwidth floor
     - I1 = b w0 CC (CM + Cpar + Cin1) / (Cf gm/ID), with Cin1 = Cgg/ID I1 for one input device
   * - Tail current
     - tail = max(Ibias, 2 I1), and the pair's noise en at that tail
   * - Feedback resistor
     - Rf = a / (2 pi Cf f0), G = 1/Rf and the corner f0/a
   * - Feedback noise
     - Vrf = sqrt(4kT Rf / (1 + (w0 Rf Cf)^2)) for each resistor, and en_fb = sqrt(k) Vrf Cf / CM at the sensor
   * - Smallest field
     - Bmin = Vnoise Cf / (G Vbias S) with G = 1, from the pair's output noise alone and with the feedback resistors

Cin depends on the tail, and the noise gain on Cin, so the tail current for the noise is the least root of a quadratic. The chain prints Cin, the noise gain and En at that root, and Ibias from En, which is the root again. No current meets the budget once the least noise, which is reached where Cin equals Cf + CM + Cpar, still exceeds it. The bandwidth floor likewise has no solution when the device's fT is under b f0 CC / Cf. When the bandwidth floor sets the tail, the larger Cin that comes with it raises the noise gain, and derive stops if the pair's output noise then exceeds the budget.

The Bmin input is the smallest field, and the OTA's white noise takes all of it, as in the thesis. The last step then shows what the feedback resistors add. They are counted as ideal resistors, so en_fb is a floor for the pseudo-resistors, whose real part at 20 kHz is about nine times that at 1 kHz (The charge amplifier, section Feedback capacitance). The pair's noise counts the pair alone, without the loads.

With a ``limits`` entry, derive sets its predictions against every row of that specification that judges the same figure once, without mismatch samples, and says whether each lies inside. These are predictions of the chain, not sign-off figures.

The thesis case
---------------

``tests/cases/derive_thesis.toml`` holds the thesis's inputs with Cpar = 0, one feedback resistor and the swing taken as Vbias, as section 3.3 does. ``skilta derive tests/cases/derive_thesis.toml --n 1.45`` at commit 5f47179 prints:

.. list-table::
   :header-rows: 1

   * - Figure
     - derive
     - Thesis
     - Difference
   * - En
     - 18.14 nV/rtHz
     - 18 nV/rtHz
     - +0.8 %
   * - Ibias
     - 5.476 uA
     - 5.5 uA
     - -0.4 %
   * - I1
     - 1.131 uA
     - 1.1 uA
     - +2.8 %
   * - Greatest Cf
     - 15.31 fF
     - 35 fF
     - -56.2 %

The thesis's Cf bound does not follow from its own formula and inputs. With the bound as section 3.3 writes it, Bmin = 0.1 uT and S = 0.67 aF/uT, Cf stays under 15.3 fF, below the 20 fF and 25 fF that the section uses. The stage then resolves 0.188 uT with its feedback resistor, rather than the 0.1 uT that its OTA alone would allow.

The reproduction holds only for a narrow range of n. At n = 1.8 (``--n 1.8`` at the same commit), Ibias reads 8.44 uA, 53 % over the thesis's figure, and derive reports that it misses. The SKY130 table gives n = 1.964 for the pair at ss, so the thesis's n cannot be carried over (design review, finding R8).

The SKY130 block
----------------

``skilta derive specs/chargeamp.toml --tables build/lut-slice`` at commit 5f47179, with the CI slice of the tables, gives these steps at ss and 85 C. The ss table that ``make bench-lut`` built at commit 632f15b gives the same figures to every printed digit.

.. list-table::
   :header-rows: 1

   * - Step
     - Result
   * - Slope factor
     - VGS = 0.903 V, gm/ID = 16.49 /V, gamma = 0.395, Cgg/ID = 36.17 fF/uA, n = 1.964
   * - Cf range
     - 1.21 fF to 25.67 fF, with Cf = 25 fF inside
   * - Cin, noise gain, En
     - 223.6 fF, 36.65, 12.38 nV/rtHz
   * - Tail current for the noise
     - 12.36 uA
   * - Bandwidth floor
     - I1 = 2.287 uA, with Cin1 = 82.7 fF
   * - Tail current
     - 12.36 uA, set by the noise, with W = 185.6 um for each input device
   * - Feedback resistor
     - Rf = 12.73 GOhm, G = 78.5 pS, corner 500 Hz
   * - Feedback noise
     - en_fb = 23.37 nV/rtHz
   * - Smallest field
     - 0.1 uT from the pair alone, 0.159 uT with the feedback resistors

The pair's own Cin raises the noise gain from 27.71 (``--n 1.964`` on the same file, which leaves Cin out) to 36.65, so En falls to 12.38 nV/rtHz. The drawn tail is 10 uA. The table's gamma of 0.395 at this density is well under the n/2 of 0.982 that the thesis's formula assumes (design review, finding R5), and the same run with ``--n 1.964`` asks for a tail of 17.58 uA. At 500 Hz the feedback resistors, taken as ideal, stay under the 30 nV/rtHz of feedback_noise, and the stretch row bmin is missed through them. The block's pseudo-resistors read 65.2 nV/rtHz to 75.2 nV/rtHz on the extracted block (The charge amplifier, section Noise of the block).

Tests
-----

``tests/test_derive.py`` runs in ``make test``. It runs the thesis case at n = 1.45, which must land within 10 % of 18 nV/rtHz and 5.5 uA, and at n = 1.8, which must miss 5.5 uA by more than 10 %. A hand calculation written out in the test checks every figure of the thesis case to 1e-9. On a table of a closed-form device, the pair's noise at the derived tail, times the noise gain with its Cin, must meet the budget, 1 % less current must not, and the bandwidth floor must hold with the device's own Cin. The block runs on the CI slice. Further cases give a missing key, a wrong unit, a negative capacitance, a garbled file, a missing table and a table at another temperature, and put the reference tolerance, each limit of the specification, the reach of the noise budget and of the bandwidth floor, and a tail set by the bandwidth floor at the noise budget's far edge, just inside and just past those edges. ``.ci/run`` prints both chains in its ``derive`` stage.
