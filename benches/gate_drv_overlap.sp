gate_drv overlap: both series gate lines above 0.3 V together, at a TXEN rise and a TXEN fall
.param vdd=3.3 vdig=1.8

* SUPPLIES
vbat vbat 0 {vdd}
vdig vdig 0 {vdig}

* VG_ON at its top code: 1.8 V through 1 kohm onto C_DEC (four 70 x 70 um MIM)
vvg vg_s 0 1.8
rvg vg_s vg 1k
xcdec1 vg 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xcdec2 vg 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xcdec3 vg 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xcdec4 vg 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* CONTROL, 1 kohm sources with 1 ns edges
* RX mode at start, TX from 0.5 us, RX again from 2 us
vtxen txen_s 0 pwl(0 0 0.5u 0 0.501u {vdig} 2u {vdig} 2.001u 0)
rtxen txen_s txen 1k
voff off_s 0 0
roff off_s off 1k

xdut txen vg txs rxs txsh rxsh off vdig 0 gate_drv

* LOAD: each line's next stage, the core's arms from their schematics
* (series: four W 480 um devices, each behind a 50 kohm gate resistor; shunt: four W 150 um).
* The arms are drawn and checked inside siatra_core, so they come in here as
* their xschem netlists, not as cells of this configuration.
.subckt arm_series A B G VBAT VSS
.include ../build/netlist/arm_series.spice
.ends
.subckt arm_shunt P G VBAT VSS
.include ../build/netlist/arm_shunt.spice
.ends
xtx_series ant tx txs vbat 0 arm_series
xrx_series ant rx rxs vbat 0 arm_series
xtx_shunt tx txsh vbat 0 arm_shunt
xrx_shunt rx rxsh vbat 0 arm_shunt
rant ant 0 50
rtx tx 0 50
rrx rx 0 50

* deep n-well junctions of each arm device, areas in um2 and perimeters in um
* as drawn in the core (build/layout/core_junctions.spice)
.subckt arm_dnw b1 n1 b2 n2 b3 n3 b4 n4 vss apw=377 ppw=115.5 asub=550.4 psub=127
dpw1 b1 n1 jpw2dn area={apw} pj={ppw}
dpw2 b2 n2 jpw2dn area={apw} pj={ppw}
dpw3 b3 n3 jpw2dn area={apw} pj={ppw}
dpw4 b4 n4 jpw2dn area={apw} pj={ppw}
dsub1 vss n1 jps2dn area={asub} pj={psub}
dsub2 vss n2 jps2dn area={asub} pj={psub}
dsub3 vss n3 jps2dn area={asub} pj={psub}
dsub4 vss n4 jps2dn area={asub} pj={psub}
.ends
xj_tx_series xtx_series.bd1 xtx_series.dn1 xtx_series.bd2 xtx_series.dn2
+ xtx_series.bd3 xtx_series.dn3 xtx_series.bd4 xtx_series.dn4 0 arm_dnw
xj_rx_series xrx_series.bd1 xrx_series.dn1 xrx_series.bd2 xrx_series.dn2
+ xrx_series.bd3 xrx_series.dn3 xrx_series.bd4 xrx_series.dn4 0 arm_dnw
xj_tx_shunt xtx_shunt.bd1 xtx_shunt.dn1 xtx_shunt.bd2 xtx_shunt.dn2
+ xtx_shunt.bd3 xtx_shunt.dn3 xtx_shunt.bd4 xtx_shunt.dn4 0 arm_dnw apw=128.4 ppw=48.74 asub=206.2 psub=60.18
xj_rx_shunt xrx_shunt.bd1 xrx_shunt.dn1 xrx_shunt.bd2 xrx_shunt.dn2
+ xrx_shunt.bd3 xrx_shunt.dn3 xrx_shunt.bd4 xrx_shunt.dn4 0 arm_dnw apw=128.4 ppw=48.74 asub=206.2 psub=60.18

.control
save v(txen) v(vg) v(txs) v(rxs) v(txsh) v(rxsh)
tran 0.1n 3.5u 0 0.5n

* OVERLAP AND GAP per edge, as durations of the two states
let both_on = (v(txs) gt 0.3) and (v(rxs) gt 0.3)
let both_off = (v(txs) lt 0.3) and (v(rxs) lt 0.3)
foreach t0 0.4e-6 1.9e-6
  let t1 = $t0 + 1.5e-6
  let ov = -1
  let gap = -1
  meas tran ov integ both_on from=$t0 to=$&t1
  meas tran gap integ both_off from=$t0 to=$&t1
  echo "edge: TXEN switches in $t0 to $&t1 s"
  if ov ge 0
    let ov_ns = ov * 1e9
    echo "t_overlap_ns = $&ov_ns"
  end
  if gap ge 0
    let gap_ns = gap * 1e9
    echo "t_gap_ns = $&gap_ns"
  end
end

* 10-90% EDGES: each line switches once each way after 0.4 us; its high
* level is the settled one before an edge (the turn-off kick stands above it)
foreach line txs rxs txsh rxsh
  let hi_rx = -1
  let hi_tx = -1
  meas tran hi_rx find v($line) at=0.49u
  meas tran hi_tx find v($line) at=1.99u
  let hi = hi_rx
  if hi_tx gt hi_rx
    let hi = hi_tx
  end
  if hi gt 1
    let lo10 = 0.1 * hi
    let hi90 = 0.9 * hi
    let tr = -1
    let tf = -1
    meas tran tr trig v($line) val=$&lo10 rise=1 td=0.4u targ v($line) val=$&hi90 rise=1 td=0.4u
    meas tran tf trig v($line) val=$&hi90 fall=1 td=0.4u targ v($line) val=$&lo10 fall=1 td=0.4u
    if tr gt 0
      let tr_ns = tr * 1e9
      echo "{$line}_rise_ns = $&tr_ns"
    end
    if tf gt 0
      let tf_ns = tf * 1e9
      echo "{$line}_fall_ns = $&tf_ns"
    end
  end
end
.endc
.end
