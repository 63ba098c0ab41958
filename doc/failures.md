# Design failures

Each entry is a failure met while designing, with its cause and the fix. Figures are from schematic runs of the
named bench unless stated otherwise.

## Core

**Bus in the transmission-gate dead zone at ss, 1.08 V, 0 C.** The first memory (W=0.7u L=2.8u) put the bus at
0.58 to 0.65 V. There the nMOS half of a transmission gate has 0.45 V of gate drive and the pMOS half 0.58 V,
so both are near threshold and the write and fine steps did not settle (two-step move error 5% FS in a scratch
bench). Fix: a lower-Vgs memory (W=1u L=1u), which keeps the bus under 0.55 V at that corner.

**Output conductance set the move error.** The bus moves 50 to 160 mV between a register's fine sample and its
later read, because each step's bus voltage is some other device's Vgs. With unprotected memories this gave
1.7 to 3.4% FS in the two-step move. Fix: an nMOS cascode on every memory, fine half and multiplier group, biased
from vcn, which brought the typical corner to 0.13% FS.

**Memory pushed to the edge of triode at +FS.** A cascode of the memory's own geometry needs 0.11 V more Vgs at
6 uA than at 2 uA, so the memory drain sat at 0.128 V at +FS and a 2 mV kick on vcn moved the stored current
by tens of nA. The settling bench read 1.08% FS. Fix: a wide, short cascode (W=4u L=0.5u, Vgs moves 50 mV over
the range) and a vcn generator at J with 0.5 pF, so vcn recovers in about 20 ns.

**First write of a register from 0 V slews.** A register that was never written has its gate at 0 V, and 2 uA
into 0.9 pF needs 170 ns to reach its Vgs, so the fine half had to take almost the whole input. Fix: every
program starts with a clear instruction that diode-connects all six registers together with no input.

**Fine half lost its correction when hot.** With 50 fF, switch leakage at ff and 70 C moved a held half's gate
by 1.2 mV in 500 ns (15 nA). Fix: 150 fF.

**Gate-switched J sources pump charge into vbp.** Found by analysis before simulation. A W=4u L=2u source whose
gate is pulled to VDD when off and returned to vbp when on carries about 50 fC from VDD into vbp every
connection, which shifts J with the program. Fix: the sources keep their gates on vbp and are switched at the
drain.

**Multiplier held gate disturbed at the end of the write.** The gate switch and the write group's sources were
switched by the same signal, so the units' drains collapsed while the switch was still opening. Fix: the
sources and the group's connection stay on for about 2 ns after the gate switch opens (three kit delay cells).

**Absolute reads of +FS were 2 to 4% low.** The single-stage readout at J has an input resistance near 45 kohm,
so a +FS read pulled the bus 90 mV under the level of the fine sample. The J source's output conductance and a
cascode pushed toward triode turned that into 50 nA. Fix: the readout runs at 4J with four times the devices
(input resistance near 12 kohm), and the J source's drain switch is now a cascode biased from vcp.

**Unchained reads of +FS 3 to 5% low.** The coarse error at +FS came from the 1 um write switch's charge and
from the J source seeing the bus move between the coarse and the fine step. Fix: a 0.3 um transmission gate of
balanced halves and the pMOS cascode above. The write settling at ss, 1.08 V, 0 C stays under 0.5% FS.

**Multiplier errors of 20 to 60% with a 30 to 45 nA offset at every factor.** Each multiplier instruction
switched the drains of 76 um2 of pMOS units and the dump source between VDD and the bus, which kicked vbp by
25 mV. Every J source was still 17 nA high at 238 ns, and the register written from the bus kept that error,
whatever the factor. Fix: the units and the dump source stay on between instructions, and an idle group sits on
the dump.

**Multiplier read group 2 to 4% low.** Each group had a single cascode of another width, so the read group's
units ran at another drain voltage than the write group's, 0.12 V from triode. Fix: one cascode per unit.

**Multiplier write rings at ss, 1.08 V.** With L=2u units the write bus rises until both halves of the 0.3 um
gate switch sit near threshold, and the write loop is underdamped (64% at ss_cold). Fix, not yet in this
revision: L=1.6u units and a 1 um gate switch with dummies on the gate, which reached 2.1 to 2.4% at tt and
ss_cold in a separate bench run.

## Bias

**J sources gave 3.5 uA instead of 4 uA.** A W=4u single-finger source against a W=1u diode runs at a different
current density, by the narrow-width effect. Fix: four 1 um fingers, the diode's own finger.

**Comparator copy 3 to 4% away from Iref.** The vbn-to-vbp chain used a quarter-width nMOS and a quarter-width
pMOS diode, whose ratios came out at 1.15 to 1.21 and 3.4. Fix: the vbp branch carries J through twins of the
vbn diode and of the J source, so every ratio is one to one.

