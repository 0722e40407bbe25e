# Niatrim

Niatrim is a trimmed bias-current DAC for SKY130. It sinks a 6-bit programmable current of
100 uA full scale (code 63) into a CML tail held near 0.6 V, from a 1.62 to 1.98 V supply over
0 to 70 C. A two-threshold subthreshold MOS reference with a cascoded core sets about 0.145 V,
an OTA forces it across a trimmed res_high_po string, and a cascoded PMOS mirror feeds a binary
current-steering DAC of 63 cascoded units. The OTA's input pair adds an offset that rises with
temperature as the string does, so the trimmed full scale stays within about 1% over 0 to
70 C, and obs mode switches it out. At test, a successive-approximation search in
SystemVerilog sets the resistor trim by weighing a quarter-scale replica of the full scale,
dropped across an off-chip 32 kOhm resistor, against a 0.8 V tester reference in a StrongARM
comparator. In the field the trim codes come from static pins (fuses). A second top, niatrim8,
shares all of this and sinks 100 uA at code 255 from an 8-bit segmented DAC (section 8-bit
mode).

```
 tc[2:0]                      t[5:0]                          code[5:0]
    |                            |                                |
 +--v------+ vref +-----+ gate +-v-------+ drain +---------+ odac +-v----------+
 | vref    |----->| ota |----->| vtoi    |------>| pmirror |----->| dac        |--> iout (0.6 V)
 | core +  |      |     |<-----| follower| fb    | cascoded|      | 63 units   |
 | startup |      +--^--+      | + trim R|--obs--+ PMOS    |      +------------+
 +---------+ vbp     |         +---------+   |   |         |--orep--+--> rep pad --32k--> vss
     +---------------+ (OTA tail bias)       +-------------------->-+   (49 pF on chip)
                                                   rep_en           |
     |                                                              |
     | vbp  +-----+                       vtrimref (0.8 V) ---> strongarm --> cmp
     +----->| por |--> por_n
            +-----+
 sar_trim: clk, rst_n, por_n, start, cmp, trim_in -> t[5:0], rep_en, cmp_clk, done, trim[5:0]
```

## 8-bit mode

niatrim8 is a second analog top for hosts that need steps finer than 1.6 uA. It sinks 100 uA
at code 255 (0.392 uA a step) into the same 0.6 V tail and shares the reference, the V-to-I
converter, the comparator, the reset cell and the trim logic with niatrim, which is unchanged.
Its DAC, dac8, has 15 thermometer segments of 16 units and binary groups of 8, 4, 2 and 1
units. Each unit steers its current to a shared output line or a shared dump line, and both
lines sit under matched cascodes, so a unit's pair node stays put whichever side conducts.
The decoder (rtl/dac8_decoder.sv) registers the thermometer lines and the four binary bits in
19 kit flops on the pin load, so every switch changes on one edge. The flops are cleared by
por_n or rst_n, so every unit is off from power-up until the first load. pmirror8 splits
pmirror's units into quarter units, 4 for the input, 48 for odac and 85 for orep, so that with
dac8's 36-unit diode the full scale is exactly four times the replica, and the search, its
0.8 V reference and the 32 kOhm resistor are those of niatrim.

```
 code[7:0], load, rst_n
      |
 +----v-----------------+ u[14:0], b[3:0] +----------------------------------+
 | dac8_decoder         |---------------->| dac8: 15 segments of 16 units,   |--> iout (0.6 V)
 | 19 flops on load,    |                 | 8, 4, 2 and 1 units, shared      |
 | cleared by por_n and |                 | output and dump cascodes         |
 | rst_n (kit gates)    |                 +--------------^-------------------+
 +----------------------+                           odac | (48 quarter units, 36-unit diode)
 vref ... ota ... vtoi --drain--> pmirror8 --------------+
                                           --orep (85 quarter units)--> rep pad, strongarm, sar_trim
```

