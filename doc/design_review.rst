Design review
=============

The plan was read for faults before the first cut was drawn. Each finding below is kept with the
fix that the first cut carries and the bench or run that shows it. Findings R1 to R13 come from the
review of the plan; S1 comes from a second reading of the plan and the specification. Rows marked
"later" name a part that is not built yet and stands in ``signoff/pending``.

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
       replica in th_bias. It sits at 0.39 V at tt (dcgain, signoff run, schematic), which leaves
       the tail 0.13 V above V_dsat, more than the planned 50 mV because the tail's output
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
     - Cc 3 pF per side; the noise bench integrates the sampled charge and both stages. The first
       cut misses the limit (see the noise row of the pending list).
     - noise bench at tt with sampled, first-stage and output-stage parts.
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
       50 Ohm over 0.31 to 1.31 V at tt. The model must take the switch bench's R(V) curve into its
       tracking phase before computing SFDR.
     - switch bench at tt; the SFDR model is later.
