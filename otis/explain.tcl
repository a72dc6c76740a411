# explain.tcl -- otis::explain (S2.5): which paths of a cell state leak,
# and by which mechanism.
#
# For one state of a chosen cell, explain
#   - refuses a state the cell cannot reach (::otis::netlist::reachable
#     gives the reason: a transparent latch holds its data, a clock
#     gate's GCLK is CLK & IQ): OTIS STATE 175 naming it;
#   - solves the state as predict does (storage nodes by propagation,
#     the nodes of off stacks and the weakly driven nodes by current
#     balance) and names the storage nodes: the nodes of each feedback
#     loop (a strongly connected set of the graph "node A drives the gate
#     of a device whose channel reaches node B", through the middle nodes
#     of stacks) that stores a bit, the loops ordered by how far the data
#     pins (those the function stores: DataPins; not the clear and
#     preset) are from them (master, then slave, for a flip-flop; latch
#     where there is one, as in a latch and a clock gate);
#   - the rule for a loop that stores a bit: leave every input pin and
#     every node outside the loop free, so that a device whose gate is
#     a node of the loop (or a rail) is on or off by that node's value
#     and any other device may be either; an assignment of values to the
#     loop's nodes is allowed when no node is tied, through devices
#     surely on, to a rail or a loop node of the other value, and each
#     node can be tied, through devices that may be on, to a source of
#     its value (its rail, or an input pin).  A loop stores a bit when
#     two or more assignments are allowed.  A loop that allows only one
#     holds values that the rails and its own devices fix whatever the
#     pins are: it is no storage, and explain shows it as fixed, saying
#     what the other value of each node would meet.  These are the
#     cross-coupled pairs of the ASAP7 clock gates ICGx*DC (net0175 /
#     net0212 and net0162 / net0207), built around diode-connected
#     devices: net0175 = 0 would turn on the pmos MM55 whose gate and
#     drain are net0175, which ties it to VDD, so net0175 is 1 and
#     net0212 (pulled to VSS by MM57, gated by net0175) is 0 in every
#     state.  A loop that allows none is an error (OTIS NETLIST 176), and
#     a state whose solve gives a fixed loop other values is one too
#     (OTIS STATE 177).  Checked on the 99 built cells (tests/explain.test,
#     explain-loops-3): the flip-flops' master and slave and the latch of
#     each latch and clock gate store a bit, and their values differ
#     between the cell's states; the DC pairs allow one assignment and
#     keep it in every state;
#   - for each storage loop and state (Reading): whether it is forced,
#     holds or is transparent (forced when a node of it is tied to its
#     rail through devices on whose gates are made of the clock and the
#     clear and preset pins only, one of them a clear or preset pin: the
#     set/reset flop DFFASRHQNx1, RESETN and SETN, named with the
#     Liberty's attribute, clear "!RESETN" or preset "!SETN"; holding
#     when every path of devices on from a node of the loop to a rail or
#     an input pin passes a device that a node of the loop gates: the
#     keeper holds it; transparent when some node is driven from outside
#     the loop), with the devices of the path that drives each node, and
#     for a node driven from outside what it follows (the pins of the
#     devices every conducting path from it passes, less the clock's and
#     those that select a branch: the scan flops' master follows D or
#     SI, SE selecting; a slave follows the master); the bit it stores
#     (IQ, where a node of the loop equals IQ or !IQ in every reachable
#     state of the cell but those with clear and preset both active: the
#     latch of a latch or a clock gate, the slave of a flip-flop), and,
#     with both active, the values the loop's nodes take (DFFASRHQNx1's
#     SH and SS both at 1) beside what the Liberty's clear_preset_var1
#     and clear_preset_var2 say the cell holds; that the circuit's
#     reading and the function's agree (Agree: a clear or preset the
#     circuit forces through is active, an active one forces the loop
#     that stores IQ to the Liberty's value, OTIS STATE 178; a
#     transparent loop follows pins the function stores or another
#     loop, OTIS STATE 179); and the paths
#     its values open: the paths (below) with a device that is off, has
#     VDD/2 or more across its channel, and has a node of the loop at its
#     gate or a channel end joined to the loop through the path's on
#     devices (for DHLx1 closed and holding Q = 1, MH = 0 and net088 =
#     1: the feedback inverter's nmos MM6, the clocked inverter's pmos
#     MM11, the output nmos MM24 and the input stage's pmos MM1, whose
#     drain is MH);
#   - splits the cell's devices into leaking paths: devices joined
#     through nodes that current balance solves (an off stack is one
#     path), every other device a path of its own; a path's power is VDD
#     x the current into its terminals on high nodes, as predict counts
#     it, so the paths add up to the total;
#   - splits each path's power, and the total, by mechanism, after
#     "Leakage Current in Deep-Submicron CMOS Circuits", section 2: gate
#     tunnelling (section 2.3) and junction/GIDL (sections 2.1 and 2.5)
#     are each the power with the card less the power with the tables of
#     the card copy that switches that mechanism off (learn sweeps the
#     card, ::otis::learn::copies the copy, when explain first asks);
#     subthreshold (section 2.2, with DIBL) is the rest.  A mechanism the
#     card does not switch on is shown off, with no value; a part below
#     -1 pW is OTIS-180.  Each copy is checked against the card when it
#     is made (::otis::kit::copy_check); otis::verify checks the copies
#     again and the split against direct runs of the full cell with the
#     same card copies (S4.9).

namespace eval ::otis::explain {
    # Paths printed without -full: the largest, up to this count.
    variable screen_paths 14
    # The loops and carriers of a network and function (they depend on
    # nothing else: cells of one structure in several drives and
    # flavours share them): {topo function} -> {loops carries}.
    variable memo [dict create]
}

# The state dict (pin -> 0/1, in the order of the function's state pins)
# of EXPR, Liberty boolean syntax, for the cell record REC.  An unknown
# pin, a garbled expression, or a pin left out (the state then does not
# fix the storage nodes) is an error naming it.
proc ::otis::explain::parse_state {rec expr} {
    set cell [dict get $rec name]
    set pins [dict get $rec function states]
    if {[catch {::otis::liberty::when_state $expr $pins} state opts]} {
        set code [dict get $opts -errorcode]
        if {[lindex $code 0] ne "OTIS"} {
            return -options $opts $state
        }
        regsub {^OTIS-[0-9]+: } $state {} why
        if {[lindex $code 2] == 53} {
            regexp {pin '([^']+)' missing} $why -> pin
            ::otis::Error STATE 134 "otis::explain $cell: state '$expr' does not fix the storage nodes: pin $pin is not given (a state of $cell names every one of $pins)"
        }
        ::otis::Error STATE 133 "otis::explain $cell: state '$expr': $why"
    }
    return $state
}

# Storage nodes of the compiled network C: a list of {label nodes}, one
# per feedback loop that stores a bit (Loops), labelled master and slave
# where there are two, latch where there is one, loop 1, 2, ... otherwise.
proc ::otis::explain::storage {c fn} {
    return [dict get [Loops $c $fn] storage]
}

