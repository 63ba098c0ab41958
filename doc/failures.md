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
step (see the gain error above). The multiplier's budget later put it on vbm, which vcm's kicks moved between the write's end
and the read (Multiplier budget).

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
| 9 | Gate leakage fed back into the held gate (a diagnostic, not a design) | ff_hot, fs_hot full | 13.3, 22.2, 44.0 (probe 7.62, 6.67, 7.15); 8.98, 14.8, 29.7 (probe 6.43, 4.94, 5.01) |
| 10 | Dummies on the fine half's sample switch, register write dummy 0.16 um long, probes at +-1.5 uA | tt, ss_cold, ff_hot, sf_cold, fs_hot full | 4.36, 2.59, 3.02; 5.44, 0.55, 2.67; 4.22, 3.79, 3.44; 4.17, 0.69, 1.75; 3.15, 3.23, 6.56 |

**The held multiplier gate's droop is not the hot-corner error.** At ff_hot the multiplier alone read 7.8, 6.8
and 7.3% at 1/2, 1/4 and 1/8 (mprobe). With every device on the held gate wired through its own 0 V source, the
gate node's current over the 1.4 us from the write to the probe was +45 pA of tunnelling out of the 15 units
(3.0 pA each), less 17.2 pA into the nMOS dummy, 4.5 pA into the gate switch's pMOS, 2.1 pA into the preset and
0.8 pA into the pMOS dummy, so +20.9 pA net (+24.5 pA at fs_hot), and the gate fell about 0.1 mV. Feeding that
current back into the gate (attempt 9) held it within 3 uV but moved the probe figures only to 7.62, 6.67 and
7.15% at ff_hot (6.43, 4.94, 5.01% at fs_hot against 6.60, 5.12, 5.20%), so a unit's gm at the probe is about
2 uS, not 14 uS, and no leakage fix can reach the row. Two causes remain. Every probe figure took its worst case
at the -1.5 uA input, whose A read lay between the -1 uA and -2 uA calibration probes where the readout
compresses (0.101 V/uA against 0.118 V/uA near zero at ff_hot), so the straight-line calibration overstated A by
34 nA at ff_hot and 13 nA at tt. Fix: probes at +-1.5 uA in the multiply and random programs. The other cause,
not fixed, is that negative inputs read about 4% short at every factor at ff_hot (2% at fs_hot), which fits the
source register's output conductance against the write bus, 14 to 20 mV from the read bus. The half group also
reads about 1.3% further off than the others at tt and ff_hot, cause not found.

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

**The search trimmed J at the comparator's drain voltage.** The comparator's copy of J had its drain on the
comparator node, at the inverter's trip point (0.40 to 0.55 V over the corners), while every register's J
source works with 0.19 to 0.25 V across it behind its drain cascode on vcp. The trim bench did not see it,
because its J replica held its drain at 0.4 V, near the copy's condition and far from a register's. Read behind a
copy of the register's drain cascode on vcp, J after the search was 2.19 to 7.01% low over the five corners
(`signoff sim` runs of trim, schematic with the extracted bank idle). A scratch DC bench of the reference, DAC,
comparator and the extracted bank, with r0 written at zero input, split it at the codes that the search had
found (26, 4, 15 and 16 at ss_cold, ff_hot, sf_cold and fs_hot) and at code 16 at tt, the one nearest 4 uA:

| Term, share of the register's J | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| Copy at the trip point against r0's own J source | +3.93% | +3.00% | +6.62% | +3.62% | +6.16% |
| Replica behind the cascode on vcp against r0's own J source | +0.01% | +0.04% | -0.07% | +0.03% | -0.05% |
| Copy behind the cascode on vcp against r0's own J source | -0.07% | -0.00% | -0.27% | -0.03% | -0.08% |
| Half step, the reach of the rounding, share of 4 uA | 0.96% | 0.72% | 1.29% | 0.90% | 0.98% |

The drain voltage was the largest line at every corner. Fix: the copy sits behind a copy of the register's
drain cascode (W=1u L=0.25u) with its gate on the bank's vcp, which the bank now exports. The trim bench then
gives -0.55 to +0.73% over the corners and -1.15 to +1.21% at the crossings, and the comparator's threshold
lies 0.16 to 0.36% under the registers' J at code 16 (trim_dac).

The element's benches choose their code from the same reading, so the registers now run at J within 0.73% of
4 uA where they ran 2 to 7% low. In the clean-clone run of 86288d1 the rows that were open read higher: the
multiplier 5.62, 6.24 and 8.26% worst at 1/2, 1/4 and 1/8 (5.05, 5.35 and 6.71% in the run of be89ce9), write
settling 0.88% FS at ss_cold (0.73%) and the unchained move 1.51% FS (1.43%, at a looser tolerance). The chained
move at ss_cold rose to 1.38% FS at the sign-off's tolerance (Benches, the move bench's tolerance).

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

