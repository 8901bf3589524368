Device tables
=============

``skilta lut`` characterises a MOSFET of the kit the way the gm/ID method needs it, so that you can choose gm/ID and L for each device without a simulation for each guess. For each corner of the specification it sweeps the device in ngspice at that corner's temperature and writes a table over L, VGS, VDS and VSB:

.. code-block:: console

   $ build/venv/bin/skilta lut --dev pfet_g5v0d10v5 --L 1,2,4
   $ make lut

``make lut`` builds both 3.3 V devices, sky130_fd_pr__nfet_g5v0d10v5 and sky130_fd_pr__pfet_g5v0d10v5, at L = 1, 2 and 4 um and every corner, into ``build/lut``. ``make venv`` installs the package into ``build/venv``, and ``make`` does it too.

Options
-------

.. list-table::
   :header-rows: 1

   * - Option
     - Default
     - Meaning
   * - ``--dev``
     - (required)
     - Device name without the ``sky130_fd_pr__`` prefix, or a comma list. It must be an nfet or a pfet whose subcircuit the kit's combined library defines.
   * - ``--L``
     - (required)
     - Lengths in um, a comma list, taken in rising order
   * - ``--corners``
     - every corner
     - Corners of the specification (``signoff/chargeamp.limits.toml``), whose process and temperature the sweep takes
   * - ``--jobs``
     - the core count
     - ngspice runs at once
   * - ``--out``
     - ``build/lut``
     - Output folder, made if it does not exist
   * - ``--pdk``, ``--pdk-root``
     - ``$PDK``, ``$PDK_ROOT``
     - The kit. A kit that is not under PDK_ROOT, or has no ``libs.tech/combined/sky130.lib.spice``, is refused.
   * - ``--vgs-step``, ``--vds-step``
     - 25 mV, 50 mV
     - Grid steps

The tool runs one ngspice process for each device, corner and length, with one thread, in a folder of its own under ``out/runs``, and spreads the runs over the cores with a progress bar. Each table is written as soon as the last of its lengths has run. A run that fails is reported with the end of its log and the command exits with status 1. The other tables are still written, but a table that lacks any of the lengths asked for is not, and an older table of the same name is removed, so that no table in the folder reads as holding lengths that it lacks. A run that has not finished after 20 ms for each point of its sweep (10 minutes for a full table of one length), or 2 minutes for a short one, is stopped and reported as failed, so that a hung ngspice cannot hold the command.

Everything on the command line is checked before anything runs, and a refusal gives status 2 and writes nothing. That covers a wrong kit, device or corner, a length or step that is not a positive finite number, a device, corner or length named twice (also a device named with and without its ``sky130_fd_pr__`` prefix), a step that leaves fewer than two steps up to 3.6 V, and an ``--out`` that names a file.

The sweep
---------

The device is 10 um wide with one finger. VGS runs from 0 to the highest supply of the specification (3.6 V) in 25 mV steps, VDS from 50 mV to 3.6 V in 50 mV steps, and VSB takes 0, 0.5 and 1.0 V: 31,320 points for each length. Every voltage and current is a magnitude, so a pfet table reads like an nfet table. For each VDS and VSB, one dc analysis sweeps the gate and saves the device's own operating-point parameters, and a noise analysis at each gate point gives the drain current noise at 1 Hz, 316 Hz and 100 kHz. That noise is split into a white part and a flicker part A/f^ef, which three points fix exactly. A device that is off has a noise that rises with frequency, through its junction capacitances, and its noise quantities are NaN. Note that where the flicker part still dominates at 100 kHz, deep in triode at a high VGS, the white part is the small difference of two large numbers and is poorly fixed. In a build of the nfet at ff with drain steps of 0.3 V, the two model bins at L = 1 um (see below) gave STH 75 % apart at VGS = 2.7 V and VDS = 0.3 V, where their ID differed by 0.5 %.

GDS is not the model's own gds. That is the channel's conductance, and it leaves out the current that impact ionisation drives from the drain into the bulk, which the drain terminal carries as well. Two more gate sweeps at VDS 5 mV above and below each drain point give GDS as the difference of the drain terminal's current. At tt and VDS = 3.3 V, above 1 nA/um, this is up to 2.73 times the model's gds for the nfet at L = 4 um, 2.61 times at L = 2 um and 1.33 times at L = 1 um. At VDS = 1.8 V the two agree within -1.1 % to +0.7 % for the nfet, and the pfet's agree within -1.9 % to +2.5 % at both drain voltages. These figures compare the tt tables of commit 1c0812e, which held the model's gds, with the lengths slice that ``make test`` builds at commit dea450a. Where the device is nearly off the difference resolves less well: two builds of the nfet at tt (commits 2dd193e and dea450a) give the same GDS within 0.1 % above 100 pA/um, 1.4 % above 1 pA/um and 3.2 % below.

