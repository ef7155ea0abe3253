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
core=build/spice`, with the core's estimated wire loads instead of its layout. "All five" means the
corners tt, ss_cold, ss_hot, ff_hot and sf_cold. The model figures are not built yet.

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
VB. Each line gives up charge towards VB + |Vtp|, so the cell's charge appears on the sense capacitors
amplified by the ratio of bitline to sense capacitance. XFER then falls, the latch is enabled (SAE) from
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

Access times by corner (extracted):

| corner | FAST | ECO |
|---|---|---|
| tt (1.20 V, 27 C) | 1.82 ns | 2.51 ns |
| ss_cold (1.08 V, -40 C) | 2.96 ns | 3.73 ns |
| ss_hot (1.08 V, 105 C) | 3.07 ns | 4.29 ns |
| ff_hot (1.32 V, 105 C) | 1.38 ns | 2.08 ns |
| sf_cold (1.08 V, -40 C) | 2.18 ns | 2.84 ns |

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
bitline difference at which the decision flips by bisection.

## Vb generator

| figure | value | limit | source, corner |
|---|---|---|---|
| VDDB current | 9.41 uA | 15 uA | extracted, tt |
| start-up, latest of the three starts | 4.80 to 4.83 us | 10 us | extracted, all five |
| start-up, latest of the three, ff at -40 C and 1.32 V | 4.84 us | 10 us (own row) | extracted, ff_hot at -40 C |
| start-up from a 10 ns ramp | 0.47 to 1.89 us | | extracted, all five |
| start-up from zero current | 0.56 to 2.27 us | | extracted, all five |
| VB settling, FAST to ECO | 222 to 683 ns | 1000 ns (own row) | extracted, all five |
| VB settling, ECO to FAST | 280 to 916 ns | 1000 ns (own row) | extracted, all five |

## Bitcell

| figure | value | limit | source, corner |
|---|---|---|---|
| read SNM | 180.9 mV | 130 mV | schematic, ff, 105 C, 1.08 V |
| hold leakage a bit | 4193 pA | 850 pA (stretch) | schematic, ff_hot |

## Layout

The sense core is one tall cell the width of four columns at a 3.2 um column pitch (12.8 um) and 40.0 um
high, and the Vb generator beside it, 55.1 um by 28.6 um. The core as drawn covers 71.2 um by 40.0 um
(2850.5 um2). In a bank the generator is drawn once, so each further slice adds only the tall cell. The
columns, write driver and sense-enable chain are not drawn.

![sense core layout](plots/layout.png)

## Unmet and missing

Hold leakage misses the stretch limit by a factor of five. Most of it flows through the off pull-down
and pull-up of the cell, and longer gates leak more in this kit, so it is not fixed.

The model, its FAST access error and its failure probability are not built, and the latch noise is not
measured. Each of these stands in signoff/pending.