# The feedback loops of the compiled network C (function FN), split by
# the rule of the header: a dict {storage {{label nodes} ...} fixed
# {{nodes {node value ...} why {{node N value V devices {..} to X} ...}}
# ...}}.  A fixed loop's nodes hold the only values its devices allow;
# why says, for each node, what the other value would meet.
proc ::otis::explain::Loops {c fn} {
    set devices [dict get $c devices]
    set pins [dict keys [dict get $fn pins]]
    set inputs {}
    dict for {p dir} [dict get $fn pins] {
        if {$dir eq "input"} {lappend inputs $p}
    }
    set rails {VDD VSS}
    set gates [lsort -unique [lmap d $devices {dict get $d g}]]
    set logic [lsort -unique [concat [lsearch -all -inline -not -regexp $gates {^(VDD|VSS)$}] \
        [lmap {p dir} [dict get $fn pins] {expr {$dir eq "output" ? $p : [continue]}}]]]
    set chan [Channels $devices]
    # Edges: the gate of a device to the logic nodes its channel reaches.
    set edges [dict create]
    foreach n $logic {dict set edges $n {}}
    foreach dev $devices {
        set g [dict get $dev g]
        if {$g ni $logic} continue
        set to {}
        foreach end [list [dict get $dev d] [dict get $dev s]] {
            if {$end in $rails} continue
            if {$end in $logic} {
                lappend to $end
            } elseif {$end ni $pins} {
                lappend to {*}[Reach $end $logic $pins $rails $chan]
            }
        }
        foreach t $to {
            if {$t ne $g && $t ni [dict get $edges $g]} {dict lappend edges $g $t}
        }
    }
    # Each loop: storage when its devices allow two or more assignments of
    # its nodes, fixed when they allow one (see the header).
    set loops {}
    set fixed {}
    foreach loop [Scc $edges] {
        set loop [lsort -dictionary $loop]
        set h [Holds $devices $loop $inputs]
        set n [llength [dict get $h ok]]
        if {$n >= 2} {
            lappend loops $loop
        } elseif {$n == 1} {
            set a [lindex [dict get $h ok] 0]
            set why {}
            foreach node $loop {
                set flip [dict replace $a $node [expr {![dict get $a $node]}]]
                lappend why [Contradiction $devices $flip $inputs $node]
            }
            lappend fixed [dict create nodes $a why $why]
        } else {
            ::otis::Error NETLIST 176 "[dict get $c cell]: the feedback loop [join $loop {, }] can hold no values: [join [lmap r [dict get $h rejected] {WhyText [lindex $r 1]}] {; }]"
        }
    }
    # Distance from the data pins (the pins the function stores:
    # DataPins; inputs other than the clock where it names none) through
    # gate edges and channels (a pass device joins its two ends).  The
    # clear and preset pins are not data: RESETN and SETN of DFFASRHQNx1
    # gate devices of both loops, as near to the one as to the other.
    set data [DataPins $fn]
    if {![llength $data]} {
        dict for {p dir} [dict get $fn pins] {
            if {$dir eq "input" && $p ne [dict get $fn clock]} {lappend data $p}
        }
    }
    set dist [dict create]
    foreach p $data {dict set dist $p 0}
    set front $data
    while {[llength $front]} {
        set next {}
        foreach n $front {
            set nb [expr {[dict exists $edges $n] ? [dict get $edges $n] : {}}]
            foreach m [Reach $n $logic $pins $rails $chan] {lappend nb $m}
            foreach m $nb {
                if {![dict exists $dist $m]} {
                    dict set dist $m [expr {[dict get $dist $n] + 1}]
                    lappend next $m
                }
            }
        }
        set front $next
    }
    set keyed {}
    foreach loop $loops {
        set d 1e9
        foreach n $loop {
            if {[dict exists $dist $n]} {set d [expr {min($d, [dict get $dist $n])}]}
        }
        lappend keyed [list $d $loop]
    }
    set keyed [lsort -real -index 0 [lsort -dictionary -index 1 $keyed]]
    set labels [switch -- [llength $keyed] {
        1 {list latch}
        2 {list master slave}
        default {
            set l {}
            for {set i 1} {$i <= [llength $keyed]} {incr i} {lappend l "loop $i"}
            set l
        }
    }]
    set out {}
    foreach k $keyed label $labels {
        lappend out [list $label [lindex $k 1]]
    }
    return [dict create storage $out fixed [lsort -dictionary -index 1 $fixed]]
}

# The assignments (dict node -> 0/1) of the nodes of LOOP that DEVICES
# allow with every input pin (INPUTS) and every node outside the loop
# free: a device whose gate is a loop node or a rail is on or off, any
# other may be either.  Returns {ok {assignment ...} rejected
# {{assignment why} ...}}, why as Contradiction gives it.
proc ::otis::explain::Holds {devices loop inputs} {
    set k [llength $loop]
    set ok {}
    set rejected {}
    for {set m 0} {$m < (1 << $k)} {incr m} {
        set a [dict create]
        set j $k
        foreach node $loop {
            incr j -1
            dict set a $node [expr {($m >> $j) & 1}]
        }
        set why [Contradiction $devices $a $inputs]
        if {[llength $why]} {
            lappend rejected [list $a $why]
        } else {
            lappend ok $a
        }
    }
    return [dict create ok $ok rejected $rejected]
}

# What the assignment A (loop node -> 0/1) meets, "" when nothing: a
# loop node at V that devices surely on (gated by a loop node or a rail
# at their on value) tie to a rail, or to a loop node, at !V; or a loop
# node at V that no device that could be on ties to a source of V (the
# rail at V, or an input pin).  The node FIRST is looked at first.
# Returns {node N value V devices {...} to X}, X the rail or node met,
# or "" when no source of V can be reached.  The first contradiction
# found is returned.
proc ::otis::explain::Contradiction {devices a inputs {first ""}} {
    set order [dict keys $a]
    if {$first ne ""} {
        set order [concat [list $first] [lsearch -all -inline -not -exact $order $first]]
    }
    set rail [dict create VDD 1 VSS 0]
    # the devices surely on (gate at the on value) and those that could
    # be on (gate at the on value or free), by index
    set i 0
    set sure {}
    set could {}
    foreach dev $devices {
        set g [dict get $dev g]
        set gv [expr {[dict exists $a $g] ? [dict get $a $g] : ([dict exists $rail $g] ? [dict get $rail $g] : "")}]
        if {$gv eq "" || $gv == ([dict get $dev type] eq "n")} {
            lappend could $i
            if {$gv ne ""} {lappend sure $i}
        }
        incr i
    }
    set maybe [Channels $devices $could]
    foreach n $order {
        set v [dict get $a $n]
        # (i) tied by devices surely on to the other value; the devices
        # that N gates itself are tried first (a diode-connected device
        # is the reason when there is one)
        set own {}
        set other {}
        foreach i $sure {
            if {[dict get [lindex $devices $i] g] eq $n} {lappend own $i} else {lappend other $i}
        }
        set seen [dict create $n {}]
        Walk [Channels $devices [concat $own $other]] [list $n] {x i y} {
            if {[dict exists $seen $y]} continue
            set chain [concat [dict get $seen $x] [list [dict get [lindex $devices $i] name]]]
            set yv [expr {[dict exists $rail $y] ? [dict get $rail $y] : ([dict exists $a $y] ? [dict get $a $y] : "")}]
            if {$yv ne "" && $yv != $v} {
                return [dict create node $n value $v devices $chain to $y]
            }
            dict set seen $y $chain
            if {[dict exists $rail $y] || $y in $inputs} continue
        }
        # (ii) a source of V through devices that could be on
        set seen [dict create $n 1]
        set found 0
        Walk $maybe [list $n] {x i y} {
            if {[dict exists $seen $y]} continue
            dict set seen $y 1
            if {[dict exists $rail $y]} {
                if {[dict get $rail $y] == $v} {set found 1; break}
                continue
            }
            if {$y in $inputs} {set found 1; break}
            if {[dict exists $a $y] && [dict get $a $y] != $v} continue
        }
        if {!$found} {
            return [dict create node $n value $v devices {} to ""]
        }
    }
    return ""
}

# A contradiction (Contradiction) in words.
proc ::otis::explain::WhyText {w} {
    set n [dict get $w node]
    set v [dict get $w value]
    if {[dict get $w to] eq ""} {
        return "$n=$v: no device that could be on ties it to [expr {$v ? "VDD" : "VSS"}] or an input"
    }
    return "$n=$v: [join [dict get $w devices] {, }] on tie[expr {[llength [dict get $w devices]] == 1 ? "s" : ""}] it to [dict get $w to]"
}

# The channel graph of the devices of SUB (indices into DEVICES, in
# that order; all of them when not given), as Walk takes it: dict node
# -> {index end ...}, for each device with a channel end at the node its
# index and other end (once for a device whose two ends are the node).
proc ::otis::explain::Channels {devices {sub all}} {
    if {$sub eq "all"} {
        set sub {}
        for {set i 0} {$i < [llength $devices]} {incr i} {lappend sub $i}
    }
    set chan [dict create]
    foreach i $sub {
        set dev [lindex $devices $i]
        set d [dict get $dev d]
        set s [dict get $dev s]
        dict lappend chan $d $i $s
        if {$s ne $d} {dict lappend chan $s $i $d}
    }
    return $chan
}

# The walk over the channel graph that the searches of this file share:
# breadth-first over CHAN (Channels) from the items of START.  An item
# is a node, or a list whose first element is the node (a walk that
# carries more along, such as whether its path has passed a device the
# loop gates).  For each item, in the order queued, and each device with
# a channel end at the item's node, in CHAN's order, BODY runs in the
# caller with the caller's variables named by VARS {item index end
# ?next?} set to the item, the device's index and its other channel end.
# BODY ends
#   normally: the walk goes on from the end: it queues the end, or the
#       value BODY left in the fourth variable of VARS (set to the end
#       before BODY runs);
#   with continue: the walk does not go on from the end;
#   with break: the walk is over;
#   with return or an error: as in the caller.
# The walk keeps no record of what it has reached: BODY does, and
# continues at what it has met before.
proc ::otis::explain::Walk {chan start vars body} {
    lassign $vars itemvar ivar yvar nextvar
    upvar 1 $itemvar item $ivar i $yvar y
    if {$nextvar ne ""} {upvar 1 $nextvar next}
    set todo $start
    for {set t 0} {$t < [llength $todo]} {incr t} {
        set x [lindex $todo $t 0]
        if {![dict exists $chan $x]} continue
        foreach {k e} [dict get $chan $x] {
            set item [lindex $todo $t]
            set i $k
            set y $e
            set next $e
            switch -- [catch {uplevel 1 $body} res opts] {
                0 {lappend todo $next}
                3 {return}
                4 {}
                default {
                    dict incr opts -level
                    return -options $opts $res
                }
            }
        }
    }
    return
}

