# Whole-chip decks shared by the command benches

source [file join [file dirname [file normalize [info script]]] figures.tcl]

namespace eval chip {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    # From reset release to cal_done, with a margin: the sequencer's steps add
    # up to 37.0 us, and a longer sequence makes the benches that wait for it
    # fail with "did not finish" rather than read a code still moving.
    variable calibration_length 39e-6
    # Largest steps of the chip transients
    # At 20 ns the hold nodes at the votes read up to 1.9 mV (tt) and 5 mV
    # (ss_cold) below a run capped at 1 ns, which can turn the vote on the
    # last bit, so the calibrate bench, whose code signs off f0, steps at 5 ns.
    variable step_cap 20e-9
    variable fine_step_cap 5e-9
}

# Check the environment that signoff gives a command bench
proc chip::require {caller names} {
    global env
    foreach name $names {
        if {![info exists env($name)]} {
            puts stderr "$caller: $name is not set"
            exit 2
        }
    }
}

# Write one deck, run it and return its log, or stop the bench
proc chip::run {caller folder name text} {
    puts "$caller: running $name"
    if {[catch {figures::run_deck $folder $name $text} output]} {
        puts stderr "$caller: $output"
        exit 1
    }
    return $output
}

# Compile the calibration logic and write its d_cosim subcircuit
# The subcircuit names the image without its folder, since ngspice lowercases
# d_cosim's arguments and runs each deck in its own folder (figures::run_ngspice),
# so a deck that includes it must be written into the same folder.
proc chip::compile_logic {caller folder} {
    variable root
    set image sesquad_cal.vvp
    set vvp [file join $folder $image]
    if {[catch {exec iverilog -g2012 -s sesquad_cal_cosim -o $vvp [file join $root rtl sesquad_cal.sv] \
            [file join $root rtl sesquad_cal_cosim.sv] 2>@1} message]} {
        puts stderr "$caller: iverilog failed ($message)"
        exit 1
    }
    if {[catch {check_image $vvp} message]} {
        puts stderr "$caller: $message"
        exit 1
    }
    if {[catch {write_logic $folder $image} path]} {
        puts stderr "$caller: $path"
        exit 1
    }
    return $path
}

# Write the d_cosim subcircuit into a folder, naming the image as given
proc chip::write_logic {folder image} {
    variable root
    set channel [open [file join $root bench lib logic_cosim.spice] r]
    set text [read $channel]
    close $channel
    if {[string first @VVP@ $text] < 0} {
        error "logic_cosim.spice has no @VVP@ placeholder"
    }
    set path [file join $folder logic.spice]
    set channel [open $path w]
    puts $channel [string map [list @VVP@ $image] $text]
    close $channel
    return $path
}

# Load a compiled image in vvp alone
# ngspice runs a deck whose image vvp can't load to its end with dead logic,
# which takes minutes of a chip transient before its log shows the fault.
proc chip::check_image {vvp} {
    if {![file exists $vvp]} {
        error "the logic image $vvp does not exist"
    }
    if {[catch {exec vvp -n $vvp 2>@1} message]} {
        error "vvp can't load the logic image $vvp ($message)"
    }
}

# Include the kit, the cells and the wiring levels
proc chip::includes {} {
    global env
    variable root
    return "
.include $env(SIGNOFF_HEADER)
.include $env(SIGNOFF_NETLIST)
.include $root/spice/biquad.spice
.include $root/spice/sesquad.spice
.include $root/bench/lib/nextstage.spice
"
}

# Load both outputs with the next stage's diode, sensed by 0 V sources
proc chip::loads {} {
    return "* next-stage loads
VLP ilp lp_load 0
XLP lp_load chip 0 nextstage
VBP ibp bp_load 0
XBP bp_load chip 0 nextstage"
}

# Start a control block
proc chip::control {} {
    return ".control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
option klu"
}

# Supplies, reference, clock and reset of the chip
# The reference current follows the supply up, as the chip's bias generator
# would. The clock and reset come through kit buffers.
proc chip::supplies {reset_release} {
    return "VDD vdd 0 pwl(0 0 2u {vdd})
VCHIP chip 0 pwl(0 0 2u {vdd})
IREF chip iref pwl(0 0 0.5u 0 2.5u 4u)
RREF chip iref 10meg
[clock_and_reset $reset_release]"
}

