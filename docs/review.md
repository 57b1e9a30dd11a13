# Design review: findings and what shows them

The plan was reviewed before design (DR-1 to DR-11); the table below is the project's
own record of each finding, the test or run that shows it in this tree, and the result
seen. All figures are from the schematic (xschem netlists with estimated wire loads),
from single-bench `signoff sim signoff/siatra.toml BENCH --corner CORNER` runs made
while this tree was built, unless the line says otherwise. The CI run
(`signoff run signoff/siatra.toml`) repeats every bench that a row names.

| finding | what shows it | result |
|---|---|---|
| DR-1 series arm could not reach its target at ss | bench arm at 25 C, tt, ss_cold, ff_hot; rows arm_codes_below and arm_codes_above | lands at code 8 (tt), 12 (ss), 4 (ff); R_on 10.9 to 6.3 ohm over codes 0 to 15 at tt; 3 codes to spare above at ss, 4 below at ff |
| DR-2 shared gate node turns the off stack on | compression bench prints each off device's peak Vds and Vgs at +10 dBm (vds_off_max_v, vgs_off_max_v) | at +10 dBm the off devices' peak Vds is 0.33 V at most (about a third of the 1 V peak at ANT) and peak Vgs 0.26 V at most (ss_cold; 0.22 V at ff_hot), above the plan's 0.15 V line; compression at +16 dBm is under 0.02 dB at every corner |
| DR-3 buffer input headroom at ss_cold | bench vg_code (VG_ON against code, tail Vds, worst step error); buffer_loop at codes 0 and 15 | tt: 1.198 to 1.798 V, step error 0.06 mV, tail Vds 1.33 V; ss_cold: tail Vds 0.38 V at code 15, step error 0.06 mV; phase margin at least 78.7 deg at tt |
| DR-4 replica does not track the arm | trim bench prints the arm's own R_on at the landed code (arm_ron_ohm, arm_err_pct) | tt code 7, arm 7.72 ohm (+2.9%); ss_cold code 10, 7.78 ohm (+3.8%); ff_hot code 4, 7.39 ohm (-1.4%); replica bodies at their sources, nrd/nrs as extracted |
| DR-5 a failed search looks good | tests/test_trim_logic.py (COMP stuck at 0 and at 1, threshold beyond code 15, code_load, reset); bench trim_open, row trim_fails_without_irep | logic bench passes; IREP open gives trim_fail = 1 at code 0 |
| DR-6 IREP has no clamp and no power order | bench irep_first (8 V compliance before VBAT); rows replica_vds_irep_first, comparator_gate_irep_first; docs/trim_procedure.md | V_REP peak 0.92 V, largest replica Vds 1.56 V (rating 1.98 V), comparator gate 3.10 V (rating 5.5 V) |
| DR-7 break-before-make by inverter skew | mode_change prints t_overlap_ns and rx_leak_dbc per edge | no overlap at either edge (94 ns gap), TX tone at RX -32 dBc during the edges, at tt |
| DR-8 system bench trimmed at the corner's temperature | bench system: trim at 25 C, then code_load at the corner's temperature; rf runs the same search | system and rf print the same code at each corner: 7 (tt), 10 (ss_cold, ss_hot), 4 (ff_hot) |
| DR-9 ESD current was the wrong quantity | compression prints esd_cond_ua (mean over whole periods); tests/test_compression_post.py (capacitive sine gives 0, half-wave pulse its mean, garbled input fails) | conduction current at +10 dBm at most 0.062 uA (ss_hot; 0.017 uA at ff_hot) against 1 uA; the largest forward bias on a string diode is 0.40 V (ss_cold). The ground string's perimeter saturation current is left out (docs/failures.md) |
| DR-10 shunt budget line was wrong | rf prints rx_shunt_ron_ohm beside iso_db | ss_hot: shunt 30.1 ohm, isolation 39.8 dB; ff_hot: shunt 36.8 ohm (over the 32 ohm line), isolation 39.1 dB |
| DR-11 gate and body resistors cost more than their share | `make bias-cost`: rf at ss_hot with the arms' R_G and R_B as drawn and times 100 (m = 0.01, which also divides their substrate capacitance by 100), recorded once | 0.948 dB as drawn, 0.914 dB with the resistors times 100: the networks cost 0.034 dB against their 0.05 dB share |