``skilta lut`` gives each run one length, so that the lengths run in parallel, and the deck gives that length literally, as a netlist does. The deck can also sweep several lengths in one process, sizing the device to the next one with ``alterparam`` and ``reset``, which keep the loaded library. The benchmark runs it that way, as one serial process for each table. Note that a length given through a parameter can pick the other model bin where L sits on a bin edge, as 1, 2 and 4 um do: at L = 1 um the nfet takes ``nhv_model.18`` from a literal length and ``nhv_model.19`` from a parameter. The bins meet at 27 C, and the tables of the two ways agree within 4e-5 in ID, gm and Cgg at tt, sf and fs. At -40 C and 85 C they step: above 100 pA/um the other bin moves them by up to 0.52 % (nfet, ss), 0.58 % (nfet, ff), 4.1 % (pfet, ss) and 7.4 % (pfet, ff), in the 2-core run of ``make bench-lut`` below. For the pfet at ss a build with drain steps of 0.3 V at commit dcd3e1d put the step at 4.1 % for L = 1 um, 0.65 % for 2 um and 0.16 % for 4 um. A netlist that sizes a device at a bin edge through a parameter therefore simulates another device at those temperatures than the tables and the project's netlists hold.

Tables
------

Each table holds these arrays over (L, VGS, VDS, VSB), in SI units except that W and L are in um.

.. list-table::
   :header-rows: 1

   * - Name
     - Contents
   * - ID, GM, GDS, GMB
     - Drain current, gate and bulk transconductance as the model gives them, and the drain terminal's output conductance
   * - CGG, CGS, CGD, VT
     - Gate capacitances as magnitudes, and the threshold voltage
   * - STH
     - White drain current noise density, A^2/Hz
   * - SFL, EF
     - Flicker drain current noise density at 1 Hz, A^2/Hz, and its exponent
   * - GM_ID, GM_GDS, ID_W
     - gm/ID, the intrinsic gain and the current density in A/um
   * - N
     - Slope factor ID / (gm UT), with UT at the corner's temperature. In weak inversion this is the subthreshold slope factor, and at any bias it is the n that gm = ID / (n UT) needs.
   * - FT
     - gm / (2 pi CGG)
   * - GAMMA
     - Thermal-noise factor STH / (4kT gm), so that the input noise is 4kT GAMMA / gm
   * - FCO
     - Flicker corner frequency, where the flicker part meets STH

For each device and corner the folder holds:

.. list-table::
   :header-rows: 1

   * - File
     - Contents
   * - ``DEVICE_CORNER.npz``
     - The table as a NumPy archive
   * - ``DEVICE_CORNER.pkl``
     - The same data in the layout that pygmid's ``Lookup`` reads, with TEMP in kelvin and GM left out (NaN) where the device is off (see Lookup)
   * - ``DEVICE_CORNER_gmid.png``, ``DEVICE_CORNER_gain.png``
     - gm/ID against ID/W, and gm/gds against gm/ID, at VDS = 1.8 V and VSB = 0
   * - ``summary.csv``
     - For every table in the folder, each length at VDS = 1.8 V and VSB = 0, in weak inversion (ID/W = 10 nA/um) and at gm/ID = 10 S/A

Lookup
------

``skilta.lookup.Table`` reads a table and interpolates it over VGS, VDS and VSB, linearly and in the logarithm for the quantities that span decades:

.. code-block:: python

   from skilta.lookup import Table

   pair = Table.load("build/lut/pfet_g5v0d10v5_ss.npz")
   pair.at("GAMMA", 1.0, 0.9, 1.2)              # L, VGS, VDS (VSB = 0)
   pair.vgs_for_gm_id(15.0, 1.0, 1.2)           # VGS on the conducting branch
   pair.size(15.0, 5e-6, 1.0, 1.2)              # VGS, W and the small-signal figures at 5 uA

L must be one of the table's own lengths. A lookup between lengths is refused with a message that lists them, because no interpolation in L holds the device within 2 % with lengths of 1, 2 and 4 um. Against fresh operating points at tt and VDS = 1.2 V, a linear interpolation put ID/W 3.4 % to 14.7 % high at L = 1.5 and 3 um, gm/gds up to 26.2 % low (nfet, L = 1.5 um, VGS = 0.7 V) and gm/ID up to 2.3 % off. To size at another length, build the table at it (``--L 1,1.5,2,3,4``). The figures are from fresh ``skilta.lut.point`` runs against the tables and the lookup of commit 1c0812e, at VGS = 0.7, 0.9 and 1.2 V.

