# Layout of the multiplier and the register bank

The multiplier (ape_mult) and the register bank (ape_regbank) are drawn by two KLayout Python scripts,
layout/ape_mult.py and layout/ape_regbank.py, with the kit's PCells (library SG13_dev) placed one at a time and
wired with straight Metal1 to Metal3 and single vias. layout/draw.py holds the shared helpers: placing a PCell,
a gate contact, a via stack, a wire and a label. `make layout` builds build/gds/ape_mult.gds and
build/gds/ape_regbank.gds, and `make pictures` redraws the two pictures below from them.

Device sizes, counts, pitches and track orders are named constants at the top of each script. A new W, L or
finger count needs only its constant, since every pitch follows from the PCells. A new device in a register is
one line in the register's row, with its nets, and a slot for any new net.

Every port of the schematic's subcircuit is labelled on metal in the top cell. There is one substrate ground
(vss), tied by ptap1 cells along the vss tracks, and every NWell is tied to vdd by ntap1 cells of 1 um.

## Multiplier

![ape_mult](ape_mult_layout.png)

The 15 nMOS units and one dummy form a 4 by 4 array, each tile being a unit (W=0.15u, L=2u) under its
cascode (W=2u, L=1u, gate on vcm). Rows from the bottom:

| Row | Columns 0 to 3 |
|---|---|
| 0 | w h w w |
| 1 | w e q h |
| 2 | h q d w |
| 3 | w w h w |

Here w, h, q and e are the groups of 8, 4, 2 and 1 units and d is the dummy. The groups of 8, 4 and 2 have
their centroid on the array's centre, and the single unit and the dummy sit on either side of it on one
diagonal. The script checks the centroids. A ring of dummy tiles surrounds the array, with every terminal on
vss. The 15 pMOS source units (gate on vbm), with their dummy and dummy ring (every terminal on vdd), form a
second array of the same pattern above it. Each pMOS group drain (pw to pe) is strapped apart from the group
node (nw to ne), and the enable switches join them in the switch rows.

We kept the held gate (gm) away from every switched net:

- gm runs in Metal2 under each row of units, with a vss track below it and the units above it. Another vss
  track separates the units from the cascodes, over which the group tracks run, the quiet cascode sources
  nearest and the group nodes, which swing between bus and dump, furthest away.
- The gm strap is on the left of the array between two vss straps, and only gm and vss tracks reach it.
- The gate switch sits under the left end of the array at the bottom of the gm strap, in two rows (nMOS below,
  pMOS above). Each row holds the 1 um switch, its 0.5 um dummy on the opposite phase and the 0.5 um preset
  switch, so gm is one Metal2 wire from the strap to the preset. The bus leaves at the switch's end of that wire
  and nw at the preset's end, and the controls (mw, mwb, pre, preb) leave downwards and upwards.
- The 0.4 pF MIM (16.3 by 16.3 um) lies over the lower half of the unit array with its bottom plate on vss, so
  the plate shields gm from the straps above. Its top plate lands on the gm strap under the array.

The switch rows, one for the dump's enable and one for each group, are on the right with their controls (sw to
seb) leaving to the right edge, and men and menb on two Metal3 straps beside them. A group's row holds, from
the left, the enable nMOS, the bus and dump nMOS, the bus and dump pMOS and the enable pMOS. Group nodes and
pMOS drains join their straps in Metal4, because the array's own Metal2 tracks pass there. The bus is a 1.2 um
Metal3 strap beside the switches, and it reaches the gate switch along the bottom edge, which is longer than a
path across the array but never runs over gm. The dump sources (on pd) sit beside the first pMOS row and the
dump diodes under the switches.

The bias branch is spread over three places. The nMOS mirror (MBB, MBC1, MBC2) continues the dump diodes' row
on its vss track, MBD1, MBD2 and MBA take a free stretch of the third row of pMOS units in the well, and the 60 um rhigh
resistor stands straight outside the well on the right edge, from vnm at its bottom to vcm at its top. vcm
reaches its strap in Metal4, and vbp is the gate wire of MBA alone.

