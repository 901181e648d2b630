=======================================
gmc_lpf design review table
=======================================

1. Scope
========

The tables below carry every finding of the reviews of the plan: the first review, the second
review (cases from reading the plan and the specification), the review of the changed plan and
its probes, the review of the cell plan for the bias, reference and common-mode feedback cells,
the review of the plan for the whole layout and the block's benches, the review of the cell
plan for the differential trim array and the top, and a finding after sign-off. Each row gives the failing case, its severity, the fix or the reason for none, and the
test, row or run that covers it. A cover that belongs to a part not built yet names that part,
and the row stands in ``signoff/pending`` under the key given. Figures come from ``signoff run
signoff/gmc_lpf.toml`` on the extracted netlist unless the row names another run.

2. First review
===============

The findings of the first review are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 4 20 8 30 38

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Cover
   * - 1
     - Input gm sized as n Gm, so the cutoff sat at 0.50 MHz.
     - serious
     - ``akitune.models`` writes Gm = gm / (2 n) and gm = 2 n Gm once, and every figure uses it.
     - ``make bench`` prints the hand Gm (17.96 uS) beside the simulated one (17.81 uS) at
       tt_27 and fails past 25 %, which ``tests/test_bench.py`` checks on both sides. The
       test also writes the hand calculation out. Row ``gm_cell`` holds 14 to 23 uS at all nine
       corners. ``akitune compare`` runs the drawn cell into a 10 pF floating capacitor at all
       nine corners against the hand Gm from the fitted Level 1 cards (tt_27: hand 18.41 uS,
       ngspice 17.80 uS, tolerance 10 %), and a swapped sense reads negative
       (``tests/test_compare.py``).
   * - 2
     - Supply current at ff_125 near 257 uA against 200 uA.
     - serious
     - Budget set at ff_125 with 6 uA a branch at tt_27.
     - The cell draws 11.7 uA at tt_27 (``make bench``). The block's current needs the op
       bench, CMFB and bias: ``gmc_lpf:spec:supply_current``.
   * - 3
     - Common-mode window closes at ff_125, and at 1.62 V.
     - serious
     - Cascoded loads sized for the hot current, output common mode at 1.05 V, input range
       0.9 to 1.25 V, tails 6 um wide.
     - Rows ``sat_margin`` (98 mV least, ss_m40), ``sat_margin_hot`` (79 mV at ff_125 with 2.6
       times the current) and ``sat_margin_input_cm`` (74 mV). ``akitune compare`` puts the hand
       input and output ranges of the pair (Elementary Structures of Analog IC Building
       Blocks, section 4.3.2) beside the common modes at which ngspice first gives
       VDS = VDSAT, at all nine corners, within 60 mV. ``signoff sim`` at 1.62 V gave
       62 mV at ff_125 with 1.7 times the current. At 1.62 V with 2.6 times the cascode leaves
       saturation (-19 mV): ``akitune:crossing:ff_125_1v62_card``.
   * - 4
     - Rows with samples were judged at tt only.
     - serious
     - The locked limits write cutoff, Q, gain and THD at nine corners and over 30 samples.
     - The ac bench runs every corner and 30 samples at tt_27, each sample trimmed by its own
       search, on the extracted top: cutoff 0.9796 to 1.0226 MHz at the corners and 0.9809 to
       1.0187 MHz over the samples. THD needs the tran bench: ``gmc_lpf:spec:thd``.
   * - 5
     - One unit array on both capacitors moves Q from 0.63 to 0.76.
     - serious
     - C1's bits and fixed part twice C2's.
     - ``netlist/gmc_trim_array.spice`` gives C1 2, 4, 8 and 16 units and C2 1, 2, 4 and 8.
       Q over the corners after trim is 0.695 to 0.721 on the extracted top (row ``q``), and
       ``design/gmc_lpf/trim.md``, section 4, gives it at codes 0 and 15 at both load ends.
   * - 6
     - ngspice leaves out the resistor's temperature coefficient.
     - serious
     - Affected figures are given both ways.
     - For this cell the 2.6 times current is simulated in ``sat_margin_hot``. The block's
       op and ac benches run again with the card's values through ``akitune.card``: project
       rows ``supply_current_card``, ``headroom_card``, ``gain_card`` and ``q_card``. The
       tran bench is not built: ``gmc_lpf:spec:thd``.
   * - 7
     - mult= and mf= are ignored by ngspice.
     - serious
     - The netlist writer uses w, l and m= only.
     - ``tests/test_netlist.py``: m=4 carries 4.000 times one copy, mult=4 carries one copy,
       every resistor length equals ``sizes.json``. The Hdl21 back end is not built yet.
   * - 8
     - THD and PSRR rows would run at the reset code.
     - moderate
     - The code search runs first in every after-trim bench.
     - ``akitune.trim`` writes the search as one control loop, which ``benches/ac.sp`` runs
       first. ``tests/test_trim.py`` checks it against a sweep of all 16 codes at tt_27, ff_125
       and ss_m40. The tran and psrr benches must include it: ``gmc_lpf:spec:thd`` and
       ``akitune:spec:psrr``.
   * - 9
     - A halved degeneration resistor cannot fail THD.
     - moderate
     - The fault names the Gm row and, later, the cutoff row.
     - Fault ``degeneration_halved`` fails ``spec:gm_cell`` (hand estimate 26.2 uS), and
       fault ``degeneration_halved_cutoff`` fails ``spec:cutoff`` (1.424 MHz at ff_125 with
       code 15, ``signoff sim`` on the patched netlist).
   * - 10
     - A dead bias passes the supply row.
     - moderate
     - DC start-up, core-current window and a startup bench.
     - Row ``core_current`` at every corner, row ``startup`` after a fast and a slow ramp, and
       fault ``startup_removed``, which fails ``spec:startup``.
   * - 11
     - The noise stretch row is out of reach at C2 = 2 pF.
     - moderate
     - Input gate of 64 um2 a side. Tails and loads have 0.9 and 0.8 of the input gm, not
       0.3, because their VDSAT sets the headroom.
     - Needs the noise bench: ``akitune:spec:noise``.
   * - note
     - CMFB phase margin against the trim code was not checked.
     - note
     - Simulated at codes 0 and 15 with the CMFB cell.
     - Row ``cmfb_phase`` at both codes of the drawn trim array, both load ends and every
       corner (design review table, finding 16).

