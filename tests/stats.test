# stats.test -- otis::stats: worst, median, histogram, relerr.
#
# Each function is run on unequal inputs in both orders, so a version
# that returned the minimum where the maximum belongs (or the reverse),
# or that depended on the order of its input, fails.  Empty and garbled
# inputs must raise OTIS errors of kind STATS.

source [file join [file dirname [file normalize [info script]]] common.tcl]


# ---- worst ------------------------------------------------------------

test stats-worst-1 {negative element of greatest |value| first} -body {
    otis::stats::worst {-0.07 0.03}
} -result {value -0.07 index 0}

test stats-worst-2 {same values, other order: same value, its index} -body {
    otis::stats::worst {0.03 -0.07}
} -result {value -0.07 index 1}

test stats-worst-3 {positive worst: fails if worst returned the minimum} -body {
    list [otis::stats::worst {0.07 -0.03}] [otis::stats::worst {-0.03 0.07}]
} -result {{value 0.07 index 0} {value 0.07 index 1}}

test stats-worst-4 {worst in the middle of a longer list, both orders} -body {
    list [otis::stats::worst {0.01 -0.02 0.5 -0.4 0.3}] \
        [otis::stats::worst {0.3 -0.4 0.5 -0.02 0.01}]
} -result {{value 0.5 index 2} {value 0.5 index 2}}

test stats-worst-5 {not the largest signed value nor the smallest} -body {
    # max is 0.2, min is -0.1; the worst |error| is 0.2 here, and in the
    # second list the worst is the minimum -0.3 while the maximum is 0.2.
    list [dict get [otis::stats::worst {-0.1 0.2}] value] \
        [dict get [otis::stats::worst {0.2 -0.3}] value]
} -result {0.2 -0.3}

test stats-worst-6 {a tie takes the first element} -body {
    otis::stats::worst {0.05 -0.05}
} -result {value 0.05 index 0}

test stats-worst-7 {one element} -body {
    otis::stats::worst {-3}
} -result {value -3 index 0}

test stats-worst-8 {empty list errors} -body {
    ::otis_test::code {otis::stats::worst {}}
} -result {OTIS STATS 80}

test stats-worst-9 {garbled element errors} -body {
    list [::otis_test::code {otis::stats::worst {0.1 abc}}] \
        [::otis_test::code {otis::stats::worst {0.1 NaN}}] \
        [::otis_test::code {otis::stats::worst "0.1 \{0.2"}]
} -result {{OTIS STATS 81} {OTIS STATS 81} {OTIS STATS 81}}

# ---- median -----------------------------------------------------------

test stats-median-1 {odd count, two orders} -body {
    list [otis::stats::median {1 9 2}] [otis::stats::median {9 2 1}]
} -result {2 2}

test stats-median-2 {neither min nor max nor mean} -body {
    # min 1, max 100, mean 26.5: only the median is 3.
    list [otis::stats::median {100 3 1 4 2.5}] [otis::stats::median {1 2.5 4 3 100}]
} -result {3 3}

test stats-median-3 {even count: mean of the two middle values} -body {
    list [otis::stats::median {4 1 3 2}] [otis::stats::median {1 100 2 3}] \
        [otis::stats::median {3 2 100 1}]
} -result {2.5 2.5 2.5}

test stats-median-4 {negative values and numeric (not string) order} -body {
    list [otis::stats::median {-10 -2 -3}] [otis::stats::median {10 9 100}]
} -result {-3 10}

test stats-median-5 {one element} -body {
    otis::stats::median {0.4}
} -result 0.4

test stats-median-6 {empty list errors} -body {
    ::otis_test::code {otis::stats::median {}}
} -result {OTIS STATS 80}

test stats-median-7 {garbled input errors} -body {
    list [::otis_test::code {otis::stats::median {1 x 2}}] \
        [::otis_test::code {otis::stats::median {1 Inf 2}}] \
        [::otis_test::code {otis::stats::median "1 \{2"}] \
        [::otis_test::code {otis::stats::median {1 {2 3}}}]
} -result {{OTIS STATS 81} {OTIS STATS 81} {OTIS STATS 81} {OTIS STATS 81}}

