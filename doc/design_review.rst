Design review
=============

The plan was read for faults before the first cut was drawn. Each finding below is kept with the
fix that the design carries and the bench or run that shows it. Findings R1 to R13 come from the
review of the plan; S1 comes from a second reading of the plan and the specification; R14 to R21
come from a rerun of the first cut at every corner. The work on the model and the noise design
point closed R4 and S1. Rows marked "later" name a part that is not built yet and stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 31 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The pfet_01v8 pair has a threshold near 1.0 V, so a fixed 0.45 V input common mode leaves
       the tail in triode at tt and above the supply at ss_cold.
     - serious
     - Regular pfet_01v8 pair with each well on the common source. vcmi comes from a pair and tail
       replica in th_bias. It sits at 0.28 V at tt (dcgain, signoff run, extracted core), which
       leaves the tail 0.24 V above V_dsat, more than the planned 50 mV because the tail's output
       conductance sets the positive common-mode path of hold (see doc/design_notes.md).
     - dcgain prints tail_vsd_v and tail_margin_mv; own row tail_headroom at every corner. The step
       at ss_cold is later (corners).
   * - R2
     - Offset was estimated without the kit's mismatch slope and without the 1/beta referral.
     - serious
     - Pair W L near 90 um2 per device; sinks near 280 um2 and loads at L 4 um. ``make size``
       prints the sigma from the kit's slopes (an estimate of 1.39 mV at the output, not a
       simulation; the offset bench gives 1.42 mV on the schematic).
     - offset bench, 30 fixed seeds at tt, output-referred.
   * - R3
     - Fold sinks sized for low gm fall into triode under o1, and the DC gain drops.
     - serious
     - Sinks at gm/ID 8 (V_dsat near 0.23 V), fold level set by a triode replica in the cascode
       bias; the driver's gm/ID of 12 keeps o1 near 0.76 V.
     - dcgain prints every first-stage V_DS - V_dsat; own row first_stage_saturation at every
       corner.
   * - R4
     - Noise left out the output stage and referred kT/C without beta.
     - serious
     - Cc 3 pF per side; the noise bench integrates the sampled charge and both stages. The fold
       sinks are degenerated and each output carries 0.5 pF more, which meets the limit with
       193.7 uV on the extracted core (signoff run at commit e13fe0c). The physical kT/C is now
       judged by its own row (R23): 197.2 uV at commit 747bd19.
     - noise bench at tt with sampled, first-stage and output-stage parts; noise_parts by device;
       the model bench's noise figures.
   * - R5
     - Regular transmission gates barely conduct near mid-supply at ss_cold, 1.62 V.
     - serious
     - lvt transmission gates for flip, reset and CMFB switches; a constant-V_GS bootstrapped NMOS
       for the input switch (S1); NMOS lvt switches at vcmi.
     - switch bench (``make switch``) at tt and ss_cold; own switch rows at tt.
   * - R6
     - A DC-gain bench closed from output to input puts the pair's gates at VDD/2.
     - serious
     - dcgain drives the OTA inside the hold configuration, from its differential input to its
       output at 10 Hz, and prints the pair's gate common mode.
     - dcgain bench. At tt its gain at 1 kHz (96.6 dB) is within 0.2 dB of loop_dm's loop gain at
       1 kHz (92.9 dB) over beta (0.665), from the signoff runs of both benches.
   * - R7
     - Common-mode probes at the outputs break loop 2 only.
     - serious
     - loop_cm has a probe at vcmfb1 and one at vcmfb2, each between its switched-capacitor network
       and the gates it drives. Loop 1 closes around the positive common-mode path of hold, so its
       return ratio starts near -180 degrees and the bench takes its phase modulo 360 degrees.
     - loop_cm at tt. With loop 1's sense capacitors four times larger (runs/loop_cm_sense_caps.log)
       loop 1 moves from 89.0 to 95.2 degrees and 3.5 to 5.0 MHz, and loop 2 from 102.8 to 104.7
       degrees and 4.1 to 5.4 MHz. Loop 2's figure moves too, because each return ratio is taken with
       the other loop closed and both pass through the output common mode.
   * - R8
     - Pinning capacitor-held nodes to fixed voltages opens every DC loop.
     - serious
     - Each capacitor that holds a DC state gets its end-of-transient voltage through 1 GOhm.
       The benches give .nodeset at the nominal levels, because the pinned hold loop has a second,
       latched solution.
     - One run moving a pin source by 1 mV, recorded in runs/pin_move.log.
   * - R9
     - The open first stage stores A1 Vos on the Miller capacitors in track.
     - serious
     - o1p and o1n are shorted on phi1e in th_fc_stage.
     - ``make step-mismatch`` at tt (runs/step_mismatch_tt.log): o1p - o1n at the end of track has a
       sigma of 0.67 mV and at most 1.8 mV over 30 seeds, and the slowest hold settles in 33.3 ns.
       The offset bench prints it too. The run at ss_hot is later (corners).
   * - R10
     - The second pole left out C1, so the margin came out below the design.
     - minor
     - ``make size`` places p2 with C1 = driver C_gg + wiring and sizes for the worst settling
       coefficient between 69 and 77 degrees.
     - tests/test_size.py (hand value of gm2 with C1); loop_dm at tt.
   * - R11
     - A gain-of-two range has beta near 0.43 and needs its own noise and settling rows.
     - serious for that mode
     - No change now; the mode is not built.
     - later, with the mode.
   * - R12
     - Power-up transients and warm-ups were not in the CPU budget.
     - minor
     - Transient benches start from .ic at the bias levels and run a few periods.
     - Each bench prints its CPU seconds (``rusage time``).
   * - R13
     - The noise bench held the phases in the wrong state for the track part.
     - minor
     - Track .noise holds the phases in track, hold .noise in hold.
     - noise bench.
   * - S1
     - The input switch's resistance varies with the signal, and at 5 MHz on 1 pF its third
       harmonic is about w C dR / 4, while the step bench samples settled levels and the SFDR model
       holds only amplifier terms.
     - serious
     - The input switch is a constant-V_GS bootstrapped NMOS. Own row: r_input_dr_ohm at most
       50 Ohm over 0.31 to 1.31 V at tt. The model's tracking phase takes the switch bench's R(v)
       about VDD/2 +/- 0.5 V, and its SFDR is 106.5 dB at tt (model, extracted core).
     - switch bench at tt; model bench (sfdr_db); the fault tests/faults/boot_cap_too_small.patch
       fails the switch row and lowers the model's SFDR to 80.0 dB
       (runs/model/fault_boot_cap_too_small.txt).
   * - R14
     - The small-signal benches pinned through 1 GOhm, so .op landed on the latched hold at
       ff_hot and ss_cold and the pins added a 2 to 3 kHz pole to the common-mode return ratios.
     - serious
     - One fixture, ``benches/hold_fixture.spice``, for loop_dm, loop_cm, dcgain, noise and
       margins: pins of 1 TOhm and 1 pH in the clocked run and 1 mOhm and 1 GH for the analyses,
       nodesets and a 1 kOhm guide on o1 from the end of the clocked hold. The later .op must lie
       within 5 mV of it, with less than 1 mV of hold-to-hold drift and under 1 uA in the guides,
       or the bench prints no figure.
     - Every fixture bench prints its .op error, drift and guide current; 0.1 to 0.9 mV at every
       corner and crossing (runs/crossings.md).
   * - R15
     - loop_cm took loop 1's phase modulo 360 deg; the positive common-mode path of hold has a
       gain above one with the loops broken.
     - serious
     - No modulo: the 1 kHz phase is printed and taken as a lag, and loop_cm prints the positive
       path with both loops held (a return ratio of -92 at 1 kHz, unity near 440 kHz at tt). No
       cascode of the tail can bring it below one at 1.62 V, so closed-loop stability is shown by a
       common-mode charge kick in static hold, measured against the unkicked hold: its decay time
       against the printed crossover and its ringing are own rows.
     - loop_cm at every corner; rows cm_kick_decay (at most 2) and cm_kick_ringing (at most 8.8%).
   * - R16
     - The step was measured before the common-mode loops settled.
     - serious
     - The transient benches start from the refresh levels and vcmi that a first .op gives at the
       corner, the clocks start in hold, the step warms up for eleven holds, and the refresh
       capacitors are twice the sense capacitors. The extractor refuses the run when the output
       common mode moves by more than 0.2 mV between the last warm-up holds.
     - tests/test_settling.py (a drifting common mode fails); step at every corner; the ss_cold
       step under 30 seeds (runs/step_mismatch_ss_cold.log) passes the same check.
   * - R17
     - The output common mode sat 39 mV high at ss_cold and 55 mV low in a full-scale hold at
       ss_hot.
     - serious
     - Refresh levels from stage replicas that copy whole fingers of each device in the same model
       bin (doc/design_notes.md), and o1 reset to vo1ref in track. The step prints the output
       common mode where the sample is read; own row output_common_mode at most 30 mV, from the
       43 mV that the sources' V_dsat leaves at 1.62 V and 85 C.
     - step at every corner and crossing.
   * - R18
     - ``make bench CORNER=ss TEMP=-40`` failed and ran the step alone.
     - moderate
     - ``portage_hold.conditions`` takes a corner or a process and picks the corner nearest in
       temperature; ``make bench`` runs step, loop_dm, loop_cm, noise and offset there, and
       ``make step-mismatch`` takes CORNER the same way.
     - tests/test_conditions.py (CORNER=ss TEMP=-40, CORNER=ss_cold and an unknown name, through
       make).
   * - R19
     - Pending reasons quoted older runs.
     - moderate
     - ``signoff/pending`` was rewritten from the runs of this design.
     - reading signoff/pending against the run that CI prints.
   * - R20
     - The step under 30 seeds was not run at ss_cold.
     - moderate
     - Run and recorded; the slowest seed settles in 32.97 ns.
     - runs/step_mismatch_ss_cold.log and runs/step_mismatch_tt.log.
   * - R21
     - The bootstrap devices' voltages were not measured against a limit of the kit.
     - moderate
     - The switch bench measures V_GS, V_GD, V_DS, gate-to-bulk and junction voltages of every
       bootstrap device in clocked operation at both ends of the input range; own row
       bootstrap_device_voltage against the 1.95 V of the SkyWater SKY130 PDK documentation
       (Device Details, Operating Voltages where SPICE models are valid). Met at tt, ss_cold and
       ss_hot; at ff_hot the 1.98 V supply itself is above 1.95 V, which is listed.
     - switch bench at every corner; signoff/pending rows bootstrap_device_voltage and
       supply_model_range.


