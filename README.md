# portage-hold

portage-hold is a fully differential flip-around track-and-hold on SKY130 (1.8 V devices), the
front end of a 10-bit, 10 MS/s switched-capacitor converter. Each side samples its input on 1 pF
with bottom-plate sampling through a bootstrapped switch, and in hold the same capacitors are
flipped around a two-stage Miller OTA (PMOS-input folded cascode and class-A common-source
outputs), so the held output equals the sampled input with a gain of one. One switched-capacitor
common-mode loop closes around each stage.

![Block diagram](doc/block_diagram.png)

## Results

Every figure below comes from the `signoff run` of every configuration at commit e822fc0
(`bash .ci/run` on a fresh clone, recorded by `make record` in `runs/record/`), the same records that
`doc/datasheet.md` is generated from. The rows of `signoff/portage_hold.toml` simulate the
extracted OTA core (th_fc_stage and th_out_stage, Magic, capacitance only) with the bias, CMFB and
sampler as schematic, the model rows come from the behavioural model fitted on that netlist, and
the margins come from `signoff/portage_hold_devices.toml`, which is schematic throughout. The
bench named in the last column printed the figure. Rows still missed stand in `signoff/pending`.

| Figure | Limit | tt | ss_cold | ss_hot | ff_hot | Netlist | Bench |
|---|---|---|---|---|---|---|---|
| Hold error, 1.0 V step, worst polarity (%) | at most 0.5 | 0.009 | 0.020 | 0.001 | 0.020 | extracted core | step |
| 0.1 % settling from the start of hold, worst polarity (ns) | at most 40 | 27.88 | 27.37 | 32.57 | 25.53 | extracted core | step |
| 0.1 % settling, stretch (ns) | at most 30 | 27.88 | 27.37 | 32.57 (missed) | 25.53 | extracted core | step |
| Phase margin, differential loop (deg) | at least 60 | 73.1 | 82.3 | 77.4 | 65.6 | extracted core | loop_dm |
| Phase margin, common-mode loops, the lower of 1 and 2 (deg) | at least 60 | 84.6 | 79.4 | 83.1 | 82.1 | extracted core | loop_cm |
| OTA DC gain in the hold configuration (dB) | at least 68 | 105.9 | 108.4 | 97.0 | 97.6 | extracted core | dcgain |
| Offset sigma, 30 fixed seeds, output-referred (mV) | at most 1.5 | 1.22 | | | | extracted core | offset |
| Output noise, sampled and hold, rms (uV) | at most 200 | 191.2 | | | | extracted core | noise |
| Output noise with the sampled part from 2kT(Cs + Cp)/Cs^2 (uV) | at most 200 | 197.4 | | | | extracted core | noise |
| Power at 10 MS/s (mW), th_bias alone 163.8 uA | at most 1.8 | 1.75 | | | | extracted core | power |
| Start-up, output common mode within 20 mV (us) | at most 3 | 1.50 | 1.30 | 1.50 | 1.50 | extracted core | startup |
| Model 0.1 % settling against the transistors (%) | at most 10 | 0.88 | | | | model, extracted core | model |
| Model 0.1 % settling against the transistors, every corner (%) | at most 10 | 0.88 | 3.76 | 1.95 | 17.3 (missed) | model, extracted core | model |
| SFDR of the held output near Nyquist, stretch (dB) | at least 66 | 105.9 | | | | model, extracted core | model |
| Output common mode where the sample is read (mV) | at most 30 | 9.3 | 8.9 | 4.7 | 11.3 | extracted core | step |
| Common-mode kick, ringing (%) | at most 8.8 | 0 | 0 | 0 | 0 | extracted core | loop_cm |
| Common-mode kick, decay against the crossover | at most 2 | 1.15 | 1.15 | 1.18 | 1.23 | extracted core | loop_cm |
| Common-mode return ratio at 1 kHz, the lower of loops 1 and 2 (dB) | at least 6 | 17.9 | 14.3 | 16.1 | 15.2 | extracted core | loop_cm |
| Input switch R spread, 0.31 to 1.31 V (Ohm) | at most 50 | 5.96 | | | | schematic | switch |
| Largest bootstrap device voltage (V) | at most 1.95 | 1.89 | 1.84 | 1.75 | 2.08 (missed) | schematic | switch |
| Tail V_SD above V_dsat (mV) | at least 50 | 238 | 153 | 203 | 206 | schematic | margins |
| Smallest first-stage V_DS - V_dsat (mV) | at least 50 | 79 | 57 | 60 | 55 | schematic | margins |

