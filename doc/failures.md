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

**Unchained reads 1.4 to 3.4% FS off.** The plain cascode (gain near 25) left the register's output conductance
near 0.3 uS, and the bus moves 55 to 64 mV between the coarse step and a read. The move bench gave 1.74% FS
signal-dependent and 0.42% offset at tt. Fix: a regulated cascode, with a pMOS-input booster on only while the
register is connected. With its pair and load at L=1u the booster's gain was near 13 and the memory drain still
moved 0.6 mV over a 150 mV bus sweep. L=2u brought the output conductance to 25 to 75 nS at every corner in a
single-register bench, most of it from the J source.

**Write loop rang at ss, 1.08 V, 0 C.** With C_M cut to 0.38 pF, the 0.3 um write switch sits near threshold at a
0.5 V bus and forms a second pole with C_M, and the 0.5 um bus nMOS dropped 100 mV at 2 uA. A +FS write after
-FS was 313 nA off after 110 ns in the single-register bench, and a 0.6 um switch still left 34 nA. Fix: 1 um
write-switch halves and a 1.5 um bus nMOS, which left 1.7 nA.

**Coarse residue after a full-scale step.** With 0.2 pF of bus, a +FS to -FS write left 6 to 16 nA after 110 ns
with C_M of 0.38 pF (0.8% FS at fs_hot, where the memory's gm at 2 uA is lowest), and 11.5 nA with 0.34 pF.
Fix: 0.29 pF, which leaves 7.3 nA (0.37% FS) at fs_hot. The hold bench reads 0.41% FS at ff_hot with it.

**Write-switch charge with the wider switch.** The 1 um switch alone would step the gate by about 2 mV. Half-size
dummies in antiphase on the gate side leave 5 to 29 uV with 0.1 ns control edges at every corner. With 1 ns
edges the nMOS channel charge splits unevenly and left -118 uV at ff_hot and -FS.

**Booster reference from a diode.** A weak-inversion diode (W=4u L=1u at J/4) tracks the bus over the corners
and is less sensitive to J than a resistor, but it put the memory drain at 0.15 to 0.28 V. At ss the booster
ran out of headroom (a +FS write 273 nA off), and at ff the memory went into triode (92 nS). Fix: vref from
J/4 through 200 kohm of rppd, which holds the drain at 0.19 V at every corner.

**Chained move worse with the regulated cascode.** The move error rose from 0.15% FS to 0.87% at tt and 1.31% at
fs_hot, as a gain error of about 0.2% for each copy (e(x) grows linearly with x). The booster alone (C_M back at
0.6 pF and the old switches) gave 0.65% at tt. The new C_M and switches without the booster gave 0.26%. An
ideal vref changed nothing, and regulating the fine halves as well brought it to 0.54%. Sense sources on every
bus switch show the fine step leaving 3 to 14 nA unsettled at 240 ns, with the sign of the destination's new
value (2 to 12 nA in the first landing). Not fixed yet: the figure stays within 1.5% FS at every corner, with
little margin at fs_hot.

**J drifts within an instruction.** The same sense sources show every J source moving by 15 to 19 nA (0.4 to
0.5% of J) between 120 and 240 ns, as vbp recovers from the connections at 0 ns, in the first landing too. vcp
at J/4 recovered about 7 mV short at 120 ns after the register connections, and J moves about 1 nA per mV of
vcp. Fix for vcp: J-source drain cascodes of a quarter of the gate area (W=1u L=0.25u). A probe of the move bench
at tt then shows vcp 2.3 to 5.3 mV above its idle value at 120 ns (about 0.75 nA of J per mV, so 1.7 to 4.0 nA
against the 4 nA of the recovery rule) and vcn within 2.5 mV. The instruction after an input write is at the
edge of the rule. vbp is still 0.4 to 1.0 mV low at 120 ns, which is not fixed yet.

## Bias

**Write settling at fs_hot rose to 0.85% FS.** With the regulated cascode the settle bench read 0.85% FS at
fs_hot (0.46% in the first landing), all of it on the rising step. A probe of the run shows vbp still 0.22 mV
short of its settled value at the fine sample of a 250 ns write, after the kick of the connections at 0 ns
(2.6 mV at 5 ns, recovering with about 95 ns). A long write samples the settled vbp, and J with the half's
J/4 moves about 66 nA per mV of vbp, which gives the 16 nA between the two reads. Most of the kick is the J
sources' own channel charge as they leave triode at connection. The booster tails added about a quarter more
on 2 um2 gates. Fix, partial: tails on 0.18 um2 (W=0.3u L=0.6u), which gave 0.79%. Not fixed yet: the kick of
the J sources themselves and the recovery of vbp.

**Move sigma at +FS over its limit.** The first landing gave 0.572% FS at +FS and 0.478% at -FS over 30
samples at tt. With the regulated register cascode the same bench gives 0.300% and 0.217%. The cascode's
threshold mismatch no longer reaches the memory drain, which points to the output conductance as the cause.

**vcn diode at J/4.** A diode of the fine half's geometry (W=0.25u L=1u) at J/4 gives vq within +13 to -30 mV
of the W=1u L=1u memory at J over the corners. W=1u L=4u was 40 to 50 mV low and W=0.5u L=2u about 20 mV low.
Kept W=0.25u L=1u, which is exactly the fine half's memory.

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
