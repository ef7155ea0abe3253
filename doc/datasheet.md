# MIMSA read slice datasheet

MIMSA is one column slice of a 128-row SRAM bank in IHP SG13G2 (sg13_lv devices, 1.08 to 1.32 V, -40 to
105 C). Four muxed bitline pairs share one charge-transfer sense amplifier. The static pin ECO selects
between two operating points of the same circuit. FAST gives the shortest access. ECO raises the
transfer-gate bias VB, which halves the bitline swing, and takes a later sense-enable tap.

Every figure on this page is from the schematic, with junction areas and estimated wire loads, run by
`signoff run signoff/mimsa.toml` at the corner named. The core is not drawn yet, so no figure is from an
extracted layout, and the model figures are not built yet.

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
current in CLK low apart from leakage, even with a column left selected.

On the rising edge of CLK the precharge releases and WLEN rises. The row driver raises the selected
wordline, and the cell removes a fixed charge from one line during a short read window. After the
wordline has passed 50 %, XFER connects both lines to the sense nodes through a PMOS transfer pair whose
gates sit at VB. Each line gives up charge until it reaches VB + |Vtp|, so the cell's charge appears on
the 30 fF sense capacitors amplified by the ratio of bitline to sense capacitance. XFER then falls, the
latch is enabled one gate later (SAE) from tap 1 in FAST or tap 2 in ECO, and Q or QB rises. Both
outputs return to zero when CLK falls.

In a write cycle WE is set before CLK rises, the read selects are all high and one WSEL is high. The
wordline is held for the whole of CLK high, and the write driver acts only inside that window.

## Timing rules

| parameter | value | reason |
|---|---|---|
| CLK high | at least the access time of the mode at the operating corner | Q or QB is valid only in CLK high |
| CLK low | at least 2 ns | precharge and reset of the sense-enable chain; rw runs with 2 ns at every corner |
| WE, DIN, selects | stable from 1 ns before CLK rises to CLK fall | changed inside CLK low in every bench |
| ECO change | no access for 1 us after ECO changes; hold CLK low | VB settles in both directions within 823 ns at every corner (ss_cold, FAST return) |
| supply start | no access for 10 us after VDDB reaches 95 % | Vb start-up within 4.82 us at every corner |

## Read characteristics

Access is CLK at 50 % to Q or QB at 50 %, the worse of reading 0 and 1. Energy is taken from VDD alone
over one whole period after a previous read, the larger of reading 0 and 1, with the Vb generator on
VDDB excluded. The ECO swing is that of the cell's bitline just before precharge.

| figure | FAST | ECO | limit FAST / ECO | corner |
|---|---|---|---|---|
| access time | 1.49 ns | 2.44 ns | | tt |
| access time, worst | 2.53 ns (ss_cold) | 4.04 ns (ss_hot) | 4.0 ns / 8.0 ns | all five |
| energy per read | 0.464 pJ | 0.467 pJ | 0.8 pJ / 0.5 pJ | tt |
| bitline swing at end of read | 142 mV | 95.7 mV | | tt |
| bitline swing, worst | | 137 mV (ff_hot) | 300 mV (ECO) | all five |
| transfer swing VDD - VTAP | 195.6 to 245.3 mV | 97.6 to 123.2 mV | | all five |
| idle current, CLK low | 0.085 uA | 0.093 uA | | tt |

Access times at the other corners:

| corner | FAST | ECO |
|---|---|---|
| tt (1.20 V, 27 C) | 1.49 ns | 2.44 ns |
| ss_cold (1.08 V, -40 C) | 2.53 ns | 3.69 ns |
| ss_hot (1.08 V, 105 C) | 2.49 ns | 4.04 ns |
| ff_hot (1.32 V, 105 C) | 1.10 ns | 1.99 ns |
| sf_cold (1.08 V, -40 C) | 1.87 ns | 2.85 ns |

The energy of the two modes is nearly equal because the read window and the sense-enable chain set most
of it. ECO saves only on the swing of the lines, and its later tap keeps the chain running longer.

## Offset and mismatch

| figure | value | limit | run |
|---|---|---|---|
| bitline-referred offset sigma, untrimmed | 5.19 mV | 10 mV | offset bench, 40 samples, tt |
| mismatch read, both modes | 4 of 4 in all 40 samples | 4 | mcread bench, ss_cold |

The offset bench drives the slice's own sense-enable chain and the bench's row driver, and finds the
bitline difference at which the decision flips by bisection.

## Vb generator

| figure | value | limit | corner |
|---|---|---|---|
| VDDB current | 9.29 uA | 15 uA | tt |
| start-up after a 100 us ramp | 4.79 to 4.82 us | 10 us | all five |
| VB settling, FAST to ECO | 211 to 625 ns | 1000 ns (own row) | all five |
| VB settling, ECO to FAST | 264 to 823 ns | 1000 ns (own row) | all five |

## Bitcell

| figure | value | limit | corner |
|---|---|---|---|
| read SNM | 180.9 mV | 130 mV | ff, 105 C, 1.08 V |
| hold leakage a bit | 4193 pA | 850 pA (stretch) | ff_hot |

## Unmet and missing

Hold leakage misses the stretch limit by a factor of five. Most of it flows through the off pull-down
and pull-up of the cell, and longer gates leak more in this kit, so it is not fixed.

The core is not drawn, so there is no area and no extracted figure. The model, its FAST access error and
its failure probability are not built. The crossing runs outside the corners, the per-block energy split
and the plots are not done yet. Each of these stands in signoff/pending.
