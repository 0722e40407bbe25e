# Niatrim datasheet

Niatrim sinks a 6-bit programmable current of 100 uA full scale into a CML tail near 0.6 V. A
two-threshold subthreshold reference (nfet_01v8_lvt against nfet_01v8) sets Vref, an OTA
forces it across a res_high_po string R = Ru(86 + t) with Ru = 1.218 kOhm, and a cascoded
PMOS mirror copies the string current Iref into the DAC bias (12 Iref into a 9-unit diode)
and into the replica (21 Iref). Full scale is 84 Iref and the replica a quarter of it. The
OTA's input pair carries an offset that rises with temperature and cancels the string's
temperature coefficient in the full scale, and obs mode switches it out, so the tester still
reads Vref itself.

Four blocks are drawn (vref_core, dac, pmirror and vtoi), and every bench that includes them
simulates their Magic extractions, capacitance only. The other blocks are simulated from their
schematics with junction areas and estimated wire loads. "model" means the real-number model
(model/niatrim_model.sv), and "RTL" and "routed" mean the trim logic in simulation and after
the stock flow. signoff labels the whole-circuit rows "on the schematic", because it names the
least-extracted netlist of a run, while its netlist folder shows the four drawn blocks as
"extracted by Magic".

## Electrical characteristics

Figures are the worst over the corners tt_1v80_27C, ss_1v62_0C and ff_1v98_70C. "CI" is the
last CI run of `signoff run` on every configuration in signoff/ (README, section CI), and
every other run is named. "extracted" means that the four drawn blocks (vref_core, dac,
pmirror and vtoi) are simulated from their extractions and the other blocks from their
schematics, and "extracted core" that the bench holds vref_core as the only drawn block.

| Parameter | Conditions | Limit | Value | Source, run |
|---|---|---|---|---|
| Full scale after trim | 27 C, each corner | 96 to 104 uA | 99.86 to 100.64 uA | extracted, CI |
| Full scale after trim, mismatch | tt, 5 samples | 96 to 104 uA | 99.97 to 100.61 uA | extracted, CI |
| Full scale, trimmed at 1.80 V | 1.62 V and 1.98 V, 27 C | 96 to 104 uA | 100.47 to 101.03 uA | extracted, CI |
| Full-scale line sensitivity | 1.62 to 1.98 V, 27 C | at most 1 %/V | 0.38 to 0.44 %/V | extracted, CI |
| Full-scale line sensitivity, mismatch | tt, 5 samples | at most 1 %/V | 0.39 to 0.42 %/V | extracted, CI |
| Full-scale drift after trim | 0 to 70 C | at most 1.5% (stretch) | 0.93 to 1.03% | extracted, CI |
| Reference voltage | 27 C, chosen TC code | 0.12 to 0.20 V | 0.141 to 0.148 V | extracted, CI |
| Reference TC, box method | whole top, code picked from rep | at most 200 ppm/C | 18.4 to 21.4 ppm/C | extracted, CI |
| Reference TC, box method | core alone, code picked from vref | at most 200 ppm/C | 18.4 to 21.3 ppm/C | extracted core, CI |
| Reference supply rejection | 1 kHz | at least 20 dB | 58.2 dB | extracted, CI |
| V-to-I loop phase margin | with mirror and DAC load | at least 55 deg | 71.1 deg | extracted, CI |
| V-to-I loop phase margin, obs mode | obs high, rep_en low, 10 MOhm and 20 pF meter on rep | at least 55 deg | 75.1 deg | extracted, CI |
| Start-up time to 1% | 10 us ramp, 0 and 70 C | at most 100 us | 20.7 to 33.3 us | extracted, CI |
| Reference restart to 1% | 1 us dip to 0 V, 100 ns edges, from the supply's return, 0 and 70 C | at most 10 us | 1.80 to 6.95 us | extracted, CI |
| Trim string steps | tt, 20 samples, in each sample's mean step | 0.7 to 1.3 | 0.935 to 1.144 | extracted, CI |
| DAC INL | 10 samples a corner | at most 0.7 LSB | 0.057 LSB | extracted, CI |
| Supply current | tt, code 63, replica off | at most 300 uA | 18.75 uA | extracted, CI |
| Supply current | tt, code 0, replica off | at most 300 uA | 117.7 uA | extracted, CI |
| Replica against DAC | tt, 10 samples, sigma | at most 1% | 0.42% | extracted, CI |
| Comparator offset | tt, 10 samples, mean and 3 sigma | at most 6 mV | -3.19 to 3.39 mV | schematic, CI |
| Comparator kickback on rep | on-chip hold alone (49 pF at the low capacitor corner), no probe | at most 1 mV | 0.49 to 0.75 mV | schematic, CI |
| Mirror input during a search | ss, 1.62 V, 0 C | at least 0.35 V | 0.479 V | extracted, CI |
| Areas | vref_core, dac, pmirror, vtoi | | 2138, 18666, 14358 and 17899 um2 | layout, CI |
| DRC (KLayout and Magic), LVS | vref_core, dac, pmirror, vtoi | 0 errors, match | 0 errors, match | layout, CI |
| Model against transistors | full scale at the model's codes, 27 C | at most 2% | 0.0090 to 0.0104% | model and extracted, CI |
| Logic bench failures | 63 cases around the model | 0 | 0 | RTL and model, CI |
| Power-up with rst_n tied high, logic started at ones | t against trim_in | equal | equal (21) | extracted and RTL, CI |
| Power-on reset release | 10 us ramp, 0 and 70 C | at most 100 us | 3.57 to 15.07 us | extracted core, CI |
| Power-on reset hold after a dip | 0 V for 1 us, and 0.7 V for 20 us, 0 and 70 C | at least 1 release time | 1.07 to 1.50 release times | extracted core, CI |
| Unknown outputs after reset | RTL and gate netlist, 23 check points | 0 | 0 | RTL and gates, CI |
| Routing violations | sky130hd, stock flow | 0 | 0 | routed, CI |
| Worst setup slack | slow and fast, 5% derate | at least 0 | 4.28 ns | routed, CI |
| Worst hold slack | slow and fast, 5% derate | at least 0 | 0.112 ns | routed, CI |
| DAC INL, 1000 mismatch draws | tt, unit sigma 0.565% from 10 samples | at most 0.7 LSB | 0.081 LSB worst, 100% within | model, `make model-inl` |
| Full scale after trim, 10,000 parts | 27 C, 1.80 V | 96 to 104 uA | 98.49 to 102.25 uA, yield 100% | model, `make model-yield` |
| Full scale after trim, 10,000 parts | 0 to 70 C, 1.62 to 1.98 V | 96 to 104 uA | 98.00 to 101.98 uA, yield 100% | model, `make model-yield` |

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

