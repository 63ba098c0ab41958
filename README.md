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
             |            +-- fine halves Fa, Fb (nMOS at J/2, cascoded, own J/2 source, 150 fF)
 R0..R5 -----+---- BUS ---+-- multiplier: 15 units on one gate, groups of 8 (write), 4, 2, 1 (read), men
 (nMOS memory, 0.29 pF,   +-- null register (2J diode), on the bus only while the flag blocks an instruction
  regulated cascode,      +--s_ro-- TIA (nMOS common source at 2J, Rf 150 kohm, Cf 120 fF) -- vout
  own J)
 reference (beta multiplier, rsil) -- trim DAC (0.693 to 1.305 of J) -- vbn, vbp (2J diode)
 comparator: copy of J less half a step against ibench -- cmp -- SAR -- trim[4:0], done
```

The design notes are in [doc/datasheet.md](doc/datasheet.md), the layout notes in [doc/layout.md](doc/layout.md), the crossing runs in
[doc/crossings.md](doc/crossings.md), the design review in [doc/design_review.rst](doc/design_review.rst) and the failures met on the way in
[doc/failures.md](doc/failures.md).

## Results

The figures below come from one clean-clone run of `.ci/run` on revision c50e2a5 (SIGNOFF FAIL only because
two rows of the pending list, power and vbp_recovery, had become met; the list was then corrected). Rows of
signoff/ape.toml come from the schematics, with the drawn blocks' extracted bus wiring lumped on the bus, and
are the worst over the corners each row names (tt, ss_cold, ff_hot, sf_cold, fs_hot; mismatch rows over 30
fixed-seed samples at tt). The last two rows come from the extracted layouts of the multiplier and the register
bank at tt, ss_cold and ff_hot. Rows marked open are on `signoff/pending` with their reasons.

| Row | Limit | Worst figure | Status |
|---|---|---|---|
| Two-step move A to C to B, signal-dependent error over +-FS | at most 1.5 % FS | 1.0481 % FS (at most 1.5) at ss_cold | met |
| Multiplier error at 1/2, inputs 25 to 100% FS, share of the ideal output | at most 2 % | 13.201 % (at most 2) at ff_hot | open |
| Multiplier error at 1/4, inputs 25 to 100% FS, share of the ideal output | at most 2 % | 22.011 % (at most 2) at ff_hot | open |
| Multiplier error at 1/8, inputs 25 to 100% FS, share of the ideal output | at most 2 % | 43.884 % (at most 2) at ff_hot | open |
| Stored value after a 250 ns write (coarse and fine steps) against a long write, worst FS step | at most 0.5 % FS | 0.61349 % FS (at most 0.5) at ss_cold | open |
| Change of a held value over 5 us at 70 C | at most 2 % FS | 0.40927 % FS (at most 2) at ff_hot temp=70 | met |
| Sigma of the two-step move error at +FS, offset included | at most 0.5 % FS | 0.1613244 % FS (at most 0.5) at tt, sigma of 30 samples | met |
| Sigma of the two-step move error at -FS, offset included | at most 0.5 % FS | 0.1422056 % FS (at most 0.5) at tt, sigma of 30 samples | met |
| Reference current after the start-up search, distance from the 4 uA target | at most 2 % | 1.011425 % (at most 2) at ss_cold | met |
| Reference current at the lowest trim code (30% under the 4 uA target) | at most 2.8 uA | 2.77864 uA (at most 2.8) at tt | met |
| Reference current at the highest trim code (30% over the 4 uA target) | at least 5.2 uA | 5.23465 uA (at least 5.2) at tt | met |
| Largest step between adjacent trim codes, share of the 4 uA target | at most 2 % | 1.98758 % (at most 2) at tt | met |
| Power of the whole IP over a repeating move sequence | at most 60 uW | 46.29 uW (at most 60) at tt | met |
| Model against transistors, two-step move error, largest difference over the input sweep | at most 0.3 % FS | there is no [[bench]] named model yet | open |
| Whole IP from power-up: trim search, register pattern, move, add, multiply, flag; results outside tolerance | at most 0 results | 0 results (at most 0) at tt | met |
| The same whole-circuit program at every corner | at most 0 results | 1 results (at most 0) at ff_hot | open |
| Phase margin of the transimpedance stage's loop, loaded by the bus | at least 60 deg | 70.48846 deg (at least 60) at ff_hot | met |
| Reference within 2% of its final current after the supply reaches 90%, fast and slow ramps | at most 20 us | 1.89801 us (at most 20) at ss_cold | met |
| Self-checking bench of the search logic against the model | at most 0 failures | there is no [[bench]] named sar_bench yet | open |
| Outputs unknown after reset in Icarus | at most 0 outputs | there is no [[bench]] named sar_reset yet | open |
| Routing and antenna violations after the kit's stock OpenROAD flow | at most 0 violations | there is no [[bench]] named sar_flow yet | open |
| Worst setup slack at the slow and fast corners with a 5% derate | at least 0 ns | there is no [[bench]] named sar_flow yet | open |
| Worst hold slack at the slow and fast corners with a 5% derate | at least 0 ns | there is no [[bench]] named sar_flow yet | open |
| Two-step move whose first read is unchained, signal-dependent error over -FS, 0 and +FS | at most 1 % FS | 0.82578 % FS (at most 1) at ss_cold | met |
| Offset of the same unchained move at zero input | -1 to 1 % FS | 0.2202 % FS (at least -1, at most 1) at sf_cold | met |
| Change of a held register across a flag-blocked write or sum, against its read before | at most 0.5 % FS | 0.59535 % FS (at most 0.5) at ff_hot | open |
| Bus excursion from its held level while the null register takes a blocked instruction | at most 100 mV | 138.84 mV (at most 100) at ss_cold | open |
| Worst result of a seeded random program of moves, sums and multiplies against exact arithmetic | at most 3 % FS | 3.6031 % FS (at most 3) at ff_hot | open |
| J at the coarse sample against its idle value, after idle and after busy instructions | at most 0.1 % of J | 0.019625 % of J (at most 0.1) at fs_hot | met |
| Multiplier alone, 1/8 of a 25% FS write, share of the ideal output, offset included | at most 2 % | 13.36434 % (at most 2) at ss_cold | open |
| Register bank alone, one register written at +FS and at -FS with a fine half and read back, worst error of the read | at most 0.5 % FS | 1.297932 % FS (at most 0.5) at ff_hot | open |

That run took 4258 s of wall time on 8 cores, over the 30 minutes that CI aims at; the multiply and whole-circuit
benches and the 30 mismatch samples take most of it.

The sampled-noise estimate (`noise` bench, from .noise, not from a transient) is not run by sign-off, since no
row uses it; run it with `signoff sim signoff/ape.toml noise`. The trim search's rounding at two code boundaries
(`trim_rounding`, three searches) is not run by sign-off either, for its run time; run it with
`signoff sim signoff/ape.toml trim_rounding --corner CORNER`. Its last runs are in the datasheet.

## Set-up

The project needs the tools of this machine on PATH: ngspice with its XSPICE code models and the Icarus
bridge (ivlng), xschem, KLayout, Icarus Verilog, GNU make, Python 3 with pytest, and `signoff`, the project's sign-off
command, with the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`). Only a last line of `SIGNOFF PASS` from
`signoff` is signed off. `SIGNOFF OPEN` means that every failure is listed in `signoff/pending`, which CI
prints.

Run the whole-circuit bench at the typical corner and print its results:

    make top

Run each block's shortest bench once at the crossings of the supply, temperature and passive ranges (outside
CI, recorded in doc/crossings.md):

    make -j4 crossings

Build everything, run the tests of the measurement scripts and the whole sign-off (this is what CI runs):

    make check

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | Leaf cells: ape_regbank, ape_mult, ape_tia, ape_ref, ape_trimdac, ape_cmp and their sub-schematics |
| `spice/` | ape_core, ape_top and the search logic's co-simulation wrapper, above the leaves |
| `rtl/` | The trim search and its d_cosim wrapper |
| `layout/` | KLayout scripts that draw ape_mult and ape_regbank from the kit's PCells, and their shared helpers |
| `benches/` | ngspice testbenches, and `programs/` with the instruction programs they run |
| `scripts/` | The program compiler and the measurement scripts that the benches call |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `crossings/` | The configuration of the crossing corners that `make crossings` runs |
| `tests/` | Tests of the scripts, with `cases/` (inputs written here, such as the seeded random program) and `faults/` (planted test bugs) |
