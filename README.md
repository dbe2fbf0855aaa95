# begonia-charge

A self-calibrating charge-sensitive readout channel on SKY130 (sky130A), one per column of a
pixelated X-ray imaging sensor, with its Verilog-A model and its search logic. It takes 0.5 to
50 fC from a 1 pF detector with up to 100 pA of leakage and gives a CR-RC² pulse of 10 mV/fC
with a 1 us peaking time. At power-up a 5-bit binary search on a bench clock trims each
column's gain, so that every column matches. Its input pair is sized for its statistical flicker noise: the trap count of each device is
Poisson, and the flicker term is held within budget at its three-sigma bound, which
Chebyshev's inequality makes good for at least 88.89% of channels.

## Block diagram

```
 detector           +---------------- csa ----------------+      +------------ shaper --------------+
 1 pF, 100 pA in -->| csa_core: PMOS pair, Cf, Cinj, Mf,  |      | CR: Cd, Rd to lvl; across Cd,    |
                    |           prst switch               |----->|   pole_zero: Mpz = 168 Mf units  |
 vcal_sw --Cinj --->| csa_amp : folded cascode + super    | csa  |   (gates held by MZR's loop)     |
    ^               |           source follower (Cd);     | out  | -> RC (R1,C1) -> shaper_amp      |--> buffer --> out
    |               |           its replica makes lvl     |----->|    x K(code) -> RC (R2,C2)       | sh   (SF)      |
    |               +-------------------------------------+ lvl  |        ^ trim_ladder, trim[4:0]  | out            |
    |                                                            +----------------------------------+                |
    | injsw (vcal_hi / vcal_lo by inj)           comparator (auto-zeroed, charge-summing) <--- in: out, thr: vcal_sw --+
    +--------------------------------------------------------------------------------------> cmp
 cal_search (SystemVerilog, bench clock): rst_n, clk, cmp -> trim[4:0], inj, az, prst, done
 bias (beta multiplier + start-up, filtered outputs; vgf for Mf and vgz for Mpz, copies of one current) -> every block
```

The drawn core (csa_core: input pair in common centroid, Cf and Cinj in a MIM array with
dummies, the reset devices) is in doc/plots/csa_core_layout.png.

## Results

From `.ci/run` on a clean clone with an empty HOME, on 2026-12-24, on the tree of commit
e3c9b37: `signoff run signoff/begonia.toml` and `signoff run signoff/csa_core.toml`. Sources:
**extracted**, the amplifier core (csa_core) extracted from its layout, capacitance only, with
the other leaf cells from their schematics; **schematic**, xschem netlists, the SPICE levels
above and estimated wire loads; **model**, the Verilog-A model with parameters drawn at the
same corner from block runs of those netlists. Corners: tt (1.8 V, 27 C), ss_cold (ss, 1.7 V,
-20 C, passives high), ff_hot (ff, 1.9 V, 85 C, passives low), ss_hot (ss, 1.7 V, 85 C,
passives high).

