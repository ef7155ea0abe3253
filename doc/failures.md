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

## Hold leakage out of reach

At ff_hot the bitcell holds 4.19 nA a bit against the 850 pA stretch row: 1.55 nA through the off
pull-down, 1.45 nA through the off pull-up, 1.07 nA from BL through the off pass gate and 0.12 nA of gate
current. No 6T cell of sg13_lv devices reaches the row. At ff, 105 C and 1.32 V the NMOS off current
rises with gate length (1.1 nA at 0.15/0.13 um, 10.5 nA at 0.15/0.5 um) because the threshold falls from
330 mV to 118 mV, and its least value over the legal sizes is 874 pA at 0.20/0.13 um, so the off pull-down
and the off pass gate alone hold at least 1.75 nA. NMOS gates long enough to leak less (over 40 um) keep an
on/off ratio of only about 800, and the 112 off pass gates of a line would swamp the cell current. Four
attempts were run with the leak bench at ff_hot and the SNM bench at 1.08 V, on scratch copies of the cell:

- every length 0.18 um: 10.3 nA
- every device 0.15 um wide, pull-up L 0.5 um: 2.50 nA, read SNM 84 mV (under the 130 mV row)
- pass gate 0.20/0.13 um, pull-down 0.30/0.13 um: 3.46 nA, 181 mV
- the same with a 0.30/0.39 um pull-up: 2.47 nA, 150 mV (rw 32 of 32 at tt and sf_cold)

None meets the row, so the cell is kept as it is and the row stays printed as unmet. The best 6T figure is
2.47 nA.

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

## Start-up released at a tiny current

The first start-up mirrored PB's current into a node held down by a weak long keeper (0.15/8 um)
gated by the start-up node itself. During a 10 ns supply ramp PB lagged VDDB, so the mirror lifted that
node before the core conducted, the injector never acted, and the keeper then turned itself off. At
ss_cold the core grew from about 1 nA over 10 us. The start-up node is now set by a pull-up and a
pull-down that both sense NB, with no latch, so the injector runs until the core carries 18 to 52 % of
its working current at every corner.

## VB dragged up after a fast start

With the core up within 30 ns, VTAP kept charging through the divider for about 300 ns and the 1 pF from
VB to VTAP carried VB up with it. The replica's 0.07 to 0.4 uA sink alone needed 2.1 to 4.6 us to bring
VB back. A comparator (half the replica against a 10 to 41 nA sink from NB) now drives a long pull-down
on VB whenever VB sits 45 to 95 mV or more above its level.

## Comparator output stuck mid-rail

In the first VB comparator, a 2 um PMOS against a 0.15/4 um sink, both devices stayed saturated at
nearly equal current. Its output sat at 0.57 V at tt, the inverter after it was half on and VB read 2 mV
low. The PMOS became 4 um and the sink 0.15/16 um, a ratio of about 5, and the inverter runs from VTAP.

## VB pull-down leaked at the fast corner

A 0.15/2 um pull-down leaked 7.6 nA at ff_hot with its gate at 0 V (narrow devices leak at the edge) and
lowered VB by 0.9 mV. At 0.5/8 um it leaks 3.1 nA with similar drive.

## Kit generator's vias on narrow devices

With the Magic generator's own vias, 0.3 um and 0.5 um devices broke the Metal1, Metal2 and Via1 spacing
rules, and their unused gate pads fell under the minimum Metal1 area. The layout script now draws every
via itself, places gate contacts 0.24 um off the diffusion and widens narrow contacts outwards. Devices
under 0.5 um wide keep gate contacts on both sides, because a one-sided contact broke M1.b.

## Gate bar on a single long finger

On the 0.15/8 um device the generator's joined gate bar came within 0.16 um of the diffusion contacts
(Metal1 spacing 0.18 um). The gate bar is joined only for two or more fingers.

## Multiplier columns swapped into a shared channel

Swapping the 1:4 pair's columns in alternate rows put two nets on one track of the channel that rows 2
and 3 share, which shorted NB to VSS (LVS). The columns now swap only between rows 2 and 3.

## Unequal sense-node coupling

