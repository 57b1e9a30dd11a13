# siatra: SPDT transmit/receive switch macro, SKY130

siatra connects one antenna port (ANT) to the on-chip transmit driver (TX) or to the LNA (RX)
of a cellular-IoT transceiver, on SKY130. Each of its four arms is a stack of four nfet_01v8
in deep n-well with feed-forward cap_mim_m3_1 capacitors across the stack, so an off stack
divides the fundamental of the antenna's swing evenly between its devices. A production trim
at 25 C sets the arms' on-gate voltage so that a scaled replica arm reads its target
resistance; the trim takes out process and supply, and the insertion loss stays at most
1.5 dB at 2 GHz from -40 to 105 C on a 2.5 to 3.6 V battery rail.

- Insertion loss 0.9 to 1.25 dB at 2 GHz after trim, isolation at least 34 dB (extracted core)
- Input 1 dB compression +22.9 dBm or more, TX mode (measured point, above the +16 dBm
  absolute maximum RF input)
- Mode change in 0.25 us; 66 uA from the battery (extracted core and cells)
- 4-bit on-gate voltage, 1.2 to 1.8 V in 40 mV steps, found by an on-chip binary search
- ANT rated at 1 kV HBM, with a chip-level VBAT-VSS clamp
- Core 137,000 um2 (both arms of each side, the antenna ESD strings, the replica); the four
  bias and control cells 41,700 um2 together, drawn apart

## Sources of the figures

Unless a line names another run, every figure in this datasheet comes from one whole `signoff
run` of each configuration, made by `.ci/run` on a clean clone of commit 0114e2c (the run
named in the table below), with the four bias and control cells drawn. The plots of power
handling, mode change and gate bias come from `make -j 2 plots` at commit a913c77, whose
drawings are the same as 0114e2c's; each plot names its runs in its footnote. The model's
curves and yields come from `make records` at commit fb4c0ef (docs/records.md), before the
bias and control cells were drawn, and were not rerun since. Every figure names its source:
- **extracted core and cells**: the drawn core (layout/siatra_core.tcl) through Magic's
  extraction with the drawing's strap and via resistance and the kit's deep n-well junction
  cards, and the four drawn bias and control cells (dac4, gbias_buf, comparator, gate_drv,
  each by its own script) through Magic's extraction, simulated in ngspice with estimated
  loads for the wiring between the cells and the trim logic in co-simulation;
- **extracted core** and **extracted cell**: the drawn core, or one drawn cell, alone;
- **schematic strings**: the ESD strings' xschem netlists, with the kit's ESD diode cards;
- **model**: model/siatra_model.py, whose parameters are taken from block runs of the
  extracted core at the same corner (bench model), and which is held within 0.2 dB of the
  extracted core's insertion loss at 2 GHz at every corner (row model_agreement);
- **RTL** and **routed netlist**: the trim logic in Verilator and Icarus, and after the
  kit's stock OpenROAD flow.

The corners are those of the specification: tt (3.3 V, 27 C), ss_cold (2.5 V, -40 C),
ss_hot (2.5 V, 105 C) and ff_hot (3.6 V, 105 C), with the kit's resistor and capacitor
corners moved with the process. Each corner runs at the trim code found at 25 C for its
process and supply.

## Block diagram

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
| VBAT | supply | 2.5 to 3.6 V | gate-bias generator, comparator, deep n-wells, the ANT rail ESD string |
| VDIG | supply | 1.62 to 1.98 V | trim logic, code and enable levels, non-overlap stage |
| VSS | ground | 0 V | substrate |
| TXEN | in | VDIG | 1 = TX mode (ANT to TX), 0 = RX mode (ANT to RX) |
| VREF | in | 1.2 V | from the chip's bandgap; the DAC string draws 1.25 to 1.56 uA (bench vg_code, extracted cells) |
| IBIAS | in | 1 uA | sunk by the macro from the chip's bias block |
| IREP | test in | at most 1 V | tester's replica current (1.424 mA) during the trim; open in operation |
| VTRIM | test in | 250 mV | tester's comparator reference during the trim; open in operation |
| clk, rst_n, trim_start | in | VDIG | trim logic; clk about 1 MHz |
| code_in[3:0], code_load | in | VDIG | restore the fused code after power-up |
| code_out[3:0], trim_done, trim_fail | out | VDIG | code in use (the code to fuse), end of search, search ended against a stop |

