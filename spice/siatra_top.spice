* siatra_top: switch core, gate-bias generator, gate drivers and the trim comparator
* The trim logic (rtl/siatra_trim.sv) sits outside: benches run it in d_cosim on
* CODE0..CODE3, TRIM_EN and COMP. siatra_core is drawn: the sign-off
* configuration supplies its extraction (build/layout/siatra_core_own.spice).

.subckt siatra_top ANT TX RX VBAT VDIG VSS TXEN VREF IBIAS IREP VTRIM
+ CODE0 CODE1 CODE2 CODE3 TRIM_EN COMP

* GATE BIAS
xdac VREF CODE0 CODE1 CODE2 CODE3 VTAP VDIG VSS dac4
xbuf VTAP VG VG IBIAS VDIG OFF VBAT VSS gbias_buf

* C_DEC, 4 x 70 um x 70 um MIM, about 39 pF: holds VG_ON while the gate lines
* take their charge at a mode change
xcdec1 VG VSS sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xcdec2 VG VSS sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xcdec3 VG VSS sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xcdec4 VG VSS sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* GATE DRIVERS
xdrv TXEN VG TXS RXS TXSH RXSH OFF VDIG VSS gate_drv

* TRIM COMPARATOR
xcmp VREP VTRIM TRIM_EN IBIAS COMP VBAT VDIG VSS comparator

* CORE
xcore ANT TX RX TXS RXS TXSH RXSH VG IREP VREP VBAT VSS siatra_core

* The drawn core's deep n-well junctions, with the kit's cards on its inner nets
* (xcore.NET). Magic writes them as fixed capacitors from its own table, which the
* core's extraction leaves out; layout/junctions.py writes this file from the GDS.
.include ../build/layout/core_junctions.spice

* WIRE LOADS (estimates until the top level is drawn)
* About 300 um of met2 for each gate line and for VG_ON's run to the drivers
* and the replica, at about 0.07 fF/um.
cw_txs TXS VSS 20f
cw_rxs RXS VSS 20f
cw_txsh TXSH VSS 20f
cw_rxsh RXSH VSS 20f
cw_vg VG VSS 30f
cw_vrep VREP VSS 10f

.ends siatra_top
