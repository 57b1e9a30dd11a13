# Design failures

Each entry is a failure met while building siatra, with its cause and the fix.

## The gate-bias buffer had no bias in the rf bench
The first rf run read 27 dB of loss with the trim at code 15. IBIAS was written as a
source that drew 1 uA out of the pin, so the buffer's diode node sat at -0.6 V, the
buffer was off and VG_ON stayed at 0 V. The macro sinks IBIAS: the bench now drives
1 uA into the pin, and the same run reads 0.91 dB at code 10.

## Control-language vectors did not survive an analysis
The trim search in benches/trim_search.inc first kept its code and supply level in
vectors, which ngspice keeps in the plot of one analysis, so every bit after the
first found nothing. The search now keeps them in control variables.

## Icarus runs once a process
A second transient in the same ngspice run stops with "This VVP simulation has
already run and can not be reused": Icarus's engine is process-global. The system
bench (trim at 25 C, then use at the corner's temperature) is therefore a command
bench, benches/system.py, that runs the trim deck and the use deck as two ngspice
processes and passes the code from the first to the second through code_in.

## Every transient through the core stalled on the deep n-well junctions
The trim deck stopped at 94 ns with "timestep too small" on a node of the ground ESD
string, and the compression sweep stopped at its first level. Removing the kit's
pw2dn junction diodes let the same runs finish, and an esd_gnd run alone with a VBAT
ramp showed the same stop. The kit's parasitic diode cards (pw2dn, ps2dn) write the
series resistance as 900e-12 while the instance areas are in um2, so ngspice builds an
internal node behind about 1e-11 ohm. That node stalls the step control and, where
the run survives, costs about 70 Newton iterations a time point. The cells now draw
these junctions with spice/dnw_junctions.spice, the kit's cards with the kit's corner
parameters less the series resistance. The trim deck at tt then ran in 9 s, against
more than 500 s without an end before.

## The plain well diodes gave microamp errors at DC
The plain pd2nw and pw2nd diode cards carry the same series-resistance slip, which
gave wrong DC voltages on the ESD string's inner nodes. The strings pass the cards'
own rs_int parameter as zero, as the kit's _esd variants do inside.

## The ESD strings had no operating point
The inner nodes of a string of reverse-biased diodes have no DC path, and the
operating point failed. A 200 kohm res_high_po across each diode sets the nodes; the
ground string's resistors draw nothing from VBAT, the VBAT string's about 3.8 uA.

## The replica clamp let V_REP rise to 2.2 V unpowered
A 2 um diode-connected clamp carried the tester's 1.42 mA only at 2.2 V with VBAT
off, past the nfet_01v8 rating. The clamp is 40 um wide, and V_REP stays at 0.87 V.

## The comparator was slow behind its own second stage
A W 20 L 20 second-stage device put about 1.2 pF on the first stage's output, and a
5 mV overdrive took 3.4 us, close to the 4 us a bit. W 2 L 2, at the load's current
density, gives 0.4 us.

## The comparator's load length was past the model's range
A load mirror at L 30 is outside the nfet_g5v0d10v5 model's 20 um maximum, and
ngspice stopped with "incomplete or empty netlist". The load is L 20.

## The comparator's offset was near its limit
A W 60 input pair over a W 10 L 10 load gave sigma 0.97 mV (3 sigma 2.9 mV against
3 mV). A W 100 L 10 pair over a W 10 L 20 load gives sigma 0.70 mV over 100 fixed
seeds (3 sigma 2.1 mV).

## Control-language pitfalls in the trim decks
In .control, {vdig/2} is not evaluated and ">" redirects output. The decks take such
values from .csparam and compare with "gt".

## The system bench's first tone never reached the ports
The first use deck at tt read 143 dB of loss on the TX path. Its 2 GHz windows were
delayed sine sources, which set no breakpoints, so the solver kept its 5 ns step,
a whole number of periods, and sampled the tone at its zero crossings. The tone is
now a behavioural source gated by a PWL window, whose corners are breakpoints; the
step then follows the tone inside each window. The TX and RX losses read 0.79 dB,
as the rf bench's AC figure at the same code does.

## The ESD diodes' own series resistors stalled the RF transients
With the kit's _esd diode variants, each string diode sits behind 1.1 ohm in front of
a few fF. Trapezoidal integration rang on that node at 2 GHz and the step collapsed
within 2 ns; Gear integration ran the strings alone. The strings now use the plain
n+/p-well and p+/n-well diodes with their series resistance set to zero (the kit's
rs_int parameter, which the _esd variants set the same way), and every deck runs with
Gear integration (signoff/siatra.toml, [spice] options).

## The compression sweep stopped near 0 dBm
The TX-mode power sweep stopped with "timestep too small" 450.9 ns into the run, in
the third level (about 0 dBm available), under Gear, Gear of order 1, trapezoidal
integration and tighter tolerances alike. Runs to 800 ns with one element removed at
a time showed that the ground string's diode at ANT was the one that made it stop,
and two more runs split it further: with that diode's perimeter near zero the run
finished, and with its area near zero it stopped within 2 ns. The kit's n+/p-well
card gives the sidewall a built-in potential of 0.2 V, so its capacitance changes to
the forward-bias form at 0.1 V, which the swing reaches at that level. The sidewall
is under 2% of each string diode's capacitance, so the ground string's diodes now
carry their perimeter's capacitance as area (0.0267 um2 a um, the card's cjsw over
cj) with no perimeter. Their perimeter saturation current, 13 to 35% of each diode's
own, is left out, so esd_cond_ua reads low by up to that share. The sweep then ran
to +16 dBm at tt in 4.3 minutes.

