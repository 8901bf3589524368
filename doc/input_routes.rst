Input routes of the OTA
=======================

In ``chargeamp_ota`` the gate lines of the input pair are drawn alike. Each input runs on a metal-3 spine between vss shield spines (vss, inp, vss, inn, vss), over a metal-1 shield on vss that reaches the top edge under the inp and inn pins, so you can continue it in the top cell. The four gate bars of the pair have the same span, and each leaves on metal 2 over a strip of the metal-1 shield and passes under both input spines. inp and inn thus have the same metal area on every layer (18.28, 28.00 and 54.32 um2 on metal 1, 2 and 3), and the same twelve metal-2 lines cross both spines (four each of d1p and d1n, one each of outp, outn, ctail and cmi).

The table gives the wiring capacitance in fF from each input to every other net before the change (commit 836c65a) and after it (commit 7ac47ac). Each column was read from ``build/extracted/chargeamp_ota.spice``, which ``signoff extract signoff/chargeamp.toml chargeamp_ota`` wrote after ``make layout`` at that commit, and the table was printed by ``scripts/input_coupling.py BEFORE AFTER`` from the two files. The difference is inp minus inn. For d1p, d1n, outp and outn it takes inn to the mirror net (inp to d1p against inn to d1n), because d1p is the drain of inp's own devices.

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

Every difference is now under 0.04 fF, against 4.0 fF (pb and ctail) and 1.7 fF (tail) before. The inputs couple to each other by 1.07 fF, of which about 0.18 fF comes from the four places where a gate run passes under the other input's spine and most of the rest from the pair itself. The shields raise each input's wiring capacitance from 34 fF to 62 fF, most of it to vss. This does not change en (17.37 nV/rtHz at tt and 20.21 nV/rtHz at ss before and after, from ``signoff sim signoff/chargeamp.toml noise``), because the noise bench drives the inputs from ideal sources, but it lowers the loop unity gain of the ``ota_ac`` bench by about 1.8 % at every corner. At sf it falls from 202.7 kHz to 199.1 kHz, under the 200 kHz of the stretch row ``ota_loop_unity``, and at ss from 170.2 kHz to 167.2 kHz.
