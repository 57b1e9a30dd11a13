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
