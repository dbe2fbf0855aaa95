package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set tool [file join $here .. tools pulses.tcl]
set cases [file join $here cases pulses]

proc run {args} {
    set code [catch {exec tclsh $::tool {*}$args 2>@1} out]
    return [list $code $out]
}
proc figure {out name} {
    if {![regexp "(?m)^$name = (\\S+)$" $out -> v]} { return "absent" }
    return $v
}

test exact-line {a straight line of 10 mV/fC: gain 10, no nonlinearity} -body {
    lassign [run $cases/exact.txt] code out
    list $code [figure $out gain_mv_fc] [figure $out inl_pct]
} -result {0 10 0}

test square-hand-worked {y = q^2 at 0, 1, 2: line 2q - 1/3, worst residual 2/3, of 100 is 0.6667%} -body {
    lassign [run --fs 100 $cases/square.txt] code out
    list $code [figure $out gain_mv_fc] [format %.4f [figure $out inl_pct]]
} -result {0 2 0.6667}

test square-full-scale {the same points against 200 mV of full scale: half the per cent} -body {
    lassign [run --fs 200 --print inl $cases/square.txt] code out
    list $code [format %.4f [figure $out inl_pct]] [figure $out gain_mv_fc]
} -result {0 0.3333 absent}

test order-does-not-matter {the points in reverse order give the same worst} -body {
    lassign [run --fs 100 $cases/square_reversed.txt] code out
    list $code [figure $out gain_mv_fc] [format %.4f [figure $out inl_pct]]
} -result {0 2 0.6667}

test negative-curvature {the worst residual of the other sign is found too; the slope's sign is kept} -body {
    lassign [run --fs 100 $cases/square_negative.txt] code out
    list $code [figure $out gain_mv_fc] [format %.4f [figure $out inl_pct]]
} -result {0 -2 0.6667}

test prefix {a prefix names the figures apart} -body {
    lassign [run --print gain --prefix pre_ $cases/exact.txt] code out
    list $code [figure $out pre_gain_mv_fc]
} -result {0 10}

test two-points-gain-only {two points give a slope but no nonlinearity} -body {
    lassign [run --print gain $cases/two_points.txt] code out
    lassign [run --print inl $cases/two_points.txt] code2 out2
    list $code [figure $out gain_mv_fc] $code2 [string match *three* $out2]
} -result {0 10 1 1}

foreach {name file words} {
    missing   no_such_file.txt  {no file}
    empty     empty.txt         {no points}
    garbled   garbled.txt       {not numbers}
    columns   three_columns.txt {two numbers}
    same      same_charge.txt   {all charges are equal}
    nan       nan.txt           {not finite}
} {
    test fails-$name "input that must fail: $name" -body {
        lassign [run $cases/$file] code out
        list $code [string match "*$words*" $out]
    } -result {1 1}
}

test bad-option {an unknown option fails} -body {
    lindex [run --bogus 1 $cases/exact.txt] 0
} -result 1

cleanupTests
if {$::tcltest::numTests(Failed) > 0} { exit 1 }
