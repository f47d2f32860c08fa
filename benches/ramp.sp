* asalna supply ramp, supply and reference from zero; make ratings sets the ramp in ns and the code

.include fixture.spice

.param ramp_ns=10
.csparam ramp_length={ramp_ns}
.csparam ramp_code={code}

xdut p1 p2 vcc vcc1 0 iref trim3 trim2 trim1 trim0 asalna
vvcc vcc 0 pwl(0 0 {ramp_ns*1e-9} {vdd})
iiref 0 iref pwl(0 0 {ramp_ns*1e-9} 50u)
rs1 p1 0 50
rmixer p2 0 100

* The run starts every node at zero, as at power-up, and lasts 1 us past the ramp at steps
* of up to 0.2 ns.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* replica emitters
set replica_emitters = ( rea reb rec red )

save v(vcc) i(vvcc1) i(l.xdut.xle.lcoil) v(xdut.e1) v(xdut.istack) v(xdut.x) v(xdut.vref)
save v(xdut.xcore.ce1) v(xdut.xcore.c1) v(xdut.xcore.c2) v(xdut.xcore.e2)
save v(xdut.xcore.ce3) v(xdut.xcore.e3) v(xdut.xcore.c3) v(xdut.xcore.s3) v(xdut.xcore.s4) v(xdut.xcore.cf)
foreach emitter $replica_emitters
  save v(xdut.xcore.$emitter)
end

let stop_time = ramp_length*1n + 1u
tran 0.2n $&stop_time 0 0.2n uic

let q1_ic = (i(vvcc1) + i(l.xdut.xle.lcoil))/2

* collector-emitter voltage of every HBT
let vce_q1 = v(xdut.xcore.ce1) - v(xdut.e1)
let vce_qc1 = v(xdut.xcore.c1) - v(xdut.xcore.ce1)
let vce_q2 = v(xdut.xcore.c2) - v(xdut.xcore.e2)
let vce_q3 = v(xdut.xcore.ce3) - v(xdut.xcore.e3)
let vce_qc3 = v(xdut.xcore.c3) - v(xdut.xcore.ce3)
let vce_q2s = v(xdut.istack) - v(xdut.xcore.s3)
let vce_q3s = v(xdut.xcore.s3) - v(xdut.xcore.s4)
let vce_qf = v(xdut.xcore.cf) - v(xdut.vref)

* the replica's worst device, pointwise
let vce_qr = 0*time - 100
foreach emitter $replica_emitters
  let vce_one = v(xdut.x) - v(xdut.xcore.$emitter)
  let vce_qr = (vce_qr + vce_one + abs(vce_qr - vce_one))/2
end

wrdata ramp.txt v(vcc) q1_ic vce_q1 vce_qc1 vce_q2 vce_q3 vce_qc3 vce_q2s vce_q3s vce_qr vce_qf
echo "ramp_ns = $&ramp_length" > case.txt
echo "code = $&ramp_code" >> case.txt
.endc