## Operating conditions

| quantity | min | typ | max | unit | note |
|---|---|---|---|---|---|
| VBAT | 2.5 | 3.3 | 3.6 | V | |
| VDIG | 1.62 | 1.8 | 1.98 | V | the corners run VDIG at 1.8 V |
| temperature | -40 | 27 | 105 | C | trim at 25 C |
| VREF | | 1.2 | | V | the trim absorbs its error when the chip's own bandgap supplies it during the trim |
| IBIAS, sunk | 0.7 | 1.0 | 1.3 | uA | the buffer's phase margin is held over this range |
| TX input power, in operation | | | +6 | dBm | the transmit driver's maximum; the switch compresses by 1 dB at +22.9 dBm at worst |
| frequency | 0.5 | 2 | 3 | GHz | loss figures at 2 GHz; the model covers 0.5 to 3 GHz |
| L_match | | 4.7 | | nH | off-core shunt inductor at ANT, Q = 20 at 2 GHz, part of every loss figure |
| clk | | 1 | | MHz | the logic is timed at 10 MHz with a 5% derate |
| ANT, HBM | | | 1 | kV | with the chip-level VBAT-VSS clamp (integration notes) |

## Absolute maximum ratings

Stresses beyond these may damage the macro; operation is specified only under the operating
conditions above. Each limit comes from the rating of the device that the pin reaches first,
read from the kit's device ratings; only the rows that name a bench were simulated.

| pin or quantity | min | max | unit | set by |
|---|---|---|---|---|
| VBAT to VSS | -0.3 | 5.5 | V | the g5v0d10v5 devices of the buffer, comparator and VDIG sense |
| VDIG to VSS | -0.3 | 1.98 | V | the nfet_01v8 and pfet_01v8 logic of dac4 and gate_drv |
| TXEN, clk, rst_n, trim_start, code_in[3:0], code_load | -0.3 | VDIG + 0.3, at most 1.98 | V | 1.8 V gates |
| VREF | -0.3 | 1.32 | V | VG_ON reaches the arms' 1.98 V gate rating at code 15 with VREF at 1.32 V |
| IBIAS to VSS | -0.3 | VBAT | V | the buffer's bias diode (nfet_g5v0d10v5); the current is held to 0.7 to 1.3 uA in operation |
| IREP, forced current | 0 | 1.6 | mA | the replica; its clamp holds any compliance up to 8 V, also before VBAT (bench irep_first) |
| VTRIM | -0.3 | 1.0 | V | the diode-connected nfet_01v8 input clamp, which conducts from about 0.5 V |
| ANT, TX, RX, DC | -0.3 | 0.3 | V | the ESD strings and the arms' junctions; L_match and the arms hold them at 0 V |
| RF input at TX, ANT or RX, 50 ohm (VSWR 1:1) | | +16 | dBm | no terminal pair of any arm device above 1.98 V at any corner (row terminal_voltage_rated_input: 1.78 V at worst) |
| ANT, HBM | | 1 | kV | with the chip-level VBAT-VSS clamp |
| temperature, junction | -40 | 105 | C | the corners simulated |

The RF rating was simulated into 50 ohm only; a load mismatch (VSWR 3:1) can raise the peak
voltage at ANT by up to half again and was not simulated. The measured P1dB (+22.9 dBm at
worst) lies above this rating: at P1dB the on series device's gate-to-body voltage reaches
1.72 to 2.02 V (bench compression, term_max_p1db_v).

## Electrical characteristics

Minimum and maximum are over the corners (and mismatch samples where the row has them); typ
is the tt corner (the median where tt has several values: both modes, or mismatch samples).
The table is written by docs/datasheet_figures.py from the values of the run that it names;
each row's bench can be rerun alone with `make sim BENCH=NAME CORNER=CORNER`.

<!-- figures: begin (written by docs/datasheet_figures.py; do not edit by hand) -->
Figures of one whole `signoff run` of each configuration, made by `.ci/run` on a clean clone of commit 0114e2c (SIGNOFF PASS for all six).

