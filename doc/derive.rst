The budget chain
================

``skilta derive`` works through the design chain of the first stage in the master's thesis (Design of an integrated circuit for the readout and drive of an off-resonance Lorentz-force MEMS magnetometer, section 3.3), from the smallest field to the tail current, the bandwidth floor and the feedback resistor. It prints every step with its formula, its inputs and its result, so that you can see where each number of the stage comes from:

.. code-block:: console

   $ build/venv/bin/skilta derive specs/chargeamp.toml
   $ build/venv/bin/skilta derive tests/cases/derive_thesis.toml --n 1.45
   $ make derive

For the SKY130 block the input pair's gm/ID, its thermal-noise factor gamma and its gate capacitance per current come from the tables of ``skilta lut`` (see Device tables). ``make derive`` reads them from ``build/lut`` (or the folder that ``TABLES`` names) and runs with ``--build``, so on a fresh clone it first builds the one table that the design inputs name, the pair's device at its length and corner. That is one ngspice run of about 45 s. With ``--n`` the chain takes the weak-inversion model of the thesis instead, gm/ID = 1/(n UT) and gamma = n/2, reads no table and leaves the pair's Cin out.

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
   * - ``--build``
     - off
     - Build the input pair's table with ``skilta lut`` when it is missing, at the corner of the specification that ``limits`` names

A missing or unreadable file, a missing or unknown key (at the top level as well as in a section), a value with the wrong unit, a value that is not finite, a negative capacitance or VSB and a resistor count that is not a whole number give status 2 with a message that names the key. So does a slope factor that is not a finite number of at least 1. A missing table gives status 2 with the ``skilta lut`` command that builds it, and so does a table of another device, corner or temperature than the file's, and a table whose gm/ID, gamma, Cgg or ID at the pair's bias is not a finite positive number. A specification that can't be read, whose ``spec`` is not a list of rows, with a row that lacks a name or a figure, or with a limit that is not a finite number, gives status 2 as well. A budget that no current can meet gives status 1 after the steps worked before it, and so does a chain whose figures come out not finite.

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
     - Cf <= (a + 1/a) 2 pi f0 (Vbias S Bmin)^2 / (k 4kT pi/2 BW), where the k feedback resistors' noise in the band equals the signal of Bmin
   * - Input capacitance
     - Cin = Cgg/ID Ibias / 2
   * - Noise gain
     - NG = 1 + (CM + Cpar + Cin) / Cf
   * - White-noise limit
     - En = Vbias S Bmin / (Cf sqrt(pi/2 BW) NG)
   * - Tail current for the noise
     - Ibias = 16kT gamma / (gm/ID En^2), which is n^2 UT 8kT / En^2 in weak inversion
   * - Bandwidth floor
     - I1 = b w0 CC (Cf + CM + Cpar + Cin1) / (Cf gm/ID), with Cin1 = Cgg/ID I1 for one input device
   * - Tail current
     - tail = max(Ibias, 2 I1), the pair's noise en at that tail, and W = tail / 2 / (ID/W) for each input device
   * - Tail current at shot noise
     - The last four steps again with gamma = n/2, and en at the first tail with gamma = n/2. Only with the tables.
   * - Feedback resistor
     - Rf = a / (2 pi Cf f0), G = 1/Rf and the corner f0/a
   * - Feedback noise
     - Vrf = sqrt(4kT Rf / (1 + (w0 Rf Cf)^2)) for each resistor, and en_fb = sqrt(k) Vrf Cf / CM at the sensor
   * - Smallest field
     - Bmin = Vnoise Cf / (G Vbias S) with G = 1 and Vnoise = Vout sqrt(pi/2 BW), from the pair's output noise alone, the feedback resistors' alone and both

Cin depends on the tail, and the noise gain on Cin, so the tail current for the noise is the least root of a quadratic. The chain prints Cin, the noise gain and En at that root, and Ibias from En, which is the root again. No current meets the budget once the least noise, which is reached where Cin equals Cf + CM + Cpar, still exceeds it. The bandwidth floor likewise has no solution when the device's fT is under b f0 CC / Cf. When the bandwidth floor sets the tail, the larger Cin that comes with it raises the noise gain, and derive stops if the pair's output noise then exceeds the budget.

