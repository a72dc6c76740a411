# learn.tcl -- otis::learn (S2.3): device and stack sweeps into tables.
#
# For each device kind (model, fin count, length) that the chosen cells
# use, or that the kit's sequential cells use (-kinds kit), learn needs
# the terminal currents d, g, s, b of the device with its gate held at
# either rail, over a grid of source and drain voltages (the off-state
# current over Vds, the stack-lifted source, the gate-tunnelling and
# GIDL/junction terminal currents all come from these sweeps).
#
# Per model (and length) it runs:
#   - one fin check: devices of every fin count from 1 to 15 on a coarse
#     grid (every check_every-th point of the table grid), which measures
#     how far the terminal currents depart from nfin x the 1-fin current
#     (Id, Is, Ig; Ib with the gate at the off rail: fin_departure);
#   - one device sweep of the 1-fin device on the table grid;
#   - one stack sweep: off stacks of depth 2 and 3 (as -stacks asks), of
#     1 and 15 fins, over Vds.
# Where the fin check's worst departure is within fin_bound, the table of
# a kind with n fins is n x the 1-fin table; where it is not (or for a fin
# count outside the check), learn sweeps that fin count on the table grid.
# The device tables feed predict; the stack sweeps are the stack gate:
# predict's stack solution from the device tables (the stack current and
# the middle-node voltages) against the sweep, at Vds = VDD.
#
# For each mechanism that the card switches on (gate tunnelling,
# junction/GIDL: ::otis::kit::mechanisms), ::otis::learn::copies makes a
# card copy with it switched off (::otis::kit::card_copy, in the run
# folder) and runs the fin check and the device sweeps again with that
# copy; its tables have keys ending in |no-MECH.  explain's share of a
# mechanism is predict's power with the card's tables less that with the
# copy's.  learn itself sweeps with the card alone: explain and verify's
# S4.9 call copies for the cells they ask about (issue 15: the 24
# flip-flops' learn ran 60 decks, 24 of them with the copies, which
# neither predict nor write_lib reads).

namespace eval ::otis::learn {
    # Grid steps over 0..VDD of the device tables, and of the stack sweeps.
    variable nstep 56
    variable stack_nstep 28
    # The fin check: fin counts, and its grid (every 4th table grid point).
    variable fin_check {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}
    variable check_every 4
    # A model is scaled when every terminal current that fin_departure
    # judges (Id, Is, Ig; Ib with the gate at the off rail), of every fin
    # count of the check, lies within fin_bound x max(|nfin x I(1 fin)|,
    # nfin x fin_floor) of nfin x I(1 fin).  The bound is the project's.
    variable fin_bound 1e-4
    variable fin_floor 1e-15
    # Stack gate (the project's bounds; the specification gives none), on
    # every stack swept, at Vds = VDD: the point a state sets across an
    # off stack whose ends sit at the two rails.  The stack current:
    # |solved - swept| / swept at most stack_bound.  The middle nodes:
    # |solved - swept| at most node_bound of the model's slope at the
    # corner (S4.7): a middle node is the source of the device above it,
    # whose subthreshold current changes by 10^(dV / S) for a node off by
    # dV, so the node's bound is the dV that moves it by stack_bound,
    # S x log10(1 + stack_bound): 0.770 to 0.790 mV at tt (slopes 59.96 to
    # 61.53 mV/decade).  A miss stops what depends on it: predict leaves
    # out every cell with a device of that model and says why
    # (docs/stack-gate.md).  Measured worsts: docs/stack-gate.md.
    variable stack_bound 0.03
    variable stack_nfins {1 15}
    # Norton drive of the device and stack decks: shunt (ohm).
    variable rn 1e-6
}