The first extracted latch had a 3.8 mV systematic offset at tt with no mismatch. Balancing TOP and TAIL
alone exposed the SAE and SAEB imbalance and gave 16.4 mV. SAE and SAEB were shielded, TOP and TAIL put
between SN and SNB in opposite orders in the two drain channels, the track lengths mirrored, and later
the gates contacted only on their track's side and the SAE inverter split beside the header and tail.
The systematic offset is now 0.17 mV.

## Sense nodes carried six times their wire estimate

The schematic took 3 fF of wiring on each sense node; the first drawn latch put 20 fF there, and the
ECO energy at tt rose from 0.467 pJ to 0.535 pJ on the extracted core. The couplings that cost most
were cut (SAE to SAEB, SN to NQ, SN to SNB), which brought SN to 16.6 fF and the energy to 0.524 pJ.

## Sense nodes not cleared in a 2 ns CLK low

At ss_hot in ECO the first read after a 2 ns CLK low gave the wrong value (extracted core). SNB, left at
VDD by the previous read, was still at 171 mV when CLK rose, because RST rose 475 ps after SAE fell and
the 0.5 um reset devices cleared about 60 fF (Cs, latch and wiring) with a 0.4 ns time constant. The 40 mV
left between SN and SNB outweighed ECO's signal. The reset devices became 1 um and the RST pull-up
0.5 um; RST now rises 277 ps after SAE at ss_hot and the read is right.

## Read window too short at ss_cold

In the 40-sample mismatch read at ss_cold one sample misread in FAST (extracted core). The read window
was so short that the wordline peaked at 0.91 V as a triangle, and the sense nodes split by only 23 mV
against a mismatch spread of about 10 mV between samples. The window stage's pull-down went from
L 0.2 um to 0.8 um. The wordline now peaks at 1.01 V, the split at ss_cold is about 47 mV and all 40 samples
read right. The window costs about 25 fJ a read on the bitlines at tt, so ECO now spends as much as FAST.

## Start-up left on with fast devices, cold, at the highest supply

At ff, -40 C and 1.32 V (a crossing, extracted core) the start-up node stayed at 0.52 V in every start,
and vbstart gave no start-up time. On the schematic's operating point there the injector kept 98 nA
flowing into NB, and the weak pull-up M6, its gate at NB, carried 323 nA against 55 nA at ss_cold, because its source-gate voltage grows with
the supply, and M7 at a sixth of M1 could sink no more than about 280 nA. A third of M1 still left
0.18 V on the node with slow passives at that crossing. M7 became half of M1 (six fingers), and the
start-up node sits under 35 mV at each of the 13 corners and crossings whose operating point was run
(schematic). The case is kept as the row vb_startup_ff_cold.

## Model's window from the wordline's 50 % points

The first model took the cell's charge as its current at full wordline times the wordline's 50 % window:
260 mV on the line at tt, where the sense runs that follow the wordline's shape give 138 mV. The
wordline spends much of its window below the voltage at which the cell conducts fully. The model now
weighs the window by the cell's current against the wordline voltage (its own bench ramps the wordline),
up to XFER's fall.

## Cell bench found the cell's metastable point

The model's cell bench first took the read current from an operating point, which converged to the
cell's metastable point (both nodes at 0.58 V, 2.7 uA) in spite of a nodeset. The current is now read
from a transient that starts from the stored 0.

## Latch tail slip moved access too little for a fault

A latch tail drawn at 1.3 um instead of 0.13 um added only 0.21 ns to FAST access at ss_hot on the
schematic (2.94 ns) and failed no row, because the latch takes about 0.56 ns of the 2.7 ns and the
sense-enable chain the rest. The header at 1.3 um added 1.08 ns, but neither device has room to grow in
the drawn core. The circuit fault that moves a model figure is a pass gate of the cell entered at 1.3 um.


## Noise bench latched at one record point

At ff, 1.0 V and 27 C, a point of the model's record outside the specification's supply range, the
noise bench's operating point came out latched (SN - SNB = -1.0 V) instead of at the latch's metastable
point, so the bench refused the point and the record keeps it as failed. The bench relies on the core's
symmetry for the operating point; it is not fixed.

## Column netlist kept a stale bitcell

