# predict.test -- otis::predict (S2.4): states, the logic solve of the
# storage nodes, channel-connected groups, and the predicted powers.
#
# The structure of DFFHQNx1_ASAP7_75t_R as the kit's plain netlist writes
# it (device: drain gate source; n devices bulk VSS, p devices bulk VDD):
#
#   clock:    MM20/MM21  clkn = !CLK          MM23/MM22  clkb = !clkn = CLK
#   master input (on while CLK = 0):
#             MM5 pd1 D VSS, MM4 MH clkn pd1  (n: MH pulled low when D = 1)
#             MM3 pu1 D VDD, MM1 MH clkb pu1  (p: MH pulled high when D = 0)
#             so CLK = 0: MH = !D
#   master:   MM6/MM7    MS = !MH
#   master feedback (on while CLK = 1):
#             MM8 pd3 MS VSS, MM9 MH clkb pd3 (n)
#             MM11 pd2 MS VDD, MM10 MH clkn pd2 (p)    MH = !MS
#   transfer: MM12 MS clkb SH (n), MM13 MS clkn SH (p): on while CLK = 1,
#             so CLK = 1: SH = MS
#   slave:    MM14/MM15  SS = !SH;  output MM24/MM25  QN = !SH
#   slave feedback (on while CLK = 0):
#             MM16 pd5 SS VSS, MM17 SH clkn pd5 (n)
#             MM19 pd4 SS VDD, MM18 SH clkb pd4 (p)    SH = !SS
#
# Hence, in every state over {CLK D QN}:
#   clkn = !CLK, clkb = CLK, SH = !QN, SS = QN;
#   CLK = 0: MH = !D, MS = D;   CLK = 1: MS = SH = !QN, MH = !MS = QN.
#
# Stack nodes that no conducting device ties to a driven node float (F)
# and are solved by current balance:
#   pd1 (MM5 gate D, MM4 gate clkn): F when D = 0 and CLK = 1
#   pu1 (MM3 gate D, MM1 gate clkb): F when D = 1 and CLK = 1
#   pd3 (MM8 gate MS, MM9 gate clkb): F when MS = 0 and CLK = 0, i.e. D = 0, CLK = 0
#   pd2 (MM11 gate MS, MM10 gate clkn): F when MS = 1 and CLK = 0, i.e. D = 1, CLK = 0
#   pd5 (MM16 gate SS, MM17 gate clkn): F when SS = 0 and CLK = 1, i.e. QN = 0, CLK = 1
#   pd4 (MM19 gate SS, MM18 gate clkb): F when SS = 1 and CLK = 1, i.e. QN = 1, CLK = 1
#
# Channel-connected groups (joined through drain/source nodes other than
# VDD and VSS): {MM24 MM25} (QN), {MM20 MM21} (clkn), {MM22 MM23} (clkb),
# {MM14 MM15} (SS), the master {MM1 MM3 MM4 MM5 MM8 MM9 MM10 MM11} (MH,
# pd1, pu1, pd2, pd3), and MS with the slave {MM6 MM7 MM12 MM13 MM16 MM17
# MM18 MM19} (MS, SH, pd4, pd5): 6 groups.

#
# The logic solve propagates the pin values with branching.  A brute
# force written here (every assignment of the internal logic nodes, each
# kept where every node is driven, through conducting devices, to exactly
# the value it holds; the weak nodes from the chains of conducting p
# devices to a high source and n devices to a low one) must give the
# same node values, or the same error, in every state of three kit cells
# and of the made-up cells.  OTISFIX_SHIFT3 (tests/cases/netlists/
# shift3.cdl) chains three stages of the structure above: 18 internal
# logic nodes, more than a brute force over 2^16 assignments tried.

