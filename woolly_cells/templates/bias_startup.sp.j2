* ----------------------------------------------------------------------------
* bias_startup.sp: supplies and IBIAS ramped up from zero
* ----------------------------------------------------------------------------
{{ header }}
.include {{ bias }}
.include {{ core }}

vdda   vdda   0 pwl(0 0 {{ ramp }} {{ "%.6f" % corner.vdd }})
ibias  vdda   vb_cas pwl(0 0 {{ ramp }} {{ ibias }})
voutp  outp   0 pwl(0 0 {{ ramp }} {{ "%.6f" % lowest }})
voutn  outn   0 pwl(0 0 {{ ramp }} {{ "%.6f" % corner.vdd }})
vgatep gatep  0 pwl(0 0 {{ ramp }} {{ "%.6f" % corner.vdd }})
vgaten gaten  0 dc 0
xbias  vb_cas vb_src 0 bias_generator
xcore  outp   outn gatep gaten vb_cas vb_src 0 current_core

.control
set wr_vecnames
set wr_singlescale
tran {{ step }} {{ stop }} uic
wrdata startup.txt v(vb_cas) v(vb_src) i(voutp)
.endc
.end