# The key of a device table; MECH names the card copy it was swept with
# (a mechanism switched off, ::otis::kit::card_copy), empty for the card
# as it is.
proc ::otis::learn::key {model nfin l gate {mech ""}} {
    set k [format "%s|%d|%.4g|%d" $model $nfin $l $gate]
    if {$mech ne ""} {append k |no-$mech}
    return $k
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

# Fields every deck of learn fills: the card (the corner's, or CARD: a
# card copy), the OSDI model, temperature and VDD.
proc ::otis::learn::common_fields {{card ""}} {
    set c [::otis::kit::corner]
    if {$card eq ""} {set card [dict get $c models]}
    return [dict create CARD $card OSDI [::otis::kit::osdi] \
        TEMP [dict get $c temp] VDD [dict get $c vdd]]
}

# The grid of NSTEP steps over 0..VDD.
proc ::otis::learn::grid {nstep} {
    set vdd [dict get [::otis::kit::corner] vdd]
    set g {}
    for {set i 0} {$i <= $nstep} {incr i} {
        lappend g [expr {$i * $vdd / $nstep}]
    }
    return $g
}

# Circuit tag of one frame: s0f3 = source frame, gate at 0, 3 fins.
proc ::otis::learn::tag {frame gate nfin} {
    return $frame${gate}f$nfin
}

# One device deck: MODEL of length L, a device of each fin count in NFINS,
# each with its gate at 0 and at VDD, each in a source frame and a drain
# frame, over a grid of NSTEP steps; with the corner's card, or CARD.
proc ::otis::learn::device_deck {model l nfins nstep {card ""}} {
    variable rn
    set f [common_fields $card]
    set vdd [dict get $f VDD]
    set step [expr {$vdd / $nstep}]
    set n [string equal [string index $model 0] n]
    set gn [format %.10g [expr {1.0 / $rn}]]
    set circuits {}
    set vectors {}
    foreach nfin $nfins {
        foreach gate {0 1} {
            foreach frame {s d} {
                set t [tag $frame $gate $nfin]
                lappend circuits [::otis::decks::render frame_$frame.sp [dict create \
                    TAG $t MODEL $model NFIN $nfin L [format %.4g $l] \
                    VG [expr {$gate ? $vdd : 0.0}] GN $gn RN $rn]]
                set other [expr {$frame eq "s" ? "d" : "s"}]
                lappend vectors i(vm${frame}_$t) i(eg_$t) v(${other}_$t)
            }
        }
    }
    dict set f MODEL $model
    dict set f L [format %.4g $l]
    dict set f NFINS $nfins
    dict set f VB [expr {$n ? 0.0 : $vdd}]
    dict set f GN $gn
    dict set f RN $rn
    dict set f STEP [format %.10g $step]
    dict set f NSTEP $nstep
    dict set f NPOINTS [expr {$nstep + 1}]
    dict set f VDDSTOP [format %.10g [expr {$vdd + $step / 2}]]
    dict set f CIRCUITS [join $circuits \n]
    dict set f VECTORS [join $vectors " "]
    return [::otis::decks::render device.sp $f]
}

# Read a device deck's output.  Returns dict nfin -> gate -> table.  Every
# point must sit on the grid, in order, and each Norton-driven terminal
# within 1 uV of its grid voltage, else the run is an error.
proc ::otis::learn::device_tables {model l nfins nstep dir} {
    set vdd [dict get [::otis::kit::corner] vdd]
    set grid [grid $nstep]
    set n1 [expr {$nstep + 1}]
    set data [::otis::decks::read_wrdata [file join $dir out.txt] [expr {3 + 12 * [llength $nfins]}]]
    set names [dict get $data names]
    set rows [dict get $data rows]
    if {[llength $rows] != $n1 * $n1} {
        ::otis::Error RUN 110 "$dir: [llength $rows] sweep points, expected [expr {$n1 * $n1}]"
    }
    set col [dict create]
    foreach name $names {dict set col $name [lsearch -exact $names $name]}
    # Each device of the deck: {tag frame other}, other the channel
    # terminal that is Norton-driven.
    set devs {}
    foreach nfin $nfins {
        foreach gate {0 1} {
            foreach frame {s d} {
                lappend devs [list [tag $frame $gate $nfin] $frame [expr {$frame eq "s" ? "d" : "s"}]]
            }
        }
    }
    set want {v(sn) v(dn)}
    foreach dev $devs {
        lassign $dev t frame other
        lappend want i(vm${frame}_$t) i(eg_$t) v(${other}_$t)
    }
    foreach name $want {
        if {![dict exists $col $name]} {
            ::otis::Error RUN 110 "$dir: out.txt has no column $name"
        }
    }
    set k 0
    for {set is 0} {$is <= $nstep} {incr is} {
        for {set id 0} {$id <= $nstep} {incr id} {
            set row [lindex $rows $k]
            set vs [lindex $row [dict get $col v(sn)]]
            set vd [lindex $row [dict get $col v(dn)]]
            if {abs($vs - [lindex $grid $is]) > 1e-6 || abs($vd - [lindex $grid $id]) > 1e-6} {
                ::otis::Error RUN 111 "$dir: sweep point $k at ($vs, $vd), expected ([lindex $grid $is], [lindex $grid $id])"
            }
            foreach dev $devs {
                lassign $dev t frame other
                set want [expr {$frame eq "s" ? $vd - $vs : $vs - $vd}]
                set got [lindex $row [dict get $col v(${other}_$t)]]
                if {abs($got - $want) > 1e-6} {
                    ::otis::Error RUN 111 "$dir: $t: the Norton-driven terminal sits at $got V, not $want V, at Vs = $vs V, Vd = $vd V"
                }
                # Branch currents flow from the terminal's node into the
                # source: the current into the device is the negative.
                lappend I($t,$is) [expr {-[lindex $row [dict get $col i(vm${frame}_$t)]]}]
                lappend G($t,$is) [expr {-[lindex $row [dict get $col i(eg_$t)]]}]
            }
            incr k
        }
    }
    set out [dict create]
    foreach nfin $nfins {
        foreach gate {0 1} {
            set ts [tag s $gate $nfin]
            set td [tag d $gate $nfin]
            set Is {}; set Id {}; set Ig {}; set Igd {}; set Ib {}
            for {set is 0} {$is <= $nstep} {incr is} {
                lappend Is $I($ts,$is)
                lappend Id $I($td,$is)
                lappend Ig $G($ts,$is)
                lappend Igd $G($td,$is)
                set row {}
                foreach s $I($ts,$is) d $I($td,$is) g $G($ts,$is) {
                    lappend row [expr {-($s + $d + $g)}]
                }
                lappend Ib $row
            }
            dict set out $nfin $gate [dict create model $model nfin $nfin l $l gate $gate \
                vdd $vdd grid $grid Id $Id Is $Is Ig $Ig Ig_drainframe $Igd Ib $Ib from swept]
        }
    }
    return $out
}

# The table of NFIN fins made from the 1-fin table T1: every current
# times NFIN.
proc ::otis::learn::scale {t1 nfin} {
    if {[dict get $t1 nfin] != 1} {
        ::otis::Error TABLE 119 "only a 1-fin table is scaled (this one has [dict get $t1 nfin] fins)"
    }
    set t $t1
    foreach k {Id Is Ig Ig_drainframe Ib} {
        dict set t $k [lmap row [dict get $t1 $k] {lmap x $row {expr {$nfin * $x}}}]
    }
    dict set t nfin $nfin
    dict set t from "scaled from 1 fin"
    return $t
}

# Departure of fin scaling in TABLES (dict nfin -> gate -> table, from the
# fin check deck): for each fin count n, each terminal current I(n) at
# each point, |I(n) - n I(1)| / max(|n I(1)|, n x fin_floor).  The
# terminal currents judged: Id, Is and Ig at every point, and Ib where
# the gate is at the device's off rail (nmos: 0, pmos: VDD).  With the
# gate at the on rail the body current is not judged: the tables' Ib is
# -(Id + Is + Ig), and there, next to a channel current of up to 1e-4 A,
# it is the rounding of that sum, where a plain-source .op of the body
# reads 0 A (tests/kinds.test, kinds-plain-3): in the fin check decks it
# departs from n x Ib(1 fin) by up to 14 (tests/learn.test, learn-fin-14,
# tt, 2026-12-17), noise and not fin scaling.  Returns dict {worst value
# nfin n gate g terminal t vs V vd V current A scaled A} of the greatest
# departure.
proc ::otis::learn::fin_departure {tables} {
    variable fin_floor
    set worst [dict create value -1.0]
    set ref [dict get $tables 1]
    dict for {nfin bygate} $tables {
        if {$nfin == 1} continue
        dict for {gate t} $bygate {
            set grid [dict get $t grid]
            set type [string index [dict get $t model] 0]
            if {$type ni {n p}} {
                ::otis::Error TABLE 156 "fin check: model '[dict get $t model]' is neither nmos nor pmos"
            }
            set terms {Id Is Ig}
            if {$gate == ($type eq "n" ? 0 : 1)} {lappend terms Ib}
            foreach term $terms {
                foreach rn [dict get $t $term] r1 [dict get $ref $gate $term] vs $grid {
                    foreach x $rn x1 $r1 vd $grid {
                        set want [expr {$nfin * $x1}]
                        set d [expr {abs($x - $want) / max(abs($want), $nfin * $fin_floor)}]
                        if {$d > [dict get $worst value]} {
                            set worst [dict create value $d nfin $nfin gate $gate terminal $term \
                                vs $vs vd $vd current $x scaled $want]
                        }
                    }
                }
            }
        }
    }
    if {[dict get $worst value] < 0} {
        ::otis::Error TABLE 119 "fin check: no fin count other than 1 to compare"
    }
    return $worst
}

# What learn reads from a deck's output is kept beside that output in the
# deck cache, so that a learn whose decks are all cached reads its tables
# back instead of parsing the sweeps again.  Each kept value carries a
# signature that names what made it (the text of the procs that read and
# derive it, and their arguments, a tag of which is in the file's name);
# a kept file whose signature differs, or that is cut short or not of
# its form, is not used: the value is made again from the deck's output
# and kept anew.
#
# A device table is kept as two files, PATH.bin and PATH.tbl.  PATH.bin
# holds the signature and the table, each grid and current table as
# 8-byte IEEE doubles (so the doubles read back are the ones computed,
# bit for bit), the other fields as text.  PATH.tbl holds the text that
# ::otis::table::save writes for the same table, made once: learn copies
# it beside the run instead of writing the tables' text again.
namespace eval ::otis::learn {
    # Fields of a device table kept as doubles: lists, and lists of rows.
    variable kept_lists {grid}
    variable kept_rows {Id Is Ig Ig_drainframe Ib}
}

# Keep TABLE at PATH (PATH.bin and PATH.tbl) under the signature SIG.
proc ::otis::learn::keep_table {path sig table} {
    variable kept_lists
    variable kept_rows
    set fields {}
    set doubles {}
    dict for {k v} $table {
        if {$k in $kept_rows} {
            set cols [llength [lindex $v 0]]
            foreach row $v {
                if {[llength $row] != $cols} {
                    ::otis::Error TABLE 94 "table $path: $k has rows of unequal length"
                }
                lappend doubles {*}$row
            }
            lappend fields $k rows [list [llength $v] $cols]
        } elseif {$k in $kept_lists} {
            lappend doubles {*}$v
            lappend fields $k list [llength $v]
        } else {
            lappend fields $k text $v
        }
    }
    set head [encoding convertto utf-8 [list $sig $fields]]
    set data [binary format a4Ia*q* OTIS [string length $head] $head $doubles]
    foreach {file text} [list $path.bin $data $path.tbl $table\n] {
        set tmp $file.tmp[pid]
        set f [open $tmp w]
        if {$file eq "$path.bin"} {fconfigure $f -translation binary}
        puts -nonewline $f $text
        close $f
        file rename -force $tmp $file
    }
}

# The table kept at PATH with signature SIG, or {} where there is none.
proc ::otis::learn::kept_table {path sig} {
    if {![file isfile $path.bin] || ![file isfile $path.tbl]} {return {}}
    set f [open $path.bin]
    fconfigure $f -translation binary
    set data [read $f]
    close $f
    if {[binary scan $data a4I magic n] != 2 || $magic ne "OTIS" || $n < 0 || 8 + $n > [string length $data]} {
        return {}
    }
    if {[catch {encoding convertfrom utf-8 [string range $data 8 [expr {7 + $n}]]} head]
        || [catch {llength $head} len] || $len != 2 || [lindex $head 0] ne $sig} {
        return {}
    }
    set fields [lindex $head 1]
    set count 0
    foreach {k kind v} $fields {
        switch -- $kind {
            rows {incr count [expr {[lindex $v 0] * [lindex $v 1]}]}
            list {incr count $v}
        }
    }
    if {[string length $data] != 8 + $n + 8 * $count} {return {}}
    binary scan $data @[expr {8 + $n}]q$count doubles
    set table [dict create]
    set at 0
    foreach {k kind v} $fields {
        switch -- $kind {
            text {dict set table $k $v}
            list {
                dict set table $k [lrange $doubles $at [expr {$at + $v - 1}]]
                incr at $v
            }
            rows {
                lassign $v nrows cols
                set m {}
                for {set r 0} {$r < $nrows} {incr r} {
                    lappend m [lrange $doubles $at [expr {$at + $cols - 1}]]
                    incr at $cols
                }
                dict set table $k $m
            }
        }
    }
    return $table
}

# A short tag of a signature (its CRC-32, in hex) for the kept files'
# names: learns of other versions of these procs, sharing a deck cache,
# keep their files beside these instead of over them.
proc ::otis::learn::sig_tag {sig} {
    return [format %08x [zlib crc32 $sig]]
}

# The signature of the device tables read from a deck.
proc ::otis::learn::tables_sig {model l nfins nstep} {
    set procs {}
    foreach p {::otis::learn::device_tables ::otis::learn::tag ::otis::learn::grid ::otis::decks::read_wrdata} {
        lappend procs [info args $p] [info body $p]
    }
    return [list device_tables 1 $procs $model $l $nfins $nstep [dict get [::otis::kit::corner] vdd]]
}

# device_tables of the deck in the cache folder DIR, kept there (one
# kept table per fin count and gate value).  Returns what device_tables
# returns; TBLVAR (in the caller, when given) gets a dict nfin -> gate
# -> the path of that table's kept save text.
proc ::otis::learn::read_tables {model l nfins nstep dir {tblvar ""}} {
    if {$tblvar ne ""} {upvar 1 $tblvar tbl}
    set tbl [dict create]
    set sig [tables_sig $model $l $nfins $nstep]
    set out [dict create]
    foreach nfin $nfins {
        foreach gate {0 1} {
            set path [file join $dir otis_table_[sig_tag $sig]_f${nfin}_g$gate]
            set t [kept_table $path $sig]
            if {$t eq ""} {
                set out {}
                break
            }
            dict set out $nfin $gate $t
            dict set tbl $nfin $gate $path.tbl
        }
        if {$out eq ""} break
    }
    if {$out ne ""} {return $out}
    set out [device_tables $model $l $nfins $nstep $dir]
    dict for {nfin bygate} $out {
        dict for {gate t} $bygate {
            set path [file join $dir otis_table_[sig_tag $sig]_f${nfin}_g$gate]
            keep_table $path $sig $t
            dict set tbl $nfin $gate $path.tbl
            # the table read back (bit for bit the same), without the
            # text that writing it left with each of its numbers
            dict set out $nfin $gate [Fresh $path $sig]
        }
    }
    return $out
}

# The table kept at PATH under SIG, read back: the same numbers, bit for
# bit, as new objects.  keep_table writes a table's save text, and that
# text stays with each number of the table for as long as it lives
# (about 2 MiB a table): a cold learn of the 24 flip-flops, which kept
# the tables it had written, peaked at 292 MiB, one that read its tables
# back from the cache at 92 MiB (2026-12-17).  A table just kept is read
# back so; one that cannot be is an error.
proc ::otis::learn::Fresh {path sig} {
    set t [kept_table $path $sig]
    if {$t eq ""} {
        ::otis::Error TABLE 94 "table $path: kept just now, but not read back"
    }
    return $t
}

# The tables of NFIN fins (dict gate -> table) scaled from the 1-fin
# tables of the device deck in DIR, kept in DIR.  TBLVAR as for
# read_tables: dict gate -> the path of the kept save text.
proc ::otis::learn::read_scaled {model l nstep nfin dir {tblvar ""}} {
    if {$tblvar ne ""} {upvar 1 $tblvar tbl}
    set tbl [dict create]
    set sig [list [tables_sig $model $l 1 $nstep] [info args ::otis::learn::scale] \
        [info body ::otis::learn::scale] $nfin]
    set out [dict create]
    foreach gate {0 1} {
        set path [file join $dir otis_scaled_[sig_tag $sig]_f${nfin}_g$gate]
        set t [kept_table $path $sig]
        if {$t eq ""} {
            set t [scale [dict get [read_tables $model $l 1 $nstep $dir] 1 $gate] $nfin]
            keep_table $path $sig $t
            set t [Fresh $path $sig]
        }
        dict set out $gate $t
        dict set tbl $gate $path.tbl
    }
    return $out
}

# The fin check's departure (fin_departure of the check deck's tables),
# kept in the check deck's folder DIR as the text {signature value},
# each number of it written so that it reads back as the same double.
proc ::otis::learn::read_departure {model l nfins nstep dir} {
    variable fin_floor
    set sig [list [tables_sig $model $l $nfins $nstep] [info body ::otis::learn::fin_departure] $fin_floor]
    set path [file join $dir otis_departure_[sig_tag $sig].txt]
    if {[file isfile $path]} {
        set f [open $path]
        set text [read $f]
        close $f
        if {![catch {llength $text} n] && $n == 2 && [lindex $text 0] eq $sig
            && ![catch {dict size [lindex $text 1]}]} {
            return [lindex $text 1]
        }
    }
    set value [dict map {k v} [fin_departure [device_tables $model $l $nfins $nstep $dir]] {
        exact_number $v
    }]
    set tmp $path.tmp[pid]
    set f [open $tmp w]
    puts -nonewline $f [list $sig $value]
    close $f
    file rename -force $tmp $path
    return $value
}

# X as text that reads back as the same double: X's own text where that
# reads back the same (for a computed double, Tcl's shortest form), else
# 17 digits (Tcl 8.6 writes 2^-97 as 6.310887241768094e-30, which reads
# back one step lower).  A word that is not a number, or an integer, is
# returned as it is.
proc ::otis::learn::exact_number {x} {
    # The double first, before any string test could read it again from
    # its text (which is what goes wrong).
    if {[catch {expr {double($x)}} d] || [string is wide -strict $x]} {return $x}
    # s: the text alone, in an object of its own, read back here.
    set s [string range "=$x" 1 end]
    if {double($s) == $d} {return $s}
    return [format %.17g $d]
}

# One stack deck: DEPTH off devices of MODEL with NFIN fins in series.
# One stack a deck: stacks that shared a deck did not converge together
# (each one alone did).  Each device in a frame whose 0 V is its source,
# Kirchhoff's law at the middle nodes held by CCCSs (stack.sp says why).
proc ::otis::learn::stack_deck {model l nfin depth} {
    variable stack_nstep
    variable rn
    set f [common_fields]
    set vdd [dict get $f VDD]
    set n [string equal [string index $model 0] n]
    set vstop [expr {$n ? $vdd : -$vdd}]
    set step [expr {$vstop / $stack_nstep}]
    set guess 0.02
    set gn [format %.10g [expr {1.0 / $rn}]]
    set lines {}
    set vectors {}
    set nodeset {}
    for {set i 1} {$i <= $depth} {incr i} {
        # below: the middle node under device i (0 for the rail end);
        # above: the node over it (topr, the swept supply, for the top)
        set below [expr {$i == 1 ? "0" : "x[expr {$i - 1}]"}]
        set above [expr {$i == $depth ? "topr" : "x$i"}]
        if {$i == 1} {
            set s s0
            lappend lines "* device 1 (the rail end): source, gate and body at 0 V behind ammeters" \
                "vms s0 0 0" "vg1 g1 0 0" "vb1 b1 0 0"
            set out {vms vg1 vb1}
        } else {
            set s s$i
            lappend lines "* device $i: source at 0 V behind an ammeter, gate and body at -v($below)" \
                "vs$i s$i 0 0" "eg$i ge$i 0 0 $below 1" "vg$i g$i ge$i 0" \
                "eb$i be$i 0 0 $below 1" "vb$i b$i be$i 0"
            # Kirchhoff at the node below: out of this device's source
            # (into that node) = into the drain of the device under it
            lappend lines "f${i}s 0 $below vs$i 1" \
                {*}[lmap v $out {string cat "f${i}$v $below 0 $v 1"}]
            set out [list vs$i vg$i vb$i]
        }
        set vctl [expr {$below eq "0" ? "$above 0" : "$above $below"}]
        lappend lines "gd$i 0 d$i $vctl $gn" "rd$i d$i 0 $rn" \
            "N$i d$i g$i $s b$i $model l=[format %.4g $l] nfin=$nfin"
        if {$i < $depth} {
            lappend vectors v(x$i)
            lappend nodeset "v(x$i)=[format %.4g [expr {($n ? 1 : -1) * $guess * $i}]]"
        }
    }
    dict set f MODEL $model
    dict set f L [format %.4g $l]
    dict set f NFIN $nfin
    dict set f DEPTH $depth
    dict set f GN $gn
    dict set f RN $rn
    dict set f VSTOP [format %.10g $vstop]
    dict set f ZEROX [format %.10g [expr {-$step / 2}]]
    dict set f MSTEP [format %.10g [expr {-$step}]]
    dict set f NSTEP $stack_nstep
    dict set f NPOINTS [expr {$stack_nstep + 1}]
    dict set f STEP [format %.10g $step]
    dict set f DEVICES [join $lines \n]
    dict set f TOP "v(d$depth) + v(x[expr {$depth - 1}])"
    dict set f GUESS $guess
    dict set f NODESET [join $nodeset " "]
    dict set f VECTORS [join $vectors " "]
    return [::otis::decks::render stack.sp $f]
}

# Read a stack deck: dict {model nfin l depth vds {..} current {..} nodes
# {{..} ..}} with the current flowing across the stack (A, positive) and
# the internal node voltages in the rail frame, in ascending Vds.
proc ::otis::learn::stack_table {model l nfin depth dir} {
    variable stack_nstep
    set vdd [dict get [::otis::kit::corner] vdd]
    set n [string equal [string index $model 0] n]
    set data [::otis::decks::read_wrdata [file join $dir out.txt] [expr {3 + $depth}]]
    set rows [dict get $data rows]
    if {[llength $rows] != $stack_nstep + 1} {
        ::otis::Error RUN 112 "$dir: [llength $rows] stack sweep points, expected [expr {$stack_nstep + 1}]"
    }
    set vds {}
    set cur {}
    set nodes {}
    # Columns: sweep, v(topr), i(vms), top (v(top) up to 2026-12-18),
    # v(x1) ...  The sweep runs
    # from the supply down to 0: read in reverse, for ascending Vds.
    foreach row [lreverse $rows] {
        lassign $row - topr i top
        if {abs($top - $topr) > 1e-6} {
            ::otis::Error RUN 112 "$dir: top at $top V, not at the swept $topr V"
        }
        lappend vds [expr {abs($top)}]
        lappend cur [expr {$n ? $i : -$i}]
        lappend nodes [lmap v [lrange $row 4 end] {expr {$n ? $v : $vdd + $v}}]
    }
    # A sweep that settled off the rails, or with no current across the
    # stack at the supply, is a failed run.
    foreach xs $nodes v $vds {
        foreach x $xs {
            if {![::otis::kit::finite $x] || $x < -0.05 * $vdd || $x > 1.05 * $vdd} {
                ::otis::Error RUN 112 "$dir: a node at $x V (Vds = $v V), off the rails 0..$vdd V"
            }
        }
    }
    if {!([lindex $cur end] > 0)} {
        ::otis::Error RUN 112 "$dir: current [lindex $cur end] A across the stack at Vds = VDD, not positive"
    }
    if {abs([lindex $vds 0]) > 1e-6 || abs([lindex $vds end] - $vdd) > 1e-6} {
        ::otis::Error RUN 112 "$dir: stack sweep covers [lindex $vds 0]..[lindex $vds end] V, not 0..VDD"
    }
    return [dict create model $model nfin $nfin l $l depth $depth vds $vds current $cur nodes $nodes]
}

# The stack gate: CHECKS is a dict key -> result of predict::stack_check
# (err, the relative error of the solved stack current; node_err, the
# middle-node voltage error of greatest magnitude, V; node, that node),
# each with node_bound, the bound of its middle nodes (V; learn sets it
# from the slope of the stack's model: node_bound).  Passes when every
# |err| is at most BOUND and every |node_err| at most its node_bound
# (NODE_BOUND, where given, for a check that carries none).  Returns
# dict {verdict, worst {key err}, worst_node {key node node_err
# node_bound} (the greatest in magnitude, each with its sign), misses
# {key ...} (the stacks past either bound), bound, node_bounds {key
# bound ...}}.
proc ::otis::learn::stack_verdict {checks {bound ""} {node_bound ""}} {
    variable stack_bound
    if {$bound eq ""} {set bound $stack_bound}
    if {[dict size $checks] == 0} {
        ::otis::Error GATE 107 "stack gate: no stack to judge"
    }
    set misses {}
    set worst [list "" 0.0]
    set worst_node [list "" "" 0.0 ""]
    set bounds [dict create]
    dict for {k r} $checks {
        foreach f {err node_err node} {
            if {![dict exists $r $f]} {
                ::otis::Error GATE 107 "stack gate: the check of $k has no $f"
            }
        }
        if {[dict exists $r node_bound]} {
            set nb [dict get $r node_bound]
        } else {
            set nb $node_bound
        }
        if {$nb eq ""} {
            ::otis::Error GATE 107 "stack gate: the check of $k has no node_bound"
        }
        if {![::otis::kit::finite $nb] || $nb <= 0} {
            ::otis::Error GATE 107 "stack gate: node bound '$nb' of $k is not a positive number"
        }
        dict set bounds $k $nb
        set e [dict get $r err]
        set ne [dict get $r node_err]
        foreach x [list $e $ne] {
            if {![::otis::kit::finite $x]} {
                ::otis::Error GATE 107 "stack gate: error '$x' of $k is not a number"
            }
        }
        if {!(abs($e) <= $bound) || !(abs($ne) <= $nb)} {lappend misses $k}
        if {[lindex $worst 0] eq "" || abs($e) > abs([lindex $worst 1])} {
            set worst [list $k $e]
        }
        if {[lindex $worst_node 0] eq "" || abs($ne) > abs([lindex $worst_node 2])} {
            set worst_node [list $k [dict get $r node] $ne $nb]
        }
    }
    return [dict create verdict [expr {[llength $misses] ? "fail" : "pass"}] \
        worst $worst worst_node $worst_node misses $misses bound $bound node_bounds $bounds]
}

# The middle-node bound (V) of the stacks of a model whose subthreshold
# slope is SLOPE mV/decade: the shift of a device's source that changes
# its subthreshold current by stack_bound, SLOPE x log10(1 + stack_bound).
# A middle node is the source of the device above it; the slope grows
# with the temperature (kT/q), so one fixed number in volts would be
# looser than the current's bound at a cold point and tighter at a hot
# one.
proc ::otis::learn::node_bound {slope} {
    variable stack_bound
    if {![::otis::kit::finite $slope] || $slope <= 0} {
        ::otis::Error GATE 107 "stack gate: slope '$slope' mV/decade is not a positive number"
    }
    return [expr {1e-3 * $slope * log10(1.0 + $stack_bound)}]
}

# The models {model l} that the stack gate of the last learn judged and
# passed (DEPTHS: the depths it must have judged for each), as dict
# {model l} -> "" for a pass, or the reason a cell with that model is
# left out: the stacks missed with their errors and bounds, or no stack
# judged.  MODELS: the {model l} pairs asked about.
proc ::otis::learn::gate_of {models {depths {2 3}}} {
    set out [dict create]
    set checks [expr {[dict exists $::otis::learn_stats stacks] ? [dict get $::otis::learn_stats stacks] : {}}]
    set misses [expr {[dict size $checks] ? [dict get [stack_verdict $checks] misses] : {}}]
    foreach ml $models {
        lassign $ml model l
        set judged {}
        set missed {}
        dict for {k r} $checks {
            lassign [split $k |] - m nfin kl depth
            if {$m ne $model || abs($kl - $l) > 1e-15} continue
            lappend judged $depth
            if {$k in $misses} {
                lappend missed [format "%d x %s of %d fin(s) at Vds = %.4g V: current %+.2f%% (bound %g%%), middle node %s %+.3f mV (bound %.3f mV)" \
                    $depth $model $nfin [dict get $r vds] [expr {100.0 * [dict get $r err]}] \
                    [expr {100.0 * $::otis::learn::stack_bound}] [dict get $r node] \
                    [expr {1e3 * [dict get $r node_err]}] [expr {1e3 * [dict get $r node_bound]}]]
            }
        }
        set absent {}
        foreach d $depths {
            if {$d ni $judged} {lappend absent $d}
        }
        if {[llength $missed]} {
            dict set out $ml "the stack gate missed on [join $missed {; }]"
        } elseif {[llength $absent]} {
            dict set out $ml "the stack gate judged no [join $absent { or }]-stack of $model l=[format %.4g $l] (learn -stacks {1 2 3} sweeps them)"
        } else {
            dict set out $ml ""
        }
    }
    return $out
}

# Why the stack gate leaves out the cell of record REC: "" when the gate
# of the last learn judged and passed every model (and length) of its
# devices, else the reasons, model by model.  GATE: what gate_of gave
# for those models (made here when empty).
proc ::otis::learn::cell_gate {rec {gate ""}} {
    set mls {}
    foreach dev [dict get $rec devices] {
        set ml [list [dict get $dev model] [dict get $dev l]]
        if {$ml ni $mls} {lappend mls $ml}
    }
    if {$gate eq ""} {set gate [gate_of $mls]}
    set why {}
    foreach ml $mls {
        if {[dict get $gate $ml] ne ""} {
            lappend why "[lindex $ml 0] l=[format %.4g [lindex $ml 1]]: [dict get $gate $ml]"
        }
    }
    return [join $why "; "]
}

# The sweeps of MODELS (dict {model l} -> fin counts wanted) with each
# card of CARDS (dict mech -> card path; "" the corner's card), and the
# stacks of DEPTHS with the corner's card: per card and model the fin
# check and the 1-fin sweep, per model the stacks; then each fin count
# that is not scaled from 1 fin swept on its own.  Returns dict {tables
# fins stackt saved ndecks}: tables key -> table, fins {model l mech} ->
# the fin check, stackt the stack sweeps, saved key -> the path of a
# table's kept save text, ndecks the decks asked for.
proc ::otis::learn::Sweep {models cards depths} {
    variable fin_check
    variable check_every
    variable nstep
    variable fin_bound
    variable stack_nfins
    set ndecks 0
    set decks {}
    set jobs {}
    set check_nstep [expr {$nstep / $check_every}]
    dict for {mech card} $cards {
        dict for {ml nfins} $models {
            lassign $ml model l
            lappend decks [device_deck $model $l $fin_check $check_nstep $card]
            lappend jobs [list check $model $l $fin_check $check_nstep $mech]
            lappend decks [device_deck $model $l 1 $nstep $card]
            lappend jobs [list device $model $l 1 $nstep $mech]
            if {$mech ne ""} continue
            foreach nfin $stack_nfins {
                foreach depth $depths {
                    lappend decks [stack_deck $model $l $nfin $depth]
                    lappend jobs [list stack $model $l $nfin $depth ""]
                }
            }
        }
    }
    set dirs [::otis::decks::run $decks]
    incr ndecks [llength $decks]
    set tables [dict create]
    set fins [dict create]
    set stackt [dict create]
    set devdir [dict create]
    # key -> the path of the kept save text of that device table (a copy
    # of it is the table's file beside the run)
    set saved [dict create]
    foreach job $jobs dir $dirs {
        lassign $job what model l nf x mech
        switch -- $what {
            check {
                set d [read_departure $model $l $nf $x $dir]
                dict set d scaled [expr {[dict get $d value] <= $fin_bound}]
                dict set fins [list $model $l $mech] $d
            }
            device {
                dict set devdir [list $model $l $mech] $dir
                dict for {nfin bygate} [read_tables $model $l $nf $x $dir tbl] {
                    dict for {gate t} $bygate {
                        set key [key $model $nfin $l $gate $mech]
                        dict set tables $key $t
                        dict set saved $key [dict get $tbl $nfin $gate]
                    }
                }
            }
            stack {
                dict set stackt [stack_key $model $nf $l $x] [stack_table $model $l $nf $x $dir]
            }
        }
    }
    # Second batch: the fin counts that are not scaled (the model's fin
    # check missed its bound, or the count lies outside the check), each
    # swept on the table grid.  The stacks' fin counts are needed too.
    set decks {}
    set jobs {}
    dict for {mech card} $cards {
        dict for {ml nfins} $models {
            lassign $ml model l
            set scaled [dict get $fins [list $model $l $mech] scaled]
            set need [lsort -unique -integer [concat $nfins [expr {[llength $depths] ? $stack_nfins : {}}]]]
            foreach nfin $need {
                if {$nfin == 1} continue
                if {$scaled && $nfin in $fin_check} {
                    dict for {gate t} [read_scaled $model $l $nstep $nfin [dict get $devdir [list $model $l $mech]] tbl] {
                        set key [key $model $nfin $l $gate $mech]
                        dict set tables $key $t
                        dict set saved $key [dict get $tbl $gate]
                    }
                } else {
                    lappend decks [device_deck $model $l $nfin $nstep $card]
                    lappend jobs [list $model $l $nfin $mech]
                }
            }
        }
    }
    if {[llength $decks]} {
        set dirs [::otis::decks::run $decks]
        incr ndecks [llength $decks]
        foreach job $jobs dir $dirs {
            lassign $job model l nfin mech
            dict for {nf bygate} [read_tables $model $l $nfin $nstep $dir tbl] {
                dict for {gate t} $bygate {
                    set key [key $model $nf $l $gate $mech]
                    dict set tables $key $t
                    dict set saved $key [dict get $tbl $nf $gate]
                }
            }
        }
    }
    return [dict create tables $tables fins $fins stackt $stackt saved $saved ndecks $ndecks]
}

# Save TABLES (key -> table) beside the run: a copy of the kept save text
# where SAVED has one (key -> path), else the table's save text.
proc ::otis::learn::Save {tables saved} {
    set corner [::otis::kit::corner]
    set tdir [file join [::otis::decks::run_dir] [dict get $corner name] tables]
    dict for {key t} $tables {
        set path [file join $tdir [string map {| _} $key].tbl]
        if {[dict exists $saved $key]} {
            file mkdir $tdir
            file copy -force [dict get $saved $key] $path
        } else {
            ::otis::table::save $t $path
        }
    }
}

# OTIS-117, the fin check of each model and card in FINS.
proc ::otis::learn::FinMessages {fins} {
    variable fin_check
    variable fin_bound
    variable nstep
    variable check_every
    set check_nstep [expr {$nstep / $check_every}]
    dict for {mml d} $fins {
        lassign $mml model l mech
        set which [expr {$mech eq "" ? "" : " ([dict get $::otis::kit::mechanisms $mech label] off)"}]
        ::otis::Msg 117 [format "learn: fin check %s l=%s%s, nfin %d..%d on a %dx%d grid: worst departure from nfin x the 1-fin current %.2e (bound %.0e) at nfin=%d gate=%d %s, Vs=%.4f V, Vd=%.4f V; %s" \
            $model [format %.4g $l] $which [lindex $fin_check 0] [lindex $fin_check end] \
            [expr {$check_nstep + 1}] [expr {$check_nstep + 1}] [dict get $d value] $fin_bound \
            [dict get $d nfin] [dict get $d gate] [dict get $d terminal] [dict get $d vs] [dict get $d vd] \
            [expr {[dict get $d scaled] ? "other fin counts scaled from 1 fin" : "each fin count swept"}]]
    }
}

# The card copies of explain's split (S2.5, S4.9), learned when asked:
# for each mechanism the corner's card switches on, a copy of the card
# with it switched off (::otis::kit::card_copy, in the run folder), and
# with that copy the fin check and the device sweeps of the models of
# CELLS (names of ::otis::cells; all of them when empty) that have no
# such tables yet, their fin counts as learn took them.  The tables join
# ::otis::tables (keys ending |no-MECH), the copies learn_stats's cards,
# their fin checks its fins.  Returns the cards (dict mech -> card path,
# "" the corner's).  Before learn: ORDER 131.
proc ::otis::learn::copies {{cells {}}} {
    if {![dict exists $::otis::learn_stats models]} {
        ::otis::Error ORDER 131 "no tables to split by mechanism: call otis::learn first"
    }
    set corner [::otis::kit::corner]
    set all [dict get $::otis::learn_stats models]
    if {[llength $cells] == 0} {
        set models $all
    } else {
        set used {}
        foreach cell $cells {
            foreach dev [dict get $::otis::cells $cell devices] {
                set k [list [dict get $dev model] [dict get $dev l]]
                if {$k ni $used} {lappend used $k}
            }
        }
        set models [dict filter $all script {ml nfins} {expr {$ml in $used}}]
    }
    set flags [dict get $::otis::learn_stats flags]
    set cards [dict get $::otis::learn_stats cards]
    set want [dict create]
    set need [dict create]
    dict for {mech m} [dict get $flags mechanisms] {
        if {![dict get $m on]} continue
        if {![dict exists $cards $mech]} {
            dict set cards $mech [::otis::kit::card_copy [dict get $corner models] $mech]
        }
        dict for {ml nfins} $models {
            if {![dict exists $::otis::learn_stats fins [list {*}$ml $mech]]} {
                dict lappend need $mech $ml $nfins
            }
        }
    }
    dict set ::otis::learn_stats cards $cards
    if {[dict size $need] == 0} {return $cards}
    set t0 [clock milliseconds]
    set runs0 $::otis::decks::runs
    set ndecks 0
    set tables [dict create]
    set fins [dict create]
    set saved [dict create]
    dict for {mech mls} $need {
        set r [Sweep $mls [dict create $mech [dict get $cards $mech]] {}]
        incr ndecks [dict get $r ndecks]
        set tables [dict merge $tables [dict get $r tables]]
        set fins [dict merge $fins [dict get $r fins]]
        set saved [dict merge $saved [dict get $r saved]]
    }
    Save $tables $saved
    set ::otis::tables [dict merge $::otis::tables $tables]
    dict set ::otis::learn_stats fins [dict merge [dict get $::otis::learn_stats fins] $fins]
    set made [expr {$::otis::decks::runs - $runs0}]
    set labels [lmap mech [dict keys $need] {dict get $::otis::kit::mechanisms $mech label}]
    set nmodels [llength [lsort -unique [concat {*}[lmap {mech mls} $need {dict keys $mls}]]]]
    ::otis::Msg 115 "learn: card copies ([join $labels {, }] switched off) for $nmodels model(s), $ndecks decks, $made ngspice run(s) made, [expr {$ndecks - $made}] from the cache, [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]] s"
    FinMessages $fins
    return $cards
}

otis::Declare learn {
    synopsis {otis::learn -stacks {1 2 3} ?-kinds cells|kit?}
    args {}
    options {
        {-stacks value {1 2 3} "stack depths: 1 is the device alone (always swept), 2 and 3 series stacks"}
        {-kinds value cells "whose device kinds: cells (the chosen cells'), or kit (every device kind of the kit's sequential cells, read from its netlists)"}
    }
    help {For each model (n and p, each threshold flavour) that the chosen
cells (or, with -kinds kit, the kit's sequential cells) use, runs ngspice
sweeps of the device alone with its gate at either rail (terminal
currents d, g, s, b over source and drain voltage), a fin check (devices
of 1 to 15 fins on a coarse grid: how far Id, Is, Ig, and Ib with the
gate at the off rail, depart from nfin x the 1-fin current), and series
stacks of 2 and 3 off devices (1 and 15 fins) over Vds.  A kind with n
fins gets n x the 1-fin table where the fin check of its model is within
the bound, else a sweep of its own.  The stack gate compares predict's
solution of each stack (its current and middle-node voltages) with the
stack sweep at Vds = VDD: the current within 3%, each middle node within
its model's slope x log10(1.03); a model it misses (OTIS-142) has its
cells left out by predict, write_lib and explain.
The card copies of explain's split (S2.5), a copy of the card for each
mechanism it switches on (gate tunnelling, junction/GIDL) with that
mechanism switched off, and their fin checks and device sweeps, are
learned when otis::explain or otis::verify (S4.9) asks for them, for the
models of the cells it asks about.
Decks are cached by the sha256 of their text and of the content of each
file they read (the card, any file the card reads in turn by .include,
.inc or .lib, to any depth, and the OSDI model): a second learn with the
same decks and the same files makes no ngspice run; a card or a file it
reads changed in place is a new deck and runs again.  Reports the runs, decks, wall time, the
fin check per model and the stack gate.}
} {
    set corner [::otis::kit::corner]
    foreach d $stacks {
        if {$d ni {1 2 3}} {
            ::otis::Error VALUE 114 "stack depth '$d' is not 1, 2 or 3"
        }
    }
    switch -- $kinds {
        cells {
            if {[dict size $::otis::cells] == 0} {
                ::otis::Error ORDER 113 "no cells chosen: call otis::cells first (or learn -kinds kit)"
            }
            set want [::otis::learn::kinds]
        }
        kit {set want [::otis::netlist::kit_kinds]}
        default {
            ::otis::Error VALUE 114 "-kinds '$kinds' is not cells or kit"
        }
    }
    set depths [lsort -unique [lsearch -all -inline -not $stacks 1]]
    set t0 [clock milliseconds]
    set runs0 $::otis::decks::runs
    # Models (with their length) and the fin counts wanted of each.
    set models [dict create]
    foreach k $want {
        lassign $k model nfin l
        dict lappend models [list $model $l] $nfin
    }
    # The corner's card only: the card copies of explain's split (S2.5,
    # S4.9) are learned when explain or verify asks for them
    # (::otis::learn::copies).
    set mlist [lsort -unique [lmap ml [dict keys $models] {lindex $ml 0}]]
    set flags [::otis::kit::card_flags [dict get $corner models] $mlist]
    set r [::otis::learn::Sweep $models [dict create "" ""] $depths]
    set tables [dict get $r tables]
    set fins [dict get $r fins]
    set stackt [dict get $r stackt]
    set ndecks [dict get $r ndecks]
    set made [expr {$::otis::decks::runs - $runs0}]
    set wall [expr {([clock milliseconds] - $t0) / 1000.0}]
    ::otis::learn::Save [dict merge $tables $stackt] [dict get $r saved]
    set ::otis::tables [dict merge $tables $stackt]
    set nkinds [llength $want]
    set ::otis::learn_stats [dict create kinds $nkinds decks $ndecks runs $made \
        cached [expr {$ndecks - $made}] wall_s $wall fins $fins flags $flags cards [dict create "" ""] \
        models $models]
    ::otis::Msg 115 "learn: $nkinds device kind(s) of [dict size $models] model(s), $ndecks decks, $made ngspice run(s) made, [expr {$ndecks - $made}] from the cache, [format %.1f $wall] s; device sweeps with the card (its copies with a mechanism switched off are learned when explain or verify asks for them)"
    ::otis::learn::FinMessages $fins
    # S4.7: the subthreshold slope of each model, from its 1-fin off
    # table, printed beside the first reference document's figures; the
    # stack gate's node bound of each model follows from it.
    if {[catch {::otis::slope::report} slopes opts]} {
        if {[lindex [dict get $opts -errorcode] 0] ne "OTIS"} {return -options $opts $slopes}
        regsub {^OTIS-[0-9]+: } $slopes {} why
        ::otis::Error {*}[lrange [dict get $opts -errorcode] 1 2] "learn at corner [dict get $corner name] ([dict get $corner card], [dict get $corner vdd] V, [dict get $corner temp] C): the subthreshold slope (S4.7), from which the stack gate's node bound follows, cannot be read: $why (learn at cold points stops here; UNMET.md lists the points tried)"
    }
    dict set ::otis::learn_stats slopes $slopes
    # The stack gate: predict's stack solution against the stack sweeps.
    set checks [dict create]
    set nbs [dict create]
    foreach key [lsort [dict keys $stackt]] {
        set st [dict get $stackt $key]
        set ml [list [dict get $st model] [dict get $st l]]
        if {![dict exists $nbs $ml]} {
            set off [expr {[string index [dict get $st model] 0] eq "n" ? 0 : 1}]
            set t [dict get $tables [::otis::learn::key [lindex $ml 0] 1 [lindex $ml 1] $off]]
            dict set nbs $ml [::otis::learn::node_bound [dict get [::otis::slope::from_table $t] slope_mV_dec]]
        }
        set r [::otis::predict::stack_check $st]
        dict set r node_bound [dict get $nbs $ml]
        dict set checks $key $r
        ::otis::Msg 116 [format "learn: stack %d x %s nfin=%d at Vds = %.4g V: swept %.4g pA, solved %.4g pA (%+.2f%%); middle node(s) swept %s V, solved %s V (%s %+.3f mV, bound %.3f mV)" \
            [dict get $st depth] [dict get $st model] [dict get $st nfin] [dict get $r vds] \
            [expr {[dict get $r swept] * 1e12}] [expr {[dict get $r solved] * 1e12}] \
            [expr {100.0 * [dict get $r err]}] [dict get $r swept_nodes] [dict get $r solved_nodes] \
            [dict get $r node] [expr {1e3 * [dict get $r node_err]}] [expr {1e3 * [dict get $r node_bound]}]]
    }
    dict set ::otis::learn_stats stacks $checks
    if {[dict size $checks]} {
        set v [::otis::learn::stack_verdict $checks]
        dict set ::otis::learn_stats stack_verdict $v
        set nbv [dict values [dict get $v node_bounds]]
        set nbr [format "%.3f to %.3f mV" [expr {1e3 * [tcl::mathfunc::min {*}$nbv]}] [expr {1e3 * [tcl::mathfunc::max {*}$nbv]}]]
        ::otis::Msg 118 [format "learn: stack gate at Vds = VDD: %d stack(s), current worst %+.2f%% (%s), bound %g%%; middle node worst %+.3f mV (%s %s), bound %.3f mV (each model's: its slope x log10(1 + %g), %s): %s" \
            [dict size $checks] [expr {100.0 * [lindex [dict get $v worst] 1]}] \
            [lindex [dict get $v worst] 0] [expr {100.0 * [dict get $v bound]}] \
            [expr {1e3 * [lindex [dict get $v worst_node] 2]}] [lindex [dict get $v worst_node] 0] \
            [lindex [dict get $v worst_node] 1] [expr {1e3 * [lindex [dict get $v worst_node] 3]}] \
            [dict get $v bound] $nbr [dict get $v verdict]]
        # Each model the gate missed: predict leaves its cells out.
        set mls [lsort -unique [lmap k [dict get $v misses] {
            lassign [split $k |] - m - l -
            list $m $l
        }]]
        dict for {ml why} [::otis::learn::gate_of $mls] {
            ::otis::Msg 142 "learn: $why; predict leaves out the chosen cells with a [lindex $ml 0] l=[format %.4g [lindex $ml 1]] device"
        }
    }
    return $::otis::learn_stats
}
