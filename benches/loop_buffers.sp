Loop gain of the buffers that copy VCM inside the macro
* Each buffer is a unity-gain follower, so AC on VCM reaches only the plus input of its
* amplifier and T = v(out) / (v(in) - v(out)). The injection is switched on by a parameter,
* because reset restores what alter changed. The integrator drives VINT and VCM, and a 1 GH
* inductor from VINT closes it at DC only.

.param delta=0.025
.param inject=0

* A 1 Tohm shunt on every node keeps each fresh operating point from diverging.
.option rshunt=1e12

* supplies and bias
vdda vdda 0 {vdd}
vrp refp_src 0 1.10
vrn refn_src 0 1.10
rrp refp_src vrefp 1k
rrn refn_src vrefn 1k
iint ib_int 0 10u
ivtoi ib_vtoi 0 10u

* control pins: enabled, clamp open, input on VREFN, bridge steering positive, trim at mid code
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

* the integrator drives VINT and VCM
xint vdda 0 en ib_int vrefp vrefn refsel clamp vcm vint rv_integrator
ldc vint vint_dc 1e9
vdelta vint_dc vrefn dc {delta}

* V-to-I VCM buffer, loaded by its feedback string, with the bridge and the coil behind it
vinjv injv 0 dc 0 ac {inject}
cinjv injv vcm 1
xvi vdda 0 en ib_vtoi vint vcm trim5 trim4 trim3 trim2 trim1 trim0 sink rv_vtoi
xhb vdda 0 en dir sink exc_p exc_n rv_hbridge
lcoil exc_p coil_m 2u
rcoil coil_m coil_i 20
vcoil coil_i exc_n 0

* the preamp's pickup-bias buffer, loaded by the pickup coil, the interwinding capacitance to the
* excitation coil's ends and the comparator's input pair
ipre ib_pre 0 10u
xpre vdda 0 en ib_pre inp inn vcm trim5 trim4 trim3 trim2 trim1 trim0 outp outn rv_preamp
rpick inn pick_m 20
lpick pick_m inp 2u
cw1 exc_p inp 1p
cw2 exc_p inn 1p
cw3 exc_n inp 1p
cw4 exc_n inn 1p
xcp cmpa outn ctail vdda sg13_hv_pmos w=20u l=0.5u ng=2
xcn cmpb outp ctail vdda sg13_hv_pmos w=20u l=0.5u ng=2
icmp vdda ctail 100u
xla cmpa cmpa 0 0 sg13_hv_nmos w=4u l=0.5u
xlb cmpb cmpb 0 0 sg13_hv_nmos w=4u l=0.5u

.control
set num_threads=1

* V-to-I VCM buffer at 0.5, 5 and 10.5 mA
alterparam inject = 1
let targets = vector(3)
let targets[0] = 0.5e-3
let targets[1] = 5e-3
let targets[2] = 10.5e-3
let point = 0
while point < 3
  let target = targets[point]
  let step = target*50
  set drive = $&step
  let pass = 0
  while pass < 3
    alterparam delta = $drive
    reset
    op
    let scaled = $drive*target/i(vcoil)
    set drive = $&scaled
    setplot const
    let pass = pass + 1
  end
  alterparam delta = $drive
  reset
  op
  let iout_ma = i(vcoil)*1000
  echo "iout_ma = $&iout_ma"
  ac dec 40 10k 1g
  let loop = v(xvi.vcmb)/(v(vcm) - v(xvi.vcmb))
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
  destroy all
  let point = point + 1
end

* the preamp's pickup-bias buffer, whose load does not follow the coil current
alterparam delta = 0.025
reset
op
ac dec 40 1k 1g
let loop = v(xpre.bout)/(v(xpre.vcmf) - v(xpre.bout))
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
