# MIMSA

MIMSA is one column slice of a 128-row SRAM bank in IHP SG13G2 (sg13_lv, 1.2 V), at transistor level.
Four muxed 6T bitline pairs share one charge-transfer sense amplifier. The PMOS transfer pair, with its
gates at a replica-biased VB, moves each bitline's charge onto small sense capacitors until the line
reaches VTAP, so the line that the cell pulled down leaves its sense node lower. A static pin ECO raises
VB, which shrinks the bitline swing, and selects a later sense-enable tap. FAST gives the shortest
access. The latch regenerates on its own nodes, cut from the sense capacitors as SAE rises, and once it
has decided a restore tap of the chain precharges the bitlines again for the rest of CLK high.

```
           WL0..15 (bank row driver)
               |
   +-----------+-----------+      PCHB
   | column x4: 16 cells,  |<----------------------------+
   | 112 off-row loads,    |                             |
   | precharge, equalise   |                             |
   +---+--------------+----+                             |
       | BL0..3       | BLB0..3                          |
   +---+--------------+----+   WDL/WDLB  +--------+      |
   | colmux: PMOS read,    |<------------| wdrv   |<- DIN, WEN
   | NMOS write            |             +--------+      |
   +---+--------------+----+                             |
       | RDL          | RDLB                             |
   +---+--------------+----+   VB   +---------+          |
   | preamp: transfer pair,|<-------| vbgen   |<- ECO, VDDB
   | Cs, reset             |        +---------+          |
   +---+--------------+----+                             |
       | SN           | SNB           RST XFER SAE       |
   +---+--------------+----+   <------------------+      |
   | latch and its gated   |                      |      |
   | output inverters      |                +-----+------+-+
   +---+--------------+----+                | sechain: taps |<- CLK, ECO, WE
       Q              QB                    +---------------+-> WLEN
```

The mux, preamp, latch and Vb generator form the sense core (spice/sense_core.spice), which is drawn in
layout/sense_core.tcl. The leaves are xschem schematics in xschem/, and spice/slice.spice connects them.

## Results

*Extracted* figures are from `signoff run signoff/mimsa.toml`, which CI runs: the sense core drawn and
its capacitance extracted, the columns, write driver and sense-enable chain from their schematics with
junction areas and estimated wire loads, over tt, ss_cold, ss_hot, ff_hot and sf_cold. *Schematic*
figures are from `signoff sim signoff/mimsa.toml BENCH --corner tt --schematic -D core=build/spice`, which
replaces the core's layout by its schematic with estimated wire loads. *Model* figures are the read-path
model's (model/readpath.py), from the block benches of the bench model in the same sign-off run.