source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval ::predict_test {
    variable cell DFFHQNx1_ASAP7_75t_R
    variable cases [file join $::otis_test::tests cases netlists]

    # The DFF's record read straight from the kit's plain netlist, with
    # its function (no corner, no ngspice).
    proc dff {} {
        variable cell
        set rec [otis::netlist::parse [otis::kit::netlist R cdl] $cell]
        dict set rec function [otis::netlist::function $cell]
        return $rec
    }
    # A made-up cell of tests/cases/netlists/cross_pair.cdl with FUNCTION.
    proc made_up {name function} {
        variable cases
        set rec [otis::netlist::parse [file join $cases cross_pair.cdl] $name]
        dict set rec function $function
        return $rec
    }
    # Storage nodes the structure above implies for a state.
    proc expected {state} {
        set clk [dict get $state CLK]
        set d [dict get $state D]
        set qn [dict get $state QN]
        if {$clk == 0} {
            set mh [expr {!$d}]
            set ms $d
        } else {
            set ms [expr {!$qn}]
            set mh $qn
        }
        return [list MH $mh MS $ms SH [expr {!$qn}] SS $qn clkn [expr {!$clk}] clkb $clk]
    }
    proc expected_floating {state} {
        set clk [dict get $state CLK]
        set d [dict get $state D]
        set qn [dict get $state QN]
        set out {}
        if {!$d && $clk} {lappend out pd1}
        if {$d && $clk} {lappend out pu1}
        if {!$d && !$clk} {lappend out pd3}
        if {$d && !$clk} {lappend out pd2}
        if {!$qn && $clk} {lappend out pd5}
        if {$qn && $clk} {lappend out pd4}
        return [lsort $out]
    }
    proc label {state} {
        join [lmap {p v} $state {expr {$v ? $p : "!$p"}}] &
    }
    # The record of kit cell CELL (its flavour's plain netlist) with its
    # function.
    proc kit_cell {cell} {
        regexp {_(R|L|SL)$} $cell -> flavour
        set rec [otis::netlist::parse [otis::kit::netlist $flavour cdl] $cell]
        set fn [otis::netlist::function $cell]
        set rec [otis::netlist::check $rec $fn]
        dict set rec function $fn
        return $rec
    }
    # OTISFIX_SHIFT3 with its function.
    proc shift3 {} {
        variable cases
        set rec [otis::netlist::parse [file join $cases shift3.cdl] OTISFIX_SHIFT3]
        dict set rec function {pins {CLK input D input QN1 output QN2 output QN3 output}
            states {CLK D QN1 QN2 QN3}}
        return $rec
    }

    # ---- the test's brute force -------------------------------------
    # Nodes reached from SOURCES through devices of DEVICES that conduct
    # at VALUES (n: gate 1, p: gate 0) and whose type is in TYPES.
    proc reach {devices values sources {types {n p}}} {
        set seen $sources
        set grew 1
        while {$grew} {
            set grew 0
            foreach dev $devices {
                set t [dict get $dev type]
                if {$t ni $types} continue
                set g [dict get $values [dict get $dev g]]
                if {!($t eq "n" ? $g == 1 : $g == 0)} continue
                set a [dict get $dev d]
                set b [dict get $dev s]
                if {$a in $seen && $b ni $seen} {lappend seen $b; set grew 1}
                if {$b in $seen && $a ni $seen} {lappend seen $a; set grew 1}
            }
        }
        return $seen
    }
    # Every assignment of the internal logic nodes (gates that are not
    # pins or rails) tried.  Returns the node values (node -> 1, 0 or F,
    # and _weak) of the one assignment that fits, or the error code the
    # solve gives where none or several fit (OTIS STATE 122, 123), or
    # where the state lacks an input (OTIS STATE 120).
    proc brute {rec state} {
        set devices [dict get $rec devices]
        set inputs {}
        set outputs {}
        dict for {pin dir} [dict get $rec function pins] {
            if {$dir eq "input"} {lappend inputs $pin} else {lappend outputs $pin}
        }
        set fixed [dict create VDD 1 VSS 0]
        set src1 {VDD}
        set src0 {VSS}
        foreach pin $inputs {
            if {![dict exists $state $pin]} {return {OTIS STATE 120}}
            dict set fixed $pin [dict get $state $pin]
            if {[dict get $state $pin]} {lappend src1 $pin} else {lappend src0 $pin}
        }
        set nodes {}
        set logic {}
        foreach dev $devices {
            foreach t {d g s} {
                if {[dict get $dev $t] ni $nodes} {lappend nodes [dict get $dev $t]}
            }
            set g [dict get $dev g]
            if {![dict exists $fixed $g] && $g ni $outputs && $g ni $logic} {lappend logic $g}
        }
        set found {}
        for {set k 0} {$k < (1 << [llength $logic])} {incr k} {
            set values $fixed
            foreach pin $outputs {
                if {[dict exists $state $pin]} {dict set values $pin [dict get $state $pin]}
            }
            set i 0
            foreach n $logic {
                dict set values $n [expr {($k >> $i) & 1}]
                incr i
            }
            set r1 [reach $devices $values $src1]
            set r0 [reach $devices $values $src0]
            set result [dict create]
            set ok 1
            foreach n $nodes {
                if {[dict exists $fixed $n]} {
                    dict set result $n [dict get $fixed $n]
                    continue
                }
                set h [expr {$n in $r1}]
                set l [expr {$n in $r0}]
                if {$h && $l} {set ok 0; break}
                set v [expr {$h ? 1 : ($l ? 0 : "F")}]
                if {[dict exists $values $n] && $v ne [dict get $values $n]} {set ok 0; break}
                dict set result $n $v
            }
            foreach pin $outputs {
                if {$ok && ![dict exists $state $pin] && [dict get $result $pin] eq "F"} {set ok 0}
            }
            if {$ok} {lappend found $result}
        }
        if {[llength $found] == 0} {return {OTIS STATE 122}}
        if {[llength $found] > 1} {return {OTIS STATE 123}}
        set result [lindex $found 0]
        set s1 [reach $devices $result $src1 p]
        set s0 [reach $devices $result $src0 n]
        set weak {}
        dict for {n v} $result {
            if {[dict exists $fixed $n] || $v eq "F"} continue
            if {($v == 1 && $n ni $s1) || ($v == 0 && $n ni $s0)} {lappend weak $n}
        }
        dict set result _weak $weak
        return $result
    }
    # solve_logic's answer in the brute force's form: its node values
    # (or error code), keys sorted, the weak nodes sorted.
    proc canon {r} {
        if {[lindex $r 0] eq "OTIS"} {return $r}
        set weak [lsort [dict get $r _weak]]
        dict unset r _weak
        return [list [lsort -stride 2 $r] $weak]
    }
    proc solved {rec state} {
        if {[catch {otis::predict::solve_logic $rec $state} r opts]} {
            return [dict get $opts -errorcode]
        }
        return $r
    }
    # States where solve_logic and the brute force differ, over STATES.
    proc disagree {rec states} {
        set bad {}
        foreach st $states {
            set a [canon [solved $rec $st]]
            set b [canon [brute $rec $st]]
            if {$a ne $b} {lappend bad [list $st $a $b]}
        }
        return $bad
    }
    # The node of DFFHQNx1 named N in stage K of OTISFIX_SHIFT3.
    proc stage_node {n k} {
        switch -- $n {
            CLK - VDD - VSS {return $n}
            D {return [expr {$k == 1 ? "D" : "QN[expr {$k - 1}]"}]}
            QN {return QN$k}
            default {return ${n}_$k}
        }
    }
}

