# Crossings of the ranges

The sign-off corners pair slow devices with 2.5 V and fast devices with 3.6 V. We ran each
block's shortest bench once more at the crossings that the specification's ranges also
allow, outside CI, to find a block that only fails where process, temperature, supply and
passives meet in an unusual way.

## How they were run

benches/crossings.toml includes the sign-off configuration and adds five corners; the
benches and rows are the sign-off ones. `make crossings` runs

```
signoff sim benches/crossings.toml vg_code vg_settle buffer_loop mode_change battery trim arm rf \
    --corner xs_cold_2v5,xs_cold_3v6,xf_hot_2v5,xs_rc_low,xf_rc_high --samples 0 -j 2 --out build/crossings
```

and leaves the table in build/crossings/spec/table.md. The runs recorded here passed
`--schematic` (`make crossings CROSSING_FLAGS=--schematic`, the command above run directly):
the drawn core's extraction in the tree did not yet match its schematic (the VBAT ESD
string's diode areas), so every bench simulated the core's schematic with estimated wire
loads. Each run took about 7 minutes on two cores.

| corner | process | VBAT | VDIG | temperature | res and cap | what it stresses |
|---|---|---|---|---|---|---|
| xs_cold_2v5 | ss | 2.5 V | 1.62 V | -40 C | high | headroom (the sign-off ss_cold corner) |
| xs_cold_3v6 | ss | 3.6 V | 1.98 V | -40 C | high | slow devices at the top of the battery range |
| xf_hot_2v5 | ff | 2.5 V | 1.62 V | 105 C | low | leakage at low supply, VDIG below VG_ON |
| xs_rc_low | ss | 2.5 V | 1.62 V | -40 C | low | slow devices against fast passives |
| xf_rc_high | ff | 3.6 V | 1.98 V | 105 C | high | fast devices against slow passives |

The trim and arm rows run at 25 C, so at each crossing they see its process, supply and
passives only.

## First run: the gate-line drivers leaked at xf_hot_2v5

Every row was met in the first run, but at xf_hot_2v5 the buffer's loop gain at code 15
fell from 72 dB to 30.7 dB (lines driven) and 11.6 dB (all lines low), vg_code's step error
rose to 0.46 mV against 0.05 to 0.07 mV elsewhere, and the off gate lines sat at 1.15 mV.
The four line-driver PMOS (pfet_01v8, W 10, L 0.15) have their sources at VG_ON and their
gates at VDIG levels. With VDIG at 1.62 V and VG_ON at 1.8 V an off driver sees 0.18 V of
Vsg, and at ff and 105 C each leaked 5.1 uA from VG_ON, which loads the buffer's output
with about 230 uS. The drivers are now W 24, L 0.25: 1 nA of leakage at that point and
0.4 to 1.1 kohm on, as before. No row names this case; vg_code's off_line_mv and the
buffer_loop gain show it.

## Second run, after the mend

The whole set was run again once the drivers were changed. Every row that could run was
met.

| bench and figure | xs_cold_2v5 | xs_cold_3v6 | xf_hot_2v5 | xs_rc_low | xf_rc_high | limit |
|---|---|---|---|---|---|---|
| vg_code step_err_mv | 0.053 | 0.057 | 0.067 | 0.071 | 0.053 | at most 5 |
| vg_code tail_vds_v (code 15) | 0.425 | 1.52 | 0.793 | 0.425 | 1.89 | |
| vg_code off_line_mv | 0.0000003 | 0.0000003 | 0.0004 | 0.0000003 | 0.0004 | |
| vg_settle vg_peak_v, worst case | 1.7987 | 1.7977 | 1.7973 | 1.8040 | 1.7980 | at most 1.98 |
| vg_settle settled value at code 15 | 1.7977 | 1.7977 | 1.7973 | 1.7970 | 1.7980 | |
| buffer_loop pm_deg, lowest of 12 | 82.4 | 91.5 | 91.3 | 79.0 | 94.2 | at least 60 |
| buffer_loop dc_gain_db, lowest | 75.2 | 72.6 | 71.5 | 74.9 | 72.8 | |
| mode_change t_settle_us, worse edge | 0.218 | 0.213 | 0.193 | 0.149 | 0.273 | at most 2 |
| mode_change t_overlap_ns | 0 | 0 | 0 | 0 | 0 | |
| battery ibat_ua, worse mode | 57.8 | 65.4 | 61.0 | 58.7 | 64.9 | 120 at tt only |
| trim code, trim_fail | 10, 0 | 10, 0 | 4, 0 | 10, 0 | 4, 0 | |
| trim ron_err_pct | +2.16 | +2.15 | +4.30 | +2.24 | +4.17 | within 10 |
| trim arm_err_pct | +3.76 | +3.75 | -1.46 | +3.81 | -1.52 | |
| arm land_code, spare below, above | 12, 12, 3 | 12, 12, 3 | 4, 4, 11 | 12, 12, 3 | 4, 4, 11 | at least 1 each |
| rf il_db, iso_db | see below | see below | see below | see below | see below | |

