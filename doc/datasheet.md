# begonia-charge datasheet

A self-calibrating charge-sensitive readout channel on SKY130 (sky130A), one per column of a
pixelated X-ray sensor: 0.5 to 50 fC from a 1 pF detector with up to 100 pA of leakage, into a
CR-RC² pulse of 10 mV/fC with a 1 us peaking time. A 5-bit binary search at power-up trims each
column's gain.

**Where the figures come from.** Unless a line names another run, a figure on this page comes
from the CI run of 2026-12-23 on a clean clone of this tree's sources (`.ci/run`: `signoff run
signoff/begonia.toml` and `signoff run signoff/csa_core.toml`; tables in
build/signoff/begonia/spec/ and build/signoff/csa_core/spec/). The amplifier core, csa_core, is
**extracted** from its layout (layout/csa_core.tcl, capacitance only) in every bench that holds
it; the other leaf cells are **schematics** (xschem netlists with junction areas from the kit's
symbols, the hand-written levels above, estimated wire loads). Everything is simulated in
ngspice 45 with the kit's models; the search logic runs as RTL through Verilator in ngspice's
d_cosim. Nothing here comes from a model: the Verilog-A model is not built yet.

## Conditions

| condition | value |
|---|---|
| supply | 1.7 to 1.9 V, one supply; ramped from 0 in 10 us in every bench |
| temperature | -20 to 85 C |
| corners simulated | tt (1.8 V, 27 C); ss_cold (ss, 1.7 V, -20 C, resistors and capacitors high); ff_hot (ff, 1.9 V, 85 C, low); ss_hot (ss, 1.7 V, 85 C, high), the noise's worst |
| detector | 1 pF (0.5 to 2 pF for stability), leakage up to 100 pA out of `in` (electron collection) |
| vref | 0.35 V, the CSA's input level; through 1 kohm. The noise figures take it bypassed by 100 nF, as a reference pin is (unbypassed, its 1 kohm adds about a quarter of the input pair's white noise) |
| vbl | 0.70 V, the shaper's baseline; through 1 kohm. The ladder's signal current flows into it: its source impedance moves the untrimmed gain by about 3% per kohm (the search trims it out) |
| vcal_hi, vcal_lo | 0.6 V and 0.6 V less the step (0.4 V during the search), each through 1 kohm; both low in the supply, where the NMOS switches are strong at every corner |
| clock | 1 MHz bench clock for the search; rst_n released after the supply is up |
| output load | comparator input (about 0.42 pF) and 1 pF of pad |

## Results

| figure | limit | tt | ss_cold | ff_hot | ss_hot | bench |
|---|---|---|---|---|---|---|
| peak at 25 fC after the search | 245 to 255 mV | 251.5 | 250.1 | 248.3 | 250.1 | channel |
| gain after the search (slope of 5, 25, 45 fC) | 9.8 to 10.2 mV/fC | 10.096 | 10.021 | 10.030 | 10.039 | channel |
| code found | - | 18 | 17 | 18 | 17 | channel |
| supply ramp to done | at most 200 us | 142.5 | 142.5 | 142.5 | 142.5 | channel |
| gain before trim, code 16, 30 mismatch samples | 8.7 to 11.3 mV/fC | 9.82 to 9.90 | 9.84 to 9.92 | 9.69 to 9.81 | 9.83 to 9.89 | gain_open |
| INL 0.5 to 50 fC, code 16 | at most 1% FS | 0.052 | 0.055 | 0.165 | 0.081 | linearity |
| ENC, flicker at its three-sigma bound | at most 300 e- | 237.2 | 234.8 | 241.5 | 266.3 | noise |
| dynamic range (stretch) | at least 66 dB | 62.38 | 62.47 | 62.23 | 61.38 | noise |
| CSA loop phase margin, Cdet 0.5 / 1 / 2 pF | at least 60 deg | 70.5 / 77.3 / 82.7 | 71.9 / 78.1 / 83.0 | 71.8 / 78.7 / 84.3 | 71.8 / 78.1 / 83.2 | csa_loop |
| shaper loop phase margin, code 0 / 31 (schematic) | at least 60 deg | 70.7 / 74.2 | 74.0 / 76.8 | 68.4 / 72.7 | 71.8 / 75.0 | shaper_loop |
| bias settling from the supply ramp (schematic) | at most 20 us | 13.1 | 14.6 | 11.3 | 16.2 | bias_startup |
| supply power, idle | at most 1.6 mW (tt) | 0.453 (252 uA) | - | - | - | power |
| output 10 us after an uncancelled 50 fC pulse (own row) | at most 5 mV | 2.8 | 1.2 | 4.0 | 1.3 | baseline |
| the detector's own 25 fC after the search (own row at tt) | 245 to 255 mV (tt) | 238.9 | 207.9 | 272.8 | 208.5 | channel |
| the same with the core's schematic (tt: the CI stand-in; others: `signoff sim signoff/begonia.toml channel --schematic`, 2026-12-23) | | 250.8 | 218.7 | 292.2 | 219.3 | channel |

The rows shaper_stability and bias_startup have benches that hold no part of the core, so they
are schematic figures. The CSA loop's phase margin is the same figure in the core's own
configuration (signoff/csa_core.toml), where it is the one locked row.

**The detector's own gain.** Every gain row is referred to the injected charge, Cinj x step,
and the search trims the ratio Cinj/Cf, so a test charge reads right at every corner. A
detector's charge sees 1/Cf alone: Cf is 100.0 fF at tt (two units of 50.0 fF, sized by the
bench mim_unit), and the MIM corners move it by +15.8% (ss_cold, ss_hot) and -14.4% (ff_hot), so
the detector's gain is 8.75, 11.69 and 8.77 mV/fC there (last line of the table, the core's
schematic; the CI run prints them beside the row). With the core extracted the figures are 4.5%
lower still: the extraction that signoff uses counts the metal4-metal3 overlap inside each MIM
unit (2.47 fF a unit, `make detector-standin`) beside the kit's model, which already holds the
whole plate-to-plate capacitance. That row stands on signoff/pending as a tool item; its
stand-in, the tt figure with the core's schematic, runs in CI.

The CSA's loop is opened at its high-impedance node with the shaper itself (code 16), the
buffer and the output's load after it (bench csa_loop); the shaper's loop with its ladder,
switch tree, R2-C2 and the buffer (bench shaper_loop).

The search logic: its reset test in Icarus leaves no output unknown; through the kit's OpenROAD
flow (sky130hd, 212 cells with fill and taps, core 4,661 um²) it has 297.7 ns of setup slack and
0.166 ns of hold slack at the slow and fast corners with a 5% derate, and no violation after
detailed routing (bench flow).

![The channel at tt from power-up: the search, then 5, 25 and 45 fC and the detector's 25 fC](plots/channel_tt.png)

`plots/channel_tt.png`: the whole channel at tt from the supply ramp (bench channel, core
extracted, made by `make plots` on 2026-12-23): the five trials of the search (each a 40 fC pulse
and its cancel), the code, then test pulses of 5, 25 and 45 fC and the detector's own 25 fC.

![Peak over charge at code 16](plots/gain_charge.png)

`plots/gain_charge.png`: peak over charge at code 16 before trim, 0.5 to 50 fC, at the four
corners (bench linearity, core extracted, `make plots` on 2026-12-23). Small charges lose up to
8% of their gain (see "Open points"); in the INL row's terms that is at most 0.165% of full
scale.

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
  CI run).
- **comparator**: Cc (2 x 206 fF) from `in` and Cc' (the same plus 2.6 fF, Cc'/Cc = 1.0064)
  from `thr` on one summing node; an auto-zeroed common-source first stage, a copy of it as
  the second stage, two inverters to a rail-to-rail output. Its trip, measured with a shaped
  pulse (benches/comparator_trip.sp, a design check outside CI, schematic, in steps of
  1.5 mV), lies between 403.5 and 405 mV at tt and ss_cold and between 400.5 and 402 mV at
  ff_hot, against 400 mV x Cc'/Cc = 402.6 mV (a run of the first cut, before the redraw of the
  schematics, which left every netlist the same).
- **injsw**: NMOS 2:1 mux; the fast edge onto vcal_lo injects, the return to vcal_hi is stiff in
  idle and slowed by a gate ramp (about 1 us) so the cancel pulse stays small (F5).
- **bias**: beta multiplier on res_high_po (5.1 uA unit at tt, 3.9 at ss_cold, 6.9 at ff_hot,
  4.9 at ss_hot: bias_startup, CI run, schematic)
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

signoff/csa_core.toml, CI run of 2026-12-23: zero DRC errors in the kit's KLayout deck and in
Magic's full rules, an LVS match (9 devices after parallel fingers merge and shorted dummies
drop, 11 ports), 2416.5 um² (about 80 x 30 um), 266 fF of extracted wiring capacitance (the
`in` node 34 fF, of which 9.9 fF is the MIM overlap that the extraction adds, above), and the
CSA loop's phase margin of 70.5 deg or more at the four corners and 0.5 to 2 pF (its table
above). Its planted fault, the `out` route drawn to a Cinj unit's bottom plate in place of a Cf
unit's (tests/faults/cf_unit_to_cinj.patch), leaves DRC clean and fails LVS.

## Open points

- The Verilog-A model, its agreement with the transistors and the trimmed residual under
  mismatch are not built; so the logic's bench around the model is not either (its own bench
  around a behavioural SystemVerilog channel passes: 25 passed, 0 failed).
- The detector's own 25 fC reads 238.9 mV at tt with the core extracted, against 245 to 255 mV,
  because of the extraction's extra MIM capacitance (above): a tool item on signoff/pending;
  250.8 mV with the core's schematic, the stand-in that CI runs.
- Budgets of the plan that the design misses, though every row it gates is met: the CSA's
  open-loop gain is 51 to 62 dB against 66 dB (51 at ss_hot; hiz idles near vref, leaving little
  headroom for the folding stack); the folding sinks' noise is about equal to the pair's,
  against 30%; the shaper's share of the ENC is 145 to 174 e- with the core extracted against
  120 e- (137 e- at tt with the core's schematic, since Cf grew from 90 to 100 fF); the buffer's
  sink has a Vdsat of 0.12 to 0.16 V against 0.12 V; the design's INL is above the 0.1% that the
  after-trim budget carries (F9): 0.165% at ff_hot, where the reset device's larger I0 takes
  more of a small charge than of a large one (below).
- Small charges see a few per cent less gain than large ones (9.15 to 9.43 mV/fC at 0.5 fC
  against 9.81 to 9.96 at 50 fC at code 16, core extracted): the reset device acts linearly on a
  small step and saturates on a large one, and the CSA's charge loss is largest at idle
  (design review R5).
- The dynamic range is 61.4 to 62.5 dB against the 66 dB stretch row (it needs an ENC of
  156 e-).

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

The whole CI run took 8 min 15 s of wall time on 8 cores (about 52 CPU-minutes; begonia's spec
check 420 s). The runs of each bench, from its run folders (wall time of one ngspice process,
with the others running beside it): channel 81 s, linearity 61 s, gain_open 18 s (120 runs),
baseline 11 s, power 11 s, noise 9 s, bias_startup 7 s, csa_loop 2 s (12 runs in each
configuration), shaper_loop 1 s; the logic's flow about a minute. Inside the plan's budget
(design review F8).
