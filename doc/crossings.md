# Crossing runs

The signed-off corners hold supply, temperature and passives together (slow and cold at 1.08 V with wcs
passives, fast and hot at 1.32 V with bcs passives). The specification's ranges also allow them apart, so each
block's shortest bench was run once at four crossings by `make -j3 crossings`, with the corners of
`crossings/crossings.toml`:

| Crossing | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold_typical_passives | ss | 1.08 V | 0 C | typical |
| ff_hot_low_supply | ff | 1.08 V | 70 C | typical |
| ff_cold_wcs | ff | 1.2 V | 0 C | wcs |
| ss_hot_bcs | ss | 1.2 V | 70 C | bcs |

The run was made once, on revision d209985, with every block from its schematic. That revision has the
regulated registers, the multiplier with men, the 2J readout and vbp, but its fine halves still run at J/4 and
its bank schematic still carries the 60 fF bus estimate. It was not repeated after the halves went to J/2 or
after the element moved to the extracted bank and multiplier, so the settle and multiply lines below describe
that revision, not this one. Every run printed its figures, and none crashed.

The reference benches (startup, trim_dac and trim) were run again at the four crossings on revision 6c1289a,
where the comparator's copy of J sits behind a copy of the register's drain cascode and these benches include
the bank, idle, for vcp. Their lines below come from that run, with the bank from its schematic as well.

## Results

| Block, bench | Figure (limit) | ss_cold_typical_passives | ff_hot_low_supply | ff_cold_wcs | ss_hot_bcs |
|---|---|---|---|---|---|
| Register and fine half, settle | settle.error_pct (0.5% FS) | 0.130 | **0.558** | 0.313 | **0.848** |
| Multiplier, multiply | worst of the three factors (2%) | **10.85** | **7.88** | **5.04** | **17.32** |
| Reference, startup | startup.time_us (20 us) | 1.73 | 1.79 | 1.70 | 1.70 |
| Reference and DAC, trim_dac | untrimmed current (code 16), uA | 4.00 | 4.05 | 3.48 | 4.86 |
| Reference and DAC, trim_dac | step_max_pct (2% at tt) | 1.96 | 1.98 | 1.71 | **2.38** |
| Comparator and search, trim | trim.register_j_pct (+-2%) | +0.86 | +0.98 | -1.15 | +1.21 |
| Readout, tia_loop | phase_margin_deg (60) | 81.3 | 71.9 | 73.5 | 71.1 |

Bold figures miss. The search converged at every crossing (codes 19, 18, 23 and 9).

## Findings

- Settling misses at both hot crossings, as it did at fs_hot, because the fine half at J/4 settled the bus
  too slowly at -FS. The halves now run at J/2 (doc/failures.md, Fine step). The crossing has not been rerun
  on that design, so the case stays on signoff/pending.
- The multiplier misses at every crossing as it does at the signed-off corners. Its rows are on
  signoff/pending.
- At ss with bcs resistors and 70 C the untrimmed reference is 21% high, so one DAC step is 2.38% of the
  4 uA target. The search still lands within 1.21%, since the half step rounds it, and the locked step row is
  judged at tt only. The case is listed on signoff/pending, because the specification asks for steps under 2%.
- The reference starts, the search converges and the readout keeps over 71 degrees of margin at every
  crossing.