## Second review of the plan

| case | what shows it | result |
|---|---|---|
| The insertion-loss row can pass on an extraction without wire and via resistance | not built: the core is not drawn yet; the rule is part of the core layout's open item in signoff/pending | open |
| A trim with the tester's VREF leaves the bandgap's error untrimmed | docs/trim_procedure.md (the chip's bandgap and bias block supply VREF and IBIAS during the trim); a recorded trim run at ff, 25 C, with VREF 3% low (the trim deck of bench trim with its VREF source at 1.164 V, run by hand once) | with VREF 1.200 V the search lands at code 4 and the arm reads 7.39 ohm; with 1.164 V during both trim and use it lands at code 5 and the arm reads 7.41 ohm. Trimmed at 1.200 V and used at 1.164 V, VG_ON falls from 1.36 V to 1.32 V, where the arm bench reads 7.70 ohm at ff, 25 C (4% above the trimmed value) |

## Review of the first circuit

The first circuit was reviewed at the schematic level (DR-12 to DR-17), and the core was
then drawn. Unless a line says otherwise, figures come from single-bench `signoff sim`
runs on the extracted core (layout/siatra_core.tcl, Magic's extraction with the drawing's
straps, build/layout/siatra_core_own.spice), with L_match at 4.7 nH. The DR-12 to DR-14
figures at ss_cold, ss_hot and ff_hot come from runs on the core's schematic made while
the core was being drawn; the gate-bias path does not pass through the core.

| finding | what shows it | result |
|---|---|---|
| DR-12 VG_ON overshoots the gate rating at power-up | bench vg_settle: VG_ON's peak over 30 us after power-up at code 15 and at the landing code, and over 25 us after steps from code 0 to 15 and to the landing code; row vg_on_power_up_peak | 1.7973 to 1.7987 V at the four corners (was 2.01 to 2.10 V), 1.7975 V at tt extracted; at the crossings 1.804 V at worst (ss with low res and cap, 7 mV over its settled value) |
| DR-13 function_corners took the loss before VG_ON settled | system bench: windows at 16 us (TX) and 26 us (RX), VG_ON printed at each against its settled value (system_dc.sp); row vg_on_settled_at_windows | VG_ON within 0.03 mV at every corner on the schematic, 0.1 mV at tt extracted; TX and RX losses agree within 0.002 dB at every corner (1.017 and 1.018 dB at tt extracted) |
| DR-14 phase margin ran with more bias than the macro gets, and fell with IBIAS | every bench feeds IBIAS 1 uA net into the pin; buffer_loop at 0.7, 1.0 and 1.3 uA, codes 0 and 15, lines charged and idle; Rz is a native triode device biased from the same mirror | lowest 82.4 deg (ss_cold, 1.3 uA) over the four corners, 79.0 deg over the crossings, 92.2 deg at tt extracted (was 58 deg at 0.62 uA, ff_hot) |
| DR-15 the antenna ESD strings carried no ESD current | docs/esd.md; bench esd forces the 1 kV HBM peak (0.67 A) into ANT each way through the kit's diode cards with a series resistance from the kit's ESD card, and a plain chip-level clamp (1.0 V, 1.0 ohm); row esd_ant_voltage | ANT is stated at 1 kV: margin to the arms' oxide limit 0.53 V (tt), 0.21 V (ss_cold), 1.45 V (ss_hot), 1.00 V (ff_hot); 2 kV misses by 0.66 to 0.70 V with four diodes to VBAT. At +10 dBm, extracted, the largest conduction current is 0.16 uA (ss_hot) and the largest forward bias 0.32 V (ss_cold). The VBAT-VSS clamp is an integration requirement in docs/esd.md |
| DR-16 (a) wiring resistance | strap table written by the drawing (build/layout/straps.tsv), layout/strap_resistance.py, inserted at each device terminal by layout/own_extraction.py; rf prints r_wire_tx_ohm and r_wire_rx_ohm from a DC run through each path; rows wire_r_ant_tx, wire_r_ant_rx | 0.703 ohm a path (0.49 ohm in the arm, 0.21 ohm in the ANT and port buses and vias) against 1.2 ohm |
| DR-16 (b) deep n-well junctions | layout/junctions.py compares Magic's well capacitors with the kit's cards for the drawn areas (build/layout/junctions.txt); the extraction leaves Magic's out and spice/siatra_top.spice carries the kit's cards on the core's inner nets | a series device's p-well: Magic 49.3 fF, kit 187 fF at 0 V and 103 fF at 3.3 V; its deep n-well to the substrate: Magic 72.5 fF, kit 146 and 86 fF. The shunt's: 17.2 and 29.1 fF against 37.3 and 39.2 fF at 3.3 V. The rail ESD string's n-wells keep Magic's 259 fF each, since the kit's n-well card gives 167 to 220 fF at their 0.8 to 2.5 V of reverse bias (307 fF at 0 V) |
| DR-16 (c) ground string's sidewall stalls a transient | each n+/p-well diode is extracted with perim = 0; siatra_top carries its sidewall capacitance, which follows the corner, and its sidewall current (jpw2nd_sw) | compression ran to +27 dBm at every corner on the extracted core, 5.9 minutes a corner |
| DR-16 (d) L_match | rf at tt on the extracted core, L_match 4.5 to 11.65 nH | 4.7 nH: 0.993 dB and 26.5 dB return loss at tt (11.65 nH gave 1.23 dB and 10.9 dB); one value for every corner |
| DR-17 P1dB was the sweep's top | compression sweeps -5 to +27 dBm, fails when no level reaches 1 dB, and names what conducts most at the first compressed level | +24.1 dBm (tt), +24.7 dBm (ss_cold), +22.9 dBm (ss_hot and ff_hot), from the CI configuration's run; the ground ESD string sets it at each (44 to 75 mA peak, against 0.7 to 5.5 mA in the off stacks, read at tt, ss_cold and ff_hot) |
| matched stacks | rf prints il_rx_db in RX mode beside il_db; compression prints each off device's share of its stack's peak swing at +10 dBm; rows matched_paths (tt), off_share_max and off_share_min (ss_cold, ff_hot) | TX and RX losses within 0.0001 dB; the two share rows pass as compression reads them, which is not the share at +10 dBm (note under the datasheet's figures table) |
| DR-11 on the drawn core | `make bias-cost`, recorded once: rf at ss_hot with the arms' R_G and R_B as extracted and times 100 | 1.1697 dB against 1.1335 dB: 0.036 dB |

The trim on the extracted core lands at code 8 (tt), 11 (ss) and 5 (ff). The replica reads
+3.5% at tt; the series arm's own resistance at that code, straps included, is 8.17 ohm,
of which 0.70 ohm is the drawn path's straps and vias, which the replica does not sense and
the insertion-loss budget carries apart.

The 30-sample mismatch run (bench trim, tt, 25 C, fixed seeds) draws mismatch in every
transistor and res_high_po of siatra_top, so each sample carries the comparator's input
offset, the replica's own device spread, and the DAC string's and buffer's offset through
the logic's search. It does not cover replica-to-arm mismatch from the layout (gradients,
wiring), mismatch at the slow or fast corners, offset drift between the 25 C trim and use,
the tester's IREP and VTRIM errors, or the diodes, which have no mismatch cards.

## Review of the landed macro: the bias and control cells drawn

dac4, gbias_buf, comparator and gate_drv are each drawn by a script of their own
(layout/NAME.tcl) and checked by a configuration of their own (signoff/NAME.toml: drc, lvs,
extraction and one row on the cell alone); signoff/siatra.toml gives each a layout key, so
every bench simulates Magic's extraction of all four beside the drawn core. Unless a line
says otherwise, the figures below come from the whole `signoff run` of each configuration
that `.ci/run` made on a clean clone of commit 0114e2c (SIGNOFF PASS for all six;
signoff/siatra.toml 33 of 33 rows and 3 of 3 faults), from the extracted core and cells.

| finding | what shows it | result |
|---|---|---|
| DR-18 the P1dB sits at the devices' ratings, and no input power is rated | compression prints the largest voltage between any two of drain, gate, source and body of all sixteen arm devices (term_max_rated_v at +16 dBm, term_max_p1db_v at the measured P1dB, interpolated between the two levels around it) and names the device and pair; row terminal_voltage_rated_input; the datasheet's absolute maximum ratings | at +16 dBm: 1.64 V (tt), 1.78 V (ss_cold, ss_hot), 1.51 V (ff_hot), each the on TX series device at the TX end, gate to body; at P1dB: 1.85, 2.01, 2.02 and 1.72 V, so the P1dB of +22.9 to +24.7 dBm lies above the rating and is labelled so. Only a 50 ohm load was simulated; the 3:1 VSWR case was not run |
| DR-20 benches probed inside the cells that are now drawn | tests/test_bench_probes.py resolves every hierarchical name in every deck through siatra_top to its cell and fails on one inside a cell that is simulated from a layout, unless the cell's own extraction keeps it (the core's does); a planted deck (tests/cases/probes/inner_probe.sp) is caught. gbias_buf has an FB port that siatra_top ties to VG_ON; buffer_loop opens that wire with a series source, with its loaded loop checked equal to siatra_top's wiring by the same test | buffer_loop on the drawn buffer, IBIAS 0.7 to 1.3 uA, codes 0 and 15, lines charged and idle: 92.6 deg at least at tt (unity gain at 0.30 to 0.57 MHz), 81.5 deg at ss_cold, 91.7 deg at ss_hot, 91.9 deg at ff_hot (82.2 deg at ss_cold on the schematic buffer). vg_code no longer prints the input pair's tail Vds (an inner net): a starved tail at ss_cold would show in the step error that row vg_on_step_error holds at every corner (0.066 mV at worst). irep_first reads the comparator's gates at its two inputs (V_REP drives one side's gates directly; VTRIM reaches the other's through a series resistor into no DC load), against ground and their n-well: 3.05 V at tt, as before; the gate-to-source term left with the tail, which lies between VSS and VBAT |
| DR-21 the planted circuit slips stopped reaching the simulation | both patches now change the drawing (one entry of the script's length or device table) and the schematic alike, and build with `make netlist cells`; lvs of the patched cell still matches, since lvs does not compare resistor bodies and the short device is drawn short | the faults check catches both on the drawn cells: dac4_unit_twice_long by vg_on_step_error, comparator_input_short_l by replica_ron. On a patched copy at tt (benches model and trim): the comparator slip moves the model's landing code and its loss at that code (table below) |
| DR-23 with VDIG absent every arm is on | a VDIG sense in gbias_buf (nfet_g5v0d10v5 gate on VDIG against a 2 uA pull-up from VBAT) raises OFF while VDIG is below about 1 V; OFF pulls VG_ON to VSS and turns on a thick-gate pull-down on each of the four lines in gate_drv. Bench vdig_off: VBAT, VREF and IBIAS ramp up with VDIG at 0 V, then VDIG comes up at 14 us; row lines_low_without_vdig | highest line 0.082 V (tt), 0.074 (ss_cold), 0.065 (ss_hot), 0.075 V (ff_hot) against 0.3 V, VG_ON at most 0.082 V; battery current in that state 70.6 uA at tt (68.9 to 72.4 uA over the corners), most of it the output stage's 48 uA pull-up into the pull-down. Once VDIG is up VG_ON returns to 1.797 V at code 15 and the TX lines follow it |

Each cell's own row, from its own configuration's run (extracted cell alone):

| cell | drawn for | row on the cell alone | result |
|---|---|---|---|
| dac4 | 62 equal straight strips (Ru1 to Ru60 and a dummy on VSS at each end), each tap brought out on one metal3 strap of equal length to a tree column under it | tap within 1 mV after a code step from 0 to 15, at most 1000 ns | 267 ns (tt), 949 ns (ss_cold), 333 ns (ss_hot), 248 ns (ff_hot); at ss_cold the tree's four transmission gates in series barely conduct at 0.9 V with VDIG at 1.62 V, so the row uses 95% of its limit |
| gbias_buf | input pair A B B A between two dummies; R1 and R2 as eight 50 um units each, interleaved between two dummies; the Miller capacitor as four 30 um units | loop phase margin with C_DEC and two charged gate lines, codes 0 and 15, at least 60 deg | 92.9 deg at worst (ss_hot) |
| comparator | input pair common-centroid (A B B A over B A A B) with dummies, V_REP and VTRIM gate tracks of equal length; the mirror load interleaved | decision delay at 5 mV of overdrive, both ways, at most 1000 ns | 624 ns at worst (ss_hot, OUT rising); with the first cut's 4 uA tail it was 1062 ns, so the tail went to 8 uA |
| gate_drv | four identical lines, each with its OFF pull-down beside it; the two delay elements mirrored | time with both series lines above 0.3 V, both edges, at most 0 ns | 0 ns; the gap is 77 ns (ff_hot) to 132 ns (ss_cold) |

## Planted faults

Each planted fault is a patch in tests/faults/ that signoff applies to a copy of the tree
(a [[fault]] entry of a configuration); the row it names must fail on the copy and pass on
the tree. The CI run checks all four. The two circuit slips patch the cell's drawing and its
schematic alike and build with `make netlist cells`, since every bench simulates the drawn
cells.

| fault | patch | caught by | what it moves |
|---|---|---|---|
| a unit of the DAC string (Ru38) drawn at twice its length, in dac4's length table and schematic | dac4_unit_twice_long.patch | vg_on_step_error (signoff/siatra.toml) | the step between codes 7 and 8 about twice the others |
| the ground ESD string's strap taken through VSS | esd_ant_strap_through_vss.patch | lvs (signoff/siatra_core.toml) | the drawn core no longer matches its schematic |
| the trim logic's end-stop check with its polarities swapped | trim_fail_stops_swapped.patch | logic_bench (signoff/siatra.toml) | 20 of 1294 checks fail: COMP stuck at 1 and a failed search before code_load end unflagged |
| one of the comparator's four V_REP input devices (M1d) at L = 1 um in place of 10 um, in the drawing's device table and the schematic | comparator_input_short_l.patch | replica_ron (signoff/siatra.toml) | the model's landing code and its loss at that code (below) |

The comparator slip on the drawn cells, run once by hand on a patched copy of the tree with
the four cells drawn (benches trim and model through `signoff sim ... --corner tt`), against
the tree's own whole run:

| figure | source | tree | with the slip |
|---|---|---|---|
| replica after the logic's trim at 25 C (row replica_ron) | extracted core and cells, bench trim | +3.5%, code 8 | +60.2%, code 3 |
| the same over 30 mismatch samples (row replica_ron_mismatch) | extracted core and cells, bench trim | -0.4 to +4.8% | +46.5 to +74.1%, codes 3 and 4 |
| landing code of the operating-point search | extracted core and cells, bench model | 8 | 3 |
| insertion loss at 2 GHz, TX mode, at the landing code | model (bench model) | 0.997 dB | 1.143 dB |
| the same, transistors | extracted core and cells, bench model | 0.993 dB | 1.139 dB |

The slip leaves the model's agreement with the transistors as it was (0.0041 dB): the
model follows the circuit to the wrong code. The model's trim yield and the comparator
offset row were not rerun on the drawn slip; on the schematic slip they read 0% of 10,000
parts and 94.5 mV mean.
