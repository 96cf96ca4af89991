# Rational fit of AC responses

namespace eval rational {
    # Largest fit error of an output against its own peak magnitude
    variable tolerance 0.001
    # Orders of the common denominator tried, lowest first
    variable orders {2 3 4 5 6 7 8}
    # The dominant pair of two neighbouring orders must agree this well
    variable f0_agreement 0.002
    variable q_agreement 0.01
}

# Solve an overdetermined real system in the least-squares sense
# The matrix is given as a list of columns. Each column is scaled to unit
# norm before Householder QR, because powers of s spread the columns over
# many decades.
proc rational::least_squares {columns rhs} {
    set rows [llength $rhs]
    set count [llength $columns]
    if {$count == 0 || $rows < $count} {
        error "least_squares: $rows equations for $count unknowns"
    }
    set scales {}
    set scaled {}
    foreach column $columns {
        if {[llength $column] != $rows} {
            error "least_squares: a column has [llength $column] rows, not $rows"
        }
        set norm 0.0
        foreach value $column {
            set norm [expr {$norm + $value * $value}]
        }
        set norm [expr {sqrt($norm)}]
        if {$norm == 0} {
            error "least_squares: a column is zero"
        }
        lappend scales $norm
        set column_scaled {}
        foreach value $column {
            lappend column_scaled [expr {$value / $norm}]
        }
        lappend scaled $column_scaled
    }

    # Reduce to upper triangular form
    set b $rhs
    for {set j 0} {$j < $count} {incr j} {
        set x [lrange [lindex $scaled $j] $j end]
        set norm 0.0
        foreach value $x {
            set norm [expr {$norm + $value * $value}]
        }
        set norm [expr {sqrt($norm)}]
        if {$norm < 1e-13} {
            error "least_squares: the columns are linearly dependent"
        }
        set alpha [expr {[lindex $x 0] > 0 ? -$norm : $norm}]
        lset x 0 [expr {[lindex $x 0] - $alpha}]
        set vnorm 0.0
        foreach value $x {
            set vnorm [expr {$vnorm + $value * $value}]
        }
        set v {}
        set vnorm [expr {sqrt($vnorm)}]
        foreach value $x {
            lappend v [expr {$value / $vnorm}]
        }
        for {set k $j} {$k < $count} {incr k} {
            lset scaled $k [reflect $v [lindex $scaled $k] $j]
        }
        set b [reflect $v $b $j]
    }

    # Substitute back and undo the scaling
    set solution [lrepeat $count 0.0]
    for {set j [expr {$count - 1}]} {$j >= 0} {incr j -1} {
        set sum [lindex $b $j]
        for {set k [expr {$j + 1}]} {$k < $count} {incr k} {
            set sum [expr {$sum - [lindex $scaled $k $j] * [lindex $solution $k]}]
        }
        lset solution $j [expr {$sum / [lindex $scaled $j $j]}]
    }
    set result {}
    foreach value $solution scale $scales {
        lappend result [expr {$value / $scale}]
    }
    return $result
}

# Reflect the entries of a vector from index j on in the unit vector v
proc rational::reflect {v vector j} {
    set tail [lrange $vector $j end]
    set dot 0.0
    foreach vi $v ti $tail {
        set dot [expr {$dot + $vi * $ti}]
    }
    set updated [lrange $vector 0 [expr {$j - 1}]]
    foreach vi $v ti $tail {
        lappend updated [expr {$ti - 2.0 * $dot * $vi}]
    }
    return $updated
}

# Evaluate a real polynomial, lowest power first, at a complex point
proc rational::polyval {coefficients re im} {
    set value_re 0.0
    set value_im 0.0
    foreach coefficient [lreverse $coefficients] {
        set next_re [expr {$value_re * $re - $value_im * $im + $coefficient}]
        set value_im [expr {$value_re * $im + $value_im * $re}]
        set value_re $next_re
    }
    return [list $value_re $value_im]
}