## The first buffer loop had 42 to 44 degrees of phase margin
The C_DEC pole sat near the loop's unity-gain frequency. Rz of about 28 kohm puts the
compensation zero on that pole, with Cc at 7.2 pF; the margin is 71.5 deg or more
at every corner, load and code.

## The buffer's loop was broken on the wrong side of its gain resistor
xschem writes res_high_po as (M, P, B), and the model's head resistance sits at the M
pin, so the first break landed on the feedback side. R1 and R2 are turned with their
heads up, R1's head at VOUT, and the bench opens the loop there.

## The DAC tap settling was read too early
A cross=last measure missed an overshoot that decays from above. The bench now takes
the last time outside a 1 mV band.

## The mode-change bench ran past its time limit
2.5 us windows a edge with the real cells ran over signoff's 30 minutes; 1.2 us
windows hold the 0.2 us settling with room and run in about 2 minutes.

## The battery bench measured during start-up
The battery bench first started from the powered operating point, since a supply ramp
stalled in the ESD diodes. Once that stall was mended at its cause, a ramp showed that
the buffer's output slews up at about 0.45 V/us (18 uA into C_DEC) and overshoots its
target before it settles, about 6 us after the supplies; the first TX-mode window, at
4 to 5 us, sat inside that slew. The bench now ramps every supply from 0 V and reads
its windows at 8 to 9 us and 15 to 16 us. The overshoot is held by the row
vg_on_power_up_peak from the system bench's power-up at every corner.

## Icarus's $isunknown on a concatenation
In the trim logic's reset test, Icarus 13 returned 1 from $isunknown on a concatenation
of known values. The test checks the reduction XOR of the outputs against 1'bx instead.

## The power-up and code-step overshoot of VG_ON
VG_ON peaked at 2.06 to 2.10 V after power-up at code 15, past the nfet_01v8 gate
rating: the output stage pulled up with 18 uA into C_DEC while the first stage sat
saturated, and its input node started from 0 V. Letting the first stage set the slew
alone still overshot by 21 to 94 mV at tt, and a clamp on the output stage's input
alone, with the 18 uA pull-up, overshot by 52 mV at ss_cold; a 36 uA pull-up still let
the 0-to-15 step overshoot by 17 mV there. The buffer now slews at about 0.55 V/us set
by its first stage (4 uA into Cc), pulls up with 48 uA, and a native follower holds
the output stage's input just below its operating point while the loop is out of range.
VG_ON then approaches its code from below at every corner (bench vg_settle).

## A thick-oxide triode Rz starved at ss_cold
The first bias-tracking Rz was a g5v0d10v5 device behind two stacked diodes, which
needed 2.4 V with body effect and left its current source 0.1 V at 2.5 V and -40 C.
The triode device and its diode are native nfet_05v0_nvt.

## The gate-line drivers leaked VG_ON away at low VDIG
At ff, 105 C, VBAT 2.5 V and VDIG 1.62 V (a crossing), the off gate-line PMOS, 10/0.15,
saw 0.18 V of source-gate voltage and leaked 5.1 uA each from VG_ON, and the buffer's
loop gain at code 15 fell to 12 to 31 dB. The drivers are 24/0.25: 1 nA there.

