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
ibias 0 ibias 1u
ribias ibias 0 10meg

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
* -5 to +16 dBm available power: 300 ns at the first level, 150 ns at each
* later one, 2 ns ramps between them.
vamp amp 0 pwl(0 0 2n 0.35566 300n 0.35566 302n 0.50238 450n 0.50238 452n 0.63246
+ 600n 0.63246 602n 0.79621 750n 0.79621 752n 1.0024 900n 1.0024 902n 1.1247
+ 1050n 1.1247 1052n 1.2619 1200n 1.2619 1202n 1.4159 1350n 1.4159 1352n 1.5887
+ 1500n 1.5887 1502n 1.7825 1650n 1.7825 1652n 2 1800n 2 1802n 2.244 1950n 2.244
+ 1952n 2.5179 2100n 2.5179 2102n 2.8251 2250n 2.8251 2252n 3.1698 2400n 3.1698
+ 2402n 3.5566 2550n 3.5566 2552n 3.9905 2700n 3.9905)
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
+ v(xdut.xcore.xrx_series.n1) v(xdut.xcore.xrx_series.n2) v(xdut.xcore.xrx_series.n3)
+ v(xdut.xcore.xrx_series.g1) v(xdut.xcore.xrx_series.g2) v(xdut.xcore.xrx_series.g3) v(xdut.xcore.xrx_series.g4)
+ v(xdut.xcore.xtx_shunt.n1) v(xdut.xcore.xtx_shunt.n2) v(xdut.xcore.xtx_shunt.n3)
+ v(xdut.xcore.xtx_shunt.g1) v(xdut.xcore.xtx_shunt.g2) v(xdut.xcore.xtx_shunt.g3) v(xdut.xcore.xtx_shunt.g4)
+ v(xdut.xcore.xesd_gnd.e1) v(xdut.xcore.xesd_gnd.e2) v(xdut.xcore.xesd_gnd.e3)
+ v(xdut.xcore.xesd_vbat.f1) v(xdut.xcore.xesd_vbat.f2) v(xdut.xcore.xesd_vbat.f3)
+ @d.xdut.xcore.xesd_gnd.xd1.dsky130_fd_pr__diode_pw2nd_05v5[id]
+ @d.xdut.xcore.xesd_gnd.xd2.dsky130_fd_pr__diode_pw2nd_05v5[id]
+ @d.xdut.xcore.xesd_gnd.xd3.dsky130_fd_pr__diode_pw2nd_05v5[id]
+ @d.xdut.xcore.xesd_gnd.xd4.dsky130_fd_pr__diode_pw2nd_05v5[id]
+ @d.xdut.xcore.xesd_vbat.xd1.dsky130_fd_pr__diode_pd2nw_05v5[id]
+ @d.xdut.xcore.xesd_vbat.xd2.dsky130_fd_pr__diode_pd2nw_05v5[id]
+ @d.xdut.xcore.xesd_vbat.xd3.dsky130_fd_pr__diode_pd2nw_05v5[id]
+ @d.xdut.xcore.xesd_vbat.xd4.dsky130_fd_pr__diode_pd2nw_05v5[id]

* POWER SWEEP
* 40 points a period, so that each window holds whole periods.
tran 12.5p 2700n 0 12.5p
linearize
set src = $curplot
let ant = v(ant)
let amp = v(amp)
let tx = v(tx)
let rx = v(rx)
let vbat = v(vbat)
let rs_n1 = v(xdut.xcore.xrx_series.n1)
let rs_n2 = v(xdut.xcore.xrx_series.n2)
let rs_n3 = v(xdut.xcore.xrx_series.n3)
let rs_g1 = v(xdut.xcore.xrx_series.g1)
let rs_g2 = v(xdut.xcore.xrx_series.g2)
let rs_g3 = v(xdut.xcore.xrx_series.g3)
let rs_g4 = v(xdut.xcore.xrx_series.g4)
let ts_n1 = v(xdut.xcore.xtx_shunt.n1)
let ts_n2 = v(xdut.xcore.xtx_shunt.n2)
let ts_n3 = v(xdut.xcore.xtx_shunt.n3)
let ts_g1 = v(xdut.xcore.xtx_shunt.g1)
let ts_g2 = v(xdut.xcore.xtx_shunt.g2)
let ts_g3 = v(xdut.xcore.xtx_shunt.g3)
let ts_g4 = v(xdut.xcore.xtx_shunt.g4)
let eg_1 = v(xdut.xcore.xesd_gnd.e1)
let eg_2 = v(xdut.xcore.xesd_gnd.e2)
let eg_3 = v(xdut.xcore.xesd_gnd.e3)
let ev_1 = v(xdut.xcore.xesd_vbat.f1)
let ev_2 = v(xdut.xcore.xesd_vbat.f2)
let ev_3 = v(xdut.xcore.xesd_vbat.f3)
let ig_1 = @d.xdut.xcore.xesd_gnd.xd1.dsky130_fd_pr__diode_pw2nd_05v5[id]
let ig_2 = @d.xdut.xcore.xesd_gnd.xd2.dsky130_fd_pr__diode_pw2nd_05v5[id]
let ig_3 = @d.xdut.xcore.xesd_gnd.xd3.dsky130_fd_pr__diode_pw2nd_05v5[id]
let ig_4 = @d.xdut.xcore.xesd_gnd.xd4.dsky130_fd_pr__diode_pw2nd_05v5[id]
let iv_1 = @d.xdut.xcore.xesd_vbat.xd1.dsky130_fd_pr__diode_pd2nw_05v5[id]
let iv_2 = @d.xdut.xcore.xesd_vbat.xd2.dsky130_fd_pr__diode_pd2nw_05v5[id]
let iv_3 = @d.xdut.xcore.xesd_vbat.xd3.dsky130_fd_pr__diode_pd2nw_05v5[id]
let iv_4 = @d.xdut.xcore.xesd_vbat.xd4.dsky130_fd_pr__diode_pd2nw_05v5[id]

* LEVEL WINDOWS
* The last four periods of each level, one file a level.
set wr_vecnames
set wr_singlescale
set level = 0
foreach tend 300n 450n 600n 750n 900n 1050n 1200n 1350n 1500n 1650n 1800n 1950n 2100n 2250n 2400n 2550n 2700n
  let i1 = floor($tend / 12.5p + 0.5)
  let i0 = i1 - 160
  setplot new
  let tw = {$src}.time[{$src}.i0, {$src}.i1 - 1]
  foreach name ant amp tx rx vbat rs_n1 rs_n2 rs_n3 rs_g1 rs_g2 rs_g3 rs_g4 ts_n1 ts_n2 ts_n3 ts_g1 ts_g2 ts_g3 ts_g4 eg_1 eg_2 eg_3 ev_1 ev_2 ev_3 ig_1 ig_2 ig_3 ig_4 iv_1 iv_2 iv_3 iv_4
    let {$name} = {$src}.{$name}[{$src}.i0, {$src}.i1 - 1]
  end
  setscale tw
  wrdata compression_level_{$level}.dat ant amp tx rx vbat rs_n1 rs_n2 rs_n3 rs_g1 rs_g2 rs_g3 rs_g4 ts_n1 ts_n2 ts_n3 ts_g1 ts_g2 ts_g3 ts_g4 eg_1 eg_2 eg_3 ev_1 ev_2 ev_3 ig_1 ig_2 ig_3 ig_4 iv_1 iv_2 iv_3 iv_4
  setplot $src
  let next = $level + 1
  set level = "$&next"
end
echo "compression_levels = $level"
.endc
.end
