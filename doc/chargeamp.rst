The charge amplifier
====================

``chargeamp`` is the first stage of the magnetometer readout: a fully differential charge amplifier whose feedback capacitors Cf turn the sensor's capacitance change into a voltage, and whose PMOS pseudo-resistors set the DC level of the inputs and a high-pass corner between 500 Hz and 2 kHz. It contains three cells, each drawn on its own and placed in the top cell:

.. list-table::
   :header-rows: 1

   * - Cell
     - Contents
   * - chargeamp_ota
     - The two-stage OTA with its CMFB and bias (see the OTA report)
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
     - Common-mode reference, 1.3 V. It sinks the replica current of the tune path and feeds the CMFB sense bias, about 0.26 uA in all.
   * - ibias
     - input
     - Bias current, 0.5 uA sunk by the block
   * - code[3:0]
     - input
     - Pseudo-resistor tune code, static levels at vss or vdd. A higher code gives a higher corner.

Tune path
---------

The pseudo-resistors need a source-gate voltage of about 0.54 V at ff and -40 C and about 0.78 V at ss and 85 C to give the same conductance, so a fixed gate voltage cannot hold the corner. ``chargeamp_tune`` makes the gate voltage track the device instead:

1. A PMOS copy from pb (the OTA's PMOS bias line), two 0.42/20 devices in series, gives about 10 nA. An NMOS mirror turns it into the sink current at the root of the switch tree.
2. The replica, a diode-connected PMOS from vcm with its body on vcm, carries that current. Its gate and drain are the top tap (tap0) of the ladder.
3. Fifteen res_xhigh_po resistors of 220 um hang below the replica and carry the same current, about 18 mV for each segment at tt.
4. A tree of 30 NMOS switches, four levels deep, connects tap k to the sink for code k. No current flows below the selected tap, so the far end of the ladder (tap15) sits at the selected tap's voltage.
5. A 140 um res_xhigh_po resistor and a 20 x 20 um MIM capacitor to vcm filter tap15 onto vg, the gate line of all 32 pseudo-resistor devices.

The pseudo-resistor conductance at a source-drain voltage near zero is its saturation current divided by UT, so each code step multiplies it by exp(step / (n UT)). With n of about 1.95 for the 0.42/20 device near the window, the 18 mV step gives a factor of about 1.43. The switches carry only the replica current and sit between the ladder and the sink, so their noise does not reach the gate line except through the ladder and the filter.

The replica is 55 fingers of 20/2, far wider than the pseudo-resistor, because the conductance at code 0 is about the replica current times the ratio of the devices' W/L, divided by UT. The replica uses L = 2 um rather than the pseudo-resistor's 20 um, so that it stays small. Its threshold then differs from the pseudo-resistor's, and the equation above underestimates the conductance at code 0 by about 18 times. Among the replica lengths tried (1, 2, 4 and 8 um), L = 2 um gave the smallest spread of that conductance over the five corners, about 2.1 times against 5.8 times at 1 um.

Feedback capacitance
--------------------

A stack of 16 devices of 0.42/20 um behaves as a distributed RC line at 20 kHz: the inner nets' capacitance to the n-well, which is the output, lets part of the output's signal through the lower part of the stack. At code 5 and tt the stack adds about 3 fF to the feedback capacitance at 20 kHz, and its real admittance at 20 kHz is about three times that at 1 kHz. The MIM capacitor is therefore 3.15 x 3.15 um (21.8 fF), so that the feedback capacitance seen at 20 kHz is near the nominal 25 fF.

Best code
---------

Every bench of the block includes ``benches/chargeamp/best_code.inc``, which finds the code before the bench measures:

1. For each code it computes the block's operating point, then runs one AC point at 1 kHz on a copy of chargeamp_fb whose gate line follows the block's own vg, and whose four terminals sit at the block's own DC levels of inp, inn, outp and outn.
2. It takes Re(Y) / (2 pi 25 fF) of each half, half p from outn to inp and half n from outp to inn.
3. It keeps the lowest code at which both halves reach 500 Hz. If no code does, it keeps the code whose lower half is highest. A later code replaces the kept one only when its lower half is more than 1 % higher, so that equal values keep the lower code.
4. It counts, for each half, the codes whose value is not above that of the code below.
5. It prints ``best_code`` and applies it.

The copy sits at the block's DC levels rather than at vcm, because the pseudo-resistors' conductance follows their source voltage: the output common mode of the block sits 4.5 mV above vcm at tt on the schematic, which raises the conductance by about 10 %. The search refuses a code whose operating point puts more than 20 mV across the pseudo-resistors, because no DC current flows through them at a true DC solution. Such a run prints no ``code_steps_wrong``, so the row tune_monotonic fails rather than passes.

The hp bench injects the sensor's signal current (proportional to frequency) into one input at a time and reads the opposite output. In a fully differential loop a current into one input divides between both feedback halves, so each closed-loop corner depends on both halves. The search is what judges each half on its own: with one half's gate tied to its source, no code brings both halves to 500 Hz, the search keeps code 0, and both closed-loop corners fall far below 500 Hz.

Layout
------

.. Filled from the sign-off run.

Figures
-------

.. Filled from the sign-off run.