The common-mode loops are also held to 60 deg at the 17 other ends of the supply and temperature
ranges, with tt, ss and ff devices and with the passives crossed against them
(`signoff/portage_hold_ends.toml`, extracted core, same run). The lowest margin there is 72.7 deg,
loop 1 at ss, 1.62 V, -40 C with low R and C, and at ff, 1.62 V, -40 C it is 77.6 deg.
`runs/crossings.md` lists every end.

The drawn blocks have their own configurations, with tt, ss_cold and ff_hot, from the same run:

| Block | Row | tt | ss_cold | ff_hot | Area | Wiring |
|---|---|---|---|---|---|---|
| th_fc_stage | gm1 at least 1.1 mS | 1.51 | 1.74 | 1.37 | 28830 um2 | 1370 fF |
| th_out_stage | Miller capacitance 2.5 to 3.7 pF a side | 3.20 | 3.58 | 2.85 | 7499 um2 | 526 fF |

signoff's own table marks the rows of `signoff/portage_hold.toml` "met on the schematic" although
their benches simulate the extracted core (the `cells.spice` of each run holds the two cells
"extracted by Magic"), which stands in `signoff/pending` as a tool item. The specification names
the schematic for the dc gain and noise rows; on the schematic the noise bench gave 191.5 uV and
197.2 uV with the physical kT/C at the noise design point before the last resize (`signoff sim
--schematic`, runs/noise_attempts.md), and has not been repeated on this design.

The noise row is judged on the .noise estimate of the noise bench, whose sampled part comes
through the kit's lvt switches, which read about 19% low in power. The bench also prints the
total with the sampled part from 2kT(Cs + Cp)/Cs^2, with Cp (504 fF) read at the track operating
point, and the own row noise_equipartition holds that total to 200 uV. The model takes the sampled
part as 2kT/(beta Cs) with the beta of its loop ratio at 1 kHz and gives 200.3 uV (`runs/model/tt.txt`).

The model figures at the four corners are in `runs/model/` (`make model`, the same circuits and
benches). The model settles in 27.63, 28.40, 33.21 and 29.94 ns at tt, ss_cold, ss_hot and ff_hot,
against 27.88, 27.37, 32.57 and 25.53 ns from the transistors, so at ff_hot it misses the own row
model_agreement_corners (17.3% against 10%), which `signoff/pending` lists with the attempts made.
Its SFDR is 105.9, 92.6, 97.1 and 100.1 dB there. For a 4.84 MHz tone of 0.999 V in 64 coherent samples at tt the transistors gave
106.3 dB and the model 106.8 dB at commit 3650589 (`make sfdr`, `runs/sfdr/tt.txt`, extracted
core). On this design `make sfdr` refuses its record, because the held samples miss the
steady-state check by 11.9 uV against 10 uV, which `signoff/pending` lists.

The rows judge the offset on the 30 fixed seeds that the specification names (1.22 mV). 100 fixed
seeds of the same bench give 1.20 mV at tt, with a 95% interval of 1.05 to 1.39 mV for the sigma
(`make offset-mismatch`, `runs/offset_mismatch_tt.log`, extracted core). Under 30 fixed seeds on
the extracted core every seed settles within 33.66 ns at ss_cold and 35.11 ns at ss_hot. The
output common mode stays within 20.7 mV at ss_hot, and at ss_cold within 22.86 mV but for one
seed, which ends its holds 36.24 mV from VDD/2 and which `signoff/pending` lists (`make
step-mismatch-extracted`, `runs/step_mismatch_extracted_ss_cold.log` and
`runs/step_mismatch_extracted_ss_hot.log`). With each input 0.5 V from VDD/2 the summing plates
dip to -0.57, -0.75, -0.70 and -0.36 V during start-up at tt, ss_cold, ss_hot and ff_hot
(`benches/startup_full.spice`, `runs/startup_full.log`, extracted core). In steady full-scale
operation a plate still reaches -0.11, -0.30 and -0.20 V at tt, ss_cold and ss_hot, 0.04 to 0.11 V
lower than before vcmi was lowered for the tail's margin. No row judges these dips yet, and
`signoff/pending` lists them.

