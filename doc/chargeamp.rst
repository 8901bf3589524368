The charge amplifier
====================

``chargeamp`` is the first stage of the magnetometer readout: a fully differential charge amplifier whose feedback capacitors Cf turn the sensor's capacitance change into a voltage, and whose PMOS pseudo-resistors set the DC level of the inputs and a high-pass corner between 500 Hz and 2 kHz. It contains three cells, each drawn on its own and placed in the top cell:

.. list-table::
   :header-rows: 1

   * - Cell
     - Contents
   * - chargeamp_ota
     - The two-stage OTA with its CMFB and bias (see The charge amplifier OTA)
   * - chargeamp_fb
     - For each side, a MIM capacitor from an output to the opposite input, top plate on the input, in parallel with a pseudo-resistor of 16 PMOS devices in series, whose n-well is tied to the output
   * - chargeamp_tune
     - The tune path, which sets the pseudo-resistors' gate voltage vg from code[3:0]

Every size is kept in ``designs/chargeamp/sizes.json``. ``scripts/render_netlist.py`` renders the four schematic netlists from it, and the Magic scripts in ``layout/`` draw the four layouts from the same file.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 3.3 V supply (3.0 V to 3.6 V) and ground
   * - inp, inn
     - input
     - Sensor nodes, held at virtual ground by the OTA. A charge into inp appears as a negative step on outn.
   * - outp, outn
     - output
     - Differential output, common mode at vcm. Drive at most 2 pF on each.
   * - vcm
     - input
     - Common-mode reference, 1.3 V. It supplies the tune path's replica current and the bias of the CMFB sense.
   * - ibias
     - input
     - Bias current, 0.5 uA sunk by the block
   * - code[3:0]
     - input
     - Pseudo-resistor tune code, static levels at vss or vdd. A higher code gives a higher corner. Choose it again whenever the temperature or the supply moves (see Tune path).

Tune path
---------

For a corner between 500 Hz and 2 kHz the pseudo-resistors need a source-gate voltage of about 0.65 V at ss and 85 C and about 0.85 V at ff and -40 C (0.654 V and 0.853 V at the chosen codes of the sign-off run in Figures), so a fixed gate voltage cannot hold the corner. ``chargeamp_tune`` makes the gate voltage track the device instead:

