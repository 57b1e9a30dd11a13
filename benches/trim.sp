siatra trim: the trim logic's search against the transistors, tester current and 250 mV
.include ../spice/siatra_top.spice

.param vdd=3.3 vdig=1.8
.include tester.inc
.param ptest=1m
.csparam half={vdig/2}

* SUPPLIES AND REFERENCES
* Up together in 2 us; the tester's IREP follows once they are settled.
vbat VBAT 0 pwl(0 0 2u {vdd})
vdig VDIG 0 pwl(0 0 2u {vdig})
vref vref_src 0 pwl(0 0 2u 1.2)
rref vref_src VREF 1k
* IBIAS: 1 uA net into the pin, as the chip's bias block sinks it
iibias 0 IBIAS pwl(0 0 2u 1u)
vtxen txen_src 0 pwl(0 0 2u {vdig})
rtxen txen_src TXEN 1k

* TESTER
* IREP: a current source whose excess spills into a 1 V rail through a sharp
* diode, so the pin never rises past its 1 V compliance. vsense reads the
* current that reaches the pin.
irep 0 irep_src pwl(0 0 3u 0 4u {irep_test})
dcomp irep_src vcomp dcomp
vcomp vcomp 0 1
.model dcomp d(is=1e-12 n=0.05)
vsense irep_src IREP 0
vtrim vtrim_src 0 pwl(0 0 3u 0 4u 0.25)
rtrim vtrim_src VTRIM 1k

* ARM TEST CURRENT
* A small DC current from ANT to TX through the on series arm.
iarm 0 ANT pwl(0 0 3u 0 4u {ptest})
vtx TX 0 0

* DEVICE
xtop ANT TX RX VBAT VDIG 0 TXEN VREF IBIAS IREP VTRIM
+ CODE0 CODE1 CODE2 CODE3 TRIM_EN COMP siatra_top
* COMP pin: route and one logic input (estimate)
ccomp COMP 0 10f

* TRIM LOGIC
* Clock 1 MHz with 20 ns edges; reset released at 6 us, start at 8 us.
vclk clk_src 0 pulse(0 {vdig} 0.5u 20n 20n 480n 1u)
vrst rst_src 0 pwl(0 0 6u 0 6.02u {vdig})
vstart start_src 0 pwl(0 0 8.2u 0 8.22u {vdig} 9.2u {vdig} 9.22u 0)
vlow low_src 0 0
abridge_in [clk_src rst_src start_src COMP low_src low_src low_src low_src low_src]
+ [d_clk d_rst_n d_start d_comp d_load d_ci3 d_ci2 d_ci1 d_ci0] bridge_in
.model bridge_in adc_bridge in_low={0.3*vdig} in_high={0.7*vdig} rise_delay=0.2n fall_delay=0.2n

atrim [d_clk d_rst_n d_start d_comp d_load d_ci3 d_ci2 d_ci1 d_ci0]
+ [d_c3 d_c2 d_c1 d_c0 d_en d_done d_fail] trim_logic
.model trim_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/siatra_trim_cosim.vvp"] delay=1n

* Outputs at VDIG levels, then a standard cell's output impedance
abridge_out [d_c3 d_c2 d_c1 d_c0 d_en d_done d_fail]
+ [c3_drv c2_drv c1_drv c0_drv en_drv DONE FAIL] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdig} out_undef={vdig/2} t_rise=1n t_fall=1n
rc3 c3_drv CODE3 1k
rc2 c2_drv CODE2 1k
rc1 c1_drv CODE1 1k
rc0 c0_drv CODE0 1k
ren en_drv TRIM_EN 1k

.control
set num_threads=1
save v(DONE) v(FAIL) v(CODE0) v(CODE1) v(CODE2) v(CODE3) v(xtop.vrep) v(ANT) i(vsense) i(vtx)
tran 20n 40u

* SEARCH
meas tran t_done when v(DONE)=$&half rise=1
let t_read = t_done + 2u
meas tran vrep_v find v(xtop.vrep) at=$&t_read
meas tran irep_a find i(vsense) at=$&t_read
meas tran vant find v(ANT) at=$&t_read
meas tran iarm_a find i(vtx) at=$&t_read
meas tran b3 find v(CODE3) at=$&t_read
meas tran b2 find v(CODE2) at=$&t_read
meas tran b1 find v(CODE1) at=$&t_read
meas tran b0 find v(CODE0) at=$&t_read
meas tran fail_v find v(FAIL) at=$&t_read

* FIGURES
let code = 8*(b3 gt half) + 4*(b2 gt half) + 2*(b1 gt half) + (b0 gt half)
let trim_fail = fail_v gt half
let ron_rep_ohm = vrep_v/irep_a
let ron_target_ohm = 0.25/irep_test
let ron_err_pct = 100*(ron_rep_ohm/ron_target_ohm - 1)
let arm_ron_ohm = vant/iarm_a
let arm_err_pct = 100*(arm_ron_ohm/7.5 - 1)
let t_done_us = t_done*1e6
print ron_err_pct code trim_fail arm_ron_ohm arm_err_pct ron_rep_ohm t_done_us
.endc
.end
