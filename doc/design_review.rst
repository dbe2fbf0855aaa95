Design review of the plan
=========================

The plan (the architecture and its budgets) was read, before any design work, by reviewers who
had no part in it and had only the requirements and the plan. They worked concrete cases by
hand with the kit's model cards; nothing was simulated. A second reading of the plan added case
R1. The first whole channel (schematic, three corners) was then read the same way, with runs of
its own decks at conditions that CI did not use: cases R2 to R6. Each row names the failing
case, its severity, the fix, and the test or run that covers it.
"Covered by" names a bench of ``signoff/begonia.toml``; logic_bench is the search logic's
self-checking bench around the Verilog-A model in ngspice (d_cosim), and ``tb/`` holds its
Icarus bench around a behavioural channel, which covers the same cases. The low-noise channel
was then read the same way (R10 to R12), and the plan's step for the cancellation by one more
reviewer (P1 to P3).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - F1
     - From a supply ramp the input starts at 0 V under vref and the CSA output rails; the
       continuous reset, capped near 0.3 nA for noise, needs 0.3 to 5 ms to shed about 125 fC,
       against a search that starts at 79 us: no trial hits and the code ends at 31.
     - serious
     - A minimum nfet_01v8 switch across Cf (gate prst), high for the first 24 of 48 WAIT
       cycles; 24 more cycles for the release's charge to clear through Mf.
     - channel prints the CSA high-impedance node at the first AZ (``hiz_first_az_mv``), at every
       corner with 100 pA of leakage.
   * - F2
     - The sticky ``hit`` listened during AZ, when ``cmp`` rests at a rail set by the second
       stage's offset: if high, every trial hits and the code ends at 0.
     - serious
     - ``hit`` held clear through AZ and HOLD, armed on the falling edge 0.5 us into INJECT.
     - logic_bench and the Icarus bench: ``cmp`` high through AZ, released 450 ns into INJECT,
       sets no hit; channel prints each trial's decision.
   * - F3
     - ``az`` falling and ``inj`` rising on one edge race; the unity-gain first stage absorbs
       part of the threshold step and the search trims 3 to 7% low.
     - serious
     - A HOLD cycle; ``az`` opens on the falling edge before INJECT.
     - the Icarus bench checks the order of ``az``, ``inj`` and the arming cycle by cycle;
       logic_bench checks each trial's ``az`` and ``inj`` edges within 10 ns of their clock edge.
   * - F4
     - A decision 1 us after the step read ``hit`` before the latest peak (1.24 us at
       ss_cold): late hits lost, gain up to 5% high.
     - serious
     - INJECT lasts 5 cycles; the decision on its last edge sees ``hit`` as it was at 3 us;
       ``hit`` frozen before ``inj`` falls.
     - logic_bench and the Icarus bench: a trip 2.5 us into INJECT still clears the bit, one at
       3.5 us does not; channel gain at ss_cold.
   * - F5
     - The shaper amplifier's output carries CR-RC, 1.36 times the shaped pulse, near its top
       rail at 50 fC and code 31 at 1.7 V, and the cancel pulse drives it toward its bottom.
     - moderate
     - vbl 0.70 V; output PMOS Vdsat at most 0.1 V; lvt input pair; the injection switch
       returns vcal_sw through a weak gate (time constant near 1 us).
     - linearity prints the amplifier output's extremes; codes 0 and 31 at ss_cold outside CI
       (make crossings, recorded in doc/crossings.md: 1.50 V at most, 0.05 V at least).
   * - F6
     - The CSA drove the CR directly: its in-band gain fell to gm*Rd (21% charge loss), and a
       small Cd that keeps the gain makes Rd's noise 314 e-.
     - serious
     - A pfet_01v8_lvt follower drives the CR; Cf = Cinj = 100 fF; Cd and C1 at least 2 pF.
     - gain_open prints the charge loss; noise prints the shaper's share of the ENC.
   * - F7
     - At 150 uS per input device the series noise reaches 154 to 183 e- over temperature.
     - moderate
     - gm at least 250 uS per input device at 85 C; sinks and cascodes within 30% of the pair's
       noise power.
     - noise prints the series, flicker, parallel and shaper parts at every corner.
   * - F8
     - The CPU estimate left the model bench and the mismatch samples uncounted.
     - moderate
     - A per-bench CPU budget; signoff runs benches side by side on the cores.
     - CI's wall and CPU time in the README; each bench's run time in the datasheet (CPU).
   * - F9
     - The search trims at 40 fC and the rows judge 25 fC and a 5/25/45 fC slope: a quadratic
       error at the INL row's own limit puts the 25 fC peak 2% high.
     - serious
     - The design's INL at most 0.1% of full scale.
     - linearity prints the INL; channel prints the peaks at 5, 25 and 45 fC.
   * - F10
     - Checked and sound: polarity, the ratiometric target, a trial's tail by the next AZ.
     - none
     - none needed
     - channel prints the baseline at each AZ.
   * - F11
     - A ladder of equal resistors makes K uneven: the middle code gives 0.978 K0.
     - moderate
     - Taps spaced evenly in 1/K about 1/K0.
     - model prints the 32-code sweep at every corner, with own rows on its smallest step
       (``trim_step_min``, at least 0.5%) and its largest (``trim_step_max``, at most 1.5%);
       the planted fault ``ladder_taps_swapped`` fails the first.
   * - R1
     - A fixed pole-zero resistor across Cd cannot follow Mf, whose conductance moves with the
       leakage and the signal: after 50 fC Mf clears at about 1.5 mV/us while the resistor holds
       the CR node about 13 mV high, so a 25 fC pulse 50 us later peaks near 290 mV, not 250 mV.
       Peaks of cancelled test pulses hide it.
     - serious
     - No pole-zero element; the undershoot of the plain CR is a few mV.
     - baseline (own row ``baseline_recovery``): the output 10 us after an uncancelled 50 fC
       pulse lies within 5 mV of its baseline.
   * - R2
     - Cf and Cinj were built of cap_mim_m3_1 units of 4.6 x 4.6 um taken as 50 fF; the kit's
       model gives 45.1 fF (a one-device .ac run), so both were 90 fF. Every gain is referred
       to 100 fF of Cinj, so the search trimmed the test-charge peak right, while a detector's
       own 25 fC after the search at tt peaked at 277.7 mV in the review's run, 11% high.
     - serious
     - Units of 50.0 fF at tt in the kit's model, 4.85 um square, sized by the bench
       ``mim_unit`` (a one-device .ac run), for Cf and Cinj alike; the other capacitors whose
       value sets a gain or a ratio checked the same way.
     - channel prints ``detector_peak_mv`` (a 10 ns current pulse of 25 fC drawn out of ``in``
       after the search): own row ``detector_peak``, 245 to 255 mV at tt; the datasheet gives
       it at every corner, where the MIM corners move Cf.
   * - R3
     - The ENC is worst at slow and hot at low supply (245 e- at ss, 1.7 V, 85 C in the
       crossings run), a corner that CI did not run.
     - moderate
     - A fourth locked corner, ss_hot (ss, 1.7 V, 85 C, passives high).
     - every row at ss_hot in CI, gain_spread's 30 mismatch samples there too.
   * - R4
     - The leaf schematics were written by a program from device lists, a device a grid cell
       with a label on every pin; the circuit could not be read from them, and the source was
       not the schematic.
     - serious (style of the field)
     - The schematics are the sources, drawn by hand in xschem: signal left to right, supplies
       at top and bottom, matched devices side by side, wires for local connections, the reason
       for each size beside its device; the trim ladder in bussed instances. The writer and the
       device lists are gone.
     - ``make`` netlists the schematics; each netlist was compared device by device with the
       one before, and every bench gives the same figures; the bias fault's patch applies to
       the schematic.
   * - R5
     - The gain falls at small charges (9.4 mV/fC at 0.5 fC against 9.95 at 50 fC at tt): the
       continuous reset discharges Cf with a small-signal time constant near 17 us against a
       1 us peaking time. Inside the INL row.
     - note
     - None now. A reset compensated by a scaled replica of Mf at the shaper's input is a
       later step beyond the specification, with its own review.
     - linearity prints the peak at each charge (the datasheet's gain-over-charge plot).
   * - R6
     - On every cancel the output falls to 0 V for a few us: the shaper amplifier and the
       buffer cut off. The baseline is back before each AZ at every corner, so the search is
       not affected.
     - note
     - None; the model's buffer output has a soft floor at 0 V, and its search lands on the
       transistors' code at tt and ff_hot (one code higher at ss_cold and ss_hot, a close call
       in the last trial).
     - channel prints the baseline at each AZ (``baseline_az0_mv`` to ``baseline_az4_mv``).

