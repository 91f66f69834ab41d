# Crossings

The corners of the locked configuration pair slow and fast devices with a matching supply and
passives. Before the corners were closed, each block's short bench, the step and the start-up
were run once at the crossings that the specification's ranges allow. The configuration is
`runs/crossings.toml`, a copy of the bench list with four corners of its own and copies of the
rows. It is not run by CI.

    signoff sim runs/crossings.toml step startup loop_dm loop_cm dcgain margins switch fc_gm out_cc \
        --corner ff_hot_1v62,ff_cold_1v98,ss_hot_low_rc,ff_hot_high_rc -j 8

All figures are from the schematic of commit 71a9f0f.

| Crossing | Process, supply, temperature, R and C |
|---|---|
| ff_hot_1v62 | ff, 1.62 V, 85 C, low (fast and hot at the low supply) |
| ff_cold_1v98 | ff, 1.98 V, -40 C, low (fast and cold at the high supply) |
| ss_hot_low_rc | ss, 1.62 V, 85 C, low (slow devices, fast passives) |
| ff_hot_high_rc | ff, 1.98 V, 85 C, high (fast devices, slow passives) |

| Figure | Limit | ff_hot_1v62 | ff_cold_1v98 | ss_hot_low_rc | ff_hot_high_rc |
|---|---|---|---|---|---|
| Settling, both polarities (ns) | at most 40 | 26.4 | 22.3 | 27.8 | 28.8 |
| Hold error (%) | at most 0.5 | 0.019 | 0.015 | 0.005 | 0.010 |
| Output common mode at the sample (mV) | at most 30 | 1.4 | 1.0 | 1.7 | 2.9 |
| Start-up (us) | at most 3 | 1.70 | 1.60 | 1.70 | 1.80 |
| Phase margin, differential (deg) | at least 60 | 68.9 | 76.2 | 67.7 | 81.1 |
| Phase margin, loops 1 and 2 (deg) | at least 60 | 79.5, 103.7 | 82.1, 106.7 | 74.0, 97.9 | 90.3, 114.9 |
| Kick decay against the crossover | at most 2 | 1.34 | 1.26 | 1.45 | 1.19 |
| Kick ringing (%) | at most 8.8 | 0.01 | 0.01 | 0.01 | 0.01 |
| DC gain (dB) | at least 68 | 100.8 | 112.0 | 101.6 | 102.4 |
| Tail margin (mV) | at least 50 | 95.7 | 124.9 | 80.4 | 183.7 |
| Smallest first-stage margin (mV) | at least 50 | 117.9 | 107.6 | 103.3 | 114.5 |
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