A lookup by gm/ID reads only the conducting branch of the gate sweep. It starts at the highest gate voltage and runs down while gm/ID rises, and it ends at the first peak, in weak inversion. Below that peak the kit's nfet at L = 2 and 4 um climbs again, to a gm/ID of 27.3 and 33.8 at VGS = 0 (tt, VDS = 1.8 V), where it carries 29 fA/um and 1.2 fA/um. A gm/ID above the branch's peak (18.38 for the nfet at tt, L = 4 um, VDS = 1.8 V) is therefore refused, not answered from the off device. The lookup of commit 1c0812e answered gm/ID = 25 there with VGS = 0.270 V and 2.4 pA/um, and ``size`` with a width of 0.42 m and a GAMMA of NaN. Between two gate points ln ID is taken as the cubic whose slopes at both ends are the table's gm/ID, so gm/ID follows a parabola there and the returned VGS does not lag where gm/ID bends near the peak. ``size`` also refuses a figure that is not finite at the VGS it finds, such as the GAMMA of a device too far into weak inversion for its noise to be split. A bias outside the table raises ``ValueError`` as well.

pygmid takes the highest gm/ID of each gate sweep as the start of the branch that it reads by gm/ID. In the ``.pkl`` file GM is therefore NaN at the points below the conducting branch whose gm/ID exceeds the branch's peak, so that pygmid's lookups by gm/ID land on the same branch. pygmid still interpolates between lengths, so ask it only for the table's own lengths.

Checks
------

The tests hold the table to second simulations of the same device. ``skilta.lut.point`` runs one bias in a deck of its own: a plain operating point, gds as the difference of the drain terminal's current 10 mV either side of VDS, and a noise analysis whose thermal and flicker parts are read from ngspice's own contributions of each noise generator instead of being fitted. Its gm/ID and gm/gds are plain ratios of that operating point, and it derives nothing else, so the table's own derived quantities are checked against closed forms of a synthetic device instead.