The host loads a code by setting code[7:0] and raising load. After power-up it must load the
code once the reset has released, which por_release puts 3.6 to 15.1 us after the end of a
10 us supply ramp in CI's run.

## Results

Every figure below comes from CI (`.ci/run` on a fresh clone), which runs `signoff run` on
signoff/niatrim.toml, on signoff/niatrim8.toml and on the four drawn blocks' configurations. The reference core, the
DAC, the mirror and the V-to-I converter are drawn (layout/), and every bench that includes
them simulates their Magic extractions, capacitance only, with the other five blocks on the
schematic with junction areas and estimated wire loads ("extracted" below). No figure
carries wiring resistance. signoff labels the whole-circuit rows "on the schematic", because
five blocks are not drawn. "model" is the real-number model (model/niatrim_model.sv), "RTL"
the trim logic in simulation and "routed" the logic after the stock OpenROAD flow. The worst
value over the corners, temperatures and samples of each row is given, with where it
occurred. The datasheet (doc/datasheet.md) gives every figure with its run.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| ref_tc, box TC after TC trim, whole top | at most 200 ppm/C | 21.4 ppm/C | ff_1v98_70C | extracted |
| ref_tc, core alone (signoff/vref_core.toml) | at most 200 ppm/C | 21.3 ppm/C | ff_1v98_70C | extracted core |
| ref_tc_stretch | at most 100 ppm/C | 21.4 ppm/C | ff_1v98_70C | extracted |
| ref_psrr at 1 kHz | at least 20 dB | 58.2 dB | ss_1v62_0C | extracted |
| loop_pm | at least 55 deg | 71.1 deg | ff_1v98_70C | extracted |
| startup, 10 us ramp to within 1% | at most 100 us | 33.3 us | ss_1v62_0C, 70 C | extracted |
| dac_inl, 10 samples a corner | at most 0.7 LSB | 0.057 LSB | ss_1v62_0C, sample 6 | extracted |
| fs_trimmed_typ | 96 to 104 uA | 100.64 uA (code 29) | tt_1v80_27C | extracted |
| fs_trimmed | 96 to 104 uA | 99.86 to 100.64 uA | ss_1v62_0C (code 14) | extracted |
| fs_trimmed_mismatch, 5 samples | 96 to 104 uA | 99.97 to 100.61 uA | tt_1v80_27C, sample 3 | extracted |
| fs_drift (stretch) | at most 1.5% | 1.03% | ss_1v62_0C | extracted |
| supply_current, code 63, replica off | at most 300 uA | 18.7 uA | tt_1v80_27C | extracted |
| DRC (KLayout and Magic), LVS of vref_core | 0 errors, match | 0, match | | layout |
| model_agreement, model against transistors | at most 2% | 0.0104% | ff_1v98_70C | model and extracted |
| logic_bench, 63 cases around the model | 0 failures | 0 | | RTL and model |
| logic_reset, outputs unknown after reset | 0 | 0 | | RTL and gates |
| logic_route, routing violations | 0 | 0 | | routed |
| logic_setup_slack, 5% derate | at least 0 ns | 4.28 ns | slow corner | routed |
| logic_hold_slack, 5% derate | at least 0 ns | 0.112 ns | fast corner | routed |

