# table.test -- otis::table: interval, interp1, interp2 and `at` (which
# interp2 calls), save and load; and learn's kept tables (the
# tables read from a deck kept beside its output in the deck cache).
#
# The helpers are pure: they are tested on a made-up 3x4 table whose
# values are all different (so a swapped index or axis gives another
# number).  Each expected value is worked out in the test's comment from
# the interpolation formulas below, not by calling the code under test.
# Off-grid points are asked in both axes, in the first and in the last
# interval of each, with different fractions along x and y (so that the
# two fractions changing places gives another number).  mix interpolates
# geometrically when both values have the same sign and neither is 0,
# linearly otherwise; interp2 interpolates along y within the two rows
# first, then along x.
#
#   gridx (rows)    {0 0.2 0.6}
#   gridy (columns) {0 0.1 0.3 0.7}
#
#              y=0      y=0.1    y=0.3    y=0.7
#   x=0        1e-12    2e-12    8e-12    32e-12
#   x=0.2      3e-12    6e-12   -2e-12     0
#   x=0.6      9e-12   27e-12   -5e-12     4e-12
#
# The corners 1e-12, 32e-12, 9e-12, 4e-12 all differ.

source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval ::table_test {
    variable gx {0 0.2 0.6}
    variable gy {0 0.1 0.3 0.7}
    variable v {
        {1e-12 2e-12 8e-12 32e-12}
        {3e-12 6e-12 -2e-12 0}
        {9e-12 27e-12 -5e-12 4e-12}
    }
    variable dir [file join $::env(OTIS_RUN_DIR) table_test]

    proc at {x y} {
        variable gx
        variable gy
        variable v
        return [otis::table::interp2 $gx $gy $v $x $y]
    }
}

# ---- interval ----------------------------------------------------------

test table-interval-1 {interior points, both axes} -body {
    list [otis::table::interval $table_test::gx 0.1] [otis::table::interval $table_test::gx 0.45] \
        [otis::table::interval $table_test::gy 0.05] [otis::table::interval $table_test::gy 0.2] \
        [otis::table::interval $table_test::gy 0.5]
} -result {0 1 0 1 2}

test table-interval-2 {exactly on each grid point: its own index, the last point the last interval} -body {
    list [lmap x $table_test::gx {otis::table::interval $table_test::gx $x}] \
        [lmap y $table_test::gy {otis::table::interval $table_test::gy $y}]
} -result {{0 1 1} {0 1 2 2}}

test table-interval-3 {outside the grid, below and above, both axes} -body {
    list [::otis_test::code {otis::table::interval $table_test::gx -0.01}] \
        [::otis_test::code {otis::table::interval $table_test::gx 0.61}] \
        [::otis_test::code {otis::table::interval $table_test::gy -0.1}] \
        [::otis_test::code {otis::table::interval $table_test::gy 0.8}]
} -result {{OTIS TABLE 91} {OTIS TABLE 91} {OTIS TABLE 91} {OTIS TABLE 91}}

test table-interval-4 {just past the last point errors (1e-6 past, beyond the 1e-9 span tolerance)} -body {
    list [::otis_test::code {otis::table::interval $table_test::gx [expr {0.6 + 1e-6}]}] \
        [::otis_test::code {otis::table::interval $table_test::gy [expr {0.7 + 1e-6}]}] \
        [::otis_test::code {otis::table::interval $table_test::gy -1e-6}]
} -result {{OTIS TABLE 91} {OTIS TABLE 91} {OTIS TABLE 91}}

test table-interval-5 {a rounding step past the last point is on the last point} -body {
    list [otis::table::interval $table_test::gy [expr {0.7 * (1 + 1e-12)}]] \
        [otis::table::interval $table_test::gx [expr {0.1 + 0.2 + 0.3}]]
} -result {2 1}

test table-interval-6 {a grid of 1 point (or none) errors} -body {
    list [::otis_test::code {otis::table::interval {0.5} 0.5}] \
        [::otis_test::code {otis::table::interval {} 0}]
} -result {{OTIS TABLE 90} {OTIS TABLE 90}}

test table-interval-7 {the error message names the value and the grid} -body {
    catch {otis::table::interval $table_test::gy 0.75} msg
    list [string match *0.75* $msg] [string match *0..0.7* $msg]
} -result {1 1}

# ---- interp1 -------------------------------------------------------------

test table-interp1-1 {on each grid point: the value there} -body {
    lmap y $table_test::gy {otis::table::interp1 $table_test::gy {1e-12 2e-12 8e-12 32e-12} $y}
} -match tol -result {{1e-12 2e-12 8e-12 32e-12} 1e-12}

test table-interp1-2 {geometric between two positive values (t = 0.25: 1*16^0.25 = 2)} -body {
    otis::table::interp1 {0 1} {1e-12 16e-12} 0.25
} -match tol -result {2e-12 1e-12}

test table-interp1-3 {geometric between two negative values (t = 0.25: -(4^0.25))} -body {
    otis::table::interp1 {0 1} {-1e-12 -4e-12} 0.25
} -match tol -result {-1.4142135623730951e-12 1e-12}

test table-interp1-4 {linear when the signs differ (t = 0.5: (-1 + 3)/2 = 1)} -body {
    otis::table::interp1 {0 1} {-1e-12 3e-12} 0.5
} -match tol -result {1e-12 1e-12}

test table-interp1-5 {linear when a value is 0, at either end (t = 0.25)} -body {
    list [otis::table::interp1 {0 1} {0 4e-12} 0.25] [otis::table::interp1 {0 1} {4e-12 0} 0.25]
} -match tol -result {{1e-12 3e-12} 1e-12}

