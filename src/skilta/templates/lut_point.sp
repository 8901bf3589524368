* skilta lut point: {{ model }} L={{ length }} W={{ width }} at {{ corner.name }}, {{ corner.temp }} C
.lib "{{ library }}" {{ corner.process }}
.temp {{ corner.temp }}
.option noinit

vg g 0 {{ polarity * vgs }} ac 1
vd d 0 {{ polarity * vds }}
vb b 0 {{ -polarity * vsb }}
xm d g 0 b {{ model }} w={{ width }} l={{ length }}
hsense out 0 vd 1

.control
set noaskquit
set num_threads=1
set sqrnoise
set filetype=binary
set numdgt=12
setplot const
let ihigh = 0
let ilow = 0
op
{% for name in parameters %}print @{{ instance }}[{{ name }}]
{% endfor %}print @{{ instance }}[gds]
noise v(out) vg dec 1 1 10 1
setplot previous
write point.raw

* Difference the drain terminal's current across the drain voltage
alter vd dc = {{ polarity * (vds + drain_step) }}
op
let const.ihigh = i(vd)
alter vd dc = {{ polarity * (vds - drain_step) }}
op
let const.ilow = i(vd)
setplot const
let gdst = {{ -polarity }}*(ihigh - ilow)/{{ 2 * drain_step }}
print gdst
echo "skilta lut: point done"
.endc
.end