# Find the roots of a real polynomial, lowest power first
# Durand-Kerner iteration on the monic polynomial, from points on a circle
# of the roots' mean radius.
proc rational::roots {coefficients} {
    while {[llength $coefficients] > 1 && [lindex $coefficients end] == 0} {
        set coefficients [lrange $coefficients 0 end-1]
    }
    set degree [expr {[llength $coefficients] - 1}]
    if {$degree < 1} {
        error "roots: the polynomial is constant"
    }
    set lead [lindex $coefficients end]
    set monic {}
    foreach coefficient $coefficients {
        lappend monic [expr {double($coefficient) / $lead}]
    }
    set radius [expr {pow(abs([lindex $monic 0]), 1.0 / $degree)}]
    if {$radius == 0} {
        set radius 1.0
    }
    set points {}
    for {set k 0} {$k < $degree} {incr k} {
        set angle [expr {2 * acos(-1) * ($k + 0.25) / $degree}]
        lappend points [list [expr {$radius * cos($angle)}] [expr {$radius * sin($angle)}]]
    }
    for {set iteration 0} {$iteration < 2000} {incr iteration} {
        set largest 0.0
        set next {}
        foreach point $points {
            lassign $point re im
            lassign [polyval $monic $re $im] p_re p_im
            set d_re 1.0
            set d_im 0.0
            foreach other $points {
                if {$other eq $point} {
                    continue
                }
                set diff_re [expr {$re - [lindex $other 0]}]
                set diff_im [expr {$im - [lindex $other 1]}]
                set t [expr {$d_re * $diff_re - $d_im * $diff_im}]
                set d_im [expr {$d_re * $diff_im + $d_im * $diff_re}]
                set d_re $t
            }
            set norm [expr {$d_re * $d_re + $d_im * $d_im}]
            if {$norm == 0} {
                set norm 1e-300
            }
            set step_re [expr {($p_re * $d_re + $p_im * $d_im) / $norm}]
            set step_im [expr {($p_im * $d_re - $p_re * $d_im) / $norm}]
            set largest [expr {max($largest, hypot($step_re, $step_im) / max(hypot($re, $im), 1e-300))}]
            lappend next [list [expr {$re - $step_re}] [expr {$im - $step_im}]]
        }
        set points $next
        if {$largest < 1e-14} {
            return $points
        }
    }
    error "roots: no convergence for degree $degree"
}

# Fit responses that share one denominator
# Each response is a list of {re im} pairs on the frequencies. Sanathanan-
# Koerner iteration: the denominator D(s) = 1 + d1 s + ... + dn s^n and one
# numerator of order n - 1 per response are refitted with the weight
# 1/|D| of the previous pass. s is normalised to the geometric centre of the
# frequencies. Returns the normalising frequency, the denominator, the
# numerators and the largest error of any response against its peak.
proc rational::fit {frequencies responses order} {
    set scale [expr {sqrt([lindex $frequencies 0] * [lindex $frequencies end])}]
    set denominator [concat 1.0 [lrepeat $order 0.0]]
    set count [llength $responses]
    for {set pass 0} {$pass < 30} {incr pass} {
        set unknowns [expr {$count * $order + $order}]
        for {set c 0} {$c < $unknowns} {incr c} {
            set column($c) {}
        }
        set rhs {}
        set index 0
        foreach f $frequencies {
            set x [expr {$f / $scale}]
            lassign [polyval $denominator 0.0 $x] d_re d_im
            set weight [expr {1.0 / hypot($d_re, $d_im)}]

            # Powers of s = jx
            set powers {}
            set p_re 1.0
            set p_im 0.0
            for {set k 0} {$k <= $order} {incr k} {
                lappend powers [list $p_re $p_im]
                set t [expr {-$p_im * $x}]
                set p_im [expr {$p_re * $x}]
                set p_re $t
            }

            # Real part, then imaginary part of each response's equation
            for {set r 0} {$r < $count} {incr r} {
                lassign [lindex $responses $r $index] h_re h_im
                foreach part {0 1} {
                    set c 0
                    for {set o 0} {$o < $count} {incr o} {
                        for {set k 0} {$k < $order} {incr k} {
                            lappend column($c) [expr {$o == $r ? $weight * [lindex $powers $k $part] : 0.0}]
                            incr c
                        }
                    }
                    for {set k 1} {$k <= $order} {incr k} {
                        lassign [lindex $powers $k] s_re s_im
                        if {$part == 0} {
                            lappend column($c) [expr {-$weight * ($h_re * $s_re - $h_im * $s_im)}]
                        } else {
                            lappend column($c) [expr {-$weight * ($h_re * $s_im + $h_im * $s_re)}]
                        }
                        incr c
                    }
                    lappend rhs [expr {$weight * ($part == 0 ? $h_re : $h_im)}]
                }
            }
            incr index
        }
        set columns {}
        for {set c 0} {$c < $unknowns} {incr c} {
            lappend columns $column($c)
        }
        set solution [least_squares $columns $rhs]
        set numerators {}
        for {set r 0} {$r < $count} {incr r} {
            lappend numerators [lrange $solution [expr {$r * $order}] [expr {$r * $order + $order - 1}]]
        }
        set updated [concat 1.0 [lrange $solution [expr {$count * $order}] end]]
        set change 0.0
        foreach new $updated old $denominator {
            set change [expr {max($change, abs($new - $old) / max(abs($new), 1e-12))}]
        }
        set denominator $updated
        if {$change < 1e-9} {
            break
        }
    }

    # Largest error of each response against its peak
    set worst 0.0
    for {set r 0} {$r < $count} {incr r} {
        set peak 0.0
        set largest 0.0
        foreach f $frequencies pair [lindex $responses $r] {
            lassign $pair h_re h_im
            set x [expr {$f / $scale}]
            lassign [polyval [lindex $numerators $r] 0.0 $x] n_re n_im
            lassign [polyval $denominator 0.0 $x] d_re d_im
            set norm [expr {$d_re * $d_re + $d_im * $d_im}]
            set fit_re [expr {($n_re * $d_re + $n_im * $d_im) / $norm}]
            set fit_im [expr {($n_im * $d_re - $n_re * $d_im) / $norm}]
            set peak [expr {max($peak, hypot($h_re, $h_im))}]
            set largest [expr {max($largest, hypot($fit_re - $h_re, $fit_im - $h_im))}]
        }
        if {$peak == 0} {
            error "fit: response [expr {$r + 1}] is zero"
        }
        set worst [expr {max($worst, $largest / $peak)}]
    }
    return [list $scale $denominator $numerators $worst]
}