# Logic nodes reached from node X through the channels of CHAN
# (Channels), crossing only middle nodes (neither LOGIC, PINS nor RAILS).
proc ::otis::explain::Reach {x logic pins rails chan} {
    set out {}
    set seen [list $x]
    Walk $chan [list $x] {n i m} {
        if {$m in $seen} continue
        lappend seen $m
        if {$m in $logic} {
            lappend out $m
            continue
        }
        if {$m in $rails || $m in $pins} continue
    }
    return $out
}

# Strongly connected sets of two or more nodes of the graph EDGES (dict
# node -> successors), by Tarjan's method.
proc ::otis::explain::Scc {edges} {
    set index 0
    set stack {}
    set out {}
    set nodes [dict keys $edges]
    foreach v $nodes {
        if {[info exists idx($v)]} continue
        # iterative depth-first search: frames {node next-successor}
        set work [list [list $v 0]]
        set idx($v) $index
        set low($v) $index
        incr index
        lappend stack $v
        set on($v) 1
        while {[llength $work]} {
            lassign [lindex $work end] n i
            set succ [dict get $edges $n]
            if {$i < [llength $succ]} {
                lset work end 1 [expr {$i + 1}]
                set w [lindex $succ $i]
                if {![dict exists $edges $w]} continue
                if {![info exists idx($w)]} {
                    set idx($w) $index
                    set low($w) $index
                    incr index
                    lappend stack $w
                    set on($w) 1
                    lappend work [list $w 0]
                } elseif {[info exists on($w)]} {
                    set low($n) [expr {min($low($n), $idx($w))}]
                }
                continue
            }
            set work [lrange $work 0 end-1]
            if {[llength $work]} {
                set p [lindex $work end 0]
                set low($p) [expr {min($low($p), $low($n))}]
            }
            if {$low($n) == $idx($n)} {
                set comp {}
                while 1 {
                    set w [lindex $stack end]
                    set stack [lrange $stack 0 end-1]
                    unset on($w)
                    lappend comp $w
                    if {$w eq $n} break
                }
                if {[llength $comp] > 1} {lappend out $comp}
            }
        }
    }
    return $out
}

# How the state R (predict's state record, or explain's dict) drives
# the nodes of the storage loop LOOP: for each node, the first path of
# devices on in R from it to a rail or an input pin (INPUTS) that passes
# no device the loop gates (driven from outside the loop), and the first
# that passes one (held by the loop).  Returns {mode holding|transparent
# nodes {node {outside {devices .. source ..} loop {devices .. source
# ..}} ...}}, a path "" where there is none: transparent when some node
# is driven from outside the loop, holding when each reaches a source
# only through a device the loop gates.
proc ::otis::explain::Drive {devices loop r inputs} {
    set on {}
    set i 0
    foreach dev $devices {
        if {[Value $r [dict get $dev g]] == ([dict get $dev type] eq "n")} {lappend on $i}
        incr i
    }
    set chan [Channels $devices $on]
    set mode holding
    set out [dict create]
    foreach n $loop {
        set found [dict create 0 "" 1 ""]
        set seen [dict create "$n 0" {}]
        Walk $chan [list [list $n 0]] {item i y next} {
            lassign $item x f
            set dev [lindex $devices $i]
            set nf [expr {$f || [dict get $dev g] in $loop}]
            set chain [concat [dict get $seen "$x $f"] [list [dict get $dev name]]]
            if {$y in {VDD VSS} || $y in $inputs} {
                if {[dict get $found $nf] eq ""} {
                    dict set found $nf [dict create devices $chain source $y]
                }
                continue
            }
            if {[dict exists $seen "$y $nf"]} continue
            dict set seen "$y $nf" $chain
            set next [list $y $nf]
        }
        if {[dict get $found 0] ne ""} {set mode transparent}
        dict set out $n [dict create outside [dict get $found 0] loop [dict get $found 1]]
    }
    return [dict create mode $mode nodes $out]
}

# The input pins whose values the storage of the function FN takes when
# it is transparent, as the function names them: the pins of a
# flip-flop's next_state, of a latch's data_in, a statetable's inputs
# other than the clock.  {} when FN has no storage group.
proc ::otis::explain::DataPins {fn} {
    if {![dict exists $fn seq]} {return {}}
    set seq [dict get $fn seq]
    switch -- [lindex $seq 0] {
        ff {set e [dict get [lrange $seq 2 end] next_state]}
        latch {set e [dict get [lrange $seq 2 end] data_in]}
        statetable {set e [join [lindex $seq 1] " "]}
        default {return {}}
    }
    set out {}
    foreach tok [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $e] {
        if {[dict exists $fn pins $tok] && [dict get $fn pins $tok] eq "input"
                && $tok ne [dict get $fn clock] && $tok ni $out} {
            lappend out $tok
        }
    }
    return $out
}

# The clear and preset of the function FN's storage group (ff or latch)
# as the Liberty names them: a list of {attr clear|preset expr EXPR pins
# {pin ...}}, the pins being those of FN that EXPR names; {} where the
# group has neither (DFFASRHQN: clear "!RESETN", preset "!SETN").
proc ::otis::explain::Forcing {fn} {
    if {![dict exists $fn seq]} {return {}}
    set seq [dict get $fn seq]
    if {[lindex $seq 0] ni {ff latch}} {return {}}
    set opts [lrange $seq 2 end]
    set out {}
    foreach k {clear preset} {
        if {![dict exists $opts $k]} continue
        set e [dict get $opts $k]
        set pins {}
        foreach tok [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $e] {
            if {[dict exists $fn pins $tok] && $tok ni $pins} {lappend pins $tok}
        }
        lappend out [dict create attr $k expr $e pins $pins]
    }
    return $out
}

# What each node's value is made of, read off the circuit: dict node ->
# {pins {...} loops {...}}, the input pins and the storage loops (their
# labels) whose values reach the node through the gates of the devices of
# its channel-connected group (joined through middle nodes: nodes that
# are no gate, pin or rail) and through the other ends of that group's
# channels (a pass device).  An input pin is made of itself, a node of a
# storage loop of its loop, a rail and a node of a fixed loop of
# nothing; SEn of the scan flops (an inverter of SE) of SE, clkn and
# clkb of CLK.  DEVICES: the cell's devices; LOGIC: its gates and output
# pins; STORAGE: {label {node ...} ...}; FIXED: the fixed loops' nodes.
proc ::otis::explain::Cones {devices inputs logic storage fixed} {
    set rails {VDD VSS}
    set chan [Channels $devices]
    set cone [dict create]
    set base [dict create]
    foreach p $inputs {dict set base $p [dict create pins [list $p] loops {}]}
    foreach {label nodes} $storage {
        foreach n $nodes {dict set base $n [dict create pins {} loops [list $label]]}
    }
    foreach n $fixed {dict set base $n [dict create pins {} loops {}]}
    # per logic node not in base: the gates and the ends its group reaches
    set from [dict create]
    foreach x $logic {
        if {$x in $rails} continue
        if {[dict exists $base $x]} {
            dict set cone $x [dict get $base $x]
            continue
        }
        dict set cone $x [dict create pins {} loops {}]
        set seen [list $x]
        set src {}
        Walk $chan [list $x] {n i m} {
            set g [dict get [lindex $devices $i] g]
            if {$g ni $src} {lappend src $g}
            if {$m in $seen} continue
            lappend seen $m
            if {$m in $rails} continue
            if {$m in $logic || $m in $inputs} {
                if {$m ni $src} {lappend src $m}
                continue
            }
        }
        dict set from $x [lsearch -all -inline -not -exact $src $x]
    }
    foreach p $inputs {dict set cone $p [dict get $base $p]}
    # a fixed point: each node takes the union of what its sources are made of
    set grew 1
    while {$grew} {
        set grew 0
        dict for {x srcs} $from {
            set c [dict get $cone $x]
            foreach y $srcs {
                if {![dict exists $cone $y]} continue
                foreach k {pins loops} {
                    foreach v [dict get $cone $y $k] {
                        if {$v ni [dict get $c $k]} {
                            dict lappend c $k $v
                            set grew 1
                        }
                    }
                }
            }
            dict set cone $x $c
        }
    }
    return $cone
}

