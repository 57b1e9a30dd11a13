Design review of the plan
=========================

The plan was reviewed twice before design by reading and hand calculation, the first
circuit once more at the schematic level (DR-12 to DR-17), and the landed macro with the
plan's phases 4 and 5 once more (DR-18 to DR-26; DR-19, DR-22 and DR-24 to DR-26 belong to
parts not built yet and stand in signoff/pending). Each case
below failed the plan as first written, or the documents (the last row); the fix was made in
the plan, the design or the documents, and no limit was eased. The results of the tests
named here are in docs/review.md.

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-1: 4 x 400 um series devices reach 8.3 ohm at ss, code 15, above the 7.5 ohm target
     - high
     - 480 um devices, landing near code 8 (tt), 13 (ss), 3 (ff)
     - bench arm; rows arm_codes_below, arm_codes_above
   * - DR-2: feed-forward capacitors to one gate node turn the end devices on at 1 V peak
     - high
     - one R_G a gate from a low-impedance line; MIMs across the stack, graded from the swinging end
     - compression: vds_off_max_v, vgs_off_max_v
   * - DR-3: gain 1.5 puts the buffer input above 1.0 V, starving the PMOS tail at ss_cold
     - high
     - gain 2, taps 30 to 45 of 60 (0.6 to 0.9 V), transmission gates, pair n-well at source
     - bench vg_code at ss_cold; buffer_loop
   * - DR-4: replica bodies at VSS read 10 to 29% above the arm
     - high
     - replica bodies at their own sources, IREP from the replica at the arm's 7.5 ohm point, extracted-style nrd/nrs
     - trim: arm_ron_ohm at tt, ss_cold, ff_hot
   * - DR-5: IREP open or a part out of range ends the search at a stop with trim_done; no code output
     - high
     - code_out for the fuse, trim_fail from a last compare, full code step budgeted
     - tests/test_trim_logic.py; bench trim_open
   * - DR-6: IREP forced before the supplies drives V_REP to the tester's compliance
     - medium
     - diode-connected clamp at V_REP, series res_high_po to the comparator, written power order
     - bench irep_first; docs/trim_procedure.md
   * - DR-7: turn-off through R_G is slower than turn-on, so both series arms conduct for 15 to 20 ns
     - medium
     - cross-coupled NOR non-overlap with at least 60 ns of RC delay
     - mode_change: t_overlap_ns, rx_leak_dbc
   * - DR-8: the system bench trimmed at the corner's temperature and never ran code_load
     - medium
     - trim at 25 C, then restore the code through code_in and code_load at the corner
     - bench system; rf prints the same code
   * - DR-9: the ESD figure counted capacitive current; the diode at ANT takes two thirds of the swing
     - medium
     - conduction current as the mean over whole periods; graded diode areas
     - compression: esd_cond_ua; tests/test_compression_post.py
   * - DR-10: the shunt's budget line said 15 ohm against 24 to 30 ohm
     - low
     - budget line at most 32 ohm at 105 C
     - rf: rx_shunt_ron_ohm beside iso_db at ss_hot
   * - DR-11: 30 kohm gate resistors cost 0.07 to 0.09 dB against a 0.05 dB share
     - low
     - R_G about 50 kohm, R_B about 200 kohm
     - make bias-cost (rf at ss_hot with the resistors as drawn and times 100)
   * - The insertion-loss row can pass on an extraction without wire and via resistance: 0.6 ohm at each of eight terminals adds about 0.37 dB at ss_hot that no check sees
     - high
     - the core layout's extraction must carry wire and via resistance, and its check must fail when the ANT-to-TX path holds none
     - layout/own_extraction.py refuses a path without straps (tests/test_own_extraction.py); rows wire_r_ant_tx, wire_r_ant_rx
   * - A trim with the tester's VREF leaves the bandgap's error untrimmed: 3% low VREF is one code, about 6% of R_on, at a fast part
     - medium
     - the chip's own bandgap and bias block supply VREF and IBIAS during the trim
     - docs/trim_procedure.md; every bench trims and operates from the same VREF source, as the procedure now makes true
   * - DR-12: VG_ON peaks at 2.06 to 2.10 V after power-up at code 15, past the 1.98 V gate rating
     - high
     - the buffer's first stage sets the slew, a 48 uA pull-up, and a native clamp on the output stage's input
     - bench vg_settle; row vg_on_power_up_peak
   * - DR-13: the system bench read the TX loss at ss while VG_ON was 4 to 6 codes high
     - medium
     - windows open only once VG_ON is within 2 mV of its settled value
     - bench system; row vg_on_settled_at_windows
   * - DR-14: the phase-margin row ran with 1.24 uA of bias; the margin falls to 58 deg at 0.62 uA
     - medium
     - one IBIAS convention (1 uA net into the pin); Rz a triode device biased from the same mirror
     - buffer_loop at IBIAS 0.7, 1.0 and 1.3 uA; row buffer_phase_margin
   * - DR-15: the antenna strings give way near 100 to 400 V HBM, and the rail path needs a chip clamp nobody names
     - high
     - ANT stated at 1 kV; diodes sized by perimeter, the rail string's to 1745 um each; the clamp named in docs/esd.md
     - bench esd; row esd_ant_voltage
   * - DR-16: extraction adds wiring resistance, changes the deep n-well junctions and stalls on the ground string's sidewalls
     - high
     - straps from the drawing in the simulated path; the kit's junction cards on the core's inner nets; sidewalls carried beside perim = 0 diodes; L_match retuned to 4.7 nH
     - rows wire_r_ant_tx, wire_r_ant_rx; build/layout/junctions.txt; compression at every corner
   * - DR-17: P1dB was the sweep's top, with no measured point
     - medium
     - sweep to +27 dBm; a sweep that never compresses fails; the limiter is printed
     - compression; row input_p1db
   * - DR-18: at the measured P1dB the on series device's gate-body voltage reaches its 1.98 V rating, and no input power is rated
     - high
     - an absolute maximum RF input of +16 dBm in the datasheet, P1dB labelled as measured above it; compression prints the worst terminal voltage at both
     - compression: term_max_rated_v, term_max_p1db_v; row terminal_voltage_rated_input
   * - DR-20: benches probed nets inside the buffer, comparator and gate driver, which extraction renames once they are drawn
     - high
     - an FB port on gbias_buf, tied to VG_ON at the top; every probe on a port or on a net that the core's own extraction keeps
     - tests/test_bench_probes.py; buffer_loop at every corner on the drawn buffer
   * - DR-21: the planted circuit slips patched the schematics only, which the drawn cells no longer simulate
     - medium
     - each slip patched in the drawing and the schematic alike, built with make netlist cells
     - the faults check on signoff/siatra.toml (vg_on_step_error, replica_ron)
   * - DR-23: with VDIG absent, the drivers put VG_ON on every gate line and every arm is on
     - high
     - a VDIG sense on VBAT in gbias_buf that pulls VG_ON to VSS and turns on a pull-down on each line in gate_drv
     - bench vdig_off; row lines_low_without_vdig
   * - Documents: off-device swing shares read at 12.5 ps, 150 ns into +10 dBm; all-off claimed through a fast VDIG loss
     - medium
     - both stated as failing in README and datasheet
     - whole-macro runs outside the benches, in the commit message
