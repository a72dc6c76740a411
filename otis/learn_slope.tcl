# learn_slope.tcl -- the subthreshold slope of each device kind (S4.7),
# read from the device tables that learn makes, and its check against an
# independent gate-voltage sweep (S4.9, second sentence).
#
# The slope is read from the channel current at the SOURCE terminal (the
# table's Is), never from the drain terminal's Id: the drain terminal
# also carries GIDL into the body (the tt card has gidlmod = 1), which
# grows as the drain moves away from the gate and makes the fitted
# mV/decade larger (at |Vds| = 0.6 V, tt: nmos_rvt about 251 mV/decade
# from Id against 61 from Is; pmos_rvt 60.5 against 60.0).
#
# The table's frame holds the gate and the body at their rails and
# raises the source off its rail (so the body moves with the gate as seen
# from the source).  The independent sweep (otis/decks/gate_sweep.sp)
# holds source and body at 0 V and sweeps the gate, the conventional way.
#
# Messages and errors (numbers 95 to 99):
#   TABLE 95  a device table that cannot give a slope (fields missing, a
#             gate that does not turn the device off, a current on the
#             diagonal that is not positive and finite, a current that
#             does not fall as the gate goes further off), or a model of
#             the learned tables without its 1-fin off table
#   VALUE 96  a SPAN that leaves the grid; a sweep's model that is
#             neither n nor p, or its L, VDS or SPAN not a positive
#             number (or VDS, SPAN beyond VDD)
#   RUN 97    a gate sweep's output that does not hold the sweep asked
#             for (columns, points, voltages, a channel current that is
#             not positive, a current that does not fall)
#   GATE 98   the S4.9 slope verdict without rows, with a row lacking a
#             field or a value that is not a number, or a bad bound
#   99        the printed lines (otis::Msg: S4.7 report, S4.9 check)
# A run that fails (no convergence, no ngspice, no out.txt) is the error
# of ::otis::decks::run (RUN 103, TOOL 102); a non-number in out.txt is
# that of ::otis::decks::read_wrdata (RUN 105).

namespace eval ::otis::slope {
    # The span of |Vgs| beyond off that the slope is fitted over (V); the
    # table's span is the grid steps nearest this.
    variable span_V 0.1
    # The independent sweep's gate step (V), near which the sweep's step
    # is chosen so that a whole number of steps covers the span.
    variable sweep_step_V 0.001
    # The Norton drive of the sweep's drain: shunt (ohm), drive 1/rn S.
    variable rn 1e-6
    # The reference the slope is printed beside (S4.7).
    variable reference {"Leakage Current in Deep-Submicron CMOS Circuits", section 2.2: about 60 mV/decade ideal, 80 to 120 mV/decade typical}
}

# 1 for an n model, 0 for a p model (by the first letter of its name, as
# learn does), else the error ERRKIND ERRNUM.
proc ::otis::slope::is_n {model kind num} {
    switch -- [string index $model 0] {
        n {return 1}
        p {return 0}
    }
    ::otis::Error $kind $num "model '$model' is neither n nor p (its name does not start with n or p)"
}

# Least squares of Y = |Vgs| (V) against X = log10 I over the points
# VGS, CURRENTS (currents positive).  Returns 1000 x -dY/dX in mV/decade
# (positive where the current falls as |Vgs| grows), or "" when the
# currents do not vary (no slope to fit).
proc ::otis::slope::fit {vgs currents} {
    set n [llength $vgs]
    set sx 0.0; set sy 0.0
    set xs {}
    foreach v $vgs i $currents {
        set x [expr {log10($i)}]
        lappend xs $x
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $v}]
    }
    set mx [expr {$sx / $n}]
    set my [expr {$sy / $n}]
    set sxx 0.0; set sxy 0.0
    foreach v $vgs x $xs {
        set sxx [expr {$sxx + ($x - $mx) * ($x - $mx)}]
        set sxy [expr {$sxy + ($x - $mx) * ($v - $my)}]
    }
    if {!($sxx > 0)} {return ""}
    return [expr {-1000.0 * $sxy / $sxx}]
}