# The circuit's reading of the storage loop LABEL (nodes LOOP) in the
# state R (predict's state record, or a dict with its nodes): how each
# node is driven, whether a clear or preset forces it, and what it
# follows when transparent.  CTX: {clock PIN cones (Cones) forcing
# (Forcing) others {node label ...} (the nodes of the other storage
# loops)}.  Returns Drive's dict {mode nodes} with mode forced,
# transparent or holding, and
#   forced {node {devices {...} source RAIL pins {...}} ...}: a node tied
#       to the rail of its value through devices that are on, that no
#       node of the loop gates and whose gates are made of (Cones) the
#       clock and the clear and preset pins only, one of them gated by a
#       clear or preset pin (pins: those so passed; each pin searched on
#       its own).  A loop with such a node is forced: whatever the data
#       and the loop's own values, the path holds it.  Through a pass
#       device into another loop's node the path goes on (the slave of
#       DFFASRHQNx1 with CLK high and SETN low: SH from VDD through the
#       pass pair's MM12 and MS's MM47);
#   follows {node {pins {...} loops {...} selects {...} via {...}} ...}:
#       for each node driven from outside the loop and not forced, what
#       it follows, read off the devices that conduct from it (those on
#       and not gated by the loop) to a source (a rail, an input pin, or
#       a node of another storage loop, where the search stops): the
#       devices every conducting path passes (removing one leaves no
#       source reached) and the pins their gates are made of, with the
#       clock's left out, and the input pins and other loops reached
#       (via: the other loops' nodes reached).  A pin that gates (through
#       what its nodes are made of) a conducting device and also an off
#       device of the same type in the node's channel-connected group
#       selects between branches and is not followed: selects.  In the
#       scan flops' master (MH: MM4 in series with the AOI's branches
#       {D, SEn} and {SI, SE} to VSS, MM1 with {SI || SE} and {D || SEn}
#       to VDD), SE is such a pin, and MH follows D where SE is 0 and
#       SI where it is 1.
proc ::otis::explain::Reading {devices loop r inputs ctx} {
    set drive [Drive $devices $loop $r $inputs]
    set clock [dict get $ctx clock]
    set cones [dict get $ctx cones]
    set others [dict get $ctx others]
    set fpins {}
    foreach f [dict get $ctx forcing] {lappend fpins {*}[dict get $f pins]}
    set allowed [concat [list $clock] $fpins]
    set rail [dict create VDD 1 VSS 0]
    # devices on, not gated by the loop
    set on {}
    set i 0
    foreach dev $devices {
        set g [dict get $dev g]
        if {$g ni $loop && [Value $r $g] == ([dict get $dev type] eq "n")} {lappend on $i}
        incr i
    }
    set conducting [Channels $devices $on]
    set chan [Channels $devices]
    # the rails and input pins: where a walk from a node stops
    set sources $rail
    foreach p $inputs {dict set sources $p 1}
    set forced [dict create]
    set follows [dict create]
    foreach n $loop {
        set v [Value $r $n]
        # forced: one search per clear/preset pin
        set fp {}
        set fpath ""
        foreach p $fpins {
            set seen [dict create "$n 0" {}]
            set hit ""
            Walk $conducting [list [list $n 0]] {item i y next} {
                lassign $item x f
                set dev [lindex $devices $i]
                set c [Cone $cones [dict get $dev g]]
                if {[llength [dict get $c loops]]} continue
                set ok 1
                foreach q [dict get $c pins] {if {$q ni $allowed} {set ok 0}}
                if {!$ok} continue
                set nf [expr {$f || $p in [dict get $c pins]}]
                set chain [concat [dict get $seen "$x $f"] [list [dict get $dev name]]]
                if {[dict exists $rail $y]} {
                    if {$nf && [dict get $rail $y] == $v} {
                        set hit [dict create devices $chain source $y]
                        break
                    }
                    continue
                }
                if {$y in $inputs || [dict exists $seen "$y $nf"]} continue
                dict set seen "$y $nf" $chain
                set next [list $y $nf]
            }
            if {$hit ne ""} {
                lappend fp $p
                if {$fpath eq ""} {set fpath $hit}
            }
        }
        if {[llength $fp]} {
            dict set forced $n [dict merge $fpath [dict create pins $fp]]
            continue
        }
        if {[dict get $drive nodes $n outside] eq ""} continue
        # follows: the conducting devices from N to a source
        lassign [Spread $conducting $n [dict merge $sources $others]] sub srcs
        set essential {}
        foreach e $sub {
            if {![Reaches $devices [lsearch -all -inline -not -exact $sub $e] $n $inputs $others]} {
                lappend essential $e
            }
        }
        # the channel-connected group of N through middle nodes
        set group [lindex [Spread $chan $n [dict merge $sources $cones]] 0]
        set pins {}
        set loops {}
        set via {}
        foreach y $srcs {
            if {$y in $inputs && $y ni $pins} {lappend pins $y}
            if {[dict exists $others $y]} {
                if {[dict get $others $y] ni $loops} {lappend loops [dict get $others $y]}
                if {$y ni $via} {lappend via $y}
            }
        }
        foreach e $essential {
            set c [Cone $cones [dict get [lindex $devices $e] g]]
            foreach q [dict get $c pins] {if {$q ni $pins} {lappend pins $q}}
            foreach l [dict get $c loops] {if {$l ni $loops} {lappend loops $l}}
        }
        set pins [lsearch -all -inline -not -exact $pins $clock]
        # pins that select: they gate a conducting device and an off
        # device of the same type in the group
        set selects {}
        set cand {}
        foreach e $sub {
            foreach q [dict get [Cone $cones [dict get [lindex $devices $e] g]] pins] {
                if {$q ne $clock} {lappend cand [list $q [dict get [lindex $devices $e] type]]}
            }
        }
        foreach qt [lsort -unique $cand] {
            lassign $qt q t
            foreach i $group {
                if {$i in $on} continue
                set dev [lindex $devices $i]
                if {[dict get $dev type] ne $t || [dict get $dev g] in $loop} continue
                if {$q in [dict get [Cone $cones [dict get $dev g]] pins]} {
                    if {$q ni $selects} {lappend selects $q}
                    break
                }
            }
        }
        set pins [lmap q $pins {expr {$q in $selects ? [continue] : $q}}]
        dict set follows $n [dict create pins $pins loops $loops selects $selects via $via]
    }
    set mode [dict get $drive mode]
    if {[dict size $forced]} {set mode forced}
    return [dict merge $drive [dict create mode $mode forced $forced follows $follows]]
}

# What node X is made of (Cones), nothing for a rail or a node not in it.
proc ::otis::explain::Cone {cones x} {
    return [expr {[dict exists $cones $x] ? [dict get $cones $x] : {pins {} loops {}}}]
}

# The walk over CHAN (Channels) from node N that stops at the nodes of
# STOP (a dict node -> anything): {devices ends}, the indices of the
# devices it passes and the nodes of STOP it reaches, each in the order
# first met.
proc ::otis::explain::Spread {chan n stop} {
    set devices {}
    set ends {}
    set seen [list $n]
    Walk $chan [list $n] {x i y} {
        if {$i ni $devices} {lappend devices $i}
        if {$y in $seen} continue
        lappend seen $y
        if {[dict exists $stop $y]} {
            lappend ends $y
            continue
        }
    }
    return [list $devices $ends]
}

# Does node N reach a source (a rail, an input pin of INPUTS, a node of
# OTHERS) through the devices (indices into DEVICES) of SUB?
proc ::otis::explain::Reaches {devices sub n inputs others} {
    set seen [list $n]
    Walk [Channels $devices $sub] [list $n] {x i y} {
        if {$y in $seen} continue
        if {$y in {VDD VSS} || $y in $inputs || [dict exists $others $y]} {return 1}
        lappend seen $y
    }
    return 0
}

# The readings of every storage loop of the compiled network C (function
# FN, loops LOOPS as Loops gives them) in the state R: a dict label ->
# Reading's dict.  CONES: Cones of C (made here when not given).
proc ::otis::explain::Readings {c fn loops r {cones ""}} {
    set devices [dict get $c devices]
    set inputs [dict get $c inputs]
    set storage {}
    foreach l [dict get $loops storage] {lappend storage {*}$l}
    if {$cones eq ""} {
        set fixed {}
        foreach f [dict get $loops fixed] {lappend fixed {*}[dict keys [dict get $f nodes]]}
        set logic [lsort -unique [concat [lsearch -all -inline -not -regexp \
            [lmap d $devices {dict get $d g}] {^(VDD|VSS)$}] [dict get $c outputs]]]
        set cones [Cones $devices $inputs $logic $storage $fixed]
    }
    set out [dict create]
    foreach {label nodes} $storage {
        set others [dict create]
        foreach {l2 n2} $storage {
            if {$l2 eq $label} continue
            foreach x $n2 {dict set others $x $l2}
        }
        set ctx [dict create clock [dict get $fn clock] cones $cones \
            forcing [Forcing $fn] others $others]
        dict set out $label [Reading $devices $nodes $r $inputs $ctx]
    }
    return $out
}

# The function's reading of the clear and preset in STATE (FN's
# Forcing): {active {attr ...} iq IQ iqn IQN} with IQ and IQN what the
# Liberty says the storage holds (clear: 0 1; preset: 1 0; both: the
# values of clear_preset_var1 and clear_preset_var2), "" where neither
# is active.
proc ::otis::explain::Liberty_forcing {fn state} {
    set active {}
    foreach f [Forcing $fn] {
        if {[::otis::netlist::eval_expr [dict get $f expr] $state]} {lappend active [dict get $f attr]}
    }
    if {![llength $active]} {return [dict create active {} iq "" iqn ""]}
    lassign [::otis::netlist::Cleared [dict get $fn seq] $state] how iq iqn
    return [dict create active $active iq $iq iqn $iqn]
}