# ---- histogram --------------------------------------------------------

test stats-histogram-1 {bins, counts and bars} -body {
    otis::stats::histogram {0.01 0.03 0.15 0.02} {0 0.1 0.2}
} -result "\[0, 0.1)    3  ###\n\[0.1, 0.2\]  1  #"

test stats-histogram-2 {the same values in another order give the same text} -body {
    expr {[otis::stats::histogram {0.15 0.02 0.03 0.01} {0 0.1 0.2}] eq
          [otis::stats::histogram {0.01 0.03 0.15 0.02} {0 0.1 0.2}]}
} -result 1

test stats-histogram-3 {inner edge goes up, last edge stays in the last bin} -body {
    otis::stats::histogram {0.1 0.2} {0 0.1 0.2}
} -result "\[0, 0.1)    0\n\[0.1, 0.2\]  2  ##"

test stats-histogram-4 {values outside the edges are counted, not dropped} -body {
    otis::stats::histogram {-1 0.05 7 8} {0 0.1}
} -result "< 0       1  #\n\[0, 0.1\]  1  #\n> 0.1     2  ##"

test stats-histogram-5 {bars scale to the width; a non-zero count keeps one #} -body {
    set lines [split [otis::stats::histogram [concat [lrepeat 120 0.5] 1.5] {0 1 2} 60] \n]
    lmap l $lines {string length [string trimleft [lindex [split $l " "] end] "0123456789"]}
} -result {60 1}

test stats-histogram-6 {edges in descending order (min and max swapped) error} -body {
    ::otis_test::code {otis::stats::histogram {0.05} {0.2 0.1 0}}
} -result {OTIS STATS 84}

test stats-histogram-7 {empty values or too few edges error} -body {
    list [::otis_test::code {otis::stats::histogram {} {0 1}}] \
        [::otis_test::code {otis::stats::histogram {0.5} {0}}] \
        [::otis_test::code {otis::stats::histogram {0.5} {}}] \
        [::otis_test::code {otis::stats::histogram {0.5} {1 1}}]
} -result {{OTIS STATS 80} {OTIS STATS 83} {OTIS STATS 83} {OTIS STATS 84}}

test stats-histogram-8 {garbled values or edges error} -body {
    list [::otis_test::code {otis::stats::histogram {0.5 oops} {0 1}}] \
        [::otis_test::code {otis::stats::histogram {0.5} {0 one}}] \
        [::otis_test::code {otis::stats::histogram "\{0.5" {0 1}}]
} -result {{OTIS STATS 81} {OTIS STATS 81} {OTIS STATS 81}}

# ---- relerr -----------------------------------------------------------

test stats-relerr-1 {surrogate above the reference} -body {
    otis::stats::relerr 1.1 1.0
} -match tol -result {0.1 1e-12}

test stats-relerr-2 {arguments swapped: another value, other sign} -body {
    otis::stats::relerr 1.0 1.1
} -match tol -result {-0.0909090909090909 1e-12}

test stats-relerr-3 {surrogate below; negative reference} -body {
    list [otis::stats::relerr 0.9 1.0] [otis::stats::relerr -2 -4]
} -match tol -result {{-0.1 -0.5} 1e-12}

test stats-relerr-4 {integers do not divide as integers} -body {
    otis::stats::relerr 3 2
} -result 0.5

test stats-relerr-5 {zero reference errors} -body {
    list [::otis_test::code {otis::stats::relerr 1 0}] \
        [::otis_test::code {otis::stats::relerr 1 0.0}] \
        [::otis_test::code {otis::stats::relerr 1 -0e0}]
} -result {{OTIS STATS 82} {OTIS STATS 82} {OTIS STATS 82}}

test stats-relerr-6 {empty or garbled arguments error} -body {
    list [::otis_test::code {otis::stats::relerr {} 1}] \
        [::otis_test::code {otis::stats::relerr 1 {}}] \
        [::otis_test::code {otis::stats::relerr 1pW 1}] \
        [::otis_test::code {otis::stats::relerr 1 NaN}]
} -result {{OTIS STATS 81} {OTIS STATS 81} {OTIS STATS 81} {OTIS STATS 81}}

cleanupTests
