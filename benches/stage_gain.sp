* asalna stage gains from 3.1 to 10.6 GHz in the whole amplifier, port 1 at 50 ohm, mixer load

.include fixture.spice

xdut p1 p2 vcc vcc1 0 iref trim3 trim2 trim1 trim0 asalna
vvcc vcc 0 {vdd}
iiref 0 iref 50u

vs1 s1 0 dc 0 ac 1
rs1 s1 p1 50
rs2 p2 0 100

.control
set num_threads=1
op
.endc

.include guard.spice

.control
ac lin 76 3.1e9 10.6e9
* stage 1 from Q1's base to the cascode's collector, stage 2 from there to the output
let stage1_db = db(v(xdut.xcore.c1)/v(xdut.b1))
let stage2_db = db(v(p2)/v(xdut.xcore.c1))
let stage1_span_db = vecmax(stage1_db) - vecmin(stage1_db)
let stage2_span_db = vecmax(stage2_db) - vecmin(stage2_db)
let stage2_min_db = vecmin(stage2_db)
let stage2_max_db = vecmax(stage2_db)
print stage1_span_db stage2_span_db stage2_min_db stage2_max_db
.endc