| Port | Metal | Place |
|---|---|---|
| vdd, vss, bus | Metal3 | straps on the right and on the left |
| vbp | Metal2 | right end of the bias row in the well |
| mw, mwb | Metal3 | straps beside the gate switch |
| pre, preb | Metal2 | control wires of the gate switch rows |
| sw to seb | Metal2 | right ends of the switch rows' controls |
| men, menb | Metal3 | straps right of the switch rows |

## Register bank

![ape_regbank](ape_regbank_layout.png)

The bank (323.0 by 34.4 um) is one row, from the left: the null register, the bias branches (vcn, vbh, vcp,
vref), the fine halves Fa and Fb side by side, and the six registers. Each unit has an nMOS row and a pMOS
row. Strips drop to Metal2 tracks under their row and gates rise to tracks over it, every track at a fixed
slot, and Metal3 straps join a net's tracks. The shared nets (bus, vcp, vss, vdd, vbh, vcn, vbp, vref) keep one slot over the whole
bank. A local slot can hold several nets of one unit, as long as their tracks do not overlap, and the script
stops with an error if two of them would.

A register takes 31.1 um of the row:

| Row | Devices, left to right |
|---|---|
| nMOS | MWN, MDN, MGN, MBN, MM, MC, MPD, MLA, MLB |
| pMOS | MGU, MGP, MS, MBP, MWP, MDP, MPA, MPB, MTW, MTS, MJ |

The booster follows the cascode, with its pMOS pair just right of it, so the tracks of the memory drain m and
the cascode gate gc are under 4 um long. The 14 by 14 um MIM lies over the switches, the memory, the cascode
and the pair, with its bottom plate on vss, and its top plate lands on the g strap under the unit. The J source
fills the right end of the pMOS row, where no strap runs. The register's two well taps stand 13 and 22 um from
its left edge, clear of the vdd strips of the booster tail and the J source.

The fine halves run at J/2. A half holds its memory, reset and sample switches, the sample switch's dummies, cascode
and bus switch in the nMOS row, and its J source (W=2u L=2u, two fingers) at the left end of the pMOS row. Both
outer strips of a two-finger source drop to vdd and the middle one to js, and MHJ in the bias unit is drawn the
same way. The J/4 branches (MVJ, MRJ) keep a single finger of 1 um. Every device's row entry names a net for each
of its strips, and the script stops when one does not, because an unnamed strip would float as a device of its
own.

We kept the held gate g away from every switched net:

- The g strap stands over the memory, between two vss straps that reach as high as it does. Its tracks carry
  only the strips of the write switch and its dummies, between vcp and a supply in the strip channels, and the
  memory's own gate in the lowest gate slot.
- The nMOS gate contacts rise about 4 um past the short devices to their tracks, and the contact next to the
  memory's own couples to g. The write switch and its dummy therefore stand at the left end, and the bus
  switch (c) stands next to the memory, because c falls after a write and rises before the read by the same
  step, so its charge on g cancels in the read. In the halves the reset switch takes that place, since it opens
  before the fine step samples.
- gc swings by about 0.6 V whenever a register connects, so its tracks start right of the cascode and the
  booster lies on the side of the cascode away from g.
- The straps of w and wb lie left of g's tracks, in slots that g never reaches.
- The bus and g meet at the write and sample switches. Each switch's g strips are tied by Metal1 under the row
  and drop to their track once, beside the dummy, the write switch's bus drop steps into the gap between
  units, and in the halves the pMOS strips are ordered so that the g strips stand together. That took the
  wiring between the bus and a held gate from 0.94 to 0.57 fF in a register and from 1.2 to 0.76 fF in a half.
  About 0.22 fF of what is left a register lies between the two strips of its switches themselves.
- Register capacitors stand 20 um apart, which leaves no coupling between neighbouring held gates, so the vss
  strip of TopMetal1 is drawn only where two held plates are closer than 8 um (Fa, Fb and R0).

vref has no capacitor and 200 kohm behind it. Its track runs over the whole bank in the top gate slot, with only
m, which the booster holds at vref, in the slot next to it.

