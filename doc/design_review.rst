=======================================
gmc_lpf design review table
=======================================

1. Scope
========

The table below carries every finding of the first design review of the plan and every case
of the second review (cases from reading the plan and the specification). Each row gives the
failing case, its severity, the fix or the reason for none, and the test, row or run that covers
it. A cover that belongs to a part not built yet names that part, and the row stands in
``signoff/pending`` under the key given. Figures come from ``signoff run signoff/gmc_lpf.toml``
on the extracted netlist unless the row names another run.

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
     - Needs the ac and tran benches: ``gmc_lpf:spec:cutoff`` and the other locked rows.
   * - 5
     - One unit array on both capacitors moves Q from 0.63 to 0.76.
     - serious
     - C1's bits and fixed part twice C2's.
     - Needs the trim array: ``akitune:cell:gmc_trim_array``.
   * - 6
     - ngspice leaves out the resistor's temperature coefficient.
     - serious
     - Affected figures are given both ways.
     - For this cell the 2.6 times current is simulated in ``sat_margin_hot``. The block's
       runs with the card's values: ``akitune:case:card_current_filter``.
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
     - Needs the benches: ``gmc_lpf:spec:thd`` and ``akitune:spec:psrr``.
   * - 9
     - A halved degeneration resistor cannot fail THD.
     - moderate
     - The fault names the Gm row and, later, the cutoff row.
     - Fault ``degeneration_halved`` fails ``spec:gm_cell`` (hand estimate 26.2 uS). The
       cutoff entry needs the ac bench: ``akitune:fault:degeneration_cutoff``.
   * - 10
     - A dead bias passes the supply row.
     - moderate
     - DC start-up, core-current window and a startup bench.
     - Needs the bias cell: ``akitune:cell:gmc_bias``, ``akitune:bench:startup``,
       ``akitune:fault:startup_removed``.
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
     - ``akitune:cell:gmc_cmfb``.

3. Second review
================

The cases of the second review are listed in the table below. Each was read against the cell
as built, and the shortest run that bears on it is named.

.. list-table::
   :header-rows: 1
   :widths: 4 20 8 30 38

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Cover
   * - 1
     - The output is C2 itself, and an ADC of about 1 pF a side raises Q to 0.80.
     - serious
     - Not built yet. The ac and tran benches must load each output with a stated ADC range a
       side, take its middle value out of C2's fixed part, and meet Q and cutoff at both ends,
       or the block gets a buffer.
     - ``akitune:case:adc_load``.
   * - 2
     - With the card's coefficient the hot current is 2.6 times tt, and the window closes.
     - serious
     - The cell is sized for it at 1.8 V.
     - Row ``sat_margin_hot`` at ff_125 with 1.7 and 2.6 times the bias current (79 mV least).
       The block's op, ac and tran at ff_125 with res_xhigh_po scaled by 0.80:
       ``akitune:case:card_current_filter``.
   * - 3
     - No cell supplies Vcm, and a 0.9 V input would starve the tails.
     - serious
     - For this sizing VGS is 0.72 V, not 0.83 to 0.86 V, so a 0.9 V input keeps the tails in
       saturation (74 mV at ss_m40). The input range 0.9 to 1.25 V is held by rows. The Vcm
       source, a pin or a drawn cell, comes with the top block.
     - Rows ``gm_input_cm`` and ``sat_margin_input_cm``. ``akitune:case:vcm_source``.
   * - 4
     - Each temperature gets its own trim code, so drift after one trim is never measured.
     - serious
     - Not built yet. The ac bench must also give the cutoff at -40 and 125 C with the 27 C code
       held, with and without the card's coefficients, and the datasheet must say that
       +-3 % needs a new search at each temperature.
     - ``akitune:case:held_trim_drift``.