3. Second review
================

The cases of the second review are listed in the table below, numbered as in the plan's review
(findings 12 to 15). Each was read against the cell as built, and the shortest run that bears on
it is named.

.. list-table::
   :header-rows: 1
   :widths: 4 20 8 30 38

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Cover
   * - 12
     - The output is C2 itself, and an ADC of about 1 pF a side raises Q to 0.80.
     - serious
     - The benches load each output with 0.5 to 1 pF a side, and the planner takes the middle
       value out of C2's fixed part.
     - Rows ``cutoff_ends`` (0.9993 to 1.0285 MHz) and ``q_ends`` (0.653 to 0.735) at both load
       ends and both input common-mode ends, on the schematic. The tran bench must load the
       same range: ``gmc_lpf:spec:thd``.
   * - 13
     - With the card's coefficient the hot current is 2.6 times tt, and the window closes.
     - serious
     - The cell is sized for it at 1.8 V.
     - Row ``sat_margin_hot`` at ff_125 with 1.7 and 2.6 times the bias current (79 mV least).
       The block's op and ac at ff_125 with res_xhigh_po scaled by 0.80: rows
       ``supply_current_card`` (155.8 uA), ``headroom_card`` (71.9 mV), ``gain_card``
       (-0.045 dB) and ``q_card`` (0.714), on the schematic.
       The tran bench is not built: ``gmc_lpf:spec:thd``.
   * - 14
     - No cell supplies Vcm, and a 0.9 V input would starve the tails.
     - serious
     - The drawn reference ``gmc_vcm`` (an 8/13 divider) gives vcm on a pin, and the sizing
       report states the window and the input range at every corner both ways, and the
       datasheet (``design/gmc_lpf/datasheet.md``, sections 2 and 3) states them for the user.
     - Rows ``gm_input_cm`` and ``sat_margin_input_cm`` (the cell on ideal bias), and
       ``input_cm_margin`` and ``input_cm_error`` on a node with the drawn bias and reference.
   * - 15
     - Each temperature gets its own trim code, so drift after one trim is never measured.
     - serious
     - The ac bench holds the 27 C code at -40 and 125 C, and ``akitune.card --held`` runs it
       again with the card's coefficients. The datasheet (section 5) says that +-3 % needs a
       new search at each temperature.
     - Rows ``cutoff_held_cold`` and ``cutoff_held_hot``: 1.0024 to 1.0252 MHz. The stretch
       rows with the card's coefficient miss (0.860 and 1.302 MHz):
       ``akitune:spec:held_card_cold`` and ``akitune:spec:held_card_hot``.