1. A PMOS copy from pb (the OTA's PMOS bias line), two 0.42/20 devices in series, gives about 10 nA. An NMOS mirror turns it into the sink current at the root of the switch tree.
2. The replica, a diode-connected PMOS from vcm with its body on vcm, carries that current. Its gate and drain are the top tap (tap0) of the ladder.
3. Fifteen res_xhigh_po resistors of 220 um hang below the replica and carry the same current, about 18 mV for each segment at tt.
4. A tree of 30 NMOS switches, four levels deep, connects tap k to the sink for code k. No current flows below the selected tap, so the far end of the ladder (tap15) sits at the selected tap's voltage.
5. A 140 um res_xhigh_po resistor and a 20 x 20 um MIM capacitor to vcm filter tap15 onto vg, the gate line of all 32 pseudo-resistor devices.

The tune path tracks the process, but not the temperature or the supply. A code chosen at one temperature and supply and then held can leave the 500 Hz to 2 kHz window and the charge gain's 5 % when either moves, so you must choose the code again, as the sign-off's search does at each corner. No bench of the project holds a code while the temperature or the supply moves. That belongs to the crossing study (``study:crossings`` in ``signoff/pending``).

The pseudo-resistor conductance at a source-drain voltage near zero is its saturation current divided by UT, so each code step multiplies it by exp(step / (n UT)). With n of about 1.95 for the 0.42/20 device near the window, the 18 mV step gives a factor of about 1.43. The switches carry only the replica current and sit between the ladder and the sink, so their noise does not reach the gate line except through the ladder and the filter.

The replica is 57 fingers of 20/2, far wider than the pseudo-resistor, because the conductance at code 0 is about the replica current times the ratio of the devices' W/L, divided by UT. The replica uses L = 2 um rather than the pseudo-resistor's 20 um, so that it stays small. Its threshold then differs from the pseudo-resistor's, and the equation above underestimates the conductance at code 0 by about 18 times. Among the replica lengths tried (1, 2, 4 and 8 um), L = 2 um gave the smallest spread of that conductance over the five corners, about 2.1 times against 5.8 times at 1 um.

Feedback capacitance
--------------------

A stack of 16 devices of 0.42/20 um behaves as a distributed RC line at 20 kHz: the inner nets' capacitance to the n-well, which is the output, lets part of the output's signal through the lower part of the stack. Its real admittance at 20 kHz is about nine times that at 1 kHz: 7.69e-10 S against 8.63e-11 S for each half on the schematic (``signoff sim signoff/chargeamp.toml noise --schematic --corner tt`` at commit d1ae447), and 8.02e-10 S against 8.90e-11 S on the extracted block (the tt run of the ``noise`` bench in ``.ci/run`` at the same commit). The 1 kHz figure is what the search of that commit read at code 5, times 2 pi Cf. The stack and the wiring of chargeamp_fb also add to the capacitance that the loop sees beside the MIM capacitor.

That capacitance cannot be read from an AC analysis at the DC operating point. There each of the 32 pseudo-resistor devices has only microvolts across it, and the kit's model gives an ill-conditioned small-signal answer: at ff and code 2, with a 2.97 x 2.97 um MIM capacitor, the AC analysis read the charge gain 1.55 % high where a 20 kHz transient read 5.95 % high (``signoff sim signoff/chargeamp.toml ac --corner ff`` with the ``ac`` bench of commit 3e01cf2 and with that of commit 30ab9f6). The transient takes every device through both signs of its drain-source voltage, as the sensor's signal does, so the ``ac`` bench reads the gain in a transient.

The MIM capacitor is 3.05 x 3.05 um (20.5 fF in the kit's model), and the loop sees 24.66 fF to 25.25 fF at 20 kHz in that transient, at the best code of each corner (25 fF over the charge gain in Closed loop). Each 0.01 um on the capacitor's side moves the gain by about 0.55 %.

Best code
---------

Every bench of the block includes ``benches/chargeamp/best_code.inc``, which finds the code before the bench measures. For each code it runs two AC analyses of three points (500 Hz, 10.25 kHz and 20 kHz), each of which solves the code's operating point:

1. The first injects the sensor's signal current into inp and reads outn, as the hp bench does for half p. Sources that multiply a DC level by a source of DC 0 and AC 1 give that analysis's own levels of vdd, vss, inp, inn, outp, outn and vg and the currents of the bench's vdd and vss sources as AC values.
2. The search then holds a copy of chargeamp_fb at those levels, and the second analysis injects into inn, reads outp, and reads Re(Y) / (2 pi 25 fF) of each half of the copy at 500 Hz, half p from outn to inp and half n from outp to inn.
3. It keeps the lowest code at which the block's response on both sides is down to 1/sqrt(2) of its 20 kHz value at 500 Hz, which is the hp bench's own definition of a corner at 500 Hz or above. If no code gets there, it keeps the code whose lower side is highest. A later code replaces the kept one only when its lower side is more than 10 % higher, so that a flat side keeps the lowest code rather than one picked by numerical noise. It prints each side as the corner of a first-order high-pass with the same response at 500 Hz, which is exact at 500 Hz.
4. It counts, for each half of the copy, the codes whose value is not above that of the code below.
5. It prints ``best_code`` and applies it.

The window is decided on the block's response, because the copy's figure is not the block's corner. The copy reads the real part of the admittance at one frequency over a nominal 25 fF. The block's corner is where the magnitude of the whole feedback admittance falls by 3 dB against 20 kHz, and the 16-device stack is a distributed line whose real part falls from 300 Hz to 1 kHz and then rises, while its effective capacitance in the loop is 27 fF to 29 fF there. At ss and code 8 the copy read 592.4 Hz at 1 kHz, the corner computed from the copy's complex admittance over 100 Hz to 30 kHz is 656.4 Hz, and the block's two readings are 664.7 Hz and 644.9 Hz. Under mismatch the two readings part further, because a single-ended output also carries the output common mode that a current into one input leaves. In sample 60 at ss, at code 7, outn read 662 Hz whichever input was driven and outp 476 Hz to 481 Hz, with the common mode 6 % of the differential output below 1 kHz, where the copy's halves read 500.7 Hz and 505.6 Hz. These were probes on the sign-off's own deck of that sample, run with the sign-off's ngspice start-up lines.

The block's response cannot tell the halves apart: with CM far above Cf, a current into either input reads near the mean of both halves. The search therefore also refuses a code whose two copy halves differ by more than a factor of 2. Sound halves differ by a few percent, and a half whose gate is tied to its source differs by 4 to 1300 times, so the planted fault pr_gate_shorted has every code refused.

The copy sits at the block's DC levels rather than at vcm, because the pseudo-resistors' conductance follows their source voltage: the output common mode of the block sits 4.5 mV above vcm at tt on the schematic, which raises the conductance by about 10 %. ``tests/test_best_code.py`` gives the tabled stand-in a conductance that grows with its input level and moves the block's levels 30 mV up and down; the search must read the block's own conductance, and a deliberate test bug that holds the copy at 1.3 V (``tests/cases/search_at_vcm.patch``) must read the table's value instead. Every bench sees the same search: the same test runs the search in each bench on one stand-in and requires the same lines as the ``hp`` bench, to the printed digit.

The search refuses a code whose operating point is not one that the block can reach:

- the pseudo-resistors carry more than 0.2 V in all, because only leakage flows through them at a true DC solution (about 1.4 mV at code 0 and tt on the schematic, and about 30 mV with one half cut off),
- vg, an input or an output lies more than 50 mV beyond the rails,
- the two analyses of the code solved vg more than 1 mV apart,
- its currents from vdd and vss do not agree, within 10 % of its own current and 1 uA, with those of at least eight other codes, because the tune path's sink draws the same current at every code,
- its vg lies more than two steps off the equal steps of the ladder. No current flows below the selected tap, so vg is that tap, and the taps fall in equal steps. The step is the one that most of the fifteen steps agree with, and vg must agree with at least eight other codes on the line through it. The top taps close up where the sink runs short of drain voltage: with a tolerance of half a step, the draw at ff, 3.6 V and -40 C refused code 15 in 23 of 300 samples and code 14 in 2, although those points were sound and code 15 sat at most 0.47 steps above the line.

A refused code is never kept. Such a run prints no ``code_steps_wrong``, so the row tune_monotonic fails rather than passes, and when every code is refused the search ends the run, so the bench prints none of its figures and each of its rows fails. A latched block, with both outputs at a rail, can pass those guards, so the ``op`` and ``offset`` benches print nothing when the outputs' common mode sits more than 200 mV from vcm.

Every analysis that makes a figure reads its own vg and outputs in the same way, and a figure whose analysis lies more than 1 mV in all, over vg and both outputs, from the search's point at the chosen code is not printed: the hp sweeps, the start and the read window of the ``ac`` transient, the ``op`` and ``offset`` operating points, the start of the ``cmfb`` transient, and the ``noise`` bench's operating point and its four AC analyses of the feedback path. ngspice's noise analysis gives no node levels, so the noise analyses themselves are taken at the operating point that those analyses read. The ``loop`` bench measures its assembled cells at the chosen code and at codes 0 and 15, skips a code that the search refused, and prints no figure of a code whose sweeps solved the assembled tune cell's vg more than 1 mV from that code's own ``op``, or whose outputs' common mode sits more than 200 mV from vcm.

The next table gives the chosen code at each corner, the search's estimate for each side at that code, and the hp bench's corners, from the sign-off run of ``.ci/run`` at commit ef3a28f. The estimate lies 0.1 % to 3.5 % under the block's corner, least where the corner is nearest 500 Hz, at which the estimate is exact, and the code below each chosen code reads under 500 Hz on at least one side.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Search, p / n (Hz)
     - hp bench, p / n (Hz)
     - Code below, search p / n (Hz)
   * - tt
     - 5
     - 592.2 / 578.9
     - 603.4 / 585.6
     - 455.0 / 441.8
   * - ss
     - 8
     - 611.8 / 599.8
     - 634.0 / 615.6
     - 502.0 / 490.2
   * - ff
     - 2
     - 519.0 / 505.1
     - 520.3 / 505.4
     - 367.9 / 353.2
   * - sf
     - 4
     - 688.3 / 674.9
     - 704.7 / 684.6
     - 507.7 / 495.0
   * - fs
     - 7
     - 631.6 / 617.8
     - 641.6 / 622.9
     - 488.3 / 474.8

In the same run the planted fault pr_gate_shorted had all 16 codes refused for parted copy halves at every corner, so the hp bench printed no corner and the fault failed hp_window. No code was refused in any of the 40 mismatch samples at tt or at any corner. Beyond the sign-off's samples, ``signoff sim signoff/chargeamp.toml hp --corner ss --samples 300`` and the same at ff, at commit ef3a28f, put every half of every sample inside the window: 500.88 Hz to 927.1 Hz at ss and 500.22 Hz to 1191.2 Hz at ff. Sample 179 at ss had a false point at code 3 (1.36 V across the pseudo-resistors, vg off the ladder's steps), which the search refused before it kept code 8.

The ``loop`` bench resets the circuit before each of its codes, so its figures do not depend on the codes before them. ``signoff sim signoff/chargeamp.toml loop --corner sf`` at commit 1dc4a5b reads a margin of 70.216 deg at 210.28 kHz for code 15, after the best code and code 0. The same deck edited so that the search runs and the bench measures code 15 alone, and edited again to run the search and the bench's codes in reverse order, read the same to ten digits (runs with the sign-off's ngspice start-up lines). Without the reset, code 15 read 69.82 deg at 200.2 kHz after the sweep and 70.22 deg after the reversed one, with the same vg of 0.276153 V.

