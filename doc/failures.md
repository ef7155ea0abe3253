# Design failures

Each failure met while designing the slice, with its cause and the fix. Figures are schematic unless
said otherwise.

## Transfer switch on the source side took the signal

The first preamp put a PMOS switch, gated by XFERB, between RDL and the transfer device. Its gate edge
coupled about 15 fC out of RDL and the bitline when it turned on, and the node between switch and
transfer device drifted below Vtap during precharge (subthreshold current into the reset sense node).
Both lines then sat near Vtap before any charge moved, and the sense nodes gained about 1 fC. The
switch was moved to the drain side as an NMOS (gate XFER) between the transfer device and SN. Its
drain node now rests at RDL during precharge and adds a fixed common-mode step to SN when XFER opens.

## Sense capacitance too large for the charge actually moved

With Cs at 50 fF the transfer at tt moved only about half the swing before SAE, so the sense-node split
was smaller than the bitline split (gain under 1). Cs was cut to 30 fF (4.4 um square cap_cmim). The SN
common mode before SAE stays under 0.45 V at tt.

## Sense-enable chain used most of the read energy

The first chain, with 1 um to 4 um gates and a long-L stage of 1 um width, drew 0.37 pJ a read at tt,
and the whole read 0.68 pJ against the ECO limit of 0.5 pJ. Breaking the supply into groups showed the
clock buffer, the SAE driver and the PCHB driver each near 50 fC. The chain was rebuilt from
minimum-width stages, with long L only on the forward pull-down and pull-up, and the drivers were sized
to their loads.

## Bench wordline too weak for a short window

A 1 um NAND driving a 6 um inverter and a 280 ohm, 200 fF wordline peaked at 0.88 V in a 0.2 ns window,
so the cell removed under 40 mV. The bench row driver became a small NAND and three inverters, with
only the NAND's WLEN input on the chain.

## XFER rose before the wordline reached 50 %

With XFER taken from stage 3, it rose 20 ps before the bench wordline reached 50 % at tt, which lets
the reference line give charge before the cell acts. XFER now comes from stage 5, after the read window
tap (stage 3).

## Operating point failed at ss_cold

ngspice could not find the DC point of the sense-enable chain at -40 C: series stacks whose devices are
both off leave nodes defined only by PSP leakage, and gmin stepping does not reach OSDI devices. Every
simulation now carries `rshunt=1e12` (1 Tohm from each node to ground, about 1 pA a node).

## A column netlist with no cells

With PDK set to another kit in the shell, `PDK ?= ihp-sg13g2` kept it, the kit's xschemrc stopped early
and the project's symbol folder was never added; the 16 bitcells came out as "IS MISSING" comments and
the rule still passed. The Makefile now sets PDK and fails on "IS MISSING".

## Read SNM deck mixed two cells

The first SNM deck forced Q on one instance and QB on another. Right at nominal, it would join two
different cells under mismatch. The deck now uses one instance and two sweeps.

## Hold leakage five times the stretch limit

4.19 nA a bit at ff_hot against 850 pA (stretch row): 3.12 nA through the off pull-down and pull-up,
1.07 nA from BL through the off pass gate. Longer gates made it worse in this kit (10.3 nA with all L at
0.18 um). Not fixed; listed in signoff/pending.

## Replica current too high

A 1:10 mirror from the beta multiplier gave 0.221 uA into the replica at tt, because the mirror's drain
sits at VB (0.64 V) and the diode's at 0.26 V. The diode was made 12 fingers and the mirror 1:12 (0.19 uA).

## Slower ECO settling with a larger VB capacitor

With 2 pF from VB to VTAP, VB settled in 702 ns and 892 ns after ECO edges at tt: VB must move 127 mV
while VTAP moves 110 mV (body effect on the replica), and the replica slews the difference on the
coupling capacitor alone. Both decoupling capacitors are 1 pF.

## Matched devices built with m

The beta multiplier's 1:4 pair was written as m=12 and m=48 copies, which share one mismatch draw in
this kit. They are now single devices of 12 and 48 fingers.

## A measure that shadowed a node

In an early deck, `meas tran bl ...` created a vector named bl, and later `v(bl)` read it as a constant.
Decks now write waveforms and the Python post scripts measure them; no deck names a measure after a node.

## Zero-width edges in the rw stimulus

The generator first wrote PWL times as %.4e in seconds, which keeps only five digits. Past 1 us an edge
of 50 ps rounded to the same time at both ends, and ngspice read the pair as a step or out of order. Times
are now written in ns with four decimals, and a test regenerates the file and checks every edge.
