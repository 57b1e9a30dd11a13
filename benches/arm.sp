* arm: series arm on-resistance against the gate code
.param vdd=3.3 vdig=1.8

* SUPPLIES AND GATE
vbat vbat 0 {vdd}
vg g 0 1.2

* ARM UNDER TEST
* 100 uA DC through the on arm, B at ground
iarm 0 a dc 100u
xarm a 0 g vbat 0 arm_series

.control
set land = -1
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let vgate = 1.2 + 0.04 * $code
  alter vg dc = $&vgate
  op
  let ron = v(a) / 100u
  echo "code $code vg_on $&vgate ron $&ron"
  if $code = 0
    echo "ron_code0_ohm = $&ron"
  end
  if $code = 15
    echo "ron_code15_ohm = $&ron"
  end
  if $land lt 0
    if ron le 7.5
      set land = $code
    end
  end
end
if $land lt 0
  echo "arm stays above 7.5 ohm at code 15"
  set land = 16
end
let spare_high = 15 - $land
echo "land_code = $land"
echo "spare_low = $land"
echo "spare_high = $&spare_high"
.endc
.end
