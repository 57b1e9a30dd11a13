siatra compression: input 1 dB compression and second harmonic at 2 GHz, TX mode, after the 25 C trim
.param vdd=3.3 vdig=1.8
.include tester.inc
.include ../spice/siatra_top.spice
.include ../spice/lmatch.spice

* SUPPLIES AND REFERENCES
vbat vbat 0 {vdd}
vdig vdig 0 {vdig}
vref vref_s 0 1.2
rref vref_s vref 1k
* IBIAS: 1 uA net into the pin, as the chip's bias block sinks it
ibias 0 ibias 1u

* CONTROL PINS (through a standard cell's output resistance)
vtxen txen_s 0 {vdig}
rtxen txen_s txen 1k
vcode0 code0_s 0 0
vcode1 code1_s 0 0
vcode2 code2_s 0 0
vcode3 code3_s 0 0
rcode0 code0_s code0 1k
rcode1 code1_s code1 1k
rcode2 code2_s code2 1k
rcode3 code3_s code3 1k
vtrimen trimen_s 0 0
rtrimen trimen_s trim_en 1k
ccomp comp 0 5f

* TESTER PINS (released after the trim)
iirep 0 irep dc 0
rirep irep 0 1g
vvtrim vtrim_s 0 0
rvtrim vtrim_s vtrim 1k

* TX SOURCE
* 2 GHz tone through 50 ohm. The open-circuit amplitude steps through
* -5 to +27 dBm available power, 1 dB steps from +20 dBm: 300 ns at the
* first level, 150 ns at each later one, 2 ns ramps between them.
vamp amp 0 pwl(0 0 2n 0.35566 300n 0.35566 302n 0.50238 450n 0.50238 452n 0.63246 600n 0.63246
+ 602n 0.79621 750n 0.79621 752n 1.1247 900n 1.1247 902n 1.5887 1050n 1.5887 1052n 2 1200n 2
+ 1202n 2.5179 1350n 2.5179 1352n 3.1698 1500n 3.1698 1502n 3.9905 1650n 3.9905 1652n 5.0238
+ 1800n 5.0238 1802n 6.3246 1950n 6.3246 1952n 7.0963 2100n 7.0963 2102n 7.9621 2250n 7.9621
+ 2252n 8.9337 2400n 8.9337 2402n 10.024 2550n 10.024 2552n 11.247 2700n 11.247 2702n 12.619
+ 2850n 12.619 2852n 14.159 3000n 14.159)
btx tx_s 0 v = v(amp) * sin(2 * pi * 2e9 * time)
rtxs tx_s tx 50

* ANTENNA AND RX PORTS
rant ant 0 50
xlm ant 0 lmatch
rrx rx 0 50

xdut ant tx rx vbat vdig 0 txen vref ibias irep vtrim code0 code1 code2 code3 trim_en comp siatra_top

.control
.include trim_search.inc

* PROBES
* Off stacks in TX mode: the RX series arm and the TX shunt arm.
save v(ant) v(amp) v(tx) v(rx) v(vbat)
+ v(xdut.xcore.xrx_series_n1) v(xdut.xcore.xrx_series_n2) v(xdut.xcore.xrx_series_n3)
+ v(xdut.xcore.xrx_series_g1) v(xdut.xcore.xrx_series_g2) v(xdut.xcore.xrx_series_g3) v(xdut.xcore.xrx_series_g4)
+ v(xdut.xcore.xtx_shunt_n1) v(xdut.xcore.xtx_shunt_n2) v(xdut.xcore.xtx_shunt_n3)
+ v(xdut.xcore.xtx_shunt_g1) v(xdut.xcore.xtx_shunt_g2) v(xdut.xcore.xtx_shunt_g3) v(xdut.xcore.xtx_shunt_g4)
+ v(xdut.xcore.xesd_gnd_e1) v(xdut.xcore.xesd_gnd_e2) v(xdut.xcore.xesd_gnd_e3)
+ v(xdut.xcore.xesd_vbat_f1) v(xdut.xcore.xesd_vbat_f2) v(xdut.xcore.xesd_vbat_f3)
+ @m.xdut.xcore.xrx_series_xm1.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xcore.xrx_series_xm2.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xcore.xrx_series_xm3.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xcore.xrx_series_xm4.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xcore.xtx_shunt_xm1.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xcore.xtx_shunt_xm2.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xcore.xtx_shunt_xm3.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xcore.xtx_shunt_xm4.msky130_fd_pr__nfet_01v8[id]
+ @d.xdut.xcore.xesd_gnd_xd1.dsky130_fd_pr__diode_pw2nd_05v5[id]
+ @d.xdut.xcore.xesd_gnd_xd2.dsky130_fd_pr__diode_pw2nd_05v5[id]
+ @d.xdut.xcore.xesd_gnd_xd3.dsky130_fd_pr__diode_pw2nd_05v5[id]
+ @d.xdut.xcore.xesd_gnd_xd4.dsky130_fd_pr__diode_pw2nd_05v5[id]
+ @d.xdut.dsw_xesd_gnd_xd1[id]
+ @d.xdut.dsw_xesd_gnd_xd2[id]
+ @d.xdut.dsw_xesd_gnd_xd3[id]
+ @d.xdut.dsw_xesd_gnd_xd4[id]
+ @d.xdut.xcore.xesd_vbat_xd1.dsky130_fd_pr__diode_pd2nw_05v5[id]
+ @d.xdut.xcore.xesd_vbat_xd2.dsky130_fd_pr__diode_pd2nw_05v5[id]
+ @d.xdut.xcore.xesd_vbat_xd3.dsky130_fd_pr__diode_pd2nw_05v5[id]
+ @d.xdut.xcore.xesd_vbat_xd4.dsky130_fd_pr__diode_pd2nw_05v5[id]
* Every arm device's drain, gate, source and body, each behind its own straps
foreach arm tx_series rx_series tx_shunt rx_shunt
  foreach k 1 2 3 4
    save v(xdut.xcore.x{$arm}_xm{$k}_d) v(xdut.xcore.x{$arm}_g{$k}) v(xdut.xcore.x{$arm}_xm{$k}_s) v(xdut.xcore.x{$arm}_bd{$k})
  end
end

* POWER SWEEP
* 40 points a period, so that each window holds whole periods.
tran 12.5p 3000n 0 12.5p
linearize
set src = $curplot
let ant = v(ant)
let amp = v(amp)
let tx = v(tx)
let rx = v(rx)
let vbat = v(vbat)
let rs_n1 = v(xdut.xcore.xrx_series_n1)
let rs_n2 = v(xdut.xcore.xrx_series_n2)
let rs_n3 = v(xdut.xcore.xrx_series_n3)
let rs_g1 = v(xdut.xcore.xrx_series_g1)
let rs_g2 = v(xdut.xcore.xrx_series_g2)
let rs_g3 = v(xdut.xcore.xrx_series_g3)
let rs_g4 = v(xdut.xcore.xrx_series_g4)
let ts_n1 = v(xdut.xcore.xtx_shunt_n1)
let ts_n2 = v(xdut.xcore.xtx_shunt_n2)
let ts_n3 = v(xdut.xcore.xtx_shunt_n3)
let ts_g1 = v(xdut.xcore.xtx_shunt_g1)
let ts_g2 = v(xdut.xcore.xtx_shunt_g2)
let ts_g3 = v(xdut.xcore.xtx_shunt_g3)
let ts_g4 = v(xdut.xcore.xtx_shunt_g4)
let eg_1 = v(xdut.xcore.xesd_gnd_e1)
let eg_2 = v(xdut.xcore.xesd_gnd_e2)
let eg_3 = v(xdut.xcore.xesd_gnd_e3)
let ev_1 = v(xdut.xcore.xesd_vbat_f1)
let ev_2 = v(xdut.xcore.xesd_vbat_f2)
let ev_3 = v(xdut.xcore.xesd_vbat_f3)
let rs_i1 = @m.xdut.xcore.xrx_series_xm1.msky130_fd_pr__nfet_01v8[id]
let rs_i2 = @m.xdut.xcore.xrx_series_xm2.msky130_fd_pr__nfet_01v8[id]
let rs_i3 = @m.xdut.xcore.xrx_series_xm3.msky130_fd_pr__nfet_01v8[id]
let rs_i4 = @m.xdut.xcore.xrx_series_xm4.msky130_fd_pr__nfet_01v8[id]
let ts_i1 = @m.xdut.xcore.xtx_shunt_xm1.msky130_fd_pr__nfet_01v8[id]
let ts_i2 = @m.xdut.xcore.xtx_shunt_xm2.msky130_fd_pr__nfet_01v8[id]
let ts_i3 = @m.xdut.xcore.xtx_shunt_xm3.msky130_fd_pr__nfet_01v8[id]
let ts_i4 = @m.xdut.xcore.xtx_shunt_xm4.msky130_fd_pr__nfet_01v8[id]
let ig_1 = @d.xdut.xcore.xesd_gnd_xd1.dsky130_fd_pr__diode_pw2nd_05v5[id]
let ig_2 = @d.xdut.xcore.xesd_gnd_xd2.dsky130_fd_pr__diode_pw2nd_05v5[id]
let ig_3 = @d.xdut.xcore.xesd_gnd_xd3.dsky130_fd_pr__diode_pw2nd_05v5[id]
let ig_4 = @d.xdut.xcore.xesd_gnd_xd4.dsky130_fd_pr__diode_pw2nd_05v5[id]
let igs_1 = @d.xdut.dsw_xesd_gnd_xd1[id]
let igs_2 = @d.xdut.dsw_xesd_gnd_xd2[id]
let igs_3 = @d.xdut.dsw_xesd_gnd_xd3[id]
let igs_4 = @d.xdut.dsw_xesd_gnd_xd4[id]
let iv_1 = @d.xdut.xcore.xesd_vbat_xd1.dsky130_fd_pr__diode_pd2nw_05v5[id]
let iv_2 = @d.xdut.xcore.xesd_vbat_xd2.dsky130_fd_pr__diode_pd2nw_05v5[id]
let iv_3 = @d.xdut.xcore.xesd_vbat_xd3.dsky130_fd_pr__diode_pd2nw_05v5[id]
let iv_4 = @d.xdut.xcore.xesd_vbat_xd4.dsky130_fd_pr__diode_pd2nw_05v5[id]
set terms = ( )
foreach arm tx_series rx_series tx_shunt rx_shunt
  foreach k 1 2 3 4
    let {$arm}{$k}_d = v(xdut.xcore.x{$arm}_xm{$k}_d)
    let {$arm}{$k}_g = v(xdut.xcore.x{$arm}_g{$k})
    let {$arm}{$k}_s = v(xdut.xcore.x{$arm}_xm{$k}_s)
    let {$arm}{$k}_b = v(xdut.xcore.x{$arm}_bd{$k})
    set terms = ( $terms {$arm}{$k}_d {$arm}{$k}_g {$arm}{$k}_s {$arm}{$k}_b )
  end
end

* LEVEL WINDOWS
* The last four periods of each level, one file a level.
set wr_vecnames
set wr_singlescale
set level = 0
foreach tend 300n 450n 600n 750n 900n 1050n 1200n 1350n 1500n 1650n 1800n 1950n 2100n 2250n 2400n 2550n 2700n 2850n 3000n
  let i1 = floor($tend / 12.5p + 0.5)
  let i0 = i1 - 160
  setplot new
  let tw = {$src}.time[{$src}.i0, {$src}.i1 - 1]
  foreach name ant amp tx rx vbat rs_n1 rs_n2 rs_n3 rs_g1 rs_g2 rs_g3 rs_g4 ts_n1 ts_n2 ts_n3 ts_g1 ts_g2 ts_g3 ts_g4 eg_1 eg_2 eg_3 ev_1 ev_2 ev_3 ig_1 ig_2 ig_3 ig_4 igs_1 igs_2 igs_3 igs_4 iv_1 iv_2 iv_3 iv_4 rs_i1 rs_i2 rs_i3 rs_i4 ts_i1 ts_i2 ts_i3 ts_i4 $terms
    let {$name} = {$src}.{$name}[{$src}.i0, {$src}.i1 - 1]
  end
  setscale tw
  wrdata compression_level_{$level}.dat ant amp tx rx vbat rs_n1 rs_n2 rs_n3 rs_g1 rs_g2 rs_g3 rs_g4 ts_n1 ts_n2 ts_n3 ts_g1 ts_g2 ts_g3 ts_g4 eg_1 eg_2 eg_3 ev_1 ev_2 ev_3 ig_1 ig_2 ig_3 ig_4 igs_1 igs_2 igs_3 igs_4 iv_1 iv_2 iv_3 iv_4 rs_i1 rs_i2 rs_i3 rs_i4 ts_i1 ts_i2 ts_i3 ts_i4 $terms
  setplot $src
  let next = $level + 1
  set level = "$&next"
end
echo "compression_levels = $level"
.endc
.end
