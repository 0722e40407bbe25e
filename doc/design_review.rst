Design review
=============

The plan was reviewed twice before and during the first circuit, by reading and hand
calculation. Each finding below is a case that breaks the plan, with its fix and the run that
covers it. Severity is serious where the part misses a row or fails in the field, and minor
where a margin or budget was misstated.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With R = Ru(95 + t) the search centres on code 24 and ends at code 0 with 95 uA for an
       untrimmed factor of 0.76.
     - serious
     - R = Ru(86 + t), so codes 0 and 63 give 1.36 and 0.785 of the untrimmed current.
     - ``make crossings`` (trim_range at every corner and crossing, at least 103 uA at code 0,
       at most 97 uA at code 63)
   * - R2
     - The follower and mirror input do not fit at ss, 0 C, 1.62 V with Vref up to 0.35 V.
     - serious
     - Vref 0.12 to 0.20 V from long-channel bins, Iref near 1.2 uA, OTA pair in its own
       well.
     - trim_search at ss_1v62_0C prints ``mirror_in_v`` and ``mirror_in_min_v``
   * - R3
     - Searching benches push CI past 30 minutes.
     - serious
     - supply forces the trim code, fs_drift and fs_line search by operating points, and
       only trim_search runs the logic.
     - CPU time of one trim_search run, recorded in the README
   * - R4
     - Comparator kickback on the 32 kOhm rep node ends the search about 6% high.
     - serious
     - 11.6 pF of MIM capacitance on rep beside the comparator (10.3 pF at the low
       capacitor corner).
     - cmp_offset (``cmp_offset`` and ``cmp_kickback`` rows), trim_search
   * - R5
     - The capacitor start-up leaves a zero-current DC solution.
     - serious
     - The injector is held on until the sensed branch current turns it off, so the dead
       state is not a DC solution.
     - liveness figures in every bench. The start-up capacitor fault patch is not caught
       by the startup row yet and stands on the pending list
   * - R6
     - Settling judged against the run's own final value passes a dead reference.
     - serious
     - startup runs 300 us and judges vref and iout against the DC solution of the same
       deck, printing ``settle_us`` only when both arrive.
     - startup at 0 and 70 C at every corner
   * - R7
     - A TC code picked from vref cannot be read by a tester.
     - serious
     - obs mode joins fb to rep while rep_en is low, and ref_tc picks its code from V(rep)
       at 0 and 70 C.
     - ref_tc at every corner
   * - R8
     - The trimmed code is lost at power-up.
     - serious
     - trim_in drives t until a search has run since reset.
     - ``trim_in_load`` row of trim_search, ``make logic-check``

Minor findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Failing case
     - Fix
     - Covered by
   * - The 9-unit bias diode against 63 units enters the replica ratio.
     - DAC units sized for 0.66% sigma.
     - fs_trimmed_mismatch
   * - Start-up sensed at vref is too weak at ss and 0 C.
     - Sense at vg.
     - startup at ss_1v62_0C
   * - A search started before the reference settles ends wrong.
     - start is issued 150 us after the supply.
     - trim_search
   * - The supply bench state was not stated.
     - Trim code forced, rep_en low, comparator idle.
     - supply
   * - res_high_po head mismatch adds DNL at the 31 to 32 step.
     - Identical unit resistors with their heads.
     - fs_trimmed_mismatch
   * - A series rep_en switch at 0.8 V has no overdrive at 1.62 V.
     - The replica is gated at its cascode gate.
     - trim_search at ss_1v62_0C
   * - Ru spread with heads is +12% and -13%.
     - Trim range checked at the resistor corners.
     - ``make crossings``
   * - 70 C leakage of off PMOS moves the nanoamp branches.
     - Off devices on vbp, vg and vref are NMOS with L of 1 um or more.
     - ref_tc at ff_1v98_70C
   * - Phase margin is worst with slow transistors and low resistors.
     - loop_pm run at the passive crossings.
     - ``make crossings``
   * - rep capacitance over 100 pF slows settling past 0.2%.
     - Tester load stated as 32 kOhm and 20 pF, 11.6 pF on chip.
     - trim_search
   * - A reset in mid-search must drop rep_en and cmp_clk at once and clear stale bits.
     - Asynchronous clear of rep_en, cmp_clk and the search register.
     - ``make logic-check``
   * - res_high_po leaves full scale drifting about -2.8% over 0 to 70 C.
     - Printed as a stretch row.
     - fs_drift

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A part trimmed at 1.80 V is never checked at 1.62 or 1.98 V, and a reference that just
       meets 20 dB of rejection moves full scale by 11%.
     - serious
     - Line sensitivity is a term of the full-scale budget, and the code found at 1.80 V is
       held while the supply moves.
     - fs_line at every process corner (``fs_line_low``, ``fs_line_high``)
   * - S2
     - t built as a register that loads trim_in on a clock edge stays at 0 in the field with
       clk tied low.
     - serious
     - t is a combinational choice between trim_in and the search register, selected by a
       flag cleared asynchronously by rst_n.
     - ``make logic-check`` (clock held static from power-up)
   * - S3
     - In obs mode the 32 kOhm resistor on rep loads the loop and the obs switch, and the TC
       code is picked from a false drift.
     - serious
     - The tester disconnects 32 kOhm and reads rep at high impedance in obs mode.
     - ref_tc, which runs the whole top with that load
   * - S4
     - A search started with obs still high sees fb on rep and ends at code 0.
     - serious
     - The obs switch is driven by obs and not rep_en, through a kit and2b cell in the top.
     - ``fs_trimmed_obs_high`` row (trim_search_obs)