| figure | min | typ (tt) | max | unit | limit | where held | source | bench |
|---|---|---|---|---|---|---|---|---|
| Insertion loss ANT to TX, 2 GHz, TX mode, after trim (extracted core) | 0.9049 | 0.9931 | 1.254 | dB | at most 1.5 dB | ff_hot, ss_cold, ss_hot, tt | extracted core and cells | rf |
| Isolation ANT to RX, 2 GHz, TX mode, after trim (extracted core) | 34.42 | 36.53 | 37.49 | dB | at least 30 dB | ff_hot, ss_cold, ss_hot, tt | extracted core and cells | rf |
| Input 1 dB compression, 2 GHz, TX mode, transient (extracted core) | 22.9 | 24.09 | 24.65 | dBm | at least 10 dBm | ff_hot, ss_cold, ss_hot, tt | extracted core and cells | compression |
| Second harmonic at +5 dBm, 2 GHz, TX mode (stretch) | -65.63 | -63.82 | -60.74 | dBc | at most -50 dBc (stretch) | ff_hot, ss_cold, ss_hot, tt | extracted core and cells | compression |
| Mode change, control edge to loss within 0.1 dB of final, both edges | 0.208 | 0.209 | 0.2465 | us | at most 2 us | ff_hot, ss_cold, ss_hot, tt | extracted core and cells | mode_change |
| Battery current at 3.3 V and 27 C, TX mode and RX mode | 65.69 | 65.69 | 65.7 | uA | at most 120 uA | tt | extracted core and cells | battery |
| Replica on-resistance after the logic's trim at 25 C, against target | 1.637 | 3.522 | 3.522 | % | -10 to 10 % | ff_hot, ss_cold, tt | extracted core and cells | trim |
| Replica on-resistance after trim at 25 C, fixed-seed mismatch run | -0.4478 | 3.095 | 4.778 | % | -10 to 10 % | tt; 30 mismatch samples | extracted core and cells | trim |
| Phase margin of the gate-bias Miller buffer, at its lightest and heaviest load | 81.54 | 95.88 | 98.54 | deg | at least 60 deg | ff_hot, ss_cold, ss_hot, tt | extracted core and cells | buffer_loop |
| Whole circuit: trims itself, switches, and passes 2 GHz on the selected path in each mode | 1.018 | 1.019 | 1.019 | dB | at most 2 dB | tt | extracted core and cells | system |
| Whole circuit at every corner: selected-path loss in each mode | 0.9372 | 1.019 | 1.273 | dB | at most 2 dB | ff_hot, ss_cold, ss_hot, tt | extracted core and cells | system |
| Model insertion loss at 2 GHz against the transistors at the same corner | 0.0041 | 0.0042 | 0.0046 | dB | at most 0.2 dB | ff_hot, ss_cold, ss_hot, tt | model against the extracted core and cells | model |
| Trim logic: self-checking bench around the model, failures | 0 | 0 | 0 |  | at most 0 | tt | RTL | logic_sim |
| Trim logic: outputs unknown after reset | 0 | 0 | 0 |  | at most 0 | tt | RTL | logic_sim |
| Trim logic after the stock flow: worst setup slack, slow and fast corners | 77.08 | 77.08 | 77.08 | ns | at least 0 ns | tt | routed netlist | logic_flow |
| Trim logic after the stock flow: worst hold slack, slow and fast corners | 0.125 | 0.125 | 0.125 | ns | at least 0 ns | tt | routed netlist | logic_flow |
| Trim logic after the stock flow: routing and DRC violations | 0 | 0 | 0 |  | at most 0 | tt | routed netlist | logic_flow |
| Series arm: codes to spare below its 7.5 ohm landing code | 5 | 9 | 13 |  | at least 1 | ff_hot, ss_cold, tt | schematic arm | arm |
| Series arm: codes to spare above its 7.5 ohm landing code | 2 | 6 | 10 |  | at least 1 | ff_hot, ss_cold, tt | schematic arm | arm |
| Trim with IREP open ends with trim_fail = 1 | 1 | 1 | 1 |  | at least 1 | tt | extracted core and cells | trim_open |
| IREP forced at 8 V compliance before VBAT: largest replica device Vds | 0.8691 | 0.8691 | 0.8691 | V | at most 1.98 V | tt | extracted core and cells | irep_first |
| IREP forced at 8 V compliance before VBAT: comparator input gate voltage | 3.05 | 3.05 | 3.05 | V | at most 5.5 V | tt | extracted core and cells | irep_first |
| VG_ON step against 40 mV, worst of codes 0 to 15, through dac4 and gbias_buf | 0.0503 | 0.05883 | 0.06575 | mV | at most 5 mV | ff_hot, ss_cold, ss_hot, tt | extracted core and cells | vg_code |
| VG_ON's peak over 25 us or more after power-up (code 15 and the landing code) and after a code step from 0 to 15, against the nfet_01v8 gate rating | 1.398 | 1.658 | 1.802 | V | at most 1.98 V | ff_hot, ss_cold, ss_hot, tt | extracted core and cells | vg_settle |
| VDIG at 0 V with VBAT, VREF and IBIAS up: highest voltage on any of the four gate lines | 0.03043 | 0.04448 | 0.08181 | V | at most 0.3 V | ff_hot, ss_cold, ss_hot, tt | extracted core and cells | vdig_off |
| ANT's voltage at the 1 kV HBM peak (0.67 A) each way, against the arms' gate-oxide limit: margin | 0.214 | 0.5273 | 1.454 | V | at least 0 V | ff_hot, ss_cold, ss_hot, tt | schematic strings, kit ESD cards | esd |
| Whole circuit: VG_ON within 2 mV of its settled value over each 2 GHz window, TX and RX mode | 0.08 | 0.09 | 0.1 | mV | at most 2 mV | ff_hot, ss_cold, ss_hot, tt | extracted core and cells | system |
| Drawn core: strap and via resistance in the simulated ANT-to-TX path, against its 1.2 ohm budget (at least 0.1 ohm shows it is carried) | 0.7031 | 0.7031 | 0.7031 | ohm | 0.1 to 1.2 ohm | ff_hot, ss_cold, ss_hot, tt | extracted core and cells | rf |
| Drawn core: strap and via resistance in the simulated ANT-to-RX path, against its 1.2 ohm budget (at least 0.1 ohm shows it is carried) | 0.7031 | 0.7031 | 0.7031 | ohm | 0.1 to 1.2 ohm | ff_hot, ss_cold, ss_hot, tt | extracted core and cells | rf |
| Drawn core: TX-mode ANT-to-TX loss against RX-mode ANT-to-RX loss, 2 GHz | 8.161e-05 | 8.161e-05 | 8.161e-05 | dB | at most 0.05 dB | tt | extracted core and cells | rf |
| Each off device's peak Vds at +10 dBm as a share of its stack's peak swing: largest | 27.35 | - | 27.56 | % | at most 30 % | ff_hot, ss_cold | extracted core and cells | compression |
| Each off device's peak Vds at +10 dBm as a share of its stack's peak swing: smallest | 23.77 | - | 24.21 | % | at least 20 % | ff_hot, ss_cold | extracted core and cells | compression |
| Largest voltage between any two of drain, gate, source and body of any arm device at the rated +16 dBm input, TX mode | 1.506 | 1.641 | 1.781 | V | at most 1.98 V | ff_hot, ss_cold, ss_hot, tt | extracted core and cells | compression |
| Trim comparator input offset, 3 sigma over the fixed-seed mismatch run (the plan's budget) | -2.37 | -0.3726 | 1.625 | mV | at most 3 mV | tt; mean and 3 sigma over 30 mismatch samples | extracted core and cells | model_spread |
| Drawn core: ANT-to-TX on-resistance at VG 1.8 V, straps and vias included | 6.353 | 7.043 | 9.098 | ohm | at most 12.2 ohm | ff_hot, ss_cold, ss_hot, tt | extracted core | core_ron |
| Drawn core: ANT-to-RX on-resistance at VG 1.8 V, straps and vias included | 6.353 | 7.043 | 9.098 | ohm | at most 12.2 ohm | ff_hot, ss_cold, ss_hot, tt | extracted core | core_ron |
| Drawn dac4: VTAP within 1 mV of its final value after a code step from 0 to 15, loaded by gbias_buf's input pair | 248.3 | 267 | 948.8 | ns | at most 1000 ns | ff_hot, ss_cold, ss_hot, tt | extracted cell | dac4_settle |
| Drawn buffer alone: loop phase margin with C_DEC and two charged gate lines as its load, codes 0 and 15 | 92.9 | 95.54 | 97.72 | deg | at least 60 deg | ff_hot, ss_cold, ss_hot, tt | extracted cell | gbias_buf_loop |
| Drawn comparator: input step to OUT at VDIG/2, 5 mV of overdrive, both directions | 369.8 | 488.9 | 624 | ns | at most 1000 ns | ff_hot, ss_cold, ss_hot, tt | extracted cell | comparator_delay |
| Drawn gate driver: time with TXS and RXS both above 0.3 V, at each TXEN edge, arms as load | 0 | 0 | 0 | ns | at most 0 ns | ff_hot, ss_cold, ss_hot, tt | extracted cell | gate_drv_overlap |
<!-- figures: end -->

The two rows of each off device's peak Vds as a share of its stack's peak swing are read
with 12.5 ps steps 150 ns into the +10 dBm level, and their figures are not the share at
that level. With finer steps or with +10 dBm held, the outer devices take more than 30% of
the stack's peak swing (failing), because the off stack's inner nodes settle below ground.

## Against frequency and code (model)

![Insertion loss, isolation and return loss against frequency, model with extracted points](model_rf.png)

The curves are the model of errors at each corner's trimmed code; the diamonds are the
extracted core at 2 GHz (bench rf). The model takes each arm's on-resistance against code,
the off arms' capacitance and loss, and the loading at ANT, TX and RX from block runs of the
extracted core at the same corner (bench model), and stays within 0.005 dB of the extracted
core's loss at 2 GHz at every corner (row model_agreement). The tables of docs/records.md
(`make records`) give every figure at 0.5 to 3 GHz and against code; in short, at the
trimmed code, TX mode:

| frequency | insertion loss | isolation | return loss at ANT | return loss at TX |
|---|---|---|---|---|
| 1.5 GHz | 1.17 to 1.67 dB | 37.1 to 40.3 dB | 11.6 to 14.0 dB | 18.5 to 21.4 dB |
| 2 GHz | 0.91 to 1.26 dB | 34.3 to 37.5 dB | 22.1 to 26.6 dB | 17.0 to 20.2 dB |
| 2.5 GHz | 1.19 to 1.47 dB | 32.5 to 35.9 dB | 11.4 to 14.3 dB | 10.7 to 12.9 dB |

The match is narrow: L_match resonates the 1.3 pF that the core presents at ANT at 2 GHz (its
own loading, about 1 pF, with the off RX side), and at 0.5 GHz the
inductor's 15 ohm to ground takes 7 to 7.6 dB. RX mode mirrors TX mode within 0.01 dB. The
noise figure of the receive path is not simulated: it is set equal to the RX path's
passive loss (0.91 to 1.26 dB at 2 GHz). Against code at 2 GHz the TX loss falls from 1.29
dB (code 0) to 0.90 dB (code 15) at tt; at ss_hot, code 0 would give 1.60 dB, which is why
each part runs at its trimmed code.

## Power handling

![Output against input power, 2 GHz, TX mode, extracted core](compression.png)

The input 1 dB compression point is the measured point of a transient sweep from -5 to +27
dBm at 2 GHz on the extracted core and cells (bench compression), not an extrapolation. It
lies above the absolute maximum RF input of +16 dBm, and is given as the switch's linearity,
not as a level at which it may be run: at P1dB the on TX series device's gate-to-body voltage
reaches 2.01 to 2.02 V at ss (1.72 V at ff_hot) against its 1.98 V rating, where at +16 dBm
the largest voltage between any two terminals of any arm device is 1.51 to 1.78 V. At every corner
the ground ESD string at ANT sets it: at the P1dB level it carries 44 to 75 mA peak, against
0.4 to 5.5 mA in the off stacks (peak_*_ma_at_p1db). The second harmonic at +5 dBm is the
specification's stretch row.

## Mode change

![Mode change at 2 GHz, tt, extracted core](mode_change.png)

From a TXEN edge, the selected path's loss is within 0.1 dB of its final value after about
0.2 us (bench mode_change). The non-overlap stage opens the old path before it closes the
new one: at every corner and both edges the bench reads no time when both series arms'
gates stand above the on level together (t_overlap_ns = 0, CI run).

## Gate bias

![VG_ON against code](vg_code.png)

VG_ON is 1.2 V + 40 mV a code, from a 60-unit res_high_po string (taps 30 to 45) on VREF and
a gain-of-two Miller buffer in g5v0d10v5 devices on VBAT (both drawn). It sits 1.5 to 2.8 mV
below the ideal line at tt, ss_cold and ff_hot (bench vg_code, the runs named in the plot),
and no step differs from 40 mV by more than 0.07 mV at any corner (row vg_on_step_error). The
buffer slews at about 0.5 V/us and approaches each code from below at power-up and at a code
step; the drawn buffer passes its settled value by at most 4 mV, at code 15 at ss_cold, and
by nothing at the other corners (bench vg_settle, row vg_on_power_up_peak).

With VDIG at 0 V from power-up, a sense on VBAT pulls VG_ON to VSS and a pull-down on each
gate line holds every line low, so the switch is all-off, not all-on, before the digital
supply is up (bench vdig_off, row lines_low_without_vdig: 0.082 V at most on any line, 0.082 V
on VG_ON; 69 to 72 uA from VBAT in that state). A fast loss of VDIG while VBAT is up (a fall
within 0.1 us) is failing: both series lines follow VG_ON up together for a short time, so
ANT is joined to TX and RX at once, before the sense pulls VG_ON down.

## Trim

The tester's steps and pin states are in docs/trim_procedure.md. In short: at 25 C, with the
chip's own bandgap and bias block supplying VREF and IBIAS, the tester forces 1.424 mA into
IREP and 250 mV on VTRIM, pulses trim_start, waits for trim_done (25 clocks) and fuses
code_out unless trim_fail is set.

![Landing code and replica error under mismatch, model](trim_yield.png)

The model draws 10,000 parts (seed 1) with the spreads of the 30-sample mismatch run at tt,
25 C (bench model_spread: the replica's own spread 0.21%, the comparator's offset 0.15 mV
mean and 0.61 mV sigma, VG_ON 8.1 mV sigma through the DAC and buffer) and repeats the
search on each. Every part lands within the 10% window at tt, ss_cold and ff_hot (the latter
two with the tt spreads on their own corner's tables): at tt on codes 7 to 9 with the
replica +3.2% on average, and within -0.6 to +8.8% at the three corners (docs/records.md).
The transistors' own 30-sample run lands within +0.03 to +5.2% (row replica_ron_mismatch).

## Integration notes

- **L_match.** 4.7 nH to VSS at ANT, with a Q of 20 at 2 GHz (2.95 ohm in series in the
  simulated model, spice/lmatch.spice), off the core. It resonates what the core presents at ANT in TX mode; it
  was chosen once at tt on the extracted core and every figure includes it.
- **VREF and IBIAS.** VREF is 1.2 V from the chip's bandgap and IBIAS 1 uA sunk by the
  chip's bias block, both also during the trim, so the trim takes out their untrimmed error.
  The buffer and the comparator take their current from IBIAS; no block biases itself.
- **Power-up order and loading the code.** Apply VBAT and VDIG, then VREF and IBIAS. Hold
  rst_n low until VDIG is up; release it, and after two clocks of the reset synchroniser load
  the fused code with code_in and a one-clock code_load pulse. The code may be loaded at any
  time after the reset's release: VG_ON settles to its code within about 3.5 us of a code step
  (vg_settle_us of benches vg_code and vg_settle, extracted cells) and within about 6.5 us of
  the supplies at power-up (bench vg_settle), passing its settled value by at most 4 mV on the
  way. Switch only once VG_ON has settled. Until VDIG is up every gate line is held low.
- **ESD.** ANT is rated at 1 kV HBM. Its rail string ends on VBAT, so the chip needs a
  VBAT-VSS clamp that holds about 1 V plus 1 ohm at 0.67 A (docs/esd.md); 2 kV does not fit
  four diodes to VBAT behind such a clamp.
- **Test pins.** IREP and VTRIM are left open in operation; the comparator is off when
  TRIM_EN is low, and its output reads 0.

## Layout

![The drawn core](siatra_core.png)

![The drawn bias and control cells: dac4, gbias_buf, comparator and gate_drv](bias_cells.png)

The core is 137,000 um2. Each side's series arm is a column of four 480 um devices, each in
its own deep n-well, with each feed-forward capacitor in the gap of the node it serves; the
TX side mirrors the RX side about the replica. The path from the ANT pin to each port pin
holds 0.70 ohm of straps and vias, which every figure carries.

The bias and control cells are drawn apart, each by its own script: dac4 (4,220 um2), with
its 60 units in one row of equal strips between two dummies and each tap brought out alike;
gbias_buf (26,800 um2), with its input pair A B B A between dummies, its gain-2 resistor pair
interleaved as eight units each and its Miller capacitor as four 30 um units; comparator
(7,540 um2), with its input pair common-centroid between dummies; and gate_drv (3,180 um2),
with four identical driver lines and its two delay elements mirrored. The wiring between
them and the core is still an estimate in spice/siatra_top.spice until the macro is drawn.