4. Review of the changed plan
=============================

The findings of the review of the changed plan (findings 16 to 22) are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 4 20 8 30 38

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Cover
   * - 16
     - The CMFB loops lose their margin at code 0 once the fixed capacitors float (14 degrees
       by hand with 0.3 pF per side).
     - serious
     - Each fixed capacitor keeps a grounded part of 1.2 pF per side, and the CMFB pairs are
       degenerated for 70 degrees by hand at that load.
     - Row ``cmfb_phase`` at both nodes, codes 0 and 15 and both load ends, on the extracted
       cells and the drawn trim array: 66.8 degrees least (ff_m40, node X, code 0, ``signoff run
       signoff/gmc_lpf.toml``). The planner lowered the drawn grounded part to 0.96 pF a side,
       because the cells' own capacitance to ground makes up the rest.
   * - 17
     - Twice C2's fixed part leaves C1 short, and Q rises to 0.80.
     - serious
     - The node totals are held at 2:1 with the load and parasitics; the sizing report gives
       each cell's input and output capacitance per side for the planner.
     - ``akitune plan`` sets C1's floating part from C1_fixed = 2 (C2_fixed + L_mid + P_Y) - P_X
       and then widens it until Q over the end codes centres on 0.7071. ``tests/test_trim.py``
       checks the formula against a hand value (2.74 pF). Q after trim: 0.682 to 0.716.
   * - 18
     - The input range fails the gain row at the card current (tail 40 mV out at 0.9 V).
     - serious
     - The sizing report computes the input range with both currents. The tails became four
       3/2 units per side and the input devices 8/4 twice, so a 0.9 V input keeps 65 mV.
     - Rows ``input_cm_margin`` and ``input_cm_error`` at 0.9 and 1.25 V. The filter at the
       card's resistance and both input ends: rows ``headroom_card`` (71.9 mV least at 0.9 V)
       and ``gain_card`` (-0.045 dB), on the schematic.
   * - 19
     - The cutoff row at the card resistance cannot be met at 4 bits.
     - moderate
     - Printed as the 4-bit miss by the filter's benches.
     - Stretch row ``cutoff_card``: 1.226 MHz at ff_125 with res_xhigh_po at 0.80
       (``akitune:spec:cutoff_card``). The trim report gives the card's spread and the bits it
       would need.
   * - 20
     - The Q claim of +-3 % over the load held only at tt.
     - moderate
     - The planner prints Q at both codes and load ends.
     - ``design/gmc_lpf/trim.md``, section 4, and row ``q_ends`` at every corner.
   * - 21
     - The budget left out the Vcm reference and its pin's source resistance.
     - moderate
     - The reference counts in the block current, and its source resistance is stated.
     - Sizing report, sections 1 and 2 (3.0 uA, 142 kOhm at tt_27). ``benches/vcm.sp`` prints
       ``source_kohm`` at every corner (124 to 168 kOhm).
   * - 22
     - The halved resistor raises Gm 1.42 times, not 1.6.
     - moderate
     - The fault names the cutoff at the ff corners and the cell's Gm row.
     - Fault ``degeneration_halved`` on ``spec:gm_cell``, and ``degeneration_halved_cutoff``
       on ``spec:cutoff`` (1.424 MHz at ff_125).
   * - probe
     - Four of twelve cuts through the outer p-tap ring opened the resistor's compartment and
       none was caught.
     - serious
     - The guard-ring check holds every resistor body (poly over the poly-resistor marker) as
       well as every NMOS gate inside a closed p-tap ring, on every drawn cell.
     - ``tests/test_guard_ring.py``: 16 cuts of 0.6 um with a fixed seed over four cells, four
       of each kind (p-tap ring, p-tap strip, n-tap ring, n-tap strip), all caught; the check
       now also holds every PMOS gate inside a closed n-tap ring and finds cut strips between
       compartments. ``make check-ring`` on every drawn cell and on the top. Cuts it cannot
       see stand in ``signoff/pending`` (``akitune:check:guard_ring:*``).
   * - probe
     - With every capacitor grounded the MIM nears 31 pF, so the block would sit near the area
       row.
     - moderate
     - The fixed parts float, with a grounded part per side.
     - The first drawn trim array took 34,292 um2 and the drawn cells 59,891 um2 against 50,000.
       The differential array of section 7 takes 8,621 um2 and the drawn top 38,978 um2 (row
       ``area``).
   * - probe
     - With the first drawn trim array extracted in place of its schematic, the cutoff fell by
       10.5 % at the reset code and ss_m40 reached only 0.852 MHz at code 0. The array's wiring
       added 2.56 pF, and the bottom-plate wiring of the off units held part of each unit on
       the node at code 0.
     - serious
     - The array's top plates are contacted by narrow metal4 straps, which took its wiring to
       1.40 pF. ``akitune plan`` takes each corner's offset at code 0 and scale of the unit from
       the extractions of every drawn cell, and places the end codes for the filter with that
       wiring and without it. Where C2's floating part would fall under two 3 um MIM, the
       grounded part gives way (0.96 pF a side).
     - ``akitune plan --extracted`` now takes the wiring from the extraction of the whole top,
       and every row runs on it (cutoff 0.9796 to 1.0226 MHz, Q 0.695 to 0.721). ``make
       check-plan`` fails when a fresh extraction moves the committed wiring by more than 5 % or
       0.01 of scale. The rows ``cutoff_cells`` and ``q_cells``, which held the extracted cells
       while the top was missing, were retired.

