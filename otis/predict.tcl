# predict.tcl -- otis::predict (S2.4): leakage of every cell state from
# the learned tables.
#
# For a state (a value on each of the function's state pins):
#   1. the storage nodes (master and slave latch of a flop) are found by
#      propagating the pin values through the switch network: every
#      assignment of the internal logic nodes is tried and the one in
#      which each node is driven, through conducting devices, to exactly
#      the value it holds is kept; none or several is an error;
#   2. the cell is split into channel-connected groups; a node that no
#      conducting path ties to a rail (the middle of an off stack) is
#      solved by current balance from the device tables, which gives the
#      stack effect;
#   3. each device's terminal currents are looked up at its gate rail and
#      its source and drain voltages (subthreshold with DIBL and body
#      effect, gate tunnelling, GIDL/junction: all in the tables), and the
#      power delivered from the high rail and the high input pins (the
#      specification, S2.8) is the sum of the currents into device
#      terminals on high nodes;
#   4. the two parts of that power (S2.8) are summed each on its own: a
#      high node belongs to the source (VDD, or an input pin held high)
#      that reaches it through conducting devices without passing another
#      source, and a source's part is VDD x the currents into device
#      terminals on its nodes.  Neither part is the total minus the
#      other; what the parts leave of the total is returned as residual.

namespace eval ::otis::predict {
    # Current balance at solved nodes: bisection steps and Gauss-Seidel
    # sweeps (limits by count).
    variable bisect_steps 48
    variable sweeps 200
    variable sweep_tol 1e-9
}

# All states over PINS: a list of dicts pin -> 0/1, first pin most
# significant, from all 0 to all 1.
proc ::otis::predict::states {pins} {
    set n [llength $pins]
    set out {}
    for {set k 0} {$k < (1 << $n)} {incr k} {
        set s [dict create]
        for {set i 0} {$i < $n} {incr i} {
            dict set s [lindex $pins $i] [expr {($k >> ($n - 1 - $i)) & 1}]
        }
        lappend out $s
    }
    return $out
}

# Device on?  n conducts with its gate at 1, p with its gate at 0.
proc ::otis::predict::on {dev values} {
    set g [dict get $values [dict get $dev g]]
    return [expr {[dict get $dev type] eq "n" ? $g == 1 : $g == 0}]
}

# Nodes reached from SOURCES through conducting devices of TYPES, the
# sources included; a node of STOPS is never entered.
proc ::otis::predict::reach {devices values sources {types {n p}} {stops {}}} {
    set seen [dict create]
    set queue $sources
    foreach s $sources {dict set seen $s 1}
    while {[llength $queue]} {
        set node [lindex $queue 0]
        set queue [lrange $queue 1 end]
        foreach dev $devices {
            if {[dict get $dev type] ni $types || ![on $dev $values]} continue
            set a [dict get $dev d]
            set b [dict get $dev s]
            if {$a eq $node} {set other $b} elseif {$b eq $node} {set other $a} else continue
            if {[dict exists $seen $other] || $other in $stops} continue
            dict set seen $other 1
            lappend queue $other
        }
    }
    return [dict keys $seen]
}