# Find the dominant complex pole pair of a fit
# A pair weighs the peak that it adds to the responses, the magnitude of its
# residue over its distance from the imaginary axis, summed over the
# responses. Returns its natural frequency in Hz and its Q.
proc rational::dominant_pair {scale denominator numerators} {
    set best {}
    set derivative {}
    set power 1
    foreach coefficient [lrange $denominator 1 end] {
        lappend derivative [expr {$power * $coefficient}]
        incr power
    }
    foreach pole [roots $denominator] {
        lassign $pole re im
        if {$im <= 1e-9 * hypot($re, $im)} {
            continue
        }
        lassign [polyval $derivative $re $im] dd_re dd_im
        set weight 0.0
        foreach numerator $numerators {
            lassign [polyval $numerator $re $im] n_re n_im
            set weight [expr {$weight + hypot($n_re, $n_im) / hypot($dd_re, $dd_im) / max(abs($re), 1e-12)}]
        }
        if {$best eq {} || $weight > [lindex $best 0]} {
            set best [list $weight $re $im]
        }
    }
    if {$best eq {}} {
        error "dominant_pair: the fit has no complex pole pair"
    }
    lassign $best weight re im
    if {$re >= 0} {
        error "dominant_pair: the dominant pair lies in the right half plane"
    }
    set magnitude [expr {hypot($re, $im)}]
    return [list [expr {$magnitude * $scale}] [expr {$magnitude / (-2.0 * $re)}]]
}

# Natural frequency and Q of the dominant pole pair of responses
# The responses share their poles and are fitted from the lowest order up.
# The pair of an order whose fit lies within the tolerance is taken once the
# next order gives the same pair, so that a pair that depends on the order
# chosen fails rather than passes. Where the next order moves it, that order
# becomes the candidate in turn.
proc rational::pole_pair {frequencies responses} {
    variable tolerance
    variable orders
    variable f0_agreement
    variable q_agreement
    if {[llength $frequencies] < 10} {
        error "pole_pair: needs ten points or more"
    }
    if {[llength $responses] == 0} {
        error "pole_pair: no response"
    }
    foreach response $responses {
        if {[llength $response] != [llength $frequencies]} {
            error "pole_pair: a response has [llength $response] points, not [llength $frequencies]"
        }
        foreach pair $response {
            if {[llength $pair] != 2 || ![string is double -strict [lindex $pair 0]]
                    || ![string is double -strict [lindex $pair 1]]} {
                error "pole_pair: '$pair' is not a complex value"
            }
        }
    }
    set previous [lindex $frequencies 0]
    foreach f [lrange $frequencies 1 end] {
        if {![string is double -strict $f] || $f <= $previous} {
            error "pole_pair: the frequencies do not rise"
        }
        set previous $f
    }
    set candidate {}
    set errors {}
    set moves {}
    foreach order [concat $orders [expr {[lindex $orders end] + 1}]] {
        # A next order whose columns are dependent has nothing more to fit
        if {[catch {fit $frequencies $responses $order} result]} {
            if {$candidate ne {} && [string match "*linearly dependent*" $result]} {
                return [lrange $candidate 1 2]
            }
            error $result
        }
        lassign $result scale denominator numerators worst
        lappend errors [format "%d: %.2g" $order $worst]
        set pair {}
        catch {dominant_pair $scale $denominator $numerators} pair

        # Compare with the candidate of the order below
        if {$candidate ne {} && [llength $pair] == 2} {
            lassign $candidate below first_f0 first_q
            lassign $pair f0 q
            if {abs($f0 / $first_f0 - 1) <= $f0_agreement && abs($q / $first_q - 1) <= $q_agreement} {
                return [list $first_f0 $first_q]
            }
            lappend moves [format "orders %d and %d give %.5g Hz, Q %.4f and %.5g Hz, Q %.4f" \
                $below $order $first_f0 $first_q $f0 $q]
        }
        set candidate {}
        if {$worst <= $tolerance && $order <= [lindex $orders end]} {
            if {[llength $pair] != 2} {
                error "pole_pair: order $order: $pair"
            }
            set candidate [concat $order $pair]
        }
    }
    if {[llength $moves]} {
        error "pole_pair: no two neighbouring orders agree ([join $moves {; }])"
    }
    error "pole_pair: no order fits within [expr {$tolerance * 100}]% (order: error [join $errors {, }])"
}
