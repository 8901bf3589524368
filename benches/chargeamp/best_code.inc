* Best tune code search, included by every bench of the block
* The bench names its block xdut, feeds it from sources vdd and vss, and wires its code pins to code3..code0.

* Drive each code pin at vss or vdd
ecode0 code0 vss vdd vss 0
ecode1 code1 vss vdd vss 0
ecode2 code2 vss vdd vss 0
ecode3 code3 vss vdd vss 0

* Inject the sensor's signal current into one input at a time
* The current is the derivative of a test voltage on 1 fF, copied into the input so that nothing loads it.
* Both copies have no gain outside the search and the hp bench's sweeps.
vsearch_sig search_sig 0 dc 0 ac 1
csearch_sig search_sig search_return 1f
vsearch_return search_return 0 0
fsearch_p 0 inp vsearch_return 0
fsearch_n 0 inn vsearch_return 0

* Read the DC levels of each analysis's own operating point
* A source that multiplies a level by a source of DC 0 and AC 1 has that level as its AC value.
vsearch_unit search_unit 0 dc 0 ac 1
bsearch_vg search_vg 0 v = v(xdut.vg) * v(search_unit)
bsearch_idd search_idd 0 v = i(vdd) * v(search_unit)
bsearch_iss search_iss 0 v = i(vss) * v(search_unit)
bsearch_vdd search_level_vdd 0 v = v(vdd) * v(search_unit)
bsearch_vss search_level_vss 0 v = v(vss) * v(search_unit)
bsearch_inp search_level_inp 0 v = v(inp) * v(search_unit)
bsearch_inn search_level_inn 0 v = v(inn) * v(search_unit)
bsearch_outp search_level_outp 0 v = v(outp) * v(search_unit)
bsearch_outn search_level_outn 0 v = v(outn) * v(search_unit)

* Copy the feedback path, its gates on the block's own tune output
* Sources hold each copy terminal at the block's own DC level, set after each operating point, so
* that no signal of the bench reaches the copy. The outputs carry the test signal.
* The pseudo-resistors' conductance follows their terminal levels, so vcm would not do.
xsearch_fb search_inp search_inn search_outp search_outn search_gate vss chargeamp_fb
vsearch_inp search_inp vss 1.3
vsearch_inn search_inn vss 1.3
vsearch_outp search_outp vss dc 1.3 ac 1
vsearch_outn search_outn vss dc 1.3 ac 1
vsearch_gate search_gate vss 0.6

* Start every operating point near the block's own
* Without the OTA's inner nodes Newton fails at some codes, and the transient fallback ends latched.
* The first set names them as in the schematic, the second as in the extracted netlist; ngspice ignores the absent set.
.nodeset v(inp)=1.3 v(inn)=1.3 v(outp)=1.3 v(outn)=1.3
.nodeset v(xdut.xota.d1p)=0.75 v(xdut.xota.d1n)=0.75 v(xdut.xota.tail)=2.25
.nodeset v(xdut.xota.cmi)=1.5 v(xdut.xota.cms)=1.3 v(xdut.xota.cmc)=1.0 v(xdut.xota.cmr)=1.0
.nodeset v(xdut.xota_d1p)=0.75 v(xdut.xota_d1n)=0.75 v(xdut.xota_tail)=2.25
.nodeset v(xdut.xota_cmi)=1.5 v(xdut.xota_cms)=1.3 v(xdut.xota_cmc)=1.0 v(xdut.xota_cmr)=1.0

* Start the copy's stack nodes at its terminals' level
* From 0 V a mismatch sample's operating point took 57 Newton iterations at tt, against 23 from here.
.nodeset v(xsearch_fb.prp_1)=1.3 v(xsearch_fb.prp_2)=1.3 v(xsearch_fb.prp_3)=1.3 v(xsearch_fb.prp_4)=1.3 v(xsearch_fb.prp_5)=1.3
.nodeset v(xsearch_fb.prp_6)=1.3 v(xsearch_fb.prp_7)=1.3 v(xsearch_fb.prp_8)=1.3 v(xsearch_fb.prp_9)=1.3 v(xsearch_fb.prp_10)=1.3
.nodeset v(xsearch_fb.prp_11)=1.3 v(xsearch_fb.prp_12)=1.3 v(xsearch_fb.prp_13)=1.3 v(xsearch_fb.prp_14)=1.3 v(xsearch_fb.prp_15)=1.3
.nodeset v(xsearch_fb.prn_1)=1.3 v(xsearch_fb.prn_2)=1.3 v(xsearch_fb.prn_3)=1.3 v(xsearch_fb.prn_4)=1.3 v(xsearch_fb.prn_5)=1.3
.nodeset v(xsearch_fb.prn_6)=1.3 v(xsearch_fb.prn_7)=1.3 v(xsearch_fb.prn_8)=1.3 v(xsearch_fb.prn_9)=1.3 v(xsearch_fb.prn_10)=1.3
.nodeset v(xsearch_fb.prn_11)=1.3 v(xsearch_fb.prn_12)=1.3 v(xsearch_fb.prn_13)=1.3 v(xsearch_fb.prn_14)=1.3 v(xsearch_fb.prn_15)=1.3

