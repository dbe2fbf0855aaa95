#!/usr/bin/env tclsh

proc fail {msg} { puts stderr "pulses: $msg"; exit 1 }

proc read_points {path} {
    if {![file readable $path]} { fail "no file $path" }
    set f [open $path]; set text [read $f]; close $f
    set points {}
    set n 0
    foreach line [split $text \n] {
        incr n
        set line [string trim [regsub {#.*} $line {}]]
        if {$line eq ""} continue
        if {[llength $line] != 2} { fail "$path:$n: want two numbers, got '$line'" }
        lassign $line q p
        if {![string is double -strict $q] || ![string is double -strict $p]} { fail "$path:$n: not numbers: '$line'" }
        if {[catch {list [expr {double($q) + 0}] [expr {double($p) + 0}]} pt] || !([lindex $pt 0] > -1e300 && [lindex $pt 0] < 1e300 && [lindex $pt 1] > -1e300 && [lindex $pt 1] < 1e300)} {
            fail "$path:$n: not finite numbers: '$line'"
        }
        lappend points $pt
    }
    if {[llength $points] == 0} { fail "$path holds no points" }
    return $points
}

# Least squares: returns {slope offset}.
proc fit {points} {
    set n [llength $points]
    if {$n < 2} { fail "a line needs two points or more, got $n" }
    set sq 0.0; set sp 0.0
    foreach pt $points { lassign $pt q p; set sq [expr {$sq + $q}]; set sp [expr {$sp + $p}] }
    set mq [expr {$sq / $n}]; set mp [expr {$sp / $n}]
    set sxx 0.0; set sxy 0.0
    foreach pt $points {
        lassign $pt q p
        set sxx [expr {$sxx + ($q - $mq) ** 2}]
        set sxy [expr {$sxy + ($q - $mq) * ($p - $mp)}]
    }
    if {$sxx == 0} { fail "all charges are equal: no slope" }
    set slope [expr {$sxy / $sxx}]
    return [list $slope [expr {$mp - $slope * $mq}]]
}

# Largest |peak - line| as % of full scale.
proc inl {points fs} {
    if {[llength $points] < 3} { fail "nonlinearity needs three points or more" }
    if {!($fs > 0)} { fail "full scale must be positive" }
    lassign [fit $points] slope offset
    set worst 0.0
    foreach pt $points {
        lassign $pt q p
        set r [expr {abs($p - ($slope * $q + $offset))}]
        if {$r > $worst} { set worst $r }
    }
    return [expr {100.0 * $worst / $fs}]
}

proc main {argv} {
    set what both; set fs 500.0; set prefix ""
    while {[string match --* [lindex $argv 0]]} {
        set argv [lassign $argv opt val]
        switch -- $opt {
            --print { if {$val ni {gain inl both}} { fail "--print takes gain, inl or both" }; set what $val }
            --fs { if {![string is double -strict $val]} { fail "--fs takes a number" }; set fs $val }
            --prefix { set prefix $val }
            default { fail "unknown option $opt" }
        }
    }
    if {[llength $argv] != 1} { fail "usage: pulses.tcl \[--print gain|inl|both\] \[--fs MV\] \[--prefix NAME_\] FILE" }
    set points [read_points [lindex $argv 0]]
    if {$what in {gain both}} { puts [format "%sgain_mv_fc = %.6g" $prefix [lindex [fit $points] 0]] }
    if {$what in {inl both}} { puts [format "%sinl_pct = %.6g" $prefix [inl $points $fs]] }
}

if {[info script] eq $::argv0} { main $::argv }
