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
sign-off holds to the rows model_fast, signal_margin and pfail_fast) and, for the record, by
`make record`. "All five" means the corners tt, ss_cold, ss_hot, ff_hot and sf_cold.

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
VB. Each line gives up charge towards VB + |Vtp|, and the line that the cell pulled down gives less charge to its sense capacitor. XFER
closes before the lines reach VTAP, so the sense nodes split by 0.63 to 0.77 of the line split (model,
all five corners) rather than by the capacitance ratio. XFER then falls, the latch is enabled (SAE) from
tap 1 in FAST or tap 2 in ECO, and Q or QB rises. Both outputs return to zero when CLK falls.

In a write cycle WE is set before CLK rises, the read selects are all high and one WSEL is high. The
wordline is held for the whole of CLK high, and the write driver acts only inside that window.

## Timing rules

| parameter | value | reason |
|---|---|---|
| CLK high | from the access time of the mode at the operating corner up to 50 ns | Q or QB is valid only in CLK high; the bitlines drift on after XFER falls, and the ECO swing is given for 50 ns |
| CLK low | at least 2 ns | precharge, reset of the sense nodes and of the sense-enable chain; rw and read run with 2 ns at every corner |
| WE, DIN, selects | stable from 1 ns before CLK rises to CLK fall | changed inside CLK low in every bench |
| ECO change | no access for 1 us after ECO changes; hold CLK low | VB settles in both directions within 916 ns at every corner (extracted, ss_cold, return to FAST) |
| supply start | no access for 10 us after VDDB reaches 95 % | Vb start-up within 4.83 us at every corner, from a 100 us ramp, a 10 ns ramp or zero current (extracted) |

## Read characteristics

Access is CLK at 50 % to Q or QB at 50 %, the worst of ten reads of 0 and 1 after 2 ns, 3 ns and 1 us of
CLK low and with 6 ns and 50 ns of CLK high. Energy is taken from VDD alone over one whole period of
9 ns after a previous read, the larger of reading 0 and 1, with the Vb generator on VDDB excluded. The
ECO swing is that of the cell's bitline just before precharge.

| figure | FAST | ECO | limit FAST / ECO | source, corner |
|---|---|---|---|---|
| access time | 1.62 ns | 2.31 ns | | schematic, tt |
| access time | 1.82 ns | 2.51 ns | | extracted, tt |
| access time, worst | 3.07 ns (ss_hot) | 4.29 ns (ss_hot) | 4.0 ns / 8.0 ns | extracted, all five |
| energy per read | 0.427 pJ | 0.425 pJ | | schematic, tt |
| energy per read | 0.483 pJ | 0.484 pJ | 0.8 pJ / 0.5 pJ | extracted, tt |
| bitline swing at end of read | 190 mV | 157 mV | | extracted, tt |
| bitline swing, worst | 300 mV (ff_hot) | 258 mV (ff_hot) | 300 mV (ECO) | extracted, all five |
| transfer swing VDD - VTAP | 195.0 to 244.1 mV | 97.2 to 122.4 mV | | extracted, all five |

Access times by corner: the read bench's worst of ten reads (extracted), the model, and the model's
error against the slice's first four reads of each mode, which the model bench runs from the read bench's
deck (`signoff run signoff/mimsa.toml`, bench model):

| corner | FAST, extracted | FAST, model | error | ECO, extracted | ECO, model | error |
|---|---|---|---|---|---|---|
| tt (1.20 V, 27 C) | 1.817 ns | 1.817 ns | 0.01 % | 2.510 ns | 2.502 ns | 0.30 % |
| ss_cold (1.08 V, -40 C) | 2.956 ns | 2.966 ns | 0.36 % | 3.727 ns | 3.721 ns | 0.07 % |
| ss_hot (1.08 V, 105 C) | 3.075 ns | 3.076 ns | 0.05 % | 4.288 ns | 4.243 ns | 0.61 % |
| ff_hot (1.32 V, 105 C) | 1.377 ns | 1.372 ns | 0.32 % | 2.079 ns | 2.081 ns | 0.09 % |
| sf_cold (1.08 V, -40 C) | 2.176 ns | 2.180 ns | 0.17 % | 2.836 ns | 2.809 ns | 0.96 % |

