rv_sensor check with an ideal 10 mA, 100 kHz triangle
.include rv_sensor.spice
.param field=0

* the triangle starts at zero going up, with the core in its positive state
Iexc exc_n exc_p pwl(0 0 2.5u 10m 7.5u -10m 12.5u 10m 17.5u -10m 22.5u 10m 27.5u -10m 32.5u 10m 37.5u -10m)
Vret exc_n 0 0
xsensor exc_p exc_n pick_p pick_n rv_sensor hext={field}
Vpick pick_n 0 0
Rload pick_p 0 1meg

.options method=gear reltol=1e-4
.tran 1n 33u 0 1n

.control
set num_threads=1
foreach field 0 100 -100
  alterparam field = $field
  reset
  run
  let pick = v(pick_p) - v(pick_n)
  let slope = deriv(pick)

  * up-switch while the current rises, down-switch while it falls, next up-switch
  meas tran up_start when pick=5m rise=1 from=17.7u to=22.3u
  meas tran up_end when pick=5m fall=1 from=17.7u to=22.3u
  meas tran up_time when slope=0 fall=1 from=$&up_start to=$&up_end
  meas tran up_peak max pick from=17.7u to=22.3u
  meas tran down_start when pick=-5m fall=1 from=22.7u to=27.3u
  meas tran down_end when pick=-5m rise=1 from=22.7u to=27.3u
  meas tran down_time when slope=0 rise=1 from=$&down_start to=$&down_end
  meas tran down_peak min pick from=22.7u to=27.3u
  meas tran next_start when pick=5m rise=1 from=27.7u to=32.3u
  meas tran next_end when pick=5m fall=1 from=27.7u to=32.3u
  meas tran next_time when slope=0 fall=1 from=$&next_start to=$&next_end

  let difference_us = ((down_time - up_time) - (next_time - down_time)) * 1e6
  let up_mv = up_peak * 1e3
  let down_mv = down_peak * 1e3
  echo "field_ut = $field"
  echo "difference_us = $&difference_us"
  echo "up_peak_mv = $&up_mv"
  echo "down_peak_mv = $&down_mv"
end
echo "done = 1"
.endc
.end
