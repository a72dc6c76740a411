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

test predict-power-2 {the inputs part is exactly 0 where every input is low, and positive elsewhere} -body {
    set out {}
    foreach r [dict get $::otis::predicted $predict_test::cell states] {
        set p [dict get $r pins]
        set in [dict get $r inputs]
        if {[dict get $p CLK] == 0 && [dict get $p D] == 0} {
            lappend out [expr {$in == 0.0 ? "zero" : "nonzero $in"}]
        } else {
            lappend out [expr {$in > 0 ? "positive" : "not positive $in"}]
        }
    }
    set out
} -result {zero zero positive positive positive positive positive positive}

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
