integrator offset with the clamp closed, loaded by the V-to-I
* We close the clamp, which ties VINT to SUM and opens both input switches, and read VINT - VCM
* at the operating point. It is the amplifier's input offset, and the V-to-I turns it into a
* pedestal under the coil current at each valley.

* supplies, references and bias
vdda vdda 0 {vdd}
vrp refp_src 0 1.40
vrn refn_src 0 0.80
rrp refp_src vrefp 1k
rrn refn_src vrefn 1k
iint ib_int 0 10u
ivtoi ib_vtoi 0 10u

* control pins: enabled and clamped, trim at mid code
ven en_src 0 {vdd}
ren en_src en 1k
vcl cl_src 0 {vdd}
rcl cl_src clamp 1k
vrs rs_src 0 0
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

* the real load: V-to-I, bridge and coil
xvi vdda 0 en ib_vtoi vint vcm trim5 trim4 trim3 trim2 trim1 trim0 sink rv_vtoi
xhb vdda 0 en dir sink exc_p exc_n rv_hbridge
lcoil exc_p coil_m 2u
rcoil coil_m coil_i 20
vcoil coil_i exc_n 0

.control
set num_threads=1
op
let vcm_v = v(vcm)
let offset_mv = 1000*(v(vint) - v(vcm))
echo "vcm_v = $&vcm_v"
echo "offset_mv = $&offset_mv"
.endc
.end
