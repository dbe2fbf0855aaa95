# begonia-charge datasheet

A self-calibrating charge-sensitive readout channel on SKY130 (sky130A), one per column of a
pixelated X-ray sensor: 0.5 to 50 fC from a 1 pF detector with up to 100 pA of leakage, into a
CR-RC² pulse of 10 mV/fC with a 1 us peaking time. A 5-bit binary search at power-up trims each
column's gain. The input pair is sized for its statistical flicker noise.

**Where the figures come from.** Unless a line names another run, a figure here comes from
`signoff run signoff/begonia.toml` and `signoff run signoff/csa_core.toml` on 2026-12-24, on
the tree of commit 0a9304a (the commands that `.ci/run` runs; tables in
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
follower drives the shaper: CR (Cd, Rd to vbl), RC, an amplifier of gain K(code) set by a
32-tap ladder, RC; every time constant is one resistor unit times one capacitor unit, so the
three poles track. A source follower buffers the pulse to `out`, which rises from its baseline.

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
| out | output | baseline 0.22 to 0.33 V, rises 10 mV/fC | shaped pulse, CR-RC² with a 1 us peaking time; drives the comparator and 1 pF of pad |
| vref | input | 0.35 V | the CSA's input level; through 1 kohm, bypassed by 100 nF as a reference pin |
| vbl | input | 0.70 V | the shaper's baseline; through 1 kohm |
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
| bench levels | vref 0.35 V, vbl 0.70 V, vcal_hi 0.6 V, each through 1 kohm; the ladder's signal current flows into vbl, whose source impedance moves the untrimmed gain by about 3% per kohm (the search trims it out) |
| clock | 1 MHz bench clock, 5 ns edges through 50 ohm; rst_n released at 15 us |
| output load | the comparator's input (about 0.42 pF) and 1 pF of pad |

## Results

Every row of the specification at each corner: tt (1.8 V, 27 C); ss_cold (ss, 1.7 V, -20 C,
resistors and capacitors high); ff_hot (ff, 1.9 V, 85 C, low); ss_hot (ss, 1.7 V, 85 C, high).

| row | limit | tt | ss_cold | ff_hot | ss_hot | bench | source |
|---|---|---|---|---|---|---|---|
| function: peak at 25 fC after the search | 245 to 255 mV | 251.5 | 250.1 | 248.3 | 250.1 | channel | extracted |
| gain after the search (slope of 5, 25, 45 fC) | 9.8 to 10.2 mV/fC | 10.096 | 10.021 | 10.030 | 10.039 | channel | extracted |
| code found | - | 18 | 17 | 18 | 17 | channel | extracted |
| power_up: supply ramp to done | at most 200 us | 142.5 | 142.5 | 142.5 | 142.5 | channel | extracted |
| gain_spread: before trim, code 16, 30 mismatch samples | 8.7 to 11.3 mV/fC | 9.82 to 9.90 | 9.84 to 9.92 | 9.69 to 9.81 | 9.83 to 9.89 | gain_open | extracted |
| gain_residual: after the search, 30 mismatch samples | at most 2% | 0.002 to 0.900 | - | - | - | model | model |
| model_agreement: model against transistors, 25 fC | at most 2% | 0.037 | 0.091 | 0.029 | 0.102 | model | model and extracted |
| inl: 0.5 to 50 fC, code 16 | at most 1% FS | 0.052 | 0.055 | 0.165 | 0.081 | linearity | extracted |
| enc: flicker at its three-sigma bound | at most 300 e- | 237.2 | 234.8 | 241.5 | 266.3 | noise | extracted |
| dynamic_range (stretch) | at least 66 dB | 62.38 | 62.47 | 62.23 | 61.38 | noise | extracted |
| phase_margin: CSA loop, Cdet 0.5 / 1 / 2 pF | at least 60 deg | 70.5 / 77.3 / 82.7 | 71.9 / 78.1 / 83.0 | 71.8 / 78.7 / 84.3 | 71.8 / 78.1 / 83.2 | csa_loop | extracted |
| shaper_stability: code 0 / 31 | at least 60 deg | 70.7 / 74.2 | 74.0 / 76.8 | 68.4 / 72.7 | 71.8 / 75.0 | shaper_loop | schematic |
| bias_startup: settling from the supply ramp | at most 20 us | 13.1 | 14.6 | 11.3 | 16.2 | bias_startup | schematic |
| power: idle | at most 1.6 mW (tt) | 0.453 (252 uA) | - | - | - | power | extracted |
| logic_bench: failed checks around the model | 0 | 0 (57 cases) | | | | logic_bench | model and RTL |
| logic_reset: outputs unknown after reset | 0 | 0 | | | | logic_reset | RTL, Icarus |
| slack_setup / slack_hold, 5% derate | at least 0 ns | 297.66 / 0.166 | | | | flow | sky130hd, routed |
| route_violations | 0 | 0 | | | | flow | sky130hd, routed |
| baseline_recovery (own): 10 us after an uncancelled 50 fC | at most 5 mV | 2.8 | 1.2 | 4.0 | 1.3 | baseline | extracted |
| trim_step_min / trim_step_max (own): model's sweep | at least 0.5% / at most 1.5% | 0.842 / 1.126 | 0.852 / 1.138 | 0.835 / 1.114 | 0.845 / 1.125 | model | model |
| detector_peak (own, tt): the detector's own 25 fC | 245 to 255 mV | 238.9 | 207.9 | 272.8 | 208.5 | channel | extracted |
| the same, core's schematic | | 250.8 | 218.7 | 292.2 | 219.3 | channel | schematic |

The verdicts: begonia `SIGNOFF OPEN`, every row met but detector_peak (a tool item on
signoff/pending, below) and the stretch row; csa_core `SIGNOFF PASS`. The three planted faults
of begonia were each caught (faults check, 92 s), and csa_core's one.

The detector_peak line with the core's schematic: tt from `make detector-standin`, the stand-in
that CI runs; the other corners from `signoff sim signoff/begonia.toml channel --schematic` on
2026-12-23 (the circuit has not changed since).

## Waveforms

![The channel at tt from power-up: the search, then 5, 25 and 45 fC and the detector's 25 fC](plots/channel_tt.png)

`plots/channel_tt.png`: the whole channel at tt from the supply ramp (bench channel, core
extracted, made by `make plots` on 2026-12-23): the five trials of the search (each a 40 fC pulse
and its cancel), the code, then test pulses of 5, 25 and 45 fC and the detector's own 25 fC.

![Peak over charge at code 16](plots/gain_charge.png)

`plots/gain_charge.png`: peak over charge at code 16 before trim, 0.5 to 50 fC, at the four
corners (bench linearity, core extracted, `make plots` on 2026-12-23). Small charges lose up to
8% of their gain (design review R5); in the INL row's terms that is at most 0.165% of full
scale.

## The detector's own gain

Every gain row is referred to the injected charge, Cinj x step,
and the search trims the ratio Cinj/Cf, so a test charge reads right at every corner. A
detector's charge sees 1/Cf alone: Cf is 100.0 fF at tt (two units of 50.0 fF, sized by the
bench mim_unit), and the MIM corners move it by +15.8% (ss_cold, ss_hot) and -14.4% (ff_hot), so
the detector's gain is 8.75, 11.69 and 8.77 mV/fC there (last line of the table, the core's
schematic; the sign-off run prints them beside the row). With the core extracted the figures are 4.5%
lower still: the extraction that signoff uses counts the metal4-metal3 overlap inside each MIM
unit (2.47 fF a unit, `make detector-standin`) beside the kit's model, which already holds the
whole plate-to-plate capacitance. That row stands on signoff/pending as a tool item; its
stand-in, the tt figure with the core's schematic, runs in CI.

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
| cf, cinj (fF) | 105.93, 105.44 | 121.77, 121.22 | 91.47, 91.09 | 121.60, 121.22 |
| loss (%) | 0.34 | 0.30 | 0.68 | 0.63 |
| i_sat (pA) | 206.5 | 164.6 | 284.7 | 182.3 |
| v_sat (mV) | 46.6 | 26.6 | 73.5 | 41.0 |
| tau_small at idle (us) | 31.2 | 31.1 | 26.9 | 38.9 |
| g_fol | 0.982 | 0.982 | 0.983 | 0.982 |
| tau (each of three, us); peaking time (us) | 0.521; 1.043 | 0.641; 1.285 | 0.413; 0.826 | 0.677; 1.355 |
| g_sh | 0.776 | 0.778 | 0.770 | 0.778 |
| k0, k16, k31 | 4.265, 4.923, 5.754 | 4.256, 4.918, 5.758 | 4.274, 4.928, 5.751 | 4.267, 4.925, 5.756 |
| g_buf | 0.983 | 0.983 | 0.983 | 0.982 |
| v_off (mV) | -430.3 | -485.1 | -372.3 | -408.7 |
| tau_inj (ns); tau_ret (us) | 2.0; 0.67 | 2.8; 0.97 | 1.7; 0.48 | 3.0; 0.93 |
| r_cmp | 1.0099 | 1.0109 | 1.0060 | 1.0110 |
| v_w (uV); tau_cmp (ns) | 4.8; 14.4 | 3.5; 23.6 | 3.6; 13.6 | 7.9; 31.7 |
| az_level | 1 | 1 | 0 | 1 |

