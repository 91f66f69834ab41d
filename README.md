# portage-hold

portage-hold is a fully differential flip-around track-and-hold on SKY130 (1.8 V devices), the
front end of a 10-bit, 10 MS/s switched-capacitor converter. Each side samples its input on 1 pF
with bottom-plate sampling through a bootstrapped switch, and in hold the same capacitors are
flipped around a two-stage Miller OTA (PMOS-input folded cascode and class-A common-source
outputs), so the held output equals the sampled input with a gain of one. One switched-capacitor
common-mode loop closes around each stage.

![Block diagram](doc/block_diagram.png)

## Results

Every figure below comes from the `signoff run` of every configuration at commit e13fe0c
(`make test`, recorded by `make record` in `runs/record/`), the same records that
`doc/datasheet.md` is generated from. The rows of `signoff/portage_hold.toml` simulate the
extracted OTA core (th_fc_stage and th_out_stage, Magic, capacitance only) with the bias, CMFB and
sampler as schematic, the model rows come from the behavioural model fitted on that netlist, and
the margins come from `signoff/portage_hold_devices.toml`, which is schematic throughout. The
bench named in the last column printed the figure. Rows still missed stand in `signoff/pending`.

| Figure | Limit | tt | ss_cold | ss_hot | ff_hot | Netlist | Bench |
|---|---|---|---|---|---|---|---|
| Hold error, 1.0 V step, worst polarity (%) | at most 0.5 | 0.012 | 0.015 | 0.015 | 0.008 | extracted core | step |
| 0.1 % settling from the start of hold, worst polarity (ns) | at most 40 | 30.52 | 34.24 | 37.45 | 33.48 | extracted core | step |
| 0.1 % settling, stretch (ns) | at most 30 | 30.52 (missed) | 34.24 (missed) | 37.45 (missed) | 33.48 (missed) | extracted core | step |
| Phase margin, differential loop (deg) | at least 60 | 71.3 | 79.4 | 73.9 | 64.5 | extracted core | loop_dm |
| Phase margin, common-mode loops 1 and 2 (deg) | at least 60 | 86.5, 110.2 | 83.3, 106.4 | 87.3, 110.9 | 82.0, 105.7 | extracted core | loop_cm |
| OTA DC gain in the hold configuration (dB) | at least 68 | 107.1 | 109.9 | 99.3 | 100.1 | extracted core | dcgain |
| Offset sigma, 30 fixed seeds, output-referred (mV) | at most 1.5 | 1.37 | | | | extracted core | offset |
| Output noise, sampled and hold, rms (uV) | at most 200 | 193.7 | | | | extracted core | noise |
| Power at 10 MS/s (mW) | at most 1.8 | 1.70 | | | | extracted core | power |
| Start-up, output common mode within 20 mV (us) | at most 3 | 1.80 | 1.70 | 1.80 | 1.60 | extracted core | startup |
| Model 0.1 % settling against the transistors (%) | at most 10 | 4.56 | | | | model, extracted core | model |
| SFDR of the held output near Nyquist, stretch (dB) | at least 66 | 106.5 | | | | model, extracted core | model |
| Output common mode where the sample is read (mV) | at most 30 | 1.5 | 12.9 | 4.2 | 1.6 | extracted core | step |
| Common-mode kick, ringing (%) | at most 8.8 | 0.008 | 0.004 | 0.004 | 0.009 | extracted core | loop_cm |
| Common-mode kick, decay against the crossover | at most 2 | 1.22 | 1.25 | 1.18 | 1.32 | extracted core | loop_cm |
| Input switch R spread, 0.31 to 1.31 V (Ohm) | at most 50 | 5.96 | | | | schematic | switch |
| Largest bootstrap device voltage (V) | at most 1.95 | 1.89 | 1.84 | 1.75 | 2.08 (missed) | schematic | switch |
| Tail V_SD above V_dsat (mV) | at least 50 | 140 | 118 | 141 | 112 | schematic | margins |
| Smallest first-stage V_DS - V_dsat (mV) | at least 50 | 118 | 71 | 81 | 75 | schematic | margins |

The drawn blocks have their own configurations, with tt, ss_cold and ff_hot, from the same run:

| Block | Row | tt | ss_cold | ff_hot | Area | Wiring |
|---|---|---|---|---|---|---|
| th_fc_stage | gm1 at least 1.1 mS | 1.38 | 1.60 | 1.25 | 20386 um2 | 1214 fF |
| th_out_stage | Miller capacitance 2.5 to 3.7 pF a side | 3.17 | 3.55 | 2.81 | 7514 um2 | 515 fF |

signoff's own table marks the rows of `signoff/portage_hold.toml` "met on the schematic" although
their benches simulate the extracted core (the `cells.spice` of each run holds the two cells
"extracted by Magic"), which stands in `signoff/pending` as a tool item. The specification names
the schematic for the dc gain and noise rows. On the schematic alone the same benches give 99.2 to
109.9 dB of dc gain and 195.9 uV of noise (`signoff sim --schematic`, commit 7a2c2e0).

The noise row is judged on the .noise estimate of the noise bench, which puts the sampled charge at
100.9 uV. The model takes it as 2kT/(beta Cs), 115.6 uV, and its total is 201.9 uV
(`runs/model/tt.txt`). The kit's .noise reads an lvt switch's kT/C about 19% low in power, so the
margin of the noise row is within the spread of the two estimates, as `signoff/pending` says.

The model figures at the four corners are in `runs/model/` (`make model`). At tt the model settles
in 29.13 ns against 30.52 ns from the transistors. At the other corners it is 11.6 to 23.5% faster,
because the transistors ring more after slewing than the fitted two-pole loop
(`doc/design_notes.md`).

