Design review
=============

The plan of the MIMSA slice was reviewed three times: twice before and during the first circuit, by
working failing cases by hand from the specification and the plan, and once on the whole slice at five
corners on the schematic, before the core was drawn. The read-path model and its faults were reviewed
once more, on the drawn core, and the drawn core itself once more at five corners. Each case below held
for the design as it then stood. The fix went into the plan or the circuit, and the last column names the bench, row or run that
covers it, with its figure.

Severity is *fatal* where the slice misreads or a limit of the specification is missed, *major* where a
budget is missed with margin left, and *minor* where only a bench or a figure would mislead.

Unless a row says otherwise, figures are from the extracted core (colmux, preamp, latch and Vb
generator drawn, capacitance extracted; the columns, write driver and sense-enable chain from their
schematics with estimated wire loads), made by ``signoff run signoff/mimsa.toml`` over tt, ss_cold,
ss_hot, ff_hot and sf_cold ("all five corners"). "tt" figures come from the same run. The figures of
each review come from the run made when it was closed; the fourth review's come from the run on the
present design, with the restore and the cut latch, and the earlier rows keep theirs.

The read bench gives a mode's figures only when every read is right and in time on both outputs and the
sequence holds: XFER rises after the wordline reaches 50 %, SAE rises after XFER falls, RST rises after
SAE falls, and neither output reaches VDD/4 before SAE. A met access row at a corner therefore also
shows the sequence at that corner.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 32

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - D1
     - WE and the write select held for the whole cycle let the write stack fight precharge in CLK low.
       The written column then starts the next read below Vtap and moves no charge, and the
       half-selected cell of the next row can flip.
     - fatal
     - The write driver takes WEN, a window from the sense-enable chain inside the write wordline
       window, released before PCHB falls.
     - rw: every write is followed at once by a read of the adjacent row in the same column
       (tests/test_rw_pattern.py checks the stimulus). reads_ok 32 of 32 at all five corners.
   * - D2
     - The transfer pair conducted from RDL at VDD into the reset sense nodes all through precharge, and
       the reference line gave charge before the cell acted.
     - major
     - The path from RDL to SN is closed only while XFER is high. XFER rises after the wordline passes
       50 % and falls before SAE.
     - read: RSELB of the read column held low through precharge. XFER rises 209 ps (ff_hot) to 400 ps
       (ss_hot) after the wordline's 50 % point. The supply current after 1 us of CLK low is leakage
       (under 1 nA at ss_cold). At the end of a 3 ns CLK low it is 0.11 uA FAST and 0.50 uA ECO at tt,
       and at most 2.97 uA (ss_hot ECO), while the transfer pair still tops up its drain nodes.
   * - D3
     - The wordline window, not VB, set the ECO swing, which could exceed 300 mV at ff_hot.
     - fatal
     - A short read wordline window from its own early tap, sized for the fast and the slow corner.
       Writes get a longer window.
     - read: swing_eco 157 mV at tt, worst 258 mV at ff_hot with 50 ns of CLK high (limit 300 mV).
       Crossings (doc/crossings.md): 176 mV at fs 105 C 1.08 V, 165 mV at ff -40 C 1.32 V and 225 mV at
       ff 105 C with slow passives.
   * - D4
     - With only parasitic sense capacitance the sense node meets RDL before cut-off, and ungated
       outputs fire before SAE. A common-mode sink acting during transfer adds offset that the gain
       does not divide.
     - fatal
     - Matched 30 fF Cs a side keeps SN under 0.45 V. The latch and its output stage are off until SAE.
       No common-mode sink acts before SAE.
     - read: outputs at most 0.83 mV before SAE (ff_hot FAST). SN common mode at SAE 279 mV FAST and
       221 mV ECO at tt, largest 316 mV at ff_hot FAST against the 450 mV target. offset: sigma
       5.44 mV over 40 samples at tt.
   * - D5
     - Isolation and latch enable on one edge let the rising SN back-drive the bitline. SAE falling
       after the chain while RST rises at once makes RST fight the latch.
     - major
     - XFER falls before SAE rises. SAE falls with CLK, and RST rises only after SAE is low.
     - read: RDL and RDLB rise by at most 0.17 mV in the 2 ns after SAE (ff_hot ECO). SAE at least
       89 ps after XFER falls (ff_hot, own rows sae_gap_fast and sae_gap_eco). RST at least 146 ps
       after SAE falls (ff_hot).
   * - D6
     - Benches could pass a broken circuit: a start-up that never turns off still gives a time, an
       offset search that never flips returns the range end, and a latch that never resolves reads 0.
     - major
     - vbstart prints a start-up time only with VB in range and the start-up node off. The offset
       search fails unless the range's ends decide opposite ways. Every read is judged on both
       outputs by the end of CLK high. A planted fault removes the start-up.
     - tests/test_vbstart.py, tests/test_benches.py (offset range) and
       tests/test_measure.py (both outputs by CLK fall). The fault startup_removed fails vb_startup
       (faults check of the same run, 1 of 1 passed).
   * - D7
     - The chain and PCHB cost more than budgeted, and a bench wordline driver on VDD would add to the
       energy figure.
     - major
     - The bench's wordline driver, decoder and loads have their own supplies, so VDD feeds the slice
       alone, and the read bench splits VDD by block.
     - read: 0.483 pJ FAST and 0.484 pJ ECO at tt (limits 0.8 and 0.5 pJ). The chain takes 241 fJ of
       it, over the 0.15 pJ budget; see V3.
   * - D8
     - Separate off pass gates and the number of slice cycles over the benches would not fit CI.
     - major
     - One m=112 device for the off pass gates of a line. ECO changed by a parameter in mcread.
     - CI time with the machine's core count in the README.
   * - D9
     - The replica current through the divider shifts the tap by 16 to 18 % and grows at 105 C.
     - minor
     - The replica runs at the transfer pair's cut-off density (under 0.2 uA), and its drop is counted
       in the divider ratio.
     - vbstart: VDD - VTAP 195.0 to 244.1 mV FAST and 97.2 to 122.4 mV ECO (all five corners). The
       FAST tap at ff_hot is over the 0.20 to 0.24 V budget.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 32

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - If the mismatch read and the offset search timed WL, XFER and SAE from bench sources, a chain
       that closes the wordline early at ss_cold would leave too little signal, and no row would see it.
     - fatal
     - None needed. offset and mcread already drive the slice's own sense-enable chain with its loads
       and the bench's wordline driver.
     - mcread: 4 of 4 reads in all 40 samples at ss_cold, smallest sense-node split 16.7 mV. This case
       did occur (see V7).
   * - R2
     - VB settling was exercised only from FAST to ECO. The return to FAST is slower because only the
       replica's sink pulls VB down, so a read after the datasheet's wait could see VB near its ECO
       level.
     - major
     - rw runs ECO first and then FAST. vbstart measures settling in both directions at every corner,
       and two rows of the project's configuration hold both under the 1 us wait that the datasheet
       states.
     - vbstart: to ECO 222 to 683 ns, to FAST 280 to 916 ns, worst ss_cold (rows eco_settle_to_eco and
       eco_settle_to_fast, all five corners).
   * - R3
     - A short CLK low could leave the old edge in the delay chain, so SAE would fire at once on the
       next CLK rise with no signal on the sense nodes.
     - fatal
     - The chain's stages are reset in parallel by CLK low rather than rippling the falling edge
       through, and the datasheet states a minimum CLK low of 2 ns.
     - rw with 2 ns CLK low in both modes (reads_ok 32 of 32 at all five corners), and read with two
       reads after 2 ns of CLK low in each mode.

