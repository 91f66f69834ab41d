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

## Attempts on commit 9a5f3be

Runs of a copy of benches/noise_parts.spice that prints every device's part, through `signoff sim`
at tt on the schematic, each on a copy of spice/ changed as the line says. Attempts 5 to 12 build on
attempt 4. The brackets hold the first-stage part (the degeneration resistors counted in it) and
the output-stage part. The unchanged design gives 224.5 uV (127.9, 149.2), with 100.2 uV sampled.

| Attempt | Change | vn_uv | Outcome |
|---|---|---|---|
| 4 | fold sinks and their shares on one 615 Ohm res_high_po a side (0.12 V), vbn diode, replica sink, XMbn5 and XMcmn degenerated alike | 213.0 (104.8, 150.3) | sink part from 64.8 to 35.8 uV a side; sink margin 60 mV and load margin 45 mV at ss_cold (XMbn5 and XMcmn ran deeper into triode), share margin 39 mV at ss_hot |
| 5 | 4 with the flip switches twice as wide | 207.1 (103.5, 144.0) | the output stage falls by 4%, flip part from 38 to 34 uV |
| 6 | 4 with 0.3 pF MIM on each output | 202.5 (103.1, 137.8) | PM 66.1 deg at ff_hot, settling 34.6 ns at ss_hot |
| 7 | 4 with the nulling resistors 0.8 times as long | 211.8 (103.1, 149.6) | Rc part falls, drivers rise; not kept |
| 8 | 4 with the flip switches three times as wide | 203.5 (102.7, 139.3) | diminishing return on twice |
| 9 | 5 and 6 together | 197.9 (102.0, 132.9) | PM 65.4 deg at ff_hot, settling 35.0 ns at ss_hot |
| 10 | 9 with 0.4 pF on each output | 195.4 (101.6, 129.8) | PM 64.7 deg, 35.4 ns |
| 11 | 9 with 0.5 pF on each output | 193.2 (101.2, 127.0) | PM 64.1 deg, 35.7 ns |
| 12 | 11 with XMbn5 and XMcmn on the reference diode, fold lifted 40 mV, wider phi2 buffers | 192.9 (101.4, 126.3) | every margin at least 71 mV, but the kick into o1 decays in 1.89 times 1 / (2 pi f_c) at ff_hot, against at most 2 |
| 13 | 12 with the shares back on vss and the sink resistor at 714 Ohm | 195.9 (106.9, 126.5) | kick ratio 1.32 at ff_hot; the design point |

PM and settling in the outcomes are schematic figures of loop_dm and step from the same copies.
