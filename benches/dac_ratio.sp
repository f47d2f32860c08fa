* trim_dac output current at codes 0, 6 and 15, and the code-15 to code-0 ratio against 47/32

.param code=0
.param bit3='floor(code/8)'
.param bit2='floor(code/4)-2*floor(code/8)'
.param bit1='floor(code/2)-2*floor(code/4)'
.param bit0='code-2*floor(code/2)'

xdut iref trim3 trim2 trim1 trim0 iset istack iamp vcc 0 trim_dac
vvcc vcc 0 {vdd}

* reference, with a 1 Mohm leak
iiref 0 iref 50u
rref iref 0 1meg

* outputs held where the amplifier keeps them
viset iset 0 1.2
vistack istack 0 1.6
viamp iamp 0 1.5

* trim pins at 0 or vcc through 1 kohm
etrim3 t3 0 vcc 0 {bit3}
etrim2 t2 0 vcc 0 {bit2}
etrim1 t1 0 vcc 0 {bit1}
etrim0 t0 0 vcc 0 {bit0}
rtrim3 t3 trim3 1k
rtrim2 t2 trim2 1k
rtrim1 t1 trim1 1k
rtrim0 t0 trim0 1k

.control
set num_threads=1
let currents = vector(3)
let index = 0
foreach code_value 0 6 15
  alterparam code=$code_value
  reset

  * A failed run would otherwise keep the previous code's value.
  destroy all
  op
  let currents[index] = abs(i(viset))
  let index = index + 1
end

let iset_code0_ua = currents[0]*1e6
let iset_code6_ua = currents[1]*1e6
let iset_code15_ua = currents[2]*1e6
let ratio_error_pct = 100*abs(currents[2]/currents[0]/(47/32) - 1)
print iset_code0_ua iset_code6_ua iset_code15_ua ratio_error_pct
.endc

.end
