# portage-hold

portage-hold is a fully differential flip-around track-and-hold on SKY130 (1.8 V devices), the
front end of a 10-bit, 10 MS/s switched-capacitor converter. Each side samples its input on 1 pF
with bottom-plate sampling through a bootstrapped switch, and in hold the same capacitors are
flipped around a two-stage Miller OTA (PMOS-input folded cascode and class-A common-source
outputs), so the held output equals the sampled input with a gain of one. One switched-capacitor
common-mode loop closes around each stage.

![Block diagram](doc/block_diagram.png)

## Results

All figures are from the schematic (the OTA core is drawn, but these rows still simulate its
schematic), at tt (1.8 V, 27 C), from one run of `bash .ci/run` (`signoff run
signoff/portage_hold.toml`) on a clean clone of commit 764f4ec. The run column names the bench
whose log gave the figure. Rows missed at tt or at other corners stand in
`signoff/pending` with their reasons.

| Figure | Limit | tt | Netlist | Run |
|---|---|---|---|---|
| Hold error, 1.0 V step, both polarities | at most 0.5 % | 0.003 % | schematic | step bench |
| 0.1 % settling from the start of hold | at most 40 ns | 26.8 ns | schematic | step bench |
| Phase margin, differential loop | at least 60 deg | 65.3 deg (UGF 46 MHz) | schematic | loop_dm bench |
| Phase margin, common-mode loops 1 and 2 | at least 60 deg | 89.7 and 103.6 deg | schematic | loop_cm bench |
| OTA DC gain in the hold configuration | at least 68 dB | 107 dB | schematic | dcgain bench |
| Offset sigma, 30 fixed seeds, output-referred | at most 1.5 mV | 1.42 mV | schematic | offset bench |
| Output noise, sampled and hold, rms | at most 200 uV | 233 uV (missed) | schematic | noise bench |
| Power at 10 MS/s | at most 1.8 mW | 1.45 mW | schematic | power bench |
| Start-up, output common mode within 20 mV | at most 3 us | 2.40 us | schematic | startup bench |
| Input switch R spread, 0.31 to 1.31 V | at most 50 Ohm | 7.1 Ohm | schematic | switch bench |

## Use

Two commands set up and run everything on a fresh machine with the kit under `$PDK_ROOT`:

    make bench    # the step bench at tt (CORNER, TEMP and VDD choose other conditions)
    make test     # the Python tests, then signoff run on every configuration in signoff/

`.ci/run` installs the Python packages of `requirements.txt` (and make or ngspice if missing) and
runs `make test`. Other targets:

| Target | What it does |
|---|---|
| `make size TS=30n ESS=0.05 PM=75` | solves the settling model and writes the sizes into the tagged lines of `spice/` |
| `make switch` | the switch bench at tt and ss_cold |
| `make step-mismatch CORNER=tt` | the step under 30 fixed mismatch seeds, printing settling and o1p - o1n at the end of track |
| `make diagram` | redraws `doc/block_diagram.png` |
| `make layout` | draws the OTA core into `build/gds/` |
| `make extract` | DRC, extraction and LVS of the two drawn cells through signoff |

## Sign-off

The project needs `signoff`, the sign-off tool installed on this machine, and ngspice with the
sky130A kit. Only `SIGNOFF PASS`, the last line of `signoff run`, is signed off. The first cut ends
in `SIGNOFF OPEN`: what is not met or not built yet is listed in `signoff/pending`.

## Layout

The OTA core is drawn by `layout/ota_core.py`, which reads every device size from
`spice/th_fc_stage.spice` and `spice/th_out_stage.spice`, so a new size is drawn at the next
`make layout`. Each drawn cell has its own configuration of kind analog in `signoff/`, with one
row on an extracted bench.

![OTA core layout](doc/layout.png)

The picture shows th_fc_stage (left) and th_out_stage (right) as drawn at commit 49af8cb, written
by `scripts/layout_picture.py` from the GDS of `make layout`.

- In th_fc_stage the input pair is one row of two-finger units in the order ABBABAAB, sources
  outward, in its own n-well on tail. A dummy finger on tail closes each end, and the tail
  device is split into halves on both sides. The fold sinks with their common-mode shares, the
  cascodes with the o1 equaliser, and the loads in two rows are interdigitated about the same
  centre line, so the p and n nets see mirrored wiring.
- In th_out_stage the eight Miller units lie in one row in the order PNNPNPPN. Each side's
  plates reach its own channel, p above and n below, so the array is the same for both sides
  turned through 180 degrees. The two nulling resistors lie side by side on the array's centre
  line, between the array and the drivers.

| Cell | Area | Wiring | Row, extracted, tt | Run |
|---|---|---|---|---|
| th_fc_stage | 9367 um2 | 991 fF | gm1 1.36 mS (at least 1.1) | `signoff run signoff/th_fc_stage.toml` at 49af8cb |
| th_out_stage | 5346 um2 | 443 fF | Miller capacitance 3.17 pF a side (2.5 to 3.7) | `signoff run signoff/th_out_stage.toml` at 49af8cb |

In the extracted netlist of that run, Magic adds 137 fF of wiring from zp to voutp (34 fF a
unit, between the met4 over each top plate and the met3 bottom plate) on top of the kit's MIM
model. The same bench gives 3.03 pF on the schematic (`signoff sim signoff/th_out_stage.toml
out_cc --schematic`), so the extracted Miller capacitance reads 4.6% higher.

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
| `benches/` | ngspice decks, and the step bench's settling extractor |
| `portage_hold/` | sizing flow, settling model, gm/ID tables reader, settling extractor |
| `data/gmid/` | gm/ID tables generated by `scripts/gmid_sweep.py` |
| `doc/` | design notes, design review, block diagram |
| `runs/` | recorded hand runs |
