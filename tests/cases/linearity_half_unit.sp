* linearity_half_unit.sp: ideal 6-bit converter whose unit of code 40 carries half its current
vdda  vdda  0 1.8
vcode code  0 dc 0
routp vdda  outp 400
routn vdda  outn 400
* code k steers units 0 to k-1 to OUTP, the rest to OUTN; unit 40 carries 5 uA
bp    outp  0 i = 10e-6 * v(code) - 5e-6 * (v(code) > 40.5)
bn    outn  0 i = 10e-6 * (63 - v(code)) - 5e-6 * (v(code) < 40.5)
.control
set wr_vecnames
set wr_singlescale
dc vcode 0 63 1
let vout  = v(outn) - v(outp)
let iload = -i(vdda)
wrdata sweep.txt vout iload
.endc
.end
