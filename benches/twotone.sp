* asalna two-tone sweep at 6.5 GHz, tones 50 MHz apart, -70 to -20 dBm a tone

.include fixture.spice

xdut p1 p2 vcc vcc1 0 iref trim3 trim2 trim1 trim0 asalna
vvcc vcc 0 {vdd}
iiref 0 iref 50u

* two tones in series behind 50 ohm; 0.2 mV peak each is -70 dBm available a tone
vs1 s1 0 dc 0 sin(0 0.2m 6.475e9)
vs2 s2 s1 dc 0 sin(0 0.2m 6.525e9)
rs1 s2 p1 50
rmixer p2 0 100

.control
set num_threads=1
op
.endc

.include guard.spice

* Each level settles for 20 ns and then holds 40 ns, whole cycles of the 25 MHz grid that
* both tones and their products sit on. The file index counts the levels from -70 dBm up.
.control
set wr_singlescale
set wr_vecnames
save v(p2)

* -70 dBm
destroy all
alter @vs1[sin] = [ 0 0.2m 6.475e9 ]
alter @vs2[sin] = [ 0 0.2m 6.525e9 ]
tran 2p 60n 0 2p
linearize v(p2)
wrdata twotone_0.txt v(p2)

* -65 dBm
destroy all
alter @vs1[sin] = [ 0 0.35566m 6.475e9 ]
alter @vs2[sin] = [ 0 0.35566m 6.525e9 ]
tran 2p 60n 0 2p
linearize v(p2)
wrdata twotone_1.txt v(p2)

* -60 dBm
destroy all
alter @vs1[sin] = [ 0 0.63246m 6.475e9 ]
alter @vs2[sin] = [ 0 0.63246m 6.525e9 ]
tran 2p 60n 0 2p
linearize v(p2)
wrdata twotone_2.txt v(p2)

* -55 dBm
destroy all
alter @vs1[sin] = [ 0 1.1247m 6.475e9 ]
alter @vs2[sin] = [ 0 1.1247m 6.525e9 ]
tran 2p 60n 0 2p
linearize v(p2)
wrdata twotone_3.txt v(p2)

* -50 dBm
destroy all
alter @vs1[sin] = [ 0 2m 6.475e9 ]
alter @vs2[sin] = [ 0 2m 6.525e9 ]
tran 2p 60n 0 2p
linearize v(p2)
wrdata twotone_4.txt v(p2)

* -45 dBm
destroy all
alter @vs1[sin] = [ 0 3.5566m 6.475e9 ]
alter @vs2[sin] = [ 0 3.5566m 6.525e9 ]
tran 2p 60n 0 2p
linearize v(p2)
wrdata twotone_5.txt v(p2)

* -40 dBm
destroy all
alter @vs1[sin] = [ 0 6.3246m 6.475e9 ]
alter @vs2[sin] = [ 0 6.3246m 6.525e9 ]
tran 2p 60n 0 2p
linearize v(p2)
wrdata twotone_6.txt v(p2)

* -35 dBm
destroy all
alter @vs1[sin] = [ 0 11.247m 6.475e9 ]
alter @vs2[sin] = [ 0 11.247m 6.525e9 ]
tran 2p 60n 0 2p
linearize v(p2)
wrdata twotone_7.txt v(p2)

* -30 dBm
destroy all
alter @vs1[sin] = [ 0 20m 6.475e9 ]
alter @vs2[sin] = [ 0 20m 6.525e9 ]
tran 2p 60n 0 2p
linearize v(p2)
wrdata twotone_8.txt v(p2)

* -25 dBm
destroy all
alter @vs1[sin] = [ 0 35.566m 6.475e9 ]
alter @vs2[sin] = [ 0 35.566m 6.525e9 ]
tran 2p 60n 0 2p
linearize v(p2)
wrdata twotone_9.txt v(p2)

* -20 dBm
destroy all
alter @vs1[sin] = [ 0 63.246m 6.475e9 ]
alter @vs2[sin] = [ 0 63.246m 6.525e9 ]
tran 2p 60n 0 2p
linearize v(p2)
wrdata twotone_10.txt v(p2)
.endc