Third review
------------

This review ran the whole slice on the schematic at the five corners, and found the cases below in
its runs.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 32

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - V1
     - Start-up was neither shown nor fast. t_start_us measured the last 5 % of the 100 us supply ramp.
       From a 10 ns ramp at ss_cold VB settled 15.4 us after the ramp, the core held in a low-current
       state, and with the injector deleted only a zero-current start missed it.
     - fatal
     - The start-up injector is released by a comparator only once the core is near its working
       current, and a VB pull-down brings VB to its level quickly. vbstart starts the generator from
       the 100 us ramp, a 10 ns ramp and a zero-current state, and t_start_us is the latest of the
       three from the supply at 95 %.
     - vbstart: t_start_us 4.80 to 4.83 us (the slow ramp), 10 ns ramp 0.47 to 1.89 us, zero-current
       state 0.56 to 2.27 us, worst ss_cold (all five corners, row vb_startup). The fault
       startup_removed (tests/faults/startup_removed.patch) fails vb_startup. Row core_startup of
       ``signoff run signoff/sense_core.toml``.
   * - V2
     - SAE rose only 8.9 ps after XFER fell at ff_hot in ECO, and the gap shrank after a long CLK low.
     - fatal
     - SAE is taken from the tap through one inverter and the nor, in parallel with XFER's fall, with
       a gap of at least 25 ps at every corner after any CLK low from 2 ns to 1 us.
     - read: rows sae_gap_fast and sae_gap_eco (at least 25 ps): 89.7 ps FAST and 89.3 ps ECO at
       ff_hot, the smallest of all five corners; 130 and 128 ps at tt.
   * - V3
     - ECO saved no energy: 0.467 pJ against FAST's 0.464 pJ at tt, and the chain spent 290 fJ.
     - major
     - The read bench prints the energy by block (columns, core, chain, write driver) without changing
       the slice's pins. The chain was cut to fewer, longer stages. ECO met 0.391 pJ on the schematic,
       then V7 lengthened the read window, which costs about 25 fJ a read on the bitlines.
     - Open. At tt on the schematic (``signoff sim signoff/mimsa.toml read --corner tt --schematic -D
       core=build/spice``) ECO takes 0.425 pJ, 1.5 fJ below FAST, over the 0.40 pJ target. On the
       extracted core ECO takes 0.484 pJ (limit 0.5 pJ), 1.0 fJ above FAST: columns 90 fJ, core
       153 fJ and chain 241 fJ, against 97, 145 and 241 fJ in FAST.
   * - V4
     - The ECO swing depended on how long CLK stayed high: the transfer device kept charging its drain
       node from the line after XFER fell.
     - major
     - The datasheet gives 50 ns as the longest CLK high, and the read bench makes two reads with
       50 ns of CLK high in each mode. The drift is not stopped at its cause.
     - read: swing_eco_high_mv 258 mV at ff_hot (limit 300 mV), equal to swing_eco at every corner, so
       the long reads set the row.
   * - V5
     - The chain's state after CLK low depended on how long CLK was low.
     - major
     - The read bench makes two reads after 2 ns and two after 1 us of CLK low in each mode and prints
       access and gap for each group.
     - read at ff_hot: access after 2 ns / 1 us of CLK low 1.375 / 1.377 ns FAST and 2.074 /
       2.079 ns ECO, gap 89.8 / 89.8 ps FAST and 89.4 / 89.4 ps ECO. At ss_cold: 2.898 / 2.916 ns
       FAST, 3.727 / 3.673 ns ECO, gap 211.4 / 211.7 ps FAST and 203.9 / 204.0 ps ECO.
   * - V6
     - The documents were split between two folders.
     - minor
     - Every document is in doc/ (datasheet, failures, design review), and the evidence of each finding
       stands in this table.
     - This file.
   * - V7
     - Found while the core was drawn. At ss_cold one of 40 mismatch samples misread in FAST: the read
       window was so short that the wordline peaked at 0.91 V, and the sense nodes split by only 23 mV.
       At ss_hot the first ECO read after a 2 ns CLK low misread, because the sense nodes were not
       cleared in time.
     - fatal
     - The window stage's pull-down went from L 0.2 to 0.8 um, so the wordline peaks at 1.01 V, and the
       reset devices went from 0.5 to 1 um with a stronger RST pull-up.
     - mcread at ss_cold (row mc_read) and read at ss_hot (rows access_eco, swing_eco, sae_gap_eco),
       as in R1 and V5. doc/failures.md records both.
   * - V8
     - Found at the crossings (doc/crossings.md). With fast devices at -40 C and 1.32 V the start-up
       node stayed at 0.52 V in every start, so the injector never switched off and vbstart gave no
       start-up time.
     - major
     - M7, the start-up's pull-down on SUB, went from a sixth to half of M1, so it outruns the weak
       pull-up M6, whose current grows with the supply.
     - Own row vb_startup_ff_cold (ff_hot's devices, supply and passives at -40 C): 4.84 us. Crossings:
       start-up 4.79 to 4.85 us at all four, and 4.79 to 4.87 us with each at -40 C.
       doc/failures.md records it.

Model review
------------

The model (model/readpath.py, benches/model.py) was worked through its block benches at the five corners
(``signoff sim signoff/mimsa.toml model --corner tt,ss_cold,ss_hot,ff_hot,sf_cold``, extracted core), and
each planted slip was run before it was kept.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 32

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - M1
     - The cell's charge taken as its full-wordline current times the wordline's 50 % window gave 260 mV
       on the line at tt, against 138 mV from the wordline's real shape, so the model would have
       overstated the signal and its margin by a factor of two.
     - major
     - The model weighs the window by the cell's current against the wordline voltage, from its own
       wordline ramp, up to XFER's fall (read_window), and the sense runs take their charge with the
       same shape.
     - model: t_cell_fast_ns 170 ps at tt against a 321 ps wordline window; row model_fast, largest
       error 0.36 % (ss_cold), ECO 0.96 % (sf_cold, no row), against the slice's first four reads.
   * - M2
     - Pelgrom's law on the simulated devices gives 7.71 mV of bitline-referred offset at tt, 42 % above
       the offset bench's 5.44 mV from 40 samples. A failure probability from the smaller figure would be
       the less safe of the two.
     - minor
     - pfail_fast and margin_fast use the Pelgrom figure, and the datasheet gives both. The latch's
       devices are weighted by their transconductance at the metastable point, which the latch leaves
       within a few tens of picoseconds.
     - model: sigma_offset_mv 7.28 to 7.84 mV over the five corners; offset (row offset_sigma): 5.44 mV.
   * - M3
     - A latch tail entered at 1.3 um instead of 0.13 um, the first slip chosen for the fault that must
       move a model figure, slowed FAST access by only 0.21 ns at ss_hot (2.94 ns, schematic) and failed
       no row: the latch takes about 0.56 ns of the access and the chain the rest.
     - minor
     - The fault is a pass gate of the cell entered at 1.3 um (pass_gate_long). It moves the model's
       i_cell_ua and dv_bl_fast_mv and so margin_fast, and fails the row signal_margin (at least six
       sigma at ss_cold and ss_hot, the architecture's budget for the read window).
     - fault pass_gate_long (tests/faults/pass_gate_long.patch) against signal_margin, in
       ``signoff run signoff/mimsa.toml``. With the slip the model bench prints at ss_hot i_cell_ua 14.8
       (39.4 without it), dv_bl_fast_mv 44.7 (106.5) and margin_fast 5.88 (11.5), under the row's 6,
       and at ss_cold 22.0 uA, 53.2 mV and 6.46 (8.57). The slice's FAST read at ss_hot slows from
       3.075 to 3.150 ns, and the model, at 3.196 ns, follows it within 1.45 %.
   * - M4
     - The plan put hold leakage at 0.5 to 0.7 nA a bit at ff_hot; the cell leaks 4.19 nA, and no 6T of
       sg13_lv devices meets the 850 pA stretch row.
     - minor
     - The row stays printed as unmet with its analysis and four attempts (doc/failures.md).
     - leak at ff_hot (stretch row hold_leak); signoff/pending.
   * - M5
     - The model's sense runs show a transfer gain (SN split over line split at SAE) of 0.63 to 0.77,
       where the plan counted on Cbl/Cs, about 2: XFER closes before the lines reach VTAP, so only part of
       their charge reaches Cs. The latch's offset is then divided by less than planned.
     - major
     - Not fixed. The offset row is met (5.44 mV against 10 mV), and every read of the mismatch run is
       right at ss_cold. A longer XFER window would cost access time.
     - model: gain_fast 0.631 (ss_cold) to 0.747 (ff_hot); offset_sigma and mc_read.

Fourth review
-------------

This review ran the drawn core extracted at the five corners, read the netlists and the read waves, and
ran CI on a fresh clone. Its cases led to the restore after the read and the latch cut from its sense
capacitors. The findings on ECO's transfer and window and on the chain's energy are not answered here.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 32

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - W1
     - The lines floated for all of CLK high. At ff_hot the 127 off cells' pass gates pulled the 0-side line
       down by 994 mV in 1 us of CLK high, against the 300 mV ECO swing limit, and the datasheet capped CLK
       high at 50 ns.
     - fatal
     - A restore tap three stages after SAE lets PCHB fall again once the latch has decided, and the
       lines are held at VDD for the rest of CLK high. A write has no SAE and so no restore. The
       datasheet has no upper limit on CLK high.
     - read: reads 6 and 7 of each mode hold CLK high for 1 us at all five corners, and swing_eco is the
       lowest point of the line over every read's CLK high: swing_eco 82 mV (ss_cold) to 188 mV (ff_hot), and 188 mV at ff_hot from the 1 us reads alone (limit 300 mV). Rows restore_wordline_fast and
       restore_wordline_eco (PCHB at least 50 ps after the wordline is below 10 %): at least 971 ps FAST and 1651 ps ECO (ff_hot). Rows
       restore_decision_fast and restore_decision_eco (PCHB after the output's 50 % point): at least 115 ps FAST and 127 ps ECO (ss_cold).
   * - W2
     - The latch charged a 30 fF sense capacitor to VDD in every read (about 45 fJ), and its output nands
       saw the slow sense-node edge. The chain, core and columns cost the same in both modes.
     - major
     - Open in part. Two switches that SAEB opens cut the latch's nodes LN and LNB from SN and SNB as SAE
       rises, and LN and LNB drive the output nands. The chain's energy and ECO's own window are not
       changed here.
     - read: core 124 fJ FAST and 127 fJ ECO at tt against the 100 fJ budget, which the drawn core misses (signoff/pending,
       doc/failures.md with three attempts). Energy 0.486 pJ FAST and 0.481 pJ ECO at tt (limits 0.8 and 0.5 pJ).
   * - W4
     - doc/crossings.md labelled runs on the extracted core "schematic".
     - minor
     - The netlist column names what each run simulated for the sense core, read from the run's netlists.
     - tests/test_crossings.py; doc/crossings.md from ``make crossings``.
   * - W5
     - The read bench's idle current averaged whatever samples fell in its window, and a deck with another
       data pattern had none there.
     - minor
     - Currents and energies are integrated by trapezoids with the window's ends interpolated
       (measure.average), so every window has a value.
     - tests/test_measure.py and tests/test_benches.py on thinned waves with no sample inside the window.
   * - W6
     - Access was not judged under mismatch: the slowest of the 40 mcread samples at ss_cold read in
       3.28 ns against 2.95 ns nominal.
     - major
     - mcread prints each sample's FAST and ECO access (the slower of its two reads).
     - Rows mc_access_fast and mc_access_eco (40 samples at ss_cold, 4.0 and 8.0 ns): FAST 2.78 to 3.00 ns and ECO 3.57 to 3.78 ns over the 40 samples, every read right (mc_read).
   * - W7
     - CI took 1691 s and 163 CPU-minutes on a fresh clone, over its budget of 20 minutes and 120
       CPU-minutes.
     - major
     - Open in part. The read bench runs at reltol 3e-3 with chgtol 1e-16 and trtol 2.8, which keeps access, SAE gap,
       swing and block energy within 3 ps, 2 ps, 2 mV and 2 % of a reltol 1e-4 run in 0.42 of its
       iterations. The model bench reads the slice only in FAST up to read 2 and uses four charges. The
       offset bench finds its operating point once and starts every run from it (nodesets), takes six
       halvings and 2.2 ns of CLK high with a 5 ns rerun of an undecided charge. mcread runs one
       column, vbstart a 40 ns step bound, rw reltol 2e-3 with chgtol 1e-15, and the fault
       startup_removed one vbstart run (vb_startup_ff_cold).
     - Open. README: the last fresh-clone run took 631 s and 61 CPU-minutes, the run before it on the
       same benches 1189 s and 120.9 (1691 s and 163 before the cuts), so the budget is not shown to hold
       in every run; signoff/pending (ci_time).
   * - W8
     - A restore tap alone would leave the lines unprecharged after a write or when CLK falls before the
       tap.
     - fatal
     - PCHB falls at the restore tap or at CLK fall, whichever comes first; a write takes none.
     - rw: reads_ok 32 of 32 at all five corners, each write followed by a read of the adjacent row.
       read: read 8 holds CLK high for 3.2 ns FAST and 4.35 ns ECO, just over the slowest access, so
       that at ss_hot CLK's fall precharges before the tap; read 9 reads the other value after it.
   * - W10
     - Two reads with 1 us of CLK high would add 2 us a corner at a 10 ps step.
     - minor
     - The 1 us spans run with a 50 ns step bound, and the long CLK high shares its reads with the long
       CLK low.
     - CI time (W7).
   * - W11
     - With the restore, PCHB supplies the off cells' leakage for the whole of CLK high, so an energy
       taken over a long period grows with CLK high.
     - minor
     - Energy per read stays one 9 ns period after a previous read. The read bench prints the slice's
       supply current over the last 100 ns of 1 us of CLK high and of CLK low.
     - read: leakage 0.95 uA with CLK high and 0.90 uA with CLK low at ff_hot, 8.2 and 7.3 nA at tt (FAST); the datasheet gives leakage power at tt and ff_hot.
   * - W12
     - The least sense-node split named no read timing; reading the other value after a cut-short read
       splits less.
     - minor
     - The datasheet row names reads after 6 ns CLK high.
     - mcread, extracted, ss_cold; no bench runs the cut-short sequence.
