* ----------------------------------------------------------------------------
* unit_cell_bench.sp: unit cell through a fixed input sequence
* ----------------------------------------------------------------------------
{{ header }}
{% include "unit_cell_sources.sp.j2" %}
.control
set wr_vecnames
set wr_singlescale
tran {{ "%.6e" % step }} {{ "%.6e" % stop }} 0 {{ "%.6e" % step }}
let clk    = v(clk)
let sel    = v({{ probes.sel }})
let selb   = v({{ probes.selb }})
let gatep  = v({{ probes.gatep }})
let gaten  = v({{ probes.gaten }})
let common = v({{ probes.common }})
wrdata {{ data }} clk sel selb gatep gaten common
.endc
.end
