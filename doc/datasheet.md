# MIMSA read slice datasheet

MIMSA is one column slice of a 128-row SRAM bank in IHP SG13G2 (sg13_lv devices, 1.08 to 1.32 V, -40 to
105 C). Four muxed bitline pairs share one charge-transfer sense amplifier. The static pin ECO selects
between two operating points of the same circuit. FAST gives the shortest access. ECO raises the
transfer-gate bias VB, which halves the transfer swing of the bitlines, and takes a later sense-enable
tap.

Figures are marked by their source. *Extracted* figures come from `signoff run signoff/mimsa.toml`, with
the sense core (colmux, preamp, latch and Vb generator) drawn and its capacitance extracted, and the
columns, write driver and sense-enable chain from their schematics with junction areas and estimated wire
loads. *Schematic* figures come from `signoff sim signoff/mimsa.toml BENCH --corner tt --schematic -D
core=build/spice`, with the core's estimated wire loads instead of its layout. *Model* figures come from
the read-path model (model/readpath.py) fed by the block benches of `benches/model.py` on the extracted
core. The model figures here were made by `signoff run signoff/mimsa.toml` (the bench model, which the
sign-off holds to the rows model_fast, signal_margin, signal_fast and pfail_fast) and, for the record, by
`make record`. The extracted and model figures here are those of the run that `.ci/run` made on a fresh
clone, whose read, rw and model benches gave the same figures as the run before it. "All five" means the
corners tt, ss_cold, ss_hot, ff_hot and sf_cold.

## Pins

| pin | direction | function |
|---|---|---|
| CLK | in | high: access; low: precharge |
| ECO | in | static; high selects ECO, low FAST |
| WE | in | high for a write cycle, set before CLK rises |
| DIN | in | write data |
| RSELB0..3 | in | read column select, active low |
| WSEL0..3 | in | write column select, active high |
| WL0..15 | in | wordlines of the 16 drawn rows, from the bank's row driver |
| WLEN | out | wordline enable to the row driver: the read window, or all of CLK high in a write |
| Q, QB | out | read data, return to zero; Q high reads 1, QB high reads 0; each drives a fan-out of 4 |
| VDD | supply | slice supply, 1.08 to 1.32 V |
| VDDB | supply | Vb generator supply, same level as VDD; one generator serves a bank |
| VSS | ground | |

## Operation

CLK low precharges and equalises every bitline and resets the sense nodes. Nothing in the slice draws
current after precharge apart from leakage, even with a column left selected.

