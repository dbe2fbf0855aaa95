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
 detector           +---------------- csa ----------------+     +------------ shaper --------------+
 1 pF, 100 pA in -->| csa_core: PMOS pair, Cf, Cinj, Mf,  |     | CR (Cd, Rd to vbl)               |
                    |           prst switch               |---->| -> RC (R1,C1) -> shaper_amp      |--> buffer --> out
 vcal_sw --Cinj --->| csa_amp : folded cascode + super    | csa | x K(code) -> RC (R2,C2)          | sh   (SF)      |
    ^               |           source follower (Cd)      | out |        ^ trim_ladder, trim[4:0]  | out            |
    |               +-------------------------------------+     +----------------------------------+                |
    | injsw (vcal_hi / vcal_lo by inj)           comparator (auto-zeroed, charge-summing) <--- in: out, thr: vcal_sw --+
    +--------------------------------------------------------------------------------------> cmp
 cal_search (SystemVerilog, bench clock): rst_n, clk, cmp -> trim[4:0], inj, az, prst, done
 bias (beta multiplier + start-up, filtered outputs, I0's replica for Mf) -> every block's bias
```

The drawn core (csa_core: input pair in common centroid, Cf and Cinj in a MIM array with
dummies, the reset devices) is in doc/plots/csa_core_layout.png.

## Results

From `.ci/run` on a clean clone with an empty HOME, on 2026-12-24, on the tree of commit
c23da35: `signoff run signoff/begonia.toml` and `signoff run signoff/csa_core.toml`. Sources:
**extracted**, the amplifier core (csa_core) extracted from its layout, capacitance only, with
the other leaf cells from their schematics; **schematic**, xschem netlists, the SPICE levels
above and estimated wire loads; **model**, the Verilog-A model with parameters drawn at the
same corner from block runs of those netlists. Corners: tt (1.8 V, 27 C), ss_cold (ss, 1.7 V,
-20 C, passives high), ff_hot (ff, 1.9 V, 85 C, passives low), ss_hot (ss, 1.7 V, 85 C,
passives high).

| row | limit | worst | where | range over the corners | status, source |
|---|---|---|---|---|---|
| function_typical: peak at 25 fC after the search, tt | 245 to 255 mV | 250.64 mV | tt | | met, extracted |
| function: the same at every corner | 245 to 255 mV | 251.94 mV | ss_cold | 249.37 to 251.94 | met, extracted |
| gain: charge gain after trim | 9.8 to 10.2 mV/fC | 10.122 | ss_cold | 10.046 to 10.122 | met, extracted |
| gain_spread: gain before trim, code 16, 30 mismatch samples a corner | 8.7 to 11.3 mV/fC | 9.739 | ff_hot sample 20 | 9.739 to 10.048 | met, extracted |
| gain_residual: error after the search, 30 mismatch samples at tt | at most 2% | 0.605 | tt sample 18 | 0.015 to 0.605 | met, model |
| model_agreement: model against transistors at 25 fC | at most 2% | 0.141 | ss_hot | 0.034 to 0.141 | met, model against extracted |
| inl: 0.5 to 50 fC, of 500 mV | at most 1% FS | 0.132 | ff_hot | 0.046 to 0.132 | met, extracted |
| enc: 1 pF, 100 pA, flicker at its three-sigma bound (estimate from .noise) | at most 300 e- | 128.6 | ss_hot | 119.2 to 128.6 | met, extracted |
| dynamic_range (stretch): 50 fC over the ENC | at least 66 dB | 67.70 | ss_hot | 67.70 to 68.36 | met, extracted |
| phase_margin: CSA loop, detector 0.5 to 2 pF | at least 60 deg | 88.41 | tt, 0.5 pF | 88.41 to 92.58 | met, extracted (both configurations) |
| power_up: supply ramp to search done | at most 200 us | 142.51 | every corner | | met, extracted |
| power: idle supply power, tt | at most 1.6 mW | 0.812 | tt | | met, extracted |
| shaper_stability: shaper loop, codes 0 and 31 | at least 60 deg | 67.65 | ff_hot | 67.65 to 77.75 | met, schematic (no core in this bench) |
| bias_startup: bias settling from the supply ramp | 0.001 to 20 us | 11.30 | ss_cold | 9.13 to 11.30 | met, schematic (no core in this bench) |
| logic_bench: the logic's bench around the model, 57 cases | 0 failures | 0 | | | met, model and RTL |
| logic_reset: outputs unknown after reset, Icarus | 0 | 0 | | | met |
| slack_setup: slow and fast corners, 5% derate | at least 0 ns | 297.66 | | | met |
| slack_hold: slow and fast corners, 5% derate | at least 0 ns | 0.166 | | | met |
| route_violations: after detailed routing | 0 | 0 | | | met |
| baseline_recovery (own): output 10 us after an uncancelled 50 fC pulse | at most 5 mV | 4.36 | ff_hot | 1.42 to 4.36 | met, extracted |
| reset_capacity (own): 25 fC peak shift with 50 pA more DC input (150 pA in all) | at most 2% | 0.085 | ff_hot | 0.036 to 0.085 | met, extracted |
| reset_current (own): I0, Mf's DC current at 0.1 V of Vds | 175 to 330 pA | 181.5 | ss_hot | 181.5 to 292.0 | met, extracted |
| trim_step_min (own): smallest step of the model's 32-code sweep | at least 0.5% | 0.841 | ff_hot | 0.841 to 0.853 | met, model |
| trim_step_max (own): largest step of the sweep | at most 1.5% | 1.132 | tt | 1.110 to 1.132 | met, model |
| detector_peak (own, tt): the detector's own 25 fC after the search | 245 to 255 mV | 237.98 | tt | | missed with the core extracted: a tool item (below); 252.65 with the core's schematic (stand-in) |
| csa_core (signoff/csa_core.toml): DRC (KLayout and Magic), LVS, extraction, phase margin | zero errors, a match | | | | met: SIGNOFF PASS, 3485.9 um², 364 fF of wiring |

The verdicts: `SIGNOFF OPEN` for begonia, every row that is not met stands on signoff/pending
with its reason; `SIGNOFF PASS` for csa_core. The ENC is within 150 e- at every corner, so the
stretch row (66 dB of dynamic range) is met. The reset carries 81.5 pA (ss_hot) to 192.0 pA
(ff_hot) of mean signal current on top of 100 pA of leakage. Every planted fault is caught: in
circuits, the bias start-up kick on the wrong node (bias_startup) and two trim-ladder taps
swapped (trim_step_min, from the model's sweep); in the layout, the out route drawn to a Cinj
unit (LVS); in the logic, az's flip-flop without its reset (logic_reset). One item on the
pending list starts with "tool:": the extraction that signoff uses counts the metal4-metal3
overlap inside each MIM unit (2.47 fF a 50 fF unit) beside the kit's own MIM model, so Cf and
Cinj read 5% high with the core extracted; the search trims the ratio and every test-charge
figure holds, but the detector's own charge reads about 5% low. Its stand-in, `make
detector-standin`, runs in CI and fails it when missed. The datasheet (doc/datasheet.md) gives
the ports, the search, every figure by corner with its source, the reset's capacity, the
model's parameters, the ENC's parts, the technique's sweep, the drawn core and the open points;
doc/design_review.rst the reviews; doc/failures.md each design failure met.

`.ci/run` took 1594 s (26.6 minutes) on 8 cores: begonia's spec check 1297 s and its faults
165 s; the install, build, `make test`, csa_core's run and the stand-in the other 132 s.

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
