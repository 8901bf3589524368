chargeamp differential and common-mode loop gain at the best code and codes 0 and 15

* Feed supplies and bias
vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 1.3
iib vss ibias 0.5u
iloop vss loop_ibias 0.5u
vrot rotor 0 2.8

* Block with the sensor and loads, for the code search
xdut vdd vss inp inn outp outn vcm ibias code3 code2 code1 code0 chargeamp
cmp inp rotor 600f
cmn inn rotor 600f
clp outp vss 2p
cln outn vss 2p

* Wire the three cells as the top cell does, with the probe in both output connections
* The tune cell shares the code pins, so every code the control script sets applies to it too.
.param cload=2p
xloop_ota vdd vss loop_inp loop_inn loop_outp loop_outn vcm loop_ibias loop_pb chargeamp_ota
xloop_fb loop_inp loop_inn loop_fbp loop_fbn loop_vg vss chargeamp_fb
xloop_tune vdd vss vcm loop_pb code3 code2 code1 code0 loop_vg chargeamp_tune
cloop_mp loop_inp rotor 600f
cloop_mn loop_inn rotor 600f
cloop_lp loop_outp vss {cload}
cloop_ln loop_outn vss {cload}

* Add the top cell's own wiring on its four signal nets
* Each value is the net's capacitance in the extracted top cell minus that in the three extracted
* subcells, summed over every coupling and placed to vss. The bench adds them in every run, so a
* schematic run carries them too, although the schematic top cell has none.
* tests/test_loop_wiring.py recomputes them from the sign-off run's netlists.
cwire_inp loop_inp vss 2.87f
cwire_inn loop_inn vss 2.87f
cwire_outp loop_outp vss 12.13f
cwire_outn loop_outn vss 10.03f

* Probe the loop between the OTA outputs and the feedback cell
* Each source's positive node faces the feedback cell, and each current source injects into that node.
vprobe_p loop_fbp loop_outp dc 0 ac 0
vprobe_n loop_fbn loop_outn dc 0 ac 0
iprobe_p 0 loop_fbp dc 0 ac 0
iprobe_n 0 loop_fbn dc 0 ac 0

* Read the assembled tune cell's vg in each analysis, as the search reads the block's
bloop_vg loop_vg_level 0 v = v(loop_vg) * v(search_unit)

* Settle the tiny admittances of the pseudo-resistors
.option abstol=1e-15 rshunt=1e15

* Start the assembled cells near their operating point, as the search does for the block
.nodeset v(loop_inp)=1.3 v(loop_inn)=1.3 v(loop_outp)=1.3 v(loop_outn)=1.3 v(loop_fbp)=1.3 v(loop_fbn)=1.3
.nodeset v(xloop_ota.d1p)=0.75 v(xloop_ota.d1n)=0.75 v(xloop_ota.tail)=2.25
.nodeset v(xloop_ota.cmi)=1.5 v(xloop_ota.cms)=1.3 v(xloop_ota.cmc)=1.0 v(xloop_ota.cmr)=1.0

.include $ROOT/benches/chargeamp/best_code.inc