# Logic solve of one state.  Returns dict node -> 1, 0 or F (floating:
# tied to no rail, solved by current balance) for every node of the cell.
proc ::otis::predict::solve_logic {rec state} {
    set cell [dict get $rec name]
    set fn [dict get $rec function]
    set devices [dict get $rec devices]
    set inputs {}
    set outputs {}
    dict for {pin dir} [dict get $fn pins] {
        if {$dir eq "input"} {lappend inputs $pin} else {lappend outputs $pin}
    }
    set fixed [dict create VDD 1 VSS 0]
    foreach pin $inputs {
        if {![dict exists $state $pin]} {
            ::otis::Error STATE 120 "$cell: state gives no value for input $pin"
        }
        dict set fixed $pin [dict get $state $pin]
    }
    # Internal logic nodes: gates that are not pins or rails.
    set unknown {}
    set nodes {}
    foreach dev $devices {
        foreach t {d g s} {
            set n [dict get $dev $t]
            if {$n ni $nodes} {lappend nodes $n}
        }
        set g [dict get $dev g]
        if {![dict exists $fixed $g] && $g ni $outputs && $g ni $unknown} {
            lappend unknown $g
        }
    }
    if {[llength $unknown] > 16} {
        ::otis::Error STATE 121 "$cell: [llength $unknown] internal logic nodes, more than the 16 tried"
    }
    set sources1 [list VDD]
    set sources0 [list VSS]
    foreach pin $inputs {
        if {[dict get $fixed $pin]} {lappend sources1 $pin} else {lappend sources0 $pin}
    }
    set found {}
    set nu [llength $unknown]
    for {set k 0} {$k < (1 << $nu)} {incr k} {
        set values $fixed
        foreach pin $outputs {
            if {[dict exists $state $pin]} {dict set values $pin [dict get $state $pin]}
        }
        for {set i 0} {$i < $nu} {incr i} {
            dict set values [lindex $unknown $i] [expr {($k >> $i) & 1}]
        }
        set r1 [reach $devices $values $sources1]
        set r0 [reach $devices $values $sources0]
        set ok 1
        set result [dict create]
        foreach n $nodes {
            if {[dict exists $fixed $n]} {
                dict set result $n [dict get $fixed $n]
                continue
            }
            set h [expr {$n in $r1}]
            set l [expr {$n in $r0}]
            if {$h && $l} {set ok 0; break}
            set v [expr {$h ? 1 : ($l ? 0 : "F")}]
            if {[dict exists $values $n]} {
                # a logic node (or an output given by the state) must be
                # driven to the value it holds
                if {$v ne [dict get $values $n]} {set ok 0; break}
            }
            dict set result $n $v
        }
        if {$ok} {
            foreach pin $outputs {
                if {![dict exists $state $pin] && [dict get $result $pin] eq "F"} {set ok 0}
            }
        }
        if {$ok} {lappend found $result}
    }
    set label [join [lmap {p v} $state {expr {$v ? $p : "!$p"}}] " "]
    if {[llength $found] == 0} {
        ::otis::Error STATE 122 "$cell: no consistent node values for state ($label)"
    }
    if {[llength $found] > 1} {
        ::otis::Error STATE 123 "$cell: [llength $found] sets of node values fit state ($label); the state does not fix the storage nodes"
    }
    set result [lindex $found 0]
    # A node at 1 that no chain of conducting p devices ties to a high
    # source (it is pulled up through an n device only), or at 0 with no
    # chain of conducting n devices to a low source, is driven weakly: its
    # voltage sits off the rail and is solved by current balance.
    set s1 [reach $devices $result $sources1 p]
    set s0 [reach $devices $result $sources0 n]
    set weak {}
    dict for {n v} $result {
        if {[dict exists $fixed $n] || $v eq "F"} continue
        if {($v == 1 && $n ni $s1) || ($v == 0 && $n ni $s0)} {lappend weak $n}
    }
    dict set result _weak $weak
    return $result
}

# Root of I in the union-find array named PARENTVAR (caller's).
proc ::otis::predict::Find {parentvar i} {
    upvar 1 $parentvar parent
    while {$parent($i) != $i} {set i $parent($i)}
    return $i
}

# Channel-connected groups: devices joined through source/drain nodes
# other than the rails.  Returns a list of lists of device indices.
proc ::otis::predict::groups {devices} {
    set n [llength $devices]
    for {set i 0} {$i < $n} {incr i} {set parent($i) $i}
    set owner [dict create]
    for {set i 0} {$i < $n} {incr i} {
        set dev [lindex $devices $i]
        foreach t {d s} {
            set node [dict get $dev $t]
            if {$node in {VDD VSS}} continue
            if {[dict exists $owner $node]} {
                set a [Find parent [dict get $owner $node]]
                set b [Find parent $i]
                if {$a != $b} {set parent($a) $b}
            } else {
                dict set owner $node $i
            }
        }
    }
    set out [dict create]
    for {set i 0} {$i < $n} {incr i} {
        dict lappend out [Find parent $i] $i
    }
    return [dict values $out]
}

# The table of a device at its gate value.
proc ::otis::predict::table_of {dev gatebit} {
    set key [::otis::learn::key [dict get $dev model] [dict get $dev nfin] [dict get $dev l] $gatebit]
    if {![dict exists $::otis::tables $key]} {
        ::otis::Error ORDER 124 "no table for [dict get $dev name] ($key): run otis::learn for these cells"
    }
    return [dict get $::otis::tables $key]
}

# Current into terminal T of DEV at node voltages V (dict node -> volts).
proc ::otis::predict::terminal_current {table dev V t} {
    set vs [dict get $V [dict get $dev s]]
    set vd [dict get $V [dict get $dev d]]
    set grid [dict get $table grid]
    return [::otis::table::interp2 $grid $grid [dict get $table I$t] $vs $vd]
}