# ---- states ---------------------------------------------------------------

test predict-states-1 {states over {CLK D QN}: 8, first pin most significant, in order} -body {
    otis::predict::states {CLK D QN}
} -result {{CLK 0 D 0 QN 0} {CLK 0 D 0 QN 1} {CLK 0 D 1 QN 0} {CLK 0 D 1 QN 1} {CLK 1 D 0 QN 0} {CLK 1 D 0 QN 1} {CLK 1 D 1 QN 0} {CLK 1 D 1 QN 1}}

test predict-states-2 {the DFF's function takes its states over CLK D QN} -body {
    dict get [otis::netlist::function $predict_test::cell] states
} -result {CLK D QN}

test predict-states-3 {one pin: two states; no pin: one empty state} -body {
    list [otis::predict::states {A}] [otis::predict::states {}]
} -result {{{A 0} {A 1}} {{}}}

# ---- solve_logic on the real DFF ------------------------------------------------

test predict-logic-1 {storage nodes MH MS SH SS clkn clkb in each of the 8 states} -body {
    set rec [predict_test::dff]
    set bad {}
    foreach st [otis::predict::states {CLK D QN}] {
        set v [otis::predict::solve_logic $rec $st]
        set got {}
        foreach {n want} [predict_test::expected $st] {
            lappend got $n [dict get $v $n]
        }
        if {$got ne [predict_test::expected $st]} {
            lappend bad "[predict_test::label $st]: $got, not [predict_test::expected $st]"
        }
    }
    set bad
} -result {}

test predict-logic-2 {pins and rails keep their state values; QN is driven to its state value} -body {
    set rec [predict_test::dff]
    set bad {}
    foreach st [otis::predict::states {CLK D QN}] {
        set v [otis::predict::solve_logic $rec $st]
        foreach {n want} [concat $st {VDD 1 VSS 0}] {
            if {[dict get $v $n] ne $want} {lappend bad "[predict_test::label $st]: $n"}
        }
    }
    set bad
} -result {}

test predict-logic-3 {the floating stack nodes in each state are those the structure implies} -body {
    set rec [predict_test::dff]
    set bad {}
    foreach st [otis::predict::states {CLK D QN}] {
        set v [otis::predict::solve_logic $rec $st]
        set fl [lsort [dict keys [dict filter $v value F]]]
        if {$fl ne [predict_test::expected_floating $st]} {
            lappend bad "[predict_test::label $st]: $fl, not [predict_test::expected_floating $st]"
        }
    }
    set bad
} -result {}

test predict-logic-4 {a state without a value for an input errors} -body {
    ::otis_test::code {otis::predict::solve_logic [predict_test::dff] {CLK 1 QN 0}}
} -result {OTIS STATE 120}

# ---- channel-connected groups ---------------------------------------------

test predict-groups-1 {the DFF has 6 channel-connected groups} -body {
    llength [otis::predict::groups [dict get [predict_test::dff] devices]]
} -result 6

test predict-groups-2 {QN's inverter is its own group} -body {
    set devices [dict get [predict_test::dff] devices]
    set names [lmap d $devices {dict get $d name}]
    set i [lsearch -exact $names MM24]
    foreach g [otis::predict::groups $devices] {
        if {$i in $g} {
            return [lsort [lmap j $g {lindex $names $j}]]
        }
    }
    return "MM24 in no group"
} -result {MM24 MM25}

test predict-groups-3 {the six groups, by device name} -body {
    set devices [dict get [predict_test::dff] devices]
    set names [lmap d $devices {dict get $d name}]
    set out {}
    foreach g [otis::predict::groups $devices] {
        lappend out [lsort -dictionary [lmap j $g {lindex $names $j}]]
    }
    lsort $out
} -result {{MM1 MM3 MM4 MM5 MM8 MM9 MM10 MM11} {MM14 MM15} {MM20 MM21} {MM22 MM23} {MM24 MM25} {MM6 MM7 MM12 MM13 MM16 MM17 MM18 MM19}}

test predict-groups-4 {every device is in exactly one group} -body {
    set devices [dict get [predict_test::dff] devices]
    set all [concat {*}[otis::predict::groups $devices]]
    list [llength $all] [llength [lsort -unique $all]] [llength $devices]
} -result {24 24 24}

# ---- made-up cells: storage nodes the state does not fix -------------------------

test predict-madeup-1 {a bare cross-coupled pair no input reaches: OTIS STATE error} -body {
    set rec [predict_test::made_up OTIS_TEST_PAIR {pins {A input Z output} states {A Z}}]
    list [::otis_test::code {otis::predict::solve_logic $rec {A 0 Z 1}}] \
        [::otis_test::code {otis::predict::solve_logic $rec {A 1 Z 0}}] \
        [::otis_test::code {otis::predict::solve_logic $rec {A 0}}]
} -result {{OTIS STATE 123} {OTIS STATE 123} {OTIS STATE 123}}

