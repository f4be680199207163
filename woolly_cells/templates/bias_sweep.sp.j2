* ----------------------------------------------------------------------------
* bias_sweep.sp: IBIAS swept up from zero and back down
* ----------------------------------------------------------------------------
{{ header }}
.include {{ bias }}
.include {{ core }}

vdda   vdda   0 dc {{ "%.6f" % corner.vdd }}
ibias  vdda   vb_cas dc 0
voutp  outp   0 dc {{ "%.6f" % lowest }}
voutn  outn   0 dc {{ "%.6f" % corner.vdd }}
vgatep gatep  0 dc {{ "%.6f" % corner.vdd }}
vgaten gaten  0 dc 0
xbias  vb_cas vb_src 0 bias_generator
xcore  outp   outn gatep gaten vb_cas vb_src 0 current_core

* At zero IBIAS every node of the reference floats on leakage alone, which
* the solver finds singular at -40 C, and a weaker shunt let the sweep down
* jump to a root at 1e9 V. 10 Gohm to ground takes 0.1 nA at 1 V.
.option reltol=1e-6 abstol=1e-14 rshunt=1e10
.control
set wr_vecnames
set wr_singlescale
dc ibias 0 {{ top }} {{ increment }}
wrdata sweep_up.txt v(vb_cas) v(vb_src) i(voutp)
dc ibias {{ top }} 0 -{{ increment }}
wrdata sweep_down.txt v(vb_cas) v(vb_src) i(voutp)
.endc
.end
