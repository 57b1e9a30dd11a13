siatra system: the trimmed code restored at the corner's temperature, 2 GHz through each path
.include ../spice/siatra_top.spice
.include ../spice/lmatch.spice

.param vdd=3.3 vdig=1.8
* The code that the trim found at 25 C; benches/system.py sets it
.param code_fused=8

* SUPPLIES AND REFERENCES
vbat VBAT 0 pwl(0 0 2u {vdd})
vdig VDIG 0 pwl(0 0 2u {vdig})
vref vref_src 0 pwl(0 0 2u 1.2)
rref vref_src VREF 1k
* IBIAS: 1 uA net into the pin, as the chip's bias block sinks it
iibias 0 IBIAS pwl(0 0 2u 1u)

* TESTER PINS, OPEN IN OPERATION
ropen_irep IREP 0 1g
ropen_vtrim VTRIM 0 1g

* MODE
* TX mode until 18 us, then RX mode; 1 ns edge through a standard cell's output
vtxen txen_src 0 pwl(0 0 2u {vdig} 18u {vdig} 18.001u 0)
rtxen txen_src TXEN 1k

* 50 OHM PORTS
* Two 2 GHz windows of 40 periods each, -10 dBm available (0.2 V peak open
* circuit), opened once VG_ON has settled: 10 us after code_load for TX mode,
* 8 us after the mode change for RX mode. The window's corners are breakpoints,
* so the step shrinks to follow the tone inside each window and stays long
* outside.
vwin win 0 pwl(0 0 16u 0 16.001u 1 16.02u 1 16.021u 0 26u 0 26.001u 1 26.02u 1 26.021u 0)
brf ant_a 0 v = 0.2 * v(win) * sin(2 * 3.14159265 * 2e9 * time)
rant ant_a ANT 50
xlm ANT 0 lmatch
rtx TX 0 50
rrx RX 0 50

* DEVICE
xtop ANT TX RX VBAT VDIG 0 TXEN VREF IBIAS IREP VTRIM
+ CODE0 CODE1 CODE2 CODE3 TRIM_EN COMP siatra_top
* COMP pin: route and one logic input (estimate)
ccomp COMP 0 10f

* TRIM LOGIC
* Clock 1 MHz; reset released at 4 us, code_load from 5 us to 6 us.
vclk clk_src 0 pulse(0 {vdig} 0.5u 20n 20n 480n 1u)
vrst rst_src 0 pwl(0 0 4u 0 4.02u {vdig})
vload load_src 0 pwl(0 0 5.2u 0 5.22u {vdig} 6.2u {vdig} 6.22u 0)
vlow low_src 0 0
vci3 ci3_src 0 {vdig*floor(code_fused/8)}
vci2 ci2_src 0 {vdig*(floor(code_fused/4) - 2*floor(code_fused/8))}
vci1 ci1_src 0 {vdig*(floor(code_fused/2) - 2*floor(code_fused/4))}
vci0 ci0_src 0 {vdig*(code_fused - 2*floor(code_fused/2))}
abridge_in [clk_src rst_src low_src COMP load_src ci3_src ci2_src ci1_src ci0_src]
+ [d_clk d_rst_n d_start d_comp d_load d_ci3 d_ci2 d_ci1 d_ci0] bridge_in
.model bridge_in adc_bridge in_low={0.3*vdig} in_high={0.7*vdig} rise_delay=0.2n fall_delay=0.2n

atrim [d_clk d_rst_n d_start d_comp d_load d_ci3 d_ci2 d_ci1 d_ci0]
+ [d_c3 d_c2 d_c1 d_c0 d_en d_done d_fail] trim_logic
.model trim_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/siatra_trim_cosim.vvp"] delay=1n

abridge_out [d_c3 d_c2 d_c1 d_c0 d_en d_done d_fail]
+ [c3_drv c2_drv c1_drv c0_drv en_drv DONE FAIL] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdig} out_undef={vdig/2} t_rise=1n t_fall=1n
rc3 c3_drv CODE3 1k
rc2 c2_drv CODE2 1k
rc1 c1_drv CODE1 1k
rc0 c0_drv CODE0 1k
ren en_drv TRIM_EN 1k

.control
save v(ANT) v(TX) v(RX) v(CODE0) v(CODE1) v(CODE2) v(CODE3) v(xtop.vg) v(VBAT) v(VDIG)
tran 5n 26.03u

* SUPPLIES AS RUN
meas tran vbat_run find v(VBAT) at=15u
meas tran vdig_run find v(VDIG) at=15u
echo "vbat_v = $&vbat_run"
echo "vdig_v = $&vdig_run"

* CODE IN USE
meas tran b3 find v(CODE3) at=15u
meas tran b2 find v(CODE2) at=15u
meas tran b1 find v(CODE1) at=15u
meas tran b0 find v(CODE0) at=15u
let half = vdig_run/2
let code_used = 8*(b3 gt half) + 4*(b2 gt half) + 2*(b1 gt half) + (b0 gt half)
echo "code_used = $&code_used"

* VG_ON OVER EACH WINDOW
meas tran vg_tx avg v(xtop.vg) from=16.001u to=16.02u
meas tran vg_tx_hi max v(xtop.vg) from=16.001u to=16.02u
meas tran vg_tx_lo min v(xtop.vg) from=16.001u to=16.02u
meas tran vg_rx avg v(xtop.vg) from=26.001u to=26.02u
meas tran vg_rx_hi max v(xtop.vg) from=26.001u to=26.02u
meas tran vg_rx_lo min v(xtop.vg) from=26.001u to=26.02u
echo "vg_tx_v = $&vg_tx"
echo "vg_tx_hi_v = $&vg_tx_hi"
echo "vg_tx_lo_v = $&vg_tx_lo"
echo "vg_rx_v = $&vg_rx"
echo "vg_rx_hi_v = $&vg_rx_hi"
echo "vg_rx_lo_v = $&vg_rx_lo"

* LOSS ON THE SELECTED PATH
* |S21| = 2 V(port) / V(source), so the port's peak-to-peak over 20 whole
* periods against the source's 0.2 V peak
meas tran tx_pp pp v(TX) from=16.01u to=16.02u
meas tran rx_pp pp v(RX) from=26.01u to=26.02u
let loss_tx = -20*log10(tx_pp/0.2)
let loss_rx = -20*log10(rx_pp/0.2)
echo "loss_db = $&loss_tx"
echo "loss_db = $&loss_rx"
.endc
.end
