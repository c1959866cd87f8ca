Design review
=============

The plan was reviewed before design work by reviewers who had only the
requirements and the plan, and a second review added DR14 and DR15. DR16 is an
architecture change made while building the OTA. Each row
gives the failing case, its severity, the fix (or the reason for none), the
test or run that covers it, and what that run showed. A run named here is a
``signoff`` bench of ``signoff/mdac.toml`` on the schematic unless the row says
otherwise. Outcomes marked *open* have no run yet and stand in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 24 8 24 20 19

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Outcome
   * - DR1
     - Summing nodes and cmc float in ``.ac`` and ``.noise``, so the output
       common mode rails and small-signal figures describe a railed
       amplifier.
     - Serious
     - 1 Tohm noiseless DC paths to vcmi and vctl, and no figure unless both
       outputs are within 30 mV of 0.6 V with every OTA device saturated.
     - Operating-point guard in ``ota_gain``, ``stability`` and ``noise``;
       fault ``tests/faults/no_dc_path.patch`` removes the cmc path.
     - OUTCOME_DR1
   * - DR2
     - Start-up timed from t = 0 fails a healthy cell on the 100 us ramp, and
       a cell stuck at part current passes.
     - Serious
     - Time from the ramp's end to within 5 % of the final current, 0 if
       already there, no value if the final current is more than 5 % from a
       forced start.
     - ``startup`` at 1 and 100 us ramps and every corner; fault
       ``tests/faults/no_startup_leg.patch`` removes the start-up leg.
     - OUTCOME_DR2
   * - DR3
     - The stage run starts with CMFB and latch power-up states, so a sound
       stage fails the output common-mode and stage rows.
     - Serious
     - Supply ramp, up to 10 cycles at zero input left out, Cs at least half
       of Cc, no select before both comparators decide.
     - ``stage`` from a 100 ns supply ramp; its post script writes the
       common mode of every cycle to ``cm_trace.csv``.
     - OUTCOME_DR3
   * - DR4
     - Settling judged with the code forced at the logic misses the
       comparator and switch delays, and a stale code connects for the first
       ns of p2.
     - Serious
     - ``settling`` drives the real flash, logic and units; a unit stays open
       until both of its comparators decide.
     - ``settling`` with steps from code -7 to +7, +7 to -7, and comparator 8
       at 1 mV overdrive, every corner.
     - OUTCOME_DR4
   * - DR5
     - At 60 deg the loop rings, and the error at 40 ns is 1.6 mV rather than
       the single-pole 0.2 mV.
     - Serious
     - Aim at 65 deg or more at the worst corner, or tau at most 4.3 ns at
       60 deg.
     - ``stability`` and ``settling`` at every corner, read together.
     - OUTCOME_DR5
   * - DR6
     - The outer comparator's low-side devices cut off at +-0.2 V from the
       common mode, so its offset is 1.4 times the centre one.
     - Serious
     - Both input pairs stay conducting there; the bench measures comparator
       14 as ``offset_mv`` and comparator 8 as ``offset_center_mv``.
     - ``comparator`` with 30 fixed-seed samples.
     - OUTCOME_DR6
   * - DR7
     - At ss, 1.14 V and 0 C the PMOS cascode leaves saturation over the top
       of the swing and the residue bends.
     - Serious
     - Output CM error budget 10 mV, PMOS stack at about 0.1 V VDSsat each.
     - ``linearity`` at ss, and the DC sweep of the output stack's margins in
       ``doc/core.rst``.
     - OUTCOME_DR7
   * - DR8
     - Sampled noise without the summing-node capacitance reads low, and the
       total passes 150 uV.
     - Serious
     - 2kT(C + Cp)/C^2 with C and Cp from the netlist, Cin + Cpar at most
       150 fF.
     - ``noise`` at 85 C at every corner, printing both parts.
     - OUTCOME_DR8
   * - DR9
     - The plan's own run caps exceed the CI time.
     - Serious
     - 32-cycle stage run in CI, 100 cycles in ``make sim``, both comparator
       offsets in one run a sample.
     - Wall time of ``.ci/run``, recorded in ``README.md``.
     - OUTCOME_DR9
   * - DR10
     - The ladder current through the reference impedance shrinks the DAC
       step, and a reconstruction with a nominal 0.5 V errs.
     - Moderate
     - Bench references of 2 ohm with 100 pF, and the reconstruction uses
       vrefp - vrefn at the unit pins in the same cycle.
     - ``stage``.
     - OUTCOME_DR10
   * - DR11
     - A sampling skew between flash and MDAC costs redundancy at high input
       frequency.
     - Moderate
     - The flash latches on the p1e edge; the input band is up to 1 MHz.
     - ``stage`` with a 1 MHz sine input, once by hand.
     - OUTCOME_DR11
   * - DR12
     - The common-mode loop in p1 (outputs shorted, no load) has far less
       margin than in amplify.
     - Moderate
     - ``stability`` reports the worse of both phases as
       ``cm_phase_margin_deg``.
     - ``stability`` at every corner.
     - OUTCOME_DR12
   * - DR13
     - An encoder that corrects bubbles differently from the DAC gives a code
       that the DAC did not use.
     - Moderate
     - The encoder counts ones.
     - The encoder's self-checking bench with bubbled patterns.
     - OUTCOME_DR13
   * - DR14
     - A comparator threshold error inside the redundancy is absorbed by the
       reconstruction, so the stage figure hides a flash that decides
       wrongly.
     - Serious
     - A nominal ``flash`` bench applies every threshold +-7 mV (28
       decisions) with the real ladder, clocks and source impedance, held to
       the project's row ``flash_decisions`` (no wrong decision) at every
       corner. ``stage.py`` gives no figure when a code differs from the
       ideal one at an input more than 7 mV from every threshold.
     - ``flash`` at every corner; ``tests/test_stage.py`` cases with a wrong
       code.
     - OUTCOME_DR14
   * - DR15
     - The encoder's capture edge is undefined, so it can register the
       comparators while they reset and the code differs from the one the
       DAC applied.
     - Moderate
     - The encoder registers q1 to q14 on the clk rising edge that ends p2,
       which comes before lat falls (the comparators stay decided until p1e
       rises), and its hold check is constrained against lat falling.
     - The encoder's bench and flow, once the encoder is built.
     - OUTCOME_DR15
   * - DR16
     - A plain folded cascode on sg13_lv devices reaches about 48.5 dB, short
       of 66 dB, because the NMOS cascodes have an intrinsic gain of 20 to 30.
     - Serious
     - A small booster on each NMOS cascode holds its folding node at vbnc.
       This adds gain boosting, which the specification leaves to a later
       12-bit stage, so the boosters' own loops become part of the design.
     - ``ota_gain`` and ``stability`` at every corner. The boosters' local
       loops are seen only through the main loop's margin.
     - OUTCOME_DR16
