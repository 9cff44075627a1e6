sulpipe design review table
===========================

Each fault of the design review, every round (F1 to F12, R2-1 and R2-2, R3-1 to R3-5, R4-1 to R4-5, R5-1 to R5-7, R6-1 to R6-14), and one found since (CM loop): the
failing case, its severity, the fix (or the reason for none), the test or run that shows it gone, and its
state today. A run is named by its bench and corner in ``signoff run signoff/sulpipe.toml`` (or a drawn
block's ``signoff/BLOCK.toml``) as ``.ci/run`` ran it; the README's results name that run's commit and date.
Severity: *high*, a limit of the specification can fail unseen; *medium*, a figure is wrong or unjudged
but a limit still holds; *low*, the project's own form or cost.

.. list-table::
   :header-rows: 1
   :widths: 6 26 6 22 22 18

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - State today
   * - F1
     - The ladder's steady current through the 50 ohm VREFP and VREFN sources shrinks Vref at the pins for
       every stage at once: a gain error of the whole converter (4 mV a pin is 1.02 LSB at full scale).
     - high
     - Ladder of 8 equal res_high_po segments, >= 32 kohm at the low-resistance corner (~53 kohm at tt),
       opened at its VREFN end in power-down; taps decoupled by 2 pF.
     - ``ramp`` prints ``vref_pins_v`` and ``end_err_lsb`` (codes 0-3, 124-127) at every corner.
     - gone: ``ramp`` with stage 1 extracted, at every corner: Vref at the pins 0.49900 V (fast_hot) to 0.49917 V, end codes 0 LSB off (CI run of commit cbf2399).
   * - F2
     - ``residue`` judged the gain at +-0.1 V in, D = 0 only: a stage 1% low at the edge of its range passed.
     - high
     - Each DAC state forced over the full residue swing (+-0.45 V), stage 2's sampling load; the figure is
       the worst of the three slopes.
     - ``residue`` at every corner, 10 fixed-seed samples (locked row ``residue_gain``).
     - gone: ``residue`` with stage 1 extracted, 10 samples at each corner: 1.9935 (fast_hot) to 1.9997 (CI run of commit cbf2399).
   * - F3
     - A latency in nanoseconds, not edges: one sample of misalignment shifts every ramp error by 1 LSB.
     - high
     - Latency by edges: sample at P1E falling in period n, on DOUT at the PHI1 rising edge of period n + 4.
     - RTL bench checks that edge (``logic``); ``ramp`` prints the best lag, row ``ramp_lag`` holds it at 4.
     - gone: ``logic`` failures 0; best lag 4 at every corner, and on the short ramps (CI run of commit cbf2399).
   * - F4
     - Verilator's port reordering in d_cosim would shift clocks or raw bits.
     - medium
     - One-vector wrapper ``benches/cosim/sulpipe_cosim.sv``.
     - ``tests/test_cosim.py`` drives known raw patterns through the wrapper in d_cosim and checks DOUT.
     - gone: ``tests/test_cosim.py`` passes in ``make test``.
   * - F5
     - Sleep current escaped the row: the logic clocked in sleep, and the IBIAS source's 20 uA flowed from a
       supply the VDDA figure never saw.
     - high
     - Logic clocks gated by EN; IBIAS parked at VDDA in power-down; the bench's IBIAS source returns to
       VDDA and the figure is the whole VDDA supply.
     - ``powerdown`` at every corner prints the whole VDDA current and the IBIAS pin current.
     - gone: ``powerdown`` whole VDDA current 0.066 to 0.163 uA, IBIAS pin 0.0005 uA at most; the logic's sleep current on VDDD from OpenSTA (bench ``flow``, tt Liberty, EN low, phases at 10 MHz): 0.77 uA (CI run of commit ab5add7).
   * - F6
     - Unclocked SR latches left at their midpoint draw crowbar current in sleep, and the figure depends on
       where ngspice leaves them.
     - medium
     - Every comparator latch forced by EN; the bench converts for 3 periods, drops EN and averages the
       last 1 us.
     - ``powerdown`` prints every raw level (``raw_off_rail_pct``); ``powerdown_ic`` starts every latch at
       its midpoint by ``.ic``.
     - gone: ``powerdown`` raw bits within 3e-6 % of a rail; ``powerdown_ic`` from the latch midpoint: 0.002 to 0.072 uA, raw bits within 3e-6 % of a rail, every latch at its rail within 0.13 ns (rows ``powerdown_from_midpoint``, ``powerdown_midpoint_levels``, CI run of commit cbf2399).
   * - F7
     - FASTCHG as a level set cannot be built; the bench's EN edge fell on a PHI1 edge.
     - medium
     - FASTCHG = EN and not done, done cleared asynchronously while EN is low and set at the 4th PHI1
       rising edge; gated by EN again in the bias; bench EN edges off the clock edges.
     - RTL bench: EN rising at 8 places in the period, FASTCHG 0 whenever EN is 0; ``powerdown`` prints
       ``fastchg_v``.
     - gone: RTL bench failures 0; ``powerdown`` FASTCHG 0 V at every corner (CI run of commit cbf2399).
   * - F8
     - DVALID from a fixed, unjudged count; a corrupt code flagged valid after EN falls.
     - high
     - DVALID cleared asynchronously by EN low; its count set from the slowest corner's wake, with margin.
     - Row ``wake_dvalid`` (worst code read with DVALID high) at every corner; RTL bench drops EN at each
       half-phase.
     - gone: row ``wake_dvalid`` 0 LSB at every corner and at both supply pairings; DVALID 1.40 to 1.44 us after EN (CI run of commit cbf2399).
   * - F9
     - The wake input at code 89 gives stage 1 a residue of 0.1 V: the wake rows passed with the opamps half
       awake.
     - high
     - Two wakes at the centres of codes 124 and 3 (residue +-0.445 V); row ``wake_settled`` (each wake
       within 1 LSB of the ideal code).
     - Fault ``slow_bias_start`` (300 pF on VBN, a deliberate-bug patch) must fail ``wake_settled``; now
       ``wake_settled_short``, the same figure at fast_hot with VDDD 1.6 V.
     - gone: each wake settles to codes 124 and 3 at every corner; the fault ``slow_bias_start`` was caught, 1 of 1 (CI run of commit cbf2399).
   * - F10
     - The residue-gain budget did not add up (5.5 time constants reach 0.41%), and the bandwidth line had
       no corner: at slow_hot a tt-sized opamp leaves ~2% error.
     - high
     - Settling to 2^-11 (7.6 time constants after slewing); f_u >= 80 MHz at slow_hot with the cap-high
       load; the 0.31% split written out (``make budget`` section 4).
     - ``ota`` at every corner prints ``settle_err_pct`` 40 ns after a full-scale residue step, row
       ``ota_settling`` (<= 0.05%); ``residue`` at slow_hot with its samples.
     - gone: ``ota_settling`` at most 0.0080 % (slow_hot); ``residue`` at slow_hot 1.9948 to 1.9962 with stage 1 extracted (CI run of commit cbf2399).
   * - F11
     - On the extracted core 1 fF from a summing node to an output moves the gain by 0.5%; the budget gave
       layout nothing.
     - high
     - A 0.10% extraction share; shielded, mirrored summing-node routes in the drawn core; the signed net
       coupling N of R4-5.
     - Rows ``sn_coupling_sp`` and ``sn_coupling_sn`` in ``signoff/mdac1.toml`` (bench ``coupling``, reads the extraction); ``residue``
       at tt on the schematic and on the extraction.
     - gone: N(SP) = +0.035 fF, N(SN) = +0.023 fF (rows met, CI run of commit cbf2399); ``residue`` at tt, samples 1 and 2: 1.99747 and 1.99736 on the schematic (``signoff sim`` before the layout, 2026-12-23) against 1.99732 and 1.99756 extracted (CI run of commit cbf2399): they differ by 0.008 % and 0.010 %.
   * - F12
     - PHI1, PHI2, EN and FASTCHG cross between VDDD and VDDA, and VDDA 1.9 V with 1.6 V logic or VDDA 1.7 V
       with 1.95 V logic was never simulated.
     - high
     - Receivers with long pfets, EN-gated (clock generator, bias, ladder); the VDDA side works at any
       pairing.
     - Rows ``powerdown_pairing``, ``wake_pairing`` and ``ramp_pairing`` at VDDD 1.6 V (fast_hot) and
       1.95 V (slow corners).
     - gone: ``powerdown`` 0.061 to 0.162 uA, ``wake`` 0 LSB and the short ramp 0 LSB, lag 4, at VDDD 1.6 V (fast_hot) and 1.95 V (slow corners) (CI run of commit cbf2399).
   * - R2-1
     - Opamp offset shifts every code, but had no share of the static error and no row.
     - medium
     - A share in the budget (``make budget`` section 7: 1.1 x 3 mV = 0.42 LSB); ``ota`` prints each opamp's
       offset.
     - Row ``ota1_offset``: mean +- 3 sigma within +-3 mV, 30 fixed-seed samples at tt.
     - fixed: row ``ota1_offset``, -2.88 to +2.50 mV (CI run of commit cbf2399); the share is in ``make budget`` section 7.
   * - R2-2
     - The supply pairings of F12 were never simulated; power-down was judged at the kindest pairing.
     - high
     - As F12.
     - As F12.
     - fixed: as F12.
   * - R3-1
     - CK1/CK2 rose within 0.1 ns of P1E/P2E falling (-0.01 ns at tt): the comparators' kick reached the
       stage input while the top-plate switches were still opening, and a sampled error is not removed by RSD.
     - medium
     - CK delayed behind the early phase in ``sulpipe_clkgen``.
     - Bench ``clkgen`` prints the delay at every corner; row ``clk_strobe_delay`` (>= 0.5 ns).
     - fixed: CK after the early phase 0.55 ns (fast_hot) to 0.93 ns (slow_cold), rows ``clk_strobe_delay_1``, ``clk_strobe_delay_2`` met; CK still rises 0.58 ns or more before the phase falls, so the next stage reads a held residue; ramp 0 LSB at every corner (CI run of commit cbf2399). The kick itself was not measured with and without the delay.
   * - R3-2
     - The review table was in ``docs/review.md``, not where the specification keeps it, and its F10 and
       F12 rows repeated F1's text.
     - low
     - This file, each row written from its own run.
     - The table itself.
     - fixed: this file.
   * - R3-3
     - Project files cited an outside plan, a lead, an issue and a session: the project did not stand alone.
     - low
     - The project's own design description, ``doc/design.md``, cited by title and section.
     - A search of the tree (``git grep``) for those words.
     - fixed: ``git grep`` of the tree for an outside plan, a lead, an issue or a session finds none (2026-12-23).
   * - R3-4
     - ``benches/residue.sp`` held long PWL lists written by a script that was not in the project.
     - low
     - The generator ``benches/residue_stim.py`` is committed; it writes ``benches/residue_stim.inc``, which
       says so in its first lines; the deck says so too.
     - The deck's and the include file's first lines; the generated lines are identical to the old ones.
     - fixed.
   * - R3-5
     - CI took 63 min; one ramp corner 26 min alone; the model and the extracted core would push CI past its
       120 minutes.
     - medium
     - Cheaper transients (integration settings, shorter lead-in), the same settings in wake and
       powerdown, pairing rows only where they bite.
     - Minutes before and after, codes equal at every corner (README, CI run table).
     - fixed: a ramp corner took 40 to 45 minutes before (``signoff sim``, four corners at once, 2026-12-23) and, with stage 1 extracted, 9.0 minutes at tt in ``make sim`` on a clean clone of cbf2399 (one run on its core, a crossings run on 4 others) and 13.3 to 15.0 minutes in the CI run of commit cbf2399 with up to eight runs on 8 cores; every code equal before and after at the four corners (``signoff sim`` of ``ramp``, stage 1 on its schematic, 2026-12-23); ``.ci/run`` took 30 min 47 s on cbf2399 beside a crossings run, and 23 min 54 s on c489c3c alone (8.4 to 9.8 minutes a ramp corner with eight runs at once).
   * - R4-1
     - The model bench had lost F3's lag check: a model record one sample off differs by exactly 1 LSB and
       passes.
     - high
     - The model bench prints ``lag`` and ``model_lag``, held at 4 by rows; ``dev_lsb`` at latency 4.
     - A known-answer test: a record shifted by one sample fails.
     - fixed: the model bench prints ``lag`` and ``model_lag`` (rows ``model_transistor_lag``, ``model_lag``: 4 at every corner) and ``dev_lsb`` by ``measure.dev_lsb``, which pairs the records at the same PHI1 edges and refuses a pairing that a shift of 1 or 2 periods would fit better (``tests/test_measure.py``: a record shifted by one period fails); dev_lsb 0 at every corner (CI run of commit ab5add7).
   * - R4-2
     - "OOR low inside full scale" cannot hold: at the centre of code 127 every stage decides +1.
     - medium
     - OOR means at or beyond an end code (``doc/design.md`` section 3).
     - Ramp post script: OOR equal to (DOUT is 0 or 127) on every sample, high on the six beyond full scale.
     - fixed: rows ``ramp_oor_end_codes``, ``ramp_oor_beyond_fs``, ``ramp_oor_beyond_checked`` at every corner: 0 mismatches over 134 samples, OOR high on all 6 samples beyond full scale (CI run of commit ab5add7); the RTL bench around the model checks the same on ideal ramps (``tb/tb_sulpipe_model.sv``); ``tests/test_posts.py`` holds known answers for OOR stuck low and high at code 0 only.
   * - R4-3
     - A schematic patch to the drawn ``sulpipe_mdac1`` breaks LVS (a crash, no catch); an opamp-gain slip
       moves the model SNDR only at ~41 dB of gain.
     - medium
     - Plant the model-moving slip in ``sulpipe_mdac2`` (one Cf unit left out a side); the layout fault is
       planted in ``layout/mdac1.py``.
     - The faults check.
     - fixed, then moved (R5-2): ``mdac2_cf_unit_missing`` gave a stage-2 gain of 2.989 to 2.991 in the fit and a model SNDR of 17.94 dB and failed ``model_sndr`` at every corner (CI run of commit ab5add7); with stage 2 drawn it is replaced by ``adc_stage3_input_crossed`` in the top level, aimed at ``model_matches_transistors``; the layout fault ``sn_strap_unshielded`` is caught; the logic fault ``logic_stage4_weight`` fails ``logic_failures`` (CI run of commit ab5add7).
   * - R4-4
     - After the model and faults, ~690 core-minutes of transient: CI would pass 90 minutes on 8 cores.
     - medium
     - Ramp <= 15 min a corner (R3-5), the same levers in wake and powerdown, crossing cases out of the
       signed-off corners, a run table in every closing report.
     - The run table (README).
     - fixed: CI run of commit ab5add7: 270.8 core-minutes, 49 min 35 s on 8 cores, run table in the README (the model bench 4 corners and its fault 4 more).
   * - R4-5
     - The two F11 allowances added to twice the 0.10% extraction share, couplings to the other side had no
       budget, and nothing held them.
     - high
     - One signed net coupling N per summing node, \|N\| <= 0.4 fF, from the extraction.
     - Rows ``sn_coupling_sp`` and ``sn_coupling_sn`` in ``signoff/mdac1.toml``; the planted layout fault ``sn_strap_unshielded`` (a
       summing-node strap unshielded beside VOUTP) must fail it.
     - fixed: rows ``sn_coupling_sp`` and ``sn_coupling_sn`` met; the planted strap gave N(SP) = -1.857 fF and was caught (CI run of commit cbf2399).
   * - R5-1
     - The comparators of stage k+1 must strobe after P(k+1)E falls and before P(k+1) falls, when stage k opens its
       amplify switches and its residue collapses; P began to open its switches only 0.27 to 0.46 ns after CK, held by
       no row.
     - high
     - P's falling edge alone moves later (a weak pfet in the first inverter of each phase driver's taper), the
       amplify phase keeps its length and the non-overlap stays >= 2 ns; the second side is set from the drawn
       comparator's measured need with 25 mV of overdrive (RSD's 125 mV less the 100 mV threshold budget) plus
       0.5 ns for the clock spine.
     - ``clkgen`` rows ``clk_strobe_hold_1``, ``_2`` (>= 0.9 ns to P's first opening), ``clk_nonoverlap`` (>= 2 ns) and
       R3-1's ``clk_strobe_delay_1``, ``_2``; ``strobe`` in ``signoff/cmp.toml``: ``strobe_need`` (<= 0.4 ns) and
       ``strobe_subadc_wrong`` (a sub-ADC on the clock generator, its input collapsing at P2's fall, no wrong
       decision); ``ramp`` codes unchanged.
     - fixed: CK to P's first opening 0.915 ns (fast_hot) to 1.526 ns (slow_cold), limit 0.9 ns; CK after P*E 0.554 to 0.929 ns (limit 0.5); non-overlap 2.25 ns (slow_cold) to 3.12 ns (limit 2); the drawn comparator's need 0.20 (fast_hot) to 0.35 ns (slow_cold, slow_hot), limit 0.4 ns, and the sub-ADC on the clock generator decided right in all 38 periods at every corner; every ramp code 0 LSB off at every corner (CI run of commit 3aa8900). The spine's 0.5 ns is an allowance until the macro draws it.
   * - R5-2
     - ``slow_bias_start`` patched ``sulpipe_bias`` and ``mdac2_cf_unit_missing`` ``sulpipe_mdac2``, both drawn now: a
       schematic patch changes nothing simulated and breaks LVS.
     - medium
     - Circuit faults live in the top level ``sulpipe_adc``, which is not drawn: ``slow_bias_start`` (300 pF on VBN) and
       ``adc_stage3_input_crossed`` (stage 3 takes stage 2's residue crossed; the fit decks never instantiate that level,
       so ``model_matches_transistors`` fails). In a drawn block a fault is an LVS-clean layout slip aimed at its own
       row. The rule is in ``doc/design.md``, section 6.
     - The faults check of every configuration.
     - fixed: the circuit, logic and converter-layout faults (``slow_bias_start`` on ``wake_settled_short``, ``adc_stage3_input_crossed`` on ``ramp_model_matches_short``, ``mdac1_vout_met5_over_summing_nodes`` on ``model_sndr_short``, ``logic_stage4_weight``) and the five layout slips (``sn_strap_unshielded``, ``mdac2_dp_strap_beside_sp``, ``cmp_san_stub``, ``ladder_ena_over_vthp``, ``bias_fc_over_vbp``) each caught in its configuration: the faults of ``signoff/sulpipe.toml`` as the README's results say, and each block's slip in its own configuration (clean-clone CI run of commit a7a0380).
   * - R5-3
     - A macro extraction cannot replace the leaves' in the ramp (a listed parent hides its children's layouts; the
       routed logic would run as transistors; two grounds short through the substrate).
     - medium
     - The leaves stay the only cells of ``signoff/sulpipe.toml``; the macro gets its own configuration.
     - The macro's configuration, when the macro is drawn.
     - open: the macro is not drawn yet (the next step); the leaves are the only cells listed.
   * - R5-4
     - The ladder's and bias's proposed rows (recovery after EN) judged their devices, which a C-only extraction
       cannot move.
     - medium
     - Rows read the extraction: EN and its copies onto each tap and the pair differences; EN, FASTCHG and their
       copies onto the four bias lines; limits from the budget (``doc/design.md``, section 6).
     - ``signoff/ladder.toml``, ``signoff/bias.toml``; planted slips ``ladder_ena_over_vthp``, ``bias_fc_over_vbp``.
     - fixed: every tap's coupling 0 fF and both pair differences 0 fF (limits 1 and 0.5 fF); bias lines VBN 0.144, VBP 0.156, VBNC 0.074, VBPC 0.083 fF (limits 0.25, 1, 0.15, 0.15 fF); the planted slips gave 7.98 fF on the VTHP-VTHN pair and 5.46 fF onto VBP and were caught (CI run of commit 3aa8900).
   * - R5-5
     - A switching net coupled to one summing node alone leaves C x VDDA on Cf at each edge; neither N nor the
       residue row sees it.
     - high
     - ``benches/coupling.py`` prints the switching imbalance of each pair (a net and its complement); rows on every
       drawn MDAC: 0.1 fF on the DAC pairs, 0.3 fF on the phase pairs.
     - Rows ``imb_dac``, ``imb_phase`` in ``signoff/mdac1.toml``, ``mdac2.toml``, ``mdac3.toml``; planted slip
       ``mdac2_dp_strap_beside_sp``; known answers in ``tests/test_coupling.py``.
     - fixed: imbalance of the DAC pairs 0 fF on all three MDACs; of the phase pairs 0.104 (mdac1, PSE), 0.072 (mdac2, PSE) and 0 fF (mdac3); the planted DP strap gave 1.357 fF and was caught (CI run of commit 3aa8900).
   * - R5-6
     - N's 0.4 fF is 0.2 % of stage 2's gain and 0.4 % of stage 3's; the CI budget was in wall minutes; mdac3 cannot be
       common-centroid; its fixed load was not stage 4's.
     - medium
     - Residue rows within 1 % (stage 2) and 2 % (stage 3) of 2 into the next stage's input, measured on the extraction
       (the on switches' channels included: 1.71 pF after stage 1, 0.92 pF after stages 2 and 3); mdac3's units side by
       side in a dummy ring; the run table in core-minutes.
     - ``mdac2_residue_gain``, ``mdac3_residue_gain``; the run table.
     - fixed: residue gain into the measured loads, every corner: mdac1 1.9921 to 1.9986, mdac2 1.9933 to 1.9968, mdac3 1.9895 to 1.9931; N within 0.036 fF (mdac1, mdac2) and -0.195 fF (mdac3); opamps 2 and 3 resized once their loads were measured (doc/failures.md, "Stage loads: the sampling switches' channels") (CI run of commit 3aa8900). The run table is in the README.
   * - R5-7
     - The converter decks' solver levers were accepted on the ramp, which samples code centres; no bench drove the
       transistors with a fast input.
     - high
     - The ``sine`` bench (coherent 128-point sine near Nyquist) runs the levers and, by its parameter SOLVER, gear with
       trtol 1 and a tight reference; the validity of each setting is written in ``doc/design.md``, section 7.
     - Row ``sine_sndr`` (>= 40 dB) at every corner; the validation table.
     - fixed: ``sine_sndr`` met at every corner, 42.63 dB (slow_hot) to 43.36 dB (slow_cold) beside the model's 43.28 to 43.49 dB (CI run of commit 3aa8900); against the tight reference (gear, reltol 1e-4, 0.2 ns steps; 42.82 dB, 99.3 CPU-minutes) at tt the levers moved 6 of 128 codes by 1 LSB and cost 0.13 dB, gear with trtol 1 moved 2 (runs of 2026-12-24 on every drawn leaf merged, ``doc/design.md``, section 7); ``sine_sndr`` met at every corner in the CI run of a7a0380, 42.41 dB (slow_hot) to 43.44 dB (slow_cold).
   * - R6-1
     - Magic extracts each finger as its own device (mdac1 300 MOS against 53 in its schematic, mdac2 208, mdac3 168,
       the comparator 64): the converter's transients grew threefold with every drawn leaf extracted, and the
       comparator and stage 3 stayed out of the converter for time.
     - medium
     - ``python/sulpipe/merge.py``: parallel fingers on the same four nets with the same model, L and W become one
       instance with ``m = mult = n`` and one finger's W, AD, AS, PD, PS; a device with its four terminals on one
       net is dropped; every capacitor kept. It runs in every build that writes a drawn leaf's GDS; the six cells
       of ``signoff/sulpipe.toml`` name ``build/merged/{cell}.spice``.
     - ``tests/test_merge.py`` (known answers); the validation of R6-6; the ramp's minutes a corner.
     - fixed: MOS instances, Magic to merged: mdac1 300 to 54, mdac2 208 to 54, mdac3 168 to 52, cmp 64 to 42,
       ladder 6 to 5, bias 42 to 34 (``make layout`` of commit c626f1e); the 128-sample ramp with the fit and the model on it, 9.9 to 11.1 CPU-minutes a corner on one core (tt the most; runs of 2026-12-24), against 17.8 to 20.1 minutes for the ramp and 20.2 to 22.4 for the model bench's second transistor ramp in the CI run of 3aa8900 (``doc/design.md``, section 10).
   * - R6-2
     - The shared 128-sample ramp ran twice at every corner (benches ``ramp`` and ``model``), and the check's fault
       reran the 20-minute model bench at four corners.
     - medium
     - ``benches/ramp.py`` (command bench ``ramp``) runs the transistor ramp, fits the model at that corner and runs
       it on the same ramp (``dev_lsb``, ``model_lag``); the lock reads ``model_matches_transistors`` from
       ``ramp.dev_lsb``; the ``model`` bench runs no transistor converter.
     - The run table in the README: one transistor ramp a corner.
     - fixed: in the clean-clone CI run of a7a0380 (2026-12-24) the run table holds four runs of the 128-sample transistor ramp (bench ``ramp``, one a corner, 12.8 to 14.5 minutes each with the fit and the model on it, 54.8 core-minutes) and none in bench ``model`` (2.6 to 3.5 minutes a corner, 12.1 core-minutes); ``model_matches_transistors`` met at every corner with ``dev_lsb`` 0; the lock copied from the shared lock with this work.
   * - R6-3
     - Stages 2 to 5's sampling switches are sized by stage 1's tracking rule though they sample a held residue:
       1.71 pF a side loads stage 1 for 0.2 pF of Cs + Cf, and opamps 2 and 3 were raised to drive it.
     - medium
     - Switches sized from settling: the whole sampling loop's R_on (Cs + Cf) at most a third of the driving
       opamp's tau (stage 2 0.85 ns against 0.92, stages 3 to 5 0.46 against 0.56); opamps 2 and 3 at 2 x 40 uA,
       opamp 1 at 2 x 80 uA (``doc/design.md``, sections Opamps and MDACs).
     - Bench ``stage_load`` at every corner, rows ``stage2_load`` (at most 600 fF: 592 at slow_hot) and
       ``stage3_load`` (350 fF: 336); the ``ota`` bench and the MDAC rows on those loads, with the budget rows
       ``ota_gain_budget``, ``ota_phase_margin_budget``, ``ota_cm_phase_margin_budget``; ``active_power_budget``
       (at most 1.8 mW at tt).
     - closed: every row met at every corner in the clean-clone CI run of the README's results.
   * - R6-4
     - The strobe window's second side holds 0.9 ns with a 0.5 ns allowance for the CK-to-P skew along the clock
       spine, which nothing has measured (fast_hot 0.915 ns).
     - high
     - The macro measures the skew on its drawn clock routes and replaces the allowance.
     - The macro's own row on the skew.
     - open: the macro is not drawn yet.
   * - R6-5
     - Once one bench makes both records, nothing showed that ``dev_lsb`` can fail: a record paired with itself
       would pass.
     - high
     - Row ``ramp_model_matches_short`` on ``ramp.dev_lsb`` at the one-corner short ramp (fast_hot, VDDD 1.6 V);
       the top-level fault ``adc_stage3_input_crossed`` is aimed at it: the transistors move, the fitted model
       does not.
     - The faults check of ``signoff/sulpipe.toml``.
     - fixed: ``ramp_model_matches_short`` met (``dev_lsb`` 0); with ``adc_stage3_input_crossed`` planted it fails, the fault caught on one short-ramp run of 5.4 minutes (clean-clone CI runs of eaa59ba and a7a0380, 2026-12-24; faults 4 of 4).
   * - R6-6
     - Equal codes at code centres cannot validate the merge: they are blind below 0.5 LSB, and the residue row
       has 0.0019 of margin.
     - medium
     - Magic's netlist against the merged one with mismatch off at fast_hot and slow_cold: residue gain,
       comparator offset, the short ramp's codes; the known-answer test checks the sums of W, AD, AS, PD, PS and
       each net pair's capacitance.
     - The validation table in ``doc/design.md``, section 10; ``tests/test_merge.py``.
     - fixed: with mismatch off, Magic's netlist against the merged one: mdac1 residue gain 1.99209 and 1.99207 at fast_hot, 1.99864 and 1.99863 at slow_cold; the comparator's systematic offset on the same 0.1 mV step at both corners (0.7 and 0.2 mV); the 34-sample short ramp's codes equal at both corners (0 of 34 differ); CPU time over 2.0 on the ramp, 3.2 to 3.9 on the residue, 1.4 on the comparator (runs of 2026-12-24 on commit 1766dd6; the table in ``doc/design.md``, section 10). ``tests/test_merge.py`` passes.
   * - R6-7
     - A stale merged netlist would be simulated: a fault's ``make layout-BLOCK`` that wrote the GDS alone would
       leave the old merged file and the fault missed.
     - high
     - The merge runs in every build that writes a drawn leaf's GDS (``make layout``, ``make layout-BLOCK``, each
       fault's build); ``extracted`` stands in ``signoff/sulpipe.toml`` only; each block's configuration keeps
       Magic's extraction.
     - Each layout fault caught; the converter's layout fault ``mdac1_vout_met5_over_summing_nodes`` caught through the merge.
     - fixed: ``mdac1_vout_met5_over_summing_nodes`` built by ``make layout-mdac1``, which writes the GDS and then the merged netlist, and caught on ``model_sndr_short`` (CI run of a7a0380; on ``model_sndr`` at four corners in the CI run of eaa59ba); each block's own slip caught in its configuration on Magic's extraction in the same runs.
   * - R6-8
     - Stage 1's residue gain stands at 1.9919 at fast_hot (0.40%) against the budget's 0.31%.
     - medium
     - The error broken down on the extraction, then the static lever that the overrunning share calls for.
     - The breakdown in ``doc/design.md``, section 4 (the input pair's gate-drain overlap through the second
       stage's gain, 0.19%, the overrunning share); the lever: CN1/CN2 neutralisation; ``mdac1_residue_gain``
       and ``residue_gain``.
     - closed: ``mdac1_residue_gain`` 1.9946 at fast_hot (0.27% low), ``residue_gain`` met on every sample.
   * - R6-9
     - The CI figures did not add up: the merge's gain was assumed from device counts, the fit would run in all
       eight ramp runs, and 400 core-minutes is 200 minutes on 2 cores.
     - medium
     - The merged ramp timed before the budget was set; the fit runs only in ramp runs that a ``dev_lsb`` row
       reads; CI at most 75 minutes on 8 cores and 300 core-minutes.
     - The run table in the README.
     - partly: the clean-clone CI run of 3090ef4 (2026-12-25, 8 cores) took 62.6 minutes and 385.8 core-minutes, over the 300 (the circuits' own CPU time unchanged, ``doc/design.md``, section 10); that of dd82541 (2026-12-24, 8 cores) took 46.7 minutes and 282.1 core-minutes, that of cd9918a (the same benches and figures) 52.8 minutes and 323.3 core-minutes, over the 300; that of a7a0380 (one low-priority run outside CI beside it) 49.2 minutes and 298.7 core-minutes (wall-clock minutes of each run folder, summed), within the 75 minutes and 300 core-minutes; that of eaa59ba, with three low-priority runs beside it and the two faults still at four corners, 52.6 minutes and 318.8. Not yet within 220 core-minutes or the specification's 30 minutes (on 2 cores 282 core-minutes are about 141 minutes); the run table is in the README.
   * - R6-10
     - The later stages' switches would be judged only on benches that leave them out (ideal network in ``ota``,
       the MDAC rows reading the driving opamp's output).
     - high
     - A row on what stage 2 holds at its early phase's fall against stage 1's settled residue (at most 0.05%);
       each drawn MDAC's full-scale step overshoot at most 10% at every corner.
     - Both rows at every corner: ``mdac1_overshoot``, ``mdac2_overshoot``, ``mdac3_overshoot`` (at most 10%;
       7.3, 3.7 and 3.0% at fast_hot); ``stage2_hold`` on the ``residue`` bench's 10 samples, beside it
       ``stage2_hold_dev``, the part that follows the residue.
     - open: ``stage2_hold`` unmet (0.045 to 0.073% at the corners' worst samples, against 0.05%) after five
       recorded attempts (``doc/failures.md``, "Stage 2's held sample"), in ``signoff/pending``: a random
       offset from the summing-node gates' charge mismatch, bound by the loop's third of tau and stage 1's
       load; ``stage2_hold_dev`` and the overshoot rows met.
   * - R6-11
     - ``benches/clkgen.sp`` loads each phase with a fixed 3.5 pF; lighter switches would shrink the strobe
       window's second side unseen.
     - high
     - Each phase's load set to its gate and wiring capacitance measured on the redrawn extractions before the
       tapers are re-sized.
     - The clkgen rows on the loads that bench ``phase_load`` measures on the final extractions (commit
       f37d15a); the second side 0.934 and 0.969 ns at fast_hot (34 and 69 ps over 0.9 ns).
     - closed: every clkgen row met at every corner.
   * - R6-12
     - Re-sizing opamp 1 breaks mdac1's LVS, and a gain near 66 dB would spend the residue row's margin.
     - medium
     - The residue-gain breakdown first, opamp 1's gain bounded by the residue row, the three MDACs redrawn once.
     - The three block configurations; the areas before and after: mdac1 48,690 um^2 (unchanged), mdac2
       38,427 -> 33,718, mdac3 33,598 -> 30,312.
     - closed: opamp 1's gain bound stated (at least 60.5 dB over the swing; 73.3 dB at fast_hot); the three
       configurations SIGNOFF PASS. Each MDAC was redrawn after its switches and opamp were sized, and once
       more on what the measured loads showed: mdac1 for opamp 1's RZ (l 5.0), mdac2 for the held sample.
   * - R6-13
     - No planted fault moved a figure of the model once stage 2's circuit fault moved to the top level.
     - high
     - An LVS-clean layout slip in a drawn leaf that the fit decks instantiate, built through the merge, aimed at
       the model's own figures on the model bench.
     - The faults check of ``signoff/sulpipe.toml``.
     - fixed: ``mdac1_vout_met5_over_summing_nodes`` (+12.0 fF VOUTP-SP and VOUTN-SN in the merged extraction, DRC and LVS clean) moves the fitted stage-1 gain from 1.996 to 1.884 and the model's SNDR from 43.17 to 36.97 dB at fast_hot (runs on 1766dd6, in ``signoff/sulpipe.toml`` beside the fault); caught on ``model_sndr_short`` in the CI run of a7a0380 and on ``model_sndr`` at every corner in that of eaa59ba.
   * - R6-14
     - The order let ``sine_solver_reference`` stay pending with its CPU-minutes while its done-when allowed only
       limits missed after three attempts.
     - low
     - The done-when names that exception.
     - ``signoff/pending`` at the landing.
     - fixed: the tight reference finished at tt (42.82 dB, 99.3 CPU-minutes; its deck run by ngspice directly after signoff's own run of it was stopped by hand, ``doc/design.md``, section 7), and ``sine_solver_reference`` left ``signoff/pending``.
   * - CM loop
     - Opamp 3's CM loop, drawn stage 3: 54.5 deg at fast_hot; H/(1 - H) had read 75.8.
     - medium
     - CS 24.5 -> 72 fF.
     - ``cm_loop``, row ``cm_loop_phase_margin``.
     - fixed: 68.1 deg at fast_hot.