Every step takes the noise bandwidth of the first-order low-pass at the end of the chain, pi/2 BW. The thesis (section 3.3) takes pi/2 BW for En but BW for the greatest Cf, and it drops the 1/a term of the resistor's noise at f0. derive takes pi/2 BW in both and keeps the 1/a term, so at the greatest Cf the k resistors' noise in the band equals the signal of Bmin exactly.

The loop's unity gain is gm1 / (2 pi CC) times the feedback factor Cf / (Cf + CM + Cpar + Cin1), the inverse of the noise gain. The thesis writes the loop gain as GBW Cf / CM, without the 1 of the noise gain. derive counts the 1, which raises I1 by 4.2 % for the thesis case and by 3.8 % for the block.

The tables' gamma is the kit model's thermal-noise factor. In weak inversion it is well under the shot noise that long-channel theory gives there, gamma = n/2 (Device tables), so a budget on the model's figure has less margin against shot noise than the model's noise shows. The chain therefore works the tail out once more with gamma = n/2, where n comes from the same gm/ID, and prints that tail and its en beside the model's, with the en that the model's tail gives at gamma = n/2. When no tail meets the budget at gamma = n/2, the step says so and the chain goes on, because the sign-off judges noise with the model.

The Bmin input is the smallest field, and the OTA's white noise takes all of it, as in the thesis. The last step then shows what the feedback resistors add. They are counted as ideal resistors, so en_fb is a floor for the pseudo-resistors, whose real part at 20 kHz is about nine times that at 1 kHz (The charge amplifier, section Feedback capacitance). The pair's noise counts the pair alone, without the loads.

With a ``limits`` entry, derive sets its predictions against every row of that specification that judges the same figure once, without mismatch samples, and says whether each lies inside. These are predictions of the chain, not sign-off figures.

The thesis case
---------------

``tests/cases/derive_thesis.toml`` holds the thesis's inputs with Cpar = 0, one feedback resistor and the swing taken as Vbias, as section 3.3 does. ``skilta derive tests/cases/derive_thesis.toml --n 1.45`` at commit 1eb734b prints:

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
     - 1.178 uA
     - 1.1 uA
     - +7.1 %
   * - Greatest Cf
     - 9.847 fF
     - 35 fF
     - -71.9 %

The thesis's Cf bound does not follow from its own formula and inputs. With the bound as section 3.3 writes it, Bmin = 0.1 uT and S = 0.67 aF/uT, Cf stays under 15.3 fF, and with the noise bandwidth of its own En and the 1/a term under 9.85 fF, well below the 20 fF and 25 fF that the section uses. The stage then resolves 0.188 uT with its feedback resistor, rather than the 0.1 uT that its OTA alone would allow, and the resistor alone gives 0.159 uT. I1 was 1.131 uA (+2.8 %) with the thesis's loop gain, before commit 1eb734b.

The reproduction holds only for a narrow range of n. At n = 1.8 (``--n 1.8`` at the same commit), Ibias reads 8.44 uA, 53 % over the thesis's figure, and derive reports that it misses. The SKY130 table gives n = 1.964 for the pair at ss, so the thesis's n cannot be carried over (design review, finding R8).

The SKY130 block
----------------

``skilta derive specs/chargeamp.toml --tables build/lut-slice`` at commit 1eb734b, with the CI slice of the tables, gives these steps at ss and 85 C. ``make derive`` on a fresh clone of the same commit built its own ss table and printed the same figures.

