#!/usr/bin/env tclsh
# Logic co-simulation smoke test

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $root bench lib chip.tcl]

set vdd 1.8
set release 1.0e-6

proc fail {message} {
    puts "cosim_smoke: FAIL: $message"
    exit 1
}

if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work [file normalize $env(SIGNOFF_DIR)]
} else {
    set work [file join $root build logic_cosim]
}
file mkdir $work

# Take a prebuilt image with -image, so that a test can feed a wrong one
set image ""
if {[llength $argv] == 2 && [lindex $argv 0] eq "-image"} {
    set image [lindex $argv 1]
} elseif {[llength $argv] != 0} {
    fail "usage: cosim_smoke.tcl ?-image FILE?"
}

# Compile the co-simulation wrapper and fill the logic subcircuit
# Without -image this takes the benches' own path, chip::compile_logic, which
# names the image without its folder; a given image is named as given.
if {$image eq ""} {
    puts "compiling the logic in $work"
    chip::compile_logic cosim_smoke $work
} elseif {[catch {chip::write_logic $work $image} message]} {
    fail $message
}
file copy -force [file join $here cosim_smoke.sp] [file join $work cosim_smoke.sp]

# Run ngspice as the benches do
# figures::run_ngspice runs the deck in its folder and stops it at the first
# line that says the logic did not load.
set table [file join $work cosim_smoke.txt]
file delete -force $table
puts "running ngspice in $work"
if {[catch {figures::run_ngspice [file join $work cosim_smoke.sp] [file join $work cosim_smoke.log]} message]} {
    fail $message
}

# Read the bridged outputs
if {[catch {measure::read_table $table} columns]} {
    fail $columns
}
set times [dict get $columns time]
set threshold [expr {$vdd / 2}]

# Follow the code through the search
# A value counts once it has held for 100 ns, which skips the 1 ns edges.
set walk {}
set candidate -1
set since 0.0
set index 0
foreach time $times {
    set code 0
    for {set bit 0} {$bit < 6} {incr bit} {
        if {[lindex [dict get $columns code$bit] $index] > $threshold} {
            incr code [expr {1 << $bit}]
        }
    }
    if {$code != $candidate} {
        set candidate $code
        set since $time
    }
    if {$time >= $release && $time - $since >= 100e-9 && $code != [lindex $walk end]} {
        lappend walk $code
    }
    incr index
}
puts "code walk: $walk"
if {$walk ne {32 48 56 60 62 63}} {
    fail "code walked [lrange $walk 0 11][expr {[llength $walk] > 12 ? " ..." : ""}], expected 32 48 56 60 62 63"
}

# Check cal_done, steer, inj_en and the strobes
set cal_done [dict get $columns cal_done]
if {[catch {measure::cross $times $cal_done $threshold rising $release} done]} {
    fail "cal_done never rose"
}
set elapsed [expr {($done - $release) * 1e6}]
puts [format "cal_done rose %.3f us after reset release" $elapsed]
if {$elapsed < 36.25 || $elapsed > 37.75} {
    fail "calibration took $elapsed us"
}
foreach {name before after} {steer 1 0 cal 1 0 inj_en 1 0 cal_done 0 1} {
    set wave [dict get $columns $name]
    set early [expr {[measure::value_at $times $wave [expr {$done - 0.5e-6}]] > $threshold}]
    set late [expr {[lindex $wave end] > $threshold}]
    if {$early != $before || $late != $after} {
        fail "$name was $early before cal_done and $late after"
    }
}
set strobe [dict get $columns strobe]
set strobes 0
set start $release
while {![catch {measure::cross $times $strobe $threshold rising $start} edge]} {
    incr strobes
    set start [expr {$edge + 10e-9}]
}
puts "$strobes strobes"
if {$strobes != 33} {
    fail "$strobes strobes, expected 33"
}

# Check the trim
# A low latch output reads a negative offset, so the trim sources and keeps
# every magnitude bit.
set trim 0
for {set bit 0} {$bit < 6} {incr bit} {
    if {[lindex [dict get $columns trim$bit] end] > $threshold} {
        incr trim [expr {1 << $bit}]
    }
}
puts "trim: $trim"
if {$trim != 31} {
    fail "trim ended at $trim, expected 31"
}

puts "cosim_smoke: passed"
