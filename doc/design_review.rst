Design review
=============

This table is the result of the design review of the kiepair plan, which was
held before any design work began. Each fix is carried in the kiepair
architecture plan, and the figures in the failing cases are the design
review's own hand calculations and short ngspice runs.

Findings
--------

The last column gives the test or sign-off run that covers a finding today.
Where that test does not exist yet, it names the step of the order of work in
the kiepair architecture plan that will add it.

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
     - The fault entry msb_unit_removed, which must fail spec:dnl. It is not
       built yet. It comes with the whole dac6 layout and its four faults,
       step 5 of the order of work.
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
       two bias slice dummies are dropped as shorted devices. LVS of the unit
       array and of the dac6 top level is not built yet. The array comes in
       step 4 and the whole dac6 layout in step 5 of the order of work.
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
       the array and of the dac6 top level is not built yet (steps 4 and 5
       of the order of work).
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
       diffusion on VSS. The switch and driver cells are not built yet. They
       come in step 5 of the order of work.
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
       built yet. They come with the whole dac6 layout and its four faults,
       step 5 of the order of work.
   * - R6
     - The Verilog-A comparison test reads an extracted netlist, but CI runs
       ``make`` and ``make test`` before ``signoff run``, and ``make`` writes
       no extraction. On a fresh clone the test would fail on a missing file.
     - medium
     - The test runs ``signoff extract signoff/dac6.toml dac6`` first and
       fails if that fails.
     - The Verilog-A comparison test on a fresh clone in CI. It is not built
       yet. It comes with the views in step 7 of the order of work.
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
     - The recorded 2-core timing of the CI run. It is not built yet. The dc
       bench and its faults come in step 5 and the 40-sample runs in step 6
       of the order of work.
   * - R9
     - The noise budget left out the array's own noise. Eq. 19 gives
       3.1 pA/rtHz for the 63 units (31 nV/rtHz at the output), and with the
       reference term of 70 nV/rtHz at 1 MHz the total is about 78 nV/rtHz,
       not 50.
     - medium (stretch row)
     - The budget is corrected, and a 9 pF VBN capacitor (about 1,100 um2,
       about 53 nV/rtHz) is weighed against area.
     - The noise stretch row and the eq. 19 comparison in the ACM study.
       Neither is built yet. The eq. 19 comparison comes in step 2 and the
       noise row in step 6 of the order of work.
   * - R10
     - The unit sigma left out the kit's geometry factor on the VT offset,
       (0.008 x 8/L + 0.992)(0.035 x 7/W + 0.965)(0.001 x 56/(W L) + 0.999).
       The factor is 1.09 at 2/8 and 1.55 at W = 0.42 um, so the unit sigma
       is 0.94 percent rather than 0.86, and sizing predictions would be 9 to
       55 percent low at small sizes.
     - medium
     - size_unit() uses the factor.
     - A sizing test against a schematic Monte Carlo of the chosen unit. The
       sizing code (size_unit) and its test are not built yet. They come in
       step 2 of the order of work.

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
