# begonia-charge datasheet

A self-calibrating charge-sensitive readout channel on SKY130 (sky130A), one per column of a
pixelated X-ray sensor: 0.5 to 50 fC from a 1 pF detector with up to 100 pA of leakage, into a
CR-RC² pulse of 10 mV/fC with a 1 us peaking time. A 5-bit binary search at power-up trims each
column's gain. The input pair is sized for its statistical flicker noise.

**Where the figures come from.** Unless a line names another run, a figure here comes from
`signoff run signoff/begonia.toml` and `signoff run signoff/csa_core.toml` on 2026-12-24, on
the tree of commit c23da35 (`.ci/run` on a clean clone with an empty HOME; tables in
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
super source follower drives the shaper: CR (Cd, Rd to vbl), RC, an amplifier of gain K(code)
set by a 32-tap ladder, RC; every time constant is six resistor units times one capacitor unit,
so the three poles track. A source follower buffers the pulse to `out`, which rises from its baseline.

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
| out | output | baseline 0.21 to 0.32 V, rises 10 mV/fC | shaped pulse, CR-RC² with a 1 us peaking time; drives the comparator and 1 pF of pad |
| vref | input | 0.35 V | the CSA's input level; through 1 kohm, bypassed by 100 nF as a reference pin |
| vbl | input | 0.70 V | the shaper's baseline; through 1 kohm in every bench; Rd and the ladder return their signal currents through it, so drive it from a low impedance (below) |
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
| supply | 1.7 to 1.9 V, one supply; ramped from 0 in 10 us in every bench |
| temperature | -20 to 85 C |
| detector | 1 pF (0.5 to 2 pF for stability), leakage up to 100 pA out of `in` |
| bench levels | vref 0.35 V, vbl 0.70 V, vcal_hi 0.6 V, each through 1 kohm; Rd (26 kohm) and the ladder (50 kohm) return their signal currents through vbl: at ff_hot the untrimmed gain at code 16 rises from 9.81 to 10.46 mV/fC (+6.6%) when vbl's source falls from 1 kohm to 1 ohm (the gain_open deck without mismatch, its rbl changed, core extracted, commit c23da35). The search trims that out, but columns that share one vbl pin couple through its impedance, so vbl wants a low-impedance driver |
| clock | 1 MHz bench clock, 5 ns edges through 50 ohm; rst_n released at 15 us |
| output load | the comparator's input (about 0.42 pF) and 1 pF of pad |

## Results

Every row of the specification at each corner: tt (1.8 V, 27 C); ss_cold (ss, 1.7 V, -20 C,
resistors and capacitors high); ff_hot (ff, 1.9 V, 85 C, low); ss_hot (ss, 1.7 V, 85 C, high).

| row | limit | tt | ss_cold | ff_hot | ss_hot | bench | source |
|---|---|---|---|---|---|---|---|
| function: peak at 25 fC after the search | 245 to 255 mV | 250.6 | 251.9 | 249.4 | 250.9 | channel | extracted |
| gain after the search (slope of 5, 25, 45 fC) | 9.8 to 10.2 mV/fC | 10.054 | 10.122 | 10.046 | 10.068 | channel | extracted |
| code found | - | 17 | 17 | 18 | 16 | channel | extracted |
| power_up: supply ramp to done | at most 200 us | 142.5 | 142.5 | 142.5 | 142.5 | channel | extracted |
| gain_spread: before trim, code 16, 30 mismatch samples | 8.7 to 11.3 mV/fC | 9.91 to 9.97 | 9.93 to 10.02 | 9.74 to 9.85 | 9.99 to 10.05 | gain_open | extracted |
| gain_residual: after the search, 30 mismatch samples | at most 2% | 0.015 to 0.605 | - | - | - | model | model |
| model_agreement: model against transistors, 25 fC | at most 2% | 0.068 | 0.034 | 0.047 | 0.141 | model | model and extracted |
| inl: 0.5 to 50 fC, code 16 | at most 1% FS | 0.046 | 0.082 | 0.132 | 0.082 | linearity | extracted |
| enc: flicker at its three-sigma bound | at most 300 e- | 119.2 | 119.5 | 122.9 | 128.6 | noise | extracted |
| dynamic_range (stretch): 50 fC over the ENC | at least 66 dB | 68.36 | 68.34 | 68.09 | 67.70 | noise | extracted |
| phase_margin: CSA loop, Cdet 0.5 / 1 / 2 pF | at least 60 deg | 88.4 / 89.4 / 89.9 | 89.0 / 89.6 / 89.9 | 89.6 / 91.2 / 92.6 | 89.6 / 90.5 / 91.0 | csa_loop | extracted |
| the same loop with prst high (power-up), 0.5 / 2 pF | - | 28.7 / 38.1 | 30.4 / 38.8 | 29.6 / 36.3 | 30.3 / 36.5 | csa_loop | extracted |
| shaper_stability: code 0 / 31 | at least 60 deg | 71.4 / 74.4 | 75.1 / 77.7 | 67.6 / 71.2 | 73.6 / 76.4 | shaper_loop | schematic |
| bias_startup: settling from the supply ramp | at most 20 us | 10.3 | 11.3 | 9.1 | 11.2 | bias_startup | schematic |
| power: idle | at most 1.6 mW (tt) | 0.812 (451 uA) | - | - | - | power | extracted |
| logic_bench: failed checks around the model | 0 | 0 (57 cases) | | | | logic_bench | model and RTL |
| logic_reset: outputs unknown after reset | 0 | 0 | | | | logic_reset | RTL, Icarus |
| slack_setup / slack_hold, 5% derate | at least 0 ns | 297.66 / 0.166 | | | | flow | sky130hd, routed |
| route_violations | 0 | 0 | | | | flow | sky130hd, routed |
| baseline_recovery (own): 10 us after an uncancelled 50 fC | at most 5 mV | 4.13 | 3.72 | 4.36 | 1.42 | baseline | extracted |
| reset_capacity (own): 25 fC peak shift, 100 to 150 pA of DC input, code 16 | at most 2% | 0.036 | 0.065 | 0.085 | 0.056 | reset | extracted |
| reset_current (own): I0, Mf's DC current at 0.1 V of Vds | 175 to 330 pA | 259.6 | 275.1 | 292.0 | 181.5 | reset | extracted |
| trim_step_min / trim_step_max (own): model's sweep | at least 0.5% / at most 1.5% | 0.845 / 1.132 | 0.853 / 1.110 | 0.841 / 1.125 | 0.841 / 1.120 | model | model |
| detector_peak (own, tt): the detector's own 25 fC | 245 to 255 mV | 238.0 | 209.3 | 273.9 | 209.2 | channel | extracted |
| the same, core's schematic (tt: `make detector-standin`) | | 252.7 | | | | channel | schematic |

The verdicts: begonia `SIGNOFF OPEN`, every row met but detector_peak (a tool item on
signoff/pending, below); the stretch row dynamic_range is met at every corner; csa_core
`SIGNOFF PASS`. The three planted faults of begonia were each caught (faults check, 165 s), and
csa_core's one.

### The reset's capacity

Mf passes at most about its replica current I0, so the mean signal current that the channel
carries on top of the detector's 100 pA of leakage is I0 less 100 pA (bench reset, the DC sweep
of the input current to Mf's 0.1 V of Vds, core extracted):

| | tt | ss_cold | ff_hot | ss_hot |
|---|---|---|---|---|
| I0 (pA) | 259.6 | 275.1 | 292.0 | 181.5 |
| mean signal current on top of 100 pA of leakage (pA) | 159.6 | 175.1 | 192.0 | 81.5 |
| as 25 fC pulses (kHz) | 6.4 | 7.0 | 7.7 | 3.3 |
| Mf's Vds at 100 pA of leakage (mV) | 11.7 | 9.7 | 11.6 | 20.9 |
| 25 fC peak at code 16 with 100 / 150 pA of DC input (mV) | 236.11 / 236.19 | 206.28 / 206.42 | 269.90 / 270.13 | 207.07 / 207.18 |

The same I0 bounds the undershoot: after a large pulse Mf discharges Cf at its saturation
current less the leakage, a ramp that the CR-RC² turns into a steady offset, 4.4 mV at most
10 us after 50 fC (baseline_recovery). So I0 has a window, not only a floor: about 175 pA for
the capacity, under about 300 pA for the baseline. Mf at L 8 keeps its current at 0.5 V of Vds
within 5% of I0; its replica chain (13 copies of MF against one MFR finger, bias) cancels the
narrow device's corner-dependent ratio to the wide replica. The 25 fC peaks at code 16 differ
by corner before the search; after it, the channel's gain is 10.05 to 10.12 mV/fC.

At power-up vgf settles from above (I0 high, never under the leakage): 1.5 to 27 mV over its
final value at 19.9 us (bias_startup prints vgf_dev_mv; ss_hot the slowest), within 1 mV by
30 us, before prst falls at 38.5 us.

## Waveforms

![The channel at tt from power-up: the search, then 5, 25 and 45 fC and the detector's 25 fC](plots/channel_tt.png)

`plots/channel_tt.png`: the whole channel at tt from the supply ramp (bench channel, core
extracted, made by `make plots` on 2026-12-24, commit c23da35): the five trials of the search (each a 40 fC pulse
and its cancel), the code, then test pulses of 5, 25 and 45 fC and the detector's own 25 fC.

![Peak over charge at code 16](plots/gain_charge.png)

`plots/gain_charge.png`: peak over charge at code 16 before trim, 0.5 to 50 fC, at the four
corners (bench linearity, core extracted, `make plots` on 2026-12-24, commit c23da35). Small
charges lose 4.7 to 7.4% of their gain at 0.5 fC (9.30 to 9.49 mV/fC against 9.85 to 10.09 at
50 fC, the sign-off run's linearity; design review R5); in the INL row's terms that is at most
0.132% of full scale.

## The detector's own gain

Every gain row is referred to the injected charge, Cinj x step,
and the search trims the ratio Cinj/Cf, so a test charge reads right at every corner. A
detector's charge sees 1/Cf alone: Cf is 100.0 fF at tt (two units of 50.0 fF, sized by the
bench mim_unit), and the MIM corners move it by about +16% (ss_cold, ss_hot) and -14% (ff_hot).
With the core extracted the detector's own 25 fC after the search peaks at 238.0, 209.3, 273.9
and 209.2 mV at tt, ss_cold, ff_hot and ss_hot (9.52, 8.37, 10.96 and 8.37 mV/fC; channel, the
table above). Those figures are about 5% low: the extraction that signoff uses counts the
metal4-metal3 overlap inside each MIM unit (2.47 fF a unit, `make detector-standin`) beside
the kit's model, which already holds the whole plate-to-plate capacitance. That row stands on
signoff/pending as a tool item; its stand-in, the tt figure with the core's schematic (252.7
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
  factors k0 .. k31, the code read from t0 .. t4;
- out = vbl + v_off + g_buf x the shaped pulse, with a soft floor at 0 V;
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
the model's code takes 25 fC through Cinj (benches/gain_open.sp).

Parameters by corner (bench model; the core extracted):

| parameter | tt | ss_cold | ff_hot | ss_hot |
|---|---|---|---|---|
| cf, cinj (fF) | 105.17, 105.44 | 121.55, 121.22 | 89.72, 91.09 | 119.99, 121.22 |
| loss (%) | 0.70 | 0.02 | 2.31 | 1.60 |
| i_sat (pA) | 265.1 | 279.1 | 297.7 | 194.9 |
| v_sat (mV) | 64.4 | 63.1 | 25.3 | 14.5 |
| tau_small at idle (us) | 29.7 | 31.5 | 8.6 | 12.0 |
| g_fol | 0.982 | 0.982 | 0.982 | 0.983 |
| tau (each of three, us); peaking time (us) | 0.498; 0.996 | 0.616; 1.230 | 0.393; 0.786 | 0.646; 1.293 |
| g_sh | 0.764 | 0.768 | 0.757 | 0.769 |
| k0, k16, k31 | 4.345, 5.017, 5.869 | 4.338, 5.014, 5.871 | 4.351, 5.021, 5.868 | 4.356, 5.025, 5.869 |
| g_buf | 0.985 | 0.984 | 0.984 | 0.983 |
| v_off (mV) | -433.3 | -487.2 | -376.5 | -411.9 |
| tau_inj (ns); tau_ret (us) | 2.0; 0.67 | 2.9; 0.97 | 1.7; 0.48 | 3.0; 0.93 |
| r_cmp | 1.0102 | 1.0112 | 1.0061 | 1.0110 |
| v_w (uV); tau_cmp (ns) | 3.1; 15.4 | 3.4; 15.9 | 5.5; 14.8 | 4.1; 13.6 |
| az_level | 1 | 1 | 0 | 1 |

Cf and Cinj read about 5% over 100 fF at tt: the extraction's MIM overlap (signoff/pending,
tool item). The model's defaults in model/channel.va are the tt figures of an earlier run, and
the model bench overrides every one of them at each corner.

| figure (bench model) | tt | ss_cold | ff_hot | ss_hot |
|---|---|---|---|---|
| code of the model's search | 17 | 17 | 18 | 16 |
| model's 25 fC peak at that code (mV) | 250.55 | 251.79 | 249.72 | 250.08 |
| transistors' 25 fC peak at that code (mV, extracted) | 250.72 | 251.87 | 249.60 | 250.44 |
| peak_err_pct | 0.068 | 0.034 | 0.047 | 0.141 |
| residual_pct (the corner's own run) | 0.22 | 0.71 | 0.11 | 0.03 |

The model's search lands on the channel bench's code at every corner. The 30 mismatch samples
at tt all land on code 17, with residuals of 0.015 to 0.605%.

![The model's 32-code sweep](plots/trim_sweep.png)

`plots/trim_sweep.png`: the gain at each code for 25 fC, from the model's sweep at the four
corners (bench model, `make plots` on 2026-12-24, commit c23da35). The steps run from 0.841 to
1.132%, so K rises with every code (own rows trim_step_min and trim_step_max); the code for
10 mV/fC is 16 to 18 at every corner, near the middle of the range.

## Noise

The noise bench's post (tools/lfnoise.tcl) integrates each device of the .noise device list,
refers it to the input through the gain per electron, and groups the devices into the parts of
the budget; e- rms, core extracted, with the pair's flicker at its three-sigma bound
(noise, sign-off run above):

| part | budget at ss_hot | tt | ss_cold | ff_hot | ss_hot | of which 1/f at ss_hot |
|---|---|---|---|---|---|---|
| folding sinks (MS1, MS2 and their resistors) | ≤ 50 | 46.2 | 42.5 | 50.3 | 47.4 | 28.6 |
| input pair and Mf (with MFR and MRST) | ≤ 75 | 81.9 | 82.8 | 84.7 | 84.0 | 37.4 |
| rest of csa_amp | ≤ 35 with the bias | 22.2 | 21.3 | 23.4 | 23.0 | 14.7 |
| bias | (above) | 9.7 | 10.8 | 9.4 | 8.6 | 3.4 |
| shaper R units (Rd, R1, R2) | ≤ 65 with the ladder | 47.3 | 47.4 | 48.4 | 55.8 | 0 |
| trim ladder and its switches | (above) | 26.7 | 27.4 | 27.2 | 32.2 | 0 |
| shaper amplifier | - | 24.1 | 24.5 | 24.3 | 27.6 | 14.7 |
| buffer | ≤ 25 | 18.5 | 18.5 | 19.0 | 22.5 | 5.8 |
| bench (vref, vbl, the supply's resistors) | - | 7.0 | 6.7 | 7.5 | 7.7 | 0 |
| leakage shot noise (2qI, 100 pA) | 35 | 29.4 | 32.5 | 26.1 | 33.8 | 0 |
| ENC (flicker at the bound) | 128 (aim 120), limit 150 | 119.2 | 119.5 | 122.9 | 128.6 | |
| ENC with the pair's flicker at its mean | | 118.2 | 118.5 | 121.8 | 127.4 | |
| ENC at nt / 10 and nt x 10 | | 121.5 / 118.5 | 121.6 / 118.8 | 125.3 / 122.2 | 131.0 / 127.8 | |
| pair's flicker at its mean / bound | share 40 | 30.7 / 34.5 | 29.5 / 33.2 | 31.9 / 35.9 | 33.3 / 37.4 | |
| traps, each side of the pair (16 fingers of 5 um²) | | 132 | 128 | 132 | 136 | |

The largest single device at every corner is MF, 60 to 66 e-, nearly all of it white (its
channel noise, about the shot noise of the current it carries); then the folding sinks MS2 and
MS1, 23 to 27 e- each, of which their 1/f alone is 19 to 21 e-, and at ss_hot the R1 units,
25 e- each. The pair
and Mf miss their 75 e- budget by 7 to 10 e- (MF alone takes most of it), and the other parts
sit within theirs, so the ENC is within the 150 e- limit and the 66 dB of dynamic range at
every corner; the aim of 120 e- is met at tt and ss_cold. The shaper's parts are referred to the
input through the CSA's gain, which the extraction's extra MIM capacitance (above) lowers by
5%, so they read about 5% high with the core extracted.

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
  MF (nfet_01v8 W 0.42, L 8) with its diode replica MFR (four fingers of W 10.5, L 8, 100 times
  MF, source at vref) fed by the bias; power-up switch MRST across Cf (minimum nfet_01v8). L 8
  keeps MF's current at 0.5 V of Vds within 5% of its current at 0.1 V (16% at L 1), so the
  ramp that follows a large pulse, and the undershoot it leaves, stay small.
- **csa_amp**: folded cascode, tail 160 uA (32 vbp units); NMOS folding sinks of 20 fingers of
  W 15, L 1 over 1.0 kohm of res_high_po each side (95 mV, which divides the sinks' own noise by
  about 10), biased on vbcn by the bias's replica of one finger and its resistor; NMOS cascodes
  W 84, L 0.7; PMOS cascoded mirror; 1.2 pF of MIM compensation with 3.2 kohm in series (the
  phase that the reset switch takes while prst is high). The output stage is a folded super
  source follower (pfet_01v8_lvt MFO W 180, L 1, body on source; nfet_01v8_lvt shunt MFN; 2.5
  pF at its inner node), under 200 ohm from DC to 1 MHz, 50 uA of which 35 uA spare for Cd's
  edge.
- **shaper** (spice/shaper.spice): every time constant is 6 Ru Cu, Ru one res_high_po of W 2,
  L 79.2 (13.06 kohm at tt) and Cu one cap_mim_m3_2 stacked over a cap_mim_m3_1, both 37.5 um
  square (5.67 pF at tt, bench mim_unit): Cd = 3 Cu = 17.0 pF with Rd = 2 Ru = 26.1 kohm to
  vbl; R1 = 3 Ru = 39.2 kohm with C1 = 2 Cu = 11.3 pF; the amplifier in non-inverting gain
  K(code); R2 = 3 Ru, C2 = 2 Cu. The kT/C terms of Cd and C1 dominate the shaper's noise, so Cu
  is about six times the first cut's unit and Ru a sixth. No pole-zero element (design review
  R1). The loaded network peaks at 0.222 of its step, so K0 = 5.02.
- **shaper_amp**: two-stage Miller op-amp; pfet_01v8_lvt pair W 400, L 1 at 30 uA a side (bodies
  on the tail); NMOS mirror W/L 80 over 3.5 kohm; 3.2 pF with 10.2 kohm of compensation; 60 uA
  second stage.
- **trim_ladder**: a res_high_po string of 50.0 kohm whose 32 taps are spaced evenly in 1/K
  (design review F11), K = 0.85 to 1.15 K0; a 5-level switch tree (NMOS W 16 and PMOS W 1 a
  switch) joins tap(code) to the amplifier's input, where no current flows.
- **buffer**: nfet_01v8_lvt follower (W 160, L 0.5, body on source) with a 20 uA sink of 16
  strips of three vbn units in series (12 times the units' gate area, for its 1/f, which reaches
  `out` unshaped) and 7.7 pF of MIM at its output (its own noise is kT gamma / C).
- **comparator**: Cc (2 x 206 fF) from `in` and Cc' (the same plus 2.6 fF, Cc'/Cc = 1.0064)
  from `thr` on one summing node; an auto-zeroed common-source first stage, a copy of it as
  the second stage, two inverters to a rail-to-rail output.
- **injsw**: NMOS 2:1 mux; the fast edge onto vcal_lo injects, the return to vcal_hi is stiff in
  idle and slowed by a gate ramp (about 1 us) so the cancel pulse stays small (F5).
- **bias**: beta multiplier on res_high_po (5.1 uA unit at tt, 3.9 at ss_cold, 6.9 at ff_hot,
  4.9 at ss_hot: bias_startup, schematic) with a start-up that turns off. vbn, vbp and vbcn
  leave through pairs of 0.42/19 um subthreshold pseudo-resistors (0.15 to 1 Gohm) into 5 pF,
  2 pF and the sinks' own gates (vbn's corner 30 to 80 Hz, below the 100 Hz from which the
  output's noise counts); switches short the filters while an internal `hold` node is high,
  until 10 to 18 us after the supply starts. vgf: a stack of four 0.42/19 PMOS on the unit's
  gate gives 9 to 14 nA into 13 separate copies of MF (MNN); MNW, one MFR finger (W 10.7, L 8),
  carries their current times MFR/MF's corner-dependent ratio, and a PMOS mirror copies it into
  MFR, so that ratio cancels and I0 is about 1/50 of the stack's current. MBG and MBQ charge vgf
  and the copies' gates from vdd while `hold` is high.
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
- MF (W 0.42, L 8) and MRST above the `in` wire, the four L 8 fingers of MFR below it, in a
  p-tap ring on vss, the cell's only substrate tap;
- the MIM array, 4 x 4 units of 4.85 um square: the core CF CI over CI CF (each capacitor's two
  units on a diagonal) with 12 dummy units around it, both plates of each dummy on vss; the four
  top plates (metal4) on `in`, bottom plates on `out` (Cf) and `vcal_sw` (Cinj), `out` leaving
  at the top and `vcal_sw` at the bottom, away from `in`.

signoff/csa_core.toml, sign-off run of 2026-12-24 (`.ci/run` on commit c23da35): zero DRC
errors in the kit's KLayout deck and in Magic's full rules, an LVS match, 3485.9 um² (about
115 x 30 um), 364.2 fF of extracted wiring capacitance (the `in` node 42.2 fF, of which 9.9 fF
is the MIM overlap that the extraction adds, above), and the CSA loop's phase margin of
88.4 deg or more at the four corners and 0.5 to 2 pF. Its planted fault, the `out` route
drawn to a Cinj unit's bottom plate in place of a Cf unit's (tests/faults/cf_unit_to_cinj.patch),
leaves DRC clean and fails LVS.

## Open points

- The detector's own 25 fC reads 238.0 mV at tt with the core extracted, against 245 to 255 mV,
  because of the extraction's extra MIM capacitance (above): a tool item on signoff/pending;
  252.7 mV with the core's schematic, the stand-in that CI runs.
- Budgets of the low-noise plan that the design misses, though every row it gates is met: the
  pair and Mf are 82 to 85 e- against 75 e- (Mf's own channel noise, 60 to 66 e-, is most of
  it); the ENC is 128.6 e- at ss_hot against the 120 e- aim. Idle power, 0.81 mW at tt, is
  within the plan's 1.0 mW.
- The baseline after an uncancelled 50 fC pulse is 4.36 mV at ff_hot against 5 mV: I0's window
  (about 175 to 300 pA, the reset's capacity above) leaves little room, and a higher I0 for more
  mean signal current moves the undershoot with it.
- Small charges see a few per cent less gain than large ones: Mf acts linearly on a small step
  and saturates on a large one (the model's i_sat and v_sat), and the CSA's charge loss is
  largest at idle (design review R5); the INL row holds it (0.132% FS at ff_hot).
- vbl carries the signal currents of Rd and the ladder; a shared vbl pin wants a low-impedance
  driver (Conditions, above; a find on signoff/pending).
- ngspice's d_cosim loses an output's first rise on a second transient in one deck (a find on
  signoff/pending for the shared notes on the tools); logic_bench begins each run with a
  pre-roll that makes every output fall once.

## Crossings of the ranges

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

`.ci/run` on a clean clone took 1594 s of wall time on 8 cores (26.6 minutes): begonia's spec
check 1297 s and its faults check 165 s; the rest (install, build, `make test`, csa_core's run
and the stand-in) 132 s. The longest single runs are
the channel bench (one a corner, with the search) and the model bench's corner runs; gain_open
runs 120 times (30 mismatch samples at four corners).