**The search trimmed the copy, not J.** With L=1u, the vbp branch's nMOS saw 0.25 V more drain voltage than the
vbn diode and ran 2 to 5% above it, and the trim bench judged the DAC current, which the comparator never
sees (2.85% at tt). Fix: L=4u for both, and the trim is judged on J as a J source of the register geometry
delivers it at the bus voltage (0.11% at tt).

**The half step pushed the search down.** Sourcing the half step into the comparator node made each trial test
the copy plus half a step, so the search kept the largest code with J + h under the bench current and ended
up to three half steps low. Fix: the half step is sunk from the node, so each trial tests J - h and the search
rounds.

**Half step 30% large.** The nMOS mirror that sinks it sees about 0.15 V more drain voltage than its diode.
Fix: 0.4u against 0.5u.

**DAC current settled slowly after a code change.** Switching the units kicked vpref, and J was still 0.23% low
1 us later at sf, 0 C. Fix: 0.5 pF on vpref.

**Reference followed the supply by 8%.** The weak-inversion pair had 10% more current per 0.2 V of drain
voltage (drain-induced barrier lowering). Fix: diode cascodes on the pair, leaving 1.4% over 1.08 to 1.32 V.

**Start-up latch stuck on, drawing 20 uA.** The latch's pull-down (L=10u) was stronger than the one-unit sense
copy. Fix: a two-unit copy and L=20u.

**Reference drift 2.6% over 0 to 70 C.** With the pair deep in weak inversion, delta Vgs rose faster than PTAT
and the rsil slope did not cancel it. Fix: a moderate density (W/L of 2), leaving 0.16 to 0.43%.

## Benches

**The bench input stole 42 nA.** The input current source had 10 Mohm across it, which draws the bus voltage
over 10 Mohm from every write and probe, 2% FS. Fix: 1 Gohm, a cascoded current source's impedance.

**No operating point at ss, 0 C.** Held gates have no DC path but switch leakage, and gmin and source stepping
both failed. Fix: rshunt of 10 Tohm on every node (40 fA at the memory Vgs).

**Icarus cannot be restarted within one ngspice run.** After alterparam and reset, d_cosim reports that the
simulation has already run and the logic has no ports. Fix: the trim bench runs its three searches in one
transient with stop, alter and resume.

**ngspice lower-cases the path given to d_cosim.** A path with capitals is not found and the logic outputs
zeros without an error. Fix: the path is given through $ROOT, which the sign-off links into each run folder.

## Readout

**Rf 1.1% low.** Segments sized from the symbol's formula gave 148.3 kohm, because the r3_cmc model is
voltage-dependent. Fix: l=49u.

**The loop could not be broken at a port.** Rf and the input gate meet inside the cell. Fix: the cell is split
into a stage and a feedback subcell, and the loop bench joins them with the probe between.

## Layout

Figures in this section are from the extracted layout unless stated otherwise, each from the bench of the
block's own configuration (signoff/ape_mult.toml, signoff/ape_regbank.toml).

**Multiplier group nodes shorted to the array's tracks.** The first multiplier layout joined each steering row's
group node to its strap with a Metal2 track, which crossed the array's own Metal2 tracks on their way to the
neighbouring straps. LVS found nh shorted to nq and ne to vss. Fix: these links run in Metal4.

**Dummy units left with a floating drain.** In the dummy tiles the source drop started under the unit's
source pad, so the pad and the cascode drain joined to it floated, and LVS kept 21 dummies that it would
otherwise drop. Fix: the drop starts on the pad.

**Taps against device strips.** The ntap1 cells at the ends of the pMOS rows came within 0.18 um of a unit's
strip (M1.b), and the first taps of the null register and the bias branches put their vias 0.16 um from a
device's via (V1.b), and one, moved out of its unit, broke NBL.b. Fix: the taps sit 1 um into each unit, clear
of the strips that reach the supply tracks.

**Far end of the 120 um resistor on a register's control strap.** RP's vdd end rose into register 2's c strap
and shorted c2 to vdd. Fix: the script moves the resistor so that its far end lies in a column of a register
that holds no Metal3.

**Multiplier 1/8 misses at ss_cold.** The 1/8 read of a 25% FS write was 19.3% off at ss_cold on the first
layout (mult_eighth, and 45.6% on the schematic), against 1.16% at tt and 0.85% at ff_hot. With the gate row
shielded it is 36.7% at ss_cold, 0.50% at tt and 0.73% at ff_hot. The cause is the write's ringing at ss,
1.08 V, which the element's multiplier rows show too. Not fixed yet: it needs the schematic's L=1.6u units and
1 um gate switch.

