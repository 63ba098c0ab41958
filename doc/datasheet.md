# APE datasheet

## Design

The APE stores, sums and scales pixel currents on one current bus. A register is an nMOS memory (W=1u L=1u)
with a 0.29 pF MIM capacitor on its gate, a regulated cascode (W=4u L=0.5u), its own pMOS J source and a bus
switch. Writing diode-connects the memory through a write switch that joins its gate to the bus side of the
bus switch. Reading connects the memory and its J source to the bus, so the register pulls its stored value
from the bus and the destination receives the negative. Each register writes and reads through its own J
source, so source mismatch cancels within the register.

We use the S2I technique with a shared fine memory. Two fine halves (nMOS W=0.5u L=1u at J/2, cascoded, 150 fF)
alternate. In the coarse step the destination samples the bus while the old half, if the read is chained, still
cancels the source's error. In the fine step the new half samples what the destination got wrong. A read in the
instruction after the write connects the old half and is exact to the fine step's own error. Unchained reads
keep both halves off the bus during the coarse step and carry the source's coarse error.

The fine step's own error is the charge that the half's sample switch (0.3 um transmission gate) leaves on its
150 fF, times the half's gm. Without dummies a chained read of a register written at zero was -16.7 nA off at
tt. Dummies clocked in antiphase take that charge back: a pMOS of half the switch's width and an nMOS of half its
width but 0.2 um long, because more than half of the nMOS channel charge lands on the held gate. The same read is
then -0.8 nA at tt and -5 to -7 nA at ff_hot, fs_hot and ss_cold (`signoff sim` runs of a single-write program,
schematic). This offset enters every multiply in full, since the destination of an `mread` has no chained
partner to cancel it.

The bus sits at the memory's Vgs in every step: the destination's diode in the coarse step, the half's diode in
the fine step (same current density) and the readout's input device (same geometry) in readout. This voltage
still moves 50 to 170 mV with the signal. An unchained read carries the register's output conductance over that
step, so each register's cascode is regulated. A booster holds the memory drain at vref (about 0.2 V) and drives
the cascode gate. Its input pair is pMOS (W=0.3u L=2u), because the drain sits too low for an nMOS input, and its
load is an nMOS mirror (W=0.5u L=2u). Its tail (near J/4, on a small gate) hangs from vbp and is switched at the drain by the connect
signal, so the booster draws nothing while its register holds, and the cascode gate is pulled to ground
meanwhile. The booster comes up within about 20 ns of the connection. The register's output conductance is then
25 to 75 nS over a 0.35 to 0.50 V bus at every corner in a single-register bench, most of it from the J source.

C_M is sized by the coarse step. With 0.2 pF of bus, a full-scale step leaves under 0.4% FS after 110 ns at every
corner in the same bench. The write switch (1 um halves) keeps the write loop damped at ss, 1.08 V, where a
0.3 um switch rings against C_M. Dummies in antiphase on the gate side take back its charge: a pMOS of half the
switch's width, and an nMOS of half its width but 0.16 um long, because more than half of the switch's channel
charge lands on the held gate. An unchained read of a register written at zero is then within 4.3 nA at tt,
ss_cold, ff_hot and fs_hot (single-write `signoff sim` runs, schematic; sf_cold was not run).

The plain cascodes of the halves and the multiplier take vcn, made in the register bank from J/4 through a
diode of the fine half's geometry and 75 kohm, which balances the memory drain at +FS against the cascode drain
at -FS. vcp is J/2 through 124 kohm from VDD and a half-size replica of the pMOS cascode. vref is J/4 through
200 kohm of rppd. None of the three has a capacitor. With 0.5 pF on vcp and on vcn, a connection's kick left
vcp 8.8 mV and vcn 1.6 mV high at the fine sample of a 250 ns write (tt, extracted), which the J sources' output
conductance turned into an offset that depended on the write's length. Without them the settling bench read
0.06 to 0.69% FS over the corners, against 0.79 to 1.28% (clean-clone run of b943e90 against `signoff sim` runs).

The J sources are switched at the drain with their gates held on vbp. Switching the gates would carry about
50 fC from VDD into vbp at every connection and shift J with the program. The drain switch is also a pMOS
cascode: its gate goes to vcp while the register is connected, which holds 0.25 V across the J source
whatever the bus does. It has 0.25 um2 of gate, which limits the charge that each connection carries into vcp.
vbp is made by two diodes of the J source's own geometry at 2J (about 70 uS) with no capacitor. A drain-switched
J source still moves its channel charge when it leaves triode, 5 to 8 fC for a register, and a heavier or more
decoupled vbp turns that into a J error that lasts past the coarse sample. At 2J the recovery bench finds J
within 0.05% of its idle value at 120 ns at tt.

The memory is sized for headroom at 1.08 V. Its Vgs is under 0.55 V at 6 uA at ss and 0 C, so the nMOS half of
every transmission gate conducts, and near 0.28 V at 2 uA at ff and 70 C, where the regulated cascode still
holds the drain.

### Multiplier

Fifteen nMOS units (W=0.15u L=2u, 0.3 um2 of gate each, memory density at J/8) share one gate with 0.4 pF, each
with its own pMOS source (W=1u L=4u at J/8 from vbm) and its own cascode (W=2u L=1u on vcm). Eight units write,
and groups of 4, 2 and 1 read, for 1/2, 1/4 and 1/8. The write uses the whole 230 ns window and has no fine step.
The gate switch is a 1 um transmission gate with half-size dummies on the opposite phases. Groups that are not
selected sit on a dump diode near the bus voltage, so every unit stays saturated.

The multiplier is on only inside a multiply sequence. The men input cuts every unit and the dump at their
drains, and only the multiplier's bias branch stays on (4.5 uA). vcm comes from four J/8 feeds from vbp through
RB (50 um of 1 um rhigh) into four unit replica diodes, so its node has about a third of the impedance that one
feed over 120 squares gave it. vbm is four pMOS diodes at J/8 each, whose sinks mirror a diode of their own (vnm2, fed by one more J/8
feed), so the cascodes' kicks on vcm never reach the unit sources' gate. A latch in the core presets the gate from
men rising until the first write of the sequence, joining it to the write group on the dump, so no write starts
from a gate that leakage has moved. The program compiler raises men one instruction ahead of each `mul` and lowers
it at the end of the last multiplier read that follows.

