Design review
=============

The plan was reviewed before design work by reviewers who worked concrete cases through it by hand. A second
review of the plan added cases R1 to R6. The landed circuit was then run whole at the five corners and probed
register by register (L1 to L8), and the plan revised after it was reviewed again (P1 to P5). The element
with both blocks drawn and extracted was then run whole, read input by input and checked with seeded programs
that no design here was tuned on (E1 to E9), and the revised Multiplier and Coarse accuracy sections of the
plan were reviewed once more (Q1 to Q5). A run of the whole element from power-up that read a register's own
J after the search added T1. Each finding below names the bench or test that covers it. Where the design took another fix than the one proposed, the
reason is given.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 32 20

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - D1
     - One shared fine memory carried the previous write's error into the next, so a two-step move kept the
       first error in full.
     - high
     - Two fine halves alternate. The old half cancels the source's error while the new half samples the
       destination's error.
     - ``move`` prints the chained figure ``move.error_pct`` and the unchained ``move.unchained_error_pct``.
   * - D2
     - A plain successive approximation truncates, ending up to one step low (-2.59% with the comparator and
       bench terms).
     - high
     - A half-step unit joins the comparator copy during the search, so each decision rounds. The search
       waits 64 us after reset.
     - ``trim_rounding`` with the bench current 0.15 step under the J of codes 8 and 24
       (``trim_rounding.boundary_low_pct``, ``trim_rounding.boundary_high_pct``). Its three searches take three
       times the CPU of ``trim``, so it runs by hand at each corner and not in sign-off.
   * - D3
     - A strong-inversion beta multiplier spreads -31% to +61% over the corners, beyond the DAC's reach.
     - high
     - Weak-inversion beta multiplier. Its rsil resistor (+3100 ppm/K) cancels the PTAT slope, and the DAC gain
       runs from 0.693 to 1.305 in steps of 1.975% of J.
     - ``trim_dac`` prints codes 0, 16 and 31 at every corner (``trim_dac.code16_ua`` is the untrimmed current).
   * - D4
     - The hold budget was computed in fA instead of pA. Gate tunnelling at 70 C is several pA per um2.
     - high
     - The memory gate is 1 um2 and its MIM capacitor 0.6 pF.
     - ``hold`` at 70 C at every process corner, with the droop at -FS, 0 and +FS and
       ``hold.gate_current_pa``.
   * - D5
     - An off register's drain falls to 0 V, so a switch between its gate and drain holds off the whole Vgs.
     - high
     - Write and sample switches join the gate to the bus side of the bus switch. They are transmission
       gates, not pMOS alone, because the bus now sits near 0.4 V where a pMOS switch is off.
     - ``move`` prints the held half's gate at 250 and 500 ns. ``hold`` prints ``hold.half_hold_pct`` for a
       half that holds through two gaps.
   * - D6
     - With a pMOS fine half the fine-step bus followed the supply, leaving 1 to 1.5% output-conductance error.
     - high
     - nMOS fine halves and the readout's input device at the memory density. In addition, every memory, fine
       half and multiplier unit has an nMOS cascode, so the 40 to 100 mV bus spread no longer reaches the
       memory drain.
     - ``move`` at every corner, with the bus voltage at the end of the coarse step, the fine step and the
       readout (``move.bus_*_v``).
   * - D7
     - A series flag switch shared charge onto the gate, and a blocked destination still sank its current.
     - high
     - The flag gates the write and sample controls in kit standard cells ahead of the single switch. The
       destination's write control is a select level held over the connect window, with a global coarse
       phase (cw), so the flag also keeps a blocked destination off the bus for the whole instruction. The
       null register (2J, so three FS fit) takes the instruction's current.
     - ``top`` with a full-scale write into a register holding full scale and a sum of two -FS values, both
       blocked (``top.flag_change_pct``, ``top.flag_bus_excursion_mv``, rows of their own at every corner).
   * - D8
     - The multiplier write had only the 110 ns coarse step and settled to 6.4%.
     - high
     - The multiplier write uses the whole 230 ns window. (C_M + bus)/gm at 2 uA stays under 40 ns.
     - ``multiply`` alternates the sign of A, so every multiplier write starts from the opposite full scale.
   * - D9
     - The multiplier figure dropped its offset, and the hold figure counted the coarse error as droop.
     - medium
     - The multiplier figure includes the offset and the offset-free figure gates nothing. Hold compares two
       unchained reads.
     - ``tests/test_measure.py``: a 5 nA offset at 1/8 and 25% FS gives 8%, and a 30 nA coarse error with no
       leakage gives zero droop.
   * - D10
     - The readout's loop had 29 to 58 degrees of margin, and vout had no stated load.
     - medium
     - nMOS common source at 2J with a pMOS load of two J sources, Cf of 120 fF, and 0.5 pF on vout in
       every bench.
     - ``tia_loop`` at every corner, and at the crossings by ``make crossings`` (doc/crossings.md).
   * - D11
     - The power table missed the reference branches and parked drains.
     - medium
     - Reference at 1 uA a branch and no parking, so a held register draws nothing.
     - ``power`` with all six registers and the multiplier holding a full-scale pattern.
   * - D12
     - At a 0.43 V bus a pMOS switch is off, and an nMOS switch is off at a 0.7 V node.
     - medium
     - The memory is sized for a bus under 0.55 V at ss and 1.08 V, so the nMOS half of every transmission gate
       conducts.
     - ``move`` bus figures at ss_cold, and ``top`` reads a register holding zero at every corner.
   * - D13
     - CI time rests on 2 to 5 CPU seconds per simulated microsecond.
     - low
     - Benches stay short and the mismatch run moves only at +-FS. The core runs at about 11 CPU seconds per
       simulated microsecond, so the benches run in parallel. The trim bench runs one search, and the rounding
       searches are a bench of their own run by hand. The element takes its drawn blocks' extraction with
       shorted dummies dropped and parallel devices merged, ngspice uses KLU, the benches whose limits allow it
       run at reltol 3e-4, the planted fault is judged on the random program at five corners side by side, and
       the drawn blocks' configurations run beside the element's. The clean-clone run of b943e90 took 1430 s
       and 2.96 CPU hours. The planted model fault is judged at tt alone. Not met: the clean-clone run of
       db8767c took 3319 s and 6.20 CPU hours on a machine that runs the move bench at tt in 257 CPU s, where
       193 s were noted before its reltol went to 3e-4, and that of be89ce9 3732 s and 7.05 CPU hours, with a
       multiply bench of 27 sequences (2903 s and 5.29 CPU hours for the same benches in the run of 997aaad).
       The run of 86288d1, whose trim benches carry the idle bank and whose move bench runs at 1e-4, took
       2858 s and 5.36 CPU hours.
     - ``.ci/run`` prints its own wall time and its children's CPU time.
   * - R1
     - An unchained read that resets the old half to vbn and keeps it on the bus adds that half's mismatch
       to the data (1.9% FS, 60% at 1/8).
     - high
     - An unchained read keeps both halves off the bus in the coarse step, and only the new half connects, in
       the fine step. Multiplier reads are unchained in this way.
     - The unchained reads in ``move`` and every multiplier read. The mismatch run includes an unchained move
       at +-FS and a 1/8 multiply at +25% FS (``mismatch.unchained_*_pct``, ``mismatch.eighth_pos_pct``,
       printed and not gated).
   * - R2
     - Different multiplier units conduct in write and read, so the held gate loses channel charge that a
       register would get back.
     - high
     - All 15 units and their sources stay on between and during instructions. Groups that are not selected
       are steered to a 2J dump diode at the bus voltage, so every unit stays saturated.
     - ``multiply`` at every corner.
   * - R3
     - Large vbp decoupling turns switching kicks into a program-dependent shift of J.
     - medium
     - J sources are switched at the drain, so no gate charge is pumped into vbp. Their channel charge still
       moves when they leave triode, so vbp runs at 2J through two J diodes with no decoupling capacitor.
     - ``recovery``: J at the coarse sample after a long idle and after busy moves, sums and multiplies,
       against its idle value (``recovery.j_error_pct``, a row of 0.1% of J at every corner).
   * - R4
     - A PTAT reference leaves the 2% window when the die warms or cools after the search.
     - high
     - The rsil resistor's temperature coefficient cancels the PTAT slope.
     - ``trim_dac.drift_pct``: Iref at a fixed code from 0 to 70 C.
   * - R5
     - With the flag low the null register takes half of a readout's signal.
     - high
     - The null register connects only while the flag is low and a write or fine-sample control is high.
     - ``top`` reads a register with the flag low (``flag_read``).
   * - R6
     - A chained read after a flag-blocked write applies another register's correction.
     - high
     - Controller rule: a read that follows a flag-conditional write is unchained in every element, with the
       old half off the bus.
     - ``top`` runs a blocked write followed by an unchained move.
   * - L1
     - Unchained reads were 1.4 to 3.4% FS off (offset up to 2.9% at ss_cold): about 0.3 uS of register output
       conductance over the 55 to 64 mV bus step from coarse step to read, write-switch charge, and coarse
       residue on 0.6 pF.
     - high
     - The register's cascode is regulated by a pMOS-input booster that holds the memory drain at vref and is
       on only while the register is connected. C_M is 0.29 pF, sized from coarse settling, and the write
       switch has dummies in antiphase, the nMOS one 0.16 um long because more than half of the switch's
       channel charge lands on the held gate.
       On the extracted bank the bus coupled 0.94 fF of wiring into each held gate, and the unchained move read
       1.38% FS at ss_cold. The switches' g strips are now tied under their rows and the bus drops kept away
       from them (0.57 fF), which gave 1.31% FS at ss_cold (`signoff sim` of 856dd92) and 1.43% at the
       bench's reltol of 3e-4 in the clean-clone run of b943e90. Not met at ss_cold; the rest of the rise over
       the schematic's 0.90% is not traced.
     - ``move`` prints ``move.unchained_error_pct`` and ``move.unchained_offset_pct``, rows of 1% FS at every
       corner.
   * - L2
     - A blocked write moved the held destination, since the destination stayed on the bus while the bus swung
       into the null diode.
     - high
     - The destination leaves the bus for the whole instruction (D7). The first figure compared the read with
       the ideal value and so also carried the register's unchained error. It now compares the register with
       its own read right before the blocked instruction, so hold droop since the pattern no longer counts.
       The null diodes' gates sense the bus through their own switch, so the drain switch's drop lies inside
       the loop and the bus settles at the diodes' Vgs (49 mV at ss_cold, against 139 mV before).
     - ``top``: ``top.flag_change_pct`` (0.5% FS) and ``top.flag_bus_excursion_mv`` (100 mV), every corner.
   * - L3
     - The multiplier write rang at ss, 1.08 V, 0 C (64 to 68%), with a gain error of 2 to 5.5% and an offset
       of 0.6 to 9 nA at 1/8 elsewhere.
     - high
     - A 1 um gate switch with half-size dummies and 0.4 pF end the ringing. A fresh ``mul`` comes before each
       factor, and the bench also reads the multiplier straight through the readout (``mprobe``). The gain
       error that is left comes from the write bus's swing against the source register (negative inputs read
       up to 4% short at ff_hot). The destination's single-step offset came down with dummies on the fine
       half's sample switch (path offset at 1/8 from -28 nA to -2 nA at ff_hot). The held gate's droop at 70 C
       was measured and ruled out as the hot-corner error. Calibration probes at +-1.5 uA follow the
       readout's compression towards -FS.
     - The three locked multiplier rows at every corner; ``multiply.probe_*_pct`` gates nothing.
   * - L4
     - 71.1 uW at tt: standing multiplier, readout at 4J and bias branches at J.
     - high
     - men enables the multiplier from a ``mul`` to its last read, the readout runs at 2J and the vcn and vcp
       branches at J/4. vbp runs at 2J for recovery (R3), which costs 4 uA back.
     - ``power`` (locked row at tt) and ``recovery``.
   * - L5
     - The two-step move's sigma at +FS was 0.57% FS, cause untraced.
     - high
     - The regulated cascode of L1 removes the output conductance that the cascode's mismatch varied.
     - ``mismatch`` over 30 fixed seeds (locked sigma rows).
   * - L6
     - Write settling was 0.46% FS against 0.5% at fs_hot before any wiring.
     - medium
     - The halves at J/2 (P3) and vbp at 2J (R3) speed up the fine step and J's recovery. With both drawn
       blocks extracted the bench read 0.79 to 1.28% FS: each connection kicked vcp, whose 0.5 pF held the
       kick past the fine sample of a 250 ns write. vcp and vcn now have no capacitor and vcp runs at J/2,
       which gave 0.06 to 0.69% FS over the corners in the clean-clone run of b943e90. Not met at ss_cold, where the fine step still rings at 240 ns; at ff_hot the
       dummies' gate leakage droops the held gates between the short and the long write's reads.
     - ``settle`` at every corner.
   * - L7
     - A random 18-instruction program was off by 3.8% FS worst at tt and 14.8% at ss_cold.
     - high
     - Follows from L1, and from L3 for the multiplies, whose destination offset was the worst result at the
       hot corners. With both drawn blocks extracted the worst result rose to 3.64% FS at ff_hot, through the
       same vcp kick as L6, and the capacitor-free vcp and the bank's bus-to-gate wiring took it to 1.09 to 2.28% FS
       (clean-clone run of b943e90).
       The program is generated by ``scripts/make_program.py`` (seed 7) into
       ``tests/cases/random_program.prog`` with the controller's chaining rules.
     - ``program``: 22 instructions of loads, moves, sums and multiplies, each result read out
       (``program.worst_pct``, a row of 3% FS at every corner).
   * - L8
     - No estimate of the sampled noise.
     - medium
     - ``.noise`` at the coarse step (+FS) and the fine step, integrated on the held gate and taken through gm.
       Transient benches stay noiseless, so this is an estimate and is stated as one.
     - ``noise`` prints ``noise.estimate_*`` at every corner; it gates nothing.
   * - P1
     - The coarse step left 1 to 2% of a full-scale step at 0.6 pF, which an unchained read carries.
     - high
     - C_M is 0.29 pF, so a full-scale coarse step leaves under 0.4% FS after 110 ns.
     - Unchained rows of L1, ``settle``.
   * - P2
     - A plain cascode cannot give 0.1 uS at +FS under the read bus.
     - high
     - Regulated cascode (L1), judged at ff_hot and fs_hot as well as ss_cold.
     - Unchained rows of L1 at every corner.
   * - P3
     - The fine half's gm is about 10 uS, so a larger C_f slows the fine step.
     - high
     - The fine halves run at J/2 with 150 fF, which doubles their gm. At J/4 the fine step's time constant was
       29 ns on the schematic and 37 ns with the drawn bus, and the chained move and the settling missed.
       ``noise`` prints the half's gm.
     - Multiplier rows, ``settle``.
   * - P4
     - The multiplier chain had no line for the droop of the destination and of the shared gate.
     - high
     - A read follows its write: every factor gets a fresh ``mul``.
     - Multiplier rows at ff_hot and fs_hot.
   * - P5
     - With men, the multiplier's first write after idle starts from an unsettled bias and gate.
     - medium
     - men rises one instruction ahead of the ``mul``, the gate is preset while men is high and before the
       write, and the multiplier's own bias branch stays on.
     - ``multiply`` prints ``multiply.idle_error_eighth_pct``, the first ``mul`` after a long idle, at every
       corner (ff_hot is the case).
   * - E1
     - The multiplier's static transfer. A group's output conductance (19 to 46 nS a unit, half of it from the
       uncascoded pMOS source) against a write bus up to 80 mV from the read level reads negative inputs 2.5
       to 3.1% short at ff, 70 C.
     - high
     - Partly fixed. The multiplier's own bench measures the static line into the readout's level and into a
       register's coarse-step level. vcm was raised 65 mV, which took the line at 1/2 of +FS into a register at
       tt from 15.3 to 7.5 nA; at ff_hot it is still the largest line (25 nA), with the units at +FS near triode
       under a 0.34 V read level. Lower output conductance without a level shift at zero input was not found
       (pMOS cascodes a group, wider units: Design failures, Multiplier budget).
     - ``mult_budget`` prints ``*_static_na`` and ``*_conductance_ns_unit``; the three locked multiplier rows, on
       ``signoff/pending``.
   * - E2
     - The multiplier's history. A write after the opposite full scale reads 3.7 to 9.2% short, because vbm,
       the unit sources' gate, is kicked by the step and is still recovering at the read.
     - high
     - Fixed in the multiplier: vbm's sinks mirror a diode of their own, vcm's branch carries four times the
       current over a quarter of the resistance, and vbm has four diodes. The bias line fell from 24 to 46 nA
       to at most 0.65 nA at 1/2 of FS, and from 3.7 to 7.5 nA to 0.13 nA at 1/8 of 25% FS. The multiply bench
       takes every factor from a first write after a step of the opposite sign. At ss_cold the multiplier's
       own row still reads 4.14%, with the write ringing (Design failures, Multiplier budget).
     - ``mult_budget`` (``*_bias_na``, ``*_write_na``, ``*_vbm_end_to_read_mv``); ``mult_eighth``;
       ``multiply`` at every corner.
   * - E3
     - The 1/8 read of a 25% FS input varies by 51 to 55% of its output over mismatch, with minimum-width
       units.
     - medium
     - Not fixed. No row covers it. The units stay at 0.3 um2: twice the width moved the write level 43 mV
       under the read level, and four times the area doubled the step and droop lines at ff_hot (Q1). The
       figure is printed and stated in the datasheet with the unit area.
     - ``mismatch`` prints ``mismatch.eighth_pos_pct`` (sigma 64% of the 62.5 nA output in the clean-clone run
       of 86288d1).
   * - E4
     - The unchained read reads 1.43% FS at ss_cold on the extracted bank against 0.90% on the schematic (1.51%
       with J at 4 uA as the registers get it, clean-clone run of 86288d1).
     - high
     - Open. Part of it is the bus wiring on each held gate. The rest is not traced.
     - ``move.unchained_error_pct``, on ``signoff/pending``.
   * - E5
     - Seeded programs on other seeds read 3.2 and 4.4% FS worst at ss_cold, while the CI seed reads 2.28%.
     - high
     - Open. Follows from E2 and E4.
     - ``program`` on its own seed; other seeds are not run yet.
   * - E6
     - write_settling reads 0.69% FS at ss_cold, and the dummies' gate leakage droops the held gates at
       ff_hot.
     - medium
     - Open.
     - ``settle``, on ``signoff/pending``.
   * - E7
     - ``make top`` stops at the first netlist on a machine without PDK_ROOT in its environment.
     - medium
     - Open.
     - Not covered yet.
   * - E8
     - The registers' boosters are feedback amplifiers whose stability no bench shows.
     - high
     - Open. The locked row booster_phase_margin has no bench yet.
     - ``booster_phase_margin``, on ``signoff/pending``.
   * - E9
     - The readout's transfer is far from straight (gain 0.116 to 0.148 V/uA, straight-line error up to
       4.7% FS at the hot corners), and every element figure rests on a per-run calibration.
     - medium
     - Open. The model bench senses the readout's current directly and needs no calibration.
     - Not printed yet.
   * - Q1
     - Multiplier units at ten to thirteen times the area fail the gate's droop line at 70 C.
     - high
     - Units at four times the area (W=0.3u L=4u) were run through the whole budget: the step and droop lines
       grew two to three times at ff_hot (1/8 of 25% FS at 4.4%), so the units stay at W=0.15u L=2u.
     - ``mult_budget`` (``*_droop_na``, ``*_step_na``) at ff_hot; multiplier rows at ff_hot.
   * - Q2
     - A static line that holds every group node at one read level measures no drain shift between write and
       read.
     - high
     - The multiplier's static line reads into the readout's level and into a register's coarse-step level,
       the latter the level a memory on J takes with the group's own current.
     - ``mult_budget`` prints ``*_readout_static_na`` and ``*_register_static_na``.
   * - Q3
     - An amplifier from the bus to the multiplier's gate closes a loop over two high-impedance nodes.
     - high
     - Not taken: no change here adds a loop from the bus to the gate.
     - None needed.
   * - Q4
     - A multiply whose source is read unchained adds k times the source's coarse error.
     - medium
     - Fixed in the multiply bench: the source is written again before each ``mul``, y_A comes from that
       write and the ``mul`` reads it chained. The model carries both cases, and its Sobel program reads the
       pixel chained in its first ``mul`` and unchained in the two after it.
     - ``multiply``; ``model.sobel_rms_pct``.
   * - Q5
     - An offset-cancelling sequence doubles the offset if the product and the zero pass are simply summed.
     - medium
     - Not built. The sequence will be written out with its signs and halves.
     - None yet.
   * - T1
     - The search trimmed its copy of J at half the supply, so the registers' J, at 0.25 V, ended 2 to 7% low.
     - high
     - The copy sits behind a copy of the register's drain cascode on vcp.
     - ``trim.register_j_pct`` at every corner.
