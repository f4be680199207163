* ----------------------------------------------------------------------------
* inverter_slope.sp: one inverter's edges against the slope of its input
* ----------------------------------------------------------------------------
{{ header }}
vdd   vdd 0 {{ vdd }}
vin   in  0 pulse(0 {{ vdd }} 0.5n {{ "%.4e" % ramp }} {{ "%.4e" % ramp }} 3n 8n)

xtest_n  out in 0   0   {{ nfet.model }} w={{ nfet.w }} l={{ nfet.l }}
xtest_p  out in vdd vdd {{ pfet.model }} w={{ pfet.w }} l={{ pfet.l }}
cload    out 0  {{ load }}

.control
tran 1p 8n
meas tran rise_time trig v(out) val={{ 0.1 * vdd }} rise=1 targ v(out) val={{ 0.9 * vdd }} rise=1
meas tran fall_time trig v(out) val={{ 0.9 * vdd }} fall=1 targ v(out) val={{ 0.1 * vdd }} fall=1
print rise_time fall_time
.endc
.end
