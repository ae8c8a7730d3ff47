=====================
Bleepwake plan review
=====================

1. Findings
-----------

The plan was reviewed before design work by readings that had only the
specification and the plan, and each finding below was fixed in the plan
before the first circuit. A second reading of the plan added the cases C1 to
C4, a reading of the plan against the first transistor cut added R9 to
R14, and a reading of the plan's margin budget against the built receiver
added R15 to R22. Review runs on the receiver after the margin work and a
reading of its search added R23 to R25, a run of repeated power-downs
added R30, and the same at fast transistors, 1.7 V and 85 C added R31.
The table gives each failing case, its severity, the fix or the reason
for none, and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A sign-only search truncates. With a 0.33 mV step an offset of
       +0.45 mV ends at code 16 with 0.285 mV left, and all 20 seeds pass
       with a probability of only 0.004.
     - high
     - While SEARCH is high one more unit sits on one load node and moves
       the trip point by half a step, so the search rounds to the nearest
       code. Residual and pre-trim offset are taken with SEARCH and THREN
       low.
     - trim bench, residual_mv over 20 seeds. logic bench, offset swept over
       every step in both directions with a residual of at most half a step.
   * - R2
     - One search bit per 2 clocks reads a stale comparator through the
       two-flop synchroniser. With zero offset the search ends at code 7.
     - high
     - 3 clocks per bit, 15 clocks in all, comparator settled within one
       clock.
     - logic bench, whose comparator answers one clock after each code
       change (a 2-clock search fails all 250 of its runs). trim bench runs
       bw_ctrl itself through d_cosim.
   * - R3
     - A trim step of I/gm from one beta multiplier spans 3.2 to 4.3 mV of
       range across corners, and after 30 dB of gain a weak-inversion pair
       cannot balance codes 0 and 31.
     - high
     - Step held between 0.33 and 0.40 mV at all corners. Comparator pair in
       strong inversion on the constant-gm current, unit current a voltage
       over res_high_po, baseband gain 20 dB.
     - trim bench, range_mv and step_mv at every corner.
   * - R4
     - The match gives at most 9.1 dB to the gate, and a follower body on a
       rail loses 2.3 dB of detector output.
     - medium
     - Gate gain budgeted at 9 dB, detector followers with body tied to
       source.
     - match bench, av_db. wake bench, env_mv.
   * - R5
     - 8 samples a bit decode 1001 as 1010 with a 3.2 MHz clock.
     - medium
     - CLK stated as 4 MHz ±10 %, decoder measures run lengths and realigns
       on each rising edge.
     - logic bench, the pattern at 3.6, 4.0 and 4.4 MHz (logic_bench).
       model_wake at 3.6 and 4.4 MHz. `make wake_clocks` on transistors at
       tt and slow_cold, recorded in the design notes.
   * - R6
     - A one-slope detector model misses by 2.9 dB at -35 dBm, and a signed
       error passes a lone maximum.
     - high
     - Model detector follows the n U_T ln I0 law, the bench prints the
       absolute error.
     - model_agreement at -55, -45 and -35 dBm at all five corners, with
       n U_T fitted at each corner. The fault baseband_inputs_doubled.
   * - R7
     - A carrier during the search pins the code or nulls the carrier.
     - medium
     - The plan's check and repeat were replaced by the mute of C1, which
       removes the carrier from the chain while SEARCH is high.
     - wake_search bench (decode_carrier_in_search, tt), run by
       `make wake_search` outside CI and recorded in the design notes
   * - R8
     - The wake transient needs about 360k points at 55 ps, 5 to 12 minutes
       a corner.
     - medium
     - Wake budgeted at 12 CPU minutes a corner, carrier only in the
       pattern, faults aimed at short benches.
     - CI wall time recorded in the README.
   * - C1
     - A call already on the air pins the search and its repeat at code 31,
       and the threshold then lies above a -45 dBm envelope. At 3.6 MHz the
       repeat also ends after 20 us.
     - high
     - bw_lna takes SEARCH through an inverter pair that drives a switch
       pulling its cascode gate to VSS, so the stage is off during the
       search while the detector stays biased. The stage is back on
       before THREN rises. The check and repeat are dropped.
     - wake_search bench, carrier on from 4.5 to 9.25 us after PD release
       and then the pattern (decode_carrier_in_search, tt), run by
       `make wake_search` outside CI
   * - C2
     - Rows that the specification asks of the extracted core are judged
       on the schematic alone.
     - medium
     - bw_lna and bw_envdet are drawn and each has a configuration of
       kind analog (drc, lvs, pex and one row on the block), and the
       receiver's configuration simulates their extracted netlists.
     - sparam, match, wake and trim on the extracted core at all five
       corners (signoff run of the receiver), drc and lvs of both cells.
   * - C3
     - With a 1 MHz baseband bandwidth a -35 dBm pattern is stretched by
       0.73 us, and the run-length decoder misreads it at 3.6 and 4.4 MHz.
     - medium
     - Baseband bandwidth of at least 2 MHz. WAKE cases at -45 and -35 dBm
       with CLK at 3.6 and 4.4 MHz in the logic bench around the model.
     - loop bench prints bw_mhz. model_wake at -45 and -35 dBm with CLK
       at 3.6 and 4.4 MHz, five corners (controller through d_cosim
       around the model).
   * - C4
     - Both power rows leave out the logic domain. A 1.48 mW transistor
       part passes while the macro takes 1.53 mW, and an unloaded VDDD
       hides the header's leakage.
     - medium
     - active_mw adds the logic's power, labelled as an estimate. The pd
       bench loads VDDD with 100 kohm to VSS.
     - wake bench, active_mw with logic_mw, the flow's power report at
       4 MHz (logic_power holds the flow's figure to what the wake bench
       adds). pd bench.
   * - R9
     - An ideal ground hides the case the stabiliser exists for. With an
       inductance in the RF stage's ground return Rmin grows from 0 to
       7.5 ohm at 1 nH and 12.7 ohm at 2 nH (tt).
     - high
     - The RF stage has its own ground pin (VSSRF), and every bench that
       carries the carrier holds 1 nH in it. k, Delta, Rmin and S11 are also
       run with 2 nH, and the series resistor is drawn at least 1.3 times
       Rmin at 2 nH. The match was fixed again at typical for 1 nH.
     - sparam and match (1 nH) and sparam_2nh and match_2nh at five
       corners, rows stability_k_2nh, stability_delta_2nh,
       stabiliser_margin and input_match_2nh. wake (and wake_search, outside
       CI) at 1 nH.
   * - R10
     - READY rises while the unmute kick is still at the comparator, so
       DOUT is high from READY for 1 us with no carrier (tt).
     - high
     - THREN rises 8 clocks after SEARCH falls, so the kick has 2 us to
       decay before the threshold and READY. READY then comes 44 clocks
       after reset.
     - wake at five corners, whose errors count DOUT high between READY and
       the pattern and extra DOUT rising edges in the pattern.
   * - R11
     - A common-centroid detector pair cannot share a well when each body
       is tied to its own source.
     - medium
     - Each follower half in an isolated p-well in deep n-well, the four
       pockets drawn as a cross-quad (A B / B A) with dummies.
     - lvs of bw_envdet, and the planted layout fault that wires one
       pocket to the other follower.
   * - R12
     - The trim range covers 2.3 sigma of the pre-trim offset (2.16 mV),
       and no single contributor brings it to 4 sigma.
     - high
     - Budget by device toward 1.25 mV. The detector followers are
       nfet_01v8 of the same area, with a wider gate-bias diode that keeps
       their output common mode. The baseband pair is a 600 um2 pfet pair
       (1200 um2 since the work on the offset before trim, design notes,
       section 1.15) and the comparator has long loads (8/8) and mirrors (2/8). A run with
       mismatch in one block at a time gives the shares.
     - trim over 20 seeds (pretrim_sigma, reported), and the per-block
       share run recorded in the design notes.
   * - R13
     - A run-length decoder misreads 1001 when falling edges are stretched
       by the baseband tail.
     - high
     - Two rising edges 3 bits apart with a short first high run. The wake
       bench prints the stretch.
     - wake prints stretch_us and wake_ok (wake_decode, five corners).
       logic bench with stretches of 0 to 0.9 us. `make wake_clocks` at tt
       and slow_cold, recorded in the design notes.
   * - R14
     - The CPU budget does not hold the new carrier runs.
     - medium
     - A table of CPU minutes by bench in the README, and sweeps too long
       for CI as make targets with recorded results.
     - README table and CI wall time. Not met: the last clean-clone run
       (commit 7b350eb) took 53 min 54 s against the aim of 30 minutes,
       for 281 CPU minutes; the two wake runs at -50 dBm began about 27
       minutes into it and ended it.
   * - R15
     - A die whose residual lands low chatters in idle. With the noise at
       the comparator input the three-unit threshold was 2.2 to 3.2 sigma
       above a trip point left 0.19 mV low, and the comparator rose twice
       in 2 ms at slow_hot.
     - high
     - Noise cut at its sources and the baseband narrowed (R18), and the
       threshold raised to four units (R20). Each die is judged with the
       residual aim of 0.18 mV at ENVP at either sign.
     - sens at five corners, rows noise_margin (at least 5 sigma),
       sensitivity_worst (trip point raised, at most -50 dBm) and
       idle_wakes (20 idle records of 204.8 us with the trip point
       lowered, no WAKE), estimates on the model.
   * - R16
     - The trim's major carry and the per-die step put the residual over
       half a step: 0.306 mV on schematic netlists, with the units in weak
       inversion and the step spread from 0.325 to 0.412 mV over draws.
     - high
     - Units in strong inversion with more area, and the step of every
       draw held between 0.33 and 0.40 mV at the trim bench's node.
       Residual aim 0.22 mV for any draw.
     - trim over 20 samples at tt, rows trim_residual_aim and
       trim_step_draws. `make residual_corners` and `make shares`,
       recorded in the design notes.
   * - R17
     - Current cannot buy the front gain the margin needs, because the
       stage's gain at 915 MHz is limited by the capacitance at RFOUT.
     - high
     - Less capacitance at RFOUT (smaller followers and input device), a
       lower load resistor for the headroom of 124 uA more, and a
       detector gate bias that is quiet at baseband.
     - match (av_db) at five corners, sens (sensitivity and
       sensitivity_worst), wake at -50 dBm at tt and slow_hot (rows
       decode_weak and wake_decode_weak).
   * - R18
     - The noise floor is white and the bandwidth allowed by the decoder
       cannot reach the margin alone.
     - high
     - The floor was cut device by device (the RF stage's gate bias,
       the detector's gate resistors, the baseband amplifier's loads), and
       the baseband then narrowed within bbamp_settling.
     - sens prints the devices above 10 % of the noise power. The design
       notes give the contributors before and after.
   * - R19
     - The noise was taken at the detector output, where the baseband's
       input resistors and the comparator barely show.
     - medium
     - .noise is taken at the comparator input, referred to ENVP by the
       fitted gain, and the records enter the model behind its baseband
       pole.
     - sens at five corners.
   * - R20
     - The margin table assumed a threshold the hardware cannot set.
     - medium
     - THREN is four units (two steps), so T is about 0.58 mV at ENVP.
     - noise_margin and the sensitivity rows at five corners.
   * - R21
     - Step and threshold disagree by node: the trim bench's series source
       sees the baseband's input resistors and ENVP does not.
     - low
     - Every offset, step and threshold names its node.
     - README and datasheet tables.
   * - R22
     - The fixed match was chosen without the pad and its ESD diodes, so
       0.4 pF at RFIN moves S11 to -8.8 dB.
     - high
     - The pad (0.2 pF of metal) and a diode pair of the kit sit at RFIN
       in every bench with the carrier, their values in the datasheet, and
       the match was chosen again with them.
     - match, match_2nh, sparam and sparam_2nh at five corners, and the
       wake, model and sens runs.
   * - R23
     - The noise records stop at 10 MHz while the spectrum at the
       comparator input rises above it, 1.2 mV from 10 to 100 MHz against
       1.0 mV inside the band at slow_hot.
     - low
     - The cut stands on the comparator's own pole. The search bench
       takes .noise at the comparator's first-stage load nodes and refers
       it to the input by the stage's low-frequency gain (1.39 to 1.67,
       0.69 to 0.87 at 10 MHz, 0.11 to 0.13 at 100 MHz). Above 10 MHz it
       adds 11.0 to 14.9 uV at ENVP to the 47.7 to 68.8 uV in the band
       while listening, 1.9 to 3.5 % in quadrature.
     - search bench at five corners, figures noise_listen_envp_uv and
       noise_listen_above_band_envp_uv. Design notes, section 1.14.
   * - R24
     - The fixed match holds only with nominal parts. With the coil 5 %
       high and the pad at 0.3 pF, S11 reached -8.9 dB at tt and -8.0 dB
       at slow_cold.
     - medium
     - A three-part match (11 pF series, 9.1 nH shunt, 18 nH series)
       centred between the corners holds the box of the capacitor at
       ±2 %, both coils at ±5 % and the pad's metal at ±0.1 pF: -9.53 dB
       at worst with 1 nH and -10.42 dB with 2 nH (slow_cold). The
       datasheet states the tolerances.
     - match_box and match_box_2nh at five corners (project rows
       input_match_box and input_match_box_2nh). Design notes, section
       1.13.
   * - R25
     - The trim search keeps each bit from one noisy sample. With 50 to
       73 uV at ENVP against a step of 0.29 mV, 5 to 10 % of wake-ups end
       more than 0.18 mV from the trip point, which CI's noise-free search
       cannot show.
     - high
     - While SEARCH is high the baseband's band is narrowed to 161 kHz,
       which brings the noise at the decision to 21.6 to 29.4 uV at ENVP,
       and the chain settles 36 clocks before the first bit. READY comes
       64 clocks after reset, 17.8 us at 3.6 MHz. Of 260 searches under
       noise a corner, none end more than 0.25 mV away, and 0 to 0.77 %
       more than 0.18 mV at four corners. fast_hot gives 1.9 % and stays
       in the pending list after three recorded attempts.
     - search bench at five corners (project rows search_noise_share and
       search_noise_worst). logic bench, a comparator flipped by a seeded
       sequence near each rounding boundary. model_wake at 3.6 and
       4.4 MHz. wake_time. Design notes, section 1.14.
   * - R30
     - A power-down after READY left nbias charged, so the kick never
       fired. READY came 28.7 us after release at slow_cold.
     - high
     - PD empties nbias and holds BIASOK low. A second injector runs until
       BIASOK.
     - rewake and startup at five corners.
   * - R31
     - After a power-down at ff, 1.7 V, 85 C the trim reference restarted
       dead. The trim ended at code 31 and DOUT stayed high.
     - high
     - A current detector holds the reference's start-up until it carries
       one core unit.
     - retrim at fast_hot, 1.7 V, 60 and 85 C.
