* The cells of bench rf
* siatra_core
.subckt siatra_core ant tx rx txs rxs txsh rxsh vg irep vrep vbat vss
.ends
