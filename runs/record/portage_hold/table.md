| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Held differential output against the sampled 1.0 V input, typical | at most 0.5 | 0.01192 | % | tt | 0.01088 | 0.01192 | met on the schematic |
| Held differential output against the sampled 1.0 V input, every corner | at most 0.5 | 0.01532 | % | ss_hot | 0.005651 | 0.01532 | met on the schematic |
| 0.1% settling of the 1.0 V differential step from the start of hold, extracted core | at most 40 | 37.45 | ns | ss_hot | 25.44 | 37.45 | met on the schematic |
| Phase margin of the hold-mode differential loop, extracted core | at least 60 | 64.498 | deg | ff_hot | 64.498 | 79.436 | met on the schematic |
| Phase margin of each hold-mode common-mode loop, extracted core | at least 60 | 81.959 | deg | ff_hot | 81.959 | 110.89 | met on the schematic |
| Open-loop differential DC gain of the OTA, schematic | at least 68 | 99.252 | dB | ss_hot | 99.252 | 109.92 | met on the schematic |
| Untrimmed input-referred offset, sigma of 30 fixed-seed mismatch samples, typical, extracted core | at most 1.5 | 1.37 | mV | tt, sigma of 30 samples | 1.37 | 1.37 | met on the schematic |
| Differential hold-mode output noise with sampled kT/C, rms, estimate from .noise, schematic | at most 200 | 193.69 | uV | tt | 193.69 | 193.69 | met on the schematic |
| Supply power at 10 MS/s, 1.8 V, 27 C | at most 1.8 | 1.7039 | mW | tt | 1.7039 | 1.7039 | met on the schematic |
| Model 0.1% settling time against the transistors at the same corner | at most 10 | 0.2419 | % | tt | 0.2419 | 0.2419 | met on the schematic |
| Output common mode within 20 mV of VDD/2 after the supply ramp | at most 3 | 1.799 | us | tt | 1.599 | 1.799 | met on the schematic |
| 0.1% settling within 30 ns, extracted core | at most 30 | 37.45 | ns | ss_hot | 25.44 | 37.45 | missed on the schematic (stretch) |
| SFDR of the held output for a near-Nyquist input, model | at least 66 | 106.5 | dB | tt | 106.5 | 106.5 | met on the schematic (stretch) |
| Spread of the input switch's on-resistance over 0.31 to 1.31 V, for third-harmonic distortion near Nyquist | at most 50 | 5.9568 | Ohm | tt | 5.9568 | 5.9568 | met on the schematic |
| Output common mode against VDD/2 where the held sample is read, full-scale holds of both polarities | at most 30 | 12.91 | mV | ss_cold | 0.8915 | 12.91 | met on the schematic |
| Excursion past the rest level after a common-mode charge kick in static hold, share of the peak, both loops | at most 8.8 | 0.009236 | % | ff_hot | 0 | 0.009236 | met on the schematic |
| Decay time of a common-mode kick in static hold against 1 / (2 pi f_c) of the loop kicked | at most 2 | 1.326 |  | ff_hot | 0.7518 | 1.326 | met on the schematic |
| Return ratio of each hold-mode common-mode loop at 1 kHz with the other loop closed, extracted core | at least 6 | 13.653 | dB | ff_hot | 13.653 | 21.521 | met on the schematic |
| Largest \|V_GS\|, \|V_GD\| or \|V_DS\| of any input switch device, clocked, both ends of the input range, edges included | at most 1.95 | 2.0823 | V | ff_hot | 1.7492 | 2.0823 | missed on the schematic |
| Model 0.1% settling time against the transistors at the same corner, every corner | at most 10 | 5.633 | % | ss_cold | 0.2419 | 5.633 | met on the schematic |