* Give Newton 400 iterations before gmin stepping
* Points that converged directly took at most 57 in the runs timed here. Some points at ff or at
* code 15 need gmin stepping anyway, and 2000 iterations only delayed it, by about half of their time.
.option itl1=400

.control
* Keep each code's figures and levels where every later plot can read them
* A bench may have run analyses before the search, so the vectors go into the const plot.
setplot const
let search_copy_p = vector(16)
let search_copy_n = vector(16)
let search_block_p = vector(16)
let search_block_n = vector(16)
let search_low_p = vector(16)
let search_low_n = vector(16)
let search_gates = vector(16)
let search_vdd_currents = vector(16)
let search_vss_currents = vector(16)
let search_outp_levels = vector(16)
let search_outn_levels = vector(16)
let search_refused = vector(16)*0
set search_bad = 0

* Keep only the vectors that the search reads, so that no analysis of the search writes every node of the extracted block
save outn outp search_vg search_idd search_iss search_level_vdd search_level_vss search_level_inp search_level_inn
save search_level_outp search_level_outn vsearch_inp#branch vsearch_inn#branch

foreach search_code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let k = $search_code
  alter ecode0 gain = k - 2*floor(k/2)
  alter ecode1 gain = floor(k/2) - 2*floor(k/4)
  alter ecode2 gain = floor(k/4) - 2*floor(k/8)
  alter ecode3 gain = floor(k/8)

  * Read the block's response into inp at outn at 500 Hz and 20 kHz, points 0 and 2, and its levels
  * The analysis solves the code's operating point, and its levels hold the copy in the next one.
  alter fsearch_p gain = 1
  ac lin 3 500 20k
  alter fsearch_p gain = 0
  let search_low_p[k] = abs(v(outn)[0])/abs(v(outn)[2])
  let gate = mean(real(v(search_vg)))
  let search_gates[k] = gate
  let search_vdd_currents[k] = mean(real(v(search_idd)))
  let search_vss_currents[k] = mean(real(v(search_iss)))
  let rail = mean(real(v(search_level_vdd)))
  let ground = mean(real(v(search_level_vss)))
  let level_inp = mean(real(v(search_level_inp)))
  let level_inn = mean(real(v(search_level_inn)))
  let level_outp = mean(real(v(search_level_outp)))
  let level_outn = mean(real(v(search_level_outn)))
  let search_outp_levels[k] = level_outp
  let search_outn_levels[k] = level_outn
  let drop = abs(level_inp - level_outn) + abs(level_inn - level_outp)
  set search_gate = "$&gate"
  set search_drop = "$&drop"

  * Refuse a code with a node beyond the rails
  set search_outside = 0
  foreach search_level $&gate $&level_inp $&level_inn $&level_outp $&level_outn
    if $search_level < ground - 0.05 | $search_level > rail + 0.05
      set search_outside = 1
    end
  end

  * Hold the copy at the block's levels
  let level = level_inp - ground
  alter vsearch_inp dc = level
  let level = level_inn - ground
  alter vsearch_inn dc = level
  let level = level_outp - ground
  alter vsearch_outp dc = level
  let level = level_outn - ground
  alter vsearch_outn dc = level
  let level = gate - ground
  alter vsearch_gate dc = level

  * Read each half of the copy at 500 Hz, and the block's response into inn at outp
  alter fsearch_n gain = 1
  ac lin 3 500 20k
  alter fsearch_n gain = 0
  let search_copy_p[k] = real(i(vsearch_inp)[0])/(2*pi*25e-15)
  let search_copy_n[k] = real(i(vsearch_inn)[0])/(2*pi*25e-15)
  let search_low_n[k] = abs(v(outp)[0])/abs(v(outp)[2])
  let moved = abs(mean(real(v(search_vg))) - $search_gate)

  * Give each side's corner as that of a first-order high-pass with the same response at 500 Hz
  * The estimate is exact where the corner is 500 Hz, the window's edge that decides the code.
  let search_block_p[k] = 500*sqrt(abs(1/search_low_p[k]^2 - 1))
  let search_block_n[k] = 500*sqrt(abs(1/search_low_n[k]^2 - 1))
  let copy_p = search_copy_p[k]
  let copy_n = search_copy_n[k]
  let block_p = search_block_p[k]
  let block_n = search_block_n[k]
  echo "search: code $search_code half p $&copy_p Hz half n $&copy_n Hz gate $search_gate V"
  echo "search: code $search_code block p $&block_p Hz block n $&block_n Hz"

  * Refuse a point that is not a DC solution
  * Only leakage flows through the pseudo-resistors, a few millivolts' worth, or about 30 mV with one half cut off.
  if $search_drop > 0.2
    echo "search: code $search_code is no DC solution, the pseudo-resistors carry $search_drop V"
    let search_refused[k] = 1
  end

  * Refuse a code whose two analyses solved different operating points
  if moved > 1e-3
    echo "search: code $search_code moved its operating point between its analyses, vg by $&moved V"
    let search_refused[k] = 1
  end

  * Refuse a code with a node beyond the rails
  if $search_outside > 0
    echo "search: code $search_code has a node beyond the rails, vg $search_gate V"
    let search_refused[k] = 1
  end

  * Refuse a code whose copy halves part by more than a factor of 2
  * Sound halves differ by a few percent, and a half whose gate is cut off differs by 4 to 1300 times.
  if copy_p > 0 & copy_n > 0
    if copy_p > 2*copy_n | copy_n > 2*copy_p
      echo "search: code $search_code has copy halves more than a factor of 2 apart"
      let search_refused[k] = 1
    end
  else
    echo "search: code $search_code has a copy half that does not conduct"
    let search_refused[k] = 1
    set search_bad = 1
  end
