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
     - liveness figures in every bench, and the start-up capacitor fault, which startup_dip
       catches (P5 below)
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

Review of the first circuit
---------------------------

The first circuit was read netlist by netlist and rerun outside CI with other mismatch seeds,
other supply ramps and forced trim codes, at the corners and crossings.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - Full scale moved 7.98 %/V with the supply at tt, because M1's drain followed vdd
       through vbp (DIBL, about 5 %/V) and M2's gates sat on vdd (about 2.5 %/V).
     - serious
     - An lvt cascode holds M1's drain, and a diode pair fed by a copy of the branch current
       gates M2 (see the next review).
     - ``fs_line_sensitivity`` at every corner and ``fs_line_sensitivity_mismatch`` over five
       samples at tt, at most 1 %/V, and ref_psrr
   * - N2
     - Neither planted circuit fault was caught, because the dead-state detector starts the
       core without the hold capacitor.
     - serious
     - no_startup_cap stays a listed miss. ota_miller_to_vss returns the OTA's Miller
       capacitor to vss instead of the output.
     - ``[[fault]]`` ota_miller_to_vss on loop_pm, which reads -32.5 to -42.0 deg with the
       fault in CI's fault run and 75.1 to 76.5 deg without it
   * - N3
     - The replica-against-DAC term of the budget came from scratch operating points.
     - serious
     - benches/rep_match.sp measures 4 I(rep)/I(iout) - 1 on pmirror and dac at code 63.
     - ``rep_match`` row, sigma of 10 samples at tt, at most 1 %
   * - N4
     - done and trim[5:0] left through bridges at a fixed 1.8 V, above a 1.62 V supply.
     - minor
     - Kit buffers (sky130_fd_sc_hd__buf_2) on vdd drive done and trim[5:0].
     - trim_search prints ``done_v`` and gives no result unless done ends within 50 mV of
       the supply
   * - N5
     - loop_pm's live window of 70 to 140 uA called the loop dead at code 0 at ff
       (156 uA).
     - minor
     - The window is 50 to 200 uA, and loop_pm_t0 and loop_pm_t63 run the same deck at
       codes 0 and 63.
     - ``make crossings``
   * - N6
     - start reaches the search through one flop.
     - minor
     - start passes start_meta and start_sync before the edge detector, and the SDC bounds
       start's path to the first stage with no hold check.
     - logic_bench (start pulses of 1 to 150 clocks and edges within 1 ps of a clock edge),
       logic_reset, and logic_flow

Review of the line-sensitivity change
-------------------------------------

The changed core (cascode, bias pair, nine fixed M1 units, ten M2 devices) was reviewed
before it was built, against the specification and the changed plan. The review ran the
project's benches on a copy at the seven corners and crossings and found no serious fault.
The loop through M6, the diode pair and M2's gates has one live operating point at every case,
with a loop gain of 0.16 to 0.21, and starts from 10 us, 100 ns and 1 ms ramps.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - Vref rose about 5 % with the change, so code 63 gave 94.2 uA at ff_1v98_70C and up
       to 99.6 uA over five mismatch samples, against at most 97 uA.
     - minor
     - Ru went to 1.05 kOhm (res_high_po l = 1.12 um), which put code 63 at 89.6 uA at
       ff_1v98_70C and code 0 at 117.4 uA at ss_1v62_0C. It is 1.218 kOhm since the drift
       term (R1 again, below).
     - trim_range in ``make crossings``, and fs_trimmed at ff_1v98_70C
   * - C2
     - The planned schematic had no wire loads while the core was still undrawn.
     - minor
     - The core is simulated from its extraction in every configuration, so the schematic
       carries none.
     - the ``layout`` key of vref_core in signoff/niatrim.toml and runs/crossings.toml
   * - C3
     - The start-up comment gave the detector's Vsg as under 0.6 V. It is 0.641 V at
       ff_1v98_70C with the new core.
     - minor
     - The comment gives 0.65 V and 12 pA.
     - a DC operating point at ff_1v98_70C

Review of the complete circuit
------------------------------