Cf and Cinj read 5.9% over 100 fF at tt: the extraction's MIM overlap (signoff/pending, tool
item). The model's defaults are its tt figures.

| figure (bench model) | tt | ss_cold | ff_hot | ss_hot |
|---|---|---|---|---|
| code of the model's search | 18 | 18 | 18 | 18 |
| model's 25 fC peak at that code (mV) | 251.36 | 252.05 | 248.49 | 251.54 |
| transistors' 25 fC peak at that code (mV, extracted) | 251.26 | 251.82 | 248.42 | 251.28 |
| peak_err_pct | 0.037 | 0.091 | 0.029 | 0.102 |
| residual_pct (the corner's own run) | 0.54 | 0.82 | 0.60 | 0.61 |

The model's search lands on the transistors' code at tt and ff_hot and one code higher at
ss_cold and ss_hot, where the channel bench finds 17: there the last trial, at code 18, is a
close call, the model's 40 fC peak lying 0.27% under the comparator's trip (252.05 mV x 1.6 =
403.3 mV against 1.0109 x 400 mV = 404.4 mV at ss_cold). The 30 mismatch samples at tt all
land on code 18, with residuals of 0.002 to 0.900%.

![The model's 32-code sweep](plots/trim_sweep.png)

`plots/trim_sweep.png`: the gain at each code for 25 fC, from the model's sweep at the four
corners (bench model, `tools/plots.sh trim` on 2026-12-24). The steps run from 0.835 to 1.138%,
so K rises with every code (own rows trim_step_min and trim_step_max); the code for 10 mV/fC is
17 to 18 at every corner, near the middle of the range.

## Noise

ENC parts from the noise bench's post (tools/lfnoise.tcl), e- rms:

| part | tt | ss_cold | ff_hot | ss_hot |
|---|---|---|---|---|
| series (CSA and bias devices, less the pair's flicker) | 173.0 | 169.6 | 175.8 | 186.5 |
| pair flicker at its mean | 36.0 | 34.6 | 37.1 | 39.4 |
| pair flicker at its three-sigma bound | 41.0 | 39.3 | 42.2 | 44.8 |
| parallel (leakage shot noise, reset device, power-up switch) | 59.1 | 58.2 | 61.5 | 61.3 |
| of which the leakage alone | 30.0 | 33.7 | 26.4 | 34.8 |
| shaper, buffer and bench resistors | 145.4 | 146.4 | 147.8 | 174.2 |
| ENC (flicker at the bound) | 237.2 | 234.8 | 241.5 | 266.3 |
| ENC at nt / 10 and nt x 10 | 238.9 / 236.6 | 236.4 / 234.3 | 243.4 / 240.9 | 268.1 / 265.7 |
| traps, each side of the pair (12 fingers of 5 um²) | 102 | 105 | 102 | 105 |

All with the core extracted. The shaper's share is referred to the input through the CSA's gain,
which the extraction's extra MIM capacitance (above) lowers by 5%, so these shares read about
5% high; with the core's schematic the ENC at tt is 229.6 e- (bench noise, `signoff sim`).

ngspice has no periodic noise analysis and its devices make no noise in a transient, so the ENC
is an estimate from .noise of the channel at a fixed code (csa, shaper, buffer, bias), with the
gain per electron from a small-charge transient of the same deck; the leakage's shot noise
(2qI, I = 100 pA) is added through the bench's own transfer, since a current source makes no
noise in ngspice.

### The design technique: the input pair sized for its statistical flicker noise

A small device holds few traps, so its 1/f noise varies strongly from device to device. The
input pair is sized so that its flicker term stays within its 60 e- share at its mean plus three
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
ENC moves by under 2 e- between nt / 10 and nt x 10, because at 60 um² each device holds about
100 traps and the pair's flicker is a small part of the total. A second, broader source on the
statistics of such noise: "Evaluation of low-frequency noise in MOSFETs used as a key component
in semiconductor memory devices", Electronics 10(15), 1759, 2021.

The pair: two pfet_01v8, W 120 um, L 0.5 um, 20 uA each, gm 310 to 410 uS over the corners (at
least 250 uS at 85 C). Drawn, each side is 12 single-finger devices of W 10 um, and the tool
finds them by their gate nets (`in` and `vref`) and counts each finger's traps on its own
(about 8.5 at 5 um²): with independent fingers the variances add to the same bound as one
device of the whole area.


**The technique at work** (`make technique`, outside CI: tools/technique.sh; the noise bench at
ss_hot and tt with the core's schematic and the pair's W scaled at L 0.5 um and its fixed 20 uA
a side; tables in doc/technique.md, run of 2026-12-23). The pair's flicker term at ss_hot, e- rms:

| gate area a device (um²) | 5.3 | 10.6 | 15 | 21.2 | 30 | 42.4 | 60 | 84.9 | 120 |
|---|---|---|---|---|---|---|---|---|---|
| traps a device | 9.0 | 18.6 | 26.2 | 37.1 | 52.5 | 74.3 | 105 | 148.5 | 210 |
| flicker at its mean | 111.0 | 75.1 | 63.5 | 55.0 | 48.5 | 43.0 | 38.5 | 34.9 | 31.8 |
| flicker at its three-sigma bound | 156.9 | 97.8 | 80.0 | 67.2 | 57.7 | 49.9 | 43.8 | 38.9 | 35.0 |
| ENC, flicker at the bound | 350.2 | 293.2 | 277.3 | 267.0 | 260.5 | 257.3 | 257.1 | 259.9 | 266.6 |

| area a device (um², log interpolation) | ss_hot | tt |
|---|---|---|
| chosen | 60 | 60 |
| smallest with the flicker bound within its 60 e- share | 27.4 | 21.4 |
| smallest that sizing by the mean alone would allow | 17.2 | 13.5 |

Sized by the mean, the pair could have been 17 um² a device, and one channel in nine could then
carry up to 80 e- of flicker; at 60 um² the bound is 43.8 e-, and the ENC is within 1 e- of its
lowest over the sweep, since a larger pair adds input capacitance.

![Flicker term against gate area](plots/technique.png)

`plots/technique.png`: the pair's flicker at its mean and at its three-sigma bound against its
gate area, ss_hot and tt, the 60 e- share and the chosen area (`make technique`, schematic core).

## Blocks

One block a file: leaf cells are xschem schematics drawn by hand (cells/, the reason for each size
beside its device; the trim ladder's string and switch tree as bussed instances); the levels
above are SPICE (spice/). Sizes and reasons are in the schematics; in brief:

- **csa_core**: PMOS input pair (above); Cf = Cinj = 100 fF, each two 50.0 fF cap_mim_m3_1
  units of 4.85 um square (the kit's model at tt, bench mim_unit); continuous reset MF (nfet_01v8 W 0.42, L 1) with its
  diode replica MFR (W/L 100 times, source at vref) fed by the bias, so I0 = 135 to 330 pA (the first cut's runs at tt, ss_cold and ff_hot, schematic) over
  the corners, above the 100 pA leakage; power-up switch MRST across Cf (minimum nfet_01v8).
- **csa_amp**: folded cascode (tail 40 uA, NMOS folding sinks of two unit strips in series,
  NMOS cascodes with a local gate bias, PMOS cascoded mirror), 0.3 pF of MIM compensation, and
  a pfet_01v8_lvt follower (W 180, L 1, body to source, 30 uA) that drives the shaper's CR.
  About 85 uA.
- **shaper** (spice/shaper.spice): Cd = 2.9 pF, Rd = 153 kohm; R1 = 230 kohm, C1 = 2 pF; the
  amplifier in non-inverting gain K(code); R2 = 230 kohm, C2 = 2 pF. Every time constant is built
  from one resistor unit (res_high_po W 1, L 240) and one MIM unit (22 x 22 um), so the poles
  track over corners. No pole-zero element (design review R1). The loaded network peaks at 0.222
  of its step, so K0 = 4.92 (the plan's 3.84 assumed 0.271).
- **shaper_amp**: two-stage Miller op-amp, pfet_01v8_lvt pair, long NMOS mirror (L 8) for
  flicker, 1.95 pF with about 8 kohm of compensation; 110 uA.
- **trim_ladder**: a res_high_po string of 150 kohm whose 32 taps are spaced evenly in 1/K
  (design review F11), K = 0.866 to 1.170 K0 in steps of 0.81 to 1.07% (bench shaper_step, a
  design check outside CI, at tt on the schematic, 2026-12-23); a 5-level CMOS switch
  tree joins tap(code) to the amplifier's input, where no current flows.
- **buffer**: nfet_01v8_lvt follower (W 160, L 0.5, body to source) with a 20 uA sink; idle
  output 0.215 to 0.328 V over the four corners (the output baseline at the first AZ, channel,
  extracted).
- **comparator**: Cc (2 x 206 fF) from `in` and Cc' (the same plus 2.6 fF, Cc'/Cc = 1.0064)
  from `thr` on one summing node; an auto-zeroed common-source first stage, a copy of it as
  the second stage, two inverters to a rail-to-rail output. Its trip after auto-zero, from the model
  bench's block run (the real 400 mV step on a slow ramp, core extracted), is 400 mV x r_cmp:
  402.4 mV at ff_hot to 404.4 mV at ss_hot, against 400 mV x Cc'/Cc = 402.6 mV.
- **injsw**: NMOS 2:1 mux; the fast edge onto vcal_lo injects, the return to vcal_hi is stiff in
  idle and slowed by a gate ramp (about 1 us) so the cancel pulse stays small (F5).
- **bias**: beta multiplier on res_high_po (5.1 uA unit at tt, 3.9 at ss_cold, 6.9 at ff_hot,
  4.9 at ss_hot: bias_startup, schematic)
  with a start-up that turns off; vbn and vbp leave through low-pass filters (about 500 kohm and
  2 pF); cascode gates; 14 to 33 nA for the reset device's replica.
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

- the input pair, 12 + 12 single-finger pfet_01v8 of W 10, L 0.5 in two rows, D ABBA ABBA ABBA
  D over D BAAB BAAB BAAB D (A: gate `in`, B: gate `vref`), so both sides share one centroid in
  x and in y, with a dummy at each row's end (all terminals on vdd), in an n-well inside an
  n-tap ring on vdd;
- MF, MRST and the four fingers of MFR beside the input node, in a p-tap ring on vss, the
  cell's only substrate tap;
- the MIM array, 4 x 4 units of 4.85 um square: the core CF CI over CI CF (each capacitor's two
  units on a diagonal) with 12 dummy units around it, both plates of each dummy on vss; the four
  top plates (metal4) on `in`, bottom plates on `out` (Cf) and `vcal_sw` (Cinj), `out` leaving
  at the top and `vcal_sw` at the bottom, away from `in`.

signoff/csa_core.toml, sign-off run of 2026-12-24: zero DRC errors in the kit's KLayout deck and in
Magic's full rules, an LVS match (9 devices after parallel fingers merge and shorted dummies
drop, 11 ports), 2416.5 um² (about 80 x 30 um), 266 fF of extracted wiring capacitance (the
`in` node 34 fF, of which 9.9 fF is the MIM overlap that the extraction adds, above), and the
CSA loop's phase margin of 70.5 deg or more at the four corners and 0.5 to 2 pF (its table
above). Its planted fault, the `out` route drawn to a Cinj unit's bottom plate in place of a Cf
unit's (tests/faults/cf_unit_to_cinj.patch), leaves DRC clean and fails LVS.

## Open points

- The detector's own 25 fC reads 238.9 mV at tt with the core extracted, against 245 to 255 mV,
  because of the extraction's extra MIM capacitance (above): a tool item on signoff/pending;
  250.8 mV with the core's schematic, the stand-in that CI runs.
- The dynamic range is 61.4 to 62.5 dB against the 66 dB stretch row (it needs an ENC of
  156 e-).
- Budgets of the plan that the design misses, though every row it gates is met: the CSA's
  open-loop gain is 51 to 62 dB against 66 dB (51 at ss_hot); the folding sinks' noise is about
  equal to the pair's, against 30%; the shaper's share of the ENC is 145 to 174 e- with the core
  extracted against 120 e-; the buffer's sink has a Vdsat of 0.12 to 0.16 V against 0.12 V; the
  design's INL is above the 0.1% that the after-trim budget carries (F9): 0.165% at ff_hot; the
  comparator's trip after auto-zero sits 0.2 to 1.8 mV off 400 mV x Cc'/Cc (r_cmp 1.0060 to
  1.0110 against 1.0064), against 1 mV of auto-zero residue in the budget.
- Small charges see a few per cent less gain than large ones (9.15 to 9.43 mV/fC at 0.5 fC
  against 9.81 to 9.96 at 50 fC at code 16, core extracted): Mf acts linearly on a small step
  and saturates on a large one (the model's i_sat and v_sat), and the CSA's charge loss is
  largest at idle (design review R5).
- ngspice's d_cosim loses an output's first rise on a second transient in one deck (a find on
  signoff/pending for the shared notes on the tools); logic_bench begins each run with a
  pre-roll that makes every output fall once.

## Crossings of the ranges

`make crossings` runs each block's shortest bench once at four corners that cross the ranges
the ways the four sign-off corners do not (ss, 1.7 V, -20 C with low passives; ff, 1.7 V, 85 C;
ff, 1.9 V, -20 C with high passives; ss, 1.7 V, 85 C with low passives), and the linearity at
trim codes 0 and 31 at ss_cold, with the core extracted (run of 2026-12-23). Every row holds
there too; the worst figures are an ENC of 244.6 e- (ff, 1.7 V, 85 C), a CSA phase margin of
68.7 deg (ff, -20 C, high passives, 0.5 pF), a shaper phase margin of 62.0 deg (ss, 85 C, low
passives) and a bias settling of 13.0 us. The detector's own 25 fC reads 207.6 to 275.8 mV
there, as its MIM corners move Cf. At code 31 and 50 fC the shaper amplifier's output reaches
1.49 V at 1.7 V, and the cancel pulse takes it to 0.05 V (design review F5); the INL there is
0.065%. The tables are in doc/crossings.md (generated, with its date).

## CPU

The sign-off run of begonia took 9 min 21 s of wall time on 8 cores (about 60 CPU-minutes;
its spec check 469 s, its faults 92 s). Each run, from its run folders (wall time of one
ngspice process or command, the others running beside it): channel 64 to 71 s, linearity 58 s,
model about 40 s at a corner (block runs about 20 s, the model's search and sweep 2 s, the
transistor run 15 s) and about 22 s on a mismatch sample (34 runs), gain_open 15 to 18 s (120
runs), logic_bench 28 s, noise 9 s, the rest under 15 s; the logic's flow about a minute. Inside
the plan's budget (design review F8): model at most 60 s a run.
