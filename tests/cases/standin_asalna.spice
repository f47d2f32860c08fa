* asalna stand-in for the trim procedure's tests, same ports as the real top

.subckt asalna rf_in rf_out vcc vcc1 gnd iref trim3 trim2 trim1 trim0
rin rf_in gnd 1k
rout rf_out gnd 1k
xcore vcc1 nset e1 gnd standin_core
xle e1 gnd gnd coil l=0.32n

* reference input, sinks iref
vsense iref nref 0
xqref nref nref gnd gnd npn13G2

* behavioural DAC, I_set = 51 iref (32 + code) / 38, scaled so that Q1 lands near 3.5 mA at code 6
bset vcc nset i = 51*i(vsense)*(32 + 8*(v(trim3) > 0.5*v(vcc)) + 4*(v(trim2) > 0.5*v(vcc)) + 2*(v(trim1) > 0.5*v(vcc)) + (v(trim0) > 0.5*v(vcc)))/38
.ends asalna