test predict-madeup-2 {an odd ring of inverters has no consistent values: OTIS STATE error} -body {
    set rec [predict_test::made_up OTIS_TEST_RING {pins {A input Z output} states {A Z}}]
    ::otis_test::code {otis::predict::solve_logic $rec {A 0 Z 1}}
} -result {OTIS STATE 122}

test predict-madeup-3 {a state whose output contradicts the logic: OTIS STATE error} -body {
    # Y = !A in the inverter, so A = 0 with Y = 0 is no state of the cell.
    set inv [otis::netlist::parse [file join $predict_test::cases inverter.cdl] OTIS_TEST_INV]
    dict set inv function {pins {A input Y output} states {A Y}}
    ::otis_test::code {otis::predict::solve_logic $inv {A 0 Y 0}}
} -result {OTIS STATE 122}

test predict-madeup-4 {control: the same pair written through a pass device is fixed when G = 1} -body {
    set rec [predict_test::made_up OTIS_TEST_LATCH {pins {D input G input} states {D G}}]
    set out {}
    foreach d {0 1} {
        set v [otis::predict::solve_logic $rec [list D $d G 1]]
        lappend out [dict get $v X] [dict get $v Y]
    }
    lappend out [::otis_test::code {otis::predict::solve_logic $rec {D 1 G 0}}]
} -result {0 1 1 0 {OTIS STATE 123}}

test predict-madeup-5 {the error message names the cell and the state} -body {
    set rec [predict_test::made_up OTIS_TEST_PAIR {pins {A input Z output} states {A Z}}]
    catch {otis::predict::solve_logic $rec {A 1 Z 0}} msg
    list [string match *OTIS_TEST_PAIR* $msg] [string match {*A !Z*} $msg]
} -result {1 1}

# ---- propagation with branching against the brute force ---------------------

test predict-brute-0 {control: the test's brute force gives the storage nodes the structure implies, in each state of the DFF} -body {
    set rec [predict_test::dff]
    set bad {}
    foreach st [otis::predict::states {CLK D QN}] {
        set r [predict_test::brute $rec $st]
        foreach {n want} [predict_test::expected $st] {
            if {[dict get $r $n] ne $want} {lappend bad "[predict_test::label $st] $n"}
        }
        if {[lsort [dict keys [dict filter $r value F]]] ne [predict_test::expected_floating $st]} {
            lappend bad "[predict_test::label $st] floating"
        }
    }
    set bad
} -result {}

test predict-brute-1 {DFFHQNx1_ASAP7_75t_R: solve_logic gives the brute force's node values and weak nodes in all 8 states} -body {
    set rec [predict_test::kit_cell DFFHQNx1_ASAP7_75t_R]
    predict_test::disagree $rec [otis::predict::states [dict get $rec function states]]
} -result {}

test predict-brute-2 {DFFHQx4_ASAP7_75t_R (Q output): the same in all 8 states} -body {
    set rec [predict_test::kit_cell DFFHQx4_ASAP7_75t_R]
    predict_test::disagree $rec [otis::predict::states [dict get $rec function states]]
} -result {}

test predict-brute-3 {DFFLQNx1_ASAP7_75t_L (negative edge, lvt): the same in all 8 states} -body {
    set rec [predict_test::kit_cell DFFLQNx1_ASAP7_75t_L]
    predict_test::disagree $rec [otis::predict::states [dict get $rec function states]]
} -result {}

test predict-brute-6 {the scan flops SDFHx1_R and SDFLx1_L (32 states each) and the set/reset flop DFFASRHQNx1_R (every one of its 32 pin states, reachable or not): solve_logic gives the brute force's node values and weak nodes, or the same error} -body {
    set out {}
    foreach cell {SDFHx1_ASAP7_75t_R SDFLx1_ASAP7_75t_L DFFASRHQNx1_ASAP7_75t_R} {
        set rec [predict_test::kit_cell $cell]
        lappend out $cell [predict_test::disagree $rec [otis::predict::states [dict get $rec function states]]]
    }
    set out
} -result {SDFHx1_ASAP7_75t_R {} SDFLx1_ASAP7_75t_L {} DFFASRHQNx1_ASAP7_75t_R {}}

test predict-brute-4 {the made-up cells: the same node values or the same error in every state, and in states that leave a pin out} -body {
    set out {}
    foreach {name fn extra} {
        OTIS_TEST_PAIR  {pins {A input Z output} states {A Z}} {{A 0} {A 1}}
        OTIS_TEST_RING  {pins {A input Z output} states {A Z}} {{A 1}}
        OTIS_TEST_LATCH {pins {D input G input} states {D G}} {{D 1}}
    } {
        set rec [predict_test::made_up $name $fn]
        lappend out $name [predict_test::disagree $rec [concat [otis::predict::states [dict get $fn states]] $extra]]
    }
    set inv [otis::netlist::parse [file join $predict_test::cases inverter.cdl] OTIS_TEST_INV]
    dict set inv function {pins {A input Y output} states {A Y}}
    lappend out OTIS_TEST_INV [predict_test::disagree $inv [otis::predict::states {A Y}]]
} -result {OTIS_TEST_PAIR {} OTIS_TEST_RING {} OTIS_TEST_LATCH {} OTIS_TEST_INV {}}