| row | limit | worst | where | range over the corners | status, source |
|---|---|---|---|---|---|
| function_typical: peak at 25 fC after the search, tt | 245 to 255 mV | 249.63 mV | tt |  | met, extracted |
| function: the same at every corner | 245 to 255 mV | 249.52 mV | ff_hot | 249.52 to 250.22 | met, extracted |
| gain: charge gain after trim | 9.8 to 10.2 mV/fC | 10.148 mV/fC | ff_hot | 10.025 to 10.148 | met, extracted |
| gain_spread: gain before trim, code 16, 30 mismatch samples a corner | 8.7 to 11.3 mV/fC | 9.1090 mV/fC | ff_hot sample 15 | 9.1090 to 9.7277 | met, extracted |
| gain_residual: error after the search, 30 mismatch samples at tt | at most 2 % | 1.0452 % | tt sample 16 | 0.012 to 1.0452 | met, model |
| inl: least-squares line through nine charges from 0.5 to 50 fC, code 16, of 500 mV | at most 1 % FS | 0.7651 % FS | ss_cold | 0.42727 to 0.7651 | met, extracted |
| enc: 1 pF, 100 pA, flicker at its three-sigma bound (estimate from .noise) | at most 300 e- rms | 132.01 e- rms | ss_hot | 118.02 to 132.01 | met, extracted |
| dynamic_range (stretch): 50 fC over the ENC | at least 66 dB | 67.473 dB | ss_hot | 67.473 to 68.446 | met (stretch), extracted |
| phase_margin: CSA loop, detector 0.5 to 2 pF | at least 60 deg | 80.127 deg | ss_cold cdet=0.5p | 80.127 to 92.723 | met, extracted |
| power_up: supply ramp to search done, a 10 us ramp (a 100 us ramp trims a wrong code) | at most 200 us | 142.51 us | tt |  | met, extracted |
| power: idle supply power, tt | at most 1.6 mW | 0.97063 mW | tt |  | met, extracted |
| shaper_stability: shaper loop, codes 0 and 31 | at least 60 deg | 76.774 deg | tt | 76.774 to 81.758 | met, schematic (no core in this bench) |
| bias_startup: bias settling from the supply ramp | 0.001 to 20 us | 8.6726 us | ff_hot | 8.6726 to 9.6723 | met, schematic (no core in this bench) |
| model_agreement: model against transistors at 25 fC | at most 2 % | 0.57518 % | ff_hot | 0.081365 to 0.57518 | met, model against extracted |
| logic_bench: the logic's bench around the model | at most 0 count | 0 count | tt |  | met, model and RTL |
| logic_reset: outputs unknown after reset, Icarus | at most 0 count | 0 count | tt |  | met, RTL |
| slack_setup: slow and fast corners, 5% derate | at least 0 ns | 297.66 ns | tt |  | met, routed |
| slack_hold: slow and fast corners, 5% derate | at least 0 ns | 0.166 ns | tt |  | met, routed |
| route_violations: after detailed routing | at most 0 count | 0 count | tt |  | met, routed |
| baseline_recovery (own): output 10 us after an uncancelled 50 fC pulse | at most 5 mV | 4.806 mV | ss_hot | 0.899 to 4.806 | met, extracted |
| detector_peak (own, tt): the detector's own 25 fC after the search | 245 to 255 mV | 237.13 mV | tt |  | missed with the core extracted: a tool item on signoff/pending; the stand-in (core schematic) runs in CI, extracted |
| reset_capacity (own): 25 fC peak shift with 50 pA more DC input (150 pA in all) | at most 2 % | 0.19885 % | ss_cold | 0.035071 to 0.19885 | met, extracted |
| reset_current (own): I0 at 0.1 V of Vds, 30 mismatch samples a corner | 175 to 330 pA | 191.73 pA | ss_hot sample 3 | 191.73 to 249.66 | met, extracted |
| tail_undershoot (own): tail after one 2.5 fC pulse, no leakage, of its peak | at most 1 % | -0.016878 % | tt | -0.19031 to -0.016878 | met, extracted |
| rate_shift (own): eighth of eight 2.5 fC pulses 40 us apart against the first, 100 pA | -1 to 1 % | -0.68541 % | tt | -0.68541 to -0.45217 | met, extracted |
| trim_step_min (own): smallest step of the model's 32-code sweep | at least 0.5 % | 0.84004 % | ff_hot | 0.84004 to 0.88764 | met, model |
| trim_step_max (own): largest step of the sweep | at most 1.5 % | 1.1406 % | ss_cold | 1.1203 to 1.1406 | met, model |
| csa_core (signoff/csa_core.toml): DRC (KLayout and Magic), LVS, extraction, phase margin | zero errors, a match | | | | met: SIGNOFF PASS, 4563.2 um² |

The verdicts: `SIGNOFF OPEN` for begonia, every row that is not met stands on signoff/pending
with its reason; `SIGNOFF PASS` for csa_core. The ENC is within 150 e- at every corner, so the
stretch row (66 dB of dynamic range) is met. The pole-zero cancellation (pole_zero: 168 of Mf's
units across Cd, their gates held by a loop) leaves no undershoot after a 2.5 fC pulse (its
lowest point 5 to 40 us later stays 0.02 to 0.19% of the peak above the baseline) and keeps the eighth of eight pulses 40 us apart within 0.69% of the first at every
corner; I0 stays within 175 to 330 pA over 30 mismatch samples at each corner, so the reset
carries at least 91.7 pA of mean signal current on top of 100 pA of leakage. Every planted
fault is caught: in circuits, the bias start-up kick on the wrong node (bias_startup), two
trim-ladder taps swapped (trim_step_min, from the model's sweep) and a quarter of Mpz left out
(tail_undershoot); in the layout, the out route drawn to a Cinj unit (LVS); in the logic, az's
flip-flop without its reset (logic_reset). One item on the pending list starts with "tool:":
the extraction that signoff uses counts the metal4-metal3 overlap inside each MIM unit (2.47 fF
a 50 fF unit) beside the kit's own MIM model, so Cf and Cinj read high with the core extracted;
the search trims the ratio and every test-charge figure holds, but the detector's own charge
reads low. Its stand-in, `make detector-standin`, runs in CI and fails it when missed. The
datasheet (doc/datasheet.md) gives the ports, the search, every figure by corner with its
source, the rate and the reset's capacity, the model's parameters, the ENC's parts, the
technique's sweep, the drawn core and the open points; doc/design_review.rst the reviews;
doc/failures.md each design failure met.

`.ci/run` on a clean clone of commit e3c9b37 with an empty HOME took 1563 s (26.1 minutes) of
wall time and 10854 s of CPU time on 8 cores: begonia's spec check 1258 s and its faults 243 s;
install, build, `make test` and csa_core's run the rest, the stand-in beside the sign-off runs.
On 2 cores that CPU time comes to about 90 minutes (an estimate, not a run).

## The flicker-noise technique: assumptions

tools/lfnoise.tcl, the noise bench's post step, finds the input devices by their gate nets (the
drawn pair is 16 single-finger devices a side, each a device with its own traps), takes each
one's trap count as N = nt x W x L x decades, the spread of its flicker power as sigma_P = P sqrt(kappa / N), and
bounds the pair's flicker term by sum P + 3 sqrt(sum sigma²), after G. I. Wirth, J. Koh,
R. da Silva, R. Thewes, R. Brederlow, "Modeling of statistical low-frequency noise of
deep-submicrometer MOSFETs", IEEE Transactions on Electron Devices 52(7), 2005, sections III-A
and IV. Two figures are **assumptions**, not measurements: the trap density nt = 1 per um² per
decade, and kappa = <A²>/<A>² = 2. The ENC moves by under 3 e- between nt / 10 and nt x 10.

