# begonia-charge datasheet

A self-calibrating charge-sensitive readout channel on SKY130 (sky130A), one per column of a
pixelated X-ray sensor: 0.5 to 50 fC from a 1 pF detector with up to 100 pA of leakage, into a
CR-RC² pulse of 10 mV/fC with a 1 us peaking time. A 5-bit binary search at power-up trims each
column's gain. The input pair is sized for its statistical flicker noise.

**Where the figures come from.** Unless a line names another run, a figure here comes from
`signoff run signoff/begonia.toml` and `signoff run signoff/csa_core.toml` on 2026-12-24, on
the tree of commit e3c9b37 (`.ci/run` on a clean clone with an empty HOME; tables in
build/signoff/begonia/spec/). Each figure carries its source:

- **extracted**: the amplifier core, csa_core, extracted from its layout (layout/csa_core.tcl,
  capacitance only), the other leaf cells from their schematics; every bench that holds the core;
- **schematic**: leaf cells from their xschem netlists (junction areas from the kit's symbols),
  the hand-written levels above and estimated wire loads;
- **model**: the Verilog-A model (model/channel.va, OpenVAF) with its parameters drawn at the
  same corner from block runs of the extracted core and the schematic leaves.

All simulation is ngspice 45 with the kit's models; the search logic runs as RTL through
Verilator in ngspice's d_cosim.

## Operation

The detector's charge (electrons, drawn out of `in`) steps the CSA's output by Q/Cf, Cf = 100 fF;
a continuous reset device Mf, biased by a replica, discharges Cf and carries the leakage. A PMOS
super source follower drives the shaper: CR (Cd, Rd to lvl), RC, an amplifier of gain K(code)
set by a 32-tap ladder, RC; every time constant is six resistor units times one capacitor unit,
so the three poles track. lvl is the column's own level, a replica of the CSA's follower driven
from vref, so the CR's node idles where the follower does. Across Cd, Mpz (168 copies of Mf's
unit at Mf's gate-source voltage) carries 168 times Mf's current, Cd/Cf times: the zero it makes
with Cd cancels the pole that Mf makes with Cf, so a pulse's slow return through Mf leaves no
undershoot behind the CR, and a train of pulses keeps its height. A source follower buffers the pulse to `out`, which rises from its baseline.

At power-up the search logic holds Cf discharged (prst), then tests each trim bit from the MSB
down: it auto-zeroes the comparator, drops vcal_sw by 400 mV, so 40 fC enters through Cinj, and
keeps the bit unless the comparator trips. The comparator sums `out` through Cc and vcal_sw
through Cc' on one node, so it trips when the pulse exceeds 400 mV × Cc'/Cc: the search sets
the peak of Cinj × step equal to the step, a gain of 1/Cinj = 10 mV/fC whatever the step's exact
size. After the search, `inj` follows the test input `tpulse`.

## Ports

The channel (spice/channel.spice, subcircuit `channel`), in port order:

| port | direction | level | function |
|---|---|---|---|
| in | input | held at vref by the CSA | detector; negative charge (electron collection), leakage up to 100 pA flowing out |
| out | output | baseline 0.19 to 0.40 V over the corners (vref plus the model bench's v_off), rises 10 mV/fC | shaped pulse, CR-RC² with a 1 us peaking time; drives the comparator and 1 pF of pad |
| vref | input | 0.35 V | the CSA's input level and, through the replica follower, the shaper's; through 1 kohm, bypassed by 100 nF at the pin as a reference pin |
| vcal_hi, vcal_lo | input | 0.6 V, and 0.6 V less the step | calibration levels; the step is 400 mV during the search, the charge the step times Cinj (100 fF) |
| inj | logic in | 0 / vdd | high: vcal_sw falls to vcal_lo (the test charge), low: returns over about 1 us |
| az | logic in | 0 / vdd | comparator auto-zero |
| prst | logic in | 0 / vdd | high: the switch across Cf discharges it (power-up) |
| t0 .. t4 | logic in | 0 / vdd | trim code, t4 the MSB; the gain rises with the code |
| cmp | logic out | 0 / vdd | high while the pulse exceeds the threshold (the step times Cc'/Cc) |
| vdd, vss | supply | 1.7 to 1.9 V | one supply |

Every logic line reaches its switch through a sky130_fd_sc_hd__buf_2 from the kit's netlists.

The search logic (rtl/cal_search.sv, module `cal_search`):

| port | direction | function |
|---|---|---|
| clk | in | bench clock, 1 MHz |
| rst_n | in | asynchronous reset, active low; it may release at any phase |
| cmp | in | the comparator, asynchronous to clk |
| tpulse | in | test pulse: passed to inj once done, or under force_en |
| force_en, force_code[4:0] | in | test strap: trim = force_code, done high, the search skipped; its release starts a full search |
| trim[4:0] | out | to t4 .. t0 |
| inj, az, prst | out | to the channel's lines of those names |
| done | out | the search has finished and trim holds |

Every output comes from a flip-flop, or from a static selection under done or force_en.

## The search

Counted in rising edges of clk after rst_n rises (1 us each):

| phase | edges | lines |
|---|---|---|
| WAIT | 0 to 47 | prst high for edges 0 to 23 (Cf discharged), then 24 edges for the release's charge to clear through Mf |
| SET | 3 a trial | trim = the bits kept so far, with the bit under trial set (bit 4 first) |
| AZ | 2 | az high from the falling edge of the first AZ cycle |
| HOLD | 1 | az opens on the falling edge half a cycle before inj rises |
| INJECT | 5 | inj high; hit armed on the falling edge 0.5 us in, frozen 4.5 us in; the bit is decided on the last edge from hit as it was 3 us in |
| CANCEL | 5 | inj low: the return step gives the negative pulse, which trips the comparator and is ignored |
| DONE | 128 | trim = the code found, done high; both hold until reset |

A hit (the pulse over the threshold) clears the bit under trial, so the search ends on the
largest code whose 40 fC peak stays at or under the threshold. Five trials of 16 cycles after
the 48 of WAIT: done 128 us after the reset's release, 143 us after the supply starts.

## Conditions

| condition | value |
|---|---|
| supply | 1.7 to 1.9 V, one supply, which must rise from 0 to its level within 10 us. Every figure here is for a 10 us ramp, except those of gain_open, rate and shaper_step, which start from the DC operating point. A 100 us ramp fails, because the bias's `hold` ends on its own timer (Blocks, bias) and not when the supply is up. At tt it ends 66 us into such a ramp, with vdd at 1.19 V, and while the search runs vbn is still rising through its filter, 108 to 131 mV under its level after a 10 us ramp (724 mV). The search trims code 31, and 25 fC then peaks at 116.3 mV (the channel deck at tt run by hand with the supply ramped over 100 us and every later time 90 us later, core extracted, commit 59d915c) |
| temperature | -20 to 85 C |
| detector | 1 pF (0.5 to 2 pF for stability), leakage up to 100 pA out of `in` |
| bench levels | vref 0.35 V through 1 kohm with 100 nF at the pin (a reference pin), vcal_hi 0.6 V through 1 kohm; Rd and the ladder return their signal currents to lvl, inside each column, so columns share no signal path through a pin |
| clock | 1 MHz bench clock, 5 ns edges through 50 ohm; rst_n released at 15 us |
| output load | the comparator's input (about 0.42 pF) and 1 pF of pad |

## Results

Every row of the specification at each corner: tt (1.8 V, 27 C); ss_cold (ss, 1.7 V, -20 C,
resistors and capacitors high); ff_hot (ff, 1.9 V, 85 C, low); ss_hot (ss, 1.7 V, 85 C, high).

| row | limit | tt | ss_cold | ff_hot | ss_hot | bench | source |
|---|---|---|---|---|---|---|---|
| function: peak at 25 fC after the search | 245 to 255 mV | 249.6 | 250.1 | 249.5 | 250.2 | channel | extracted |
| gain after the search (slope of 5, 25, 45 fC) | 9.8 to 10.2 mV/fC | 10.025 | 10.113 | 10.148 | 10.072 | channel | extracted |
| power_up: supply ramp to done, a 10 us ramp (a 100 us ramp fails, Conditions) | at most 200 us | 142.5 | 142.5 | 142.5 | 142.5 | channel | extracted |
| gain_spread: before trim, code 16, 30 mismatch samples | 8.7 to 11.3 mV/fC | 9.56 to 9.62 | 9.66 to 9.73 | 9.11 to 9.28 | 9.57 to 9.65 | gain_open | extracted |
| gain_residual: after the search, 30 mismatch samples | at most 2% | 0.012 to 1.045 | - | - | - | model | model |
| model_agreement: model against transistors, 25 fC | at most 2% | 0.125 | 0.136 | 0.575 | 0.081 | model | model and extracted |
| inl: least-squares line through 0.5, 1, 2, 5, 10, 20, 30, 40 and 50 fC, code 16 | at most 1% FS | 0.483 | 0.765 | 0.579 | 0.427 | linearity | extracted |
| enc: flicker at its three-sigma bound | at most 300 e- | 118.1 | 118.0 | 120.3 | 132.0 | noise | extracted |
| dynamic_range (stretch): 50 fC over the ENC | at least 66 dB | 68.44 | 68.45 | 68.28 | 67.47 | noise | extracted |
| phase_margin: CSA loop, Cdet 0.5 to 2 pF | at least 60 deg | 82.4 to 89.4 | 80.1 to 89.0 | 87.2 to 92.7 | 82.8 to 90.5 | csa_loop | extracted |
| shaper_stability: codes 0 and 31 | at least 60 deg | 76.8 to 80.1 | 77.5 to 81.1 | 77.6 to 81.7 | 78.8 to 81.8 | shaper_loop | schematic |
| bias_startup: settling from the supply ramp | at most 20 us | 9.0 | 9.7 | 8.7 | 9.3 | bias_startup | schematic |
| power: idle | at most 1.6 mW (tt) | 0.971 | - | - | - | power | extracted |
| logic_bench: failed checks around the model | 0 | 0 | | | | logic_bench | model and RTL |
| logic_reset: outputs unknown after reset | 0 | 0 | | | | logic_reset | RTL, Icarus |
| slack_setup / slack_hold, 5% derate | at least 0 ns | 297.66 / 0.166 | | | | flow | sky130hd, routed |
| route_violations | 0 | 0 | | | | flow | sky130hd, routed |
| baseline_recovery (own): 10 us after an uncancelled 50 fC | at most 5 mV | 1.67 | 3.99 | 0.90 | 4.81 | baseline | extracted |
| reset_capacity (own): 25 fC peak shift, 100 to 150 pA of DC input, code 16 | at most 2% | 0.184 | 0.199 | 0.035 | 0.121 | reset | extracted |
| reset_current (own): I0 at 0.1 V of Vds, 30 mismatch samples | 175 to 330 pA | 208.7 to 243.0 | 202.4 to 241.2 | 219.0 to 249.7 | 191.7 to 218.7 | reset_dc | extracted |
| tail_undershoot (own): after one 2.5 fC pulse, no leakage | at most 1% of the peak | -0.02 | -0.07 | -0.02 | -0.19 | rate | extracted |
| rate_shift (own): eighth of eight 2.5 fC pulses 40 us apart, 100 pA | within 1% | -0.69 | -0.45 | -0.45 | -0.57 | rate | extracted |
| trim_step_min / trim_step_max (own): model's sweep | at least 0.5% / at most 1.5% | 0.870 / 1.132 | 0.888 / 1.141 | 0.840 / 1.125 | 0.862 / 1.120 | model | model |
| detector_peak (own, tt): the detector's own 25 fC | 245 to 255 mV | 237.1 | | | | channel | extracted |

The verdicts: begonia `SIGNOFF OPEN`, every row met but detector_peak (a tool item on
signoff/pending, below); the stretch row dynamic_range is met at every corner; csa_core
`SIGNOFF PASS`. The four planted faults of begonia were each caught, and csa_core's one.

### The rate

With the pole-zero cancellation a pulse leaves no tail behind the CR and a train keeps its
height (bench rate, code 16, from the operating point, core extracted):

| | tt | ss_cold | ff_hot | ss_hot |
|---|---|---|---|---|
| tail_undershoot: lowest point 5 to 40 us after one 2.5 fC pulse, no leakage (% of the peak; negative is above the baseline) | -0.02 | -0.07 | -0.02 | -0.19 |
| rate_shift: the eighth of eight 2.5 fC pulses 40 us apart against the first, 100 pA of leakage (%) | -0.69 | -0.45 | -0.45 | -0.57 |
| I0 over 30 mismatch samples, least to greatest (pA; reset_dc) | 208.7 to 243.0 | 202.4 to 241.2 | 219.0 to 249.7 | 191.7 to 218.7 |
| I0's sigma over the samples | 3.7% | 4.2% | 3.1% | 3.2% |
| mean signal current on top of 100 pA of leakage, the least sample (pA) | 109 | 102 | 119 | 92 |
| the same as 25 fC pulses (kHz) | 4.3 | 4.1 | 4.8 | 3.7 |
| 25 fC peak shift from 100 to 150 pA of DC input, code 16 (reset_capacity, %) | 0.184 | 0.199 | 0.035 | 0.121 |

The tail over 30 mismatch samples at ff_hot with no leakage (`make tail-spread`, outside CI, core
extracted, on commit e3c9b37): -0.04 to 0.32% of the peak, mean 0.05%, sigma 0.12%; without
mismatch -0.02%.

![Eight 2.5 fC pulses 40 us apart with 100 pA of leakage, tt and ss_hot](plots/rate_train.png)

`plots/rate_train.png`: the rate bench's train at tt and ss_hot, each from the baseline before
it (sign-off run above, core extracted, drawn by `tools/plots.sh from` that run's folder).

Mf, its replica MFR and the bias's copies are one unit, W 1.05, L 20 (21 um²); I0's sigma,
9.5% with the earlier W 0.42, L 8 device, is now about 3 to 4%: four of Mf's units in parallel
gave 3.3% against 3.1% at ss_hot over 60 samples, so the rest comes from the bias's stacks.
After a large pulse Mf discharges Cf at about I0 less the leakage, a ramp that Mpz cancels, so
the output 10 us after an uncancelled 50 fC stays within 5 mV (baseline_recovery).

At power-up vgf settles from above (I0 high, never under the leakage), before prst falls at
38.5 us; vgz is held at vdd, and MZU lifts Mpz's gates with it, until the bias's hold ends.

## Waveforms

![The channel at tt from power-up: the search, then 5, 25 and 45 fC and the detector's 25 fC](plots/channel_tt.png)

`plots/channel_tt.png`: the whole channel at tt from the supply ramp (bench channel, core
extracted, the sign-off run above, drawn by `tools/plots.sh from` its folder): the five trials of the search (each a 40 fC pulse
and its cancel), the code, then test pulses of 5, 25 and 45 fC and the detector's own 25 fC.

![Peak over charge at code 16](plots/gain_charge.png)

`plots/gain_charge.png`: peak over charge at code 16 before trim, 0.5 to 50 fC, at the four
corners (bench linearity, core extracted, the sign-off run above, drawn by `tools/plots.sh
from` its folder). Charges of 1 fC see 4 to 7% more gain than 20 fC (9.57 against 9.19 mV/fC at ff_hot, 10.44
against 9.72 at ss_cold), and 50 fC 1 to 2% more: Mf acts linearly on a small step and
saturates on a large one, and Mpz lags Mf by about the CR's time constant; in the INL row's terms
that is at most 0.765% of full scale (ss_cold).

## The detector's own gain

Every gain row is referred to the injected charge, Cinj x step,
and the search trims the ratio Cinj/Cf, so a test charge reads right at every corner. A
detector's charge sees 1/Cf alone: Cf is 100.0 fF at tt (two units of 50.0 fF, sized by the
bench mim_unit), and the MIM corners move it by about +16% (ss_cold, ss_hot) and -14% (ff_hot).
With the core extracted the detector's own 25 fC after the search peaks at 237.1, 207.8, 274.6
and 208.1 mV at tt, ss_cold, ff_hot and ss_hot (channel, the sign-off run above). Those figures are about 5% low: the extraction that signoff uses counts the
metal4-metal3 overlap inside each MIM unit (2.47 fF a unit, `make detector-standin`) beside
the kit's model, which already holds the whole plate-to-plate capacitance. That row stands on
signoff/pending as a tool item; its stand-in, the tt figure with the core's schematic (249.9
mV), runs in CI.

## The model

model/channel.va is a Verilog-A model of the channel with the channel's own ports, so the same
bench lines drive it; OpenVAF compiles it (`make` writes build/model/channel.osdi) and it holds
nothing but continuous time, so a held value is a capacitor on a smooth switch. Its equations:

- vcal_sw follows vcal_lo while `inj` is high with tau_inj, and returns to vcal_hi with tau_ret;
- the CSA holds `in` at vref; the charge that arrives, less the share lost to the input's own
  capacitance, steps Cf: dv/dt = -(1 - loss)(i_in + Cinj dv_sw/dt)/Cf - i_sat tanh(v/v_sat)/Cf,
  the last term Mf, linear for a small step (time constant tau_small at idle) and at its
  saturation current for a large one; `prst` discharges Cf at once; the follower's gain g_fol;
- the shaper: CR (tau_d), RC (tau_1), gain g_sh K(code), RC (tau_2); K(code) from the 32 ladder
  factors k0 .. k31, the code read from t0 .. t4; across the CR's Cd, Mpz carries pz Cd/Cf times
  Mf's current at the CR's own voltage, pz = N Cf/Cd = 168 x 100 fF / 17.0 pF = 0.988 by design;
- out = vref + v_off + g_buf x the shaped pulse, with a soft floor at 0 V;
- the comparator samples out + r_cmp vcal_sw while `az` is high and trips when the sum rises
  over the sample, with a tanh of width v_w and a lag tau_cmp; its output during az is az_level.

The model bench (`tclsh tools/model.tcl`, a command bench of signoff/begonia.toml) draws these
parameters at each corner and on each mismatch sample from one deck of block runs
(benches/model_blocks.sp) through the corner's models and netlists: Cf and Cinj by .ac on the
unpowered core; Mf's conductance at idle by .ac (tau_small); from one transient of the channel
at code 16, the CSA's step for the detector's 25 fC (loss), its decay (i_sat), the follower, the
shaper's peak and peaking time (tau and g_sh fitted), the buffer and its baseline, vcal_sw's
edges; the 32 ladder factors from one DC sweep of the ladder; the comparator's trip after the
real 400 mV step on a slow ramp, its width and delay. The model then searches with cal_search
through d_cosim (benches/model_channel.sp) and takes 25 fC, sweeps its 32 codes in one
transient (benches/model_sweep.sp), and, at each corner, one transistor run of the channel at
the model's code takes 25 fC through Cinj (benches/gain_open.sp). gain_open starts from the DC
operating point: at tt, code 16, it reads 9.594 mV/fC, and a run that ramps the supply and takes
the pulse 150 us later reads 9.593; 30 us after the ramp it read 9.512, as Mf's Vds had not yet
settled (each from `signoff sim signoff/begonia.toml gain_open --corner tt` or its deck run by
hand, core extracted).

Parameters by corner (bench model; the core extracted; the sign-off run above):

| parameter | tt | ss_cold | ff_hot | ss_hot |
|---|---|---|---|---|
| cf, cinj (fF) | 101.17, 105.44 | 120.19, 121.22 | 80.23, 91.09 | 112.23, 121.22 |
| loss (%) | 2.53 | -0.75 | 10.73 | 5.86 |
| i_sat (pA) | 251.8 | 253.2 | 238.3 | 242.0 |
| v_sat (mV) | 60.5 | 54.6 | 18.7 | 17.4 |
| tau_small at idle (us) | 28.6 | 30.8 | 7.3 | 9.5 |
| g_fol | 0.956 | 0.964 | 0.942 | 0.954 |
| tau (each of three, us); peaking time (us) | 0.487; 0.975 | 0.601; 1.202 | 0.387; 0.774 | 0.633; 1.266 |
| g_sh | 0.740 | 0.741 | 0.728 | 0.741 |
| k0, k16, k31 | 4.345, 5.017, 5.869 | 4.338, 5.014, 5.871 | 4.351, 5.021, 5.868 | 4.356, 5.025, 5.869 |
| g_buf | 0.985 | 0.987 | 0.979 | 0.984 |
| v_off (mV) | -52.9 | 51.7 | -157.1 | -45.5 |
| tau_inj (ns); tau_ret (us) | 2.0; 0.67 | 2.9; 0.97 | 1.7; 0.48 | 3.1; 0.93 |
| r_cmp | 1.0101 | 1.0112 | 1.0061 | 1.0110 |
| v_w (uV); tau_cmp (ns) | 3.6; 15.5 | 3.5; 15.8 | 3.3; 15.0 | 3.9; 13.3 |
| az_level | 1 | 1 | 0 | 1 |

| figure (bench model) | tt | ss_cold | ff_hot | ss_hot |
|---|---|---|---|---|
| code of the model's search | 21 | 19 | 24 | 21 |
| model's 25 fC peak at that code (mV) | 252.24 | 250.20 | 250.57 | 252.65 |
| transistors' 25 fC peak at that code (mV, extracted) | 251.93 | 249.86 | 249.14 | 252.44 |
| peak_err_pct | 0.125 | 0.136 | 0.575 | 0.081 |
| residual_pct (the corner's own run) | 0.90 | 0.08 | 0.23 | 1.06 |

The model's defaults in model/channel.va are the tt figures of an earlier run, and the model
bench overrides every one that it draws (the parameters above) at each corner. pz, tau_rst,
tau_az, v_cmp and the model's own g_in, c0 and w_leak keep their defaults. The 30 mismatch samples at tt give residuals
of 0.012 to 1.045% (gain_residual).

![The model's 32-code sweep](plots/trim_sweep.png)

`plots/trim_sweep.png`: the gain at each code for 25 fC, from the model's sweep at the four
corners (bench model, the sign-off run above, drawn by `tools/plots.sh from` its folder). The
steps run from 0.840 to 1.141%, so K rises with every code (own rows trim_step_min and trim_step_max);
the code for 10 mV/fC is 19 to 24 in the channel bench (20 at tt, 19 at ss_cold, 24 at ff_hot, 20 at ss_hot): the pole-zero cancellation takes a few per cent off the untrimmed gain (Mpz's gate capacitance on node a), which the search restores.

## Noise

The noise bench's post (tools/lfnoise.tcl) integrates each device of the .noise device list,
refers it to the input through the gain per electron, and groups the devices into the parts of
the budget; e- rms, core extracted, with the pair's flicker at its three-sigma bound
(noise, sign-off run above):

| part | tt | ss_cold | ff_hot | ss_hot | of which 1/f at ss_hot |
|---|---|---|---|---|---|
| folding sinks (MS1, MS2 and their resistors) | 47.3 | 42.8 | 51.0 | 48.4 | 28.6 |
| input pair and Mf (with MFR and MRST) | 78.9 | 77.9 | 79.5 | 86.3 | 37.1 |
| the follower and its replica for lvl | 16.2 | 17.0 | 15.4 | 19.6 | 9.7 |
| rest of csa_amp | 26.9 | 25.5 | 28.5 | 27.9 | 16.8 |
| bias | 10.7 | 12.4 | 10.1 | 10.3 | 2.9 |
| pole_zero (Mpz and its gate loop) | 7.5 | 8.0 | 7.2 | 8.3 | 1.7 |
| shaper R units (Rd, R1, R2) | 45.4 | 45.3 | 46.8 | 55.3 | 0.0 |
| trim ladder and its switches | 26.2 | 32.4 | 26.5 | 32.2 | 0.0 |
| shaper amplifier | 21.9 | 21.8 | 22.9 | 25.9 | 11.4 |
| buffer | 17.4 | 17.5 | 18.3 | 21.9 | 5.4 |
| bench (vref, the supply's resistors) | 2.7 | 2.5 | 2.8 | 2.9 | 0.0 |
| leakage shot noise (2qI, 100 pA) | 28.1 | 31.5 | 24.5 | 32.3 | 0 |
| ENC (flicker at the bound), limit 150 | 118.1 | 118.0 | 120.3 | 132.0 | |

The largest part at every corner is the input pair with Mf, most of it MF's own channel noise
(about the shot noise of the current it carries); then the folding sinks and the shaper's R
units. pole_zero adds 6.6 to 7.8 e- (Mpz's noise is divided by N at the CR's node). The shaper's
parts are referred to the input through the CSA's gain, which the extraction's extra MIM
capacitance (above) lowers, so they read a few per cent high with the core extracted.

ngspice has no periodic noise analysis and its devices make no noise in a transient, so the ENC
is an estimate from .noise of the channel at a fixed code (csa, shaper, buffer, bias), with the
gain per electron from a small-charge transient of the same deck; the leakage's shot noise
(2qI, I = 100 pA) is added through the bench's own transfer, since a current source makes no
noise in ngspice.

### The design technique: the input pair sized for its statistical flicker noise

A small device holds few traps, so its 1/f noise varies strongly from device to device. The
input pair is sized so that its flicker term stays within its 40 e- share at its mean plus three
standard deviations, which by Chebyshev's inequality bounds at least 88.89% of channels whatever
the distribution (G. I. Wirth, J. Koh, R. da Silva, R. Thewes, R. Brederlow, "Modeling of
statistical low-frequency noise of deep-submicrometer MOSFETs", IEEE Transactions on Electron
Devices 52(7), 2005: section III-A for the Poisson trap count, section IV for the bound).

For each input device the tool takes the trap count N = nt x W x L x decades (the decades are
the band that carries 98% of the pair's mean flicker power), the spread of its integrated
flicker power sigma_P = P sqrt(kappa / N), and the bound sum P_i + 3 sqrt(sum sigma_i²).

**Assumptions**, stated as such: nt = 1 trap per um² per decade (an oxide trap density near
1e17 /(cm³ eV) over a tunnelling depth of about 0.1 nm and kT gives about 0.6), and
kappa = <A²>/<A>² = 2. A lower nt is the cautious side (fewer traps, a wider spread); the
ENC moves by a few e- between nt / 10 and nt x 10 (the noise table above), because at 80 um²
each device holds about 136 traps and the pair's flicker is a small part of the total. A
second, broader source on the statistics of such noise: "Evaluation of low-frequency noise in
MOSFETs used as a key component in semiconductor memory devices", Electronics 10(15), 1759, 2021.

The pair: two pfet_01v8, W 160 um, L 0.5 um, 80 uA each, gm at least 1.0 mS at ss_hot. Drawn,
each side is 16 single-finger devices of W 10 um, and the tool finds them by their gate nets
(`in` and `vref`) and counts each finger's traps on its own (about 8.5 at 5 um²): with
independent fingers the variances add to the same bound as one device of the whole area.

**The technique at work** (`make technique`, outside CI: tools/technique.sh; the noise bench at
ss_hot and tt with the core's schematic and the pair's W scaled at L 0.5 um and its fixed 80 uA
a side; tables in doc/technique.md, run of 2026-12-24 on commit c23da35). The pair's flicker
term at ss_hot, e- rms:

| gate area a device (um²) | 7.07 | 10 | 14.1 | 20 | 28.3 | 40 | 56.6 | 80 | 113 | 160 |
|---|---|---|---|---|---|---|---|---|---|---|
| traps a device | 12.0 | 17.0 | 24.0 | 34.0 | 48.1 | 68.0 | 96.2 | 136 | 192 | 272 |
| flicker at its mean | 112.2 | 90.1 | 72.7 | 59.1 | 49.2 | 42.1 | 36.5 | 32.5 | 29.6 | 27.6 |
| flicker at its three-sigma bound | 153.3 | 118.5 | 92.4 | 72.7 | 58.9 | 49.2 | 41.8 | 36.5 | 32.7 | 30.1 |
| ENC, flicker at the bound | 220.5 | 187.7 | 164.6 | 148.7 | 138.3 | 131.7 | 127.4 | 125.1 | 124.3 | 124.9 |

| area a device (um², log interpolation) | ss_hot | tt |
|---|---|---|
| chosen | 80 | 80 |
| smallest with the flicker bound within its 40 e- share | 63.3 | 52.2 |
| smallest that sizing by the mean alone would allow | 45.3 | 37.3 |

Sized by the mean, the pair could have been 45 um² a device, and one channel in nine could then
carry up to about 47 e- of flicker, over its share; at 80 um² the bound is 36.5 e-, and the ENC
is within 1 e- of its lowest over the sweep (124.3 e- at 113 um²), since a larger pair adds
input capacitance.

![Flicker term against gate area](plots/technique.png)

`plots/technique.png`: the pair's flicker at its mean and at its three-sigma bound against its
gate area, ss_hot and tt, the 40 e- share and the chosen area (`make technique`, schematic core).

## Blocks

One block a file: leaf cells are xschem schematics drawn by hand (cells/, the reason for each size
beside its device; the trim ladder's string and switch tree as bussed instances); the levels
above are SPICE (spice/). Sizes and reasons are in the schematics; in brief:

- **csa_core**: PMOS input pair (above), 80 uA a side; Cf = Cinj = 100 fF, each two 50.0 fF
  cap_mim_m3_1 units of 4.85 um square (the kit's model at tt, bench mim_unit); continuous reset
  MF, one unit of nfet_01v8 W 1.05, L 20 (21 um², for I0's matching), with its diode replica
  MFR, 16 of the same units with their sources at vref, fed by the bias, so that I0 is 1/16 of
  the bias's current at every corner; power-up switch MRST across Cf (minimum nfet_01v8). At L 20
  MF's current at 0.5 V of Vds stays within a few per cent of I0, so the ramp that follows a
  large pulse stays small.
- **csa_amp**: folded cascode, tail 160 uA (32 vbp units); NMOS folding sinks of 20 fingers of
  W 15, L 1 over 1.0 kohm of res_high_po each side (95 mV, which divides the sinks' own noise by
  about 10), biased on vbcn by the bias's replica of one finger and its resistor; NMOS cascodes
  W 84, L 0.7; PMOS cascoded mirror; 1.2 pF of MIM compensation with 3.2 kohm in series (the
  phase that the reset switch takes while prst is high). The output stage is a folded super
  source follower (pfet_01v8_lvt MFO W 660, L 0.55, body on source; nfet_01v8_lvt shunt MFN;
  2.5 pF at its inner node), under 200 ohm from DC to 1 MHz, 50 uA of which 35 uA spare for
  Cd's edge. A replica of it (MFOR, its gate at vref) makes lvl, vref plus the follower's
  shift, 0.48 to 0.83 V over the corners: the shaper's reference.
- **shaper** (spice/shaper.spice): every time constant is 6 Ru Cu, Ru one res_high_po of W 2,
  L 79.2 (13.06 kohm at tt) and Cu one cap_mim_m3_2 stacked over a cap_mim_m3_1, both 37.5 um
  square (5.67 pF at tt, bench mim_unit): Cd = 3 Cu = 17.0 pF with Rd = 2 Ru = 26.1 kohm to
  lvl; R1 = 3 Ru = 39.2 kohm with C1 = 2 Cu = 11.3 pF; the amplifier in non-inverting gain
  K(code); R2 = 3 Ru, C2 = 2 Cu. The kT/C terms of Cd and C1 dominate the shaper's noise, so Cu
  is about six times the first cut's unit and Ru a sixth. The loaded network peaks at 0.222 of its
  step, so K0 = 5.02; the ladder returns to lvl.
- **pole_zero**: Mpz, 168 units of MF's (W 1.05, L 20) from the follower's output, through RZD
  (one Ru, which keeps Mpz's gate network out of the CSA's loop above 1 MHz), to the CR's node
  a. Its gates, vg, are held by a loop: MZR (16 units, MFR's copy, source at lvl) is fed at its
  drain by vgz, the bias's copy of MFR's current, and an lvt PMOS follower (MZF, W 40, L 0.35,
  0.5 uA from vbp) drives vg from that drain, so vg sits at MF's gate-source voltage above lvl
  with about 600 ohm, where a diode would leave 168 gates at about 8 Mohm to pick up the
  follower's pulse. CZC (2 pF at MZR's drain) sets the loop's margin, 80 deg at 6.5 to 10 kHz;
  MZU lifts vg while the bias holds vgz at vdd at power-up. N = 168 is Cd/Cf (170) rounded to a
  multiple of four, with the tail's sign at ss_hot.
- **shaper_amp**: two-stage Miller op-amp; pfet_01v8_lvt pair W 400, L 1 at 30 uA a side (bodies
  on the tail); NMOS mirror W/L 80 over 3.5 kohm; 3.2 pF with 10.2 kohm of compensation; 60 uA
  second stage.
- **trim_ladder**: a res_high_po string of 50.0 kohm whose 32 taps are spaced evenly in 1/K
  (design review F11), K = 0.85 to 1.15 K0; a 5-level switch tree (NMOS W 16 and PMOS W 1 a
  switch) joins tap(code) to the amplifier's input, where no current flows.
- **buffer**: nfet_01v8_lvt follower (W 960, L 0.5, body on source) with a 20 uA sink of 16
  strips of three vbn units in series (12 times the units' gate area, for its 1/f, which reaches
  `out` unshaped) and 7.7 pF of MIM at its output (its own noise is kT gamma / C).
- **comparator**: Cc (2 x 206 fF) from `in` and Cc' (the same plus 2.6 fF, Cc'/Cc = 1.0064)
  from `thr` on one summing node; an auto-zeroed common-source first stage, a copy of it as
  the second stage, two inverters to a rail-to-rail output.
- **injsw**: NMOS 2:1 mux; the fast edge onto vcal_lo injects, the return to vcal_hi is stiff in
  idle and slowed by a gate ramp (about 1 us) so the cancel pulse stays small (F5).
- **bias**: beta multiplier on res_high_po, four unit loops in parallel so every line keeps one
  loop's level with half its mismatch (5.1 uA a loop at tt, bias_startup, schematic), with a
  start-up that turns off. vbn, vbp and vbcn
  leave through pairs of 0.42/19 um subthreshold pseudo-resistors (0.15 to 1 Gohm) into 5 pF,
  2 pF and the sinks' own gates (vbn's corner 30 to 80 Hz, below the 100 Hz from which the
  output's noise counts); switches short the filters while an internal `hold` node is high,
  until 10 to 18 us after the supply starts. vgf and vgz: an lvt stack (MQ, 14 units of W 1.05,
  L 20 in series) gives 25 to 42 nA into MNN, a string of MF's units, which MNW copies 1:1;
  hvt diodes (MPW) set the PMOS stacks MPV and MPZ (each eight W 1.6, L 20 in series), 3.5 to
  4 nA each, into MFR (vgf) and into pole_zero's MZR (vgz), so I0 is 1/16 of that current at
  0.1 V of Vds. MBG and MBZ hold vgf and vgz high and MBQ charges the stack's gate while `hold`
  is high.
- **channel** (spice/channel.spice): the blocks, kit buffers (sky130_fd_sc_hd__buf_2) on every
  logic line, and estimated wire loads.
- **cal_search** (rtl/cal_search.sv): the search of the architecture (WAIT 48 cycles with prst
  for 24; per bit SET 3, AZ 2, HOLD 1, INJECT 5, CANCEL 5; hit armed 0.5 us into INJECT,
  decided on its last edge; done at cycle 128). After done, `inj` follows the test input
  `tpulse`; `force_en` applies `force_code` and skips the search.

## The drawn core

![The drawn amplifier core, csa_core](plots/csa_core_layout.png)

`plots/csa_core_layout.png`: csa_core as layout/csa_core.tcl draws it in Magic (made from the
GDS by tools/layout_png.py with KLayout, `make doc/plots/csa_core_layout.png`). From the left:

- the input pair, 16 + 16 single-finger pfet_01v8 of W 10, L 0.5 in two rows, D ABBA ABBA ABBA
  ABBA D over D BAAB BAAB BAAB BAAB D (A: gate `in`, B: gate `vref`), so both sides share one
  centroid in x and in y, with a dummy at each row's end (all terminals on vdd), in an n-well
  inside an n-tap ring on vdd; fold_p, tail and fold_n run along each row on 2 um of metal2;
- MF and the 16 units of MFR (each W 1.05, L 20) in two columns of nine and eight, MF at the
  top left, with MRST above the `in` wire, in a p-tap ring on vss, the cell's only substrate
  tap; the middle contacts, the gate pads and the bus between the columns are vgf, the outer
  contacts vref, but MF's are `in` and `out`;
- the MIM array, 4 x 4 units of 4.85 um square: the core CF CI over CI CF (each capacitor's two
  units on a diagonal) with 12 dummy units around it, both plates of each dummy on vss; the four
  top plates (metal4) on `in`, bottom plates on `out` (Cf) and `vcal_sw` (Cinj), `out` leaving
  at the top and `vcal_sw` at the bottom, away from `in`.

signoff/csa_core.toml, sign-off run of 2026-12-24 (`.ci/run` on commit e3c9b37): zero DRC errors in the kit's KLayout deck and in Magic's full
rules, an LVS match, 4563.2 um², and the CSA loop's phase margin of 80.1 deg or more at the four
corners and 0.5 to 2 pF (82.4 to 89.4 at tt).
Its planted fault, the `out` route drawn to a Cinj unit's bottom plate in place of a Cf unit's
(tests/faults/cf_unit_to_cinj.patch), leaves DRC clean and fails LVS.

## Open points

- The detector's own 25 fC reads 237.1 mV at tt with the core extracted, against 245 to 255
  mV, because of the extraction's extra MIM capacitance (above): a tool item on signoff/pending;
  the stand-in that CI runs uses the core's schematic.
- I0's sigma over mismatch is 3.1 to 4.2% (reset_dc, 30 samples a corner) against an aim of
  about 3%: Mf's own area no longer sets it (above); every sample is within 175 to 330 pA.
- The pole-zero cancellation costs some of the margins it does not target: the baseline 10 us
  after an uncancelled 50 fC and the INL at ss_cold sit nearer their limits than before it
  (Results), because Mpz's gates follow node a only in part (RZG) so that a train keeps its
  height.
- The pair and Mf miss the plan's 75 e- budget (MF's own channel noise is most of it); the ENC
  is within 150 e- at every corner and the aim of 120 e- is met at tt and ss_cold.
- Small charges see a few per cent more gain than 20 fC (plots/gain_charge.png): Mf acts
  linearly on a small step and saturates on a large one, and Mpz, whose gates follow node a only
  in part, lags Mf by about the CR's time constant; the INL row holds it.
- ngspice's d_cosim loses an output's first rise on a second transient in one deck (see the
  shared notes on the tools); logic_bench begins each run with a pre-roll that makes every
  output fall once.

## Crossings of the ranges

Run before the pole-zero cancellation and not since: the figures below are of commit c23da35.
`make crossings` runs each block's shortest bench once at four corners that cross the ranges
the ways the four sign-off corners do not (ss, 1.7 V, -20 C with low passives; ff, 1.7 V, 85 C;
ff, 1.9 V, -20 C with high passives; ss, 1.7 V, 85 C with low passives), and the linearity at
trim codes 0 and 31 at ss_cold, with the core extracted (run of 2026-12-24, commit c23da35).
Every row holds there too; the worst figures are an ENC of 124.0 e- (ff, 1.7 V, 85 C), a CSA
phase margin of 85.8 deg (ss, -20 C, low passives, 0.5 pF), a shaper phase margin of 63.1 deg
(ss, 85 C, low passives), a bias settling of 10.2 us and a baseline 4.87 mV off 10 us after
50 fC (ss, -20 C, low passives). The detector's own 25 fC reads 209.4 to 276.7 mV there, as
its MIM corners move Cf. At code 31 and 50 fC the shaper amplifier's output reaches 1.49 V at
1.7 V, and the cancel pulse takes it to 0.11 V (design review F5); the INL there is 0.091%.
The tables are in doc/crossings.md (generated, with its date).

## CPU

`.ci/run` on a clean clone of commit e3c9b37 with an empty HOME took 1563 s of wall time and
10854 s of CPU time on 8 cores (26.1 minutes): begonia's spec check 1258 s and its faults check
243 s; install, build, `make test` and csa_core's run the rest, with the stand-in beside the
sign-off runs. Each run's time in that spec check, eight side by side, read from its folder's
file times (s):

| bench | runs | tt | ss_cold | ff_hot | ss_hot | all runs |
|---|---|---|---|---|---|---|
| channel | 4 | 288 | 337 | 317 | 373 | 1315 |
| model | 4 and 30 samples at tt | 139 | 122 | 96 | 132 | 4003 |
| gain_open | 120 samples | 7 to 40 each | | | | 1879 |
| reset_dc | 120 samples | 5 to 13 each | | | | 907 |
| linearity | 4 | 84 | 67 | 101 | 95 | 347 |
| noise, baseline, reset, rate | 4 each | 28 to 42 | 33 to 44 | 29 to 45 | 29 to 70 | 626 |
| bias_startup | 4 | 36 | 24 | 266 | 41 | 367 |
| csa_loop, shaper_loop | 12 and 4 | 12 to 24 a run | | | | 284 |
| flow, logic_bench, power | 1 each | 95, 30, 43 | | | | 168 |

The model bench's 30 mismatch samples (gain_residual) are the largest share. gain_open starts
from the DC operating point and reset_dc steps 20 pA: an earlier `.ci/run` of the same
circuit, before them, took 2016 s (doc/failures.md).
