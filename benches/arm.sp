* arm: the drawn series arm's on-resistance against the gate code
.param vdd=3.3 vdig=1.8

* SUPPLIES AND GATE LINES
* TX series line at the code's VG_ON, every other line at 0 V
vbat vbat 0 {vdd}
vgnd vss 0 0
vg txs 0 1.2
vrxs rxs 0 0
vtxsh txsh 0 0
vrxsh rxsh 0 0
vvg vg 0 1.8
rirep irep 0 1g
rvrep vrep 0 1g

* ARM UNDER TEST, in the drawn core
* 100 uA DC from ANT through the TX series arm, TX at ground. The arm's devices are
* read each between its own drain and source, so the drawn straps between them,
* budgeted apart, stay out of the figure.
iarm 0 ant dc 100u
vtx tx 0 0
rrx rx 0 50
xcore ant tx rx txs rxs txsh rxsh vg irep vrep vbat vss siatra_core
.include ../build/layout/core_junctions.spice

.control
set land = -1
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let vgate = 1.2 + 0.04 * $code
  alter vg dc = $&vgate
  op
  let vds = 0
  foreach k 1 2 3 4
    let vds = vds + v(xcore.xtx_series_xm{$k}_d) - v(xcore.xtx_series_xm{$k}_s)
  end
  let ron = vds / 100u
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