test table-interp1-6 {non-uniform grid, an inner interval and the last one} -body {
    # 0.2 lies mid-way in [0.1, 0.3]: sqrt(2*8) = 4; 0.5 mid-way in
    # [0.3, 0.7]: sqrt(8*32) = 16.
    list [otis::table::interp1 $table_test::gy {1e-12 2e-12 8e-12 32e-12} 0.2] \
        [otis::table::interp1 $table_test::gy {1e-12 2e-12 8e-12 32e-12} 0.5]
} -match tol -result {{4e-12 16e-12} 1e-12}

test table-interp1-7 {outside the grid, a 1-point grid and a length mismatch error} -body {
    list [::otis_test::code {otis::table::interp1 {0 1} {1 2} 1.5}] \
        [::otis_test::code {otis::table::interp1 {0 1} {1 2} -0.5}] \
        [::otis_test::code {otis::table::interp1 {0.5} {1} 0.5}] \
        [::otis_test::code {otis::table::interp1 {0 1 2} {1 2} 0.5}]
} -result {{OTIS TABLE 91} {OTIS TABLE 91} {OTIS TABLE 90} {OTIS TABLE 92}}

# ---- interp2 -------------------------------------------------------------

test table-interp2-1 {on every grid point: the value there} -body {
    set out {}
    foreach x $table_test::gx row $table_test::v {
        foreach y $table_test::gy want $row {
            set got [table_test::at $x $y]
            if {abs($got - $want) > 1e-9 * abs($want)} {lappend out "($x,$y): $got, not $want"}
        }
    }
    set out
} -result {}

test table-interp2-2 {on the last point of both axes} -body {
    table_test::at 0.6 0.7
} -match tol -result {4e-12 1e-12}

test table-interp2-3 {off the grid in both axes, all positive: geometric both ways} -body {
    # x = 0.05 (tx = 0.25), y = 0.025 (ty = 0.25):
    #   row 0: 1^0.75 * 2^0.25 = 2^0.25;  row 1: 3^0.75 * 6^0.25 = 3 * 2^0.25
    #   then 2^0.25^0.75 * (3*2^0.25)^0.25 = 6^0.25 = 1.5650845800732873
    table_test::at 0.05 0.025
} -match tol -result {1.5650845800732873e-12 1e-9}

test table-interp2-4 {off the grid, signs differ in one row: linear there, geometric elsewhere} -body {
    # x = 0.15 (tx = 0.75), y = 0.2 (ty = 0.5):
    #   row 0: sqrt(2*8) = 4 (geometric);  row 1: (6 + -2)/2 = 2 (linear)
    #   then 4^0.25 * 2^0.75 = 2^1.25 = 2.378414230005442
    table_test::at 0.15 0.2
} -match tol -result {2.378414230005442e-12 1e-9}

test table-interp2-5 {in the last interval of each axis (a 0, then mixed signs: linear)} -body {
    # x = 0.5 (last interval, tx = 0.75), y = 0.6 (last interval, ty = 0.75):
    #   row 1: 0.25*-2 + 0.75*0 = -0.5;  row 2: 0.25*-5 + 0.75*4 = 1.75
    #   then 0.25*-0.5 + 0.75*1.75 = 1.1875.  (Along x first it would be
    #   about 1.256: the order y-then-x is checked too.)
    table_test::at 0.5 0.6
} -match tol -result {1.1875e-12 1e-9}

test table-interp2-6 {on a y grid point, off in x, both negative: geometric with sign} -body {
    # y = 0.3 (ty = 0): row 1 -2, row 2 -5; x = 0.4 (tx = 0.5): -sqrt(10)
    table_test::at 0.4 0.3
} -match tol -result {-3.1622776601683795e-12 1e-9}

test table-interp2-7 {on the last x point, off in y} -body {
    # x = 0.6 (last interval, tx = 1), y = 0.5 (ty = 0.5):
    #   row 1: (-2 + 0)/2 = -1;  row 2: (-5 + 4)/2 = -0.5;  tx = 1 gives -0.5
    table_test::at 0.6 0.5
} -match tol -result {-0.5e-12 1e-9}

test table-interp2-8 {on the last y point, off in x} -body {
    # y = 0.7 (ty = 1): row 0 32, row 1 0; x = 0.1 (tx = 0.5): linear 16
    table_test::at 0.1 0.7
} -match tol -result {16e-12 1e-9}

test table-interp2-9 {outside the grid in x, in y, and just past the last point} -body {
    list [::otis_test::code {table_test::at -0.01 0.2}] \
        [::otis_test::code {table_test::at 0.61 0.2}] \
        [::otis_test::code {table_test::at 0.1 -0.01}] \
        [::otis_test::code {table_test::at 0.1 0.71}] \
        [::otis_test::code {table_test::at [expr {0.6 + 1e-6}] 0.7}] \
        [::otis_test::code {table_test::at 0.6 [expr {0.7 + 1e-6}]}]
} -result {{OTIS TABLE 91} {OTIS TABLE 91} {OTIS TABLE 91} {OTIS TABLE 91} {OTIS TABLE 91} {OTIS TABLE 91}}

test table-interp2-10 {a grid of 1 point errors} -body {
    list [::otis_test::code {otis::table::interp2 {0.5} $table_test::gy {{1 2 3 4}} 0.5 0.2}] \
        [::otis_test::code {otis::table::interp2 {0 1} {0.5} {{1} {2}} 0.5 0.5}]
} -result {{OTIS TABLE 90} {OTIS TABLE 90}}