# Net current flowing out of NODE into the devices touching it.
proc ::otis::predict::node_current {node touching V} {
    set sum 0.0
    foreach item $touching {
        lassign $item dev table
        foreach t {d s} {
            if {[dict get $dev $t] eq $node} {
                set sum [expr {$sum + [terminal_current $table $dev $V $t]}]
            }
        }
    }
    return $sum
}

# Solve node voltages by current balance.  FLOATING nodes (tied to no
# rail) and WEAK nodes (tied to a rail through devices that pass it
# weakly) are the unknowns.  TABLED: list of {dev table}; V holds the
# known node voltages.  Returns V with the unknowns filled in.
proc ::otis::predict::solve_nodes {tabled floating V vdd {weak {}}} {
    variable bisect_steps
    variable sweeps
    variable sweep_tol
    set unknown [concat $floating $weak]
    if {[llength $unknown] == 0} {return $V}
    foreach x $unknown {
        set touching($x) {}
        foreach item $tabled {
            set dev [lindex $item 0]
            if {[dict get $dev d] eq $x || [dict get $dev s] eq $x} {
                lappend touching($x) $item
            }
            if {[dict get $dev g] eq $x} {
                ::otis::Error STATE 125 "floating node $x drives the gate of [dict get $dev name]"
            }
        }
        if {![dict exists $V $x]} {dict set V $x [expr {$vdd / 2.0}]}
    }
    for {set sweep 0} {$sweep < $sweeps} {incr sweep} {
        set change 0.0
        foreach x $unknown {
            set lo 0.0
            set hi $vdd
            dict set V $x $lo
            set flo [node_current $x $touching($x) $V]
            dict set V $x $hi
            set fhi [node_current $x $touching($x) $V]
            if {$flo >= 0} {
                set v $lo
            } elseif {$fhi <= 0} {
                set v $hi
            } else {
                for {set i 0} {$i < $bisect_steps} {incr i} {
                    set mid [expr {($lo + $hi) / 2.0}]
                    dict set V $x $mid
                    if {[node_current $x $touching($x) $V] > 0} {set hi $mid} else {set lo $mid}
                }
                set v [expr {($lo + $hi) / 2.0}]
            }
            set old [expr {$sweep == 0 ? 1e9 : $prev($x)}]
            set change [expr {max($change, abs($v - $old))}]
            set prev($x) $v
            dict set V $x $v
        }
        if {$change < $sweep_tol} {return $V}
    }
    ::otis::Error STATE 126 "current balance at [join $unknown {, }] did not settle in $sweeps sweeps"
}

# Leakage of one state of REC.  Returns a state record: power (the
# total), vdd and inputs (its two parts, S2.8) and residual (total - vdd
# - inputs), all in pW, with the node values and per-device currents.
proc ::otis::predict::state {rec state vdd} {
    set values [solve_logic $rec $state]
    set weak [dict get $values _weak]
    dict unset values _weak
    set devices [dict get $rec devices]
    set V [dict create]
    set floating {}
    dict for {n v} $values {
        if {$v eq "F"} {
            lappend floating $n
        } else {
            dict set V $n [expr {$v ? $vdd : 0.0}]
        }
    }
    set tabled {}
    foreach dev $devices {
        lappend tabled [list $dev [table_of $dev [dict get $values [dict get $dev g]]]]
    }
    set V [solve_nodes $tabled $floating $V $vdd $weak]
    set fn [dict get $rec function]
    # The sources: VDD and each input pin held high.  owner: node -> the
    # sources that reach it (S2.8 parts); a node two sources reach is
    # left to the residual.
    set pins_in {}
    set high_in {}
    dict for {pin dir} [dict get $fn pins] {
        if {$dir ne "input"} continue
        lappend pins_in $pin
        if {[dict exists $values $pin] && [dict get $values $pin] eq "1"} {lappend high_in $pin}
    }
    set stops [concat VDD VSS $pins_in]
    set owner [dict create]
    foreach src [concat VDD $high_in] {
        foreach n [reach $devices $values [list $src] {n p} $stops] {
            dict lappend owner $n $src
        }
    }
    set total 0.0
    set into_vdd 0.0
    set inputs 0.0
    set perdev [dict create]
    set pergroup [dict create]
    set gidx [dict create]
    set gi 0
    foreach grp [groups $devices] {
        foreach i $grp {dict set gidx $i $gi}
        incr gi
    }
    set i 0
    foreach item $tabled {
        lassign $item dev table
        set cur [dict create]
        set into_high 0.0
        foreach t {d g s b} {
            set c [terminal_current $table $dev $V $t]
            dict set cur $t $c
            set node [dict get $dev $t]
            if {[dict exists $values $node] && [dict get $values $node] eq "1" && $node ni $weak} {
                set into_high [expr {$into_high + $c}]
                set by [expr {[dict exists $owner $node] ? [dict get $owner $node] : {}}]
                if {$by eq "VDD"} {
                    set into_vdd [expr {$into_vdd + $c}]
                } elseif {[llength $by] == 1} {
                    set inputs [expr {$inputs + $c}]
                }
            } elseif {$t eq "b" && [dict get $dev type] eq "p"} {
                # A p body on a node that no drain, gate or source names
                # (an n-well): counted as tied to VDD, in the total and
                # in VDD's part.
                set into_high [expr {$into_high + $c}]
                set into_vdd [expr {$into_vdd + $c}]
            }
        }
        set total [expr {$total + $into_high}]
        dict set perdev [dict get $dev name] [dict create currents $cur power_pW [expr {$vdd * $into_high * 1e12}] group [dict get $gidx $i]]
        set g [dict get $gidx $i]
        set before [expr {[dict exists $pergroup $g] ? [dict get $pergroup $g] : 0.0}]
        dict set pergroup $g [expr {$before + $vdd * $into_high * 1e12}]
        incr i
    }
    set p [expr {$vdd * $total * 1e12}]
    set pv [expr {$vdd * $into_vdd * 1e12}]
    set pin [expr {$vdd * $inputs * 1e12}]
    set fl [dict create]
    foreach x $floating {dict set fl $x [dict get $V $x]}
    set wk [dict create]
    foreach x $weak {dict set wk $x [dict get $V $x]}
    return [dict create pins $state power $p vdd $pv inputs $pin residual [expr {$p - $pv - $pin}] \
        nodes $values floating $fl weak $wk devices $perdev groups $pergroup]
}