# Check that the circuit's readings READ (Readings) of the state STATE
# agree with the function FN: the clear and preset (OTIS STATE 178) and
# what a transparent loop follows (OTIS STATE 179).  LOOPS: Loops's
# storage list; CARRIES: node -> IQ|IQN (Carries); BIT: IQ in the state
# (Bit); VALS: the state's node values (a dict with key nodes, as
# Value reads).  WHAT: the words that name the state in a message.
#   - a loop the circuit forces through a pin must be forced by a clear
#     or preset that names the pin and is active in the state;
#   - each clear or preset active in the state must force the loop that
#     carries IQ, through one of its pins, and that loop's carriers hold
#     the values the Liberty gives (clear IQ=0, preset IQ=1, both the
#     values of clear_preset_var1 and clear_preset_var2), the carrier of
#     IQ at IQ (a carrier of IQN may sit elsewhere only with both
#     active: Carries leaves those states out);
#   - a transparent loop that is not forced follows input pins the
#     function stores (DataPins) or another storage loop, and something.
proc ::otis::explain::Agree {fn state loops read carries bit vals what} {
    set forcing [Forcing $fn]
    set lib [Liberty_forcing $fn $state]
    set active [dict get $lib active]
    set attr [dict create]
    foreach f $forcing {
        foreach p [dict get $f pins] {dict lappend attr $p [dict get $f attr]}
    }
    set exprs [dict create]
    foreach f $forcing {dict set exprs [dict get $f attr] [dict get $f expr]}
    set iqloop ""
    foreach l $loops {
        lassign $l label nodes
        foreach n $nodes {
            if {[dict exists $carries $n] && [dict get $carries $n] eq "IQ"} {set iqloop $label}
        }
    }
    set data [DataPins $fn]
    foreach l $loops {
        lassign $l label nodes
        set rd [dict get $read $label]
        set by {}
        dict for {n f} [dict get $rd forced] {
            foreach p [dict get $f pins] {
                set ok 0
                foreach a [dict get $attr $p] {if {$a in $active} {set ok 1}}
                if {!$ok} {
                    ::otis::Error STATE 178 "$what: the circuit forces the $label ($n from [dict get $f source] through [join [dict get $f devices] {, }]) through $p=[dict get $state $p], but the Liberty's [join [lmap a [dict get $attr $p] {string cat $a " \"" [dict get $exprs $a] "\""}] { and }] [expr {[llength [dict get $attr $p]] > 1 ? "are" : "is"}] false there"
                }
                foreach a [dict get $attr $p] {if {$a ni $by} {lappend by $a}}
            }
        }
        if {$label eq $iqloop} {
            foreach a $active {
                if {$a ni $by} {
                    ::otis::Error STATE 178 "$what: the Liberty's $a \"[dict get $exprs $a]\" is true there, but nothing in the circuit forces the $label, which stores IQ, through [join [lmap f $forcing {expr {[dict get $f attr] eq $a ? [join [dict get $f pins] {, }] : [continue]}}] {, }]"
                }
            }
            if {[llength $active]} {
                foreach n $nodes {
                    if {![dict exists $carries $n]} continue
                    set want [expr {[dict get $carries $n] eq "IQ" ? [dict get $lib iq] : ([llength $active] > 1 ? "" : [dict get $lib iqn])}]
                    if {$want eq ""} continue
                    if {[Value $vals $n] ne $want || ([dict get $carries $n] eq "IQ" && $bit ne $want)} {
                        ::otis::Error STATE 178 "$what: with [join [lmap a $active {string cat $a " \"" [dict get $exprs $a] "\""}] { and }] active the Liberty gives IQ=[dict get $lib iq], IQN=[dict get $lib iqn], but the circuit puts $n ([expr {[dict get $carries $n] eq "IQ" ? "IQ" : "!IQ"}]) of the $label at [Value $vals $n][expr {$bit ne "" && $bit ne [dict get $lib iq] ? " (and the state's outputs give IQ=$bit)" : ""}]"
                    }
                }
            }
        }
        if {[dict get $rd mode] ne "transparent"} continue
        set pins {}
        set others {}
        dict for {n f} [dict get $rd follows] {
            lappend pins {*}[dict get $f pins]
            lappend others {*}[dict get $f loops]
        }
        set pins [lsort -unique $pins]
        set bad [lmap p $pins {expr {$p in $data ? [continue] : $p}}]
        if {[llength $bad] || (![llength $pins] && ![llength $others])} {
            ::otis::Error STATE 179 "$what: the $label is transparent and follows [expr {[llength $pins] || [llength $others] ? [join [concat $pins [lmap o [lsort -unique $others] {string cat "the " $o}]] {, }] : "nothing"}], but the function stores [expr {[llength $data] ? [join $data {, }] : "no pin"}][expr {[llength $bad] ? " ([join $bad {, }] not among them)" : ""}]"
        }
    }
}

# The value of the function's storage variable (IQ) in STATE, for a
# cell of function FN: the one value with which the state is reachable
# (::otis::netlist::reachable, asked with the variable as an extra
# output), or "" when both are (or neither).
proc ::otis::explain::Bit {fn state} {
    set seq [dict get $fn seq]
    set var [expr {[lindex $seq 0] eq "statetable" ? [lindex $seq 2] : [lindex [lindex $seq 1] 0]}]
    set fx [dict replace $fn outputs [dict merge [dict get $fn outputs] [dict create @bit $var]]]
    set ok {}
    foreach v {0 1} {
        if {[::otis::netlist::reachable $fx [dict merge $state [dict create @bit $v]]] eq ""} {
            lappend ok $v
        }
    }
    return [expr {[llength $ok] == 1 ? $ok : ""}]
}

# Which nodes of the storage loops LOOPS (lists of nodes) of the compiled
# network C carry the function's storage variable: dict node -> IQ (the
# node equals IQ in every reachable state of FN) or IQN (its complement
# in every one); nodes that follow neither are left out.  The states
# with clear and preset both active are left out: there the Liberty's
# IQ and IQN are the values clear_preset_var1 and clear_preset_var2
# name, not one the complement of the other, and the circuit's nodes
# need not be complements either (DFFASRHQNx1's SS, !IQ elsewhere, sits
# at 1 beside SH = IQ = 1: SS = NAND(SH, RESETN) with RESETN low).
proc ::otis::explain::Carries {c fn loops} {
    set eq [dict create]
    set ne [dict create]
    foreach loop $loops {
        foreach n $loop {dict set eq $n 1; dict set ne $n 1}
    }
    set both [llength [Forcing $fn]]
    foreach st [::otis::netlist::cell_states $fn] {
        if {$both == 2 && [llength [dict get [Liberty_forcing $fn $st] active]] == 2} continue
        set bit [Bit $fn $st]
        if {$bit eq ""} {return {}}
        set vals [::otis::predict::logic $c $st]
        dict for {n -} $eq {
            set v [dict get $vals $n]
            if {$v ne $bit} {dict set eq $n 0}
            if {$v ne [expr {!$bit}]} {dict set ne $n 0}
        }
    }
    set out [dict create]
    dict for {n e} $eq {
        if {$e} {
            dict set out $n IQ
        } elseif {[dict get $ne $n]} {
            dict set out $n IQN
        }
    }
    return $out
}

# The paths of PATHS (as paths gives them) that the values of the
# storage loop LOOP open, in the state R: those with a device that is
# off, has at least VDD/2 across its channel, and has a node of the loop
# at its gate or a channel end joined to a node of the loop (directly,
# or through the channels of the path's devices that are on, never
# through a rail).  Returns a
# list of {devices {...} off {the off devices so named} power_pW P}, in
# the order of PATHS.
proc ::otis::explain::Opens {rec paths loop r vdd} {
    set devices [dict get $rec devices]
    set byname [dict create]
    set i 0
    foreach dev $devices {
        dict set byname [dict get $dev name] $i
        incr i
    }
    set out {}
    foreach p $paths {
        set idxs [lmap name [dict get $p devices] {dict get $byname $name}]
        set devs [lmap i $idxs {lindex $devices $i}]
        set on [lmap dev $devs {expr {[Value $r [dict get $dev g]] == ([dict get $dev type] eq "n")}}]
        # the path's nodes joined to the loop through its on devices
        set joined $loop
        Walk [Channels $devices [lmap i $idxs o $on {expr {$o ? $i : [continue]}}]] $loop {x i y} {
            if {$y in $joined || $y in {VDD VSS}} continue
            lappend joined $y
        }
        set off {}
        foreach dev $devs o $on {
            if {$o} continue
            if {[dict get $dev g] ni $loop && [dict get $dev d] ni $joined && [dict get $dev s] ni $joined} continue
            if {abs([Volts $r [dict get $dev d] $vdd] - [Volts $r [dict get $dev s] $vdd]) < 0.5 * $vdd} continue
            lappend off [dict get $dev name]
        }
        if {[llength $off]} {
            lappend out [dict create devices [dict get $p devices] off $off power_pW [dict get $p power_pW]]
        }
    }
    return $out
}