## The benches fed different bias currents
Some decks fed IBIAS 1 uA plus 10 Mohm from VBAT, others 1 uA with 10 Mohm to ground,
so the phase-margin row ran with a quarter more bias than the macro gets. Every deck
now feeds 1 uA net into the pin.

## The schematic's nrd and nrs moved the trim
Setting nrd = nrs = 0 in the arm schematics ("extraction writes none") moved the tt
trim from code 7 to 5, since the kit's model then takes its default of 0.14/W with a
sheet near 460 ohm, about 15% of R_on. The schematics keep 0.14/W, which is what the
extracted fingers get.

## A second GDS write in one Magic run broke the resistors
Writing a second GDS in one Magic session dropped or garbled the rpm layer (86/20) of
res_high_po cells that the first write had written; LVS then saw res_generic_po and
extraction failed. layout/siatra_core.tcl writes one GDS, the core's.

## Bent resistors extracted short
A bent res_high_po extracts as nx times the segment length less (4.29 - 0.13 nx) um,
and lengths off the 0.01 um grid came out up to 0.7 um long; RPROT missed LVS by 1.7%.
The arms' script computes each segment from that rule, rounded to 0.01 um.

## The rail ESD string was sized by a hand estimate
Taking 0.85 V a diode at 0.67 A, ten 0.45 x 17 um stripes a diode looked enough for
1 kV; the kit's p+/n-well card drops 1.0 to 1.1 V there, and ANT read 6.61 V at tt and
7.10 V at ss_cold against 6.2 and 6.45 V. Each rail diode is 50 stripes now (1745 um of
perimeter, 0.065 ohm): 5.69 V and 6.24 V. Four diodes to VBAT do not reach 2 kV, so ANT
is stated at 1 kV.

## The plain diode cards' series resistance is lost
The kit writes rs_int as 981e-12 (600e-12 for p+/n-well) on areas in um2, so the plain
cards carry about 1e-11 ohm, and the first ESD bench read -3.96 V at the peak current
instead of -6.88 V. The esd bench sets each diode's series resistance from the kit's
ESD card, 113.2 ohm um over its perimeter, with altermod; inside a let, the loop's
variable must be written {$k} for ngspice to substitute it.

## The sidewall-free ground string undercounted conduction
With perim = 0, the n+/p-well diodes lose their sidewall current too, which ngspice
scales with temperature as if n were 1: at 105 C it is about 7 times the area current
of these stripes, so conduction read about 8 times low. The drawn core carries each
ground-string diode with perim = 0 in its extraction, and spice/siatra_top.spice
carries the sidewall beside it: its capacitance, which follows the corner, and its
current through the jpw2nd_sw card (spice/dnw_junctions.spice).

## The ANT bus was drawn over the arms
The first core ran its ANT bus from y = 106 to 124 um, over the tops of the arms,
since the bus procedure's arguments were passed as x0 y0 y1 x1. LVS still matched,
because the metal4 and metal5 it crossed there were on ANT or empty; Magic's and
KLayout's metal4 spacing rules caught it at the bus's corners.

## Deep n-well junctions from Magic's table were half the kit's
Magic writes each deep n-well's junctions as fixed capacitors from its tech table, 120
aF/um2 and no perimeter. For a series arm's device that is 49 fF p-well to deep n-well
and 73 fF to the substrate; the kit's cards give 103 and 86 fF at the 3.3 V they sit
at, and 187 and 146 fF at 0 V. The core's extraction leaves Magic's well capacitors
out and siatra_top carries the kit's cards on the core's inner nets (layout/
junctions.py, build/layout/junctions.txt).

## Overlapping via2 areas in the ESD strings
Where a stripe's strap met its spine, two via2 areas overlapped and Magic's GDS output
cut them into squares off the grid: KLayout flagged about 4,400 via2.1a_b and via2.2
errors. Each strap's via2 area now stops 0.3 um short of the spine.

## The system bench printed one figure twice
A measure and an echo under the same name (vbat_v) printed the figure twice, and
benches/system.py refused the run. The measures were renamed.

## The compression sweep stopped at its top levels
A sweep to +30 dBm available power (20 V open-circuit at the source, about 8 V peak at
ANT) stopped with "timestep too small" at 3.35 us, in its +29 dBm level, where both ESD
strings conduct hard. The sweep ends at +27 dBm, 1 dB steps from +20 dBm; every corner
compresses by 1 dB between +22 and +25 dBm, inside it.

