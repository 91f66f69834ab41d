# Design notes

Failures met while bringing up the first cut, each with its cause and fix. Every figure is from the
schematic at tt, from hand runs with ngspice and the kit's combined library: an operating-point deck
of the bias and both stages for the currents and voltages, and copies of benches/step.spice,
loop_dm.spice and loop_cm.spice for the settling, margin and latch-up figures.

## vcmi replica sat at 0.14 V

The replica tail was meant to sit at the edge of saturation, with its sink drawing 20% more than the
tail gives. A tail that is asked for more than it can give goes into deep triode, so the replica
source sank and vcmi came out near 0.14 V at tt. The sink is now sized for 8 uA of the 10 uA the
replica tail gives, so the tail settles in shallow triode near 0.13 V, and the poly resistor sets
the rest of the drop.

## Output common mode drifted to 1.2 V in the step

With only vcmfb1, vcmfb2 and the outputs given in the .ic, the operating point put o1 at 0.17 V,
and loop 1's sense capacitors started hold with -0.62 V across them instead of the refresh
difference vo1ref - vbn1ref (a few tens of mV). The refresh removes a third of that error per
period, so the step deck never reached its operating point. The step deck now also sets o1 at its
refresh level. The deeper cause was a current mismatch between the first stage and its replicas
(next note).

## CMFB refresh levels did not match the stages

The sinks at vbn carried 30 uA more than the pair and loads supply, and the output driver at vo1ref
drew 193 uA while the current source at vbp2ref gave 86 uA. The driver replica and the source
replica are narrow two-finger devices with V_DS = V_GS, so their narrow-width shift and drain
voltage differ from the stage they copy. Both replicas are now sized for the current that matches
the stage at a 0.9 V drain (tags drv@13.4u and psrc@5.15u), and the sink split is chosen so that
the common-mode share carries a quarter of the sink current at vcmfb1 = vbn1ref.

## Loop 1 was too slow and then latched

The common-mode share of the sinks was a quarter of an L = 4 um sink, with 0.4 pF of gate on
vcmfb1 beside 2 x 50 fF of sense capacitance, so the sense divider was about 0.1. Worse, in hold the
output common mode reaches the pair's gates through the sampling capacitors, a rising gate common
mode takes current from the tail (whose output conductance is high near the edge of saturation),
o1 falls and the output rises again. This positive path was as strong as loop 1, and the hold
latched with o1 near 0.2 V. The share is now a short (L = 1 um) device carrying a quarter of the
sink current, and vcmi is lowered from 0.46 V to 0.39 V so that the tail sits 0.13 V above its
saturation voltage, where its output conductance is a third of what it was. loop_cm reports loop 1's
return ratio starting near -180 degrees, as expected for a loop around that positive path.

## Settling of 44 ns against 40 ns

The first sizing took the settling coefficient n at exactly 75 degrees. At 0.05% that is 4.2, a
narrow dip between 4.9 at 74 degrees and 5.3 at 77 degrees, so GBW came out 13% under what the
corners need. The cascode branches also carried only 45 uA against 97 uA in each pair device, so
the rising o1 slewed at 45 uA / 3 pF and the held output spent 28 ns slewing. `make size` now takes
the worst n from 69 to 77 degrees (5.52), and the cascode branches carry the pair current, so the
fold slews alike in both directions. The loads went to L = 4 um to keep their offset share.

## A second operating point in the hold configuration

The small-signal benches pin the sampling capacitors to their end-of-transient voltage, which
closes the positive common-mode path above at DC as well. .op then found a latched solution with
the tail cut off and the outputs at 1.68 V. The benches give .nodeset at the nominal levels, and
the operating point lands on the clocked one.

# Closing the corners

Failures met while closing the corners on the schematic, each with its cause and fix. Figures are
from `signoff sim` runs of the benches named, on the schematic, unless a note says otherwise.

## Pinned operating points landed on the latched hold

The small-signal benches pinned each state-holding capacitor through 1 GOhm. In static hold the
common-mode path from the outputs through the sampling capacitors to the pair has a return ratio
near -100 at 1 kHz with both common-mode loops held (loop_cm, tt), so a static hold has a second,
latched solution, and .op found it at ss_hot and ff_hot (737 and 714 mV from the clocked state).
The four benches now share `benches/hold_fixture.spice`. Its pins are 1 TOhm and 1 pH while the
clocks run and 1 mOhm and 1 GH for the analyses, its nodesets are the node voltages at the end of
the clocked hold, set by `alterparam` and `reset`, and it prints no figure when .op is more than
5 mV from the end of the hold or the hold-to-hold drift exceeds 1 mV.

## Pins that stall or fight the transient

A 1 GH inductor in the running transient stopped it with "timestep too small", and a 1 TOhm pin
beside it left its inner node undefined. The pins are therefore switched by parameters. A later
transient of a bench (the common-mode kick) uses 1 MOhm and 1 kH: the flux of 1 GH stalls the
step, and with 1 mOhm the rounding of the start levels in the .ic lines drove 100 uA through the
pins.

## Common-mode loops started far from their steady state

The benches started from the tt levels of o1, vcmfb1, vcmfb2 and the outputs, so at ss_cold the
sense capacitors held a 0.2 V error that the refresh removed by a factor of about 0.7 a period.
The summing plates also started far from vcmi, and the charge that they dumped on vcmi at the
first track took about 2 uA of the vcmi replica to remove. The benches now start with a first .op
that gives the refresh levels and vcmi at the corner, and the clocks start in hold, so each
refresh capacitor starts across its sense capacitor. The drift between the last warm-up holds is
then below 0.05 mV at every corner.

## Refresh levels did not track the stages

The output common mode ended 39 mV high at ss_cold because loop 1's level vbn1ref came from an
L = 4 diode while the share it sets is L = 1, and because the share current needed is the small
difference of the load, pair and sink currents, which moved from 36 to 56 uA over the corners.
vbn1ref is now the gate of a quarter-size replica of a first-stage half (whole fingers of tail,
pair, load, sink and share, with cascodes placing every drain as in the stage), and vbp2ref is the
V_SG of a source finger that carries the current of a driver finger at vo1ref. Loop 1 then sits
within 1.3 mV of vo1ref and the output common mode within -6.0 to +1.9 mV of VDD/2 over the
corners (steady-state deck, 2 us).

Two traps of the kit's models set the replica geometry:
- The corner threshold shift is scaled by the total width of an instance, so a one-finger
  replica of a 12-finger device gets a different shift (about 5 mV at ss for a 0.71 um share
  finger). Replicas are a quarter of a side, or repeated unit instances.
- ngspice picks a model bin by the total width and evaluates it at the finger width. A W = 6.9,
  nf = 3 replica fell into the 5 to 7 um bin at 2.3 um and failed with Pclm < 0 at ss. The stage
  devices that have replicas use fingers just above 7 um, the common-mode shares are four separate
  2.13 um devices, and each replica is one such finger or unit.

## The common-mode shares doubled the offset budget

The shares (L = 1, W = 8.5 um, a quarter of the sink current) add about 0.54 mV at the input,
which the sizing estimate leaves out, and 30 seeds gave 1.60 mV at the output. They now carry an
eighth of the sink current at L = 2 with the same area, which halves their part. The output-referred
sigma is then 1.43 to 1.52 mV over the 30 seeds depending on the draw, because the pair alone gives
1.31 mV (0.87 mV at the input over beta = 0.665). Reaching 1.35 mV would need the sinks, loads and
shares to add almost nothing, or more pair area, which lowers beta by more than it gains.

## Phase margin of the differential loop

With Rc = 1/gm2 the margin was 63.8 deg at tt, before the drawn core's wiring on o1. Rc is now
(1 + C2/Cc)/gm2, whose zero lands on the second pole; the margin is 70.5 to 81.7 deg over the
corners. A resistor 2.4 times larger gave 91 deg but a slow doublet and 31.6 ns of settling.

## Latched holds after start-up at ss_cold

After the supply ramp at ss_cold the circuit settled into a cycle in which every hold latched:
the outputs started the hold near 1.3 V, the sampling capacitors carried that common mode to the
pair, the tail was cut off, and the shares (an eighth of the sink) could not make up the missing
pair current, so o1 fell to 0.14 V. In track o1 recovered only to 0.5 V because loop 1's sense
capacitors held the wrong charge. o1p and o1n are now reset to vo1ref in track instead of to each
other, so every hold starts with the drivers at their bias, and the startup bench settles in 1.7
to 1.9 us at every corner. The vbp and vbn branches are three and two copies of the reference
geometry, so their 20 pF and 6 pF of gates charge faster without moving the bias levels (one
3x wider diode moved them and ran the first stage 20% above its currents).

## A full-scale hold leaked into the next one

At ss_cold the -1.0 V hold, which follows the +1.0 V hold, started with 0.25 V of the previous
output difference, settled in 37.5 ns and dipped the common mode by 72 mV. In track the output
stage, driven by o1, fought a reset switch of 4.5 kOhm near mid-supply, and the Miller capacitors
multiplied o1's capacitance, so 49 ns was too short. The output reset now has the flip switch's
size (1.2 kOhm at ss_cold) and the o1 reset switches are 8 um wide; 6.5 mV is left at the end of
track and the hold settles in 29.3 ns.

## The hold .op fell back to gmin stepping

At the ff_cold_1v98 crossing (runs/crossings.md) Newton from the nodesets did not converge, and
the gmin stepping that ngspice falls back to ignores nodesets and found the latched hold, 703 mV
from the clocked state. ngspice also starts every .op afresh, so an .op solved with a guide cannot
be continued without it. The fixture now keeps a guide on o1p and o1n for the analyses (1 kOhm and
1 GH to their clocked levels, open above a few hertz), prints its current (135 nA at that
crossing) and refuses the operating point above 1 uA. The extracted core's noise bench had landed
on the latched hold at tt for the same reason, before the guides and the nodesets on the load
nodes, the Miller midpoints and the sampling plates.

## The kick read a relaxation as a slow decay

From the guided .op the static hold relaxes by about 0.5 mV over the first microsecond, which the
kick measurement first read as a 433 ns decay. The kick is now the difference between two static
holds, with and without it.

