* skilta lut: {{ model }} L={{ lengths|join(",") }} W={{ width }} at {{ corner.name }}, {{ corner.temp }} C
.lib "{{ library }}" {{ corner.process }}
.temp {{ corner.temp }}
.option noinit
{% if lengths|length > 1 %}.param length={{ lengths[0] }}{% endif %}

* Terminal voltages carry the device's sign, so that a pfet sees the same magnitudes
vg g 0 0 ac 1
vd d 0 0
vb b 0 0

* A length given through a parameter, which alterparam needs, can pick the other model bin at a bin
* edge such as L = 1 um, so one length is given as netlists give it
xm d g 0 b {{ model }} w={{ width }} l={{ "{length}" if lengths|length > 1 else lengths[0] }}

* Drain current into a voltage, for the noise analysis
hsense out 0 vd 1

.save {% for name in parameters %}@{{ instance }}[{{ name }}] {% endfor %}i(vd) onoise_spectrum

.control
set noaskquit
set num_threads=1
set sqrnoise
set filetype=binary
set appendwrite
setplot const
let ngs = {{ vgs.count }}
let nds = {{ vds.count }}
let nsb = {{ vsb.count }}
let row1 = vector(ngs)
let row2 = vector(ngs)
let row3 = vector(ngs)
let ihigh = vector(ngs)
let ilow = vector(ngs)
{% for length in lengths %}

* Size the device to L = {{ length }} um
{% if not loop.first %}
alterparam length={{ length }}
reset
setplot const
{% endif %}
let isb = 0
while isb < nsb
  alter vb dc = {{ -polarity }}*({{ vsb.start }} + isb*{{ vsb.step }})
  let ids = 0
  while ids < nds
    let vdrain = {{ vds.start }} + ids*{{ vds.step }}

    * Take gds from the drain terminal's current, which holds the current to the bulk as well
    alter vd dc = {{ polarity }}*(vdrain + {{ drain_step }})
    dc vg {{ polarity * vgs.start }} {{ polarity * vgs.stop }} {{ polarity * vgs.step }}
    set stepplot = "$curplot"
    let const.ihigh = i(vd)
    setplot const
    destroy $stepplot
    alter vd dc = {{ polarity }}*(vdrain - {{ drain_step }})
    dc vg {{ polarity * vgs.start }} {{ polarity * vgs.stop }} {{ polarity * vgs.step }}
    set stepplot = "$curplot"
    let const.ilow = i(vd)
    setplot const
    destroy $stepplot

    * Sweep the gate in a dc analysis, then take the noise point by point
    alter vd dc = {{ polarity }}*vdrain
    dc vg {{ polarity * vgs.start }} {{ polarity * vgs.stop }} {{ polarity * vgs.step }}
    set dcplot = "$curplot"
    setplot const
    let igs = 0
    while igs < ngs
      alter vg dc = {{ polarity }}*({{ vgs.start }} + igs*{{ vgs.step }})
      noise v(out) vg dec {{ noise.per_decade }} {{ noise.start }} {{ noise.stop }}
      set totalplot = "$curplot"
      setplot previous
      set specplot = "$curplot"
      let const.row1[igs] = onoise_spectrum[0]
      let const.row2[igs] = onoise_spectrum[{{ noise.middle }}]
      let const.row3[igs] = onoise_spectrum[{{ noise.last }}]
      setplot const
      destroy $specplot $totalplot
      let igs = igs + 1
    end

    * Append the row to the raw file with its length, drain and bulk voltages
    setplot $dcplot
    let s1 = const.row1
    let s2 = const.row2
    let s3 = const.row3
    let gdst = {{ -polarity }}*(const.ihigh - const.ilow)/(2*{{ drain_step }})
    let lum = 0*s1 + {{ length }}
    let vds = 0*s1 + const.vdrain
    let vsb = 0*s1 + {{ vsb.start }} + const.isb*{{ vsb.step }}
    write sweep.raw
    setplot const
    destroy $dcplot
    let ids = ids + 1
  end
  let isb = isb + 1
end
{% endfor %}
echo "skilta lut: sweep done"
.endc
.end
