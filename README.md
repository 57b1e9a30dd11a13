# siatra

siatra is the transmit/receive switch macro at the transceiver port of a
cellular-IoT sensor chip, on SKY130. It connects one antenna port (ANT, to an external
front-end module) to the on-chip transmit driver (TX, up to +6 dBm) or to the LNA
(RX), with at most 1.5 dB of insertion loss at 2 GHz after a production trim at 25 C,
from -40 to 105 C on a 2.5 to 3.6 V battery rail.

Each arm of the series-shunt SPDT is a stack of four nfet_01v8 in deep n-well. Gates
and bodies are fed through res_high_po resistors, and cap_mim_m3_1 feed-forward
capacitors across each stack share the off-state swing evenly between its devices.
A 4-bit resistor-string DAC and a two-stage Miller buffer set the on-gate voltage
VG_ON from 1.2 to 1.8 V in 40 mV steps; inverter gate drivers behind a non-overlap
stage switch the arms. A scaled replica arm with a continuous-time comparator lets the
on-chip binary search (SystemVerilog) find the code at which the replica, and so the
arm, reads its target resistance.

```
  VREF ──► dac4 (60-unit string, taps 30..45) ──► gbias_buf (gain 2) ──► VG_ON ──┬── C_DEC 39 pF
  IBIAS ─┘                 ▲ CODE[3:0]                                            │
                           │                                   TXEN ──► gate_drv (non-overlap, 4 lines)
                 siatra_trim (SV) ◄── COMP ◄── comparator ◄── V_REP       │  │  │  │
                   ▲ clk, rst_n, trim_start,        ▲ VTRIM      ▲         ▼  ▼  ▼  ▼
                   │ code_in, code_load              │      replica_arm ◄── IREP (tester)
                   ▼ code_out, trim_done, trim_fail  │
        TX ──[arm_series]──┬──[arm_series]── RX            siatra_core (arms, ESD, replica)
        TX ──[arm_shunt]── VSS   RX ──[arm_shunt]── VSS
                          ANT ── esd_gnd, esd_vbat (four-diode strings)
                           └── L_match to VSS (off-core, Q = 20 at 2 GHz) ── 50 ohm port
```

## Pins

| pin | direction | domain | function |
|---|---|---|---|
| ANT, TX, RX | RF | 0 V DC | 50 ohm ports; ANT has the off-core matching inductor to VSS |
| VBAT | supply | 2.5 to 3.6 V | bias generator, comparator, deep n-wells, ESD rail string |
| VDIG | supply | 1.62 to 1.98 V | trim logic, code and enable levels, non-overlap stage |
| VSS | ground | 0 V | the substrate |
| TXEN | in | VDIG | 1 = TX mode (ANT to TX), 0 = RX mode (ANT to RX) |
| VREF | in | 1.2 V | from the chip's bandgap, at most 2 uA |
| IBIAS | in | 1 uA | sunk by the macro from the chip's bias block |
| IREP | test in | at most 1 V | tester's replica current (1.424 mA) during the trim; open in operation |
| VTRIM | test in | 250 mV | tester's comparator reference during the trim; open in operation |
| clk, rst_n, trim_start | in | VDIG | trim logic, clk about 1 MHz |
| code_in[3:0], code_load | in | VDIG | restore the fused code after power-up |
| code_out[3:0], trim_done, trim_fail | out | VDIG | code in use (the code to fuse), end of search, search ended against a stop |

The tester's steps and pin states are in docs/trim_procedure.md.

## Results

| row | limit | value (worst) | corner | source | run |
|---|---|---|---|---|---|
| insertion loss ANT to TX, 2 GHz, TX mode | at most 1.5 dB | 1.06 dB (0.69 to 1.06) | ff_hot | schematic | rf |
| isolation ANT to RX, 2 GHz, TX mode | at least 30 dB | 39.1 dB (39.1 to 42.7) | ff_hot | schematic | rf |
| input 1 dB compression, 2 GHz, TX mode | at least +10 dBm | above +16 dBm, the sweep's top (at most 0.02 dB of compression there) | every corner | schematic | compression |
| second harmonic at +5 dBm (stretch) | below -50 dBc | -59.4 dBc (-63.2 to -59.4) | ff_hot | schematic | compression |
| mode change, edge to loss within 0.1 dB | at most 2 us | 0.243 us (0.203 to 0.243) | ss_hot | schematic | mode_change |
| battery current, 3.3 V, 27 C, each mode, after power-up | at most 120 uA | 37.6 uA (37.5 to 37.6) | tt | schematic | battery |
| replica on-resistance after trim, 25 C | within 10% | +4.35% (+2.16 to +4.35) | ff_hot | schematic | trim |
| replica on-resistance after trim, 30 mismatch samples | within 10% | +5.71% (-0.55 to +5.71) | tt | schematic | trim |
| buffer phase margin, codes 0 and 15, lines charged and idle | at least 60 deg | 71.5 deg (71.5 to 89.1) | ff_hot | schematic | buffer_loop |
| whole circuit at tt: trims, switches, passes 2 GHz | at most 2.0 dB | 0.792 dB (TX and RX mode) | tt | schematic | system |
| whole circuit at every corner | at most 2.0 dB | 1.061 dB (0.651 to 1.061) | ff_hot | schematic | system |
| model insertion loss against the transistors | within 0.2 dB | not built (signoff/pending) | | | |
| trim logic bench, reset test, flow slack and violations | 0 failures, no unknown output, no negative slack, 0 violations | not built (signoff/pending); the Icarus bench of tests/rtl/ passes 668 checks | | | |