The other benches do not reset the circuit after the search. Commit 1dc4a5b did, and in sample 230 of the ff draw at that commit the hp sweeps at the chosen code 3 solved a point with every signal node near 0.2 mV and the same vg as the search, and read 14142 Hz on both sides, where the search's own analysis of code 3 had the outputs at 1.308 V and 1.305 V. Without the reset the same deck reads 680.5 Hz and 715.4 Hz. That is why each figure is now judged against the search's outputs as well as its vg.

Benches of the block
--------------------

Every bench below runs the extracted block with the sensor model (CM = 600 fF from each input to a rotor at 2.8 V) and CL = 2 pF on each output, and applies the best code of its own corner and sample first.

.. list-table::
   :header-rows: 1

   * - Bench
     - What it measures
   * - ``op``
     - Supply current from vdd, vcm and ibias, and the output common mode
   * - ``hp``
     - The closed-loop high-pass corner of each half, and the steps of the copy's halves over every code (see Best code)
   * - ``ac``
     - The fundamental of the differential output in a transient with a 20 kHz sinusoidal dC of 0.1 fF peak, against Vbias dC / Cf, with Vbias = 1.5 V and Cf = 25 fF. Each input gets Vbias d(dC/2)/dt, of opposite signs, through F sources, so the sensor's capacitors stay the only load. The two cycles after 1.5 ms, at 100 steps a cycle, are fitted with an offset, a linear drift and the fundamental. The figure keeps the sign of the in-phase part, so a swapped polarity reads near -200 %
   * - ``loop``
     - The loop gain by Middlebrook's double injection at the break between the OTA's outputs and chargeamp_fb, in the differential and the common-mode loop, at the best code and at codes 0 and 15
   * - ``cmfb``
     - The overshoot of the output common mode after a 50 mV step on vcm, with the end value read 100 us after the step
   * - ``offset``
     - V(outp) - V(outn) at DC and the output common mode, in 40 mismatch samples at tt
   * - ``noise``
     - The OTA's own en (see The charge amplifier OTA), and at each corner the block's output noise at 20 kHz referred to the sensor
   * - ``startup_block``
     - Not built yet (``bench:startup_on_block`` in ``signoff/pending``). Each output minus vcm 2.8 ms after a supply ramp and a 1.5 V rotor-bias step and 2.8 ms after the step back down, at ss and sf with 3.0 V and -40 C, with the block's own tune path at the search's code. Like the ``startup`` rows it is to judge the outputs only, while the inputs return to vcm much later (see The charge amplifier OTA, section Start-up)

The loop probe cannot sit inside the flattened top cell, so the ``loop`` bench wires chargeamp_ota, chargeamp_fb and chargeamp_tune as the top cell does, with a voltage source and a current source in each output connection, beside the whole block that the code search reads. The assembled tune cell shares the code pins, so the search's code applies to it. The bench adds the top cell's own wiring on the four signal nets as capacitors to vss: 2.87 fF on inp and inn, 12.13 fF on outp and 10.03 fF on outn. Each is the net's capacitance in the extracted top cell minus that in the three extracted subcells, and ``tests/test_loop_wiring.py`` recomputes them from the sign-off run's netlists and fails if one has moved by more than 20 %. The bench adds them in schematic runs too. The common-mode injection at this break sees only the loop through chargeamp_fb, because the OTA's CMFB senses the outputs inside the cell. That loop never reaches unity gain, so the bench prints its peak gain (``loop.cm_peak_db``) instead of a margin, and the CMFB's own loop is judged by its step in the ``cmfb`` bench.

