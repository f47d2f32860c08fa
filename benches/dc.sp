* asalna supply current and HBT collector-emitter voltages, after a supply ramp to steady state

.include fixture.spice

xdut p1 p2 vcc vcc1 0 iref trim3 trim2 trim1 trim0 asalna

* supply and reference ramp together over 1 us
vvcc vcc 0 pwl(0 0 1u {vdd})
iiref 0 iref pwl(0 0 1u 50u)

* ports idle: 50 ohm source, mixer load
rs1 p1 0 50
rmixer p2 0 100

.save v(vcc) i(vvcc) i(vvcc1)
.save v(xdut.e1) v(xdut.x) v(xdut.vref) v(xdut.istack)
.save v(xdut.xcore.ce1) v(xdut.xcore.c1) v(xdut.xcore.c2) v(xdut.xcore.e2)
.save v(xdut.xcore.ce3) v(xdut.xcore.e3) v(xdut.xcore.c3) v(xdut.xcore.s3) v(xdut.xcore.s4) v(xdut.xcore.rea) v(xdut.xcore.cf)
.save i(l.xdut.xle.lcoil)

.control
set num_threads=1
tran 10n 10u 0 20n

* steady state over the last microsecond
* Q1: mean of the vcc1 pin and Le, as in guard.spice
let q1_ic_t = (i(vvcc1) + i(l.xdut.xle.lcoil))/2
let x_vref_t = v(xdut.x) - v(xdut.vref)
meas tran q1_ic avg q1_ic_t from=9u to=10u
meas tran x_vref avg x_vref_t from=9u to=10u
meas tran icc avg i(vvcc) from=9u to=10u

* every HBT: Q1, its cascode, Q2, Q3, Q3's cascode, the stack, the replica and the vref follower
let vce_q1 = v(xdut.xcore.ce1) - v(xdut.e1)
let vce_qc1 = v(xdut.xcore.c1) - v(xdut.xcore.ce1)
let vce_q2 = v(xdut.xcore.c2) - v(xdut.xcore.e2)
let vce_q3 = v(xdut.xcore.ce3) - v(xdut.xcore.e3)
let vce_qc3 = v(xdut.xcore.c3) - v(xdut.xcore.ce3)
let vce_q2s = v(xdut.istack) - v(xdut.xcore.s3)
let vce_q3s = v(xdut.xcore.s3) - v(xdut.xcore.s4)
let vce_qr = v(xdut.x) - v(xdut.xcore.rea)
let vce_qf = v(xdut.xcore.cf) - v(xdut.vref)
meas tran vq1 avg vce_q1 from=9u to=10u
meas tran vqc1 avg vce_qc1 from=9u to=10u
meas tran vq2 avg vce_q2 from=9u to=10u
meas tran vq3 avg vce_q3 from=9u to=10u
meas tran vqc3 avg vce_qc3 from=9u to=10u
meas tran vq2s avg vce_q2s from=9u to=10u
meas tran vq3s avg vce_q3s from=9u to=10u
meas tran vqr avg vce_qr from=9u to=10u
meas tran vqf avg vce_qf from=9u to=10u

* bias guard: the figures exist only with Q1 within 10% of 3.5 mA
let q1_target = 3.5m
if abs(q1_ic/q1_target - 1) > 0.1
  echo "Error: Q1 takes $&q1_ic A in steady state, outside 10% of $&q1_target A"
else
  let icc_ma = -icc*1000
  let vce = vector(9)
  let vce[0] = vq1
  let vce[1] = vqc1
  let vce[2] = vq2
  let vce[3] = vq3
  let vce[4] = vqc3
  let vce[5] = vq2s
  let vce[6] = vq3s
  let vce[7] = vqr
  let vce[8] = vqf
  let vce_max_v = vecmax(vce)
  print icc_ma vce_max_v
end
.endc
