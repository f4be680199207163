* ----------------------------------------------------------------------------
* linearity.sp: DC sweep of every code on the capacitor-free top
* ----------------------------------------------------------------------------
.include {{ header }}
.include {{ netlist }}

* supplies and bias
vdda  vdda  0 {vdd}
vddd  vddd  0 {vdd}
vssa  vssa  0 0
vssd  vssd  0 0
vbias bias  0 {vdd}
ibias bias  ibias dc {{ "%.4e" % ibias }}

* clock low, bits decoded from the swept code
vclk  clk   0 dc 0
vcode code  0 dc 0
{%- for bit in range(bits) %}
bb{{ bit }}   b{{ bit }}    0 v = {vdd} * (floor((v(code) + 0.5) / {{ 2 ** bit }}) - 2 * floor((v(code) + 0.5) / {{ 2 ** (bit + 1) }}))
{%- endfor %}

xdut {{ ports | map("lower") | join(" ") }} {{ cell }}

.option {{ options }}

.control
set wr_vecnames
set wr_singlescale
echo {{ markers.loaded }}
rusage all

dc vcode 0 {{ top }} {{ step }}
echo {{ markers.sweep }}
rusage all
let vout  = v(outn) - v(outp)
let iload = -i(vdda)
wrdata {{ data }} vout iload v(outp) v(outn)
.endc
.end