On the rising edge of CLK the precharge releases and WLEN rises. The row driver raises the selected
wordline, and the cell removes a charge from one line during the read window. After the wordline has
passed 50 %, XFER connects both lines to the sense nodes through a PMOS transfer pair whose gates sit at
VB. Each line gives up charge towards VB + |Vtp|, and the line that the cell pulled down gives less charge
to its sense capacitor. XFER closes before the lines reach VTAP, so the sense nodes split by less than the
capacitance ratio would give (the model's transfer gain, below). XFER then falls, and SAE rises from tap 1
in FAST or tap 2 in ECO. As SAE rises the latch's own nodes are cut from the sense capacitors, the latch
regenerates on them alone, and Q or QB rises. A restore tap three stages after SAE then lets PCHB fall
again, so the lines return to VDD and stay there for the rest of CLK high, while Q and QB hold. Both
outputs return to zero when CLK falls. A read whose CLK falls before the restore tap is precharged by
CLK's fall.

In a write cycle WE is set before CLK rises, the read selects are all high and one WSEL is high. The
wordline is held for the whole of CLK high, and the write driver acts only inside that window. A write
has no SAE and no restore, so its lines are precharged when CLK falls.

## Timing rules

| parameter | value | reason |
|---|---|---|
| CLK high | at least the access time of the mode at the operating corner; no upper limit | Q or QB is valid only in CLK high; the restore holds the lines at VDD after the read, and read runs 1 us of CLK high at every corner |
| CLK low | at least 2 ns | precharge, reset of the sense nodes and of the sense-enable chain; rw and read run with 2 ns at every corner |
| WE, DIN, selects | stable from 1 ns before CLK rises to CLK fall | changed inside CLK low in every bench |
| ECO change | no access for 1 us after ECO changes; hold CLK low | VB settles in both directions within 914 ns at every corner (extracted, ss_cold, return to FAST) |
| supply start | no access for 10 us after VDDB reaches 95 % | Vb start-up within 4.83 us at every corner, from a 100 us ramp, a 10 ns ramp or zero current (extracted) |

## Read characteristics

Access is CLK at 50 % to Q or QB at 50 %, the worst of ten reads of 0 and 1 in each mode: after 3 ns,
2 ns and 1 us of CLK low, with 6 ns and 1 us of CLK high, and one with CLK high just over the slowest
access (3.2 ns FAST, 4.35 ns ECO), whose CLK fall precharges at ss_hot before the restore tap. Energy is
taken from VDD alone over one whole period of 9 ns after a previous read, the larger of reading 0 and 1,
with the Vb generator on VDDB excluded. The bitline swing is the lowest point of the cell's line over the
whole of CLK high, which comes just before the restore. Figures are from the read bench of `signoff run
signoff/mimsa.toml` (extracted core, all five corners).

| figure | FAST | ECO | limit FAST / ECO | source, corner |
|---|---|---|---|---|
| access time | 1.83 ns | 2.51 ns | | extracted, tt |
| access time, worst | 3.06 ns (ss_hot) | 4.24 ns (ss_hot) | 4.0 ns / 8.0 ns | extracted, all five |
| energy per read | 0.486 pJ | 0.481 pJ | 0.8 pJ / 0.5 pJ | extracted, tt |
| bitline swing in a read | 162 mV | 122 mV | | extracted, tt |
| bitline swing, worst | 217 mV (ff_hot) | 188 mV (ff_hot) | 300 mV (ECO) | extracted, all five, 1 us of CLK high included |
| restore, PCHB falling after CLK | 2.10 ns | 2.76 ns | | extracted, tt |
| restore after the output's 50 % point, least | 115 ps (ss_cold) | 127 ps (ss_cold) | after it (own rows) | extracted, all five |
| restore after the wordline is below 10 %, least | 971 ps (ff_hot) | 1651 ps (ff_hot) | 50 ps (own rows) | extracted, all five |
| transfer swing VDD - VTAP | 195.0 to 244.1 mV | 97.2 to 122.4 mV | | extracted, all five |

Access and energy by corner (read bench, extracted):

| corner | FAST access | ECO access | FAST energy | ECO energy | ECO swing |
|---|---|---|---|---|---|
| tt (1.20 V, 27 C) | 1.830 ns | 2.510 ns | 0.486 pJ | 0.481 pJ | 122 mV |
| ss_cold (1.08 V, -40 C) | 2.883 ns | 3.658 ns | 0.368 pJ | 0.364 pJ | 82 mV |
| ss_hot (1.08 V, 105 C) | 3.063 ns | 4.238 ns | 0.386 pJ | 0.382 pJ | 106 mV |
| ff_hot (1.32 V, 105 C) | 1.404 ns | 2.099 ns | 0.655 pJ | 0.649 pJ | 188 mV |
| sf_cold (1.08 V, -40 C) | 2.170 ns | 2.819 ns | 0.379 pJ | 0.374 pJ | 91 mV |

![FAST and ECO reads at tt](plots/read.png)

![access against corner](plots/access.png)

Energy by block at tt (extracted), in fJ:

| block | FAST | ECO |
|---|---|---|
| four columns (precharge of the lines) | 98 | 90 |
| sense core (mux, preamp, latch, outputs) | 124 | 127 |
| sense-enable chain and PCHB driver | 264 | 264 |

The two modes spend nearly the same energy. ECO saves on the swing of the selected pair, but the cell's
charge during the read window is the same in both modes, and the chain sets over half of each figure. The
core's share misses its budget of 100 fJ on the drawn core (signoff/pending): the latch's own nodes carry
15 fF of wire a side.

## Leakage

With the restore, PCHB holds the lines at VDD for the rest of CLK high, so the precharge supplies the off
cells' leakage in both phases. The slice's current from VDD over the last 100 ns of 1 us of CLK high and
of 1 us of CLK low (read bench, extracted), and the power at VDD:

| corner | CLK high | CLK low | power, CLK high / low |
|---|---|---|---|
| tt (1.20 V, 27 C) | 8.2 nA | 7.3 nA | 9.8 nW / 8.8 nW |
| ss_cold | 0.7 nA | 0.8 nA | |
| ss_hot | 13.3 nA | 13.2 nA | |
| ff_hot (1.32 V, 105 C) | 0.95 uA | 0.90 uA | 1.26 uW / 1.18 uW |
| sf_cold | 1.4 nA | 1.3 nA | |

Energy per read does not include leakage: a read with a long CLK high adds the leakage power times the
extra time.

## Offset and mismatch

| figure | value | limit | source, run |
|---|---|---|---|
| bitline-referred offset sigma, untrimmed | 5.36 mV | 10 mV | extracted, offset bench, 40 samples, tt |
| mismatch read, both modes | 4 of 4 in all 40 samples | 4 | extracted, mcread bench, ss_cold |
| mismatch read, FAST access, slowest sample | 3.00 ns (2.78 to 3.00 ns) | 4.0 ns (own row) | extracted, mcread bench, 40 samples, ss_cold |
| mismatch read, ECO access, slowest sample | 3.78 ns (3.57 to 3.78 ns) | 8.0 ns (own row) | extracted, mcread bench, 40 samples, ss_cold |
| smallest sense-node split at SAE, reads after 6 ns of CLK high | 27.2 mV | | extracted, mcread bench, ss_cold |

A read of the other value that follows a read with CLK high cut to the least splits less.

The offset bench drives the slice's own sense-enable chain and the bench's row driver on one column,
and finds the bitline difference at which the decision flips by bisection. The mismatch read runs one
column with the core and the chain, the other columns' precharge and pass gates as wire loads. The
model's offset is Pelgrom's law on the devices of the simulated netlist with the kit's mismatch
coefficients (threshold 3.9 mV.um NMOS, 2.2 mV.um PMOS; MIM capacitor 1 %.um), referred to the bitline
through the measured transfer gain:

| figure | value | source, corner |
|---|---|---|
| bitline-referred offset sigma, Pelgrom | 8.32 mV (7.45 to 8.42 mV) | model, tt (all five) |
| of which one transfer device | 2.16 mV | model, tt |
| of which the latch, SN-referred | 4.67 mV | model, tt |
| latch noise, bitline-referred (estimate from .noise) | 0.52 mV (0.50 to 0.63 mV) | model, tt (all five) |

The latch noise is an estimate. ngspice has no periodic noise analysis, so the latch is held at its
metastable point on LN and LNB with SAE high, its input noise current across them is taken from .noise
in its white band (0.1 to 10 GHz), and it is integrated on the latch nodes' capacitance over one
regeneration time constant.

## Vb generator

| figure | value | limit | source, corner |
|---|---|---|---|
| VDDB current | 9.41 uA | 15 uA | extracted, tt |
| VDDB current, range | 5.17 uA (ss_cold) to 19.06 uA (ff_hot) | | extracted, all five |
| start-up, latest of the three starts | 4.80 to 4.83 us | 10 us | extracted, all five |
| start-up, latest of the three, ff at -40 C and 1.32 V | 4.84 us | 10 us (own row) | extracted, ff_hot at -40 C |
| start-up from a 10 ns ramp | 0.50 to 1.87 us | | extracted, all five |
| start-up from zero current | 0.56 to 2.23 us | | extracted, all five |
| VB settling, FAST to ECO | 209 to 679 ns | 1000 ns (own row) | extracted, all five |
| VB settling, ECO to FAST | 275 to 914 ns | 1000 ns (own row) | extracted, all five |

![Vb start-up](plots/vbstart.png)

## Bitcell

| figure | value | limit | source, corner |
|---|---|---|---|
| read SNM | 180.9 mV | 130 mV | schematic, ff, 105 C, 1.08 V |
| hold leakage a bit | 4193 pA | 850 pA (stretch) | schematic, ff_hot |
| hold leakage a bit | 34 pA | | schematic, tt |

![read butterfly](plots/butterfly.png)

## Layout

The sense core is one tall cell the width of four columns at a 3.2 um column pitch (12.8 um) and 44.8 um
high, and the Vb generator beside it, 55.1 um by 28.6 um. The core as drawn covers 3160.9 um2, its
bounding box with the generator. The latch's isolation switches take a row of their own between the latch
and the preamp. In a bank the generator is drawn once, so each further slice adds only the tall cell. The
columns, write driver and sense-enable chain are not drawn.

![sense core layout](plots/layout.png)

## Read-path model

The model predicts access from figures that its block benches measure at the corner: the cell alone on
held lines with the bench's wordline driver (read current, and its current against wordline voltage),
the column with its 112 loads (bitline capacitance, by charge), the column with the sense core and the
chain, with bench charges taken off BL or BLB in the cell's own timing (chain timing, transfer gain,
latch delay against SN split), and the core held at the latch's metastable point (noise, transconductance,
latch-node capacitance). Its equations are:

