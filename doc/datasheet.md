# Niatrim datasheet

Niatrim sinks a 6-bit programmable current of 100 uA full scale into a CML tail near 0.6 V. A
two-threshold subthreshold reference (nfet_01v8_lvt against nfet_01v8) sets Vref, an OTA
forces it across a res_high_po string R = Ru(86 + t) with Ru = 1.05 kOhm, and a cascoded
PMOS mirror copies the string current Iref into the DAC bias (12 Iref into a 9-unit diode)
and into the replica (21 Iref). Full scale is 84 Iref and the replica a quarter of it.

The reference core (vref_core) is drawn, and every bench that includes it simulates its Magic
extraction. The other blocks are simulated from their schematics with junction areas and
estimated wire loads. No figure comes from a model yet. In the table, "extracted core" means
the extracted vref_core with every other block on the schematic. signoff labels these rows
"on the schematic", because it names the least-extracted netlist of a run, while its netlist
folder shows vref_core as "extracted by Magic".

## Electrical characteristics

Figures are the worst over the corners tt_1v80_27C, ss_1v62_0C and ff_1v98_70C, from the CI
run of `signoff run signoff/niatrim.toml` and `signoff run signoff/vref_core.toml` unless
another run is named.

| Parameter | Conditions | Limit | Value | Source |
|---|---|---|---|---|
| Full scale after trim | 27 C, each corner | 96 to 104 uA | 100.24 to 100.42 uA | extracted core |
| Full scale after trim, mismatch | tt, 5 samples | 96 to 104 uA | 99.75 to 101.22 uA | extracted core |
| Full scale, trimmed at 1.80 V | 1.62 V and 1.98 V, 27 C | 96 to 104 uA | 100.08 to 100.62 uA | extracted core |
| Full-scale line sensitivity | 1.62 to 1.98 V, 27 C | at most 1 %/V | 0.44 to 0.54 %/V | extracted core |
| Full-scale line sensitivity, mismatch | tt, 5 samples | at most 1 %/V | 0.47 to 0.54 %/V | extracted core |
| Full-scale drift after trim | 0 to 70 C | at most 1.5% (stretch) | 2.09 to 2.15% | extracted core |
| Reference voltage | 27 C, chosen TC code | 0.12 to 0.20 V | 0.141 to 0.148 V | extracted core |
| Reference TC, box method | whole top, code picked from rep | at most 200 ppm/C | 18.4 to 21.4 ppm/C | extracted core |
| Reference TC, box method | core alone, code picked from vref | at most 200 ppm/C | 18.3 to 21.2 ppm/C | extracted core |
| Reference supply rejection | 1 kHz | at least 20 dB | 58.2 dB | extracted core |
| V-to-I loop phase margin | with mirror and DAC load | at least 55 deg | 75.1 deg | extracted core |
| Start-up time to 1% | 10 us ramp, 0 and 70 C | at most 100 us | 21.3 to 34.2 us | extracted core |
| DAC INL | 10 samples a corner | at most 0.7 LSB | 0.056 LSB | schematic |
| Supply current | tt, code 63, replica off | at most 300 uA | 18.6 uA | extracted core |
| Replica against DAC | tt, 10 samples, sigma | at most 1% | 0.32% | schematic |
| Comparator offset | tt, 10 samples, mean and 3 sigma | at most 6 mV | -5.42 to 3.42 mV | schematic |
| Comparator kickback on rep | 11.6 pF on chip | at most 1 mV | 0.47 to 0.66 mV | schematic |
| Mirror input during a search | ss, 1.62 V, 0 C | at least 0.35 V | 0.478 V | extracted core |
| Core area | vref_core | | 2138 um2 | layout |

## Reference core

M3 (two nfet_01v8 units) is diode-connected at vg, and M1 (nfet_01v8_lvt units with the same
W = 2 um and L = 4 um) takes vg on its gate with its source at vref. M2, ten nfet_01v8 in
series, works as a triode resistor from vref to vss and sets the branch current I = Vref/R2.
A PMOS mirror (M4, M5) makes both branches carry I, so Vref = Vgs3 - Vgs1 = dVth +
eta VT ln(K).

Two parts hold Vref against the supply. An lvt cascode (four 5/1 fingers) holds M1's drain
near 0.32 V, 0.16 to 0.19 V above vref, while vbp follows vdd. A copy of the branch current
(M6) runs into two stacked diodes, D1 (0.42/16) and D2 (1/8). D1 biases the cascode gate
(vcasc) and the pair gates M2 (vgate2), both free of vdd. Before these parts the full scale
moved 7.98 %/V with the supply at tt.

| Net, TC code 3 | tt_1v80_27C | ss_1v62_0C | ff_1v98_70C |
|---|---|---|---|
| vref | 0.1447 V | 0.1407 V | 0.1485 V |
| vg | 0.495 V | 0.538 V | 0.431 V |
| vbp | 0.795 V | 0.555 V | 1.072 V |
| drain1 (M1 drain) | 0.318 V | 0.304 V | 0.335 V |
| vcasc | 0.676 V | 0.716 V | 0.619 V |
| vgate2 | 1.400 V | 1.485 V | 1.278 V |

