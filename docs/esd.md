# Antenna ESD strings

ANT is protected by two strings of four diodes. esd_gnd runs from VSS to ANT in n+/p-well
diodes and carries negative stress; esd_vbat runs from ANT to VBAT in p+/n-well diodes and
carries positive stress into VBAT, where a chip-level VBAT-VSS clamp must take it. Four diodes
in series keep each junction below its conduction point at the +10 dBm (1 V peak) swing at
105 C. Each diode is a set of 0.45 x 17 um stripes in their own tap rings, so its junction edge,
which carries the ESD current, is large for its area.

ANT is rated for 1 kV HBM (0.67 A peak). The arms set that level, not the strings: ANT's voltage
at the peak current must stay below what the off arm's gate oxide stands, and 2 kV does not fit
with four diodes to VBAT behind the assumed clamp (below).

## Sizes

| string | diode | anode, cathode | stripes | area (um2) | perimeter (um) | series R at 113.2 ohm um |
|---|---|---|---|---|---|---|
| esd_gnd | D1 | VSS, E1 | 4 | 30.6 | 139.6 | 0.81 ohm |
| esd_gnd | D2 | E1, E2 | 5 | 38.25 | 174.5 | 0.65 ohm |
| esd_gnd | D3 | E2, E3 | 7 | 53.55 | 244.3 | 0.46 ohm |
| esd_gnd | D4 | E3, ANT | 12 | 91.8 | 418.8 | 0.27 ohm |
| esd_vbat | D1 to D4 | ANT, F1 ... F3, VBAT | 50 each (10 x 5) | 382.5 | 1745 | 0.065 ohm |

The rail string is sized by its forward drop at 0.67 A, not by current density. With the kit's
p+/n-well card each diode drops about 1.0 V at that current before any series resistance
(1.1 V at -40 C), because the card's current is mostly sidewall current with n = 1.36. The
drop falls only by n kT/q ln 2 (about 24 mV) for each doubling of the perimeter, so the series
resistance is what size buys. At about 10 mA per um of junction edge every diode carries far
more than its share of 0.67 A (the smallest, D1 of esd_gnd, 1.4 A). The kit gives no ESD current
rating for its diodes (the SKY130 PDK documentation, Device details: Diodes, lists breakdown
voltages only), so that figure is the usual rule for such diodes and not a kit value.

Each diode of esd_gnd sits in its own p-well in its own deep n-well, which is held at VBAT
through 200 kohm of res_high_po, so a -1 V peak at ANT forward-biases no well junction. D1
has VSS as its anode and sits in the substrate. Each string has a 200 kohm res_high_po ladder
across its diodes, which holds the ground string's diodes at 0 V and splits VBAT evenly across
the rail string's (about 4 uA from VBAT).

## ANT's voltage at the HBM peak

benches/esd.sp forces 0.67 A into ANT each way, DC, through both strings and a plain model of
the chip-level clamp, and prints ANT's voltage against what the arms stand.

- Diode series resistance. The kit's ESD diode card (sky130_fd_pr__diode_pw2nd_05v5_esd, and
  the p+/n-well one alike) puts 1.1101 ohm in front of the diode, and the kit's analog ESD pad
  draws its ESD diodes at 102 um of perimeter. We take 113.2 ohm um and divide it by each
  diode's own perimeter, read from the simulated cell itself. The plain cards' own series
  resistance is lost to a unit slip (rs_int 981e-12 on areas in um2), so the cells set it to 0.
- Chip-level VBAT-VSS clamp. The rail string needs one at the chip level, in the power pad
  ring. The bench assumes a 1.0 V holding voltage and 1.0 ohm with the VBAT and VSS buses
  (1.67 V at 0.67 A), a plausible figure for an RC-triggered NMOS clamp a few thousand um wide.
- What the arms stand. With the chip unpowered every arm gate sits at 0 V through its R_G, so
  the gate oxide of the off device at ANT sees all of ANT's voltage, while the off stack
  divides it four ways. The oxide is the lower limit: the kit's nfet_01v8 oxide at the
  corner's thickness (sw_tox_lv_corner, 4.0 to 4.3 nm) at 15 MV/cm, an assumed breakdown
  field for pulses of HBM length. This is a DC bound: the gate charge through R_G gives some
  relief during the pulse, which the bench does not count.

| corner | ANT at +0.67 A | ANT at -0.67 A | arms stand | margin | HBM level where ANT reaches it (+, -) |
|---|---|---|---|---|---|
| tt | 5.69 V | 5.33 V | 6.22 V | 0.53 V | 1.55 kV, 1.57 kV |
| ss_cold | 6.24 V | 5.51 V | 6.45 V | 0.21 V | 1.23 kV, 1.61 kV |
| ss_hot | 5.00 V | 4.95 V | 6.45 V | 1.45 V | 2.53 kV, 1.95 kV |
| ff_hot | 5.00 V | 4.95 V | 6.00 V | 1.00 V | 2.04 kV, 1.66 kV |

