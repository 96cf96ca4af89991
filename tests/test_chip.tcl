#!/usr/bin/env tclsh
# Whole-chip bench helper tests

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests lib check.tcl]
source [file join $root bench lib chip.tcl]
set work [file join $root build tests chip]
file mkdir $work

# Write a file and return its path
proc write {name text} {
    global work
    return [scratch_file $work $name $text]
}

puts "figures in a log"
set figures [chip::figures_in "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nlp_gain_db = -3.990451e+01\n  thd_db = -49.4\nbad = nan\nword = abc\nlp_gain_db = -40.2\n"]
check "two figures found" {[dict size $figures] == 2}
near "last value of a repeated name" [dict get $figures lp_gain_db] -40.2 1e-12
near "indented figure" [dict get $figures thd_db] -49.4 1e-12
check "analysis line passed over" {![dict exists $figures TEMP]}

puts "printed values"
near "negative current" [chip::printed [write good.txt "i(vlp) = -8.349000e-07\n"] i(vlp)] -8.349e-7 1e-15
near "other name beside it" [chip::printed [write two.txt "i(vbp) = 1.0e-06\ni(vlp) = 2.5e-07\n"] i(vlp)] 2.5e-7 1e-15
must_fail "missing file" {chip::printed [file join $work none.txt] i(vlp)}
must_fail "empty file" {chip::printed [write empty.txt ""] i(vlp)}
must_fail "other name only" {chip::printed [write other.txt "i(vbp) = 1.0e-06\n"] i(vlp)}
must_fail "garbled value" {chip::printed [write garbled.txt "i(vlp) = 1.0e-0x6\n"] i(vlp)}

puts "logic image"
set image [file join $work sesquad_cal_cosim.vvp]
exec iverilog -g2012 -s sesquad_cal_cosim -o $image [file join $root rtl sesquad_cal.sv] [file join $root rtl sesquad_cal_cosim.sv]
check "compiled image loads" {![catch {chip::check_image $image}]}
must_fail "garbled image" {chip::check_image [write garbled.vvp "#! /usr/bin/vvp\nnot an image\n"]}
must_fail "missing image" {chip::check_image [file join $work none.vvp]}

puts "bus at a time"
# bit 0 and bit 2 rise at 1 us; bit 1 falls at 1 us
set table [dict create time {0 0.9e-6 1.1e-6 2e-6} \
    v(code0) {0 0 1.8 1.8} v(code1) {1.8 1.8 0 0} v(code2) {0 0 1.8 1.8}]
check "before the edges" {[chip::bus $table code 3 0.5e-6 0.9] == 2}
check "after the edges" {[chip::bus $table code 3 1.5e-6 0.9] == 5}
must_fail "missing bit" {chip::bus $table code 4 1.5e-6 0.9}

puts "core at a code"
set text [chip::fixed_core 25 34]
foreach {bit level} {0 {{vdd}} 1 0 2 0 3 {{vdd}} 4 {{vdd}} 5 0} {
    check "code bit $bit" {[string first "Vcode$bit code$bit vss $level\n" $text] >= 0}
}
foreach {bit level} {0 0 1 {{vdd}} 2 0 3 0 4 0 5 {{vdd}}} {
    check "trim bit $bit" {[string first "Vtrim$bit trim$bit vss $level\n" $text] >= 0}
}

puts "controls moved to a code"
set text [chip::held_alters 25 34 1.8]
foreach {bit level} {0 1.8 1 0 2 0 3 1.8 4 1.8 5 0} {
    check "alter code bit $bit" {[string first "alter vcode$bit dc = $level\n" $text] >= 0}
}
foreach {bit level} {0 0 1 1.8 2 0 3 0 4 0 5 1.8} {
    check "alter trim bit $bit" {[string first "alter vtrim$bit dc = $level\n" $text] >= 0}
}
check "twelve alter lines" {[llength [split [string trim $text] \n]] == 12}

puts "failures = $failures"
exit [expr {$failures != 0}]
