* siatra_core: the switch arms, antenna ESD strings and the replica arm
* This is the unit that is drawn and extracted. The leaf cells come from xschem.

.subckt siatra_core ANT TX RX TXS RXS TXSH RXSH VG IREP VREP VBAT VSS

* SERIES ARMS
* Terminal A of each series arm faces ANT, the node that swings while the arm is off.
xtx_series ANT TX TXS VBAT VSS arm_series
xrx_series ANT RX RXS VBAT VSS arm_series

* SHUNT ARMS
xtx_shunt TX TXSH VBAT VSS arm_shunt
xrx_shunt RX RXSH VBAT VSS arm_shunt

* ANTENNA ESD
xesd_gnd ANT VBAT VSS esd_gnd
xesd_vbat ANT VBAT VSS esd_vbat

* REPLICA
* Placed beside the series arms so that both extract alike.
xreplica IREP VREP VG VBAT VSS replica_arm

.ends siatra_core