# ::otis::slope::from_table TABLE ?SPAN?
#   The subthreshold slope of the device of TABLE (a table of learn: dict
#   with model gate vdd grid Is), which must be its off table (gate 0 for
#   an n model, gate 1 for a p model).  Read along the grid diagonal at a
#   fixed |Vds| = VDD - SPAN steps: the source raised off its rail by 0 to
#   SPAN grid steps, the drain |Vds| from it, so |Vgs| runs from 0 (off)
#   to SPAN steps beyond off; a p table is read mirrored about VDD (source
#   at VDD - k steps, drain |Vds| below it).  The current is the channel
#   current at the source terminal (Is; the drain terminal also carries
#   GIDL).  SPAN (grid steps, 1 to N-1 of a grid of N steps) defaults to
#   the steps nearest span_V.  |Vgs| is fitted against log10 of the
#   current by least squares over the SPAN + 1 points.
#   Returns dict {slope_mV_dec vds vgs_from vgs_to points current_at_off}:
#   the slope (mV/decade, positive), |Vds| (V), the |Vgs| range beyond off
#   (V), the number of points, the channel current at Vgs = 0 (A).
proc ::otis::slope::from_table {table {span ""}} {
    variable span_V
    if {[catch {dict size $table}]} {
        ::otis::Error TABLE 95 "slope: the table is not a dict"
    }
    foreach k {model gate vdd grid Is} {
        if {![dict exists $table $k]} {
            ::otis::Error TABLE 95 "slope: the table has no field '$k'"
        }
    }
    set model [dict get $table model]
    set n [is_n $model TABLE 95]
    set gate [dict get $table gate]
    set off [expr {$n ? 0 : 1}]
    if {$gate ne $off} {
        ::otis::Error TABLE 95 "slope: the table of $model has its gate at '$gate' (0 = at 0 V, 1 = at VDD), which does not turn an [expr {$n ? "n" : "p"}] device off (its off table has gate $off)"
    }
    set vdd [dict get $table vdd]
    set grid [dict get $table grid]
    set rows [dict get $table Is]
    if {[catch {llength $grid}] || [catch {llength $rows}] || [catch {foreach row $rows {llength $row}}]} {
        ::otis::Error TABLE 95 "slope: the table of $model has a grid or Is that is not a list"
    }
    set N [expr {[llength $grid] - 1}]
    if {![::otis::kit::finite $vdd] || $vdd <= 0} {
        ::otis::Error TABLE 95 "slope: the table of $model has VDD '$vdd', not a positive number"
    }
    if {$N < 2} {
        ::otis::Error TABLE 95 "slope: the table of $model has a grid of [llength $grid] point(s)"
    }
    set k 0
    foreach g $grid {
        if {![::otis::kit::finite $g] || abs($g - $k * $vdd / $N) > 1e-9} {
            ::otis::Error TABLE 95 "slope: the table of $model has grid point $k at '$g' V, not [expr {$k * $vdd / $N}] V (0..VDD in $N steps)"
        }
        incr k
    }
    if {[llength $rows] != $N + 1} {
        ::otis::Error TABLE 95 "slope: the table of $model has [llength $rows] rows of Is, not [expr {$N + 1}]"
    }
    foreach row $rows {
        if {[llength $row] != $N + 1} {
            ::otis::Error TABLE 95 "slope: the table of $model has a row of Is of [llength $row] values, not [expr {$N + 1}]"
        }
    }
    if {$span eq ""} {
        set span [expr {max(1, int(round($span_V * $N / $vdd)))}]
    }
    if {![string is integer -strict $span] || $span < 1 || $span > $N - 1} {
        ::otis::Error VALUE 96 "slope: SPAN '$span' leaves the grid: it must be a whole number of grid steps from 1 to [expr {$N - 1}] (a grid of $N steps over 0..$vdd V)"
    }
    set vgs {}
    set cur {}
    for {set i 0} {$i <= $span} {incr i} {
        if {$n} {
            # gate and body at 0 V; source at step i, drain N - span above.
            set is $i
            set id [expr {$i + $N - $span}]
            set v [lindex $grid $is]
            set raw [lindex $rows $is $id]
            # The channel current leaves an n device's source: Is < 0.
            set sign -1.0
        } else {
            # gate and body at VDD; source at VDD - i steps, drain N - span
            # below it.
            set is [expr {$N - $i}]
            set id [expr {$span - $i}]
            set v [expr {$vdd - [lindex $grid $is]}]
            set raw [lindex $rows $is $id]
            # The channel current enters a p device's source: Is > 0.
            set sign 1.0
        }
        set c ""
        if {[::otis::kit::finite $raw]} {set c [expr {$sign * $raw}]}
        if {$c eq "" || !($c > 0)} {
            ::otis::Error TABLE 95 "slope: the table of $model has Is = '$raw' A at Vs = [lindex $grid $is] V, Vd = [lindex $grid $id] V: not a channel current [expr {$n ? "leaving" : "entering"}] the source (a positive, finite current is needed on the diagonal)"
        }
        lappend vgs $v
        lappend cur $c
    }
    set s [fit $vgs $cur]
    if {$s eq "" || !($s > 0)} {
        ::otis::Error TABLE 95 "slope: the source current of $model does not fall as |Vgs| goes from 0 to [lindex $vgs end] V beyond off (fitted slope '$s' mV/decade): not a subthreshold current"
    }
    return [dict create slope_mV_dec $s vds [expr {($N - $span) * $vdd / $N}] \
        vgs_from 0.0 vgs_to [expr {$span * $vdd / $N}] points [expr {$span + 1}] \
        current_at_off [lindex $cur 0]]
}

