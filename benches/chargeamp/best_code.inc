* Best tune code search, included by every bench of the block
* The bench names its block xdut and wires its code pins to code3..code0.

* Drive each code pin at vss or vdd
ecode0 code0 vss vdd vss 0
ecode1 code1 vss vdd vss 0
ecode2 code2 vss vdd vss 0
ecode3 code3 vss vdd vss 0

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
* Take Re(Y) / (2 pi Cf) of each half at 1 kHz for every code
* Half p runs from outn to inp and half n from outp to inn.
set search_best = -1
set search_low = -1e30
set search_low_code = -1
set search_prev_p = 0
set search_prev_n = 0
set search_wrong_p = 0
set search_wrong_n = 0
set search_bad = 0
foreach search_code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let k = $search_code
  alter ecode0 gain = k - 2*floor(k/2)
  alter ecode1 gain = floor(k/2) - 2*floor(k/4)
  alter ecode2 gain = floor(k/4) - 2*floor(k/8)
  alter ecode3 gain = floor(k/8)
  op
  let gate = v(xdut.vg)
  let drop = abs(v(inp) - v(outn)) + abs(v(inn) - v(outp))
  set search_gate = "$&gate"
  set search_drop = "$&drop"

  * Hold the copy at the block's levels
  let level = v(inp) - v(vss)
  alter vsearch_inp dc = level
  let level = v(inn) - v(vss)
  alter vsearch_inn dc = level
  let level = v(outp) - v(vss)
  alter vsearch_outp dc = level
  let level = v(outn) - v(vss)
  alter vsearch_outn dc = level
  let level = v(xdut.vg) - v(vss)
  alter vsearch_gate dc = level

  ac lin 1 1k 1k
  let corner_p = real(i(vsearch_inp))/(2*pi*25e-15)
  let corner_n = real(i(vsearch_inn))/(2*pi*25e-15)
  echo "search: code $search_code half p $&corner_p Hz half n $&corner_n Hz gate $search_gate V"
  if corner_p > 0 & corner_n > 0
  else
    set search_bad = 1
  end

  * Refuse a point that is not a DC solution
  * Only leakage flows through the pseudo-resistors, a few millivolts' worth, or about 30 mV with one half cut off.
  set search_refused = 0
  if $search_drop > 0.2
    echo "search: code $search_code is no DC solution, the pseudo-resistors carry $search_drop V"
    set search_bad = 1
    set search_refused = 1
  end

  * Count a step that does not rise
  * Both sides of each comparison pass through the same printed digits, so an equal step compares equal.
  set search_now_p = "$&corner_p"
  set search_now_n = "$&corner_n"
  if $search_code > 0
    if $search_now_p <= $search_prev_p
      let count = $search_wrong_p + 1
      set search_wrong_p = "$&count"
    end
    if $search_now_n <= $search_prev_n
      let count = $search_wrong_n + 1
      set search_wrong_n = "$&count"
    end
  end
  set search_prev_p = $search_now_p
  set search_prev_n = $search_now_n

  * Keep the lowest code with both halves at 500 Hz, and the code whose lower half is highest
  * Within 10 % the lower code stays, so that a flat lower half, such as one cut off, keeps the lowest code.
  * A refused code is never kept.
  let lower = corner_p
  if corner_n < corner_p
    let lower = corner_n
  end
  if $search_refused = 0
    if $search_best < 0 & lower >= 500
      set search_best = $search_code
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
if $search_best < 0
  set search_best = $search_low_code
  echo "search: no code reaches 500 Hz on both halves; keeping the code whose lower half is highest"
end
let k = $search_best
alter ecode0 gain = k - 2*floor(k/2)
alter ecode1 gain = floor(k/2) - 2*floor(k/4)
alter ecode2 gain = floor(k/4) - 2*floor(k/8)
alter ecode3 gain = floor(k/8)
if $search_bad > 0
  echo "search: a code was refused; this run prints no code_steps_wrong"
end
echo "best_code = $search_best"
.endc
