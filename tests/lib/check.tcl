# Test checks

set failures 0

# Report one result
proc report {ok name detail} {
    global failures
    if {$ok} {
        puts "  ok    $name ($detail)"
    } else {
        puts "  FAIL  $name ($detail)"
        incr failures
    }
}

# Check a condition in the caller's scope
proc check {name condition} {
    global failures
    if {[uplevel 1 [list expr $condition]]} {
        puts "  ok    $name"
    } else {
        puts "  FAIL  $name"
        incr failures
    }
}

# Check a value against a tolerance
proc near {name value expected tolerance} {
    report [expr {abs($value - $expected) <= $tolerance}] $name \
        [expr {abs($value - $expected) <= $tolerance ? $value : "$value, expected $expected within $tolerance"}]
}

# Check that a script fails
proc must_fail {name script} {
    if {[catch {uplevel 1 $script} message]} {
        report 1 $name $message
    } else {
        report 0 $name "no error"
    }
}

# Write a scratch input into a folder and return its path
proc scratch_file {folder name text} {
    set path [file join $folder $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}
