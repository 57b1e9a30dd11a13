* TRIM AT 25 C
* The MSB-first search of siatra_trim, one operating point a bit, on COMP through
* the transistors. The deck names its sources vcode0..vcode3, vtrimen, iirep,
* vvtrim and rvtrim, and includes tester.inc. It leaves the code in the variable
* code and the CODE sources at that code, and returns to the corner's temperature
* with the tester's IREP and VTRIM released.
* Vectors live in the plot of one analysis, so values that cross analyses are
* kept in variables.
set tcorner = $temp
option temp=25
op
let vh = v(vdig)
set vhigh = "$&vh"
let irep_now = irep_test
let vtrim_now = vtrim_test
alter vtrimen dc = $vhigh
alter vvtrim dc = vtrim_now
alter iirep dc = irep_now
set code = 0
foreach weight 8 4 2 1
  let trial = $code + $weight
  set trial = "$&trial"
  let bit0 = $vhigh * (trial - 2 * floor(trial / 2))
  let bit1 = $vhigh * (floor(trial / 2) - 2 * floor(trial / 4))
  let bit2 = $vhigh * (floor(trial / 4) - 2 * floor(trial / 8))
  let bit3 = $vhigh * floor(trial / 8)
  alter vcode0 dc = bit0
  alter vcode1 dc = bit1
  alter vcode2 dc = bit2
  alter vcode3 dc = bit3
  op
  if v(comp) gt $vhigh / 2
    set code = $trial
  end
end

* LAST COMPARE
let bit0 = $vhigh * ($code - 2 * floor($code / 2))
let bit1 = $vhigh * (floor($code / 2) - 2 * floor($code / 4))
let bit2 = $vhigh * (floor($code / 4) - 2 * floor($code / 8))
let bit3 = $vhigh * floor($code / 8)
alter vcode0 dc = bit0
alter vcode1 dc = bit1
alter vcode2 dc = bit2
alter vcode3 dc = bit3
op
let comp_last = v(comp) gt $vhigh / 2
let fail = ($code = 15 and comp_last) or ($code = 0 and not comp_last)
set trim_fail = "$&fail"

* RELEASE THE TESTER
* An open VTRIM pin is left with 10 Mohm of leakage to the tester's 0 V.
alter iirep dc = 0
alter vvtrim dc = 0
alter rvtrim r = 10meg
alter vtrimen dc = 0
option temp=$tcorner
echo "code = $code"
echo "trim_fail = $trim_fail"
