# Design failures

Each note gives what failed, its cause and the fix. Figures come from scratch ngspice runs on
the schematic unless a `signoff sim` run is named.

## Reference

**Branch current undefined with M2 gated from vg.** With M1, M2 and M3 all in weak inversion
the loop is scale-invariant, and the current was set only where M3 left weak inversion. It
ranged from 4 pA to 1.2 uA over M2 sizes at tt. M2 is now a triode resistor of twelve
nfet_01v8 (W=0.42, L=16) in series with their gates on vdd, so the branch current is Vref/R
(38 to 106 nA over the corners).

**Negative pclm at ss.** nfet_01v8 at W=0.42, L=20 stops ngspice at ss with "Pclm is not
positive". M2 uses L=16, which is clean at tt, ss and ff.

**Zero-TC ratio moved with device width.** One wide M1 and M3 put the zero-TC ratio near 4.9,
while repeated W=1 units put it near 3, because of the narrow-width shift of Vth. The core is
built and explored with repeated W=2, L=4 units only.

**Sizing script missed K.** Holding the current constant and averaging eta predicted K = 2.45
(and the closed form 1.85). The M2 current falls about 0.45%/C and the two flavours have eta
of 1.60 and 1.42, so both move the zero-TC point. The script now fits eta(T), solves Vref with
I = Vref/R(T), and prints K = 4.80 at tt against a simulated optimum near 4.2.

**Vref below its 0.16 V aim.** The zero-TC point of the two flavours at L=4 lies at 0.134 to
0.142 V. It stays inside the 0.12 to 0.20 V window at the chosen codes, so Ru was lowered
from 1.15 to 1.0 kOhm to centre the trim law (full scale 98 uA at code 31, tt).

**A ramp left the core dead while .op found it live.** Without the start-up, a 10 us ramp
left vref under 0.1 mV at 300 us, yet `.op` from a dead nodeset still landed live. Liveness is
shown by pinning vbp, vg and vref at the dead state: with the start-up the vbp pin must
supply 41 uA (ss, 1.62 V, 0 C) to 71 uA (ff, 1.98 V, 70 C), so the dead state is not a DC
solution.

**PMOS on vbp in the start-up.** Only a PMOS from vbp with its gate on vg is on in the dead
state and off in every running state over 1.62 to 1.98 V. It is kept (W=0.42, L=4) against the
rule that off devices on vbp are NMOS, because its Vsg stays under 0.6 V when running and it
leaks 23 pA at ff, 1.98 V, 70 C, 0.03% of the branch.

**The start-up capacitor fault was not caught.** With the hold capacitor removed
(tests/faults/no_startup_cap.patch) the detector alone started the core from a 10 us ramp in
24.4 to 40.0 us at every corner and both temperature ends (the runs of the start-up section
below), so the startup row could not see the fault. It is aimed at the startup_dip row now.

**Full scale moved 8%/V with the supply.** fs_line gave 7.98 %/V at tt with the first core.
A run of the reference alone traced about 5 %/V to DIBL in M1, whose drain sat on vbp and so
followed vdd, and about 2.5 %/V to M2's gates on vdd. Three attempts were recorded, each from
DC operating points of the reference alone at the three corners (line sensitivity of Vref over
1.62 to 1.98 V at 27 C, box TC from 0, 35 and 70 C).

1. An lvt cascode (W=10, L=1) on M1's drain with its gate on vg, and M2's gates on a two-diode
   stack fed by a copy of the branch current. The cascode's Vgs of 0.33 V left M1's drain only
   30 mV above vref, so M1 went into triode, the line sensitivity stayed at 3 to 5 %/V and the
   zero-TC point left the trim range.
2. The cascode's gate on the lower diode of the stack (0.60 to 0.66 V). The line sensitivity
   of Vref fell to 0.47 to 0.59 %/V, but the M2 current now falls faster with temperature, so
   the zero-TC point moved past code 7 (about 30 to 40 ppm/C left at code 7).