test table-interp2-11 {wrong row length (short or long) in a row the point uses errors} -body {
    set short $table_test::v
    lset short 1 {3e-12 6e-12 -2e-12}
    set long $table_test::v
    lset long 2 {9e-12 27e-12 -5e-12 4e-12 1e-12}
    list [::otis_test::code {otis::table::interp2 $table_test::gx $table_test::gy $short 0.1 0.2}] \
        [::otis_test::code {otis::table::interp2 $table_test::gx $table_test::gy $long 0.5 0.2}]
} -result {{OTIS TABLE 92} {OTIS TABLE 92}}

test table-interp2-12 {wrong number of rows errors} -body {
    ::otis_test::code {otis::table::interp2 $table_test::gx $table_test::gy [lrange $table_test::v 0 1] 0.1 0.2}
} -result {OTIS TABLE 92}

test table-interp2-13 {a short row away from the point asked errors too} -body {
    # interp2 checks the length of every row before it interpolates, not
    # only the two rows it uses: x = 0.1 uses rows 0 and 1, and row 2 is
    # short.
    set short $table_test::v
    lset short 2 {9e-12 27e-12}
    ::otis_test::code {otis::table::interp2 $table_test::gx $table_test::gy $short 0.1 0.2}
} -result {OTIS TABLE 92}

test table-interp2-14 {off the grid in both axes, first interval of each, different fractions} -body {
    # x = 0.05 (tx = 0.25), y = 0.075 (ty = 0.75), all positive:
    #   row 0: 1^0.25 * 2^0.75 = 2^0.75;  row 1: 3^0.25 * 6^0.75 = 3 * 2^0.75
    #   then (2^0.75)^0.75 * (3 * 2^0.75)^0.25 = 2^0.75 * 3^0.25 = 2.213363839400643
    #   (tx and ty changing places would give 2^0.25 * 3^0.75 = 2.71)
    table_test::at 0.05 0.075
} -match tol -result {2.213363839400643e-12 1e-9}

test table-interp2-15 {off the grid in both axes, last interval of each, different fractions} -body {
    # x = 0.5 (tx = 0.75), y = 0.4 (ty = 0.25):
    #   row 1: -2 and 0, linear: 0.75*-2 + 0.25*0 = -1.5
    #   row 2: -5 and 4, linear: 0.75*-5 + 0.25*4 = -2.75
    #   then both negative, geometric: -(1.5^0.25 * 2.75^0.75) = -2.3633189381010813
    #   (tx and ty changing places would give 0.0625)
    table_test::at 0.5 0.4
} -match tol -result {-2.3633189381010813e-12 1e-9}

test table-interp2-16 {off the grid in both axes, last interval in x, first in y} -body {
    # x = 0.5 (tx = 0.75), y = 0.025 (ty = 0.25):
    #   row 1: 3^0.75 * 6^0.25 = 3 * 2^0.25;  row 2: 9^0.75 * 27^0.25 = 3^2.25
    #   then (3 * 2^0.25)^0.25 * (3^2.25)^0.75 = 3^1.9375 * 2^0.0625 = 8.774791497311226
    table_test::at 0.5 0.025
} -match tol -result {8.774791497311226e-12 1e-9}

test table-interp2-17 {off the grid in both axes, first interval in x, last in y} -body {
    # x = 0.05 (tx = 0.25), y = 0.6 (ty = 0.75):
    #   row 0: 8^0.25 * 32^0.75 = 2^4.5;  row 1: -2 and 0, linear: -0.5
    #   then signs differ, linear: 0.75 * 2^4.5 + 0.25 * -0.5 = 16.845562748477143
    table_test::at 0.05 0.6
} -match tol -result {16.845562748477143e-12 1e-9}

test table-interp1-8 {geometric off the grid in the last interval, away from its middle} -body {
    # y = 0.4 in [0.3, 0.7] (t = 0.25): 8^0.75 * 32^0.25 = 2^2.25 * 2^1.25
    #   = 2^3.5 = 11.313708498984761 (the two ends changing places would
    #   give 2^4.5)
    otis::table::interp1 $table_test::gy {1e-12 2e-12 8e-12 32e-12} 0.4
} -match tol -result {11.313708498984761e-12 1e-9}

test table-currents-1 {currents: the four terminal tables at one point} -body {
    set t [dict create grid {0 0.35 0.7} \
        Id {{1e-12 2e-12 4e-12} {1e-12 1e-12 2e-12} {0 1e-12 1e-12}} \
        Is {{-1e-12 -2e-12 -4e-12} {-1e-12 -1e-12 -2e-12} {0 -1e-12 -1e-12}} \
        Ig {{1e-15 1e-15 1e-15} {1e-15 1e-15 1e-15} {1e-15 1e-15 1e-15}} \
        Ib {{-1e-15 -1e-15 -1e-15} {-1e-15 -1e-15 -1e-15} {-1e-15 -1e-15 -1e-15}}]
    set c [otis::table::currents $t 0 0.7]
    list [dict get $c d] [dict get $c s] [dict get $c g] [dict get $c b]
} -match tol -result {{4e-12 -4e-12 1e-15 -1e-15} 1e-9}

# ---- the fast path (at, index, grid_info, prepare) ---------------------------
# predict reads its tables through `at`: the same value as interp2 to the
# last bit, with the rows checked once (prepare: the number of rows) or
# where read (at: the two rows used).

