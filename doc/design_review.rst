Design review findings
======================

The plan of lemur-quad was reviewed twice before design work. The first review worked
concrete cases with short ngspice runs and hand arithmetic (findings R1 to R8). Its
figures are those of the design review of the plan and were not run again here unless a
run of this repository is named beside them. The second review was a reading of the plan
and the specification, with no simulation (cases S1 to S4). A third round, held before
the second release, checked the layout plan with schematic runs (findings R9 to R13) and
replaced the rule of case S2. A fourth round, held before the rest of the third release,
took up the ring VCO's specification, its output chain and load, and the budgets (findings
R14 to R19). No limit was eased for any
finding. The last column names the test (file and test name) or the run (command and
corner) that holds each finding in this repository, and says "not built yet" where
nothing does.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Inverter LO buffers fed with 300 mV per side lose the LO at the ss corners. In
       the design review, a self-biased inverter's gain at 5.24 GHz fell to 0.49 at
       ss_cold_low, and a wider inverter did not help because gm/C stays the same.
     - high
     - The LO path is chosen first with a buffer bench at tt, ss_hot_low, ss_cold_low
       and ff_cold_high, with CML as the first candidate. The bench chose a split-gate
       inverter (NMOS and PMOS gates AC-coupled apart, each biased at its own
       threshold). Its outputs are AC-coupled to the switch gates, which take a replica
       gate bias. ss_cold_low is a sign-off corner.
     - Run ``w20`` of ``python3 studies/lo_path.py`` (the LO path report, section
       Candidates): 571 mV peak per side at ss_cold_low for the split-gate inverter
       against 360 mV for the tuned CML stage, and under 1 mV for the inverter chain at
       both ss corners. The least swing over the corners and the corners under 0.5 V
       are picked by ``worst`` in ``studies/lo_path.py``, tested by
       ``tests/test_lo_path.py::test_corner_just_under_the_needed_swing_is_short``
       and ``test_least_swing_and_greatest_current_in_both_orders``. The delivered
       swing after extraction is ``gate_swing_mv``, printed by ``benches/conversion.py``
       at the four corners of ``signoff run signoff/passive_mixer.toml`` and tested by
       ``tests/test_conversion.py::test_gate_swing_is_the_weaker_side``. The switch
       model takes the delivered swing at each corner from ``data/lo_path/drive.csv``
       through ``LoDrive`` in ``src/lemur_quad/optimise.py``, tested by
       ``tests/test_optimise.py::test_drive_at_a_measured_corner`` and
       ``test_drive_between_two_temperatures_in_either_order``. The two-tone bench
       (``benches/two_tone.sp``) runs at ss_cold_low in every ``signoff run``.
   * - R2
     - A plain four-stage inverter ring ran at 3.6-3.9 GHz at tt in the design review
       and cannot reach the band. With a 2.35x corner spread, one control puts at most
       one sweep point in the band.
     - medium
     - Multipath or CML cells, coarse band bits for the spread, VCTRL for about
       0.5 GHz, a band-edge search with at least five points inside the band, and
       non-oscillating points in ``may_fail``.
     - The cell report (``python3 studies/vco_cells.py``, ``reports/vco_cells.md``)
       runs the inverter, multipath and CML rings unloaded at the four corners, and
       the CML cell was chosen. ``benches/tuning.py`` searches the coarse codes and
       puts six points inside the band at each corner, tested by
       ``tests/test_oscillation.py::test_five_points_inside_the_band_are_enough`` and
       ``test_four_points_inside_the_band_are_not``. A point that gives no frequency is
       handled in the command itself, because ``may_fail`` covers only the failed
       measures of a deck: it is never read as a frequency
       (``tests/test_tuning.py::test_a_silent_point_in_the_band_is_never_read_as_a_frequency``
       and ``test_a_ring_that_never_starts_prints_nan_and_never_zero``). The layout is
       not built yet (``ring_vco:*`` in ``signoff/pending``).
   * - R3
     - Seven corners with a level-swept P1dB, a 40-sample fault re-run and NF at every
       corner took 80-107 minutes on two cores in the design review's estimate,
       against a 60-minute CI.
     - high
     - Four sign-off corners, P1dB by bracket and bisection in one deck, the half-width
       fault aimed at the corner feedthrough row, and NF at tt only.
     - The four corners are the ``[[corner]]`` tables of the locked
       ``signoff/passive_mixer.limits.toml``, which ``signoff/passive_mixer.toml``
       includes. CI time on two cores is ``taskset -c 0,1 bash .ci/run``, recorded in
       the closing note of each issue that changes a bench. The P1dB search is
       ``benches/compression.py``, at most six runs a corner, tested by
       ``tests/test_compression.py::test_search_closes_a_quarter_db_within_six_runs``.
       All five faults are in ``signoff/passive_mixer.toml``, the half-width fault
       aimed at ``lo_feedthrough_corners`` (four feedthrough runs). The three layout
       faults took about 1 CPU-minute in the faults check of the run named under R12.
       The noise bench runs at tt only, as the row ``nf_dsb`` names.
   * - R4
     - In the design review's estimate every grid point running every row costs 203
       CPU-minutes (421 with NF), more than one issue can hold.
     - high
     - The grid runs outside CI with the shortest benches, and design work uses
       ``signoff sim --corner``.
     - Not built yet (``make corners``). Listed as ``lemur_quad:corner_grid``.
   * - R5
     - In the design review's estimate a 2 us noise record at 2 ps saving every node of
       an RC netlist needs about 2.4 GB a run.
     - medium
     - NF at tt only in CI, 2 us, only the IF nodes saved, ``minutes`` set.
     - One tt noise run on the extracted netlist under ``/usr/bin/time -v`` (``signoff sim
       signoff/passive_mixer.toml noise --corner tt``, the noise report): 2.02 us at the
       4 ps step with only v(ifp) and v(ifn) saved, 765 s of user time and a peak
       resident set of 116 864 kB. The bench's ``[[bench]]`` sets ``minutes = 45``.
   * - R6
     - A grid point that misses a row cannot be added to the locked corners, and a
       pending row with no run under it goes ungated.
     - medium
     - The point becomes a ``[[corner]]`` of the project's own configuration, with its
       row pending.
     - Not built yet. It applies with the first grid run.
   * - R7
     - In the design review, the operating-point cgg omitted the overlap capacitance
       (15 fF against 35 fF for a 20 um switch).
     - high for the tables
     - Cgg is taken from the AC gate current.
     - ``tests/test_lut.py::test_overlap_case_of_the_design_review`` holds the table's
       Cgg of a 20 um switch at Vgs 1.2 V (tt, 27 C) against a second AC gate-current
       run within 2% and checks that the operating-point cgg is under half of it. The
       lookup-table report prints both (33.9 fF against 14.1 fF, from
       ``lemur-quad lut --jobs 2``).
   * - R8
     - A figure of -55 dB against a lone max of -40 dB was read as failing signoff's
       rule on negative figures.
     - none
     - No change. A probe in the design review passed such a figure.
     - No test here, because the rule is signoff's own. The feedthrough bench prints
       such figures (about -38 dB) in every ``signoff run``.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 30 24

   * - Case
     - Failing case
     - Rule for the part
     - Covered by
   * - S1
     - The P1dB search brackets at -6 and +6 dBm. A mixer already compressed by 1 dB
       at -9 dBm closes its bisection on -6 dBm from above, so no figure below the
       limit could fail the row.
     - When the -6 dBm run is already compressed by 1 dB or more, the bracket moves
       down towards -30 dBm and the true figure is printed.
     - ``benches/compression.py`` moves the bracket down, tested by
       ``tests/test_compression.py::test_compressed_at_minus_six_moves_the_bracket_down``
       and ``test_just_past_the_limit_prints_below_it``.
   * - S2
     - In a double-balanced quad no mirror maps M1 (RFP to IFP, gate LO+) onto a switch
       from RFN to IFN gated by LO-, so one axis can swap only two of the three twin
       pairs, and a check that demands three empty mirror XORs fails every correct
       quad.
     - Replaced by R9. The rule first written here mirrored the LO and IF pairs and
       kept each RF net on the axis, which makes the LO couplings add at the IF port.
       The axis swaps the RF and LO pairs and maps IFP and IFN each onto itself, and
       the twins that must cross it do so in the crossover window of R10.
     - See R9 and R10.
   * - S3
     - With VCTRL tuning about 0.5 GHz, a code's centre must lie within a ratio of
       1.057, so eight codes cover at most 1.56x of spread against 2.35x. Dies between
       the sign-off corners would have no code that covers the band.
     - At least 16 coarse codes (five bits) with steps of at most 5% and a total range
       above 2.35x, chosen before the delay cells are sized.
     - ``lemur-quad size-vco`` holds every step of the bank to 4.5% in its model and
       its range above the CML cell's spread over the grid and the resistor and
       capacitor corners (1.43 against 1.42 in the model). The CML cell spreads far less
       than an inverter ring, so four bits do. On the schematic the largest step is 3.84%
       (``python3 studies/vco_bank_steps.py --jobs 3`` at the four corners, commit
       07e17a9, ``reports/vco_bank_steps.md``). The rules are tested
       by ``tests/test_vco_sizing.py::test_a_step_just_over_the_rule_is_refused`` and
       ``test_bank_range_just_under_the_spread_is_refused``.
   * - S4
     - The tuning rows pass with a gap inside the band when the low and high edges
       come from different coarse codes.
     - At each corner the lowest and highest frequency and the tuning-gain linearity
       come from one coarse code swept by VCTRL alone across 5.14-5.35 GHz.
     - ``oscillation.choose_code`` in ``src/lemur_quad/oscillation.py`` picks one code
       whose sweep alone covers the band, and every tuning figure comes from it, tested by
       ``tests/test_oscillation.py::test_a_code_that_covers_only_just_is_chosen``,
       ``test_a_code_that_misses_by_a_step_leaves_a_gap`` and
       ``test_points_of_two_codes_are_refused``.

