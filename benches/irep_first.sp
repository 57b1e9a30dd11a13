siatra irep_first: the tester forces IREP before the supplies and references come up
.include ../spice/siatra_top.spice

.param vdd=3.3 vdig=1.8
.include tester.inc

* TESTER
* IREP at full current from 0.5 us, with 8 V compliance: its excess spills into
* an 8 V rail through a sharp diode.
irep 0 irep_src pwl(0 0 0.5u 0 1u {irep_test})
dcomp irep_src vcomp dcomp
vcomp vcomp 0 8
.model dcomp d(is=1e-12 n=0.05)
vsense irep_src IREP 0
vtrim vtrim_src 0 pwl(0 0 0.5u 0 1u 0.25)
rtrim vtrim_src VTRIM 1k

* SUPPLIES AND REFERENCES
* Up together from 5 us to 7 us, after IREP.
vbat VBAT 0 pwl(0 0 5u 0 7u {vdd})
vdig VDIG 0 pwl(0 0 5u 0 7u {vdig})
vref vref_src 0 pwl(0 0 5u 0 7u 1.2)
rref vref_src VREF 1k
* IBIAS: 1 uA net into the pin, as the chip's bias block sinks it
iibias 0 IBIAS pwl(0 0 5u 0 7u 1u)
vtxen txen_src 0 pwl(0 0 5u 0 7u {vdig})
rtxen txen_src TXEN 1k

* TRIM LOGIC HELD IN RESET
* Its outputs follow VDIG: code 8, TRIM_EN low.
rc3 VDIG CODE3 1k
rc2 0 CODE2 1k
rc1 0 CODE1 1k
rc0 0 CODE0 1k
ren 0 TRIM_EN 1k

* PORTS
vtx TX 0 0

* DEVICE
xtop ANT TX RX VBAT VDIG 0 TXEN VREF IBIAS IREP VTRIM
+ CODE0 CODE1 CODE2 CODE3 TRIM_EN COMP siatra_top
ccomp COMP 0 10f

.control
set num_threads=1
save v(IREP) v(VBAT) v(xtop.vrep) v(xtop.xcore.xreplica_n1) v(xtop.xcore.xreplica_n2)
+ v(xtop.xcore.xreplica_n3) v(VTRIM)
tran 20n 12u

* PEAKS
let vrep_peak_v = vecmax(abs(v(xtop.vrep)))
let vds_rep1_max_v = vecmax(abs(v(IREP) - v(xtop.xcore.xreplica_n1)))
let vds_rep2_max_v = vecmax(abs(v(xtop.xcore.xreplica_n1) - v(xtop.xcore.xreplica_n2)))
let vds_rep3_max_v = vecmax(abs(v(xtop.xcore.xreplica_n2) - v(xtop.xcore.xreplica_n3)))
let vds_rep4_max_v = vecmax(abs(v(xtop.xcore.xreplica_n3)))
let vds_clamp_max_v = vecmax(abs(v(IREP)))
let vds_rep_max_v = vds_rep1_max_v
if vds_rep2_max_v gt vds_rep_max_v
  let vds_rep_max_v = vds_rep2_max_v
end
if vds_rep3_max_v gt vds_rep_max_v
  let vds_rep_max_v = vds_rep3_max_v
end
if vds_rep4_max_v gt vds_rep_max_v
  let vds_rep_max_v = vds_rep4_max_v
end
if vds_clamp_max_v gt vds_rep_max_v
  let vds_rep_max_v = vds_clamp_max_v
end

* Comparator input gates against ground and their n-well (VBAT), read at the
* comparator's inputs: V_REP drives one side's gates directly, and VTRIM reaches
* the other side's through a series resistor into no DC load, so neither gate can
* pass its input's peak. The pair's common source lies between VSS and VBAT, so
* these two also bound the gate-to-source voltage.
set inputs = ( xtop.vrep vtrim )
let vgate_cmp_max_v = 0
foreach node $inputs
  let vg_gnd = vecmax(abs(v($node)))
  let vg_well = vecmax(abs(v($node) - v(VBAT)))
  if vg_gnd gt vgate_cmp_max_v
    let vgate_cmp_max_v = vg_gnd
  end
  if vg_well gt vgate_cmp_max_v
    let vgate_cmp_max_v = vg_well
  end
end

print vrep_peak_v vds_rep_max_v vgate_cmp_max_v
print vds_rep1_max_v vds_rep2_max_v vds_rep3_max_v vds_rep4_max_v vds_clamp_max_v
.endc
.end