The bias block draws 163.8 uA at tt, reference included (`bias_ua` of the power bench), against
223 uA before the margins of the unity-gain design and the 100 uA aimed for, which
`signoff/pending` lists. `make size TS=30n ESS=0.05 PM=70` reads PM as the least margin over the
corners, aims the two-pole model at 76 deg at tt, and leaves `spice/` as it is: the netlists are
what it writes.

Outside CI, at the crossings of the specification's ranges on the schematic (`runs/crossings.md`,
the design of commit 5cd15fd), every row is met but the bootstrap device voltage at 1.98 V, which
`signoff/pending` lists. The common-mode loops keep at least 76.5 deg there. The schematic step
under 30 mismatch seeds (`runs/step_mismatch_*.log`, commits 9a5f3be and 6e06e1c) is from before
this design point and has not been repeated.

## Use

Two commands set up and run everything on a fresh machine with the kit under `$PDK_ROOT`:

    make bench    # step, loop_dm, loop_cm, noise and offset at tt
    make test     # the Python tests, then signoff run on every configuration in signoff/

Every target that simulates installs the Python packages of `requirements.txt` and draws the
layout first, so each runs on a fresh clone by itself. `CORNER` takes a corner (`ss_cold`) or a
process (`ss`), which picks its corner nearest to `TEMP`, and `TEMP` and `VDD` change the corner's
conditions, so `make bench CORNER=ss TEMP=-40` runs the benches at ss_cold. `JOBS` (default 4)
sets the cores of the `signoff sim` runs. `.ci/run` installs make and ngspice if they are
missing and runs `make test`.

Like `signoff sim`, `make bench` exits non-zero when a row that it prints is missed at that
corner. Every row gates this way, the rows listed in `signoff/pending` among them, except the two
stretch rows (settling_30ns and sfdr), which are printed as missed and gate nothing. A row that
the specification states at tt alone (noise, offset) is judged at the other corners as well.

The times below were taken on a fresh clone with an empty HOME, on 8 cores with nothing else
running, at commit 5018a3e, one target after the other (JOBS=4).

| Target | What it does | Time |
|---|---|---|
| `make bench` | step, loop_dm, loop_cm, noise and offset (30 seeds) at `CORNER`, on the extracted core | 2.5 min at tt, 2.7 min at ss_cold |
| `make test` | the Python tests, then `signoff run` on every configuration in `signoff/` | 31 min for the whole of `.ci/run` on a fresh clone at commit e822fc0 with an empty HOME, of which `signoff/portage_hold_ends.toml` took 6 min; two single-core bench runs shared its last 7 min |
| `make size TS=30n ESS=0.05 PM=70` | solves the settling model for PM as the least margin over the corners (76 deg at tt in the two-pole model), writes the sizes into the tagged lines of `spice/`, and prints the offset estimate part by part (pair, loads, sinks, degeneration resistors, common-mode shares) at the OTA input and the output | 2 s |
| `make layout extract` | draws the OTA core into `build/gds/`, runs DRC in KLayout, extraction in Magic and LVS in netgen on both drawn cells through signoff, then the step on the extracted core at `CORNER` | 1 min |
| `make model CORNER=ff` | fits and runs the model at the corner (extracted core), prints its figures and records them in `runs/model/CORNER.txt`; a rerun with the same figures leaves the record as it is | 2 min |
| `make sfdr` | the 64-sample transistor record at tt and the model's SFDR of the same record, recorded in `runs/sfdr/tt.txt` | 5 min |
| `make switch` | the switch bench at tt and ss_cold | 21 s |
| `make offset-mismatch` | the offset bench under 100 fixed seeds at `CORNER` (default tt) on the extracted core, printing the sigma with its 95% interval and recording each seed in `runs/offset_mismatch_CORNER.log` | 5 min |
| `make step-mismatch-extracted CORNER=ss_cold` | the step under 30 fixed seeds on the extracted core, printing the worst settling, hold error and output common mode of each polarity and recording each seed in `runs/step_mismatch_extracted_CORNER.log` | 6.5 min at ss_hot |
| `make step-mismatch CORNER=tt` | the step under 30 fixed seeds on the schematic, printing settling and o1p - o1n at the end of track | 3 min at tt |
| `make diagram` | redraws `doc/block_diagram.png` | a few seconds |
| `make record` | copies `spec/values.csv` and `spec/table.md` of the finished `signoff run` of every configuration into `runs/record/NAME/`, with a `record.toml` naming the commit, the date and the verdict | a few seconds |
| `make datasheet` | writes `doc/datasheet.md` and its plots in `doc/datasheet/` from `runs/record/`, `runs/model/` and its own `signoff sim` runs in `DATASHEET_RUNS` (default `build/datasheet`), on `JOBS` cores | 3.5 min |