The complete circuit was read netlist by netlist, with its benches, its RTL and its
documents, and the findings below were fixed on it. Each fix names the run that shows it, and
every row named under "Covered by" was met in the last CI run (README, section CI) with the
figures given here, except where another run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - The trim logic had no power-on reset. A part powered up in the field without a reset
       pulse could wake with searched at 1 and any code, so t ignored the fuses.
     - serious
     - A reset cell (netlist/por.spice) holds the logic through every supply ramp until the
       supply is above about 1.3 V and the reference runs, and re-arms after a dip. It
       reaches sar_trim through an input of its own, por_n, beside rst_n.
     - por_release, por_steady, por_release_level, por_trip_margin, por_hysteresis,
       por_dip_zero and por_dip_low, and the fault por_stuck_released
   * - Q2
     - A release inside the supply range can stick at ss and 1.62 V, and a delay set by a
       nanoamp current can pass the tester's start at 150 us.
     - serious
     - The cell releases at 1.26 to 1.41 V on a slow rise, trips at 1.14 to 1.29 V on a slow
       fall, 89 to 150 mV above the supply where the reference stops, with 81 to 101 mV of
       hysteresis. Its delay runs from the supply through three long PMOS, and it releases
       3.6 to 15.1 us after a 10 us ramp (`signoff sim` of por_steady and por_ramp at the
       three corners, 0 and 70 C). From a 100 ns ramp it releases after 5.3 to 16.6 us, and
       on a 1 ms ramp at 1.29 to 1.43 V (por_ramp with ramp_us at 0.1 and 1000).
     - por_release at 0 and 70 C, por_release_level, por_trip_margin and por_hysteresis
   * - Q3
     - Every whole-circuit run started in reset, so none could show the reset where P1 lives.
     - serious
     - The logic bench drives por_n in two cases that start with searched and code at ones and
       rst_n high. power_up ties rst_n high and starts every register at ones in its wrapper,
       and reads t = trim_in (21) at tt_1v80_27C and ff_1v98_70C (`signoff sim`). Its first
       run read 15, because the tester clock started after the release and the simulated flops
       clear only at an edge. The clock now starts at the end of the ramp.
     - logic_bench, power_up_trim_in
   * - Q4
     - A short deep dip clears the flops, and a cell whose delay is emptied only by its bias
       releases at once. The first cell also released through a 20 us dip to 0.7 V at 0 C,
       where the reference and comparator stop with count still charged (hold ratio -0.11 at
       tt_1v80_27C).
     - serious
     - A low-Vt PMOS on the delay capacitor, gated by vdd, empties it from its own charge
       whenever the supply falls well below it (doc/failures.md, Power-on reset). After a
       dip to 0 V for 1 us with 100 ns edges the reset holds 1.08 to 1.50 release times, and
       after 20 us at 0.7 V 1.07 to 1.42 (`signoff sim` at the three corners, 0 and 70 C, and
       at ss and ff with the supply at 1.62 and 1.98 V).
     - por_dip_zero and por_dip_low at 0 and 70 C
   * - P3
     - cmp_kickback passed only with the tester's 20 pF probe beside the 11.6 pF of plates.
     - serious
     - The bench holds rep with the on-chip capacitance alone. rep_hold is now ten 38 um
       sites with a plate on both MIM layers (about 49 pF at the low capacitor corner), the
       input pair is 7/3 um with a dummy on each input driven from its own pair drain, and
       cmp_kickback reads 0.49 to 0.75 mV. The larger hold first broke cmp_offset through a
       new mismatch draw (-7.85 mV with the 5/1.5 um pair), and the 7/3 um pair brings it to
       -3.19 to 3.39 mV (doc/failures.md, Comparator; `signoff sim` at each corner).
     - cmp_kickback at every corner, cmp_offset over 10 samples at tt
   * - P4
     - The loop in obs mode, where the TC code is picked, was not benched. It read 37.1 to
       39.0 deg, because rep's plates and the meter sat on fb through the obs switch.
     - serious
     - A res_high_po resistor of 0.69/80 um (34 to 42 kOhm) between rep and the obs switch
       isolates fb. loop_pm_obs reads 76.7 to 79.4 deg, and the 0.4% that it drops into the
       meter scales every TC code alike (`signoff sim` at the three corners).
     - loop_pm_obs at every corner
   * - M1
     - `make` on a fresh clone ran the trim search before vref_core was drawn, so signoff
       stopped on the missing GDS and printed no full scale.
     - minor
     - The default target draws vref_core first, and .ci/run runs `make` and then
       `make test` on its fresh clone.
     - .ci/run (section CI of the README)
   * - M2
     - supply_current is taken at code 63, the code that draws least. At code 0 the DAC dumps
       its whole current into vdd.
     - minor
     - supply_code0 runs the same board at code 0, which draws 117.3 uA at tt_1v80_27C against
       18.7 uA at code 63 (`signoff sim`). The datasheet gives both.
     - supply_current_code0 at tt, at most 300 uA
   * - M3
     - The sample counts of the mismatch figures were not stated beside them.
     - minor
     - The README and the datasheet give the sample count beside every mismatch figure.
     - the documents