Outside CI the crossings of the specification's ranges meet every row but the bootstrap device
voltage at 1.98 V (`runs/crossings.md`, commit 7a2c2e0). On the schematic the step under 30
mismatch seeds settles within 36.2 ns at ss_hot, the slowest corner (`runs/step_mismatch_ss_hot.log`,
commit 6e06e1c). The runs at tt and ss_cold (28.1 and 33.0 ns, `runs/step_mismatch_tt.log` and
`runs/step_mismatch_ss_cold.log`) are from commit 9a5f3be, before the noise design point, and have
not been repeated.

## Use

Two commands set up and run everything on a fresh machine with the kit under `$PDK_ROOT`:

    make bench    # step, loop_dm, loop_cm, noise and offset at tt
    make test     # the Python tests, then signoff run on every configuration in signoff/

`CORNER` takes a corner (`ss_cold`) or a process (`ss`), which picks its corner nearest to `TEMP`;
`TEMP` and `VDD` change the corner's conditions, so `make bench CORNER=ss TEMP=-40` runs the
benches at ss_cold. Like `signoff sim`, `make bench` exits non-zero while a row that it prints is
missed at that corner. The noise row belongs to tt, and at other corners it is judged as well. `.ci/run` installs the Python packages of `requirements.txt` (and make or
ngspice if missing) and runs `make test`. Other targets:

| Target | What it does |
|---|---|
| `make size TS=30n ESS=0.05 PM=75` | solves the settling model and writes the sizes into the tagged lines of `spice/` |
| `make switch` | the switch bench at tt and ss_cold |
| `make step-mismatch CORNER=tt` | the step under 30 fixed mismatch seeds, printing settling and o1p - o1n at the end of track |
| `make diagram` | redraws `doc/block_diagram.png` |
| `make layout` | draws the OTA core into `build/gds/` |
| `make extract` | DRC, extraction and LVS of the two drawn cells through signoff, then the step on the extracted core at `CORNER` |
| `make model CORNER=ff` | fits and runs the model at the corner (extracted core), prints its figures and records them in `runs/model/CORNER.txt` |
| `make record` | copies `spec/values.csv` and `spec/table.md` of the finished `signoff run` of every configuration into `runs/record/NAME/`, with a `record.toml` naming the commit, the date and the verdict |
| `make datasheet` | writes `doc/datasheet.md` and its plots in `doc/datasheet/` from `runs/record/`, `runs/model/` and its own `signoff sim` runs in `DATASHEET_RUNS` (default `build/datasheet`), on `JOBS` cores |

`make model` records its run even when a row misses at that corner, and then exits non-zero like
`make bench` (model_agreement, a tt row, misses at ss_hot, where the model is 23.5% fast).

`python3 -m portage_hold.corners build/signoff/NAME/spec/values.csv signoff/NAME.toml` prints the
worst corner and figure of every row of a finished run, by the direction of each row's limit.
`make datasheet` needs `make record` after a whole `signoff run` of every configuration, the
model parameters in `runs/model/CORNER.txt` from `make model`, and the model bench, and it stops
with the name of whichever is missing before it simulates anything.

## Model

`portage_hold/model.py` is the behavioural model of the track-and-hold. In hold, the first stage
integrates the loop error at w_t with its rate held within the slew rate, and the output follows
through the second pole p2, toward the held value that the OTA gain curve A(v) allows
(v + v_id(v)/beta = v_sampled, with v_id the integral of dv/A). In track, each plate follows the
100 Ohm source through the input switch's R(v) onto 1 pF, so the held samples of a sine carry the
switch's distortion. Noise is the hold-mode density integrated plus 2kT/(beta Cs), and the offset
is the sigma of a short fixed-seed loop.

The `model` bench of `signoff/portage_hold.toml` (`portage_hold/model_bench.py`) fits it at one
corner from decks that it runs itself on the same netlists as the other benches: w_t and p2 from
the crossover and margin of loop_dm, beta from loop_dm over the OTA gain at 1 kHz, the slew rate
from 20% to 60% of the transistor step, the gain curve over +/-1.0 V and the hold noise density
from `benches/model_hold.spice`, R(v) about VDD/2 from the switch bench, and the offset sigma from
seeds 1 to 8 of the offset deck. It runs the transistor step as well, and prints
`ts_error_pct`, the model's 0.1% settling time against the transistors', and `sfdr_db` for a
4.99 MHz tone of 0.999 V in 1024 coherent samples. Each printed figure says whether it is a model
parameter, a model figure or the transistors'.

## Sign-off

The project needs `signoff`, the sign-off tool installed on this machine, and ngspice with the
sky130A kit. Only `SIGNOFF PASS`, the last line of `signoff run`, is signed off. The design ends in
`SIGNOFF OPEN`: what is not met or not built yet is listed in `signoff/pending`.

| Configuration | Kind | Contents |
|---|---|---|
| `signoff/portage_hold.toml` | models | the locked rows and the own rows, on the extracted OTA core |
| `signoff/portage_hold_devices.toml` | models | device-level rows (saturation margins) on the schematic, where devices keep their names |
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
| `benches/` | ngspice decks, their shared hold fixture and start, and the step bench's settling extractor |
| `portage_hold/` | sizing flow, settling model, gm/ID tables reader, settling extractor, corner resolver, behavioural model and its bench, worst-corner picker, run records |
| `data/gmid/` | gm/ID tables generated by `scripts/gmid_sweep.py` |
| `doc/` | datasheet (generated), design notes, design review, block diagram, layout picture |
| `runs/` | recorded hand runs, the crossings, the step under mismatch, the model runs (`runs/model/`) and the records of the sign-off runs (`runs/record/`) |
| `tests/faults/` | planted faults that the sign-off runs apply to a copy |