The start-up's MIM capacitor, from vdd to the injector's gate, lifts that gate with every rise
of the supply. On a first ramp the dead-state detector starts the core about as fast, but
after a short dip to 0 V the core comes back on the charge that its nodes still hold, below
its operating point, and its nanoamp branch creeps back over tens of microseconds. The
capacitor fires the injector on the supply's return, and vref is back within 1% in 1.80 to
6.95 us at the three corners and both temperature ends, against 10.50 to 22.96 us without it
(startup_dip in CI, and the planted fault no_startup_cap in the same run).

### Sizing

tools/size_ref.py extracts Vth(T), the current factor and eta of both flavours at the unit
size in ngspice, with M1 at its cascoded Vds of 0.17 V and its source-bulk voltage of 0.15 V.
It sweeps the M2 chain against its drop with the D2/D1 pair fed by a copy of the chain's own
current, as M6 feeds it in the core, solves Vref together with the M2 current over 0 to
70 C, and prints the zero-TC ratio K of M1 to M3. Its tt run (`make size-ref`) printed the
figures below.

| Figure | nfet_01v8 | nfet_01v8_lvt |
|---|---|---|
| Vth at 35 C | 0.559 V | 0.481 V |
| Vth temperature slope | -0.730 mV/C | -0.780 mV/C |
| eta at 35 C | 1.600 | 1.416 |
| Current-factor temperature exponent | -0.29 | -1.45 |

M3 is two units and M1 nine fixed units plus TC fingers of 1, 2 and 4 units, so code c gives
K = (9 + c)/2, from 4.5 to 8, and one code is 0.5 in K. The simulated optimum is the zero
crossing of Vref(70 C) - Vref(0 C), interpolated between the TC codes of the extracted core
alone (k_optimum, printed by the core_tc bench of signoff/vref_core.toml in CI).

| Corner | K from the script | Simulated optimum | Difference | Chosen TC code | K of that code |
|---|---|---|---|---|---|
| tt, 1.80 V | 5.60 | 5.83 | -0.23 | 3 | 6.0 |
| ss, 1.62 V | 5.82 | 5.84 | -0.02 | 3 | 6.0 |
| ff, 1.98 V | 5.50 | 5.78 | -0.28 | 3 | 6.0 |

The script lands within one code of the simulated optimum at every corner. The script's
branch current falls from 71 to 46 nA over 0 to 70 C at tt, and the two flavours have eta of
1.60 and 1.42, so the current's fall moves the zero-TC point. The closed-form zero-TC
condition, which holds the current and eta constant, gives K = 1.89 and misses for that
reason (a thesis on a subthreshold MOSFET voltage reference, chapter 4, equation 4-9).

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

The string has 149 identical res_high_po units of 2.5/8.13 um (1.218 kOhm at tt, heads
included), 86 fixed and 63 in segments of 32, 16, 8, 4, 2 and 1, each segment shorted by an
NMOS switch of 60/0.15 um (15 Ohm at ss, 1.62 V, 0 C) while its bit is low. The head is 11% of
a unit, so a unit has about 0.59% random sigma from the kit's mismatch terms, and the 31 to 32
step, where 63 units change, has about 0.05 steps. The trim_step row solves the 64 codes on
the V-to-I converter alone at tt_1v80_27C, with its follower driven at the gate, and gives
each step as a multiple of the sample's own mean step.

| Corner | Full scale at t = 0 (at least 103 uA) | at t = 63 (at most 97 uA) | Trimmed code |
|---|---|---|---|
| tt_1v80_27C | 134.5 uA | 77.7 uA | 29 |
| ss_1v62_0C | 116.0 uA | 67.0 uA | 14 |
| ff_1v98_70C | 158.7 uA | 91.7 uA | 51 |
| ss, 1.98 V, 0 C | 116.2 uA | 67.1 uA | |
| ff, 1.62 V, 70 C | 158.4 uA | 91.5 uA | |
| ss, 1.62 V, 0 C, resistors low | 154.3 uA | 89.1 uA | |
| ff, 1.98 V, 70 C, resistors high | 119.3 uA | 68.9 uA | |

The trim range comes from `make crossings` (trim_range, operating points at each corner's own
temperature with its chosen TC code), and the trimmed codes from the CI run at 27 C. The
smallest margins are 13.0 uA at t = 0 (ss_1v62_0C) and 5.3 uA at t = 63 (ff_1v98_70C). The
same run gives a loop phase margin of 69.9 to 73.7 deg over all seven cases at trim code 31,
and 69.3 to 74.4 deg at codes 0 and 63 (loop_pm_t0 and loop_pm_t63).

### Temperature term

