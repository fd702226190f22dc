Design review
=============

The plan was reviewed before any circuit was drawn, by working concrete cases through it at the
worst corner. A second reading of the plan added cases R2-1 to R2-3. Each finding below is kept
with the case that shows it, its severity, what was done, and the bench or run that covers it.
Cases R3-1 to R3-9 come from the review of the first converter and its repairs. The change to
the bias lines in R3-1 was read by a reviewer who had no part in it and had only the
specification and the changed plan; its findings are R3-10 to R3-12. A repair proposed for the
doubling row (a lower cascode line for the cells and the reference, a park block of its own for
the reference, 13 J units a cell) was read the same way before any of it was built; its
findings are R3-13 to R3-17. The row was then met by a smaller hold capacitor, the bench fix of
R3-14 and the RTOP crossings of the drawn reference array, so that change was not built.
Cases R4-1 to R4-8 come from the review of the drawn core; they are open, with their failing
cases, and no repair of them has been made yet. The planted faults and the check that catches
each are listed after the table.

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
   * - R3-1
     - After a supply ramp with the sequencer idle, VBPC (also the cells' VCR), one diode-connected
       p-unit driving about 10 pF of cascode gates, slewed for microseconds and the core drew about
       50 uA meanwhile. A conversion started then converted wrongly, and ``bias_up`` missed it
       because it loaded the bias with one unit of each kind.
     - serious
     - A driver of its own for VBPC inside ``bias``: a flipped voltage follower around a replica of
       the old diode, with a 4:1 shunt mirror (about 450 uS on the line at tt, 10.6 uA more
       supply). The bias core's own cascodes take the replica node, so the core starts without
       waiting for the line. Kick left at the sample instant: 0.014 mV at ss_cold
     - ``bias_up`` on the whole core (three starts, each corner, both temperature ends), ``wake``
       run outside CI (the conversion that starts 9.9 us after the supply is final is correct at tt, ss_cold and ff_hot)
   * - R3-2
     - ``fe.offset_lsb`` missed at 2.07 LSB and left out the comparator's threshold.
     - serious
     - ``fe`` adds the comparator's threshold found in the same sample. The shares of the sigma
       were worked out (failure note on front-end mismatch); the folding cascodes grew to W4 L2
       and the hold capacitor to 16 x 33 um: -1.46 to +1.57 LSB over 30 samples at tt.
     - ``fe`` rows offset and gain, 30 fixed-seed samples
   * - R3-3
     - ``dbl``, ``droop``, ``si_pm`` and the comparator benches built VGR and VCR with ideal
       buffers and the reference currents with B-sources.
     - serious
     - ``dbl`` and ``droop`` run through ``adc8_core`` with the residue from the real front end,
       read back from H; ``si_pm`` and the comparator benches take VGR, VCR, VBN and I_ref from
       the real ``bias`` and ``vi_ref``. Fixtures left are listed in the datasheet's bench table.
       On the drawn cell this showed the gate-to-IO coupling of R3-9.
     - ``dbl``, ``droop``, ``si_pm``, ``cmp_ofs``, ``cmp_t``
   * - R3-4
     - The staircase read 0.79 LSB against 1 LSB at ss_cold.
     - minor
     - Not traced to one block. The 0.79 LSB is one code flipped at each of two steps (codes 109
       and 225 at ss_cold) whose transitions moved by over 0.5 LSB after offset and gain are
       removed. No block was shown to cause it. After the OTA cascodes, the larger hold capacitor
       and the new cascode line driver, ``conv`` reads 0 LSB at ss_cold (0.0001 LSB worst, at
       ff_hot), so no circuit change was made for this item alone
     - ``conv`` at ss_cold
   * - R3-5
     - The datasheet called the comparator's input stage a shunt-feedback inverter.
     - minor
     - The datasheet describes the NMOS common-source stage on a p-unit load with its feedback
       resistor and complementary followers, and why it is not an inverter.
     - datasheet, design section
   * - R3-6
     - ``bisection_threshold`` in ``benches/measure.py`` was tested but used by no bench.
     - minor
     - Removed with its tests. ``cmp_ofs`` and ``cmp_t`` keep their search in the deck.
     - ``tests/test_measure.py``
   * - R3-7
     - ``make setup`` installed into the interpreter first on PATH, which a Debian Python refuses.
     - minor
     - The requirements go into ``build/venv``, and every Python step of the Makefile and the
       sign-off scripts runs from it.
     - ``.ci/run``
   * - R3-8
     - ``make convert`` ran 12 minutes silently and exited 1 before printing its codes, because a
       row it does not fill was still open.
     - minor
     - The job says how long it takes, prints each step's input and code whenever the converter
       converted, and fails only when no conversion came out.
     - ``make convert``
   * - R3-9
     - The drawn si_cell coupled 5.0 fF from the memory gate to IO, mostly between the gate
       switch's side-by-side metal2 stubs. On the extracted cell the stored residue was off by up
       to 1.2 uA and the converter's gain by 2.7 %.
     - serious
     - The gate switch's G columns join through the device centres and one G line leaves each
       half; IO stays on the outer columns; a grounded metal3 line shields the G track (5.0 to
       1.0 fF). A second pass found that IO's couplings to G, SMP_DELAYED and VGR cost the
       rest: separate switch contacts, jogged control risers, VSS shields and bridges took G-IO
       to 0.43 fF and IO-SMP_DELAYED from 3.6 to 0.54 fF. The extracted cell still reads
       -0.185 % (doubled) and -1.56 % (stored, b = 1) in ``dbl`` at ss_cold and -40 C, against
       -0.019 % and -0.515 % for the schematic, with IO-VGR (9.1 fF) the largest term left. A
       third pass put the J array's IO lines on metal4 over a VDD metal3 plane (IO-VGR 0.35 fF),
       set the gate switches' contacts to the least coverage and bridged IO under the hold
       capacitor (G-IO 0.25 fF). The drawn cell then reads -0.083, -0.235 and -0.379 % (doubled,
       stored b = 0, b = 1) at ss_cold and -40 C against -0.027, -0.075 and -0.159 % for the
       schematic, and -0.563 % with b = 1 at 125 C. About 0.1 fF of G-IO lies inside the switch
       devices. The converter still simulates the schematic cell and the item stays on the
       pending list.
     - ``dbl`` on the extracted cell; ``signoff/si_cell.toml``
   * - R3-10
     - Review of the bias-line change, cases 1 and 2: every PMOS cascode gate hangs on VBPC, so the
       cells' J cascodes and the reference and input copies may leave saturation at the top of
       the bus range at ss_cold, and the reference would then deliver a current that depends on
       the bus voltage while H samples. ``dbl`` shows a matching symptom: the stored residue with
       b = 1 is off by 0.34 to 0.50 % at ss_cold, growing with the residue. An operating point
       with the bus at 1.2 V gives the J and I_ref units 91 mV over V_DSsat and the input copy
       1 mV at ss_cold, and the J cascode in triode at ss and 125 C, so the margin is thin on
       both the unit and the cascode side.
     - serious
     - Traced (see the failure note on the stored residue): the supply margin of the units is not the
       cause (1 nS per J unit at ss_cold). Two effects act at P4's sample instant. The drawn
       ref_array coupled 9.3 fF from RO, which steps with the bus, onto RTOP, the reference OTA's
       sense node, so VGR was still 10 to 40 uV off 125 ns after each bus step. Bus steps also
       moved VCR through the cascodes' gate-drain capacitance, and H's sample rang for about
       23 ns. Fixes: a VDD metal1 line between RTOP and RO (1.46 fF left) and 4.8 pF of PMOS
       capacitance on VBPC in bias. A later trace found every unit and cascode at least 90 mV
       above V_DSsat at both ends of the bus. What is left is VGR still moving at the sample
       instants (the reference loop recovers with about 115 ns against the 125 ns to the
       sample) and the sampling cell's 16 ns settling at 0.5 I_ref at ss and 125 C. With
       ``dbl`` steering the reference as the sequencer does (R3-14), the RO stubs crossing RTOP
       on metal 3 under a VDD cover (RTOP to RO 1.46 to 0.026 fF) and the hold capacitor cut
       from 16 x 33 to 16 x 20 um, the stored residue with b = 1 reads -0.102 % at worst
       (ss_cold, 125 C) and the doubling rows are met at every corner.
     - ``dbl`` cases ``stored_b1`` and ``stored_b0`` at ss_cold, both ends
   * - R3-11
     - Review, case 3: the 10 us wake-up rests on one conversion start per corner; fast and slow
       ramps, a supply dip, the crossed corners and mismatch are not run, and nothing stops a
       conversion that starts early.
     - minor
     - Open. A bench that bisects the earliest correct start per corner and ramp, or a hold-off
       in the sequencer after reset, with the next sequencer work.
     - ``wake`` (outside CI)
   * - R3-12
     - Review, case 4: the driver's 4:1 shunt loop has no stability figure (hand estimate about 95
       degrees), and R3-10 added 4.8 pF of decoupling on VBPC.
     - minor
     - Closed. ``bias_pm`` opens the loop where the shunt drains meet VBPC (a copy of the leaf
       with the drains on their own port, written by the Makefile) and loads the line with the
       whole core. The margin is 82.2 to 86.7 degrees over tt, ss_cold and ff_hot at both
       temperature ends, with a crossing of 6 to 9 MHz. The loop has only about 11 dB of gain,
       so a current step into VBPC still overshoots by 5 to 11 %, which a two-pole fit of the
       loop gain predicts.
     - own row ``pm_bias`` (at least 45 degrees)
   * - R3-13
     - Review of the proposed repair, case 1: the scratch runs that gave -0.108 % held the lower
       cascode line with an ideal source. A real line from a diode branch of 5 to 10 uA on about
       10 pF recovers with 100 to 170 ns, the same ratio to the 125 ns before the sample that
       made VGR fail, and the line would carry the Cgd kicks of every cell's J cascodes and of
       the reference cascodes, with fewer gates to dilute them than VBPC has now.
     - serious
     - The change was not built (see R3-17). Any later second cascode line is run in ``dbl`` and
       ``cmp_ofs`` at ss_cold and ff_hot with its real driver and whole load first.
     - ``dbl``, ``cmp_ofs`` with the real line
   * - R3-14
     - Review, case 2: in the converter the reference stays on BUS from P3 into P4 when b = 1,
       so its output rail moves from the comparator's input level to H's level and never visits
       VPARK. ``dbl`` turns the reference on only in P4, so the rail step it applies, and the
       benefit measured for a separate park node, need not be the converter's. The 1.46 fF left
       from RO to RTOP is untouched by the proposal.
     - serious
     - ``dbl`` now steers the reference as the sequencer does (on with the compare phase, kept
       or parked at P4 by b). The stored residue with b = 1 then reads -0.215 % at ss_cold and
       125 C (-0.243 % before) and is met at every other corner and temperature. Cutting the
       RO to RTOP coupling in the drawing is still open.
     - ``dbl``
   * - R3-15
     - Review, cases 3 and 4: a decoupled second line starts at VDD with every cascode on it
       off, so the lines come up in the order VBN, VBPC, the new line, VGR, and the reference
       loop is open meanwhile. Its 0.1 V offset from two diode branches does not track the
       cascodes' needs from -40 to 125 C or at the crossing with low resistors, where I_ref is
       31 uA. The reference's pass cascode has no stated line.
     - moderate
     - The change was not built (see R3-17), so the bias keeps its one cascode line, whose
       start-up ``bias_up`` covers with the whole core as its load.
     - ``bias_up``, crossings
   * - R3-16
     - Review, cases 6 and 7: without the parked reference as a standing sink, the park block
       must source up to about 28 uA in range and more after an overrange; the second park block
       only sinks and takes a step of I_ref just before the strobe. No park bench shows either
       loop stable, and make-before-break steering could join the two park nodes at a phase edge.
     - moderate
     - The change was not built (see R3-17), so the reference still parks on the one VPARK. The
       park leaf is a pair of replica-biased source and sink followers with no feedback loop of
       its own, so it has no stability row. The overrange case with a following conversion is
       run at tt in ``overrange``.
     - ``overrange`` (outside CI)
   * - R3-17
     - Review, cases 8, 10 and 11: 13 J units give a time constant of about 14 ns at the lowest
       current, still marginal; the smaller hold capacitor instead raises injection and droop by
       1.32 and kT/C noise by 1.15. 13 units break the cell's 4 x 3 drawing, and the supply
       current rises by 30 to 35 uA at tt, not 15 uA.
     - moderate
     - The hold capacitor was made smaller (16 x 20 um) and the J count kept at 12, so the drawing
       and the supply current stay. ``dbl`` at ss and 125 C was run with 16 x 25, 16 x 20 and 13
       units. The smaller capacitor costs about 1.36 times the injection and droop and 1.16
       times the kT/C noise of a held current; pm_si reads 54.1 deg and the copy's droop
       +4.3 nA over 750 ns at worst (ff_hot). The held current's noise is now the model's
       estimate from ``.noise`` (``noise`` deck, run by ``model`` and ``conv``).
     - ``dbl``, ``si_pm``, ``droop``
   * - R4-1
     - ``fe`` on the drawn core: with the drawn si_cell in the converter, no mismatch sample of
       two seeds brackets its threshold, so offset and gain cannot be judged on the extracted
       core.
     - serious
     - Open. ``fe`` now prints its front-end figures even when the threshold lies outside its
       test currents, so the model reads them, but the offset row still needs the threshold.
     - none yet
   * - R4-2
     - Drawn cell's stored residue: with both drawn blocks extracted, ``dbl.gain_err_pct`` reads
       0.247 % at tt and 0.320 % at ff_hot, both at -40 C, and every staircase code is one high.
     - serious
     - Open; the converter rows still simulate the schematic cell (``signoff/pending``).
     - none yet
   * - R4-3
     - ``cmp_pm`` injects between BUS and the comparator's pin, so the input stage's own loop is
       never opened. Broken at MA's gate, it has 35.5 deg at ff_hot, 125 C and -5 uA of input.
     - serious
     - Fixed: ``cmp_pm`` opens the loop at Y over +-I_ref; RIN (6 kOhm) isolates the bus
       capacitance; worst 56.5 deg, ff_hot -40 C, +1 uA (note on the follower loop).
     - ``cmp_pm``
   * - R4-4
     - The OTAs' folding sinks, the bias block's MN1 and the comparator's tail leave saturation
       at ss_cold (-40 C, 1.7 V) and at ff_hot (125 C, 1.9 V).
     - moderate
     - Open.
     - none yet
   * - R4-5
     - Loop benches hold neighbours ideal: BUS and VPARK at 0.8 V in ``vi_in_pm``, capacitors for
       the bus in ``cmp_pm``, inductor ties in ``si_pm``, ideal switches in ``bias_up``.
     - moderate
     - Open; each fixture is named in the datasheet's bench table.
     - none yet
   * - R4-6
     - The sequencer drives the cells through XSPICE bridges whose high level is the final
       supply, so during a supply ramp the controls lead the blocks' own supply, and the logic's
       current is missing from ``idd``.
     - moderate
     - Open.
     - none yet
   * - R4-7
     - Every staircase step sits at a code centre, so ``max_err_lsb`` reads 0 for any transition
       error under 0.5 LSB and then jumps to 1.
     - moderate
     - Open. The model's DNL and INL are the linearity figures, and ``model_diff_lsb`` compares
       the model with the transistors on the same steps.
     - ``model`` (dnl, inl)
   * - R4-8
     - The supply current is given at tt only (451 to 454 uA at ff_hot), and checks that were not
       run are not all stated.
     - minor
     - Open for the supply row, which the specification states at 1.8 V and 27 C; the datasheet
       states which checks were run.
     - ``idd`` at tt