5. Review of the cell plan
==========================

The plan of the bias, reference and CMFB cells was reviewed before they were drawn, by one
reviewer who had only the requirements and the plan and who worked each case in small
single-thread ngspice decks. Its findings are listed in the table below. The fixes changed the
plan as section 1 of the cells' note (``design/gmc_lpf/cells.md``) now describes.

.. list-table::
   :header-rows: 1
   :widths: 4 20 8 30 38

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Cover
   * - C1
     - The 0.42/20 pull-up's model bin has a negative Pclm at ss, which ngspice refuses with its
       parameter check on. The kit's init file turns the check off, so the benches ran.
     - serious
     - Two 0.42/10 devices in series.
     - ``tests/test_benches.py``: every sized transistor at all nine corners with the check on,
       and the 0.42/20 device refused at ss_m40.
   * - C2
     - The ramps did not prove the start-up at 125 C, where leakage started the core alone.
     - moderate
     - A third case starts from the dead state with the supply up and the PMOS gate at vdd.
     - Row ``startup`` at cases 0, 1 and 2. Fault ``startup_removed`` on ``spec:startup``.
       Leakage still starts the core within 1 ms at 125 C without xm5 (schematic run), so the
       fault fails the row at the other corners.
   * - C3
     - With a 7/12 divider the Vcm margin failed at 1.62 V (tail 21 mV at ff_125 with the card,
       the cascode sink 18 mV, a CMFB sense device 16 mV at ff_m40).
     - serious
     - An 8/13 divider (1.108 V, 0.997 V at 1.62 V) and a 10/8 cascode diode. The
       specification's output common mode is now 1.1 V.
     - Rows ``vcm_window`` and ``node_margin`` at 1.8 and 1.62 V (64.8 mV least, ss_m40 at
       1.62 V, schematic). Sizing report section 3: least Vcm margin 236 mV as simulated and
       193 mV with the card's resistance.
   * - C4
     - A 0.9 V input left the Gm_in tail 35.5 mV at ff_125, and in triode with the card's
       current.
     - serious
     - Tails of four 3/2 units per side (W/L 6, was 3) and input devices of gm/ID 18. Three
       tail sizings were simulated first: 39.7 mV (six 3/4 units), 43.2 mV (eight 3/4 units)
       and 65.9 mV (eight 3/4 units with the wider input).
     - Rows ``input_cm_margin`` (65.5 mV least) and ``input_cm_error`` (9.4 mV least) at 0.9 and
       1.25 V, schematic. The card's current at 0.9 V in the whole filter: row
       ``headroom_card``, 71.9 mV.
   * - C5
     - The CMFB offset consumed the window margin: 1 % of replica current moved the output
       common mode by 10 mV, and 40 samples gave 17.8 mV sigma.
     - serious
     - A replica of one whole load side on each side, sense pairs of four 2/2 copies, tails of
       two units each and a 119 kOhm degeneration.
     - ``signoff sim signoff/gmc_lpf.toml cmfb --samples 30`` at tt_27 (node X, code 0). The
       schematic draws one mismatch sample for each m= instance, so it overstates the spread;
       the extracted cells draw each copy. The figure of the extracted run stands in the
       closing note of this change.
   * - C6
     - The code 0 margin had little reserve against parasitics at vcmfb (62 degrees with 0.3 pF
       more) or a smaller grounded part.
     - moderate
     - The grounded part is 1.2 pF per side, and the rows run on the extracted cells, whose
       vcmfb wiring is in the netlist.
     - Row ``cmfb_phase``.
   * - C7
     - The loop-break point was not stated; a break at vcmfb reads 18 degrees more.
     - moderate
     - The break is at the sense gates, stated in the bench.
     - ``benches/cmfb.sp``.
   * - C8
     - Monte Carlo operating points sometimes converged to a state with nodes at hundreds of
       volts.
     - note
     - The cmfb bench sets starting points inside the amplifier and 1 TOhm from every node to
       ground; its second cell holds the node's differential DC level as the filter does.
     - 30 of 30 samples converge in ``signoff sim ... cmfb --samples 30`` at tt_27.
   * - C9
     - The Vcm pin's source resistance (99 to 200 kOhm) and its noise and supply ripple.
     - note
     - Stated in the sizing report; the datasheet states that the pin must be buffered.
     - ``benches/vcm.sp`` ``source_kohm``, and the datasheet's pin table (124 to 168 kOhm).
   * - C10
     - The replica and the loads sit in different cells, so no common centroid covers them.
     - note
     - The top layout stands each amplifier below its node's transconductors, in the next row.
     - ``design/gmc_lpf/layout.md``, section 3. The common centroid of replica and loads is not
       kept across the two cells.
   * - sizing
     - With a one-unit start-up sense device the start-up stayed half on at the cold corners,
       and the core current no longer followed the resistor (found in the sizing runs).
     - serious
     - Two units in the start-up sense device.
     - ``tests/test_benches.py``: the core current falls by more than 20 % for 1.5 times the
       resistance at ss_m40, tt_27 and ff_125, and the start-up device carries under 0.1 % of
       the core current at ss_m40 and ff_125.