# A node's voltage in R: a solved node's own, a rail value's times VDD.
proc ::otis::explain::Volts {r node vdd} {
    foreach k {floating weak} {
        if {[dict exists $r $k $node]} {return [dict get $r $k $node]}
    }
    return [expr {[Value $r $node] * $vdd}]
}

# The leaking paths of a state: REC the cell record, R the state record
# of predict (card's tables), OFF dict mech -> the state record with that
# mechanism's card copy.  A path: devices joined through the nodes that
# current balance solved.  Returns a list of dicts {devices {name ...}
# nodes {node value ...} from {node ...} to {node ...} power_pW P
# current_A I mechanisms {subthreshold P gate P junction P}}, largest
# power first.
proc ::otis::explain::paths {rec r off vdd} {
    set devices [dict get $rec devices]
    set unknown [concat [dict keys [dict get $r floating]] [dict keys [dict get $r weak]]]
    set out {}
    foreach idxs [::otis::predict::groups $devices $unknown] {
        set names {}
        set p 0.0
        set mech [dict create]
        dict for {m -} $off {dict set mech $m 0.0}
        set nodes [dict create]
        set from {}
        set to {}
        foreach i $idxs {
            set dev [lindex $devices $i]
            set name [dict get $dev name]
            lappend names $name
            set dp [dict get $r devices $name power_pW]
            set p [expr {$p + $dp}]
            dict for {m ro} $off {
                dict set mech $m [expr {[dict get $mech $m] + $dp - [dict get $ro devices $name power_pW]}]
            }
            foreach t {d g s} {
                set node [dict get $dev $t]
                set v [Value $r $node]
                dict set nodes $node $v
                if {$node in $unknown} continue
                # current into the terminal (A)
                set cur [dict get $r devices $name currents $t]
                if {$v eq "1" && $cur > 0 && $node ni $from} {lappend from $node}
                if {$v eq "0" && $cur < 0 && $node ni $to} {lappend to $node}
            }
        }
        set sub $p
        dict for {m x} $mech {set sub [expr {$sub - $x}]}
        lappend out [dict create devices $names nodes $nodes from $from to $to \
            power_pW $p current_A [expr {$p * 1e-12 / $vdd}] \
            mechanisms [dict merge [dict create subthreshold $sub] $mech]]
    }
    return [lsort -real -decreasing -command {apply {{a b} {
        set x [dict get $a power_pW]
        set y [dict get $b power_pW]
        expr {$x < $y ? -1 : ($x > $y ? 1 : 0)}
    }}} $out]
}

# A node's value in R (predict's state record, or explain's dict, which
# has the same keys nodes, floating, weak): 1 or 0 (a rail value), or its
# solved voltage (a node of an off stack, or one driven weakly; never a
# gate: predict refuses a solved node that drives one).
proc ::otis::explain::Value {r node} {
    foreach k {floating weak} {
        if {[dict exists $r $k $node]} {return [dict get $r $k $node]}
    }
    if {$node eq "VDD"} {return 1}
    if {$node eq "VSS"} {return 0}
    return [dict get $r nodes $node]
}

# The explanation of STATE (a state dict) of the chosen cell CELL: the
# dict that otis::explain returns (its help says which keys).
proc ::otis::explain::of {cell state} {
    set corner [::otis::kit::corner]
    set vdd [dict get $corner vdd]
    set rec [dict get $::otis::cells $cell]
    set fn [dict get $rec function]
    set models [lsort -unique [lmap d [dict get $rec devices] {dict get $d model}]]
    set flags [::otis::kit::card_flags [dict get $corner models] $models]
    set cards [expr {[dict exists $::otis::learn_stats models] ? [::otis::learn::copies [list $cell]] : {}}]
    set on {}
    set offm {}
    dict for {mech m} [dict get $flags mechanisms] {
        if {[dict get $m on]} {
            if {![dict exists $cards $mech]} {
                ::otis::Error ORDER 136 "otis::explain: no tables with [dict get $::otis::kit::mechanisms $mech label] switched off: run otis::learn with this corner first"
            }
            lappend on $mech
        } else {
            lappend offm $mech
        }
    }
    set why [::otis::netlist::reachable $fn $state]
    if {$why ne ""} {
        ::otis::Error STATE 175 "otis::explain $cell: state [::otis::liberty::when_of [dict keys $state] $state] cannot be reached: $why"
    }
    ::otis::predict::begin
    set c [::otis::predict::compile $rec]
    if {[catch {::otis::predict::state_of $c $state $vdd} r opts]} {
        set code [dict get $opts -errorcode]
        if {[lindex $code 0] eq "OTIS" && [lindex $code 1] eq "STATE"} {
            regsub {^OTIS-[0-9]+: } $r {} why
            ::otis::Error STATE 135 "otis::explain $cell: state [::otis::liberty::when_of [dict keys $state] $state] does not fix the storage nodes: $why"
        }
        return -options $opts $r
    }
    set off [dict create]
    foreach mech $on {
        dict set off $mech [::otis::predict::state_of $c $state $vdd $mech]
    }
    set power [dict create]
    set sub [dict get $r power]
    foreach mech $on {
        set x [expr {[dict get $r power] - [dict get $off $mech power]}]
        dict set power $mech $x
        set sub [expr {$sub - $x}]
    }
    set power [dict merge [dict create subthreshold $sub] $power]
    # A part is a power drawn: below zero by more than S4.9's absolute
    # term (1 pW; the least part that predict gave over every state of
    # the 99 cells at tt, ss and ff was +4.47 pW, gate tunnelling of
    # DLLx1_R at tt: a script over predict's split, 2026-12-18) it is not noise but
    # a split that is wrong (a card copy that is not the card with one
    # mechanism off, or tables that do not match it): an error, not a
    # value.
    set floor [dict get $::otis::verify::limits s49_abs_pW]
    dict for {part x} $power {
        if {$x < -$floor} {
            set label [expr {$part eq "subthreshold" ? "subthreshold (the rest)" : [dict get $::otis::kit::mechanisms $part label]}]
            ::otis::Error SPLIT 180 [format "otis::explain %s: state %s: the %s part is %.3f pW of a total of %.3f pW, below zero by more than %g pW (S4.9's absolute term): the split is wrong (the card copies: %s)" \
                $cell [::otis::liberty::when_of [dict keys $state] $state] $label $x [dict get $r power] $floor \
                [join [lmap {m p} $cards {expr {$m eq "" ? [continue] : "$m $p"}}] {, }]]
        }
    }
    variable memo
    set mk [list [dict get $c topo] $fn]
    if {![dict exists $memo $mk]} {
        set loops [Loops $c $fn]
        dict set memo $mk [list $loops [Carries $c $fn [lmap l [dict get $loops storage] {lindex $l 1}]]]
    }
    lassign [dict get $memo $mk] loops carries
    set inputs [dict get $c inputs]
    set paths [paths $rec $r $off $vdd]
    set bit [Bit $fn $state]
    set read [Readings $c $fn $loops $r]
    set lib [Liberty_forcing $fn $state]
    set stor {}
    set stored {}
    foreach loop [dict get $loops storage] {
        lassign $loop label nodes
        set vals [dict create]
        foreach n $nodes {dict set vals $n [Value $r $n]}
        lappend stor $label $vals
        set drive [dict get $read $label]
        set opens [Opens $rec $paths $nodes $r $vdd]
        set op 0.0
        foreach p $opens {set op [expr {$op + [dict get $p power_pW]}]}
        set car [dict create]
        set departs [dict create]
        foreach n $nodes {
            if {![dict exists $carries $n]} continue
            dict set car $n [dict get $carries $n]
            set want [expr {[dict get $carries $n] eq "IQ" ? $bit : ($bit eq "" ? "" : !$bit)}]
            if {$want ne "" && [Value $r $n] ne $want} {dict set departs $n [Value $r $n]}
        }
        set both ""
        if {[llength [dict get $lib active]] == 2 && [dict size $car]} {
            set opts [lrange [dict get $fn seq] 2 end]
            set vars [lindex [dict get $fn seq] 1]
            set env [dict merge $state [dict create [lindex $vars 0] [dict get $lib iq] [lindex $vars 1] [dict get $lib iqn]]]
            set outs [dict create]
            dict for {pin e} [dict get $fn outputs] {
                dict set outs $pin [::otis::netlist::eval_expr $e $env]
            }
            set both [dict create clear_preset_var1 [dict get $opts clear_preset_var1] \
                clear_preset_var2 [dict get $opts clear_preset_var2] \
                iq [dict get $lib iq] iqn [dict get $lib iqn] outputs $outs]
        }
        lappend stored $label [dict create mode [dict get $drive mode] \
            bit [expr {[dict size $car] ? $bit : ""}] carries $car departs $departs \
            drive [dict get $drive nodes] forced [dict get $drive forced] \
            follows [dict get $drive follows] both $both \
            opens $opens opens_pW $op]
    }
    set when [::otis::liberty::when_of [dict keys $state] $state]
    set fixed {}
    foreach f [dict get $loops fixed] {
        dict for {n v} [dict get $f nodes] {
            if {[Value $r $n] ne $v} {
                ::otis::Error STATE 177 "otis::explain $cell: state $when puts $n of the fixed loop [join [dict keys [dict get $f nodes]] {, }] at [Value $r $n], but the loop's devices allow only [join [lmap {a b} [dict get $f nodes] {string cat $a = $b}] {, }]"
            }
        }
        lappend fixed $f
    }
    Agree $fn $state [dict get $loops storage] $read $carries $bit $r "otis::explain $cell: state $when"
    return [dict create cell $cell state $state \
        when [::otis::liberty::when_of [dict keys $state] $state] \
        corner [dict get $corner name] card [dict get $corner card] vdd $vdd \
        storage $stor stored $stored fixed $fixed nodes [dict remove [dict get $r nodes] _weak] \
        weak [dict get $r weak] floating [dict get $r floating] \
        paths $paths \
        total [dict get $r power] vdd_part [dict get $r vdd] inputs_part [dict get $r inputs] \
        power $power off $offm flags $flags]
}