**The rounding bench read the half step in the compare clock.** trim_rounding took the half step, from which it
places the bench current 0.15 step under codes 8 and 24, from the MSB trial's compare clock. There the comparator
node runs towards a rail, and where the copy is short of the bench current the half unit's drain goes below
ground and it conducts backwards. At ss_cold it read +0.71 uA for a half step of -28 nA, so the search was set
to codes 4 and 5 instead of 8, on the old comparator as on the new. Fix: the half step is read in the
auto-zero clock, where the inverter holds the node at its trip point. The search then keeps code 8 at every
corner, and takes code 25 for the case under code 24 at four corners, because the comparator's own threshold
error (0.16 to 0.36% of J under it, trim_dac) is as large as the 0.15 step that the case leaves.

**The move bench's tolerance cost 0.15% FS at ss_cold.** The move bench ran at reltol 3e-4 for its CPU time.
Once the search set J to 4 uA as the registers get it (it had left J 2 to 7% low), the chained move read 1.502%
FS at ss_cold in the clean-clone run of 3ea3c89, over its 1.5%. The same bench at ss_cold read 1.502, 1.385 and
1.350% FS at reltol 3e-4, 1e-4 and 5e-5 (`signoff sim` runs, extracted), so most of the rise was the
integrator's error, which grows the figure. Fix: the move bench runs at the sign-off's 1e-4. The move at ss_cold
still follows J steeply: with the code forced to 25 (J 3.855 uA) it read 1.245% FS at 3e-4, against 1.502% at
code 27 (J 3.983 uA).

**Icarus cannot be restarted within one ngspice run.** After alterparam and reset, d_cosim reports that the
simulation has already run and the logic has no ports. Fix: the trim bench runs its three searches in one
transient with stop, alter and resume.

**ngspice lower-cases the path given to d_cosim.** A path with capitals is not found and the logic outputs
zeros without an error. Fix: the path is given through $ROOT, which the sign-off links into each run folder.

**Flag change read against the pattern reads.** top.flag_change_pct compared each register read after the
flag-low instructions with its last unchained read, which was the pattern read about 13 us earlier, so the
figure held 13 us of droop: 0.595% FS at ff_hot, 0.23% at tt. Fix: the program reads r0, r4 and r2 right before
the blocked write, the blocked sum and the flag-low read, and the figure now holds what those instructions did
(0.035% FS at tt, run top_new).

**Multiply bench stopped on "timestep too small" at ss_cold.** After the register's dummy changed, the first
multiplier write after idle stopped at 19.01 us with a step of 1.25e-20 s and "trouble with node w0", and it
stopped at the same point of a program shifted by 1 us. Every control input was driven through 1 kohm onto a few
fF of gate, which made it the stiffest node of the circuit. Fix: the program compiler puts 5 fF of controller
wiring on every control input (5 ps with the source), and the same deck then ran through.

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
1.08 V, which the element's multiplier rows show too. The redrawn multiplier, with its 1 um gate switch, reads
13.4% at ss_cold against 10.3% at tt, so the ringing no longer sets the figure (see the next notes).

**Preset wire beside the held gate.** The first layout of the multiplier with the preset ran nw out of the
preset on its own Metal2 wire 0.55 um beside the gm wire of each gate switch row, and the extraction found
1.45 fF from nw to gm. nw swings from the bus to the dump as soon as the write group leaves the bus, after the
gate switch opens. mult_eighth read 10.9% at tt and 14.0% at ss_cold. Fix: the preset sits at the far end of
the gm wire and nw leaves it in line with that wire, which left 0.40 fF (10.3% at tt, 13.4% at ss_cold).

**Multiplier 1/8 misses with the enable, preset and own bias.** The new multiplier misses the mult_eighth row
(2%) on the schematic already, at 5.34% at tt, 5.93% at ss_cold and 7.05% at ff_hot, with the read short of
the ideal 62.5 nA. The extracted layout reads 10.3%, 13.4% and 11.7%, 3 to 4 nA lower still. Runs of the
schematic at tt with one change each narrowed the extra down:

| Change to the schematic | tt |
|---|---|
| Devices at pre_layout=0, as extracted | 4.60% |
| The same, and 42 fF more on gm | 4.72% |
| The same, and the extracted wiring on vbm, vcm, pw, nw, pe and ne (48 to 72 fF each) | 6.96% |

So neither the extracted devices nor the gate's own wiring explain it, and the wiring on the bias and group
nodes takes about 1.4 nA of the 3.8 nA. The likeliest path is vbm, whose 72 fF of wiring slows its recovery
from the switching kicks that already move it by about 0.1 mV within an instruction. The rest is not
identified. Not fixed yet.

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