# The same elements with the supply already up and vcm settled
# The transient starts from the operating point, the limit of the wait after
# the supply ramp that the user instructions ask for, so a bench that only
# needs the calibrated state need not simulate the ramp. An operating point
# deck that takes these lines sees the clock and reset low.
proc chip::settled_supplies {reset_release} {
    return "VDD vdd 0 {vdd}
VCHIP chip 0 {vdd}
IREF chip iref 4u
RREF chip iref 10meg
[clock_and_reset $reset_release]"
}

# Give the clock and reset
# The clock drives only the logic's input bridge, which reads it at the
# solver's timepoints, so it is a square wave of time that changes 2 ps before
# a breakpoint at each edge (VCLKBP) and is taken exactly there. A pulse with
# 1 ns edges cost two breakpoints and about 19 timepoints an edge. A further
# breakpoint 2 ns after each falling edge starts the strobe that the logic
# raises there on a short step, since the latch decided wrong on one coarse
# step. A reset released on a multiple of 250 ns is taken at the same edge as
# before. The idle clock buffer keeps every later device on its mismatch draw.
proc chip::clock_and_reset {reset_release} {
    return "VCLKBP clk_breaks 0 pwl(0 0 125n 1 127n 0.5 250n 0) r=0 td=1.5n
BCLK clk 0 V = {vdd} * ((time - 1.498n) / 250n - floor((time - 1.498n) / 250n) < 0.5 ? 1 : 0)
VCLKBUF clk_source 0 0
XCLK clk_source clk_idle chip 0 ifbuf
VRST rst_source 0 pwl(0 0 [expr {$reset_release - 1e-9}] 0 $reset_release {vdd})
XRST rst_source rst_n chip 0 ifbuf"
}

# The chip and its logic
proc chip::instances {} {
    return "XIP ipd ilp ibp iref code0 code1 code2 code3 code4 code5 trim0 trim1 trim2 trim3 trim4 trim5
+ inj_en inj_pol s1 s3 sref strobe steer cal cmp vdd 0 sesquad
XLOGIC clk rst_n cmp zero code0 code1 code2 code3 code4 code5 trim0 trim1 trim2 trim3 trim4 trim5
+ inj_en inj_pol s1 s3 sref strobe steer cal cal_done vdd 0 sesquad_logic"
}

# Read a bus from a transient table at one time
proc chip::bus {table prefix width at threshold} {
    set levels {}
    for {set bit 0} {$bit < $width} {incr bit} {
        lappend levels [measure::value_at [dict get $table time] [dict get $table v($prefix$bit)] $at]
    }
    return [figures::code $levels $threshold]
}

# Run the calibration and return the frozen code and trim
# Benches share no results, so each bench that works at the calibrated code
# runs the calibration itself, from the settled supply to cal_done.
proc chip::calibrated_code {caller folder} {
    global env
    variable calibration_length
    variable step_cap
    set reset_release 1e-6
    set stop [expr {$reset_release + $calibration_length}]
    set vdd $env(SIGNOFF_VDD)
    set ipd 0
    if {[info exists env(SIGNOFF_IPD)]} {
        set ipd $env(SIGNOFF_IPD)
    }
    compile_logic $caller $folder
    run $caller $folder calibration "* sesquad calibration for the code
[includes]
.include $folder/logic.spice

[settled_supplies $reset_release]
IPD chip ipd dc $ipd
CPD ipd 0 10p
VZERO zero 0 0
[instances]

[loads]

[control]
tran 2n $stop 0 $step_cap
wrdata $folder/calibration.txt v(cal_done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)
.endc
.end
"
    set table [measure::read_table [file join $folder calibration.txt]]
    if {[catch {measure::cross [dict get $table time] [dict get $table v(cal_done)] [expr {$vdd / 2}] rising $reset_release}]} {
        puts stderr "$caller: the calibration did not finish within [expr {$stop * 1e6}] us"
        exit 1
    }
    return [list [bus $table code 6 $stop [expr {$vdd / 2}]] [bus $table trim 6 $stop [expr {$vdd / 2}]]]
}

# The code and trim inputs as pairs of node name and bit, code0 to trim5
proc chip::held_bits {code trim} {
    set bits {}
    foreach {prefix value} [list code $code trim $trim] {
        for {set bit 0} {$bit < 6} {incr bit} {
            lappend bits $prefix$bit [expr {($value >> $bit) & 1}]
        }
    }
    return $bits
}

# DC sources that hold the code and trim inputs, from node to reference
proc chip::held_sources {code trim {reference 0}} {
    set sources ""
    foreach {node high} [held_bits $code $trim] {
        append sources "V$node $node $reference [expr {$high ? "{vdd}" : "0"}]\n"
    }
    return $sources
}

