pickup bias buffer loop gain with the pickup coil and interwinding as its load
* The buffer is a unity-gain follower whose output gate is the minus input. AC on VCM reaches
* only the plus input, so T = v(bout) / (v(vcmf) - v(bout)), the same as a Middlebrook voltage
* injection in series with the feedback gate, which draws no current.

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
vcm_src vcm_th 0 dc 1.1 ac 1
rcm vcm_th vcm 50k

xdut vdda 0 en ib inp inn vcm trim5 trim4 trim3 trim2 trim1 trim0 outp outn rv_preamp

* pickup coil, 20 ohm and 2 uH
rpick inn pick_m 20
lpick pick_m inp 2u

* interwinding capacitance to the excitation coil, whose ends the bridge holds
cw1 exc_p inp 1p
cw2 exc_p inn 1p
cw3 exc_n inp 1p
cw4 exc_n inn 1p
vexcp exc_p 0 1.0
lexc exc_p exc_m 2u
rexc exc_m exc_n 20
vexcn exc_n 0 0.8

* comparator input pair as the preamp's load
xcp cmpa outn ctail vdda sg13_hv_pmos w=20u l=0.5u ng=2
xcn cmpb outp ctail vdda sg13_hv_pmos w=20u l=0.5u ng=2
icmp vdda ctail 100u
xla cmpa cmpa 0 0 sg13_hv_nmos w=4u l=0.5u
xlb cmpb cmpb 0 0 sg13_hv_nmos w=4u l=0.5u

.control
set num_threads=1
op
let vbias_v = v(xdut.vbi)
echo "vbias_v = $&vbias_v"
ac dec 40 1k 1g
let loop = v(xdut.bout)/(v(xdut.vcmf) - v(xdut.bout))
let loop_db = db(loop)
let loop_phase = cph(loop)*180/pi
meas ac dc_gain_db find loop_db at=1k
meas ac f_unity when loop_db=0 fall=1
meas ac phase_unity find loop_phase at=f_unity
let pm_deg = 180 + phase_unity
let f_unity_mhz = f_unity/1e6
echo "f_unity_mhz = $&f_unity_mhz"
echo "pm_deg = $&pm_deg"
.endc
.end
