* bias guard: Q1's current and x - vref at the operating point, written for the reduction
* Q1's current is the mean of the vcc1 pin's (less the cascode's base current) and Le's
* (plus Q1's base current), to about 1/beta^2; device names do not survive extraction.
.control
let q1_ic = (i(vvcc1) + i(l.xdut.xle.lcoil))/2
let x_vref = v(xdut.x) - v(xdut.vref)
let q1_target = 3.5m*(32 + 6)/38
print q1_ic x_vref
echo "q1_ic = $&q1_ic" > bias.txt
echo "x_vref = $&x_vref" >> bias.txt
echo "code = 6" >> bias.txt
if abs(q1_ic/q1_target - 1) > 0.1
  echo "Error: Q1 takes $&q1_ic A at the operating point, outside 10% of $&q1_target A"
end
.endc