# Meeting the noise row

The noise row was missed with 224.5 uV at tt on the schematic and 221.4 uV on the extracted core.
The design point below gives 195.9 uV on the schematic and 193.7 uV on the extracted core
(`signoff sim signoff/portage_hold.toml noise --corner tt`, with and without `--schematic`).
The kit's .noise reads an lvt switch's kT/C about 19% low in power, so the bench also prints the
total with the sampled charge from equipartition, which gave 199.5 uV at that point. The flip
switches were then doubled again, for 189.7 uV and 195.5 uV (see "Sampled charge from
equipartition" and "Flip switches doubled again" below).
Figures by device come from a copy of benches/noise_parts.spice that prints each device's part,
run by `signoff sim` at tt on the schematic. Every attempt is recorded in runs/noise_attempts.md.

## Where the hold noise came from

The kit's nfet_01v8 has a drain thermal noise of about 2.2 gm (4kT units) over L = 0.5 to 4 um
and gm/ID of 7 to 16 (1.4 gm only in weak inversion), against about 0.9 gm for pfet_01v8, so the
NMOS fold sinks and drivers gave more than their gm suggests. The nulling resistors, which no
earlier breakdown listed, gave as much as the current sources.

| Source, both sides (uV rms) | Before | Design point |
|---|---|---|
| Input pair | 61.6 | 60.7 |
| Fold sinks | 91.7 | 50.6 |
| Common-mode shares | 39.9 | 40.4 |
| Degeneration resistors | | 33.5 |
| Loads | 46.5 | 46.1 |
| Drivers | 112.4 | 95.5 |
| Current sources | 58.4 | 48.9 |
| Nulling resistors | 78.7 | 66.9 |
| Flip switches | 38.2 | 27.0 |
| Sampled charge | 100.3 | 100.2 |

## Fold sinks degenerated

Each main sink has 714 Ohm of res_high_po in its source (0.12 V at 168 uA), so its current noise
falls to about 4kT gm (2.2 + x) / (1 + x)^2 with x = gm R = 0.87, and the resistor adds 4kT / R
times its share. The sink and its resistor together fell from 64.8 to 42.9 uV a side, 0.44 of
the power against the 0.40 that the formula gives. The vbn
diodes carry the same 0.12 V in XRbn1 and the replica sink in XRrdeg, so the sink current and
vbn1ref track at every corner. The resistor's head mismatch (6.3% over the square root of W) sets
W = 8 um, which keeps its part of the offset near 0.1 mV at the input, while the sink's own part
halves.

Three failures were met on the way:
- A degenerated XMbn5 and XMcmn ran deeper into triode at ss_cold (V_DS of 67 and 83 mV), so
  vbpc and vcmi rose and the load and tail margins fell to 45 and 81 mV. Both now take their gate
  from the undegenerated reference diode, as XMbn2a to XMbn2c do, and sit where they were.
- With 0.12 V taken from under them, the sinks kept 60 mV of V_DS - V_dsat at ss_cold. XRbnc
  lifts the vbnc stack and the fold nodes by 40 mV, which leaves the NMOS cascodes 75 mV at ff_hot
  and 81 mV at ss_hot, the least that the corners allow.
- The shares on the same resistor lost half their gain, and the kick into o1 decayed in 1.89
  times 1 / (2 pi f_c) at ff_hot against at most 2. The shares are back on vss. Their noise
  (40 uV for both sides) stays, and the resistor grew from 615 to 714 Ohm to keep 0.12 V without
  the share current.

## Output node

The output-stage noise goes as kT (gamma_n + gamma_p gm_p / gm2 + k Rc gm2) / C_L, and none of its
terms can fall without C_L: the drivers' gamma is the kit's, the sources have no headroom at the top
of full scale, and a shorter nulling resistor raised the driver part by as much as it saved
(attempts 1c and 7). We added 0.5 pF of MIM on each output and doubled the flip switches, whose
channel and resistance load the output in hold. The phi2g and phi2gb buffers doubled with them.
The output stage fell from 149.2 to 126.5 uV, at a cost of 4 deg of margin at ff_hot and 8 ns of
settling at ss_hot, which spends most of what the sink degeneration gave (27.6 ns at ss_hot on
the schematic with the sinks degenerated alone).

## Results of the design point

Extracted core for the rows of signoff/portage_hold.toml and schematic for the margins, from
`signoff sim CONFIG BENCH --corner CORNER`.

The earlier figures are the README's (clean-clone run of commit 8c85eea), except noise and power,
which are `signoff sim` runs at commit 9a5f3be (noise 224.5 uV on the schematic).

| Figure | Limit | Earlier (tt, ss_cold, ss_hot, ff_hot) | Design point (tt, ss_cold, ss_hot, ff_hot) | Netlist |
|---|---|---|---|---|
| Noise (uV) | at most 200 | 221.4 | 193.7 (195.9 schematic) | extracted core |
| Power (mW) | at most 1.8 | 1.69 | 1.70 | extracted core |
| Settling, worst polarity (ns) | at most 40 | 27.6, 31.4, 32.4, 26.8 | 30.5, 34.2, 37.4, 33.5 | extracted core |
| Output common mode (mV) | at most 30 | 2.8, 11.3, 1.4, 3.3 | 1.5, 12.9, 4.2, 1.6 | extracted core |
| Hold error (%) | at most 0.5 | 0.004, 0.004, 0.016, 0.004 | 0.012, 0.015, 0.015, 0.008 | extracted core |
| Phase margin, differential (deg) | at least 60 | 76.3, 82.1, 78.0, 69.5 | 71.3, 79.4, 73.9, 64.5 | extracted core |
| Phase margin, loops 1 and 2 (deg) | at least 60 | 85.6, 80.5, 86.1, 82.2 (loop 1) | 86.5, 83.3, 87.3, 82.0 (loop 1) | extracted core |
| Kick decay against the crossover | at most 2 | 1.24, 1.25, 1.24, 1.31 | 1.22, 1.25, 1.18, 1.32 | extracted core |
| Kick ringing (%) | at most 8.8 | 0.01, 0.06, 0.004, 0.01 | 0.008, 0.004, 0.004, 0.009 | extracted core |
| DC gain (dB) | at least 68 | 107.8, 109.8, 101.5, 102.4 | 107.1, 109.9, 99.3, 100.1 | extracted core |
| Offset sigma, 30 seeds (mV) | at most 1.5 | 1.37 | 1.37 | extracted core |
| Start-up (us) | at most 3 | 1.80, 1.90, 1.90, 1.80 | 1.80, 1.70, 1.80, 1.60 | extracted core |
| Tail margin (mV) | at least 50 | 134, 109, 131, 116 | 140, 118, 141, 112 | schematic |
| First-stage saturation margin (mV) | at least 50 | 116, 68, 103, 114 | 118, 71, 81, 75 | schematic |

The smallest first-stage margins are now the load at ss_cold (71 mV) and the NMOS cascodes at
ss_hot and ff_hot (81 and 75 mV). The drawn blocks end SIGNOFF PASS (`signoff run
signoff/th_fc_stage.toml`, gm1 1.25 mS worst, and `signoff run signoff/th_out_stage.toml`, Miller
capacitance 3.55 pF worst). The stretch row of 30 ns settling is now missed at every corner, and
the settling row keeps 2.6 ns at ss_hot.

## Sampled charge from equipartition

The locked row takes the sampled part from .noise, which reads low through the lvt summing
switches. benches/noise.spice therefore also prints the total with the sampled part taken as
2kT(Cs + Cp)/Cs^2 (vn_phys_uv), and the own row noise_equipartition holds it to 200 uV at tt. Cp is
read at the track operating point by a differential test current into the summing nodes at
10 MHz, where vcmi and the equalizing switch are virtual grounds, less Cs, which is the kit's
value of the four MIM units. The reading at 1 MHz is within 0.02% of it.

| Figure at tt, extracted core | Value |
|---|---|
| Cs a side | 999.8 fF |
| Cp a side (cp_ff) | 504.7 fF (480.0 fF on the schematic) |
| Sampled part from .noise (vn_sampled_uv) | 101.1 uV |
| Sampled part from 2kT(Cs + Cp)/Cs^2 (vn_sampled_phys_uv) | 111.7 uV |

Most of Cp is the pair's gate (cgg of 433 fF at the track point on the schematic). We checked it
once against the hold loop. In hold, v(sump, sumn) over v(topp, topn) is 0.665 from 1 to 10 MHz,
the same as Cs/(Cs + Cp) in track. The model's beta of 0.620 is a ratio of the gains of two
benches at 1 kHz, where the dominant pole moves it, so it does not measure Cp.

To show that the row can fail, a scratch copy of th_sampler.spice with 400 fF of wire on each
summing node (390 fF more) was run. It gave Cp = 894.7 fF and vn_phys_uv = 212.5 uV, and
noise_equipartition missed. vn_uv read 196.1 uV and met its row, because the .noise readout leaves
the wire's charge out.

## Flip switches doubled again

The flip switches went to 32 um (nfet) and 96 um (pfet), with the phi2g and phi2gb buffers doubled
to keep their edges. The flip part itself stayed at 27.0 uV. The output-stage part fell from 126.5
to 120.4 uV on the schematic, because the wider switches put more channel and junction capacitance
on the outputs in hold. The cost is 1.5 deg of margin at ff_hot (63.2 to 61.7 deg), while
settling at ss_hot stayed at 37.3 ns and power reads 1.724 mW at tt. The output common-mode
error at tt fell to 0.7 mV, which signoff took for a figure printed in the wrong unit, so the step
bench now lists out_cm_error_mv in as_printed.

| Figure, extracted core | Limit | Before | Flip switches doubled |
|---|---|---|---|
| vn_uv at tt (uV) | at most 200 | 193.8 | 189.7 |
| vn_phys_uv at tt (uV) | at most 200 | 199.5 | 195.5 |
| vn_hold_uv at tt (uV) | | 165.3 | 160.5 |
| Phase margin, differential, ff_hot (deg) | at least 60 | 63.2 | 61.7 |
| Settling at ss_hot (ns) | at most 40 | 37.4 | 37.3 |

The other figures of the doubled switches are in runs/noise_attempts.md (attempt 14).

## Where 190 uV stands

vn_uv is now under 190 uV, and vn_phys_uv is 5.5 uV above it. With the sampled part at 111.7 uV,
vn_phys_uv reaches 190 uV only with the hold part at 153.7 uV, 4% below the present 160.5 uV in
amplitude. We found no step within the sampler, the CMFB and the output stage that gives it and
keeps the rows:
- More output capacitance lowers the output-stage part, but settling at ss_hot and the margin at
  ff_hot are nearly spent.
- The drivers' drain noise in the kit is 1.9 to 2.0 gm (4kT units) from gm/ID 6.5 to 15.7, and
  falls to 1.7 gm only at gm/ID 18.9 (a lone nfet_01v8, L 0.5 um, W 20 um, V_DS 0.9 V, .noise at
  tt), where the drivers would be about five times wider. The size.py constants were therefore
  left as they are.
- Larger sampling capacitors lower both the sampled part and the first stage's share (attempt 15,
  1.2 pF a side, 186.9 uV), but they leave 0.2 deg of margin at ff_hot, and the converter samples
  on 1 pF.
