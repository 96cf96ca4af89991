#!/usr/bin/env tclsh
# Filter model and parameter tests

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests lib check.tcl]
source [file join $root bench lib model.tcl]

set cases [file join $root tests cases]
set work [file join $root build tests model]
file delete -force $work
file mkdir $work
set osdi [file join $work sesquad_biquad.osdi]

# Card with one Rx a cell at every code, no buffer loss, no lag
proc flat_card {c1 c2 rx0 rx1 rx2 rx3} {
    set parameters [dict create c1 $c1 c2 $c2 rx0 $rx0 gain_w2 1 gain_w3 1 x_range 0.1]
    foreach code {0 25 63} {
        dict set parameters rx1_code$code $rx1
        dict set parameters rx2_code$code $rx2
        dict set parameters rx3_code$code $rx3
        dict set parameters rw2_code$code 1e-3
        dict set parameters rw3_code$code 1e-3
    }
    foreach name {copy0 copy1 copy_bp copy2 copy_lp copy3} {
        dict set parameters $name 1
    }
    foreach name {tau_w2 tau_w3 tau_0 tau_1 tau_bp tau_2 tau_lp tau_3} {
        dict set parameters $name 0
    }
    foreach cell {0 1 2 3} {
        dict set parameters x${cell}_even 0
        dict set parameters x${cell}_odd 0
    }
    return $parameters
}

# Run the model's low-pass AC at one code and return f0 and Q
proc model_f0_q {name parameters code} {
    global work osdi
    set folder [file join $work $name]
    file mkdir $folder
    set card [model::write_card $folder $parameters]
    figures::run_deck $folder $name "* model known answer
.include $card
VCODE code 0 $code
IIN 0 source dc 0 ac 1
VIN source in 0
[model::instance test in a lp bp code]
VLP lp 0 0
VBP bp 0 0
[chip::control]
[model::load $osdi]
ac dec 400 10k 10meg
let h = i(vlp) / i(vin)
let h_re = real(h)
let h_im = imag(h)
let b = i(vbp) / i(vin)
let b_re = real(b)
let b_im = imag(b)
wrdata $folder/$name.txt h_re h_im b_re b_im
.endc
.end
"
    return [figures::table_f0_q [measure::read_table [file join $folder $name.txt]]]
}

puts "compile"
set status [catch {exec openvaf [file join $root model sesquad_biquad.va] -o $osdi 2>@1} message]
check "openvaf compiles the model" {$status == 0 && [file exists $osdi]}
if {$status} {
    puts "  $message"
    puts "the model does not compile, so nothing else was run"
    exit 1
}

puts "f0 and Q against the formula"
set pi [expr {acos(-1)}]
foreach {name c1 c2 rx1 rx2 rx3} {
    plain 20e-12 15e-12 10e3 8e3 6e3
    swapped 15e-12 20e-12 10e3 6e3 8e3
    damped 20e-12 20e-12 4e3 6.4e3 6.4e3
} {
    lassign [model_f0_q $name [flat_card $c1 $c2 5e3 $rx1 $rx2 $rx3] 25] f0 q
    set f0_expected [expr {1.0 / (2 * $pi * sqrt($c1 * $c2 * $rx2 * $rx3))}]
    set q_expected [expr {$rx1 * sqrt($c1 / ($c2 * $rx2 * $rx3))}]
    near "$name f0" $f0 $f0_expected [expr {0.005 * $f0_expected}]
    near "$name Q" $q $q_expected [expr {0.005 * $q_expected}]
}

puts "code interpolation"
set parameters [flat_card 20e-12 20e-12 5e3 6e3 6e3 6e3]
dict set parameters rx1_code0 10e3
dict set parameters rx1_code25 6e3
dict set parameters rx1_code63 4e3
set folder [file join $work interpolation]
file mkdir $folder
set card [model::write_card $folder $parameters]