## Use

Tools: the sign-off command `signoff` (installed on this machine; `signoff help`), which the
project needs and does not contain; ngspice 45, OpenVAF, xschem, Verilator, Icarus Verilog, Yosys,
OpenROAD-flow-scripts ($FLOW_HOME), tclsh with tcllib, gnuplot and ImageMagick for the plots;
the SKY130 kit under $PDK_ROOT. Only the last line `SIGNOFF PASS` of `signoff run` is a
sign-off; SIGNOFF OPEN means that every failure stands on signoff/pending.

```
make            # netlists the leaf cells, draws the core, builds the logic for d_cosim and the model for ngspice
make typical    # the whole channel with its search at tt, 1.8 V, 27 C: prints peak_mv, gain_mv_fc, code ...
make test       # the tools' tests, the logic's Icarus bench and reset test, the d_cosim smoke deck
make logic-model  # the logic's self-checking bench around the Verilog-A model in ngspice
make layout     # the drawn core alone: layout/csa_core.tcl in Magic
```

`signoff run signoff/begonia.toml` runs every row at every corner (about 25 minutes on 8
cores), and `signoff run signoff/csa_core.toml` the drawn core's DRC, LVS, extraction and its
phase margin; `signoff sim signoff/begonia.toml BENCH --corner tt` runs one bench while
designing, and `signoff extract signoff/csa_core.toml csa_core` matches the layout in seconds.
`make flow` takes the search logic through the kit's OpenROAD flow, `make plots` redraws
doc/plots (it installs gnuplot-nox with apt-get where gnuplot is missing, and stops with its name
where it cannot) (`tools/plots.sh trim` the model's sweep alone), `make doc/plots/csa_core_layout.png`
the picture of the core, and `make crossings` runs each block's shortest bench at four
crossings of the ranges and the linearity at trim codes 0 and 31 (doc/crossings.md, core
extracted); `make technique` sweeps the input pair's gate area (doc/technique.md).
`make detector-standin` is the stand-in for the tool item on signoff/pending. `.ci/run` installs what it uses, builds, runs `make test`, `signoff run` on
each configuration in signoff/ and the stand-in, and prints signoff/pending.

## Layout of the tree

- cells/: leaf cells, xschem schematics drawn by hand (NAME.sch), the reason for each size beside
  its device; `make` netlists them into build/cells/
- layout/: the drawn core, one Magic Tcl script (csa_core.tcl); `make layout` writes its GDS
- spice/: the levels above (csa, shaper, channel), hand-written SPICE
- benches/: plain ngspice decks, one a bench of signoff/begonia.toml
- rtl/, tb/: the search logic, its d_cosim wrapper, its bench and reset test; flow/: its OpenROAD run
- model/: the channel's Verilog-A model (channel.va); `make` compiles it with OpenVAF
- tools/: the flicker-noise ENC tool, the pulse-fit tool, the model bench, the plotter, the
  layout's picture, the crossings' table, the technique's sweep, and the one-unit MIM
  extraction of the stand-in
- tests/: the tools' tests (tests/cases/ holds their inputs), planted faults (tests/faults/)
- signoff/: the configurations (begonia.toml, the channel; csa_core.toml, the drawn core), the
  locked limits (copies, never edited) and the pending list
- doc/: datasheet, design review, design failures, plots