The ``noise`` bench measures the block only at the nominal corners: runs with the input common mode moved, and mismatch samples, judge the OTA's en alone and stop before the code search. The kit's model gives a pseudo-resistor at zero drain-source voltage too little thermal noise, so the bench does not take their share from ``.noise``. A second copy of chargeamp_fb is held by ideal sources at the block's DC levels and gate voltage, and for each half the bench reads Re(Y11) at 20 kHz, the real part of the admittance into its input end with its output end and the other half at AC ground. Each half's noise current is 4kT Re(Y11). It is weighted by the block's own transfer from a current into that input to the differential output at 20 kHz, the two halves add in power, and the result times Cf / CM is ``noise.en_fb_nv``.

``noise.total_nv`` is the differential output noise at 20 kHz times Cf / CM, with the sensor's current injected into both inputs, after the model's share of the pseudo-resistors is replaced by 4kT Re(Y11). The model's share is the ``.noise`` of the same copy, with H sources that turn the short-circuit noise current of each half into a voltage, weighted in the same way. The bench prints it as ``noise.en_fb_model_nv`` and the uncorrected total as ``noise.model_nv``, and ``noise.bmin_ut`` uses the corrected total. ``noise.nef`` uses the OTA's en and the block's current from the same run, so no share of the pseudo-resistors enters it. ``tests/test_noise_bench.py`` holds the arithmetic to a hand calculation on a stand-in whose halves are 12.73 GOhm resistors (21.4 nV/rtHz) and to ``.noise`` on a stand-in whose halves are 16-section RC ladders, where both must agree within 1 %.

Layout
------

The OTA sits at the bottom. Every port of every cell ends in a metal-3 pin on the edge that faces a routing channel above the OTA: the OTA's pins face up, and those of chargeamp_fb and chargeamp_tune, placed side by side above the channel, face down. Each net that joins two cells or leaves the block gets one horizontal metal-2 track in the channel, and ``layout/chargeamp.tcl`` reads the pin positions from the three cells' GDS (``layout/pins.py``) before it places and routes them. The block's ports are labelled at the left end of their tracks, and vg is labelled too, because the benches read it.

inp and inn do not use tracks. chargeamp_fb is placed so that its input pins sit exactly above the OTA's, and each input runs straight up the channel on metal 3, between vss lines (vss, inp, vss, inn, vss) and over a metal-1 shield on vss. In the OTA the same order continues down to the input pair: each input runs on a metal-3 spine between vss shield spines, over a metal-1 shield that reaches the top edge, and its gate bars and metal-2 runs are drawn alike, so that inp and inn have the same metal area on every layer (18.28, 28.00 and 54.32 um2 on metal 1, 2 and 3) and the same twelve metal-2 lines cross both spines. In chargeamp_fb the two halves are one drawn half placed twice, the second mirrored, and the inputs leave at the centre between three vss pins.

The first table gives the OTA's wiring capacitance in fF from each input to every other net before the input routes were redrawn (commit 836c65a) and after (commit 7ac47ac), read from ``build/extracted/chargeamp_ota.spice`` as ``signoff extract signoff/chargeamp.toml chargeamp_ota`` wrote it at each commit. The difference is inp minus inn, and for d1p, d1n, outp and outn it sets inp against inn's mirror net (inp to d1p against inn to d1n).

.. list-table::
   :header-rows: 1

   * - Net
     - inp before
     - inn before
     - Difference before
     - inp after
     - inn after
     - Difference after
   * - cmi
     - 0.000
     - 0.000
     - +0.000
     - 0.065
     - 0.065
     - +0.000
   * - ctail
     - 0.002
     - 3.982
     - -3.980
     - 0.067
     - 0.069
     - -0.002
   * - cx
     - 0.000
     - 0.000
     - +0.000
     - 0.134
     - 0.132
     - +0.002
   * - d1n
     - 0.607
     - 2.639
     - +0.013
     - 0.738
     - 2.779
     - +0.009
   * - d1p
     - 2.638
     - 0.594
     - -0.001
     - 2.769
     - 0.729
     - -0.010
   * - outn
     - 0.000
     - 0.000
     - +0.000
     - 0.062
     - 0.062
     - -0.002
   * - outp
     - 0.000
     - 0.000
     - +0.000
     - 0.064
     - 0.064
     - +0.002
   * - pb
     - 4.135
     - 0.130
     - +4.005
     - 0.128
     - 0.125
     - +0.003
   * - tail
     - 21.050
     - 22.727
     - -1.678
     - 19.020
     - 19.006
     - +0.015
   * - vcm
     - 0.000
     - 0.001
     - -0.001
     - 0.132
     - 0.132
     - +0.001
   * - vdd
     - 0.252
     - 0.141
     - +0.111
     - 0.142
     - 0.141
     - +0.001
   * - vss
     - 4.470
     - 3.994
     - +0.476
     - 37.453
     - 37.484
     - -0.031
   * - the other input
     - 0.830
     - 0.830
     -
     - 1.073
     - 1.073
     -
   * - total
     - 33.98
     - 35.04
     - -1.06
     - 61.85
     - 61.86
     - -0.01

The second table sets the OTA alone against the whole block, both extracted at commit 97b20c4 (``make layout``, then ``signoff extract signoff/chargeamp.toml chargeamp_ota chargeamp_fb chargeamp``, printed by ``scripts/input_coupling.py OTA=build/extracted/chargeamp_ota.spice block=build/extracted/chargeamp.spice``). These netlists are the same, byte for byte, as those of ``signoff run signoff/chargeamp.toml`` at that commit. The OTA's nets in the block lose their prefix xota, and the stack nets of the two feedback halves (xfb_prp_k and xfb_prn_k) are set against each other.

