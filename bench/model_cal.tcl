#!/usr/bin/env tclsh
# Calibration of the filter model at one mismatch draw

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root bench lib model.tcl]

chip::require model_cal {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD}
set run_dir $env(SIGNOFF_DIR)

# Feed the model from the short benches of this draw
set inputs [model::draw_inputs model_cal $run_dir]
set parameters [model::parameters model_cal [file join $run_dir cells]]

# Calibrate it and read f0 at the frozen code
lassign [model::calibrate model_cal $run_dir $parameters $inputs] code trim cal_time
lassign [model::f0_q model_cal $run_dir $parameters $code] f0

# Report
dict with inputs {}
set trim_signed [expr {$trim & 32 ? -($trim & 31) : $trim & 31}]
puts [format "latch_offset_mv = %.3f" [expr {$latch_offset * 1e3}]]
puts [format "path_offset_ua = %.4f" [expr {$path_offset * 1e6}]]
puts [format "trim_step_ua = %.4f" [expr {$trim_step * 1e6}]]
puts [format "sample_lag_ns = %.2f" [expr {max($lag_h1, $lag_h3) * 1e9}]]
puts [format "sample_delay_ns = %.2f" [expr {($delay_s1 + $delay_s3) / 2 * 1e9}]]
puts [format "code = %d" $code]
puts [format "code_margin = %d" [expr {min($code, 63 - $code)}]]
puts [format "trim = %d" $trim_signed]
puts [format "trim_residue_ua = %.4f" [expr {($path_offset + $trim_signed * $trim_step) * 1e6}]]
puts [format "cal_time_us = %.3f" [expr {$cal_time * 1e6}]]
puts [format "f0_error_pct = %.3f" [expr {($f0 / 1e6 - 1) * 100}]]