Every multiply in the multiply bench writes its source again before each `mul`, with the sign opposite to the
write before it, takes y_A from that write and reads the source chained, so every factor is judged on a first
write after a large step. `mprobe K` reads the multiplier's group K straight into the readout, with no
destination register.

#### Error budget

The multiplier's own bench (`mult_budget`, on its extracted layout) prints the lines of the plan's Method table
for 1/2 of +-FS and 1/8 of +-25% FS. Each write follows the opposite full scale 1 us earlier, with men on between
them (so no preset comes between), or a repeat of the same value. The read goes into a bus held at the readout's
level (the memory's Vgs at J) or at a register's coarse-step level (the level a memory on J takes with the
group's current). Figures are in nA of delivered current against -k X, positive where a positive input's output
falls short; what the lines leave of the total is the unexplained line.

Before the change (`signoff sim signoff/ape_mult.toml mult_budget` of revision 1c99326):

| Line at tt (nA) | 1/2 of +FS, readout | 1/2 of +FS, register | 1/2 of -FS, readout | 1/2 of +FS, repeat | 1/8 of +25% FS, readout | 1/8 of -25% FS, readout | 1/8 of +25% FS, repeat |
|---|---|---|---|---|---|---|---|
| Static transfer | 8.98 | 12.61 | -2.40 | 8.98 | 0.61 | 0.08 | 0.61 |
| Write settling and history | 6.21 | 5.93 | -12.30 | -1.64 | 1.27 | -1.58 | -0.18 |
| Gate step at the opening | 9.57 | 10.68 | -2.00 | 10.21 | 0.73 | 0.17 | 0.82 |
| vbm and vcm, write to read | 25.02 | 23.88 | -24.01 | -0.89 | 3.71 | -3.99 | -0.29 |
| Gate droop to the read | -3.94 | -3.95 | 1.08 | -3.96 | -0.08 | 0.13 | -0.07 |
| Read against its .op | -0.34 | -0.27 | 0.16 | -0.36 | -0.03 | 0.09 | -0.04 |
| Unexplained | -0.06 | -0.05 | -0.21 | 0.01 | -0.02 | -0.00 | -0.00 |
| Total (nA) | 45.43 | 48.85 | -39.68 | 12.36 | 6.18 | -5.10 | 0.85 |
| Error (% of output) | 4.54 | 4.88 | 3.97 | 1.24 | 9.89 | 8.16 | 1.36 |
| vbm, write's end to read (mV) | -1.37 | -1.31 | 1.30 | 0.05 | -0.81 | 0.87 | 0.06 |

| Line at ss_cold (nA) | 1/2 of +FS, readout | 1/2 of +FS, register | 1/2 of -FS, readout | 1/2 of +FS, repeat | 1/8 of +25% FS, readout | 1/8 of -25% FS, readout | 1/8 of +25% FS, repeat |
|---|---|---|---|---|---|---|---|
| Static transfer | -0.08 | 1.47 | 0.78 | -0.08 | -0.73 | 0.98 | -0.73 |
| Write settling and history | 0.54 | -0.56 | -23.12 | -5.82 | 1.52 | -1.77 | 1.08 |
| Gate step at the opening | 6.34 | 7.41 | -0.42 | 6.51 | 0.65 | 0.47 | 0.75 |
| vbm and vcm, write to read | 46.38 | 44.55 | -38.68 | 2.78 | 7.49 | -4.55 | 0.54 |
| Gate droop to the read | -1.30 | -1.31 | 0.62 | -1.15 | -0.01 | 0.13 | 0.02 |
| Read against its .op | -0.17 | -0.18 | -0.09 | -0.18 | -0.16 | 0.17 | -0.17 |
| Unexplained | -0.30 | -0.29 | -0.81 | 0.00 | -0.07 | -0.00 | -0.01 |
| Total (nA) | 51.41 | 51.10 | -61.72 | 2.06 | 8.70 | -4.58 | 1.48 |
| Error (% of output) | 5.14 | 5.11 | 6.17 | 0.21 | 13.91 | 7.33 | 2.37 |
| vbm, write's end to read (mV) | -2.52 | -2.42 | 2.08 | -0.16 | -1.63 | 0.98 | -0.11 |

| Line at ff_hot (nA) | 1/2 of +FS, readout | 1/2 of +FS, register | 1/2 of -FS, readout | 1/2 of +FS, repeat | 1/8 of +25% FS, readout | 1/8 of -25% FS, readout | 1/8 of +25% FS, repeat |
|---|---|---|---|---|---|---|---|
| Static transfer | 24.73 | 35.91 | -6.42 | 24.73 | 0.88 | -0.65 | 0.88 |
| Write settling and history | 6.66 | 6.19 | -12.31 | -2.19 | 1.54 | -1.73 | -0.15 |
| Gate step at the opening | 9.83 | 10.75 | -3.29 | 10.49 | 0.62 | -0.15 | 0.71 |
| vbm and vcm, write to read | 27.46 | 25.85 | -23.65 | -1.60 | 4.09 | -4.34 | -0.31 |
| Gate droop to the read | -3.96 | -3.94 | 1.63 | -3.96 | -0.01 | 0.36 | -0.01 |
| Read against its .op | -0.34 | -0.25 | 0.17 | -0.37 | 0.01 | 0.13 | -0.00 |
| Unexplained | 0.06 | 0.06 | -0.17 | 0.01 | -0.00 | -0.00 | 0.00 |
| Total (nA) | 64.44 | 74.57 | -44.02 | 27.10 | 7.12 | -6.39 | 1.12 |
| Error (% of output) | 6.44 | 7.46 | 4.40 | 2.71 | 11.38 | 10.23 | 1.80 |
| vbm, write's end to read (mV) | -1.58 | -1.50 | 1.33 | 0.07 | -0.93 | 0.98 | 0.07 |

After the change (the clean-clone `.ci/run` of be89ce9, with the multiplier of 7823994; the run of 86288d1 printed the same figures):

| Line at tt (nA) | 1/2 of +FS, readout | 1/2 of +FS, register | 1/2 of -FS, readout | 1/2 of +FS, repeat | 1/8 of +25% FS, readout | 1/8 of -25% FS, readout | 1/8 of +25% FS, repeat |
|---|---|---|---|---|---|---|---|
| Static transfer | 5.16 | 7.47 | -2.85 | 5.16 | 0.47 | 0.06 | 0.47 |
| Write settling and history | -0.09 | -0.08 | -0.41 | 0.10 | -0.02 | 0.05 | 0.01 |
| Gate step at the opening | 7.82 | 8.98 | -2.46 | 7.81 | 0.71 | 0.09 | 0.70 |
| vbm and vcm, write to read | -0.14 | -0.13 | 0.10 | 0.06 | -0.02 | 0.03 | 0.01 |
| Gate droop to the read | -1.65 | -1.63 | 0.94 | -1.65 | 0.01 | 0.11 | 0.01 |
| Read against its .op | 0.01 | 0.01 | -0.00 | 0.01 | 0.00 | 0.00 | 0.00 |
| Unexplained | -0.01 | -0.02 | 0.01 | -0.01 | -0.00 | -0.00 | -0.00 |
| Total (nA) | 11.10 | 14.60 | -4.67 | 11.48 | 1.15 | 0.34 | 1.21 |
| Error (% of output) | 1.11 | 1.46 | 0.47 | 1.15 | 1.83 | 0.55 | 1.94 |
| vbm, write's end to read (mV) | 0.01 | 0.01 | -0.01 | -0.00 | 0.00 | -0.01 | -0.00 |

| Line at ss_cold (nA) | 1/2 of +FS, readout | 1/2 of +FS, register | 1/2 of -FS, readout | 1/2 of +FS, repeat | 1/8 of +25% FS, readout | 1/8 of -25% FS, readout | 1/8 of +25% FS, repeat |
|---|---|---|---|---|---|---|---|
| Static transfer | -0.13 | 1.55 | 0.73 | -0.13 | -0.77 | 0.94 | -0.77 |
| Write settling and history | -4.76 | -5.86 | 2.26 | -4.56 | -0.69 | 0.05 | 0.47 |
| Gate step at the opening | 6.70 | 7.76 | -1.33 | 6.32 | 0.77 | 0.35 | 0.75 |
| vbm and vcm, write to read | -0.65 | -0.72 | 0.45 | -0.24 | -0.14 | 0.06 | 0.03 |
| Gate droop to the read | -0.79 | -0.79 | 0.52 | -0.80 | 0.03 | 0.10 | 0.04 |
| Read against its .op | 0.01 | 0.01 | 0.00 | 0.01 | -0.06 | 0.00 | -0.06 |
| Unexplained | -0.00 | -0.00 | -0.01 | -0.00 | 0.00 | -0.00 | -0.00 |
| Total (nA) | 0.37 | 1.94 | 2.64 | 0.60 | -0.84 | 1.51 | 0.44 |
| Error (% of output) | 0.04 | 0.19 | 0.26 | 0.06 | 1.35 | 2.42 | 0.71 |
| vbm, write's end to read (mV) | 0.04 | 0.04 | -0.02 | 0.01 | 0.03 | -0.01 | -0.01 |

| Line at ff_hot (nA) | 1/2 of +FS, readout | 1/2 of +FS, register | 1/2 of -FS, readout | 1/2 of +FS, repeat | 1/8 of +25% FS, readout | 1/8 of -25% FS, readout | 1/8 of +25% FS, repeat |
|---|---|---|---|---|---|---|---|
| Static transfer | 14.73 | 24.94 | -7.81 | 14.73 | 0.37 | -0.63 | 0.37 |
| Write settling and history | -0.09 | -0.06 | -1.23 | 0.26 | -0.04 | 0.02 | 0.01 |
| Gate step at the opening | 9.26 | 10.34 | -3.72 | 9.24 | 0.58 | -0.20 | 0.57 |
| vbm and vcm, write to read | -0.18 | -0.17 | 0.06 | 0.08 | -0.03 | 0.03 | 0.00 |
| Gate droop to the read | -2.83 | -2.75 | 1.28 | -2.82 | 0.08 | 0.25 | 0.08 |
| Read against its .op | 0.02 | 0.02 | -0.01 | 0.02 | 0.00 | 0.00 | 0.00 |
| Unexplained | 0.00 | 0.00 | 0.01 | -0.00 | -0.00 | -0.00 | -0.00 |
| Total (nA) | 20.92 | 32.32 | -11.43 | 21.51 | 0.97 | -0.53 | 1.05 |
| Error (% of output) | 2.09 | 3.23 | 1.14 | 2.15 | 1.55 | 0.85 | 1.68 |
| vbm, write's end to read (mV) | 0.01 | 0.01 | -0.00 | -0.01 | 0.01 | -0.01 | -0.00 |

The change was chosen from the first tables, where vbm's move between the write's end and the read was the
largest line at every corner; Design failures, Multiplier budget, has the attempts with their lines. The static
line now leads. It follows the level shift between the write bus and the read level (up to 111 mV into a
register at ss_cold) through the groups' output conductance (10 to 111 nS a unit), and at ff_hot the units at
+FS sit near triode under the 0.34 V read level. The gate step comes second and is wiring: on the schematic it is
0.03 nA at 1/8 at ss_cold.

#### Input by input in the element

The multiply bench on the element, with both blocks extracted (the clean-clone `.ci/run` of 86288d1), error in nA
against k y_A for each input, into register r1 and by `mprobe` (which reads like a register holding -k A, hence
the opposite sign). tt is the typical corner and ff_hot the worst at every factor.

| Input, tt | 1/2, register | 1/2, mprobe | 1/4, register | 1/4, mprobe | 1/8, register | 1/8, mprobe |
|---|---|---|---|---|---|---|
| -2 uA | 20.43 | -19.80 | 9.77 | -9.09 | 4.74 | -4.38 |
| -1.5 uA | 17.34 | -16.14 | 8.06 | -7.62 | 3.93 | -3.77 |
| -1 uA | 14.52 | -12.90 | 6.51 | -6.21 | 3.02 | -3.15 |
| -0.5 uA | 11.12 | -9.56 | 4.84 | -4.79 | 2.16 | -2.52 |
| 0 | 7.81 | -6.32 | 3.13 | -3.35 | 1.27 | -1.88 |
| +0.5 uA | 4.06 | -3.01 | 1.27 | -1.87 | 0.28 | -1.19 |
| +1 uA | 0.08 | 0.37 | -0.65 | -0.31 | -0.60 | -0.47 |
| +1.5 uA | -4.14 | 3.83 | -2.80 | 1.35 | -1.71 | 0.30 |
| +2 uA | -8.71 | 7.54 | -5.06 | 3.06 | -2.88 | 1.10 |
| Worst, % of the output | 4.48 | 3.85 | 3.90 | 3.86 | 3.49 | 4.07 |

| Input, ff_hot | 1/2, register | 1/2, mprobe | 1/4, register | 1/4, mprobe | 1/8, register | 1/8, mprobe |
|---|---|---|---|---|---|---|
| -2 uA | 32.98 | -35.64 | 17.60 | -16.44 | 10.22 | -8.51 |
| -1.5 uA | 25.86 | -26.26 | 14.18 | -12.64 | 8.44 | -6.80 |
| -1 uA | 19.91 | -17.75 | 10.82 | -8.97 | 6.70 | -5.12 |
| -0.5 uA | 13.83 | -10.45 | 7.67 | -5.77 | 5.08 | -3.62 |
| 0 | 8.26 | -4.26 | 4.77 | -2.95 | 3.63 | -2.31 |
| +0.5 uA | 2.73 | 1.28 | 1.98 | -0.37 | 2.16 | -1.07 |
| +1 uA | -3.00 | 6.65 | -0.89 | 2.21 | 0.68 | 0.18 |
| +1.5 uA | -9.40 | 11.72 | -4.10 | 5.00 | -0.99 | 1.57 |
| +2 uA | -17.10 | 19.10 | -7.95 | 8.29 | -2.86 | 3.19 |
| Worst, % of the output | 5.62 | 4.25 | 6.24 | 4.69 | 8.26 | 5.89 |

Every factor reads short by about 1.7% of its output at tt (2.6% at ff_hot) with an offset at zero input, into
the register and by `mprobe` alike, so the destination adds little. The multiplier alone is short by 0.7 to 0.8% at tt; the rest of
the element's shortfall is not traced (Design failures, Multiplier budget).

#### Mismatch

The 1/8 read of a 25% FS input varies by 64% (sigma) of its 62.5 nA output over 30 samples at tt (mismatch run
of the clean-clone `.ci/run` of 86288d1), with units of 0.3 um2. A unit carries J/8 of bias, whose mismatch
against its pMOS source the 1/8 read carries in full while the signal is divided by eight. No row of the
specification covers it.

### Flag

The flag gates the write and fine-sample controls in kit standard cells ahead of the single switch of each
path. The write input w[i] is a destination select held over the connect window (0 to 250 ns) and cw is the
global coarse phase, so the core knows its destination for the whole instruction. With the flag low the
destination's connect is gated off too, so a blocked register sees nothing but hold, and the null register
takes the instruction's current. The null register is a 2J diode pair whose drains join the bus through a 1 um
and 2 um switch and whose gates sense the bus through a separate small switch, so the drain switch's drop sits
inside the loop and the bus settles at the pair's own Vgs. A blocked sum of two full-scale registers moves the
bus about 50 to 57 mV. Between blocked instructions the gates wait at the memory Vgs. A blocked sum that draws
more than 2J out of the null (three full-scale registers at +FS) leaves the diodes near 2 uA and pulls the bus
down more than 100 mV. The null register connects only while the flag is low and a
write or sample control is high, so a readout with the flag low is unaffected. A read that follows a
flag-conditional write must be unchained, with the old half off the bus.

### Reference, trim and search

The reference is a beta multiplier with its pair in weak inversion, 1 uA a branch. Its rsil resistor's
+3100 ppm/K cancels the PTAT slope. A latch starts it and then draws only leakage. The DAC scales it by
0.693 + 0.01975 code and feeds the vbn diode, from which a one-to-one chain makes vbp.

The search waits 128 clocks (64 us) after reset, then decides one bit in two clocks, MSB first. In the first
clock the trial bit is set and the comparator is auto-zeroed, and in the second the comparator integrates and
is sampled. The comparator weighs a copy of J less half a step (sunk from its node) against the bench current,
so each decision rounds instead of truncating. A search that ends at code 0 or 31 has not converged.

The copy is a J source of the register geometry behind a copy of the register's drain cascode (W=1u L=0.25u),
whose gate is on the bank's vcp. It therefore works at the registers' 0.19 to 0.25 V, wherever the inverter's
trip point puts the comparator node, and the search trims J as the registers get it.

### Readout

An nMOS common-source stage of two memory devices with a pMOS load of two J sources (2J) holds the bus. Its
input sits at the memory's Vgs at J, and its 1/gm of about 12 kohm keeps the bus within about 60 mV over +-FS,
which the regulated register cascodes turn into a few nA at most. The phase margin is 70 to 82 degrees over
the five corners with 0.5 pF on vout. Rf is 150 kohm of rppd in six segments and Cf
120 fF of MIM.

## The port to 1.2 V

The architecture follows a switched-current array built in a 0.8 um CMOS process ("An SIMD Array of Analogue
Microprocessors for Early Vision", Section III.D). Two things change at 1.2 V on the sg13_lv devices, and together
they set the storage capacitance, the memory's overdrive and the switch sizes.

### Headroom at 1.08 V, slow and cold

At ss, 1.08 V and 0 C a memory at 6 uA needs a Vgs near 0.5 V, and its pMOS J source needs about 0.2 V of Vsd
to stay saturated. The rest of the stack (bus switch, cascode and the memory's own drain at vref) must fit in
what is left, so:

- The memory is W=1u L=1u, which puts its Vgs at 0.354, 0.410 and 0.450 V at 2, 4 and 6 uA (tt). The overdrive
  is kept low enough that the bus, which sits at the memory's Vgs in every step, stays under about 0.55 V at
  ss, 1.08 V. The nMOS half of every transmission gate then still conducts.
- The bus sits at a Vgs, not at a supply-derived level, so the fine halves and the readout's input device are
  nMOS at the memory's current density.
- The J source is switched at its drain by a pMOS cascode whose gate goes to vcp, which holds 0.25 V across
  the source whatever the bus does.
- The bus nMOS is 1.5 um, so its drop at 6 uA stays out of the write loop, and the write switch's halves are
  1 um. A 0.3 um switch sits near threshold at a 0.5 V bus, forms a second pole with C_M, and rang.
- The booster of the regulated cascode has a pMOS input pair, because the memory drain sits near 0.19 V where
  an nMOS pair has no headroom.

### Gate leakage when hot

The kit's lv cards model gate tunnelling, several pA per um2 at 70 C. A held gate has no DC path, so its droop
is its leakage over its capacitance:

- The memory's gate is 1 um2 and the write switch faces the bus side of the bus switch, never the memory's
  drain, which falls to 0 V while the register holds.
- C_M is set from the other side first. A full-scale coarse step must settle in 110 ns, which bounds C_M to
  about 0.3 pF with 0.2 pF of bus (tau near 28 ns at 2 uA), so C_M is 0.29 pF of MIM. The hold row then reads
  0.87% FS over 5 us at ff_hot against its 2% limit.
- The fine halves hold 150 fF, because 50 fF let switch leakage move a held half by 15 nA in 500 ns at ff_hot.
- The multiplier's units are minimum width, and its shared gate is bounded by its leakage, which the droop line
  of the multiply budget sets (about 3 pA a unit at ff, 70 C).

## Ports of ape_top

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| iin | in | Input current onto the bus through s_in, from a current source of high output resistance (the benches use 1 Gohm). The change of a source's current over the bus's step between the coarse and the fine sample stays in every unchained read. |
| vout | out | Readout output, drives 0.5 pF |
| ibench | in | Bench current sink for the search, 4 uA |
| clk, rst_n | in | 2 MHz clock and asynchronous reset of the search |
| w0..w5 | in | Destination select, held from 0 to 250 ns |
| cw | in | Coarse write phase, 10 to 120 ns, shared by the six registers |
| r0..r5 | in | Connect a register (bus switch and its J source) |
| fa_smp, fa_rst, fa_on | in | Fine half a: sample, reset, connect (fb likewise) |
| mw | in | Multiplier write |
| m2, m4, m8 | in | Multiplier read at 1/2, 1/4, 1/8 |
| men | in | Multiplier enable, from one instruction ahead of a `mul` to the end of its last read |
| s_in, s_ro | in | Input and readout switches |
| flag | in | Activity flag; low blocks writes and fine samples and keeps the destination off the bus |
| trim0..trim4, done | out | Search result |

## Instruction timing

One instruction takes 500 ns. Sources, the destination and the old half connect from 0 to 250 ns. The destination is
selected over the same window, and the coarse write (cw) runs from 10 to 120 ns. The new half connects at 125 ns and samples from 130 to 240 ns. A multiplier write
holds its gate switch from 10 to 240 ns. An `mprobe` connects its read group and the readout for the whole
instruction. A readout samples vout at 240 ns. From 250 to 500 ns the readout holds
the bus. A program starts with a clear instruction that diode-connects all six registers together, so no first
write starts from a gate at 0 V.

### Controller rules

The array controller must follow these rules:

- A program starts with `clear`, which diode-connects all six registers together, so no first write starts
  from a gate at 0 V.
- A destination is written with a new half (new=a or new=b), and the two halves alternate.
- A read is chained (its register's half connected as old) only in the instruction right after that
  register's write, while the half is untouched. Every other read is unchained and carries the register's
  coarse error.
- A read that follows a flag-conditional write is never chained.
- The multiplier is never chained. men rises one instruction ahead of each `mul` and falls after the last
  `mread` or `mprobe` of its sequence, and each factor is read right after its own `mul`.
- A register connects to one bus in an instruction, its own element's or one neighbour's, so a kernel that
  needs a value twice keeps copies in separate registers.

## Behavioural model

The model in model/ is real-number SystemVerilog, run in Icarus. One element holds its six registers, its two
fine halves and the multiplier's held value as reals, and an array module joins 16x16 elements with neighbour
reads (north, east, south, west, zero outside the array). Currents are in amperes and FS is 2 uA. A write
of bus current t into a register whose coarse value was p gives:

| Step | Model |
|---|---|
| Coarse step | c = t + e_c, with e_c = o_c + g_c t + k_c t^2/FS + r_c (p - t) |
| Fine step of the new half | v = (t - c)(1 - carry) + o_f + g_f t + k_f t^2/FS |
| Chained read into the readout | (c + v)(1 + g_r) + o_r |
| Unchained read into the readout | c (1 + g_r) + o_r |
| Source of a move | c, plus v when chained, with no read terms |
| Multiplier write | m = t (1 + g_mw) + o_mw |
| Multiplier group 1/K | m (1 + g_K)/K + o_K |
| Droop | every value not written moves by its rate over each 500 ns instruction |
| Flag low | no write and no fine sample; the sources are still read |

The read terms exist because a register read into the readout delivers its current at the readout's bus
level, while a move hands it to the next register at the fine step's level. A chained read is 0.8 to 1.4% short
of its written value (read_gain), while a chained move is not, and a model without the read terms cannot tell
that from a fine-step gain. Writes whose current or value passes +-FS are counted, never clamped. The
parameters come from a file at run time (model/ideal.params has every term at zero).

### Fitting

The `model` bench fits the terms at each corner. It simulates the drawn bank and multiplier from their
extracted layouts with the readout from its schematic, J from a diode of the J source's geometry, and the
blocks' ports driven with the levels that the core's gating cells make from the program's controls
(`scripts/apeprog.py --block`). The readout's current is sensed in series with its input, so no calibration
is needed. The program (benches/programs/model.prog) holds:

- seven writes of r3 over -FS to +FS, each read back chained and unchained and moved once, chained, into r4,
  which is read back chained (coarse, fine and read terms);
- two multiplier writes, from r0 holding +FS and then -FS/2, each read at 1/2, 1/4 and 1/8 straight into the
  readout, and a late 1/8 read (group terms and the gate's droop);
- r5 written at the start and read at the end (register droop);
- the two-step sweep A to C to B over nine inputs (r0, r2, r1), which the fit never uses.

The carry is held at zero and the multiplier's write terms are folded into each group's terms. The halves'
droop is not fitted. The bench then runs the whole program in the model and prints model.move_delta_pct, the
largest difference between the model's and the transistors' e(x) - e(0) over the sweep.

### Sobel

model/sobel.prog computes Gx/8 and Gy/8 on the 16x16 array in 16 instructions, `clear` and the two readouts
included. Pixels span -1.6 to +1.6 uA, so no register goes beyond +-1.6 uA. Each pixel is divided by 8 twice
and by 4 once, each after its own `mul`, into separate registers, because a register connects to one bus only.
The column sums V/8 = (p_n + 2p + p_s)/8 are formed from those copies and their neighbours, then Gx/8 is the
east value less the west one, and Gy/8 likewise with the directions turned. The test image
(tests/cases/sobel_image.txt, from scripts/make_sobel_image.py) holds edges at several angles and a ramp, with
zero outside the image for both the model and the exact maps.

## Verification

Every bench is a plain ngspice deck run by `signoff`, which supplies the corner models and the leaf netlists.
The register-level benches run an instruction program (benches/programs) compiled by scripts/apeprog.py into
control waveforms with 2 ns edges through 1 kohm, and the input current through 1 Gohm. They use the real
reference, DAC, comparator and readout. Each run starts from a supply ramp, reads J at the middle code at
8 us, and sets the code nearest 4 uA of J as the search would, because the search itself takes 69 us. The
program starts at 10 us. Each readout is converted to current by probes
of known bench currents in the same program. The whole-circuit bench runs the search in ngspice through
d_cosim and Icarus.

J is read as a register gets it, in the bench, by a J source of the register geometry behind a copy of the
register's drain cascode on vcp, with its drain at the bus level (0.4 V). The trim benches include the
extracted bank, idle, which loads vbp and makes vcp. The sign-off adds a 10 Tohm shunt on every node (ngspice's rshunt), because a held gate has no DC path but switch
leakage. That is 40 fA at the memory Vgs, under 1% of the gate leakage at 70 C.

The model bench simulates the drawn bank and multiplier with the readout alone, as a block simulation for the
model's fit. Their ports are driven with the levels that the core's gating cells would make, J comes from a
diode of the J source's geometry fed from a bench current, and the readout's current is sensed by a 0 V source
in series with its input, so a read is a current averaged over the 10 ns before its sample and needs no
calibration. Every row of the specification but the model's rests on the element's own benches.

The search logic has benches of its own in Icarus. sar_bench (benches/sar_bench.sv) runs 882 searches against
a real-number model of the reference, DAC and comparator: untrimmed references of 3.2, 4.0 and 5.1 uA,
comparator offsets of -16, 0 and +12 nA, the middle of every code, 0.001 step either side of every code boundary
and currents beyond both ends of the range. The model comparator answers wrongly while it is auto-zeroed or
idle, so a decision taken on the wrong clock shows in the code. The bench checks the code, the timing of srch,
az and done (done at clock 138) and that done rises once. sar_reset (benches/sar_reset.sv) drives every input
unknown before and during reset and counts the outputs still unknown after its release. sar_flow
(scripts/sar_flow.py, flow/ape_sar) takes rtl/ape_sar.sv through the kit's stock OpenROAD flow at 2 MHz on one
thread, with Yosys's read_slang, repair at the slow and fast corners and 5% derates, and stops before the
flow's LVS, which fails as installed. It reads the router's DRC count and check_antennas on the final
database, and the worst setup and hold slack at both corners from OpenSTA with the flow's extraction.

### Planted faults

Each planted fault is a patch in tests/faults that `signoff run` applies to a copy of the project, rebuilds and
runs against one row, which must then fail.

| Fault | Kind | Slip | Row that catches it |
|---|---|---|---|
| null_on_active_writes | circuit | the null register's enable takes the flag instead of its complement, so the null diode shares every write | program_worst (every corner) |
| fault_circuit_model | circuit | register r1's booster reference pin is on vbp instead of vref, in the schematic and the layout alike, so LVS still matches | model_agreement_typical (tt) |
| mult_dummy_drain | layout | the multiplier's dummy units lose their source drop, so their pads float | LVS of ape_mult |
| fault_logic | logic | the comparator passes through a flip-flop before the search takes it, so each bit is decided one clock early | sar_bench |

The model fault leaves r1's cascode unregulated, so r1 delivers a current that follows the bus. The model's fit
never uses r1, which only its two-step sweep reads, so the model and the transistors part by 4.6% FS at tt
(`signoff sim` of the patched copy).

## Results

Every figure in this section comes from the clean-clone `.ci/run` of revision 86288d1 (SIGNOFF OPEN), unless it
names another run. The element's benches simulate the register bank and the multiplier from their extracted
layouts and every other block from its schematic. The model bench runs the same extracted blocks with the
readout alone (see Verification). "Model" marks a figure of the behavioural model, fitted at the same
corner.

| Row | Limit | Figure, worst (range over the corners) | From |
|---|---|---|---|
| Two-step move, signal-dependent error | 1.5% FS | 1.38% FS at ss_cold (0.027 to 1.38) | extracted |
| Multiplier error at 1/2, 1/4, 1/8 | 2% | 5.62%, 6.24%, 8.26% worst (3.04 to 5.62, 2.08 to 6.24, 3.49 to 8.26) | extracted, open |
| Write settling in 250 ns | 0.5% FS | 0.88% FS at ss_cold (0.068 to 0.88) | extracted, open |
| Hold droop over 5 us at 70 C | 2% FS | 0.86% FS at ff_hot (0.028 to 0.86) | extracted |
| Move sigma at +FS and -FS, 30 samples at tt | 0.5% FS | 0.259 and 0.216% FS | extracted |
| Reference after the search, J as a register gets it | 2% | +0.73% at fs_hot (-0.55 to +0.73) | schematic, bank extracted and idle |
| DAC at codes 0 and 31, largest step | 2.8 uA, 5.2 uA, 2% | 2.779 uA, 5.235 uA, 1.99% at tt | schematic, bank extracted and idle |
| Power over a move sequence | 60 uW | 52.8 uW at tt | extracted |
| Model against transistors, two-step move | 0.3% FS | 0.172% FS at ss_cold (0.015 to 0.172) | model against extracted |
| Sobel map against exact arithmetic (stretch) | 2% FS | 1.54% FS at ff_hot (0.95 to 1.54) | model |
| Whole-circuit program, results outside 3% FS | 0 | 0 at each corner | extracted |
| Readout phase margin | 60 deg | 70.5 deg at ff_hot (70.5 to 82.2) | schematic |
| Booster phase margin | 60 deg | no bench yet | open |
| Reference start-up | 20 us | 1.90 us at ss_cold (1.51 to 1.90) | schematic, bank extracted and idle |
| Search logic bench, reset test | 0, 0 | 0 failures in 882 searches, 0 unknown outputs | RTL in Icarus |
| Flow: violations, setup and hold slack | 0, 0 ns, 0 ns | 0, 399.13 ns, 0.173 ns (fast corner) | routed search logic |
| Unchained move, signal-dependent and offset | 1% FS, +-1% FS | 1.51% FS at ss_cold (0.32 to 1.51), offset 0.08 to 0.35% FS | extracted, open |
| Flag-blocked write, change and bus excursion | 0.5% FS, 100 mV | 0.32% FS at ff_hot, 66.0 mV at ss_cold | extracted |
| Seeded random program | 3% FS | 2.58% FS at ss_cold (1.08 to 2.58) | extracted |
| J recovery at the coarse sample, J as a register gets it | 0.1% of J | 0.089% at fs_hot (0.023 to 0.089) | extracted |
| Multiplier alone, 1/8 of a 25% FS write (ape_mult's own row) | 2% | 4.14% at ss_cold (0.58 to 4.14 at tt, ss_cold, ff_hot) | extracted ape_mult, open |
| Multiplier alone, budget's worst at 1/2 and 1/8 (stretch) | 2% | 3.23% at ff_hot and 2.42% at ss_cold (0.26 to 3.23, 1.69 to 2.42) | extracted ape_mult |

### Model terms by corner

The model bench prints every fitted term. Offsets are in nA, gains and curvatures in % of the value, droop in
nA/us. The transistors' and the model's move errors are the largest e(x) - e(0) of the bench's own sweep on the
blocks alone, so they differ from the element's move bench.

| Term | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| Model against transistors, % FS | 0.015 | 0.172 | 0.052 | 0.015 | 0.053 |
| Transistors' move error, % FS | 0.056 | 1.123 | 0.049 | 0.156 | 0.090 |
| Model's move error, % FS | 0.054 | 0.966 | 0.003 | 0.141 | 0.090 |
| Fit residual, RMS and worst, % FS | 0.016, 0.031 | 0.101, 0.310 | 0.076, 0.190 | 0.014, 0.033 | 0.042, 0.102 |
| Coarse offset o_c | 6.37 | 3.91 | 4.24 | 5.78 | -2.83 |
| Coarse gain g_c | 0.132 | 0.277 | 0.177 | 0.163 | 0.094 |
| Coarse curvature k_c | -0.065 | -0.026 | -0.089 | -0.051 | -0.019 |
| Coarse residue r_c | -0.017 | -0.077 | -0.043 | -0.009 | -0.033 |
| Fine offset o_f | -1.01 | 1.64 | -1.75 | -3.06 | -7.91 |
| Fine gain g_f | -0.027 | -0.487 | -0.002 | -0.071 | 0.045 |
| Fine curvature k_f | -0.046 | 0.515 | 0.019 | 0.023 | 0.031 |
| Read gain g_r | -0.764 | -1.399 | -1.131 | -0.897 | -1.168 |
| Read offset o_r | 9.44 | 6.58 | 19.74 | 5.42 | 20.41 |
| Group 1/2 gain and offset | -2.17, -5.43 | -2.06, -5.75 | -3.56, 0.74 | -2.25, -6.40 | -3.26, -0.65 |
| Group 1/4 gain and offset | -2.19, -2.76 | -1.57, -2.56 | -3.67, 2.70 | -1.98, -3.50 | -3.18, 0.62 |
| Group 1/8 gain and offset | -2.16, -1.35 | -1.15, -0.61 | -3.68, 3.68 | -1.84, -1.80 | -3.11, 1.34 |
| Register droop | -0.30 | -0.16 | 2.48 | -0.31 | -0.38 |
| Multiplier gate droop | -1.61 | 1.13 | -2.08 | -1.26 | -2.46 |
| Sobel RMS against exact, % FS | 0.95 | 1.07 | 1.54 | 1.02 | 1.48 |

At tt and the cold corners the register droop is larger than the gate leakage there. r5, which measures it, is
held over the whole program while the bus serves the others, so the figure also holds what those instructions
couple onto its gate.

### Sobel

The kernel takes 16 instructions on the array, and no register saturated at any corner. The Sobel row meets its
stretch 2% at every corner (0.95 to 1.54% FS), with the model's multiplier groups fitted 1.2 to 3.7% short; before
the multiplier's bias was changed they were 4.7 to 7.3% short and the map read 1.79 to 2.77% FS.

![Sobel](plots/sobel.png)

### Sampled noise

ngspice has no periodic noise analysis and its transient devices are silent, so the sampled noise is an
estimate. The `noise` bench takes .noise at the coarse step of a +FS write and at the fine step, integrates the
noise on the held gate and multiplies it by the memory's gm. At tt (`signoff sim` of 59f50bf's noise bench, with
the extracted bank) the coarse step holds 192 uV rms on the gate, 10.1 nA (0.51% FS) rms through a gm of
52.7 uS, and the fine half 227 uV, 4.3 nA rms through 18.8 uS. A chained read keeps the fine half's part and
the coarse part is corrected, so about 4 nA (0.2% FS) rms is left, and an unchained read carries about 10 nA.

### Plots

The plots are made by `make plots` (scripts/plot_datasheet.py) from the run folders of the clean-clone run of
86288d1. Each names its run folder, corners and netlists in its caption line.

| Plot | Bench | Contents |
|---|---|---|
| ![](plots/move_error.png) | move | Two-step move error e(x) - e(0) against the input, each corner |
| ![](plots/multiply_error.png) | multiply | Error at 1/2, 1/4 and 1/8 against the input, offset included |
| ![](plots/settling.png) | settle | Readout of a 250 ns write minus that of a 2 us write, rising and falling full-scale steps |
| ![](plots/hold.png) | hold | Held gate of r0 between two unchained reads at 70 C, and the droop at -FS, 0 and +FS |
| ![](plots/trim.png) | trim_dac, trim | DAC current against code, and the search's trial code from power-up |
| ![](plots/tia_loop.png) | tia_loop | Loop gain and phase of the transimpedance stage |
| ![](plots/sobel.png) | model | Input, exact and model Sobel magnitude of the 16x16 image |

The layouts are in doc/layout.md.

## Further figures

Unless a row names its own run, these come from the same `.ci/run` as the results above (revision 86288d1),
with the register bank and the multiplier extracted and every other block from its schematic. The limits are
not the specification's unless named.

| Figure | Value | Bench |
|---|---|---|
| Two-step move, unchained, signal-dependent | 0.32 to 1.51% FS over the corners | move |
| Two-step move, unchained, offset | +0.08 to +0.35% FS over the corners | move |
| Bus at the end of the coarse step | 0.29 to 0.51 V over the corners | move |
| Hold, gate-node current estimate at 70 C | -7.6 to 93 pA (ff_hot the largest) | hold |
| Trim search, bench current 0.15 step under the J of codes 8 and 24 (run by hand, one `signoff sim` a corner on revision dd304d8, schematic with the extracted bank) | 0.60 to 1.24% from the bench current over the five corners, codes 8 and 25 (24 at sf_cold) | trim_rounding |
| Reference drift at a fixed code, 0 to 70 C | 0.16% at tt | trim_dac |
| Comparator threshold at code 16 against J as the registers get it, less half a step (one `signoff sim` a corner on revision 6c1289a) | -0.16 to -0.36% of 4 uA over the five corners | trim_dac |
| Readout phase margin at the crossings (run by hand, 80 fF and 1J readout, schematic) | 63 to 70 degrees | tia_loop |

The reference and the search by corner follow. The DAC current and J at code 16 and the comparator's threshold
come from one `signoff sim` of trim_dac a corner on revision 6c1289a, the code and J after the search from the
trim bench of the same `.ci/run` as above. Every column but the DAC's reads J as a register gets it, and the
threshold is taken less half a step, against J at code 16, in % of 4 uA.

| Corner | DAC at code 16, uA | J at code 16, uA | Code found | J after the search | Comparator threshold |
|---|---|---|---|---|---|
| tt | 4.047 | 3.982 | 16 | -0.53% | -0.19% |
| ss_cold | 3.419 | 3.278 | 27 | -0.55% | -0.16% |
| ff_hot | 4.916 | 4.897 | 7 | +0.45% | -0.36% |
| sf_cold | 4.030 | 3.912 | 17 | -0.33% | -0.20% |
| fs_hot | 4.018 | 3.799 | 19 | +0.73% | -0.16% |

The multiplier misses its 2%. Its figures from the multiply bench in the same run are below. Each factor is taken
from a first write after a step of the opposite sign, with its source written again before the `mul`. The rows are
y_B - k y_A with the offset included, the probe is the multiplier read straight into the readout (`mprobe`), and
the idle case is the first multiply since power-up, read at 1/8 from a 25% FS input.

| Figure | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| Error at 1/2, % | 4.48 | 3.96 | 5.62 | 3.80 | 3.04 |
| Error at 1/4, % | 3.90 | 2.81 | 6.24 | 2.08 | 2.33 |
| Error at 1/8, % | 3.49 | 4.58 | 8.26 | 6.74 | 3.67 |
| Output offset at 1/8, nA | 1.28 | 2.02 | 4.08 | -3.83 | -1.11 |
| Probe error at 1/2, 1/4, 1/8, % | 3.85, 3.86, 4.07 | 5.34, 5.57, 5.48 | 4.25, 4.69, 5.89 | 5.08, 4.92, 5.06 | 3.28, 3.42, 4.03 |
| Probe offset at 1/8, nA | -1.88 | -2.78 | -2.76 | -2.09 | -1.43 |
| First multiply after idle, error at 1/8, % | 0.97 | 5.79 | 4.50 | 5.81 | 2.53 |

Read input by input (see Multiplier, Input by input in the element), every factor is short by a gain common to
the three groups, with an offset at zero input, into the register and by the probe alike. The multiplier alone
accounts for about half of the gain at tt through its static and gate-step lines; the rest is not traced.
