# table.tcl -- look-up tables of device terminal currents, and their
# interpolation.  Pure helpers: no SPICE here, tested on made-up tables.
#
# A device table holds, for one device (model, nfin, l) with its gate and
# body held at rails, the current into each terminal (d g s b) over a
# square grid of source and drain voltages.  Values are indexed
# [is][id]: row = source-voltage index, column = drain-voltage index.

namespace eval ::otis::table {}

# Index i of the interval grid(i) <= x <= grid(i+1); x may lie on the last
# point.  Outside the grid (beyond a tolerance of 1e-9 of its span) is an
# error: tables are never extrapolated.  (index, below, on grid_info.)
proc ::otis::table::interval {grid x} {
    return [index [grid_info $grid] $x]
}

# Interpolate between two values with weight t in [0,1]: geometric when
# both have the same sign and neither is 0 (currents that vary
# exponentially with voltage, such as subthreshold current), linear
# otherwise.
proc ::otis::table::mix {a b t} {
    if {($a > 0 && $b > 0) || ($a < 0 && $b < 0)} {
        set s [expr {$a > 0 ? 1.0 : -1.0}]
        return [expr {$s * exp((1.0 - $t) * log(abs($a)) + $t * log(abs($b)))}]
    }
    return [expr {(1.0 - $t) * $a + $t * $b}]
}

# One-dimensional interpolation on GRID of VALUES at x: with mix (for
# currents), or straight-line when LINEAR is 1 (for waveforms).
proc ::otis::table::interp1 {grid values x {linear 0}} {
    if {[llength $values] != [llength $grid]} {
        ::otis::Error TABLE 92 "table has [llength $values] values for [llength $grid] grid points"
    }
    set i [interval $grid $x]
    set x0 [lindex $grid $i]
    set x1 [lindex $grid $i+1]
    if {$x1 == $x0} {return [lindex $values $i+1]}
    set t [expr {($x - $x0) / double($x1 - $x0)}]
    set a [lindex $values $i]
    set b [lindex $values $i+1]
    if {$linear} {
        return [expr {(1.0 - $t) * $a + $t * $b}]
    }
    return [mix $a $b $t]
}

# Two-dimensional interpolation: VALUES is a list of rows, row i at
# GRIDX(i), column j at GRIDY(j).  First along y in the two rows, then
# along x; each step uses mix (written out in `at`, below, which this
# calls).  Every row's length is checked, not only the two rows read.
proc ::otis::table::interp2 {gridx gridy values x y} {
    if {[llength $values] != [llength $gridx]} {
        ::otis::Error TABLE 92 "table has [llength $values] rows for [llength $gridx] grid points"
    }
    set gx [grid_info $gridx]
    set gy [grid_info $gridy]
    set ny [llength $gridy]
    foreach row $values {
        if {[llength $row] != $ny} {
            ::otis::Error TABLE 92 "table row has [llength $row] values for $ny grid points"
        }
    }
    return [lindex [at $gx $gy [list $values] $x $y] 0]
}

# The interpolation itself, on grids made ready by grid_info: interp2
# calls it, and so does predict's inner loop, where prepare checks the
# number of rows once a table and `at` the length of the two rows it
# reads (a table read from text is made into lists only where it is
# read).  mix is written out in `at`, not called, for speed.
#
# grid_info GRID: {n lo hi tol h grid}, with h the mean step, from which
# `at` guesses a point's interval before it settles it on the grid
# itself (any ascending grid; a uniform one needs no step of settling).
proc ::otis::table::grid_info {grid} {
    set n [llength $grid]
    if {$n < 2} {
        ::otis::Error TABLE 90 "grid of $n point(s) cannot be interpolated"
    }
    set lo [lindex $grid 0]
    set hi [lindex $grid end]
    set h [expr {($hi - $lo) / double($n - 1)}]
    if {!($h > 0)} {
        ::otis::Error TABLE 90 "grid $lo..$hi of $n points does not ascend"
    }
    return [list $n $lo $hi [expr {1e-9 * abs($hi - $lo)}] $h $grid]
}