6. Review of the plan for the whole layout
==========================================

One reviewer read the requirements and the plan as changed for the whole layout, the power-up
bench and the tool on any specification. Its findings (23 to 27) are listed in the table below.
Findings 24, 25 and 27 belong to the benches of the issue "Distortion, noise, supply rejection
and power-up of the whole filter", which covers them.

.. list-table::
   :header-rows: 1
   :widths: 4 20 8 30 38

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Cover
   * - 23
     - The area row does not close with the grounded array packed to 60 %: the other cells take
       25,599 um2 and the array 17,667 um2, which leaves about 6,700 um2 for the top's wiring.
     - serious
     - Switched units become one MIM between the sides behind a transmission gate, so the
       switched MIM falls from 16.1 to about 3.3 pF. The top is wired over its cells in metal3
       and metal4, so wiring takes no area of its own, and the Vcm reference stands turned in
       the lower row.
     - Row ``area`` on the drawn top: 38,978 um2, of which the trim array takes 8,621 um2
       (``signoff run signoff/gmc_lpf.toml``). ``design/gmc_lpf/layout.md`` gives the floor plan.
   * - 24
     - A power-up row at 20 mV of vcm fails samples that start correctly, because the CMFB's own
       mismatch error reaches 21 to 30 mV.
     - serious
     - The power-up row holds both outputs and both sides of node X within 150 mV of vcm, and
       accuracy stays with ``cmfb_error_mc``.
     - The ``powerup`` bench of the issue named above.
   * - 25
     - An operating point taken from a ramp before every trial of the search costs more than 4
       hours of CPU.
     - serious
     - The ac, op and tran decks keep a DC start from nodesets, and only ``powerup`` ramps.
     - The ac and op decks start from nodesets on the extracted top, which the runner names by
       the flat extraction's nets (``akitune.bench.flat_probes``). The proof on the 60 crossing
       samples belongs to the issue named above.
   * - 26
     - An NMOS-only series switch measures 1.79 MOhm at ss_m40 with its channel near 1.05 V,
       and 18 MOhm at 1.62 V.
     - serious
     - A transmission gate of nfet_01v8 and pfet_01v8 1/0.15 for each MIM, the PMOS carrying the
       unit.
     - ``design/gmc_lpf/trim.md``, section 5: the gate's resistance and the Q it costs at code
       15 at every corner, by hand and against gates that are shorts.
       ``tests/test_trim.py::test_q_shift_by_hand_against_a_second_simulation``.
   * - 27
     - A 10 us ramp cannot catch the removed start-up device.
     - moderate
     - ``powerup`` also runs the start-up bench's slow ramp at tt_27 and ss_m40.
     - The ``powerup`` bench and the second ``startup_removed`` fault of the issue named above.
       The cell row ``startup`` and its fault stand meanwhile.

