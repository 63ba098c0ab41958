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
gate switch sit near threshold, and the write loop is underdamped (64% at ss_cold; 3.0, 2.7 and 2.0% at tt
in a rerun of that design). Fix: a 1 um gate switch with half-size dummies and 0.4 pF, so (C_M + bus)/gm stays
near 25 ns and the loop is damped. The multiply bench at ss_cold then read 0.92, 0.95 and
2.74% (attempt 1, which read 2.15, 2.78 and 2.50% at tt and 3.8, 4.1 and 6.7% at ff_hot on a shortened
program).

**Multiplier gate drifts before its later reads.** Reading 1/2, 1/4 and 1/8 from one write left the 1/8 read
3 us after the write, and the gate moved up to 0.38 mV at ff_hot in that time. Fix: every factor gets a fresh
`mul` just before its `mread`, so no read is more than 500 ns from its write.

**Standing multiplier current.** The 15 units and the 2J dump drew 15.5 uA between instructions. Fix: the men
enable cuts every unit and dump source at its drain outside a multiply sequence. The units' gates moved to their
own vbm, made by a branch from vbp that stays on, so the enable edges never reach the registers' J.

**Multiplier units kicked the registers' vcn when disabled.** With the unit cascodes on vcn (120 um2 of gate), the
units turning off at the end of a sequence pulled vcn 10 mV low for more than 240 ns, and the next register read
was 23 nA off: the first-multiply-after-idle case read 37% at tt and 49% at ff_hot (attempt 1). Fix: the
multiplier cascodes take their own vcm from the multiplier's bias branch, which brought that case to 11% at tt
(attempt 2, where the dummy change below added its own offset).

**Gate switch dummy timed after the switch.** Driving the nMOS dummy from a signal one gate later than the
switch, and dropping the pMOS dummy, overcompensated. The held gate stepped up 1.4 mV when the switch opened,
giving a 6.5 nA offset at 1/8 and 9 to 10% at tt (attempt 2). Fix: the dummies went back to the opposite phases
of the switch, where the gate step was under 0.05 mV at tt.

**Multiplier gain error from the source register's output conductance.** The multiplier write has no fine step,
so the bus sits at the write group's own Vgs, which moves 45 mV at +FS (tt) and 70 mV at ff_hot away from the
readout's bus. A register holding +FS delivers about 1 uS times that difference, so M is about 2% small at tt
and 4% at ff_hot (attempt 1; a run with the multiplier written from the bench input instead of a register showed
the register's own read of +FS to be 11% off against the input, the same mechanism). Not fixed yet: it needs the
register output conductance of 0.1 uS that Coarse accuracy in the architecture asks for, or a write bus held
at the read bus.

**Multiplier unit bias moved between write and read.** vbp kicks at each instruction reach vbm through the bias
branch, and vbm recovers in about 150 ns, so it stood 0.1 to 0.2 mV apart at the write's end and at the read,
about 1 nA at 1/8 through one unit's gm (attempts 1 and 2). A 0.2 V source resistor on every pMOS unit and on the
vbm diodes (attempt 3) cut the unit's sensitivity fourfold but slowed vbm by the same factor, so the first write
after the enable missed by 16% at tt and 8% at ff_hot. Taken out again. The vbm diodes now carry J/4 (two units),
which halves vbm's recovery time. Not fully fixed: vbm still moves by about 0.1 mV within an instruction.

**Dump starved at -FS.** With the dump cut to 3 uA, the 14 idle units of a 1/8 read could dump up to 1.75 FS,
more than the dump source, and the -2u input missed by 21% at tt (attempt 4). Fix: the dump keeps its 2J source
and 2J diode.

**First write of a new value short by 2 to 5%.** With the fresh `mul` before each factor, the 1/2 read follows
the first write of a new input and the 1/4 and 1/8 reads follow a repeat write of the same input. At tt the 1/2
figure was 3.7% against 2.1% and 1.6% (ss_cold 5.1% against 1.1% and 3.9%), so the 230 ns write leaves a few
per mille of its step. Raising men two instructions ahead did not help (4.6% at tt, 5.4% at ss_cold), which
rules out the enable. A multiplier write of two clocks (`mul ... len=1000n`, 470 ns) made it worse (6.1, 5.2
and 3.8% at tt, 5.5, 3.8 and 1.2% at ss_cold), so the write's own settling is not the cause. Doubling the
units' current to halve the write bus swing (attempt 8) halved the probe's error at 1/8 at ff_hot (6.0 to 3.1%)
but not the rows, so it was not kept. Not fixed yet: the
likeliest cause is the source register, whose delivered current keeps moving with the write bus after a large
step (see the gain error above).

Attempts at the three multiplier rows, from the multiply bench (errors at 1/2, 1/4 and 1/8 in %, offset
included). A shortened program keeps the idle case and the inputs 25% and +-100% FS and zero.

| Attempt | Change | Corner and program | Figures |
|---|---|---|---|
| 0 | Design before this work | tt, full | 3.02, 2.75, 1.99 |
| 1 | 1 um gate switch, 0.4 pF, men with preset, fresh `mul` per factor | tt, ss_cold full; ff_hot short | 2.15, 2.78, 2.50; 0.92, 0.95, 2.74; 3.83, 4.05, 6.72 |
| 2 | Own vcm and vbm at J/4, dummy one gate late | tt, ff_hot short | 9.07, 8.73, 9.84; 9.86, 5.98, 3.63 |
| 3 | Dummies back, degenerated pMOS units | tt, ff_hot short | 15.8, 7.18, 2.41; 8.15, 4.05, 5.57 |
| 4 | No degeneration, 3 uA dump | tt, ff_hot short | 18.1, 21.8, 20.6; 10.0, 6.95, 6.73 |
| 5 | 2J dump (the design as it stands) | tt, ss_cold, ff_hot, sf_cold, fs_hot, full | 3.73, 2.07, 1.63; 5.05, 1.14, 3.90; 8.28, 7.73, 10.9; 4.26, 1.04, 4.21; 7.45, 6.54, 9.30 |
| 6 | men two instructions ahead | tt, ss_cold full | 4.65, 2.06, 1.61; 5.41, 1.24, 4.12 |
| 7 | Two-clock multiplier write | tt, ss_cold full | 6.09, 5.17, 3.85; 5.52, 3.85, 1.18 |
| 8 | Units at J/4 (twice the write gm, half the write bus swing), 0.8 pF | ff_hot full | 9.64, 6.84, 11.1 (probe 12.0, 4.43, 3.08) |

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