3. Nine fixed M1 units instead of five, a 20/1 cascode, a longer lower diode (0.42/16, which
   holds M1's drain 0.16 to 0.18 V above vref) and ten M2 devices instead of twelve. The
   optimum sits at code 3 at every corner, and fs_line gives 0.44 to 0.54 %/V at the three
   corners and 0.47 to 0.50 %/V over five samples at tt (`signoff sim ... fs_line`).

**Untrimmed full scale 5% higher after the line fix.** Vref at the zero-TC point rose from
0.137 to 0.145 V at tt, and code 63 reached 94.2 uA at ff_1v98_70C against at most 97 uA. Five
mismatch samples took it to 99.6 uA. Ru went to 1.05 kOhm (res_high_po w=0.69, l=1.12), which
gives 89.6 uA at code 63 (ff_1v98_70C) and 117.4 uA at code 0 (ss_1v62_0C) with the trim law
unchanged (`signoff sim runs/crossings.toml trim_range`).

**Sizing script read K about one code low.** With the D2/D1 pair held at a fixed 58 nA,
tools/size_ref.py gave K = 5.31, 5.38 and 5.23 at tt, ss and ff, against simulated optima of
5.83, 5.84 and 5.78 (the zero crossing of Vref(70 C) - Vref(0 C) over the TC codes in the
core_tc run of signoff/vref_core.toml). One code is 0.5 in K, so tt and ff missed by more
than a code. M6 feeds the pair with a copy of the branch current, so M2's gate falls with the
current as the die warms, and a fixed bias made the current's fall with temperature too
shallow. The script now sweeps the stack with its diode pair fed by a copy of its own current
and takes M1 at its cascoded Vds of 0.17 V. It gives 5.60, 5.82 and 5.50 (`make size-ref`).

## Start-up

**The start-up with and without the hold capacitor.** The start-up was run with and without
the hold capacitor (a patched copy of netlist/vref_startup.spice) from 100 ns, 10 us and 1 ms
supply ramps and after the power-on reset's two dips, at the three corners and at 0 and 70 C.
Each figure is the settling time of vref and of iout to within 1% of the deck's own DC
solution, as benches/startup_post.py measures it. Ramps are counted from the start of the
ramp and dips from the supply's return, and every run lasts 300 us past that point. The decks
were copies of benches/startup.sp with the supply ramp or the dip of benches/por_dip.spice,
run through `signoff sim` at tt_1v80_27C, ss_1v62_0C and ff_1v98_70C with `--at temp=0,70`.
The detector drains into kick, where its few femtofarads charge within microseconds, so on a
ramp it fires the injector about as fast as the capacitor does. Taken over vref and iout
together the largest gap is a factor of 2.0, after the 1 us dip to 0 V (23.5 against 11.7 us
at ss_1v62_0C, 70 C). On vref alone the same dip separates the two by 2.4 to 8.5 times, which
the last note of this section turns into a row.

| Case | Corner | Temperature | With capacitor, vref / iout (us) | Without capacitor, vref / iout (us) |
|---|---|---|---|---|
| 100 ns ramp | tt_1v80_27C | 0 C | 7.1 / 12.8 | 7.9 / 12.5 |
| 100 ns ramp | tt_1v80_27C | 70 C | 9.2 / 12.3 | 10.6 / 12.4 |
| 100 ns ramp | ss_1v62_0C | 0 C | 10.5 / 14.6 | 11.6 / 14.5 |
| 100 ns ramp | ss_1v62_0C | 70 C | 14.3 / 15.3 | 15.6 / 16.5 |
| 100 ns ramp | ff_1v98_70C | 0 C | 4.4 / 11.4 | 5.2 / 11.0 |
| 100 ns ramp | ff_1v98_70C | 70 C | 5.0 / 10.0 | 6.4 / 10.3 |
| 10 us ramp | tt_1v80_27C | 0 C | 22.4 / 23.2 | 26.0 / 27.0 |
| 10 us ramp | tt_1v80_27C | 70 C | 27.7 / 29.1 | 31.3 / 32.8 |
| 10 us ramp | ss_1v62_0C | 0 C | 26.2 / 27.1 | 30.9 / 31.6 |
| 10 us ramp | ss_1v62_0C | 70 C | 32.5 / 34.0 | 36.8 / 40.0 |
| 10 us ramp | ff_1v98_70C | 0 C | 19.7 / 20.6 | 22.7 / 24.4 |
| 10 us ramp | ff_1v98_70C | 70 C | 24.2 / 24.7 | 27.0 / 27.5 |
| 1 ms ramp | tt_1v80_27C | 0 C | 767.3 / 755.6 | 807.3 / 808.1 |
| 1 ms ramp | tt_1v80_27C | 70 C | 709.6 / 710.0 | 1010.7 / 1011.3 |
| 1 ms ramp | ss_1v62_0C | 0 C | 865.1 / 851.2 | 944.7 / 945.1 |
| 1 ms ramp | ss_1v62_0C | 70 C | 804.5 / 802.0 | 1139.4 / 1140.0 |
| 1 ms ramp | ff_1v98_70C | 0 C | 685.4 / 674.6 | 707.2 / 708.0 |
| 1 ms ramp | ff_1v98_70C | 70 C | 631.3 / 635.9 | 925.8 / 926.3 |
| dip to 0 V, 1 us | tt_1v80_27C | 0 C | 1.8 / 10.9 | 11.9 / 13.3 |
| dip to 0 V, 1 us | tt_1v80_27C | 70 C | 6.5 / 10.0 | 19.6 / 20.2 |
| dip to 0 V, 1 us | ss_1v62_0C | 0 C | 2.0 / 12.5 | 13.6 / 14.9 |
| dip to 0 V, 1 us | ss_1v62_0C | 70 C | 2.7 / 11.7 | 22.9 / 23.5 |
| dip to 0 V, 1 us | ff_1v98_70C | 0 C | 3.0 / 9.4 | 10.5 / 11.8 |
| dip to 0 V, 1 us | ff_1v98_70C | 70 C | 7.0 / 8.4 | 17.0 / 17.5 |
| dip to 0.7 V, 20 us | tt_1v80_27C | 0 C | 8.2 / 9.7 | 16.6 / 17.1 |
| dip to 0.7 V, 20 us | tt_1v80_27C | 70 C | 12.1 / 12.7 | 20.7 / 21.2 |
| dip to 0.7 V, 20 us | ss_1v62_0C | 0 C | 12.1 / 12.9 | 20.3 / 20.8 |
| dip to 0.7 V, 20 us | ss_1v62_0C | 70 C | 18.1 / 18.6 | 24.9 / 25.5 |
| dip to 0.7 V, 20 us | ff_1v98_70C | 0 C | 6.5 / 8.2 | 13.7 / 14.2 |
| dip to 0.7 V, 20 us | ff_1v98_70C | 70 C | 9.6 / 10.2 | 17.2 / 17.7 |

**Detector moved from kick to vss.** In a first redesign the detector's drain went to vss, so
in the dead state it drew only its own current from vbp through M5, which M4 copies into vg. That kept the
dead state from being a DC solution, but the loop then grew slowly from a seed of a few
nanoamps, and the capacitor alone fired the injector on a ramp. With vbp pinned at vdd and vg
and vref at 0 V the pin still supplied 1.6 uA (ss_1v62_0C, 0 C) to 4.7 uA (ff_1v98_70C, 0 C),
all of it through the detector, from `.op` runs of the reference beside the live top with
`--schematic` at the three corners and 0 and 70 C. In the same runs the running detector
passed 11.6 pA and the injector 1.6 pA at ff_1v98_70C, 70 C, as before. With the capacitor
no case below was more than 0.1 us slower than before. Without it the core no longer started
within the run at most cases, and where it did start it took 17 to 243 us (980 to
1115 us from the start of the 1 ms ramp). A 3 ms run from
the 10 us ramp without the capacitor settled in 81 to 1542 us at five of the six cases and
was still rising at ss_1v62_0C, 0 C, with iout at 53 uA, so the detector alone was slow but
still started the core. The table comes from the same decks and runs as the one above.

| Case | Corner | Temperature | With capacitor, vref / iout (us) | Without capacitor, vref / iout (us) |
|---|---|---|---|---|
| 100 ns ramp | tt_1v80_27C | 0 C | 6.9 / 12.8 | did not start |
| 100 ns ramp | tt_1v80_27C | 70 C | 8.7 / 12.2 | 182.1 / 182.6 |
| 100 ns ramp | ss_1v62_0C | 0 C | 10.3 / 14.5 | did not start |
| 100 ns ramp | ss_1v62_0C | 70 C | 13.8 / 15.1 | did not start |
| 100 ns ramp | ff_1v98_70C | 0 C | 4.2 / 11.2 | did not start |
| 100 ns ramp | ff_1v98_70C | 70 C | 4.7 / 10.0 | 70.5 / 71.7 |
| 10 us ramp | tt_1v80_27C | 0 C | 22.2 / 23.2 | did not start |
| 10 us ramp | tt_1v80_27C | 70 C | 27.3 / 28.5 | 192.0 / 192.5 |
| 10 us ramp | ss_1v62_0C | 0 C | 25.9 / 26.5 | did not start |
| 10 us ramp | ss_1v62_0C | 70 C | 31.9 / 33.0 | did not start |
| 10 us ramp | ff_1v98_70C | 0 C | 19.5 / 20.1 | did not start |
| 10 us ramp | ff_1v98_70C | 70 C | 23.8 / 24.3 | 80.2 / 81.1 |
| 1 ms ramp | tt_1v80_27C | 0 C | 767.3 / 755.5 | did not start |
| 1 ms ramp | tt_1v80_27C | 70 C | 709.6 / 710.0 | 1114.1 / 1114.7 |
| 1 ms ramp | ss_1v62_0C | 0 C | 865.1 / 851.1 | did not start |
| 1 ms ramp | ss_1v62_0C | 70 C | 804.3 / 801.7 | did not start |
| 1 ms ramp | ff_1v98_70C | 0 C | 685.4 / 674.5 | did not start |
| 1 ms ramp | ff_1v98_70C | 70 C | 631.3 / 635.9 | 979.3 / 979.8 |
| dip to 0 V, 1 us | tt_1v80_27C | 0 C | 1.8 / 10.9 | did not start |
| dip to 0 V, 1 us | tt_1v80_27C | 70 C | 6.5 / 10.0 | 51.4 / 52.0 |
| dip to 0 V, 1 us | ss_1v62_0C | 0 C | 2.0 / 12.5 | did not start |
| dip to 0 V, 1 us | ss_1v62_0C | 70 C | 2.7 / 11.6 | did not start |
| dip to 0 V, 1 us | ff_1v98_70C | 0 C | 3.0 / 9.4 | 206.8 / 207.3 |
| dip to 0 V, 1 us | ff_1v98_70C | 70 C | 7.0 / 8.4 | 17.0 / 17.5 |
| dip to 0.7 V, 20 us | tt_1v80_27C | 0 C | 8.2 / 9.7 | did not start |
| dip to 0.7 V, 20 us | tt_1v80_27C | 70 C | 12.1 / 12.7 | 34.8 / 35.3 |
| dip to 0.7 V, 20 us | ss_1v62_0C | 0 C | 12.1 / 12.9 | did not start |
| dip to 0.7 V, 20 us | ss_1v62_0C | 70 C | 18.1 / 18.6 | did not start |
| dip to 0.7 V, 20 us | ff_1v98_70C | 0 C | 6.5 / 8.2 | 242.8 / 243.3 |
| dip to 0.7 V, 20 us | ff_1v98_70C | 70 C | 9.6 / 10.2 | 17.2 / 17.7 |

The same redesign made the operating point hard to find. Without the detector's pull on kick,
gmin and source stepping failed at some mismatch samples and ngspice fell back to a 10 us
transient from a supply step, which left the core dead. fs_line read a dead circuit (vref
-0.21 V) at ss_1v62_0C sample 2 and ff_1v98_70C sample 3 (`signoff sim signoff/niatrim.toml
fs_line` with five samples at the three corners), and on the patched copy a 100 ns ramp
deck's own operating point was dead at tt_1v80_27C, 0 C. Every bench that starts from an
operating point would then depend on the solver's path, which is the failure that the
detector exists to prevent, so the detector drains into kick again.

**The capacitor's job is the restart after a short dip.** In the first table the widest gap is
the 1 us dip to 0 V. Probes of vref, vbp, vg and kick at ss_1v62_0C, 70 C show why. Without
the capacitor the core comes back at once on the charge that its nodes still hold, but below
its operating point (vref at 0.13 V, 5 us after the return), and its nanoamp branch creeps back
over tens of microseconds. With the capacitor kick jumps to 1.29 V on the supply's return,
the injector pulls vbp to 0.31 V, and the burst brings vref back within 1% in 2.7 us. The
startup_dip row holds this at 10 us from the supply's return at every corner and both
temperature ends. `signoff sim signoff/niatrim.toml startup_dip` at the three corners gives
1.80 to 6.96 us with the capacitor, and 10.49 to 22.95 us on a copy patched with
tests/faults/no_startup_cap.patch, so the fault fails the row at all six cases.

## Layout

**N-implant slivers between array units.** A two-unit trial (one lvt and one svt unit) failed
KLayout's nsdm.1, because separate n-implant boxes on units 0.5 to 0.6 um apart left gaps
under 0.38 um. One nsdm sheet covers each NMOS array and the M2 chain, and one psdm sheet the
PMOS row.

**Latch-up spacing in the wide arrays.** The first DRC runs of the mirror and the DAC failed
Magic's LU.2 and LU.3 at 125 and 253 places, because the 134 and 180 um wide arrays left
diffusion more than 15 um from a tap when only their rings carried taps. Both arrays have a tap
strip in every row gap now, stopped short of the ring's side taps and joined to them on li1,
after a first try that overlapped the ring failed licon.1 to licon.3 and one that left 0.08 um
between the two li1 shapes failed li.3 (`signoff run signoff/pmirror.toml --only drawn` and
`signoff run signoff/dac.toml --only drawn`). When the V-to-I's switches were redrawn as four
fingers of 15 um, the upper halves of the fingers, the follower and the obs switch lay over 15
um from a tap (LU.2 at 34 places), and the bit-5 tap tie came 0.025 um from the vdd pad
(met1.2). p-tap strips beside each switch and the follower, and an n-well started 3 um left of
switch 5, cleared both (`signoff run signoff/vtoi.toml --only drawn`).

**Minimum shapes in the V-to-I.** The first DRC run of vtoi failed rpm.1a on the isolation
resistor (1.09 um of implant against 1.27 um), li.5 on the switches' gate bars (li1 short of
the licons' 0.08 um overhang) and met1.6 on the follower and obs gate pads (under 0.083 um2).
The script grows the implant to 1.27 um, widens the gate bar li1 and lengthens the pads
(`signoff run signoff/vtoi.toml --only drawn`).

**An undrawn mirror voided the DAC's row.** With pmirror listed in signoff/dac.toml as a cell
with no layout, signoff judged dac_inl on schematics only ("pmirror has no layout yet"). The
DAC's configuration lists the DAC alone, and the deck's own include brings in the mirror's
schematic.

**The DAC fault left the drawn DAC as it was.** Once the whole circuit simulated the DAC's
extraction, the planted fault that typed bit 5 out with 16 units in netlist/dac.spice no
longer reached any simulation, and dac_inl went from pass to pass on a scratch configuration.
The fault is planted in the layout now (16 of bit 5's on switches land on the vdd track),
redrawn by `make layout` in the fault's copy, and `signoff extract` on the patched layout
reports exactly those 16 switches moved from iout to vdd.

**Extracted devices tripled the CI time.** With the mirror, the V-to-I and the DAC drawn
and simulated from their extractions, `signoff run signoff/niatrim.toml` took 115 CPU-minutes
against about 45 before (17.9 minutes of wall time on 8 cores), over the 100 CPU-minutes that
CI is held to. The supply bench at tt took 31 s with vref_core alone extracted and 87 s with
all four (`signoff sim ... supply`). Coupling capacitors were a small part: dropping those
under 0.1 fF, or moving all of them to ground, saved about 10 s of the 87. The rest was
devices, because every shorted dummy and every parallel finger of an extraction is evaluated
at every time step. The mirror's half units went from two 10/4 fingers to one 20/4 finger,
its cascode units from two 5/0.5 islands to one 10/0.5 device and its dummy rows from 28
devices to two long fingers, which took its extraction from 290 to 118 devices. The V-to-I's
switches went from 12 fingers of 5 um to 4 of 15 um (238 to 190 devices), and the DAC's ring
dummies from a unit and a cascode a cell to one device, with the corners left empty (384 to
340 devices). The supply bench then took 58 s, with idd and iout unchanged within 0.004%.
CI on 2bcfff5 still took 102 CPU-minutes. Operating points now go straight to gmin stepping
(noopiter), because the direct Newton pass failed at every point and spent 100 iterations
first, which cut the fs_line deck from 29.4 to 24.9 s and the supply deck from 43.0 to 39.6 s
with every printed figure equal. The comparator bench steps up to 20 ns between strobes (18.6
against 28.6 s, the same offset), and the main job searches at 27 C alone. CI on e435af8 took
89 CPU-minutes.

**A merged corner dummy had no model.** Drawing each DAC ring corner as one long dummy with
its row neighbour needed L of about 23.45 um, for which the kit has no nfet_01v8 bin ("could
not find a valid modelname"). The corners are left empty, because a corner touches an active
unit only diagonally, 3.1 um away and behind the edge dummies.

## V-to-I converter

**Trim switches twice their allowed resistance.** The segment switches were sized at W/L of 67
for about 3% of a unit, but an operating point at ss, 1.62 V, 0 C gave 88 Ohm, 8% of the
1.1 kOhm unit there, against 5% at most. Each shorted switch adds to the string, so the error
shows as DNL at the major code steps. The switches are W/L of 133 now (46 Ohm, 4.1%), and
an off switch of W = 10 leaked 1.2 pA at ff and 70 C, so the wider one should leak about
twice that.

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

**Trim steps spread by unit mismatch.** The unit of res_high_po w=0.69, l=1.12 had a sigma
near 3.3%, most of it from the head, which was 39% of the unit. The step into code 32 swaps 63
units, so its random sigma was near 0.27 steps, and the 46 Ohm switches added up to four more
switch resistances to that step. The unit is now w=2.5, l=8.13, identical in the fixed part and
every segment. Its head is 11% of the unit, and the kit's numbers give 0.59% sigma, or 0.05
steps at code 32. The switches are W=60, L=0.15, which gives 15 Ohm (1.2% of a unit) at ss,
1.62 V, 0 C and 9 pA of leakage when off at ff and 70 C. Over 20 samples at tt_1v80_27C the
largest step was 1.010 to 1.151 and the smallest 0.909 to 0.996 of each sample's mean step
(`signoff sim signoff/niatrim.toml trim_step --samples 20`), against 1.3 and 0.7.

**Full-scale drift doubled with the smaller head.** The head has no temperature coefficient
and the body +514 ppm/C, so the string's TC rose from about 310 to 460 ppm/C when the head
share fell. The OTA's offset was set to cancel the old string TC, and fs_drift went from 0.45
to 0.47% up to 0.93 to 1.03% at the three corners (`signoff sim signoff/niatrim.toml fs_drift`).
That is still inside the 1.5% stretch limit. A steeper offset slope did not bring it back
(section Full-scale drift).

**Search out of range with the drift term.** The OTA's offset lifted fb by about 23 mV,
so the untrimmed full scale rose about 16%, the search codes moved from 29, 14 and 49 to about
47, 31 and 63 (tt, ss, ff), and ff_1v98_70C ran out of range at code 63 (105 uA). The unit was
raised to 1.218 kOhm at tt with the trim law kept at R = Ru (86 + t). The searches now end at
code 29 (100.62 uA), 14 (99.85 uA) and 51 (100.59 uA) at 27 C, and the trim range gives
116.0 uA at t = 0 and 91.7 uA at t = 63 at the worst cases of the seven corners and crossings
(`signoff sim runs/crossings.toml trim_range`).

## Mirror and DAC

**Replica ratio spread.** pmirror units of 10/2 gave I(rep)/IFS a sigma of 0.94% over ten
seeds at tt, against a 1% budget for the whole replica term. Units of 40/4 give 0.42% with
V(in) still at 0.49 V at ss, 1.62 V, 0 C and 1.7 uA.

**DAC unit near saturation at ff with low resistors.** Checked with typical resistors, the
cascode bias resistor (0.69/37) left the unit 95 mV above Vdsat once the corner's own low
resistors were used. It is 0.69/42 now, with at least 119 mV for the unit and 233 mV for the
cascode.

**odac cascode margin at 1.7 uA.** At ss, 1.62 V, 0 C the odac cascode kept only 44 mV. The
bias diode was widened from 1/4 to 2/4, which leaves at least 0.12 V over 0.9 to 1.7 uA.

## Full-scale drift

**Drift term moved the TC pick.** The first drift term was a fixed third fb finger in the OTA's
input pair, three fingers against two on vref. Its offset, near n VT ln(3/2), lifts fb by
about 23 mV at tt and rises about 54 uV/C, which is close to the string's 47 uV/C at
0.145 V. With the finger always in, the tester's pick read the rising fb on rep and chose TC
code 0 at every corner, where Vref sits near 140 ppm/C, and fs_drift read 0.81 to 1.00%
(`signoff sim signoff/niatrim.toml fs_drift` at the three corners). The finger's gate is now
switched to vdd while obs_gated is high, so fb equals vref in obs mode. The pick returns to
code 3, ref_tc reads 18.4 to 21.4 ppm/C as before, and fs_drift reads 0.45 to 0.47%, where the
rest is the bow of the string's TC and of the offset (`signoff sim` of fs_drift and ref_tc at
the three corners, before the string was rescaled).

**A wider finger ratio bowed more.** With the larger unit the string's TC rose to about
460 ppm/C and fs_drift to 0.93 to 1.03% (section V-to-I converter). Five fb fingers against
three on vref, two of them switched, gave 1.08, 1.18 and 0.99% at tt, ss and ff, worse than
three against two (`signoff sim signoff/niatrim.toml fs_drift` at the three corners). At tt
the offset read 27.1, 29.2 and 31.1 mV at 0, 27 and 70 C, so its slope fell from 79 uV/C
below 27 C to 43 uV/C above, while the string's rose from 427 to 499 ppm/C. With five
against three the full scale still fell 1.06% from 27 to 70 C and rose 0.18% from 0 to 27 C,
so the larger ratio mostly steepened the cold half. Three against two is kept.

## Comparator

**Runt on outp read as a decision.** Near balance both StrongARM nodes crossed a mid-rail
inverter for a moment and outp pulsed high before the latch settled. The first inverter on
each side is skewed to trip near 0.7 V, and the offset bench samples outp with a kit flip-flop
250 ns into precharge, as the logic does.

**Offset margin with a 6 um2 pair.** Ten samples gave a sigma of 1.74 mV. The pair is 5/1.5 um
(7.5 um2) and the sigma 1.47 mV, at the cost of kickback rising from 0.45 to 0.57 mV.

**Kickback on 1 pF flipped a decision.** In a stand-in co-simulation with 1 pF on the
comparator input the search ended at 42 instead of 40. With the rep capacitance in place it
ends at 40, which is the case that the 11.6 pF on rep covers.

**rep capacitance under 10 pF at the low capacitor corner.** Six 30 um MIM plates gave 10.9 pF
nominal but 9.7 pF with the kit's low capacitance and width. Four 38 um plates give 11.6 pF
nominal and 10.3 pF at the low corner, the same plates as in the comparator offset bench.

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

## Power-on reset

**Reset released through a dip to 0.7 V.** In the first cell, count was emptied only by the
comparator's low flag. In a 20 us dip to 0.7 V with 1 us edges at 0 C the reference and the
comparator both stop, while count keeps 1.05 to 1.5 V above the supply because its charge
has no path. The output stage then held por_n at the supply through the dip, and on the
return edge por_n followed vdd past mid-rail until the comparator woke at about 1.3 V.
por_dip_low read a hold ratio of -0.11 at tt_1v80_27C and 0 C (hold -0.82 us) and failed at
ss and ff at 0 C as well, and por_dip_zero read -0.01 at ff_1v98_70C and 0 C, where count
kept 0.7 V through a PMOS drain junction (`signoff sim` of both benches at the three corners,
0 and 70 C). A dip detector now empties count from count's own charge. A low-Vt PMOS in its
own well on count, with its gate on vdd, lifts the node dip once the supply falls a threshold
below count, and a 4/0.5 NMOS on dip clears count. dip falls again only once the reference
is back, through a leak gated by vbp. The same runs then gave 1.07 to 1.42 for por_dip_low
and 1.08 to 1.50 for por_dip_zero.

## Model

**No TC code meets both stretch rows.** The trimmed full scale drifts 2.09 to 2.15% over 0 to
70 C (fs_drift in CI) against the 1.5% stretch row, because the string's TC of about
+323 ppm/C (the model bench's fit) is not cancelled by a flat Vref. A rising Vref can cancel
part of it, and the model gives the trade over the eight TC codes with the CI parameters in
model/params/:

| TC code | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|
| Vref box TC, ppm/C | 19 to 22 | 59 to 61 | 97 to 100 | 130 to 136 | 160 to 168 |
| Full-scale drift, 0 to 70 C | 2.09 to 2.15% | 1.81 to 1.84% | 1.55 to 1.57% | 1.31 to 1.33% | 1.08 to 1.11% |

Codes 6 and 7 meet the drift stretch row but put Vref above the 100 ppm/C stretch row, and
code 5 meets neither with margin. The tester keeps picking the flattest Vref, so the binding
ref_tc row keeps its margin under mismatch, so no TC code served the fs_drift stretch row.
A drift term of its own in the V-to-I loop replaced this trade (section Full-scale drift).

**Three reference terms missed the TC.** dVth with a linear slope, a constant eta and K from
the geometry fitted fb within 0.07 mV but gave a box TC of 205 ppm/C at TC code 0 against
147 ppm/C on the transistors at tt. The model has a quadratic term in dVth and a linear slope
in eta now, and gives 149 against 147 ppm/C (`signoff sim ... model`).

**Verilator wiped the set unit errors.** The block that draws the DAC unit errors could wake in
Verilator with neither its spread nor its seed changed, and cleared errors set by
set_unit_error. The draw now runs only when the spread or the seed has really changed, and
`make model-check` sets a unit error in both simulators.

**A swapped pair of DAC drivers moved no model figure.** With the c4 and c3 drivers swapped,
dac_inl read 7.99 to 8.02 LSB, but the full scale at code 63 and so every model figure that
the model bench compares stayed as they were. The planted circuit fault is bit 5 typed out
with 16 units instead (tests/faults/dac_bit5_half.patch), which takes the model's full scale
from 100.24 to 74.78 uA at tt.

**The DAC fault was not counted against dac_inl.** With bit 5 at 16 units the full scale at
code 63 is 76.25 uA, outside the 100 uA +-10% window in which dac_inl's post script measures
INL at all, so every dac_inl run gave no value. signoff counts a run with no value as an error
and not as a caught fault (`signoff run signoff/niatrim.toml --only faults`). The fault is
judged on fs_trimmed_typ, where the search on the whole circuit ends at 74.79 uA at tt
(`signoff sim ... trim_search` on a patched copy).

**A straight drift term missed the full-scale drift.** With the drift finger's offset fitted as
a line through 0, 27 and 70 C, the model left 0.22 to 0.25 mV at those temperatures, because
the offset bows (21.35, 23.19 and 25.16 mV at tt). With the string's TC also taken as linear,
model_agreement read 0.14 to 0.17% and the model's full-scale drift 0.08 to 0.14%, against
0.45 to 0.47% in fs_drift (`signoff sim signoff/niatrim.toml model --corner
tt_1v80_27C,ss_1v62_0C,ff_1v98_70C -j 2`). The form n VT ln(3/2) with a fitted n was worse, at
0.8 to 1.0 mV. The drift offset and the string's TC are quadratics about 27 C now, fitted at
TC code 3 over the eight sweep temperatures, with residuals of 16 uV and 5 ppm. The same run
gives a model_agreement of 0.009 to 0.011% and a model full-scale drift of 0.45 to 0.46%.

**Logic bench read the full scale with obs still high.** The obs_high cases kept obs high
after done, and the model, which now takes the drift offset out of fb while obs_gated is
high, read 86.2 to 86.5 uA (`make logic-bench`). The chip does the same, so the bench releases
obs before it reads the full scale, as the transistor search bench does.

**Verilator refused the shared Box-Muller task.** A task that stepped the generator through an
inout argument left its last state unread, and Verilator's UNUSEDSIGNAL stopped
`make model-check`. The normal value is now a function of two successive states.

## Logic and co-simulation

**vlnggen names its library after a .v source.** With only .sv sources the library came out
as `.so`. The make rule links the wrapper into the build folder as a .v file.

**d_cosim keeps its outputs across analyses.** A second analysis in one ngspice process read a
wrong code before start, because the shim keeps its previous outputs in the loaded library.
Every bench runs one search in each ngspice process.

**done and trim above the supply at 1.62 V.** done and trim[5:0] left the logic through
dac_bridge outputs fixed at 1.8 V, so at 1.62 V they sat 0.18 V above vdd. Each pin is driven
by a kit buffer (sky130_fd_sc_hd__buf_2) on vdd now, as t, rep_en and cmp_clk are. The search
bench gives no result unless done ends within 50 mV of the supply, and at ss_1v62_0C it read
1.62 V at 0 and 27 C (`signoff sim ... trim_search`).

**A start pulse on two clock edges.** A start pulse one clock long whose two edges both fall
on clock edges meets setup at neither edge, and Icarus started no search. Silicon can miss
such a pulse too, so the logic bench accepts either no search with the outputs unchanged or
one correct search for that case alone, and a two-clock pulse on the edges
(start_on_edge_long) must search.

**Icarus $isunknown on task arguments.** `$isunknown` of a concatenation of task arguments
returned true with every bit known. The benches apply `$isunknown` to one signal or to a
vector gathered into a variable first, and a copy with cmp_clk left out of the reset gave 17
unknown outputs in logic_reset on the RTL and on the gate netlist.

## Benches

**64 operating points from nothing.** dac_inl solved each code with its own `op` after
`alter`, and each went through gmin stepping, so a run on the extracted DAC took 25 s of
ngspice time. The bits now follow one swept code source through B-sources and 500 Ohm, and a
single DC sweep solves each code from its neighbour's point in 6.3 s, with every current
equal to ten digits at tt and the same INL at three mismatch samples at ss
(`signoff sim signoff/niatrim.toml dac_inl --samples 3` before and after).

**A swept TC code gained nothing.** The same change in the TC pick of the command benches
(eight codes a temperature in one DC sweep) gave equal readings but no time, because every
point of that sweep still fell back to gmin stepping from its neighbour. Raising itl2 to 300
took the pick from 50 to 123 s. The pick keeps one operating point a code.

**Operating point at zero supply.** The startup deck's `.op` took the supply ramp's value at
t = 0 and solved a dead circuit. The supply source has a DC value of vdd beside its ramp.

**Loop gain read 0 dB.** Tian's formula was first combined with the current injected on the
wrong side of the probe. The deck now forms the voltage and current return ratios explicitly
and combines them, which agrees with the voltage return ratio (85.9 dB at 1 Hz) where the
gate node is capacitive.

**Control expressions.** In ngspice control lines `>` is an output redirect and vectors stay
in the plot that made them. The decks use `gt` and `lt`, and name the plot (`op1.live`).

**Obs held high corrupts full scale after the search.** With obs still high after done, fb
joins the loaded rep pad and the full scale read 322 uA, while the search itself ended on the
right code (28 at tt). The search bench releases obs at 280 us, after done, before it reads
the full scale.

**Loop margin bench called a live loop dead.** The live window of loop_pm, 70 to 140 uA,
excluded the untrimmed full scale at code 0 at ff_1v98_70C (156.1 uA) and at code 63 at
ss_1v62_0C (66.5 uA with TC code 3). The window is 50 to 200 uA now. A follower gate railed
at vdd still gives 226 uA at ss_1v62_0C and code 63, outside it. loop_pm_t0 and loop_pm_t63
run the same deck at codes 0 and 63 in `make crossings`.

**Power-up bench never cleared the logic.** With the tester clock starting at 20 us, the
power-up bench read code 15 instead of trim_in (21) at tt_1v80_27C, because the reset cell
released at 17.5 us and the simulated flops, started at ones, clear only at a clock edge or a
falling reset edge. Silicon flops clear on the level. The tester clock now starts at the end
of the 10 us ramp, while reset still holds at every corner (release 3.6 us or more after the
ramp), and power_up gives 21 at tt_1v80_27C and ff_1v98_70C (`signoff sim`).

**Kickback bench read settling as kickback.** With the larger hold the second strobe of
cmp_kickback came 4.4 time constants after the 20 mV step at ss_1v62_0C, and 0.24 mV of
settling counted as kickback (0.75 mV against 0.47 mV at the first strobe). The step is now at
5 us, 15 us ahead of the strobe, which is within the 16 us that the logic allows. rep is then
within 15 uV of the held level before the strobe, and the worst excursion falls 1 to 2 ns
after the strobe edge at both corners (scratch runs of the ss_1v62_0C and ff_1v98_70C decks).

**Crossing runs lacked the reset cell.** The analog top instantiates por, but runs/crossings.toml
did not list it, so loop_pm_t0 stopped at every corner with an unknown subcircuit. The cell is
listed now.

**Model comparator bench on the old hold.** The comparator deck of the model bench still
held rep with the four plates. It now uses rep_hold, as the comparator benches do. The model
bench at tt_1v80_27C (`signoff sim signoff/niatrim.toml model --corner tt_1v80_27C`) gives a
model_agreement of 0.015%, TC code 3 and trim code 29 from both the model and the transistors,
and an obs_ron_ohm of 42.9 kOhm with the isolation resistor.

**DAC INL read the major carry before it settled.** dac_inl stepped the code every 1 us in one
transient and averaged each code over 0.55 to 0.95 us of its slot. At code 32, where every
unit switches, the average was 0.024 uA (0.015 LSB) below the settled current at ff_1v98_70C,
and a longer time step moved it to +0.023 or -0.032 LSB. The bench now solves each of the 64
codes at its operating point, which gives the settled currents and runs in a quarter of the
time. The ten samples at tt_1v80_27C agree with the transient bench within 0.0001 LSB
(`signoff sim` of both), and the nominal INL at ff_1v98_70C is below 0.0001 LSB.

**Start-up bench steps held at 20 ns.** The 300 us start-up transient ran with a 20 ns step
limit, so each run took about a minute. The limit is 200 ns now, which moves settle_us by
0.1 to 0.3 us at tt_1v80_27C (`signoff sim`) and takes a quarter of the time.

**KLU returned wrong operating points.** With `klu` in the simulator options the whole-top
operating points and the trim search ran about a quarter faster at tt_1v80_27C with the same
figures, but the model bench's loop deck read a string current of -0.03 to 2.27 uA at 27 C
over the TC codes, where the default solver reads 1.12 to 1.24 uA (`signoff sim
signoff/niatrim.toml model` and a rerun of the same deck without `klu`). The configurations
keep the default solver.

## Logic on kit gates

**Output ports not renamed in the synthesis script.** The first tools/gates.tcl called
`renames`, which exists only after `yosys -import`, and then `rename t t_unbuffered` stopped
with "Object `t' not found" because no module was selected. The script now enters the module
with `cd` before it renames each output, strips its port flag and lets `insbuf` place the buf_2
on the new port.

**Ports out of order.** Yosys wrote dac8_decoder's ports as b, load, por_n, rst_n, code, u, so
the subcircuit's pins followed neither the RTL nor the DAC's drivers. tools/gates_to_spice.py
takes the order from `--ports` and refuses a list that does not hold every port of the module
exactly once.

**Decoder check without the clear.** With the por_n pulse taken out of a copy of
benches/dac8_decoder_check.sp, the check read 38 errors (19 outputs at the two checks in and
after the pulse) where the bench reads 0, so the count sees a clear that does not happen. The
check runs with a 2 ns step limit, 45 s at tt_1v80_27C (`signoff sim signoff/niatrim8.toml
dac8_decoder_check`), where 1 ns took 68 s with the same count.

**Idle power-up cleared during the stall.** In power_up_idle the flops are cleared while the
supply stands at 0.2 V, not on the final ramp: searched read -0.035 V at the end of the stall at
tt_1v80_27C, because por_n is low there and the kit flops clear by level. With the logic's
por_n pin tied to vdd in a copy of the bench, searched read 0.32 V at the end of the stall,
slightly above the 0.2 V supply and falling slowly, rose with the supply on the ramp (0.84 V at
70 us with the supply at 0.84 V), and t read 0 after the ramp (trim_in_match = 0, `signoff sim`
at tt_1v80_27C, and a rerun of its deck for the stall levels). The kit flops therefore keep
their state at 0.2 V, and the row fails when the reset does not reach them.

**Idle power-up step limit.** The first power_up_idle runs used a 20 ns step limit and took
300 to 330 CPU seconds a corner. At 50 ns, as in power_up, a run takes 200 to 206 s at the
three corners with the same codes and release times within 2 ns (`signoff sim` of both).

## 8-bit whole circuit

**Code load clock at 1 MHz.** The first startup8 deck clocked load at 1 MHz from 10 us, as the
tester clocks clk. Every edge reaches the 19 kit flops at transistor level, and one edge cost
about 4 CPU seconds, so the 320 us start-up ran for over 21 minutes at tt_1v80_27C and was
stopped. At 100 kHz it took 235 s with iout settled in 25.1 us. The benches now load the code
once, 30 us after the supply ramp, past the reset's release, and startup8 took 140 s with
40.0 us, set by the load (`signoff sim signoff/niatrim8.toml startup8` at tt_1v80_27C).

**Start-up against a DC solution.** startup8 was to take its expectation from an operating
point, as startup does, with `.nodeset` on the 19 register outputs at vdd. The operating point
took 3.4 minutes, its gmin stepping failed into source stepping, and it came out at code 0
(0.0005 uA on iout) with the nodesets ignored. The expectation is now the record's last 20 us,
and the post script's live window (vref 0.05 to 0.35 V, iout 70 to 140 uA) rejects a dead
reference.

**Search time.** The first 8-bit search took 632 CPU seconds at tt_1v80_27C with a 200 ns
step limit, against about 120 s for the 6-bit search. A time point costs about 56 ms against
8 ms, because the circuit holds about three times the devices, and the tester clock's 2 ns
edges set 1 200 breakpoints that make most of the 11 281 points. A copy with reltol=1e-3 had
not finished after 7 minutes and was stopped. A tanh-shaped clock of about 8 ns edges, with
the same edge times, took 397 s with 4 042 points and gave the same code (31) and full scale
(100.11 uA) (`signoff sim` of both at tt_1v80_27C on the schematic of dac8 at that time). The
8-bit search board uses it.

## 8-bit code steps

**Glitch over the budget at the major carry.** `signoff sim signoff/niatrim8.toml dac8_glitch`
gives 14.5, 13.2 and 16.9 fC from 127 to 128 at tt_1v80_27C, ss_1v62_0C and ff_1v98_70C, and
10.5, 6.5 and 13.5 fC back, against 5 fC. Settling is met, with 34 to 39 ns from 0 to 255 and
12 to 16 ns from 127 to 128. Scratch copies of the deck, of dac8 and of the decoder at
tt_1v80_27C split the impulse into the terms below.

| Scratch trial at tt_1v80_27C | 127 to 128 (fC) | 128 to 127 (fC) |
|---|---|---|
| dac8 and the decoder as built | 14.54 | 10.46 |
| decoder replaced by sources that switch all 19 outputs at one instant | 10.80 | 10.76 |
| shared output and dump cascodes, one-instant sources | 1.78 | 1.18 |
| shared cascodes, decoder as built | 8.93 | 1.54 |
| shared cascodes, dummy driver inputs on b3 to b0 | 6.87 | 7.27 |
| shared cascodes, decoder flops on dfrtp_4 | 3.92 | 2.13 |
| shared cascodes, dummy driver inputs, flops on dfrtp_4 | 1.94 | 1.38 |

The last trial gives 0.80 and 0.33 fC at ss_1v62_0C and 3.80 fC both ways at ff_1v98_70C.

**Top-cascode sources swing with the side.** The matched cascodes above the pair hold the pair
node within 10 mV between sides, but their own sources move instead. The iout side of a
segment unit sits at 0.37 V while it conducts and at 0.60 to 0.70 V while it does not. A unit
that turns on first discharges that node with its own 0.39 uA, so iout runs short for several
nanoseconds, and a unit that turns off recharges it from iout. With one-instant edges this is
about 9 of the 10.8 fC, a dip of 7.4 to 8.0 fC below the band that lasts to about 14 ns after
the edge, and 2.7 to 3.4 fC above it in the first nanosecond. In the trial every switch drain goes to one of two
shared nets, under one output and one dump cascode (16 nfet_01v8 of 16/0.5 each on odac),
with the bias diode's units left as they are. The shared nets move under 15 mV, and the carry
settles in 2 to 4 ns at tt_1v80_27C. A real change also has to give the bias diode the same stack and check
dac8_inl.

**Flop skew from unequal driver loads.** The 16-unit driver's input inverter and pass gate
(6.72/13.44 each) load their dfrtp_1 sixteen times more than the one-unit driver loads b0's.
From 127 to 128 at tt_1v80_27C, u7 rises 871 ps after the load edge, while b3 and b0 fall after
418 and 300 ps, and the switch gates follow at 959, 527 and 366 ps. The binary units are off
for 0.43 to 0.59 ns before the segment is on, about 3.7 fC. Dummy driver inputs on b3 to b0
equalise the loads, but under that load dfrtp_1's output rises 0.32 ns later than it falls, so
the skew then appears in both directions. With dfrtp_4 flops as well, every switch gate turns
within 35 ps of the others.

**Bench time step.** dac8_glitch limits the step to 10 ns, and the truncation error control
takes steps of 2 to 40 ps while the switches turn. At tt_1v80_27C a 5 ns limit moves the two impulses by
0.03% and 0.3% and settle_us by 5%, and trtol=1 in place of 7, about half the step at the
edges, moves them by 0.5%, 0.2% and 4% (scratch copies of the deck). One run takes about
125 CPU seconds at tt_1v80_27C (`signoff sim`).

**A drifting step passed the settle check.** The first measurement held each code's last
0.5 us within 0.5 LSB of its own mean, so a step still drifting 0.7 LSB over that hold gave a
settling time. The span of the hold is now held to 0.5 LSB, and tests/test_glitch.py keeps the
drifting case.

## 8-bit DAC

**Unit source below Vdsat at ff.** With 0.69/16 for the lower bias resistor, the unit source
of dac8 sat 16 mV below its Vdsat at ff_1v98_70C with iout at 0.6 V, because a 2/12.5 unit at
0.39 uA runs a Vdsat of 0.155 to 0.16 V and the corner's low resistors shrink the drop. The
resistors are now 0.69/32 below vcas and 0.69/24 above it, found on a scratch stack of one
output unit and the 36-unit diode at the three corners.

**Every point of the 8-bit INL sweep falls back to gmin stepping.** dac8_inl solves its 256
codes in one DC sweep, as dac_inl does, but each code fails plain Newton iteration and is
solved by dynamic gmin stepping, so one run takes about 9 minutes at tt_1v80_27C. Scratch
decks at that corner showed that the same sweep converges by Newton at every code with an
ideal current into odac, or without the simulator's HSPICE compatibility mode. With
pmirror8, pmirror or any resistor from odac to a rail (1 GOhm tried) it does not, with or
without the upper cascodes. A larger itl2, rshunt, abstol, vntol, pivrel, bypass or
gminfactor did not help, and itl2=5 made dac8_carry ten times slower, because gmin stepping
then takes smaller steps. Source stepping alone moved the current at code 1 by 0.15%, so
the bench keeps gmin stepping, whose currents repeat to 1e-9. KLU solved the same points
27% faster with equal currents and is not used, as in the other configurations. The cause is
open.

**Shared cascodes and equal flop loads, as built.** dac8 now shares one output line and one
dump line between its 255 units, each under 16 cascodes of 16/0.5 on odac, and the diode's 36
units sit under two of 18/0.5, the same current density. Each binary bit carries a load dummy
(a driver of 8, 12, 14 or 15 units whose outputs drive nothing), so all 19 register outputs
see a 16-unit driver's input, and the decoder's flops are dfrtp_4. dac8_glitch then reads 1.86,
0.58 and 3.58 fC at tt_1v80_27C, ss_1v62_0C and ff_1v98_70C, and dac8_settle 36.5, 34.4 and
40.9 ns (`signoff sim` at each corner). The unit loses its two upper devices, so the 8-bit
circuit holds about 550 fewer devices.

**A DC sweep solves each code from nothing.** The sign-off runs ngspice in its HSPICE
compatibility mode. There, in a copy of the dac8_inl deck with 16 codes, every point went to
gmin stepping even when the swept source drove nothing but a 1 kOhm resistor, and with the two
bias resistors replaced by plain resistors. The same deck without the compatibility mode solved
256 codes in 48 s with one gmin stepping and equal currents, against 7.3 minutes with it. The
dynamic gmin factor, source stepping and KLU did not shorten the sweep (KLU ran past 14
minutes and was stopped). A transient that stepped the code every 200 ns through tanh-edged pins
took 5.7 minutes (9 828 points). With KLU and a 40 ns step limit it took 3.8 minutes (7 494
points), but a code still drifted by up to 0.32 uA within its slot and the full scale read
0.18% above the DC sweep, so it was dropped. dac8_inl keeps the DC sweep at about 7 CPU-minutes a run. Its typical corner runs
in CI, and the slow and fast corners in runs/dac8_corners.toml (`make dac8-corners`).
