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
