* asalna bias start-up, supply and reference ramped from zero in 1 us, codes 0, 6 and 15

.include fixture.spice

xdut p1 p2 vcc vcc1 0 iref trim3 trim2 trim1 trim0 asalna
vvcc vcc 0 pwl(0 0 1u {vdd})
iiref 0 iref pwl(0 0 1u 50u)
rs1 p1 0 50
rmixer p2 0 100

.control
set num_threads=1
let settles = vector(3)
let index = 0
foreach code_value 0 6 15
  alterparam code=$code_value
  reset

  * A failed measure would otherwise keep the previous code's value.
  destroy all
  save i(vvcc1) i(l.xdut.xle.lcoil) v(xdut.x) v(xdut.vref)

  * uic starts every node at zero, as at power-up
  tran 2n 12u 0 2n uic
  let q1_ic_t = (i(vvcc1) + i(l.xdut.xle.lcoil))/2
  let x_vref_t = v(xdut.x) - v(xdut.vref)
  * the waveform, for the datasheet's start-up curve
  set wr_singlescale
  set wr_vecnames
  wrdata startup_code{$code_value}.txt q1_ic_t x_vref_t
  meas tran q1_ic avg q1_ic_t from=10u to=12u
  meas tran x_vref avg x_vref_t from=10u to=12u

  * bias guard, centred on the current that the code sets
  let q1_target = 3.5m*(32 + $code_value)/38
  echo "code $code_value"
  if abs(q1_ic/q1_target - 1) > 0.1
    echo "Error: Q1 takes $&q1_ic A at code $code_value, outside 10% of $&q1_target A"
  end

  * last time Q1 is outside 1% of its final value, from the end of the ramp
  let q1_error = abs(q1_ic_t/q1_ic - 1)
  meas tran last_out when q1_error=0.01 cross=last
  let settles[index] = (last_out - 1u)*1e6
  let index = index + 1
end

let settle_code0_us = settles[0]
let settle_code6_us = settles[1]
let settle_code15_us = settles[2]
let settle_us = vecmax(settles)
print settle_code0_us settle_code6_us settle_code15_us settle_us
.endc
