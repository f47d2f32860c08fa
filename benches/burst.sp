* asalna input overload, a 20 ns burst at 6.5 GHz, code 6; make ratings sets the level in dBm available

.include fixture.spice

.param level=0
.csparam level_dbm={level}
.param amplitude={sqrt(8*50*1e-3*pow(10, level/10))}

xdut p1 p2 vcc vcc1 0 iref trim3 trim2 trim1 trim0 asalna
vvcc vcc 0 {vdd}
iiref 0 iref 50u

* burst from 0 to 20 ns; the second sine, 130 whole cycles later, cancels the first
* The burst starts at once. One that started at 1 ns stopped the run at ff_hot and +10 dBm,
* with "timestep too small" in Q3 at 0.93 ns after large steps through the idle nanosecond.
vburst s1 0 dc 0 sin(0 {amplitude} 6.5e9 0)
vstop s1 s2 dc 0 sin(0 {amplitude} 6.5e9 20n)
rs1 s2 p1 50
rmixer p2 0 100

.control
set num_threads=1
op
.endc

.include guard.spice

* The run lasts 800 ns from the operating point. The truncation error holds the step near
* 1 ps in the burst, where a run held to 2 ps gave the same peaks within 4 mV. The step may
* grow to 200 ps in the recovery, which moved no figure by more than 0.01 ns or 1 mV from
* a run held to 50 ps.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* replica emitters
set replica_emitters = ( rea reb rec red )

save v(s2) i(vvcc1) i(l.xdut.xle.lcoil) v(xdut.b1) v(xdut.e1) v(xdut.istack) v(xdut.x) v(xdut.vref)
save v(xdut.xcore.ce1) v(xdut.xcore.c1) v(xdut.xcore.cb) v(xdut.xcore.b2) v(xdut.xcore.c2) v(xdut.xcore.e2)
save v(xdut.xcore.ce3) v(xdut.xcore.e3) v(xdut.xcore.c3) v(xdut.xcore.s3) v(xdut.xcore.s4)
save v(xdut.xcore.rbase) v(xdut.xcore.cf)
foreach emitter $replica_emitters
  save v(xdut.xcore.$emitter)
end
tran 2p 800n 0 200p

let source = v(s2)
let q1_ic = (i(vvcc1) + i(l.xdut.xle.lcoil))/2
let cb = v(xdut.xcore.cb)

* collector-emitter and reverse base-emitter voltage of every HBT
let vce_q1 = v(xdut.xcore.ce1) - v(xdut.e1)
let veb_q1 = v(xdut.e1) - v(xdut.b1)
let vce_qc1 = v(xdut.xcore.c1) - v(xdut.xcore.ce1)
let veb_qc1 = v(xdut.xcore.ce1) - v(xdut.xcore.cb)
let vce_q2 = v(xdut.xcore.c2) - v(xdut.xcore.e2)
let veb_q2 = v(xdut.xcore.e2) - v(xdut.xcore.b2)
let vce_q3 = v(xdut.xcore.ce3) - v(xdut.xcore.e3)
let veb_q3 = v(xdut.xcore.e3) - v(xdut.xcore.e2)
let vce_qc3 = v(xdut.xcore.c3) - v(xdut.xcore.ce3)
let veb_qc3 = v(xdut.xcore.ce3) - v(xdut.xcore.cb)
let vce_q2s = v(xdut.istack) - v(xdut.xcore.s3)
let veb_q2s = v(xdut.xcore.s3) - v(xdut.istack)
let vce_q3s = v(xdut.xcore.s3) - v(xdut.xcore.s4)
let veb_q3s = v(xdut.xcore.s4) - v(xdut.xcore.s3)
let vce_qf = v(xdut.xcore.cf) - v(xdut.vref)
let veb_qf = v(xdut.vref) - v(xdut.xcore.cb)

* the replica's worst device, pointwise
let vce_qr = 0*time - 100
let veb_qr = 0*time - 100
foreach emitter $replica_emitters
  let vce_one = v(xdut.x) - v(xdut.xcore.$emitter)
  let veb_one = v(xdut.xcore.$emitter) - v(xdut.xcore.rbase)
  let vce_qr = (vce_qr + vce_one + abs(vce_qr - vce_one))/2
  let veb_qr = (veb_qr + veb_one + abs(veb_qr - veb_one))/2
end

wrdata burst.txt source q1_ic cb vce_q1 veb_q1 vce_qc1 veb_qc1 vce_q2 veb_q2 vce_q3 veb_q3 vce_qc3 veb_qc3 vce_q2s veb_q2s vce_q3s veb_q3s vce_qr veb_qr vce_qf veb_qf
echo "level_dbm = $&level_dbm" > case.txt
.endc