end
* Save every vector again for the bench's own analyses, and work in the const plot, whose names are few
save all
setplot const

* Refuse a code whose supply currents stand apart from most codes
* The tune path's sink is the same at every code, so a sound block draws the same current at all of them.
* A code agrees with another within 10 % of its own current and 1 uA.
let index = vector(16)
foreach search_code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let k = $search_code
  let near_vdd = abs(search_vdd_currents - search_vdd_currents[k]) le 0.1*abs(search_vdd_currents[k]) + 1e-6
  let near = near_vdd * (abs(search_vss_currents - search_vss_currents[k]) le 0.1*abs(search_vss_currents[k]) + 1e-6)
  let agree = mean(near)*16
  if agree < 9
    let current = search_vss_currents[k]
    echo "search: code $search_code draws $&current A from vss, apart from most codes"
    let search_refused[k] = 1
  end
end

* Refuse a code whose vg is off the ladder's equal steps
* No current flows below the selected tap, so vg is that tap, and the taps fall in equal steps.
* The step is the one that most of the fifteen steps agree with, so that a few false points do not set it.
* A code may lie two steps off, because the top taps close up where the sink runs short of drain voltage:
* at ff, 3.6 V and -40 C code 15 sits up to half a step above the line, and the step estimate adds its own error.
let steps = search_gates[0,14] - search_gates[1,15]
let step = 0
let best_agree = 0
foreach search_step 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  let j = $search_step
  let agree = mean(abs(steps - steps[j]) le 0.25*abs(steps[j]))*15
  if agree > best_agree
    let best_agree = agree
    let step = steps[j]
  end
end
let offsets = search_gates + step*index
foreach search_code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let k = $search_code
  let agree = mean(abs(offsets - offsets[k]) le 2*abs(step))*16
  if agree < 9 | step = 0
    let gate = search_gates[k]
    echo "search: code $search_code has vg = $&gate V, off the ladder's steps of $&step V"
    let search_refused[k] = 1
  end
end

* Count a copy step that does not rise
set search_wrong_p = 0
set search_wrong_n = 0
foreach search_code 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let k = $search_code
  if search_copy_p[k] <= search_copy_p[k - 1]
    let count = $search_wrong_p + 1
    set search_wrong_p = "$&count"
  end
  if search_copy_n[k] <= search_copy_n[k - 1]
    let count = $search_wrong_n + 1
    set search_wrong_n = "$&count"
  end
end

* Keep the lowest code whose block response is down to 1/sqrt(2) of 20 kHz at 500 Hz on both sides
* Failing that, keep the code whose lower side is highest; within 10 % the lower code stays, so that
* a flat lower side keeps the lowest code. A refused code is never kept.
set search_best = -1
set search_low = -1e30
set search_low_code = -1
foreach search_code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let k = $search_code
  if search_refused[k] = 0
    if $search_best < 0 & search_low_p[k] <= 0.70710678 & search_low_n[k] <= 0.70710678
      set search_best = $search_code
    end
    let lower = search_block_p[k]
    if search_block_n[k] < lower
      let lower = search_block_n[k]
    end
    if lower > 1.1*$search_low
      set search_low = "$&lower"
      set search_low_code = $search_code
    end
  end
end

* End the run when every code was refused
* Nothing measured on such a block would be a figure of it, so the bench prints none.
if $search_low_code < 0
  echo "search: every code was refused; the bench prints no figures"
  quit
end

* Apply the chosen code
* The bench's analyses start from the search's last point. A reset here landed the ff sample 230's
* sweeps on a point with every signal node near 0 V, which the search's own analysis of that code did not.
if $search_best < 0
  set search_best = $search_low_code
  echo "search: no code reaches 500 Hz on both sides; keeping the code whose lower side is highest"
end
let k = $search_best
alter ecode0 gain = k - 2*floor(k/2)
alter ecode1 gain = floor(k/2) - 2*floor(k/4)
alter ecode2 gain = floor(k/4) - 2*floor(k/8)
alter ecode3 gain = floor(k/8)
let gate = search_gates[k]
set search_best_vg = "$&gate"
let level = search_outp_levels[k]
set search_best_outp = "$&level"
let level = search_outn_levels[k]
set search_best_outn = "$&level"
if mean(search_refused) > 0
  set search_bad = 1
  echo "search: a code was refused; this run prints no code_steps_wrong"
end
echo "best_code = $search_best"
.endc