# The text explain prints for the explanation E (of); FULL: every path.
proc ::otis::explain::text {e full} {
    variable screen_paths
    set labels [dict create subthreshold "subthreshold (with DIBL)"]
    set sections [dict create subthreshold "section 2.2" gate "section 2.3" junction "sections 2.1, 2.5"]
    dict for {mech m} $::otis::kit::mechanisms {dict set labels $mech [dict get $m label]}
    set vdd [dict get $e vdd]
    set L {}
    lappend L "[dict get $e cell] at [dict get $e when], corner [dict get $e corner] ([dict get $e card], [format %g $vdd] V); powers in pW"
    lappend L "pins: [join [lmap {p v} [dict get $e state] {string cat $p = $v}] {, }]"
    set total [dict get $e total]
    foreach {label vals} [dict get $e storage] {
        lappend L [format "%-7s %s" "$label:" [join [lmap {n v} $vals {string cat $n = $v}] {, }]]
        lappend L {*}[StoredText $e [dict get $e stored $label] $total]
    }
    foreach f [dict get $e fixed] {
        lappend L [format "%-7s %s: not storage, the only values its devices allow with every pin free (%s)" "fixed:" \
            [join [lmap {n v} [dict get $f nodes] {string cat $n = $v}] {, }] \
            [join [lmap w [dict get $f why] {WhyText $w}] {; }]]
    }
    set wk [dict get $e weak]
    set fl [dict get $e floating]
    set parts {}
    if {[dict size $fl]} {
        lappend parts "floating (between off devices) [join [lmap {n v} $fl {format "%s %.4f V" $n $v}] {, }]"
    }
    if {[dict size $wk]} {
        lappend parts "driven weakly [join [lmap {n v} $wk {format "%s %.4f V" $n $v}] {, }]"
    }
    if {[llength $parts]} {
        lappend L "solved by current balance: [join $parts {; }]"
    } else {
        lappend L "solved by current balance: none (every node sits at a rail)"
    }
    lappend L [format "total %.3f pW: VDD part %.3f, inputs part %.3f (S2.8)" \
        $total [dict get $e vdd_part] [dict get $e inputs_part]]
    set mparts {}
    dict for {mech x} [dict get $e power] {
        lappend mparts [format "%-26s %9.3f  %5.1f%%  (%s)" [dict get $labels $mech] [Round $x] \
            [expr {$total != 0 ? 100.0 * $x / $total : 0.0}] [dict get $sections $mech]]
    }
    foreach mech [dict get $e off] {
        lappend mparts [format "%-26s %9s" [dict get $labels $mech] "off in the card: no value"]
    }
    lappend L "by mechanism, after \"Leakage Current in Deep-Submicron CMOS Circuits\":"
    foreach m $mparts {lappend L "  $m"}
    # The card's flags.
    set flags [dict get $e flags]
    set fl {}
    dict for {mech m} [dict get $flags mechanisms] {
        foreach k [dict get $::otis::kit::mechanisms $mech flags] {
            set v [dict get $m set $k]
            lappend fl "$k $v [expr {[regexp {^0(/0)*$} $v] ? "off" : "on"}]"
        }
    }
    dict for {k bym} [dict get $flags other] {
        set vals [lsort -unique [dict values $bym]]
        set v [join $vals /]
        lappend fl "$k $v [expr {[regexp {^0(/0)*$} $v] ? "off" : "on (not split)"}]"
    }
    set dens [dict get $::otis::kit::mechanisms junction densities]
    set dset [dict remove [dict get $flags mechanisms junction set] {*}[dict get $::otis::kit::mechanisms junction flags]]
    if {[dict size $dset]} {
        set jtext "junction parameters set: [join [lmap {k v} $dset {string cat $k = $v}] {, }]"
    } else {
        set jtext "junction parameters ([lindex $dens 0] ... [lindex $dens end]): none in the card (the model's defaults)"
    }
    lappend L "card flags, read from [dict get $e card] ([join [dict keys [dict get $flags models]] {, }]): [join $fl {, }]"
    lappend L "  $jtext"
    # Paths.
    set paths [dict get $e paths]
    set show [expr {$full ? [llength $paths] : min($screen_paths, [llength $paths])}]
    set mnames [dict keys [dict get $e power]]
    lappend L [format "leaking paths, largest first (%d; %s):" [llength $paths] \
        [expr {$show < [llength $paths] ? "the first $show, -full for all" : "all"}]]
    set head [format "  %9s %9s" "pW" "pA"]
    foreach m $mnames {
        append head [format " %8s" [dict get {subthreshold subthr gate gate junction jn/GIDL} $m]]
    }
    lappend L "$head  devices: nodes"
    set i 0
    foreach p $paths {
        if {$i >= $show} break
        incr i
        set line [format "  %9.3f %9.3f" [Round [dict get $p power_pW]] [Round [expr {[dict get $p current_A] * 1e12}]]]
        foreach m $mnames {
            append line [format " %8.3f" [Round [dict get $p mechanisms $m]]]
        }
        lappend L "$line  [PathText $e $p]"
    }
    if {$show < [llength $paths]} {
        set rest 0.0
        foreach p [lrange $paths $show end] {set rest [expr {$rest + [dict get $p power_pW]}]}
        lappend L [format "  %9.3f pW in the other %d paths" $rest [expr {[llength $paths] - $show}]]
    }
    return [join $L \n]
}

# The two lines of a storage loop S (explain's stored entry): how it is
# driven and the bit it holds; the paths its values open.
proc ::otis::explain::StoredText {e s total} {
    set drive [dict get $s drive]
    set mode [dict get $s mode]
    set forced [dict get $s forced]
    set follows [dict get $s follows]
    set fn [dict get $::otis::cells [dict get $e cell] function]
    # transparent: the drive from outside the loop, and what it follows;
    # holding: the loop's own; forced: the path of the clear or preset,
    # then each other node as it is driven
    set how {}
    set rest {}
    dict for {n f} $forced {
        lappend how "$n from [dict get $f source] through [join [dict get $f devices] {, }] ([join [lmap p [dict get $f pins] {string cat $p = [dict get $e state $p]}] {, }])"
    }
    dict for {n d} $drive {
        if {[dict exists $forced $n]} continue
        set out [dict get $d outside]
        set o [dict get $d [expr {$mode eq "holding" || ($mode eq "forced" && $out eq "") ? "loop" : "outside"}]]
        if {$o eq ""} continue
        set t "from [dict get $o source] through [join [dict get $o devices] {, }]"
        if {$out ne "" && [dict exists $follows $n]} {
            append t ", " [FollowText $e $n [dict get $follows $n]]
        }
        if {$mode eq "forced"} {
            lappend rest "$n [expr {$out ne "" ? "driven from outside the loop" : "held by the loop"}], $t"
        } else {
            lappend how "$n $t"
        }
    }
    switch -- $mode {
        transparent {set line "transparent, driven from outside the loop: [join $how {; }]"}
        holding {set line "holding, each node reaches a rail only through a device the loop gates: [join $how {; }]"}
        forced {
            set by {}
            dict for {n f} $forced {
                foreach p [dict get $f pins] {
                    foreach x [Forcing $fn] {
                        if {$p ni [dict get $x pins]} continue
                        set w "the [dict get $x attr] ($p=[dict get $e state $p]: the Liberty's [dict get $x attr] \"[dict get $x expr]\")"
                        if {$w ni $by} {lappend by $w}
                    }
                }
            }
            set line "forced by [join $by { and }]: [join $how {; }], whatever the data and the loop's own values[expr {[llength $rest] ? "; [join $rest {; }]" : ""}]"
        }
    }
    if {[dict get $s bit] ne ""} {
        set departs [dict get $s departs]
        set car [join [lmap {n w} [dict get $s carries] {
            set x [expr {$w eq "IQ" ? "$n = IQ" : "$n = !IQ"}]
            if {[dict exists $departs $n]} {append x " but with clear and preset both active, here $n=[dict get $departs $n]"}
            set x
        }] {, }]
        set line "stores IQ=[dict get $s bit] ($car); $line"
    }
    set lines [list "        $line"]
    set both [dict get $s both]
    if {$both ne ""} {
        set vals [lmap {n v} [dict get $drive] {string cat $n = [Value $e $n]}]
        set same [lsort -unique [lmap {n v} [dict get $drive] {Value $e $n}]]
        lappend lines "        clear and preset both active: [join $vals {, }][expr {[llength $same] == 1 ? " ([expr {[dict size $drive] == 2 ? "both" : "all"} ] nodes at $same)" : ""}]; the Liberty's clear_preset_var1 [dict get $both clear_preset_var1] and clear_preset_var2 [dict get $both clear_preset_var2]: IQ=[dict get $both iq], IQN=[dict get $both iqn], so [join [lmap {p v} [dict get $both outputs] {string cat $p = $v}] {, }]"
    }
    set opens [dict get $s opens]
    set op [dict get $s opens_pW]
    if {[llength $opens]} {
        set devs {}
        foreach p $opens {
            set names [dict get $p off]
            lappend devs [format "%s %.3f" [join [lmap n $names {DeviceText $e $n}] " + "] [Round [dict get $p power_pW]]]
        }
        set line2 [format "its values open %d path%s, %.3f pW (%.1f%%): %s" [llength $opens] \
            [expr {[llength $opens] == 1 ? "" : "s"}] $op \
            [expr {$total != 0 ? 100.0 * $op / $total : 0.0}] [join $devs {; }]]
    } else {
        set line2 "its values open no path (no off device at its nodes with VDD/2 or more across)"
    }
    lappend lines "        $line2"
    return $lines
}

