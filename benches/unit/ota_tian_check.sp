Loop-probe arithmetic against a loop with a known gain
* Ideal amplifier of gain 1000 behind 10 kohm, 30 k / 10 k divider back to its
* input and 1 nF on the divider. At 1 Hz the loop gain is 1000 x Zl/(Zl + 10k) x 1/4.
e1 ai 0 in 0 -1000
ro ai a 10k
vi b a dc 0 ac 1
ii 0 a dc 0 ac 0
rf b in 30k
rin in 0 10k
cl b 0 1n

.control
ac lin 1 1 1
alter vi acmag = 0
alter ii acmag = 1
ac lin 1 1 1

* same expressions as the stability benches
let tv = -ac1.v(a)/ac1.v(b)
let ti = -(1 + i(vi))/i(vi)
let t = (tv*ti - 1)/(tv + ti + 2)

* expected value by hand
let w = 2*pi*1
let zl = 40e3/(1 + j(w)*40e3*1e-9)
let expected = 1000*zl/(zl + 10e3)/4
let error = mag(t - expected)/mag(expected)
print mag(t) mag(expected) error
if error > 1e-6
  echo "ota_tian_check: loop gain does not match the hand value"
  quit 1
end
echo "ota_tian_check: loop gain matches"
.endc
.end