The fault pass_gate_long changes the bitcell's schematic, and the copy that the sign-off command rebuilt
kept the old cell inside the column's netlist: xschem writes the bitcell's subcircuit into the column's
netlist, but that netlist's rule did not depend on the bitcell's schematic. The sign-off netlist then held
two different bitcells, and the model's Pelgrom figure took the old pass gate (4.10 % of cell-current
spread in place of 1.33 %). Every netlist now follows every leaf schematic, and the model's netlist reader
refuses two different copies of one subcircuit.


## Latch decided the wrong way in the rw bench

Once the latch was cut from Cs, the rw bench at tt read every 1 in ECO as 0 (24 of 32), while the read
bench and the same excerpt run at reltol 1e-4 read them right. The latch now regenerates on about 15 fF
a side, and both of its nodes rise by some 0.3 V within a few picoseconds when the header turns on. At
the default charge tolerance (10 fC) the step control takes no account of such small nodes, so the run
stepped 123 ps across SAE's edge and Newton settled the latch in the other state. The rw bench now sets
chgtol=1e-15, which gave the right value and the SAE-to-output delay of the reltol 1e-4 run within 1 ps,
at 1.5 times the time points.

## Precharge released late after the restore tap was added

The restore tap's PMOS was first entered beside the CKB PMOS of the precharge nand instead of in series
with it, so both hung from a node with no path to VDD, and PCHB rose only once WLENB fell: 0.52 ns after
CLK at tt instead of 0.32 ns, 50 ps before the wordline's 50 % point. The offset bench showed it, because
its charge pulse then landed while the lines were still held. The PMOS now takes VDD on its source and
feeds the CKB PMOS, and PCHB rises 0.34 ns after CLK at tt (schematic, read bench's first reads).

## Drawn latch with a 7 fC offset

The first drawing of the cut latch kept the pairs' a b b a row between the two halves of the header and
the tail. With the latch on its own small nodes, the strobe gates' coupling reached only the outer pair
devices, and the extracted core flipped at +7.35 fC of bitline charge against -0.01 fC for the schematic
(offset bench without mismatch, tt). The latch rows are now H a b H b a H, the header and the tail in
three pieces, so that every pair device has a strobe gate beside it; the extracted core flips within
0.05 fC of the schematic at all five corners.

## Sense core over its 100 fJ budget

Cutting the latch from Cs brought the core's share of a read at tt to 80 fJ on the schematic, but the
drawn core takes 124 fJ FAST and 127 fJ ECO (read bench, `signoff sim signoff/mimsa.toml read --corner
tt`; 145 and 153 fJ before the cut), against the core's energy budget of 100 fJ. The latch's own nodes LN and LNB carry 15 fF of
wire a side in the drawing, because each runs through four channels (output nand gates, pair drains, pair
gates) and two risers, and with the 4 um pairs' gates and drains they hold some 38 fF a side, more than Cs.
Three attempts: the first is the drawn core, the other two are schematics that carry the drawing's wire on
LN and LNB (15 fF a side, `cparasitic`), measured with the read bench's first four reads of each mode at
tt (reltol 3e-3, chgtol 1e-16, trtol 2.8) beside the drawn design's own schematic as a reference:

| attempt | core, FAST / ECO | source |
|---|---|---|
| latch cut from Cs, 4 um pairs and 4 um header (as drawn) | 123.7 / 127.0 fJ | extracted core, whole read bench |
| reference: the drawn design's schematic with the same wire | 101.7 / 105.0 fJ | schematic, 15 fF a side |
| pairs at 2 um | 88.8 / 92.1 fJ | schematic, 15 fF a side |
| pairs and header at 2 um | 82.1 / 85.1 fJ | schematic, 15 fF a side |

The schematic with the drawing's LN wire sits 22 fJ under the extracted core, so the smaller pairs and
header would land near 104 fJ drawn, and the budget needs LN under about 10 fF of wire as well. Halving the
pairs also raises their threshold mismatch by 1.4 times, which the offset row (10 mV) and the mismatch
read at ss_cold would have to absorb. The figure stands in signoff/pending; the next step is a latch row
with LN and LNB in one channel each and 2 um pairs, drawn and run against offset_sigma and mc_read.