**Two-finger half sources left a strip floating.** The halves' J sources and MHJ went to two fingers (W=2u
L=2u ng=2) with their row entries still naming two strips, so each third strip floated. LVS found 90 pMOS
against 87, three extra bodies on vdd and gates on vbp, and no match for the registers' g nets, which all
matched once the strips were tied. Fix: both outer strips drop to vdd, and the layout script stops
when a device has more strips than nets.

**Well tap against the booster tail's strip.** With the tail shrunk to W=0.3u L=0.6u, the vdd strips of the tail
and of the J source dropped 0.02 and 0.08 um from the Metal1 of a register's second ntap1, and KLayout found 12
M1.b notches (0.18 um), two in each register. Fix: the tap moved from 20 to 22 um into the register, between
the J source's first two strips.

**Register bank row misses with the J/2 halves.** regbank_write reads 0.74%, 0.80% and 1.30% FS at tt, ss_cold
and ff_hot on the extraction of the redrawn bank (worst at -FS, +FS and -FS), and 0.55%, 0.56% and 1.03% on the
schematic. The -FS reads improved from the J/4 halves' 1.39% to 1.64%, but the +FS reads rose from 0.15% to
0.49% to between 0.64% and 1.06%, on the schematic as well, so the schematic's fine step misses before any
wiring. Not fixed yet: the cause of the +FS error is not traced.

**Bus wiring on the held gates.** The extracted bank put 0.94 fF between the bus and each register's g (0.84 fF
on the last) and 1.2 fF on each fine half's, and the bus moves 50 to 100 mV between a write and a read. The write
and sample switches' bus drops ran 0.35 um beside their g drops to the tracks, and g's drops crossed the bus
tracks, three in a register and eight in a half. Fix: the g strips of each switch and its dummy join under the row
and drop once, a register's MWN bus drop steps 1.6 um into the unit gap and its MWP bus strip joins MBP's, and
the half's MSP and MRP are turned so that g's pMOS strips stand together. The extraction now gives 0.57 fF a
register (0.46 fF on the last) and 0.76 fF a half. About 0.11 fF a register switch and 0.05 fF a half switch lie
between the switch's own strips; the rest is spread over the remaining crossings and straps at 0.02 to 0.17 fF
each. On the extracted layout, move at ss_cold read unchained_error_pct 1.25% FS (1.38% before), and program
at ff_hot read worst_pct 3.75% (3.64% before). Not fixed yet: the Metal1 bars that tie g under a dummy's gate
raised s to a half's g from 0.077 to 0.107 fF (sb 0.074 to 0.082), and w and wb to a register's g from 0.032
and 0.047 to 0.046 and 0.062 fF.

## J recovery

**J 0.3 to 0.96% high at every coarse sample.** The recovery bench showed J 0.65% high at 120 ns after a
move at tt, after idle and after busy instructions alike. A J source switched at its drain goes from triode
(off) to saturation (on), and its channel gives up about a third of its gate charge into vbp, 5 to 8 fC for a
register. vbp carried about 3 pF of gates and a 0.5 pF capacitor against the 40 uS of one J diode, a time
constant near 70 ns, which is close to the worst choice for a sample 120 ns later. Fix: the vbp branch runs at
2J through two J diodes and the capacitor is gone, so J is back within 0.044% of its idle value at 120 ns
(recovery bench, tt). The trim rows are unchanged (trim_dac at tt), and the branch costs 4 uA.

## Fine step

**Chained move 0.8 to 1.3% FS with the regulated registers.** With the booster in every register the chained
move read 0.82% FS at tt and 1.26% at fs_hot (move bench, schematic), where the plain cascodes had given 0.15%
at tt. The coarse step now leaves more for the fine step to take, and a fine half at J/4 (about 9 uS) settles
the bus with a time constant of 29 ns on the schematic and 37 ns with the drawn bus, against the 25 ns that the
fine residue allows, so each copy kept part of its coarse error. The settle bench read 0.57% FS at fs_hot for
the same reason. Fix: the fine halves run at J/2 with twice the memory width, which doubles their gm. The move
bench then reads 0.036% FS at tt and 0.068% at fs_hot, and the settle bench 0.20% at fs_hot (schematic, no bus
wiring, runs j2_move_tt, j2_move_fs_hot and s_half2 against s_base at 0.31%).

**Settling at ff_hot worse with the gate-side dummies.** The settle bench at ff_hot read 0.48% FS before the
fine halves' sample dummies and the null register's change, 0.58% after them, and 0.72% with the register's
nMOS dummy at 0.16 um (0.65% at ss_cold, 0.14 to 0.30% at the other corners, in the clean-clone run of 481ff4b).
The bus estimate's 6 fF more did not matter (0.71% with 136 fF). Both steps move alike (error_up -0.67%,
error_down -0.72% at ff_hot), and the cause is not traced. Not fixed: write_settling stays on the pending list.