.. list-table::
   :header-rows: 1

   * - Check
     - Tolerance
     - Result
   * - ID, GM, GDS, CGG, gm/ID and gm/gds of the pfet at L = 1 um, VGS = 0.9125 V, VDS = 1.225 V, VSB = 0 (off the grid), against the operating point
     - 2 %
     - -0.07 %, -0.07 %, -0.16 %, +0.03 %, +0.00 %, +0.08 %
   * - n of the pfet at VGS = 0.6 V, VDS = 1.8 V against the subthreshold slope of the table's own ID
     - 2 %
     - -0.01 %
   * - STH, SFL and EF at the first bias against the noise by generator
     - 5 %
     - +0.17 %, -0.29 %, +0.00 %
   * - STH doubled
     - must fail
     - +100.33 %
   * - GDS of the nfet at L = 4 um, VGS = 1 V, VDS = 3.3 V against the drain terminal's difference
     - 2 %
     - -0.00 % (the model's own gds is 2.50e-8 S against 6.81e-8 S)
   * - pygmid's ID/W and gm/gds by gm/ID of 8, 15 and 18 against the table's, both devices at L = 1, 2 and 4 um, VDS = 1.8 V
     - 2 %
     - -0.43 % to +1.22 %
   * - Lookups at L = 1.5 and 3 um, both devices
     - must be refused
     - refused
   * - gm/ID of 21 and 25 for the nfet at L = 4 um, VDS = 1.8 V, which only the off device reaches
     - must be refused
     - refused (the branch's peak is 18.38)
   * - GM_ID, GM_GDS, ID_W, N, FT, GAMMA and FCO of the synthetic device against its closed forms
     - 1e-9
     - within 1e-9
   * - gm/ID of the synthetic device at the VGS that ``vgs_for_gm_id`` returns, for 5, 10, 18 and 24
     - 1e-4
     - within 7.1e-6, where the straight line of the lookup at commit 1c0812e misses by 3.4e-4 to 4.9e-4 on the same table

Each comparison against the operating point and the noise also has a case just inside and one just past its tolerance, above and below. The figures are from ``pytest -s tests/test_lut_build.py tests/test_lut_lengths.py tests/test_lookup.py`` at commit 4b4284f, on the two slices that CI builds: the pfet at L = 1 um at tt, and both devices at L = 1, 2 and 4 um at tt with drain steps of 0.3 V. The tests also check the refusals of the command line and of the lookup, just inside and just past each end of every axis, and that a wrong kit (``nokit``), an unknown device, a missing model library, a garbled corner of the library, a garbled sweep output, a failed length, a hung ngspice and a write stopped between the archive and the pygmid file leave no table that reads as good.

The kit's devices
-----------------

The tables of ``make bench-lut`` at commit aa26f5f give, at L = 1 um, VDS = 1.8 V and VSB = 0, the same figures to every printed digit as those of commit 632f15b:

.. list-table::
   :header-rows: 1

   * - Corner
     - nfet n at 10 nA/um
     - nfet GAMMA at 10 nA/um
     - nfet GAMMA at gm/ID = 10
     - pfet n at 10 nA/um
     - pfet GAMMA at 10 nA/um
     - pfet GAMMA at gm/ID = 10
   * - tt, 27 C
     - 2.148
     - 0.730
     - 1.421
     - 1.933
     - 0.337
     - 0.610
   * - ss, 85 C
     - 2.149
     - 0.741
     - 1.424
     - 1.915
     - 0.339
     - 0.619
   * - ff, -40 C
     - 2.149
     - 0.717
     - 1.392
     - 1.976
     - 0.331
     - 0.576
   * - sf, 27 C
     - 2.148
     - 0.729
     - 1.421
     - 1.934
     - 0.337
     - 0.611
   * - fs, 27 C
     - 2.148
     - 0.730
     - 1.421
     - 1.932
     - 0.336
     - 0.609

Note that the kit's thermal noise in weak inversion is well under the shot noise that long-channel theory gives there, GAMMA = n/2, which 8kT n^2 UT / I assumes: the pfet gives about 0.34 where n/2 is 0.97, and the nfet about 0.73 where n/2 is 1.07. The tables report the model as it is, so a budget that takes GAMMA from them rests on the model's figure, and a pair in weak inversion has less margin against shot noise than the model's noise shows. ``skilta derive`` therefore prints the tail and en that its budget gives with GAMMA = n/2 beside the model's (The budget chain). Note also that the kit's sf section makes these nfets faster and these pfets slower than tt (VGS at 10 nA/um is 0.567 V against 0.643 V for the nfet, and 0.997 V against 0.909 V for the pfet), the reverse of what the library's header says of sf.

Run time
--------

``make bench-lut`` builds both devices at three lengths and every corner, 30 runs and 939,600 points, and then sweeps the same grid again with one serial ngspice process for each of the 10 tables, one after another, which is what you would otherwise run. It prints both times, their ratio and the core count, and the largest difference in ID, gm and Cgg between the two builds where the device carries 100 pA/um or more. It fails if the tables at 27 C differ by more than 1e-4, which would mean that the two did not sweep the same grid. At -40 C and 85 C the difference is the step between the kit's model bins (see The sweep), and it is printed only.

.. list-table::
   :header-rows: 1

   * - Cores
     - Parallel build
     - Serial sweep
     - Ratio
     - Largest difference in ID, gm, Cgg
   * - 8
     - 200.8 s
     - 1068.6 s
     - 5.32
     - 3.6e-5 at 27 C, 7.4e-2 at -40 C and 85 C
   * - 2
     - 761.4 s
     - 1141.0 s
     - 1.50
     - 3.6e-5 at 27 C, 7.4e-2 at -40 C and 85 C

The 8-core row is ``make bench-lut`` at commit aa26f5f on an otherwise idle machine. The 2-core row is the same command at commit e6a1672, restricted with ``taskset -c 0,1`` while a CI run used two other cores; that version held every table to 1 %, so it ended with status 1 on the bins' steps, and its 27 C tables agreed within 3.6e-5. Both sweep with the deck of commit dea450a. In the serial sweep a table of three lengths took 99 s to 113 s on 8 cores, about 5 s of it loading the library once. In the parallel build each run of one length took 41 s to 55 s with eight at once, and 30 runs make 3.75 rounds of eight, so the ratio on 8 cores stays under the goal of 6. The host's speed also drifted by about 20 % between runs: the first run of the same deck, at commit 2dd193e, gave 162.1 s against 954.7 s, 5.89 times.

CI builds only the slices that the tests and ``skilta derive`` read: the pfet at L = 1 um at tt and ss into ``build/lut-slice``, and both devices at L = 1, 2 and 4 um at tt with drain steps of 0.3 V into ``build/lut-lengths``. On a clean clone at commit 7bf9f50 restricted to 2 cores, the stage that builds both took 103 s.
