# learn.tcl -- otis::learn (S2.3): device and stack sweeps into tables.
#
# For each device kind that the chosen cells use (model, fin count,
# length), learn sweeps the terminal currents of the device alone with its
# gate held at either rail, over a grid of source and drain voltages (the
# off-state current over Vds, the stack-lifted source, the gate-tunnelling
# and GIDL/junction terminal currents all come from these sweeps), and
# sweeps series stacks of two and three identical off devices over Vds.
# The device tables feed predict; the stack sweeps check predict's stack
# solution (learn reports the difference).

namespace eval ::otis::learn {
    # Grid steps over 0..VDD of the device tables, and of the stack sweeps.
    variable nstep 56
    variable stack_nstep 28
}

proc ::otis::learn::key {model nfin l gate} {
    return [format "%s|%d|%.4g|%d" $model $nfin $l $gate]
}
proc ::otis::learn::stack_key {model nfin l depth} {
    return [format "stack|%s|%d|%.4g|%d" $model $nfin $l $depth]
}

# Distinct {model nfin l} of the chosen cells' devices.
proc ::otis::learn::kinds {} {
    set out {}
    dict for {cell rec} $::otis::cells {
        foreach dev [dict get $rec devices] {
            set k [list [dict get $dev model] [dict get $dev nfin] [dict get $dev l]]
            if {[lsearch -exact $out $k] < 0} {lappend out $k}
        }
    }
    return [lsort $out]
}

proc ::otis::learn::common_fields {} {
    set c [::otis::kit::corner]
    return [dict create CARD [dict get $c models] OSDI [::otis::kit::osdi] \
        TEMP [dict get $c temp] VDD [dict get $c vdd]]
}

# The two decks (source frame, drain frame) of one device table.
proc ::otis::learn::device_decks {model nfin l gate} {
    variable nstep
    set f [common_fields]
    set vdd [dict get $f VDD]
    set step [expr {$vdd / $nstep}]
    set n [string equal [string index $model 0] n]
    dict set f MODEL $model
    dict set f NFIN $nfin
    dict set f L [format %.4g $l]
    dict set f VG [expr {$gate ? $vdd : 0.0}]
    dict set f VB [expr {$n ? 0.0 : $vdd}]
    dict set f STEP [format %.10g $step]
    dict set f NSTEP $nstep
    dict set f VDDSTOP [format %.10g [expr {$vdd + $step / 2}]]
    return [list [::otis::decks::render device_s.sp $f] [::otis::decks::render device_d.sp $f]]
}

# One stack deck: DEPTH identical devices, all off.
proc ::otis::learn::stack_deck {model nfin l depth} {
    variable stack_nstep
    set f [common_fields]
    set vdd [dict get $f VDD]
    set n [string equal [string index $model 0] n]
    set vstop [expr {$n ? $vdd : -$vdd}]
    set step [expr {$vstop / $stack_nstep}]
    set lines {}
    set nodes {}
    set below s0
    for {set i 1} {$i <= $depth} {incr i} {
        set above [expr {$i == $depth ? "top" : "x$i"}]
        lappend lines "N$i $above g $below b $model l=[format %.4g $l] nfin=$nfin"
        if {$i < $depth} {lappend nodes "v(x$i)"}
        set below $above
    }
    dict set f MODEL $model
    dict set f NFIN $nfin
    dict set f L [format %.4g $l]
    dict set f DEPTH $depth
    dict set f VG 0
    dict set f VB 0
    dict set f VSTOP [format %.10g [expr {$vstop + $step / 2}]]
    dict set f NSTEP $stack_nstep
    dict set f STEP [format %.10g $step]
    dict set f DEVICES [join $lines \n]
    dict set f NODES [join $nodes " "]
    return [::otis::decks::render stack.sp $f]
}

# Read a device table from the two frames' outputs.
proc ::otis::learn::device_table {model nfin l gate dirS dirD} {
    variable nstep
    set vdd [dict get [::otis::kit::corner] vdd]
    set n1 [expr {$nstep + 1}]
    set grid {}
    for {set i 0} {$i <= $nstep} {incr i} {
        lappend grid [expr {$i * $vdd / $nstep}]
    }
    foreach frame {S D} dir [list $dirS $dirD] {
        set data [::otis::decks::read_wrdata [file join $dir out.txt] 5]
        set rows [dict get $data rows]
        if {[llength $rows] != $n1 * $n1} {
            ::otis::Error RUN 110 "$dir: [llength $rows] sweep points, expected [expr {$n1 * $n1}]"
        }
        set k 0
        for {set is 0} {$is <= $nstep} {incr is} {
            set rowI {}
            set rowG {}
            for {set id 0} {$id <= $nstep} {incr id} {
                lassign [lindex $rows $k] - vs vd imeas igsrc
                if {abs($vs - [lindex $grid $is]) > 1e-6 || abs($vd - [lindex $grid $id]) > 1e-6} {
                    ::otis::Error RUN 111 "$dir: sweep point $k at ($vs, $vd), expected ([lindex $grid $is], [lindex $grid $id])"
                }
                # Branch currents flow from the terminal's node into the
                # source: the current into the device is the negative.
                lappend rowI [expr {-$imeas}]
                lappend rowG [expr {-$igsrc}]
                incr k
            }
            lappend I($frame) $rowI
            lappend G($frame) $rowG
        }
    }
    set Ib {}
    foreach rs $I(S) rd $I(D) rg $G(S) {
        set row {}
        foreach s $rs d $rd g $rg {
            lappend row [expr {-($s + $d + $g)}]
        }
        lappend Ib $row
    }
    return [dict create model $model nfin $nfin l $l gate $gate vdd $vdd \
        grid $grid Id $I(D) Is $I(S) Ig $G(S) Ig_drainframe $G(D) Ib $Ib]
}