`make model`, `make sfdr` and the two mismatch targets record their run even when a row misses,
and then exit non-zero like `make bench`. `make sfdr` records nothing today, because its post script refuses the record (see `signoff/pending`). A record that would repeat the figures of the one in
the tree is left as it is, so a rerun on the same design leaves `git status` clean.

`python3 -m portage_hold.corners build/signoff/NAME/spec/values.csv signoff/NAME.toml` prints the
worst corner and figure of every row of a finished run, by the direction of each row's limit.
`make datasheet` needs `make record` after a whole `signoff run` of every configuration, the
model parameters in `runs/model/CORNER.txt` from `make model`, and the model bench, and it stops
with the name of whichever is missing before it simulates anything.

## Model

`portage_hold/model.py` is the behavioural model of the track-and-hold. In hold, the first stage
integrates the loop error at w_t with its rate held within the slew rate, and the output follows
it through the rest of the measured loop toward the held value that the OTA gain curve A(v) allows
(v + v_id(v)/beta = v_sampled, with v_id the integral of dv/A). The rest of the loop is a sum of
eight lags fitted to the loop gain of loop_dm. While the first stage slews, the demand beyond the
slew rate is stored, up to the slew rate times the stage's recovery time, and the stage slews on
until the shortfall of the demand has drained it, as its fold node does. In track, each plate
follows the 100 Ohm source through the input switch's R(v) onto 1 pF, so the held samples of a
sine carry the switch's distortion. Noise is the hold-mode density integrated plus 2kT/(beta Cs),
and the offset is the sigma of a short fixed-seed loop.

The `model` bench of `signoff/portage_hold.toml` (`portage_hold/model_bench.py`) fits the model
at one corner from decks that it runs itself on the same netlists as the other benches:
- w_t as |L| f from 1/150 to 1/15 of the crossover, and the lags from the whole loop_dm curve (the
  bench refuses a fit more than 10% off between 1/40 and 10 times the crossover),
- beta from loop_dm over the OTA gain at 1 kHz, and the slew rate from 20% to 60% of the
  transistor step,
- the recovery time from `benches/model_slew.spice`, the fold stage alone with its input held at a
  1.0 V step's summing-node swing and then returned to zero,
- the gain curve over +/-1.0 V and the hold noise density from `benches/model_hold.spice`,
- R(v) about VDD/2 from the switch bench, and the offset sigma from seeds 1 to 8 of the offset
  deck.

It runs the transistor step as well, and prints `ts_error_pct`, the model's 0.1% settling time
against the transistors', `sfdr_db` for a 4.99 MHz tone of 0.999 V in 1024 coherent samples, and
`sfdr_short_db` for the 4.84 MHz tone of a 64-sample record. Each printed figure says whether it
is a model parameter, a model figure or the transistors'. The rows model_agreement (tt, the
specification's) and model_agreement_corners (every corner, own) hold `ts_error_pct` to 10%.