These are DC operating points of the reference alone on the schematic. The start-up circuit
injects current into vbp until a copy of the branch current, sensed at vg, turns it off, so
the dead state is not a DC solution. The new nets vcasc and vgate2 start with vbp, because M6
shares its gate with M4 and M5.

### Sizing

tools/size_ref.py extracts Vth(T), the current factor and eta of both flavours at the unit
size in ngspice, simulates the M2 chain gated by the D2/D1 pair at a fixed 58 nA, solves Vref
together with the M2 current over 0 to 70 C, and prints the zero-TC ratio K of M1 to M3. Its
tt run printed the figures below.

| Figure | nfet_01v8 | nfet_01v8_lvt |
|---|---|---|
| Vth at 35 C | 0.559 V | 0.481 V |
| Vth temperature slope | -0.730 mV/C | -0.780 mV/C |
| eta at 35 C | 1.600 | 1.416 |
| Current-factor temperature exponent | -0.30 | -1.53 |

M3 is two units and M1 nine fixed units plus TC fingers of 1, 2 and 4 units, so code c gives
K = (9 + c)/2, from 4.5 to 8.

| Corner | K from the script | Chosen TC code (ref_tc) | K of that code |
|---|---|---|---|
| tt, 1.80 V | 5.31 | 3 | 6.0 |
| ss, 1.62 V | 5.38 | 3 | 6.0 |
| ff, 1.98 V | 5.23 | 3 | 6.0 |

The simulated optimum at tt lies between codes 2 and 3, where the box TC is 32 ppm/C at code 2
with Vref falling and 19 ppm/C at code 3 with Vref rising (run of tools/plot_datasheet.py).
Interpolated, the optimum is K = 5.8, so the script reads about 9% low, just under one code.
The closed-form zero-TC condition, which holds the current and eta constant, gives K = 1.85
and misses because the M2 current falls from 69 to 48 nA over 0 to 70 C and eta differs
between the flavours (a thesis on a subthreshold MOSFET voltage reference, chapter 4,
equation 4-9).

![Vref against temperature for the eight TC codes, tt_1v80_27C](img/vref_tc.png)

### Layout

vref_core is drawn by layout/vref_core.py (`make layout`, which writes build/gds/vref_core.gds)
and covers 2138 um2. M1, M3 and the TC fingers form one array of two rows of nine units inside
a ring of dummy units, with the lvtn implant over each lvt unit alone.

| Column | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 |
|---|---|---|---|---|---|---|---|---|---|
| Row A | M1 | F2 | M1 | F1 | M3 | F0 | M1 | F2 | M1 |
| Row B | M1 | F2 | M1 | M1 | M3 | F1 | M1 | F2 | M1 |

M3's two units share the centre column, and the F1, F2 and M1 pairs are point-symmetric about
the array centre. F0 and the ninth M1 unit take the one remaining pair of places, because
neither group has an even count. M4, M5 and M6 sit in one n-well with a dummy at each end, and
the cascode, the diode pair, the M2 chain, the finger switches and their inverters sit beside
the array. Every bench that includes vref_core simulates its Magic extraction, and
signoff/vref_core.toml judges DRC in KLayout's deck and Magic's full rules, LVS and ref_tc on
the extracted core.

![The drawn reference core](img/vref_core_layout.png)

## Magnitude trim

The search keeps each bit while the replica across 32 kOhm is above 0.8 V, so it ends on the
largest code whose full scale is still above 100 uA, within one step. The step is 1.16% of
full scale at code 0 and 0.67% at code 63.

| Corner | Full scale at t = 0 (at least 103 uA) | at t = 63 (at most 97 uA) | Trimmed code |
|---|---|---|---|
| tt_1v80_27C | 133.8 uA | 77.4 uA | 29 |
| ss_1v62_0C | 117.4 uA | 67.9 uA | 14 |
| ff_1v98_70C | 154.8 uA | 89.6 uA | 49 |
| ss, 1.98 V, 0 C | 117.7 uA | 68.1 uA | |
| ff, 1.62 V, 70 C | 154.5 uA | 89.5 uA | |
| ss, 1.62 V, 0 C, resistors low | 154.4 uA | 89.4 uA | |
| ff, 1.98 V, 70 C, resistors high | 117.7 uA | 68.1 uA | |

The trim range comes from `make crossings` (trim_range, operating points at each corner's own
temperature with its chosen TC code), and the trimmed codes from the CI run at 27 C. The
smallest margins are 14.4 uA at t = 0 (ss_1v62_0C) and 7.4 uA at t = 63 (ff_1v98_70C). The
same run gives a loop phase margin of 74.1 to 77.3 deg over all seven cases at trim code 31,
and 73.9 to 77.5 deg at codes 0 and 63 (loop_pm_t0 and loop_pm_t63).