Third review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R9
     - The axis of case S2 swaps M1 with M3, so a coupling from OP to IFP is mirrored by
       one from ON to IFN, and the two add at the IF port.
     - high
     - One vertical axis maps LOP to LON, RFP to RFN and every LO-side twin to its twin,
       and IFP, IFN, the supplies and the bias nets each onto themselves, so M1 swaps
       with M4 and M2 with M3. IFP and IFN are each one symmetric tree across the axis.
     - ``tests/test_mirror_axis.py``. On the schematic at tt with the feedthrough
       bench's deck, 4 fF from OP to IFP and 4 fF from ON to IFN read -31.58 dB
       (``test_twins_coupled_to_both_if_nodes_add``, above -35 dB), and 4 fF from OP
       and from ON to IFP read -105.2 and -103.6 dB over the last two windows, a
       numerical residue that moves by dB from window to window
       (``test_twins_coupled_to_one_if_node_cancel``, below -100 dB). The layout with
       this axis is the second release's generator, and ``lemur-quad check`` (``make
       check``, the last step of ``make test``) holds its mirror with the nets renamed
       by this map, tested in ``tests/test_mirror_check.py`` with planted cases on a
       copy of the built GDS. After extraction the feedthrough reads -100.0 dB at the
       worst corner and -62.0 dB over the 40 samples with 9.68 um switches (the whole
       ``signoff run`` of the two-core CI on commit 1ebc1ee), and -90.2 dB and -58.1 dB
       with the 18 um switches of the sizing on this layout (the whole ``signoff run``
       on commit d6665b0).
   * - R10
     - A net that swaps with its twin cannot touch the axis, yet every switch of a
       common-centroid quad has a half on each side, so GP, GN, RFP and RFN must cross
       it, and a check of the whole mirror XOR would fail every correct layout.
     - high
     - One crossover window at the quad's centre, where each twin pair crosses twice
       with its two metal layers exchanged. The mirror holds exactly outside it, and
       inside it the twins are compared by length per layer and via count.
     - The window is drawn by ``quad.crossover`` in ``src/lemur_quad/layout/quad.py``.
       ``lemur-quad check`` holds the mirror outside it exactly and each twin's length
       per metal and cut count inside it, tested by
       ``tests/test_mirror_check.py::test_rfn_longer_inside_the_window_is_named``,
       ``test_cut_missing_inside_the_window_is_counted`` and
       ``test_ifp_arm_moved_one_grid_step_is_named``.
   * - R11
     - A check of C(X, IFP) against C(X, IFN) fails the cancelling case of R9 and
       compares a drain-to-gate wire with nothing for the bias twins.
     - medium
     - C(X, Z) is held against C(X', Z') under the map within 1% or 0.05 fF, and the
       summed differential injection of the LO side is printed.
     - ``tests/test_mirror_axis.py::test_one_coupling_without_its_twin``: 3.76 fF from
       OP to IFP alone reads -38.12 dB on the schematic at tt, which puts the -40 dB
       row near 3 fF. The capacitance part of ``lemur-quad check`` holds the twins of
       the extracted netlist, tested in ``tests/test_twin_capacitance.py`` (R9's two
       cases among them). On the extracted netlist of the 9.68 um switches with 3.76 fF
       added from OP to IFP the summed injection implied -37.7 dB against -38.6 dB from
       the bench
       (``tests/test_layout_check.py::test_planted_coupling_implies_the_bench_within_two_decibels``).
       On the mirror layout itself it implies -93.5 dB against -102.6 dB (9.68 um) and
       -92.4 dB against -90.0 dB (18 um, ``make check`` on the run of commit d6665b0),
       a listed miss
       (``test_real_layout_implies_the_bench_within_two_decibels``, a strict expected
       failure), because the matched couplings no longer carry what is left.
   * - R12
     - A half-width switch planted before the mirror narrows M1 and M4 together, and
       they cancel (-109 dB), so the fault would not fail its row.
     - medium
     - The fault is planted after the mirror on M1 alone, with its outline and pins
       kept, and its test reads M1 at half width and M4 at full width in the extracted
       netlist. About -36 dB is expected.
     - The fault ``half_width_switch`` in ``signoff/passive_mixer.toml``.
       ``tests/test_layout_faults.py::test_half_width_fault_narrows_m1_alone`` finds
       M1 at 9 um and M4 at 18 um in the faulted copy's extracted netlist, and
       ``test_clean_copy_has_both_switches_at_full_width`` 18 um for both. The faulted
       copy reads -36.03, -36.25, -36.57 and -35.91 dB at tt, ss_hot_low, ss_cold_low
       and ff_cold_high, so the row fails at every corner (``signoff run
       signoff/passive_mixer.toml --only spec,faults -j 1`` on commit 7532e38).
   * - R13
     - The package bench first printed gain at the pins, about 4 dB above the thesis's
       gain from the source's available power.
     - low
     - Gain and IIP3 are referred to the source's available power beside the thesis,
       and a gain at the pins is labelled as such.
     - ``make package`` (``lemur-quad package``) prints both gains and IIP3 beside the
       thesis's Tables 6 and 8 in ``reports/package.md``. The sweep at commit fc20538
       read -8.76 to -9.12 dB from the available power and -3.85 to -4.19 dB at the
       pins. The gains' definitions are held against a hand calculation on an ideal
       mixer (``tests/test_package.py::test_gains_of_the_ideal_mixer_against_hand``),
       and the input impedance against signoff's conversion run at tt in the report.