The change was then read once more as a whole: netlist/por.spice, netlist/strongarm.spice,
the rep hold, the obs resistor in netlist/vtoi.spice, the reset, kickback, obs, supply and
INL benches, and the trim search's rep waveform at tt_1v80_27C. Three things were changed.
por_steady read the reference's stop through an extra PMOS on vbp that only the bench had,
and now reads the reset cell's own copy of the branch current, which moves por_trip_margin
from 89.3 to 88.8 mV at ss_1v62_0C (`signoff sim` at the three corners). The rep hold moved
from the analog top into netlist/rep_hold.spice, so the comparator benches and the model bench
no longer include the whole top to reach it. A comment in the reset cell called its charging
switch open where it conducts. In the trim search, rep settles with a time constant of about
2.5 us with the tester's probe, so a step leaves 0.3 to 0.8 mV at the next strobe on the large
early steps and a few microvolts on the last bits, where the decisions are close. The strobe
dips rep by 0.43 to 0.53 mV, as cmp_kickback gives. Neither was changed.


String, drift term and start-up
-------------------------------

Three findings of the review of the complete circuit were closed together, because the string
and the drift term share the V-to-I loop and the start-up shares the reference. The runs are
named in each row, and every row under "Covered by" is judged in CI.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P2
     - The string's unit (res_high_po 0.69/1.12 um, 39% of it head) had about 3.3% random
       sigma, so the 31 to 32 step, where 63 units change, had a sigma near 0.27 steps, and
       the 46 Ohm switches added up to four more switch resistances to it.
     - serious
     - Units of 2.5/8.13 um, identical in the fixed part and every segment (head 11% of the
       unit, about 0.59% sigma from the kit's terms), and switches of 60/0.15 um (15 Ohm,
       1.2% of a unit, at ss, 1.62 V, 0 C). Over 20 samples at tt_1v80_27C the largest step
       is 1.011 to 1.138 and the smallest 0.908 to 0.996 of each sample's mean step
       (`signoff sim signoff/niatrim.toml trim_step --samples 20`).
     - trim_step_max (at most 1.3) and trim_step_min (at least 0.7), 20 samples at tt. The
       yield record draws the string's segments with the unit sigma of the same 20 samples
   * - P6, Q1
     - fs_drift read 2.09 to 2.15%, because a flat Vref leaves the string's TC in the full
       scale. A drift term in series with Vref moves the tester's TC pick, which reads fb on
       rep in obs mode: a fixed third fb finger in the OTA made every corner pick TC code 0
       and fs_drift read 0.81 to 1.00% with Vref near 140 ppm/C.
     - serious
     - The OTA's input pair has three fb fingers against two on vref, and the third finger's
       gate is tied to vdd while obs_gated is high, so fb equals vref in obs mode and rises
       with temperature otherwise (about 23 mV at tt, 21.4 to 25.2 mV over 0 to 70 C). The
       pick stays on code 3 and ref_tc on 18.4 to 21.4 ppm/C. Five fingers against three
       bowed more and was not kept (doc/failures.md, Full-scale drift).
     - fs_drift (stretch) and ref_tc at every corner, fs_trimmed_obs_high, model_agreement
   * - R1 (again)
     - The drift term raised the untrimmed full scale about 16%, so the search ended on
       code 63 at 105.1 uA at ff_1v98_70C.
     - serious
     - Ru raised to 1.218 kOhm at tt with the law R = Ru(86 + t) kept. The trim range gives
       at least 116.0 uA at t = 0 and at most 91.7 uA at t = 63 over the seven corners and
       crossings (`signoff sim runs/crossings.toml trim_range`).
     - fs_trimmed at every corner, ``make crossings``
   * - P5
     - On a first ramp the dead-state detector started the core about as fast as the hold
       capacitor, so no_startup_cap could not be caught. Moving the detector's drain to vss
       gave the capacitor the starting, but left the operating point hard to find, and
       fs_line read dead circuits at two mismatch samples.
     - serious
     - The detector drains into kick again. The capacitor's job is the restart after a short
       dip to 0 V, where the core comes back below its operating point on its nodes' own
       charge and creeps back without the injector. With the capacitor vref is back within
       1% in 1.80 to 6.96 us of the supply's return, and without it in 10.49 to 22.95 us
       (`signoff sim signoff/niatrim.toml startup_dip` at the three corners, 0 and 70 C, on
       the design and on a patched copy).
     - startup_dip (at most 10 us) at every corner and both temperature ends, and the fault
       no_startup_cap aimed at it

