# Filter model parameters from the cells

source [file join [file dirname [file normalize [info script]]] chip.tcl]

namespace eval model {
    variable codes {0 25 63}
    variable fit_code 25
    variable fit_current 8e-6

    # Node A and B rest above vcm by the buffers' offset, near 70 mV at every corner.
    variable node_offset 0.07

    # The chip loads W2 with X1 and X3 in parallel, about 3 kOhm at code 25.
    variable w_load 3e3

    # Names of the card, in the model's order
    variable card_names {
        c1 c2 rx0
        rx1_code0 rx1_code25 rx1_code63 rx2_code0 rx2_code25 rx2_code63 rx3_code0 rx3_code25 rx3_code63
        rw2_code0 rw2_code25 rw2_code63 rw3_code0 rw3_code25 rw3_code63 gain_w2 gain_w3
        copy0 copy1 copy_bp copy2 copy_lp copy3
        tau_w2 tau_w3 tau_0 tau_1 tau_bp tau_2 tau_lp tau_3
        x0_even x0_odd x1_even x1_odd x2_even x2_odd x3_even x3_odd x_range
    }
}

# Bias set: its own reference, DAC and vcm generator
# Outputs that the set leaves unused end on a fixed 0.6 V.
proc model::bias_set {set used} {
    set lines "IREF_$set chip iref_$set 4u
RREF_$set chip iref_$set 10meg
XDAC_$set iref_$set code0_buf code1_buf code2_buf code3_buf code4_buf code5_buf ib0_$set ibpd_$set ibcm_$set
+ ib1_$set ib2_$set ib3_$set ibw2_$set ibw3_$set ibinj_$set ibtrim_$set vdd 0 biasdac
XVCM_$set vcm_$set vref_$set ibcm_$set vdd 0 vcmgen
BLEVEL_$set level_$set 0 V=v(vcm_$set)+$model::node_offset
"
    foreach output {ib0 ibpd ib1 ib2 ib3 ibw2 ibw3 ibinj ibtrim} {
        if {[lsearch -exact $used $output] < 0} {
            append lines "VEND_${output}_$set ${output}_$set 0 0.6\n"
        }
    }
    return $lines
}