| step | equation |
|---|---|
| cell window | t_cell = integral of Icell(V_WL(t)) dt, from CLK's rise to XFER's fall, over Icell(VDD) |
| line signal | dV_BL = Icell t_cell / Cbl |
| transfer | dV_SN = G min(dV_BL, VDD - VTAP) - abs(dV_os) |
| latch and output stage | t_latch = t_0 + tau ln(VDD/2 / dV_SN) |
| access | t = t_SAE + t_latch |
| offset | sigma_BL^2 = 2 sigma_xfer^2 + (sigma_latch^2 + 2 (V_cm sigma_Cs)^2) / G^2 |
| latch noise | sigma_n = sqrt(S_i tau) / C_SN / G |
| failure | pfail = Q(margin), margin = (min(dV_BL, VDD - VTAP) - abs(dV_os)/G) / sqrt((sigma_I dV_BL)^2 + sigma_BL^2 + sigma_n^2) |

The block figures by corner (model, FAST, from the model bench of `signoff run signoff/mimsa.toml` on the
extracted core):

| corner | Icell | Cbl | t_cell | dV_BL | G | t_SAE | tau | t_latch | margin | pfail |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 73.8 uA | 91.3 fF | 171 ps | 138.0 mV | 0.617 | 1.372 ns | 41 ps | 0.455 ns | 14.1 | 1.4e-45 |
| ss_cold | 40.2 uA | 98.0 fF | 196 ps | 80.4 mV | 0.579 | 1.942 ns | 170 ps | 0.941 ns | 8.43 | 1.8e-17 |
| ss_hot | 39.4 uA | 98.5 fF | 268 ps | 107.0 mV | 0.617 | 2.271 ns | 82 ps | 0.789 ns | 11.2 | 3.5e-29 |
| ff_hot | 104.8 uA | 84.6 fF | 184 ps | 227.5 mV | 0.722 | 1.126 ns | 17 ps | 0.272 ns | 23.7 | 1.6e-124 |
| sf_cold | 45.5 uA | 92.0 fF | 195 ps | 96.8 mV | 0.600 | 1.531 ns | 79 ps | 0.636 ns | 9.93 | 1.5e-23 |