The change was then read once more: netlist/ota.spice, netlist/vref_startup.spice and the
niatrim.spice hunk against their comments, tools/gen_vtoi.py with netlist/vtoi.spice, the
benches trim_step.sp, startup_dip.sp and startup_post.py with the board files, the new rows
and fault in signoff/niatrim.toml, the obs release in the logic bench, and the five pairs of
like code that the change added. The model and the record scripts were read only where those
pairs fall. Two waveforms were looked at: the trim search at tt_1v80_27C (the datasheet's
plot) and vref, vbp, vg and kick around the 1 us dip at ss_1v62_0C, 70 C, with and without
the hold capacitor. No layout changed. Three things were changed. startup_dip had its own
copy of the tester board without the supply, and now both boards include one file of the
board's loads (benches/board_loads.spice), which gives the same figures (`signoff sim` of
startup and startup_dip at tt_1v80_27C). Four comments gave figures that the runs do not: the
string's TC (450 and not 460 ppm/C, the model bench's fit), the switch's share of a unit at ss
(1.1%, not 1.2%), the drift offset's slope (54 uV/C is the average over 0 to 70 C), and fb in
the trim_step bench (0.15 to 0.17 V over the codes). In the search waveform iout swings to
about 190 and 35 uA for about 1 us when the search starts, and dips to about 70 uA for a few
microseconds when rep_en falls at its end. Both are at test, before the code is read, and
were not traced or changed. The model bench's drift sweep repeats three operating points of
its TC sweep, and the like pairs are parallel code for parallel quantities, so they were left.

Drawn DAC, mirror and V-to-I
----------------------------