**Write settling on the extracted bank: vcp and vcn, then the fine step at ss_cold and droop at ff_hot.** With
both drawn blocks extracted the settle bench read 0.79% FS at tt, 1.28% at ff_hot, 1.15% at ss_cold, 0.79% at
sf_cold and 0.98% at fs_hot (`signoff sim`, extracted bank and multiplier). Probes of the tt run show vbp
within 7 uV at every fine sample and read, but vcp 8.8 mV over its settled 0.385 V at the fine sample of a
250 ns write and vcn 1.6 mV over. Every connection pulls each drain switch's gate from VDD to vcp, and the
extracted sg wiring lies 3.2 fF from vcp, so the opening pushes vcp up again; behind about 300 kohm and 0.5 pF,
vcp recovers with about 270 ns, so the half connected at 125 ns leaves most of its kick at 240 ns, while a
4 us write samples a settled vcp. The J sources at 0.25 V turn it into about 2.3 nA per mV. With vcp
held by an ideal source the run read 0.22% FS at tt, and with vcp and vcn held 0.07% (probe copies of the tt
run, extracted netlist edited). Tried, on edited copies of the extracted netlist: no capacitor on vcp or vcn,
and the vcp branch at J/2 (RP 240 um, MPC and MPS 0.5 um wide). That gave 0.10% at tt, 0.07% at sf_cold,
0.20% at fs_hot, 0.41% at ff_hot and 0.82% at ss_cold. Drawn into the bank (CV and CPC removed), DRC and LVS
passed, but the bank's own write_error rose from 0.12 to 0.49% to 0.53 to 0.91% FS (tt, ss_cold, ff_hot):
the slow vcp had been cancelling part of the bank's single-step error (10.6 nA at +FS, tt, with the biases
settled at the sample and the read). The change was kept all the same, since on the element it took the random
program's worst result at ff_hot from 3.73 to 2.58% FS and the unchained move's offset at ss_cold from -0.50 to
-0.05% FS (`signoff sim`, extracted); the bank's own row is on the pending list with the error that it shows.
Two more causes stay when vcp and vcn are ideal:
- ss_cold, falling step: 0.71% FS. The fine step rings (fb_g 0.9 mV from its settled value at 240 ns), since
  the 0.3 um sample switches barely conduct at a 0.48 V bus at 1.08 V. Sample switches and their dummies at
  twice the width gave 0.04% FS with ideal biases, and 0.07% with the J/2 branch (copies of the ss_cold run).
- ff_hot, falling step: 0.42% FS. The long write is read 2.3 us after its fine sample and the short one after
  0.5 us. Held gates rise 0.16 mV/us in a register and 0.05 mV/us in a half, and a DC check at ff, 70 C
  puts 47 pA into a register's gate and 12 pA into a half's from the gate of the nMOS dummy, held on by wb
  through every hold (the other devices give under 5 pA each). Wider sample dummies doubled that: 0.55% FS at
  ff_hot with the J/2 branch.
Not fixed: write_settling stays on the pending list.

**A 1/8 multiply varies by 51% over mismatch.** The mismatch run's 1/8 multiply of a 25% FS input, printed and not
gated, read -123% to +104% of the 62.5 nA output over 30 samples (sigma 51%). A unit carries J/8 of bias, and its
own threshold mismatch against its pMOS source moves its current by several per cent of that, which the 1/8 read
carries in full while the signal is divided by eight. Not fixed: holding it to 2% would take a unit mismatch near
0.1%, far beyond any unit area here, so the array would need a per-element calibration of the multiplier's
offset, which the plan does not have.

## Multiplier budget