| row | limit | model, worst | schematic, tt | extracted, tt | extracted, worst of the corners run | bench |
|---|---|---|---|---|---|---|
| function_tt | 32 reads right | | | 32 | tt | rw |
| function | 32 reads right | | | 32 | 32 at all five | rw |
| access_fast | at most 4.0 ns | 3.06 ns at ss_hot | 1.61 ns | 1.83 ns | 3.06 ns at ss_hot | read |
| access_eco | at most 8.0 ns | 4.21 ns at ss_hot | 2.28 ns | 2.51 ns | 4.24 ns at ss_hot | read |
| swing_eco | at most 300 mV | | 112.9 mV | 122.3 mV | 187.8 mV at ff_hot | read |
| energy_fast | at most 0.8 pJ | | 0.418 pJ | 0.486 pJ | tt only | read |
| energy_eco | at most 0.5 pJ | | 0.409 pJ | 0.481 pJ | tt only | read |
| offset_sigma | at most 10 mV | 8.32 mV at tt (Pelgrom) | | 5.36 mV (40 samples) | tt only | offset |
| read_snm | at least 130 mV | | | | 180.9 mV, ff_hot at 1.08 V (bitcell schematic) | snm |
| vbgen_current | at most 15 uA | | | 9.41 uA | tt only | vbstart |
| vb_startup | at most 10 us | | | 4.82 us | 4.83 us at ff_hot | vbstart |
| mc_read | 4 reads right in all 40 samples | | | | 4 in all 40, ss_cold | mcread |
| mc_access_fast | at most 4.0 ns in all 40 samples (own row) | | | | 3.00 ns, ss_cold | mcread |
| mc_access_eco | at most 8.0 ns in all 40 samples (own row) | | | | 3.78 ns, ss_cold | mcread |
| eco_settle_to_eco | at most 1000 ns (own row) | | | 395 ns | 679 ns at ss_cold | vbstart |
| eco_settle_to_fast | at most 1000 ns (own row) | | | 516 ns | 914 ns at ss_cold | vbstart |
| vb_startup_ff_cold | at most 10 us (own row) | | | | 4.84 us, ff_hot at -40 C | vbstart |
| sae_gap_fast | at least 25 ps (own row) | | 94.2 ps | 137.9 ps | 95.4 ps at ff_hot | read |
| sae_gap_eco | at least 25 ps (own row) | | 93.4 ps | 136.4 ps | 95.1 ps at ff_hot | read |
| restore_wordline_fast | at least 50 ps (own row) | | 1026 ps | 1087 ps | 971 ps at ff_hot | read |
| restore_wordline_eco | at least 50 ps (own row) | | 1680 ps | 1746 ps | 1651 ps at ff_hot | read |
| restore_decision_fast | at least 0 ps (own row) | | 436 ps | 273 ps | 115 ps at ss_cold | read |
| restore_decision_eco | at least 0 ps (own row) | | 430 ps | 261 ps | 127 ps at ss_cold | read |
| model_fast | at most 10 % | 2.34 % at ss_cold (0.58 % at tt), against the extracted read | | | | model |
| signal_margin | at least 6 sigma (own row) | 8.43 at ss_cold, 11.2 at ss_hot | | | | model |
| signal_fast | at least 60 mV (own row) | 80.4 mV at ss_cold, 107.0 mV at ss_hot | | | | model |
| hold_leak (stretch) | at most 850 pA a bit | | | | 4193 pA at ff_hot, unmet (bitcell schematic) | leak |
| pfail_fast (stretch) | at most 1e-6 | 1.8e-17 at ss_cold, 3.5e-29 at ss_hot | | | | model |

The read bench also prints the energy by block. At tt the sense core takes 124 fJ FAST and 127 fJ ECO
(extracted), over its budget of 100 fJ, and stands in signoff/pending with three attempts
(doc/failures.md); on the schematic it takes 80 fJ.

`signoff run signoff/sense_core.toml` judges the drawn core alone: the kit's DRC deck with no error, an
LVS match against the core's schematic without its wire estimates, and the row core_startup (vbstart on
the extracted core, at most 10 us) at every corner. The kit's DRC deck holds the rules LU.b (distance to
the nearest substrate or well tie) and the wide-metal spacing rules, so the project has no script of
its own for them.

Each bench's shortest run at the crossings of the specification's ranges (fs at 105 C and 1.08 V, ff at
-40 C and 1.32 V, ss with fast passives, ff with slow passives) is made by `make crossings`, outside CI,
and recorded in doc/crossings.md, misses included.

The read-path model is model/readpath.py, a short module of the read's equations (cell window, line
signal, transfer, latch regeneration, offset, noise and failure probability). benches/model.py measures
its inputs at each corner from block benches, and runs the read bench's deck up to its third read in FAST
beside them for the model's error. The record below was made before the latch was cut from Cs and has
not been run again.
`make record` runs the block benches over supply (1.0 to 1.4 V), temperature (-40 to 125 C) and the five
process corners, outside CI, and keeps the model's access and failure probability in doc/record.md,
failed and out-of-range points included.