.. list-table::
   :header-rows: 1

   * - Net
     - inp OTA
     - inn OTA
     - Difference OTA
     - inp block
     - inn block
     - Difference block
   * - cmi
     - 0.065
     - 0.065
     - +0.000
     - 0.065
     - 0.065
     - +0.000
   * - code[0]
     - 0.000
     - 0.000
     - +0.000
     - 0.046
     - 0.046
     - +0.000
   * - code[1]
     - 0.000
     - 0.000
     - +0.000
     - 0.046
     - 0.046
     - +0.000
   * - code[2]
     - 0.000
     - 0.000
     - +0.000
     - 0.046
     - 0.046
     - +0.000
   * - code[3]
     - 0.000
     - 0.000
     - +0.000
     - 0.052
     - 0.052
     - +0.000
   * - ctail
     - 0.067
     - 0.069
     - -0.002
     - 0.067
     - 0.069
     - -0.002
   * - cx
     - 0.134
     - 0.132
     - +0.002
     - 0.134
     - 0.132
     - +0.002
   * - d1n
     - 0.738
     - 2.779
     - +0.009
     - 0.738
     - 2.779
     - +0.009
   * - d1p
     - 2.769
     - 0.729
     - -0.010
     - 2.769
     - 0.729
     - -0.010
   * - ibias
     - 0.000
     - 0.000
     - +0.000
     - 0.046
     - 0.046
     - +0.000
   * - outn
     - 0.062
     - 0.062
     - -0.002
     - 1.579
     - 0.116
     - -0.003
   * - outp
     - 0.064
     - 0.064
     - +0.002
     - 0.119
     - 1.583
     - +0.003
   * - pb
     - 0.128
     - 0.125
     - +0.003
     - 0.174
     - 0.171
     - +0.003
   * - tail
     - 19.020
     - 19.006
     - +0.015
     - 19.020
     - 19.006
     - +0.015
   * - vcm
     - 0.132
     - 0.132
     - +0.001
     - 0.178
     - 0.178
     - +0.001
   * - vdd
     - 0.142
     - 0.141
     - +0.001
     - 0.188
     - 0.187
     - +0.001
   * - vg
     - 0.000
     - 0.000
     - +0.000
     - 0.214
     - 0.214
     - +0.000
   * - vss
     - 37.453
     - 37.484
     - -0.031
     - 41.175
     - 41.206
     - -0.031
   * - xfb_prn_10
     - 0.000
     - 0.000
     - +0.000
     - 0.000
     - 0.002
     - +0.000
   * - xfb_prn_12
     - 0.000
     - 0.000
     - +0.000
     - 0.000
     - 0.004
     - +0.000
   * - xfb_prn_14
     - 0.000
     - 0.000
     - +0.000
     - 0.000
     - 0.032
     - +0.000
   * - xfb_prp_10
     - 0.000
     - 0.000
     - +0.000
     - 0.002
     - 0.000
     - +0.000
   * - xfb_prp_12
     - 0.000
     - 0.000
     - +0.000
     - 0.004
     - 0.000
     - +0.000
   * - xfb_prp_14
     - 0.000
     - 0.000
     - +0.000
     - 0.032
     - 0.000
     - +0.000
   * - the other input
     - 1.073
     - 1.073
     -
     - 1.131
     - 1.131
     -
   * - total
     - 61.85
     - 61.86
     - -0.01
     - 67.83
     - 67.84
     - -0.01

Every difference is under 0.04 fF, against 4.0 fF (pb and ctail) and 1.7 fF (tail) before the redraw. The shields raise each input's wiring capacitance from 34 fF to 62 fF in the OTA, most of it to vss, and the block adds 6 fF more. This does not change en, because the noise bench drives the inputs from ideal sources, but it lowers the loop unity gain of the ``ota_ac`` bench by 1.8 %. ``make layout`` and then ``signoff sim signoff/chargeamp.toml ota_ac --corner sf`` (and ``--corner ss``) on a clone of each commit read 202.65 kHz before the redraw (836c65a) and 199.07 kHz after it (7ac47ac) at sf, under the 200 kHz of the stretch row ota_loop_unity, and 170.22 kHz and 167.15 kHz at ss. The other three corners were not run for this comparison.

The gate line vg couples to the outputs far more than to the inputs. The next figures sum every capacitor between vg and each output in the same extraction at commit 97b20c4. In chargeamp_fb alone (``build/extracted/chargeamp_fb.spice``) vg has 53.78 fF to outn and 53.77 fF to outp. In the top cell (``build/extracted/chargeamp.spice``) vg has 55.71 fF to outn and 54.38 fF to outp. There the vg track of the channel runs beside the outn track for 33 um (from x = 31.6 um to 64.8 um in ``build/gds/chargeamp.gds`` of the same build), and the outp track lies on the far side of outn.

Figures
-------

The figures below come from the sign-off run of ``.ci/run`` at commit ef3a28f, on the extracted block. The sign-off runs the five corners of the specification, which set the process, the supply and the temperature. None of them sets the kit's resistor or capacitor corner, so every run uses the kit's typical resistors and capacitors, as signoff notes in its report. The current is op.itotal_ua, from vdd, vcm and ibias together, and the output common mode is op.vocm_error_mv, both at the best code. The copy of chargeamp_fb is symmetric, so the search reads the same value for its half p and half n at every corner to the printed digit.

.. list-table::
   :header-rows: 1

   * - Corner
     - Best code
     - Copy, Re(Y) / (2 pi 25 fF) at 500 Hz (Hz)
     - hp corner, half p (Hz)
     - hp corner, half n (Hz)
     - Current (uA)
     - Output common mode (mV)
   * - tt, 3.3 V, 27 C
     - 5
     - 591
     - 603.4
     - 585.6
     - 13.56
     - +4.5
   * - ss, 3.0 V, 85 C
     - 8
     - 612
     - 634.0
     - 615.6
     - 13.43
     - +2.6
   * - ff, 3.6 V, -40 C
     - 2
     - 511
     - 520.3
     - 505.4
     - 13.77
     - +6.5
   * - sf, 3.3 V, 27 C
     - 4
     - 708
     - 704.7
     - 684.6
     - 13.50
     - +4.4
   * - fs, 3.3 V, 27 C
     - 7
     - 641
     - 641.6
     - 622.9
     - 13.59
     - +4.6