The project adds rows of its own in signoff/niatrim.toml.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| fs_line_sensitivity, trimmed at 1.80 V, read at 1.62 and 1.98 V | at most 1 %/V | 0.437 %/V | ss_1v62_0C | extracted |
| fs_line_sensitivity_mismatch, 5 samples | at most 1 %/V | 0.421 %/V | tt_1v80_27C, sample 1 | extracted |
| fs_line_low, trimmed at 1.80 V, read at 1.62 V | 96 to 104 uA | 100.47 to 100.87 uA | ss_1v62_0C | extracted |
| fs_line_high, trimmed at 1.80 V, read at 1.98 V | 96 to 104 uA | 100.61 to 101.03 uA | ss_1v62_0C | extracted |
| fs_trimmed_obs_high, search with obs held high | 96 to 104 uA | 100.65 uA | tt_1v80_27C | extracted |
| trim_in_load, t follows trim_in before a search | 1 | 1 | tt_1v80_27C | extracted |
| trim_step_max, largest string step, 20 samples | at most 1.3 steps | 1.144 steps | tt_1v80_27C, sample 17 | extracted |
| trim_step_min, smallest string step, 20 samples | at least 0.7 steps | 0.935 steps | tt_1v80_27C, sample 10 | extracted |
| rep_match, replica against DAC, sigma of 10 samples | at most 1% | 0.42% | tt_1v80_27C | extracted |
| cmp_offset, mean plus and minus 3 sigma of 10 samples | at most 6 mV | -3.19 to 3.39 mV | tt_1v80_27C | schematic |
| cmp_kickback on rep, on-chip capacitance alone | at most 1 mV | 0.75 mV | ff_1v98_70C | schematic |
| loop_pm_obs, obs high, 10 MOhm and 20 pF meter on rep | at least 55 deg | 75.1 deg | ff_1v98_70C | extracted |
| supply_current_code0, code 0, replica off | at most 300 uA | 117.7 uA | tt_1v80_27C | extracted |
| power_up_trim_in, rst_n tied high, logic started at ones | 1 | 1 | tt_1v80_27C | extracted |
| power_up_idle, clk held low, logic on kit gates left searched, supply down to 0.2 V and back | 1 | 1 | tt_1v80_27C | extracted, logic as kit gates |
| startup_dip, vref back within 1% after 1 us at 0 V, 0 and 70 C | at most 10 us | 6.95 us | ff_1v98_70C, 70 C | extracted |
| por_release, after a 10 us ramp, 0 and 70 C | at most 100 us | 15.07 us | ss_1v62_0C, 70 C | extracted core |
| por_ramp_hold, highest por_n during a 10 us ramp, 0 and 70 C | at most 0.2 V | 0.068 V | ss_1v62_0C, 0 C | extracted core |
| por_steady, resets while the supply moves over 1.62 to 1.98 V | 0 | 0 | | extracted core |
| por_release_level, slow rise | at most 1.5 V | 1.370 V | ss_1v62_0C | extracted core |
| por_trip_margin, falling trip above the reference's stop | at least 50 mV | 88.8 mV | ss_1v62_0C | extracted core |
| por_hysteresis | at least 50 mV | 89.0 mV | ss_1v62_0C | extracted core |
| por_dip_zero, hold after 1 us at 0 V over the release time, 0 and 70 C | at least 1 | 1.083 | ss_1v62_0C, 0 C | extracted core |
| por_dip_low, hold after 20 us at 0.7 V over the release time, 0 and 70 C | at least 1 | 1.068 | ss_1v62_0C, 0 C | extracted core |
| search_headroom, lowest mirror input during a search | at least 0.35 V | 0.479 V | ss_1v62_0C, 0 C | extracted |

The drawn blocks add rows of their own, each on its extracted block alone
(signoff/dac.toml, signoff/pmirror.toml and signoff/vtoi.toml).

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| dac_inl, DAC alone fed from the mirror's schematic, 10 samples a corner | at most 0.7 LSB | 0.073 LSB | ss_1v62_0C, sample 6 | extracted DAC |
| mirror_dac_ratio, odac at 0.95 V against 12 input units | -0.25 to 0.25% | -0.015 to 0.001% | ss_1v62_0C | extracted mirror |
| mirror_rep_ratio, orep at 0.8 V against 21 input units | -0.25 to 0.25% | -0.009 to 0.004% | ss_1v62_0C | extracted mirror |
| mirror_rep_dac_mismatch, sigma of 10 samples | at most 0.4% | 0.31% | tt_1v80_27C | extracted mirror |
| trim_step_max, largest string step | at most 1.3 steps | 1.051 steps | ff_1v98_70C | extracted V-to-I |
| DRC (KLayout and Magic), LVS of dac, pmirror and vtoi | 0 errors, match | 0, match | | layout |

