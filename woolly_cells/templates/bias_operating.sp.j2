* ----------------------------------------------------------------------------
* bias_operating.sp: bias generator and one current core at the lowest output
* ----------------------------------------------------------------------------
{{ header }}
.include {{ bias }}
.include {{ core }}

vdda   vdda   0 dc {{ "%.6f" % corner.vdd }}
ibias  vdda   vb_cas dc {{ ibias }}
voutp  outp   0 dc {{ "%.6f" % lowest }}
voutn  outn   0 dc {{ "%.6f" % corner.vdd }}
vgatep gatep  0 dc {{ "%.6f" % corner.vdd }}
vgaten gaten  0 dc 0
xbias  vb_cas vb_src 0 bias_generator
xcore  outp   outn gatep gaten vb_cas vb_src 0 current_core

* The reference branch has no path to ground until its devices conduct, so
* the solver starts from the sized voltages.
.nodeset v(vb_cas)={{ "%.4f" % point.vb_cas }} v(vb_src)={{ "%.4f" % point.vb_src }}
.option reltol=1e-6 abstol=1e-14
.control
op
let unit_current   = -i(voutp)
let vb_cas         = v(vb_cas)
let vb_src         = v(vb_src)
let reference_node = v(xbias.middle)
let ibias_room     = v(vdda) - v(vb_cas)
print unit_current
print vb_cas
print vb_src
print reference_node
print ibias_room
.endc
.end