Planted faults are [[fault]] entries of the configurations, each a patch in tests/faults/ applied to a
copy: startup_removed (the Vb generator's start-up injector deleted; fails vb_startup) and pass_gate_long
(a cell pass gate entered at 1.3 um; its read current and the model's line signal fall, and signal_fast
fails) in signoff/mimsa.toml, and latch_gate_crossed (a latch gate drawn on the wrong net; fails lvs) in
signoff/sense_core.toml. MIMSA has no logic, so it has no logic fault and no digital flow.

The datasheet is doc/datasheet.md. doc/design_review.rst lists the design-review findings and what
covers each, and doc/failures.md records the design failures met so far. Open rows are listed in
signoff/pending.

Every leaf has an xschem symbol in xschem/, with its pins in the order of the block's ports, supplies
last. xschem takes a leaf's .subckt port order from its symbol, so `make` first runs xschem/pins.py,
which fails on a symbol whose pins differ from its schematic's ports in name, direction, order or
pinnumber. To place the blocks in a testbench, export PDK_ROOT and PDK=ihp-sg13g2, make $HOME/.xschem,
and run xschem with `--rcfile xschem/xschemrc`.

## Layout

The core is drawn by one Magic script, layout/sense_core.tcl, from the kit's device generators with its
own placement and wiring. The mux, preamp and latch form one tall cell as wide as four columns. The
column pitch is taken as 3.2 um, the width of a thin 6T cell of the slice's device sizes under logic
rules (the script gives the sum), because the bitcell itself is not drawn. The Vb generator, one per
bank, sits beside it. The latch rows are drawn H a b H b a H: the cross-coupled pairs are mirrored and
common-centroid, and the header and the tail are each split in three, so that every pair device has a
piece beside it and LN and LNB see the same strobe gates and supply columns. The two isolation switches
between LN and SN and between LNB and SNB are a mirrored pair in a row of their own between the latch
and the preamp, under the metal4 risers that carry LN and LNB below them and SN and SNB above. LN and
LNB run in tracks of equal length between supply tracks, and the middle tail's SAE gate line runs on
between the inner pair gates, as the SAE inverter's gate lines run beside the outer ones.
`signoff extract signoff/sense_core.toml` gives 15.2 fF of wiring on LN and on LNB (3.0 fF of it
between them), 0.67 and 0.64 fF of it to SAE and 0.51 fF to SAEB. The transfer pair and the two sense
capacitors are mirrored pairs with the same surroundings, and the beta multiplier's 1:4 pair is
interdigitated. The column cell is 12.8 um by 44.8 um. doc/plots/layout.png is made from the GDS by
doc/plots/layout.py (`make plots`).

## Use

The tools needed are ngspice 45, xschem, Magic, Netgen, KLayout, GNU make, Python 3 with the packages of
requirements.txt, the IHP SG13G2 kit under $PDK_ROOT (default /opt/pdk), and the sign-off command
`signoff`. `signoff` judges every figure against the specification. The last line it prints is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything failing is on the
pending list.

```
make            # pin check, netlists into build/spice, LVS netlists into build/lvs, the core's GDS
make venv       # build/venv with the packages of requirements.txt (the benches' python3)
make read       # FAST and ECO access and energy at tt
make test       # pytest, then signoff run on signoff/mimsa.toml and signoff/sense_core.toml
make crossings  # the crossing runs, into doc/crossings.md
make record     # the model's record over supply, temperature and process, into doc/record.md
make plots      # the datasheet's plots from fresh runs, into doc/plots/ (runs make record first)
```

On a clean clone `make plots`, the record included, took 83 minutes on 8 cores, when the access plot
still came from the model bench alone; it has not been timed since it runs the read bench at the five
corners. `make record` alone takes about an hour. read.png and access.png were last drawn by
doc/plots/plots.py from the run folders of `signoff run signoff/mimsa.toml` (CI), not by `make plots`.

The README's test command is `make test`, with build/venv/bin first on PATH.

`.ci/run` builds everything from a clean tree, runs `make test` and prints signoff/pending. It ends
SIGNOFF PASS for both configurations. The last run on a fresh clone with an empty HOME took 631 s on
8 cores and 61 CPU-minutes (/usr/bin/time), against the budget of 20 minutes and 120 CPU-minutes. The
run before it, on the same benches and netlists, took 1189 s and 120.9 CPU-minutes; two runs before the
offset bench, vbstart and mcread were cut down took 1188 s with 122 CPU-minutes and 1274 s with 131. The
same work thus took from 61 to 121 CPU-minutes on this machine, and the budget is not shown to hold in
every run. The largest shares of the 1189 s run were rw (32 CPU-minutes), read (24), offset (20), mcread
(16) and model (15); the last run's shares were not recorded. On 2 cores the same work would take
between about half an hour and an hour, within CI's 120 minutes. signoff/pending holds the stretch row hold_leak, which gates nothing, and two
open budgets, core_energy and ci_time.
