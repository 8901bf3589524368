Design review of the charge amplifier
=====================================

The design review of the plan worked through three kinds of failure before any cell was drawn: ordinary operation, limits and mode changes, and budgets. A second review read the plan and the specification again and raised two more cases, building the OTA showed a third, a Monte Carlo draw beyond the sign-off's samples showed a fourth, and building the tune path showed three more, and the block's noise bench a ninth. A review of the block benches, their tests and the documents raised three more, and a review of the plan's repair of the code search four more (G1 to G4), which the cases S13 to S17 of the repair cover. A transient of the charge gain showed case S18, and a reading of the documents case S19. This page keeps one row for each finding: the failing case, its severity, what was changed, and the test or run that covers it. Where that test or run does not exist yet, the row names the entry of ``signoff/pending`` that holds it.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The input noise was taken from a source in series with the OTA pins in the closed loop, so it carried the noise gain of the OTA's own input capacitance and the pseudo-resistor noise, read 1.75 to 1.9 times the OTA noise, and fell when the pair was halved.
     - high
     - ``noise.en_nv`` is the gate-referred noise of the OTA alone, with its DC held by ideal inductors. The sensor-referred figure is ``noise.total_nv``, with ``noise.bmin_ut``.
     - The ``noise`` bench, judged at all five corners on the extracted OTA. ``tests/test_noise_bench.py`` runs the same deck on an ideal OTA with a 10 kOhm input resistor (reads sqrt(4kTR) within 5 %) and with 40 kOhm (reads double). The same bench measures ``noise.total_nv`` and ``noise.bmin_ut`` on the whole extracted block at every corner: 69.2 to 81.9 nV/rtHz and 0.366 to 0.433 uT in ``signoff run signoff/chargeamp.toml`` at commit 895d643, both over their stretch limits (cases S9 and S12). ``tests/test_noise_bench.py`` checks them on a block stand-in with a known output noise, and ``tests/test_block_noise.py`` repeats the tt run with vg held by an ideal source and reads the same total within 1 %.
   * - R2
     - The sensor injected Vbias d(dC)/dt into each side, so the gain read +100 % with an ideal OTA.
     - high
     - Each side gets Vbias d(dC/2)/dt.
     - The ``ac`` bench, judged as charge_gain at the five corners of the specification on the extracted block, with the kit's typical resistors and capacitors, in a 20 kHz transient (case S18). It read -1.00 % to +1.38 % in the sign-off run of ``.ci/run`` at commit ef3a28f. At the kit's capacitor corners the gain misses, with -12.78 % to -13.97 % when the capacitors are high and +16.54 % to +17.92 % when they are low, in the sign-off's tt ``ac`` deck of the same commit run again with the kit's corner files (The charge amplifier, section Charge gain at the kit's resistor and capacitor corners). The crossing study is to mend or list it (``study:crossings``). ``tests/test_ac_bench.py`` reads near 0 % on an ideal stand-in, near +100 % with the injection doubled and near -200 % with both signs swapped. The planted fault ``cf_trimmed`` reads +28.4 % to +30.0 % and fails charge_gain.
   * - R3
     - With one pseudo-resistor gate shorted, the mean corner of the two halves stayed inside 500 Hz to 2 kHz, so no row caught the fault.
     - high
     - The code search reads the admittance of each half on its own and needs both halves at 500 Hz. A current injected into one input of the fully differential loop divides between both halves, so the closed-loop corner of the ``hp`` bench cannot tell one low half by itself. With one half shorted, no code brings both halves to 500 Hz, the search keeps code 0, and the closed-loop corners fall far below the window.
     - The ``hp`` bench and the rows hp_corner, hp_window and tune_monotonic on the extracted block, and the planted fault ``pr_gate_shorted``, which fails hp_window at every corner with 7.2 Hz to 27.7 Hz (sign-off run at commit 0284192, figures in The charge amplifier, section Figures). ``tests/test_hp_bench.py`` runs the search and the bench on a stand-in with tabled conductances.
   * - R4
     - A fixed gate ladder put code 15 past the loop crossover and codes 0 to 3 on the simulator's gmin floor.
     - high
     - A replica of the pseudo-resistor sets the gate through a current-steered ladder. gmin is set in ``[spice] options``. Phase margin is judged at codes 0 and 15.
     - ``chargeamp_tune`` and the ``hp`` bench, which prints every code's corner at every corner of the specification. In the sign-off run at commit 0284192 every code's value lies between 119 Hz (code 0, fs) and 41.1 kHz (code 15, ff) (The charge amplifier, section Figures). The ``loop`` bench judges the phase margin at the best code and at codes 0 and 15: at least 69.8 deg (sf, code 15) in ``signoff run signoff/chargeamp.toml`` at commit 895d643.
   * - R5
     - The noise budget did not close at ss, 3.0 V and 85 C: the NMOS loads gave as much noise as the pair, and a 6 uA tail put the loop unity gain under 200 kHz.
     - high
     - Tail of 10 uA. The fixed NMOS loads are degenerated by about 0.27 V in high_po resistors, so that at ss, 3.0 V and 85 C the pair gives 69.7 % of the noise power and all loads with their resistors 29.9 % (schematic at commit caf2c4a, see the OTA report).
     - The ``noise`` bench at every corner, and the ``ota_ac`` bench, which prints the loop unity gain and phase margin with the plan's feedback at every corner (figures in the OTA report). The tables of ``skilta lut`` carry the thermal-noise factor GAMMA. In weak inversion (10 nA/um, L = 1 um) it is 0.33 to 0.34 for the pfet and 0.72 to 0.74 for the nfet over the five corners, where 8kT n^2 UT / I assumes n/2, 0.97 and 1.07 at tt (``make bench-lut`` at commits 632f15b and aa26f5f, figures in Device tables). This is the kit model's figure, well under shot noise, so a budget that takes it has less margin against shot noise than the model shows. The loads' gm/gds in those tables now comes from the drain terminal, which carries the nfet's current to the bulk as well: at 3.3 V it is up to 2.73 times the model's own gds at L = 4 um. A table is looked up only at its own lengths, and by gm/ID only on the conducting branch (Device tables, section Lookup).
   * - R6
     - Halving the input pair raises en by only 12 % to 15 % in weak inversion, so ``input_pair_halved`` cannot fail ``input_noise`` without weakening the design.
     - high
     - The design is not moved towards the limit. The sizer's own target becomes a goal that the fault fails, or the miss is listed with both figures.
     - The fault ``input_pair_halved`` is planted and caught. After the mend of case S4 the extracted OTA reads 20.21 nV/rtHz at ss, and 23.38 nV/rtHz at half width, so the fault no longer fails input_noise. The design's own target, 20.2 nV/rtHz at ss on the schematic plus 10 %, fixed before the fault was run, is the binding project row ``input_noise_target`` (22.2 nV/rtHz), which the fault fails (sign-off run at commit caf2c4a). It is a row and not a [[goal]], because signoff refuses a goal as a fault's catch ("'goals' is not a check that can catch a fault"). The sizer will write its own target (``skilta:size``).
   * - R7
     - CI on a 2-core machine took about 150 minutes with full tables and a 16-sweep code search.
     - medium
     - CI renders from the committed sizes and prints the core count and each stage's time. The code search uses one admittance point for each code.
     - ``scripts/test.sh`` prints each stage's time and ``nproc``. The code search of every block bench takes one admittance point for each code. CI builds one slice of the tables, pfet_g5v0d10v5 at L = 1 um at tt and ss, in two ngspice runs at once, 33 s on 2 cores (clean clone at commit 9713f94). ``make bench-lut`` built the full tables, two devices at three lengths and five corners, in 138 s on 8 cores at commit 632f15b. With gds taken from the drain terminal (the deck of commit dea450a) it builds them in 200.8 s on 8 cores at commit aa26f5f and in 761.4 s on 2 at commit e6a1672, against 1068.6 s and 1141.0 s for the same grid swept by one serial ngspice process for each table, 5.32 and 1.50 times as fast, under the goal of 6 on 8 cores (Device tables, section Run time). CI now also builds both devices at L = 1, 2 and 4 um at tt on a coarse drain axis for the tests of the lookup. With the package, the slice and its tests, a clean clone with an empty HOME ran ``.ci/run`` in 24 min 57 s on 2 cores at commit d1c22ef: 40 s to install ``build/venv``, 30 s for the slice, 1257 s in the sign-off and 162 s in pytest. With ``skilta derive`` and the ss table added, it ran in 26 min 1 s at commit 9713f94: 38 s for ``build/venv``, 33 s for the slice, 3 s for the two chains, 1356 s in the sign-off (988 s in the spec group, 367 s in the faults) and 122 s in pytest. A clean clone ran ``.ci/run`` with an empty HOME in 8 min 37 s restricted to 2 cores with taskset, 456 s of it in the sign-off, at commit 4c1218a. With the block's ac, loop, cmfb, offset and noise benches it took 47 min 44 s on 2 cores at commit b04fa02, 2725 s of it in the sign-off (1482 s in the spec group and 1241 s in the faults, where the noise bench of input_pair_halved at ff alone ran about 15 minutes). With the 40 mismatch samples of the ``hp`` bench added, a clean clone with an empty HOME took 24 min 33 s (1473 s) on 2 cores at commit d1ae447. Stack nodesets for the search's copy and the noise copy, and 400 Newton iterations before gmin stepping in place of 2000, brought it to 21 min 19 s (1279 s) at commit 701f980: 1158 s in the sign-off (828 s in the spec group, 329 s in the faults) and 109 s in pytest. ``scripts/signoff_times.py`` prints the sign-off's time per check, bench and fault after the sign-off stage. In that run the ``hp`` bench took 418 s of run time over its 45 runs, the ``offset`` bench 364 s over 40, and the noise bench of input_pair_halved 617 s over its five corners, 270 s of it at sf. With those slices, a clean clone with an empty HOME and no environment but PATH ran ``.ci/run`` in 41 min 47 s (2506 s) on 2 cores at commit 7bf9f50: 66 s for ``build/venv``, 103 s for both slices, 2079 s in the sign-off (1374 s in the spec group, 704 s in the faults) and 241 s in pytest. A 2-core ``make bench-lut`` ran on two other cores during its first 13 minutes. The sign-off's benches did not change from commit 701f980, and they ran slower on this machine: the noise bench of input_pair_halved took 1326 s over its five corners, 594 s of it at sf.
   * - R8
     - derive reproduced the thesis's 5.5 uA only for n from 1.38 to 1.52, and the bandwidth floor left out Cin. A later review of commit 1c0812e found that the only hand calculation ran on the thesis case, where k = 1, a = b and the swing equals Vbias, so a dropped k, a swapped swing, the loop ratio in place of the corner ratio and a width twice the true one all passed. The greatest Cf took BW where En and Bmin take pi/2 BW, so the block's Cf = 25 fF read inside a bound of 25.67 fF, the bandwidth floor left the 1 out of the noise gain, a NaN slope factor, a NaN gamma in a table or a garbled specification gave status 0 or a traceback, and the chain took the model's gamma with no view of shot noise.
     - low
     - The thesis case runs with n = 1.45 and Cpar = 0, printed. For SKY130 derive takes gm/ID and the thermal-noise factor from the tables and counts Cin in the noise gain and in the bandwidth floor. Every step takes the noise bandwidth pi/2 BW and the bandwidth floor the feedback factor Cf / (Cf + CM + Cpar + Cin1). derive refuses what is not finite or well formed with status 2, prints every input of every step, prints the tail and en at gamma = n/2 beside the model's, and ``make derive`` builds the one table it reads.
     - ``tests/test_derive.py``: the thesis case at n = 1.45 lands within 10 % (18.14 nV/rtHz and 5.476 uA), and at n = 1.8 misses 5.5 uA (8.44 uA). A second hand calculation with k = 2, a = 40, b = 7 and 20, a swing of 2 V and Vbias of 1.5 V checks every printed figure, W and the shot-noise tail included. Each of 21 patches applied to a copy of the package at commit 1eb734b, the five of the review among them, failed a test of that file (a probe, not a test of the project). On the SKY130 tables at ss and 85 C, with the drawn pair's density, the pair's Cin of 223.6 fF sets the tail for the noise at 12.36 uA, the bandwidth floor is 2.373 uA for each input device, Cf = 25 fF lies above the greatest Cf of 16.35 fF, and with gamma = n/2 no tail meets the budget, where the model's tail gives en = 19.52 nV/rtHz (``skilta derive`` at commit 1eb734b, The budget chain).

Cases of the second review, of the build and of later draws
-------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - At 3.0 V and -40 C the rotor-bias step lifts both inputs far enough to turn the PMOS pair off. The outputs rise to vdd, the pseudo-resistors pull the inputs after them, and the CMFB cannot recover because it acts on the first stage, which has no current. Every row is measured at the wanted operating point, so none saw it. The schematic showed the latch at all five process corners at 3.0 V and -40 C: both outputs stayed at 3.0 V.
     - high
     - A clamp pair (m7a and m7b, gate at vcm, source on the tail) takes the tail current into the first-stage outputs once the pair turns off. With its body on the tail it carried about 5 % of the tail current in normal operation, which raised en by about 4 % (case S4). Its body is now on vdd.
     - The ``startup`` bench and the project's row ``startup`` (outputs within 150 mV of vcm 2.8 ms after a supply ramp and a rotor-bias step), at all five corners and at -40 C and 85 C with 3.0 V and 3.6 V. The schematic without the clamp latches at four of the five corners at 3.0 V and -40 C: ``signoff sim signoff/chargeamp.toml startup --schematic --samples 0 --at vdd=3.0 --at temp=-40`` on a copy of commit 1dc4a5b with ``tests/faults/startup_clamp_removed.patch`` applied and the netlists rendered again read +1700 mV after both steps at tt, ss, ff and sf, and +2.8 mV (step up) and +2.5 mV (step down) at fs. The planted fault ``startup_clamp_removed`` takes the clamp out of schematic and layout, and the sign-off catches it: in ``signoff run signoff/chargeamp.toml`` at commit 97b20c4 the extracted cell read +1700 mV at ss and sf with 3.0 V and -40 C, and recovered to +2.7 mV to +3.1 mV at tt, ff and fs there. With the clamp, the extracted cell read +2.3 mV to +6.6 mV in all 20 cases (commit caf2c4a).
   * - S2
     - The crossing study was to run only the shortest bench, which shows supply current and common mode but none of the binding failures that the crossings can cause, such as no tune code in the window at ss and -40 C.
     - medium
     - At each crossing, every bench that feeds a binding row runs once, without the Monte Carlo repeats, and each figure is compared with its locked limit.
     - Not built yet (``study:crossings``). Rows that need no whole block run at the supply and temperature crossings already, as ``startup`` does.
   * - S3
     - Found while fixing S1: when the rotor bias steps back down, both inputs fall towards ground. At ff, 3.6 V and 85 C the schematic of the first sizing then settled with both outputs at 0 V, because the loads (4.5 uA fixed and a CMFB part of at most 1 uA) could not pull the first stage down against the input pair.
     - high
     - The loads were given more range than the tail can fill. Since case S4 the fixed part is 3.5 uA, the proportional CMFB part reaches 1 uA and the integral part m8 more than 2 uA on each side.
     - The ``startup`` bench steps the rotor bias back down and the project's row ``stepdown`` (outputs within 500 mV of vcm 2.8 ms later) judges it at the same 20 conditions. The extracted cell read -172 mV to +25 mV at commit cfcfbcb, the lowest at ff, 3.6 V and 85 C, and -15.6 mV to +20.0 mV at commit caf2c4a.
   * - S4
     - ``signoff sim signoff/chargeamp.toml noise --samples 300`` at commit e499c08, outside the sign-off's 40 samples, put 1 sample at tt and 2 at ss over 25 nV/rtHz. en followed the output common mode, because the input common mode follows it and the clamp, with its gate at vcm, took 9 % to 12 % of the tail at 50 mV above vcm. The low CMFB gain let mismatch move the common mode by 33 mV rms, mostly through the bias diode mb3 against the tail.
     - high
     - The clamp's body moves to vdd, where body effect holds it under 1 % of the tail over the output_cm range. The CMFB gains an integral path (copies of its pair currents integrated on cmi, driving m8), which nulls the common-mode error at DC. Before it was drawn, the new clamp was simulated in the start-up cases of S1 and S3 at harder conditions. It recovered everywhere inside the specification and costs about 50 mV of supply margin below 3.0 V at -40 C.
     - The project's rows ``input_noise_cm`` (en at 50 mV below and above, every corner), ``input_noise_mismatch`` (40 samples) and the stretch row ``output_cm_mismatch`` (3 sigma within 50 mV), all met at commit caf2c4a. The 300-sample draws read no sample over 24 nV/rtHz and 7 mV rms of common mode at tt and ss (OTA report). A fault that moves the clamp's body back to the tail is not planted, because no row catches it: en reads 22.25 nV/rtHz at ss with it. The start-up cases, run again on the final design, found three transients of 28 us to 219 us that the rows do not judge (OTA report, Start-up).
   * - S5
     - Found while fixing S4: a 50 mV step on vcm overshot by 29 % to 34 % on the extracted cell, against 9 % to 11 % on its schematic and the 20 % of cm_overshoot. Wiring on cms divided the sense capacitors at high frequency, so the output first jumped past the step.
     - medium
     - Sense capacitors of 14 x 14 um, the sense spine between the two output spines, and a slower integral path.
     - The ``cmstep`` bench and the stretch row ``ota_cm_overshoot``, 11.0 % to 17.3 % at commit caf2c4a. The block's own ``cmfb`` bench, with the drawn feedback and the tune path, reads 11.8 % to 19.1 % for the stretch row cm_overshoot in the sign-off run of ``.ci/run`` at commit b04fa02.
   * - S6
     - Found while building the tune path: the code search first read its copy of chargeamp_fb with every terminal at vcm, while the block's inputs and outputs sat about 4 mV above vcm. The pseudo-resistors' conductance follows their source voltage, so the block's own halves conducted about 10 % more than the copy, and under mismatch, with the output common mode some millivolts off, the error would grow.
     - medium
     - The copy's terminals follow the block's own DC levels of inp, inn, outp and outn.
     - The ``hp`` bench on the extracted block (The charge amplifier, section Figures). ``tests/test_best_code.py`` gives the tabled stand-in a conductance that grows by exp(10/V x (v(inp) - 1.3 V)) and holds the block's levels 30 mV above and below 1.3 V. The search must read the block's own conductance within 0.5 %, and the same search with the fix undone by a deliberate test bug (``tests/cases/search_at_vcm.patch``) reads the table's value instead, 26 % off.
   * - S7
     - Found while building the tune path: the 16-device pseudo-resistor stack behaves as a distributed RC line at 20 kHz. With the first 3.4 x 3.4 um MIM capacitor the feedback capacitance seen at 20 kHz was 29.1 fF on the schematic at tt, the charge gain 14 % low, and the closed-loop corner 11 % under the search's Re(Y) / (2 pi Cf), so a code just over 500 Hz on the search fell under 500 Hz in the loop.
     - high
     - The MIM capacitor was made smaller, and is now sized on the transient charge gain (case S18). The replica is 57 fingers wide, so that the code under each corner's chosen code read at least 2.8 % under 500 Hz on the search of commit 895d643.
     - The ``hp`` bench at every corner, where the closed-loop corner lies within 3.6 % of the search's copy value. ``tests/test_tune_figures.py`` holds the closed-loop corner to the search's value within 20 % at tt. The ``ac`` bench judges the charge gain (case R2).
   * - S8
     - Found while building the tune path: the block's operating point failed to converge at some codes (ss, codes 1 and 2), and ngspice's transient fallback ended in a latched state, which the search read as a corner of 4.8 MHz.
     - high
     - The search starts every operating point from nodesets on the inputs, outputs and the OTA's inner nodes, and refuses any code whose operating point puts more than 0.2 V across the pseudo-resistors, so such a run prints no code_steps_wrong and tune_monotonic fails. A first limit of 20 mV also refused the true DC solution of the planted fault pr_gate_shorted, where about 30 mV of leakage falls across the cut-off half.
     - The DC guard cases of ``tests/test_hp_bench.py``, ``tests/test_offset_bench.py`` and ``tests/test_noise_bench.py`` (0.19 V accepted, 0.21 V refused), and case S10.
   * - S9
     - Found by the block's noise bench: the pseudo-resistors give 65.2 nV/rtHz to 75.2 nV/rtHz of the block's 69.2 nV/rtHz to 81.9 nV/rtHz, referred to the sensor and taken from 4kT Re(Y11) (case S12), in ``signoff run signoff/chargeamp.toml`` at commit 895d643. The binding row feedback_noise (30 nV/rtHz) is missed at every corner, and total_noise and bmin miss their stretch limits by about three times. Two halves at the hp_window's 500 Hz give 21.4 nV/rtHz even as ideal conductances, and the 16-device stack's real admittance at 20 kHz is about nine times that at 1 kHz (8.02e-10 S against 8.90e-11 S at tt). The kit's model gives the stack about half of that noise power (46.4 nV/rtHz to 53.9 nV/rtHz).
     - high
     - None in this release. A pseudo-resistor with less capacitance on its inner nets is not tried here. feedback_noise and feedback_noise_mismatch stand in ``signoff/pending``.
     - The ``noise`` bench at every corner (The charge amplifier, section Noise of the block).
   * - S10
     - Found by a review of the block benches at commit e5569a6: the ``op`` and ``ac`` benches printed their figures although the search had refused every code for want of a DC solution. On the tabled stand-in with 0.5 V or 1.5 V held across the pseudo-resistors, the ``op`` bench still printed 10.5 uA, so a latched block that draws under 15 uA would have passed supply_current.
     - high
     - The search never keeps a refused code, and when it refuses every code it ends the run, so no bench prints a figure after it. A latched block with both outputs at a rail can pass the search's guard, so the ``op`` and ``offset`` benches also print nothing when the outputs' common mode sits more than 200 mV from vcm.
     - ``tests/test_best_code.py`` runs all seven block benches on the stand-in with 0.5 V and 1.5 V across the pseudo-resistors, and requires the refusal and no figure after it. ``tests/test_op_bench.py`` holds the common-mode guard at 190 mV (judged) and 210 mV (refused) each way.
   * - S11
     - Found by the same review: the ``ac`` bench's signal sources were live during the code search, and the search's copy followed the block's nodes through controlled sources that pass AC as well as DC. At tt its search read 407.786 Hz and 408.198 Hz where every other bench read 407.955 Hz for both halves, and on the tabled stand-in the ``ac`` bench kept code 5 where the ``hp`` bench kept code 4.
     - medium
     - Independent sources hold the copy's terminals and gate. After each operating point the search sets them to the block's DC levels, so no signal of a bench reaches the copy.
     - ``tests/test_best_code.py`` runs the search of the ``ac``, ``noise``, ``loop``, ``cmfb``, ``offset`` and ``op`` benches on one stand-in and requires the same search lines as the ``hp`` bench, to the printed digit, and the same code.
   * - S12
     - Found by the same review: the kit's model gives a pseudo-resistor at zero drain-source voltage too little thermal noise (below 1 nS it falls as the square of the conductance), so ``noise.en_fb_nv``, ``noise.total_nv`` and ``noise.bmin_ut`` rested on a figure that is wrong by up to a factor of two in power, and a shorter element would have looked quieter than it is.
     - high
     - The pseudo-resistors' share is 4kT Re(Y11) at 20 kHz of each half of the noise copy, weighted by the block's own transfer. total_nv and bmin_ut replace the model's share with it. nef uses the OTA's en, which holds no share of the pseudo-resistors.
     - ``tests/test_noise_bench.py`` runs the same arithmetic on stand-ins whose halves are 12.73 GOhm resistors, where it reads 21.40 nV/rtHz against 21.40 nV/rtHz by the test's own calculation, and 16-section RC ladders, where 4kT Re(Y11) and ``.noise`` agree within 0.01 % and Re(Y11) agrees with the ladder's admittance worked out in the test. The block's figures are in case S9.
   * - S13
     - Found by a review of main at commit 1c0812e: the search's figure is not the block's corner. At ss without mismatch the copy of chargeamp_fb read 592.4 Hz for both halves at code 8, the chosen code, where the block's halves read 664.7 Hz and 644.9 Hz. In samples 60, 125 and 238 at ss the copy read both halves at 500 Hz to 512 Hz at code 7 while one side of the block read 476.6 Hz to 487.6 Hz. The copy reads the real part of the admittance at one frequency over a nominal 25 fF, and the block's corner is the 3 dB point of the whole admittance of a distributed line: the copy's complex admittance over 100 Hz to 30 kHz gives 656.4 Hz at ss, code 8. Under mismatch each single-ended output also carries the output common mode: in sample 60 at code 7, outn read 662 Hz whichever input was driven and outp 476 Hz to 481 Hz, with the common mode 6 % of the differential output below 1 kHz (probes on the sign-off's deck of that sample).
     - high
     - The search decides the window on the block's own response: at each code it reads both sides at 500 Hz against 20 kHz, as the hp bench defines a corner, and keeps the lowest code whose response on both sides is down to 1/sqrt(2) there. The copy's halves stay for the count of tune_monotonic and to refuse a code whose halves part by more than a factor of 2, which the block's response cannot see (case G1).
     - The nominal hp runs at every corner, where the search's first-order estimate lies 0.2 % to 2.4 % under the block's corner at the chosen code (The charge amplifier, section Best code), and the 300-sample draws ``signoff sim signoff/chargeamp.toml hp --corner ss --samples 300`` (and ``--corner ff``) at commit 3de4a0d: every half of every sample lies between 500.46 Hz and 1137.6 Hz at ss and between 502.22 Hz and 926.79 Hz at ff, where one ss sample (119, code 3) and two ff samples (codes 6 and 7) had a false point refused. ``tests/test_hp_bench.py`` and ``tests/test_best_code.py`` run the search on the tabled stand-in, whose block reads near the mean of its halves.
   * - S14
     - Found by the same review: in sample 119 at ss, code 3 converged with vg at -1.079 V and -2.38 mA in the vss source against +12.8 uA at codes 2 and 4, a point that no source of the bench can reach. The copy read 320 kHz, the search kept code 3, and the block read 14541 Hz. The drop guard does not see a false vg.
     - high
     - The search refuses a code with a node more than 50 mV beyond the rails, a code whose two analyses solved vg more than 1 mV apart, a code whose supply currents do not agree with at least eight other codes, and a code whose vg lies more than two steps off the ladder's equal steps (case G3). Each figure's analysis reads its own vg and outputs, and a figure that lies more than 1 mV in all from the search's point is not printed (case G4).
     - Sample 119 at ss refuses code 3 on all three counts and keeps code 7, 704.5 Hz and 533.0 Hz (probe on the sign-off's deck of that sample at commit 8dbbd60). ``tests/test_best_code.py``: a false vg, vg two steps off, a supply current past its neighbours and an analysis that moves vg, each just inside and just past its limit, and five benches that print no figure off the search's point.
   * - S15
     - Found by the same review: the loop margin at sf, code 15 read 70.22 deg (210 kHz) when that code ran alone and 69.82 deg (200 kHz) after the sweep over the other codes, because each analysis started from the previous solution. vg was the same in both, 0.276153 V.
     - medium
     - The ``loop`` bench resets the circuit before each of its codes. A reset after the search, for every bench, was tried at commit 1dc4a5b and dropped: in sample 230 of the ff draw the hp sweeps then solved a point with every signal node near 0.2 mV at the search's vg and read 14142 Hz. The other benches start from the search's last point, and each figure is judged against the search's vg and outputs.
     - ``signoff sim signoff/chargeamp.toml loop --corner sf`` at commit 1dc4a5b reads 70.216 deg at 210.28 kHz for code 15 after the sweep, and its deck edited to search and measure code 15 alone, and to run every code in reverse order, reads the same to ten digits (The charge amplifier, section Best code). The other benches' figures are not shown to be independent of the codes before them (The charge amplifier, section Known limits).
   * - S16
     - Found by the same review: the startup and stepdown rows are judged on chargeamp_ota with bench pseudo-resistors, and one whole-block run at 3.0 V and -40 C took 770 s to 840 s (case G2).
     - high
     - Not built in this release. The whole block's start-up stays in ``signoff/pending`` as ``bench:startup_on_block``.
     - One whole-block run, timed outside CI (The charge amplifier, section Known limits).
   * - S17
     - Found by the same review: three claims named no run, the ``ota_ac`` unity gain before and after the shield redraw, the schematic latch of case S1 "at every corner", and the start-up runs of commit 0b2d74c.
     - low
     - Each claim now names its command and commit, or is gone. The latch holds at four of the five corners (case S1).
     - The runs named in case S1 and in The charge amplifier, sections Layout and Known limits.
   * - S18
     - The AC gain at the pseudo-resistors' microvolt DC point read about 4 % low, and a 20 kHz transient missed 5 % at ss, ff and sf.
     - medium
     - The ``ac`` bench runs a transient, with the MIM at 3.05 um.
     - Case R2.
   * - S19
     - The documents implied that one code holds the corner over temperature and supply, and that the block works once its outputs settle.
     - medium
     - Both now say the code is chosen again and the inputs settle late.
     - Not built (``study:crossings``, ``bench:startup_on_block``).

Findings of the review of the repair plan
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - With CM far above Cf, a current into one input reads near the mean of both halves, so a search on the block's response alone kept a code inside the window with pr_gate_shorted applied.
     - high
     - A code whose two copy halves differ by more than a factor of 2 is refused.
     - ``tests/test_hp_bench.py`` runs the hp bench on the schematic of pr_gate_shorted at tt and requires every code refused for parted halves. ``tests/test_best_code.py`` refuses a stand-in whose half n conducts a thousandth of half p, keeps halves 1.3 times apart either way, and puts one code at 1.99 and 2.01 times either way. The sign-off's fault run catches pr_gate_shorted on hp_window.
   * - G2
     - One whole-block start-up run at 3.0 V and -40 C took 770 s to 840 s, so the rows' conditions and the fault would need about 135 minutes on 2 cores.
     - high
     - Not built. ``bench:startup_on_block`` stays pending.
     - One whole-block run at ss, 3.0 V and -40 C, timed on one core (The charge amplifier, section Known limits).
   * - G3
     - vg of the block and of a copy of chargeamp_tune differ under mismatch by 5.4 mV to 30.7 mV (one standard deviation), against a code step of 18 mV, so a copy cannot judge the block's vg.
     - medium
     - The block's vg is judged against its own ladder: no current flows below the selected tap, so the block's vg at each code must lie within two steps of the line that most of its codes agree on. Half a step refused code 15 in 23 of the 300 ff samples, where the top taps close up. The tap nets themselves are not read, because a layout fault's extraction names only the top cell's labelled nets. The supply currents must agree with most codes.
     - The 40 tt samples of the sign-off's hp bench refuse no code (sign-off run at commit 8dbbd60). ``tests/test_best_code.py`` refuses a stand-in vg 0.201 V off the line of its 0.1 V steps and keeps one 0.199 V off, either way.
   * - G4
     - Each AC analysis solves its own operating point, so a guard on an ``op`` leaves the figures' own points unchecked.
     - medium
     - The search has no separate ``op``: its first analysis gives the levels, and its second must solve vg within 1 mV of the first. Every analysis that makes a figure reads its own vg and outputs through sources of DC 0 and AC 1, and its figure is dropped when they lie more than 1 mV in all from the search's point.
     - ``tests/test_best_code.py`` applies a deliberate test bug that raises vcm by 1 mV between the search's two analyses (``tests/cases/search_moves_vg.patch``): with vg following vcm by 1.1 every code is refused, and by 0.9 none. A second (``tests/cases/search_leaves_vcm_moved.patch``) leaves vcm 2 mV high after the search, and the ``op``, ``offset``, ``ac``, ``noise`` and ``hp`` benches then print no figure, also with vg held. A third (``tests/cases/search_leaves_vdd_moved.patch``) moves only vg, and ``op`` and ``hp`` are held at 0.9 mV (printed) and 1.1 mV (dropped).