The project's own rows, each a case of the design review:

| row | limit | value (worst) | corner | source | run |
|---|---|---|---|---|---|
| series arm codes to spare below its landing code, 25 C | at least 1 | 4 (lands at 4) | ff_hot | schematic | arm |
| series arm codes to spare above its landing code, 25 C | at least 1 | 3 (lands at 12) | ss_cold | schematic | arm |
| trim with IREP open is flagged | trim_fail = 1 | 1 | tt | schematic | trim_open |
| IREP at 8 V compliance before VBAT: replica device Vds | at most 1.98 V | 1.56 V | tt | schematic | irep_first |
| IREP at 8 V compliance before VBAT: comparator gate | at most 5.5 V | 3.10 V | tt | schematic | irep_first |
| VG_ON step error against 40 mV, codes 0 to 15 | at most 5 mV | 0.073 mV (0.056 to 0.073) | ff_hot | schematic | vg_code |
| VG_ON peak during power-up (nfet_01v8 gate rating) | at most 1.98 V | 1.84 V (1.71 to 1.84) | ss_hot | schematic | system |

Every figure above comes from one whole `signoff run signoff/siatra.toml`, the one that
`.ci/run` makes on a clean clone of this tree (its report is
build/signoff/siatra/spec/table.md), on the schematic: xschem netlists
with estimated wire loads, no layout drawn yet. The trim codes that the search finds at
25 C are 7 (tt), 10 (ss_cold, ss_hot) and 4 (ff_hot); the rf and system benches print
the same code at each corner. Each row can be rerun alone with
`make sim BENCH=NAME CORNER=CORNER`. Rows that the specification holds on the extracted
core are met on the schematic and stay open in signoff/pending until the core is drawn.

No block biases itself: the buffer and the comparator take their current from IBIAS.
The system bench ramps VBAT, VDIG, VREF and IBIAS from 0 V at every corner before the
trim and before use, so the whole circuit's power-up is part of function_corners. The
buffer's output slews up at about 0.45 V/us and overshoots its code before it settles,
about 6 us after the supplies; the row vg_on_power_up_peak holds that overshoot.

## Sign-off

The project's sign-off is the `signoff` command (signoff 1.6 here), which this project
needs and does not contain. `signoff run signoff/siatra.toml` runs every bench that a
row of the specification names, at its corners and mismatch samples, and holds each
figure to its limit. Its last line is the verdict, and only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that every failing item is on the list of open items,
signoff/pending, which CI prints; a release is not cut while that list holds a row.

## Building and testing

The tools are those of the machine: ngspice 45 with XSPICE d_cosim and Icarus
Verilog's libvvp, xschem, Icarus Verilog, the sky130A kit under $PDK_ROOT, and
signoff. Python 3 with numpy and pytest runs the measurements and their tests.

| command | what it does |
|---|---|
| `make netlist` | netlists each leaf cell from xschem/ into build/netlist/ |
| `make rtl` | builds the trim logic for d_cosim (build/rtl/siatra_trim_cosim.vvp) |
| `make test` | builds both, then runs the tests: `python3 -m pytest -q tests` |
| `make sim BENCH=rf CORNER=tt` | one bench at one corner, while designing |
| `make bias-cost` | recorded run: the loss that the arms' gate and body resistors cost at ss_hot |
| `make signoff` | `signoff run signoff/siatra.toml` |
| `bash .ci/run` | what CI runs: install, build, test, sign off, print signoff/pending |

## Layout of the tree

| folder | contents |
|---|---|
| xschem/ | leaf cells, one schematic a cell, with each size's reason beside the device |
| spice/ | siatra_core and siatra_top (hand-written), the matching inductor, the deep n-well junction cards |
| rtl/ | siatra_trim and its d_cosim wrapper |
| benches/ | ngspice decks and their Python measurements |
| tests/ | pytest tests of the measurements and the trim logic (tests/rtl/ holds the Icarus bench) |
| signoff/ | the sign-off configuration, the locked limits copy and the open items |
| docs/ | design failures, the review record, the trim procedure |
| doc/ | the design review of the plan |
