Design review
=============

The plan of the MIMSA slice was reviewed twice before and during the first circuit, by reading the
specification and the plan and working failing cases by hand. Each case below held for the plan as it
then stood. The fix went into the plan or the circuit, and the last column names the bench, test or run
that covers it. The figures for each case are in docs/review.md.

Severity is *fatal* where the slice misreads or a limit of the specification is missed, *major* where a
budget is missed with margin left, and *minor* where only a bench or a figure would mislead.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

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
     - rw: every write is followed at once by a read of the adjacent row in the same column.
   * - D2
     - The transfer pair conducted from RDL at VDD into the reset sense nodes all through precharge, and
       the reference line gave charge before the cell acted.
     - major
     - The path from RDL to SN is closed only while XFER is high. XFER rises after the wordline passes
       50 % and falls one stage before SAE.
     - read: RSELB low through precharge, idle current in CLK low and XFER after the wordline printed
       for every read. Signal at sf in the crossing runs (not run yet).
   * - D3
     - The wordline window, not VB, set the ECO swing, which could exceed 300 mV at ff_hot.
     - fatal
     - A short read wordline window from its own early tap, sized for the fast and the slow corner.
       Writes get a longer window.
     - read: swing_eco_mv at every corner. Crossings at fs 105 C 1.08 V and ff -40 C 1.32 V (not run
       yet).
   * - D4
     - With only parasitic sense capacitance the sense node meets RDL before cut-off, and ungated
       outputs fire before SAE. A common-mode sink acting during transfer adds offset that the gain
       does not divide.
     - fatal
     - Matched 30 fF Cs a side keeps SN under 0.45 V. The latch and its output stage are off until SAE.
       The common-mode pair conducts only with SAE.
     - read: no output edge before SAE and SN common mode at SAE, at every corner. offset: sigma at tt.
   * - D5
     - Isolation and latch enable on one edge let the rising SN back-drive the bitline. SAE falling
       after the chain while RST rises at once makes RST fight the latch.
     - major
     - XFER falls one stage before SAE rises. SAE falls with CLK, and RST rises only after SAE is low.
     - read: RDL and RDLB do not rise after SAE, RST rises after SAE falls, and the supply current in
       CLK low is leakage only.
   * - D6
     - Benches could pass a broken circuit: a start-up that never turns off still gives a time, an
       offset search that never flips returns the range end, and a latch that never resolves reads 0.
     - major
     - vbstart prints a start-up time only with VB in range and the start-up node off. The offset
       search fails unless the range's ends decide opposite ways. Every read is judged on both
       outputs by the end of CLK high. A planted fault removes the start-up.
     - vbstart, offset, rw, read and mcread as they stand. The fault is not built yet, and the
       100 us ramp alone starts the core without its start-up, so vbstart would not catch it as it
       stands (listed in signoff/pending).
   * - D7
     - The chain and PCHB cost more than budgeted, and a bench wordline driver on VDD would add to the
       energy figure.
     - major
     - The chain is budgeted at about 0.15 pJ with minimum stages. The bench's wordline driver,
       decoder and loads have their own supplies, so VDD feeds the slice alone.
     - read: e_fast_pj and e_eco_pj. The per-block split is not printed yet (listed).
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
     - vbstart: vtap_v, tap_fast_mv and tap_eco_mv at every corner. read: swing of both lines.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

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
     - offset, mcread (ss_cold, 40 samples).
   * - R2
     - VB settling was exercised only from FAST to ECO. The return to FAST is slower because only the
       replica's sink pulls VB down, so a read after the datasheet's wait could see VB near its ECO
       level.
     - major
     - rw runs ECO first and then FAST. vbstart measures settling in both directions at every corner,
       and two rows of the project's configuration hold both under the 1 us wait that the datasheet
       states.
     - rw, vbstart (t_toeco_ns, t_tofast_ns; rows eco_settle_to_eco and eco_settle_to_fast).
   * - R3
     - A short CLK low could leave the old edge in the delay chain, so SAE would fire at once on the
       next CLK rise with no signal on the sense nodes.
     - fatal
     - The chain's stages are reset in parallel by CLK low rather than rippling the falling edge
       through, and the datasheet states a minimum CLK low of 2 ns.
     - rw with 2 ns CLK low in both modes at every corner (function row).
