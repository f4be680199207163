* ----------------------------------------------------------------------------
* unit_cell_crossing.sp: latch output crossing measured by ngspice itself
* ----------------------------------------------------------------------------
{{ header }}
{% include "unit_cell_sources.sp.j2" %}
.option method=gear
.control
tran {{ "%.6e" % step }} {{ "%.6e" % stop }} 0 {{ "%.6e" % step }}
meas tran crossing_v find v({{ probes[rising] }}) when v({{ probes[rising] }})=v({{ probes[falling] }}) td={{ "%.6e" % after }} cross=1
.endc
.end