supply_current (at most 15 uA), hp_corner (at most 2 kHz), hp_window (at least 500 Hz) and tune_monotonic (no code step that does not rise) are met at every corner. The closest to a limit is hp_window at ff, where half n reads 505.4 Hz. The closed-loop corner lies within 3.6 % of the copy's value at the best code. The two halves' closed-loop corners differ by about 3 % at every corner, half n lower, although the couplings of the two inputs are equal within 0.04 fF and the search reads both halves alike. The extracted OTA is the likely source, and this was not traced further.

In the 40 mismatch samples at tt, each at its own best code, the closed-loop corners of both halves lie between 502.4 Hz and 814.8 Hz, so hp_window_mismatch and hp_corner_mismatch are met.

The next table gives the copy's Re(Y) / (2 pi 25 fF) of half p at 500 Hz for every code at tt, ss and ff, from the search lines of the hp bench in the same run. Over the five corners every code reads between 85 Hz and 41.1 kHz, inside the 20 Hz to 50 kHz that keeps a code off the simulator's gmin floor (about 0.6 Hz with gmin = 1e-13 S) and short of the loop's crossover.

.. list-table::
   :header-rows: 1

   * - Code
     - tt (Hz)
     - ss (Hz)
     - ff (Hz)
   * - 0
     - 113
     - 96
     - 186
   * - 1
     - 149
     - 114
     - 308
   * - 2
     - 204
     - 137
     - 511
   * - 3
     - 289
     - 169
     - 836
   * - 4
     - 413
     - 213
     - 1335
   * - 5
     - 591
     - 273
     - 2081
   * - 6
     - 840
     - 355
     - 3162
   * - 7
     - 1182
     - 466
     - 4685
   * - 8
     - 1642
     - 612
     - 6760
   * - 9
     - 2254
     - 802
     - 9492
   * - 10
     - 3054
     - 1045
     - 12962
   * - 11
     - 4083
     - 1354
     - 17213
   * - 12
     - 5382
     - 1741
     - 22238
   * - 13
     - 6992
     - 2223
     - 27980
   * - 14
     - 8944
     - 2817
     - 34330
   * - 15
     - 11265
     - 3540
     - 41144

Outside the sign-off, ``signoff sim signoff/chargeamp.toml hp --schematic`` at commit 4c1218a was also run at the two temperature crossings. At ss, 3.0 V and -40 C, where the replica's source-gate voltage is largest, the search keeps code 2 (828 Hz in the loop), and tap15 sits at 0.151 V at code 15. That leaves the sink about seven times UT of drain voltage, and the search's value still rises from code 14 to code 15, though by only 15 %, against about 40 % a step near the window. At ff, 3.6 V and 85 C it keeps code 8 (582 Hz), with code 0 at 90 Hz. The crossing study itself, with every bench, is not run yet (``study:crossings``).

Closed loop
~~~~~~~~~~~

The next table comes from the ``ac``, ``loop`` and ``cmfb`` benches of the same run. The phase margin and the loop unity gain come from the assembled cells (see Benches of the block), and the common-mode loop peak is the highest of the three codes.

.. list-table::
   :header-rows: 1

   * - Corner
     - Best code
     - Charge gain error (%)
     - Phase margin, best code (deg)
     - Phase margin, code 0 (deg)
     - Phase margin, code 15 (deg)
     - Loop unity gain, best code (kHz)
     - Common-mode loop peak (dB)
     - Common-mode overshoot (%)
   * - tt, 3.3 V, 27 C
     - 5
     - +0.26
     - 80.7
     - 81.5
     - 73.1
     - 192
     - -34.7
     - 17.3
   * - ss, 3.0 V, 85 C
     - 8
     - -0.63
     - 79.5
     - 80.5
     - 75.8
     - 162
     - -34.6
     - 19.2
   * - ff, 3.6 V, -40 C
     - 2
     - +1.38
     - 83.6
     - 84.0
     - 70.5
     - 243
     - -34.1
     - 11.8
   * - sf, 3.3 V, 27 C
     - 4
     - -1.00
     - 80.5
     - 81.3
     - 70.4
     - 191
     - -34.0
     - 18.5
   * - fs, 3.3 V, 27 C
     - 7
     - +0.07
     - 80.8
     - 81.7
     - 75.7
     - 193
     - -35.2
     - 16.9