# Read a stack sweep: dict {vds {..} current {..} nodes {{..} ..}} with
# the current flowing across the stack (A, positive) and the internal
# node voltages in the rail frame.
proc ::otis::learn::stack_table {model nfin l depth dir} {
    set vdd [dict get [::otis::kit::corner] vdd]
    set n [string equal [string index $model 0] n]
    set data [::otis::decks::read_wrdata [file join $dir out.txt] [expr {2 + $depth}]]
    set vds {}
    set cur {}
    set nodes {}
    foreach row [dict get $data rows] {
        set top [lindex $row 1]
        set i [lindex $row 2]
        lappend vds [expr {abs($top)}]
        lappend cur [expr {$n ? $i : -$i}]
        set xs {}
        foreach v [lrange $row 3 end] {
            lappend xs [expr {$n ? $v : $vdd + $v}]
        }
        lappend nodes $xs
    }
    if {abs([lindex $vds end] - $vdd) > 1e-6} {
        ::otis::Error RUN 112 "$dir: stack sweep ends at [lindex $vds end] V, not VDD"
    }
    return [dict create model $model nfin $nfin l $l depth $depth vds $vds current $cur nodes $nodes]
}

otis::Declare learn {
    synopsis {otis::learn -stacks {1 2 3}}
    args {}
    options {
        {-stacks value {1 2 3} "stack depths: 1 is the device alone (always swept), 2 and 3 series stacks"}
    }
    help {For each device kind the chosen cells use (n and p, each threshold
flavour, fin count and length), runs ngspice sweeps of the device alone
with its gate at either rail (terminal currents d, g, s, b over source and
drain voltage) and of series stacks of 2 and 3 off devices over Vds.
Decks are cached by the sha256 of their text: a second learn with the
same decks makes no ngspice run.  Reports the number of runs.}
} {
    set corner [::otis::kit::corner]
    if {[dict size $::otis::cells] == 0} {
        ::otis::Error ORDER 113 "no cells chosen: call otis::cells first"
    }
    foreach d $stacks {
        if {$d ni {1 2 3}} {
            ::otis::Error VALUE 114 "stack depth '$d' is not 1, 2 or 3"
        }
    }
    set t0 [clock milliseconds]
    set runs0 $::otis::decks::runs
    set decks {}
    set jobs {}
    foreach k [::otis::learn::kinds] {
        lassign $k model nfin l
        foreach gate {0 1} {
            foreach text [::otis::learn::device_decks $model $nfin $l $gate] {
                lappend decks $text
            }
            lappend jobs [list device $model $nfin $l $gate]
        }
        foreach depth $stacks {
            if {$depth == 1} continue
            lappend decks [::otis::learn::stack_deck $model $nfin $l $depth]
            lappend jobs [list stack $model $nfin $l $depth]
        }
    }
    set dirs [::otis::decks::run $decks]
    set made [expr {$::otis::decks::runs - $runs0}]
    set tables [dict create]
    set tdir [file join [::otis::decks::run_dir] [dict get $corner name] tables]
    set i 0
    foreach job $jobs {
        lassign $job what model nfin l x
        if {$what eq "device"} {
            set t [::otis::learn::device_table $model $nfin $l $x [lindex $dirs $i] [lindex $dirs $i+1]]
            incr i 2
            set key [::otis::learn::key $model $nfin $l $x]
        } else {
            set t [::otis::learn::stack_table $model $nfin $l $x [lindex $dirs $i]]
            incr i
            set key [::otis::learn::stack_key $model $nfin $l $x]
        }
        dict set tables $key $t
        ::otis::table::save $t [file join $tdir [string map {| _} $key].tbl]
    }
    set ::otis::tables $tables
    set wall [expr {([clock milliseconds] - $t0) / 1000.0}]
    set ::otis::learn_stats [dict create decks [llength $decks] runs $made \
        cached [expr {[llength $decks] - $made}] wall_s $wall]
    ::otis::Msg 115 "learn: [llength $decks] decks, $made ngspice run(s) made, [expr {[llength $decks] - $made}] from the cache, [format %.1f $wall] s"
    # Check the stack solution of predict against the stack sweeps.
    foreach key [dict keys $tables stack|*] {
        set st [dict get $tables $key]
        set r [::otis::predict::stack_check $st]
        ::otis::Msg 116 [format "learn: stack %d x %s nfin=%d: swept %.4g pA, solved %.4g pA (%+.2f%%), node(s) swept %s V, solved %s V" \
            [dict get $st depth] [dict get $st model] [dict get $st nfin] \
            [expr {[dict get $r swept] * 1e12}] [expr {[dict get $r solved] * 1e12}] \
            [expr {100.0 * [dict get $r err]}] [dict get $r swept_nodes] [dict get $r solved_nodes]]
        dict set ::otis::learn_stats stacks $key $r
    }
    return $::otis::learn_stats
}
