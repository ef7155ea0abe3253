# Design review findings and where they are shown

Each finding of the design review is listed in doc/design_review.rst with its failing case and fix. This
table gives the bench or test that shows each one closed, the figure, and the run that made it. Every
figure is from the schematic. "tt" figures come from `signoff sim signoff/mimsa.toml BENCH --corner tt`;
"all five corners" means `signoff run signoff/mimsa.toml` (tt, ss_cold, ss_hot, ff_hot, sf_cold), which
CI runs. Where a part is not shown yet, the row says so and names the item in signoff/pending.

The read bench gives a mode's figures only when every read is right and in time on both outputs and the
sequence holds: XFER rises after the wordline reaches 50 %, SAE rises after XFER falls, RST rises after
SAE falls, and neither output reaches VDD/4 before SAE. A met access row at a corner therefore also shows
the sequence at that corner.

| id | shown by | figure and run | open |
|---|---|---|---|
| D1 | rw: every write is followed at once by a read of the adjacent row in the same column (tests/test_rw_pattern.py checks the stimulus) | reads_ok 32 of 32 at all five corners | |
| D2 | read: RSELB of the read column held low through precharge; idle VDD current taken late in CLK low; XFER-after-WL delay | idle 0.085 uA FAST, 0.093 uA ECO at tt, so about 0.1 fJ a nanosecond of CLK low and no period dependence; largest idle 1.05 uA at ff_hot (leakage); XFER 104 ps or more after WL at 50 % (all five corners) | signal at sf outside the corners: not yet (crossings) |
| D3 | read: swing_eco_mv at every corner | 95.7 mV at tt, worst 137 mV at ff_hot, limit 300 mV (all five corners) | crossings at fs 105 C 1.08 V and ff -40 C 1.32 V: not yet (crossings) |
| D4 | read: largest output level before SAE and SN common mode at SAE, every corner; offset: sigma | output before SAE at most 0.24 mV (ff_hot FAST); SN common mode 368 mV FAST, 290 mV ECO at tt, largest 431 mV at ff_hot FAST against the 450 mV target (all five corners); offset sigma 5.19 mV over 40 samples (tt) | |
| D5 | read: rise of RDL or RDLB after SAE, SAE after XFER, RST after SAE, idle current in CLK low | RDL and RDLB never rise after SAE (largest change -0.05 mV, ss_cold ECO); SAE at least 8.9 ps after XFER falls (ff_hot ECO, the thinnest margin); RST at least 72 ps after SAE falls (ff_hot); idle as D2 (all five corners) | |
| D6 | vbstart prints a start-up time only with VB in range and the start-up node off (tests/test_vbstart.py); offset refuses a range whose ends decide alike (tests/test_benches.py); every read judged on both outputs by CLK fall (tests/test_measure.py) | start-up 4.79 to 4.82 us from a 100 us ramp (all five corners) | the planted fault "start-up removed" is not built; with the start-up deleted the core still starts from the 100 us ramp, so vbstart would not catch it (faults, startup_fault) |
| D7 | read: energy over one period from VDD alone; bench wordline driver, decoder and output loads on their own supplies (benches/periphery.spice) | 0.464 pJ FAST, 0.467 pJ ECO (tt), limits 0.8 and 0.5 pJ | per-block split not printed yet (energy_split) |
| D8 | off pass gates as one m=112 device a line (xschem/column.sch); mcread changes ECO by alterparam; CI time | `.ci/run` on a fresh clone: 384 s on 8 cores, well inside 120 CPU-minutes | |
| D9 | vbstart: vtap_v, tap_fast_mv, tap_eco_mv at every corner; read: swing of both lines | VDD - VTAP 195.6 to 245.3 mV FAST, 97.6 to 123.2 mV ECO (all five corners); cell line 142 / 95.7 mV, reference line 121.5 / 86.4 mV FAST / ECO at tt, both printed at every corner | |
| R1 | offset and mcread drive the slice's own sechain with its loads and the bench's wordline driver | mcread 4 of 4 reads in all 40 samples (ss_cold); offset as D4 | |
| R2 | rw runs ECO first, then FAST; vbstart settling both ways; own rows eco_settle_to_eco and eco_settle_to_fast (max 1000 ns) | to ECO 211 to 625 ns, to FAST 264 to 823 ns, worst ss_cold (all five corners) | |
| R3 | rw with 2 ns CLK low in both modes; chain stages reset in parallel by CLK low | reads_ok 32 of 32 at all five corners | |
