# Crossings

The corners of the locked configuration pair slow and fast devices with a matching supply and
passives. Before the corners were closed, each block's short bench, the step and the start-up
were run once at the crossings that the specification's ranges allow. The configuration is
`runs/crossings.toml`, a copy of the bench list with four corners of its own and copies of the
rows. It is not run by CI.

    signoff sim runs/crossings.toml step startup loop_dm loop_cm dcgain margins switch fc_gm out_cc \
        --corner ff_hot_1v62,ff_cold_1v98,ss_hot_low_rc,ff_hot_high_rc -j 8

The common-mode loops are also held to 60 deg at every end of the supply and temperature ranges by
`signoff/portage_hold_ends.toml`, which CI runs. Its 17 corners include the four crossings below.

## Common-mode loops at the ends of the ranges

`signoff run signoff/portage_hold_ends.toml` (extracted OTA core, Magic, capacitance only, with the
schematic bias, CMFB and sampler; 5 min 18 s and 5 min 55 s on 8 cores), on commit 78cfc19 and on
the design of commit 5cd15fd. The limit is 60 deg on each loop. Every end now holds it, the worst
being loop 1 at ss_cold_low_rc with 72.7 deg. The return ratios and the kick decay are printed
by the same runs and judged by no row of this configuration.

| End | Devices, supply, temperature, R and C | Loops 1 and 2 on commit 78cfc19 (deg) | Loops 1 and 2 now (deg) | Lower return ratio at 1 kHz now (dB) | Slower kick decay now |
|---|---|---|---|---|---|
| tt_cold_1v62 | tt, 1.62 V, -40 C, typical | 61.5, 83.1 | 79.3, 101.1 | 13.7 | 1.20 |
| tt_cold_1v98 | tt, 1.98 V, -40 C, typical | 71.5, 93.9 | 85.5, 106.9 | 19.6 | 1.11 |
| tt_hot_1v62 | tt, 1.62 V, 85 C, typical | 70.9, 91.8 | 82.0, 104.9 | 15.1 | 1.21 |
| tt_hot_1v98 | tt, 1.98 V, 85 C, typical | 73.8, 94.7 | 85.0, 107.5 | 18.0 | 1.16 |
| ss_cold_1v98 | ss, 1.98 V, -40 C, high | 78.6, 100.2 | 86.9, 108.1 | 21.5 | 1.09 |
| ss_hot_1v98 | ss, 1.98 V, 85 C, high | 79.6, 100.3 | 86.7, 109.0 | 20.0 | 1.13 |
| ff_cold_1v62 | ff, 1.62 V, -40 C, low | 24.0 (missed), 44.0 (missed) | 77.6, 99.5 | 12.5 | 1.26 |
| ff_hot_1v62 | ff, 1.62 V, 85 C, low | 58.6 (missed), 78.3 | 79.5, 102.5 | 13.3 | 1.27 |
| ff_cold_1v98 | ff, 1.98 V, -40 C, low | 45.5 (missed), 68.9 | 83.2, 104.7 | 17.0 | 1.15 |
| ss_cold_low_rc | ss, 1.62 V, -40 C, low | 36.9 (missed), 53.7 (missed) | 72.7, 93.3 | 10.4 | 1.23 |
| ss_hot_low_rc | ss, 1.62 V, 85 C, low | 52.6 (missed), 70.2 | 76.0, 98.3 | 11.4 | 1.26 |
| ss_cold_1v98_low_rc | ss, 1.98 V, -40 C, low | 55.7 (missed), 76.0 | 82.3, 103.2 | 16.0 | 1.15 |
| ss_hot_1v98_low_rc | ss, 1.98 V, 85 C, low | 56.6 (missed), 74.9 | 80.0, 102.0 | 13.7 | 1.21 |
| ff_cold_1v62_high_rc | ff, 1.62 V, -40 C, high | 71.6, 94.8 | 82.8, 105.1 | 16.5 | 1.16 |
| ff_hot_1v62_high_rc | ff, 1.62 V, 85 C, high | 79.5, 101.2 | 85.4, 108.7 | 18.3 | 1.17 |
| ff_cold_high_rc | ff, 1.98 V, -40 C, high | 78.2, 101.5 | 87.2, 109.0 | 22.6 | 1.08 |
| ff_hot_high_rc | ff, 1.98 V, 85 C, high | 81.6, 103.2 | 87.8, 110.7 | 21.8 | 1.13 |

## Commit 5cd15fd

The design of commit 5cd15fd (shares at a set 2 uA, the tail 0.24 V above V_dsat at tt) at the same
crossings on the schematic (`signoff sim ... -j 8`, 201 s, run at commit 123433c). The kick figures
are not printed here, because the loop_cm bench of `runs/crossings.toml` has no post script. The
runs above print them at the same four corners on the extracted core.

| Figure | Limit | ff_hot_1v62 | ff_cold_1v98 | ss_hot_low_rc | ff_hot_high_rc |
|---|---|---|---|---|---|
| Settling, both polarities (ns) | at most 40 | 24.95, 28.09 | 22.25, 22.30 | 25.61, 25.65 | 28.72, 29.14 |
| Hold error (%) | at most 0.5 | 0.016 | 0.022 | 0.007 | 0.010 |
| Output common mode at the sample (mV) | at most 30 | 8.1 | 5.6 | 5.0 | 9.9 |
| Start-up (us) | at most 3 | 1.40 | 1.90 | 1.40 | 1.60 |
| Phase margin, differential (deg) | at least 60 | 65.2 | 69.3 | 67.8 | 75.9 |
| Phase margin, common-mode loops, the lower (deg) | at least 60 | 80.0 | 83.5 | 76.5 | 87.9 |
| Return ratio at 1 kHz, the lower loop (dB) | at least 6 | 13.7 | 17.4 | 11.7 | 22.2 |
| DC gain (dB) | at least 68 | 96.4 | 110.2 | 98.3 | 95.3 |
| Tail margin (mV) | at least 50 | 173.9 | 214.9 | 156.7 | 307.4 |
| Smallest first-stage margin (mV) | at least 50 | 60.2 | 64.7 | 60.0 | 54.0 |
| Largest bootstrap device voltage (V) | at most 1.95 | 1.71 | 2.08 (missed) | 1.72 | 2.08 (missed) |
| Input switch R spread (Ohm) | at most 50 at tt | 10.1 | 2.4 | 13.9 | 5.6 |
| First-stage gm1 (mS) | at least 1.1 | 1.34 | 1.79 | 1.34 | 1.36 |
| Miller capacitance (pF) | 2.5 to 3.7 | 2.70 | 2.70 | 2.70 | 3.44 |

Every row is met at every crossing but the bootstrap device voltage at 1.98 V, which
`signoff/pending` lists. The common-mode loops, which missed at ff_cold_1v98 and ss_hot_low_rc on
commit 747bd19, keep at least 76.5 deg.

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
