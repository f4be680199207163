* ----------------------------------------------------------------------------
* bias_kick.sp: every current core steered at once from OUTN to OUTP
* ----------------------------------------------------------------------------
{{ header }}
.include {{ core }}
.include {{ loads }}
{%- if ideal is none %}
.include {{ bias }}
{%- endif %}

vdda   vdda   0 dc {{ "%.6f" % corner.vdd }}
xloads outp   outn vdda 0 loads
cloadp outp   0 {{ cload }}
cloadn outn   0 {{ cload }}
{%- if ideal is none %}
ibias  vdda   vb_cas dc {{ ibias }}
xbias  vb_cas vb_src 0 bias_generator
{%- else %}
vcas   vb_cas 0 dc {{ "%.9f" % ideal.vb_cas }}
vsrc   vb_src 0 dc {{ "%.9f" % ideal.vb_src }}
{%- endif %}
{%- if added > 0 %}
caddp  outp   vb_src {{ "%.6e" % (added * units) }}
caddn  outn   vb_cas {{ "%.6e" % (added * units) }}
{%- endif %}

* The rising gate leads the falling one, as a ratioed latch drives them.
vgatep gatep  0 pwl(0 0 {{ rise[0] }} 0 {{ rise[1] }} {{ "%.6f" % corner.vdd }})
vgaten gaten  0 pwl(0 {{ "%.6f" % corner.vdd }} {{ fall[0] }} {{ "%.6f" % corner.vdd }} {{ fall[1] }} 0)
{%- for index in range(units) %}
xcore{{ index }} outp outn gatep gaten vb_cas vb_src 0 current_core
{%- endfor %}

* The reference branch has no path to ground until its devices conduct, so
* the solver starts from the sized voltages.
.nodeset v(vb_cas)={{ "%.4f" % point.vb_cas }} v(vb_src)={{ "%.4f" % point.vb_src }}
.option reltol=1e-5
.control
set wr_vecnames
set wr_singlescale
op
let line_cas = v(vb_cas)
let line_src = v(vb_src)
print line_cas
print line_src
tran {{ step }} {{ stop }}
let vout = v(outn) - v(outp)
wrdata kick.txt vout v(vb_cas) v(vb_src)
.endc
.end
