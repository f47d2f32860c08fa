* bias_opamp open-loop gain into the bias-node load, with the operating point held by a DC feedback path

xdut inp inn out ibias vcc 0 bias_opamp
vvcc vcc 0 {vdd}

* inp at the common mode with the AC drive
vinp inp 0 dc 1.15 ac 1

* DC feedback to inn, shifted so that out sits near 0.9 V. The 1 Gohm and 1 F
* put its pole near 0.2 nHz, so the loop is open at every AC point.
vshift fb out dc 0.25
rfb fb inn 1g
cfb inn 0 1

* bias current sunk by the DAC mirror
ibias ibias 0 10.5u
ribias ibias 0 100meg

* bias node: the input HBT's base resistor to about 0.85 V and the wiring
rload out nload 4.5k
vload nload 0 0.85
cload out 0 3p

.control
set num_threads=1
op
print v(out) v(inn) v(xdut.o1) v(xdut.tail)
ac dec 20 0.1 1g
let gain = v(out)
let gain_mag_db = db(gain)
let phase_deg = 180/pi*cph(gain)
meas ac gain_db find gain_mag_db at=1
meas ac ugf_hz when gain_mag_db=0 fall=1
meas ac phase_at_ugf find phase_deg at=ugf_hz
let phase_margin_deg = 180 + phase_at_ugf
print phase_margin_deg
.endc
.end