# Fixtures of the extraction
# Set x drives each X with a current, set g drives each buffer input, set r
# drives each buffer output, and sets c and d drive node A and node B with the
# elements the chip places there. Each set runs as a deck of its own, because
# ngspice takes over a minute to find the operating point of all five
# together and a few seconds for each alone.
namespace eval model {
    variable fixtures [dict create]
    dict set fixtures x "* X resistance, copies and X characteristic
* One sweep source drives every X through its own transconductor, so a single
* DC sweep gives all four characteristics.
[bias_set x {ib0 ib1 ib2 ib3 ibw2 ibw3}]
ISWEEP 0 sweep dc 0
RSWEEP sweep 0 1
GX0 0 x0 sweep 0 1
GX1 0 x1 sweep 0 1
GX2 0 x2 sweep 0 1
GX3 0 x3 sweep 0 1
IX0 0 x0 dc 0 ac 1
XC0 vcm_x x0 z0 ib0_x vdd 0 cccf0
VZ0 z0 level_x 0
IX1 0 x1 dc 0 ac 1
XC1 vcm_x x1 z1a z1b ib1_x vdd 0 cccf1
VZ1A z1a level_x 0
VZ1B z1b bp_x 0
XBP bp_x vdd 0 nextstage
IX2 0 x2 dc 0 ac 1
XC2 vcm_x x2 z2a z2lp level_x level_x off level_x w2_x ib2_x ibw2_x vdd 0 cccfb2
RW2 w2_x 0 1e9
VZ2A z2a level_x 0
VZ2LP z2lp lp_x 0
XLP lp_x vdd 0 nextstage
IX3 0 x3 dc 0 ac 1
XC3 vcm_x x3 z3 level_x w3_x ib3_x ibw3_x vdd 0 cccfb3
RW3 w3_x 0 1e9
VZ3 z3 level_x 0"
    dict set fixtures g "* buffer gain, outputs open
[bias_set g {ib2 ib3 ibw2 ibw3}]
VN2_G n2_g level_g dc 0 ac 1
IX2_G 0 x2_g 0
XC2_G vcm_g x2_g level_g level_g level_g level_g off n2_g w2_g ib2_g ibw2_g vdd 0 cccfb2
RW2_G w2_g 0 1e9
VN3_G n3_g level_g dc 0 ac 1
IX3_G 0 x3_g 0
XC3_G vcm_g x3_g level_g n3_g w3_g ib3_g ibw3_g vdd 0 cccfb3
RW3_G w3_g 0 1e9"
    dict set fixtures r "* buffer output resistance, inputs held
[bias_set r {ib2 ib3 ibw2 ibw3}]
IW2 0 w2_r dc 0 ac 1
IX2_R 0 x2_r 0
XC2_R vcm_r x2_r level_r level_r level_r level_r off level_r w2_r ib2_r ibw2_r vdd 0 cccfb2
IW3 0 w3_r dc 0 ac 1
IX3_R 0 x3_r 0
XC3_R vcm_r x3_r level_r level_r w3_r ib3_r ibw3_r vdd 0 cccfb3"
    dict set fixtures c "* node A, each X held by its own quiet source
[bias_set c {ib0 ib1 ib2 ib3 ibw2 ibw3 ibtrim}]
VA a_c level_c dc 0 ac 1
XCA a_c 0 mim20p
CWA a_c 0 20f
IX0_C 0 x0_c 0
XC0_C vcm_c x0_c a_c ib0_c vdd 0 cccf0
IX1_C 0 x1_c 0
XC1_C vcm_c x1_c a_c bp_c ib1_c vdd 0 cccf1
XBP_C bp_c vdd 0 nextstage
IX2_C 0 x2_c 0
XC2_C vcm_c x2_c a_c lp_c level_c level_c off a_c w2_c ib2_c ibw2_c vdd 0 cccfb2
XLP_C lp_c vdd 0 nextstage
CWW2 w2_c 0 20f
CL2 w2_c wl2_c 1u
RL2 wl2_c 0 $w_load
XTRIM trim0_buf trim1_buf trim2_buf trim3_buf trim4_buf trim5_buf a_c ibtrim_c off vdd 0 trimdac"
    dict set fixtures d "* node B
[bias_set d {ib3 ibw3}]
VB b_d level_d dc 0 ac 1
XCB b_d 0 mim20p
CWB b_d 0 20f
IX3_D 0 x3_d 0
XC3_D vcm_d x3_d b_d b_d w3_d ib3_d ibw3_d vdd 0 cccfb3
CWW3 w3_d 0 20f
CL3 w3_d wl3_d 1u
RL3 wl3_d 0 $w_load"

    # What each set reads after its AC run, as name and expression
    variable readings [dict create]
    dict set readings x {
        rx0 {real(v(x0)[0])}
        rx1 {real(v(x1)[0])}
        rx2 {real(v(x2)[0])}
        rx3 {real(v(x3)[0])}
        copy0 {real(i(vz0)[0])}
        copy1 {-real(i(vz1a)[0])}
        copy_bp {-real(i(vz1b)[0])}
        copy2 {real(i(vz2a)[0])}
        copy_lp {-real(i(vz2lp)[0])}
        copy3 {-real(i(vz3)[0])}
        phase_0 {-ph(i(vz0)[2])}
        phase_1 {-ph(-i(vz1a)[2] / v(x1)[2])}
        phase_bp {-ph(-i(vz1b)[2] / v(x1)[2])}
        phase_2 {-ph(i(vz2a)[2] / v(x2)[2])}
        phase_lp {-ph(-i(vz2lp)[2] / v(x2)[2])}
        phase_3 {-ph(-i(vz3)[2] / v(x3)[2])}
    }
    dict set readings g {
        gain_w2 {real(v(w2_g)[0])}
        gain_w3 {real(v(w3_g)[0])}
        phase_w2 {-ph(v(w2_g)[2])}
        phase_w3 {-ph(v(w3_g)[2])}
    }
    dict set readings r {
        rw2 {real(v(w2_r)[0])}
        rw3 {real(v(w3_r)[0])}
    }
    dict set readings c {
        c1 {imag(-i(va)[2]) / (2 * pi * 1e6)}
    }
    dict set readings d {
        c2 {imag(-i(vb)[2]) / (2 * pi * 1e6)}
    }
}

