integrator loop gain with the V-to-I input network as its load
* We read the loop gain at the amplifier's input pair. AC on VCM reaches only the plus
* input, so T = v(sum) / (v(vcm) - v(sum)), the same as a Middlebrook voltage injection in
* series with the SUM gate. The 1 GH inductor from VINT to the VREFN pin closes the loop at
* DC only, and both references sit at 1.1 V so that no current flows in it.

* supplies and bias
vdda vdda 0 {vdd}
vrp refp_src 0 1.10
vrn refn_src 0 1.10
rrp refp_src vrefp 1k
rrn refn_src vrefn 1k
iint ib_int 0 10u
ivtoi ib_vtoi 0 10u

* control pins: enabled, clamp open, input on VREFN, trim at mid code
ven en_src 0 {vdd}
ren en_src en 1k
vcl cl_src 0 0
rcl cl_src clamp 1k
vrs rs_src 0 {vdd}
rrs rs_src refsel 1k
vdr dir_src 0 {vdd}
rdr dir_src dir 1k
vt5 t5 0 {vdd}
vtz tz 0 0
rt5 t5 trim5 1k
rt4 tz trim4 1k
rt3 tz trim3 1k
rt2 tz trim2 1k
rt1 tz trim1 1k
rt0 tz trim0 1k

xint vdda 0 en ib_int vrefp vrefn refsel clamp vcm vint rv_integrator
ldc vint vrefn 1e9
vinj inj 0 dc 0 ac 1
cinj inj vcm 1

* the real load: V-to-I, bridge and coil
xvi vdda 0 en ib_vtoi vint vcm trim5 trim4 trim3 trim2 trim1 trim0 sink rv_vtoi
xhb vdda 0 en dir sink exc_p exc_n rv_hbridge
lcoil exc_p coil_m 2u
rcoil coil_m coil_i 20
vcoil coil_i exc_n 0

.control
set num_threads=1
op
let vint_v = v(vint)
echo "vint_v = $&vint_v"
ac dec 40 1k 1g
let loop = v(xint.sum)/(v(vcm) - v(xint.sum))
let loop_db = db(loop)
let loop_phase = cph(loop)*180/pi
meas ac f_unity when loop_db=0 fall=1
meas ac phase_unity find loop_phase at=f_unity
let pm_deg = 180 + phase_unity
let f_unity_mhz = f_unity/1e6
echo "f_unity_mhz = $&f_unity_mhz"
echo "pm_deg = $&pm_deg"
.endc
.end