- Cp is the pair's gate, and the first-stage noise is the pair, sinks, loads and shares, both in
  th_fc_stage.spice.

## Start-up excursion of the summing plates deepened

After the design point, a copy of the start-up bench that saves the summing plates
(runs/startup_sum.spice, schematic) shows them at -0.62 V at tt near 0.56 us and below -0.1 V
for 142 ns in all, against -0.17 V and 7 ns at commit 9a5f3be. The dips fall in the holds of 0.5
to 0.6 us, while vbn is still rising (it settles at 0.8 us) and the outputs sit near ground, so the
flip carries the low outputs onto the summing plates. After 2.2 us no dip goes below ground. It
has not been mended, and it stands in signoff/pending.

# Model

The model (portage_hold/model.py) is fitted at each corner by the `model` bench
(portage_hold/model_bench.py), which runs the step, loop_dm, model_hold, switch and offset decks
on the same netlists as the other benches. Its settling is a first-stage integrator at w_t whose
rate is held within the slew rate, followed by the second pole p2, with w_t and p2 fitted to the
crossover and phase margin that loop_dm measures. The records of `make model` in runs/model/
(commits c95c591 and 7423ef6, whose circuits and benches are the same, extracted core) give:

| Corner | Model ts (ns) | Transistor ts (ns) | Error (%) | Model SFDR (dB) | Model noise (uV) |
|---|---|---|---|---|---|
| tt | 29.13 | 30.52 | 4.6 | 106.5 | 201.9 |
| ss_cold | 30.26 | 34.24 | 11.6 | 104.8 | 178.1 |
| ss_hot | 28.63 | 37.45 | 23.5 | 101.8 | 216.9 |
| ff_hot | 29.29 | 33.48 | 12.5 | 104.4 | 241.4 |

These are the figures of the first model, with the two-pole loop. The specification compares the
two at tt only, where that model was within 4.6%. At the other corners the transistors ring more
after slewing than a two-pole loop with the small-signal margin does, which the model now takes
in (see "Model at every corner" below, where the error is 0.2 to 5.6% at every corner). At ff_hot the transistor step overshoots by 4% and dips to 0.9984 V, outside the band,
where the model overshoots by 1.5% and dips to 0.9990 V. The slow corners have the widest gap
because slewing takes the largest share of the step there.

The model's noise differs from the noise bench (193.7 uV at tt on the extracted core) in the
sampled part. The model takes 2kT/(beta Cs) with beta = 0.620 from the loop, which gives 115.6 uV,
while the bench integrates the sampled charge through the kit's .noise and prints 100.9 uV. The
kit's .noise reads an lvt switch's kT/C about 19% low in power, which puts the bench's sampled part
near 112 uV. The hold parts agree (165.6 uV in the model, 165.3 uV from the bench). The noise row
is judged on the bench's .noise estimate as the specification defines it, and it is met there,
but with the model's sampled part the total is 201.9 uV, so the margin is within the spread of the
two estimates.

## The gain curve landed on the latched hold

The first gain-curve deck moved only the sampling-capacitor pins. The pins across the CMFB sense
capacitors then held o1 and the outputs where they were, so the output did not move at all. With
the p-side sense pins opened and the n-side ones set to the charge each pair shares at the level,
the output moved, but the .op with the o1 guides opened fell onto the latched hold at 0.9 V
(o1 at 0.1 V, both outputs near VDD). A common-mode guide on o1 of 10 kOhm a side was not strong
enough either. The static hold is a saddle of the common-mode path through the sampling
capacitors, so any fallback from Newton finds the latch. Each level now takes two .op runs with
the 1 kOhm o1 guides, the second with the guides at the o1 that the first gave. The guides then
carry at most 301 nA at tt, and the bench refuses a point above 1 uA or with the common mode
moved by more than 5 mV.

## The largest slope is not the slew rate

The transistor step jumps by 0.15 V within the first 0.5 ns of hold (charge sharing as the flip
switches close) and slopes at 788 V/us there, while it slews at 58 V/us from 2 to 16 ns. The slew
rate is therefore read between 20% and 60% of the final value.

# Common-mode kick and return ratios

## A runaway kick read as a fast decay

The kick rows read the decay and the ringing after the peak of the kicked common mode. When the
excursion grows until the run ends, its peak is the last sample and nothing follows it, so the
deck printed a decay of 0 ns and -0 % of ringing, and both rows passed. The planted fault that
makes loop 1 positive printed exactly that, and was caught only because that loop had no
crossover.

The deck now writes each kicked run beside the run without the kick (kick_o1.raw, kick_y.raw) and
each loop's crossover, and `portage_hold/kick.py` measures them (post `benches/loop_cm_post.py`).
The window runs from the onset, where the excursion first reaches 10% of its peak, to the end of
the run. No kick figure is printed when:
- the peak comes after the first quarter of the window, which only a growing excursion does,
- the excursion exceeds 2% of the peak anywhere in the last tenth of the window, because the decay
  is read down to 2% and must end inside the run,
- the loop kicked has no crossover.

The o1 kick starts its slow tail near 20% of the peak, so a decay still gets a figure up to a time
constant of about 390 ns, 2.4 times the slowest one that meets the decay row (164 ns at the
1.94 MHz crossover of ss_hot). Slower decays and growth print nothing, and the rows fail as
unmeasured. The window stays at 1 us, since every corner's kick is below 0.01% of its peak by
its end. A refused kick removes the figures of both loops, because the healthy loop's figure
would otherwise stand alone and pass. A missing or unreadable file stops the post with an
error. A loop whose return ratio never falls through 0 dB now prints pm_deg = nan in place of a
failed measure that stopped the deck, so phase_margin_cm fails as unmeasured as well.

## Return ratio at 1 kHz

With both loops held the positive path through the sampling capacitors has a return ratio of
-80 to -243 at 1 kHz, and neither loop overcomes it alone. In a one-pole picture with loop gains
L1 and L2 and positive-path gain P at one common-mode node, loop 1's return ratio is
T1 = -L1 / (P - 1 - L2), which is why both return ratios start near -180 deg. The closed hold is
stable at low frequency only while |T1| > 1, and |T1| is the factor by which the loop gain can
fall before the hold latches. The same picture gives a kick decay of
sqrt((|T| + 1) / (|T| - 1)) times 1 / (2 pi f_c), which is 1.73 at 6 dB and reaches the decay
row's 2 at 4.4 dB. The row cm_return_ratio_1k therefore asks for at least 6 dB on each loop,
a gain margin of two against the latched hold.

The planted fault tests/faults/cmfb1_wire_load_in_pf.patch enters the vcmfb1 wire load as 2 pF.
At tt both loops keep a crossover (0.33 and 0.55 MHz, return ratios 4.0 and 4.1 dB) and the o1
kick is still 9.2% of its peak in the last 100 ns. At ff_hot both return ratios are -0.4 dB,
and the kicked o1 excursion grows from 0.48 mV 10 ns after the kick to 0.95 mV at 800 ns and
2.88 mV at 1.1 us, while the run without the kick drifts by 39 mV. Its peak is the last sample,
so the old reading would have given a decay of 0 ns, which passes.

## Figures

`signoff sim signoff/portage_hold.toml loop_cm --corner tt,ss_cold,ss_hot,ff_hot -j 2` at commit
03f6664, extracted OTA core (th_fc_stage, th_out_stage) with th_bias, th_sampler and th_cmfb
schematic. The bench takes about 41 s of CPU a corner, as before.

| Figure | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| Return ratio at 1 kHz, loop 1 (dB) | at least 6 | 17.45 | 16.00 | 18.24 | 13.65 |
| Return ratio at 1 kHz, loop 2 (dB) | at least 6 | 20.37 | 18.17 | 21.52 | 15.24 |
| Kick decay against the crossover, o1 | at most 2 | 1.219 | 1.253 | 1.183 | 1.326 |
| Kick decay against the crossover, outputs | at most 2 | 0.813 | 0.777 | 0.752 | 0.956 |
| Kick ringing, o1 (%) | at most 8.8 | 0.0077 | 0.0040 | 0.0041 | 0.0092 |
| Kick ringing, outputs (%) | at most 8.8 | 0 | 0 | 0 | 0 |
| Positive path at 1 kHz | | 82.1 | 79.7 | 120.0 | 243.4 |

The kick into the outputs falls to about 5% of its peak within 4 ns, as its charge spreads, so
its 20% point lies on that drop and its figure is mostly the drop. Its slow tail from 2% to 0.2%
of the peak decays in 98, 97, 100 and 109 ns, the same pole as the o1 kick's tail (101, 103, 103
and 115 ns). Against loop 2's crossover that tail is 1.84, 1.79, 1.79 and 2.05, so on the tail
the output kick would miss the decay row at ff_hot. The post prints the tail in its comment line,
and the row still judges the 20% to 2% reading.