test predict-brute-5 {the made-up cells' answers are the errors and values the madeup tests expect (the comparison above is not between two empty answers)} -body {
    set pair [predict_test::made_up OTIS_TEST_PAIR {pins {A input Z output} states {A Z}}]
    set latch [predict_test::made_up OTIS_TEST_LATCH {pins {D input G input} states {D G}}]
    list [predict_test::brute $pair {A 0 Z 1}] [predict_test::solved $pair {A 0 Z 1}] \
        [dict get [predict_test::brute $latch {D 1 G 1}] X] [dict get [predict_test::solved $latch {D 1 G 1}] X]
} -result {{OTIS STATE 123} {OTIS STATE 123} 1 1}

# ---- OTISFIX_SHIFT3: 18 internal logic nodes ----------------------------------

test predict-shift-1 {OTISFIX_SHIFT3 has 18 internal logic nodes (gates that are not pins or rails), more than 16} -body {
    set rec [predict_test::shift3]
    set pins {CLK D QN1 QN2 QN3 VDD VSS}
    set logic {}
    foreach dev [dict get $rec devices] {
        set g [dict get $dev g]
        if {$g ni $pins && $g ni $logic} {lappend logic $g}
    }
    list [llength $logic] [llength [dict get $rec devices]]
} -result {18 72}

test predict-shift-2 {every one of the 32 states is solved, and each stage holds the storage and floating nodes the structure implies for (CLK, its D, its QN)} -body {
    set rec [predict_test::shift3]
    set bad {}
    set n 0
    foreach st [otis::predict::states {CLK D QN1 QN2 QN3}] {
        set v [otis::predict::solve_logic $rec $st]
        incr n
        foreach k {1 2 3} {
            set d [dict get $st [predict_test::stage_node D $k]]
            set one [list CLK [dict get $st CLK] D $d QN [dict get $st QN$k]]
            foreach {node want} [predict_test::expected $one] {
                if {[dict get $v ${node}_$k] ne $want} {lappend bad "[predict_test::label $st] ${node}_$k"}
            }
            set fl [lsort [lmap x [dict keys [dict filter $v value F]] {
                expr {[string match *_$k $x] ? [string range $x 0 end-2] : [continue]}
            }]]
            if {$fl ne [predict_test::expected_floating $one]} {
                lappend bad "[predict_test::label $st] stage $k floating $fl"
            }
        }
    }
    list $n $bad
} -result {32 {}}

test predict-shift-3 {each stage's node values and weak nodes equal DFFHQNx1_ASAP7_75t_R's solved alone in the stage's state} -body {
    set rec [predict_test::shift3]
    set dff [predict_test::kit_cell DFFHQNx1_ASAP7_75t_R]
    set bad {}
    set compared 0
    foreach st [otis::predict::states {CLK D QN1 QN2 QN3}] {
        set v [otis::predict::solve_logic $rec $st]
        foreach k {1 2 3} {
            set one [list CLK [dict get $st CLK] D [dict get $st [predict_test::stage_node D $k]] QN [dict get $st QN$k]]
            set w [otis::predict::solve_logic $dff $one]
            dict for {node val} $w {
                if {$node eq "_weak"} continue
                incr compared
                if {[dict get $v [predict_test::stage_node $node $k]] ne $val} {
                    lappend bad "[predict_test::label $st] stage $k $node"
                }
            }
            set weak [lsort [lmap x [dict get $w _weak] {predict_test::stage_node $x $k}]]
            set mine [lsort [lmap x [dict get $v _weak] {expr {[string match *_$k $x] ? $x : [continue]}}]]
            if {$weak ne $mine} {lappend bad "[predict_test::label $st] stage $k weak $mine, not $weak"}
        }
    }
    list $compared $bad
} -result {1632 {}}

# The branch limit.  In every state of OTISFIX_SHIFT3 propagation fixes
# the clocks and the transparent latch of each stage (the master at
# CLK = 0, the slave at CLK = 1), and leaves the holding latch open: one
# open node a stage, tried at 0 and at 1 (the wrong value dies in the
# next propagation against the stage's QN).  Three stages: 6 branches.
test predict-branch-1 {a branch limit of 6 solves every state of OTISFIX_SHIFT3; 5, one short, is OTIS STATE 121 in every state} -setup {
    set keep $::otis::predict::branch_limit
} -body {
    set rec [predict_test::shift3]
    set out {}
    foreach limit {6 5} {
        set ::otis::predict::branch_limit $limit
        set codes {}
        foreach st [otis::predict::states {CLK D QN1 QN2 QN3}] {
            set r [predict_test::solved $rec $st]
            lappend codes [expr {[lindex $r 0] eq "OTIS" ? $r : "solved"}]
        }
        lappend out $limit [lsort -unique $codes] [llength $codes]
    }
    set out
} -cleanup {
    set ::otis::predict::branch_limit $keep
} -result {6 solved 32 5 {{OTIS STATE 121}} 32}

