* asalna bias loop gain by Tian's method, probe between the op-amp output and the bias node, codes 0, 6 and 15

.include fixture.spice

* The top cell opened at the bias node for the probe. Apart from xamp's output and the
* two probe sources it must equal cells/asalna.spice, which tests/test_benches.py checks.
.subckt asalna_loop rf_in rf_out vcc vcc1 gnd iref trim3 trim2 trim1 trim0
xladder rf_in b1 gnd input_ladder
xcore b1 e1 lpk1 vcc lpk rf_out bias x vref istack gnd rf_core
xle e1 gnd gnd coil l=0.32n
xlpk vcc lpk gnd coil l=0.3n
xlpk1 vcc1 lpk1 gnd coil l=1.8n
xcwb1 b1 gnd cparasitic c=20f
xcwe1 e1 gnd cparasitic c=10f
xcwlpk lpk gnd cparasitic c=10f
xcwlpk1 lpk1 gnd cparasitic c=10f
xcwout rf_out gnd cparasitic c=15f
xamp x vref amp_out iamp vcc gnd bias_opamp
xdac iref trim3 trim2 trim1 trim0 x istack iamp vcc gnd trim_dac
vprobe amp_out bias dc 0 ac 1
iprobe gnd bias dc 0 ac 0
.ends asalna_loop

xdut p1 p2 vcc vcc1 0 iref trim3 trim2 trim1 trim0 asalna_loop
vvcc vcc 0 {vdd}
iiref 0 iref 50u
rs1 p1 0 50
rmixer p2 0 100

.control
set num_threads=1
let margins = vector(3)
let crossings = vector(3)
let index = 0
foreach code_value 0 6 15
  alterparam code=$code_value
  reset

  * A failed measure would otherwise keep the previous code's value.
  destroy all
  op

  * bias guard, centred on the current that the code sets
  let q1_ic = (i(vvcc1) + i(l.xdut.xle.lcoil))/2
  let x_vref = v(xdut.x) - v(xdut.vref)
  let q1_target = 3.5m*(32 + $code_value)/38
  echo "code $code_value"
  print q1_ic x_vref
  if abs(q1_ic/q1_target - 1) > 0.1
    echo "Error: Q1 takes $&q1_ic A at code $code_value, outside 10% of $&q1_target A"
  end

  * voltage injection, then current injection
  alter @v.xdut.vprobe[acmag]=1
  alter @i.xdut.iprobe[acmag]=0
  ac dec 40 1k 1g
  set voltage_run = $curplot
  let tv = -v(xdut.amp_out)/v(xdut.bias)
  alter @v.xdut.vprobe[acmag]=0
  alter @i.xdut.iprobe[acmag]=1
  ac dec 40 1k 1g
  let ti = -i(v.xdut.vprobe)/(1 + i(v.xdut.vprobe))

  * Tian's loop gain from the two runs
  let loop_gain = ({$voltage_run}.tv*ti - 1)/({$voltage_run}.tv + ti + 2)
  let gain_db = db(loop_gain)
  let phase_deg = 180/pi*cph(loop_gain)
  meas ac ugf_hz when gain_db=0 fall=1
  meas ac phase_at_ugf find phase_deg at=ugf_hz
  let margins[index] = 180 + phase_at_ugf
  let crossings[index] = ugf_hz
  let index = index + 1
end

let pm_code0 = margins[0]
let pm_code6 = margins[1]
let pm_code15 = margins[2]
let ugf_code0_mhz = crossings[0]/1e6
let ugf_code6_mhz = crossings[1]/1e6
let ugf_code15_mhz = crossings[2]/1e6
let phase_margin_deg = vecmin(margins)
print pm_code0 pm_code6 pm_code15 ugf_code0_mhz ugf_code6_mhz ugf_code15_mhz phase_margin_deg
.endc