![Full scale against trim code at the three corners](img/fs_trim.png)

![One trim search on the whole circuit at tt_1v80_27C](img/trim_search.png)

## Corners and crossings

`make crossings` (runs/crossings.toml) runs the shortest bench of each block at the three
corners and at four crossings, each at its own temperature, nominal with no mismatch. Its last
run gave the figures below, and every one is inside its limit.

| Case | ref_tc (ppm/C) | ref_psrr (dB) | startup (us) | loop_pm (deg) | dac_inl (LSB) | kickback (mV) |
|---|---|---|---|---|---|---|
| tt, 1.80 V, 27 C | 19.1 | 64.1 | 25.8 | 75.8 | 0.006 | 0.55 |
| ss, 1.62 V, 0 C | 18.4 | 58.2 | 27.8 | 76.5 | 0.004 | 0.47 |
| ff, 1.98 V, 70 C | 21.4 | 61.3 | 25.8 | 75.1 | 0.015 | 0.66 |
| ss, 1.98 V, 0 C | 17.8 | 64.8 | 25.1 | 76.5 | 0.008 | 0.48 |
| ff, 1.62 V, 70 C | 20.4 | 62.9 | 28.7 | 75.1 | 0.001 | 0.65 |
| ss, 1.62 V, 0 C, resistors low | 18.4 | 58.2 | 29.4 | 74.1 | 0.004 | 0.51 |
| ff, 1.98 V, 70 C, resistors high | 21.4 | 61.3 | 24.7 | 77.3 | 0.012 | 0.61 |

The TC code picked at every case is 3. The reference, start-up and loop figures come from the
extracted vref_core with the other blocks on the schematic, and the DAC and comparator figures
from the schematic alone.

## Full-scale error budget

The terms below are measured where a run gives them. Line sensitivity is a term of its own,
because the code is fused at one supply and must serve the whole range.

| Term | Budget | Measured | Run |
|---|---|---|---|
| Quantisation and the random terms together | | -0.25 to +1.22% from 100 uA | CI, fs_trimmed and fs_trimmed_mismatch |
| Quantisation | one step, 0.67 to 1.16% | | |
| Comparator offset, 3 sigma | 0.75% | 0.68% (5.42 mV of 800 mV) | CI, cmp_offset |
| Kickback | 0.13% | 0.08% (0.66 mV) | CI, cmp_kickback |
| Replica against DAC | 1% | 0.32% sigma, mean -0.04% (tt, 10 samples) | `signoff sim`, rep_match bench and row |
| Line sensitivity, 1.62 to 1.98 V | 0.18% (1 %/V over 0.18 V) | -0.11% to +0.09% | CI, fs_line |

With the line term at its 0.18% the linear sum of the budget is 4.0%, at the limit, and
3.3% with the random terms in quadrature and the line term added linearly. Before the
reference was cascoded the line term alone was -1.6% to +1.4%. The rows that hold full scale
at 1.62 and 1.98 V with the code trimmed at 1.80 V are met at every corner, with the largest
error from 100 uA of 0.62% at ss, 1.98 V.

## DAC

The DAC has 63 identical cascoded NMOS units (6.5/10 um) and a 9-unit bias diode, with
differential switches that steer each unit to iout or to vdd. INL is the endpoint INL of the
64 codes with iout held at 0.6 V.

![DAC transfer and INL at tt_1v80_27C](img/dac_transfer.png)

## Trim logic

sar_trim drives t from trim_in until a search starts after reset, through a combinational
select, so a stopped clock in the field still passes the fused code. On start it clears its
code, raises rep_en, waits 16 clocks, and then spends 17 clocks on each bit (16 to settle and
one strobe). At 1 MHz with start at 150 us, done rises at 268.5 us. A reset drops rep_en and
cmp_clk at once.

In ngspice the logic runs through d_cosim and Verilator behind a wrapper with one input and
one output vector, and kit buffers (sky130_fd_sc_hd__buf_2) drive t, rep_en and cmp_clk
into the analog and done and trim[5:0] out to the pins, so every output swings to the
corner's supply.

| Wrapper bit | Signal | Wrapper bit | Signal |
|---|---|---|---|
| din[9] | clk | dout[14:9] | t[5:0] |
| din[8] | rst_n | dout[8] | rep_en |
| din[7] | start | dout[7] | cmp_clk |
| din[6] | cmp | dout[6] | done |
| din[5:0] | trim_in[5:0] | dout[5:0] | trim[5:0] |

## Test modes

In obs mode (obs high, rep_en low) fb joins rep through an NMOS switch, so V(rep) shows Vref
buffered by the V-to-I loop. You must disconnect the 32 kOhm resistor and read rep with a
high-impedance meter in this mode, because 32 kOhm on rep would draw several microamps through
the follower and the switch. The obs switch is driven by obs and not rep_en in the top, so a
search started with obs still high runs normally (100.52 uA at tt in CI). Release obs before
reading the full scale, because obs mode puts fb on the loaded pad.
