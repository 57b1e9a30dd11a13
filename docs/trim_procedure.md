# Production trim of siatra

The trim sets the on-gate voltage VG_ON so that the replica arm reads its target
resistance at 25 C. The search runs on chip (siatra_trim) against the comparator;
the tester only powers the part, forces the replica current and reads the result.

The chip's own bandgap and bias block supply VREF and IBIAS during the trim, exactly
as in operation. The search then absorbs the bandgap's untrimmed error along with the
process: a part whose VREF is 3% low lands one code higher and runs at the same
VG_ON in the field. A trim made with a tester's 1.200 V would leave that error in
place, about one code (6% of R_on) at the fast corner.

## Pins

| pin | during the trim | in operation |
|---|---|---|
| VBAT | tester supply, 3.3 V | battery rail, 2.5 to 3.6 V |
| VDIG | tester supply, 1.8 V | 1.8 V rail |
| VREF, IBIAS | from the chip's bandgap and bias block (never from the tester) | the same |
| IREP | tester current source, the value on the test program (1.424 mA), compliance 1 V | open |
| VTRIM | tester voltage, 250 mV | open |
| TXEN | 1 | mode control |
| rst_n, trim_start | tester | chip controller |
| code_in[3:0], code_load | 0 | the fused code, loaded once after power-up |
| code_out[3:0], trim_done, trim_fail | read by the tester | code_out is the code in use |
| clk | 1 MHz | 1 MHz |

## Steps

1. Hold the part at 25 C.
2. Apply VBAT and VDIG, then enable the chip's bandgap and bias block; wait 20 us.
3. Release rst_n. The code is 8 two clocks later, once the reset synchroniser lets go.
4. Apply VTRIM, then IREP (at most 1 V compliance). Never apply IREP to an unpowered
   part; the on-chip clamp holds V_REP near one diode drop but is not meant to carry
   the tester's current for long.
5. Pulse trim_start for one clock.
6. Wait for trim_done: the search takes 25 clocks (five compares of five clocks each, the
   last one the end-stop check), then read code_out and trim_fail. trim_en is high while
   the search runs and turns the comparator on; it reads 0 otherwise.
7. Remove IREP, then VTRIM.
8. A part with trim_fail = 1 ended against a stop (code 0 or 15, or IREP absent: row
   trim_fails_without_irep) and is rejected. Otherwise fuse code_out.

## What to expect

In the CI run of commit 54e1995, on the extracted core, the search lands at code 8 at tt,
11 at slow process on 2.5 V and 5 at fast process on 3.6 V, with the replica within +1.6
to +3.6% of its target (bench trim, row replica_ron). Over the 30-sample mismatch run at
tt it lands within +0.03 to +5.2% (row replica_ron_mismatch). The model of errors draws
10,000 parts from the spreads of the mismatch run and puts every one inside the 10% window
at each of those three corners, on codes 7 to 9 at tt (`make records` at commit fb4c0ef,
docs/records.md).

In the field the controller loads the fused code through code_in and a one-clock
code_load pulse after every power-up, at least two clocks after rst_n is released. VG_ON
then moves to the code's value from below and is within 2 mV of it about 2.5 us later
(benches vg_code and vg_settle); the switch may be used from then on.