The bus runs the length of the bank once, in the channel under the nMOS row, and each unit joins it with its
own strap. A register's d takes the lowest strip slot, under vss, because beside the bus it added 2.2 fF a
register. The bus is a 0.3 um Metal2 track like the others, since a wider one would not keep the slot pitch,
and its 117 ohm from end to end drop under 1 mV at 6 uA. The three rppd resistors (144, 240 and 384 um) are
drawn straight (b=0) in two equal halves on neighbouring rows under the bank, joined at one end, so that each
resistor's own ends rise together. RP and RV rise in the bias unit, and RR, whose nets (vref, vss) run the
whole bank, rises over the last register's J source. LVS merges the halves in series.

## Checks and figures

Each block has its own configuration of kind analog (signoff/ape_mult.toml, signoff/ape_regbank.toml) with
the corners tt, ss_cold and ff_hot of the element, and rows on a short bench of the block alone. The benches
feed vbp from a diode of the J source's geometry at 4 uA and hold the bus outside the writes at the voltage of
the write, as the readout does. mult_eighth writes -FS and then 25% FS into the multiplier and reads the 1/8
group. regbank_write writes a zero, +FS and -FS into register 0, each with a coarse step and a fine step in
which the half Fa samples the error, and reads each back with Fa, on 0.1 pF of bus outside the bank.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| ape_mult, 1/8 of a 25% FS write, share of the ideal output | 2% | 10.3% | 13.4% | 11.7% |
| ape_regbank, one register written at +FS and at -FS and read back, worst error | 0.5% FS | 0.38% | 0.69% | 0.56% |

These are extracted figures, and no mismatch was simulated. The multiplier bench raises men 0.8 us ahead of
the first write and holds pre from then until mw first rises, as the element's latch does. On the schematic the
multiplier row gives 5.34%, 5.93% and 7.05%, so the new multiplier misses before it is drawn, and the drawing
takes 3 to 4 nA more from the 62.5 nA read. Both blocks are free of DRC errors and match their schematics. The
multiplier (6304 um2, 609 fF of wiring) has a planted fault in its dummies, which LVS catches.

The bank's reads, extracted, in the clean-clone run of b943e90, after vcp and vcn lost their capacitors:

| Corner | +FS | -FS |
|---|---|---|
| tt | 0.38% | 0.28% |
| ss_cold | 0.19% | 0.69% |
| ff_hot | 0.56% | 0.33% |

With the capacitors, in the run of 481ff4b, they were 0.016% and 0.12% at tt, 0.49% and 0.33% at ss_cold and
0.090% and 0.38% at ff_hot. The slow recovery of vcp after each connection had cancelled part of the bank's own
single-step error, which this bench reads without the element's readout calibration. The element's settling and
random program gained from the change (see the failure notes), so the bank's row is open.

Before the fine halves' sample switch had dummies, with the same J/2 halves, they were 0.64% and 0.74% at tt,
0.80% and 0.18% at ss_cold and 1.06% and 1.30% at ff_hot, and the schematic missed too (0.54 to 1.03%). The
half's sample charge stood in every read, and at -FS the 79 fF of bus wiring also slows the fine step, which
starts with the bus at the register's own Vgs at 2 uA, under the half's.

The extraction of revision b943e90 gives these capacitances of the bank's wiring, the same in every register
but the last:

| Net pair | Wiring capacitance |
|---|---|
| bus, all nets | 76.6 fF (34.5 fF to vss) |
| register g to w, wb | 0.046 fF, 0.062 fF |
| register g to c, cb | 0.077 fF, 0.024 fF |
| register g to gc, m, d | 0.115 fF, 0.18 fF, 0.16 fF |
| register g to bus | 0.57 fF (0.46 fF in R5) |
| register g to vcp | 0.65 fF |
| register g to the next register's g | under 0.001 fF |
| half g to s, sb, r, rb | 0.107 fF, 0.082 fF, 0.102 fF, 0.004 fF |
| half g to bus | 0.76 fF |
| Fb's g to R0's g, Fa's g to Fb's g | under 0.001 fF |
| vref, all nets (w of each register) | 35.4 fF (0.47 fF) |

The register bank has an area of 11115 um2. The null register's diodes have their own gate switch (MNGN, MNGP)
and rest switch (MNQ) on the net ng, and its bus switch is 1 um and 2 um, which lowered the pMOS row of the
whole bank.