The drawn blocks cover 2138 um2 (vref_core), 18666 um2 (dac), 14358 um2 (pmirror) and
17899 um2 (vtoi) in CI's run, and their pictures are in doc/img/. The datasheet's section
Drawn blocks gives their arrangement and the wiring resistance of the paths that carry matched
currents, figured from the kit's sheet and contact resistances because no simulation holds it.

The trim steps are the string's own, solved on the V-to-I converter alone, and each is given
as a multiple of the sample's mean step (R(63) - R(0))/63. startup_dip shows the start-up
capacitor's job: without it vref needs 10.5 to 22.9 us after the same dip.

signoff/niatrim8.toml holds the 8-bit mode's rows, which the project sets itself. The benches
of loop_pm8, startup8, the trim search and the supply-current rows hold the whole niatrim8,
with vref_core and vtoi extracted, as in niatrim, and the other blocks, dac8, pmirror8 and the
decoder's kit gates among them, on the schematic with estimated wire loads ("schematic"
below). The DAC and code-step benches hold only pmirror8 and dac8 (with the decoder for the
code steps), fed by a bench current source in place of the V-to-I converter. The code-step
figures leave out the response of the V-to-I loop, so the settling of the whole niatrim8 to
0.5 LSB after a code step is not given.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| fs8_trimmed, code 255 after the search at 27 C | 96 to 104 uA | 100.06 to 100.35 uA | ff_1v98_70C (code 53) | schematic, logic |
| fs8_trimmed_mismatch, 3 samples | 96 to 104 uA | 99.65 to 99.86 uA | tt_1v80_27C, sample 2 | schematic, logic |
| dac8_inl, endpoint, 5 samples | at most 0.5 LSB | 0.142 LSB | tt_1v80_27C, sample 5 | schematic, pmirror8 and dac8 fed by a bench current source in place of the V-to-I converter |
| dac8_dnl, endpoint, 5 samples | at most 0.5 LSB | 0.098 LSB | tt_1v80_27C, sample 3 | schematic, pmirror8 and dac8 fed by a bench current source in place of the V-to-I converter |
| dac8_dnl_carry, the 15 major carries, 2 samples | -0.5 to 0.5 LSB | 0.089 LSB | tt_1v80_27C, sample 1 | schematic, pmirror8 and dac8 fed by a bench current source in place of the V-to-I converter |
| dac8_glitch, 127 to 128 and back from the load edge | at most 5 fC | 3.58 fC | ff_1v98_70C | schematic, pmirror8, dac8 and decoder fed by a bench current source in place of the V-to-I converter |
| dac8_settle, 0 to 255 and 127 to 128, to 0.5 LSB | at most 1 us | 0.041 us | ff_1v98_70C | schematic, pmirror8, dac8 and decoder fed by a bench current source in place of the V-to-I converter |
| loop_pm8, V-to-I loop with pmirror8 | at least 55 deg | 71.1 deg | ff_1v98_70C | schematic |
| startup8, 10 us ramp, code loaded at 40 us, to within 1%, 0 and 70 C | at most 100 us | 40.03 us | ss_1v62_0C, 70 C | schematic |
| supply_current8, code 255, replica off | at most 300 uA | 18.8 uA | tt_1v80_27C | schematic |
| supply_current8_code0, code 0, replica off | at most 300 uA | 118.9 uA | tt_1v80_27C | schematic |
| dac8_decoder_check, eight codes on load and two clears | 0 errors | 0 | tt_1v80_27C | decoder as kit gates |

