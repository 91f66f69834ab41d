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

## Attempts on commit 00d8b37

Runs of benches/noise.spice through `signoff sim signoff/portage_hold.toml noise --corner tt` on
the extracted core, each on a copy of spice/ changed as the line says. Both figures are given:
vn_uv (sampled part from .noise) and vn_phys_uv (sampled part from 2kT(Cs + Cp)/Cs^2), with
vn_hold_uv in brackets. The unchanged design gives 193.8 and 199.5 uV (165.3), with Cp = 504.7 fF
and a sampled part of 101.1 uV from .noise against 111.7 uV from 2kT(Cs + Cp)/Cs^2.

| Attempt | Change | vn_uv | vn_phys_uv | Outcome |
|---|---|---|---|---|
| 14 | flip switches twice as wide (nfet 32 um, pfet 96 um), phi2g and phi2gb buffers doubled | 189.7 (160.5) | 195.5 | output stage from 126.5 to 120.4 uV on the schematic, the flip part stays at 27.0 uV; phase margin 61.7 deg at ff_hot (63.2 before), settling 37.3 ns at ss_hot; kept |
| 15 | 14 with the sampling capacitors at 1.2 pF a side (four 0.6 pF units), readout on 1.2 pF | 182.3 (158.5) | 186.9 | both figures under 190 uV, but the phase margin falls to 60.2 deg at ff_hot, and 1 pF a side is the converter's sampling capacitor; not kept |

Attempt 14 on the schematic gives 191.5 and 197.2 uV, with 106.0 uV from the first stage and
120.4 uV from the output stage (benches/noise_parts.spice). Its other checks, on the extracted
core: loop_dm 68.5 deg at tt, step 34.9 ns at ss_cold, loop_cm at tt and ff_hot (least margin
81.8 deg, kick decay 1.33, return ratio 13.6 dB), power 1.724 mW at tt, step 30.4 ns at tt,
start-up 1.80 us at tt, and the switch bench at tt (bootstrap 1.893 V, input spread 6.0 Ohm).