Fourth review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R14
     - Every row of the locked VCO specification was a stretch row, so signoff's spec
       check stopped with "no binding row is measured by a bench", and 164 mV against
       300 mV at ss_hot_low gated nothing.
     - high
     - The lock makes ``lo_amplitude`` binding and adds a stretch row of at most 10 mA
       for the VCO's own supply, and the ``tool:`` row goes.
     - ``signoff run signoff/ring_vco.toml`` in ``make test``, whose spec check runs and
       fails ``lo_amplitude`` and ``lo_amplitude/schematic`` at both ss corners (163.8 mV
       at ss_hot_low on commit 1da96f0), each under its own row of ``signoff/pending``.
       With the output chain of R15 the schematic item passes, and ``lo_amplitude``
       stays pending until the VCO's layout exists.
   * - R15
     - The ring is limited by headroom at 1.08 V and the one-inverter buffer loads its
       last stage, so the LO reaches 164 mV at ss_hot_low.
     - high
     - The output chain is chosen with a buffer bench at the four corners, and size-vco
       sizes the ring's load, the bank and the chain together.
     - ``reports/vco_buffer.md`` (``make vco-buffer``) runs the baseline and four
       candidate chains through the tuning bench at the four corners. The chosen chain, a
       CML stage ahead of a larger split-gate inverter on a supply pin of its own, gives
       328 to 684 mV (``signoff sim signoff/ring_vco.toml tuning --schematic -j 1`` on
       the design of commit de376f2) for 15.2 to 25.9 mA. size-vco sizes the ring's load
       and the bank around the chain but not the chain's own devices, and no replica bias
       is built.
   * - R16
     - A free-running LO lies off the 10 MHz grid, so single-bin DFTs misread the mixer's
       figures in the LO chain study.
     - high
     - The study measures the LO frequency in its own run and reads the products with a
       low-sidelobe window.
     - Not built yet (``lemur_quad:lo_chain``).
   * - R17
     - The tuning bench loads the VCO with the schematic mixer, 163.8 mV at 5.2399 GHz
       against 184.0 mV at 5.2547 GHz with the extracted one at ss_hot_low.
     - medium
     - The VCO's sign-off loads the VCO with the extracted mixer.
     - ``benches/tuning.py`` loads the VCO with ``build/extracted/passive_mixer.spice``,
       which ``make extract`` writes ahead of both sign-offs, and stops before any run
       when it is missing (``tests/test_tuning.py``). ``signoff run
       signoff/ring_vco.toml`` on commit ccf5dd4 read 340.9 mV at ss_hot_low against
       328 mV with the schematic mixer. The VCO itself is not extracted yet.
   * - R18
     - ``tuning.idd_ma`` came from the one source that fed the VCO and its loading mixer,
       16.48 mA against 14.51 mA for the VCO alone at tt.
     - low
     - The mixer has a supply source of its own, and ``tuning.vco_idd_ma`` reads the
       VCO's source alone.
     - ``tests/test_tuning.py::test_deck_feeds_the_vco_and_the_mixer_from_two_sources``
       and ``test_point_reads_each_supply_from_its_own_source``. ``signoff run
       signoff/ring_vco.toml`` on commit 1da96f0 read 14.51 mA at tt and 9.93 mA at
       ss_hot_low for the VCO, with 1.97 and 1.64 mA for the mixer.
   * - R19
     - The extracted mixer as load doubles a tuning run, and the single 15-minute noise
       record set CI's wall time on 8 cores.
     - medium
     - The noise record is split into records run in parallel, the two blocks'
       sign-offs run side by side, and KLU is used where every bench of a block holds
       equal under it.
     - ``reports/bench_cost.md`` for each bench's CPU and CI's time, ``reports/noise.md``
       for the split record and its scatter, and ``reports/klu_check.md``, where the VCO
       takes KLU and the mixer does not, because the noise bench's transient stops under
       it. The tuning search's run count is printed (``runs``) but not cut yet.