## signoff extract wanted the netlist it was to help make
With `extracted` set in siatra_core's [[cell]], `signoff extract` stopped because the
project's netlist did not exist yet. Magic's extraction is taken through a configuration
of its own without that key (layout/magic_extract.toml, outside signoff/ so CI does not
sign it off), and layout/own_extraction.py builds on its output.

## The deep n-well nets took other cells' names
Each deep n-well net is named only by its R_DN resistor (VBAT to the well), and every
R_DN looks alike, so the first extraction named the RX shunt's wells after the ground
ESD string's. The physics did not change, since the junction file pairs wells with
p-wells by Magic's capacitors, but the names misled. An unnamed net now takes the name
in the same instance as its most strongly coupled named neighbour, with the same number
where it can.

## Two runs of one bench overwrote each other
Two `signoff sim` runs of rf at different corners, started together, wrote into the same
folder and one gave no figures. Runs of one bench go one after the other, or in one call
with a list of corners.

## The system bench loaded no trim logic in some clone folders
A clean clone in a folder with capitals in its name (/tmp/tmp.8dt7TwqBF5) ran the
system bench's trim with the co-simulation reporting 0 inputs and 0 outputs, and the
run failed; a clone at /tmp/ci/main had passed. ngspice lowers the case of the d_cosim
sim_args path, so Icarus found no file there. benches/system.py now links the logic into
its run folder and passes the link, as signoff does for plain decks.

## The trim logic's bench did not build in Verilator
Under `verilator --binary -Wall` the Icarus bench of tests/rtl/ stopped with PROCASSINIT
(clk initialised at its declaration and toggled by an always block), then ZERODLY (COMP's
response delay held in a variable). The bench now starts clk in an initial block and
takes COMP through two continuous assignments with fixed delays (150 ns and 2.5 us),
chosen per search; the same source runs in Icarus and in Verilator, with 1294 checks in
each.

## The port runs' Y matrix came out non-reciprocal
The model bench's first split of its three AC runs a mode gave branches of negative
conductance, and Y_12 and Y_21 two times apart. ngspice's wrdata writes each complex
vector as three columns (frequency, real, imaginary), and the bench read two. It now reads
them in threes and checks each vector's frequency column; the transistors' Y matrix is then
reciprocal within 1.2% at tt (3.9% at ff_hot), and the model takes its reciprocal part.

## A one-sided DC test read the arms 0.6% high
With 1 mA forced one way, the ANT-TX arm read 8.223 ohm at tt, code 8, against 8.174 ohm
from the 2 GHz Y matrix: the arm's even-order term adds to a one-sided drop. The model's
block runs force +100 and -100 uA and take half the difference, 8.1748 ohm, within 0.01%
of the AC value.

## A run folder rerun by hand read the arm 1.2% low
signoff's start-up file (spice/.spiceinit in its output folder) sets ngbehavior=hsa and
numdgt=10. A deck from a run folder rerun by hand without it read the series arm at 8.124
ohm against 8.223 ohm. Reruns by hand set SPICE_USERINIT_DIR to that output's spice/ folder.

## The spreads deck could not read a large comparator offset
Run on a copy with the comparator slip of tests/faults/comparator_input_short_l.patch, the
deck model_spread printed no cmp_offset_mv in any sample: it bisected VTRIM over V_REP +- 20
mV, and the slip puts the trip point about 95 mV away. The row comparator_offset then failed
as not measured rather than as missed. The deck now bisects over V_REP +- 250 mV (kept at or
above 0 V) in 16 steps, to 8 uV, and reads 94.5 mV mean on the slip.

## A floating dummy in the drawn buffer sent the trim search to code 15
With gbias_buf drawn, bench vg_settle at ss_cold printed code 15 and trim_fail = 1, and
VG_ON sat at 1.198 V after every code step, while vg_code and rf at the same corner were
right. The feedback pair's two dummy resistors were shorted end to end but tied to nothing,
so the extraction held a floating net. The deck's operating points then failed, and
ngspice's transient fallback solved them at t = 0 of the supplies' PWL, with every supply at
0 V; the search read COMP from a dead circuit. The dummies now sit on VSS, the fallback
note is gone from the buffer's own run, and the search lands code 11 again.

