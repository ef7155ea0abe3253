# MIMSA

MIMSA is one column slice of a 128-row SRAM bank in IHP SG13G2 (sg13_lv, 1.2 V), at transistor level.
Four muxed 6T bitline pairs share one charge-transfer sense amplifier. The PMOS transfer pair, with its
gates at a replica-biased VB, moves each bitline's charge onto small sense capacitors, so the bitline
signal reaches the latch amplified by Cbl/Csense. A static pin ECO raises VB, which shrinks the bitline
swing, and selects a later sense-enable tap. FAST gives the shortest access.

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
   | latch, CM pair,       |                      |      |
   | output inverters      |                +-----+------+-+
   +---+--------------+----+                | sechain: taps |<- CLK, ECO, WE
       Q              QB                    +---------------+-> WLEN
```

The mux, preamp, latch and Vb generator form the sense core (spice/sense_core.spice). The leaves are
xschem schematics in xschem/, and spice/slice.spice connects them.

## Results

Every figure is from the schematic, with junction areas and estimated wire loads. The core is not drawn
yet, so there is no extracted figure. tt figures are from `signoff sim signoff/mimsa.toml BENCH --corner
tt`; the worst corner is from `signoff run signoff/mimsa.toml` over tt, ss_cold, ss_hot, ff_hot and
sf_cold.

| row | limit | tt | corners run, worst | bench |
|---|---|---|---|---|
| function_tt | 32 reads right | 32 | tt | rw |
| function | 32 reads right | 32 | all five, 32 at each | rw |
| access_fast | at most 4.0 ns | 1.49 ns | all five, 2.53 ns at ss_cold | read |
| access_eco | at most 8.0 ns | 2.44 ns | all five, 4.04 ns at ss_hot | read |
| swing_eco | at most 300 mV | 95.7 mV | all five, 137 mV at ff_hot | read |
| energy_fast | at most 0.8 pJ | 0.464 pJ | tt | read |
| energy_eco | at most 0.5 pJ | 0.467 pJ | tt | read |
| offset_sigma | at most 10 mV | 5.19 mV (40 samples) | tt | offset |
| read_snm | at least 130 mV | | ff_hot at 1.08 V, 180.9 mV | snm |
| vbgen_current | at most 15 uA | 9.29 uA | tt | vbstart |
| vb_startup | at most 10 us | 4.81 us | all five, 4.82 us at ff_hot | vbstart |
| mc_read | 4 reads right in all 40 samples | | ss_cold, 4 in all 40 | mcread |
| eco_settle_to_eco | at most 1000 ns (own row) | 373 ns | all five, 625 ns at ss_cold | vbstart |
| eco_settle_to_fast | at most 1000 ns (own row) | 473 ns | all five, 823 ns at ss_cold | vbstart |
| model_fast | at most 10 % | | not built | model |
| hold_leak (stretch) | at most 850 pA a bit | | ff_hot, 4193 pA, unmet | leak |
| pfail_fast (stretch) | at most 1e-6 | | not built | model |

The datasheet is docs/datasheet.md. Open rows and parts not built yet are listed in signoff/pending.
docs/review.md shows where each design-review finding is closed, and docs/failures.md records the design
failures met so far.

## Use

The tools needed are ngspice 45, xschem, GNU make, Python 3 with the packages of requirements.txt, the
IHP SG13G2 kit under $PDK_ROOT (default /opt/pdk), and the sign-off command `signoff`. `signoff` judges
every figure against the specification. The last line it prints is the verdict, and only SIGNOFF PASS
is signed off. SIGNOFF OPEN means that everything failing is on the pending list.

```
make read     # FAST and ECO access and energy at tt
make test     # pytest, then signoff run signoff/mimsa.toml
```

`make` alone netlists the schematics into build/spice. `.ci/run` builds everything from a clean tree,
runs `make test` and prints signoff/pending. On a fresh clone it took 384 s on 8 cores, and it ends
SIGNOFF OPEN because the model row is not built yet.
