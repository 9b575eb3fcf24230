V-to-I loop gain at 0.5, 5 and 10.5 mA
* We read the loop gain at the amplifier's input pair. AC on VINT reaches only the plus
* input, so T = v(tapn) / (v(tapp) - v(tapn)). A gate draws no current, so this equals a
* Middlebrook voltage injection in series with the TAPN gate.

.param delta=0.025

* supplies and bias
vdda vdda 0 {vdd}
vrp refp_src 0 1.40
vrn refn_src 0 0.80
rrp refp_src vrefp 1k
rrn refn_src vrefn 1k
iint ib_int 0 10u
ivtoi ib_vtoi 0 10u

* control pins: enabled, clamped, bridge steering positive, trim at mid code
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

* VCM from the integrator, VINT set above it by delta
xint vdda 0 en ib_int vrefp vrefn refsel clamp vcm vint_int rv_integrator
evint vint_ref 0 vcm 0 1
vstep vint_src vint_ref dc {delta} ac 1
rvint vint_src vint 1k

* the V-to-I with the bridge and the coil as its load
xvi vdda 0 en ib_vtoi vint vcm trim5 trim4 trim3 trim2 trim1 trim0 sink rv_vtoi
xhb vdda 0 en dir sink exc_p exc_n rv_hbridge
lcoil exc_p coil_m 2u
rcoil coil_m coil_i 20
vcoil coil_i exc_n 0

.control
set num_threads=1
let targets = vector(3)
let targets[0] = 0.5e-3
let targets[1] = 5e-3
let targets[2] = 10.5e-3
let index = 0
while index < 3
  let target = targets[index]
  let step = target*50
  * two secant passes bring the coil current to the target
  let pass = 0
  while pass < 2
    alterparam delta = $&step
    reset
    op
    let icoil = i(vcoil)
    let step = step + (target - icoil)*50
    let pass = pass + 1
  end
  alterparam delta = $&step
  reset
  op
  let iout_ma = i(vcoil)*1000
  echo "iout_ma = $&iout_ma"
  ac dec 40 10k 1g
  let loop = v(xvi.tapn)/(v(xvi.tapp) - v(xvi.tapn))
  let loop_db = db(loop)
  let loop_phase = cph(loop)*180/pi
  meas ac f_unity when loop_db=0 fall=1
  meas ac phase_unity find loop_phase at=f_unity
  let pm_deg = 180 + phase_unity
  let f_unity_mhz = f_unity/1e6
  echo "f_unity_mhz = $&f_unity_mhz"
  echo "pm_deg = $&pm_deg"
  unlet f_unity phase_unity
  setplot const
  let index = index + 1
end
.endc
.end
