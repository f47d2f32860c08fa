* asalna S21 at 6.5 GHz, port 1 at 50 ohm, port 2 at 100 ohm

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
ac lin 1 6.5e9 6.5e9
let s21_db = db(2*v(p2)/v(s1)*sqrt(50/100))
echo "s21_6g5_db = $&s21_db"
.endc
