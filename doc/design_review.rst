Design review
=============

The plan was reviewed before design work with only the requirements and the
plan to hand, and a second review added DR14 and DR15. DR16 is an
architecture change made while building the OTA, and DR17 and DR18 came from
its review, held the same way. DR19 to DR28 are the parts of closing the
stage over corners and mismatch and of drawing the core, DR29 to DR34
those of the stage model and the encoder, and DR35 to DR43 those of taking
the stage to Nyquist, drawing the comparator and drawing the array. Each row
gives the failing case, its severity, the fix (or the reason for none), the
test or run that covers it, and what that run showed. A run named here is a
``signoff`` bench of ``signoff/mdac.toml``. Since the core was drawn, every
bench that holds the core simulates its extracted netlist (the booster-loop
circuit of ``stability`` excepted, DR25), and the figures of DR19 to DR28 and
the updated outcomes of DR1, DR8, DR9 and DR11 come from those runs. The
outcomes of the other rows were read on the schematic before the core was
drawn, and the README's results table gives the extracted figure of each row.
Outcomes marked *open* have no run yet and stand in ``signoff/pending``.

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
     - Guard in all three testbenches, which since the core was drawn reads
       the headroom between labelled nets of the core rather than devices by
       name (DR25). With the cmc path removed, ``ota_gain`` on the extracted
       core rails and prints no figure, so ``ota_dc_gain`` fails at every
       corner (faults check of ``signoff run signoff/mdac.toml``).
   * - DR2
     - Start-up timed from t = 0 fails a healthy cell on the 100 us ramp, and
       a cell stuck at part current passes.
     - Serious
     - Time from the ramp's end to within 5 % of the final current, 0 if
       already there, no value if the final current is more than 5 % from a
       forced start.
     - ``startup`` at 1 and 100 us ramps and every corner; fault
       ``tests/faults/no_startup_leg.patch`` removes the start-up leg.
     - Met: 0.19 and 0 us at tt, 0.51 and 0 us at ss, 0.002 and 0 us at ff (1
       and 100 us ramps). Without the start-up leg the cell still starts at tt and
       ff through the ramp's coupling into vbp, but gives no value at ss on the
       1 us ramp, so ``startup`` fails (faults check).
   * - DR3
     - The stage run starts with CMFB and latch power-up states, so a sound
       stage fails the output common-mode and stage rows.
     - Serious
     - Supply ramp, up to 10 cycles at zero input left out, Cs at least half
       of Cc, no select before both comparators decide.
     - ``stage`` from a 100 ns supply ramp; its post script writes the
       common mode of every cycle to ``cm_trace.csv``.
     - The output common mode is 1.0 V after the ramp and within 10 mV from
       the tenth cycle (``doc/plots/cm_power_up.png``). Cs was raised from half
       of Cc to Cc after the first run left 32 mV at the first measured cycle
       (``doc/failures.rst``). ``output_cm`` 6.2 to 7.5 mV.
   * - DR4
     - Settling judged with the code forced at the logic misses the
       comparator and switch delays, and a stale code connects for the first
       ns of p2.
     - Serious
     - ``settling`` drives the real flash, logic and units; a unit stays open
       until both of its comparators decide.
     - ``settling`` with steps from code -7 to +7, +7 to -7, and comparator 8
       at 1 mV overdrive, every corner.
     - Met: 0.029, 0.128 and 0.011 mV at tt, ss and ff. ``dac_logic`` shows no
       wrong select over decided, late and undecided pairs, and a select
       follows p2 or a late decision within 0.62 ns at ss.
   * - DR5
     - At 60 deg the loop rings, and the error at 40 ns is 1.6 mV rather than
       the single-pole 0.2 mV.
     - Serious
     - Aim at 65 deg or more at the worst corner, or tau at most 4.3 ns at
       60 deg.
     - ``stability`` and ``settling`` at every corner, read together.
     - Phase margin 82 to 86 deg, and the settling error at 40 ns is 0.13 mV at
       worst (ss). A scratch step of the amplify network settled with one
       3.2 ns time constant and no slow tail at tt.
   * - DR6
     - The outer comparator's low-side devices cut off at +-0.2 V from the
       common mode, so its offset is 1.4 times the centre one.
     - Serious
     - Both input pairs stay conducting there; the bench measures comparator
       14 as ``offset_mv`` and comparator 8 as ``offset_center_mv``.
     - ``comparator`` with 30 fixed-seed samples.
     - Met: sigma 4.05 mV at comparator 14 and 3.78 mV at comparator 8, 30
       samples at tt. Both pairs of comparator 14 conduct at ss (about 4 uA a
       device).
   * - DR7
     - At ss, 1.14 V and 0 C the PMOS cascode leaves saturation over the top
       of the swing and the residue bends.
     - Serious
     - Output CM error budget 10 mV, PMOS stack at about 0.1 V VDSsat each.
     - ``linearity`` at ss, and the DC sweep of the output stack's margins in
       ``doc/core.rst``.
     - ``linearity`` 0.04 mV at ss. The headroom sweep at ss keeps every
       device saturated, 10 mV to spare on the PMOS cascode at 0.85 V. At the
       crossing ff, 1.14 V, 85 C the same deck read 2.28 mV, over the 2 mV
       limit, with both cascodes in triode at +-0.25 V a side, and was mended
       as DR17.
   * - DR8
     - Sampled noise without the summing-node capacitance reads low, and the
       total passes 150 uV.
     - Serious
     - 2kT(C + Cp)/C^2 with C and Cp from the netlist, Cin + Cpar at most
       150 fF.
     - ``noise`` at 85 C at every corner, printing both parts, integrated from
       2.44 kHz (DR22).
     - Met on the extracted core: 132.2, 126.2 and 140.5 uV at tt, ss and ff,
       85 C, with OTA parts of 82.7, 79.4 and 88.7 uV. The OTA part is over its 85 uV
       share at ff and only the total meets the row (``signoff/pending``).
       The attempts are recorded in ``doc/failures.rst``.
   * - DR9
     - The plan's own run caps exceed the CI time.
     - Serious
     - 32-cycle stage run in CI, 100 cycles in ``make sim``, both comparator
       offsets in one run a sample.
     - Wall time of ``.ci/run``, recorded in ``README.md``.
     - A whole ``.ci/run`` in a clean clone took 19.9 min of wall time on 8
       cores (107 CPU minutes) with the core extracted, inside the 30-minute
       aim (DR28). The stage run takes about 6 min a corner and each
       settling run about 3 min, so both exceed the plan's caps of 5 and
       2 min (``signoff/pending``).
   * - DR10
     - The ladder current through the reference impedance shrinks the DAC
       step, and a reconstruction with a nominal 0.5 V errs.
     - Moderate
     - Bench references of 2 ohm with 100 pF, and the reconstruction uses
       vrefp - vrefn at the unit pins in the same cycle.
     - ``stage``.
     - ``stage`` reconstructs with vrefp - vrefn at the unit pins in each
       cycle: 0.23, 0.16 and 0.37 LSB at tt, ss and ff.
   * - DR11
     - A sampling skew between flash and MDAC costs redundancy at high input
       frequency.
     - Moderate
     - The flash latches on the p1e edge; the input band is up to 1 MHz.
     - ``stage`` with a 1 MHz sine input, first by hand and now as the
       project's row ``stage_sine`` (DR21).
     - The first run at tt (schematic, 1 MHz, 32 measured cycles, before the
       sampling gates were mended) found every code equal to the ideal code of
       the input at the p1e crossing and the MDAC's sample matching the input
       about 1.0 ns before that crossing, which uses about 3 mV of the
       redundancy against 1 mV in the budget (``signoff/pending``). After the
       mend of DR21 the ``aperture`` bench (``make aperture``, extracted core)
       measured the flash 0.55 to 0.68 ns after p1e's half crossing and the
       MDAC 0.62 to 1.50 ns before it: a skew of 1.17 to 2.18 ns, 3.7 to
       6.8 mV at 1 MHz full scale, still over the budget's 1 mV and inside
       the 9 mV left unallocated. The stage's SNDR with a moving input is what
       ``stage_sine`` holds.
   * - DR12
     - The common-mode loop in p1 (outputs shorted, no load) has far less
       margin than in amplify.
     - Moderate
     - ``stability`` reports the worse of both phases as
       ``cm_phase_margin_deg``.
     - ``stability`` at every corner.
     - Met: 75.8, 71.0 and 77.7 deg at tt, ss and ff, the worse of the
       two phases.
   * - DR13
     - An encoder that corrects bubbles differently from the DAC gives a code
       that the DAC did not use.
     - Moderate
     - The encoder counts ones.
     - ``logic`` (``tb/encoder_tb.sv``): the flash codes of the model over
       the full scale, every single bubble and 4096 seeded random patterns
       against the DAC's rule; fault ``tests/faults/encoder_first_zero.patch``.
     - Met: no failure in 5349 patterns. The first-zero encoder of the fault
       passes every clean code and fails 4275 patterns, so ``logic_bench``
       fails (faults check).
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
     - ``flash_decisions`` is 0 at tt, ss and ff. With comparator 11 on t25
       instead of t23 (``tests/faults/comparator_tap.patch``) the row fails
       (faults check). The refusal of ``stage.py`` is covered by
       ``tests/test_stage.py``.
   * - DR15
     - The encoder's capture edge is undefined, so it can register the
       comparators while they reset and the code differs from the one the
       DAC applied.
     - Moderate
     - The encoder registers q1 to q14 on the clk rising edge that ends p2,
       which comes before lat falls (the comparators stay decided until p1e
       rises), and its hold check is constrained against lat falling.
     - ``clockgen`` prints lat_fall_ns, the time from clk rising to lat
       falling; ``flow/encoder.sdc`` holds q to that time as its minimum
       input delay, and ``flow`` times hold at the slow and fast corners.
     - Met: lat falls 1.17 ns (ff) to 1.83 ns (ss) after clk rises; the
       routed encoder holds q with 0.93 ns to spare at the slow corner, and
       ``flow.hold_slack_ns`` is 0.418 ns over all paths.
   * - DR16
     - A plain folded cascode on sg13_lv devices reaches about 48.5 dB, short
       of 66 dB, because the NMOS cascodes have an intrinsic gain of 20 to 30.
     - Serious
     - A small booster on each NMOS cascode holds its folding node at vbnc.
       This adds gain boosting, which the specification leaves to a later
       12-bit stage, so the boosters' own loops become part of the design.
     - ``ota_gain`` and ``stability`` at every corner. The boosters' local
       loops are seen only through the main loop's margin.
     - ``ota_gain`` 67.8 to 71.6 dB. The boosters' own loops were reviewed
       afterwards as DR17 and DR18.
   * - DR17
     - At the crossing of ff, 1.14 V and 85 C both output cascodes leave
       saturation at +-0.25 V a side, the gain there falls to 45 dB, and
       ``linearity`` reads 2.28 mV against 2 mV. The booster also holds the
       folding node 18 mV above vbnc at ff because its pair runs at unequal
       drain voltages.
     - Serious
     - Output branch at 41 uA with XM11 64 um, XM9 192 um and a higher vbpc;
       NMOS cascodes at L = 0.5 um; narrow booster pairs; bias cascodes at
       the current density of XM9.
     - The project's row ``residue_linearity_hot_low_supply`` (``linearity``
       at ff, 1.14 V), and the headroom sweeps in ``doc/core.rst``.
     - Mended: 0.96 mV at ff, 1.14 V, 85 C (0.90 mV on the extracted core). The gain at +-0.25 V a side there
       is 52.3 dB (scratch sweep), short of the plan's 60 dB aim, because the
       PMOS cascode stays in triode at a 0.85 V output.
   * - DR18
     - No testbench breaks the booster loops, and a break by hand gave about
       45 deg at tt and ff against the 60 deg that the plan asks of a
       feedback loop.
     - Moderate
     - ``stability`` breaks the n-side booster loop at the cascode gate in
       both phases and prints ``boost_phase_margin_deg``; narrower booster
       pairs raise the margin.
     - The project's row ``boost_phase_margin`` at every corner.
     - Met: 63.9, 64.9 and 65.8 deg at tt, ss and ff.
   * - DR19
     - Passives at one end of their range and transistors at the other (ss
       devices with bcs passives, ff devices with wcs passives) were never
       run, so a bench could stop or a row miss there.
     - Serious
     - ``make crossings-passives`` runs every bench once at both crossings,
       1.14 V and the temperature of the device corner, from
       ``signoff/crossings/passives.toml``, which ``make test`` never runs.
     - ``make crossings-passives``, extracted core.
     - The first run stopped in ``flash`` at ss_bcs (no operating point),
       refused the operating point of ``stability`` at ff_wcs (booster pair
       10 mV from triode) and read ``settling`` 1.03 mV at ff_wcs. Mended: the
       flash bench starts from a supply ramp, the booster followers run at
       half density and the output loads are 100 fF (``doc/failures.rst``).
       Run again, every row is met at both crossings (README); the stretch
       row settling_20msps reads 4.9 and 15.0 mV.
   * - DR20
     - Capacitor mismatch, the OTA's offset and the CMFB's mismatch move the
       residue and its common mode, and only the comparator had a mismatch
       run.
     - Serious
     - The project's rows ``stage_mismatch`` (``stage.error_lsb`` at most
       1 LSB) and ``stage_mismatch_cm`` (``stage.cm_error_mv`` at most 30 mV)
       on three fixed-seed samples of the whole stage with every device's
       mismatch and the real flash; ``make mismatch`` runs 20. In a sample the
       stage bench's flash check stands at 24 mV, three sigma of the allowed
       comparator offset.
     - ``stage_mismatch``, ``stage_mismatch_cm``, ``make mismatch``,
       extracted core at tt.
     - ``stage_mismatch_cm`` met: within 11.1 mV in all 20 samples of
       ``make mismatch``. ``stage_mismatch`` unmet: error_lsb 0.47 to
       2.98 LSB, over 1 LSB in 13 of 20 samples, from the stage's offset
       (OTA input offset sigma 1.17 mV) and capacitor mismatch. Three attempts
       are recorded in ``signoff/attempts/`` and ``doc/failures.rst``. With
       the 0.5 um PMOS cascodes the three samples meet the row, and ``make
       mismatch``'s 7 of 19 over 1 LSB stand in ``signoff/pending``.
   * - DR21
     - A staircase settles before it is sampled, so the tracking of a moving
       input was never judged. A 1.09375 MHz full-scale sine gave 51.6 dB SNDR
       at ss, with the largest errors at the zero crossings.
     - Serious
     - Sampling gates of 12 um PMOS with their wells on the input and 2 um
       NMOS, so the gate's resistance no longer peaks at mid-rail at ss.
       ``stage.py`` gives SNDR and SFDR of the reconstruction with an ideal
       back end (``benches/spectrum.py``, tested in
       ``tests/test_spectrum.py``).
     - The project's row ``stage_sine`` (at least 62 dB at ss, 3 cycles in 29
       samples), and ``make sine-corners`` (7 cycles in 64 samples at every
       corner), extracted core.
     - Met. ``make sine-corners`` gave SNDR 74.8, 68.9 and 72.6 dB and SFDR
       79.2, 72.1 and 77.4 dB at tt, ss and ff; the row reads 70.3 dB at ss in CI (3 cycles in 29 samples). At the passives
       crossings the row's record read 70.9 dB (ss_bcs) and 72.6 dB (ff_wcs).
       The attempts on the sampling gates are recorded in
       ``doc/failures.rst``.
   * - DR22
     - ``noise`` integrated from 1 MHz and left out the input pair's flicker
       noise, which a line monitor sees in its band.
     - Serious
     - Integrate from 2.44 kHz, the lowest bin of a 4096-point record at
       10 MS/s, with bench DC paths that copy the feedback network
       resistively; input pair at L = 0.18 um, booster mirrors at 2 um by
       1 um, booster pairs at 4 um by 1 um.
     - ``noise`` at 85 C at every corner and at both passives crossings,
       extracted core.
     - Met: 132.2, 126.2 and 140.5 uV at tt, ss and ff (85 C), 138.7 uV at
       ss_bcs and 127.2 uV at ff_wcs.
   * - DR23
     - The ``linearity`` bench's operating point converged only through
       ngspice's transient fallback.
     - Moderate
     - The bench starts from a 100 ns supply ramp with every node at zero
       (``uic``), a start that needs no operating point. ``flash`` was given
       the same start after it stopped at ss_bcs (DR19).
     - ``linearity`` and ``flash`` at every corner and at the crossings.
     - Both run without an operating point at tt, ss, ff and the four
       crossings.
   * - DR24
     - The specification judges the DC gain, settling and linearity on the
       extracted core, and no layout existed.
     - Serious
     - ``layout/core.py`` draws the OTA and the CMFB as one cell with the
       kit's PCells: input pair in common centroid with dummies, the other
       matched groups mirrored or cross-coupled, a substrate and well tie
       ring, every port labelled (``doc/layout.rst``).
     - ``signoff run signoff/core.toml``: DRC, LVS, extraction and
       ``ota_dc_gain`` on the core alone at every corner.
     - ``SIGNOFF PASS``: no DRC errors, LVS match, ``ota_dc_gain`` 71.7, 72.8
       and 69.4 dB at tt, ss and ff on the extracted core.
   * - DR25
     - The extracted core is flat and renumbered, so the operating-point
       guard that read devices by name and the booster-loop break that cut
       the ``ota`` subcircuit out of the netlist no longer reach the OTA.
     - Serious
     - The guard reads the headroom between labelled nets of the core; the
       common-mode loop is broken at a port pair of ``core``. The booster
       loop stays on the OTA schematic, with the extracted wire loads of its
       inner nets added (``benches/boost_loop_loads.spice``), because no port
       of the drawn core reaches the cascode gates.
     - ``ota_gain``, ``stability`` and ``noise`` on the extracted core; fault
       ``tests/faults/no_dc_path.patch``.
     - The guard refuses the railed operating point of the fault on the
       extracted core (faults check). ``boost_phase_margin`` is a schematic
       figure with the drawn core's wire loads, and says so in the README.
   * - DR26
     - Two kit rules are not in the DRC deck that signoff runs: LU.b (N+
       outside a well within 20 um of a substrate tie) and the spacing beside
       wide lines.
     - Moderate
     - ``layout/rules.py`` (klayout.db) measures both on the core's GDS and
       prints the worst cases; a missing or empty GDS fails.
     - The project's rows ``latchup_tie_distance`` and ``wide_line_space``
       of ``signoff/core.toml``; ``tests/test_rules.py`` on small layouts
       drawn by the test.
     - Met: worst LU.b distance 13.1 um, no wide-line spacing error. The
       tests give one passing layout, one violating each rule, and a missing
       and an empty GDS, which fail.
   * - DR27
     - A via left out where a drain jog meets its track leaves a device on a
       floating wire, which DRC does not see.
     - Moderate
     - LVS of the drawn core against its schematic.
     - Fault ``tests/faults/missing_drain_via.patch`` of
       ``signoff/core.toml``, applied to a copy of ``layout/core.py``.
     - Caught: LVS fails with the fault (faults check of
       ``signoff run signoff/core.toml``).
   * - DR28
     - Extraction, the stage mismatch row and the sine row add CPU time to a
       CI run that already took 30.2 minutes in a clean clone.
     - Serious
     - Stage runs of 42 cycles (32 measured), the extracted core at 272 elements (wider
       fingers where no bias device copies them), a sine row of 3 cycles in
       29 samples, three mismatch samples in CI.
     - Wall time of ``.ci/run`` in a clean clone on 8 cores.
     - 19.9 min of wall time in a clean clone on 8 cores (107 CPU minutes):
       the rows of ``signoff/mdac.toml`` 13.7 min, its faults 6.0 min, the
       drawn core's configuration and the tests under half a minute. Two
       earlier clean clones with the same circuits and benches took 22.2 and
       25.0 min. Before the
       core was drawn, a clean clone on an 8-core machine of the same kind
       had taken 30.2 min.
   * - DR29
     - The model's parameters come from benches that hold the code at zero
       (``linearity``) or hold no code (``noise``, the ladder), so a slip in
       a DAC unit's references or selects leaves them as they were, and the
       model then describes a stage that the circuit is not.
     - Serious
     - The ``model`` bench runs the transistor stage at sixteen levels a
       code step apart, which meet every code from -7 to +7, and the model
       at the same inputs; ``model_agreement`` holds the worst residue
       difference to 1 mV at every corner.
     - ``model`` at tt, ss and ff; fault
       ``tests/faults/unit_reference_crossed.patch`` crosses unit 5's
       references in ``spice/mdac.spice``.
     - Met: 0.22, 0.48 and 0.11 mV at tt, ss and ff (clean-clone CI). With
       the fault the row reads 806 to 940 mV at the three corners and fails
       (faults check).
   * - DR30
     - The transistors are silent in a transient run, and the model's sampled
       noise (110 to 141 uV at the input, about 1 mV at the residue) would
       take a noisy model past 1 mV of a noiseless stage. An unseeded draw
       would also give another figure in every run.
     - Moderate
     - The agreement runs the model with its noise draw at zero. The noise
       enters the pipeline record of ``model.sndr_db`` from a fixed seed
       (Box-Muller on ``$random`` with its own seed variable).
     - ``model`` (``model/agreement_tb.sv``, ``model/pipeline_tb.sv``);
       ``tests/test_model.py``.
     - Two runs of the pipeline record on the same parameters wrote the same
       file, byte for byte; the tests
       check the residue equation and the ideal converter's 61.6 dB.
   * - DR31
     - XSPICE bridges default to 1 ns of delay. Between the stage and the
       encoder that would move the encoder's clk against q by as much as
       the 1.17 ns from clk rising to lat falling, its whole hold window.
     - Moderate
     - The bridges of ``benches/stage.sp`` are set to 10 ps, and an unknown
       encoder bit reads as half the supply, which the stage bench refuses.
     - ``stage`` at every corner; ``tests/test_stage.py``.
     - The encoder's code agreed with the count of comparators high in
       every measured cycle of every stage run.
   * - DR32
     - A stage bench that counts the comparators itself passes an encoder
       whose code differs from the DAC's.
     - Moderate
     - ``stage.error_lsb`` takes D from the encoder's output one cycle
       later, and the count stays as a cross-check that must agree. The deck
       notes in ``encoder.txt`` whether the encoder ran, and the bench prints
       ``encoder_cycles``, the measured cycles whose code came from it. The
       three mismatch samples and the sine row leave the encoder out and
       count the comparators (DR34).
     - ``stage`` at every corner; ``tests/test_stage.py`` (an encoder that
       slips a code, an unknown output, swapped comparator columns, a missing
       or unreadable ``encoder.txt``).
     - The nominal stage rows at tt, ss and ff are met with D from the
       encoder in all 32 measured cycles.
   * - DR33
     - An encoder register without a reset, or one whose reset misses a
       path, gives the back end unknown codes after power-up.
     - Moderate
     - An asynchronous active-low reset clears the register that holds q.
     - ``logic`` (``tb/reset_tb.sv``): q and rst_n unknown at the start,
       six checks through reset, unknown q and release.
     - Met: no unknown output bit after reset.
   * - DR34
     - The model bench and its planted fault add three corners each of a
       linearity run and a stage run to CI, and signoff reruns a fault's row
       at the three corners one after another. The encoder's bridges in the
       stage bench double its analog time points (14 against 7.5 CPU seconds
       a cycle at tt).
     - Serious
     - The model's linearity run takes eleven levels, and its sixteen levels
       run as two stage runs of eight; the three run side by side, each on
       one thread in its own folder, and the stage runs leave the encoder
       out. The stage bench keeps the encoder in its nominal runs at tt, ss
       and ff; its three mismatch samples and the sine row count the
       comparators (``at = { encoder = 0 }``), and these long rows come first
       among the project's rows so that signoff starts them early. The logic
       fault runs on the encoder's bench, which takes under a second, and the
       flow about a minute.
     - Wall time of ``.ci/run`` in a clean clone on 8 cores.
     - A clean clone with the encoder in every stage run and the long rows
       last took 31.3 minutes (rows 22.5, faults 8.5). The encoder's cost
       was later traced to ngspice lowering ``trtol`` to 1 in any deck with
       an XSPICE device (``doc/failures.rst``); with ``xtrtol`` at 7 a run
       with the encoder steps as one without it, so every stage run now
       carries the encoder, and the model's sixteen levels run as one stage
       run beside its linearity run. See the README's CI time.
   * - DR35
     - The skew between the flash's decision and the MDAC's sampled instant
       cannot be brought to the budget by the top-plate switch alone: the
       NMOS switch opens while p1e is near 0.75 V, and the flash decides
       0.55 to 0.68 ns after p1e's half crossing.
     - Serious
     - The top-plate switch is 4 um (8 um pushed ``sampling_track`` past its
       limit). Delaying p1e and p1 behind lat by two delay cells and by one
       brought the skew at ss to 0.53 and 1.03 ns, but the MDAC then sampled
       the comparators' kick, 1.6 and 0.6 % of the input, and
       ``stage_typical`` failed (``signoff/attempts/sampling_skew_*.txt``);
       p1e and lat again come from one node. lat is never moved.
     - ``make aperture`` at tt, ss, ff and at ss with 85 C; the staircase
       pair of ``benches/kick.py`` (``record`` bench at tt, with and without
       the delay).
     - Open: the skew is 1.09, 1.49 and 0.83 ns at tt, ss and ff and 1.56 ns
       at ss with 85 C (``make aperture``, extracted core and comparators),
       against 0.49 ns from the budget. The row ``sampling_skew`` stands in
       ``signoff/pending`` after three recorded attempts.
   * - DR36
     - A sine row cannot see the redundancy used: the reconstruction did not
       clip the residue at the back end's +-0.5 V.
     - Serious
     - The sine's reconstruction clips the residue at +-0.5 V and counts the
       clipped samples (``reconstruct_clipped``); the skew is a row at ss
       (``sampling_skew``); ``flash_decisions`` stays the check of a wrong
       tap, and the staircase keeps its 7 mV guard.
     - ``stage_sine`` and ``stage_sine_nyquist`` at ss; ``make
       sine-frequencies`` at tt, ss and ff; ``tests/test_stage.py`` (a
       residue inside the range, one beyond it each way, a garbled record).
     - Met for the sine rows: ``stage_sine`` 73.5 dB and ``stage_sine_nyquist``
       66.9 dB at ss (``signoff run signoff/mdac.toml`` of this tree), and
       ``make sine-frequencies`` no lower than 65.1 dB at any corner up to
       4.84 MHz, with no clipped residue; the skew row is open (DR35).
   * - DR37
     - The redundancy budget leaves nothing once the stage offset is
       counted.
     - Serious
     - The budget is closed from measured figures in ``doc/flash.rst``; the
       extracted comparator's nominal offset is judged in its own
       configuration (``comparator_systematic_offset``, at most 0.5 mV).
     - The budget table of ``doc/flash.rst``; ``signoff run
       signoff/comparator.toml``; ``sampling_skew``.
     - Closes at the 1 MHz band edge with 2.5 mV to spare at ss with 85 C
       only with the comparator testbench's ladder share, which the whole
       stage exceeds; does not close at 4.84 MHz, where the skew at ss uses 21.8 mV of the
       7.2 mV left (``doc/flash.rst``). ``comparator_systematic_offset`` is met: the
       extracted comparator alone reads at most 0.087 mV at tt, ss and ff.
   * - DR38
     - Folding the units into one drawn array breaks the crossed-reference
       fault, the block benches and the model's agreement.
     - Serious
     - ``spice/array.spice`` instantiates the seven ``dac_unit``, the
       ``flip_unit`` and the ``vg_switch``, which stay its schematic, and
       ``spice/mdac.spice`` holds ``array``, ``core`` and ``bias``. The
       planted fault ``tests/faults/unit_selects_crossed.patch`` exchanges
       unit 5's up and dn selects (and their complements) between
       ``dac_logic`` and ``mdac`` in ``spice/stage.spice``. ``clockgen``,
       ``dac_logic`` and ``switches`` load the phases and selects with
       ``array``, and ``benches/power.sp`` reads ``spice/stage.spice`` and
       ``spice/mdac.spice`` with each block's vdd renamed. The static bench
       ``benches/unit_weights.sp`` gives the seven unit weights, which the
       model takes as parameters (e = vin - Vref/8 sum d_k (1 + w_k)) and
       which are the array configuration's own row.
     - ``model`` at tt, ss and ff with the array extracted; the fault run;
       ``unit_weights`` in ``signoff/array.toml``; ``tests/test_model.py``
       (a weight moves the residue only where its unit is switched).
     - Met: in the clean clone of commit 5d64435 the extracted array's unit
       weights are within 0.0033, 0.0030 and 0.0034 LSB of Vref/8 at tt, ss
       and ff (``signoff run signoff/array.toml``), and ``model_agreement``
       reads 0.063, 0.380 and 0.040 mV at tt, ss and ff with the array, core
       and comparators extracted. With the fault the row reads 949, 962 and 929 mV and
       fails (faults check). The block benches
       on the extracted array meet their rows: ``clock_nonoverlap`` 1.29 ns,
       ``clock_early`` 1.37 ns, ``select_delay`` 0.68 ns and
       ``sampling_track`` 0.026 mV at their worst corners.
   * - DR39
     - Repeating rows in the new configurations overruns the CPU budget.
     - Moderate
     - ``signoff/comparator.toml`` and ``signoff/array.toml`` each have one
       short row of their own (the comparator's nominal offset, the unit
       weights of the array alone around an ideal amplifier), the 64-sample
       sines run by make target, and CI holds one short record near Nyquist
       at ss (``stage_sine_nyquist``, 14 cycles in 29 samples). The switch
       fingers are 4 to 12 um wide, so the extracted array holds 144 devices
       where the former 2 to 4 um fingers would give 499.
     - CI time and CPU minutes of a clean clone (README).
     - Met: the clean clone of commit 5d64435, with every bench of the stage
       on the extracted array, core and comparators, took 29.0 minutes and
       168.9 CPU minutes against 30 and 170 (README, CI time); the clone of
       commit f1debd0, with the same simulations, took 33.9 and 188.3 two
       hours earlier, so the margin is within the machine's spread. The
       array's own configuration adds 3.1 to 4.7 minutes of runs, beside the
       stage's.
   * - DR40
     - A best-fit line hides a missing code: a 1 LSB step at one transition
       reads 0.49 LSB after the line.
     - Minor
     - ``benches/stage.py`` gives the step at each of the fourteen
       transitions, less the line's slope across it (``step_lsb``), and the
       best-fit deviation; the row ``stage_mismatch_steps`` holds the largest
       step to 0.5 LSB in every sample of ``stage_mismatch``.
     - ``tests/test_stage.py`` (a known line, a 1 LSB step that reads 0.955
       LSB and fails a 0.5 LSB row, unequal steps in both orders, a garbled
       record); ``stage_mismatch_steps``; ``make mismatch``.
     - Met: the 1 LSB step reads 0.955 LSB and fails a 0.5 LSB row in the
       pytest case; step_lsb is 0.10 to 0.15 LSB in the nominal stage runs
       and 0.13 to 0.16 LSB in the three samples of ``signoff run
       signoff/mdac.toml``, and at most 0.20 LSB over the 20 samples of
       ``make mismatch`` (extracted core and comparators).
   * - DR41
     - The input check refused a sine near Nyquist, because the sampling
       network's charge through 50 ohm lowers the SNDR at the pins.
     - Minor
     - The stimulus is checked ahead of the 50 ohm sources (``srcp``,
       ``srcn``).
     - ``make sine-frequencies`` to 4.84 MHz at tt, ss and ff.
     - Met: every record of ``make sine-frequencies`` gives its figure, 65.1
       to 74.9 dB SNDR at 0.16 to 4.84 MHz at tt, ss and ff (extracted core
       and comparators).
   * - DR42
     - The encoder's hold rested on a typed figure in ``flow/encoder.sdc``.
     - Minor
     - The clockgen bench gives lat's fall after clk rising
       (``lat_hold_ns``), and the row ``lat_hold`` holds it at the figure of
       ``flow/encoder.sdc`` (1.15 ns) or more at every corner.
     - ``lat_hold`` at tt, ss and ff.
     - Met: lat falls 1.41, 1.83 and 1.17 ns after clk rises at tt, ss and
       ff (``signoff run signoff/mdac.toml``, schematic clockgen), 1.95 ns at
       ss with 85 C (``make crossings``).
   * - DR43
     - The small-signal benches never see the array: ``noise``,
       ``stability`` and ``ota_gain`` build the amplify network from bare
       capacitors with a 20 fF estimate on each summing node.
     - Moderate
     - ``noise`` and ``stability`` take ``array`` held in amplify (p2 on,
       every unit at mid for the noise, whose mid switches are the noisiest
       path, and every unit up for the margins, whose switch resistance
       adds the least lead), and ``noise`` takes a second array held in
       sampling for the kT/C term. ``ota_gain`` keeps its bare network,
       because its row is the open-loop gain. The 20 fF from the array to
       the OTA inputs stays an estimate in both benches and in
       ``spice/mdac.spice``.
     - ``input_noise``, ``phase_margin`` and ``cm_phase_margin`` at tt, ss
       and ff with the array extracted.
     - Met: ``input_noise`` 136.3, 130.7 and 144.9 uV at tt, ss and ff
       (85 C), ``phase_margin`` 86.3, 87.4 and 85.0 deg and
       ``cm_phase_margin`` 74.5, 70.0 and 79.2 deg (clean clone of commit
       f1debd0, extracted array and core). The sampled term now sees 155 to
       162 fF on each summing node at the sampling instant, against 75 fF
       with the bare network, because the drawn array's summing-node wiring
       is 74 fF a side against the former 8 fF estimate.
   * - DR51
     - A full-scale residue settles with a slow tail at 1.14 V and 85 C.
     - Serious
     - PMOS cascodes 0.5 um long; XP5 at 5 um.
     - ``settling_hot_low_supply`` at ss_hot and ff_wcs.
     - Met: 0.67 and 0.48 mV, from 1.22 and 1.09 mV.
