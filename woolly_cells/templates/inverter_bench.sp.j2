* ----------------------------------------------------------------------------
* inverter_bench.sp: rise and fall of one inverter into a fixed load
* ----------------------------------------------------------------------------
{{ header }}
vdd   vdd 0 {{ vdd }}
vin   in  0 pulse(0 {{ vdd }} 0.2n 20p 20p 2n 4n)

* shaping stage, so that the inverter under test sees a gate's edge
xshape_n shaped in     0   0   {{ nfet.model }} w={{ nfet.w }} l={{ nfet.l }}
xshape_p shaped in     vdd vdd {{ pfet.model }} w={{ pfet.w }} l={{ pfet.l }}

* inverter under test
xtest_n  out    shaped 0   0   {{ nfet.model }} w={{ nfet.w }} l={{ nfet.l }}
xtest_p  out    shaped vdd vdd {{ pfet.model }} w={{ pfet.w }} l={{ pfet.l }}
cload    out    0      {{ load }}

.control
tran 1p 4.2n
meas tran rise_time trig v(out) val={{ 0.1 * vdd }} rise=1 targ v(out) val={{ 0.9 * vdd }} rise=1
meas tran fall_time trig v(out) val={{ 0.9 * vdd }} fall=1 targ v(out) val={{ 0.1 * vdd }} fall=1
print rise_time fall_time
.endc
.end
