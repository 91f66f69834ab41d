| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Held differential output against the sampled 1.0 V input, typical | at most 0.5 | 0.004202 | % | tt | 0.003028 | 0.004202 | met on the schematic |
| Held differential output against the sampled 1.0 V input, every corner | at most 0.5 | 0.01645 | % | ss_hot | 0.002554 | 0.01645 | met on the schematic |
| 0.1% settling of the 1.0 V differential step from the start of hold, extracted core | at most 40 | 32.42 | ns | ss_hot | 26.81 | 32.42 | met on the schematic |
| Phase margin of the hold-mode differential loop, extracted core | at least 60 | 69.495 | deg | ff_hot | 69.495 | 82.101 | met on the schematic |
| Phase margin of each hold-mode common-mode loop, extracted core | at least 60 | 80.546 | deg | ss_cold | 80.546 | 111.21 | met on the schematic |
| Open-loop differential DC gain of the OTA, schematic | at least 68 | 101.54 | dB | ss_hot | 101.54 | 109.78 | met on the schematic |
| Untrimmed input-referred offset, sigma of 30 fixed-seed mismatch samples, typical, extracted core | at most 1.5 | 1.3737 | mV | tt, sigma of 30 samples | 1.3737 | 1.3737 | met on the schematic |
| Differential hold-mode output noise with sampled kT/C, rms, estimate from .noise, schematic | at most 200 | 221.39 | uV | tt | 221.39 | 221.39 | missed on the schematic |
| Supply power at 10 MS/s, 1.8 V, 27 C | at most 1.8 | 1.6896 | mW | tt | 1.6896 | 1.6896 | met on the schematic |
| Model 0.1% settling time against the transistors at the same corner | at most 10 |  | % |  |  |  | not measured |
| Output common mode within 20 mV of VDD/2 after the supply ramp | at most 3 | 1.899 | us | ss_cold | 1.799 | 1.899 | met on the schematic |
| 0.1% settling within 30 ns, extracted core | at most 30 | 32.42 | ns | ss_hot | 26.81 | 32.42 | missed on the schematic (stretch) |
| SFDR of the held output for a near-Nyquist input, model | at least 66 |  | dB |  |  |  | not measured (stretch) |
| Spread of the input switch's on-resistance over 0.31 to 1.31 V, for third-harmonic distortion near Nyquist | at most 50 | 5.9568 | Ohm | tt | 5.9568 | 5.9568 | met on the schematic |
| Output common mode against VDD/2 where the held sample is read, full-scale holds of both polarities | at most 30 | 11.31 | mV | ss_cold | 0.4483 | 11.31 | met on the schematic |
| Excursion past the rest level after a common-mode charge kick in static hold, share of the peak, both loops | at most 8.8 | 0.06111 | % | ss_cold | -0 | 0.06111 | met on the schematic |
| Decay time of a common-mode kick in static hold against 1 / (2 pi f_c) of the loop kicked | at most 2 | 1.3124 |  | ff_hot | 0.64079 | 1.3124 | met on the schematic |
| Largest \|V_GS\|, \|V_GD\| or \|V_DS\| of any input switch device, clocked, both ends of the input range, edges included | at most 1.95 | 2.0822 | V | ff_hot | 1.7478 | 2.0822 | missed on the schematic |