![FAST and ECO reads at tt](plots/read.png)

![access against corner](plots/access.png)

Idle current of the slice from VDD at the end of a 3 ns CLK low, before the next read (extracted). It is
the precharge topping up the lines and, in ECO, the transfer pair's drain nodes. After 1 us of CLK low it
is under 1 nA.

| corner | FAST | ECO |
|---|---|---|
| tt | 0.11 uA | 0.50 uA |
| ss_cold | 0.04 uA | 2.61 uA |
| ss_hot | 0.21 uA | 2.97 uA |
| ff_hot | 1.04 uA | 1.04 uA |
| sf_cold | 0.07 uA | 1.18 uA |

Energy by block at tt (extracted), in fJ:

| block | FAST | ECO |
|---|---|---|
| four columns (precharge of the lines) | 97 | 90 |
| sense core (mux, preamp, latch, outputs) | 145 | 153 |
| sense-enable chain and PCHB driver | 241 | 241 |

The two modes spend nearly the same energy. ECO saves on the swing of the selected pair, but the cell's
charge during the read window is the same in both modes, and the sense core spends 8 fJ more in ECO,
whose sense nodes start lower at SAE (221 mV against 279 mV). The chain sets half of each figure.

## Offset and mismatch

| figure | value | limit | source, run |
|---|---|---|---|
| bitline-referred offset sigma, untrimmed | 5.44 mV | 10 mV | extracted, offset bench, 40 samples, tt |
| mismatch read, both modes | 4 of 4 in all 40 samples | 4 | extracted, mcread bench, ss_cold |
| smallest sense-node split at SAE | 16.7 mV | | extracted, mcread bench, ss_cold |

The offset bench drives the slice's own sense-enable chain and the bench's row driver, and finds the
bitline difference at which the decision flips by bisection. The model's offset is Pelgrom's law on the
devices of the simulated netlist with the kit's mismatch coefficients (threshold 3.9 mV.um NMOS,
2.2 mV.um PMOS; MIM capacitor 1 %.um), referred to the bitline through the measured transfer gain:

| figure | value | source, corner |
|---|---|---|
| bitline-referred offset sigma, Pelgrom | 7.71 mV (7.28 to 7.84 mV) | model, tt (all five) |
| of which one transfer device | 2.16 mV | model, tt |
| of which the latch, SN-referred | 4.67 mV | model, tt |
| latch noise, bitline-referred (estimate from .noise) | 0.49 mV (0.45 to 0.54 mV) | model, tt (all five) |

The latch noise is an estimate. ngspice has no periodic noise analysis, so the latch is held at its
metastable point with SAE high, its input noise current across SN and SNB is taken from .noise in its
white band (0.1 to 10 GHz), and it is integrated on the sense nodes' capacitance over one regeneration
time constant.

## Vb generator

| figure | value | limit | source, corner |
|---|---|---|---|
| VDDB current | 9.41 uA | 15 uA | extracted, tt |
| VDDB current, range | 5.17 uA (ss_cold) to 19.06 uA (ff_hot) | | extracted, all five |
| start-up, latest of the three starts | 4.80 to 4.83 us | 10 us | extracted, all five |
| start-up, latest of the three, ff at -40 C and 1.32 V | 4.84 us | 10 us (own row) | extracted, ff_hot at -40 C |
| start-up from a 10 ns ramp | 0.47 to 1.89 us | | extracted, all five |
| start-up from zero current | 0.56 to 2.27 us | | extracted, all five |
| VB settling, FAST to ECO | 222 to 683 ns | 1000 ns (own row) | extracted, all five |
| VB settling, ECO to FAST | 280 to 916 ns | 1000 ns (own row) | extracted, all five |

