#!/usr/bin/env tclsh
# Run a core deck at the calibrated code

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root bench lib chip.tcl]

if {[llength $argv] != 1} {
    puts stderr "at_code: usage: at_code.tcl BENCH"
    exit 2
}
set bench [lindex $argv 0]
chip::require at_code {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD}
set run_dir $env(SIGNOFF_DIR)
cd $run_dir
set template [file join $root bench $bench.sp]
if {![file exists $template]} {
    puts stderr "at_code: no deck $template"
    exit 2
}

# Find the code
lassign [chip::calibrated_code $bench $run_dir] code trim
puts "$bench: calibrated to code $code, trim $trim"

# Fill the deck with the kit, the cells and the core at that code
set channel [open $template r]
set text [read $channel]
close $channel
set fixed [file join $run_dir core_fixed.spice]
set channel [open $fixed w]
puts $channel [chip::fixed_core $code $trim]
close $channel
set core_line {.include $ROOT/bench/lib/core_fixed.spice}
if {[string first $core_line $text] < 0} {
    puts stderr "at_code: $template does not include the fixed core"
    exit 2
}
set text [string map [list $core_line ".include $fixed" {$ROOT} $root] $text]
set lines [split $text \n]
set text [join [linsert $lines 1 ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)"] \n]
set log [chip::run $bench $run_dir $bench $text]

# Print the deck's figures, then its post script's
puts "code = $code"
puts "code_margin = [expr {min($code, 63 - $code)}]"
dict for {name value} [chip::figures_in $log] {
    puts "$name = $value"
}
set post [file join $root bench ${bench}_post.tcl]
if {[file exists $post]} {
    if {[catch {exec tclsh $post 2>@1} output]} {
        puts stderr "at_code: $output"
        exit 1
    }
    puts $output
}