The table comes from bench esd, `signoff sim signoff/siatra.toml esd --corner C` at each corner,
on the strings' schematics with the kit's diode cards; the CI run's `signoff run` gives the same
margins. The row esd_ant_voltage is met at every corner, with at least 0.21 V to spare
(ss_cold, positive). ANT reaches what the arms stand at 1.23 kV at the worst corner.

The drawn straps and spines add to this. From the sheet resistances of metal2 and metal3 in
parallel (0.034 ohm per square) over the 15 straps of each terminal, and the via1 and via2
cuts, a rail diode's wiring is about 0.03 ohm, or about 0.08 V over the string at 0.67 A. That
leaves about 0.13 V at ss_cold on the drawn string, before the straps that join the string to
ANT and VBAT at the level above.

The cold corner is the binding one partly because of how ngspice treats the card. It scales the
sidewall saturation current with temperature as if n were 1, and the p+/n-well card's current
is almost all sidewall. At -40 C that reads each rail diode about 90 mV high, and at 105 C
about 110 mV low. With the sidewall current scaled by the card's own n, the rail path reads
5.68 V (tt), 5.86 V (ss_cold) and 5.43 V (ss_hot, ff_hot), so the margin would be at least 0.54 V
and the worst corner tt. The bench keeps the card as ngspice reads it.

### Why not 2 kV

At 1.33 A the same strings give +6.63 V and -6.88 V at tt and +7.15 V and -7.04 V at ss_cold,
0.66 V and 0.70 V over what the arms stand, so both strings fall short. On the positive side
the clamp takes 2.33 V and four diodes about 4 V before any resistance, and the drop falls only
slowly with size, so the rail string would need many times its present perimeter (and
capacitance at ANT) and still miss at ss_cold. Raising
the level needs a change to the architecture, for example thick-oxide devices at the ANT end
of each arm, or a positive path to VSS that does not pass through the VBAT clamp.

### Sizing runs

