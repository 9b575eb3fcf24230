comparator trip points and hysteresis
* Two DC sweeps of the differential input through the preamp's 11.2 k output resistance,
* up from -150 mV and down from +150 mV. Each sweep starts where the state is unique and
* follows its branch to the fold, so the trip points are static ones. A transient ramp with
* a few ns of maximum step flips the latch early on the schematic, whose NA and NB carry no
* linear capacitance.

* supplies and bias
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
icmp ib 0 10u
vhalf half 0 {vdd/2}

* control pins: enabled, preset off
ven en_src 0 {vdd}
ren en_src en 1k
vpre pre_src 0 0
rpre pre_src preset 1k

* differential input about the preamp's 0.9 V common mode
vcm cm 0 0.9
vdiff vd 0 0
bp inp_src 0 v = v(cm) + v(vd)/2
bn inn_src 0 v = v(cm) - v(vd)/2
xrp inp_src inp 0 rppd w=1u l=42.81u m=1 b=0
xrn inn_src inn 0 rppd w=1u l=42.81u m=1 b=0

xdut vdda 0 en ib inp inn preset out rv_comparator
xdown vdda vddd 0 out cmp rv_lvldown

.control
set num_threads=1
dc vdiff -0.15 0.15 0.0001
meas dc vd_up when v(out)=v(half) rise=1
let trip_pos_mv = 1000*vd_up
echo "trip_pos_mv = $&trip_pos_mv"
dc vdiff 0.15 -0.15 -0.0001
meas dc vd_down when v(out)=v(half) fall=1
let trip_neg_mv = 1000*vd_down
echo "trip_neg_mv = $&trip_neg_mv"
let hysteresis_mv = dc1.trip_pos_mv - trip_neg_mv
let center_mv = (dc1.trip_pos_mv + trip_neg_mv)/2
echo "hysteresis_mv = $&hysteresis_mv"
echo "center_mv = $&center_mv"
.endc
.end