Changes after the plan
----------------------

The o1 reset to vo1ref, the replica refresh levels, the kick rows, the degenerated sinks and the
output capacitors were read against the plan as built, with a finished sign-off run. R23 to R25
were closed with the margins of the unity-gain design (the design point of `make size TS=30n
ESS=0.05 PM=70`, commit 747bd19).

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 31 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R22
     - The kick rows could not fail on a common mode that runs away. A growing excursion peaks on
       its last sample, so loop_cm printed a decay of 0 ns and -0 % of ringing, which pass.
     - serious
     - ``portage_hold/kick.py`` (post of loop_cm) prints no kick figure when the peak comes after
       the first quarter of the window, when the excursion is above 2 % of its peak in the last
       tenth, or when the loop has no crossover. Own row cm_return_ratio_1k asks for at least
       6 dB on each loop at 1 kHz, argued from the positive path in doc/design_notes.md (worst
       13.65 dB, loop 1 at ff_hot).
     - tests/test_kick.py (growing, oscillating and undecayed excursions give no figure); planted
       fault cmfb1_wire_load_in_pf fails cm_kick_decay. A slip that keeps a crossover and
       oscillates was looked for and not found, which ``signoff/pending`` lists.
   * - R23
     - The noise bench reads the sampled charge through the kit's lvt switches about 19 % low in
       power, so with 2kT(Cs + Cp)/Cs^2 the total is 199 to 202 uV against 200 uV.
     - moderate
     - The noise bench reads Cp at the track operating point and prints the total with the
       sampled part from 2kT(Cs + Cp)/Cs^2 (vn_phys_uv), held to 200 uV at tt by the own row
       noise_equipartition. The flip switches doubled again, which lowered the hold part by
       about 5 uV. 191.4 uV in .noise and 197.2 uV with the physical kT/C, so both rows are met,
       and the 190 uV aimed for is missed by 1.4 and 7.2 uV (runs/noise_attempts.md).
     - noise bench at tt, extracted core (`signoff run`, commit 747bd19); with 400 fF more on
       each summing node noise_equipartition misses (212.5 uV) while the .noise row still passes.
   * - R24
     - The offset parts add up to about 0.92 mV at the OTA input, 1.4 to 1.5 mV at the output over
       beta 0.665 to 0.620. The row passes on its 30 seeds (1.37 mV), while 100 seeds give
       1.51 mV.
     - serious
     - The common-mode shares are eight 1.065 um units a side and carry about 8 % of the sink,
       the degeneration resistors are 16 um wide, and the sinks are wider, so the parts beside the
       pair fall from 0.31 to 0.24 mV at the input (``make size`` prints each). 100 seeds give
       1.20 mV, with a 95 % interval of 1.05 to 1.39 mV, and the row's 30 seeds 1.22 mV.
     - ``make offset-mismatch`` (runs/offset_mismatch_tt.log, extracted core, commit 3a5af89).
   * - R25
     - The single-finger refresh replicas set the output common mode and had never run under
       mismatch.
     - minor
     - At the margins of the unity-gain design the first run put 4 of 26 seeds above 30 mV at
       ss_cold (worst 40.1 mV), because the drivers at gm/ID 15 and the smaller fold replica
       amplify the replicas' errors. The second driver finger of the loop-2 replica is now 9 %
       wider, which centres ss_cold. On the present draw one seed of 30 misses at ss_cold
       (36.24 mV, the others within 22.86 mV), which ``signoff/pending`` lists, and the worst at
       ss_hot is 20.7 mV. Every seed settles within 40 ns (worst 33.66 and 35.11 ns).
     - ``make step-mismatch-extracted`` at ss_cold and ss_hot
       (runs/step_mismatch_extracted_ss_cold.log, runs/step_mismatch_extracted_ss_hot.log,
       commit 3a5af89).
   * - R26
     - With full-scale inputs the summing plates reach -0.57 V at tt, -0.75 V at ss_cold,
       -0.70 V at ss_hot and -0.36 V at ff_hot during start-up, and -0.30 V at each full-scale
       hold at ss_cold, since vcmi was lowered for the tail's margin (runs/startup_full.log).
     - moderate
     - Not mended yet. The sampler is to be held in track until the bias has settled, with a row
       on the lowest plate voltage. Listed as startup_summing_excursion.
     - startup_full at every corner (runs/startup_full.log, extracted core).
   * - E1
     - Both common-mode loops kept 24 and 44 deg at ff, 1.62 V, -40 C, low passives.
     - serious
     - Shares at a set 2 uA through a replica-driven sink bias, and the tail 0.24 V above V_dsat.
     - signoff/portage_hold_ends.toml at 17 ends: at least 72.7 deg.