# Control lines that move those sources to another code and trim
proc chip::held_alters {code trim vdd} {
    set lines ""
    foreach {node high} [held_bits $code $trim] {
        append lines "alter v$node dc = [expr {$high ? $vdd : 0}]\n"
    }
    return $lines
}

# Write the core with its calibration controls held at a code and trim
proc chip::fixed_core {code trim} {
    return "* Core at code $code and trim $trim
.subckt core_fixed ipd ilp ibp vdd chip vss
IREF chip iref 4u
RREF chip iref 10meg
[held_sources $code $trim vss]VOFF off vss 0
XIP ipd ilp ibp iref code0 code1 code2 code3 code4 code5 trim0 trim1 trim2 trim3 trim4 trim5
+ off off off off off off off off cmp vdd vss sesquad
.ends
"
}

# AC of the core at held codes and a trim, from the filter's input current
# The core is wired as in the top, with a 0 V source between the mirror and
# the first cell to sense the filter's input current, and an optional
# current forced into node A. One deck runs every code, so the chip is parsed
# once. Returns a dict from code to a table of the low-pass (h) and band-pass
# (b) transfers.
proc chip::core_ac {caller folder name codes trim {offset 0}} {
    global env
    set ipd 0
    if {[info exists env(SIGNOFF_IPD)]} {
        set ipd $env(SIGNOFF_IPD)
    }
    set codes [lsort -integer -unique $codes]
    set sources ""
    if {$offset != 0} {
        set sources "* offset forced into node A, as in the transient\nIOFF 0 a dc $offset\n"
    }
    append sources [held_sources [lindex $codes 0] $trim]
    for {set bit 0} {$bit < 6} {incr bit} {
        append sources "XBC$bit code$bit code${bit}_buf vdd 0 ifbuf\nXBT$bit trim$bit trim${bit}_buf vdd 0 ifbuf\n"
    }

    # Clear the plots between codes, so a failed analysis writes no table
    set analyses ""
    foreach code $codes {
        append analyses "[held_alters $code $trim $env(SIGNOFF_VDD)]ac dec 200 10k 10meg
let h = i(vlp) / i(vin)
let h_re = real(h)
let h_im = imag(h)
let b = i(vbp) / i(vin)
let b_re = real(b)
let b_im = imag(b)
wrdata $folder/${name}_code$code.txt h_re h_im b_re b_im
destroy all
"
    }
    foreach code $codes {
        file delete -force [file join $folder ${name}_code$code.txt]
    }
    run $caller $folder $name "* sesquad core ac at codes $codes
[includes]
VDD vdd 0 {vdd}
VCHIP chip 0 {vdd}
IREF chip iref 4u
RREF chip iref 10meg
VOFF off 0 0
$sources
* core wired as in the top, with the filter input current sensed
XDAC iref code0_buf code1_buf code2_buf code3_buf code4_buf code5_buf ib0 ibpd ibcm ib1 ib2 ib3 ibw2 ibw3
+ ibinj ibtrim vdd 0 biasdac
XVCM vcm vref ibcm vdd 0 vcmgen
IPD chip ipd dc $ipd ac 1
CPD ipd 0 10p
XPD ipd mirror_out off ibpd vdd 0 pdmirror
VIN mirror_out in 0
XINJ off off in ibinj vdd 0 injector
XTRIM trim0_buf trim1_buf trim2_buf trim3_buf trim4_buf trim5_buf a ibtrim off vdd 0 trimdac
XBQ in a ilp ibp zr vref off vcm ib0 ib1 ib2 ib3 ibw2 ibw3 vdd 0 biquad
XRL zr vref 0 rload
[loads]

[control]
$analyses.endc
.end
"
    set tables [dict create]
    foreach code $codes {
        dict set tables $code [measure::read_table [file join $folder ${name}_code$code.txt]]
    }
    return $tables
}

# Take the "name = number" lines of a log, in order
# Other lines are passed over; a name given twice keeps its last value.
proc chip::figures_in {log} {
    set result [dict create]
    foreach line [split $log \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value] && [measure::number $value] ne ""} {
            dict set result $name $value
        }
    }
    return $result
}

# Read the one value that ngspice's print wrote into a file
proc chip::printed {path name} {
    if {![file exists $path]} {
        error "printed: $path does not exist"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set figures [figures_in [string map [list "$name " "value "] $text]]
    if {![dict exists $figures value]} {
        error "printed: $path holds no value of $name"
    }
    return [dict get $figures value]
}