test predict-branch-2 {the branch limit's error names the cell, the state and the limit} -setup {
    set keep $::otis::predict::branch_limit
} -body {
    set ::otis::predict::branch_limit 5
    catch {otis::predict::solve_logic [predict_test::shift3] {CLK 1 D 0 QN1 1 QN2 0 QN3 1}} msg
    list [string match *OTISFIX_SHIFT3* $msg] [string match {*CLK !D QN1 !QN2 QN3*} $msg] [string match {*limit of 5 *} $msg]
} -cleanup {
    set ::otis::predict::branch_limit $keep
} -result {1 1 1}

test predict-branch-3 {the default branch limit solves the kit cells' states without reaching it (no 16-node refusal left either)} -body {
    set codes {}
    foreach cell {DFFHQNx1_ASAP7_75t_R DFFHQx4_ASAP7_75t_R DFFLQNx1_ASAP7_75t_L} {
        set rec [predict_test::kit_cell $cell]
        foreach st [otis::predict::states [dict get $rec function states]] {
            set r [predict_test::solved $rec $st]
            lappend codes [expr {[lindex $r 0] eq "OTIS" ? $r : "solved"}]
        }
    }
    list [expr {$::otis::predict::branch_limit >= 6}] [lsort -unique $codes] [llength $codes]
} -result {1 solved 24}

# ---- after the pipeline: powers and solved nodes ------------------------------

set ::predict_test::pipeline_error ""
if {[catch {::otis_test::capture {::otis_test::pipeline}} msg]} {
    set ::predict_test::pipeline_error $msg
}

test predict-power-0 {the pipeline ran and predicted the 8 states of the DFF} -body {
    list $::predict_test::pipeline_error \
        [llength [dict get $::otis::predicted $predict_test::cell states]] \
        [lmap r [dict get $::otis::predicted $predict_test::cell states] {dict get $r pins}]
} -result [list {} 8 [otis::predict::states {CLK D QN}]]

test predict-power-1 {every predicted power, and its VDD part, is positive} -body {
    set bad {}
    foreach r [dict get $::otis::predicted $predict_test::cell states] {
        if {!([dict get $r power] > 0) || !([dict get $r vdd] > 0)} {
            lappend bad "[predict_test::label [dict get $r pins]]: [dict get $r power] [dict get $r vdd]"
        }
    }
    set bad
} -result {}