The multiplier's own bench prints its error line by line (`mult_budget`; APE architecture, Multiplier, Method):
the write on a bench current and its `.op`, then the read of one group into a bus held at the readout's level
(the memory's Vgs at J) or at a register's coarse-step level, with the write following the opposite full scale
1 us earlier and men held on between them, so no preset comes between the two writes. The lines add up to the
total within 0.9 nA on the landed multiplier and 0.02 nA after the change. All figures below are of the multiplier alone on its extracted layout, in nA of
delivered current against -k X (positive is short for a positive input), worst over tt, ss_cold and ff_hot.

**vbm moved between a write's end and its read, through vcm.** On the landed multiplier (revision 1c99326) the
largest line at every corner was vbm and vcm between the write's end and the read's sample: 24 to 46 nA at 1/2 of
FS and 3.7 to 7.5 nA at 1/8 of 25% FS, out of totals of 45 to 64 nA and 6.2 to 8.7 nA (4.5 to 7.5% and 9.9 to
13.9%). vbm moved 0.8 to 2.5 mV. With vcm forced to its `.op` value in a copy, vbm moved 0.08 mV: vbm's sinks
took their gate from vnm, at the foot of vcm's resistor, and the fifteen cascodes' sources kick vcm by up to 24 mV
at each write (16 mV at ss_cold after the change below). Fix: vbm's sinks have their own feed and diode (vnm2),
vcm's branch carries four times the current over a quarter of the resistance, and vbm has four diodes instead of
two. The bias line fell to at most 0.65 nA at 1/2 of FS and 0.13 nA at 1/8, and the write line (the gate
chasing vbm) to at most 5.3 and 0.69 nA. Standing current of the bias branch: 4.5 uA, from 1.5 uA.

| Attempt | Change, and the line that chose it | 1/2 of FS, worst | 1/8 of 25% FS, worst | Largest line left |
|---|---|---|---|---|
| 0 | Landed (1c99326) | 7.46% (ff_hot, register) | 13.9% (ss_cold) | bias, 46 nA at 1/2, ss_cold |
| 1 | vbm's sinks on their own diode (bias line; extracted copy) | 3.78% (ff_hot) | 4.49% (ss_cold) | static, 36 nA at 1/2, ff_hot |
| 2 | Attempt 1 and vcm's branch at 4x, vbm's diodes at 2x (bias line left at ss_cold; drawn) | 4.77% (tt, register) | 3.09% (tt) | static, 40 nA at 1/2; vcm 12 mV lower with the 2 um resistor |
| 3 | vcm raised 65 mV, RB 50 um at 1 um (static line; drawn, 7823994) | 3.24% (ff_hot, register) | 2.40% (ss_cold) | static, 25 nA at 1/2, ff_hot; 0.94 nA at 1/8, ss_cold |

The clean-clone `.ci/run` of be89ce9, with the multiplier of attempt 3 and the budget's read group on the bus for
the first half of its mread only, reads 3.23% worst at 1/2 and 2.42% at 1/8 (stretch rows of ape_mult).

The static line then leads at every corner. It follows the level shift between the write bus and the read level
(up to 111 mV into a register at ss_cold) through the groups' output conductance (10 to 111 nS a unit). At
ff_hot and +FS the units sit in triode under a 0.34 V read level (a 25 mV rise of their drains adds 7% to their
current), so raising vcm helped until the cascode of the write group lost its headroom at the lowest write bus:
from the landed 0.498 V at tt the static line at 1/2 of +FS into a register fell from 15.3 to 7.1 nA at
0.585 V and rose again above it, and 0.563 V (RB 50 um at 1 um) was kept. The gate step at the opening comes
second (0.7 nA at 1/8, 9 to 10 nA at 1/2). It too follows the bus shift after the opening, 0.1 nA per mV at 1/2,
and it is wiring: on the schematic it is 0.03 nA at 1/8 at ss_cold against 0.78 nA extracted, where the bus and
the write group's node couple 0.98 and 0.40 fF into the gate.

Trials on extracted copies, each with the whole budget, that were not kept:

| Change | 1/2 of FS, worst | 1/8 of 25% FS, worst | Why not |
|---|---|---|---|
| 0.8 pF on the gate, on attempt 2 | 4.44% | 3.10% | step halved, but the write at ss_cold no longer settles (write line 2 nA at 1/8) |
| 0.8 pF and a gate switch of twice the width, on attempt 3 | 3.19% | 2.49% | no better at the worst corner |
| A pMOS cascode a group (ideal gate bias) and 0.8 pF, on attempt 2 | 3.99% | 5.72% | group cascodes of 4 to 0.5 um put 2 to 3.4 nA of ratio error on 1/8 |
| Units W=0.3u L=2u, on attempt 2 | 2.04% | 4.51% | the write level near zero input falls 43 mV under the read level at tt, -2.3 nA at 1/8 at ss_cold |
| Units W=0.3u L=2u and 0.8 pF | 2.02% | 4.24% | as above |
| Units W=0.3u L=4u, four times the gate area, on attempt 2 | 4.52% | 4.44% | step and droop lines grow two to three times at ff_hot |

**The write rings at ss_cold.** The multiplier's own row (`mult_eighth`, the 25% FS write right after the -FS
one, with the bus held at the write's own level) reads 0.58% at tt and 0.68% at ff_hot after attempt 3, from
10.3 and 11.7%, but 4.14% at ss_cold (65.1 nA for 62.5). In that run the gate overshoots its final value by 8 mV
while the write group's cascodes pull vcm down 16 mV, and it still moves 0.45 mV in the last 40 ns of the write:
the write loop closes over the bus (0.3 pF) and the gate behind the gate switch, whose resistance is highest at
ss, 1.08 V. A gate switch of twice the width read 3.14% on a copy and three times 3.12%; 0.25 and 0.5 pF on vcm
read 3.29 and 3.46%. Not traced further and not fixed. The budget's write line shows less (0.69 nA at 1/8 at
ss_cold); its history write stands 1 us ahead of the measured one, where this row's stands 0.5 us ahead.

