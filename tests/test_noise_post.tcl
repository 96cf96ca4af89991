#!/usr/bin/env tclsh
# Noise post-script tests

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests lib check.tcl]
source [file join $root bench lib figures.tcl]
set script [file join $root bench noise_post.tcl]
set cases [file join $root tests cases]
set work [file join $root build tests noise_post]
file mkdir $work

# Thermal noise power of a resistor from 1 kHz to 1 MHz at 27 C
proc resistor_power {ohms} {
    return [expr {4 * 1.380649e-23 * 300.15 / $ohms * (1e6 - 1e3)}]
}

# Run the block deck with its two resistor values and split its summary
proc split_deck {ra rb} {
    global cases work
    set folder [file join $work deck_${ra}_$rb]
    file delete -force $folder
    file mkdir $folder
    set hierarchy [file join $cases noise_blocks.spice]
    set channel [open [file join $cases noise_blocks.sp] r]
    set text [string map [list {{ra}} $ra {{rb}} $rb {$hierarchy} $hierarchy] [read $channel]]
    close $channel
    figures::run_deck $folder noise_blocks $text
    set summary [file join $folder noise_summary.txt]
    set shares [figures::noise_shares $summary [list $hierarchy] ip {xcore xip}]

    # Read the output total straight from the file
    set channel [open $summary r]
    set found [regexp -line {^onoise_total = (\S+)$} [read $channel] -> total]
    close $channel
    if {!$found} {
        error "$summary has no onoise_total"
    }
    return [list $shares $total]
}

# Run the post script on a table and a summary
proc post {args} {
    global script
    set status [catch {exec tclsh $script {*}$args 2>@1} output]
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return [list $status $figures $output]
}

# Take one printed figure as it was written
proc figure {figures name} {
    if {[dict exists $figures $name]} {
        return [dict get $figures $name]
    }
    return none
}

puts "resistors of 2k and 5k ohm, in both orders, and a MOSFET"
foreach {ra rb} {2000 5000 5000 2000} {
    if {[catch {split_deck $ra $rb} result]} {
        report 0 "deck with $ra and $rb ohm" $result
        continue
    }
    lassign $result shares total
    set output [expr {$total * $total}]
    set expected [dict create cccf0 [expr {2 * [resistor_power $ra]}] vcmgen [resistor_power $rb] \
        bench [expr {[resistor_power 10e3] + [resistor_power 20e3]}]]
    set rest $output
    dict for {block power} $expected {
        set rest [expr {$rest - $power}]
    }
    dict set expected pdmirror $rest
    check "blocks of $ra, $rb are cccf0, vcmgen, pdmirror and bench" \
        {[lsort [dict keys $shares]] eq {bench cccf0 pdmirror vcmgen}}
    foreach block {cccf0 vcmgen pdmirror bench} {
        if {[dict exists $shares $block]} {
            near "$block share with $ra, $rb" [dict get $shares $block] [expr {100.0 * [dict get $expected $block] / $output}] 0.01
        }
    }
    check "MOSFET holds more than a tenth" {[dict exists $shares pdmirror] && [dict get $shares pdmirror] > 10}
}

# A flat density of 1 nA per root hertz gives 0.9995 uA from 1 kHz to 1 MHz
puts "written summary with the bench's own hierarchy"
set table [file join $work flat.txt]
set channel [open $table w]
puts $channel " frequency inoise_spectrum"
for {set k 0} {$k <= 100} {incr k} {
    puts $channel [format " %.9e 1e-9" [expr {10 * pow(10, $k / 20.0)}]]
}
close $channel
lassign [post $table [file join $cases noise_summary.txt]] status figures output
check "post script runs" {$status == 0}
set value [figure $figures in_rms_ua]
report [expr {$value eq "0.9995"}] "band noise of the flat density" $value
set printed {}
foreach name [dict keys $figures] {
    if {[regexp {^noise_share_(\w+)_pct$} $name -> block]} {
        lappend printed $block
    }
}
set blocks [list cccf0 cccf1 cccfb2 cccfb3 mim20p vcmgen biasdac pdmirror injector trimdac rload samplehold \
    strongarm ifbuf bench]
report [expr {$printed eq $blocks}] "every block printed in order" $printed
foreach {block expected} {cccfb3 40.00 vcmgen 30.00 cccf0 20.00 bench 10.00 cccf1 0.00 biasdac 0.00 ifbuf 0.00} {
    set value [figure $figures noise_share_${block}_pct]
    report [expr {$value eq $expected}] "$block share" $value
}

puts "summary found in SIGNOFF_DIR"
set folder [file join $work signoff_dir]
file delete -force $folder
file mkdir $folder
file copy $table [file join $folder noise.txt]
set env(SIGNOFF_DIR) $folder
lassign [post] status figures output
report $status "no summary in the folder" [lindex [split $output \n] 0]
file copy [file join $cases noise_summary.txt] [file join $folder noise_summary.txt]
lassign [post] status figures output
set value [figure $figures noise_share_cccfb3_pct]
report [expr {$status == 0 && $value eq "40.00"}] "both files found" $value

# Write a summary with one line replaced
proc variant {name from to} {
    global cases work
    set channel [open [file join $cases noise_summary.txt] r]
    set text [read $channel]
    close $channel
    if {[string first $from $text] < 0} {
        error "variant: the summary holds no '$from'"
    }
    return [scratch_file $work $name [string map [list $from $to] $text]]
}

puts "bad summaries"
set bad [list missing [file join $cases noise_summary_missing.txt] garbled [file join $cases noise_summary_garbled.txt] \
    absent [file join $work none.txt] \
    "not a number" [variant nan.txt "rref = 3.162277660e-09" "rref = nan"] \
    "negative" [variant negative.txt "rref = 3.162277660e-09" "rref = -3.162277660e-09"] \
    "given twice" [variant twice.txt "onoise_total = 1.000000000e-08\n" "onoise_total = 1.000000000e-08\nonoise_total = 1.000000000e-08\n"] \
    "device off its parts" [variant parts.txt "lvt.id = 4.898979486e-09" "lvt.id = 5.898979486e-09"] \
    "devices off the total" [variant total.txt "onoise_total = 1.000000000e-08" "onoise_total = 1.020000000e-08"] \
    "zero total" [variant zero.txt "onoise_total = 1.000000000e-08" "onoise_total = 0.000000000e+00"] \
    "in no block" [variant unmapped.txt "xcore.xip.xvcm." "xcore.xip.xnew."] \
    "directly in the IP" [variant direct.txt "xcore.xip.xvcm.xra.x0." "xcore.xip."]]
foreach {what path} $bad {
    lassign [post $table $path] status figures output
    report [expr {$status != 0 && ![regexp -line {^noise_share_\w+ = } $output]}] $what [lindex [split $output \n] 0]
}
puts "table alone"
lassign [post $table] status figures output
report $status "table without its summary" [lindex [split $output \n] 0]
lassign [post $table [file join $cases noise_summary.txt] extra] status figures output
report $status "three arguments" [lindex [split $output \n] 0]

puts "failures = $failures"
exit [expr {$failures != 0}]
