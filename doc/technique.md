`make technique` (tools/technique.sh) wrote this file on 2026-12-24: bench noise at ss_hot and tt, schematic core with the input pair resized.

# The input pair sized for its statistical flicker noise: a sweep of its gate area

Each side of the input pair (XM1 and XM2 of csa_core, pfet_01v8, L 0.5 um, 16 fingers) takes
the gate area of the first column, W = area / 0.5 um; its current stays 80 uA a side (the tail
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
| 7.07 | 12.0 | 112.2 | 153.3 | 194.2 | 220.5 |
| 10 | 17.0 | 90.1 | 118.5 | 171.2 | 187.7 |
| 14.1 | 24.0 | 72.7 | 92.4 | 154.5 | 164.6 |
| 20 | 34.0 | 59.1 | 72.7 | 142.5 | 148.7 |
| 28.3 | 48.1 | 49.2 | 58.9 | 134.5 | 138.3 |
| 40 | 68.0 | 42.1 | 49.2 | 129.2 | 131.7 |
| 56.6 | 96.2 | 36.5 | 41.8 | 125.8 | 127.4 |
| 80 | 136.0 | 32.5 | 36.5 | 124.0 | 125.1 |
| 113 | 192.1 | 29.6 | 32.7 | 123.5 | 124.3 |
| 160 | 272.0 | 27.6 | 30.1 | 124.3 | 124.9 |

## tt: 1.8 V, 27 C

| area_um2 | traps a device | flicker mean e- | flicker bound e- | ENC mean | ENC bound |
|---|---|---|---|---|---|
| 7.07 | 11.7 | 104.7 | 143.4 | 182.3 | 207.0 |
| 10 | 16.5 | 84.2 | 111.0 | 160.9 | 176.4 |
| 14.1 | 23.3 | 67.8 | 86.4 | 144.9 | 154.5 |
| 20 | 33.0 | 55.0 | 67.8 | 133.3 | 139.1 |
| 28.3 | 46.7 | 45.5 | 54.6 | 125.3 | 128.9 |
| 40 | 66.0 | 38.7 | 45.4 | 120.1 | 122.4 |
| 56.6 | 93.4 | 33.6 | 38.5 | 116.7 | 118.2 |
| 80 | 132.0 | 29.9 | 33.6 | 115.1 | 116.1 |
| 113 | 186.4 | 27.3 | 30.3 | 114.7 | 115.5 |
| 160 | 264.0 | 25.7 | 28.0 | 115.9 | 116.4 |

## Three areas

The pair's flicker term has a share of 40 e- at its three-sigma bound at 85 C, so ss_hot
decides and any other corner is shown beside it. Between sweep points an area is interpolated on
a log scale, linearly in log area against log e- (the flicker term falls about as the area's
inverse square root).

| area a device, um² | ss_hot | tt |
|---|---|---|
| chosen (the design) | 80 | 80 |
| smallest with the flicker bound within 40 e- | 63.3 | 52.2 |
| smallest that sizing by the mean alone allows (mean within 40 e-) | 45.3 | 37.3 |

At the chosen 80 um² each side holds 136 traps at ss_hot, and the flicker term is 32.5 e- at its
mean and 36.5 e- at its bound, against the 40 e- share; the channel's ENC is 124.0 e- at the mean
and 125.1 e- at the bound.
The ENC at the bound stays within the low-noise target of 150 e- down to 19.4 um² at ss_hot.
Of the swept areas the ENC at the bound is lowest at 113 um² at ss_hot (124.3 e-).
Of the swept areas the ENC at the bound is lowest at 113 um² at tt (115.5 e-).
Below that area the pair's flicker and its falling gm add noise; above it, its gate capacitance.

`plots/technique.png`: the flicker term at its mean and bound against the area at each corner,
with the share and the chosen area.