At xs_rc_low VG_ON rises 7 mV above its settled value at code 15, after power-up and after
the step from code 0 (1.804 against 1.797 V); every other crossing and sign-off corner stays
within 1 mV. The divider draws more with low res, and the output stage's margin over the
first stage's slew is smallest at slow and cold. The peak is 176 mV under the gate rating.
The battery figure is only a limit at 3.3 V and 27 C; it is listed to show the current
at the ends of the supply range.

## rf on the drawn core

Once the core was drawn and its extraction matched, rf ran at the five crossings on the
extracted core (L_match 4.7 nH), with `signoff sim benches/crossings.toml rf --corner
xs_cold_2v5,xs_cold_3v6,xf_hot_2v5,xs_rc_low,xf_rc_high --samples 0 -j 3 --out
build/crossings_rf`, in 21 s. Every row that rf holds was met.

| figure | xs_cold_2v5 | xs_cold_3v6 | xf_hot_2v5 | xs_rc_low | xf_rc_high | limit |
|---|---|---|---|---|---|---|
| code at 25 C | 11 | 11 | 5 | 11 | 5 | |
| il_db | 0.905 | 0.897 | 1.256 | 0.901 | 1.251 | at most 1.5 |
| iso_db | 37.50 | 37.34 | 34.55 | 38.14 | 33.81 | at least 30 |
| rl_db | 23.3 | 24.4 | 23.8 | 25.6 | 23.8 | |
| rx_shunt_ron_ohm | 21.4 | 21.4 | 36.9 | 21.4 | 36.9 | |
| r_wire_tx_ohm, r_wire_rx_ohm | 0.703 | 0.703 | 0.703 | 0.703 | 0.703 | at most 1.2 |
| il_match_db | 0.0001 | 0.0001 | 0.0000 | 0.0001 | 0.0001 | at most 0.05 (tt) |

## Not run

- compression, system, esd and the mismatch run were not part of the set.

## Third run, on the drawn bias and control cells

With dac4, gbias_buf, comparator and gate_drv drawn, `make crossings` (no flags: the drawn
core and the four drawn cells, extracted) ran the same eight benches at the five crossings
once more, at commit 486ef15, in about 9 minutes beside a CI run. Every row was met. The
worst of each row, from build/crossings/spec/table.md:

| row | worst | at | limit |
|---|---|---|---|
| insertion_loss | 1.256 dB | xf_hot_2v5 | at most 1.5 |
| isolation | 33.82 dB | xf_rc_high | at least 30 |
| switching_time | 0.292 us | xf_rc_high | at most 2 |
| battery_current | 67.8 uA | xs_cold_3v6 | 120 at tt only |
| replica_ron | +2.70% | xs_rc_low | within 10 |
| buffer_phase_margin | 78.5 deg | xs_rc_low | at least 60 |
| arm_codes_below, arm_codes_above | 5, 2 | xf_hot_2v5, xs_cold_2v5 | at least 1 |
| vg_on_step_error | 0.071 mV | xs_rc_low | at most 5 |
| vg_on_power_up_peak | 1.809 V | xs_rc_low | at most 1.98 |
| wire_r_ant_tx, wire_r_ant_rx | 0.703 ohm | every crossing | 0.1 to 1.2 |
| matched_paths | 0.0001 dB | xf_rc_high | at most 0.05 |

At xs_rc_low VG_ON rises 12 mV above its settled value at code 15 (1.809 against 1.797 V),
against 7 mV on the schematic buffer, 171 mV under the gate rating. vg_code no longer prints
the tail's Vds, which is an inner net of the drawn buffer.