.control
foreach loop_code $search_best 0 15
  * Skip a code that the search refused on the block
  let k = $loop_code
  set loop_skip = 0
  if search_refused[k] > 0
    echo "loop: code $loop_code was refused by the search; it is not measured"
    set loop_skip = 1
  end

  * Apply the code to a fresh circuit, so that the codes before it do not steer its operating point
  reset
  alter ecode0 gain = k - 2*floor(k/2)
  alter ecode1 gain = floor(k/2) - 2*floor(k/4)
  alter ecode2 gain = floor(k/4) - 2*floor(k/8)
  alter ecode3 gain = floor(k/8)
  if $loop_skip = 0
    op
    let gate = v(loop_vg)
    set loop_gate = "$&gate"
    let latched = abs((v(loop_outp) + v(loop_outn))/2 - v(vcm))
    set loop_latched = "$&latched"

    * Probe the differential loop, then the common-mode loop
    * loop_side is the sign of the n output's injection against the p output's.
    foreach loop_side -1 1

      * Inject a voltage in series with both outputs
      * The sweep starts far below the pseudo-resistors' corner, where the loop gain is real.
      alter iprobe_p acmag = 0
      alter iprobe_n acmag = 0
      alter vprobe_p acmag = 1
      alter vprobe_n acmag = $loop_side
      ac dec 40 0.01 1g
      let voltage_ratio = -(v(loop_outp) + $loop_side*v(loop_outn))/(v(loop_fbp) + $loop_side*v(loop_fbn))
      set loop_voltage_plot = $curplot
      let moved = abs(mean(real(v(loop_vg_level))) - $loop_gate)
      set loop_moved = "$&moved"

      * Inject a current into both feedback-side nodes
      alter vprobe_p acmag = 0
      alter vprobe_n acmag = 0
      alter iprobe_p acmag = 1
      alter iprobe_n acmag = $loop_side
      ac dec 40 0.01 1g
      let through = i(vprobe_p) + $loop_side*i(vprobe_n)
      let current_ratio = through/(2 - through)
      let moved = abs(mean(real(v(loop_vg_level))) - $loop_gate)
      if $loop_moved > moved
        let moved = $loop_moved
      end
      set loop_moved = "$&moved"

      * Combine both injections into the loop gain
      * This is Middlebrook's double injection, exact for a loop that passes only through the probe.
      let voltage_ratio = {$loop_voltage_plot}.voltage_ratio
      destroy $loop_voltage_plot
      let gain = (voltage_ratio*current_ratio - 1)/(voltage_ratio + current_ratio + 2)
      let gain_db = db(gain)
      let phase = 180/pi*cph(gain)
      let start_db = gain_db[0]
      let start_phase = phase[0]

      * Take the margin at every unity crossing and keep the least
      * Gain and phase are interpolated in log frequency between the two points around each crossing.
      * Of two equal margins the lower crossing's frequency is kept.
      let last = length(gain_db) - 1
      let before = gain_db[0,last - 1]
      let after = gain_db[1,last]
      let change = (before gt 0) ne (after gt 0)
      let crossings = mean(change)*length(change)
      let weight = change*before/(before - after + (before eq after))
      let low = ln(real(frequency[0,last - 1]))
      let high = ln(real(frequency[1,last]))
      let crossing_khz = exp(low + weight*(high - low))/1000
      let margin = 180 + phase[0,last - 1] + weight*(phase[1,last] - phase[0,last - 1])
      let candidate = change*margin + (1 - change)*1e6
      let least_margin = vecmin(candidate)
      let chosen = candidate eq least_margin
      let least_khz = vecmin(chosen*crossing_khz + (1 - chosen)*1e12)
      set loop_crossings = "$&crossings"
      set loop_start = "$&start_db dB at $&start_phase deg"

      * Judge the differential loop
      * A margin holds only against negative feedback at the sweep's start, and without a crossing there is none.
      * A sweep that solved vg away from the code's op gives no figure.
      if $loop_moved > 1e-3
        echo "loop: code $loop_code solved vg $loop_moved V off its op in a sweep; its figures are not printed"
      end
      if $loop_latched > 0.2
        echo "loop: code $loop_code has its outputs' common mode $loop_latched V from vcm; its figures are not printed"
        set loop_moved = 1
      end
      if $loop_side < 0 & $loop_moved <= 1e-3
        echo "loop: code $loop_code differential: $loop_crossings crossings, 0.01 Hz gain $loop_start"
        if crossings = 0 | abs(start_phase) >= 90
          echo "loop: code $loop_code has no phase margin to judge; the run is void"
          quit 1
        end
        let pm_deg = least_margin
        let ugf_khz = least_khz
        print pm_deg
        print ugf_khz
      end

      * Report the common-mode loop
      * The OTA's own CMFB senses its outputs inside the cell, so this loop passes only through the feedback cell.
      if $loop_side > 0 & $loop_moved <= 1e-3
        let cm_peak_db = vecmax(gain_db)
        let at_peak = gain_db eq cm_peak_db
        let peak_khz = vecmin(at_peak*real(frequency)/1000 + (1 - at_peak)*1e12)
        let peak_phase = vecmin(at_peak*phase + (1 - at_peak)*1e6)
        echo "loop: code $loop_code common mode: $loop_crossings crossings, 0.01 Hz gain $loop_start"
        echo "loop: code $loop_code common mode peak $&cm_peak_db dB at $&peak_khz kHz and $&peak_phase deg"
        print cm_peak_db
        if crossings = 0 & cm_peak_db < 0
          echo "loop: code $loop_code common mode stays below unity gain"
        end
        if crossings = 0 & cm_peak_db >= 0
          echo "loop: code $loop_code common mode stays above unity gain over the sweep"
        end
        if crossings > 0 & abs(start_phase) < 90
          let cm_pm_deg = least_margin
          let cm_ugf_khz = least_khz
          print cm_pm_deg
          print cm_ugf_khz
        end
        if crossings > 0 & abs(start_phase) >= 90
          echo "loop: code $loop_code common mode crosses unity gain without negative feedback at the start"
        end
      end
      destroy $curplot
    end
  end
end
.endc
.end