# Interval index of X on a grid given by grid_info: the same index as
# interval (the last i with grid(i) <= x, at most n-2; 0 below the grid).
proc ::otis::table::index {gi x} {
    lassign $gi n lo hi tol h grid
    if {$x < $lo - $tol || $x > $hi + $tol} {
        ::otis::Error TABLE 91 "value $x outside the table's grid $lo..$hi"
    }
    set i [expr {int(($x - $lo) / $h)}]
    set last [expr {$n - 2}]
    if {$i < 0} {set i 0} elseif {$i > $last} {set i $last}
    while {$i > 0 && $x < [lindex $grid $i]} {incr i -1}
    while {$i < $last && [lindex $grid $i+1] <= $x} {incr i}
    return $i
}

# Values of each table of TABLES (each a list of rows, as for interp2,
# all on the grids GX and GY from grid_info) at (x, y): a list, in the
# order of TABLES.  A row read that has not one value for each point of
# GY is an error.
#
# DEVICE (1: the tables are a device's, on one grid of source (x) and
# drain (y) voltages, step h on average): within one step of the
# diagonal (|y - x| <= h) every step is linear, from two steps out
# (|y - x| >= 2h) every step is as above, and in between the two results
# are blended, by weight (2h - |y - x|) / h on the linear one, so that
# the value is continuous everywhere (a rule that switched from one mix
# to the other at a cell's edge made the stack solve of 3 x nmos_rvt at
# Vds = 0.575 V cycle between two points 7 uV apart, its nodes on two
# grid lines).  Near the diagonal the channel current passes through 0
# at source = drain, and what the diagonal holds is the gate and
# junction currents alone, of either sign; a geometric mix with such a
# value follows that sign and size, not the channel current (which grows
# as 1 - exp(-Vds/vT), "Leakage Current in Deep-Submicron CMOS
# Circuits", section 2.2, about linearly over the first steps).
# Measured, 2026-12-17: SDFHx1_SL in CLK !D !SE !SI QN, whose mux nodes
# net0167 and net0118 sit 8 and 20 mV above VSS, came out 5 mV apart
# between the card and the card without gate tunnelling with the mix
# above alone (ngspice: the same within 0.1 mV), 15 pW of S4.9's split.
proc ::otis::table::at {gx gy tables x y {device 0}} {
    set i [index $gx $x]
    set j [index $gy $y]
    set gridx [lindex $gx 5]
    set gridy [lindex $gy 5]
    set x0 [lindex $gridx $i]
    set y0 [lindex $gridy $j]
    set tx [expr {($x - $x0) / double([lindex $gridx $i+1] - $x0)}]
    set ty [expr {($y - $y0) / double([lindex $gridy $j+1] - $y0)}]
    set i1 [expr {$i + 1}]
    set j1 [expr {$j + 1}]
    set ny [lindex $gy 0]
    set out {}
    # w: the linear result's weight (DEVICE above); 0 for any other table
    set w 0.0
    if {$device} {
        set h [lindex $gx 4]
        set w [expr {min(1.0, max(0.0, (2.0 * $h - abs($y - $x)) / $h))}]
    }
    foreach values $tables {
        set r0 [lindex $values $i]
        set r1 [lindex $values $i1]
        if {[llength $r0] != $ny || [llength $r1] != $ny} {
            ::otis::Error TABLE 92 "table row has [llength [expr {[llength $r0] != $ny ? $r0 : $r1}]] values for $ny grid points"
        }
        if {$w > 0} {
            set v0 [expr {(1.0 - $ty) * [lindex $r0 $j] + $ty * [lindex $r0 $j1]}]
            set v1 [expr {(1.0 - $ty) * [lindex $r1 $j] + $ty * [lindex $r1 $j1]}]
            set lin [expr {(1.0 - $tx) * $v0 + $tx * $v1}]
            if {$w >= 1.0} {
                lappend out $lin
                continue
            }
        }
        set a [lindex $r0 $j]
        set b [lindex $r0 $j1]
        set v0 [expr {$a > 0 && $b > 0 ? exp((1.0 - $ty) * log($a) + $ty * log($b))
            : ($a < 0 && $b < 0 ? -exp((1.0 - $ty) * log(-$a) + $ty * log(-$b))
            : (1.0 - $ty) * $a + $ty * $b)}]
        set a [lindex $r1 $j]
        set b [lindex $r1 $j1]
        set v1 [expr {$a > 0 && $b > 0 ? exp((1.0 - $ty) * log($a) + $ty * log($b))
            : ($a < 0 && $b < 0 ? -exp((1.0 - $ty) * log(-$a) + $ty * log(-$b))
            : (1.0 - $ty) * $a + $ty * $b)}]
        set g [expr {$v0 > 0 && $v1 > 0 ? exp((1.0 - $tx) * log($v0) + $tx * log($v1))
            : ($v0 < 0 && $v1 < 0 ? -exp((1.0 - $tx) * log(-$v0) + $tx * log(-$v1))
            : (1.0 - $tx) * $v0 + $tx * $v1)}]
        lappend out [expr {$w > 0 ? $w * $lin + (1.0 - $w) * $g : $g}]
    }
    return $out
}