**The element reads more than the multiplier alone.** With attempt 3 the multiply bench (`signoff sim` of
7823994, both blocks extracted) reads 4.22, 3.53 and 3.02% at tt, 3.58, 4.54 and 5.49% at ss_cold and 5.05,
5.35 and 6.66% at ff_hot, against 4.58, 3.80 and 3.65% at tt and 5.87, 4.60 and 4.42% at ss_cold on the landed
multiplier with the same bench. Read input by input, every factor is short by about 1.45% of its output at tt
with an offset at zero input, in the register and by `mprobe` alike, so the destination adds little. The
multiplier alone is short by 0.7 to 0.8% and its zero input delivers 2.7 nA at 1/2 and 0.67 nA at 1/8 (a trial
of the budget bench at zero input), where the element's probe reads 5.9 and 1.8 nA. The other half of the gain
and offset is not traced; the source register's output conductance over the write bus (an estimate of 0.2% at
most from the register's 25 to 75 nS) does not cover it, and the core's preset release and the readout's calibration are not
checked yet.

## Run time

**The element with both drawn blocks extracted was too slow for CI.** With the bank and the multiplier taken
from their extracted layouts, every core bench (move, multiply) had run ten CPU minutes at each corner without
finishing, where the schematic move bench takes about four, so the whole sign-off would have run well past two
hours on 8 cores. Fix, for now: the element's benches run both blocks from their schematics with the extracted
bus wiring (73 fF of the bank, 23 fF of the multiplier) lumped on the bus in ape_core, and each drawn block is
judged extracted in its own configuration. Not fixed: the element's rows on the extracted blocks. Since the
control inputs got their 5 fF of wiring, a trial configuration with both blocks taken from their layouts (bus
estimate cut to the 40 fF that is not theirs) ran the settle bench at tt in 83 s (55 s on the schematic) and the
move bench in 329 s (193 s), so the run time is no longer the whole obstacle. The move bench then stopped
because the half's gate that it probes has another name in the extracted netlist, and settle read 0.79% FS at tt
against 0.21% on the schematic, a cause not traced yet.

**Sign-off over its CPU budget.** The clean-clone run of c50e2a5 took 4258 s on 8 cores. Single `signoff sim`
runs at tt, seven side by side, took these CPU seconds: top 454, multiply 380, move 219, hold 189, program 151,
trim 112, power 95, recovery 64, settle 54, and 127 for each of the 30 mismatch samples. With five corners, the
planted fault's move runs at five corners and the two drawn blocks' configurations, that is about 3.5 CPU hours
against 3. Fix: the trim bench runs one search, and the two searches at the code boundaries moved to a bench of
their own (`trim_rounding`, run by hand at each corner, see the datasheet). The mismatch program keeps the rows'
moves at +-FS, reuses each chained source for the unchained move, keeps the 1/8 multiply at +25% FS only and
calibrates on three probes (82 s a sample). The move bench reuses its chained sources in the same way, and the planted fault is judged on
the whole-circuit program at tt (one run) instead of the move row at five corners. The move, multiply and hold
sweeps keep every input. Their worst figures came from inputs that a shorter sweep would drop: +-1.5 uA for move
and multiply, and zero for hold, which the run of 481ff4b left out on the wrong guess that its droop lies between
those at +-FS (0.94% FS at ff_hot at zero against 0.81% at -FS, in `signoff sim` runs of the hold bench with the
zero input back).
Not fixed: the clean-clone run of 481ff4b still took 2314 s and 3.7 CPU hours. Under eight runs at once each
bench took more CPU than alone, the element's benches took 1610 s with the whole-circuit runs started last, and
the planted fault's single whole-circuit run then took 536 s alone before the two drawn blocks ran, one after the
other. Starting the longest benches first, running the drawn blocks' configurations beside the element's, and
cutting the per-instruction cost of the core (its control logic is about half of its transistors) are the next
steps.

