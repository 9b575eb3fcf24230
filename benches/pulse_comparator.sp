comparator delay mismatch on preamp pulses of both polarities
* Each preamp output is its 11.2 k rppd load seen from the comparator, driven here by a
* Gaussian pulse of 200 mV differential peak and 100 ns width at half height. A preset
* first sets OUT high, a negative pulse takes it low and a positive pulse takes it high
* again. The delay runs from each pulse's peak to the OUT edge, so it can be negative.

* supplies and bias
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
icmp ib 0 10u
vhalf half 0 {vdd/2}

* control pins
ven en_src 0 {vdd}
ren en_src en 1k
vpre pre_src 0 pwl(0 {vdd} 0.2u {vdd} 0.202u 0)
rpre pre_src preset 1k

* preamp outputs: negative pulse at 0.6 us, positive at 1.2 us
.param tneg=0.6u tpos=1.2u tau=60n peak=0.2
bdiff vd 0 v = {peak}*(exp(-pow((time-tpos)/tau, 2)) - exp(-pow((time-tneg)/tau, 2)))
bp outp_src 0 v = 0.9 + v(vd)/2
bn outn_src 0 v = 0.9 - v(vd)/2
xrp outp_src inp 0 rppd w=1u l=42.81u m=1 b=0
xrn outn_src inn 0 rppd w=1u l=42.81u m=1 b=0

xdut vdda 0 en ib inp inn preset out rv_comparator
xdown vdda vddd 0 out cmp rv_lvldown

.control
set num_threads=1
save v(out) v(half) v(cmp)
tran 0.2n 1.5u 0 1n
meas tran t_fall when v(out)=v(half) fall=1 td=0.3u
meas tran t_rise when v(out)=v(half) rise=1 td=0.9u
let fall_ns = 1e9*(t_fall - 0.6e-6)
let rise_ns = 1e9*(t_rise - 1.2e-6)
let mismatch_ns = abs(rise_ns - fall_ns)
echo "fall_ns = $&fall_ns"
echo "rise_ns = $&rise_ns"
echo "mismatch_ns = $&mismatch_ns"
.endc
.end
