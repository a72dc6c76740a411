# stats.tcl -- pure numeric helpers for the gates (S4.1, S4.2): worst
# error, median, a text histogram and relative error.  No SPICE, no
# session state.  Bad input raises otis::Error with kind STATS:
#   80  an empty list where values are needed
#   81  an element that is not a finite number
#   82  relerr against a reference of zero
#   83  histogram edges: fewer than two
#   84  histogram edges: not strictly ascending

namespace eval ::otis::stats {}

# Check that LIST is a non-empty list of finite numbers; WHAT names it in
# the message.  Returns LIST.
proc ::otis::stats::Numbers {what list} {
    if {[catch {llength $list} n]} {
        ::otis::Error STATS 81 "$what is not a list: '$list'"
    }
    if {$n == 0} {
        ::otis::Error STATS 80 "$what is empty"
    }
    set i 0
    foreach x $list {
        if {![Finite $x]} {
            ::otis::Error STATS 81 "$what: element $i '$x' is not a finite number"
        }
        incr i
    }
    return $list
}

# 1 when X is a finite number (Tcl's double syntax, no NaN or Inf).
proc ::otis::stats::Finite {x} {
    if {![string is double -strict $x]} {
        return 0
    }
    if {[catch {expr {double($x)}} d]} {
        return 0
    }
    # NaN is not equal to itself; Inf exceeds the largest double.
    return [expr {$d == $d && abs($d) <= 1.7976931348623157e308}]
}

# otis::stats::worst ERRORS
#   The element of greatest absolute value, signed as given:
#   dict {value V index I}.  On a tie the first such element is taken.
proc ::otis::stats::worst {errors} {
    Numbers "worst: the error list" $errors
    set best 0
    set bestabs -1.0
    set i 0
    foreach x $errors {
        set a [expr {abs(double($x))}]
        if {$a > $bestabs} {
            set best $i
            set bestabs $a
        }
        incr i
    }
    return [dict create value [lindex $errors $best] index $best]
}

# otis::stats::median VALUES
#   The middle value; for an even count the mean of the two middle values.
proc ::otis::stats::median {values} {
    Numbers "median: the value list" $values
    set s [lsort -real $values]
    set n [llength $s]
    set m [expr {$n / 2}]
    if {$n % 2} {
        return [lindex $s $m]
    }
    return [expr {([lindex $s [expr {$m - 1}]] + [lindex $s $m]) / 2.0}]
}

# otis::stats::histogram VALUES EDGES ?WIDTH?
#   Text histogram, one line a bin: "[lo, hi)  count  ###".  EDGES are
#   strictly ascending; bin k is [e_k, e_k+1), the last bin is closed
#   [e_n-1, e_n].  Values below the first edge or above the last are
#   not dropped: they are counted on a "< e_0" or "> e_n" line, printed
#   only when such values exist.  A bar has one # per value, scaled down
#   to WIDTH (default 60) when the largest count exceeds it; a non-zero
#   count always has at least one #.  Returns the text (lines joined by
#   newlines, no trailing newline).
proc ::otis::stats::histogram {values edges {width 60}} {
    Numbers "histogram: the value list" $values
    if {[catch {llength $edges} ne]} {
        ::otis::Error STATS 81 "histogram: the edge list is not a list: '$edges'"
    }
    if {$ne < 2} {
        ::otis::Error STATS 83 "histogram: needs at least two edges, got $ne ('$edges')"
    }
    Numbers "histogram: the edge list" $edges
    for {set k 1} {$k < $ne} {incr k} {
        if {!([lindex $edges $k] > [lindex $edges [expr {$k - 1}]])} {
            ::otis::Error STATS 84 "histogram: edges are not strictly ascending at [lindex $edges [expr {$k - 1}]], [lindex $edges $k]"
        }
    }
    set nbins [expr {$ne - 1}]
    set counts [lrepeat $nbins 0]
    set below 0
    set above 0
    set lo [lindex $edges 0]
    set hi [lindex $edges end]
    foreach x $values {
        if {$x < $lo} {
            incr below
            continue
        }
        if {$x > $hi} {
            incr above
            continue
        }
        # Last bin k with e_k <= x (x == hi lands in the last bin).
        set bin [expr {$nbins - 1}]
        for {set k 1} {$k < $nbins} {incr k} {
            if {$x < [lindex $edges $k]} {
                set bin [expr {$k - 1}]
                break
            }
        }
        lset counts $bin [expr {[lindex $counts $bin] + 1}]
    }
    set rows {}
    if {$below} {
        lappend rows [list "< [format %g $lo]" $below]
    }
    for {set k 0} {$k < $nbins} {incr k} {
        set close [expr {$k == $nbins - 1 ? "\]" : ")"}]
        lappend rows [list "\[[format %g [lindex $edges $k]], [format %g [lindex $edges [expr {$k + 1}]]]$close" [lindex $counts $k]]
    }
    if {$above} {
        lappend rows [list "> [format %g $hi]" $above]
    }
    set maxc [tcl::mathfunc::max {*}[lmap r $rows {lindex $r 1}]]
    set lw [tcl::mathfunc::max {*}[lmap r $rows {string length [lindex $r 0]}]]
    set cw [string length $maxc]
    set lines {}
    foreach r $rows {
        lassign $r label c
        if {$maxc > $width} {
            set bar [expr {$c == 0 ? 0 : max(1, int(round(double($c) * $width / $maxc)))}]
        } else {
            set bar $c
        }
        lappend lines [string trimright [format "%-*s  %*d  %s" $lw $label $cw $c [string repeat # $bar]]]
    }
    return [join $lines \n]
}

# otis::stats::relerr SURROGATE REFERENCE -> (s - r) / r.
proc ::otis::stats::relerr {surrogate reference} {
    foreach {what x} [list surrogate $surrogate reference $reference] {
        if {![Finite $x]} {
            ::otis::Error STATS 81 "relerr: $what '$x' is not a finite number"
        }
    }
    if {$reference == 0} {
        ::otis::Error STATS 82 "relerr: reference is zero (surrogate $surrogate)"
    }
    return [expr {(double($surrogate) - $reference) / double($reference)}]
}