**Bus load slows the fine step.** On the schematic at tt, a single write and read of one register with a fine
half (regbank_write) was 1.66% FS off at +FS and 2.48% at -FS with 0.3 pF on the bus outside the bank, and
0.07% and 0.75% with 0.1 pF, because the half's gm of about 10 uS settles the bus too slowly in the fine step.
The bench now takes 0.1 pF, which stands for the multiplier's bus (23 fF of extracted wiring) and the input
and readout switches. The first bank layout had 107 fF of bus wiring against the 60 fF of the schematic's
estimate, and gave 1.62%, 2.29% and 1.29% FS at -FS at tt, ss_cold and ff_hot (the +FS figure met the 0.5% FS
row at 0.35% at most). Running the bus and vcp along the bank once each, with short pieces in the other
channel, brought the bus wiring to 82 fF.

**Held gates coupled to their neighbours and to the write control.** The first bank layout put 0.66 fF between
the gates of neighbouring registers, through the edges of their MIM top plates, so a write to one register
moved the gate held beside it by about 0.2 mV (10 nA). It also ran the write switch's control 0.5 um beside the
g strap for 6 um, which gave 0.10 fF from w to g against 0.006 fF from wb. Fix: a vss strip of TopMetal1
between neighbouring top plates (0.10 fF left) and the g strap moved over the memory. The extraction still
finds 0.09 fF from w to g and 0.10 fF from a half's s to its g, beside the nMOS switch's gate, against under
0.01 fF from the pMOS half, so the sample switch's charge is not balanced on the extracted half (about 0.8 mV
on 160 fF, or 8 nA). Fixed in the bank's second layout, see below.

**Multiplier gate coupled to the write group's node.** The first multiplier layout put the write group's track
(nw) nearest the units, 1.75 um from gm's row, and the extraction found 1.7 fF from nw to gm over the four rows
(1.3 fF more to vcn). nw swings between the bus and the dump when the write group leaves the bus, right after
the gate switch opens. Fix: a vss track between the units and the cascodes, and the quiet cascode-source
tracks nearest the units, which leave under 0.1 fF from any group node to gm. The 1.25 fF to vcn, from the
cascode gates beside the units' gates, remains.

**Second bank layout: g strap beside the bus and m straps.** The first layout of the schematic with the booster
put the register's g strap 0.4 um from the bus strap and 1.3 um from the m strap, over the 20 um that the g strap
runs from under the unit to the pMOS channel. The extraction gave 2.04 fF from the bus to g and 0.49 fF from m to
g. With 2 fF on 0.29 pF, the held gate follows the bus by 0.7% of its swing, 0.3 mV for the 45 mV that the bus
rises in the fine step (regbank_write at tt). Fix: a vss strap on each side of the g strap, which leaves 0.91 fF
from the bus (mostly the write switches' own strips and the crossings of the bus tracks) and 0.20 fF from m.

**Second bank layout: write controls unbalanced on the held gate.** The nMOS gate contacts rise about 4 um past
the short devices to their tracks, and the contact beside the memory's own coupled to g. With the write dummy
there, wb gave 0.126 fF and w 0.046 fF, so opening the write switch lifted g by 0.33 mV at tt (0.07 fF times
1.2 V on 0.29 pF), where the schematic's dummies leave 35 uV. Swapping the dummy and the switch only moved the
excess to w (0.122 fF against 0.039 fF). Fix: the drain switch's gate driver and the bus switch stand between
the write devices and the memory. w and wb now give 0.032 and 0.043 fF, and c, which takes the place beside the
memory, 0.077 fF, whose charge cancels between the fall after a write and the rise before a read.

**Half's sample control on its gate.** The same rising contact put 0.105 fF from s to the half's g against
0.006 fF from sb, and the half's gate stepped 1.07 mV down when its sample switch opened at -FS on the first
extraction, against 0.50 mV on the schematic (regbank_write at tt). Fix: the reset switch stands beside the
half's memory, because it opens before the fine step samples. s now gives 0.011 fF and r 0.105 fF.

**Register bank row misses on the extracted booster layout.** regbank_write reads 1.39%, 1.25% and 1.64% FS at
tt, ss_cold and ff_hot on the second layout (+FS alone 0.15%, 0.13% and 0.49%), and 0.72%, 0.29% and 1.08% on
the schematic, which has no bus wiring now that CW is gone. The first extraction of the new schematic gave 1.52%,
1.40% and 1.70%. The worst read is always at -FS. There the fine step starts with the bus at the register's Vgs
at 2 uA, about 50 mV under the half's, and the half's gate settles with a time constant of about 29 ns on the
schematic and 37 ns on an extraction with 77 fF of bus wiring (now 73 fF), where the fine residue's budget
allows 25 ns. The half samples 0.8 mV (schematic) and 1.9 mV (extracted) short of its final gate voltage at tt.
Not fixed yet: it needs a faster fine step in the schematic (more current in the half, or a longer fine step),
and the layout can take little more off the bus.

