| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Held differential output against the sampled 1.0 V input, typical | at most 0.5 | 0.008958 | % | tt | 0.00864 | 0.008958 | met on the schematic |
| Held differential output against the sampled 1.0 V input, every corner | at most 0.5 | 0.02033 | % | ff_hot | 0.0005133 | 0.02033 | met on the schematic |
| 0.1% settling of the 1.0 V differential step from the start of hold, extracted core | at most 40 | 32.57 | ns | ss_hot | 22.66 | 32.57 | met on the schematic |
| Phase margin of the hold-mode differential loop, extracted core | at least 60 | 65.582 | deg | ff_hot | 65.582 | 82.295 | met on the schematic |
| Phase margin of each hold-mode common-mode loop, extracted core | at least 60 | 79.42 | deg | ss_cold | 79.42 | 106.58 | met on the schematic |
| Open-loop differential DC gain of the OTA, schematic | at least 68 | 97.003 | dB | ss_hot | 97.003 | 108.43 | met on the schematic |
| Untrimmed input-referred offset, sigma of 30 fixed-seed mismatch samples, typical, extracted core | at most 1.5 | 1.2154 | mV | tt, sigma of 30 samples | 1.2154 | 1.2154 | met on the schematic |
| Differential hold-mode output noise with sampled kT/C, rms, estimate from .noise, schematic | at most 200 | 191.2 | uV | tt | 191.2 | 191.2 | met on the schematic |
| Supply power at 10 MS/s, 1.8 V, 27 C | at most 1.8 | 1.7467 | mW | tt | 1.7467 | 1.7467 | met on the schematic |
| Model 0.1% settling time against the transistors at the same corner | at most 10 | 0.877 | % | tt | 0.877 | 0.877 | met on the schematic |
| Output common mode within 20 mV of VDD/2 after the supply ramp | at most 3 | 1.499 | us | tt | 1.299 | 1.499 | met on the schematic |
| 0.1% settling within 30 ns, extracted core | at most 30 | 32.57 | ns | ss_hot | 22.66 | 32.57 | missed on the schematic (stretch) |
| SFDR of the held output for a near-Nyquist input, model | at least 66 | 105.9 | dB | tt | 105.9 | 105.9 | met on the schematic (stretch) |
| Spread of the input switch's on-resistance over 0.31 to 1.31 V, for third-harmonic distortion near Nyquist | at most 50 | 5.9568 | Ohm | tt | 5.9568 | 5.9568 | met on the schematic |
| Output common mode against VDD/2 where the held sample is read, full-scale holds of both polarities | at most 30 | 11.33 | mV | ff_hot | 1.314 | 11.33 | met on the schematic |
| Excursion past the rest level after a common-mode charge kick in static hold, share of the peak, both loops | at most 8.8 | 0 | % | tt | 0 | 0 | met on the schematic |
| Decay time of a common-mode kick in static hold against 1 / (2 pi f_c) of the loop kicked | at most 2 | 1.226 |  | ff_hot | 0.4474 | 1.226 | met on the schematic |
| Return ratio of each hold-mode common-mode loop at 1 kHz with the other loop closed, extracted core | at least 6 | 14.289 | dB | ss_cold | 14.289 | 21.099 | met on the schematic |
| Largest \|V_GS\|, \|V_GD\| or \|V_DS\| of any input switch device, clocked, both ends of the input range, edges included | at most 1.95 | 2.0828 | V | ff_hot | 1.7514 | 2.0828 | missed on the schematic |
| Model 0.1% settling time against the transistors at the same corner, every corner | at most 10 | 17.3 | % | ff_hot | 0.877 | 17.3 | missed on the schematic |
| Differential hold-mode output noise with the sampled charge taken as 2kT(Cs + Cp)/Cs^2 of the summing nodes, Cp from the track operating point, rms, extracted core | at most 200 | 197.36 | uV | tt | 197.36 | 197.36 | met on the schematic |