# The fields of the gate sweep deck of MODEL, L at |Vds| = VDS over a
# |Vgs| span SPAN (V) beyond off: dict of the template's fields, with
# the signed values the reader checks.
proc ::otis::slope::sweep_fields {model l vds span} {
    variable sweep_step_V
    variable rn
    set n [is_n $model VALUE 96]
    if {![::otis::kit::finite $l] || $l <= 0} {
        ::otis::Error VALUE 96 "slope sweep: length '$l' is not a positive number"
    }
    if {![::otis::kit::finite $vds] || $vds <= 0} {
        ::otis::Error VALUE 96 "slope sweep: |Vds| '$vds' is not a positive number of volts"
    }
    if {![::otis::kit::finite $span] || $span <= 0} {
        ::otis::Error VALUE 96 "slope sweep: span '$span' is not a positive number of volts"
    }
    set c [::otis::kit::corner]
    if {$vds > [dict get $c vdd] + 1e-9 || $span > [dict get $c vdd] + 1e-9} {
        ::otis::Error VALUE 96 "slope sweep: |Vds| $vds V or span $span V beyond VDD [dict get $c vdd] V"
    }
    set nstep [expr {max(1, int(round($span / $sweep_step_V)))}]
    set sign [expr {$n ? -1.0 : 1.0}]
    set step [expr {$sign * $span / $nstep}]
    return [dict create CARD [dict get $c models] OSDI [::otis::kit::osdi] \
        TEMP [dict get $c temp] MODEL $model L [format %.4g $l] \
        VDS [format %.10g $vds] VD [format %.10g [expr {-$sign * $vds}]] \
        VGSPAN [format %.10g [expr {$sign * $span}]] \
        VGSTEP [format %.10g $step] VGSTOP [format %.10g [expr {$sign * $span + $step / 2}]] \
        GN [format %.10g [expr {1.0 / $rn}]] RN $rn NSTEP $nstep NPOINTS [expr {$nstep + 1}]]
}

# ::otis::slope::sweep_deck MODEL L VDS SPAN
#   The text of the independent gate sweep of one 1-fin device of MODEL,
#   length L (m): source and body at 0 V (the source behind a 0 V
#   ammeter), drain driven to +VDS (n) or -VDS (p), the gate swept from 0 V to
#   SPAN V beyond off (-SPAN for n, +SPAN for p) in steps of about 1 mV.
proc ::otis::slope::sweep_deck {model l vds span} {
    return [::otis::decks::render gate_sweep.sp [sweep_fields $model $l $vds $span]]
}

