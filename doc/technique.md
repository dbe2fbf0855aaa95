`make technique` (tools/technique.sh) wrote this file on 2026-12-23: bench noise at ss_hot and tt, schematic core with the input pair resized.

# The input pair sized for its statistical flicker noise: a sweep of its gate area

Each side of the input pair (XM1 and XM2 of csa_core, pfet_01v8, L 0.5 um, 12 fingers) takes
the gate area of the first column, W = area / 0.5 um; its current stays 20 uA a side (the tail
of csa_amp) and every other device stays as drawn. Each row is the noise bench run with the kit's
models at the corner, and tools/lfnoise.tcl on the run with nt = 1 trap per um² per decade and
kappa = 2. Both are assumptions, from G. I. Wirth et al., "Modeling of statistical
low-frequency noise of deep-submicrometer MOSFETs", IEEE Transactions on Electron Devices 52(7),
2005: section III-A for the Poisson trap count N = nt x W x L x decades, section IV for the bound
(mean plus three standard deviations holds at least 88.9% of channels by Chebyshev's inequality).
Flicker is the pair's 1/f term alone and ENC the whole channel's, in e- rms; "bound" takes the
flicker at its three-sigma bound.

## ss_hot: ss, 1.7 V, 85 C, the noise's worst corner

| area_um2 | traps a device | flicker mean e- | flicker bound e- | ENC mean | ENC bound |
|---|---|---|---|---|---|
| 5.3 | 9.0 | 111.0 | 156.9 | 332.2 | 350.3 |
| 7.5 | 12.8 | 90.5 | 122.8 | 305.8 | 316.8 |
| 10.6 | 18.6 | 75.1 | 97.9 | 286.4 | 293.2 |
| 15 | 26.2 | 63.5 | 80.0 | 273.0 | 277.3 |
| 21.2 | 37.1 | 55.0 | 67.2 | 264.2 | 267.0 |
| 30 | 52.5 | 48.5 | 57.7 | 258.6 | 260.5 |
| 42.4 | 74.2 | 43.0 | 49.9 | 256.0 | 257.3 |
| 60 | 105.0 | 38.5 | 43.8 | 256.2 | 257.1 |
| 84.9 | 148.6 | 34.9 | 38.9 | 259.4 | 260.0 |
| 120 | 210.0 | 31.8 | 35.0 | 266.2 | 266.6 |

## tt: 1.8 V, 27 C

| area_um2 | traps a device | flicker mean e- | flicker bound e- | ENC mean | ENC bound |
|---|---|---|---|---|---|
| 5.3 | 9.0 | 100.2 | 141.6 | 301.2 | 317.4 |
| 7.5 | 12.8 | 81.7 | 110.8 | 275.3 | 285.3 |
| 10.6 | 18.0 | 67.6 | 88.4 | 256.2 | 262.4 |
| 15 | 25.5 | 56.9 | 71.9 | 242.6 | 246.6 |
| 21.2 | 36.0 | 49.2 | 60.3 | 233.8 | 236.4 |
| 30 | 51.0 | 43.6 | 51.9 | 228.8 | 230.6 |
| 42.4 | 72.1 | 38.9 | 45.3 | 226.7 | 227.9 |
| 60 | 102.0 | 35.2 | 40.1 | 227.9 | 228.7 |
| 84.9 | 144.3 | 32.2 | 36.1 | 232.8 | 233.3 |
| 120 | 204.0 | 29.9 | 33.0 | 242.5 | 242.9 |

## Three areas

The architecture gives the pair's flicker term 60 e- at its three-sigma bound at 85 C, so
ss_hot decides; tt is shown beside it. Between sweep points an area is interpolated on a log
scale, linearly in log area against log e- (the flicker term falls about as the area's
inverse square root).

| area a device, um² | ss_hot | tt |
|---|---|---|
| chosen (the design) | 60 | 60 |
| smallest with the flicker bound within 60 e- | 27.4 | 21.4 |
| smallest that sizing by the mean alone allows (mean within 60 e-) | 17.2 | 13.5 |

At the chosen 60 um² each side holds 105 traps at ss_hot, and the flicker term is 38.5 e- at its
mean and 43.8 e- at its bound, against the 60 e- share; the channel's ENC is 256.2 e- at the mean
and 257.1 e- at the bound. The ENC at the bound stays within its 300 e- row down to
9.6 um² at ss_hot.
Of the swept areas the ENC at the bound is lowest at 60 um² at ss_hot (257.1 e-) and at 42.4 um²
at tt (227.9 e-): below, the pair's flicker and its falling gm add noise; above, its gate capacitance.

`plots/technique.png`: the flicker term at its mean and bound against the area at both corners,
with the share and the chosen area.
