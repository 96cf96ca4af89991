# ORFS report readers

package require json

namespace eval flow_reports {}

# Read a whole report file
proc flow_reports::read_text {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Read a metrics file into a dict
# json2dict ignores text after the first value and validate passes some broken
# files, so both must accept the text before it is used.
proc flow_reports::read_json {path} {
    set text [read_text $path]

    if {[string index [string trim $text] 0] ne "\{"} {
        error "$path holds no JSON object"
    }
    if {![json::validate $text] || [catch {json::json2dict $text} metrics]} {
        error "$path is not valid JSON"
    }
    return $metrics
}

# Fetch one numeric key
proc flow_reports::number {metrics key source} {
    if {![dict exists $metrics $key]} {
        error "$source has no $key"
    }
    set value [dict get $metrics $key]
    if {![regexp {^-?(0|[1-9][0-9]*)(\.[0-9]+)?([eE][+-]?[0-9]+)?$} $value]} {
        error "$source gives $key as '$value', not a number"
    }
    return $value
}

# Fetch one count
proc flow_reports::count {metrics key source} {
    set value [number $metrics $key $source]
    if {![regexp {^[0-9]+$} $value]} {
        error "$source gives $key as '$value', not a count"
    }
    return $value
}

# Read worst setup and hold slack in ns from 6_report.json
proc flow_reports::slacks {path} {
    set metrics [read_json $path]
    set name [file tail $path]
    return [list \
        [number $metrics finish__timing__setup__ws $name] \
        [number $metrics finish__timing__hold__ws $name]]
}

# Read the last violation count from the detailed router's log
proc flow_reports::log_violations {path} {
    set text [read_text $path]

    set found ""
    foreach line [split $text \n] {
        if {[regexp {Number of violations = (.*)$} $line -> value]} {
            set found [string trimright $value ". \t\r"]
        }
    }
    if {$found eq ""} {
        error "[file tail $path] has no 'Number of violations' line"
    }
    if {![regexp {^[0-9]+$} $found]} {
        error "[file tail $path] gives '$found' violations"
    }
    return $found
}

# Count routing DRC errors and antenna violations after detailed routing
# The DRC count is the worse of the metrics file and the log's last line, so a
# stale or partial metrics file cannot hide errors the router printed.
proc flow_reports::route_violations {json_path log_path} {
    set metrics [read_json $json_path]
    set name [file tail $json_path]
    set drc [count $metrics detailedroute__route__drc_errors $name]
    set nets [count $metrics detailedroute__antenna__violating__nets $name]
    set pins [count $metrics detailedroute__antenna__violating__pins $name]

    set logged [log_violations $log_path]
    if {$logged > $drc} {
        set drc $logged
    }
    return [expr {$drc + $nets + $pins}]
}
