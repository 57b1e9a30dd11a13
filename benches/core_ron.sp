siatra core_ron: ANT-to-TX and ANT-to-RX on-resistance of the core at a fixed gate voltage
.param vdd=3.3 vgate=1.8

* SUPPLIES
vbat vbat 0 {vdd}
vg vg 0 {vgate}

* GATE LINES: TX series and RX series on, shunts off
vtxs txs 0 {vgate}
vrxs rxs 0 {vgate}
vtxsh txsh 0 0
vrxsh rxsh 0 0

* FORCE AND SENSE
* 2 mA into ANT, shared by the two on arms into ports held at 0 V
iant 0 ant dc 2m
vtx tx 0 0
vrx rx 0 0
virep irep 0 0
rvrep vrep 0 1meg

xcore ant tx rx txs rxs txsh rxsh vg irep vrep vbat 0 siatra_core

.control
op
let r_tx = v(ant) / i(vtx)
let r_rx = v(ant) / i(vrx)
echo "ron_tx_ohm = $&r_tx"
echo "ron_rx_ohm = $&r_rx"
.endc
.end
