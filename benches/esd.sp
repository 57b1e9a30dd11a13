siatra esd: ANT's DC voltage at the HBM peak current each way, through both ESD strings
* ANT's rated HBM level
.param hbm_v=1000

* WHAT THE ARMS STAND
* The off arm's device at ANT holds its gate at 0 V through R_G, so its gate oxide sees all
* of ANT's voltage: the kit's nfet_01v8 oxide at the corner's thickness, at 15 MV/cm.
.param ebd_v_per_cm=15e6
.csparam hbm_v={hbm_v}
.csparam v_arm={sw_tox_lv_corner*100*ebd_v_per_cm}

* STRINGS
* VBAT is not powered during a zap, so only the clamp holds it.
xgnd ant vbat 0 esd_gnd
xvbat ant vbat 0 esd_vbat

* CHIP-LEVEL VBAT-VSS CLAMP
* Assumed 1.0 V holding voltage and 1.0 ohm with the VBAT and VSS buses (docs/esd.md)
bclamp vbat 0 i = max(v(vbat) - 1.0, 0) / 1.0

* HBM SOURCE
iesd 0 ant dc 0

.control
* DIODE SERIES RESISTANCE
* The kit's ESD diode card puts 1.1101 ohm in front of a diode of 102 um of junction edge,
* the size that the kit's analog ESD pad draws, so a diode's resistance is 113.2 ohm um
* over its own perimeter. The card's rs is per unit area: rs = 113.2 * area / perimeter.
let edge_ohm_um = 113.2
foreach k 1 2 3 4
  let area = @d.xgnd.xd{$k}.dsky130_fd_pr__diode_pw2nd_05v5[area]
  let perim = @d.xgnd.xd{$k}.dsky130_fd_pr__diode_pw2nd_05v5[pj]
  let rs = edge_ohm_um * area / perim
  altermod xgnd.xd$k:ndiode rs = $&rs
  let area = @d.xvbat.xd{$k}.dsky130_fd_pr__diode_pd2nw_05v5[area]
  let perim = @d.xvbat.xd{$k}.dsky130_fd_pr__diode_pd2nw_05v5[pj]
  let rs = edge_ohm_um * area / perim
  altermod xvbat.xd$k:pdiode rs = $&rs
end

* HBM PEAK EACH WAY
let ipeak = hbm_v / 1500
let ineg = -ipeak
dc iesd $&ipeak $&ipeak 1
set v_pos = "$&v(ant)"
set v_clamp = "$&v(vbat)"
dc iesd $&ineg $&ineg 1
set v_neg = "$&v(ant)"

* HBM LEVEL AT WHICH ANT REACHES WHAT THE ARMS STAND
dc iesd 0 6 5m
meas dc i_pos_a when v(ant)=$&v_arm
set i_pos = "$&i_pos_a"
dc iesd 0 -6 -5m
let v_arm_neg = -v_arm
meas dc i_neg_a when v(ant)=$&v_arm_neg
set i_neg = "$&i_neg_a"

let v_ant_pos_v = $v_pos
let v_ant_neg_v = -$v_neg
let arm_margin_v = v_arm - max(v_ant_pos_v, v_ant_neg_v)
let hbm_arm_pos_v = 1500 * $i_pos
let hbm_arm_neg_v = -1500 * $i_neg
let hbm_arm_limit_v = min(hbm_arm_pos_v, hbm_arm_neg_v)
echo "v_clamp_v = $v_clamp"
echo "v_arm_v = $&v_arm"
print v_ant_pos_v v_ant_neg_v arm_margin_v hbm_arm_pos_v hbm_arm_neg_v hbm_arm_limit_v
.endc
.end