dac8_inl and dac8_dnl run at ss_1v62_0C and ff_1v98_70C outside CI (`make dac8-corners`,
runs/dac8_corners.toml), because a run of 256 operating points costs about 2 to 7 CPU-minutes
(doc/failures.md, section 8-bit DAC). Their last run, on 5002236, with the netlists and
decks of CI's run and the INL post script before it served both DACs, gave at most 0.153 LSB of INL and 0.100 LSB of DNL over the five samples
at each corner, SIGNOFF PASS. startup8's figure is the time of the code load at 40 us plus
the whole circuit's settling to 1%. The 8-bit loop margin, start-up and code steps at the
crossings are in the datasheet.

All eight planted faults are caught. ota_miller_to_vss (the OTA's Miller capacitor returned
to vss) takes loop_pm to -81.4 to -78.2 deg, dac_bit5_half (16 of bit 5's on switches landed on
the vdd track in the DAC's layout) takes fs_trimmed_typ to 75.08 uA and the model's full scale
with it, no_startup_cap (the start-up's hold capacitor left out) takes startup_dip to 10.50 to
22.96 us, vref_core_fg0_no_lvtn (the lvtn implant left off one TC finger) fails LVS of
vref_core, dac_bit4_switch_on_bit5 (one bit-4 unit's on switch driven from bit 5's line) fails
LVS of dac, sar_start_keeps_code (the search register not cleared at start) gives 656 logic
bench failures, and por_stuck_released (the reset cell's output inverter driven from vss, so
por_n never asserts) takes por_dip_zero to a hold ratio of 0.008 to 0.010, and
dac8_segment_15 (the 8-bit segment of the 127 to 128 carry wired with 15 units) takes
dac8_dnl_carry to -0.987 to -0.940 LSB. The verdicts of that run are SIGNOFF PASS for all six
configurations. The pending list (signoff/pending) holds no row of the specification. It lists
the parts of the 8-bit mode that are not built yet: the model's 8-bit weights and records, the
decoder's own bench, reset test, flow and stuck-output fault, and the drawing of dac8 and
pmirror8.

Two records too long for CI run on the model and are committed with their run. They were
last rerun after the comparator and obs changes, with the corner fits and spreads taken again
from the extracted blocks (`make model-corners model-spread model-inl model-yield`). Over 1000
DAC mismatch draws the worst INL is 0.081 LSB (doc/records/model_inl.txt). Over 10,000 parts
drawn across process, supply, temperature and mismatch, the trim string's segments among them,
every part trims to 96 to 104 uA, with 98.49 to 102.25 uA at 27 C and 1.80 V and 98.00 to
101.98 uA over 0 to 70 C and 1.62 to 1.98 V (doc/records/model_yield.txt).

## Getting started

You need the machine's EDA tools on PATH (ngspice 45, Verilator, Icarus Verilog 13, Yosys,
OpenROAD, Magic, Netgen, KLayout), OpenROAD-flow-scripts under `$FLOW_HOME` (default
/opt/orfs/flow), the sky130A PDK under `$PDK_ROOT`, Python 3.11, a Python with the klayout
module in `$PYTHON_EXE` (default /opt/eda/bin/python3) and `signoff`, the project's sign-off
command. The plotting targets (`make datasheet-plots`, `make model-inl`, `make model-yield`)
install matplotlib from PyPI into build/plot-env themselves, because the machine lacks it. Two
commands cover normal use:

| Command | What it does |
|---|---|
| `make` | builds the trim logic for ngspice, draws the four blocks, runs the trim search on the whole circuit at tt_1v80_27C and 27 C and prints the trimmed full scale (`fs_ua`) and code |
| `make test` | draws the four blocks, runs the measurement tests, the logic bench and reset test, the model's self-test and `signoff run` on every configuration in signoff/ |

Other targets serve the parts one at a time.

| Command | What it does |
|---|---|
| `make logic-bench`, `make logic-reset` | the logic bench around the model (prints `failures`) and the reset test on the RTL and on a Yosys gate netlist (prints `unknown_outputs`) |
| `make model-check` | the model's equations against known answers in Icarus and Verilator |
| `make logic-flow` | the stock OpenROAD flow on sar_trim, printing route_violations, setup_slack_ns and hold_slack_ns (about 2 minutes) |
| `make flow-image` | redraws doc/img/sar_trim_layout.png from the flow's GDS |
| `make model-params` | refits the model at tt_1v80_27C into model/niatrim_model_params.svh |
| `make size-ref` | the zero-TC sizing script at tt, ss and ff |
| `make model-corners`, `make model-spread` | refit the model at the three corners and the mismatch spreads into model/params/ (about 16 minutes) |
| `make model-inl`, `make model-yield` | the 1000-draw INL and 10,000-part yield records on the model, into doc/records/ and doc/img/ |
| `make datasheet-plots` | simulates the datasheet's curves and redraws them into doc/img/ (about 10 minutes) |
| `make dac8-corners` | dac8_inl and dac8_dnl, five samples each at ss_1v62_0C and ff_1v98_70C (runs/dac8_corners.toml, about 10 minutes on 4 cores) |
| `make gates` | synthesises the 8-bit decoder and the trim logic with Yosys onto sky130_fd_sc_hd and types them out as netlist/dac8_decoder.spice and netlist/sar_trim_gates.spice |

`make crossings` runs the shortest bench of each block, the trim range, the loop margins, the
start-up's restart after a dip and the reset dips at the corners and at the crossings of process, supply and passives
(runs/crossings.toml), and the 8-bit loop margin, start-up and code steps (runs/crossings8.toml).
Its 6-bit part takes about 20 minutes and is not part of CI. Its last results are in
the datasheet. `make layout` runs the four drawing scripts in layout/ and writes
build/gds/CELL.gds for vref_core, dac, pmirror and vtoi, `make layout-image` redraws
doc/img/CELL_layout.png from them, and `make netlists` types out the DAC, V-to-I and pmirror8 netlists
again from their scripts.

## Sign-off

The project needs `signoff`. `signoff run signoff/niatrim.toml` simulates every bench at the
corners and mismatch samples of the locked limits and judges every row, the model bench, the
logic bench, the reset test and the flow among them, and then plants each fault in a copy.
signoff/vref_core.toml, signoff/dac.toml, signoff/pmirror.toml and signoff/vtoi.toml judge the
four drawn blocks one at a time: DRC in KLayout's deck and Magic's full rules, LVS, extraction
and rows on the extracted block alone (the reference TC, the DAC's INL, the mirror's ratios and
the string's largest trim step). signoff/niatrim8.toml judges the 8-bit mode on the whole
niatrim8 with the trim logic (the search, loop margin, start-up and supply current), on dac8
fed by pmirror8 (INL, DNL, the carries' DNL, the glitch impulse and settling) and on the
decoder's kit gates. `make test` runs every configuration in signoff/, side by side. Each run's last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is
on the pending list, signoff/pending, which CI prints. The design is not signed off while a
row stands there.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| iout | analog sink | 0 to 100 uA, held near 0.6 V by the load |
| c5..c0 | digital in | DAC code, static |
| code7..code0 | digital in | niatrim8 only: DAC code, taken on load |
| load | digital in | niatrim8 only: a rising edge takes code7..code0 into the code register |
| tc2..tc0 | digital in | reference TC code (fuses) |
| trim_in[5:0] | digital in | magnitude code (fuses), used until a search has started since reset |
| obs | digital in | test mode, joins fb to rep and takes the OTA's drift offset out while rep_en is low |
| rep | analog out | replica current, a quarter of full scale, into 32 kOhm while rep_en is high |
| vtrimref | analog in | 0.8 V tester reference during the search |
| clk, start | digital in | 1 MHz trim clock, search request |
| rst_n | digital in | tester reset, tied high in the field; in niatrim8 it also clears the code register |
| done, trim[5:0] | digital out | search finished and its code, for the fuses |

The power-on reset cell (por) holds the trim logic in reset from the first millivolts of a
supply ramp until the supply is above about 1.3 V and the reference runs, and again after a
dip, so that t passes trim_in in the field with no tester. rst_n is still needed at test: it
ends a search early, and after a search it returns t to trim_in. por_n is internal and
reaches the logic beside rst_n.

At test, the tester first reads V(rep) in obs mode at 0 and 70 C with the 32 kOhm resistor
disconnected and a high-impedance meter on rep, and fuses the TC code that moves least. It
then connects 32 kOhm and the 0.8 V reference, releases rst_n, and pulses start 150 us after
power-up. The search ends about 270 us after power-up with done high, and trim[5:0] is fused.

## Layout of the repository

| Folder | Contents |
|---|---|
| netlist/ | one SPICE subcircuit a block, the parents vref, niatrim and niatrim8, and the decoder and trim logic typed out on kit gates |
| layout/ | klayout.db scripts of vref_core, dac, pmirror and vtoi, their shared drawing primitives (draw.py) and the picture script |
| rtl/ | sar_trim.sv and its d_cosim wrapper, and the 8-bit decoder dac8_decoder.sv |
| model/ | the real-number model, its reader, search and record testbenches, and fitted parameters |
| flow/ | the stock-flow script, its config and SDC, and the final timing |
| benches/ | ngspice decks and command benches of every row |
| meas/, tests/ | measurement code and its tests, the logic bench and reset test, their cases (tests/cases/), planted faults |
| tools/ | sizing script, netlist generators, the synthesis and gate-typing scripts, plots and the model records |
| signoff/ | sign-off configuration, locked limits and the pending list |
| doc/ | datasheet, design review, design failures, model records |

## CI

`.ci/run` installs the Debian packages that it uses, checks the tools, and runs the README's
two commands on its fresh clone, `make` and then `make test`. `make test` runs the six
configurations side by side, each with its own log under build/signoff-logs/, and prints the
logs in turn. The last CI run, on an 8-core machine with a fresh clone of commit f7b9727
beside a copy of shared/ and an empty HOME, took 28.5 minutes of wall time (1713 s) and 186
CPU-minutes (11011 s of user and 166 s of system time). `make` took 128 s and `make test`
1583 s. In that time `signoff run` spent 1454 s on the rows of signoff/niatrim.toml and 116 s
on its faults, and 1334 s on the rows of signoff/niatrim8.toml and 48 s on its fault, the two
sharing the cores. The commit after f7b9727 changes only the documents. The run on 1915f4a,
with the 8-bit INL rows listed after the whole-circuit rows, so that their five runs started
last, took 30.0 minutes (1803 s), and the run on 807588c 29.4 minutes.

The wall time is inside the 30 minutes that CI is held to on 8 cores, with little margin, and the CPU time
is about twice the 100 CPU-minutes that held before the 8-bit mode. Before the mode's benches
entered CI, each was run once at tt_1v80_27C in a full run of signoff/niatrim8.toml on 4
cores, with dac8_corners on the other 4 (seconds of one run, about its CPU time on that
loaded machine):

| Bench | Seconds |
|---|---|
| dac8_inl, 256 operating points | 360 |
| trim_search8, with KLU | about 220 |
| dac8_glitch | 99 |
| loop_pm8 | 71 |
| startup8 | 68 |
| supply8, supply8_code0 | 60, 55 |
| dac8_carry, dac8_decoder_check | 56, 56 |

That run took 73 CPU-minutes for the whole configuration, 30 of them for dac8_inl's five
samples at tt. dac8_inl's slow and fast corners would add about 31 CPU-minutes more, so they
run outside CI. The 8-bit circuit holds about three times the devices of the 6-bit one, and
every point of a DC sweep is solved by gmin stepping in the simulator's HSPICE compatibility
mode, which the sign-off uses. The run on
59e13b0, before the mode, took 15.7 minutes and 85 CPU-minutes, and the run on 732d45c,
before the blocks were drawn, 8.6 minutes and 51 CPU-minutes. CI has not been run on a 2-core
machine.
