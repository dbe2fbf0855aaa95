# the extraction puts a capacitance between the unit's own plates beside the device, whose
# model already holds the whole plate-to-plate value
file mkdir build/mim_extraction
cd build/mim_extraction
drc off
load mim_unit
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 unit w 4.85 l 4.85
extract do local
extract all
ext2spice cthresh 0
ext2spice -f ngspice
ext2spice
set f [open mim_unit.spice]; set text [read $f]; close $f
if {![regexp -line {^X\S*\s+(\S+)\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_1\s} $text -> top bot]} {
    puts "mim_extraction: no cap_mim_m3_1 device in the extraction"; quit -noprompt
}
set extra ""
foreach line [split $text \n] {
    if {[regexp {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)f$} $line -> a b c] && [lsort [list $a $b]] eq [lsort [list $top $bot]]} {
        set extra $c
    }
}
if {$extra eq ""} { puts "mim_unit_extra_ff = 0" } else { puts "mim_unit_extra_ff = $extra" }
quit -noprompt
