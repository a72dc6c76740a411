# predict.tcl -- otis::predict (S2.4): leakage of every cell state from
# the learned tables.
#
# For a state (a value on each of the function's state pins):
#   1. the storage nodes (master and slave latch of a flop) are found by
#      propagating the pin values through the switch network, with
#      branching: with some internal logic nodes (gates that are not pins
#      or rails) known, each device is surely on, surely off or maybe on
#      (its gate open); an open logic node that can hold only one value
#      in any completion (1 only where maybe-on devices tie it to a high
#      source and surely-on ones do not tie it to a low one; the mirror
#      for 0) is forced to it, a node that can hold neither, or that
#      surely-on devices tie to both kinds of source, ends the branch,
#      and where nothing more is forced the first open logic node is
#      tried at 0 and then at 1 (a count of branches bounds the search).
#      Each full assignment reached is checked as a whole (each node
#      driven, through conducting devices, to exactly the value it
#      holds); none or several that pass is an error;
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
#
# Within one otis::predict, work that depends only on what it is given is
# done once and kept (the memo, cleared by each otis::predict and each
# otis::predict::state): the logic solve of a state of a switch network
# (cells of one structure in several drives and flavours share it), the
# current balance of a set of coupled nodes with the same devices and
# the same voltages around them, and a table's currents at one point.

namespace eval ::otis::predict {
    # Current balance at solved nodes (limits by count): Gauss-Seidel
    # sweeps over the coupled nodes, until no node moves by sweep_tol V;
    # the root of one node's balance, bracketed on 0..VDD, by Brent's
    # method (bisection, secant and inverse quadratic steps) until the
    # bracket is narrower than root_tol V, in at most root_steps
    # evaluations.
    variable sweeps 200
    variable sweep_tol 1e-9
    variable root_steps 200
    variable root_tol 1e-14
    # The logic solve of one state tries at most branch_limit branches
    # (each value tried at an open logic node is one).
    variable branch_limit 10000
    variable memo
    array set memo {}
    # Table keys of each device kind {model nfin l}: its two keys, gate at
    # 0 and at 1.
    variable tkey
    array set tkey {}
}