charge_gain (within 5 %) is met at the five corners of the specification, from -1.00 % at sf to +1.38 % at ff. Those corners use the kit's typical resistors and capacitors, and the gain misses at the kit's capacitor corners (see Charge gain at the kit's resistor and capacitor corners). phase_margin (at least 55 deg) is met at all three codes at every corner. Code 15 gives the lowest margins: 70.4 deg at sf, where the loop crosses at 217 kHz, and 70.5 deg at ff, where the loop crosses at 297 kHz. The loop unity gain at the best code is 162 kHz at ss, under the plan's floor of 200 kHz (ten times f0). That floor is a stretch row of the ``ota_ac`` bench, which misses it at ss and sf with ideal feedback too. The stretch row cm_overshoot (at most 20 %) is met at every corner, with 19.2 % at ss. In the same run the planted fault cf_trimmed, which shrinks both MIM capacitors to 2.63 x 2.63 um so that the loop sees about 19.4 fF, read +28.4 % to +30.0 % and failed charge_gain.

Charge gain at the kit's resistor and capacitor corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The charge gain rests on the MIM capacitors of chargeamp_fb, so it follows the kit's capacitor corner, which the sign-off does not run. The next table comes from the sign-off's own tt deck of the ``ac`` bench, run again with the kit's corner files in place of the typical ones, at commit ef3a28f. ``signoff sim signoff/chargeamp.toml ac --corner tt`` wrote the deck, the same as that of ``signoff run`` at this commit, into ``build/signoff/chargeamp.sim.ac/spec/ac/tt``. Each row changes only the deck's include lines, as the kit's own sections hh, ll, hl and lh of ``sky130.lib.spice`` do. For the row with both high, run in that folder:

.. code-block:: sh

   sed -e s/res_nom/res_high/ -e s/cap_nom/cap_high/ -e s/res_typical__cap_typical/res_high__cap_high/ run.sp > hh.sp
   SPICE_USERINIT_DIR=../../../spice ngspice -b hh.sp

The row ll writes low in place of high, and the rows hl and lh name the kit's files res_high__cap_low and res_low__cap_high in the same way. The kit has no section that moves only the resistors or only the capacitors, so those rows change only the file ``parameters_res_*.spice`` or ``parameters_cap_*.spice`` and keep the typical rescap files. The typical row reads +0.2617450 %, the same as the tt figure of the sign-off at this commit.

.. list-table::
   :header-rows: 1

   * - Resistors
     - Capacitors
     - Kit section
     - Best code
     - Charge gain error (%)
   * - typical
     - typical
     - tt
     - 5
     - +0.26
   * - high
     - high
     - hh
     - 5
     - -13.97
   * - low
     - low
     - ll
     - 5
     - +17.45
   * - high
     - low
     - hl
     - 4
     - +16.54
   * - low
     - high
     - lh
     - 6
     - -12.89
   * - typical
     - high
     - none
     - 5
     - -12.78
   * - typical
     - low
     - none
     - 4
     - +17.92
   * - high
     - typical
     - none
     - 4
     - +0.94
   * - low
     - typical
     - none
     - 6
     - +0.13

charge_gain (within 5 %) misses by more than twice its limit wherever the capacitors move, and the resistors alone move the gain by under 1 %. Only the ``ac`` bench at tt was run this way. The other benches, and the other four corners, were not run at the kit's resistor and capacitor corners. The crossing study (``study:crossings``) is to mend this or list it as a miss, and nothing in this release changes the design for it.

Noise of the block
~~~~~~~~~~~~~~~~~~

The next table comes from the ``noise`` bench of the same run. The totals and the pseudo-resistors' shares are referred to the sensor. The model's columns are the kit's ``.noise``, printed for comparison, and the total and Bmin replace the model's share of the pseudo-resistors with 4kT Re(Y11) (see Benches of the block). The NEF uses en and the block's current.

.. list-table::
   :header-rows: 1

   * - Corner
     - Best code
     - en (nV/rtHz)
     - Re(Y11) at 20 kHz, each half (1e-10 S)
     - Pseudo-resistors, 4kT Re(Y11) (nV/rtHz)
     - Pseudo-resistors, model (nV/rtHz)
     - Total, model (nV/rtHz)
     - Total (nV/rtHz)
     - Bmin (uT)
     - NEF
   * - tt, 3.3 V, 27 C
     - 5
     - 17.37
     - 8.02
     - 65.2
     - 46.2
     - 53.7
     - 70.7
     - 0.374
     - 3.09
   * - ss, 3.0 V, 85 C
     - 8
     - 20.21
     - 8.46
     - 72.2
     - 51.8
     - 60.5
     - 78.6
     - 0.416
     - 3.00
   * - ff, 3.6 V, -40 C
     - 2
     - 14.20
     - 6.85
     - 54.2
     - 37.5
     - 43.9
     - 58.9
     - 0.311
     - 3.28
   * - sf, 3.3 V, 27 C
     - 4
     - 17.38
     - 9.12
     - 68.8
     - 49.3
     - 56.2
     - 73.9
     - 0.391
     - 3.08
   * - fs, 3.3 V, 27 C
     - 7
     - 17.35
     - 8.46
     - 66.9
     - 47.6
     - 54.9
     - 72.3
     - 0.382
     - 3.09

The binding row feedback_noise (at most 30 nV/rtHz) is missed at every corner, with 54.2 nV/rtHz to 72.2 nV/rtHz, and stands in ``signoff/pending``. The stretch rows total_noise (at most 25 nV/rtHz) and bmin (at most 0.1 uT) are missed at every corner by about three times, and nef (at most 3.0) is met only at ss. The pseudo-resistors give most of the noise. At tt the OTA's part is about 27 nV/rtHz (the root of the difference of squares), en times about 1.6 for the input capacitance and wiring, and the pseudo-resistors give 65.2 nV/rtHz.

Part of this is set by the specification. Two pseudo-resistors of conductance G with the full thermal noise 4kTG, at the hp_window's 500 Hz (G = 2 pi 500 Hz x 25 fF), give sqrt(2 x 4kTG) / (2 pi f0 CM) = 21.4 nV/rtHz at 27 C, which leaves 12.9 nV/rtHz of the 25 nV/rtHz for the OTA. The stack of 16 devices gives about three times that floor. Its inner nets make it a distributed RC line, whose real admittance rises with frequency: at tt it is 8.02e-10 S at 20 kHz against 8.90e-11 S at 1 kHz (the search of commit d1ae447 at code 5), for each half. The kit's model gives the stack about half of 4kT Re(Y11) in power (46.2 nV/rtHz against 65.2 nV/rtHz at tt), as the Tool notes (section The kit's thermal noise at zero drain-source voltage) found for one stack, so a bench that took the share from ``.noise`` would read about 30 % low. A pseudo-resistor with less capacitance on its inner nets would lower the share, and the feedback path is to be redesigned for it.

tests/test_block_noise.py reruns the tt deck of the sign-off with vg held by an ideal source at the level that the tune path gave. It must read the same total noise within 1 %, so no switch of the tune path reaches the figure with the kit's negative noise. A second run with the source 20 mV higher must move the total by more than 5 %, which shows that the source took hold: on the deck of commit 97b20c4 the two runs read 55.93 nV/rtHz, as the sign-off did, and 50.37 nV/rtHz, with the model's share in the total as that commit took it. Both tests passed in the two-core run of ``.ci/run`` at commit d1ae447.

Offset
~~~~~~

The ``offset`` bench of the same run reads V(outp) - V(outn) in the 40 mismatch samples at tt, each at its own best code. The mean is -0.13 mV and the standard deviation 1.40 mV, so the row offset (3 sigma about the mean within 30 mV) reads -4.32 mV to +4.07 mV. The samples kept codes 4 to 7, most of them code 5. At DC the pseudo-resistors close the loop at unity gain, so the output offset is the OTA's input offset. The output common mode of the samples lies between -9.4 mV and +25.3 mV from vcm.

Area
~~~~

The block measures 66126 um2, over the 50000 um2 of the stretch row area. The OTA alone is 34451 um2. Most of the rest is empty space beside the tune cell, whose column sits to the right of chargeamp_fb above the channel.

Known limits
------------

- The hp bench's closed-loop corners cannot show one low half, because the injected current divides between both halves. The search refuses a code whose copy halves part by more than a factor of 2 instead (see Best code).
- The code search reads a copy of chargeamp_fb in the bench. Under mismatch the copy draws devices of its own, so the code of each offset sample is chosen on pseudo-resistors that differ from the block's. To bound this, the offset deck was run with the applied code fixed at 0 and at 15 for seeds 1 to 200 at tt, at commit 97b20c4. ``signoff sim signoff/chargeamp.toml offset --samples 200`` wrote the decks, and in each sample's folder ``sed 's/^let k = $search_best$/let k = 0/' run.sp > code0.sp`` and ``SPICE_USERINIT_DIR=../../../spice ngspice -b code0.sp`` ran code 0, and the same with 15 ran code 15. From code 0 to code 15 a sample's offset moved by 0.05 mV in the median, by at most 0.17 mV over seeds 1 to 40 (the sign-off's) and by at most 0.31 mV over all 200. Over seeds 1 to 40, 3 sigma about the mean reads -2.48 mV to +2.04 mV at code 0, -2.58 mV to +2.13 mV at code 15 and -2.56 mV to +2.12 mV at each sample's best code, so the choice of code moves the offset row by about 0.1 mV against its 30 mV. These runs replace an earlier figure, under 0.05 mV in two samples, whose run was not recorded. Only 97 of the 200 seeds moved by under 0.05 mV.
- The 40 samples are not the same draw at every commit. At commit ef3a28f the extraction lists the feedback MIM capacitors at another place among the devices, and the offset's standard deviation over the sign-off's 40 samples went from 0.78 mV (``signoff sim signoff/chargeamp.toml offset`` at commit 3e01cf2) to 1.40 mV (Offset), although no device of the OTA changed. The likely cause is that each sample draws the devices' mismatch in the order of the extracted netlist, and this was not traced further. ``signoff sim signoff/chargeamp.toml offset --samples 200`` at commit 97b20c4 ran seeds 1 to 200 at tt, each at its own best code, outside the sign-off. Its first 40 samples read the same as the sign-off's of that commit to the printed digit. The offset's standard deviation over the 200 seeds is 1.39 mV (1.49 mV over seeds 41 to 200), against 0.78 mV over seeds 1 to 40, and 3 sigma about the mean reads -4.03 mV to +4.31 mV, still far inside 30 mV. With the code fixed at 0 (the runs of the item above), the same seeds give 1.35 mV (1.45 mV over seeds 41 to 200).
- The ``startup`` bench still runs chargeamp_ota with two bench pseudo-resistors whose gate is a fixed source, not the whole block, and the move stands in ``signoff/pending`` as ``bench:startup_on_block``. One whole-block run was timed outside CI: the sign-off's hp deck at ss (commit 1dc4a5b) with its temperature set to -40 C and its sources replaced by the start-up bench's, each with its DC value for the search (3.0 V, vcm 1.3 V, rotor 2.8 V), then ``tran 1u 5.8m``, run by ngspice with the sign-off's start-up lines on one core. It took 234 s, 220 s of it in the code search, which kept code 1. The outputs read +2.2 mV after the step up and +1.9 mV and +2.0 mV after the step down. The search refused codes 14 and 15 there for vg off the ladder's half-step tolerance of that commit. Rows for the whole block at ss and sf with 3.0 V and -40 C, and the fault startup_clamp_removed on it, would add four such runs to the sign-off, an estimated 8 minutes on 2 cores against the 15 minutes that CI leaves, and were not added in this release. The earlier figures of this item, from a block bench of commit 0b2d74c whose command was not recorded, are withdrawn.
- The ``loop`` bench adds the top cell's wiring as fixed capacitors, which ``tests/test_loop_wiring.py`` holds to the extraction within 20 %.
- Only the ``loop`` bench resets the circuit before each code. The search does not reset between codes, because a reset costs about 0.6 s on the extracted block, which would double an hp run at ss. The search lines of the sign-off's hp deck at ss (commit 1dc4a5b) read the same to the printed digit with a reset before every code, but that was run at ss only. The other benches' analyses start from the search's last point, because a reset there landed one ff sample on a false point (Best code), so their figures at the chosen code are not shown to be independent of the codes before it. The check of a figure against the search's vg and outputs was tested on stand-ins, and the loop bench's guard against a latched point has no test of its own.
- The sign-off runs every corner with the kit's typical resistors and capacitors. At the kit's capacitor corners the charge gain misses its 5 % (Charge gain at the kit's resistor and capacitor corners). The hp corner was not run at the kit's resistor and capacitor corners, although the ladder's resistors and the feedback MIM capacitor set it.
- The pseudo-resistors set most of the block's noise (Noise of the block).
- The ``noise`` bench measures the block only at the five corners, so the row feedback_noise_mismatch reads no value in the 40 mismatch samples. It stands in ``signoff/pending`` with feedback_noise, which the 16-device stack misses at every corner.