# Read Rx1 from Q at the fixed f0, where the low-pass gain is exactly Q
set f0 [expr {1.0 / (2 * $pi * sqrt(20e-12 * 20e-12 * 6e3 * 6e3))}]
set sweep ""
for {set code 0} {$code <= 63} {incr code} {
    append sweep "alter vcode dc = $code
ac lin 1 $f0 $f0
let rx1 = 6e3 * mag(i(vlp) / i(vin))
echo \"rx1_code$code = \$&rx1\"
"
}
set log [figures::run_deck $folder interpolation "* model Rx against code
.include $card
VCODE code 0 0
IIN 0 source dc 0 ac 1
VIN source in 0
[model::instance test in a lp bp code]
VLP lp 0 0
VBP bp 0 0
[chip::control]
[model::load $osdi]
${sweep}.endc
.end
"]
set figures [chip::figures_in $log]
set codes {}
set values {}
for {set code 0} {$code <= 63} {incr code} {
    lappend codes $code
    lappend values [dict get $figures rx1_code$code]
}
near "Rx1 at code 0" [lindex $values 0] 10e3 10
near "Rx1 at code 25" [lindex $values 25] 6e3 6
near "Rx1 at code 63" [lindex $values 63] 4e3 4
set between 1
foreach code $codes value $values {
    if {$code < 25 && !($value <= 10e3 && $value >= 6e3)} {
        set between 0
    }
    if {$code > 25 && !($value <= 6e3 && $value >= 4e3)} {
        set between 0
    }
}
check "Rx1 lies between its given values at every code" {$between}

puts "worst error"
check "negative worst after a positive" {[model::worst {1.5 -2.5}] == -2.5}
check "negative worst before a positive" {[model::worst {-2.5 1.5}] == -2.5}
check "positive worst after a negative" {[model::worst {-1.5 2.5 0.2}] == 2.5}
check "positive worst before a negative" {[model::worst {2.5 -1.5 0.2}] == 2.5}
must_fail "no errors" {model::worst {}}
must_fail "garbled error" {model::worst {1.0 nan}}

puts "X characteristic fit"
set currents {}
set voltages {}
foreach step {-4 -3 -2 -1 0 1 2 3 4} {
    set v [expr {$step * 0.01}]
    lappend voltages [expr {0.86 + $v}]
    lappend currents [expr {($v - 3.0 * $v * $v + 44.0 * $v * $v * $v) / 5e3}]
}
lassign [model::fit_characteristic $currents $voltages] even odd widest
near "even term" $even -3.0 0.01
near "odd term" $odd 44.0 0.05
near "widest swing" $widest 0.04 1e-9
must_fail "too few points" {model::fit_characteristic {1 2 3} {1 2 3}}
must_fail "flat X voltage" {model::fit_characteristic $currents [lrepeat 9 0.86]}

puts "parameter table"
proc read_log {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}
set parameters [model::parameters_from [read_log [file join $cases model_parameters.log]] $cases]
near "Rx1 at code 25" [dict get $parameters rx1_code25] 3874.33 1e-6
near "Rw3 at code 63" [dict get $parameters rw3_code63] 808.271 1e-6
near "C1 at code 25" [dict get $parameters c1] 2.1182e-11 1e-17
near "integrator lag from its phase" [dict get $parameters tau_3] [expr {tan(0.0511013) / (2 * $pi * 1e6)}] 1e-15
check "every card name is filled" {[llength [split [model::card $parameters] \n]] == [llength $model::card_names] + 1}
must_fail "garbled parameter table" {model::parameters_from [read_log [file join $cases model_parameters_garbled.log]] $cases}
must_fail "parameter table with a line missing" {model::parameters_from [read_log [file join $cases model_parameters_short.log]] $cases}
must_fail "missing X sweep" {model::parameters_from [read_log [file join $cases model_parameters.log]] $work}
set broken [dict remove $parameters copy_lp]
must_fail "card without a parameter" {model::card $broken}
dict set broken copy_lp 1.0x
must_fail "card with a garbled parameter" {model::card $broken}

puts "missing model"
must_fail "load of a missing .osdi" {model::load [file join $work missing.osdi]}
set folder [file join $work missing]
file mkdir $folder
must_fail "deck with a missing .osdi" {figures::run_deck $folder missing "* missing model
VCODE code 0 25
[model::instance test in a lp bp code]
.model biquad_m sesquad_biquad
[chip::control]
pre_osdi [file join $work missing.osdi]
op
.endc
.end
"}

if {$failures} {
    puts "$failures model checks failed"
    exit 1
}
puts "all model checks passed"
