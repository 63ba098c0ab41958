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
 comparator: copy of J (register cascode on vcp) less half a step against ibench -- cmp -- SAR -- trim[4:0], done
```

The design notes are in [doc/datasheet.md](doc/datasheet.md), the layout notes in [doc/layout.md](doc/layout.md), the crossing runs in
[doc/crossings.md](doc/crossings.md), the design review in [doc/design_review.rst](doc/design_review.rst) and the failures met on the way in
[doc/failures.md](doc/failures.md).

## Results

The figures below come from one clean-clone run of `.ci/run` on revision 86288d1 (SIGNOFF OPEN for the element,
the multiplier and the register bank, all four planted faults caught). The element's benches simulate the
register bank and the multiplier from their extracted layouts, with shorted dummies dropped and identical
parallel transistors merged as LVS compares them, and every other block from its schematic. The reference
benches take vcp from the extracted bank, idle, and J is read as a register gets it, behind a copy of its drain
cascode on vcp. The model bench fits its terms on the same extracted bank and
multiplier with the readout alone. Each row gives the worst over
the corners it names (tt, ss_cold, ff_hot, sf_cold, fs_hot), with the range over the corners in brackets; the
mismatch rows are the sigma of 30 fixed-seed samples at tt. The last four rows come from the drawn blocks' own
configurations at tt, ss_cold and ff_hot. Rows marked open are on `signoff/pending` with their reasons.

| Row | Limit | Worst figure | Netlist | Status |
|---|---|---|---|---|
| Two-step move A to C to B, signal-dependent error over +-FS | at most 1.5 % FS | 1.3849 % FS at ss_cold (0.026958 to 1.3849) | bank and multiplier extracted | met |
| Multiplier error at 1/2, inputs 25 to 100% FS, share of the ideal output | at most 2 % | 5.6224 % at ff_hot (3.0373 to 5.6224) | bank and multiplier extracted | open |
| Multiplier error at 1/4, inputs 25 to 100% FS, share of the ideal output | at most 2 % | 6.2356 % at ff_hot (2.0767 to 6.2356) | bank and multiplier extracted | open |
| Multiplier error at 1/8, inputs 25 to 100% FS, share of the ideal output | at most 2 % | 8.2648 % at ff_hot (3.4897 to 8.2648) | bank and multiplier extracted | open |
| Stored value after a 250 ns write (coarse and fine steps) against a long write, worst FS step | at most 0.5 % FS | 0.88172 % FS at ss_cold (0.06824 to 0.88172) | bank and multiplier extracted | open |
| Change of a held value over 5 us at 70 C | at most 2 % FS | 0.86338 % FS at ff_hot, 70 C (0.027579 to 0.86338) | bank and multiplier extracted | met |
| Sigma of the two-step move error at +FS, offset included | at most 0.5 % FS | 0.25859 % FS at tt, sigma of 30 samples | bank and multiplier extracted | met |
| Sigma of the two-step move error at -FS, offset included | at most 0.5 % FS | 0.21637 % FS at tt, sigma of 30 samples | bank and multiplier extracted | met |
| Reference current after the start-up search, distance from the 4 uA target | at most 2 % | 0.72813 % at fs_hot (0.32643 to 0.72813) | schematic, bank extracted and idle | met |
| Reference current at the lowest trim code (30% under the 4 uA target) | at most 2.8 uA | 2.7786 uA at tt | schematic, bank extracted and idle | met |
| Reference current at the highest trim code (30% over the 4 uA target) | at least 5.2 uA | 5.2347 uA at tt | schematic, bank extracted and idle | met |
| Largest step between adjacent trim codes, share of the 4 uA target | at most 2 % | 1.9876 % at tt | schematic, bank extracted and idle | met |
| Power of the whole IP over a repeating move sequence | at most 60 uW | 52.756 uW at tt | bank and multiplier extracted | met |
| Model against transistors, two-step move error, largest difference over the input sweep | at most 0.3 % FS | 0.1717 % FS at ss_cold (0.015383 to 0.1717) | model, fitted at each corner, against the extracted bank and multiplier | met |
| Model's 3x3 Sobel edge map on a 16x16 image, RMS distance from exact arithmetic | at most 2 % FS | 1.5399 % FS at ff_hot (0.94679 to 1.5399) | model, fitted at each corner | stretch, met at every corner, not gated |
| Whole IP from power-up: trim search, register pattern, move, add, multiply, flag; results outside tolerance | at most 0 results | 0 results at tt | bank and multiplier extracted | met |
| The same whole-circuit program at every corner | at most 0 results | 0 results at each of the five corners | bank and multiplier extracted | met |
| Phase margin of the transimpedance stage's loop, loaded by the bus | at least 60 deg | 70.488 deg at ff_hot (70.488 to 82.162) | schematic | met |
| Phase margin of a register's cascode booster loop, the register connected at -FS, 0 and +FS, worst | at least 60 deg | not measured | - | open |
| Reference within 2% of its final current after the supply reaches 90%, fast and slow ramps | at most 20 us | 1.8977 us at ss_cold (1.509 to 1.8977) | schematic, bank extracted and idle | met |
| Self-checking bench of the search logic against the model | at most 0 failures | 0 failures of 882 searches | RTL in Icarus | met |
| Outputs unknown after reset in Icarus | at most 0 outputs | 0 outputs | RTL in Icarus | met |
| Routing and antenna violations after the kit's stock OpenROAD flow | at most 0 violations | 0 violations | routed search logic | met |
| Worst setup slack at the slow and fast corners with a 5% derate | at least 0 ns | 399.13 ns (500 ns clock) | routed search logic, flow's extraction | met |
| Worst hold slack at the slow and fast corners with a 5% derate | at least 0 ns | 0.1728 ns, at the fast corner | routed search logic, flow's extraction | met |
| Two-step move whose first read is unchained, signal-dependent error over -FS, 0 and +FS | at most 1 % FS | 1.5056 % FS at ss_cold (0.31682 to 1.5056) | bank and multiplier extracted | open |
| Offset of the same unchained move at zero input | at least -1, at most 1 % FS | 0.34614 % FS at ff_hot (0.082562 to 0.34614) | bank and multiplier extracted | met |
| Change of a held register across a flag-blocked write or sum, against its read before | at most 0.5 % FS | 0.32351 % FS at ff_hot (0.018542 to 0.32351) | bank and multiplier extracted | met |
| Bus excursion from its held level while the null register takes a blocked instruction | at most 100 mV | 66.009 mV at ss_cold (47.675 to 66.009) | bank and multiplier extracted | met |
| Worst result of a seeded random program of moves, sums and multiplies against exact arithmetic | at most 3 % FS | 2.5785 % FS at ss_cold (1.0786 to 2.5785) | bank and multiplier extracted | met |
| J at the coarse sample against its idle value, after idle and after busy instructions | at most 0.1 % of J | 0.088591 % of J at fs_hot (0.023064 to 0.088591) | bank and multiplier extracted | met |
| J after the start-up search as a register gets it, behind its drain cascode on vcp, against the 4 uA target | at least -2, at most 2 % | 0.72813 % at fs_hot (-0.55253 to 0.72813) | schematic, bank extracted and idle | met |
| Model against transistors at tt alone, the planted model fault's target | at most 0.3 % FS | 0.015383 % FS at tt | model against the extracted bank and multiplier | met |
| Multiplier alone, 1/8 of a 25% FS write, share of the ideal output, offset included | at most 2 % | 4.1435 % at ss_cold (0.57513 to 4.1435) | extracted ape_mult | open |
| Multiplier alone, the budget's worst at 1/2 of +-FS, after the opposite full scale or a repeat | at most 2 % | 3.2317 % at ff_hot (0.2639 to 3.2317) | extracted ape_mult | stretch, missed at ff_hot, not gated |
| Multiplier alone, the budget's worst at 1/8 of +-25% FS, after the opposite full scale or a repeat | at most 2 % | 2.4153 % at ss_cold (1.6853 to 2.4153) | extracted ape_mult | stretch, missed at ss_cold, not gated |
| Register bank alone, one register written at +FS and at -FS with a fine half and read back, worst error of the read | at most 0.5 % FS | 0.69165 % FS at ss_cold (0.38127 to 0.69165) | extracted ape_regbank | open |

Against the run of be89ce9, the search now sets J within 0.73% of 4 uA as the registers get it, where it
left J 2 to 7% low, and the element's benches choose their code from the same reading. The multiplier, write
settling, unchained move and random program rows read higher at the true J (Design failures, Bias).

The mismatch run also prints, without gating, the unchained move at +FS (sigma 0.203% FS) and a 1/8 multiply of
a 25% FS input, whose error has a sigma of 64% of the 62.5 nA output: the units' current mismatch is not divided
down with the signal. The multiplier's own budget (`mult_budget`, the datasheet's Multiplier section) gives its
error line by line; its two stretch rows print the worst at each factor.

That run took 2858 s of wall time on 8 cores and 5.36 CPU hours in its children (320 min user, 1.3 min system),
well over the 30 minutes and 3 CPU hours that CI aims at. The clean-clone run of be89ce9 took 3732 s and 7.05
CPU hours, and that of 997aaad, with the same element benches, 2903 s and 5.29 CPU hours, so this machine's speed
moves by about a third from run to run. The multiply bench takes every factor from its own source write (27
sequences of six instructions; Design failures, Run time), and the trim benches now carry the idle bank.

The sampled-noise estimate (`noise` bench, from .noise, not from a transient) is not run by sign-off, since no
row uses it; run it with `signoff sim signoff/ape.toml noise`. The trim search's rounding at two code boundaries
(`trim_rounding`, three searches) is not run by sign-off either, for its run time; run it with
`signoff sim signoff/ape.toml trim_rounding --corner CORNER`. Its last runs are in the datasheet.

## Set-up

The project needs the tools of this machine on PATH: ngspice with its XSPICE code models and the Icarus
bridge (ivlng), xschem, KLayout, Magic, Netgen, Icarus Verilog, Yosys (with its built-in read_slang), OpenROAD
with OpenROAD-flow-scripts under `$FLOW_HOME` (default `/opt/orfs/flow`), GNU make, Python 3 with pytest and
numpy, and `signoff`, the project's sign-off command, with the IHP SG13G2 kit under `$PDK_ROOT` (default
`/opt/pdk`). Only a last line of `SIGNOFF PASS` from `signoff` is signed off. `SIGNOFF OPEN` means that every
failure is listed in `signoff/pending`, which CI prints.

Run the whole-circuit bench at the typical corner and print its results:

    make top

Run each block's shortest bench once at the crossings of the supply, temperature and passive ranges (outside
CI, recorded in doc/crossings.md):

    make -j4 crossings

Run the search logic's bench and reset test in Icarus (a few seconds), and take the search logic through the
kit's stock OpenROAD flow (about 100 s on one thread):

    make sar
    make sar_flow

Build everything, run the tests of the measurement scripts and the whole sign-off (this is what CI runs):

    make check

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | Leaf cells: ape_regbank, ape_mult, ape_tia, ape_ref, ape_trimdac, ape_cmp and their sub-schematics |
| `spice/` | ape_core, ape_top and the search logic's co-simulation wrapper, above the leaves |
| `rtl/` | The trim search and its d_cosim wrapper |
| `model/` | Real-number SystemVerilog model of the element and of a 16x16 array with neighbour reads, its testbench, and the Sobel program |
| `flow/` | Configuration of the stock OpenROAD flow for the trim search |
| `layout/` | KLayout scripts that draw ape_mult and ape_regbank from the kit's PCells, and their shared helpers |
| `benches/` | ngspice testbenches, the search logic's SystemVerilog bench and reset test, and `programs/` with the instruction programs they run |
| `scripts/` | The program compiler, the measurement scripts that the benches call, the multiplier's budget bench, the model's fit, runner and Sobel run, the flow script, the datasheet's plots and the reduction of the drawn blocks' extracted netlists |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `crossings/` | The configuration of the crossing corners that `make crossings` runs |
| `tests/` | Tests of the scripts, with `cases/` (inputs written here, such as the seeded random program) and `faults/` (planted test bugs) |