.. list-table::
   :header-rows: 1

   * - Step
     - Result
   * - Slope factor
     - VGS = 0.903 V, gm/ID = 16.49 /V, gamma = 0.395, Cgg/ID = 36.17 fF/uA, n = 1.964
   * - Cf range
     - 1.21 fF to 16.35 fF, with Cf = 25 fF outside
   * - Cin, noise gain, En
     - 223.6 fF, 36.65, 12.38 nV/rtHz
   * - Tail current for the noise
     - 12.36 uA
   * - Bandwidth floor
     - I1 = 2.373 uA, with Cin1 = 85.8 fF
   * - Tail current
     - 12.36 uA, set by the noise, with W = 185.6 um for each input device
   * - Tail current at shot noise
     - No tail meets the budget with gamma = n/2 = 0.982, and the model's tail gives en = 19.52 nV/rtHz
   * - Feedback resistor
     - Rf = 12.73 GOhm, G = 78.5 pS, corner 500 Hz
   * - Feedback noise
     - en_fb = 23.37 nV/rtHz
   * - Smallest field
     - 0.1 uT from the pair alone, 0.124 uT from the feedback resistors alone, 0.159 uT from both

The pair's own Cin raises the noise gain from 27.71 (``--n 1.964`` on the same file, which leaves Cin out) to 36.65, so En falls to 12.38 nV/rtHz. The drawn tail is 10 uA. The table's gamma of 0.395 at this density is well under the n/2 of 0.982 that the thesis's formula assumes (design review, finding R5). With gamma = n/2 at the drawn density, the least output noise, at a tail of 38.3 uA where Cin equals Cf + CM + Cpar, is still 1.36 times the budget, so no tail meets Bmin against shot noise. The model's tail would then give 19.52 nV/rtHz, inside the 25 nV/rtHz of input_noise and outside the 18 nV/rtHz of its goal. Cf = 25 fF lies above the greatest Cf of 16.35 fF, so the feedback resistors alone, taken as ideal, give 0.124 uT, and the stretch row bmin is missed through them. At 500 Hz they stay under the 30 nV/rtHz of feedback_noise. The block's pseudo-resistors read 65.2 nV/rtHz to 75.2 nV/rtHz on the extracted block (The charge amplifier, section Noise of the block).

Tests
-----

``tests/test_derive.py`` runs in ``make test``. It runs the thesis case at n = 1.45, which must land within 10 % of 18 nV/rtHz and 5.5 uA, and at n = 1.8, which must miss 5.5 uA by more than 10 %. Two hand calculations written out in the test check every figure in the JSON to 1e-9 and every figure that the steps print to their printed digits, and fail when a step prints a figure that they lack. One is the thesis case. The other, ``tests/cases/derive_unequal.toml`` on a table of a closed-form device, takes k = 2, a = 40, Bmin = 0.15 uT and a swing of 2 V against Vbias of 1.5 V, at b = 7 (the noise sets the tail) and b = 20 (the bandwidth floor sets it), so that a dropped k, a swapped swing, a loop ratio in place of the corner ratio or a width twice the true one shows. It solves each condition numerically rather than with the chain's closed forms, the shot-noise tail and en included.

Further tests hold the resistors alone at the greatest Cf to Bmin within 1e-9 for both cases, put Cf just inside and just past both edges of its range, look the pair up at a VSB of 0.5 V on a device whose threshold moves with it, and check that each step lists the inputs its formulas use. On the closed-form table the pair's noise at the derived tail, times the noise gain with its Cin, must meet the budget, 1 % less current must not, and the bandwidth floor must hold with the device's own Cin. The block runs on the CI slice. Bad inputs are a missing key, a misspelt top-level key, a wrong unit, a negative capacitance and VSB, a garbled file, a slope factor of NaN and of plus and minus infinity, a missing table, tables of another temperature, device and corner, a NaN gamma at the pair's bias, and specifications with a table in place of rows, a limit written as text and a row without a name. The reference tolerance, each limit of the specification, the reach of the noise budget and of the bandwidth floor, a tail set by the bandwidth floor at the noise budget's far edge and a shot-noise tail past the budget's reach are put just inside and just past their edges. ``--build`` is tested with a stand-in for ``skilta lut`` that records what it is asked to build. ``.ci/run`` prints both chains in its ``derive`` stage, the block's through ``make derive`` on the slice's folder, where the table is present and nothing is built.