7. Review of the cell plan for the trim array and the top
=========================================================

The cell plan for the differential trim array and the top (``design/gmc_lpf/layout.md`` as first
written) was given, with the requirements and the specification, to one reviewer who had no part
in it. The reviewer worked from arithmetic, the kit's rule decks and 36 single-thread ngspice
runs of its own decks. Its findings (R1 to R6) are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 4 20 8 30 38

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Cover
   * - R1
     - The floor plan's own estimate, 206 by 197 um, was 40,582 um2, over the 40,000 um2 aim, and
       the array's unit pitch must keep 1.2 um between bottom plates of different nets
       (capm.2b), which the estimate left out.
     - serious
     - The array was drawn first and the floor plan from its measured box. The Vcm reference is
       turned a quarter, so the lower row is as wide as the upper one, and the array, redrawn
       without dummy columns, fits under both.
     - Row ``area``: 38,978 um2 (193.0 by 202.0 um). The array takes 8,621 um2 at 60 % MIM
       fill.
   * - R2
     - The plan routed the plate nets on metal1 under the plates, which capm.10 forbids. The old
       array had 690 such metal1 edges under 130 of its 160 MIMs.
     - serious
     - The plate nets run on metal2 drop lines and metal1 collecting lines beside the arrays.
     - ``make check-capm`` (``akitune.capm``) on every drawn cell and on the top: clean, 134
       MIMs. ``tests/test_capm.py``.
   * - R3
     - The plan's Q shift -(G_X / (2 Gm) + G_Y / Gm) leaves out node X's s^2 term, which lowers Q
       by G_X / (2 Gm) more. The first form gave about half the simulated shift.
     - moderate
     - The planner takes dQ/Q = -(G_X + G_Y) / Gm at the pole of code 15.
     - ``design/gmc_lpf/trim.md``, section 5, by hand and against gates that are shorts at every
       corner. ``tests/test_trim.py``: ss_m40, -0.53 % by hand and -0.56 % simulated.
   * - R4
     - At 1.62 V the divider puts the common mode near 0.99 V and the low side of the signal near
       0.95 V, where the 1/0.15 PMOS measures 184 to 452 kOhm at ss_m40, and Q at code 15 falls
       to 0.618 in the reviewer's loop.
     - moderate
     - None in this change. Code 15 at ss_m40 is needed only with low passives at 1.62 V, a
       crossing outside the specification's corners. The reviewer's fix, a pfet_01v8_lvt switch,
       is a device that the fitting step does not model.
     - ``akitune:crossing:switch_1v62`` in ``signoff/pending``, for the crossings run of the
       issue "Hand-over views, the datasheet with its plots, and the crossings of the whole
       block".
   * - R5
     - The plan's room for a larger CMFB pair lay in the upper row, where no CMFB amplifier
       stands.
     - moderate
     - The lower row is set by the bias cell's 72.5 um, so each CMFB amplifier (63.3 um tall)
       can grow by 9.2 um, about 540 um2, without moving any other cell.
     - ``design/gmc_lpf/layout.md``, section 3.
   * - R6
     - Pair lines side by side give the two sides of a pair unequal neighbours (about 22 fF of
       coupling to another pair's line on one side only).
     - minor
     - Each pair's metal4 lines lie between a vss and a vdd line.
     - ``design/gmc_lpf/trim.md``, section 3: the extracted capacitance of each side of xp and
       xn, outp and outn, inp and inn.

The reviewer also found sound the switch table at 1.8 V, the MIM capacitances, the off state of a
unit (1.6 to 1.7 fF), the floating plate node at 125 C and at power-up, the common-mode load
against the code, and the coverage of the codes by arithmetic.

8. Findings after sign-off
==========================

The findings are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 4 20 8 30 38

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Cover
   * - S1
     - ff_m40 sample 22 found no code left (1.0377 MHz).
     - minor
     - The plan covers the drawn block's samples at the end corners.
     - Rows ``cutoff_corners_mc``, ``q_corners_mc`` and ``gain_corners_mc``.
   * - S2
     - ss_m40 with 0.5 pF per side, sample 23, ended at code 0 (0.9644 MHz).
     - minor
     - End codes placed at both load ends; the bias core's mirror drawn at four times its area.
     - Row ``cutoff_ends_mc``.