# Check of the stack solution against a stack sweep (used by learn).
proc ::otis::predict::stack_check {st} {
    set model [dict get $st model]
    set type [string index $model 0]
    set depth [dict get $st depth]
    set vdd [dict get [::otis::kit::corner] vdd]
    set devices {}
    set below s0
    set floating {}
    for {set i 1} {$i <= $depth} {incr i} {
        set above [expr {$i == $depth ? "top" : "x$i"}]
        if {$i < $depth} {lappend floating $above}
        lappend devices [dict create name N$i type $type model $model nfin [dict get $st nfin] \
            l [dict get $st l] d $above g g s $below b b]
        set below $above
    }
    set gate [expr {$type eq "n" ? 0 : 1}]
    set V [dict create s0 [expr {$type eq "n" ? 0.0 : $vdd}] top [expr {$type eq "n" ? $vdd : 0.0}]]
    set tabled {}
    foreach dev $devices {
        lappend tabled [list $dev [table_of $dev $gate]]
    }
    set V [solve_nodes $tabled $floating $V $vdd]
    lassign [lindex $tabled 0] dev1 tab1
    set into [terminal_current $tab1 $dev1 $V s]
    set solved [expr {$type eq "n" ? -$into : $into}]
    set swept [lindex [dict get $st current] end]
    set sn [lmap x $floating {format %.4f [dict get $V $x]}]
    set wn [lmap v [lindex [dict get $st nodes] end] {format %.4f $v}]
    return [dict create swept $swept solved $solved err [expr {($solved - $swept) / $swept}] \
        swept_nodes $wn solved_nodes $sn]
}

otis::Declare predict {
    synopsis {otis::predict -states all}
    args {}
    options {{-states value all "which states: all (every state over the function's state pins)"}}
    help {For every state of each chosen cell finds the storage-node values by
propagating the pin values, solves the nodes of off stacks by current
balance from the learned tables, and sums the terminal currents into
high nodes: the power delivered by VDD and by the input pins held high.
Each of its two parts (S2.8), VDD's and the inputs', is summed on its
own over the nodes that source reaches through conducting devices.}
} {
    set corner [::otis::kit::corner]
    if {$states ne "all"} {
        ::otis::Error VALUE 127 "-states '$states': only 'all' is built"
    }
    if {[dict size $::otis::tables] == 0} {
        ::otis::Error ORDER 128 "no tables: call otis::learn first"
    }
    set vdd [dict get $corner vdd]
    set ::otis::predicted [dict create]
    dict for {cell rec} $::otis::cells {
        set fn [dict get $rec function]
        set recs {}
        foreach st [::otis::predict::states [dict get $fn states]] {
            lappend recs [::otis::predict::state $rec $st $vdd]
        }
        dict set ::otis::predicted $cell [dict create states $recs]
        ::otis::Msg 129 "predict: $cell, [llength $recs] states"
    }
    return [dict keys $::otis::predicted]
}