# Write the extraction deck of one set
proc model::deck {folder set} {
    variable codes
    variable fit_code
    variable fit_current
    variable fixtures
    variable readings
    global env
    set vdd $env(SIGNOFF_VDD)

    set bits [chip::held_sources [lindex $codes 0] 0]
    for {set bit 0} {$bit < 6} {incr bit} {
        append bits "XBC$bit code$bit code${bit}_buf vdd 0 ifbuf\nXBT$bit trim$bit trim${bit}_buf vdd 0 ifbuf\n"
    }

    set text "* sesquad model parameters, set $set
[chip::includes]
VDD vdd 0 {vdd}
VCHIP chip 0 {vdd}
VOFF off 0 0
$bits
[dict get $fixtures $set]

[chip::control]
"
    foreach code $codes {
        append text "\n* code $code\n[chip::held_alters $code 0 $vdd]ac dec 1 10k 1meg\n"
        dict for {name expression} [dict get $readings $set] {
            append text "let $name = $expression\necho \"${name}_code$code = \$&$name\"\n"
        }
        if {$set eq "x" && $code == $fit_code} {
            append text "dc isweep [expr {-$fit_current}] $fit_current [expr {$fit_current / 4}]
wrdata $folder/model_x.txt v(x0) v(x1) v(x2) v(x3)
"
        }
    }
    append text ".endc\n.end\n"
    return $text
}

# Fit i = a1 v + a2 v^2 + a3 v^3 to a DC sweep of current against X voltage
# The voltage is taken from its value at zero current. Returns the even and
# odd terms over a1 and the widest voltage of the sweep.
proc model::fit_characteristic {currents voltages} {
    if {[llength $currents] < 5 || [llength $voltages] != [llength $currents]} {
        error "fit_characteristic: needs equal lists of five points or more"
    }
    set rest [measure::value_at $currents $voltages 0.0]
    for {set row 0} {$row < 3} {incr row} {
        set right($row) 0.0
        for {set column 0} {$column < 3} {incr column} {
            set normal($row,$column) 0.0
        }
    }
    set widest 0.0
    foreach current $currents voltage $voltages {
        set v [expr {$voltage - $rest}]
        set widest [expr {max($widest, abs($v))}]
        set powers [list $v [expr {$v * $v}] [expr {$v * $v * $v}]]
        for {set row 0} {$row < 3} {incr row} {
            set right($row) [expr {$right($row) + [lindex $powers $row] * $current}]
            for {set column 0} {$column < 3} {incr column} {
                set normal($row,$column) [expr {$normal($row,$column) + [lindex $powers $row] * [lindex $powers $column]}]
            }
        }
    }

    # Solve the normal equations by Cramer's rule
    set determinant [determinant3 normal]
    if {abs($determinant) < 1e-300} {
        error "fit_characteristic: the sweep does not move the X voltage"
    }
    set terms {}
    for {set column 0} {$column < 3} {incr column} {
        array set swapped [array get normal]
        for {set row 0} {$row < 3} {incr row} {
            set swapped($row,$column) $right($row)
        }
        lappend terms [expr {[determinant3 swapped] / $determinant}]
    }
    lassign $terms a1 a2 a3
    if {$a1 <= 0} {
        error "fit_characteristic: the X current falls as the voltage rises"
    }
    return [list [expr {$a2 / $a1}] [expr {$a3 / $a1}] $widest]
}

proc model::determinant3 {name} {
    upvar 1 $name m
    return [expr {$m(0,0) * ($m(1,1) * $m(2,2) - $m(1,2) * $m(2,1))
                - $m(0,1) * ($m(1,0) * $m(2,2) - $m(1,2) * $m(2,0))
                + $m(0,2) * ($m(1,0) * $m(2,1) - $m(1,1) * $m(2,0))}]
}

# Read one figure of the extraction log, or fail
proc model::figure {figures name} {
    if {![dict exists $figures $name]} {
        error "the extraction log has no $name"
    }
    return [dict get $figures $name]
}