# ::otis::slope::from_sweep DIR MODEL L VDS SPAN
#   The slope of the gate sweep (sweep_deck MODEL L VDS SPAN) whose run
#   is in DIR (its out.txt): every point must be there, in order, with
#   the gate and the drain at their asked voltages (within 1 uV) and a
#   positive, finite channel current at the source; |Vgs| fitted against
#   log10 of it by least squares over all points, as from_table does.
#   Returns dict {slope_mV_dec vds vgs_from vgs_to points current_at_off}.
proc ::otis::slope::from_sweep {dir model l vds span} {
    set f [sweep_fields $model $l $vds $span]
    set n [is_n $model VALUE 96]
    set path [file join $dir out.txt]
    set data [::otis::decks::read_wrdata $path 4]
    set names [dict get $data names]
    set want {v(g) v(d) i(vms)}
    if {[lrange $names 1 end] ne $want} {
        ::otis::Error RUN 97 "$path: columns [lrange $names 1 end], expected $want"
    }
    set rows [dict get $data rows]
    set np [dict get $f NPOINTS]
    if {[llength $rows] != $np} {
        ::otis::Error RUN 97 "$path: [llength $rows] gate sweep points, expected $np"
    }
    set step [dict get $f VGSTEP]
    set vd [dict get $f VD]
    set vgs {}
    set cur {}
    set k 0
    foreach row $rows {
        lassign $row - g d i
        if {abs($g - $k * $step) > 1e-6 || abs($d - $vd) > 1e-6} {
            ::otis::Error RUN 97 "$path: point $k at Vg = $g V, Vd = $d V, expected Vg = [expr {$k * $step}] V, Vd = $vd V"
        }
        # i(vms) flows from the source node through the ammeter to 0 V:
        # positive for an n device's channel current, negative for a p's.
        set c [expr {$n ? $i : -$i}]
        if {![::otis::kit::finite $c] || !($c > 0)} {
            ::otis::Error RUN 97 "$path: point $k (Vg = $g V): source current $i A is not a channel current [expr {$n ? "leaving" : "entering"}] the source"
        }
        lappend vgs [expr {abs($g)}]
        lappend cur $c
        incr k
    }
    set s [fit $vgs $cur]
    if {$s eq "" || !($s > 0)} {
        ::otis::Error RUN 97 "$path: the source current of $model does not fall as the gate goes beyond off (fitted slope '$s' mV/decade)"
    }
    return [dict create slope_mV_dec $s vds [expr {double($vds)}] \
        vgs_from 0.0 vgs_to [expr {abs([lindex $vgs end])}] points $np \
        current_at_off [lindex $cur 0]]
}

# ::otis::slope::verdict ROWS ?BOUND?
#   The S4.9 slope gate: ROWS a list of dicts {model table_mV_dec
#   sweep_mV_dec}; passes when every |table - sweep| <= BOUND (mV/decade;
#   default the limits' s49_slope_mV_dec).  Returns dict {verdict
#   pass|fail worst {model diff} misses {model ..} bound}, worst the row
#   of greatest |diff| (diff = table - sweep; the first of equals).
proc ::otis::slope::verdict {rows {bound ""}} {
    if {$bound eq ""} {
        set bound [dict get $::otis::verify::limits s49_slope_mV_dec]
    }
    if {![::otis::kit::finite $bound] || $bound < 0} {
        ::otis::Error GATE 98 "S4.9 slope: bound '$bound' is not a non-negative number"
    }
    if {[llength $rows] == 0} {
        ::otis::Error GATE 98 "S4.9 slope: no model to judge"
    }
    set misses {}
    set worst {}
    foreach r $rows {
        if {[catch {dict size $r}] || ![dict exists $r model] || ![dict exists $r table_mV_dec] || ![dict exists $r sweep_mV_dec]} {
            ::otis::Error GATE 98 "S4.9 slope: row '$r' is not a dict {model table_mV_dec sweep_mV_dec}"
        }
        set m [dict get $r model]
        foreach k {table_mV_dec sweep_mV_dec} {
            if {![::otis::kit::finite [dict get $r $k]]} {
                ::otis::Error GATE 98 "S4.9 slope: $k '[dict get $r $k]' of $m is not a number"
            }
        }
        set d [expr {double([dict get $r table_mV_dec]) - double([dict get $r sweep_mV_dec])}]
        if {abs($d) > $bound} {lappend misses $m}
        if {$worst eq "" || abs($d) > abs([lindex $worst 1])} {
            set worst [list $m $d]
        }
    }
    return [dict create verdict [expr {[llength $misses] ? "fail" : "pass"}] \
        worst $worst misses $misses bound $bound]
}

