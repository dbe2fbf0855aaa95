# the case's 1/f spectra run 1 kHz to 1 MHz, so each integral is exact: each input device's
# flicker 1e-10 V^2, a shaper resistor 4e-10 V^2, the leakage's shot noise 1e-10 V^2, gain 1 uV
# per electron, pair W = L = 10 um
package require tcltest 2.2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases lfnoise]
set tool [file join $root tools lfnoise.tcl]
source $tool

proc near {a b {rel 1e-4}} { expr {abs($a - $b) <= $rel * abs($b)} }
proc result {args} { return [lfnoise::run [list --from $::cases {*}$args]] }
# a run folder made of the case's files, with one file swapped or removed
proc folder {name {swap {}}} {
    set dir [makeDirectory $name]
    foreach f {noise_spectrum.dat noise_devices.dat gain.dat cells.spice} {
        file copy -force [file join $::cases $f] [file join $dir $f]
    }
    foreach {dst src} $swap {
        if {$src eq ""} { file delete [file join $dir $dst] } else {
            file copy -force [file join $::cases $src] [file join $dir $dst]
        }
    }
    return $dir
}
proc script {dir args} {
    set rc [catch {exec [info nameofexecutable] $::tool --from $dir {*}$args 2>@1} out]
    return [list $rc $out]
}

# Hand-worked: N = nt W L decades = 1 x 100 x 2 = 200 traps each; sigma_i = 1e-10 sqrt(2/200)
# = 1e-11; bound = 2e-10 + 3 sqrt(2) 1e-11 = 2.42426e-10 V^2, so the flicker ENC is
# sqrt(2.42426e-10)/1e-6 = 15.570 e- (14.142 at the mean), and the whole ENC is
# sqrt(2.42426e-10 + 1e-10 + 4e-10)/1e-6 = 27.2475 e-.
test known-1 {trap counts of the hand-worked case} -body {
    set r [result --decades 2]
    list [dict get $r traps_in] [dict get $r traps_vref] [dict get $r devices_in] [dict get $r area_vref_um2]
} -result {200.0 200.0 1 100.0}
test known-2 {flicker term at its bound and at the mean} -body {
    set r [result --decades 2]
    list [near [dict get $r enc_flicker_e] 15.5700] [near [dict get $r enc_flicker_mean_e] 14.1421]
} -result {1 1}
test known-3 {ENC and its parts} -body {
    set r [result --decades 2]
    list [near [dict get $r enc_e] 27.2475] [near [dict get $r enc_parallel_e] 10.0] \
         [near [dict get $r enc_shaper_e] 20.0] [expr {[dict get $r enc_series_e] < 1e-3}] \
         [near [dict get $r dr_db] [expr {20*log10(50e-15/(1.602176634e-19*27.2475))}]]
} -result {1 1 1 1 1}
test known-4 {the band: grid points where the running integral passes 1 % and 99 %} -body {
    # equal thirds per decade: 1 % is passed at 10 kHz, 99 % at 1 MHz, so 2 decades
    set r [result]
    dict get $r flicker_decades
} -result 2.0
test known-5 {kappa and nt enter as sqrt(kappa/nt)} -body {
    set a [result --decades 2 --kappa 4 --nt 2]
    set b [result --decades 2]
    near [dict get $a enc_flicker_e] [dict get $b enc_flicker_e]
} -result 1

test halved-1 {a device of half the area has half the traps and sqrt 2 more sigma} -body {
    lassign [lfnoise::bound {1e-10} {200.0} 2.0] - - s1
    lassign [lfnoise::bound {1e-10} {100.0} 2.0] - - s2
    near [expr {$s2 / $s1}] [expr {sqrt(2.0)}]
} -result 1
test halved-2 {the halved device is caught: fewer traps, a higher bound} -body {
    set r [result --decades 2 --netlist [file join $cases cells_halved.spice]]
    # N1 = 100: bound = 2e-10 + 3 sqrt(2e-22 + 1e-22) = 2.51962e-10 V^2 -> 15.873 e-
    list [dict get $r traps_in] [near [dict get $r enc_flicker_e] 15.8733] \
         [expr {[dict get $r enc_flicker_e] > 15.5700 * 1.01}]
} -result {100.0 1 1}

# The extracted layout's form: each side in two single-finger devices of half the width (100
# traps and half the power each), under other names, and a dummy gated by vdd. The variance is
# the same, 4 (0.5e-10)^2 (2/100) = 2e-22 V^4, so the bound is the hand-worked one.
test fingers-1 {fingers found by their gates, each with its own trap count; the dummy left out} -body {
    set dir [folder fingers {noise_devices.dat noise_devices_fingers.dat cells.spice cells_fingers.spice}]
    set r [lfnoise::run [list --from $dir --decades 2]]
    list [dict get $r devices_in] [dict get $r devices_vref] [dict get $r traps_in] \
         [near [dict get $r enc_flicker_e] 15.5700] [near [dict get $r enc_e] 27.2475]
} -result {2 2 200.0 1 1}

test bad-1 {a missing file fails with its name} -body {
    script [folder nogain {gain.dat {}}]
} -match glob -result {1 {lfnoise: missing file *gain.dat*}}
test bad-2 {an empty file fails} -body {
    set dir [folder emptygain]
    close [open [file join $dir gain.dat] w]
    script $dir
} -match glob -result {1 {lfnoise: empty file *gain.dat*}}
test bad-3 {a garbled number fails} -body {
    script [folder garbled {noise_devices.dat noise_devices_garbled.dat}]
} -match glob -result {1 {lfnoise: *not a number*}}
test bad-4 {a missing input device fails} -body {
    script [folder noxm2 {noise_devices.dat noise_devices_no_xm2.dat}]
} -match glob -result {1 {lfnoise: *no noise of input device xcsa.xs.xcore.xm2*}}
test bad-4b {a netlist with no device gated by vref fails} -body {
    script [folder novref {cells.spice cells_no_vref.spice}]
} -match glob -result {1 {lfnoise: *no input device with its gate on vref*}}
test bad-5 {a non-positive area fails} -body {
    script [folder zero {cells.spice cells_zero.spice}]
} -match glob -result {1 {lfnoise: *non-positive w*}}
test bad-6 {a non-positive trap count fails} -body {
    lfnoise::bound {1e-10} {0.0} 2.0
} -returnCodes error -match glob -result {lfnoise: non-positive trap count*}
test bad-7 {a garbled option fails} -body {
    script [folder opt] --nt abc
} -match glob -result {1 {lfnoise: --nt: 'abc' is not a number*}}
test good-1 {the script prints name = number lines and exits 0} -body {
    lassign [script [folder good]] rc out
    list $rc [regexp -line {^enc_e = [0-9.]+$} $out] [regexp -line {^dr_db = [0-9.]+$} $out]
} -result {0 1 1}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