# Turn the extraction log and sweeps into model-card parameters
# Capacitances and copy gains are taken at code 25, where the chip calibrates
# at tt; Rx and Rw are kept at every code.
proc model::parameters_from {log folder} {
    variable codes
    variable fit_code
    set figures [chip::figures_in $log]
    set parameters [dict create]
    foreach name {c1 c2 rx0 gain_w2 gain_w3 copy0 copy1 copy_bp copy2 copy_lp copy3} {
        set value [figure $figures ${name}_code$fit_code]
        if {$value <= 0} {
            error "$name at code $fit_code is $value, not positive"
        }
        dict set parameters $name $value
    }
    foreach name {rx1 rx2 rx3 rw2 rw3} {
        foreach code $codes {
            set value [figure $figures ${name}_code$code]
            if {$value <= 0} {
                error "$name at code $code is $value, not positive"
            }
            dict set parameters ${name}_code$code $value
        }
    }

    # Lag time constants from the phases at 1 MHz, in radians
    foreach name {w2 w3 0 1 bp 2 lp 3} {
        set phase [figure $figures phase_${name}_code$fit_code]
        if {$phase < 0 || $phase > 0.5} {
            error "the lag of path $name at 1 MHz is $phase rad, outside 0 to 0.5"
        }
        dict set parameters tau_$name [expr {tan($phase) / (2 * acos(-1) * 1e6)}]
    }

    set table [measure::read_table [file join $folder model_x.txt]]
    set sweep [lindex [dict keys $table] 0]
    set range 0.0
    foreach cell {0 1 2 3} {
        if {![dict exists $table v(x$cell)]} {
            error "model_x.txt has no column v(x$cell)"
        }
        lassign [fit_characteristic [dict get $table $sweep] [dict get $table v(x$cell)]] even odd widest
        if {$odd < 0} {
            error "the X characteristic of cell $cell compresses (odd term $odd), unlike a class-AB pair"
        }
        dict set parameters x${cell}_even $even
        dict set parameters x${cell}_odd $odd
        set range [expr {max($range, $widest)}]
    }
    dict set parameters x_range $range
    return $parameters
}

# Simulate the cells at this corner and return the model card as a dict
proc model::parameters {caller folder} {
    chip::require $caller {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD}
    variable fixtures
    file mkdir $folder
    set log ""
    foreach set [dict keys $fixtures] {
        append log [chip::run $caller $folder model_set_$set [deck $folder $set]]
    }
    if {[catch {parameters_from $log $folder} parameters]} {
        puts stderr "$caller: $parameters"
        exit 1
    }
    return $parameters
}

# Value of the largest magnitude, with its sign
proc model::worst {values} {
    if {[llength $values] == 0} {
        error "worst: no values"
    }
    set worst {}
    foreach value $values {
        if {![string is double -strict $value] || $value != $value} {
            error "worst: '$value' is not a number"
        }
        if {$worst eq {} || abs($value) > abs($worst)} {
            set worst $value
        }
    }
    return $worst
}

# Model card text
proc model::card {parameters {name biquad_m}} {
    variable card_names
    set lines [list ".model $name sesquad_biquad"]
    foreach key $card_names {
        if {![dict exists $parameters $key]} {
            error "card: no $key"
        }
        set value [dict get $parameters $key]
        if {![string is double -strict $value]} {
            error "card: $key is '$value', not a number"
        }
        lappend lines "+ $key=[format %.6g $value]"
    }
    return [join $lines \n]
}

# Write the card into a folder and return its path
proc model::write_card {folder parameters {name biquad_m}} {
    set path [file join $folder $name.spice]
    set channel [open $path w]
    puts $channel "* sesquad biquad model card, written by bench/lib/model.tcl"
    puts $channel [card $parameters $name]
    close $channel
    return $path
}

# N line of one instance
proc model::instance {name in a lp bp code {card biquad_m}} {
    return "N$name $in $a $lp $bp $code $card"
}

