* ----------------------------------------------------------------------------
* top_step.sp: extracted top through one full-scale step
* ----------------------------------------------------------------------------
{{ header }}
.include {{ netlist }}

* supplies and bias
vdda  vdda  0 {vdd}
vddd  vddd  0 {vdd}
vssa  vssa  0 0
vssd  vssd  0 0
ibias vdda  ibias dc {{ "%.4e" % ibias }}

* clock and code
vclk  clk   0 {{ clock }}
{%- for name, wave in bits.items() %}
v{{ name | lower }}   {{ name | lower }}    0 {{ wave }}
{%- endfor %}

* output loads
coutp outp  0 {{ "%.4e" % load }}
coutn outn  0 {{ "%.4e" % load }}

xdut {{ ports | map("lower") | join(" ") }} dac6

.option {{ options }}

.control
set wr_vecnames
set wr_singlescale
echo {{ markers.loaded }}
rusage all

op
echo {{ markers.operating }}
rusage all
let op_vout = v(outn) - v(outp)
print op_vout

* Only the outputs are saved, because every vector of the top at every time
* point would outgrow the machine's memory in a long run.
save outp outn clk

* tmax is given, because ngspice otherwise caps the step at a fiftieth of the run
tran {{ "%.4e" % step }} {{ "%.4e" % stop }} 0 {{ "%.4e" % step }}
echo {{ markers.transient }}
rusage all
let vout  = v(outn) - v(outp)
let clock = v(clk)
wrdata {{ data }} vout clock
.endc
.end