**Extracted blocks cost more per step.** A profile of the move bench shows 82% of its CPU in the PSP model's
evaluation, so the run time follows the transistor count. Magic's extraction of the multiplier has 156
transistors against 87 instances in its schematic: the 63 dummies of its ring, with all four terminals on vss or
vdd, and its units one by one where the schematic has m=8, 4 and 2. Fix: the element takes each drawn block's
extraction with shorted dummies dropped and identical parallel transistors merged into one with their m
(scripts/reduce_extracted.py, as LVS compares them), and ngspice's KLU solver. On the move bench at tt the
extracted element then took 193 s against 224 s for the schematic with the default solver, and its figures moved
by at most 0.01% FS from the unreduced netlist. A larger maximum step (50 ns) saved nothing. Under mismatch a
merged transistor takes one draw. The kit scales its threshold and mobility spread by 1/sqrt(m), as for m
devices apart, but its width and length offsets are shared by all m, as in the schematic's own m= devices. The
merges are the multiplier's units and two fingers each of the null register's 2J source and diode.
The whole-circuit, random-program, move, hold and mismatch benches run at reltol 3e-4, which moved their figures
by 0.0005 to 0.09% FS at the corners tried (each deck gives its comparison) and saved 18 to 40% of their CPU.
The settling, recovery and multiply benches keep the sign-off's 1e-4: at 3e-4 the multiply bench's offset at
1/8 moved by 0.8 nA, more than half of the row's 1.25 nA allowance. On the move bench at tt (schematic) reltol
3e-4, abstol 1e-11, vntol 1e-5 and trtol 14 each moved a figure by 0.01 to 0.03% FS, and reltol 1e-3 by up to
0.12% FS.
The clean-clone run of 410b992 with these changes took 2070 s and 3.44 CPU hours. Each run took 35 to 45% more
CPU under eight at once than alone (move 288 s against 193 s, a mismatch sample 91 s against 67 s), and the
planted fault's whole-circuit run at tt took 545 s alone at the end. Fix: the fault is judged on the random
program, which it puts 77% FS out at tt in 145 s, at five corners side by side; the mismatch run keeps its
unchained move at +FS alone, where its sigma is larger; the move bench runs at reltol 3e-4. The clean-clone run
of b943e90 then took 1430 s and 2.96 CPU hours (element 1271 s, fault 145 s). At ss_cold the move bench read
0.09% FS more chained error (1.26%) and 0.12% more unchained error (1.43%) than the same netlist at 1e-4
(`signoff sim` of 856dd92), more than the 0.03% FS at tt, so its figures carry that much of the solver.

**Move sigma rose with the extracted element.** The mismatch rows read a sigma of 0.31% FS at +FS and 0.27% at
-FS in the clean-clone runs of 410b992 and b943e90, against 0.20 and 0.16% in the run of 481ff4b on the
schematic. Both are under the 0.5% limit. The cause is not traced: the runs differ in the extracted bank, the
capacitor-free cascode bias and the mismatch bench's reltol of 3e-4, which moved the nominal run's moves by
0.014% FS.

**Multiplier path offset with the halves at J/2.** In the CI run of the revision with the fine halves at J/2
and the bus estimate at 136 fF, the multiply bench read 1/8 errors of 16.7 to 43.9% (offset included), with a
path offset at 1/8 of -11 to -28 nA, where the multiplier alone (mprobe) was within 1.8 nA and the offset-free
1/8 error was 1.3 to 5.9%. Before the change the path offset was -0.6 nA at tt and +5.9 nA at ff_hot. The
destination's single-step offset is the fine sample switch's leftover charge through the half's gm, which the
J/2 half doubles, so the multiply rows took back what the chained move and the settling gained. The settle
bench also missed at ss_cold in that run (0.61% FS, 0.19% at tt), which the added bus estimate or the half's
headroom at 1.08 V may explain; neither was separated. Fix: dummies on the half's sample switch, clocked in
antiphase. Half-size ones (0.15 um) left -7.0 nA at tt on a chained read of a register written at zero; an nMOS
dummy 0.26 um long gave +5 nA and 0.2 um long -0.8 nA at tt (-5.1 nA at ff_hot, -6.2 at fs_hot, -7.0 at
ss_cold), which is the design. Widening the switch's pMOS to 0.6 um moved nothing, since it barely conducts at
the memory Vgs. The multiply bench's path offset at 1/8 went to +1.3 nA at tt and -2.1 nA at ff_hot, and the
random program's worst result to 1.18% FS at ff_hot and 0.76% at fs_hot (from 3.60% and 3.39%).

**The coarse step's offset showed once the half's offset was gone.** With the sample dummies, the unchained move
offset went from +0.17% to -0.63% FS at tt and to -0.99% at ff_hot, against a 1% limit. The half's -17 to -28
nA had been hiding the coarse step's own offset, which an unchained read of a single write showed at -8.2 nA at
tt and -16.8 nA at ff_hot. The register's write switch had half-size dummies, and as in the half more than half
of the nMOS channel charge lands on the held gate. Lengthening the nMOS dummy to 0.2 um gave +12.8 and +22.3 nA,
to 0.15 um -2.8 and -6.2 nA, and to 0.16 um +0.1 nA at tt, -0.7 nA at ff_hot, -2.5 nA at ss_cold and -4.3 nA
at fs_hot, which is the design. The move bench then read an unchained offset of -0.21% FS at tt and +0.11% at
ff_hot.