The model's FAST access against the slice's, which the model bench takes from the read bench's deck run
to the end of its third read in FAST (the row model_fast holds the error under 10 %):

| corner | FAST, extracted | FAST, model | error |
|---|---|---|---|
| tt | 1.817 ns | 1.828 ns | 0.58 % |
| ss_cold | 2.817 ns | 2.883 ns | 2.34 % |
| ss_hot | 3.039 ns | 3.060 ns | 0.69 % |
| ff_hot | 1.403 ns | 1.398 ns | 0.39 % |
| sf_cold | 2.145 ns | 2.167 ns | 1.02 % |

The model's ECO access is 2.50 ns at tt and 4.21 ns at ss_hot, its worst (model bench). The transfer
gain in ECO is 0.57 to 0.72 (model, all five).

pfail is the chance that one read of one cell in FAST goes the wrong way. It assumes Gaussian tails of
three independent spreads on the line: the offset from Pelgrom's law (7.5 to 8.4 mV, which is above the
offset bench's 40-sample 5.36 mV at tt), the latch noise estimate, and the cell current's mismatch
(2.6 to 5.5 %, from its pass gate's and pull-down's thresholds through their measured sensitivities). The
core's own offset (dV_os) is taken against the signal, as in the worse of reading 0 and 1. The
specification's stretch row asks for at most 1e-6 at the slow corner: 1.8e-17 at ss_cold and 3.5e-29 at
ss_hot. The own row signal_fast holds dV_BL at 60 mV or more at the slow corners, the read window's
budget: 80.4 mV at ss_cold and 107.0 mV at ss_hot.

The record over supply (1.0 to 1.4 V) and temperature (-40 to 105 C, and 125 C outside the range) at
each process corner was made by `make record`, before the latch was cut from Cs, and has not been run on
the present design. It was made from the model's block runs (model, extracted core, with
typical passives at tt, sf and fs, slow at ss and fast at ff) and kept in doc/record.md. Of its 100
points, one did not run: at ff, 1.0 V and 27 C the noise bench's operating point latched (doc/failures.md).
Inside the specification's range of the grid (1.1 to 1.3 V, -40 to 105 C) the model's FAST access is at
most 2.94 ns and ECO at most 4.08 ns (ss, 1.1 V, 105 C), and the FAST margin at least 9.0 sigma
(pfail 1.4e-19, ss, 1.1 V, -40 C). The slowest point of the record is ss at 1.0 V and -40 C, outside the
range: 3.93 ns FAST, 4.76 ns ECO, margin 6.7 sigma.

![model record](plots/record.png)

## Unmet rows

Hold leakage misses its stretch limit of 850 pA a bit at ff_hot: 4193 pA (schematic). No 6T cell of
sg13_lv devices can meet it at that corner, because the off pull-down and the off pass gate alone leak at
least 1.75 nA at their least-leaking legal sizes. The best 6T attempt held 2.47 nA (doc/failures.md).

Every other row of the specification is met. Budgets of the architecture that are missed, with no limit of
the specification missed: the sense core takes 124 fJ FAST and 127 fJ ECO a read against its 100 fJ budget
(extracted, tt; signoff/pending), ECO spends 0.481 pJ, 1 % under FAST and 4 % under its limit of 0.5 pJ,
and the latch takes up to 0.94 ns at ss_cold (model) against a 0.8 ns target.
