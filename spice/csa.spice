* csa: the charge-sensitive amplifier, csa_core (input pair, Cf, Cinj, reset) joined to
* csa_amp (folded cascode, mirror load, follower).
*
*   in --+--[Cf || MF || MRST]--+-- hiz --MFO follower-- out   (to the shaper's CR)
*        |                      |
*        +-- M1 (PMOS pair) ----+ folded cascode, gain >= 66 dB
*   vcal_sw --Cinj-- in
*
* hiz is the high-impedance node (csa_core's out, csa_amp's hiz). csa_split brings its two
* sides out as separate ports, hiz_a (the amplifier's output) and hiz_f (the feedback side:
* Cf, MF, MRST), so the loop bench can open the loop there; csa joins them, nothing between.
.subckt csa_split in out vref vcal_sw vgf prst vbn vbp vbcn vbcp vdd vss hiz_a hiz_f
XCORE in hiz_f vref vcal_sw vgf prst tail fold_p fold_n vdd vss csa_core
XAMP tail fold_p fold_n hiz_a out vbn vbp vbcn vbcp vdd vss csa_amp
* estimated wire load: the detector's bump to the core's in port (the core's own wiring of in,
* from the pair's gates to Cf, Cinj and the reset devices, is drawn and extracted)
CWIN in vss 10f
* estimated wire load: the high-impedance node, amplifier to Cf and the follower's gate
CWHIZ hiz_a vss 10f
* estimated wire load: the follower's output to the shaper
CWOUT out vss 30f
* estimated wire load: the tail and folding nodes between the two leaves
CWTAIL tail vss 10f
* estimated wire load
CWFP fold_p vss 10f
* estimated wire load
CWFN fold_n vss 10f
.ends csa_split

.subckt csa in out vref vcal_sw vgf prst vbn vbp vbcn vbcp vdd vss
XS in out vref vcal_sw vgf prst vbn vbp vbcn vbcp vdd vss hiz hiz csa_split
.ends csa
