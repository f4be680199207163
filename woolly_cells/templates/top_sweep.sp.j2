* ----------------------------------------------------------------------------
* top_sweep.sp: extracted top swept over every code, CLK low
* ----------------------------------------------------------------------------
{{ header }}
.include {{ netlist }}

* supplies and bias
vdda  vdda  0 {vdd}
vddd  vddd  0 {vdd}
vssa  vssa  0 0
vssd  vssd  0 0
ibias vdda  ibias dc {{ "%.4e" % ibias }}

* clock low, bits decoded from the swept code
vclk  clk   0 dc 0
vcode code  0 dc 0
{%- for bit in range(bits) %}
bb{{ bit }}   b{{ bit }}    0 v = {{ "%.4f" % vdd }} * (floor((v(code) + 0.5) / {{ 2 ** bit }}) - 2 * floor((v(code) + 0.5) / {{ 2 ** (bit + 1) }}))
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

dc vcode 0 {{ top }} 1
echo {{ markers.sweep }}
rusage all
let vout = v(outn) - v(outp)
wrdata {{ data }} vout
.endc
.end
