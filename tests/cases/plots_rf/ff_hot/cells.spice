* The cells of bench rf
* siatra_core, extracted by the project
* siatra_core
.subckt siatra_core ant tx rx txs rxs txsh rxsh vg irep vrep vbat vss
.ends
* dac4
.subckt dac4 VREF D0 D1 D2 D3 VTAP VDIG VSS
.ends
