siatra system: VG_ON settled at the fused code in each mode, at the corner's temperature
.include ../spice/siatra_top.spice
.include ../spice/lmatch.spice

.param vdd=3.3 vdig=1.8
* The code that the trim found at 25 C; benches/system.py sets it
.param code_fused=8

* SUPPLIES AND REFERENCES
vbat VBAT 0 {vdd}
vdig VDIG 0 {vdig}
vref vref_src 0 1.2
rref vref_src VREF 1k
* IBIAS: 1 uA net into the pin, as the chip's bias block sinks it
iibias 0 IBIAS 1u

* TESTER PINS, OPEN IN OPERATION
ropen_irep IREP 0 1g
ropen_vtrim VTRIM 0 1g

* MODE AND CODE, as the trim logic's outputs drive them in the use deck
vtxen txen_src 0 {vdig}
rtxen txen_src TXEN 1k
vci3 c3_drv 0 {vdig*floor(code_fused/8)}
vci2 c2_drv 0 {vdig*(floor(code_fused/4) - 2*floor(code_fused/8))}
vci1 c1_drv 0 {vdig*(floor(code_fused/2) - 2*floor(code_fused/4))}
vci0 c0_drv 0 {vdig*(code_fused - 2*floor(code_fused/2))}
rc3 c3_drv CODE3 1k
rc2 c2_drv CODE2 1k
rc1 c1_drv CODE1 1k
rc0 c0_drv CODE0 1k
ren 0 TRIM_EN 1k

* 50 OHM PORTS, no tone
rant ANT 0 50
xlm ANT 0 lmatch
rtx TX 0 50
rrx RX 0 50

* DEVICE
xtop ANT TX RX VBAT VDIG 0 TXEN VREF IBIAS IREP VTRIM
+ CODE0 CODE1 CODE2 CODE3 TRIM_EN COMP siatra_top
ccomp COMP 0 10f

.control
op
let vg = v(xtop.vg)
echo "vg_dc_tx_v = $&vg"
alter vtxen dc = 0
op
let vg = v(xtop.vg)
echo "vg_dc_rx_v = $&vg"
.endc
.end