| rail string per diode | perimeter | ANT at +0.67 A, tt and ss_cold | result |
|---|---|---|---|
| 4 stripes (the 2 kV pass's size) | 140 um | 8.04 V, 8.50 V | missed by 1.8 and 2.1 V |
| 10 stripes, from a hand estimate of 0.85 V a diode | 349 um | 6.61 V, 7.10 V | missed by 0.4 and 0.65 V |
| 40 stripes (10 x 4) | 1396 um | 5.77 V, 6.30 V | met, 0.15 V at ss_cold |
| 50 stripes (10 x 5), as drawn | 1745 um | 5.69 V, 6.24 V | met, 0.21 V at ss_cold |

The hand estimate took 0.85 V for a diode's own drop; the kit's card gives 1.0 to 1.1 V at
this current, which alone adds about 0.7 V over four diodes. The fifth row of stripes leaves
room for the drawn wiring.

## Operation at RF

The wells of the inner nodes load them to ground, so the diode at ANT takes the largest share
of the swing. The ground string is graded toward ANT for that. In Magic's extraction its
largest share is 31 to 32% of ANT's swing (tt, ss, ff), helped by the coupling between each
diode's stripes and tap rings. With the kit's junction cards for the drawn wells and no wiring
the share is about 40%. The rail string's diodes are equal. Its diode at ANT takes 53 to 56%
of the swing with the kit's cards for its n-wells and 43% in Magic's extraction, but the
ladder reverse-biases it by VBAT/4 (0.63 V at 2.5 V), so it stays off.

At +10 dBm the compression bench gives a peak forward bias of 0.31 V on the ground string's
diode at ANT at ff_hot and 0.38 V at tt. The rectified current is limited by the ladder, which
shifts the string's nodes: the largest mean diode current at 1.0 V peak, 105 C and ff is
0.30 uA, sidewall current included (string alone, below).

The larger rail string changes none of this. The compression bench on the schematic, with the
kit's cards for both strings' wells and L_match at 11.65 nH, gives:

| strings | corner | largest forward bias at +10 dBm | esd_cond_ua | second harmonic at +5 dBm | compression at +16 dBm |
|---|---|---|---|---|---|
| 2 kV pass (4-stripe rail string) | ff_hot | 0.31 V | 0.031 uA | -59.2 dBc | 0.015 dB |
| as drawn | ff_hot | 0.30 V | 0.031 uA | -61.1 dBc | 0.007 dB |
| as drawn | ss_hot | 0.31 V | 0.037 uA | -67.3 dBc | 0.023 dB |

## Capacitance at ANT

| form | esd_gnd | esd_vbat | total |
|---|---|---|---|
| schematic as committed (no well junctions) | 41 fF | 108 fF | 149 fF |
| schematic with the kit's junction cards for the drawn wells | 68 fF | 200 fF | 268 fF |
| Magic's extraction (its well capacitors and the wiring) | 87 fF | 403 fF | 490 fF |

Figures are at 2 GHz, tt, 0 V at ANT, VBAT 3.3 V; with the kit's cards they are about 10%
higher at ss_cold and 10% lower at ff_hot. The rail string went from 28 fF to 200 fF with the
kit's cards when it grew for 0.67 A. In Magic's extraction each rail diode has 423 fF of
wiring capacitance across it, as much as its junction: the stripes' metal1 and li lie 0.3 um
from the rings' bars over 17 um, and the straps of the two terminals interleave at 0.83 um in
metal2 and metal3. That coupling is linear and sits across the diodes, so it also lowers the
share of the diode at ANT. The plan allowed about 80 fF for both strings.

The rf bench was run on the schematic (the arms and the rest as xschem netlists), with the
strings in the forms above, at tt and ff_hot:

| strings | L_match | insertion loss tt, ff_hot | return loss tt, ff_hot | isolation tt, ff_hot |
|---|---|---|---|---|
| 2 kV pass (4-stripe rail string), kit's well cards | 11.65 nH | 0.792, 1.058 dB | 25.0, 21.2 dB | 41.6, 39.1 dB |
| as drawn, kit's well cards | 11.65 nH | 0.811, 1.058 dB | 21.2, 21.3 dB | 41.6, 39.1 dB |
| as drawn, kit's well cards | 9.0 nH | 0.815, 1.082 dB | 25.3, 21.5 dB | 41.6, 39.2 dB |
| as drawn, rail string as Magic extracts it | 11.65 nH | 0.894, 1.120 dB | 16.8, 17.9 dB | 41.7, 39.1 dB |
| as drawn, rail string as Magic extracts it | 7.5 nH | 0.847, 1.105 dB | 24.2, 22.3 dB | 41.7, 39.1 dB |

L_match must be retuned to the larger capacitance; it is now 4.7 nH, tuned at tt on the whole
extracted core (docs/review.md). In these runs of the strings alone, retuned at tt, the 1 kV rail string costs
about 0.02 dB of insertion loss with the kit's cards and about 0.05 dB as extracted, at tt and
ff_hot. Most of it is the inductor's own loss at Q = 20, which grows with the capacitance it
resonates.

## Simulating the n+/p-well diodes

The n+/p-well card's sidewall has php 0.2 V, and ngspice stops a transient ("timestep too
small") once a diode with a perimeter is forward-biased by 0.1 V. The cells carry the drawn
area and perimeter, which lvs compares, so a transient through them needs each such diode
written as a diode with perim = 0, a fixed capacitor for its sidewall, and a diode for its
sidewall current, whose card jpw2nd_sw is in spice/dnw_junctions.spice:

    XD4 E3 ANT sky130_fd_pr__diode_pw2nd_05v5 rs_int=0 area=91.8 perim=0
    CD4SW E3 ANT {3.6001e-17*sw_func_nsd_pw_cj*418.8}
    DD4SW E3 ANT jpw2nd_sw area=418.8

The sidewall capacitance is 0.0360 fF/um at tt, 0.0413 at ss and 0.0301 at ff, and hardly
moves with bias (mjsw 0.0009). The sidewall current must stay: ngspice scales it with
temperature as if n were 1, so at 105 C it is about seven times the area current of these
stripes, and a perim = 0 diode alone reads the conduction about eight times low. jpw2nd_sw
takes the card's eg and xti times n to match. Against the card's own sidewall term it reads
within 0.02% from 0.2 to 0.6 V of forward bias at tt, ss_cold and ff_hot. The compression
sweep ran in this form at tt, ff_hot and ss_hot; the bench's esd_cond_ua reads only the perim = 0
device, not DD*SW. The p+/n-well card's sidewall (php 0.74 V) does not stall, so the rail
string keeps its perimeters.

## Layout

layout/esd.tcl draws both cells with the kit's diode, deep n-well and res_high_po generators.
Each diode block has metal1 on its stripes and on bars over the tap rings between them, and
six metal2 plus metal3 straps across each row of stripes, alternately on the stripes and on
the bars, into metal2 plus metal3 spines between the blocks. Each spine is the node between two
diodes, and the ladder resistors under the blocks tie into the spines. The rail string's blocks
are 10 stripes by 5 rows, each about 21 x 93 um in its own n-well.

| cell | size (um) | ANT | VSS | VBAT |
|---|---|---|---|---|
| esd_gnd | 92.76 x 81.10 | metal3, right edge, x 89.76 to 92.76, y 23.70 to 50.05 | metal3, bottom edge, full width, y 0 to 3 | metal3, top edge, full width, y 78.10 to 81.10 |
| esd_vbat | 111.80 x 126.07 | metal3, right edge, x 108.80 to 111.80, y 23.70 to 126.07 | metal3, bottom edge, full width, y 0 to 3 | metal3, left edge, x 0 to 3, y 23.70 to 126.07 |

Both cells pass drc (KLayout and Magic) and lvs alone.
