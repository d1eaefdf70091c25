Design review
=============

This table is the result of the design review of the kiepair plan. The first
round (R1 to R10) was held before any design work began. The second round
(R11 to R17) read the library specification and the next steps of the order
of work and ran schematic and extracted simulations. The third round (R18 to
R23) read the steps from the router to the dac6 array and the switch
drivers, and ran short schematic simulations. The fourth round (R24 to
R34) read the array checks, the router and the tests, and probed them with
planted bugs. Each fix is carried in
the kiepair architecture plan, and the figures in the failing cases are the
design review's own hand calculations and ngspice runs.

Findings
--------

The last column gives the test or sign-off run that covers a finding today.
Where that test does not exist yet, it names the step in the kiepair
architecture plan, section Order of work, that will add it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The msb_unit_removed fault gave bit 5 only 31 units. The weights then
       sum to 62 on a grid of 63 cells, and 31 units can't be split into
       point-symmetric pairs, so the array generator refuses the assignment.
       The fault build crashes in the patched copy instead of failing a spec
       row, and a crash is not a catch.
     - high
     - The patch acts after the assignment and turns one bit-5 cell into a
       dummy in both the schematic and the layout. The carry step is then 0
       against 62/63 LSB, a DNL of -1 LSB.
     - The fault entry msb_unit_removed of signoff/dac6.toml, which
       patches a copy of the array generator after the assignment. At
       commit 2c7465f spec:dnl caught it at 1.227 LSB against 0.2085 LSB
       without it (mean plus three sigma of 40 samples).
   * - R2
     - A dummy of M_S and M_C whose shared diffusion has no contact extracts
       as two devices in series (M_C from VSS to the shared node, M_S from
       that node to VSS). Sign-off drops only devices with drain, gate and
       source on one net and never merges series devices, so 72 array
       devices and the bias slice dummies would show as extra devices in LVS.
     - high
     - Every unit cell contacts its shared diffusion. A dummy ties that node
       to VSS together with every other terminal, so both of its devices are
       dropped as shorted devices.
     - ``signoff run signoff/dac6.toml`` passes lvs on dac6_unit (2 devices,
       4 ports) and on dac6_bias (11 devices, 3 ports). The devices of the
       two bias slice dummies are dropped as shorted devices. LVS of the
       arrays is not built yet. The unit array cell of the library
       specification comes in step 3 (grid router and common-centroid unit
       array), the dac6 array in step 5 and the dac6 top level in step 6 of
       the order of work.
   * - R3
     - The only taps of the array were in its ring, 32 um apart top to bottom
       and over 100 um side to side. Magic's full rules flag n-diffusion more
       than 15 um from a p-tap (LU.2), so about 14 units in rows 5 and 6
       would fail DRC.
     - high
     - Every unit, dummy and bias cell carries a p+ tap strip to VSS at the
       same place.
     - ``signoff run signoff/dac6.toml`` passes drc on dac6_unit and
       dac6_bias with the KLayout deck and with Magic's full rules. DRC of
       the arrays is not built yet. The unit array cell of the library
       specification comes in step 3 (grid router and common-centroid unit
       array), the dac6 array in step 5 and the dac6 top level in step 6 of
       the order of work.
   * - R4
     - The unit, bias slice, switch and driver cells are listed for sign-off,
       but a bare device cell has no tap. Extracted alone, such a cell has
       its bulk on Magic's substrate node instead of VSS and its pfet wells
       floating, so LVS fails from the first issue, and the pending list has
       no row that can hold the failure.
     - high
     - Every cell listed for sign-off carries its own taps. These are the tap
       strip of R3, and an n-well tap in the driver cells.
     - ``signoff run signoff/dac6.toml`` passes lvs on dac6_unit and
       dac6_bias, each with its own p+ tap strip to VSS and, in the bias
       slice, a dummy unit at each end with every terminal and the shared
       diffusion on VSS. ``signoff run signoff/primitives.toml`` passes lvs
       on eight library device cells, each nfet in a substrate ring and each
       pfet in an n-well ring, with the ring labelled B. The switch and
       driver cells are not built yet. They come in step 6 of the order of
       work (switch pairs, drivers and the whole dac6 layout).
   * - R5
     - Cutting one end of a VCAS line that is strapped at both ends leaves
       every gate biased, so full scale stays at 63 uA. Cutting a whole row
       (nine gates, 54 uA) is caught, but the failing case is a single gate,
       and one open unit gives 62 uA, which lies inside the limit of 59.85 to
       66.15 uA.
     - high
     - A gate is opened by removing its own connection, in three fault
       entries. One open reference cascode must fail spec:full_scale (full
       scale rises to about 84 uA). One open bit-5 unit cascode is held
       against spec:full_scale, where it is expected to stay a listed miss.
       The same patch is held against spec:dnl, where the carry step of
       -1 LSB must fail.
     - The fault entries cascode_gate_open_reference,
       cascode_gate_open_unit and cascode_gate_open_unit_dnl. They are not
       built yet. They come in step 6 of the order of work, with the whole
       dac6 layout, its benches and the remaining faults.
   * - R6
     - The Verilog-A comparison test reads an extracted netlist, but CI runs
       ``make`` and ``make test`` before ``signoff run``, and ``make`` writes
       no extraction. On a fresh clone the test would fail on a missing file.
     - medium
     - The test runs ``signoff extract signoff/dac6.toml dac6`` first and
       fails if that fails.
     - The Verilog-A comparison test on a fresh clone in CI. It is not built
       yet. It comes in step 8 of the order of work, with the LEF, xschem
       symbol, Verilog-A model and datasheet.
   * - R7
     - The rule-table test looked every rule up in the kit's KLayout deck,
       which has no poly.4, poly.7, poly.8, licon.5 and above, or difftap.4
       and above, and which names via2.1a and nsdm.1 where the table had
       via2.1 and nsd.5a.
     - medium
     - Each value is checked under its exact name against the file where the
       rule is written, the KLayout deck or the DRC section of the kit's
       Magic tech file. A rule found in neither fails.
     - tests/test_tech_rules.py checks every value of the table in
       kiepair/tech against the file where its rule is written, and a rule
       found in neither fails the test.
   * - R8
     - The 40-sample dc runs alone took about 104 core-minutes, because an
       ``op`` after ``alter`` restarts with gmin stepping and makes each of
       the 64 codes a cold solve. Two DNL faults repeat the 40 samples, so CI
       would not end within 60 minutes on a 2-core machine.
     - medium
     - The dc bench is one .dc sweep of a code source with B-source
       decoding, so each code starts from the last solution. Every issue that
       changes a bench or adds a fault times the CI run under
       ``taskset -c 0,1`` and keeps it under 50 minutes there.
     - The 2-core timing of the CI run on the CI run time page: 36 min 8 s
       at commit 5ee845e, with the dc bench at three corners and over 40
       samples and the fault msb_unit_removed. Every code of the sweep still
       ends in gmin stepping under signoff's compatibility mode, and the
       sweep fits only on the extraction with the VSS pieces joined (33 s
       against 736 s).
   * - R9
     - The noise budget left out the array's own noise. Eq. 19 gives
       3.1 pA/rtHz for the 63 units (31 nV/rtHz at the output), and with the
       reference term of 70 nV/rtHz at 1 MHz the total is about 78 nV/rtHz,
       not 50.
     - medium (stretch row)
     - The budget is corrected, and a 9 pF VBN capacitor (about 1,100 um2,
       about 53 nV/rtHz) is weighed against area.
     - The ACM study of the current mirror (``make study``), section Noise
       budget of dac6, sets eq. 19 for the 63 units and for the reference
       branch through VBN beside .noise runs of the bias slice and 63
       schematic units into the 10 kOhm and 1 pF load, with and without a
       VBN capacitor. tests/test_noise_study.py::test_load_alone_against_4ktr
       and ::test_budget_by_hand check the load term and the budget's
       arithmetic. The noise stretch row of the whole block comes with its
       noise bench in step 7 (Monte Carlo, corners and the stretch rows) of
       the order of work.
   * - R10
     - The unit sigma left out the kit's geometry factor on the VT offset,
       (0.008 x 8/L + 0.992)(0.035 x 7/W + 0.965)(0.001 x 56/(W L) + 0.999).
       The factor is 1.09 at 2/8 and 1.55 at W = 0.42 um, so the unit sigma
       is 0.94 percent rather than 0.86, and sizing predictions would be 9 to
       55 percent low at small sizes.
     - medium
     - size_unit() uses the factor.
     - kiepair.acm.sizing.vt_sigma applies the full factor, 1.09 at
       W/L = 2/8 and 1.71 at 0.42/1.75 (L included; the W term alone is 1.55
       at W = 0.42 um). tests/test_sizing.py::test_geometry_terms_equal_the_kit
       and ::test_matching_constants_equal_the_kit read the factor's terms and
       the matching constants from the kit's model files, and
       ::test_unit_sigma_against_1000_devices holds the prediction to a
       1000-device Monte Carlo as R11 sets.
   * - R11
     - A sigma estimated from 40 samples has a relative standard error of
       11 percent. A perfect prediction then falls outside a 15 percent
       tolerance with a probability of 0.19, and with two geometries a third
       of all fixed seeds fail. A run of 1000 devices at 2/8, split into
       groups of 40, put 3 of 25 groups outside 15 percent. The W = 0.42 um
       case of R10 was also quoted with the W term alone (1.55), while the
       whole factor at 0.42/1.75 is 1.71.
     - high
     - A sizing prediction is tested against one deck of at least 1000
       devices on the kit's combined model library, which signoff loads, and
       must lie within 10 percent (a standard error of 2.2 percent, about
       50 s of run time). The geometry factor is always the full product,
       with L stated.
     - tests/test_sizing.py::test_unit_sigma_against_1000_devices runs one
       deck of 1000 nfet_01v8 devices at 2/8 (1 uA) and one at 0.42/1.75
       (4 uA) on the tt_mm section of the combined library with seed 1, and
       holds each predicted unit sigma within 10 percent. It also requires
       the prediction without the geometry factor to fall outside 10 percent
       at 0.42/1.75. The figures are in the ACM study of the current mirror,
       section Sizing of the dac6 unit.
   * - R12
     - The project copy of the locked pending list accepts only a locked
       key, that key with /schematic, or that key with :ITEM. Renaming
       kiepair:acm:eq8_eq9_eq11 to kiepair:acm:eq9 gave LOCK FAIL, which
       would turn CI red.
     - medium
     - A partly built item keeps its key and narrows its reason, or uses
       the :ITEM form.
     - This is a process rule and has no test of its own. The lock check
       of ``signoff run`` on every landing fails on a renamed row.
   * - R13
     - At tt an nfet finger of 6/1.2 peaks at a gm/ID of 26.9 1/V near
       i_f = 2e-4, and at i_f = 0.01 gm/ID is still 4 percent (tt) to
       5.4 percent (ff) below its peak, where the ACM form is within
       0.25 percent. Reading n at i_f = 0.01 biases it by that much, and a
       flatness check would reject every real sweep. Synthetic ACM data
       can't show the problem.
     - medium
     - n and Is are fitted together over i_f from 0.01 to 100. n is also
       read from the gm/ID maximum of a sweep down to about i_f = 1e-4, and
       both values are reported. The short form in ``make test`` is checked
       on the kit's own devices against a stated range.
     - tests/test_acm_fit.py recovers n, Is, VT0, L V_A and alpha of
       synthetic sweeps with leakage within 1 percent. ``make check-acm``
       (run by ``make test``) fits the kit's nfet_01v8 2/8 at tt and fails
       when either reading of n lies outside 1.3 to 1.8. The ACM study
       reports both readings for every fitted device and corner.
   * - R14
     - KLayout accepts ``SaveLayoutOptions().write_timestamp = False``
       without complaint and still writes the BGNLIB and BGNSTR dates, so a
       byte compare of two builds would fail.
     - low
     - The layout writer sets ``gds2_write_timestamps = False``.
     - tests/test_build.py::test_builds_are_byte_identical, which builds
       the layouts twice and compares the GDS files byte for byte.
   * - R15
     - With a driver of two inverters, the gate signals of bit 5 crossed at
       0.19, 0.15 and 0.08 V (tt, ss, ff) while N_5 sits near 1.0 V, so both
       switches were off for a moment. N_5 fell to 0.77, 0.59 and 0.92 V,
       and VCAS was kicked by 17 to 23 mV. No row failed (settling 5 to
       6 ns), but at ss the cascode drain nearly reached the 0.57 V of the
       headroom budget, and the glitch feeds the SFDR row. Pull-downs
       lengthened to 0.6 um moved the crossing only to 0.16 to 0.33 V and
       deepened the dip (0.49 V at ss).
     - medium
     - The driver is a make-before-break circuit whose crossing lies above
       N_k plus the threshold of the switch. The settle bench prints the crossing
       voltage and the lowest N_5.
     - The driver is a cross-coupled NAND latch. The switch and driver
       study of dac6 crossed it at 1.58 to 1.87 V and held the N5 dip to
       12 to 39 mV in schematic runs at tt, ss and ff, where two inverters
       crossed at 0.24 to 0.26 V. The settle bench that prints the crossing
       and the dip after extraction is not built yet (signoff/pending).
   * - R16
     - R9 put the VBN pole near 0.7 MHz and the total at 78 nV/rtHz. A
       schematic .noise run gave 147, 149 and 144 nV/rtHz at 1 MHz (tt, ss,
       ff). The 67 gates on VBN (about 6 pF) and the 25 kOhm of the
       reference place the pole near 1 MHz, so the reference noise, with its
       gain of 63/4, is barely filtered.
     - medium (stretch row)
     - The sizing step chooses a larger VBN capacitor, more reference
       units, or both, weighed against area. The noise stretch row reports
       the result.
     - The ACM study of the current mirror, section Noise budget of dac6,
       weighs VBN capacitors of 2 to 15 pF against 8 and 16 reference units
       at tt, ss and ff and chooses 16 reference units, which dac6 now
       draws. The noise stretch row comes with its noise bench in step 7
       (Monte Carlo, corners and the stretch rows) of the order of work.
   * - R17
     - A 500 ns transient with a 10 ps step over 63 extracted units and the
       extracted bias slice (about 15,000 resistors) took 11 minutes 18 s
       and 4.3 GB with every vector kept. Three corners in parallel would
       need 13 GB, and on 2 cores the settle bench alone would take about
       34 minutes. The same circuit over 200 ns with a 50 ps step and three
       saved vectors took 41 s and 180 MB.
     - high
     - Every transient bench saves only the vectors it measures and keeps
       its window short, a few ns before the step and about 150 ns after
       it. Each issue that adds a bench records its time and peak memory
       under ``taskset -c 0,1``.
     - The settle bench and its 2-core time and peak memory, recorded on
       the CI run time page. The settle bench is not built yet. It comes in
       step 6 of the order of work (switch pairs, drivers and the whole
       dac6 layout with its benches).
   * - R18
     - The centroid test took its centre from the bounding box of every unit
       and dummy cell. The bias slice sits inside the array's ring along its
       lower edge and carries dummy units of its own, so the centre drops by
       about 2 um, every bit misses the 5 nm tolerance on a clean build and
       the dummy-row fault can't pass its clean copy.
     - high
     - The centre is that of the dummy ring, found by connectivity as the
       dummies within one unit pitch of a traced bit unit, and the test
       asserts that every ring position holds one.
     - kiepair.verify.centroid finds the ring this way, and
       tests/test_centroid.py::test_dummies_outside_ring_leave_centre adds a
       row of dummy units two pitches below the ring of nfet_array5, which
       must leave the check passing. The fault array_dummy_row of
       signoff/primitives.toml drops the top dummy row, which must fail it.
       ``make check-centroid-dac6`` (run by ``make test``) passes on the
       whole dac6_array, bias slice included, and the fault dac6_dummy_row
       of signoff/dac6.toml drops its top dummy row, which must fail it.
   * - R19
     - Sizing allowed a redraw only where a binding row's margin improved,
       while the unit cell sets the array's area and a smaller source
       spends DNL margin (a 2/4 source saves about 1,600 um2 for about
       1.7 percent unit sigma). More reference units chosen for noise also
       weaken the open reference cascode fault from N = 21.
     - medium
     - size_unit returns a table of candidate units with their predicted
       DNL, INL and cell area, and the study records the choice and what it
       does to that fault.
     - ``size_unit`` returns the table, and the ACM study of the current
       mirror, section Sizing of the dac6 unit, gives the 30 candidates, the
       choice (M_S 2.4/7 um, 36.45 um2 against 40.5 um2 for 2/8) and its
       reason. Section Noise budget of dac6 states what 16 reference units
       do to the open reference cascode fault (full scale 67.2 uA against
       the row's 66.15 uA). tests/test_sizing.py holds the margin rule, the
       least-area choice in both orders and the tie-break.
   * - R20
     - ``make test`` rebuilt every cell, the build test built three more
       times and every planted fault rebuilt its copy, so the dac6 array
       would be routed about 17 times a CI run.
     - medium
     - ``make test`` reuses the build of ``make``, the build tests share
       their builds, each fault builds only its own configuration, and the
       router's time on the largest routed cell is recorded with the count
       of builds per CI run.
     - ``make test`` reuses the build through build stamps and the
       KIEPAIR_BUILD variable, tests/test_build.py builds every cell once
       more and the dac6 cells once alone, and every fault builds its own
       configuration with ``make -B cells-primitives`` or ``make -B
       cells-dac6``. The kiepair
       user guide, section Router, gives six builds of the library cells and
       five of the dac6 cells a CI run. nfet_array5 and dac6_array are drawn
       without the router, with fixed risers that give every unit the same
       metal over its gates, so routing takes about 73 ms of a build of the
       library cells. dac6_array is drawn
       in 81 ms on one core.
   * - R21
     - The plan's settle bench window was 100 ns before and 400 ns after
       the step. At a 10 ps step that is 50,000 time points against 4,000
       for 200 ns at 50 ps, which explains most of a factor of 16 in run
       time.
     - medium
     - 5 ns before and 150 ns after the step, a step of at most 50 ps, only
       the measured vectors saved, and settle_ns equal to the window's
       length when the output is still outside the band at its end.
     - The settle bench and its recorded time. It is not built yet. It
       comes in step 6 of the order of work.
   * - R22
     - A 10 um unit pitch is 21.74 met2 pitches, so each column's drain pad
       sits at another offset from the tracks, and the pad is narrower than
       the met1 that a via needs. A router that takes on the grid to mean
       on a track node refuses about half the units, and one that accepts
       every pin can't fail its off-grid test.
     - low
     - A pin is on the grid when a track of its own layer crosses it, and
       the router draws a stub along that track to the first via site, with
       the via's landing pad. A pin that no track crosses is refused.
     - The router follows this rule. tests/test_route.py routes pins at
       several offsets from the tracks and refuses the off-grid pin of
       tests/cases/router/off_grid.toml, and test_row_of_dac6_units routes
       the even and odd drains of one row of 11 dac6 units, whose pads sit
       at 11 different offsets from the met2 tracks, each pad through a via
       of its own. The routed row passed drc once in a throw-away run
       outside the project, which CI does not repeat.
   * - R23
     - R15's fix asked for a driver crossing above N_k plus the threshold
       of the switch. For the bit-5 switch that is 1.86, 1.67 and 2.05 V
       (tt, ss, ff), above the supply at every corner, so no driver whose
       high level stays at or below VDD can meet it.
     - medium
     - The criterion is the dip of N_5, at most 50 mV on both edges at
       every corner, printed by the settle bench beside the crossing
       voltage.
     - The switch and driver study of dac6 measures the dip of every driver
       it compares. A NAND latch with every NAND device at 0.84 x 0.15 um
       dipped N5 by 92 to 113 mV, not 30 to 40 mV, so the chosen latch has
       NAND nfets of 0.42 x 1 um (12 to 39 mV). The settle bench and its
       own row are not built yet (signoff/pending).

   * - R24
     - A point-symmetric pair of bit-5 units of a 9 x 7 array turned into
       dummies left every centroid on the centre, so the centroid and ring
       checks passed and only LVS failed.
     - high
     - The centroid check takes each group's expected unit count and fails
       on any other count.
     - ``make check-centroid`` and ``make check-centroid-dac6`` give every
       group's count, and tests/test_centroid.py draws the case of
       tests/cases/centroid/bit5_pair_dummies.toml, which fails on the count
       alone (30 units of 32) with every offset at 0.00 nm.
   * - R25
     - The centroid check stopped on a 1 x N array with an error that named
       the wrong axis.
     - low
     - The pitch across a single row or column is the step to the dummies
       beside it, and without such dummies the error names the right axis.
     - tests/test_centroid.py passes 1 x 5 and 5 x 1 arrays, fails a unit
       moved along the row and names the axis. A single row whose dummy rows
       stand two pitches away still passes, which the listed miss
       kiepair:miss:centroid_single_line_far_dummies holds.
   * - R26
     - In a 9 x 7 probe of the dac6 weights, routed risers put met2 over 17
       and 14 percent of the D0 and D1 gates but 2.4 percent of D5's.
     - medium
     - A layout check of every active unit's gate area under met1, met2 and
       met3, each within 2 percentage points of the array's mean, met by
       identical risers.
     - ``make check-gate-metal`` and ``make check-gate-metal-dac6`` pass
       with a worst deviation of 0.00 points. nfet_array5 is drawn with the
       same met2 tracks and met1 bar in every unit, like dac6_array, and both
       stay signed off. nfet_array5 as routed at commit c7bf269 failed
       with 33 faults. tests/test_gate_metal.py holds the limit at 1.9, 2.0
       and 2.1 points on each layer.
   * - R27
     - An A* estimate that overstates the distance and an owner list that
       returns another net's shapes passed every router test, and no test
       drew the li1 via pad.
     - medium
     - Cases whose wire length must equal the hand-worked shortest length,
       open and around a blockage on either side, a case that draws the li1
       pad and a case that needs each net's own fill.
     - tests/test_route.py routes the cases shortest_open, shortest_under,
       shortest_over, li1_pad and own_fill of tests/cases/router, and
       applies five planted router bugs to a copy, each of which must fail.
   * - R29
     - The benches fed IREF with a fixed 4 uA while the sizing may choose
       more reference units. With N units full scale is 252/N uA, so 8 units
       would give 31.5 uA and fail full_scale at every corner while DNL and
       INL pass.
     - medium
     - IREF is 1 uA for each reference unit of the block description
       (16 uA with the 16 units of dac6).
     - tests/test_dc_bench.py and tests/test_bits_bench.py hold each bench's
       IREF to REFERENCE_UNITS x 1 uA, and the full_scale row of
       ``signoff run signoff/dac6.toml`` at commit 2c7465f measured 63.173
       to 63.264 uA at tt, ss and ff with the 16 reference units.
   * - R33
     - The printed eq. 21 carries an extra factor n, which explains most of
       its +93 to +106 percent deviation from the .ac runs at i_f = 100.
     - low
     - The ACM study sets the eq. 20 form with the paper's input
       capacitance beside the printed form.
     - The ACM study, section Bandwidth, from ``make study``, and
       tests/test_acm_study.py, which holds the ratio of the two forms at n.
   * - R34
     - Tests that compared values below 1e-9 with pytest.approx and no abs
       passed whatever the code gave, among them test_eq19_limits with the
       1/6 of eq. 19 changed to 2/6.
     - medium
     - Every such comparison gets an explicit abs or is made in scaled
       units, and eq. 19's bracket is computed without cancellation.
     - tests/conftest.py sets approx's default abs to 0 for every run of
       the suite, and tests/test_approx.py holds that. The suite passes
       with it (1282 passed and the two listed misses). test_eq19_limits fails the 2/6 change, and
       test_eq19_against_50_digit_decimals holds eq. 19 down to
       i_f = 1e-6.

The budgets that the design review recomputed for headroom, compliance,
settling, DNL and INL, and area all held against their limits.

Cases from the second review
----------------------------

**Case 1. A ground net joined only through the substrate.** Such a net passes
LVS and the extracted benches. Magic treats the p-substrate as one node, so
VSS metal islands that meet only through p+ taps extract as a single VSS net,
and a missing strap or via never shows in sign-off.

A metal-only supply check was added in kiepair/verify/supply.py. It traces
licon1, li1, mcon, met1, via, met2, via2 and met3, and never the substrate or
a well, and it reports:

* every metal island that contacts a p-tap without reaching the ground label,
  or an n-tap without reaching its supply label
* a supply name split over several islands
* two supplies on one island

tests/test_dac6_cells.py runs the check on the built dac6_unit and dac6_bias.
It also plants a case on a copy of the bias slice with every tap mcon removed,
which must be reported.

The dac6 top level is not built yet. For it, every source, tap and ring of VSS
and VDD must reach its pin in metal, and the supply check must pass on it.
This stands on the pending list under the guard ring test row
(kiepair:dac6:guard_ring_test).
