Design review
=============

The plan was reviewed before design work by reviewers who worked concrete cases through it by hand. A second
review of the plan added cases R1 to R6. Each finding below names the bench or test that covers it. Where the
design took another fix than the one proposed, the reason is given.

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
     - ``trim`` with the bench current a quarter step under a code boundary (``trim.boundary_low_pct``,
       ``trim.boundary_high_pct``).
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
     - The flag gates the write and sample controls in kit standard cells ahead of the single switch. A blocked
       destination stays on the bus with its write switch open, and the null register (2J, so three FS fit)
       takes the instruction's current. This keeps the destination's connect signal ungated, which the array
       controller shares between elements.
     - ``top`` with a full-scale write into a register holding full scale and a sum of two -FS values, both
       blocked (``top.flag_change_pct``, ``top.flag_bus_excursion_mv``).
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
     - nMOS common source at 4J with a pMOS load of four J sources, Cf of 120 fF, and 0.5 pF on vout in
       every bench.
     - ``tia_loop`` at every corner. The two crossings were run once by hand (listed in the datasheet).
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
       simulated microsecond, so the benches run in parallel.
     - ``.ci/run`` prints its own run time.
   * - R1
     - An unchained read that resets the old half to vbn and keeps it on the bus adds that half's mismatch
       to the data (1.9% FS, 60% at 1/8).
     - high
     - An unchained read keeps both halves off the bus in the coarse step, and only the new half connects, in
       the fine step. Multiplier reads are unchained in this way.
     - The unchained reads in ``move`` and every multiplier read. The mismatch run does not yet include an
       unchained move or a 1/8 multiply (listed on the pending list).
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
     - J sources are switched at the drain, so no gate charge is pumped into vbp. The vbp diode carries J
       (about 40 uS) with 0.5 pF, so a kick dies in about 25 ns, well before the fine sample at 240 ns.
     - Not yet a bench of its own: J after idle and after busy instructions (listed on the pending list).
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
   * - L3
     - The multiplier write rang at ss, 1.08 V, 0 C (64 to 68%), with 2 to 5.5% gain error elsewhere and a 0.6
       to 9 nA offset at 1/8.
     - high
     - A 1 um gate switch with half-size dummies and 0.4 pF end the ringing (1.1 to 5.1% at ss_cold). The gain
       error that is left comes from the source register's output conductance over the write bus, and the
       offset from the destination's single-step offset; both are listed as open.
     - ``multiply`` at every corner, with ``multiply.probe_*_error_pct`` for the multiplier alone.
   * - L4
     - 71.1 uW at tt, 15.5 uA of it a multiplier that stayed on between instructions.
     - high
     - The men input cuts the units and the dump outside a multiply sequence. 54.2 uW at tt.
     - ``power`` at tt.
   * - P4
     - The multiplier gate drooped between its write and a 1/8 read 3 us later.
     - high
     - Every factor gets a fresh ``mul`` just before its ``mread``.
     - ``multiply`` at ff_hot and fs_hot.
   * - P5
     - After men rises, the unit bias and the shared gate start from wherever they were left.
     - medium
     - The unit bias branch stays on, men rises one instruction ahead of the ``mul``, and a latch presets the
       gate to the write group on the dump until the write starts.
     - ``multiply.idle_error_eighth_pct``, the first multiply since power-up, at every corner.