namespace eval ::table_test {
    proc fast {x y} {
        variable gx
        variable gy
        variable v
        lindex [otis::table::at [otis::table::grid_info $gx] [otis::table::grid_info $gy] [list $v] $x $y] 0
    }
    # Points asked: every grid point, the last point of both axes, and
    # off the grid in both axes in the first and the last interval of
    # each, with different fractions (the points of interp2's tests).
    variable points {
        {0.05 0.075} {0.5 0.4} {0.5 0.025} {0.05 0.6} {0.05 0.025} {0.15 0.2}
        {0.5 0.6} {0.4 0.3} {0.6 0.5} {0.1 0.7} {0.6 0.7} {0.6 0.0} {0.0 0.7}
    }
}

# A reference written here, not the code under test: the interval by a
# scan of the grid (the last i with grid(i) <= x, at most n-2), mix as
# the header above says, along y in the two rows, then along x.
proc ::table_test::ref_index {grid x} {
    set i 0
    for {set k 0} {$k <= [llength $grid] - 2} {incr k} {
        if {[lindex $grid $k] <= $x} {set i $k}
    }
    return $i
}
proc ::table_test::ref_mix {a b t} {
    if {$a > 0 && $b > 0} {return [expr {exp((1.0 - $t) * log($a) + $t * log($b))}]}
    if {$a < 0 && $b < 0} {return [expr {-exp((1.0 - $t) * log(-$a) + $t * log(-$b))}]}
    return [expr {(1.0 - $t) * $a + $t * $b}]
}
proc ::table_test::ref {gx gy v x y} {
    set i [ref_index $gx $x]
    set j [ref_index $gy $y]
    set tx [expr {($x - [lindex $gx $i]) / double([lindex $gx $i+1] - [lindex $gx $i])}]
    set ty [expr {($y - [lindex $gy $j]) / double([lindex $gy $j+1] - [lindex $gy $j])}]
    set v0 [ref_mix [lindex $v $i $j] [lindex $v $i $j+1] $ty]
    set v1 [ref_mix [lindex $v $i+1 $j] [lindex $v $i+1 $j+1] $ty]
    return [ref_mix $v0 $v1 $tx]
}

test table-fast-1 {at (which interp2 calls) equals the reference written here on every grid point and off the grid in both axes, first and last intervals} -body {
    set pts $table_test::points
    foreach x $table_test::gx {foreach y $table_test::gy {lappend pts [list $x $y]}}
    set bad {}
    foreach p $pts {
        lassign $p x y
        set a [table_test::ref $table_test::gx $table_test::gy $table_test::v $x $y]
        set b [table_test::fast $x $y]
        if {abs($a - $b) > 1e-12 * abs($a)} {lappend bad "($x,$y): at $b, reference $a"}
    }
    list [llength $pts] $bad
} -result {25 {}}