![Vb start-up](plots/vbstart.png)

## Bitcell

| figure | value | limit | source, corner |
|---|---|---|---|
| read SNM | 180.9 mV | 130 mV | schematic, ff, 105 C, 1.08 V |
| hold leakage a bit | 4193 pA | 850 pA (stretch) | schematic, ff_hot |
| hold leakage a bit | 34 pA | | schematic, tt |

![read butterfly](plots/butterfly.png)

## Layout

The sense core is one tall cell the width of four columns at a 3.2 um column pitch (12.8 um) and 40.0 um
high, and the Vb generator beside it, 55.1 um by 28.6 um. The core as drawn covers 71.2 um by 40.0 um
(2850.5 um2). In a bank the generator is drawn once, so each further slice adds only the tall cell. The
columns, write driver and sense-enable chain are not drawn.

![sense core layout](plots/layout.png)

## Read-path model

The model predicts access from figures that its block benches measure at the corner: the cell alone on
held lines with the bench's wordline driver (read current, and its current against wordline voltage),
the column with its 112 loads (bitline capacitance, by charge), the column with the sense core and the
chain, with bench charges taken off BL or BLB in the cell's own timing (chain timing, transfer gain,
latch delay against SN split), and the core held at the latch's metastable point (noise, transconductance,
sense-node capacitance). Its equations are:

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

The block figures by corner (model, FAST):

| corner | Icell | Cbl | t_cell | dV_BL | G | t_SAE | tau | t_latch | margin | pfail |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 73.8 uA | 91.3 fF | 170 ps | 137.7 mV | 0.677 | 1.349 ns | 65 ps | 0.468 ns | 14.6 | 1.5e-48 |
| ss_cold | 40.2 uA | 98.0 fF | 195 ps | 80.0 mV | 0.631 | 1.906 ns | 284 ps | 1.060 ns | 8.57 | 5.1e-18 |
| ss_hot | 39.4 uA | 98.5 fF | 266 ps | 106.5 mV | 0.679 | 2.235 ns | 139 ps | 0.841 ns | 11.5 | 7.8e-31 |
| ff_hot | 104.8 uA | 84.6 fF | 183 ps | 226.9 mV | 0.747 | 1.110 ns | 26 ps | 0.262 ns | 23.8 | 2.5e-125 |
| sf_cold | 45.5 uA | 92.0 fF | 195 ps | 96.4 mV | 0.664 | 1.504 ns | 130 ps | 0.676 ns | 10.2 | 8.0e-25 |

pfail is the chance that one read of one cell in FAST goes the wrong way. It assumes Gaussian tails of
three independent spreads on the line: the offset from Pelgrom's law (7.3 to 7.8 mV, which is above the
offset bench's 40-sample 5.44 mV at tt), the latch noise estimate, and the cell current's mismatch
(2.6 to 5.5 %, from its pass gate's and pull-down's thresholds through their measured sensitivities). The
core's own offset (dV_os, 1.7 to 2.5 mV on SN) is taken against the signal, as in the worse of reading 0
and 1. The specification's stretch row asks for at most 1e-6 at the slow corner: 5.1e-18 at ss_cold and
7.8e-31 at ss_hot.

The record over supply (1.0 to 1.4 V) and temperature (-40 to 105 C, and 125 C outside the range) at
each process corner is made by `make record` from the model's block runs (model, extracted core, with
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

Every other row of the specification is met. Targets of the plan that are missed, with no limit of the
specification missed: ECO spends 0.484 pJ against a 0.40 pJ target (limit 0.5 pJ, extracted, tt), the ECO
swing at ff_hot is 258 mV against a 0.22 V target (limit 300 mV), and the latch takes up to 1.06 ns at
ss_cold against a 0.8 ns target.