# Forget the memo (the tables may have changed since it was made).
proc ::otis::predict::begin {} {
    variable memo
    array unset memo
    array set memo {}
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

# The switch network of REC, by node index, for the logic solve and for
# predict's state loop.  A dict:
#   cell inputs outputs  names and pins
#   nodes idx N          the d, g and s nodes in order of first use, and
#                        node -> index
#   type onv g d s       per device: n/p, the gate value that turns it on
#                        (1 for n, 0 for p), node indices
#   adj                  per node: {device other-node ...} over d-s
#   gates                node indices that drive a gate
#   topo                 the network's text (pins and {type d g s} of each
#                        device): cells with the same text share logic
#                        solves
#   devices groups       the device records, and the group of each
#   names tkeys          per device: {name d g s}; its table keys with the
#                        gate at 0 and at 1
proc ::otis::predict::compile {rec} {
    variable tkey
    set fn [dict get $rec function]
    set inputs {}
    set outputs {}
    dict for {pin dir} [dict get $fn pins] {
        if {$dir eq "input"} {lappend inputs $pin} else {lappend outputs $pin}
    }
    set devices [dict get $rec devices]
    set nodes {}
    set idx [dict create]
    foreach dev $devices {
        foreach t {d g s} {
            set n [dict get $dev $t]
            if {![dict exists $idx $n]} {
                dict set idx $n [llength $nodes]
                lappend nodes $n
            }
        }
    }
    set N [llength $nodes]
    set adj [lrepeat $N {}]
    set type {}; set onv {}; set gl {}; set dl {}; set sl {}
    set topo [list $inputs $outputs]
    set gates {}
    set k 0
    foreach dev $devices {
        set t [dict get $dev type]
        set g [dict get $idx [dict get $dev g]]
        set d [dict get $idx [dict get $dev d]]
        set s [dict get $idx [dict get $dev s]]
        lappend type $t
        lappend onv [expr {$t eq "n" ? 1 : 0}]
        lappend gl $g
        lappend dl $d
        lappend sl $s
        if {$g ni $gates} {lappend gates $g}
        lset adj $d [concat [lindex $adj $d] $k $s]
        if {$s != $d} {lset adj $s [concat [lindex $adj $s] $k $d]}
        lappend topo [list $t [dict get $dev d] [dict get $dev g] [dict get $dev s]]
        incr k
    }
    set names {}
    set tkeys {}
    foreach dev $devices {
        lappend names [list [dict get $dev name] [dict get $dev d] [dict get $dev g] [dict get $dev s]]
        set kind [list [dict get $dev model] [dict get $dev nfin] [dict get $dev l]]
        if {![info exists tkey($kind)]} {
            set tkey($kind) [lmap gate {0 1} {::otis::learn::key {*}$kind $gate}]
        }
        lappend tkeys $tkey($kind)
    }
    set grp [lrepeat [llength $devices] 0]
    set gi 0
    foreach members [groups $devices] {
        foreach i $members {lset grp $i $gi}
        incr gi
    }
    return [dict create cell [dict get $rec name] inputs $inputs outputs $outputs \
        nodes $nodes idx $idx N $N type $type onv $onv g $gl d $dl s $sl adj $adj \
        gates $gates topo $topo devices $devices groups $grp names $names tkeys $tkeys]
}

# Nodes reached from the node indices SRCS through devices whose entry
# in MASK is true: a list of N flags.  A node whose flag in STOP is true
# is never entered (STOP empty: none).
proc ::otis::predict::Bfs {adj mask srcs N {stop {}}} {
    set seen [lrepeat $N 0]
    foreach u $srcs {lset seen $u 1}
    set q $srcs
    set k 0
    while {$k < [llength $q]} {
        set u [lindex $q $k]
        incr k
        foreach {dv o} [lindex $adj $u] {
            if {[lindex $mask $dv] && ![lindex $seen $o]} {
                if {$stop ne "" && [lindex $stop $o]} continue
                lset seen $o 1
                lappend q $o
            }
        }
    }
    return $seen
}

# One round after another of the three-valued propagation on the partial
# assignment in the caller's VALVAR (per node: 0, 1 or "" for open),
# until a round forces nothing more.  ROLE per node: 0 fixed (a rail or
# an input), 1 logic node (open or assigned), 2 output given by the
# state, 3 other, 4 output the state does not give.  Returns 0 where no
# completion of the assignment can be consistent, else 1.
#
# A device is surely on (its gate known, at its on value), surely off, or
# maybe on (its gate open).  S1/S0: nodes that surely-on devices tie to a
# high/low source; M1/M0: nodes that maybe-on (or on) devices tie to one.
# Every completion conducts through at least the surely-on devices and at
# most the maybe-on ones, so a node the completion ties to a high source
# lies in S1 at least and in M1 at most.  A completion is consistent
# when no node is tied to both kinds, each logic node and given output
# is tied to its own value's kind and not to the other, and each output
# the state does not give is tied to one.  Hence: a node in S1 and S0
# ends the branch; a node can be 1 only if in M1 and not in S0, 0 only
# if in M0 and not in S1; an open logic node that can be only one value
# is forced to it, and one that can be neither ends the branch.
proc ::otis::predict::Propagate {c role src1 src0 valvar} {
    upvar 1 $valvar val
    set adj [dict get $c adj]
    set N [dict get $c N]
    set gl [dict get $c g]
    set onv [dict get $c onv]
    while 1 {
        set sm {}
        set mm {}
        foreach g $gl o $onv {
            set v [lindex $val $g]
            if {$v eq ""} {
                lappend sm 0
                lappend mm 1
            } elseif {$v == $o} {
                lappend sm 1
                lappend mm 1
            } else {
                lappend sm 0
                lappend mm 0
            }
        }
        set M1 [Bfs $adj $mm $src1 $N]
        set M0 [Bfs $adj $mm $src0 $N]
        if {$sm eq $mm} {
            # no open gate: what maybe-on devices reach, on ones reach
            set S1 $M1
            set S0 $M0
        } else {
            set S1 [Bfs $adj $sm $src1 $N]
            set S0 [Bfs $adj $sm $src0 $N]
        }
        set changed 0
        set n 0
        foreach r $role s1 $S1 s0 $S0 m1 $M1 m0 $M0 {
            if {$r} {
                if {$s1 && $s0} {return 0}
                if {$r <= 2} {
                    set can1 [expr {$m1 && !$s0}]
                    set can0 [expr {$m0 && !$s1}]
                    set v [lindex $val $n]
                    if {$v eq ""} {
                        if {$can1 && $can0} {
                        } elseif {$can1} {
                            lset val $n 1
                            set changed 1
                        } elseif {$can0} {
                            lset val $n 0
                            set changed 1
                        } else {
                            return 0
                        }
                    } elseif {$v ? !$can1 : !$can0} {
                        return 0
                    }
                } elseif {$r == 4 && !$m1 && !$m0} {
                    return 0
                }
            }
            incr n
        }
        if {!$changed} {return 1}
    }
}

# The check of one full assignment VAL (every gate known), the same that
# each assignment passed when every assignment was tried in turn (before
# this propagation): the nodes reached from the high and from the
# low sources through conducting devices; a node (not a rail or input)
# reached from both fails; a logic node or given output must be reached
# from its own value's sources only; an output the state does not give
# must be reached.  Returns {} on failure, else dict node -> 1, 0 or F
# (reached from neither: floating) for every node, in node order.
proc ::otis::predict::Check {c role src1 src0 val state} {
    set N [dict get $c N]
    set mask {}
    foreach g [dict get $c g] o [dict get $c onv] {
        lappend mask [expr {[lindex $val $g] == $o}]
    }
    set r1 [Bfs [dict get $c adj] $mask $src1 $N]
    set r0 [Bfs [dict get $c adj] $mask $src0 $N]
    set result [dict create]
    foreach name [dict get $c nodes] r $role h $r1 l $r0 v $val {
        if {$r == 0} {
            dict set result $name $v
            continue
        }
        if {$h && $l} {return {}}
        set x [expr {$h ? 1 : ($l ? 0 : "F")}]
        if {($r == 1 || $r == 2) && $x ne $v} {return {}}
        dict set result $name $x
    }
    foreach pin [dict get $c outputs] {
        if {![dict exists $state $pin] && [dict get $result $pin] eq "F"} {return {}}
    }
    return $result
}

# Logic solve of one state of the compiled network C.  Returns dict node
# -> 1, 0 or F (floating: tied to no rail, solved by current balance) for
# every node of the cell, and _weak: the nodes driven weakly.
proc ::otis::predict::logic {c state} {
    variable branch_limit
    set cell [dict get $c cell]
    set idx [dict get $c idx]
    set N [dict get $c N]
    set val [lrepeat $N ""]
    set role [lrepeat $N 3]
    set src1 {}
    set src0 {}
    foreach rail {VDD VSS} v {1 0} {
        if {[dict exists $idx $rail]} {
            set i [dict get $idx $rail]
            lset val $i $v
            lset role $i 0
            lappend src[expr {$v}] $i
        }
    }
    foreach pin [dict get $c inputs] {
        if {![dict exists $state $pin]} {
            ::otis::Error STATE 120 "$cell: state gives no value for input $pin"
        }
        if {[dict exists $idx $pin]} {
            set i [dict get $idx $pin]
            set v [dict get $state $pin]
            lset val $i $v
            lset role $i 0
            lappend src[expr {$v ? 1 : 0}] $i
        }
    }
    set gates [dict get $c gates]
    foreach pin [dict get $c outputs] {
        if {![dict exists $idx $pin]} continue
        set i [dict get $idx $pin]
        if {[dict exists $state $pin]} {
            lset val $i [dict get $state $pin]
            lset role $i 2
        } elseif {$i in $gates} {
            lset role $i 1
        } else {
            lset role $i 4
        }
    }
    # Internal logic nodes: gates that are not pins or rails.
    set open {}
    foreach i $gates {
        if {[lindex $role $i] == 3} {lset role $i 1}
        if {[lindex $role $i] == 1} {lappend open $i}
    }
    set found {}
    set tried 0
    set label [join [lmap {p v} $state {expr {$v ? $p : "!$p"}}] " "]
    set stack [list $val]
    while {[llength $stack]} {
        set val [lindex $stack end]
        set stack [lreplace $stack end end]
        if {![Propagate $c $role $src1 $src0 val]} continue
        set pick -1
        foreach i $open {
            if {[lindex $val $i] eq ""} {set pick $i; break}
        }
        if {$pick < 0} {
            set result [Check $c $role $src1 $src0 $val $state]
            if {$result ne ""} {lappend found $result}
            continue
        }
        if {$tried + 2 > $branch_limit} {
            ::otis::Error STATE 121 "$cell: state ($label): the logic solve reached its limit of $branch_limit branches"
        }
        incr tried 2
        lappend stack [lreplace $val $pick $pick 1] [lreplace $val $pick $pick 0]
    }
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
    set pm {}
    set nm {}
    foreach g [dict get $c g] t [dict get $c type] o [dict get $c onv] {
        set on [expr {[dict get $result [lindex [dict get $c nodes] $g]] == $o}]
        lappend pm [expr {$on && $t eq "p"}]
        lappend nm [expr {$on && $t eq "n"}]
    }
    set s1 [Bfs [dict get $c adj] $pm $src1 $N]
    set s0 [Bfs [dict get $c adj] $nm $src0 $N]
    set weak {}
    foreach n [dict get $c nodes] r $role a $s1 b $s0 {
        if {$r == 0} continue
        set v [dict get $result $n]
        if {$v eq "F"} continue
        if {($v == 1 && !$a) || ($v == 0 && !$b)} {lappend weak $n}
    }
    dict set result _weak $weak
    return $result
}

# Logic solve of one state.  Returns dict node -> 1, 0 or F (floating:
# tied to no rail, solved by current balance) for every node of the cell,
# and _weak: the nodes at 1 or 0 that are driven weakly.
proc ::otis::predict::solve_logic {rec state} {
    return [logic [compile $rec] $state]
}

# Channel-connected groups: devices joined through source/drain nodes
# other than the rails (or, when JOINS is given, through the nodes of
# JOINS only: explain's paths join through the solved nodes).  Returns a
# list of lists of device indices, each group in the order of its first
# device.
proc ::otis::predict::groups {devices {joins *}} {
    set n [llength $devices]
    for {set i 0} {$i < $n} {incr i} {set parent($i) $i}
    set i 0
    foreach dev $devices {
        foreach node [list [dict get $dev d] [dict get $dev s]] {
            if {$node eq "VDD" || $node eq "VSS"} continue
            if {$joins ne "*" && $node ni $joins} continue
            if {[info exists owner($node)]} {
                set a $owner($node)
                while {$parent($a) != $a} {set a $parent($a)}
                set b $i
                while {$parent($b) != $b} {set b $parent($b)}
                if {$a != $b} {set parent($a) $b}
            } else {
                set owner($node) $i
            }
        }
        incr i
    }
    set out [dict create]
    for {set i 0} {$i < $n} {incr i} {
        set r $i
        while {$parent($r) != $r} {set r $parent($r)}
        dict lappend out $r $i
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
    set gi [::otis::table::grid_info [dict get $table grid]]
    return [lindex [::otis::table::at $gi $gi [list [dict get $table I$t]] $vs $vd 1] 0]
}

# Solve node voltages by current balance.  FLOATING nodes (tied to no
# rail) and WEAK nodes (tied to a rail through devices that pass it
# weakly) are the unknowns.  TABLED: list of {dev table ?prepared?} (the
# table made ready by ::otis::table::prepare, made here when not given);
# V holds the known node voltages.  Returns V with the unknowns filled
# in.  Gauss-Seidel: each sweep solves each unknown's balance in turn,
# the others held, until a sweep moves no node by sweep_tol V.  A node is
# solved again only when an unknown beside it has moved since its last
# solve (else the solve would give the same root).
proc ::otis::predict::solve_nodes {tabled floating V vdd {weak {}}} {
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
    # Nodes joined by a device that is on are one node (Joined).
    set groups [Joined $tabled $unknown $V $vdd]
    if {[llength $groups] < [llength $unknown]} {
        return [solve_joined $tabled $groups $V $vdd]
    }
    for {set sweep 0} {$sweep < $sweeps} {incr sweep} {
        set change 0.0
        foreach x $unknown {
            if {![info exists terms($x)]} {
                # x's terms: {grid Irows s d} for each terminal of a
                # touching device on x (its current flows out of x), in
                # device order, d before s; and the unknowns beside x.
                set terms($x) {}
                set beside($x) {}
                foreach item $touching($x) {
                    lassign $item dev table prep
                    if {$prep eq ""} {set prep [::otis::table::prepare $table]}
                    set d [dict get $dev d]
                    set s [dict get $dev s]
                    if {$d eq $x} {lappend terms($x) [lindex $prep 0] [lindex $prep 1] $s $d}
                    if {$s eq $x} {lappend terms($x) [lindex $prep 0] [lindex $prep 3] $s $d}
                    foreach n [list $d $s] {
                        if {$n ne $x && $n in $unknown && $n ni $beside($x)} {lappend beside($x) $n}
                    }
                }
                set dirty($x) 1
            }
            if {$dirty($x)} {
                set v [Balance $x $terms($x) $V $vdd]
                set dirty($x) 0
            } else {
                set v $prev($x)
            }
            set old [expr {$sweep == 0 ? 1e9 : $prev($x)}]
            set change [expr {max($change, abs($v - $old))}]
            if {$v != [dict get $V $x]} {
                foreach n $beside($x) {set dirty($n) 1}
            }
            set prev($x) $v
            dict set V $x $v
        }
        if {$change < $sweep_tol} {return $V}
    }
    ::otis::Error STATE 126 "current balance at [join $unknown {, }] did not settle in $sweeps sweeps"
}

# The UNKNOWN nodes in groups joined by devices of TABLED that are on
# (the gate at its on rail in V) and whose drain and source are both
# unknown: a list of groups, each in the order of UNKNOWN, the groups in
# the order of their first node.  Such a device passes the leakage of
# the nodes around it at a drop of microvolts (pA through the channel
# of a device that is on), while the tables, made for devices in
# leakage, resolve a device that is on only to their grid: between two
# grid points they give it microamps at no drain-source voltage at all
# (2.2 uA in the pmos pair MM27/MM3 of SDFHx1_R between net0141 and
# net0120, in CLK D !SE !SI !QN, where ngspice put the two nodes 3.5e-8
# V apart; 2026-12-17).  So the nodes of a group are one node here.
proc ::otis::predict::Joined {tabled unknown V vdd} {
    set on {}
    foreach item $tabled {
        set dev [lindex $item 0]
        # (a gate with no voltage in V, as in learn's stack check, whose
        # devices are all off, joins nothing)
        if {![dict exists $V [dict get $dev g]]} continue
        set vg [dict get $V [dict get $dev g]]
        if {[dict get $dev type] eq "n" ? $vg < 0.5 * $vdd : $vg > 0.5 * $vdd} continue
        lappend on $dev
    }
    return [Coupled $on $unknown]
}

# solve_nodes where some unknowns are joined (GROUPS, from Joined): each
# group is one node, its voltage the root of the group's net outflow
# (JoinedOutflow), by Gauss-Seidel over the groups as solve_nodes does
# over nodes, the same sweeps and tolerances.
proc ::otis::predict::solve_joined {tabled groups V vdd} {
    variable sweeps
    variable sweep_tol
    set gi 0
    foreach grp $groups {
        foreach x $grp {set of($x) $gi}
        incr gi
    }
    set gterms [lrepeat [llength $groups] {}]
    foreach item $tabled {
        lassign $item dev table prep
        if {$prep eq ""} {set prep [::otis::table::prepare $table]}
        set d [dict get $dev d]
        set s [dict get $dev s]
        set gd [expr {[info exists of($d)] ? $of($d) : -1}]
        set gs [expr {[info exists of($s)] ? $of($s) : -1}]
        if {$gd >= 0 && $gd == $gs} {
            # inside the group: drain and source at its one voltage
            lset gterms $gd [concat [lindex $gterms $gd] [list diag $prep $d $s]]
            continue
        }
        if {$gd >= 0} {lset gterms $gd [concat [lindex $gterms $gd] [list d $prep $d $s]]}
        if {$gs >= 0} {lset gterms $gs [concat [lindex $gterms $gs] [list s $prep $d $s]]}
    }
    for {set sweep 0} {$sweep < $sweeps} {incr sweep} {
        set change 0.0
        foreach grp $groups terms $gterms {
            set v [Root [list ::otis::predict::JoinedOutflow $terms $grp] $V 0.0 $vdd \
                "current balance at [join $grp { and }] (joined by devices that are on)"]
            set change [expr {max($change, abs($v - [dict get $V [lindex $grp 0]]))}]
            foreach x $grp {dict set V $x $v}
        }
        if {$sweep > 0 && $change < $sweep_tol} {return $V}
    }
    ::otis::Error STATE 126 "current balance at [join [lmap g $groups {join $g { and }}] {, }] did not settle in $sweeps sweeps"
}

# Net current out of the group GRP at voltage v, the other nodes at V.
# TERMS: {how prep d s ...}: how d or s, the current out of the group
# into that terminal of a device with the other end outside; diag, a
# device with both ends inside, read on its table's diagonal (drain and
# source at v: ::otis::table::diag), its drain and source currents.
proc ::otis::predict::JoinedOutflow {terms grp v V} {
    foreach x $grp {dict set V $x $v}
    set sum 0.0
    foreach {how prep d s} $terms {
        if {$how eq "diag"} {
            lassign [::otis::table::diag $prep $v] cd - cs
            set sum [expr {$sum + $cd + $cs}]
            continue
        }
        set gi [lindex $prep 0]
        set rows [lindex $prep [expr {$how eq "d" ? 1 : 3}]]
        set sum [expr {$sum + [lindex [::otis::table::at $gi $gi [list $rows] [dict get $V $s] [dict get $V $d] 1] 0]}]
    }
    return $sum
}

# Net current out of node X into the terminals TERMS (flat {gridinfo
# rows s d ...}, as solve_nodes makes them) with X at v and the other
# nodes at their voltages in V.
proc ::otis::predict::Outflow {terms x v V} {
    set sum 0.0
    foreach {gi rows s d} $terms {
        set vs [expr {$s eq $x ? $v : [dict get $V $s]}]
        set vd [expr {$d eq $x ? $v : [dict get $V $d]}]
        set sum [expr {$sum + [lindex [::otis::table::at $gi $gi [list $rows] $vs $vd 1] 0]}]
    }
    return $sum
}

# The voltage of node X in 0..VDD at which the current out of it into
# TERMS is 0, the other nodes held at V (Root).
proc ::otis::predict::Balance {x terms V vdd} {
    return [Root [list ::otis::predict::Outflow $terms $x] $V 0.0 $vdd "current balance at $x"]
}

# The value v in A..B at which {*}F v V is 0, F increasing in v.  Where
# F is already >= 0 at A the root is A; where it is still <= 0 at B, B.
# Otherwise the root lies inside the bracket and Brent's method (after
# Numerical Recipes' zbrent: inverse quadratic and secant steps,
# bisection where they would not shrink the bracket enough) narrows it
# to root_tol; more than root_steps evaluations is an error naming WHAT.
proc ::otis::predict::Root {f V a b what} {
    variable root_steps
    variable root_tol
    set fa [{*}$f $a $V]
    if {$fa >= 0} {return $a}
    set fb [{*}$f $b $V]
    if {$fb <= 0} {return $b}
    set c $b
    set fc $fb
    set d [expr {$b - $a}]
    set e $d
    for {set k 0} {$k < $root_steps} {incr k} {
        if {($fb > 0 && $fc > 0) || ($fb < 0 && $fc < 0)} {
            set c $a
            set fc $fa
            set d [expr {$b - $a}]
            set e $d
        }
        if {abs($fc) < abs($fb)} {
            set a $b
            set b $c
            set c $a
            set fa $fb
            set fb $fc
            set fc $fa
        }
        set tol1 [expr {4.440892098500626e-16 * abs($b) + 0.5 * $root_tol}]
        set xm [expr {0.5 * ($c - $b)}]
        if {abs($xm) <= $tol1 || $fb == 0} {return $b}
        if {abs($e) >= $tol1 && abs($fa) > abs($fb)} {
            set s [expr {$fb / $fa}]
            if {$a == $c} {
                set p [expr {2.0 * $xm * $s}]
                set q [expr {1.0 - $s}]
            } else {
                set q [expr {$fa / $fc}]
                set r [expr {$fb / $fc}]
                set p [expr {$s * (2.0 * $xm * $q * ($q - $r) - ($b - $a) * ($r - 1.0))}]
                set q [expr {($q - 1.0) * ($r - 1.0) * ($s - 1.0)}]
            }
            if {$p > 0} {set q [expr {-$q}]}
            set p [expr {abs($p)}]
            if {2.0 * $p < min(3.0 * $xm * $q - abs($tol1 * $q), abs($e * $q))} {
                set e $d
                set d [expr {$p / $q}]
            } else {
                set d $xm
                set e $d
            }
        } else {
            set d $xm
            set e $d
        }
        set a $b
        set fa $fb
        set b [expr {abs($d) > $tol1 ? $b + $d : ($xm > 0 ? $b + $tol1 : $b - $tol1)}]
        set fb [{*}$f $b $V]
    }
    ::otis::Error STATE 126 "$what: no root within $root_steps evaluations"
}

# Id of a network's text (compile's topo): cells whose networks read
# the same share logic solves.
proc ::otis::predict::Topo {topo} {
    variable memo
    if {![info exists memo(T,$topo)]} {
        set memo(T,$topo) [llength [array names memo T,*]]
    }
    return $memo(T,$topo)
}

# What a state's logic fixes for the power sums, for the compiled network
# C: {values weak owner classes}.  values: node -> 1/0/F; weak: the
# weakly driven nodes; owner: node -> the sources that reach it (VDD and
# each input pin held high, through conducting devices, never entering
# another source or VSS); classes: per device, for each terminal d g s
# b, where its current goes: 0 nowhere (a low or floating node), 1 the
# VDD part (a high node VDD alone reaches, or a p body on a node that
# no drain, gate or source names: an n-well, counted as tied to VDD), 2
# the inputs part (a high node one input alone reaches), 3 only the total
# (a high node that two sources, or none, reach).
proc ::otis::predict::Fixed {c state} {
    set values [logic $c $state]
    set weak [dict get $values _weak]
    dict unset values _weak
    set idx [dict get $c idx]
    set N [dict get $c N]
    set stop [lrepeat $N 0]
    set high_in {}
    foreach pin [concat VDD VSS [dict get $c inputs]] {
        if {[dict exists $idx $pin]} {lset stop [dict get $idx $pin] 1}
    }
    foreach pin [dict get $c inputs] {
        if {[dict exists $values $pin] && [dict get $values $pin] eq "1"} {lappend high_in $pin}
    }
    set mask {}
    set nodes [dict get $c nodes]
    foreach g [dict get $c g] o [dict get $c onv] {
        lappend mask [expr {[dict get $values [lindex $nodes $g]] == $o}]
    }
    set owner [dict create]
    foreach src [concat VDD $high_in] {
        if {![dict exists $idx $src]} {
            dict lappend owner $src $src
            continue
        }
        set seen [Bfs [dict get $c adj] $mask [list [dict get $idx $src]] $N $stop]
        foreach n $nodes f $seen {
            if {$f} {dict lappend owner $n $src}
        }
    }
    set classes {}
    foreach dev [dict get $c devices] {
        set cls {}
        foreach t {d g s b} {
            set node [dict get $dev $t]
            if {[dict exists $values $node] && [dict get $values $node] eq "1" && $node ni $weak} {
                set by [expr {[dict exists $owner $node] ? [dict get $owner $node] : {}}]
                if {$by eq "VDD"} {
                    lappend cls 1
                } elseif {[llength $by] == 1} {
                    lappend cls 2
                } else {
                    lappend cls 3
                }
            } elseif {$t eq "b" && [dict get $dev type] eq "p"} {
                lappend cls 1
            } else {
                lappend cls 0
            }
        }
        lappend classes $cls
    }
    set bits [lmap g [dict get $c g] {dict get $values [lindex $nodes $g]}]
    # The unknowns (floating, then weak), none of which may drive a gate,
    # by sets of coupled nodes; per set {floating weak devices}, with the
    # devices that touch the set as {index d s}, d and s each the node's
    # place among the set's unknowns (floating, then weak) or -1.
    set floating [dict keys [dict filter $values value F]]
    set unknown [concat $floating $weak]
    foreach x $unknown {
        foreach dev [dict get $c devices] {
            if {[dict get $dev g] eq $x} {
                ::otis::Error STATE 125 "floating node $x drives the gate of [dict get $dev name]"
            }
        }
    }
    set sets {}
    foreach members [Coupled [dict get $c devices] $unknown] {
        set fl {}
        set wk {}
        foreach x $members {
            if {$x in $floating} {lappend fl $x} else {lappend wk $x}
        }
        set order [concat $fl $wk]
        set touch {}
        set i 0
        foreach nm [dict get $c names] {
            lassign $nm - d - s
            set di [lsearch -exact $order $d]
            set si [lsearch -exact $order $s]
            if {$di >= 0 || $si >= 0} {lappend touch [list $i $di $si]}
            incr i
        }
        lappend sets [list $fl $wk $touch]
    }
    return [list $values $weak $owner $classes $bits $floating $sets]
}

# Leakage of one state of REC.  Returns a state record: power (the
# total), vdd and inputs (its two parts, S2.8) and residual (total - vdd
# - inputs), all in pW, with the node values and per-device currents.
# MECH, when given, names a mechanism switched off: the tables swept
# with that card copy (otis::learn) are used instead of the card's.
proc ::otis::predict::state {rec state vdd {mech ""}} {
    begin
    return [state_of [compile $rec] $state $vdd $mech]
}

# The same for the compiled network C (compile), with the memo.
proc ::otis::predict::state_of {c state vdd {mech ""}} {
    variable memo
    set mk "L,[Topo [dict get $c topo]],$state"
    if {![info exists memo($mk)]} {
        set memo($mk) [Fixed $c $state]
    }
    lassign $memo($mk) values weak owner classes bits floating sets
    set devices [dict get $c devices]
    set V [dict create]
    dict for {n v} $values {
        if {$v ne "F"} {dict set V $n [expr {$v ? $vdd : 0.0}]}
    }
    # Each device's table at its gate value, made ready once a predict.
    set keys {}
    set suffix [expr {$mech eq "" ? "" : "|no-$mech"}]
    foreach kk [dict get $c tkeys] bit $bits nm [dict get $c names] {
        set key [lindex $kk $bit]$suffix
        if {![info exists memo(P,$key)]} {
            if {![dict exists $::otis::tables $key]} {
                ::otis::Error ORDER 124 "no table for [lindex $nm 0] ($key): run otis::learn for these cells"
            }
            set memo(P,$key) [::otis::table::prepare [dict get $::otis::tables $key]]
        }
        lappend keys $key
    }
    # Each set of coupled unknowns is solved on its own, once a predict
    # for the same devices (tables) and the same voltages around it.
    foreach one $sets {
        lassign $one fl wk touch
        set key [list N $vdd [llength $fl] [lmap x $wk {dict get $V $x}]]
        foreach t $touch {
            lassign $t i di si
            lassign [lindex [dict get $c names] $i] - d - s
            lappend key [lindex $keys $i] [expr {$di < 0 ? [dict get $V $d] : "u$di"}] \
                [expr {$si < 0 ? [dict get $V $s] : "u$si"}]
        }
        if {![info exists memo($key)]} {
            set tabled {}
            foreach t $touch {
                set i [lindex $t 0]
                set k [lindex $keys $i]
                lappend tabled [list [lindex $devices $i] [dict get $::otis::tables $k] $memo(P,$k)]
            }
            set W [solve_nodes $tabled $fl $V $vdd $wk]
            set memo($key) [lmap x [concat $fl $wk] {dict get $W $x}]
        }
        foreach x [concat $fl $wk] v $memo($key) {dict set V $x $v}
    }
    set total 0.0
    set into_vdd 0.0
    set inputs 0.0
    set perdev [dict create]
    set pergroup [dict create]
    set i 0
    foreach nm [dict get $c names] key $keys cls $classes g [dict get $c groups] {
        lassign $nm name d - s
        set vs [dict get $V $s]
        set vd [dict get $V $d]
        set ck "C,$key,$vs,$vd"
        if {![info exists memo($ck)]} {
            set p $memo(P,$key)
            set gi [lindex $p 0]
            if {$vs == $vd} {
                # drain and source at one voltage (a device inside a
                # group of joined nodes, or between two equal rails):
                # the table's diagonal, equal to `at` on the grid
                lassign [::otis::table::diag $p $vs] cd cg cs cb
            } else {
                lassign [::otis::table::at $gi $gi [lrange $p 1 4] $vs $vd 1] cd cg cs cb
            }
            set memo($ck) [dict create d $cd g $cg s $cs b $cb]
        }
        set cur $memo($ck)
        set into_high 0.0
        foreach {t cu} $cur k $cls {
            switch -- $k {
                0 {}
                1 {
                    set into_high [expr {$into_high + $cu}]
                    set into_vdd [expr {$into_vdd + $cu}]
                }
                2 {
                    set into_high [expr {$into_high + $cu}]
                    set inputs [expr {$inputs + $cu}]
                }
                3 {
                    set into_high [expr {$into_high + $cu}]
                }
            }
        }
        set total [expr {$total + $into_high}]
        dict set perdev $name [dict create currents $cur power_pW [expr {$vdd * $into_high * 1e12}] group $g]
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

# The UNKNOWN nodes in sets coupled through DEVICES (a device whose drain
# and source are both unknown joins their sets); each set in the order of
# UNKNOWN, the sets in the order of their first node.
proc ::otis::predict::Coupled {devices unknown} {
    foreach x $unknown {set root($x) $x}
    foreach dev $devices {
        set d [dict get $dev d]
        set s [dict get $dev s]
        if {![info exists root($d)] || ![info exists root($s)]} continue
        while {$root($d) ne $d} {set d $root($d)}
        while {$root($s) ne $s} {set s $root($s)}
        if {$d ne $s} {set root($s) $d}
    }
    set sets [dict create]
    foreach x $unknown {
        set r $x
        while {$root($r) ne $r} {set r $root($r)}
        dict lappend sets $r $x
    }
    return [dict values $sets]
}

# Check of the stack solution against a stack sweep (used by learn's
# stack gate).  ST is a stack sweep (learn::stack_table); AT the index of
# the sweep point judged (its Vds in ascending order; end: Vds = VDD).
# The stack's middle nodes are solved from the device tables, as predict
# solves the middle nodes of an off stack, with its rail end and its far
# end at the point's voltages.  Returns dict {vds V, swept A, solved A,
# err (solved - swept) / swept, node_errs: solved - swept (V) of each
# middle node, x1 (the one next to the rail end) first, node_err: the
# one of these greatest in magnitude, node: its node, swept_nodes and
# solved_nodes: every middle node's voltage (text, 0.1 mV)}.  A sweep
# with no middle node (depth < 2), or a point with no current across the
# stack, gives no check: an error.
proc ::otis::predict::stack_check {st {at end}} {
    set model [dict get $st model]
    set type [string index $model 0]
    set depth [dict get $st depth]
    set vdd [dict get [::otis::kit::corner] vdd]
    if {$depth < 2} {
        ::otis::Error GATE 155 "stack check of $model: depth $depth has no middle node"
    }
    set vds [lindex [dict get $st vds] $at]
    set swept [lindex [dict get $st current] $at]
    set wnodes [lindex [dict get $st nodes] $at]
    if {$vds eq "" || [llength $wnodes] != $depth - 1} {
        ::otis::Error GATE 155 "stack check of $depth x $model: no sweep point '$at' with [expr {$depth - 1}] middle node(s)"
    }
    if {![::otis::kit::finite $swept] || $swept == 0} {
        ::otis::Error GATE 155 "stack check of $depth x $model: swept current '$swept' A at Vds = $vds V is not a nonzero number"
    }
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
    set V [dict create s0 [expr {$type eq "n" ? 0.0 : $vdd}] \
        top [expr {$type eq "n" ? $vds : $vdd - $vds}]]
    set tabled {}
    foreach dev $devices {
        lappend tabled [list $dev [table_of $dev $gate]]
    }
    set V [solve_nodes $tabled $floating $V $vdd]
    lassign [lindex $tabled 0] dev1 tab1
    set into [terminal_current $tab1 $dev1 $V s]
    set solved [expr {$type eq "n" ? -$into : $into}]
    set node ""
    set node_err 0.0
    set node_errs {}
    foreach x $floating w $wnodes {
        set e [expr {[dict get $V $x] - $w}]
        lappend node_errs $e
        if {$node eq "" || abs($e) > abs($node_err)} {
            set node $x
            set node_err $e
        }
    }
    set sn [lmap x $floating {format %.4f [dict get $V $x]}]
    set wn [lmap v $wnodes {format %.4f $v}]
    return [dict create vds $vds swept $swept solved $solved err [expr {($solved - $swept) / $swept}] \
        node_err $node_err node $node node_errs $node_errs swept_nodes $wn solved_nodes $sn]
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
own over the nodes that source reaches through conducting devices.  A
cell with a device of a model that learn's stack gate missed, or did
not judge on a 2- and a 3-stack, is left out, named with the reason
(OTIS-143; otis::left_out), and is not written; where that is every
chosen cell, predict stops (OTIS-144).}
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
    set ::otis::left_out [dict create]
    ::otis::predict::begin
    # The stack gate of learn: a cell with a device of a model that the
    # gate missed, or did not judge on a 2- and a 3-stack, is left out
    # (its off stacks are solved as the gate's stacks are).
    set used [dict create]
    dict for {cell rec} $::otis::cells {
        foreach dev [dict get $rec devices] {
            dict set used [list [dict get $dev model] [dict get $dev l]] 1
        }
    }
    set gate [::otis::learn::gate_of [lsort [dict keys $used]]]
    dict for {cell rec} $::otis::cells {
        set why [::otis::learn::cell_gate $rec $gate]
        if {$why ne ""} {
            dict set ::otis::left_out $cell $why
            ::otis::Msg 143 "predict: $cell left out (not predicted, not written): $why"
        }
    }
    if {[dict size $::otis::left_out] == [dict size $::otis::cells]} {
        ::otis::Error GATE 144 "predict: every chosen cell is left out by learn's stack gate (OTIS-143 names each): [dict keys $::otis::left_out]"
    }
    dict for {cell rec} $::otis::cells {
        if {[dict exists $::otis::left_out $cell]} continue
        set fn [dict get $rec function]
        set c [::otis::predict::compile $rec]
        set recs {}
        foreach st [::otis::netlist::cell_states $fn] {
            lappend recs [::otis::predict::state_of $c $st $vdd]
        }
        dict set ::otis::predicted $cell [dict create states $recs]
        ::otis::Msg 129 "predict: $cell, [llength $recs] states"
    }
    return [dict keys $::otis::predicted]
}
