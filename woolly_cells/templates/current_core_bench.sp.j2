* ----------------------------------------------------------------------------
* current_core_bench.sp: unit current and rL at the lowest output
* ----------------------------------------------------------------------------
{{ header }}
.include {{ netlist }}

voutp  outp   0 dc {{ "%.6f" % point.lowest }} ac 1
voutn  outn   0 dc {{ "%.6f" % point.vdd }}
vgatep gatep  0 dc {{ "%.6f" % point.vdd }}
vgaten gaten  0 dc 0
vcas   vb_cas 0 dc {{ "%.6f" % point.vb_cas }}
vsrc   vb_src 0 dc {{ "%.6f" % point.vb_src }}
xdut outp outn gatep gaten vb_cas vb_src 0 current_core

.option reltol=1e-7 abstol=1e-15
.control
op
let unit_current = -i(voutp)
print unit_current
ac lin 1 1 1
let output_resistance = 1 / real(-i(voutp))
print output_resistance
.endc
.end
