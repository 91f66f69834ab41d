# Noise attempts

Hand runs of benches/noise.spice (ngspice -b, sky130A combined library, tt, schematic) on copies of
spice/ at commit e816d21, each changing only what the line says. Figures are vn_uv, with the
first-stage and output-stage parts in brackets. The unchanged design gives 233.3 uV (140.9, 150.9).

| Attempt | Change | vn_uv | Outcome |
|---|---|---|---|
| 0 | hold .noise from 1 MHz instead of 1 kHz (flicker check) | 231.2 (137.5, 150.9) | flicker is not the cause |
| 1a | output drivers at L 1 um, W doubled | 236.3 (138.7, 157.7) | worse: C1 grows and the driver noise does not fall |
| 1b | output current sources at L 1 um, W doubled | 232.8 (140.5, 150.8) | no change |
| 1c | nulling resistors shorted | 254.5 (169.0, 155.4) | worse: the zero moves and the loop peaks |
| 2 | 0.5 pF MIM on each output, drivers and sources 1.3 times wider | 215.9 (134.4, 131.7) | output stage -13%, costs about 0.1 mW |
| 3 | Cc 4 pF per side, first stage unchanged | 220.1 (121.4, 148.3) | first stage -14%, but GBW falls by a quarter unless gm1 rises a third |

Attempts 2 and 3 together, with gm1 raised to keep GBW, are estimated at about 207 uV and 1.8 mW,
so neither the limit nor the power row would hold. The hold part is dominated by thermal noise of
the fold sinks (64 uV each), their common-mode shares (48 uV each) and the output drivers (84 uV
each), well above the plan's budget of 99 uV and 94 uV for the two stages.