# Control line that loads the compiled model
proc model::load {{path ""}} {
    if {$path eq ""} {
        set path [file join $chip::root build model sesquad_biquad.osdi]
    }
    if {![file exists $path]} {
        error "load: $path is missing, run make model"
    }
    return "pre_osdi $path"
}

# Short benches of one draw that feed the model's calibration
# The latch offset bench runs as it stands, behind this run's header and
# cells. The path's offset and the trim step are read with the core as the
# trim starts: code 32, photodiode steered, the ilp copy on rload. The rload
# node is read against vref with the trim at 0 and at 16, both sourcing, so
# the calibration's half step sinks in both, and a second rload beside the
# core turns the voltages into currents into node A.
proc model::draw_inputs {caller folder} {
    global env
    file mkdir $folder
    set channel [open [file join $chip::root bench mismatch latch_offset.sp] r]
    set latch_deck [split [read $channel] \n]
    close $channel
    set log [chip::run $caller $folder latch_offset "* latch offset at this draw
.include $env(SIGNOFF_HEADER)
.include $env(SIGNOFF_NETLIST)
[join [lrange $latch_deck 1 end] \n]"]
    set figures [chip::figures_in $log]
    if {![dict exists $figures offset_mv]} {
        puts stderr "$caller: the latch offset bench printed no offset_mv"
        exit 1
    }

    chip::run $caller $folder path_offset "* path offset and trim step at this draw
[chip::includes]

[chip::settled_supplies 1e-6]
IPD chip ipd dc 0
CPD ipd 0 10p
XIP ipd ilp ibp iref code0 code1 code2 code3 code4 code5 trim0 trim1 trim2 trim3 trim4 trim5
+ off off off off off off cal cal cmp vdd 0 sesquad
VOFF off 0 0
VCAL cal 0 {vdd}
[chip::held_sources 32 0]
[chip::loads]
IRT 0 rt 1u
XRT rt 0 0 rload

[chip::control]
op
print v(xip.zr)-v(xip.vref) > $folder/path_trim0.txt
print v(rt)/1u > $folder/path_rload.txt
[chip::held_alters 32 16 $env(SIGNOFF_VDD)]op
print v(xip.zr)-v(xip.vref) > $folder/path_trim16.txt
.endc
.end
"
    if {[catch {
        set at_zero [chip::printed [file join $folder path_trim0.txt] v(xip.zr)-v(xip.vref)]
        set at_sixteen [chip::printed [file join $folder path_trim16.txt] v(xip.zr)-v(xip.vref)]
        set rload [chip::printed [file join $folder path_rload.txt] v(rt)/1u]
    } message]} {
        puts stderr "$caller: $message"
        exit 1
    }
    set trim_step [expr {($at_sixteen - $at_zero) / 16.0 / $rload}]
    if {$trim_step <= 0} {
        puts stderr [format "%s: the trim step reads %.4g uA, so the trim does not source into node A" \
            $caller [expr {$trim_step * 1e6}]]
        exit 1
    }

    # Track lag of each hold node behind a current into the rload node
    # The rload node is fed from a current, as the cccfb2 copy feeds it, and
    # each hold node tracks alone with the latch idle, as in the f0 search.
    set lag_log [chip::run $caller $folder sample_lag "* sample lag at this draw
.include $env(SIGNOFF_HEADER)
.include $env(SIGNOFF_NETLIST)
VDD vdd 0 {vdd}
VREF vref 0 {vdd / 2}
IA 0 a dc 0 ac 1
XLOAD a vref 0 rload
CWZR a 0 10f
VS1 s1 0 {vdd}
VS3 s3 0 0
VSREF sref 0 0
XHOLD a vref s1 s3 sref h1 h3 vdd 0 samplehold
VSTROBE strobe 0 0
XLATCH strobe h1 h3 q qb vdd 0 strongarm
CQ q 0 5f
CQB qb 0 5f

[chip::control]
ac lin 1 1meg 1meg
let lag = tan(-ph(v(h1))) / (2 * pi * 1e6)
echo \"lag_h1 = \$&lag\"
alter vs1 dc = 0
alter vs3 dc = $env(SIGNOFF_VDD)
ac lin 1 1meg 1meg
let lag = tan(-ph(v(h3))) / (2 * pi * 1e6)
echo \"lag_h3 = \$&lag\"
.endc
.end
"]
    set lags [chip::figures_in $lag_log]
    foreach name {lag_h1 lag_h3} {
        if {![dict exists $lags $name] || [dict get $lags $name] <= 0} {
            puts stderr "$caller: the sample lag deck gave no positive $name"
            exit 1
        }
    }

    # Delay of each switch behind the falling edge of its control
    # The controls fall with the 1 ns edges of the logic's outputs, and each
    # switch's own gate drive is read where it crosses mid-supply.
    set half [expr {$env(SIGNOFF_VDD) / 2}]
    set delay_log [chip::run $caller $folder sample_delay "* sample delay at this draw
.include $env(SIGNOFF_HEADER)
.include $env(SIGNOFF_NETLIST)
VDD vdd 0 {vdd}
VREF vref 0 {vdd / 2}
VA a 0 {vdd / 2}
VS1 s1 0 pwl(0 {vdd} 100n {vdd} 101n 0)
VS3 s3 0 pwl(0 {vdd} 200n {vdd} 201n 0)
VSREF sref 0 pwl(0 {vdd} 300n {vdd} 301n 0)
XHOLD a vref s1 s3 sref h1 h3 vdd 0 samplehold

[chip::control]
tran 0.05n 400n
meas tran delay_s1 trig v(s1) val=$half fall=1 targ v(xhold.s1d) val=$half fall=1
meas tran delay_s3 trig v(s3) val=$half fall=1 targ v(xhold.s3d) val=$half fall=1
meas tran delay_sref trig v(sref) val=$half fall=1 targ v(xhold.srefd) val=$half fall=1
echo \"delay_s1 = \$&delay_s1\"
echo \"delay_s3 = \$&delay_s3\"
echo \"delay_sref = \$&delay_sref\"
.endc
.end
"]
    set delays [chip::figures_in $delay_log]
    foreach name {delay_s1 delay_s3 delay_sref} {
        if {![dict exists $delays $name] || [dict get $delays $name] <= 0 || [dict get $delays $name] > 100e-9} {
            puts stderr "$caller: the sample delay deck gave no $name from 0 to 100 ns"
            exit 1
        }
    }
    return [dict create latch_offset [expr {[dict get $figures offset_mv] * 1e-3}] \
        path_offset [expr {$at_zero / $rload + 0.5 * $trim_step}] trim_step $trim_step rload $rload \
        lag_h1 [dict get $lags lag_h1] lag_h3 [dict get $lags lag_h3] \
        delay_s1 [dict get $delays delay_s1] delay_s3 [dict get $delays delay_s3] \
        delay_sref [dict get $delays delay_sref]]
}

# Run the whole calibration on the model with the sequencer
# The injector, trim DAC, sample switches and latch stand as the behaviour of
# their blocks at this draw: the injector's ±Ib and the trim step follow the
# code as the bias DAC scales them, the path's offset is a current into node
# A, the switches open late and the hold nodes lag as the real ones do, and
# the latch decides h1 against h3 less its own offset. Returns the frozen
# code, the trim as read from its bits and the time of cal_done.
proc model::calibrate {caller folder parameters inputs} {
    global env
    set vdd $env(SIGNOFF_VDD)
    set threshold [expr {$vdd / 2}]
    set reset_release 1e-6
    set stop [expr {$reset_release + $chip::calibration_length}]
    dict with inputs {}
    set card [write_card $folder $parameters]
    chip::compile_logic $caller $folder
    chip::run $caller $folder calibration "* model calibration at this draw
.include $env(SIGNOFF_HEADER)
.include $env(SIGNOFF_NETLIST)
.include $folder/logic.spice
.include $card

VDD vdd 0 {vdd}
VCHIP chip 0 {vdd}
[chip::clock_and_reset $reset_release]
VZERO zero 0 0
XLOGIC clk rst_n cmp zero code0 code1 code2 code3 code4 code5 trim0 trim1 trim2 trim3 trim4 trim5
+ inj_en inj_pol s1 s3 sref strobe steer cal cal_done vdd 0 sesquad_logic

* code as a number
BCODE code 0 V = (v(code0) + 2 * v(code1) + 4 * v(code2) + 8 * v(code3) + 16 * v(code4) + 32 * v(code5)) / {vdd}

* filter, its input fed by the injector, the ilp copy on rload
[instance bq in a zr bp_sense code]
BINJ 0 in I = v(inj_en) / {vdd} * (2 * v(inj_pol) / {vdd} - 1) * 4u * (29.5 + v(code)) / 54
BTRIM 0 a I = $trim_step * (29.5 + v(code)) / (29.5 + 32) * (1 - 2 * v(trim5) / {vdd})
+ * ((v(trim0) + 2 * v(trim1) + 4 * v(trim2) + 8 * v(trim3) + 16 * v(trim4)) / {vdd} - 0.5 * v(cal) / {vdd})
BOFF 0 a I = $path_offset * (29.5 + v(code)) / (29.5 + 32)
VBP bp_sense 0 0
VREF vref 0 {vdd / 2}
RLOAD zr vref $rload

* sample switches and hold capacitors
* Each switch opens after its control by the delay of the real one, and
* each hold capacitor gives its node the track lag of the real switch, hold
* pair and latch input behind rload at this draw.
ACONTROLS \[%vd(s1 0) %vd(s3 0) %vd(sref 0)\] \[ds1 ds3 dsref\] controls_in
.model controls_in adc_bridge in_low={vdd / 2} in_high={vdd / 2}
ADELAY1 ds1 ds1_late delay_s1
ADELAY3 ds3 ds3_late delay_s3
ADELAYREF dsref dsref_late delay_sref
.model delay_s1 d_buffer rise_delay=$delay_s1 fall_delay=$delay_s1
.model delay_s3 d_buffer rise_delay=$delay_s3 fall_delay=$delay_s3
.model delay_sref d_buffer rise_delay=$delay_sref fall_delay=$delay_sref
ACONTROLS_LATE \[ds1_late ds3_late dsref_late\] \[%vd(s1_late 0) %vd(s3_late 0) %vd(sref_late 0)\] controls_out
.model controls_out dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
S1 zr h1 s1_late 0 sample
S3 zr h3 s3_late 0 sample
SREF vref h3 sref_late 0 sample
.model sample sw vt={vdd / 2} vh=0.1 ron=1k roff=1e12
CH1 h1 0 [expr {$lag_h1 / ($rload + 1e3)}]
CH3 h3 0 [expr {$lag_h3 / ($rload + 1e3)}]

* latch
BCMP cmp 0 V = {vdd} / 2 * (1 + tanh((v(h1) - v(h3) - $latch_offset) / 20u))

[chip::control]
[load]
tran 2n $stop 0 5n
wrdata $folder/calibration.txt v(cal_done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)
.endc
.end
"
    set table [measure::read_table [file join $folder calibration.txt]]
    if {[catch {measure::cross [dict get $table time] [dict get $table v(cal_done)] $threshold rising $reset_release} done_at]} {
        puts stderr "$caller: the model's calibration did not finish within [expr {$stop * 1e6}] us"
        exit 1
    }
    return [list [chip::bus $table code 6 $stop $threshold] [chip::bus $table trim 6 $stop $threshold] \
        [expr {$done_at - $reset_release}]]
}

# f0 and Q of the model at a code
proc model::f0_q {caller folder parameters code} {
    set card [write_card $folder $parameters]
    chip::run $caller $folder model_ac "* model ac at code $code
.include $card
VCODE code 0 $code
IIN 0 source dc 0 ac 1
VIN source in 0
[instance bq in a lp bp code]
VLP lp 0 0
VBP bp 0 0

[chip::control]
[load]
ac dec 200 10k 10meg
let h = i(vlp) / i(vin)
let h_re = real(h)
let h_im = imag(h)
let b = i(vbp) / i(vin)
let b_re = real(b)
let b_im = imag(b)
wrdata $folder/model_ac.txt h_re h_im b_re b_im
.endc
.end
"
    if {[catch {
        figures::table_f0_q [measure::read_table [file join $folder model_ac.txt]]
    } result]} {
        puts stderr "$caller: $result"
        exit 1
    }
    return $result
}
