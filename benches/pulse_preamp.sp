preamp detection delay on pickup pulses of both polarities
* The delay runs from each pulse's peak at the pins to the output crossing the comparator's
* nominal trip point of the same sign (89 mV, the comparator's static trip at typical).
* mismatch_ns is rising minus falling, unsigned.

.param amplitude=20m sigma=60n t_pos=1u t_neg=2u

* supplies and bias
vdda vdda 0 {vdd}
ib ib 0 10u
ven en_src 0 {vdd}
ren en_src en 1k

* trim at mid code
vt5 t5 0 {vdd}
vtz tz 0 0
rt5 t5 trim5 1k
rt4 tz trim4 1k
rt3 tz trim3 1k
rt2 tz trim2 1k
rt1 tz trim1 1k
rt0 tz trim0 1k

* VCM from the integrator's divider
vcm_src vcm_th 0 1.1
rcm vcm_th vcm 50k

* pickup EMF, pulses of 100 ns FWHM, behind the coil's own impedance
bemf emf inn v = {amplitude} * (exp(-((time - {t_pos}) / {sigma})**2) - exp(-((time - {t_neg}) / {sigma})**2))
rpick emf pick_m 20
lpick pick_m inp 2u

xdut vdda 0 en ib inp inn vcm trim5 trim4 trim3 trim2 trim1 trim0 outp outn rv_preamp

* Known answer for the measurement: ten times the pin voltage (matched lines halve the 20),
* delayed by 30 ns for the first pulse and 10 ns for the second, must read +20 ns.
eref ref_src 0 inp inn 20
rref_pos ref_src ref_pos_in 50
tref_pos ref_pos_in 0 ref_pos 0 z0=50 td=30n
rload_pos ref_pos 0 50
rref_neg ref_src ref_neg_in 50
tref_neg ref_neg_in 0 ref_neg 0 z0=50 td=10n
rload_neg ref_neg 0 50
bref ref 0 v = time < 1.5u ? v(ref_pos) : v(ref_neg)

* comparator input pair as the load
xcp cmpa outp ctail vdda sg13_hv_pmos w=20u l=0.5u ng=2
xcn cmpb outn ctail vdda sg13_hv_pmos w=20u l=0.5u ng=2
icmp vdda ctail 100u
xla cmpa cmpa 0 0 sg13_hv_nmos w=4u l=0.5u
xlb cmpb cmpb 0 0 sg13_hv_nmos w=4u l=0.5u

.control
set num_threads=1
save v(inp) v(inn) v(outp) v(outn) v(ref)
tran 1n 2.5u 0 1n
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)

* comparator trip points
let trip = 89m
let trip_neg = -89m

* pulse peaks at the pins
meas tran peak_pos max vin from=0.7u to=1.3u
meas tran peak_neg min vin from=1.7u to=2.3u
* A peak's time is the middle of the two crossings at 99% of its height, because a
* crossing exactly at the sampled maximum is not found reliably.
let near_pos = 0.99*peak_pos
let near_neg = 0.99*peak_neg
meas tran t_pos_early when vin=near_pos rise=1 from=0.7u to=1.3u
meas tran t_pos_late when vin=near_pos fall=1 from=0.7u to=1.3u
meas tran t_neg_early when vin=near_neg fall=1 from=1.7u to=2.3u
meas tran t_neg_late when vin=near_neg rise=1 from=1.7u to=2.3u
let t_peak_pos = (t_pos_early + t_pos_late)/2
let t_peak_neg = (t_neg_early + t_neg_late)/2

* output crossings of the trip points
meas tran t_cross_pos when vout=trip rise=1 from=0.7u to=1.3u
meas tran t_cross_neg when vout=trip_neg fall=1 from=1.7u to=2.3u
meas tran t_ref_pos when v(ref)=trip rise=1 from=0.7u to=1.3u
meas tran t_ref_neg when v(ref)=trip_neg fall=1 from=1.7u to=2.3u
meas tran vout_rest find vout at=0.5u

let delay_rise_ns = (t_cross_pos - t_peak_pos)*1e9
let delay_fall_ns = (t_cross_neg - t_peak_neg)*1e9
let mismatch_ns = abs(delay_rise_ns - delay_fall_ns)
let check_ns = ((t_ref_pos - t_peak_pos) - (t_ref_neg - t_peak_neg))*1e9
let peak_mv = peak_pos*1000
let offset_mv = vout_rest*1000
echo "peak_mv = $&peak_mv"
echo "offset_mv = $&offset_mv"
echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"
echo "check_ns = $&check_ns"

* The figure is withheld, so the row fails, when the known answer is not read back.
if abs(check_ns - 20) < 0.2
  echo "mismatch_ns = $&mismatch_ns"
else
  echo "measurement check failed: $&check_ns ns read against 20 ns"
end
.endc
.end
