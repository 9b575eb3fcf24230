* Ring-core fluxgate sensor, bench model (never part of the IP)
*
* hext is the external field in uT and state the starting state of the core.
* Inside the model, fields are node voltages in mT. The core follows one of two
* tanh branches, centred on -Hc while its memory node is positive and on +Hc
* while it is negative.

.subckt rv_sensor EXC_P EXC_N PICK_P PICK_N params: hext=0 state=1
.param hc=0.3 width=0.02 flip={hc + 3 * width} sharpness=0.005 memory=50n emf=1n

* Excitation coil, 20 ohm and 2 uH
* The field follows the terminal current, which includes the interwinding
* current. Sensing the coil alone closes a loop through the pickup and the
* interwinding capacitance that rings at about 60 MHz.
Vexc EXC_P exc_1 0
Rexc exc_1 exc_2 20
Lexc exc_2 EXC_N 2u

* core field, 100 uT per mA of coil current plus the external field
Hcoil coil 0 Vexc 100
Bfield field 0 V = v(coil) + {hext} * 1e-3

* core magnetisation on the branch that the memory picks
Bcore core 0 V = tanh((v(field) + {hc} * v(branch)) / {width})

* Branch memory
* It flips only where the field is past Hc by three transition widths, where
* both branches are saturated, so the flip itself moves the magnetisation by
* under 1%. The decaying term pins the starting state at the operating point.
Bbranch 0 branch I = ((1 - v(branch)) * (1 + tanh((v(field) - {flip}) / {sharpness}))
+ - (1 + v(branch)) * (1 + tanh((-v(field) - {flip}) / {sharpness}))) / (2 * {memory})
+ + 1e3 * ({state} - v(branch)) * exp(-time / 1n)
Cbranch branch 0 1

* pickup EMF, emf times dM/dt (1 nF carries the derivative as a current)
Cdm core dm {emf}
Vdm dm 0 0
Hpick pick_1 PICK_N Vdm 1

* pickup coil, 20 ohm and 2 uH
Rpick pick_1 pick_2 20
Lpick pick_2 PICK_P 2u

* interwinding capacitance
* Each pickup end sees both excitation ends alike, so a step of both (power-down) arrives as common
* mode, and the bridge's reversal, where one end rises as the other falls, nearly cancels.
Cw1 exc_1 PICK_P 1p
Cw2 exc_1 PICK_N 1p
Cw3 EXC_N PICK_P 1p
Cw4 EXC_N PICK_N 1p
.ends rv_sensor