Review of the third landing
---------------------------

The landed channel (core drawn and extracted, the model, the logic's bench, the datasheet) was
then read the same way: netlists, the layout script, the channel's waveforms at ss_cold and tt,
the pending list, the noise bench's device list, and runs of the project's own decks at
conditions that CI did not use; the plan's next steps were read by hand calculation. The rows
below are those that bear on the low-noise channel; N1 to N3, M2 and M3 concern the second
peaking time, which is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R7
     - After the search at tt, a train of 25 fC detector pulses 20 us apart (1.25 nA mean)
       saturates the CSA after four pulses: Mf passes at most its replica current I0 (135 pA at
       ss_cold then), so with 100 pA of leakage the channel carried only 35 pA of mean signal.
       Every test charge is cancelled, so no test saw it.
     - serious
     - I0 from a replica of the core's own ratio (13 copies of MF against one MFR finger in the
       bias), so the narrow device's corner-dependent ratio cancels: I0 181.5 to 292.0 pA, at
       least 81.5 pA of mean signal on top of 100 pA of leakage. MF and its replicas at L 8, so
       that the ramp after a large pulse stays near I0 and the undershoot within 5 mV. The
       datasheet states the mean signal current at each corner.
     - reset (own rows ``reset_capacity``: 50 pA of extra DC input moves the 25 fC peak by
       0.036 to 0.085%, at most 2%; ``reset_current``: I0 175 to 330 pA), at every corner;
       baseline (``baseline_recovery``) for the top of I0's window.
   * - R8
     - The search's last trial at ss_cold sat within about 1 mV of the trip, so the code moved
       with the bench clock (16 to 18); the gain stayed within 2% at each.
     - note
     - None: a binary search always leaves some corner near a boundary.
     - gain_residual (30 mismatch samples, 0.015 to 0.605%); channel prints each trial's
       decision (``trial0_bit4`` to ``trial4_bit0``).
   * - R9
     - The noise was not where the plan put it: the folding sinks were 157 e- at ss_hot, 130 e-
       of it their NMOS 1/f, more than the pair; the bias added 60 e- of 1/f through its lines.
     - moderate
     - A budget part by part from the measured split. Sinks of 20 W 15 fingers over 1.0 kohm
       each side; bias lines through pseudo-resistor filters below the shaping band, bypassed
       at power-up. With the core extracted at ss_hot: sinks 47.4 e-, bias 8.6 e-, ENC 128.6 e-.
     - noise prints each part (``enc_part_*_e``, and its 1/f) and the five largest devices, at
       every corner; tests/lfnoise.test checks the grouping.
   * - N4
     - An on-chip vref filter (1.6 Mohm, 10 pF) would add 89 to 99 e- of parallel-like noise,
       more than the 41 e- of the bench's 1 kohm it would replace.
     - serious
     - No filter on vref; the noise bench bypasses the reference pin (100 nF) as a board does.
     - noise prints the bench's own part (``enc_part_bench_e``, 6.7 to 7.7 e-).
   * - M1
     - Four times Cd and C1 would take the shaper's 174 e- only to 87 e-, and a 50 kohm ladder
       adds about 23 e- that no capacitor scales: 149 e- in all, at the limit.
     - moderate
     - Cd and C1 about six times the first cut's (Cu a cap_mim_m3_2 stacked over a
       cap_mim_m3_1, 5.67 pF, sized by the bench mim_unit), Ru a sixth; the ladder at 50 kohm.
       At ss_hot the shaper's R units are 55.8 e- and the ladder 32.2 e-.
     - noise prints the R units' and the ladder's parts at every corner.
   * - R10
     - No pole-zero cancellation: each pulse's return through Mf became an undershoot behind the
       CR (8.7 to 13.4% of a 2.5 fC pulse with no leakage), and eight 2.5 fC pulses 40 us apart
       left the last up to 5.3% low (ss_hot).
     - serious
     - pole_zero: Mpz, 168 of Mf's units across Cd, its gates at Mf's gate-source voltage above
       lvl, held by MZR's loop (MZF), so that csaout's pulse does not reach Mpz's current
       through its own gate capacitance; RZG lets them follow node a above about 100 kHz.
     - own rows tail_undershoot and rate_shift (bench rate) at every corner; the planted fault
       pole_zero_quarter_out (a quarter of Mpz left out) is caught by tail_undershoot.
   * - R11
     - I0 spread over mismatch (sigma 9.5% at ss_hot, 162 to 223 pA): some columns under the
       175 pA floor.
     - moderate
     - MF, MFR, the bias's copies and Mpz in one unit, W 1.05, L 20 (21 um²); the bias's stacks
       and beta multiplier in units. Sigma 3.1 to 4.2% over 30 samples a corner.
     - own row reset_current over 30 mismatch samples at every corner (bench reset_dc).
   * - R12
     - The 1 us mode carries only about 80 to 190 pA of mean signal.
     - note
     - None here; the mean signal current each corner carries is in the datasheet.
     - the datasheet's rate section (from reset_dc).
   * - P1
     - The shaper's reference at vref plus the follower's shift pushes the shaper_amp's output
       toward its rail at 50 fC and code 31 at ss_cold.
     - serious
     - lvl from a replica of the CSA's follower (the shaper's only reference; vbl is gone); the
       follower's input devices W 660, L 0.55 for a lower shift (lvl 0.48 to 0.83 V).
     - inl at every corner; the linearity bench at codes 0 and 31 at ss_cold (make crossings,
       outside CI); power.
   * - P2
     - The zero must match the pole within about 3% at ff_hot with no leakage, through the MIM
       corners and mismatch.
     - serious
     - The MIM corners counted by running the rows at the corners that move them; Mf's unit
       larger (R11); MZR fed from MFR's mirror (the bias's MPZ, MPV's twin).
     - tail_undershoot with no leakage at every corner; the tail over 30 mismatch samples at
       ff_hot (make tail-spread, datasheet).
   * - P3
     - The rate rows' transients cost CPU time, and their figures sit near reltol.
     - moderate
     - One deck a corner at code 16 from the operating point, two transients, reltol 2e-6 in that
       deck only; the tail judged at 1% of the peak.
     - .ci/run prints its wall and CPU time.
   * - R13
     - A 100 us supply ramp ends the bias's timed hold before the supply is up; the search trims
       code 31.
     - moderate
     - None; the supply must be up within 10 us.
     - a hand run of the channel deck, tt (datasheet).