Drawing the three blocks whose matching carries the full scale raised three cases. Each was
worked through on the extracted blocks, and every row under "Covered by" is judged in CI.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - Once the whole circuit simulated the DAC's extraction, the planted fault that typed
       bit 5 out with 16 units in netlist/dac.spice reached no simulation, and a scratch run
       of it against dac_inl went from pass to pass.
     - serious
     - The fault is planted in the layout (16 of bit 5's on switches land on the vdd track)
       and redrawn by ``make layout`` in the fault's copy. It takes fs_trimmed_typ to
       75.08 uA and the model's full scale to 75.08 uA with it.
     - the fault dac_bit5_half on fs_trimmed_typ, and dac_bit4_switch_on_bit5 on LVS of dac
   * - L2
     - With the three blocks extracted as first drawn (290, 238 and 384 devices against 73,
       170 and 304 in their schematics), `signoff run signoff/niatrim.toml` took 115
       CPU-minutes, over the 100 that CI is held to for the whole run.
     - serious
     - One finger a half unit and one device a cascode unit in the mirror, four fingers a
       switch in the V-to-I, one device a dummy in the DAC's ring, the DAC's 64 codes in one
       DC sweep, operating points started at gmin stepping, a 20 ns step limit between the
       comparator's strobes and the main job's search at 27 C alone. CI took 89 CPU-minutes
       and 16.0 minutes (e435af8).
     - the CI run's times in the README
   * - L3
     - Extraction is capacitance only, so no simulation sees the resistance of the rails and
       straps that carry matched currents, and a thin rail could unbalance the DAC's units or
       the string's steps unseen.
     - moderate
     - Each rail and strap is sized from the kit's sheet and contact resistances, with the
       figures beside the drawing code: at most 0.011% of a unit between mirror sources,
       0.007% between DAC sources, and 30 Ohm (0.025 of a unit) in the string's largest
       segment.
     - the datasheet's section Drawn blocks; no row, because no simulation holds the figure

The change was then read once more. The files read were the placement plans, cell, island and
string drawing and the rail and strap comments of layout/dac.py, layout/pmirror.py and
layout/vtoi.py, layout/draw.py, the changed lines of netlist/pmirror.spice, netlist/vtoi.spice
and netlist/ota.spice, the benches dac_inl.sp, mirror_ratio.sp, cmp_offset.sp and trim_step.sp,
and signoff/dac.toml, pmirror.toml and vtoi.toml. A short script confirmed the plans: DAC bits 1
to 5 and the mirror's four groups are point-symmetric about their array centres. The mirror's
cascode row centres its D and R groups within 0.03 of a place and its single input cascode
half a place from the centre. One waveform was looked at, the trim search at ss_1v62_0C and 27 C
with all four blocks extracted (the CI deck of e435af8 with more nodes saved). Three things were
changed, with behaviour kept:

- The DAC and the V-to-I each drew their own single-licon poly pad, res_high_po and extra
  layers, and the DAC wrote again the column strap that layout/draw.py already had. All of these
  now live in layout/draw.py. The DAC's bias resistor and the V-to-I's six inverter gate pads
  change shape, and DRC and LVS pass on both (`signoff run --only drawn`). The other layouts are
  unchanged by an XOR of every layer.
- signoff/vtoi.toml ran the string's 20 mismatch samples a second time. That row repeated
  trim_step_max of signoff/niatrim.toml, with the same bench, seeds and extraction, so it was
  dropped. The three-corner row stays.
- The README's `make` row gives the four drawn blocks and the search's single temperature.

The waveform traces the iout swings left open before. When rep_en rises, the transmission gate
joins vcr, held at vdd, to vcp, and the charge on the replica's 21 cascode gates lifts vcp from
0.36 to 1.09 V. The DAC copy's cascodes then pinch, odac swings 0.63 to 1.28 V and iout 28 to
164 uA for about 2 us. When rep_en falls, xoff pulls vcr to vdd while the transmission gate is still
turning off, so vcp is kicked to 0.41 V, odac falls to 0.86 V and iout to 68 uA. Both are at test.
The first strobe comes 16 clocks after rep_en rises, and the full scale is read after done, so
no figure sees them and they were not changed.

The 8-bit mode and the power-on reset
-------------------------------------

The plan of the 8-bit mode was reviewed before it was built (E1 to E5), and the landed reset
cell after it was built (S1 to S4). Each case below names the run that covers it. Rows in
signoff/niatrim8.toml and signoff/niatrim.toml run in CI, except where another run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - A combinational thermometer decoder glitches at the major carry. From 128 to 127,
       code[7:4] passes from 1000 to 0111, and u0 to u6 fall for a gate delay or for the code
       pins' own skew.
     - serious
     - u[14:0] and code[3:0] enter 19 kit flops (dfrtp_4) clocked by the new pin load and
       cleared by por_n or rst_n (rtl/dac8_decoder.sv, typed onto kit gates as
       netlist/dac8_decoder.spice). The glitch bench drives code7 0.5 ns late.
     - dac8_glitch at every corner, dac8_decoder_check
   * - E2
     - The switch pair's common node swings with the side, about 8 to 13 fC at every carry.
     - serious
     - Matched cascodes above both sides of the pair. Cascodes in each unit left the idle
       side's node floating, 13.2 to 16.9 fC over the corners, so the sides share one output
       and one dump line under 16 cascodes each. Each binary bit carries a load dummy, so
       every register output drives a 16-unit driver's input.
     - dac8_glitch at every corner (1.86, 0.58 and 3.58 fC by `signoff sim` at tt_1v80_27C,
       ss_1v62_0C and ff_1v98_70C)
   * - E3
     - A combinational decoder has no timed path for the flow's slack row.
     - minor
     - The register on load gives the flow paths from code to load.
     - not yet run: the decoder has no flow run (signoff/pending, dac8_decoder_flow)
   * - E4
     - The CI budget counted runs, not work. One dac8_inl run solves 256 operating points on
       about four times dac's devices.
     - minor
     - Each bench of the mode was run once at tt_1v80_27C and its CPU time added up
       (README, section CI). A dac8_inl run takes about 7 CPU-minutes, because every point of
       a DC sweep is solved by gmin stepping in the simulator's HSPICE compatibility mode, so
       its slow and fast corners run outside CI. The search board's clock has tanh edges, and
       the search is solved with KLU. CI runs the configurations side by side.
     - the CI run's times in the README; ``make dac8-corners`` (runs/dac8_corners.toml)
   * - E5
     - With pmirror's own 12:21 no integer diode puts the full scale at four times I(rep).
     - minor
     - pmirror8 has quarter units, 4 for the input, 48 for odac and 85 for orep, against
       dac8's 36-unit diode.
     - fs8_trimmed at every corner and fs8_trimmed_mismatch
   * - S1
     - The power-up bench shows the reset only where the tester's clock runs. In the field
       clk is idle, and an RTL simulator's flops clear only at an edge.
     - serious
     - power_up_idle runs the trim logic as kit gates at transistor level
       (netlist/sar_trim_gates.spice, typed by the decoder's script). A preamble sets
       searched, the clock stops low, and the supply falls to 0.2 V, where the kit latches
       keep their state, and ramps back in 10 us. With the logic's por_n tied high in a copy,
       the row read 0.
     - power_up_idle at tt_1v80_27C; 1 at all three corners by `signoff sim`
   * - S2
     - benches/por_ramp.sp measures the reset held through the ramp, and no row judges it.
     - minor
     - A row on ramp_por_n_max_v, at most 0.2 V, under the kit NMOS threshold.
     - por_ramp_hold at every corner, 0 and 70 C
   * - S3
     - The lower end of the release level is stated nowhere, and a supply that stalls inside
       the window can release the reset during the stall.
     - minor
     - The datasheet gives the window, 1.26 to 1.41 V, and what the part does inside it.
     - por_steady at every corner
   * - S4
     - The model's records predate the comparator and obs changes.
     - minor
     - The corner fits, spreads and the INL and yield records were rerun and committed
       (``make model-corners model-spread model-inl model-yield``).
     - doc/records/model_inl.txt and model_yield.txt

The change was then read once more. The files read were netlist/dac8.spice, pmirror8.spice,
niatrim8.spice and dac8_decoder.spice against their size comments, rtl/dac8_decoder.sv, the
8-bit benches and boards (dac8_inl.sp, dac8_carry.sp, dac8_glitch.sp, trim_search8.sp,
startup8.sp, loop_pm8.sp, supply8.sp and their includes), benches/power_up_idle.sp,
meas/glitch.py, meas/inl.py and meas/trimstep.py, and signoff/niatrim8.toml. No layout
changed. One waveform was looked at, the 8-bit trim search at tt_1v80_27C and 27 C with the
DAC's lines, odac, vcp, the register output u7 and rep saved. Four things were changed, with
behaviour kept:

- meas/glitch.py and meas/trimstep.py each read a whitespace table under a header of names.
  Both now read it through meas/table.py and keep only their own ordering checks.
- The INL and code-step benches each typed out the same supply, reference current, disabled
  replica pad, pmirror8 and dac8. They now share benches/mirror8_dac8.spice, and their decks no
  longer include the cells' netlists, which the sign-off supplies (its copies were ignored as
  redefinitions). dac8_glitch reads the same 1.86 fC and 36.5 ns at tt_1v80_27C.
- power_up_idle typed out the search board's code and fuse pins again. Both now include
  benches/code63_pins.spice and benches/search_fuses.spice, and the row still reads 1 at
  tt_1v80_27C.
- CI on 1915f4a took 30.0 minutes, 3 s over its limit, because dac8_inl's five runs of about
  6 minutes started last. signoff started the benches in the order of the rows that read
  them, so the INL and DNL rows now come first in signoff/niatrim8.toml, and CI on f7b9727
  took 28.5 minutes with the same figures.

In the waveform the load edge at 40.25 us takes iout from 0 to 109.4 uA at trim code 21. At
code 255 the dump line carries no current and drifts up from 0.71 to 0.83 V over 110 us on
leakage. When rep_en rises at 153 us, odac lifts from 1.11 to 1.27 V and iout swings between
34.9 and 181.6 uA during the search, with the output line down to 0.09 V at its lowest, as
the 6-bit search does (section Drawn DAC, mirror and V-to-I). All of this is at test, before
the code is read, and the search ends at code 31 with 100.11 uA. Nothing was changed for it.
