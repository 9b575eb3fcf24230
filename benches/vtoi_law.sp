V-to-I code-to-gain law at all 64 trim codes
* The gain is the secant of the coil current between VINT - VCM = 50 and 250 mV, read at
* the operating point, so offsets and the valley bias drop out.

* supplies and bias
vdda vdda 0 {vdd}
ivtoi ib_vtoi 0 10u

* control pins: enabled, bridge steering positive
ven en_src 0 {vdd}
ren en_src en 1k
vdr dir_src 0 {vdd}
rdr dir_src dir 1k

* trim bits from a code ramp, each through the level shifter's output resistance
vcode code 0 0
bt5 t5 0 v = {vdd}*(floor((v(code) + 0.5)/32) - 2*floor((v(code) + 0.5)/64))
bt4 t4 0 v = {vdd}*(floor((v(code) + 0.5)/16) - 2*floor((v(code) + 0.5)/32))
bt3 t3 0 v = {vdd}*(floor((v(code) + 0.5)/8) - 2*floor((v(code) + 0.5)/16))
bt2 t2 0 v = {vdd}*(floor((v(code) + 0.5)/4) - 2*floor((v(code) + 0.5)/8))
bt1 t1 0 v = {vdd}*(floor((v(code) + 0.5)/2) - 2*floor((v(code) + 0.5)/4))
bt0 t0 0 v = {vdd}*(floor(v(code) + 0.5) - 2*floor((v(code) + 0.5)/2))
rt5 t5 trim5 1k
rt4 t4 trim4 1k
rt3 t3 trim3 1k
rt2 t2 trim2 1k
rt1 t1 trim1 1k
rt0 t0 trim0 1k

* VCM and VINT, each through 1 k
vcm vcm_src 0 1.10
rcm vcm_src vcm 1k
vint vint_src vcm_src 0.05
rint vint_src vint 1k

* the V-to-I with the bridge and the coil as its load
xvi vdda 0 en ib_vtoi vint vcm trim5 trim4 trim3 trim2 trim1 trim0 sink rv_vtoi
xhb vdda 0 en dir sink exc_p exc_n rv_hbridge
lcoil exc_p coil_m 2u
rcoil coil_m coil_i 20
vcoil coil_i exc_n 0

.control
set num_threads=1
alter vint dc = 0.05
dc vcode 0 63 1
alter vint dc = 0.25
dc vcode 0 63 1
let gain_ms = (dc2.i(vcoil) - dc1.i(vcoil))/0.2*1000
let code = 0
while code < 64
  let gain = gain_ms[$&code]
  echo "code = $&code"
  echo "gain_ms = $&gain"
  let code = code + 1
end
echo "done = 1"
.endc
.end