Planted faults
--------------

Each fault is a patch that ``signoff run`` applies to a copy of the project, and each must turn
a passing check into a failing one.

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - Fault
     - Slip
     - Caught by
   * - ``compensation_undersized``
     - The input V-I converter's three large compensation capacitors drawn at 30 x 30 um
       instead of 55 x 55 um.
     - ``vi_in_pm``, row pm_vi_in
   * - ``dummy_switch_oversized``
     - The NMOS dummy of the memory cell's gate switch drawn at both switch units' width
       (1.58 um) instead of one (0.79 um). The doubled residue gains about 550 nA of injection and
       the stored residue 0.4 to 0.6 % of gain error at tt.
     - ``model``, own row dnl_tt: 1.18 LSB at tt against 0.5 (``signoff sim`` on a patched copy
       of commit 35696af); 0.67 to 1.15 LSB over the three corners in the CI run of 6758816,
       where it was still aimed at the row dnl
   * - ``ref_unit_missing``
     - One pass unit left out of the drawn reference array's plan.
     - LVS of ``ref_array`` in its own configuration
   * - ``bit_parity_from_count``
     - The sequencer takes the bit's parity from the current count instead of the next one, so
       in each bit one cell reads H twice and the other not at all.
     - ``seq_tb``, row seq_bench