## Looking for a slip that keeps a crossover and oscillates

The wire-load fault shows the kick rows catching a loop that has become too weak. We also looked
for the other kind, a slip that raises a common-mode crossover or adds lag, so that a loop still
crosses 0 dB with a negative margin and the kicked common mode grows. None was found. Each edit
below was applied to a scratch copy of commit 4f308f1 and run with
`signoff sim signoff/portage_hold.toml loop_cm --corner tt` (extracted OTA core, th_cmfb
schematic). Crossovers and margins are for loop 1 and loop 2, against 2.06 and 2.98 MHz and 86.5
and 110.2 deg unchanged.

- Shares four times wide (W 8.52 um a unit): the clocked hold does not settle (39.4 mV from hold
  to hold, o1's common mode between 0.25 and 0.58 V), so the deck refuses its operating point and
  prints no crossover.
- Loop 2 sense capacitors ten times the area (W = L = 21.88 um): 2.34 and 3.98 MHz, 87.7 and
  117.9 deg.
- Loop 1 sense capacitors ten times the area (W = L = 15.34 um): 3.06 and 4.16 MHz, 90.8 and
  111.0 deg.
- Loop 2 refresh switches on the opposite phases: 1.58 and 1.85 MHz, 83.8 and 100.1 deg.
- res_high_po (W 0.35 um) in series with the vcmfb2 line, the source gates behind it: L 100 um
  gives 79.8 and 93.9 deg. L 1000 um gives 1.39 and 1.44 MHz at 42.0 and 40.8 deg and a kick
  ringing of 3.2%, and 38.2 and 37.3 deg at ff_hot. L 3000 um gives 0.79 and 0.78 MHz at 15.7 and
  15.0 deg, and the o1 kick is still 6.2% of its peak in the last 100 ns. At L 10000 um the
  clocked hold drifts by 1.5 mV from hold to hold and the deck refuses its operating point.
- The same resistor (L 1000 um) in the vcmfb1 line: 1.27 and 1.35 MHz, 33.3 and 47.8 deg, and a
  kick decay of 2.59 (ringing 7.7%).
- Nulling resistors ten times long (L 20.7 um): 97.4 and 128.1 deg. The o1 kick undershoots by
  14% of its peak within 3 ns and then decays as before, so its 21.5% of ringing is the fast
  response to the kick pulse and not a loop that rings.
- Miller units of W = L = 6.07 um: the drawn output stage shorts voutp to voutn, so nothing was
  measured.

Both return ratios start at -180 deg, and added lag moves the phase at the crossover towards
-180 deg without passing it. With 3 MOhm in the vcmfb2 line both loops still keep 15 deg, and a
larger resistor stops the clocked hold from settling before any margin turns negative. In a one-pole picture the loop would need a pole of its own below the
positive path's unity frequency (392 kHz at tt) to cross 0 dB below -180 deg, and a single slip
of a size or a node did not give one. The wire-load fault therefore stays the only fault of the
kick rows.

# Runs under mismatch and at full-scale start-up

These runs measure the design of commit 2ede5e2 (netlists unchanged since 8553db9) on the extracted
core beside the schematic bias, CMFB and sampler. Nothing in the circuit was changed.

## Offset over 100 seeds

`make offset-mismatch` (100 fixed seeds at tt, 680 s on two cores) gives 1.51 mV at the output,
with a mean of 0.28 mV and a 95% interval of 1.33 to 1.75 mV for the sigma
(runs/offset_mismatch_tt.log). Seeds 1 to 30 of the same run give the 1.37 mV of the locked row,
seeds 31 to 60 give 1.41 mV and seeds 61 to 90 give 1.65 mV. The row passes on its own draw,
while the best estimate of the sigma, 1.51 mV, lies above the limit.

`make size` now prints the budget of the drawn fold from the netlist's sizes and the kit's slopes.
Its currents are the design's: the pair at I_D1, each main sink at 0.12 V over its resistor, the
shares at an eighth of the sink and the load at the rest. At the tt hold (runs/offset_op.log) the
pair carries 104.7 uA in place of 112.2 uA and the load 96.0 uA, so the shares carry 32.6 uA, 16%
of the sink, in place of an eighth. The parts at the OTA input are:

| Part | make size (mV) | tt operating point (mV) |
|---|---|---|
| Pair | 0.871 | 0.871 |
| Loads | 0.135 | 0.155 |
| Sinks (degenerated, gm R = 0.90) | 0.114 | 0.118 |
| Degeneration resistors (head and body, 0.22% of 714 Ohm) | 0.164 | 0.169 |
| Common-mode shares (four 2.13 um units) | 0.193 | 0.220 |
| Total | 0.924 | 0.935 |

Over beta = 0.665 the total is 1.39 to 1.41 mV at the output, and over the loop's beta of 0.620
it is 1.49 to 1.51 mV, which is what 100 seeds give. The shares are the second part after the pair
because they carry twice their planned fraction. The earlier estimate of 0.27 mV for them cannot
be had from the kit's slope at either current.

## Offset over 100 seeds after the fold changes

Three changes take back the parts of the fold other than the pair:

- XRdegp and XRdegn are W 16, L 33.84 (714 Ohm as before), which halves the head and body
  mismatch of W 8.
- The main sinks are sink*0.84 (W 101.92, 16 fingers) in place of sink*0.69, so they carry about
  181 uA and leave the common-mode shares about 8% of the sink current at the tt hold in place of
  16%. The loads are unchanged, because they set the slew of the fold in both directions.
- Each share is eight 1.065 um units a side, the same gate area as four 2.13 um units, so the
  loop-1 replica can be one unit.

A first try cut the share current through the loads instead (pload*0.8). It left the shares
near 8% as well, but the settling at ss_hot rose to 39.4 ns (37.45 ns before) against the
40 ns row,
so the sinks carry the change.

At the hold operating point (`signoff sim signoff/portage_hold_devices.toml margins --corner
tt,ss_cold,ss_hot,ff_hot`, schematic, currents read from the same decks) each side's shares carry
14.7, 11.5, 22.5 and 15.5 uA at tt, ss_cold, ss_hot and ff_hot, against 30.7, 24.8, 37.9 and
33.9 uA before, and their gm falls by 3.5 to 4.0 dB. `make size` now prints the budget with the
shares at 0.08 of the sink: 0.901 mV at the input in place of 0.919 mV, with the shares at
0.165 mV, the loads 0.123 mV, the sinks 0.108 mV and the resistors 0.078 mV.

`make offset-mismatch JOBS=2` (100 fixed seeds at tt, extracted th_fc_stage and th_out_stage with
schematic th_bias, th_sampler and th_cmfb, commit 0d9250d) gives 1.401 mV with a mean of
-0.22 mV and a 95% interval of 1.23 to 1.63 mV (runs/offset_mismatch_tt.log). Seeds 1 to 30 of
the same run give 1.527 mV, seeds 31 to 60 give 1.168 mV and seeds 61 to 90 give 1.467 mV. Adding
share units changes the order of the mismatch draws, so every seed is a new draw of the whole
circuit. The best estimate of the sigma is now below the limit, while the 30 seeds of the locked
row read above it on this draw. The row's own bench (`signoff sim signoff/portage_hold.toml
offset --corner tt`) was not rerun, and its figure here is taken from seeds 1 to 30 above.

On the final design point (commit c84953a, the stages resized by `make size` with the degeneration
resistors at 0.12 V over the main sink, the bias and sampler changes of this release), the same
command gives 1.375 mV over 100 seeds, with a mean of 0.006 mV and a 95% interval of 1.21 to
1.60 mV (runs/offset_mismatch_tt.log), and the row's own 30 seeds give 1.37 mV (`signoff run`).
`make size` puts 0.900 mV at the OTA input, 0.868 mV of it in the pair and 0.158 mV in the shares.

## Loop-1 replica at an eighth of one side

The replica in th_bias is now an eighth of a first-stage half and draws about 24 uA in place of
48 uA. The stage's tail has 16 fingers, its sinks and loads 16, and the replica takes one tail
finger, one pair finger, two load and two sink fingers, one share unit and an eighth-width
XRrdeg (W 2, L 33.91, eight times 714 Ohm with the heads counted). Every copy stays in the model
bin of its stage device. The NMOS cascode replica stays a quarter (7.31 um), because an eighth
(3.65 um) falls in another bin and only the fold level depends on it. At the hold operating point
above, vbn1ref lies within 0.3 to 3.0 mV of vcmfb1 at the four corners.

## Figures after the fold changes

All on the extracted core unless named, commit 0d9250d.

| Figure | Command | Corners | Result | Limit |
|---|---|---|---|---|
| Return ratio at 1 kHz, loop 1 (dB) | `signoff sim signoff/portage_hold.toml loop_cm --corner ff_hot,ss_cold -j 2` | ff_hot, ss_cold | 10.50 (ff_hot), 12.71 (ss_cold) | at least 6 |
| Kick decay against the crossover | same | ff_hot, ss_cold | 1.499 at worst (ff_hot) | at most 2 |
| Kick ringing (%) | same | ff_hot, ss_cold | 0 | at most 8.8 |
| Common-mode phase margin (deg) | same | ff_hot, ss_cold | 76.0 at worst | at least 60 |
| Settling (ns) | `signoff sim signoff/portage_hold.toml step --corner tt,ss_cold,ss_hot,ff_hot -j 2` | all four | 30.03, 33.52, 36.66, 33.47 | at most 40 |
| Output common mode (mV) | same | all four | 1.98, 15.37, 5.46, 2.36 | at most 30 |
| Differential phase margin (deg) | `signoff sim signoff/portage_hold.toml loop_dm --corner ff_hot` | ff_hot | 63.25 (64.5 before) | at least 60 |
| Noise (uV) | `signoff sim signoff/portage_hold.toml noise --corner tt` | tt | 194.25 | at most 200 |
| First-stage saturation margin (mV) | `signoff sim signoff/portage_hold_devices.toml margins --corner tt,ss_cold,ss_hot,ff_hot -j 2`, schematic | all four | 68.6 at worst (ff_hot), load at ss_cold 69.8 | at least 50 |
| Tail margin (mV) | same | all four | 115.2 at worst (ff_hot) | at least 50 |

`signoff run signoff/th_fc_stage.toml` passes with no DRC error and an LVS match (26237 um2).
The noise did not fall with the share gm, since the wider sinks add about as much as the shares
take back. Not run: loop_cm at tt and ss_hot, loop_dm at tt, ss_cold and ss_hot, dcgain,
startup, power and the model.

## Step under mismatch on the extracted core

`make step-mismatch-extracted` runs the step under 30 fixed seeds (about 800 s a corner on two
cores). Every seed holds both rows:

| Corner | Settling, worst seed (ns) | Output common mode, worst seed (mV) | Without mismatch (ns, mV) |
|---|---|---|---|
| ss_cold | 36.85 (seed 27) | 22.95 (seed 24) | 34.24, 12.91 |
| ss_hot | 38.25 (seed 3) | 12.32 (seed 24) | 37.45, 4.22 |

At ss_cold the worst polarity of each seed averages 13.2 mV with a spread of 5.6 mV, close to the
6.5 mV estimated for the single-finger refresh replicas. Three times that spread above the mean
reaches the 30 mV limit, so 30 seeds show no failure but little margin.

## Summing plates at full-scale start-up

benches/startup_full.spice starts the circuit with each input 0.5 V from VDD/2
(runs/startup_full.log). The plates go lowest in the holds of 0.45 to 0.65 us, while the outputs
sit near ground:

| Corner | Lowest plate (V) | At (us) | Below -0.1 V in all (ns) | Lowest after settling (V) |
|---|---|---|---|---|
| tt | -0.61 | 0.56 | 286 | -0.02 |
| ss_cold | -0.82 | 0.65 | 579 | -0.26 |
| ss_hot | -0.67 | 0.65 | 412 | -0.12 |
| ff_hot | -0.75 | 0.55 | 216 | 0.23 |

In steady operation the flip pulls one plate down by about 0.38 V at the start of every full-scale
hold, and the OTA brings it back within 20 ns. The plates rest at 0.14 V in track at ss_cold, so
there this plate reaches -0.25 V and stays below -0.1 V for about 9 ns of each hold, and at ss_hot
it reaches -0.11 V for 2 ns. The start-up dips are not mended
here. A row of -0.3 V on sum_min_v would miss at every corner.

# Model at every corner

The first model held at tt (4.6%) and missed by 11.6 to 23.5% at the other corners, always fast.
The transistors overshoot a 1.0 V step by 24 mV at tt, 43 mV at ff_hot and 11 mV at ss_hot, and
at ss_cold they leave a tail of 1 to 2 mV that decays with about 6 ns, while the two-pole model
overshoots by 0 to 17 mV and has no tail. Two things were missing, and the model now has both.
Its figures per attempt (extracted core, each corner's own decks):

| Attempt | Model | tt (%) | ss_cold (%) | ss_hot (%) | ff_hot (%) |
|---|---|---|---|---|---|
| 0 | two-pole loop from crossover and margin (runs/model at c95c591 and 7423ef6) | 4.56 | 11.62 | 23.54 | 12.53 |
| 1 | the loop_dm curve fitted whole, no slew recovery | 1.15 | 14.75 | 4.27 | 13.88 |
| 2 | the loop_dm curve fitted whole, with the recovery from model_slew (e43ad4c) | 0.24 | 5.63 | 2.80 | 2.65 |

Attempt 2 is `signoff sim signoff/portage_hold.toml model --corner CORNER` at commit e43ad4c.
Attempt 1 is a hand run of portage_hold.model on the decks of the same circuits with the recovery
set to zero.

## The loop is not two poles near its crossover

A 0.1 V step at ss_hot, small enough that the model never slews, overshoots by 0.63% in the
transistors and by 0.08% in the two-pole model, and decays with 4 to 6 ns after it. The 1 kHz to
10 GHz loop gain of loop_dm predicts the same step (0.67% at 17 ns, inverse transform of
1/(1 + L)), so the cause is in the small-signal loop. Below the crossover |L| f is 2.2% higher
than the two-pole fit allows at ss_hot, and falls over 10 to 40 MHz as a pole-zero pair near
25 MHz would make it; at ss_cold the phase lags more than the magnitude falls, as extra delay
does. At ss_hot a loop at ±1.0 V of held output (a hand copy of model_hold with a Tian probe at
each level) has the same crossover and margin within 1 MHz and 0.8 deg, so the output level is
not the cause.

The model now takes w_t as |L| f from 1/150 to 1/15 of the crossover and fits the rest of the loop,
L s / w_t, by eight lags at poles from 0.3 to 30 times the crossover, weighted by |L|/|1 + L|^2.
The fit is within 2.9 to 4.5% of loop_dm from 1/40 to 10 times the crossover at every corner, and
the model refuses one beyond 10%.

## The first stage goes on slewing after its input returns

Near the end of the slew the transistor output keeps its full slope down to an error of 0.07 to
0.17 V, where the model left slew at slew / w_t, 0.16 to 0.21 V. While the stage slews, the pair
puts its whole tail into one fold node, which rises by 0.5 to 0.8 V (foldn from 0.47 to 1.21 V at
tt) and cuts off that side's cascode, so o1 is driven at the full current whatever the input.
The stage leaves slew only when the fold node has been pulled back. The model_slew deck holds the
summing-node swing of a 1.0 V step on the fold stage alone, with o1 held at vo1ref, for 18 ns and
returns it to zero in 0.2 ns. The stage goes on delivering its slewing current for 1.05 to 1.40 ns
(charge after the return over the slewing current). The model stores the demand beyond the slew
rate, up to slew * recovery, and slews on until the shortfall of the demand has drained it.

At ss_cold the model now overshoots by 20.5 mV where the transistors overshoot by 5.5 mV, while the
later tail and the settling time agree (5.6%), so the deck overstates the stored charge there.
The held o1 and the fixed input of the deck differ from the closed loop, where o1 rises by 0.1 V
and the summing node ramps back.

## SFDR of the transistors against the model

The model's SFDR had only been compared with itself. `make sfdr` at commit 3650589 (extracted
core, tt, reltol 1e-5) runs 64 coherent samples of a 4.84 MHz tone at 0.999 V differential through
the transistors and reads each held sample where phi2 starts to fall: 106.3 dB, with the folded
third harmonic (bin 29) as the largest spur. The model gives 106.8 dB for the same tone, amplitude
and record (runs/sfdr/tt.txt), so the two agree within 0.5 dB and the model needs no further term
for it. The first samples of the record and those half a record later are opposite within 2.1 uV
(the check allows 10 uV), while a record that starts at the first period misses by 11.5 uV, so
the eight warm-up periods are needed and enough.

The model's own SFDR at ss_cold and ss_hot fell from 104.8 and 101.8 dB to 89.3 and 90.1 dB
(runs/model at 7a222ef), because what the fitted loop leaves of a full-scale step at the read
instant now depends on the level. That residue is larger in the model than in the transistors
(150 against 68 uV at ss_cold, 55 against -15 uV at ss_hot, 49 ns after a 1.0 V step), so the
model's SFDR is likely low at the slow corners. The transistor record has been run at tt only.

# Commands on a fresh clone

## Benches that needed a layout they did not build

`make bench` and `make bench CORNER=ss TEMP=-40` stopped at once on a fresh clone, because
`signoff/portage_hold.toml` names build/gds/th_fc_stage.gds and only `make layout` wrote it. Every
benchless row was then "not measured". Every target that simulates now depends on `layout`, and
on `deps` for its Python packages, so each runs on a fresh clone by itself. The layout takes half
a second, so rebuilding it each time costs nothing.

## A rerun of the model dirtied the tree

`make model` rewrote the first line of its record (the commit and the date) even when every
figure was the same, so a rerun on the same design left the tree dirty and the next datasheet was
stamped so. The record scripts of the model, the SFDR record and the mismatch runs now compare
everything below the first line with the record in the tree and leave it as it is when they
agree. The same script had also lost its `--note` line, because the loop over the log reused the
argument's name.

# Design point and settling

## PM as the least margin over the corners

`make size TS=30n ESS=0.05 PM=70` used to take PM as the typical margin of the two-pole model. At
70 deg there the extracted core keeps about 60 deg at ff_hot, with nothing to spare for the
wiring of the drawn core, so the committed design was sized at PM=75 and the command that the
specification names had never been run. PM is now the least margin over the corners. In the
two-pole model the corners reach 6 deg below the typical margin and 2 above it, so the sizing
aims at 76 deg at tt and takes n as the worst over 70 to 78 deg. The netlists are exactly what the
command writes, and tests/test_size.py runs it on a copy of spice/ and finds nothing to change.

## The output stage did not carry the sized current

XMbp5, which feeds the driver replica, had a fixed tag (size:tail@40.8u), so vo1ref set each
driver finger to 40.8 uA whatever I2 `make size` wrote, and the stage carried 163 uA a side at
every design point. The attempts 1 to 5 below all ran so. The replica feed now has its own keys
(feed, a vbp mirror at the tail's density, and ocasc, the cascode of the source replica's feed),
both carrying I2, and its tag takes the replica's share of a side, so the stage carries what
the sizing asks for. With that, the design of attempt 5 drew 1.90 mW at tt, and the drivers
moved to gm/ID 15. There gm2 costs less current, and one replica finger is about a fifth of a
side. The source replica XMp2r then sets the bound: at the stage's density it must stay above
7 um (the wide model bin), which puts each loop-2 replica branch at 0.238 of I2.

## Settling against 30 ns

The worst corner is ss_hot. We split each hold at the last instant that the OTA's differential
input is more than 0.2 V, which is where the pair (V_eff 0.15 V) leaves full steering. Before it the
fold slews, each side with about I_D1 into the 3 pF Miller capacitor. After it the loop settles
linearly, and the overshoot left by the slewing decays with about 5 ns. The split comes from a
copy of benches/step.spice that saves the summing and output nodes, run by `signoff sim
signoff/portage_hold.toml step --corner ss_hot` on the extracted core. The other figures are the
same command at each corner, loop_dm at ff_hot, and noise and power at tt. Attempts 2 to 4 and 6
to 8 were made on scratch copies and are not in the tree.

| Attempt | Change | ss_hot ts (ns), slewing + linear | Other corners (ns) | Cost |
|---|---|---|---|---|
| 1 | PM=70 design point (commit 00d8b37), output stage at 163 uA | 36.9, 15.6 + 21.2 | | 1.713 mW, 63.2 deg at ff_hot |
| 2 | both stages sized at TS 26 ns, degeneration resistors scaled to keep 0.12 V | 32.3, 14.2 + 18.0 | tt 31.5, ff_hot 31.2, ss_cold 30.7 | 1.859 mW; 59.2 deg at ff_hot, below the 60 deg row |
| 3 | both stages sized at TS 23 ns | 43.1, 16.0 + 26.9 | | rings with 10% overshoot at ss_hot |
| 4 | attempt 2 with Rc 1.25 times longer (735 Ohm) | 33.4, 13.6 + 19.7 | tt 27.3, ss_cold 30.2, ff_hot 29.6 | 1.857 mW; 65.0 deg at ff_hot; noise 195.0 uV |
| 5 | attempt 4 as `make size` (SLOW_CORNER_GBW 1.15, RC_LEAD 1.25), fold and bias changes of this release, stage still at 163 uA | 33.7, 13.8 + 19.8 | tt 27.7, ss_cold 30.9, ff_hot 31.5 | 62.7 deg at ff_hot; noise 190.7 uV, 196.5 uV with the physical kT/C |
| 6 | attempt 5 with the stage at its sized 209 uA | 25.6 | tt 24.7, ss_cold 29.7, ff_hot 24.5 | 1.902 mW, over the 1.8 mW row; 69.2 deg; noise 195.0 and 200.6 uV |
| 7 | drivers at gm/ID 15 (176 uA), RC_LEAD 1.25 | 26.4 | tt 26.6, ss_cold 28.7, ff_hot 24.8 | 1.794 mW; 68.3 deg; noise 193.9 and 199.5 uV |
| 8 | drivers at gm/ID 15, RC_LEAD 1.0 | 32.1 | tt 26.6, ss_cold 29.6, ff_hot 29.7 | 1.795 mW; 62.8 deg; noise 189.8 and 195.6 uV |
| 9 | drivers at gm/ID 15 (167 uA), SLOW_CORNER_GBW 1.1, RC_LEAD 1.1 (this design) | 33.0, 13.9 + 19.0 | tt 28.1, ss_cold 29.2, ff_hot 28.6 | 1.726 mW; 65.4 deg; noise 190.9 and 196.7 uV |

More current shortens both parts of the settling, and the class-A sources set the pace once the
fold is faster: attempts 6 and 7 meet 30 ns at every corner. They need 1.79 to 1.90 mW, and the
longer nulling resistor that keeps their margin raises the noise to the edge of the 200 uV rows.
Beyond about 15% more gm the non-dominant poles of the fold and the sampler, which do not move
with gm2, take the margin (attempt 3). The design takes attempt 9, which keeps 4% of the power
row, 3 uV of the physical noise row and 5 deg of margin at ff_hot. It meets 30 ns at tt, ss_cold
and ff_hot and misses it by 3 ns at ss_hot, so the stretch row is printed unmet.

# Bias current

th_bias drew 223.2 uA at tt against a plan of 70 uA, and we aimed for 100 uA. The final netlist
draws 180.9 uA, so 100 uA is out of reach with the present refresh replicas. The two replicas and
the reference alone take 129 uA, and neither replica can be cut further without losing its
tracking (see the bound below).

Every current below is from a hand deck with th_bias, th_fc_stage, th_out_stage and th_sampler on
separate supplies and th_cmfb on the main one (schematic, tt, combined library, ideal 1 pF loads,
idle clocked transient of 3 us, average over the last 0.5 us). The bias current is the bias supply
plus the 10 uA reference. The same deck gives 223.2 uA for the bias of commit 00d8b37, as
measured before. Branch currents are in uA, and the attempts are cumulative.

| Branch | Devices | 0 (00d8b37) | 1 | 2 | 3 (dc7002c) | 4 (final) |
|---|---|---|---|---|---|---|
| Reference | XMrefn | 10.00 | 10.00 | 10.00 | 10.00 | 10.00 |
| vbp diode | XMbpd*, fed by XMbn2* | 29.76 | 9.92 | 9.92 | 9.92 | 9.92 |
| vbn diode | XMbn1d*, fed by XMbp3* | 19.75 | 9.87 | 9.87 | 9.87 | 9.87 |
| NMOS cascode stack | XMbp4*, XMbnc, XMbnt | 9.81 | 9.81 | 9.81 | 4.65 | 4.65 |
| PMOS cascode stack | XMbn5, XMbpc, XMbpt | 9.79 | 9.79 | 9.79 | 9.79 | 9.79 |
| vcmi | XMcmt, XMcmp, XMcmn | 7.60 | 7.60 | 7.60 | 7.60 | 7.60 |
| vcmo divider | XRcmo1, XRcmo2 | 10.00 | 1.87 | 1.87 | 3.75 | 10.00 |
| Start-up | XMsup, XMsun, XMsuk | | 0.003 | 0.003 | 0.003 | 0.003 |
| Loop 1 replica | XMrtl, XMrld | 50.62 | 50.62 | 50.62 | 50.62 | 50.62 |
| Loop 2, vo1ref | XMbp5 | 38.64 | 38.64 | 34.82 | 34.82 | 34.82 |
| Loop 2, vbp2ref | XMp2r | 37.23 | 37.23 | 33.57 | 33.57 | 33.57 |
| Total | | 223.2 | 185.4 | 177.9 | 174.6 | 180.9 |

1. One copy each of the vbp and vbn branches in place of three and two, XRbn1 doubled to keep
   0.12 V at 10 uA, and the vcmo divider at 480 kOhm a side. A single vbp branch left vbp above
   1 V for 0.6 us after the supply ramp, and the startup bench never settled at tt or ss_cold
   (36 and 43 mV from VDD/2 at the last hold). A start-up circuit (XMsup, XMsun, XMsuk) now pulls
   vbp down while vbn is low and draws 3 nA once it is up. With it the start-up took 1.70, 2.30,
   2.40 and 1.50 us at tt, ss_cold, ss_hot and ff_hot. The refresh kicks on the weak divider left
   a hold-to-hold drift of 1.01 mV at ff_hot, and benches/margins.spice refused its operating
   point there.
2. The loop-2 replicas at the bound below. XMo1r and XMo2r are single fingers of 7.03 um
   (`drv*0.93/4x1`), XMp2r is 7.23 um (`psrc*0.81/4x1`), and XMbp5 and XMo2c carry 37.5 and
   36.8 uA by their tags. XMbp5 went from four fingers to two, so its tag was raised until the
   drivers carried their earlier current (159.4 against 159.0 uA a side).
3. The NMOS cascode stack fed by two reference units in series (4.65 uA), with XMbnc at half
   width (`ncasc@5u`), XMbnt at L = 8.6 um and XRbnc at 8.6 kOhm, which put vbnc at 1.2775 V
   against 1.2768 V before. The divider went to 240 kOhm a side (3.75 uA), which brought the
   drift at ff_hot down to 0.18 mV.
4. Under mismatch at ss_cold, 10 of the 30 seeds of attempt 3 drifted by 0.21 to 0.42 mV from
   hold to hold before the measured holds, and benches/step_post.py refused them (at most 0.2 mV).
   A hand rerun of the worst seed passed with the divider at 120 or 90 kOhm a side. The divider
   is back at 90 kOhm (10 uA), its value at 00d8b37.

Attempts 1 to 3 are the netlists of spice/th_bias.spice at each step (attempt 3 is commit
dc7002c), and attempt 4 is the committed one. Note that the mismatch draws follow the order of the
instances in the netlist, so a seed of this netlist is not the same draw as that seed at 00d8b37.

## Bound of the loop-2 replicas

ngspice picks a model bin by total width and evaluates it at the finger width, and the stage's
drivers and sources sit in the bin that starts at 7 um. A replica must stay in that bin, so its
width is at least 7 um and its current at least 7 um over the stage's total width:
- drivers (31.16 um): 0.225 of a side, 35.7 uA at 159 uA
- sources (35.72 um): 0.196 of a side, but XMp2r carries the current of a driver replica, so the
  driver bound sets it as well

The two loop-2 branches are each at least 0.225 of a side, 71.5 uA together at the drivers'
159 uA. Attempt 2 takes 68.4 uA, a little under that product because XMo2r runs at a lower drain
voltage than the stage. One finger of the present stage (7.79 um) would be 0.25. The replicas' 7.03
and 7.23 um fingers are narrower than the stage's 7.79 and 8.93 um ones within the same bin, and the
step at ss_cold shows the tracking held (below). A single branch cannot give both levels, because a
source diode over a driver diode runs at whatever current their gate voltages add up to VDD.

With the loop-1 replica unchanged (50.6 uA) and the reference (10 uA), the replicas alone come to
129 uA, so 100 uA cannot be met before a single fixed branch is counted. The fixed branches now
take 51.8 uA. Of these, the PMOS cascode stack and the vcmi replica are fed from the undegenerated
reference because they run in triode at ss_cold, and a 5 uA feed from two units in series would
run deeper in triode there. We did not try them.

## Checks

| Figure | Limit | tt | ss_cold | ss_hot | ff_hot | Command |
|---|---|---|---|---|---|---|
| Start-up (us) | at most 3 | 1.40 | 1.60 | 1.90 | 2.00 | `signoff sim signoff/portage_hold.toml startup --corner tt,ss_cold,ss_hot,ff_hot -j 2` |
| Settling, worst polarity (ns) | at most 40 | | 34.29 | 36.91 | | `signoff sim signoff/portage_hold.toml step --corner ss_cold,ss_hot -j 2` |
| Output common mode (mV) | at most 30 | | 10.85 | 4.19 | | same run |
| Tail margin (mV) | at least 50 | 140.5 | 118.2 | 141.3 | 112.6 | `signoff sim signoff/portage_hold_devices.toml margins --corner CORNER` |
| First-stage saturation margin (mV) | at least 50 | 114.1 | 71.0 | 63.6 | 63.0 | same run |
| Return ratio at 1 kHz, loops 1 and 2 (dB) | at least 6 | 17.5, 20.5 | | | 13.7, 15.3 | `signoff sim signoff/portage_hold.toml loop_cm --corner tt,ff_hot -j 2` |
| DC gain (dB) | at least 68 | 107.0 | | 98.2 | | `signoff sim signoff/portage_hold.toml dcgain --corner tt,ss_hot -j 2` |
| Power (mW) | at most 1.8 | 1.626 | | | | `signoff sim signoff/portage_hold.toml power --corner tt` |

These rows are from attempt 3 (dc7002c), whose netlist differs from the final one only in the
vcmo divider, which is back at its value of 00d8b37. The step, start-up, loop_cm, dcgain and power
runs use the extracted OTA core with the schematic bias, CMFB and sampler, and the margins run is
schematic. loop_cm at both corners kept every kick decay at most 1.26 and every common-mode margin
at least 77.9 deg. The step of attempt 2 at ss_cold gave 34.27 ns and 11.61 mV, against 34.24 ns
and 12.91 mV recorded for the design point.

`make step-mismatch-extracted CORNER=ss_cold JOBS=2` on the final netlist (commit 03cdd79,
runs/step_mismatch_extracted_ss_cold.log) measures all 30 seeds. Without mismatch the step gives
34.30 ns and 10.83 mV. The worst seed settles in 35.76 ns, and the worst output common mode is
26.96 mV (seed 25). The worst polarity of each seed averages 11.5 mV with a spread of 5.8 mV,
against 13.2 and 5.6 mV at 00d8b37, so the spread is unchanged and the worst seed is one draw about
2.7 spreads above the mean. The margin to the 30 mV limit stays as thin as it was.

Against commit 00d8b37 the margins bench gives 117.5, 71.0, 72.5 and 66.7 mV for the first stage.
The NMOS cascode margin falls by 8.9 mV at ss_hot and 3.7 mV at ff_hot, and the sink margin by
11.6 mV at ss_cold, because the series feed and the longer triode device track the corners
differently from the 10 uA stack.

loop_dm, noise, offset, switch and startup_full were not run. The bias change moves no device of
the OTA or the sampler. The vbp and vbn diodes now have a third and a half of their earlier gm, so
their noise on vbp and vbn is larger. It reaches both sides of the first stage alike, but the noise
row has 6.3 uV of margin and should be rerun.

## Bias current in the power bench

benches/power.spice prints `bias_ua`, the supply current of a second th_bias on its own supply and
10 uA reference, beside `idd_ua` and `p_mw`. th_top has no pin for the bias supply, and the bias
outputs inside it draw no DC current, so the lone instance carries what the one in th_top does.

signoff runs ngspice in its HSPICE compatibility mode, which moves the currents by about 2%. With
the same mode and models, the separate-supply deck of attempt 3 gives 171.43 uA in place and
171.16 uA for a lone instance, and the power bench printed 171.16 uA. The table above is from the
deck without that mode, which is how 223.2 uA was measured. The final netlist gives 177.70 uA in
place with that mode. A scratch copy of attempt 3 with one more 10 uA branch (a vbp copy into an
NMOS diode) printed 181.03 uA, 9.87 uA more.

## Bias current of the final design

The fold's replica became an eighth of one side (about 24 uA in place of 50.6 uA), the loop-2
replicas carry 0.238 of I2 each at the drivers' 167 uA (about 40 uA each, against 34.8 and 33.6 uA
in attempt 4, because the sources at gm/ID 7 set the bound now), and the NMOS cascode stack
lifts the fold level by 7 mV in place of 40 mV. The power bench prints bias_ua = 160.5 uA and
p_mw = 1.733 at tt at commit c84953a, and 163.8 uA and 1.737 mW once the second driver finger of
the loop-2 replica is 9% wider (below) (`signoff run signoff/portage_hold.toml`, extracted core,
commit 747bd19). That is 59 uA less than at 00d8b37 and still 64 uA over the 100 uA aimed for,
which signoff/pending lists with this figure. The two loop-2 branches (about 80 uA) and the
fold's replica (about 24 uA) alone exceed 100 uA, and neither can shrink without leaving the
stage's model bin, unless the output stage's devices get wider, which costs C1 and the second
pole.

# Output common mode under mismatch

The step under 30 seeds at ss_cold (`make step-mismatch-extracted CORNER=ss_cold`) on commit
c84953a put 4 of the 26 seeds that finished above the 30 mV row, with the worst polarity at
21.1 mV on average, a spread of 12.0 mV and 40.1 mV at worst, where the same netlist gave 18.6 mV
without mismatch. Both the offset of the levels and their spread had grown with this release:
- The output common mode moves by gm_drv/gm_src = 15/7 times an error of vo1ref or of loop 1's
  level at o1, against 12/7 with the drivers at gm/ID 12.
- The fold's replica is an eighth of a side and its share unit carries about 2 uA, so a current
  error of its tail or sink finger moves vbn1ref by that error over a small gm.

The nominal level came back with the loop-2 replica. A wider source replica moved the common mode
up by about 7 mV per 5% at every corner, and XMp2r cannot get narrower without leaving its model
bin, so the second driver finger XMo2r is made wider than the first instead, which makes the
source replica denser in the same way. On the extracted core (`signoff sim
signoff/portage_hold.toml step --corner tt,ss_cold,ss_hot,ff_hot`), the worse polarity reads:

| XMo2r against XMo1r | tt (mV) | ss_cold (mV) | ss_hot (mV) | ff_hot (mV) |
|---|---|---|---|---|
| 1.00 (commit c84953a) | 2.3 | 18.6 | 11.0 | 3.4 |
| 1.09 (this design) | 10.9 | 7.6 | 5.2 | 10.8 |
| 1.13 | 16.5 | 5.4 | 11.1 | 16.8 |

With 1.09 the 30 seeds at ss_cold all held the row, at 28.09 mV at worst, and at ss_hot at
16.26 mV (`make step-mismatch-extracted`, commit 747bd19). But ff_hot then ended each hold 17 mV
above VDD/2, and three figures there kept little room: the start-up (3.00 us against 3 us, because
its criterion is the common mode within 20 mV at the end of every hold), the return ratios at
1 kHz (7.0 and 7.4 dB against 6 dB) and the kick of loop 1 (1.72 against 2). The crossings showed
more: at ff_cold_1v98 loop 1 kept 48.4 deg of margin and 3.2 dB of return ratio, and at
ss_hot_low_rc 54.0 deg and 5.2 dB (`signoff sim runs/crossings.toml`, schematic).

Loop 1 had lost gain with the shares at 8% of the sink. With the main sinks at 1.42 I_D1 in place
of 1.485 (MAIN_SINK in portage_hold/size.py, which sets the degeneration resistors) the shares
keep about 12%. This gave 64.7 deg and 7.9 dB at ff_cold_1v98, 56.9 deg and 6.1 dB at
ss_hot_low_rc, and at ff_hot 64.8 deg, 8.1 dB and a kick decay of 1.46, with the start-up at 2.90 us
there and 1.16 mV of offset over the row's 30 seeds. But the overshoot after the slew at ff_hot
then rose through the 0.1% band in the transistors and not in the model, whose settling came out
18.7% apart (`signoff run`, commit e27ae2a). The design stays at 1.485, and signoff/pending lists
the crossings. The model's settling is a poor figure for agreement wherever an overshoot peak
lies near the band: at ss_cold on commit 6b6ffa8 a recovery 1.25 times longer moved the model's
settling from 21.4 to 31.4 ns, with the transistors at 29.2 ns between.

# Transistor record for the SFDR

`make sfdr` refuses its record on this release. The post script of benches/sfdr_record.spice checks
that the first held samples are the opposite of those half a record later, since bin 31 of 64
turns by 31 half periods there, and the record read 13.9 uV of difference at commit c84953a and
14.5 uV at 747bd19, whose bench warmed up for sixteen periods in place of eight, against its
10 uV. The bench is back at eight periods. Because more warm-up did not shrink it, the difference is no start-up transient. It may
be an even-order residue of the held samples, which does not change sign with the input, at about
-97 dB of the full scale, and the check cannot tell it from a drift. Neither was looked into
further. runs/sfdr/tt.txt keeps the record of commit 3650589 (106.3 dB through the transistors,
106.8 dB in the model), and signoff/pending lists the missing record. The model's SFDR at tt is
105.9 dB on this design (runs/model/tt.txt).

# Common-mode loops at the ends of the ranges

The locked corners pair fast devices with 1.98 V and 85 C only. At ff, 1.62 V, -40 C with low R
and C, loop_cm on the extracted core gave 24.0 and 44.0 deg on loops 1 and 2, with return ratios
of 0.55 and 0.58 dB at 1 kHz, while the clocked step still settled. signoff/portage_hold_ends.toml
now holds both loops to 60 deg at the 17 ends of the supply and temperature ranges that the locked
corners leave out. On commit 78cfc19 it failed at seven of them, the worst in the table below.

## Both return ratios from one picture

Take o1 and the output as two common-mode nodes joined by the Miller capacitor. Loop 1 takes
g1 = k1 gm_sh from o1 (the shares through their sense divider), loop 2 takes g2 = k2 gm_src from
the output, and the positive path of hold gives g_p = beta gds_tail from the output back into o1
(the tail's output conductance, seen through the sampling capacitors). Both return ratios then
start at R = g1 g2 / (g_p gm2), the positive path is a right-half-plane pole near g_p / Cc, and
the margin is atan(sqrt(R^2 - 1)) less whatever lag the loop meets near its crossover. 60 deg
needs R of at least 2, the same as the 6 dB row. With the operating points of the devices printed
beside loop_cm (a scratch bench, schematic, 20 ends), R followed gm_sh gm_src / (gds_tail gm2)
within about 1 dB, and the margin followed the formula within 4 deg wherever the crossover stayed
near 1.3 MHz or below (63.7 deg against 64.8 at ff_hot, 32.2 against 28.7 at ff_cold_1v62).

Two terms of R moved at the ends:
- The shares carried the difference of the stage currents, the pair and the load less the main
  sink, about 8% of a side at tt. A shift of 2% between the PMOS currents and the sink moved that
  difference from 0.53 uA a unit at ff and -40 C to 3.0 uA at ss and 85 C, and gm_sh with it,
  because the shares run close to weak inversion.
- The tail's margin above V_dsat came from 8 uA in XRcm. With low R at 1.62 V it fell to 85 to
  100 mV, where gds_tail rose to 30 to 37 uS against 12 to 23 uS with 150 mV or more.

## A lag through vbp

Raising R alone was not enough. Above about 1.5 MHz both loops lost 20 to 35 deg more than the
picture allows. The tail's drain follows the pair's gate common mode, and its gate-drain
capacitance couples that into vbp, which also biases the loads, so the load current moves with
the positive path. In hand runs at ss_cold_low_rc with the tail at L 4 um (attempt 1), 1 nF on vbp
gave 66.7 deg where the bench read 32.0 deg, and so did the tail or the loads alone on a line with
1 nF of its own, while the tail behind 100 kOhm and no capacitor went unstable. Cancelling the
tail's own gate-drain capacitance gave back only 8 deg. The design therefore keeps the common-mode
crossovers at 1.0 to 1.5 MHz and raises R by lowering g_p, not by more loop gain.

## Attempts

Each attempt ran loop_cm with the device operating points at the 20 ends (the 17 of the new
configuration and the three locked corners at 1.62 V and ff_hot), schematic, on scratch copies.

| Attempt | Change | Worst loop 1 margin | Why not |
|---|---|---|---|
| 0 | commit 3b456bf | 32.2 deg, ff_cold_1v62 | |
| 1 | tail and the reference diode at L 4 um | 32.0 deg, ss_cold_low_rc | gds_tail the same at the same margin; the longer diode raised the PMOS currents by 8%, the shares to 4 uA and the crossovers to 2 to 3 MHz, into the lag through vbp |
| 2 | XRcm 1.5 times long | 62.7 deg, ss_cold_low_rc (62.4 deg extracted) | no margin to spare; the shares still move by five times |
| 3 | main sinks biased by the loop-1 replica, shares by a diode of their own | 54.8 deg, ss_hot_low_rc | the tail margin at low R is unchanged |
| 4 | 2 and 3 together (this design) | 73.1 deg, ss_cold_low_rc | |

In the design, the loop-1 replica's fold node drives vbn through XMrnc, so the main sinks carry
what the pair and the load bring in, less the shares, and the vbn diode and its feed are gone. The
shares take vbn1ref from five share units that carry one 10 uA reference unit, so every share unit
carries 2 uA, within 1.86 to 2.03 uA over the 20 ends, and loop 1 still refreshes vcmfb1 towards
vbn1ref. XRcm is 1.5 times longer, which leaves the tail 0.24 V above V_dsat at tt and at least
0.13 V at every end, and lowers vcmi by 35 to 120 mV (0.28 V at tt and 0.10 V at ss_cold). The bias current is the
same, since the share diode's feed takes the 10 uA of the old vbn branch.

## Figures

`signoff run signoff/portage_hold_ends.toml`, extracted core, before (commit 78cfc19) and after
the change:

| End | Devices, supply, temperature, R and C | Loops 1 and 2 before (deg) | Loops 1 and 2 after (deg) |
|---|---|---|---|
| tt_cold_1v62 | tt, 1.62 V, -40 C, typical | 61.5, 83.1 | 79.3, 101.1 |
| tt_cold_1v98 | tt, 1.98 V, -40 C, typical | 71.5, 93.9 | 85.5, 106.9 |
| tt_hot_1v62 | tt, 1.62 V, 85 C, typical | 70.9, 91.8 | 82.0, 104.9 |
| tt_hot_1v98 | tt, 1.98 V, 85 C, typical | 73.8, 94.7 | 85.0, 107.5 |
| ss_cold_1v98 | ss, 1.98 V, -40 C, high | 78.6, 100.2 | 86.9, 108.1 |
| ss_hot_1v98 | ss, 1.98 V, 85 C, high | 79.6, 100.3 | 86.7, 109.0 |
| ff_cold_1v62 | ff, 1.62 V, -40 C, low | 24.0, 44.0 | 77.6, 99.5 |
| ff_hot_1v62 | ff, 1.62 V, 85 C, low | 58.6, 78.3 | 79.5, 102.5 |
| ff_cold_1v98 | ff, 1.98 V, -40 C, low | 45.5, 68.9 | 83.2, 104.7 |
| ss_cold_low_rc | ss, 1.62 V, -40 C, low | 36.9, 53.7 | 72.7, 93.3 |
| ss_hot_low_rc | ss, 1.62 V, 85 C, low | 52.6, 70.2 | 76.0, 98.3 |
| ss_cold_1v98_low_rc | ss, 1.98 V, -40 C, low | 55.7, 76.0 | 82.3, 103.2 |
| ss_hot_1v98_low_rc | ss, 1.98 V, 85 C, low | 56.6, 74.9 | 80.0, 102.0 |
| ff_cold_1v62_high_rc | ff, 1.62 V, -40 C, high | 71.6, 94.8 | 82.8, 105.1 |
| ff_hot_1v62_high_rc | ff, 1.62 V, 85 C, high | 79.5, 101.2 | 85.4, 108.7 |
| ff_cold_high_rc | ff, 1.98 V, -40 C, high | 78.2, 101.5 | 87.2, 109.0 |
| ff_hot_high_rc | ff, 1.98 V, 85 C, high | 81.6, 103.2 | 87.8, 110.7 |

At every end the return ratios are now at least 10.4 dB, the crossovers 1.05 to 1.42 MHz for
loop 1, and the kick decays within 1.28 times 1 / (2 pi f_c).

At the locked corners (`signoff run signoff/portage_hold.toml`, extracted core, before at commit
070c5bd and after on this design) the lower common-mode margin went from 72.3, 68.2, 76.3 and
62.1 deg to 84.6, 79.4, 83.1 and 82.1 deg at tt, ss_cold, ss_hot and ff_hot, and the lower return
ratio from 10.9, 9.5, 12.9 and 7.0 dB to 17.9, 14.3, 16.1 and 15.2 dB. The start-up, whose
criterion is the output common mode within 20 mV at the end of every hold, went from 2.70, 1.90,
2.50 and 3.00 us to 1.50, 1.30, 1.50 and 1.50 us, and the worst kick decay from 1.72 to 1.23. The
other rows moved little: settling 27.88, 27.37, 32.57 and 25.53 ns, offset 1.215 mV over the
row's 30 seeds, noise 191.2 and 197.4 uV, power 1.747 mW, the differential margin 65.6 deg at
ff_hot, and the tail 153 mV above V_dsat at ss_cold (signoff/portage_hold_devices.toml).

The lower vcmi costs the summing plates 0.04 to 0.11 V in steady full-scale operation: a plate
now reaches -0.11, -0.30 and -0.20 V at tt, ss_cold and ss_hot, and -0.57 to -0.75 V during a
full-scale start-up (runs/startup_full.log), which signoff/pending lists as before. Under 30 fixed
seeds (a new draw, since th_bias has other devices) every seed settles within 33.66 ns at ss_cold
and 35.11 ns at ss_hot, but seed 4 ends its holds 36.24 mV from VDD/2 at ss_cold against the
30 mV of output_common_mode, with the other seeds within 22.86 mV. The spread over the seeds is
about as before (a mean of 9.6 mV and a standard deviation of 7.8 mV on the negative holds,
against 11.0 and 9.1 mV), so we read it as the draw and did not retune the replicas, and
signoff/pending lists it.

## The wells fault and the tail's margin

With the tail 0.15 V above V_dsat at ss_cold, the planted fault that puts the pair's wells on vdd
takes the margin only to 88.6 mV, above the 50 mV of tail_headroom, so it no longer fails its row.
It stays in and signoff/pending lists it. tests/faults/tail_drop_short.patch, XRcm drawn a third as
long, now fails the row with 23 to 48 mV at tt, ss_cold and ss_hot, and ff_hot gives no figure.

## Model against the transistors at ff_hot

With the common mode no longer weak at ff_hot, both polarities of the step settle there in 25.5 ns,
where one took 28.92 ns before. The model's parameters hardly moved, and its settling is 29.94 ns,
17.3% from the transistors against the own row's 10%. Both responses overshoot by about 40 mV after
the slew, and then the model undershoots by 1.37 mV at 28 ns and the transistors by 0.95 mV, just
inside the 1 mV band, so the figure turns on 0.4 mV. We tried the model's slew recovery, the only
term that shapes that undershoot, read three ways on the same decks (hand runs of portage_hold.model
on the signoff run's decks of this design):

| Recovery read from | tt (%) | ss_cold (%) | ss_hot (%) | ff_hot (%) |
|---|---|---|---|---|
| model_slew, input held for 18 ns and returned in 0.2 ns (as built, 0.99 to 1.47 ns) | 0.9 | 3.8 | 1.9 | 17.3 |
| model_slew with the input ramped back over 18 ns, as the closed loop's summing-node error falls during the slew, charge after the ramp (0.03 to 0.06 ns) | 7.1 | 3.7 | 17.0 | 2.2 |
| the same ramp, charge beyond the stage's linear current once the input falls below I_slew / gm (0.21 to 0.42 ns) | 5.6 | 1.1 | 18.8 | 1.1 |

With the input ramped back, as in the closed loop, the fold node recovers while the input is still
falling, and the stage stores little. That fits ff_hot, but then ss_hot misses, because its +1.0 V
hold overshoots by 4.2 mV with a 6 ns tail (the -1.0 V hold by 1.1 mV) while the output common mode
comes back from a 40 mV dip, and the model has nothing for that tail. No reading of the recovery
meets both corners, so the model stays as built and signoff/pending lists the row at ff_hot.
