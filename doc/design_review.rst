Design review
=============

The plan was reviewed before any circuit was drawn, by working concrete cases through it at the
worst corner. A second reading of the plan added cases R2-1 to R2-3. Each finding below is kept
with the case that shows it, its severity, what was done, and the bench or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 8 34 8 30 20

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - A cell bias J copied from the constant-gm bias falls to 21 to 28 uA at ss_cold while I_ref
       is 23 uA, so H cuts off at the top residue.
     - serious
     - J is 12 reference units on the reference's own gate line (VGR, VCR), 1.5 I_ref by device
       ratio, so H never carries less than J/3.
     - ``dbl`` at the top residue on every process at -40 and 125 C, printing ``h_min_ua``
   * - DR2
     - A cell off the bus floats to a rail, and its gate switch then leaks 40 to 180 nA of droop.
     - serious
     - Every idle cell and source sits on VPARK (leaf ``park``), input sampling moved to cycle 0
       P3 and P4, long-L gate switches.
     - ``droop`` deck: first copy parked 750 ns and H held 500 ns; its result is a model parameter
   * - DR3
     - The comparator benches started from a clean reset, which never precedes a real decision.
     - serious
     - ``cmp_ofs`` and ``cmp_t`` run cells, reference and comparator through real P2 to P3
       transitions with the previous sampler at r = 0 and at I_ref.
     - ``cmp_ofs``, ``cmp_t``
   * - DR4
     - The input mirror's offset was budgeted as a gain term and came out 0.7 to 0.9 LSB too low.
     - serious
     - Mirror budgeted as gm(I_in,min) times sigma dVT with about 1000 um2 pass and copy devices,
       input OTA at sigma Vos of 0.75 mV.
     - ``fe`` rows offset and gain, 30 fixed-seed samples
   * - DR5
     - At reltol 1e-4 the CI time did not close once faults rerun ``conv`` at every corner.
     - serious
     - Faults aim at short benches only, ``conv`` starts from ``.op`` with one conversion a step,
       ``cmp_ofs`` bisects with one strobe a step, and every bench's CPU time is recorded.
     - ``doc/cpu_times.md``
   * - DR6
     - 0.3 LSB rms noise with quantisation gives 46.7 dB, not 48 dB.
     - minor
     - Noise budget of 0.2 LSB rms at the worst corner.
     - model SNDR (not built yet)
   * - DR7
     - The planned 750 ns hold matched neither real hold.
     - minor
     - Droop is budgeted for H over 500 ns and the first copy over 750 ns.
     - ``droop`` deck
   * - DR8
     - With the resistor's temperature coefficient, I_ref spans 21 to 31 uA and I_in 2.6 to 35 uA.
     - minor
     - Every block is sized for that range.
     - every bench at ss_cold and ff_hot
   * - DR9
     - Inputs on code edges put a bit at zero overdrive, where a latch can pass an unknown value.
     - minor
     - Staircase steps at code centres and ``idd`` at 0.40125 V.
     - ``conv``, ``idd``
   * - DR10
     - At a doubling error of 0.15% the MSB DNL reaches 0.52 LSB with offset and droop.
     - minor
     - Design target of 0.12% for the doubling error, held by the locked DNL row.
     - ``dbl``, model DNL (not built yet)
   * - R2-1
     - A 5 us supply ramp kicks the constant-gm loop through the diode's capacitance, so a dead
       start-up branch still passes.
     - serious
     - ``bias_up`` also starts with the supply already up and the bias nodes forced to the
       zero-current state, and from a 10 ms ramp, and reports the worst time.
     - ``bias_up``
   * - R2-2
     - ``dbl`` stopped at the comparator's input and missed the transfer from A and B into H, which
       can add 0.06% of I_ref.
     - serious
     - ``dbl`` runs through P4 for b = 0 and b = 1 and the next read of H, and holds the stored
       residue's slope to the same limit. The model's transfer is not built yet.
     - ``dbl`` cases ``stored_b0`` and ``stored_b1``
   * - R2-3
     - Staircase codes 16, 48 ... 240 all end in 10000, so stuck or swapped low bits pass.
     - serious
     - Steps at code centres 21.5 + 29 k LSB, so every output bit takes both values.
     - ``conv``, ``tests/test_measure.py``