**Blocked sum lifted the bus 139 mV at ss_cold.** A blocked sum of two registers at -FS pushes 4 uA into the null
register, and at 1.08 V and 0 C the drop across its 2 um and 4 um bus switch added to the null diodes' own Vgs
step (flag_bus_excursion 138.8 mV against 100 mV). Fix: the null diodes' gates reach the bus through their own
small gate switch, which carries no current, so the switch drop sits inside the loop and the bus settles at the
diodes' Vgs at 2J plus the blocked current. While the null is off its gates wait at vq, the memory Vgs, so the
first blocked instruction starts near its own level. The bus switch only has to keep the diodes saturated, so
it went down to 1 um and 2 um, which loads the bus less. The whole-circuit bench then read 49.0 mV at ss_cold,
51.0 mV at tt and 56.8 mV at ff_hot. A blocked sum of three full-scale registers that draws 6 uA out of the null
still pulls the bus down 108 to 117 mV, since the diodes are left at 2 uA; no program of the benches does that.

**Sign-off over its CPU budget again with the model, the flow and the logic.** The model bench takes about
125 CPU s a corner, the stock flow about 100 s, and the planted model fault reruns the model bench once at tt.
Tried: the mismatch samples on the drawn bank and multiplier with the readout alone (the model bench's fixture),
sensing the readout's current instead of calibrating vout. A sample then needed no reference start-up and no
probes and took 30 to 40 CPU s against about 100 s, and the sigma at +FS and -FS read 0.257 and 0.252% FS
(clean-clone run of 59f50bf) against 0.313 and 0.272% FS on the element. Not kept: in that fixture a bench
current into a diode stands in for the reference and the DAC, and the bench's own sources for the core's
gating cells, which a row of the specification may not rest on. The mismatch run is on the element again.
Not fixed: the clean-clone run of db8767c took 3319 s and 6.20 CPU hours (59f50bf, with the mismatch on the
blocks alone, 2913 s and 5.18 CPU hours), because this machine runs the same decks far more slowly. The move bench at tt took 257 CPU s alone (`signoff sim` of 59f50bf) against the 193 s
noted above before its reltol went to 3e-4, and the single runs of db8767c's CI sum to what it printed:
multiply 5281 s over five corners, whole circuit 3801 s, mismatch 3759 s over 30 samples, move 2578 s, hold
1753 s, program 1314 s, recovery 675 s, model 666 s, settle 637 s. Per simulated microsecond the element costs about 11 CPU s and the
drawn blocks alone about 2.5, so the core's gating cells and the bias blocks take most of it. The multiply bench,
the largest, is rewritten with the multiplier's budget, and the core's control logic is the other lever.
The rewritten multiply bench takes every factor from its own source write, 27 sequences of six instructions
where the old one had nine of fourteen. Two clean-clone runs with the same element netlists and benches, of
997aaad and be89ce9, took 2903 s and 5.29 CPU hours, and 3732 s and 7.05 CPU hours; one block's DRC took 19 s in
the first and 41 s in the second, so this machine's speed moves by about a third from run to run. Still not
fixed.

## Model

**The first fit put the readout's gain into the stored value.** The model's first form had a coarse error, a
fine error and a carry (the share of the coarse error that the fine step leaves), fitted from single writes read
back chained and unchained. At tt the chained reads were 0.76% short of the written value, and the fit put that
in the fine step. Worked by hand from those terms, the model's two-step move error would have been about -1.6% FS
at +FS, where the transistors read -0.06% FS. The carry also came out at 0.85, because the coarse error is nearly a straight line in the
written value and the fit could not tell it from the fine terms. The shortfall belongs to the read: a register
read into the readout delivers its current at the readout's bus level, while a move hands it to the next
register at the fine step's level. Fix: each single write is also moved once, chained, into another register
and read back, which separates a read gain and offset from the fine terms, and the carry is dropped. The
prediction of the held-out sweep then lay within 0.02% FS of the transistors at tt and sf_cold, 0.17% at ss_cold
and 0.05 to 0.06% at the hot corners (`signoff sim` of d03664c at each corner).

**The Sobel map misses its stretch row at three corners.** With each corner's fitted terms, the model's Sobel maps
lie 1.79% FS RMS from exact arithmetic at tt and 1.90% at sf_cold, and 2.39 to 2.77% at fs_hot, ff_hot and
ss_cold (the same runs). Each pixel passes through the multiplier three times, and the multiplier's gain is 4.7
to 7.3% short over the corners, which is the largest term. Fixed with the multiplier's bias (Multiplier
budget): its groups now fit 1.2 to 3.7% short and the maps lie 0.95 to 1.54% FS from exact arithmetic at every
corner (clean-clone run of be89ce9).
