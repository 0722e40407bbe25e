# Comparator hold and obs loop notes

These notes cover the rep hold capacitance, the comparator input pair and the V-to-I loop in
obs mode. Each figure names the `signoff sim` run that made it, and the other runs are scratch
ngspice runs of a deck that signoff wrote.

## Comparator

**Kickback on the plates alone.** cmp_kickback holds rep with the on-chip capacitance only,
behind the 32 kOhm pad and with no tester probe. The earlier four plates (10.3 pF at the low
capacitor corner) were not run in this bench. Twelve 38 um plates met it at 0.54, 0.44 and
0.69 mV at tt_1v80_27C, ss_1v62_0C and ff_1v98_70C (`signoff sim signoff/niatrim.toml
cmp_kickback --corner` at each), but they broke the offset row below.

**Offset row missed with twelve plates.** With the twelve plates in cmp_offset, ten samples at
tt_1v80_27C gave a mean of -0.95 mV and a sigma of 2.26 mV, so the 3-sigma figure was
-7.85 mV against 6 mV (`signoff sim signoff/niatrim.toml cmp_offset`). The comparator had not
changed, but the added plates draw mismatch ahead of it, so every seed gave it a new draw.
Sample 9 read -5.1 mV. In scratch runs of that sample with the mismatch of all but one group
of devices removed, the input pair alone gave -4.9 mV and no mismatch gave -0.1 mV, so the
pair sets the offset. Its Vth sigma is 1.7 mV for the pair at 7.5 um2, so the 3-sigma offset
was near the limit on any draw, and the earlier 1.47 mV sigma was a kind draw. These trials
were run on the same draw, each a cmp_offset run and, for the 5/3 pair, a cmp_kickback run at
ff_1v98_70C:

| Trial | Mean | Sigma | 3-sigma figure | Kickback at ff_1v98_70C |
|---|---|---|---|---|
| pair 5/1.5 um, twelve plates | -0.95 mV | 2.26 mV | -7.85 mV | 0.69 mV |
| pair 5/3 um, twelve plates | -1.29 mV | 1.72 mV | -6.45 mV | 1.33 mV |
| cross-coupled pairs 4/2 um, twelve plates | -0.94 mV | 2.16 mV | -7.43 mV | |

The kickback grows with the pair area, because most of it is the channel charge that the pair
draws from rep. The pair is now 7/3 um (21 um2), and two measures hold its kickback:

- A dummy NMOS of 4/3 um on each input, with its source and drain on an inverter from its own
  pair drain, returns charge as the drains fall. It does not act on the first nanosecond,
  while the tail falls, which is where the worst excursion now sits. Scratch runs at
  ff_1v98_70C with 24 plates gave 0.91 mV at the first strobe without the dummies and
  0.61 mV with them.
- The hold is rep_hold, ten 38 um sites that each carry a plate on both MIM layers (about
  49 pF at the low capacitor corner), in less area than the twelve single plates.

With these, cmp_offset gives a mean of 0.10 mV and a sigma of 1.10 mV, a 3-sigma figure of
3.39 mV. The decision time at the bench's 10 mV strobe is 2.3 to 2.4 ns, against 1.6 ns
before.

**Kickback bench read settling as kickback.** With the larger hold the second strobe of
cmp_kickback came 4.4 time constants after the 20 mV step at ss_1v62_0C, and 0.24 mV of
settling counted as kickback (0.75 mV against 0.47 mV at the first strobe). The step is now at
5 us, 15 us ahead of the strobe, which is within the 16 us that the logic allows. rep is then
within 15 uV of the held level before the strobe, and the worst excursion falls 1 to 2 ns
after the strobe edge at both corners (scratch runs of the ss_1v62_0C and ff_1v98_70C decks).

## V-to-I converter

**Loop margin in obs mode.** loop_pm_obs read 37.3 deg at tt_1v80_27C, 39.0 deg at
ss_1v62_0C and 37.1 deg at ff_1v98_70C, against 55 deg, with the twelve plates. In obs mode
the switch puts rep's plates and the 20 pF meter on fb. By hand, with about 3 kOhm of switch
and about 25 kOhm of follower and string at fb, that load gives a pole near 100 kHz and a zero
near 600 kHz, around the 535 kHz crossover. A res_high_po resistor of 0.69/80 um (34 to
42 kOhm over the corners) now sits between rep and the obs switch. Scratch runs with an ideal
resistor gave a worst margin of 69.7 deg at 20 kOhm and 76.7 deg at 50 kOhm. Against the
10 MOhm meter the resistor drops about 0.4% of fb, which scales every TC code alike and leaves
the pick unchanged. The model bench fits it as part of obs_ron_ohm from the obs reading into
32 kOhm.

## Benches

**Crossing runs lacked the reset cell.** The analog top instantiates por, but runs/crossings.toml
did not list it, so loop_pm_t0 stopped at every corner with an unknown subcircuit. The cell is
listed now.

**Model comparator bench on the old hold.** The comparator deck of the model bench still
held rep with the four plates. It now uses rep_hold, as the comparator benches do. The model
bench at tt_1v80_27C (`signoff sim signoff/niatrim.toml model --corner tt_1v80_27C`) gives a
model_agreement of 0.015%, TC code 3 and trim code 29 from both the model and the transistors,
and an obs_ron_ohm of 42.9 kOhm with the isolation resistor.

**Field pins split.** The code pins of benches/field_pins.spice are in benches/field_code.spice,
so the obs bench can use them with its own rep_en, obs and meter. loop_pm at tt_1v80_27C reads
75.785 deg after the split, the 75.8 deg of the datasheet's corner table.

## Figures

Every figure below is from the final netlists. loop_pm_t0 and loop_pm_t63 are runs of
runs/crossings.toml at the three corners, and the others are runs of signoff/niatrim.toml.

| Row | Limit | tt_1v80_27C | ss_1v62_0C | ff_1v98_70C |
|---|---|---|---|---|
| cmp_kickback | at most 1 mV | 0.60 mV | 0.49 mV | 0.75 mV |
| loop_pm_obs | at least 55 deg | 78.4 deg | 79.4 deg | 76.7 deg |
| loop_pm | at least 55 deg | 75.8 deg | 76.5 deg | 75.1 deg |
| loop_pm_t0 | at least 55 deg | 76.0 deg | 76.7 deg | 75.3 deg |
| loop_pm_t63 | at least 55 deg | 75.6 deg | 76.3 deg | 74.9 deg |
| cmp_offset, mean and 3 sigma of 10 samples | at most 6 mV | -3.19 to 3.39 mV | | |
| rep_match, sigma of 10 samples | at most 1% | 0.32% | | |

The trim search (`signoff sim signoff/niatrim.toml trim_search`, run once at tt_1v80_27C and
once at ss_1v62_0C and ff_1v98_70C) gives these rows:

| Row | Limit | tt_1v80_27C | ss_1v62_0C | ff_1v98_70C |
|---|---|---|---|---|
| fs_trimmed_typ, fs_trimmed | 96 to 104 uA | 100.256 uA (code 29) | 100.42 uA (code 14) | 100.24 uA (code 49) |
| fs_trimmed_mismatch, 5 samples | 96 to 104 uA | 99.96 to 100.89 uA | 100.00 to 101.21 uA | 99.73 to 100.93 uA |
| trim_in_load | at least 1 | 1 | 1 | 1 |
| search_headroom, run at 0 C | at least 0.35 V | 0.660 V | 0.478 V | 0.841 V |