# The 1-fin off table of each model (and length) of the learned tables:
# dict label -> table, label the model's name (with " l=L" where a model
# has several lengths).  No device table, or a model whose 1-fin off
# table is missing, is an error.
proc ::otis::slope::off_tables {} {
    set ml {}
    dict for {key t} $::otis::tables {
        if {[string match stack|* $key]} continue
        lassign [split $key |] model nfin l gate
        if {[lsearch -exact $ml [list $model $l]] < 0} {lappend ml [list $model $l]}
    }
    if {[llength $ml] == 0} {
        ::otis::Error TABLE 95 "slope: no learned device table: call otis::learn first"
    }
    set ml [lsort -index 0 [lsort -index 1 -real $ml]]
    set out [dict create]
    foreach m $ml {
        lassign $m model l
        set n [is_n $model TABLE 95]
        set key [::otis::learn::key $model 1 $l [expr {$n ? 0 : 1}]]
        if {![dict exists $::otis::tables $key]} {
            ::otis::Error TABLE 95 "slope: no 1-fin off table of $model l=$l (key $key) among the learned tables"
        }
        set label $model
        if {[llength [lsearch -all -index 0 -exact $ml $model]] > 1} {
            append label " l=$l"
        }
        dict set out $label [dict get $::otis::tables $key]
    }
    return $out
}

# ::otis::slope::report
#   S4.7: for each model of the learned tables, the slope of its 1-fin
#   off table (from_table), printed one line a model beside the
#   reference.  A comparison, not a pass mark.  Returns dict label ->
#   from_table result.
proc ::otis::slope::report {} {
    variable reference
    set out [dict create]
    dict for {label t} [off_tables] {
        set r [from_table $t]
        dict set out $label $r
        ::otis::Msg 99 [format "S4.7 subthreshold slope %s: %.2f mV/decade (the source current Is of the 1-fin table: the drain's carries GIDL too) at |Vds| = %.4g V over |Vgs| %.4g..%.4g V beyond off (%d points, %.4g pA at Vgs = 0); %s" \
            $label [dict get $r slope_mV_dec] [dict get $r vds] [dict get $r vgs_from] \
            [dict get $r vgs_to] [dict get $r points] [expr {1e12 * [dict get $r current_at_off]}] \
            $reference]
    }
    return $out
}

# ::otis::slope::check
#   S4.9, second sentence: for each model of the learned tables, the
#   table's slope (from_table) against an independent gate sweep of the
#   same 1-fin device at the same |Vds| over the same |Vgs| range (one
#   deck a model, all run through one ::otis::decks::run call, cached by
#   hash).  Prints one line a model and the verdict line; returns the
#   verdict dict with rows {{model table_mV_dec sweep_mV_dec} ..}.
proc ::otis::slope::check {} {
    set tables [off_tables]
    set decks {}
    set jobs {}
    dict for {label t} $tables {
        set r [from_table $t]
        set model [dict get $t model]
        set l [dict get $t l]
        lappend decks [sweep_deck $model $l [dict get $r vds] [dict get $r vgs_to]]
        lappend jobs [list $label $model $l $r]
    }
    set dirs [::otis::decks::run $decks]
    set rows {}
    foreach job $jobs dir $dirs {
        lassign $job label model l r
        set s [from_sweep $dir $model $l [dict get $r vds] [dict get $r vgs_to]]
        lappend rows [dict create model $label table_mV_dec [dict get $r slope_mV_dec] \
            sweep_mV_dec [dict get $s slope_mV_dec]]
        ::otis::Msg 99 [format "S4.9 slope %s: table %.3f mV/decade, gate sweep %.3f mV/decade (source and body at 0 V, %d points), table - sweep %+.3f mV/decade, at |Vds| = %.4g V over |Vgs| %.4g..%.4g V beyond off" \
            $label [dict get $r slope_mV_dec] [dict get $s slope_mV_dec] [dict get $s points] \
            [expr {[dict get $r slope_mV_dec] - [dict get $s slope_mV_dec]}] \
            [dict get $r vds] [dict get $r vgs_from] [dict get $r vgs_to]]
    }
    set v [verdict $rows]
    ::otis::Msg 99 [format "S4.9 slope: %d model(s), worst table - sweep %+.3f mV/decade (%s), bound %g mV/decade%s: %s" \
        [llength $rows] [lindex [dict get $v worst] 1] [lindex [dict get $v worst] 0] \
        [dict get $v bound] \
        [expr {[llength [dict get $v misses]] ? ", missed by [join [dict get $v misses] {, }]" : ""}] \
        [dict get $v verdict]]
    dict set v rows $rows
    return $v
}
