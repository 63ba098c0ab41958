# risi-pixel-engine: switched-current analogue processing element

The APE is one processing element of a pixel-parallel early-vision array, built in IHP SG13G2 on the 1.2 V
sg13_lv devices. Six analogue registers are S2I current memories on one current bus, where currents sum. A read
delivers the negative of a register's value, so a move is an inversion and a sum is a Kirchhoff node. A
binary-scaled mirror divides by 2, 4 or 8, and an activity flag gates every write. Full scale (FS) is +-2 uA
about a 4 uA memory bias (J). Around the element sit a weak-inversion beta-multiplier reference with a 5-bit
trim DAC, a current comparator, a transimpedance readout and a successive-approximation trim search in
SystemVerilog. The array controller, the 2 MHz clock and its phases are outside the IP.

```
 iin --s_in--+
             |            +-- fine halves Fa, Fb (nMOS at J/4, cascoded, own J/4 source)
 R0..R5 -----+---- BUS ---+-- multiplier: 15 units, groups of 8 (write), 4, 2, 1 (read), dump diode
 (cascoded nMOS memory,   +-- null register (2J diode), on the bus only while the flag blocks a write
  0.6 pF MIM, own J)      +--s_ro-- TIA (nMOS common source, pMOS J load, Rf 150 kohm, Cf 80 fF) -- vout
 reference (beta multiplier, rsil) -- trim DAC (0.693 to 1.305 of J) -- vbn, vbp, vcn
 comparator: copy of J less half a step against ibench -- cmp -- SAR -- trim[4:0], done
```

The design notes are in [doc/datasheet.md](doc/datasheet.md), the design review in
[doc/design_review.rst](doc/design_review.rst) and the failures met on the way in
[doc/failures.md](doc/failures.md).

## Results

RESULTS_TABLE

## Set-up

The project needs the tools of this machine on PATH: ngspice with its XSPICE code models and the Icarus
bridge (ivlng), xschem, Icarus Verilog, GNU make, Python 3 with pytest, and `signoff`, the project's sign-off
command, with the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`). Only a last line of `SIGNOFF PASS` from
`signoff` is signed off. `SIGNOFF OPEN` means that every failure is listed in `signoff/pending`, which CI
prints.

Run the whole-circuit bench at the typical corner and print its results:

    make top

Build everything, run the tests of the measurement scripts and the whole sign-off (this is what CI runs):

    make check

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | Leaf cells: ape_regbank, ape_mult, ape_tia, ape_ref, ape_trimdac, ape_cmp and their sub-schematics |
| `spice/` | ape_core, ape_top and the search logic's co-simulation wrapper, above the leaves |
| `rtl/` | The trim search and its d_cosim wrapper |
| `benches/` | ngspice testbenches, and `programs/` with the instruction programs they run |
| `scripts/` | The program compiler and the measurement scripts that the benches call |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `tests/` | Tests of the scripts |
