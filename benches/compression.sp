* asalna single-tone power sweep at 6.5 GHz, -60 dBm available and up, for the input 1 dB compression point

.include fixture.spice

xdut p1 p2 vcc vcc1 0 iref trim3 trim2 trim1 trim0 asalna
vvcc vcc 0 {vdd}
iiref 0 iref 50u

vs1 s1 0 dc 0 sin(0 0.63246m 6.5e9)
rs1 s1 p1 50
rmixer p2 0 100

.control
set num_threads=1
op
.endc

.include guard.spice

* Each level runs 30 ns from the operating point, and the reduction reads the tone in the last
* two 10 ns windows (65 cycles each). The file index counts the levels from the bottom, and
* asalna_meas.compression holds the same list.
* Levels far into compression take minutes each and do not settle, so the sweep stops after the
* first level whose gain, estimated here over the last window, is 2 dB below the lowest level's.
.control
set wr_singlescale
set wr_vecnames
save v(s1) v(p2)

* the counters go in the const plot, the one plot that destroy all keeps
setplot const
let index = 0
let first_gain = 0
foreach level -60 -55 -50 -45 -40 -38 -36 -35 -34 -33 -32 -31 -30 -29 -28 -27 -26 -25 -24 -23 -22 -21 -20 -18 -16 -14 -12 -10 -8 -6 -4 -2 0
  destroy all
  let amplitude = sqrt(8*50*1e-3*10^($level/10))
  alter @vs1[sin] = [ 0 $&amplitude 6.5e9 ]
  tran 2p 30n 0 2p
  linearize v(s1) v(p2)
  wrdata compression_{$&index}.txt v(s1) v(p2)

  * gain estimate over the last window
  let last = time ge 20n
  let angle = 2*pi*6.5e9*time
  let in_phase = mean(last*v(p2)*cos(angle))
  let quadrature = mean(last*v(p2)*sin(angle))
  let gain = 2*sqrt(in_phase^2 + quadrature^2)/mean(last)/amplitude
  if index = 0
    let first_gain = gain
  end
  let index = index + 1
  if gain < first_gain*10^(-2/20)
    break
  end
end
.endc
