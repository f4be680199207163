* ----------------------------------------------------------------------------
* loads_bench.sp: both output loads at the full-scale current
* ----------------------------------------------------------------------------
{{ header }}
.include {{ netlist }}
.param swing={{ "%.6f" % swing }}

vdda  vdda 0 dc {vdd}
voutp outp 0 dc {vdd - swing}
voutn outn 0 dc {vdd - swing}
xdut outp outn vdda 0 loads

.option reltol=1e-7 abstol=1e-15
.control
op
let r_outp = (v(vdda) - v(outp)) / i(voutp)
let r_outn = (v(vdda) - v(outn)) / i(voutn)
print r_outp
print r_outn
.endc
.end