`make sfdr` runs the same 64-sample record through the transistors at tt
(`benches/sfdr_record.spice`, the step bench's fixture with eight warm-up periods, reltol 1e-5),
reads each held sample where phi2 starts to fall, as the next stage would, and writes both SFDRs
to `runs/sfdr/tt.txt`. The post refuses a record whose early samples are not the opposites of
those half a record later within 10 uV, so a record taken before the steady state prints no
figure.

## Sign-off

The project needs `signoff`, the sign-off tool installed on this machine, and ngspice with the
sky130A kit. Only `SIGNOFF PASS`, the last line of `signoff run`, is signed off. The design ends in
`SIGNOFF OPEN`: what is not met or not built yet is listed in `signoff/pending`.

| Configuration | Kind | Contents |
|---|---|---|
| `signoff/portage_hold.toml` | models | the locked rows and the own rows, on the extracted OTA core |
| `signoff/portage_hold_devices.toml` | models | device-level rows (saturation margins) on the schematic, where devices keep their names |
| `signoff/portage_hold_ends.toml` | models | the common-mode margins at 17 ends of the supply and temperature ranges, on the extracted OTA core |
| `signoff/th_fc_stage.toml`, `signoff/th_out_stage.toml` | analog | DRC, LVS and extraction of each drawn block, and one row on it |

## Layout

The OTA core is drawn by `layout/ota_core.py`, which reads every device size from
`spice/th_fc_stage.spice` and `spice/th_out_stage.spice`, so a new size is drawn at the next
`make layout`. Each drawn cell has its own configuration of kind analog in `signoff/`, with one
row on an extracted bench.

![OTA core layout](doc/layout.png)

The picture shows th_fc_stage (left) and th_out_stage (right) as drawn at commit 1ce4e27 (the last change of the layout script), written
by `scripts/layout_picture.py` from the GDS of `make layout`.

- In th_fc_stage the input pair is one row of two-finger units in the order ABBABAAB, sources
  outward, in its own n-well on tail. A dummy finger on tail closes each end, and the tail
  device is split into halves on both sides. The fold sinks with their common-mode shares, the
  cascodes with the o1 reset switches, and the loads in two rows are interdigitated about the same
  centre line, so the p and n nets see mirrored wiring. The two fold-sink degeneration resistors
  (res_high_po, 714 Ohm) lie side by side below the loads.
- In th_out_stage the eight Miller units lie in one row in the order PNNPNPPN. Each side's
  plates reach its own channel, p above and n below, so the array is the same for both sides
  turned through 180 degrees. The two nulling resistors lie side by side on the array's centre
  line, between the array and the drivers. The two 0.5 pF output capacitors lie beyond the array,
  bottom plates on the output channels.

The areas and rows of both cells are in the second table of the results.

In the extracted netlist Magic adds about 34 fF of wiring a Miller unit from zp to voutp, between
the met4 over each top plate and the met3 bottom plate, on top of the kit's MIM model. The same
bench gives 3.03 pF on the schematic (`signoff sim signoff/th_out_stage.toml out_cc --schematic`),
so the extracted Miller capacitance reads about 4.6% higher.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| ibias | input | 10 uA reference current sunk into the IP |
| phi1, phi2 | input | track and hold phases, non-overlapping, CMOS levels |
| vinp, vinn | input | analog input, common mode VDD/2, 1.0 V differential full scale |
| voutp, voutn | output | held output, 1 pF load per side |

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit per block, the OTA and the top level |
| `layout/` | the layout script of the OTA core |
| `benches/` | ngspice decks, their shared hold fixture and start, and the post scripts of the step, loop_cm, startup_full and sfdr_record benches |
| `portage_hold/` | sizing flow, settling model, gm/ID tables reader, settling extractor, kick, start-up and held-record measurements, corner resolver, behavioural model and its bench, worst-corner picker, run records |
| `data/gmid/` | gm/ID tables generated by `scripts/gmid_sweep.py` |
| `doc/` | datasheet (generated), design notes, design review, block diagram, layout picture |
| `runs/` | recorded hand runs, the crossings, the offset and the step under mismatch, the full-scale start-up, the model runs (`runs/model/`), the SFDR record (`runs/sfdr/`) and the records of the sign-off runs (`runs/record/`) |
| `scripts/` | the datasheet, the records of the model, SFDR and mismatch runs, the schematic step under mismatch, the gm/ID sweep and the pictures |
| `tests/faults/` | planted faults that the sign-off runs apply to a copy |
