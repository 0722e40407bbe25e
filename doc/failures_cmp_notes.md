# Comparator hold and obs loop notes

These notes cover the rep hold capacitance and the V-to-I loop in obs mode. Each figure names
the `signoff sim` run that made it. Scratch ngspice runs are called scratch runs.

## Comparator

**Kickback on the plates alone.** cmp_kickback holds rep with the on-chip capacitance only,
behind the 32 kOhm pad and with no tester probe. The earlier four plates (10.3 pF at the low
capacitor corner) were not rerun in this bench, so no failing figure was recorded for them. The
hold is now rep_hold in the analog top, twelve 38 um MIM plates (about 31 pF at the low
corner). The excursion is largest at the rising strobe edge and rep settles to within 16 uV
of the held level before each strobe (scratch run of the ss_1v62_0C deck). The comparator
decides both ways at every corner (swing_v of 1.62 to 1.98 V).

**Offset row missed after the plates were added.** With the twelve plates in cmp_offset, the
ten samples at tt_1v80_27C give a mean of -0.95 mV and a sigma of 2.26 mV, so the 3-sigma
figure is -7.85 mV against 6 mV (`signoff sim signoff/niatrim.toml cmp_offset`). The
comparator did not change. The eight added plates draw mismatch parameters ahead of the
comparator, so each seed gives the comparator another draw than before (sigma 1.47 mV on the
old draw). The plate size itself does not move the offset, because with ideal 11.6 pF and
35 pF in place of the plates, sample 9 reads +1.1 mV in both scratch runs. Two trial
comparators were run on the new draw and neither meets the row:

| Trial | Mean | Sigma | 3-sigma figure |
|---|---|---|---|
| input pair 5/1.5 um (as built) | -0.95 mV | 2.26 mV | -7.85 mV |
| input pair 5/3 um | -1.29 mV | 1.72 mV | -6.45 mV |
| cross-coupled pairs 4/2 um | -0.94 mV | 2.16 mV | -7.43 mV |

Sample 9 stays near -5 mV in every trial (-5.1, -4.1 and -5.1 mV), so the pair and the
cross-coupled devices are not the main source of offset. The minimum-length inverters between
the StrongARM nodes and the SR latch are the next suspects, because both first inverters trip
while xn and xp are still falling together. The 5/3 pair also doubles the kickback (1.33 mV at
ff_1v98_70C with twelve plates), so it was not kept. The row is still open.

## V-to-I converter

**Loop margin in obs mode.** loop_pm_obs read 37.3 deg at tt_1v80_27C, 39.0 deg at
ss_1v62_0C and 37.1 deg at ff_1v98_70C, against 55 deg. In obs mode the switch puts rep's plates and
the 20 pF meter on fb. By hand, with about 3 kOhm of switch and about 25 kOhm of follower and
string at fb, that load gives a pole near 100 kHz and a zero near 600 kHz, around the 535 kHz
crossover. A res_high_po resistor of 0.69/80 um (34 to 42 kOhm over the corners) now sits
between rep and the obs switch. Scratch runs with an ideal resistor gave a worst margin of
69.7 deg at 20 kOhm and 76.7 deg at 50 kOhm. The resistor drops about 0.4% of fb into the
10 MOhm meter, which scales every TC code alike and leaves the pick unchanged. In the model it
is part of obs_ron_ohm, which the model bench fits from the obs reading into 32 kOhm.

## Benches

**Crossing runs lacked the reset cell.** The analog top instantiates por, but runs/crossings.toml
did not list it, so loop_pm_t0 stopped at every corner with an unknown subcircuit. The cell is
listed now.

**Field pins split.** The code pins of benches/field_pins.spice are in benches/field_code.spice,
so the obs bench can use them with its own rep_en, obs and meter. loop_pm at tt_1v80_27C
reads 75.785 deg after the split, the 75.8 deg of the datasheet's corner table.

## Figures

| Row | tt_1v80_27C | ss_1v62_0C | ff_1v98_70C | Run |
|---|---|---|---|---|
| cmp_kickback (at most 1 mV) | 0.54 mV | 0.44 mV | 0.69 mV | `signoff sim signoff/niatrim.toml cmp_kickback --corner` each corner |
| loop_pm_obs (at least 55 deg) | 77.1 deg | 78.3 deg | 75.0 deg | `signoff sim signoff/niatrim.toml loop_pm_obs -j 3` |
| loop_pm (at least 55 deg) | 75.8 deg | 76.5 deg | 75.1 deg | `signoff sim signoff/niatrim.toml loop_pm -j 3` |
| loop_pm_t0 (at least 55 deg) | 76.0 deg | 76.7 deg | 75.3 deg | `signoff sim runs/crossings.toml loop_pm_t0` at the three corners |
| loop_pm_t63 (at least 55 deg) | 75.6 deg | 76.3 deg | 74.9 deg | `signoff sim runs/crossings.toml loop_pm_t63` at the three corners |
| cmp_offset, 10 samples (at most 6 mV) | -7.85 mV, missed | | | `signoff sim signoff/niatrim.toml cmp_offset` |
| rep_match, sigma of 10 samples (at most 1%) | 0.32% | | | `signoff sim signoff/niatrim.toml rep_match` |