res_high_po's body has a temperature coefficient of +514 ppm/C and its head none in the kit's
model, so the string rises about 450 ppm/C (the model bench's fit) and a flat Vref would leave
the trimmed full scale falling with temperature (2.09 to 2.15% over 0 to 70 C before the term).
The OTA's input pair has three fb fingers against two on vref. In weak inversion that gives an
offset near n VT ln(3/2), which lifts fb by 21.3, 23.2 and 25.2 mV at 0, 27 and 70 C (the model
bench's fit at tt), so fb rises with the string and the current stays nearly flat. The third
finger's gate is tied to vdd while obs_gated is high, so in obs mode fb equals vref, the
tester's TC pick still finds the flattest Vref (code 3 at every corner and crossing), and the
reference rows are unchanged. The residue is a bow of about 1% between 27 and 70 C, where the
offset's slope falls and the string's rises.

![Full scale against trim code at the three corners](img/fs_trim.png)

![One trim search on the whole circuit at tt_1v80_27C](img/trim_search.png)

## Real-number model

model/niatrim_model.sv describes the reference, the trim string, the mirror, the DAC and the
comparator by their equations, with every fitted quantity as a named real input.

| Block | Equation |
|---|---|
| Reference | Vref = [dVth + s(T - 27) + c(T - 27)^2 + (eta + eta'(T - 27)) VT ln(K_unit (9 + tc))] (1 + line (vdd - Vfit)) |
| Trim string | R(t) = [Ru (86 (1 + e_fix) + the sum of 2^k (1 + e_k) over the set bits k) + Rfix](1 + tcR (T - 27) + tcR2 (T - 27)^2) + the on-resistance rsw_k of each switch whose bit is low |
| V-to-I | Iref = (Vref + Vos,ota + Vdrift) / R(t), with Vdrift = d + d'(T - 27) + d''(T - 27)^2 while obs_gated is low and 0 while it is high |
| Mirror and DAC | iout = Iref mirror_dac / dac_bias_units x the sum of (1 + e_u) over the units that code switches on |
| Replica and obs | vrep = Iref mirror_rep rext while rep_en is high, Vfb rext / (rext + Ron,obs) in obs mode, otherwise 0 |
| Comparator | cmp = (vrep + Vos,cmp > vtrimref), taken at the rising edge of cmp_clk and held |

Vfit is the supply of the corner that the parameters were fitted at. K_unit is 0.5 from the
geometry (one M1 unit against the two M3 units) and is not fitted,
because a constant in ln K moves Vref exactly as the slope of dVth does. The unit errors e_u
are zero unless a seeded draw of spread dac_sigma sets them, and a xorshift generator gives the
same draw in Icarus and Verilator. The string's segment errors e_k and e_fix are drawn the
same way from string_sigma, with a segment of n units taking string_sigma divided by the square
root of n. Vdrift is a quadratic because n VT ln(3/2) with a fitted n missed the runs by up to
1 mV and a straight line by 0.25 mV, and the string's TC has a quadratic term for the same
reason.

The model bench (benches/model.py, the command bench `model`) takes the parameters at each
corner from block runs of its own, then compares the model with the whole analog top on
transistors:

1. The reference, OTA and V-to-I loop with the mirror input as load run at TC codes 0 to 7 at
   0, 27 and 70 C, at 14 trim codes, at 1.62 and 1.98 V, over the eight bench temperatures at
   TC code 3, in obs mode on the tester's meter at every TC code, and in obs mode into
   32 kOhm. The reference terms are fitted to vref, the drift term and the string's TC to fb
   and Iref over temperature with obs low, the base offset to fb with obs high, and Ru, Rfix
   and each switch are read from the string's segment nodes at t = 0 and t = 63 and checked at
   the other trim codes. The block TC code is picked from fb with obs high, as rep shows it.
2. The mirror feeds the DAC at 0.6 V and the rep pad held at 0.8 V, which gives the mirror,
   replica and DAC ratios.
3. The comparator is strobed 40 times while rep steps through vtrimref in 0.2 mV steps, which
   gives its systematic offset.
4. The model picks its TC code from V(rep) in obs mode at 0 and 70 C and runs the search with
   rtl/sar_trim.sv in Icarus. The analog top then runs at the model's TC and trim codes, and
   fs_error_pct is the difference between the two full scales. No parameter is taken from the
   analog top.

`make model-check` tests the equations against known answers in Icarus and in Verilator, and
checks that a garbled parameter file is refused. `make model-params` writes the typical
corner's parameters into model/niatrim_model_params.svh, which the logic bench includes.

### Fitted parameters

The model bench printed these parameters in CI (model_params.txt in each corner's run folder,
and model/params/ from `make model-corners`).

| Parameter | tt_1v80_27C | ss_1v62_0C | ff_1v98_70C |
|---|---|---|---|
| dVth at 27 C | 89.23 mV | 85.60 mV | 92.82 mV |
| dVth slope | -139.2 uV/C | -142.0 uV/C | -136.4 uV/C |
| eta at 27 C | 1.196 | 1.191 | 1.200 |
| Line term | 0.43 %/V | 0.46 %/V | 0.40 %/V |
| Ru | 1218.0 Ohm | 1378.9 Ohm | 1045.7 Ohm |
| String TC, linear and quadratic | 453.5 ppm/C, 1.08 ppm/C2 | 454.1 ppm/C, 1.09 ppm/C2 | 452.3 ppm/C, 1.08 ppm/C2 |
| Switch on-resistance, t5 to t0 | 12.5 to 12.4 Ohm | 15.0 to 14.8 Ohm | 11.2 to 11.1 Ohm |
| odac and orep against the mirror input | 11.997, 20.996 | 11.996, 20.995 | 11.998, 20.996 |
| DAC bias diode | 9.0005 units | 9.0004 units | 9.0005 units |
| OTA base offset, obs high | -4 uV | -4 uV | -5 uV |
| Drift offset at 27 C | 23.19 mV | 23.22 mV | 23.17 mV |
| Drift offset slope and curvature | 60.0 uV/C, -323 nV/C2 | 58.3 uV/C, -344 nV/C2 | 61.2 uV/C, -302 nV/C2 |
| Comparator offset, no mismatch | 0.93 mV | 0.99 mV | 0.88 mV |
| Obs path, switch and isolation resistor | 42.9 kOhm | 48.7 kOhm | 37.0 kOhm |

### Before and after trim

Model and transistors side by side at each corner, from the model bench in CI. The
transistor full scale is the analog top after its own search by operating points, and the
transistor TC is the reference and V-to-I loop over the eight bench temperatures.

| Figure | Source | tt_1v80_27C | ss_1v62_0C | ff_1v98_70C |
|---|---|---|---|---|
| Full scale before trim (t = 31) | model | 98.90 uA (-1.10%) | 85.35 uA (-14.65%) | 117.78 uA (+17.78%) |
| Full scale before trim (t = 31) | transistors | 98.91 uA (-1.09%) | 85.36 uA (-14.64%) | 117.79 uA (+17.79%) |
| Trim code | model, transistors | 29, 29 | 13, 13 | 51, 51 |
| Full scale after trim | model | 100.61 uA (+0.61%) | 100.85 uA (+0.84%) | 100.58 uA (+0.58%) |
| Full scale after trim | transistors | 100.62 uA (+0.62%) | 100.86 uA (+0.86%) | 100.59 uA (+0.59%) |
| Vref TC before TC trim (code 0) | model | 148.7 ppm/C | 158.1 ppm/C | 137.5 ppm/C |
| Vref TC before TC trim (code 0) | transistors | 147.0 ppm/C | 156.4 ppm/C | 135.7 ppm/C |
| Vref TC after TC trim (code 3) | model | 19.6 ppm/C | 19.1 ppm/C | 22.2 ppm/C |
| Vref TC after TC trim (code 3) | transistors | 19.1 ppm/C | 18.4 ppm/C | 21.4 ppm/C |
| Full-scale drift after trim, 0 to 70 C | model | 0.98% | 1.03% | 0.93% |
| Full-scale drift after trim, 0 to 70 C | transistors (fs_drift) | 0.97% | 1.03% | 0.93% |
| Model against transistors at the model's codes | fs_error_pct | 0.0099% | 0.0100% | 0.0103% |

Offsets before and after trim are the same, because the trim moves only the string. The
comparator's offset is 0.88 to 0.99 mV without mismatch (model bench) and -3.19 to +3.39 mV
as mean and 3 sigma of 10 mismatch samples (cmp_offset), 0.42% of full scale. The offset
without mismatch was 0.10 to 0.15 mV with the earlier 5/1.5 um pair and 11.6 pF hold. The
model bench reads both inputs at each strobe's edge, so rep's lag behind the hold does not
enter it, and the runs did not separate the rise between the pair's dummies and the kickback
on rep during the decision. With obs high the OTA's
systematic offset is 4 to 5 uV, 0.003% of Vref, and in normal operation the drift offset of
about 23 mV adds to it on purpose (section Magnitude trim).

### Records on the model

`make model-corners` refits the model at the three corners into model/params/, and
`make model-spread` fits the mismatch spreads from fixed-seed samples at tt_1v80_27C into
model/params/spread.txt (about 20 minutes together). From those files `make model-inl` and
`make model-yield` write doc/records/model_inl.txt and doc/records/model_yield.txt, which give
every setting, seed and figure of their last run. None of these is part of CI. The records
below were rerun after the comparator and obs changes, with the corner fits and spreads taken
again from the extracted blocks.

The DAC unit sigma, 0.565% (95% interval 0.468 to 0.711%), is fitted to the bit weights of
10 dac_inl mismatch samples at tt. Over 1000 draws of the 63 units the worst endpoint INL of a
draw has a mean of 0.032 LSB and a largest value of 0.081 LSB, and the worst DNL reaches
0.136 LSB. At the upper end of the sigma interval the largest INL is 0.102 LSB. Every draw is
within 0.7 LSB.

![Worst INL and DNL of 1000 DAC draws on the model](img/model_inl.png)

The yield run draws 10,000 parts. Process moves each parameter linearly from tt towards the
ss or ff set, with a corner taken as 3 sigma and the resistor string drawn apart from the
MOS terms. Mismatch adds the DAC units, the replica ratio (0.415%, 10 samples), the comparator
offset (1.10 mV sigma, 10 samples), Vref (2.39 mV sigma, 5 samples) and the trim string
(0.574% a unit, pooled from the segments of 20 trim_step samples), each from fixed-seed transistor samples at tt. The OTA's input offset mismatch, the
trim switches' mismatch, mismatch in K and the tester's tolerances are not drawn. Each part
picks its TC code from V(rep) in obs mode and runs the search with rtl/sar_trim.sv at 27 C
and 1.80 V.

| Full scale at code 63 | Yield, 96 to 104 uA | Mean | Sigma | Least | Greatest |
|---|---|---|---|---|---|
| Before trim, t = 31 | 57.7% | 99.25 uA | 4.86 uA | 84.71 uA | 120.42 uA |
| After trim, 27 C, 1.80 V | 100% | 100.31 uA | 0.51 uA | 98.49 uA | 102.25 uA |
| After trim, 0 to 70 C and 1.62 to 1.98 V, uniform | 100% | 100.09 uA | 0.59 uA | 98.00 uA | 101.98 uA |

No part fails, so the failing fraction is below 0.03% at 95% confidence. The trim codes run
from 12 to 55 and every part picks TC code 3. In the rerun the replica ratio's spread rose
from 0.31% to 0.42% with rep_match's own sigma of 10 samples, and the field sigma from 0.52 to
0.59 uA.

![Full scale after trim of 10,000 parts on the model](img/model_yield.png)

## Corners and crossings

`make crossings` (runs/crossings.toml) runs the shortest bench of each block at the three
corners and at four crossings, each at its own temperature, nominal with no mismatch. Its last
run gave the figures below, and every one is inside its limit.

| Case | ref_tc (ppm/C) | ref_psrr (dB) | startup (us) | startup_dip (us) | loop_pm (deg) | loop_pm_obs (deg) | dac_inl (LSB) | kickback (mV) | por_dip_zero | por_dip_low |
|---|---|---|---|---|---|---|---|---|---|---|
| tt, 1.80 V, 27 C | 19.1 | 64.1 | 25.3 | 3.5 | 72.0 | 76.9 | 0.000 | 0.60 | 1.21 | 1.18 |
| ss, 1.62 V, 0 C | 18.4 | 58.2 | 27.3 | 2.0 | 72.7 | 77.9 | 0.000 | 0.49 | 1.08 | 1.07 |
| ff, 1.98 V, 70 C | 21.4 | 61.3 | 24.9 | 7.0 | 71.1 | 75.1 | 0.000 | 0.75 | 1.50 | 1.42 |
| ss, 1.98 V, 0 C | 17.8 | 64.8 | 24.7 | 2.1 | 72.6 | 77.9 | 0.000 | 0.50 | 1.27 | 1.23 |
| ff, 1.62 V, 70 C | 20.4 | 62.9 | 28.0 | 5.9 | 71.2 | 75.2 | 0.000 | 0.75 | 1.18 | 1.15 |
| ss, 1.62 V, 0 C, resistors low | 18.4 | 58.2 | 28.6 | 2.4 | 69.9 | 75.4 | 0.000 | 0.61 | 1.09 | 1.07 |
| ff, 1.98 V, 70 C, resistors high | 21.4 | 61.3 | 24.4 | 7.2 | 73.7 | 77.6 | 0.000 | 0.61 | 1.36 | 1.31 |

The TC code picked at every case is 3. The reference, start-up, loop and DAC figures come from
the four drawn blocks' extractions with the other blocks on the schematic, the reset figures
from the extracted vref_core with the reset cell on the schematic, and the kickback from the
schematic alone. The two reset columns are the hold after a dip as a multiple
of the release time, each at the case's own temperature. The startup_dip column is the time
for vref to come back within 1% after a 1 us dip to 0 V, from the supply's return. The run
(`make crossings`, two simulations at a time, about 20 minutes) was made on e435af8, after the
blocks were drawn, and nominal INL with no mismatch is below 0.0001 LSB at every case.

The 8-bit benches of runs/crossings8.toml ran at the same seven cases on fa28ee4, whose
netlists and 8-bit benches are those of the CI run (`make crossings`'s 8-bit part, two
simulations at a time, about 18 minutes), nominal with no mismatch. The loop_pm8 and startup8
benches hold the whole niatrim8, with vref_core and vtoi extracted and the other blocks on the
schematic. The code-step bench (dac8_glitch and dac8_settle) holds only pmirror8, dac8 and the
decoder on the schematic, fed by a bench current source in place of the V-to-I converter. Its
figures leave out the response of the V-to-I loop, so the settling of the whole niatrim8 to
0.5 LSB after a code step is not given.

| Case | loop_pm8 (deg) | startup8 (us) | dac8_glitch (fC) | dac8_settle (us) |
|---|---|---|---|---|
| tt, 1.80 V, 27 C | 72.0 | 40.02 | 1.86 | 0.037 |
| ss, 1.62 V, 0 C | 72.7 | 40.03 | 0.58 | 0.034 |
| ff, 1.98 V, 70 C | 71.1 | 40.02 | 3.58 | 0.041 |
| ss, 1.98 V, 0 C | 72.6 | 40.03 | 2.36 | 0.035 |
| ff, 1.62 V, 70 C | 71.2 | 40.02 | 1.70 | 0.040 |
| ss, 1.62 V, 0 C, resistors low | 69.9 | 40.02 | 0.70 | 0.040 |
| ff, 1.98 V, 70 C, resistors high | 73.7 | 40.03 | 3.12 | 0.490 |

startup8 loads the code once at 40 us, 30 us after the ramp, so its figure is that load time
plus the whole circuit's settling to 1%. vref is within 1% by 26 to 28 us at the slow cases,
and the load itself moves it by more than 1% for about 2 ns at the others. The 0.49 us settling at ff with
high resistors is the step from 0 to 255, against 34 to 41 ns at the other cases. Its cause
was not traced, and it is inside the 1 us limit.

## Full-scale error budget

The terms below are measured where a run gives them. Line sensitivity is a term of its own,
because the code is fused at one supply and must serve the whole range.

| Term | Budget | Measured | Run |
|---|---|---|---|
| Quantisation and the random terms together | | -0.28 to +0.62% from 100 uA | CI, fs_trimmed and fs_trimmed_mismatch |
| Quantisation | one step, 0.67 to 1.16% | | |
| Comparator offset, 3 sigma | 0.75% | 0.42% (3.39 mV of 800 mV, 10 samples) | CI, cmp_offset |
| Kickback | 0.13% | 0.09% (0.75 mV) | CI, cmp_kickback |
| Trim string steps, near mid-code | 0.3% | at most 0.14 of a step from the mean step (about 0.12% at code 32), 20 samples | CI, trim_step |
| Replica against DAC | 1% | 0.32% sigma, mean -0.04% (tt, 10 samples) | `signoff sim`, rep_match bench and row |
| Line sensitivity, 1.62 to 1.98 V | 0.18% (1 %/V over 0.18 V) | -0.08% to +0.08% | CI, fs_line |

With the line term at its 0.18% the linear sum of the budget is 4.0%, at the limit, and
3.3% with the random terms in quadrature and the line term added linearly. Before the
reference was cascoded the line term alone was -1.6% to +1.4%. The rows that hold full scale
at 1.62 and 1.98 V with the code trimmed at 1.80 V are met at every corner, with the largest
error from 100 uA of 1.02% at ss, 1.98 V.

## DAC

The DAC has 63 identical cascoded NMOS units (6.5/10 um) and a 9-unit bias diode, with
differential switches that steer each unit to iout or to vdd. INL is the endpoint INL of the
64 codes with iout held at 0.6 V, each code solved at its operating point in one DC sweep.

![DAC transfer and INL at tt_1v80_27C](img/dac_transfer.png)

## Drawn blocks

Four of the seven leaf cells are drawn, each by its own klayout.db script on the shared
primitives of layout/draw.py, and `make layout` writes build/gds/CELL.gds for each. Every
bench of the whole circuit, the model bench and the crossings simulate the Magic extractions
of all four, and vref_startup, por, ota, strongarm and rep_hold stay on the schematic with
junction areas and estimated wire loads. The extraction is capacitance only, so no figure in
this datasheet carries wiring resistance. The wiring that carries matched currents is sized
from the kit's sheet and contact resistances instead, with its figures beside the drawing
code and in the table below.

| Block | Script | Area | Devices, extracted (schematic) | Arrangement |
|---|---|---|---|---|
| vref_core | layout/vref_core.py | 2138 um2 | 77 (49) | M1, M3 and the TC fingers in a common-centroid array inside a dummy ring (section Reference core) |
| dac | layout/dac.py | 18666 um2 | 340 (304) | 72 unit-and-cascode cells in a 12 by 6 array inside a ring of 36 one-device dummies, switches in two rows under it, drivers at its lower right, bias resistor on its left |
| pmirror | layout/pmirror.py | 14358 um2 | 118 (77) | 70 half units of one 20/4 finger in five rows of 14 between two dummy rows and two end dummies, and the 34 cascode units interdigitated in one row above |
| vtoi | layout/vtoi.py | 17899 um2 | 190 (170) | the 149 string units in one row between two dummy units, the six switches and their inverters under their segments, the follower, obs switch and isolation resistor under the fixed part |

In the DAC array every bit from 1 to 5 is point-symmetric about the array centre, and the
9-unit bias diode sits around it. The single bit-0 unit and the ninth bias unit take the pair
of places next to the centre, because neither group has an even count. Rows are listed from
the top, and b marks the bias diode.

| Row | Columns 1 to 12 |
|---|---|
| 1 | 5 5 5 4 4 4 5 5 5 4 2 4 |
| 2 | 5 5 5 5 5 b b 4 2 1 4 3 |
| 3 | 5 5 5 5 5 b b b 3 3 3 4 |
| 4 | 4 3 3 3 b 0 b 5 5 5 5 5 |
| 5 | 3 4 1 2 4 b b 5 5 5 5 5 |
| 6 | 4 2 4 5 5 5 4 4 4 5 5 5 |

Each dummy of the DAC's ring is the one device that faces an active unit (the cascode on the
left, the unit elsewhere), and the ring's corners are empty. The mirror splits each 40/4
unit into two half units, so the input (2), the bias unit (2), odac (24) and orep (42) are all
point-symmetric in their five rows, with the input and bias halves at the centre. Its cascode
row mirrors about the input's cascode, with one replica unit beside it, because 21 replica
units cannot split evenly. The string's units alternate direction, so every segment node
lands on a strap on the lower side, and every unit has the same heads, contacts and strap.

| Path | Wiring | Effect | Bound |
|---|---|---|---|
| DAC, each unit source to the met3 vss plane | 13 Ohm, alike in every unit | none between units | |
| DAC, vss plane (47 mOhm/sq, 114 uA) | 5.2 uV between any two units | 0.007% of a unit | 0.1% of a unit (73 uV at gm/Id of 13.7 /V) |
| DAC, iout track | 65 Ohm, 3.3 mV at full scale | about 2 ppm of full scale | |
| Mirror, vdd rails and straps to every source | 6 uV between the worst pair | 0.011% of a unit | 0.1% of a unit (55 uV at gm/Id of 18.2 /V) |
| Mirror, drain tracks and spines | 0.5 mV between unit drains | 0.003% of a unit | |
| String, junction between two units | 0.95 Ohm | 30 Ohm in segment 5 (0.025 of a unit) | a twentieth of a step, 61 Ohm |
| String, wiring of the fixed part | 82 Ohm | 0.06% of the untrimmed full scale, which the search takes out | |
| String, bypass of a closed switch | 17 Ohm at bit 5, 1 Ohm at bit 0 | 1.4% of a unit beside the switch's own 15 Ohm | a twentieth of a step, 61 Ohm |

signoff/dac.toml, signoff/pmirror.toml and signoff/vtoi.toml judge each block alone, like
signoff/vref_core.toml: DRC in KLayout's deck and Magic's full rules, LVS, extraction, and
rows on the extracted block at the three corners. The DAC's row takes its mirror from the
schematic, so it weighs the drawn DAC alone.

| Row | Configuration | Conditions | Limit | Value | Run |
|---|---|---|---|---|---|
| dac_inl | signoff/dac.toml | 10 samples a corner, mirror on the schematic | at most 0.7 LSB | 0.073 LSB | CI |
| mirror_dac_ratio | signoff/pmirror.toml | odac at 0.95 V, against 12 input units | -0.25 to 0.25% | -0.015 to 0.001% | CI |
| mirror_rep_ratio | signoff/pmirror.toml | orep at 0.8 V, rep_en high, against 21 input units | -0.25 to 0.25% | -0.009 to 0.004% | CI |
| mirror_rep_dac_mismatch | signoff/pmirror.toml | tt, 10 samples, sigma of replica against DAC copy | at most 0.4% | 0.31% | CI |
| trim_step_max | signoff/vtoi.toml | each corner, in the mean step | at most 1.3 | 1.041 to 1.051 | CI |

The string's 20 mismatch samples run once, as trim_step_max and trim_step_min in
signoff/niatrim.toml, on the same extracted V-to-I. The ratio limits give each copy a quarter
of the full-scale budget's 1% for replica against DAC, so the two copies differ by 0.5% at
most. The mismatch row holds the replica copy against the DAC copy to 0.4%, which with the
DAC's own 0.24% for 9 against 63 units stays inside the other 0.5%.

![The drawn DAC](img/dac_layout.png)

![The drawn mirror](img/pmirror_layout.png)

![The drawn V-to-I converter](img/vtoi_layout.png)

## Power-on reset

The power-on reset cell (netlist/por.spice) holds por_n low from the first millivolts of a
supply ramp. A copy of the reference's branch current is weighed against two long PMOS from
vdd, so the comparator reports a good supply only while the reference runs and vdd is above
about 1.3 V. A delay capacitor then charges from the supply through three long PMOS, and
por_n rises once it crosses the output stage's threshold. A slow fall trips the comparator
about 90 mV below its rising trip and clears the capacitor. A fast dip stops the reference
before the comparator can act, so a low-Vt PMOS on the capacitor, gated by vdd, empties it
from its own charge whenever the supply drops well below it.

| Parameter | Conditions | Value | Run |
|---|---|---|---|
| Release after the ramp's end | 10 us ramp, 0 and 70 C | 3.57 to 15.07 us | por_ramp, `signoff sim` at the three corners |
| Release after the ramp's end | 100 ns ramp, 0 and 70 C | 5.29 to 16.61 us | por_ramp with ramp_us=0.1, `signoff sim` |
| Supply at release | 1 ms ramp, 0 and 70 C | 1.29 to 1.43 V | por_ramp with ramp_us=1000, `signoff sim` |
| por_n during the ramp | 100 ns and 10 us ramps | at most 0.075 V | por_ramp, `signoff sim`; row por_ramp_hold (at most 0.2 V) at the three corners, 0 and 70 C, in CI |
| Rising release level | slow rise | 1.26 to 1.41 V | por_steady, `signoff sim` at 0 and 70 C |
| Falling trip | slow fall | 1.14 to 1.29 V | por_steady, `signoff sim` at 0 and 70 C |
| Supply where the reference stops | slow fall | 1.00 to 1.16 V | por_steady, `signoff sim` at 0 and 70 C |
| Hysteresis | | 81 to 101 mV | por_steady, `signoff sim` at 0 and 70 C |
| Resets, 1.62 to 1.98 V | slow moves over the range | 0 | por_steady, `signoff sim` at 0 and 70 C |
| Hold after a dip to 0 V, 1 us, 100 ns edges | as a multiple of the release time | 1.08 to 1.50 | por_dip_zero, `signoff sim` at 0 and 70 C |
| Hold after a dip to 0.7 V, 20 us, 1 us edges | as a multiple of the release time | 1.07 to 1.42 | por_dip_low, `signoff sim` at 0 and 70 C |
| Idle current | released, 0 and 70 C | 89 to 178 nA | por_ramp, `signoff sim` |
| t = trim_in after an idle power-up | clk low, rst_n high, trim logic on kit gates left searched, supply down to 0.2 V and back in 10 us | 1 (every bit matches) | power_up_idle, row in CI at tt_1v80_27C; 1 at ss_1v62_0C and ff_1v98_70C by `signoff sim` |

The reset releases anywhere in a window of 1.26 to 1.41 V of a slowly rising supply, the
lowest and highest levels of por_steady above at the three corners and 0 and 70 C. A supply that
stalls inside the window can release the reset during the stall, and a supply that stalls
below 1.26 V keeps it asserted. In both cases t follows trim_in, because no search runs
without a start, so the DAC carries the fused code. If the stalled supply then falls, the
reset asserts again at the falling trip. Start a search only once the supply is inside 1.62
to 1.98 V.

The reset cell's idle current is part of the supply current rows. rst_n still serves the
tester (section Pins of the README), and the logic takes reset from either input.

## Trim logic

sar_trim drives t from trim_in until a search starts after reset, through a combinational
select, so a stopped clock in the field still passes the fused code. start passes a two-flop
synchroniser (start_meta, start_sync) and an edge detector, so rep_en rises on the third
clock edge after start. The search then clears its code, waits 16 clocks, and spends 17
clocks on each bit (16 to settle and one strobe). At 1 MHz with start at 150 us, done rises
at 270 us. A reset drops rep_en and cmp_clk at once.

In ngspice the logic runs through d_cosim and Verilator behind a wrapper with one input and
one output vector, and kit buffers (sky130_fd_sc_hd__buf_2) drive t, rep_en and cmp_clk
into the analog and done and trim[5:0] out to the pins, so every output swings to the
corner's supply.

| Wrapper bit | Signal | Wrapper bit | Signal |
|---|---|---|---|
| din[10] | clk | dout[14:9] | t[5:0] |
| din[9] | rst_n | dout[8] | rep_en |
| din[8] | por_n | dout[7] | cmp_clk |
| din[7] | start | dout[6] | done |
| din[6] | cmp | dout[5:0] | trim[5:0] |
| din[5:0] | trim_in[5:0] | | |

### Logic bench and reset test

The logic bench (tests/logic/logic_bench.sv, `make logic-bench`) closes the search around the
model with its typical parameters and reads its cases from tests/cases/logic_bench.txt. An
untrimmed error is set through ru_ohm at t = 31. For each search, a second model instance
tabulates V(rep) at every code, and the expected code is the largest one whose V(rep) plus the
comparator offset is above vtrimref (0 when none is). The bench checks the code, the full
scale within one trim step of 4 (vtrimref - offset)/rext, and the sequence of rep_en,
cmp_clk and done clock by clock.

| Group | Cases | Expected |
|---|---|---|
| Clock held still from power-up, trim_in 0, 21, 42 and 63 | 5 | t equals trim_in, no unknown output |
| Untrimmed error -26 to +27% | 13 | codes 0 to 62, full scale within one step |
| Untrimmed error beyond the window (-28 to -50%, +28 to +50%) | 8 | code 0 or 63 |
| Second search after a first | 4 | stale bits cleared |
| Comparator offset -20 to +20 mV, with and without an error | 10 | expected code |
| obs held high | 4 | same code as with obs low |
| Reset in the wake, settling and strobe phases | 4 | rep_en and cmp_clk drop at once, t returns to trim_in |
| por_n pulsed with searched and code set at ones and rst_n high (clock still, and clocked) | 2 | t follows trim_in |
| Start pulses of 1 to 150 clocks, edges up to 50 ps from a clock edge | 10 | one search per start |

A one-clock start pulse whose two edges both fall on clock edges meets setup at neither edge,
so for that case alone the bench accepts either no search or one correct search.

The reset test (tests/logic/logic_reset.sv, `make logic-reset`) releases reset with the
clock running, stopped low and stopped high, with start held high through reset, and after a
reset in mid-search. It counts every output bit that is unknown or floating at 23 check
points, on the RTL and on a gate netlist that Yosys maps to sky130_fd_sc_hd cells (111 cells)
and Icarus simulates with the kit's cell models.

### Physical design

flow/run_flow.py runs the stock OpenROAD flow on sar_trim for sky130hd with the slow
(ss, -40 C, 1.60 V) and fast (ff, -40 C, 1.95 V) libraries and a 5% derate in the SDC, then
times the routed database at both corners with max and min RC extracted from the kit's
rules. clk is constrained at 1 MHz, the tester and comparator inputs and the outputs have
200 ns budgets, and start, which is asynchronous, is bounded at 5 ns to the first
synchroniser stage with no hold check.

![Routed sar_trim, sky130hd](img/sar_trim_layout.png)

| Figure | slow (ss, -40 C, 1.60 V, max RC) | fast (ff, -40 C, 1.95 V, min RC) |
|---|---|---|
| Worst setup slack | 4.271 ns | 4.807 ns |
| Worst hold slack | 0.598 ns | 0.109 ns |

The worst setup path is start into start_meta against its 5 ns bound, and the worst hold path
is start_meta to start_sync. The paths clocked by clk have hundreds of nanoseconds of setup
slack. The detailed router left no violation and the antenna check none. The block has 159 cells
besides fill and taps (24 flip-flops), 1693 um2 of cells in a 67.35 um square die, and the
flow took about 2 minutes on 2 cores.

## Test modes

In obs mode (obs high, rep_en low) fb joins rep through an NMOS switch and a res_high_po
resistor of 34 to 42 kOhm, so V(rep) shows Vref buffered by the V-to-I loop. The resistor keeps
the hold capacitance on rep and the meter's capacitance off fb, where they would take the
loop's phase margin to 37 to 39 deg, and it drops about 0.4% of fb into a 10 MOhm meter, the
same at every TC code. You must disconnect the 32 kOhm resistor and read rep with a
high-impedance meter in this mode, because 32 kOhm on rep would draw several microamps through
the follower and the switch. The obs switch is driven by obs and not rep_en in the top, so a
search started with obs still high runs normally (100.63 uA at tt in CI). The same gated
signal ties the OTA's drift finger off, so the reading on rep is Vref itself and not the
temperature-lifted fb of normal operation. Release obs before
reading the full scale, because obs mode puts fb on the loaded pad.

## Planted faults

Each fault is a patch in tests/faults/ that signoff applies to a copy of the project, and
each must fail its row. The faults run in CI after every row.

| Fault | Slip | Row | Result in CI |
|---|---|---|---|
| ota_miller_to_vss | the OTA's Miller capacitor returned to vss | loop_pm | caught, -81.4 to -78.2 deg |
| no_startup_cap | the start-up's hold capacitor left out | startup_dip | caught, 10.50 to 22.96 us |
| dac_bit5_half | the on switches of 16 of bit 5's 32 units land on the vdd track in the DAC's layout | fs_trimmed_typ | caught, 75.08 uA |
| dac_bit4_switch_on_bit5 | one bit-4 unit's on switch driven from bit 5's line in the DAC's layout | LVS of dac | caught, LVS fails |
| vref_core_fg0_no_lvtn | the lvtn implant left off TC finger fg0 | LVS of vref_core | caught, LVS fails |
| sar_start_keeps_code | the search register not cleared at start | logic_bench | caught, 656 failures |
| por_stuck_released | the reset cell's output inverter driven from vss, so por_n never asserts | por_dip_zero | caught, hold ratio 0.008 to 0.010 |

The DAC fault also moves the model. With it, the model bench fits a DAC bias diode of 12.06
units against 9.00, and the model's trimmed full scale falls from 100.63 to 75.08 uA at tt
while it still agrees with the transistors within 0.0094% (`signoff sim signoff/niatrim.toml
model --corner tt_1v80_27C` on a patched copy of e435af8 with its layout redrawn, against CI
for the figures without the fault). no_startup_cap leaves the first start to the dead-state detector, which is
about as fast, but after a short dip to 0 V vref then needs 10.50 to 22.96 us instead of
1.80 to 6.95 us, so startup_dip fails at every corner and temperature end.