## The buffer's first drawing failed the via enclosure rules
Magic's via1 and via2 areas at their minimum size leave 0.055 um and 0.05 um of metal past
the cut; KLayout's deck wants 0.085 um on two adjacent edges, and Magic wants 0.03 um more
in one direction. 1,200 to 1,700 markers each. Every via of the buffer now carries metal
pads 0.085 um past the cut on all sides, the metal2 runs are 0.14 um wide between them,
and the gate's run leaves past the last strip rather than between two strips, where a
drain and a gate of one net (a diode) left a 0.13 um notch.

## The Miller capacitor is larger than the kit's generator draws
Cc was one 60 x 60 um cap_mim_m3_1; Magic's generator stops at 30 um a side. The
schematic now holds four 30 x 30 um units in parallel (7.2 pF plus 45 fF more perimeter),
and the drawing the same four.

## The buffer loop cleared its measures with the wrong command
A failed measure keeps its old value, so each buffer_loop case clears its measures before
the next one. The first rewrite did it with `destroy`, which removes plots, not vectors, and
every case after the first failed with "no such plot". The cases use `unlet`.

## The DAC string's heads failed Magic's contact spacing
The string's first drawing used arms::head_contact on each res_high_po head, which adds mcon
over a head that the kit's generator already contacts with mcon and metal1. Magic reported
mcon spacing errors on every head. layout/dac4.tcl now puts a via1 alone on the generator's
metal1 near each head's outer end. Two more DRC rounds went to metal2 runs narrower than
their via pads between the tree's p and n rows (notches; the runs are now as tall as the
pads) and to the metal2 enclosure of the via1 on the VDIG vertical (a smaller via).

## The DAC's settling row read a load that the buffer never presents
The first dac4_settle bench loaded VTAP with the buffer's two input devices fully on
(source, drain and body at VBAT), and read 1343 ns at ss_cold against the 1000 ns row. The
buffer runs its pair with both sources at the tail, so the bench now holds the two devices
at that operating point (an op of a balanced replica at 2 uA a side): 949 ns extracted, 873
ns on the schematic. The margin is thin because at code 15 the tap sits at 0.9 V, where
the tree's four transmission gates in series barely conduct at ss, -40 C and VDIG 1.62 V
(about 2 Mohm against 180 kohm from the string).

## The drawn buffer's full-width lines cost phase margin and overshoot
The buffer's first drawing ran every net's metal3 line across the whole cell, 180 um and
more, so its extraction held 1530 fF of wiring. On the whole circuit at ss_cold the loop's
margin fell from 82.2 deg (schematic) to 75.7 deg, and VG_ON passed its settled value by 15
mV after power-up at code 15, where the schematic had none. Each line now runs only as far
as its terminals (a port's on to its pin): 1000 fF of wiring, 81.5 deg, 4 mV.

## The comparator missed its decision-delay row at ss_hot
Drawn, the comparator took 1062 ns to decide at 5 mV of overdrive at ss_hot (OUT rising)
against the 1000 ns row; its schematic took 931 ns, so no drawing could have met it. The
first stage's output moves by the pair's 5 mV of overdrive times its gm, 0.2 uA with a 4 uA
tail, into about 100 fF. The tail is now eight units, 8 uA: 624 ns drawn at worst, and the
comparator draws about 13 uA while the trim runs (a budget line in signoff/pending).

## The comparator's first routing loaded its high-impedance node
The first drawing ran the first stage's output (O1) beside the X, inn_gate and PB tracks:
74 fF on O1 and 1341 ns at tt. O1 now runs short, up the middle of the pair, with X kept
away. The W 25 um devices' full-length diffusion contacts added about 5 fF a strip, so the
pair and load take the generator's smallest contact cover (20%). Further DRC rounds went to
via1 pads (metal1 extended along each stub), the latch-up rules LU.2 and LU.3 (taps within
15 um of every diffusion: n-taps between the pair's rows, a p-tap strip over the load), a
thick-oxide ring broken into pieces (hvi.2a, one ring) and the VDIG n-well's tap enclosure.

## Control-language cases compared words
A gate_drv bench case `if $edge eq rise` and the buffer loop's `if $load = loaded` gave no
figure or the wrong branch: ngspice's `if` compares vectors, not words. The cases loop over
numbers. A via1 on a gate riser that started flush with the via failed Magic's metal2
overlap rule (met2.5); the riser now starts 0.05 um below it.
