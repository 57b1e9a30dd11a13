gbias_buf alone: loop gain at its FB port, with C_DEC and two charged gate lines
.param vdd=3.3 vdig=1.8

* SUPPLIES
vbat vbat 0 {vdd}
vdig vdig 0 {vdig}
vgnd vss 0 0
* IBIAS: 1 uA into the pin, as the chip's bias block sources it
iib 0 ibias 1u

* TAP: the DAC's Thevenin source, about 180 kohm at mid-string
vtap vtap_s 0 0.6
rtap vtap_s vtap 180k

* LOAD
* C_DEC (4 x 70 um MIM, about 39 pF) and, as in TX mode, two charged gate lines
* through the drivers' PMOS (about 200 ohm): the TX series arm's four R_G into
* 480 um gates and the RX shunt arm's four into 150 um gates, channels at 0 V
xcdec1 vout vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xcdec2 vout vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xcdec3 vout vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xcdec4 vout vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
rdrv_s vout line_s 200
rdrv_h vout line_h 200
xrg_s1 g_s1 line_s vss sky130_fd_pr__res_high_po w=0.35 l=54.4
xrg_s2 g_s2 line_s vss sky130_fd_pr__res_high_po w=0.35 l=54.4
xrg_s3 g_s3 line_s vss sky130_fd_pr__res_high_po w=0.35 l=54.4
xrg_s4 g_s4 line_s vss sky130_fd_pr__res_high_po w=0.35 l=54.4
xm_s1 vss g_s1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=480 nf=100 ad=79.2 as=80.6 pd=513 ps=523
xm_s2 vss g_s2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=480 nf=100 ad=79.2 as=80.6 pd=513 ps=523
xm_s3 vss g_s3 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=480 nf=100 ad=79.2 as=80.6 pd=513 ps=523
xm_s4 vss g_s4 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=480 nf=100 ad=79.2 as=80.6 pd=513 ps=523
xrg_h1 g_h1 line_h vss sky130_fd_pr__res_high_po w=0.35 l=54.4
xrg_h2 g_h2 line_h vss sky130_fd_pr__res_high_po w=0.35 l=54.4
xrg_h3 g_h3 line_h vss sky130_fd_pr__res_high_po w=0.35 l=54.4
xrg_h4 g_h4 line_h vss sky130_fd_pr__res_high_po w=0.35 l=54.4
xm_h1 vss g_h1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=150 nf=30 ad=24.8 as=26.2 pd=160 ps=170
xm_h2 vss g_h2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=150 nf=30 ad=24.8 as=26.2 pd=160 ps=170
xm_h3 vss g_h3 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=150 nf=30 ad=24.8 as=26.2 pd=160 ps=170
xm_h4 vss g_h4 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=150 nf=30 ad=24.8 as=26.2 pd=160 ps=170

* LOOP BREAK: a series source in the FB wire, where the divider's input far
* exceeds VG_ON's impedance
xdut vtap vout fb ibias vdig off vbat vss gbias_buf
vinj fb vout dc 0 ac 1

.control
foreach vin 0.6 0.9
  alter vtap dc = $vin
  op
  print v(vout) v(off)
  ac dec 40 10 100meg
  let lg = -v(vout)/v(fb)
  let lg_db = db(lg)
  let lg_ph = 180/pi*cph(lg)
  meas ac ugf_hz when lg_db=0 fall=1
  meas ac ph_ugf find lg_ph when lg_db=0 fall=1
  let pm = 180 + ph_ugf
  let ugf_mhz = ugf_hz/1e6
  echo "case: tap $vin V"
  echo "pm_deg = $&pm"
  echo "ugf_mhz = $&ugf_mhz"
  unlet ugf_hz ph_ugf
end
.endc
.end
