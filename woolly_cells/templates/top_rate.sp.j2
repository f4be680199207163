* ----------------------------------------------------------------------------
* top_rate.sp: extracted top through a code sequence at 100 MS/s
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
{%- if options %}

.option {{ options }}
{%- endif %}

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

tran {{ "%.3e" % step }} {{ "%.4e" % stop }}
echo {{ markers.transient }}
rusage all
let vout  = v(outn) - v(outp)
let clock = v(clk)
wrdata {{ data }} vout clock
.endc
.end