Modes
-----

The plan's modes (gain-of-two range, power-down, controller) were read against the design as built
before any of them was drawn. None of the findings below is mended yet. Each stays open until the
part that it concerns is built, and each names the test or run that must then show it gone.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 31 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - M1
     - Opening the gain-of-two Miller units on the zp side only leaves them on the output. C2 grows
       by 1.5 pF a side, p2/w_c falls from 2.8 to 1.6 (about 58 deg) and settling takes about
       42 ns at ss_hot. The slew does not double either, because the class-A source must carry
       (1 + C2/Cc) I1, about 214 uA a side against 160 uA.
     - serious
     - Open, with the gain-of-two range. Units switched at both plates and held at quiet levels,
       the switch parasitics counted in C1 and C2, Rc set for the gain-of-two Cc and C2, and the
       output current set for that mode within 1.8 mW.
     - loop_dm and step in gain-of-two at every corner on the extracted core, printing the rising
       side's least source current.
   * - M2
     - A power-down registered only on phi1 cannot wake when the converter stops phi1. The phase
       buffers and bootstraps keep toggling, the flops alone take about 2 uA at 10 MHz, and an
       ideal reference source has no path once the mirror is cut.
     - serious
     - Open, with power-down. Clocks stopped in power-down, conditioned phases forced low, pd
       released without a clock edge, the counter's clock stopped, the reference given through a
       source with compliance and the IP's own supply pin measured.
     - power-down current at tt and ff_hot with the clocks stopped; wake from stopped clocks at
       every corner; an Icarus case with pd_req falling while phi1 is stopped.
   * - M3
     - Every wake repeats the start-up excursion of the summing plates, while the outputs sit
       near ground and vbn rises (R26).
     - moderate
     - Open, with the controller. The sampler is held in track until the bias has settled, with
       the CMFB running.
     - wake and start-up benches printing the lowest summing-plate voltage at every corner.
   * - M4
     - A request that changes on the edge that makes phi1 leads the capture edge by the 1 ns gap
       only. It is caught at ff_hot and may slip a sample at ss_cold, and the flow's stock 20 %
       input delays hide it.
     - moderate
     - Open, with the controller's modes. Requests are launched on the falling edge of phi1 and
       the input delays are constrained to that window.
     - mode-change bench at ss_cold and ff_hot with the request at both ends of its window,
       printing the first sample at the new gain.
   * - M5
     - The kit's MIM model has no parasitic and the sampler is schematic, so C2/C1 is exactly one
       and a systematic gain row cannot fail, while 1 fF on one unit's summing plate in layout is
       0.2 %.
     - moderate
     - Open, with the gain-of-two range. The gain rows are judged on the drawn and extracted
       sampling array.
     - gain error on the extracted array at every corner, with a planted 1 fF asymmetry in the
       layout that must fail it.