test table-fast-2 {at off the grid in both axes (values worked out in interp2's tests): first intervals, last intervals, last in x and first in y} -body {
    list [table_test::fast 0.05 0.075] [table_test::fast 0.5 0.4] [table_test::fast 0.5 0.025] [table_test::fast 0.05 0.6]
} -match tol -result {{2.213363839400643e-12 -2.3633189381010813e-12 8.774791497311226e-12 16.845562748477143e-12} 1e-9}

test table-fast-3 {at on a uniform grid of 57 points over 0..0.7: equal to the reference written here at 2000 points off and on the grid} -body {
    set g {}
    for {set i 0} {$i <= 56} {incr i} {lappend g [expr {$i * 0.7 / 56}]}
    set rows {}
    for {set i 0} {$i <= 56} {incr i} {
        set r {}
        for {set j 0} {$j <= 56} {incr j} {lappend r [expr {($i - 2 * $j + 7) * 1e-13 * exp(($i - $j) / 9.0)}]}
        lappend rows $r
    }
    set gi [otis::table::grid_info $g]
    expr {srand(17)}
    set bad 0
    for {set k 0} {$k < 2000} {incr k} {
        set x [expr {$k % 3 == 0 ? [lindex $g [expr {int(57 * rand())}]] : 0.7 * rand()}]
        set y [expr {$k % 4 == 0 ? [lindex $g [expr {int(57 * rand())}]] : 0.7 * rand()}]
        set a [table_test::ref $g $g $rows $x $y]
        if {abs([lindex [otis::table::at $gi $gi [list $rows] $x $y] 0] - $a) > 1e-12 * abs($a)} {incr bad}
    }
    set bad
} -result 0

test table-fast-4 {index is the reference's interval (a scan of the grid) on and off the grid, both axes} -body {
    set bad {}
    foreach grid [list $table_test::gx $table_test::gy] {
        set gi [otis::table::grid_info $grid]
        foreach x [concat $grid {0.01 0.1 0.15 0.25 0.3 0.45 0.59 0.65 0.69}] {
            if {$x > [lindex $grid end]} continue
            if {[otis::table::index $gi $x] != [table_test::ref_index $grid $x]} {lappend bad "$grid $x"}
        }
    }
    set bad
} -result {}

test table-fast-5 {at: several tables at one point, in order; outside the grid in x and in y, both sides, errors} -body {
    set gx [otis::table::grid_info $table_test::gx]
    set gy [otis::table::grid_info $table_test::gy]
    set neg [lmap row $table_test::v {lmap x $row {expr {-$x}}}]
    set two [otis::table::at $gx $gy [list $table_test::v $neg] 0.05 0.075]
    list [expr {[lindex $two 0] == -[lindex $two 1]}] \
        [::otis_test::code {otis::table::at $gx $gy [list $table_test::v] -0.01 0.2}] \
        [::otis_test::code {otis::table::at $gx $gy [list $table_test::v] 0.61 0.2}] \
        [::otis_test::code {otis::table::at $gx $gy [list $table_test::v] 0.1 -0.01}] \
        [::otis_test::code {otis::table::at $gx $gy [list $table_test::v] 0.1 [expr {0.7 + 1e-6}]}]
} -result {1 {OTIS TABLE 91} {OTIS TABLE 91} {OTIS TABLE 91} {OTIS TABLE 91}}

test table-fast-6 {at: a short or long row that the point reads errors; grid_info of 1 point errors; a short row it does not read is not read} -body {
    set gx [otis::table::grid_info $table_test::gx]
    set gy [otis::table::grid_info $table_test::gy]
    set short $table_test::v
    lset short 1 {3e-12 6e-12 -2e-12}
    set long $table_test::v
    lset long 2 {9e-12 27e-12 -5e-12 4e-12 1e-12}
    list [::otis_test::code {otis::table::at $gx $gy [list $short] 0.1 0.2}] \
        [::otis_test::code {otis::table::at $gx $gy [list $long] 0.5 0.2}] \
        [::otis_test::code {otis::table::grid_info {0.5}}] \
        [expr {[lindex [otis::table::at $gx $gy [list $long] 0.1 0.2] 0] == [table_test::at 0.1 0.2]}]
} -result {{OTIS TABLE 92} {OTIS TABLE 92} {OTIS TABLE 90} 1}

test table-fast-7 {prepare: the four terminal tables in the order d g s b with the grid's info; a table with a row missing errors} -body {
    set t [dict create grid {0 0.35 0.7} \
        Id {{1 2 3} {4 5 6} {7 8 9}} Is {{-1 -2 -3} {-4 -5 -6} {-7 -8 -9}} \
        Ig {{10 11 12} {13 14 15} {16 17 18}} Ib {{-10 -11 -12} {-13 -14 -15} {-16 -17 -18}}]
    set p [otis::table::prepare $t]
    set bad $t
    dict set bad Ig {{10 11 12} {13 14 15}}
    list [lrange [lindex $p 0] 0 2] [lmap m [lrange $p 1 end] {lindex $m 1 2}] \
        [::otis_test::code {otis::table::prepare $bad}]
} -result {{3 0 0.7} {6 15 -6 -15} {OTIS TABLE 92}}

# ---- diag: a device with drain and source at one voltage ------------------
# A square made-up table (grid {0 0.1 0.3 0.7} on both axes) whose Id is
# that of a device that is on: microamps beside the diagonal, picoamps on
# it; every diagonal value differs, and so does each terminal's.
#   Id diagonal  1e-12   4e-12   16e-12  -2e-12
#   Ig diagonal  2e-15   8e-15   32e-15  128e-15
#   Is diagonal -1e-12  -4e-12  -16e-12   2e-12
#   Ib diagonal -3e-15  -3e-15  -12e-15 -48e-15
namespace eval ::table_test {
    proc on_table {} {
        set g {0 0.1 0.3 0.7}
        set Id {{1e-12 5e-6 6e-6 7e-6} {-5e-6 4e-12 5e-6 6e-6} {-6e-6 -5e-6 16e-12 5e-6} {-7e-6 -6e-6 -5e-6 -2e-12}}
        set Ig {{2e-15 1e-15 1e-15 1e-15} {1e-15 8e-15 1e-15 1e-15} {1e-15 1e-15 32e-15 1e-15} {1e-15 1e-15 1e-15 128e-15}}
        set Is {{-1e-12 -5e-6 -6e-6 -7e-6} {5e-6 -4e-12 -5e-6 -6e-6} {6e-6 5e-6 -16e-12 -5e-6} {7e-6 6e-6 5e-6 2e-12}}
        set Ib {{-3e-15 -1e-15 -1e-15 -1e-15} {-1e-15 -3e-15 -1e-15 -1e-15} {-1e-15 -1e-15 -12e-15 -1e-15} {-1e-15 -1e-15 -1e-15 -48e-15}}
        return [otis::table::prepare [dict create grid $g Id $Id Ig $Ig Is $Is Ib $Ib]]
    }
}

test table-diag-1 {diag on each grid point: each terminal's diagonal value there, in the order d g s b, and at's value there (within rounding)} -body {
    set p [table_test::on_table]
    set gi [lindex $p 0]
    set out {}
    foreach v {0 0.1 0.3 0.7} {
        set d [otis::table::diag $p $v]
        set a [otis::table::at $gi $gi [lrange $p 1 4] $v $v]
        lappend out {*}$d {*}$a
    }
    set out
} -match tol -result {{1e-12 2e-15 -1e-12 -3e-15 1e-12 2e-15 -1e-12 -3e-15
    4e-12 8e-15 -4e-12 -3e-15 4e-12 8e-15 -4e-12 -3e-15
    16e-12 32e-15 -16e-12 -12e-15 16e-12 32e-15 -16e-12 -12e-15
    -2e-12 128e-15 2e-12 -48e-15 -2e-12 128e-15 2e-12 -48e-15} 1e-12}

# First interval, t = 0.5 (v = 0.05): geometric where the two diagonal
# values share a sign: Id sqrt(1e-12 * 4e-12) = 2e-12, Ig sqrt(2e-15 *
# 8e-15) = 4e-15, Is -2e-12, Ib -3e-15.  Middle interval, t = 0.25 (v =
# 0.15): Id 4e-12 * 4^0.25 = 5.65685e-12, Ig 8e-15 * 4^0.25 = 11.3137e-15,
# Is -5.65685e-12, Ib -3e-15 * 4^0.25 = -4.24264e-15.
# Last interval, t = 0.25 (v = 0.4): Id and Is change sign there, so
# linear: Id 0.75 * 16e-12 + 0.25 * -2e-12 = 11.5e-12, Is -11.5e-12; Ig
# 32e-15 * 4^0.25 = 45.2548e-15, Ib -12e-15 * 4^0.25 = -16.9706e-15.
test table-diag-2 {diag off the grid: first, middle and last interval, geometric where the two diagonal values share a sign, linear where they do not} -body {
    set p [table_test::on_table]
    concat [otis::table::diag $p 0.05] [otis::table::diag $p 0.15] [otis::table::diag $p 0.4]
} -match tol -result {{2e-12 4e-15 -2e-12 -3e-15 5.656854e-12 11.313708e-15 -5.656854e-12 -4.242641e-15 11.5e-12 45.254834e-15 -11.5e-12 -16.970563e-15} 1e-6}

test table-diag-3 {at the same point off the grid, at mixes in the points beside the diagonal: microamps for a device that is on, where diag gives its picoamps (why predict reads a device inside joined nodes with diag)} -body {
    set p [table_test::on_table]
    set gi [lindex $p 0]
    set a [lindex [otis::table::at $gi $gi [list [lindex $p 1]] 0.05 0.05] 0]
    set d [lindex [otis::table::diag $p 0.05] 0]
    list [expr {abs($a) > 1e-7}] [format %.3g $d]
} -result {1 2e-12}

# at with DEVICE 1 (a device table: one grid of source (x) and drain (y)
# voltages, mean step h = 0.7/3 = 0.2333 here): within h of the diagonal
# (|y - x| <= h) every step is linear, from 2h out as with DEVICE 0, and
# in between the two blended, weight (2h - |y - x|) / h on the linear.
# On the square table above (Id), worked out here:
#   (vs 0.05, vd 0.2): |y - x| = 0.15 <= h, cell (0,1), tx = ty = 0.5:
#     rows s=0 {5e-6 6e-6} -> 5.5e-6, s=0.1 {4e-12 5e-6} -> 2.500002e-6;
#     4.000001e-6 (the geometric mix would give 1.565085e-7, led by the
#     diagonal's 4e-12)
#   (vs 0.2, vd 0.05): the other side, cell (1,0), tx = ty = 0.5:
#     {-5e-6 4e-12} -> -2.499998e-6, {-6e-6 -5e-6} -> -5.5e-6; -3.999999e-6
#   (vs 0.4, vd 0.6): cell (2,2), the last interval of both axes, tx =
#     0.25, ty = 0.75: {16e-12 5e-6} -> 3.750004e-6, {-5e-6 -2e-12} ->
#     -1.2500015e-6; 2.500002625e-6
#   (vs 0.05, vd 0.65): |y - x| = 0.6 >= 2h, cell (0,2), tx = 0.5, ty =
#     0.875: geometric: rows 6e-6 (7/6)^0.875 and 5e-6 1.2^0.875, then
#     their geometric mean: 6.345877e-6
#   (vs 0.05, vd 0.5): |y - x| = 0.45, w = (0.4667 - 0.45) / 0.2333 =
#     0.0714286: linear 6e-6 (rows 6.5e-6 and 5.5e-6), geometric
#     5.957892e-6 (rows sqrt(42e-12), sqrt(30e-12)); blended 5.960900e-6
test table-device-1 {at of a device table: linear within a step of the diagonal (both sides, the last interval of both axes), geometric from two steps out, blended in between, as worked out above} -body {
    set p [table_test::on_table]
    set gi [lindex $p 0]
    set Id [list [lindex $p 1]]
    list [otis::table::at $gi $gi $Id 0.05 0.2 1] [otis::table::at $gi $gi $Id 0.2 0.05 1] \
        [otis::table::at $gi $gi $Id 0.4 0.6 1] [otis::table::at $gi $gi $Id 0.05 0.65 1] \
        [otis::table::at $gi $gi $Id 0.05 0.5 1] [otis::table::at $gi $gi $Id 0.05 0.2]
} -match tol -result {{4.000001e-6 -3.999999e-6 2.500002625e-6 6.345877e-6 5.960900e-6 1.565085e-7} 1e-6}

test table-device-3 {at of a device table is continuous across the cells' edges and where the blend starts and ends: beside each grid line and each of |y - x| = h and 2h, the values a nanovolt either side differ by under 1e-5 of their size} -body {
    set p [table_test::on_table]
    set gi [lindex $p 0]
    set h [expr {0.7 / 3.0}]
    set bad {}
    foreach {x y} [list 0.05 0.1 0.1 0.25 0.2 0.3 0.05 0.3 0.05 [expr {0.05 + $h}] 0.05 [expr {0.05 + 2 * $h}] \
            0.3 [expr {0.3 + $h}] [expr {0.6 - $h}] 0.6 0.55 [expr {0.55 - 2 * $h}]] {
        foreach {dx dy} {1e-9 0 0 1e-9} {
            set a [otis::table::at $gi $gi [lrange $p 1 4] [expr {$x - $dx}] [expr {$y - $dy}] 1]
            set b [otis::table::at $gi $gi [lrange $p 1 4] [expr {$x + $dx}] [expr {$y + $dy}] 1]
            foreach u $a v $b {
                if {abs($u - $v) > 1e-5 * max(abs($u), abs($v), 1e-15)} {lappend bad "$x $y ($dx $dy): $u / $v"}
            }
        }
    }
    set bad
} -result {}

test table-device-2 {at of a device table two steps off the diagonal, and on every grid point: the same as at of any table (the device rule changes only the cells beside the diagonal)} -body {
    set p [table_test::on_table]
    set gi [lindex $p 0]
    set bad {}
    foreach {x y} {0.04 0.65 0.05 0.65 0 0.3 0.1 0.7 0.3 0 0.7 0.1 0.65 0.05} {
        set a [otis::table::at $gi $gi [lrange $p 1 4] $x $y 1]
        set b [otis::table::at $gi $gi [lrange $p 1 4] $x $y]
        foreach u $a v $b {
            if {abs($u - $v) > 1e-12 * abs($v)} {lappend bad "$x $y: $a / $b"; break}
        }
    }
    set bad
} -result {}

test table-diag-4 {diag outside the grid, below and above, is OTIS TABLE 91; a table with a diagonal value missing is TABLE 92} -body {
    set p [table_test::on_table]
    set short $p
    lset short 1 3 {-7e-6 -6e-6 -5e-6}
    list [::otis_test::code {otis::table::diag $p -0.01}] [::otis_test::code {otis::table::diag $p 0.71}] \
        [::otis_test::code {otis::table::diag $short 0.5}]
} -result {{OTIS TABLE 91} {OTIS TABLE 91} {OTIS TABLE 92}}

# ---- learn's kept tables ----------------------------------------------------
# learn keeps each device table it reads from a deck's output beside that
# output (a file of doubles and the table's save text), under a signature
# of what made it; a later learn reads the table back from there.

namespace eval ::table_test {
    # A device table with awkward numbers: 2^-97 (which Tcl writes as a
    # text that reads back one step lower), -0.0, a tiny and a huge value.
    proc awkward {} {
        set odd [expr {2.0 ** -97}]
        return [dict create model pmos_lvt nfin 2 l 2e-08 gate 1 vdd 0.7 grid {0.0 0.35 0.7} \
            Id [list [list $odd -0.0 1e-300] {1e-12 2e-12 3e-12} {4e-12 5e-12 6e-12}] \
            Is {{1 2 3} {4 5 6} {7 8 9}} Ig {{1e-15 2e-15 3e-15} {4e-15 5e-15 6e-15} {7e-15 8e-15 9e-15}} \
            Ig_drainframe {{1 1 1} {2 2 2} {3 3 3}} Ib [list [list [expr {-$odd}] 1e300 0.0] {1 2 3} {4 5 6}] \
            from swept]
    }
    # Fields of A and B whose numbers differ (compared as doubles).
    proc differ {a b} {
        set out {}
        if {[dict keys $a] ne [dict keys $b]} {lappend out keys}
        dict for {k v} $a {
            set w [dict get $b $k]
            if {[llength $v] != [llength $w]} {lappend out $k; continue}
            foreach x $v y $w {
                if {[llength $x] != [llength $y]} {lappend out $k; break}
                set bad 0
                foreach xx $x yy $y {
                    if {[string is double -strict $xx] ? $xx != $yy : $xx ne $yy} {set bad 1}
                }
                if {$bad} {lappend out $k; break}
            }
        }
        return $out
    }
}

test table-kept-1 {a kept table reads back with every double bit for bit, its fields in order; its save text is what save writes} -setup {
    file mkdir $table_test::dir
} -body {
    set t [table_test::awkward]
    set path [file join $table_test::dir k1]
    otis::learn::keep_table $path {sig 1} $t
    set back [otis::learn::kept_table $path {sig 1}]
    otis::table::save $t [file join $table_test::dir saved.tbl]
    list [table_test::differ $t $back] [dict keys $back] \
        [expr {[::otis_test::slurp $path.tbl] eq [::otis_test::slurp [file join $table_test::dir saved.tbl]]}] \
        [expr {[lindex [dict get $back Id] 0 0] == 2.0 ** -97}]
} -cleanup {
    file delete -force $table_test::dir
} -result {{} {model nfin l gate vdd grid Id Is Ig Ig_drainframe Ib from} 1 1}

test table-kept-2 {a kept table is not used (an empty answer) under another signature, cut short, with its save text missing, or garbled} -setup {
    file mkdir $table_test::dir
} -body {
    set t [table_test::awkward]
    set path [file join $table_test::dir k2]
    set out {}
    otis::learn::keep_table $path {sig 1} $t
    lappend out [expr {[otis::learn::kept_table $path {sig 1}] ne ""}] [otis::learn::kept_table $path {sig 2}]
    set data [::otis_test::slurp $path.bin]
    set f [open $path.bin w]
    fconfigure $f -translation binary
    puts -nonewline $f [string range [encoding convertto iso8859-1 $data] 0 end-8]
    close $f
    lappend out [otis::learn::kept_table $path {sig 1}]
    otis::learn::keep_table $path {sig 1} $t
    file delete $path.tbl
    lappend out [otis::learn::kept_table $path {sig 1}]
    otis::learn::keep_table $path {sig 1} $t
    ::otis_test::spit $path.bin "not a kept table"
    lappend out [otis::learn::kept_table $path {sig 1}]
} -cleanup {
    file delete -force $table_test::dir
} -result {1 {} {} {} {}}

test table-kept-3 {exact_number: 2^-97 as a text that reads back the same double; shortest form where it reads back; words and integers as they are} -body {
    set odd [expr {2.0 ** -97}]
    set s [otis::learn::exact_number $odd]
    # the text of the number in an object of its own, read back
    list [expr {[string range "=$s" 1 end] == $odd}] [otis::learn::exact_number 0.5] \
        [otis::learn::exact_number 2e-08] [otis::learn::exact_number 15] [otis::learn::exact_number nmos_rvt]
} -result {1 0.5 2e-08 15 nmos_rvt}

test table-kept-4 {after the pipeline: the tables learn read back from the deck cache equal the tables read again from the decks' sweeps, bit for bit, and its saved table files are their save text} -body {
    ::otis_test::pipeline
    set bad {}
    set n 0
    foreach model {nmos_rvt pmos_rvt} {
        set deck [otis::learn::device_deck $model 2e-08 1 $otis::learn::nstep]
        set dir [lindex [otis::decks::run [list $deck]] 0]
        set fresh [otis::learn::device_tables $model 2e-08 1 $otis::learn::nstep $dir]
        set kept [otis::learn::read_tables $model 2e-08 1 $otis::learn::nstep $dir]
        foreach gate {0 1} {
            incr n
            set key [otis::learn::key $model 1 2e-08 $gate]
            set d [table_test::differ [dict get $fresh 1 $gate] [dict get $kept 1 $gate]]
            set e [table_test::differ [dict get $fresh 1 $gate] [dict get $::otis::tables $key]]
            set file [file join [otis::decks::run_dir] tt tables [string map {| _} $key].tbl]
            set saved [expr {[::otis_test::slurp $file] eq "[dict get $::otis::tables $key]\n"}]
            if {$d ne "" || $e ne "" || !$saved} {lappend bad [list $key $d $e $saved]}
        }
    }
    list $n $bad
} -result {4 {}}

# ---- save and load -----------------------------------------------------------

test table-save-1 {save then load gives the same table} -setup {
    file mkdir $table_test::dir
} -body {
    set t [dict create model nmos_rvt nfin 3 l 2e-08 gate 0 vdd 0.7 \
        grid $table_test::gy Id $table_test::v Is {{1.0000000000000002e-12 -3.3e-17}} \
        Ig {{2e-15}} Ib {{-1e-15}} note {a value with spaces}]
    set path [file join $table_test::dir round.tbl]
    otis::table::save $t $path
    set back [otis::table::load $path]
    set diff {}
    if {[lsort [dict keys $back]] ne [lsort [dict keys $t]]} {lappend diff keys}
    dict for {k val} $t {
        if {[dict get $back $k] ne $val} {lappend diff $k}
    }
    list $diff [glob -nocomplain -directory $table_test::dir round.tbl.tmp*]
} -cleanup {
    file delete -force $table_test::dir
} -result {{} {}}

test table-save-2 {save into a folder that does not exist yet makes it} -body {
    set path [file join $table_test::dir a b t.tbl]
    otis::table::save {grid {0 1} Id {} Is {} Ig {} Ib {}} $path
    dict get [otis::table::load $path] grid
} -cleanup {
    file delete -force $table_test::dir
} -result {0 1}

test table-load-1 {load of a file that is not a table (not a dict) errors} -setup {
    file mkdir $table_test::dir
    set path [file join $table_test::dir garbled.tbl]
    set f [open $path w]
    puts $f "this is \{not a table"
    close $f
    set path2 [file join $table_test::dir odd.tbl]
    set f [open $path2 w]
    puts $f "grid {0 1} Id"
    close $f
} -body {
    list [::otis_test::code {otis::table::load $path}] [::otis_test::code {otis::table::load $path2}]
} -cleanup {
    file delete -force $table_test::dir
} -result {{OTIS TABLE 94} {OTIS TABLE 94}}

test table-load-2 {load of a missing file errors} -body {
    ::otis_test::code {otis::table::load [file join $table_test::dir nosuch.tbl]}
} -result {OTIS TABLE 93}

test table-load-3 {load of a text that is a dict but holds no grid is not a table} -setup {
    file mkdir $table_test::dir
    set path [file join $table_test::dir words.tbl]
    set f [open $path w]
    puts $f "hello world"
    close $f
} -body {
    ::otis_test::code {otis::table::load $path}
} -cleanup {
    file delete -force $table_test::dir
} -result {OTIS TABLE 94}

# Straight-line mode (waveforms): values whose neighbours all differ.
test table-interp1-lin-1 {linear interp1 off the grid, in the first and the last interval} -body {
    set g {0.0 1.0 3.0 4.0}
    set v {2.0 -1.0 5.0 9.0}
    list [otis::table::interp1 $g $v 0.25 1] [otis::table::interp1 $g $v 2.0 1] [otis::table::interp1 $g $v 3.5 1] \
         [otis::table::interp1 $g $v 4.0 1]
} -result {1.25 2.0 7.0 9.0}
test table-interp1-lin-2 {linear interp1 outside the grid errors} -body {
    catch {otis::table::interp1 {0 1} {0 1} 1.5 1} m opts
    dict get $opts -errorcode
} -result {OTIS TABLE 91}
test table-at-1 {S4.4 waveform sampling: between rows, and held before the first and after the last row} -body {
    set rows {{0.0 0.0 7.0} {1.0 0.5 3.0} {3.0 0.7 1.0}}
    list [otis::verify::fn::At $rows 1 0.5] [otis::verify::fn::At $rows 2 2.0] \
         [otis::verify::fn::At $rows 1 -1.0] [otis::verify::fn::At $rows 2 5.0]
} -result {0.25 2.0 0.0 1.0}

cleanupTests