# Where every input is low the inputs part is S2.8's empty sum (no input
# held high): 0 by that definition alone, which no run can contradict,
# so it is not judged.  Judged instead: there the VDD part alone carries
# the state's power, against the pipeline's direct run read at the low
# side (VDD x the currents into VSS and into the inputs held low, each
# read from ngspice at its own 0 V source) within S4.1's limit, max(5%,
# 1 pW); elsewhere the inputs part is positive.
test predict-power-2 {where every input is low the VDD part against the direct power read at VSS and the low inputs (S4.1's limit); elsewhere the inputs part positive} -body {
    set direct [dict create]
    foreach item [dict get [::otis_test::pipeline] verify direct $predict_test::cell] {
        lassign $item st r
        dict set direct [otis::verify::key $st] [dict get $r low_side_power]
    }
    set out {}
    foreach r [dict get $::otis::predicted $predict_test::cell states] {
        set p [dict get $r pins]
        set in [dict get $r inputs]
        if {[dict get $p CLK] == 0 && [dict get $p D] == 0} {
            set low [dict get $direct [otis::verify::key $p]]
            set v [dict get $r vdd]
            lappend out [expr {abs($v - $low) <= max(0.05 * abs($low), 1.0) ? "vdd-all" : "vdd $v, low side $low"}]
        } else {
            lappend out [expr {$in > 0 ? "positive" : "not positive $in"}]
        }
    }
    set out
} -result {vdd-all vdd-all positive positive positive positive positive positive}

# The two parts of the power (the specification, S2.8) are summed each
# on its own.  A made-up cell (written here, rvt devices of 1 fin, whose
# tables the DFF's learn made), at D = 1, G = 1, GB = 0 (Y = 0):
#   MN1/MP1  a pass pair D -> X (on): X is high, reached from input D;
#   MN2/MP2  Y = !X = 0;  MN5/MP5  W = !Y = 1, reached from VDD;
#   MP3      D -> Z (on), MP4 VDD -> Z (on): Z is reached from both
#            sources, and MN3 (gate Y, off) leaks from Z to VSS.
# Expected: VDD part = VDD x the currents into terminals on VDD and W;
# inputs part = on D, X and G; residual = on Z (neither part takes it).
test predict-parts-1 {the VDD part, the inputs part and the residual each sum the currents on the nodes their source reaches} -body {
    set devs {}
    foreach {name type d g s} {
        MN1 n X G D   MP1 p X GB D   MN2 n Y X VSS   MP2 p Y X VDD
        MP3 p Z GB D  MP4 p Z GB VDD MN3 n Z Y VSS
        MN5 n W Y VSS MP5 p W Y VDD
    } {
        lappend devs [dict create name $name type $type model ${type}mos_rvt nfin 1 l 2e-8 \
            d $d g $g s $s b [expr {$type eq "n" ? "VSS" : "VDD"}]]
    }
    set rec [dict create name OTIS_TEST_PARTS devices $devs \
        function {pins {D input G input GB input Y output} states {D G GB Y}}]
    set vdd [dict get $::otis::corner vdd]
    set r [otis::predict::state $rec {D 1 G 1 GB 0 Y 0} $vdd]
    set on [dict create VDD vdd W vdd D inputs X inputs G inputs Z residual]
    set want [dict create vdd 0.0 inputs 0.0 residual 0.0]
    foreach dev $devs {
        set cur [dict get $r devices [dict get $dev name] currents]
        foreach t {d g s b} {
            set n [dict get $dev $t]
            if {[dict exists $on $n]} {
                dict set want [dict get $on $n] [expr {[dict get $want [dict get $on $n]] + $vdd * [dict get $cur $t] * 1e12}]
            }
        }
    }
    set bad {}
    foreach part {vdd inputs residual} {
        set w [dict get $want $part]
        if {abs([dict get $r $part] - $w) > 1e-9 * abs($w) || $w == 0} {
            lappend bad "$part [dict get $r $part], not $w"
        }
    }
    list [dict get $r nodes X] [dict get $r nodes W] [dict get $r nodes Z] $bad
} -result {1 1 1 {}}

test predict-power-4 {the predicted states' storage nodes are those of the logic solve} -body {
    set bad {}
    foreach r [dict get $::otis::predicted $predict_test::cell states] {
        foreach {n want} [predict_test::expected [dict get $r pins]] {
            if {[dict get $r nodes $n] ne $want} {lappend bad "[predict_test::label [dict get $r pins]] $n"}
        }
    }
    set bad
} -result {}

test predict-nodes-1 {the solved stack nodes of every state lie in [0, VDD]} -body {
    set vdd [dict get $::otis::corner vdd]
    set bad {}
    set n 0
    foreach r [dict get $::otis::predicted $predict_test::cell states] {
        dict for {node v} [dict get $r floating] {
            incr n
            if {!($v >= 0.0 && $v <= $vdd)} {
                lappend bad "[predict_test::label [dict get $r pins]]: $node = $v"
            }
        }
    }
    # One stack node floats in each state with CLK = 0 (pd3 or pd2), two
    # with CLK = 1 (pd1 or pu1, and pd5 or pd4): 4 x 1 + 4 x 2 = 12.
    list $bad $n
} -result {{} 12}

test predict-nodes-2 {the solved nodes are the floating stack nodes of each state} -body {
    set bad {}
    foreach r [dict get $::otis::predicted $predict_test::cell states] {
        set got [lsort [dict keys [dict get $r floating]]]
        if {$got ne [predict_test::expected_floating [dict get $r pins]]} {
            lappend bad "[predict_test::label [dict get $r pins]]: $got"
        }
    }
    set bad
} -result {}

# ---- what one predict keeps (the memo) ---------------------------------------

test predict-memo-1 {each state of a whole predict (its memo shared by every state) equals the state predicted alone with an empty memo} -body {
    set rec [dict get $::otis::cells $predict_test::cell]
    set vdd [dict get $::otis::corner vdd]
    set bad {}
    foreach r [dict get $::otis::predicted $predict_test::cell states] {
        set alone [otis::predict::state $rec [dict get $r pins] $vdd]
        foreach k {power vdd inputs residual nodes floating weak devices groups} {
            if {[dict get $r $k] ne [dict get $alone $k]} {lappend bad "[predict_test::label [dict get $r pins]] $k"}
        }
    }
    set bad
} -result {}

test predict-memo-2 {two cells of one network with other tables (the DFF with every device of 1 fin): the second, after the first in one memo, gets its own powers} -body {
    set rec [dict get $::otis::cells $predict_test::cell]
    set one $rec
    dict set one devices [lmap d [dict get $rec devices] {dict set d nfin 1}]
    set vdd [dict get $::otis::corner vdd]
    set same {}
    set differ 0
    set n 0
    foreach st [otis::predict::states {CLK D QN}] {
        set fresh [otis::predict::state $one $st $vdd]
        set orig [otis::predict::state $rec $st $vdd]
        otis::predict::begin
        set c1 [otis::predict::compile $rec]
        set c2 [otis::predict::compile $one]
        otis::predict::state_of $c1 $st $vdd
        set after [otis::predict::state_of $c2 $st $vdd]
        incr n
        lappend same [expr {[dict get $after power] eq [dict get $fresh power]
            && [dict get $after floating] eq [dict get $fresh floating]
            && [dict get $after weak] eq [dict get $fresh weak]}]
        if {[dict get $after power] != [dict get $orig power]} {incr differ}
    }
    list $n [lsort -unique $same] $differ
} -result {8 1 8}

# ---- the current balance: Brent's method in the bisection's bracket ----------------

namespace eval ::predict_test {
    # Two off nmos_rvt devices of 1 fin in series from VDD to VSS, the
    # middle node x floating: {tabled V}, as solve_nodes takes them.
    proc stack2 {} {
        set vdd [dict get $::otis::corner vdd]
        set tabled {}
        foreach {name d s} {N1 x VSS N2 VDD x} {
            set dev [dict create name $name type n model nmos_rvt nfin 1 l 2e-08 d $d g VSS s $s b VSS]
            lappend tabled [list $dev [otis::predict::table_of $dev 0]]
        }
        return [list $tabled [dict create VDD $vdd VSS 0.0]]
    }
    # The net current out of x at v (interp2 on the tables: the current
    # into each device terminal on x), and x by 60 bisection steps.
    proc outflow {tabled V v} {
        dict set V x $v
        set sum 0.0
        foreach item $tabled {
            lassign $item dev t
            foreach term {d s} {
                if {[dict get $dev $term] eq "x"} {
                    set g [dict get $t grid]
                    set sum [expr {$sum + [otis::table::interp2 $g $g [dict get $t I$term] \
                        [dict get $V [dict get $dev s]] [dict get $V [dict get $dev d]]]}]
                }
            }
        }
        return $sum
    }
    proc bisect {tabled V} {
        set lo 0.0
        set hi [dict get $V VDD]
        for {set i 0} {$i < 60} {incr i} {
            set mid [expr {($lo + $hi) / 2.0}]
            if {[outflow $tabled $V $mid] > 0} {set hi $mid} else {set lo $mid}
        }
        return [expr {($lo + $hi) / 2.0}]
    }
}

# ---- nodes joined by a device that is on ---------------------------------------

test predict-joined-1 {Joined: unknown nodes joined by a device that is on (n with its gate at VDD, p at 0) are one group; an off device, one to a known node, or one whose gate has no voltage joins nothing} -body {
    set dev [list apply {{name type d g s} {dict create name $name type $type d $d g $g s $s}}]
    set tabled [list \
        [list [{*}$dev M1 n A G1 B] {} {}] \
        [list [{*}$dev M2 p B G0 C] {} {}] \
        [list [{*}$dev M3 n C G0 D] {} {}] \
        [list [{*}$dev M4 p D G1 E] {} {}] \
        [list [{*}$dev M5 n E G1 VSS] {} {}] \
        [list [{*}$dev M6 n E X F] {} {}]]
    set V {G1 0.7 G0 0.0 VSS 0.0}
    list [otis::predict::Joined $tabled {A B C D E F} $V 0.7] \
        [otis::predict::Joined $tabled {D C B A} $V 0.7]
} -result {{{A B C} D E F} {D {C B A}}}

test predict-joined-2 {SDFHx1_R in CLK D !SE !SI !QN: net0120 and net0141, joined by the two p devices of SI and SE that are on, come out at one voltage within 2 mV of ngspice's .op of the full netlist (read here from a copy of the direct deck that writes them too), which puts them less than 1 mV apart} -body {
    set rec [dict get $::otis::cells SDFHx1_ASAP7_75t_R]
    set st {CLK 1 D 1 SE 0 SI 0 QN 0}
    set r [otis::predict::state $rec $st 0.7]
    set fl [dict get $r floating]
    lassign [otis::verify::direct_deck $rec $st [otis::predict::solve_logic $rec $st] VSS] deck watch vectors
    set deck [regsub -line {^wrdata out.txt (.*)$} $deck {wrdata out.txt \1 v(x1.net0120) v(x1.net0141)}]
    set dir [lindex [otis::decks::run [list $deck]] 0]
    set rows [dict get [otis::decks::read_wrdata [file join $dir out.txt] [expr {[llength $vectors] + 3}]] rows]
    lassign [lrange [lindex $rows end] end-1 end] d0120 d0141
    list [expr {[dict get $fl net0120] == [dict get $fl net0141]}] \
        [expr {abs([dict get $fl net0120] - $d0120) < 2e-3}] [expr {abs($d0120 - $d0141) < 1e-3}] \
        [expr {$d0120 > 0.6}]
} -result {1 1 1 1}

test predict-root-1 {a floating stack node: Brent's root within 1e-12 V of 60 bisection steps on the same tables, inside 0..VDD} -body {
    lassign [predict_test::stack2] tabled V
    set x [dict get [otis::predict::solve_nodes $tabled {x} $V [dict get $V VDD]] x]
    set b [predict_test::bisect $tabled $V]
    list [expr {abs($x - $b) <= 1e-12}] [expr {$x > 0 && $x < [dict get $V VDD]}] [format %.4f $x]
} -result {1 1 0.0270}

test predict-root-2 {the root's evaluation limit: the least limit that solves the stack node solves it, one less is OTIS STATE 126, never a value} -setup {
    set keep $::otis::predict::root_steps
} -body {
    lassign [predict_test::stack2] tabled V
    set least ""
    for {set k 1} {$k <= $keep} {incr k} {
        set ::otis::predict::root_steps $k
        if {![catch {otis::predict::solve_nodes $tabled {x} $V [dict get $V VDD]}]} {set least $k; break}
    }
    set ::otis::predict::root_steps [expr {$least - 1}]
    set below [::otis_test::code {otis::predict::solve_nodes $tabled {x} $V [dict get $V VDD]}]
    # fewer evaluations than the 48 bisection steps it replaced
    list [expr {$least ne "" && $least < 48}] $below
} -cleanup {
    set ::otis::predict::root_steps $keep
} -result {1 {OTIS STATE 126}}

test predict-order-1 {predict before learn errors (fresh tclsh)} -body {
    ::otis_test::run_in $::otis_test::repo {
        package require otis
        otis::corner tt -models 7nm_TT.pm -vdd 0.7 -temp 25
        otis::cells {DFFHQNx1_ASAP7_75t_R}
        set r [catch {otis::predict -states all} msg opts]
        puts [list $r [dict get $opts -errorcode]]
    }
} -result {1 {OTIS ORDER 128}}

test predict-args-1 {-states other than all errors, naming it} -body {
    list [::otis_test::code {otis::predict -states some}] \
        [expr {[catch {otis::predict -states some} msg] && [string match *'some'* $msg]}]
} -result {{OTIS VALUE 127} 1}

cleanupTests
