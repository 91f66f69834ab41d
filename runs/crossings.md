# Crossings

The corners of the locked configuration pair slow and fast devices with a matching supply and
passives. Before the corners were closed, each block's short bench, the step and the start-up
were run once at the crossings that the specification's ranges allow. The configuration is
`runs/crossings.toml`, a copy of the bench list with four corners of its own and copies of the
rows. It is not run by CI.

    signoff sim runs/crossings.toml step startup loop_dm loop_cm dcgain margins switch fc_gm out_cc \
        --corner ff_hot_1v62,ff_cold_1v98,ss_hot_low_rc,ff_hot_high_rc -j 8

## Commit 747bd19

The margins of the unity-gain design (commit 747bd19, the same design as the records in
`runs/record/`) were run at the same crossings on the schematic (`signoff sim ... -j 4`, 139 s).

| Figure | Limit | ff_hot_1v62 | ff_cold_1v98 | ss_hot_low_rc | ff_hot_high_rc |
|---|---|---|---|---|---|
| Settling, both polarities (ns) | at most 40 | 28.4 | 22.4 | 25.7 | 29.4 |
| Hold error (%) | at most 0.5 | 0.008 | 0.025 | 0.005 | 0.017 |
| Output common mode at the sample (mV) | at most 30 | 7.5 | 13.0 | 4.3 | 10.3 |
| Start-up (us) | at most 3 | 2.80 | 2.10 | 2.60 | 2.90 |
| Phase margin, differential (deg) | at least 60 | 64.9 | 68.8 | 67.5 | 75.5 |
| Phase margin, common-mode loops, the lower (deg) | at least 60 | 60.4 | 48.4 (missed) | 54.0 (missed) | 82.7 |
| Return ratio at 1 kHz, the lower loop (dB) | at least 6 | 6.6 | 3.2 (missed) | 5.2 (missed) | 16.2 |
| DC gain (dB) | at least 68 | 96.6 | 109.2 | 98.5 | 95.8 |
| Tail margin (mV) | at least 50 | 94.4 | 122.3 | 84.9 | 172.7 |
| Smallest first-stage margin (mV) | at least 50 | 59.2 | 54.6 | 58.7 | 52.6 |
| Largest bootstrap device voltage (V) | at most 1.95 | 1.71 | 2.08 | 1.72 | 2.08 |
| Input switch R spread (Ohm) | at most 50 at tt | 10.1 | 2.4 | 13.9 | 5.6 |
| First-stage gm1 (mS) | at least 1.1 | 1.34 | 1.78 | 1.34 | 1.36 |
| Miller capacitance (pF) | 2.5 to 3.7 | 2.70 | 2.70 | 2.70 | 3.44 |

The common-mode loops miss their margin and their return ratio at ff_cold_1v98 and ss_hot_low_rc,
which `signoff/pending` lists. The kick figures were not printed, because the loop_cm bench of
`runs/crossings.toml` has no post script. A main sink of 1.42 I_D1 in place of 1.485 gave 64.7 deg
and 7.9 dB at ff_cold_1v98 and 56.9 deg and 6.1 dB at ss_hot_low_rc on a scratch copy, but moved
the model's settling at ff_hot 18.7% from the transistors, and is not in the design.

## Commit 7a2c2e0

The figures below are from the schematic of commit 7a2c2e0, the noise design point with the
degenerated fold sinks and 0.5 pF more on each output (`signoff sim ... --out` with `-j 3`). The
first run, at commit 71a9f0f before that design point, met the same rows.

| Crossing | Process, supply, temperature, R and C |
|---|---|
| ff_hot_1v62 | ff, 1.62 V, 85 C, low (fast and hot at the low supply) |
| ff_cold_1v98 | ff, 1.98 V, -40 C, low (fast and cold at the high supply) |
| ss_hot_low_rc | ss, 1.62 V, 85 C, low (slow devices, fast passives) |
| ff_hot_high_rc | ff, 1.98 V, 85 C, high (fast devices, slow passives) |

| Figure | Limit | ff_hot_1v62 | ff_cold_1v98 | ss_hot_low_rc | ff_hot_high_rc |
|---|---|---|---|---|---|
| Settling, both polarities (ns) | at most 40 | 33.0 | 24.3 | 27.9 | 32.9 |
| Hold error (%) | at most 0.5 | 0.018 | 0.014 | 0.006 | 0.003 |
| Output common mode at the sample (mV) | at most 30 | 1.0 | 0.1 | 4.9 | 2.3 |
| Start-up (us) | at most 3 | 1.50 | 1.50 | 1.50 | 1.80 |
| Phase margin, differential (deg) | at least 60 | 63.7 | 69.5 | 64.9 | 74.6 |
| Phase margin, loops 1 and 2 (deg) | at least 60 | 80.8, 103.9 | 82.6, 106.2 | 77.8, 100.4 | 90.4, 113.9 |
| Kick decay against the crossover | at most 2 | 1.33 | 1.26 | 1.34 | 1.17 |
| Kick ringing (%) | at most 8.8 | 0.01 | 0.01 | 0.01 | 0.01 |
| DC gain (dB) | at least 68 | 98.8 | 112.0 | 100.3 | 98.4 |
| Tail margin (mV) | at least 50 | 102.0 | 125.0 | 92.3 | 178.9 |
| Smallest first-stage margin (mV) | at least 50 | 83.2 | 98.3 | 90.3 | 62.5 |
| Largest bootstrap device voltage (V) | at most 1.95 | 1.71 | 2.08 | 1.72 | 2.08 |
| Input switch R spread (Ohm) | at most 50 at tt | 10.1 | 2.4 | 13.9 | 5.6 |
| First-stage gm1 (mS) | at least 1.1 | 1.22 | 1.64 | 1.22 | 1.25 |
| Miller capacitance (pF) | 2.5 to 3.7 | 2.67 | 2.67 | 2.67 | 3.41 |

Every row is met at every crossing but the bootstrap device voltage at 1.98 V. That is the 1.98 V
supply above the kit's stated 1.95 V plus the same edge overshoot as at ff_hot, and it stands in
`signoff/pending`. No crossing needed a row of its own.

Two crossings broke on the way and were mended in the benches, not in the circuit:
- At ff_cold_1v98 the static-hold .op of loop_dm, dcgain and margins fell back to gmin stepping and
  landed on the latched hold, 703 mV from the clocked state. The hold fixture now guides .op to the
  clocked o1 through 1 kOhm and 1 GH and refuses the result when the guides carry more than 1 uA
  (they carry 135 nA there).
- The common-mode kick then read a slow drift as a 433 ns decay, because the static hold relaxes
  from the guided state. The kick is now measured against the same static hold run without it.
