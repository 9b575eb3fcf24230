down level shifter rise and fall delays
* The comparator's two output inverters, as kit devices, drive IN from a 3.3 V pulse with
* 2 ns edges. OUT drives the D input of one logic flop.

.include sg13g2_stdcell.spice

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vhalf half 0 {vdd/2}
vhalfd halfd 0 {vddd/2}

* comparator output stage
vsrc src 0 pulse(0 {vdd} 100n 2n 2n 200n 400n)
xi1p o2 src vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1 m=1
xi1n o2 src 0 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xi2p in o2 vdda vdda sg13_hv_pmos w=4u l=0.45u ng=1 m=1
xi2n in o2 0 0 sg13_hv_nmos w=2u l=0.45u ng=1 m=1

xdut vdda vddd 0 in out rv_lvldown

* one flop of the logic, clock held low
xload q qn clk out vddd vddd 0 sg13g2_dfrbp_1
vclk clk 0 0

.control
set num_threads=1
save v(in) v(out) v(half) v(halfd)
tran 0.1n 500n 0 0.5n
meas tran t_in_rise when v(in)=v(half) rise=1
meas tran t_out_rise when v(out)=v(halfd) rise=1
meas tran t_in_fall when v(in)=v(half) fall=1
meas tran t_out_fall when v(out)=v(halfd) fall=1
let rise_ns = 1e9*(t_out_rise - t_in_rise)
let fall_ns = 1e9*(t_out_fall - t_in_fall)
let mismatch_ns = abs(rise_ns - fall_ns)
echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"
echo "mismatch_ns = $&mismatch_ns"
.endc
.end