# The terminal currents {d g s b} of a table made ready by prepare with
# source and drain both at V: interpolated along the table's diagonal
# (each terminal's values at source = drain = a grid point), with mix.
# On the grid it equals `at`; between grid points `at` mixes in the
# points beside the diagonal, where a device that is on carries its
# channel current (a device inside a group of joined nodes, predict's
# Joined).
proc ::otis::table::diag {prep v} {
    set gi [lindex $prep 0]
    set i [index $gi $v]
    set grid [lindex $gi 5]
    set x0 [lindex $grid $i]
    set t [expr {($v - $x0) / double([lindex $grid $i+1] - $x0)}]
    set i1 [expr {$i + 1}]
    set out {}
    foreach values [lrange $prep 1 4] {
        set a [lindex $values $i $i]
        set b [lindex $values $i1 $i1]
        if {$a eq "" || $b eq ""} {
            ::otis::Error TABLE 92 "table has no diagonal value at grid point $i or $i1"
        }
        lappend out [mix $a $b $t]
    }
    return $out
}

# A device table made ready for `at`: {gridinfo Id Ig Is Ib} (terminals
# in the order d g s b), its grid and its number of rows checked with
# interp2's errors.
proc ::otis::table::prepare {table} {
    set grid [dict get $table grid]
    set gi [grid_info $grid]
    set n [llength $grid]
    set out [list $gi]
    foreach t {Id Ig Is Ib} {
        set values [dict get $table $t]
        if {[llength $values] != $n} {
            ::otis::Error TABLE 92 "table has [llength $values] rows for $n grid points"
        }
        lappend out $values
    }
    return $out
}

# Terminal currents (A, into the device) of a device table at source
# voltage VS and drain voltage VD (V, rail frame): dict d g s b.
proc ::otis::table::currents {table vs vd} {
    set grid [dict get $table grid]
    set out [dict create]
    foreach t {d g s b} {
        dict set out $t [interp2 $grid $grid [dict get $table I$t] $vs $vd]
    }
    return $out
}

# Save and load a table (a Tcl dict) as text.
proc ::otis::table::save {table path} {
    file mkdir [file dirname $path]
    set tmp $path.tmp[pid]
    set f [open $tmp w]
    puts $f $table
    close $f
    file rename -force $tmp $path
}
proc ::otis::table::load {path} {
    if {![file isfile $path]} {
        ::otis::Error TABLE 93 "table file $path not found"
    }
    set f [open $path]
    set t [read $f]
    close $f
    if {[catch {dict size $t}]} {
        ::otis::Error TABLE 94 "table file $path is not a table"
    }
    # A device table has a grid and the four terminal currents; a stack
    # sweep has vds, current and nodes.
    set device [expr {[dict exists $t grid] && [dict exists $t Id] && [dict exists $t Ig]
        && [dict exists $t Is] && [dict exists $t Ib]}]
    set stack [expr {[dict exists $t vds] && [dict exists $t current] && [dict exists $t nodes]}]
    if {!$device && !$stack} {
        ::otis::Error TABLE 94 "table file $path is not a table (no grid and currents, nor a stack sweep)"
    }
    return $t
}