# What the node N follows (F, Reading's follows entry), in words:
# "follows SI (MH = !SI; SE=1 selects it)", "follows the master (SH =
# MS)".
proc ::otis::explain::FollowText {e n f} {
    set v [Value $e $n]
    set what [dict get $f pins]
    set rel {}
    if {[llength $what] == 1} {
        set p [lindex $what 0]
        lappend rel [expr {$v == [dict get $e state $p] ? "$n = $p" : "$n = !$p"}]
    }
    foreach l [dict get $f loops] {lappend what "the $l"}
    if {![llength [dict get $f pins]] && [llength [dict get $f via]] == 1} {
        set x [lindex [dict get $f via] 0]
        lappend rel [expr {$v == [Value $e $x] ? "$n = $x" : "$n = !$x"}]
    }
    set sel [dict get $f selects]
    if {[llength $sel]} {
        lappend rel "[join [lmap q $sel {string cat $q = [dict get $e state $q]}] {, }] selects [expr {[llength [dict get $f pins]] == 1 ? "it" : "them"}]"
    }
    if {![llength $what]} {return "follows no pin"}
    return "follows [join $what {, }][expr {[llength $rel] ? " ([join $rel {; }])" : ""}]"
}

# X for printing with 3 decimals: a value that rounds to zero is 0 (no
# "-0.000").
proc ::otis::explain::Round {x} {
    return [expr {abs($x) < 5e-4 ? 0.0 : $x}]
}

# One path as text: each device (name, type and fins, on or off, its
# gate node) and its channel's nodes, drain-source.
proc ::otis::explain::PathText {e p} {
    set rec [dict get $::otis::cells [dict get $e cell]]
    set out {}
    foreach name [dict get $p devices] {
        foreach dev [dict get $rec devices] {
            if {[dict get $dev name] ne $name} continue
            set on [expr {[Value $e [dict get $dev g]] == ([dict get $dev type] eq "n")}]
            lappend out [format "%s %s%s %s(%s) %s-%s" $name [dict get $dev type] [dict get $dev nfin] \
                [expr {$on ? "on" : "off"}] [NodeText $e [dict get $dev g]] \
                [NodeText $e [dict get $dev d]] [NodeText $e [dict get $dev s]]]
        }
    }
    return [join $out {; }]
}
# One device as text: name, on or off (gate), drain-source.
proc ::otis::explain::DeviceText {e name} {
    foreach dev [dict get $::otis::cells [dict get $e cell] devices] {
        if {[dict get $dev name] ne $name} continue
        set on [expr {[Value $e [dict get $dev g]] == ([dict get $dev type] eq "n")}]
        return [format "%s %s(%s) %s-%s" $name [expr {$on ? "on" : "off"}] [NodeText $e [dict get $dev g]] \
            [NodeText $e [dict get $dev d]] [NodeText $e [dict get $dev s]]]
    }
}
proc ::otis::explain::NodeText {e node} {
    if {$node in {VDD VSS}} {return $node}
    foreach k {floating weak} {
        if {[dict exists $e $k $node]} {return [format "%s=%.3fV" $node [dict get $e $k $node]]}
    }
    return "$node=[dict get $e nodes $node]"
}

otis::Declare explain {
    synopsis {otis::explain CELL STATE ?-full?}
    args {cell state}
    options {{-full flag 0 "print every leaking path (by default the largest that fit one screen)"}}
    help {Prints, for one state of a chosen cell (STATE in Liberty boolean
syntax over its state pins: CLK&!D&QN, CLK * !D * QN), the pin values,
the storage nodes (master and slave of a flip-flop, latch of a latch or
a clock gate) and the nodes solved
by current balance (floating between off devices, or driven weakly)
with their voltages; the total, split into its VDD and inputs parts
(S2.8) and into subthreshold (with DIBL), gate tunnelling and
junction/GIDL (after "Leakage Current in Deep-Submicron CMOS Circuits",
section 2: a mechanism's power is the power with the card less the power
with a card copy that switches it off, the copy checked against the card
(the same models, parameters and files read, but the mechanism's
parameters, 0); subthreshold is the rest; a part below -1 pW is an error,
OTIS-180, not a value); the
card's flags as read from the card (a mechanism the card switches off is
shown off, with no value); and each leaking path (devices joined through
solved nodes) with its power, current and split, largest first.  For
each storage loop it prints whether the loop is forced by the clear or
the preset (a node tied to its rail through a device a clear or preset
pin gates, whatever the data: the pin and its Liberty attribute named),
holds (its keeper on) or is transparent (driven from outside it, and
what each such node follows: D or SI in the scan flops' master, SE
selecting; the master in a slave), the bit it stores (IQ) where a node
of it follows IQ, with clear and preset both active the values its
nodes take beside what clear_preset_var1/2 say, and the paths its values
open (off devices at its nodes with VDD/2 or more across); a feedback
loop whose values the rails fix whatever the pins are (one assignment
only) is shown as fixed, not storage.  A state the cell cannot reach is
an error naming why (OTIS STATE 175); a circuit whose forcing or whose
transparent storage disagrees with the function's clear, preset or
stored pins is one too (OTIS STATE 178, 179); a cell that learn's stack
gate leaves out (a model it missed, or did not judge) is not explained
(OTIS GATE 145).  Returns a dict: cell
state when corner card vdd storage {label {node value ...} ...} stored
{label {mode forced|holding|transparent bit IQ|"" carries {node IQ|IQN
...} departs {node value ...} drive {node {outside {devices .. source
..} loop {..}} ...} forced {node {devices .. source .. pins ..} ...}
follows {node {pins .. loops .. selects .. via ..} ...} both
{clear_preset_var1 .. clear_preset_var2 .. iq .. iqn .. outputs {pin v
...}}|"" opens {{devices off power_pW} ...} opens_pW P} ...} fixed {{nodes {node value ...} why {{node value devices to} ...}} ...}
nodes weak floating paths {{devices nodes from to power_pW current_A
mechanisms} ...} total vdd_part inputs_part power {subthreshold pW gate
pW junction pW} off {mechanisms off in the card} flags.}
} {
    ::otis::kit::corner
    if {![dict exists $::otis::cells $cell]} {
        set chosen [dict keys $::otis::cells]
        ::otis::Error CELL 130 "otis::explain: '$cell' is not a chosen cell (chosen: [expr {[llength $chosen] ? [join $chosen {, }] : "none; call otis::cells"}])"
    }
    if {[dict size $::otis::tables] == 0} {
        ::otis::Error ORDER 136 "otis::explain: no tables: call otis::learn first"
    }
    set rec [dict get $::otis::cells $cell]
    set st [::otis::explain::parse_state $rec $state]
    # Its paths, nodes and split rest on the stack solution that learn's
    # stack gate judges: a cell the gate leaves out is not explained.
    set why [::otis::learn::cell_gate $rec]
    if {$why ne ""} {
        ::otis::Error GATE 145 "otis::explain: $cell is left out by learn's stack gate: $why"
    }
    set e [::otis::explain::of $cell $st]
    puts [::otis::explain::text $e $full]
    return $e
}
