# explain.test -- otis::explain (S2.5) and its split by mechanism (S4.9):
#   - what explain prints and returns for DFFHQNx1_R {CLK&!D&QN}, and that
#     its parts add up (paths to the total, mechanisms to the total) and
#     equal predict's;
#   - the storage nodes against relations read off the netlists;
#   - the card's flags and the card copies (otis/kit.tcl);
#   - STATE parsing and its errors;
#   - S4.9's first sentence, the real verdict on every state of
#     DFFHQNx1_R, DFFLQNx1_L and DFFHQx4_SL (tests/gates.test judges the 24
#     flip-flops through otis::verify), planted points just past the limit
#     on each side, for each mechanism and each term, and garbled inputs;
#   - planted patches (tests/cases/explain/*.patch, each applied to a copy
#     of the project) that break the split on one side, caught by S4.9.

source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval ::explain_test {
    variable R DFFHQNx1_ASAP7_75t_R
    variable cells {DFFHQNx1_ASAP7_75t_R DFFLQNx1_ASAP7_75t_L DFFHQx4_ASAP7_75t_SL}
    variable error ""
    variable dir [file join $::otis_test::tests cases explain]
    variable work [file join $::env(OTIS_RUN_DIR) explain]
}

# The session of this file: three flops, one a flavour, both edges.
proc ::explain_test::session {} {
    variable cells
    otis::corner tt -models 7nm_TT.pm -vdd 0.7 -temp 25
    otis::cells $cells
    otis::learn -stacks {1}
    otis::predict -states all
}
if {[catch {::otis_test::capture ::explain_test::session} msg]} {
    set ::explain_test::error $msg
}

# The explanation of one state, printed output captured: {dict text}.
proc ::explain_test::explain {cell state args} {
    return [::otis_test::capture [list otis::explain $cell $state {*}$args]]
}

test explain-0 {the session of this file ran} -body {
    set ::explain_test::error
} -result {}

# --- what explain prints and returns ------------------------------------------

test explain-out-1 {DFFHQNx1_R {CLK&!D&QN}: one screen (at most 40 lines), naming the cell, state, pins, master and slave, the parts, each mechanism and the card's flags} -body {
    lassign [::explain_test::explain $::explain_test::R {CLK&!D&QN}] e text
    set lines [split [string trimright $text \n] \n]
    set want {
        {^DFFHQNx1_ASAP7_75t_R at \(CLK \* !D \* QN\), corner tt}
        {^pins: CLK=1, D=0, QN=1$}
        {^master: MH=1, MS=0$}
        {^slave:  SH=0, SS=1$}
        {^solved by current balance: floating .*pd1 0\.0[0-9]+ V}
        {^total [0-9.]+ pW: VDD part [0-9.]+, inputs part [0-9.]+ \(S2\.8\)$}
        {^  subthreshold \(with DIBL\) +[0-9.]+ +[0-9.]+%  \(section 2\.2\)$}
        {^  gate tunnelling +[0-9.]+ +[0-9.]+%  \(section 2\.3\)$}
        {^  junction/GIDL +[0-9.]+ +[0-9.]+%  \(sections 2\.1, 2\.5\)$}
        {^card flags, read from 7nm_TT\.pm \(nmos_rvt, pmos_rvt\): igcmod 1 on, igbmod 0 off, gidlmod 1 on, iimod 0 off$}
        {^  junction parameters \(jss \.\.\. jtsswgd\): none in the card}
        {^leaking paths, largest first \([0-9]+; the first 14, -full for all\):$}
    }
    set missing {}
    foreach re $want {
        if {[lsearch -regexp $lines $re] < 0} {lappend missing $re}
    }
    list [expr {[llength $lines] <= 40}] $missing [lsort [dict keys $e]]
} -result {1 {} {card cell corner flags floating inputs_part nodes off paths power state storage total vdd vdd_part weak when}}

test explain-out-2 {the dict: storage nodes, power by mechanism in pW, the total and its parts, the card's flags, the paths} -body {
    lassign [::explain_test::explain $::explain_test::R {CLK&!D&QN}] e
    set p [lindex [dict get $e paths] 0]
    list [dict get $e storage] [lsort [dict keys [dict get $e power]]] [dict get $e off] \
        [dict get $e flags mechanisms gate on] [dict get $e flags mechanisms junction on] \
        [dict get $e flags other iimod nmos_rvt] [lsort [dict keys $p]] \
        [lsort [dict keys [dict get $p mechanisms]]]
} -result {{master {MH 1 MS 0} slave {SH 0 SS 1}} {gate junction subthreshold} {} 1 1 0 {current_A devices from mechanisms nodes power_pW to} {gate junction subthreshold}}

test explain-out-3 {paths are printed largest first, and the dict's paths are in decreasing power} -body {
    lassign [::explain_test::explain $::explain_test::R {CLK&!D&QN}] e text
    set pw [lmap p [dict get $e paths] {dict get $p power_pW}]
    set printed {}
    set in 0
    foreach line [split $text \n] {
        if {[string match "leaking paths*" $line]} {set in 1; continue}
        if {$in && [regexp {^ +(-?[0-9.]+) +(-?[0-9.]+) +.*  MM} $line -> x]} {lappend printed $x}
    }
    list [expr {$pw eq [lsort -real -decreasing $pw]}] [expr {$printed eq [lsort -real -decreasing $printed]}] \
        [llength $printed] [expr {[lindex $pw 0] > [lindex $pw end]}]
} -result {1 1 14 1}

test explain-out-4 {-full prints every path; without it the largest 14 and a line for the rest, whose power is the sum of the rest} -body {
    lassign [::explain_test::explain $::explain_test::R {CLK&!D&QN} -full] e full
    lassign [::explain_test::explain $::explain_test::R {CLK&!D&QN}] e2 short
    set n [llength [dict get $e paths]]
    set nfull [llength [lsearch -all -regexp [split $full \n] {  MM[0-9]}]]
    set nshort [llength [lsearch -all -regexp [split $short \n] {  MM[0-9]}]]
    set rest 0.0
    foreach p [lrange [dict get $e paths] 14 end] {set rest [expr {$rest + [dict get $p power_pW]}]}
    regexp {([0-9.]+) pW in the other ([0-9]+) paths} $short -> rp rn
    list [expr {$nfull == $n}] $nshort [expr {$rn == $n - 14}] [expr {abs($rp - $rest) < 1e-3}]
} -result {1 14 1 1}

# --- the parts add up, and equal predict's --------------------------------------

test explain-sum-1 {every state of the three flops: the paths add up to the total, each mechanism's paths to its total, the mechanisms to the total} -body {
    set bad {}
    set n 0
    foreach cell $::explain_test::cells {
        foreach st [otis::predict::states [dict get $::otis::cells $cell function states]] {
            set e [otis::explain::of $cell $st]
            set tot [dict get $e total]
            set sp 0.0
            set sm [dict create subthreshold 0.0 gate 0.0 junction 0.0]
            foreach p [dict get $e paths] {
                set sp [expr {$sp + [dict get $p power_pW]}]
                dict for {m x} [dict get $p mechanisms] {dict set sm $m [expr {[dict get $sm $m] + $x}]}
            }
            set smech 0.0
            dict for {m x} [dict get $e power] {
                set smech [expr {$smech + $x}]
                if {abs([dict get $sm $m] - $x) > 1e-9 * $tot} {lappend bad $cell $st $m}
            }
            if {abs($sp - $tot) > 1e-9 * $tot} {lappend bad $cell $st paths}
            if {abs($smech - $tot) > 1e-9 * $tot} {lappend bad $cell $st mechanisms}
            incr n
        }
    }
    list $n $bad
} -result {24 {}}

test explain-sum-2 {the total and its two parts (S2.8) are predict's for the same state, every state of the three flops} -body {
    set bad {}
    foreach cell $::explain_test::cells {
        foreach r [dict get $::otis::predicted $cell states] {
            set e [otis::explain::of $cell [dict get $r pins]]
            foreach {a b} {total power vdd_part vdd inputs_part inputs} {
                if {[dict get $e $a] != [dict get $r $b]} {lappend bad $cell [dict get $r pins] $a}
            }
        }
    }
    set bad
} -result {}

test explain-sum-3 {each mechanism of DFFHQNx1_R is a share of the state (0 < share < total), the two states of the README differ, and gate tunnelling is the smallest there} -body {
    set out {}
    foreach st {{CLK 1 D 0 QN 1} {CLK 0 D 1 QN 0}} {
        set e [otis::explain::of $::explain_test::R $st]
        set tot [dict get $e total]
        set ok 1
        dict for {m x} [dict get $e power] {
            if {!($x > 0 && $x < $tot)} {set ok 0}
        }
        set p [dict get $e power]
        lappend out $ok [expr {[dict get $p gate] < [dict get $p junction] && [dict get $p gate] < [dict get $p subthreshold]}]
        lappend tots $tot
    }
    lappend out [expr {[lindex $tots 0] != [lindex $tots 1]}]
} -result {1 1 1 1 1}

# --- storage nodes, against the netlist ------------------------------------------

# Read off DFFHQNx1's netlist: QN is the inverter of SH (MM24/MM25), SS
# the inverter of SH (MM14/MM15), MS the inverter of MH (MM6/MM7); with
# CLK high (clkb high) the pass pair MM12/MM13 joins MS to SH; with CLK
# low the input stage (MM1/MM3/MM4/MM5) drives MH to !D.
test explain-storage-1 {DFFHQNx1_R, every state: master {MH MS}, slave {SH SS}, and the relations read off the netlist hold} -body {
    set bad {}
    foreach st [otis::predict::states {CLK D QN}] {
        set e [otis::explain::of $::explain_test::R $st]
        set s [dict get $e storage]
        if {[dict keys $s] ne {master slave}
            || [lsort [dict keys [dict get $s master]]] ne {MH MS}
            || [lsort [dict keys [dict get $s slave]]] ne {SH SS}} {
            lappend bad $st $s
            continue
        }
        set MH [dict get $s master MH]; set MS [dict get $s master MS]
        set SH [dict get $s slave SH]; set SS [dict get $s slave SS]
        set ok [expr {$SH == !([dict get $st QN]) && $SS == !$SH && $MS == !$MH}]
        if {[dict get $st CLK]} {
            set ok [expr {$ok && $MS == $SH}]
        } else {
            set ok [expr {$ok && $MH == !([dict get $st D])}]
        }
        if {!$ok} {lappend bad $st $s}
    }
    set bad
} -result {}

# DFFLQNx1's netlist: the master's pair is MH and net029 (MM6/MM7 invert
# MH), the slave's SH and SS; with CLK low (clkn high) MM12/MM13 join
# net029 to SH; with CLK high the input stage drives MH to !D.
test explain-storage-2 {DFFLQNx1_L (negative edge), every state: master {MH net029}, slave {SH SS}, and the relations read off the netlist hold} -body {
    set bad {}
    foreach st [otis::predict::states {CLK D QN}] {
        set e [otis::explain::of DFFLQNx1_ASAP7_75t_L $st]
        set s [dict get $e storage]
        if {[dict keys $s] ne {master slave}
            || [lsort [dict keys [dict get $s master]]] ne {MH net029}
            || [lsort [dict keys [dict get $s slave]]] ne {SH SS}} {
            lappend bad $st $s
            continue
        }
        set MH [dict get $s master MH]; set MS [dict get $s master net029]
        set SH [dict get $s slave SH]
        set ok [expr {$SH == !([dict get $st QN]) && $MS == !$MH}]
        if {![dict get $st CLK]} {
            set ok [expr {$ok && $MS == $SH}]
        } else {
            set ok [expr {$ok && $MH == !([dict get $st D])}]
        }
        if {!$ok} {lappend bad $st $s}
    }
    set bad
} -result {}

test explain-scc-1 {the feedback loops of a graph of two loops joined one way, in both orders of its nodes: the same two sets} -body {
    set g1 [dict create a {b} b {a c} c {d} d {e} e {c} f {a}]
    set g2 [dict create f {a} e {c} d {e} c {d} b {c a} a {b}]
    set r1 [lsort [lmap s [otis::explain::Scc $g1] {lsort $s}]]
    set r2 [lsort [lmap s [otis::explain::Scc $g2] {lsort $s}]]
    list $r1 [expr {$r1 eq $r2}]
} -result {{{a b} {c d e}} 1}

# --- each path against a direct run with ammeters ----------------------------------

# The limit of a path is S4.9's, max(10%, 1 pW), which the specification
# sets for explain's split; measured (tt, 2026-12-17) the paths of
# DFFHQNx1_R agree within 0.05 pW.
test explain-direct-1 {every path of every state of the three flops against a direct run with an ammeter on each terminal predict counts: within max(10%, 1 pW), and the largest path of each state above 10 pW} -body {
    set bad {}
    set n 0
    set small {}
    foreach cell $::explain_test::cells {
        foreach st [otis::predict::states [dict get $::otis::cells $cell function states]] {
            set pts [otis::verify::path_points $cell $st]
            if {!([dict get [lindex $pts 0] direct] > 10.0)} {lappend small $cell $st}
            foreach p $pts {
                set d [dict get $p direct]
                incr n
                if {abs([dict get $p surrogate] - $d) > max(0.1 * abs($d), 1.0)} {
                    lappend bad $cell $st [dict get $p devices] [dict get $p surrogate] $d
                }
            }
        }
    }
    list [expr {$n > 24 * 10}] $bad $small
} -result {1 {} {}}

test explain-direct-2 {the ammeters: a terminal that is not d, g, s or b, or a transistor not in the subckt: OTIS NETLIST 137; no meter: the text unchanged} -body {
    set text [otis::verify::subckt_text $::explain_test::R R]
    list [::otis_test::code {otis::verify::metered_subckt $text {{MM24 x}}}] \
        [::otis_test::code {otis::verify::metered_subckt $text {{MM99 d}}}] \
        [expr {[otis::verify::metered_subckt $text {}] eq $text}]
} -result {{OTIS NETLIST 137} {OTIS NETLIST 137} 1}

test explain-direct-3 {an ammeter moves one terminal of one device behind a 0 V source, and nothing else} -body {
    set text [otis::verify::subckt_text $::explain_test::R R]
    set m [otis::verify::metered_subckt $text {{MM24 d} {MM24 b}}]
    set a [split $text \n]
    set b [split $m \n]
    list [llength [lsearch -all -inline -not -exact $b {*}{}]] \
        [lsearch -inline -regexp $b {^NMM24 }] [lsearch -all -inline -regexp $b {^vm_}] \
        [expr {[llength $b] - [llength $a]}]
} -match glob -result {* {NMM24 om_MM24_d SH VSS om_MM24_b nmos_rvt l=20n nfin=3} {{vm_MM24_d QN om_MM24_d 0} {vm_MM24_b VSS om_MM24_b 0}} 2}

# --- STATE and its errors --------------------------------------------------------

test explain-parse-1 {CLK&!D&QN, CLK * !D * QN and (CLK & !D & QN) are the same state} -body {
    set out {}
    foreach s {{CLK&!D&QN} {CLK * !D * QN} {(CLK & !D & QN)} {QN !D CLK}} {
        lappend out [otis::explain::parse_state [dict get $::otis::cells $::explain_test::R] $s]
    }
    lsort -unique $out
} -result {{CLK 1 D 0 QN 1}}

test explain-parse-2 {an unknown pin, a garbled expression, a pin twice, an empty state: OTIS STATE 133 naming it; a pin left out (the storage nodes not fixed): OTIS STATE 134 naming the pin} -body {
    set out {}
    foreach s {{CLK&!D&Q} {CLK&&!D&QN} {CLK|D|QN} {CLK&!D&QN&D} {CLK&!D} {}} {
        set c [::otis_test::code {::otis_test::capture [list otis::explain $::explain_test::R $s]}]
        catch {otis::explain $::explain_test::R $s} msg
        lappend out [lrange $c 1 2] [expr {$s eq "" ? [regexp {empty} $msg] : [string first $s $msg] >= 0}]
    }
    lappend out [regexp {pin QN is not given} $msg]
} -result {{STATE 133} 1 {STATE 133} 1 {STATE 133} 1 {STATE 133} 1 {STATE 134} 1 {STATE 133} 1 0}

test explain-parse-3 {the message of a pin left out names the pin} -body {
    catch {otis::explain $::explain_test::R {CLK&!D}} msg
    regexp {does not fix the storage nodes: pin QN is not given} $msg
} -result 1

test explain-err-1 {a cell that is not chosen: OTIS CELL 130 naming it; explain's usage errors} -body {
    list [::otis_test::code {otis::explain DFFHQNx2_ASAP7_75t_R {CLK&!D&QN}}] \
        [::otis_test::code {otis::explain nokit {CLK}}] \
        [::otis_test::code {otis::explain $::explain_test::R}] \
        [::otis_test::code {otis::explain $::explain_test::R {CLK&!D&QN} -nokit}]
} -result {{OTIS CELL 130} {OTIS CELL 130} {OTIS USAGE 4} {OTIS USAGE 2}}

test explain-err-2 {no tables (before learn): OTIS ORDER 136; no card-copy tables for a mechanism the card switches on: OTIS ORDER 136} -body {
    set saved_t $::otis::tables
    set saved_s $::otis::learn_stats
    set out {}
    set ::otis::tables {}
    lappend out [::otis_test::code {otis::explain $::explain_test::R {CLK&!D&QN}}]
    set ::otis::tables $saved_t
    dict unset ::otis::learn_stats cards gate
    lappend out [::otis_test::code {otis::explain $::explain_test::R {CLK&!D&QN}}]
    set ::otis::learn_stats $saved_s
    lappend out [lrange [::otis_test::code {::otis_test::capture {otis::explain $::explain_test::R {CLK&!D&QN}}}] 0 1]
} -result {{OTIS ORDER 136} {OTIS ORDER 136} {no error:}}

# --- the card: flags and copies --------------------------------------------------

test explain-card-1 {card_flags of the kit's card: gate tunnelling and junction/GIDL on, iimod 0, no junction density set, for the six models of the flops} -body {
    set card [dict get $::otis::corner models]
    set f [otis::kit::card_flags $card {nmos_lvt nmos_rvt nmos_slvt pmos_lvt pmos_rvt pmos_slvt}]
    list [dict get $f mechanisms] [lsort -unique [dict values [dict get $f other iimod]]]
} -result {{gate {on 1 set {igcmod 1 igbmod 0}} junction {on 1 set {gidlmod 1}}} 0}

test explain-card-2 {card_flags of a made-up card whose models differ: a mechanism is on when one model switches it on, and the values are shown per model} -body {
    set p [::otis_test::spit [file join $::env(OTIS_RUN_DIR) flags_a.pm] "* OTIS test input: a made-up card\n.model nmos_rvt bsimcmg_va type = 1\n+ igcmod = 1 igbmod = 0 gidlmod = 0 iimod = 0 jss = 0 jsd = 0 jsws = 0 jswd = 0 jswgs = 0 jswgd = 0 jtss = 0 jtsd = 0 jtssws = 0 jtsswd = 0 jtsswgs = 0 jtsswgd = 0\n.model pmos_rvt bsimcmg_va type = -1\n+ igcmod = 0 igbmod = 0 gidlmod = 0 iimod = 1 jss = 0 jsd = 0 jsws = 0 jswd = 0 jswgs = 0 jswgd = 0 jtss = 0 jtsd = 0 jtssws = 0 jtsswd = 0 jtsswgs = 0 jtsswgd = 0\n"]
    set f [otis::kit::card_flags $p {nmos_rvt pmos_rvt}]
    list [dict get $f mechanisms gate] [dict get $f mechanisms junction on] [dict get $f other iimod]
} -result {{on 1 set {igcmod 1/0 igbmod 0}} 0 {nmos_rvt 0 pmos_rvt 1}}

test explain-card-3 {a junction density the card does not set takes the model's default: the mechanism counts as on; a flag the card does not set: OTIS CARD 37} -body {
    set p [::otis_test::spit [file join $::env(OTIS_RUN_DIR) flags_b.pm] "* OTIS test input: a made-up card\n.model nmos_rvt bsimcmg_va type = 1\n+ igcmod = 0 igbmod = 0 gidlmod = 0 iimod = 0\n"]
    set q [::otis_test::spit [file join $::env(OTIS_RUN_DIR) flags_c.pm] "* OTIS test input: a made-up card\n.model nmos_rvt bsimcmg_va type = 1\n+ igcmod = 0 gidlmod = 0 iimod = 0\n"]
    set f [otis::kit::card_flags $p {nmos_rvt}]
    list [dict get $f mechanisms gate on] [dict get $f mechanisms junction on] \
        [::otis_test::code {otis::kit::card_flags $q {nmos_rvt}}]
} -result {0 1 {OTIS CARD 37}}

test explain-card-4 {a card copy: each model sets every parameter of the mechanism to 0; the copy lies in the run folder's cards/, is named by its text, and differs from the card only there} -body {
    set card [dict get $::otis::corner models]
    set out {}
    foreach mech {gate junction} {
        set c1 [otis::kit::card_copy $card $mech]
        set c2 [otis::kit::card_copy $card $mech]
        set f [otis::kit::card_flags $c1 {nmos_lvt nmos_rvt nmos_slvt pmos_lvt pmos_rvt pmos_slvt}]
        # lines of the card missing from the copy: only those that set a flag of the mechanism
        set copy [split [::otis_test::slurp $c1] \n]
        set gone {}
        foreach line [split [::otis_test::slurp $card] \n] {
            if {$line ni $copy} {lappend gone $line}
        }
        set flagged [llength [lsearch -all -regexp $gone [join [dict get $::otis::kit::mechanisms $mech flags] |]]]
        lappend out $mech [dict get $f mechanisms $mech on] [expr {$c1 eq $c2}] \
            [expr {[file dirname $c1] eq [file join $::env(OTIS_RUN_DIR) cards]}] \
            [regexp "^7nm_TT\\.no-$mech\\.\[0-9a-f\]{12}\\.pm\$" [file tail $c1]] \
            [expr {[llength $gone] > 0 && [llength $gone] == $flagged}]
    }
    set out
} -result {gate 0 1 1 1 1 junction 0 1 1 1 1}

test explain-card-5 {card_copy: an unknown mechanism, a card that cannot be read, a card without a .model line: OTIS CARD 38} -body {
    set card [dict get $::otis::corner models]
    set empty [::otis_test::spit [file join $::env(OTIS_RUN_DIR) no_model.pm] "* OTIS test input: a card with no model\n"]
    list [::otis_test::code {otis::kit::card_copy $card nokit}] \
        [::otis_test::code {otis::kit::card_copy [file join $::env(OTIS_RUN_DIR) nokit.pm] gate}] \
        [::otis_test::code {otis::kit::card_copy $empty gate}]
} -result {{OTIS CARD 38} {OTIS CARD 38} {OTIS CARD 38}}

test explain-card-6 {the card copies that learn made switch the mechanism off for real: with the gate-tunnelling copy the tables carry no gate current, with the junction/GIDL copy an off nmos carries less drain current} -body {
    set k0 [otis::learn::key nmos_rvt 1 2e-08 0]
    set kg [otis::learn::key nmos_rvt 1 2e-08 0 gate]
    set kj [otis::learn::key nmos_rvt 1 2e-08 0 junction]
    set ig0 [lindex [dict get $::otis::tables $k0 Ig] 0 end]
    set igg [lindex [dict get $::otis::tables $kg Ig] 0 end]
    set id0 [lindex [dict get $::otis::tables $k0 Id] 0 end]
    set idj [lindex [dict get $::otis::tables $kj Id] 0 end]
    list [expr {abs($ig0) > 1e-14}] [expr {$igg == 0}] [expr {abs($idj) < 0.9 * abs($id0)}]
} -result {1 1 1}

# --- a mechanism the card switches off ---------------------------------------------

test explain-off-1 {with a card whose gate tunnelling is off (a card copy given as the corner's card): learn makes no gate copy, explain shows gate tunnelling off with no value, and the split is subthreshold and junction/GIDL} -body {
    set copy [otis::kit::card_copy [dict get $::otis::corner models] gate]
    set out {}
    try {
        ::otis_test::capture {
            otis::corner tt -models $copy -vdd 0.7 -temp 25
            otis::cells $::explain_test::R
            otis::learn -stacks {1}
        }
        lassign [::explain_test::explain $::explain_test::R {CLK&!D&QN}] e text
        lappend out [lsort [dict keys [dict get $::otis::learn_stats cards]]] [dict get $e off] \
            [lsort [dict keys [dict get $e power]]] \
            [lsort [dict keys [dict get [lindex [dict get $e paths] 0] mechanisms]]] \
            [regexp {gate tunnelling +off in the card: no value} $text] \
            [regexp {igcmod 0 off, igbmod 0 off} $text]
    } finally {
        ::otis_test::capture ::explain_test::session
    }
    set out
} -result {{{} junction} gate {junction subthreshold} {junction subthreshold} 1 1}

# --- S4.9: the split against direct runs with the card copies -------------------------

namespace eval ::explain_test {variable s49 ""}
proc ::explain_test::s49 {} {
    variable s49
    if {$s49 ne ""} {return $s49}
    set full [dict create]
    dict for {cell items} [otis::verify::direct_all VDD] {
        foreach item $items {
            lassign $item st r
            dict set full $cell [otis::verify::key $st] [dict get $r power]
        }
    }
    set s49 [otis::verify::s49 [otis::verify::mechanism_points $full]]
    return $s49
}

test s49-real-1 {S4.9 on every state of DFFHQNx1_R, DFFLQNx1_L and DFFHQx4_SL, each mechanism: pass} -body {
    set v [::explain_test::s49]
    list [dict get $v verdict] [llength [dict get $v points]] [dict get $v misses]
} -result {pass 48 0}

# A card copy that switched nothing off would give shares of 0 on both
# sides, and pass; the direct shares are far from 0 (tt, 2026-12-17: gate
# tunnelling 5.4 to 21.6 pW, junction/GIDL 15.2 to 66.3 pW a state).
test s49-real-2 {the direct shares are not 0: gate tunnelling above 4 pW and junction/GIDL above 10 pW in every state of the three flops} -body {
    set low {}
    foreach p [dict get [::explain_test::s49] points] {
        set floor [expr {[dict get $p mech] eq "gate" ? 4.0 : 10.0}]
        if {!([dict get $p direct] > $floor)} {lappend low [dict get $p cell] [dict get $p key] [dict get $p mech] [dict get $p direct]}
    }
    set low
} -result {}

# Planted points: three states of each mechanism; one point just past the
# limit, on either side, for each term of the limit (the relative term
# where |direct| x 10% > 1 pW, the absolute term where it is not), each
# mechanism in turn.
proc ::explain_test::planted {mech term side} {
    set rel [dict get $::otis::verify::limits s49_rel]
    set abs [dict get $::otis::verify::limits s49_abs_pW]
    set pts {}
    foreach m {gate junction} {
        foreach k {a b c} d {50.0 3.0 20.0} {
            lappend pts [dict create cell C key $k mech $m surrogate [expr {$d * 1.01}] direct $d]
        }
    }
    set d [expr {$term eq "rel" ? 50.0 : 3.0}]
    set lim [expr {max($rel * $d, $abs)}]
    set i [lsearch -exact [lmap p $pts {list [dict get $p mech] [dict get $p direct]}] [list $mech $d]]
    lset pts $i [dict replace [lindex $pts $i] surrogate [expr {$d + $side * $lim * (1 + 1e-9)}]]
    return $pts
}

test s49-plant-1 {one point just past the limit, above and below, relative and absolute term, each mechanism, the rest passing: fail with that one miss} -body {
    set out {}
    foreach mech {gate junction} {
        foreach term {rel abs} {
            foreach side {1 -1} {
                set v [otis::verify::s49 [::explain_test::planted $mech $term $side]]
                set missed [lmap p [dict get $v points] {expr {[dict get $p ok] ? [continue] : "[dict get $p mech] [dict get $p direct]"}}]
                lappend out [dict get $v verdict] $missed
            }
        }
    }
    set out
} -result {fail {{gate 50.0}} fail {{gate 50.0}} fail {{gate 3.0}} fail {{gate 3.0}} fail {{junction 50.0}} fail {{junction 50.0}} fail {{junction 3.0}} fail {{junction 3.0}}}

test s49-plant-2 {just inside the limit, each side and term: pass} -body {
    set out {}
    foreach term {rel abs} {
        foreach side {1 -1} {
            set pts [::explain_test::planted gate $term $side]
            set pts [lmap p $pts {
                set d [dict get $p direct]
                set lim [expr {max(0.1 * $d, 1.0)}]
                if {abs([dict get $p surrogate] - $d) > $lim} {dict set p surrogate [expr {$d + ([dict get $p surrogate] > $d ? 1 : -1) * $lim * (1 - 1e-9)}]}
                set p
            }]
            lappend out [dict get [otis::verify::s49 $pts] verdict]
        }
    }
    set out
} -result {pass pass pass pass}

test s49-worst-1 {the worst of each mechanism is the error of greatest magnitude, signed, in both orders of the points} -body {
    set pts {}
    foreach {m s d} {gate 10.2 10.0 gate 9.5 10.0 junction 20.1 20.0 junction 19.7 20.0} {
        lappend pts [dict create cell C key k mech $m surrogate $s direct $d]
    }
    set a [otis::verify::s49 $pts]
    set b [otis::verify::s49 [lreverse $pts]]
    list [format %.3f [dict get $a worst gate value]] [format %.3f [dict get $b worst gate value]] \
        [format %.3f [dict get $a worst junction value]] [format %.3f [dict get $b worst junction value]]
} -result {-0.500 -0.500 -0.300 -0.300}

test s49-garbled-1 {no points: OTIS GATE 66; a share that is not a number or is missing: OTIS GATE 68} -body {
    set good [dict create cell C key k mech gate surrogate 1.0 direct 1.0]
    list [::otis_test::code {otis::verify::s49 {}}] \
        [::otis_test::code {otis::verify::s49 [list $good [dict replace $good direct nan]]}] \
        [::otis_test::code {otis::verify::s49 [list $good [dict replace $good surrogate x]]}] \
        [::otis_test::code {otis::verify::s49 [list [dict remove $good direct]]}]
} -result {{OTIS GATE 66} {OTIS GATE 68} {OTIS GATE 68} {OTIS GATE 68}}

test s49-garbled-2 {no card copies (learn not run): OTIS ORDER 131; a card that switches no mechanism on: OTIS GATE 132} -body {
    set saved $::otis::learn_stats
    set out {}
    try {
        set ::otis::learn_stats {}
        lappend out [::otis_test::code {otis::verify::mechanism_points {}}]
        set ::otis::learn_stats [dict create cards [dict create "" ""]]
        lappend out [::otis_test::code {otis::verify::mechanism_points {}}]
    } finally {
        set ::otis::learn_stats $saved
    }
    set out
} -result {{OTIS ORDER 131} {OTIS GATE 132}}

test s49-garbled-3 {a direct run with a card copy whose output is cut: an OTIS error, never a share} -body {
    set rec [dict get $::otis::cells $::explain_test::R]
    set st {CLK 1 D 0 QN 1}
    set nodes [otis::predict::solve_logic $rec $st]
    set copy [otis::kit::card_copy [dict get $::otis::corner models] gate]
    lassign [otis::verify::direct_deck $rec $st $nodes VDD $copy] deck watch vectors
    set dir [lindex [otis::decks::run [list $deck]] 0]
    set cut [file join $::env(OTIS_RUN_DIR) cut_s49]
    file delete -force $cut
    file mkdir $cut
    set lines [split [::otis_test::slurp [file join $dir out.txt]] \n]
    ::otis_test::spit [file join $cut out.txt] [join [lrange $lines 0 1] \n]\n
    ::otis_test::code {otis::verify::direct_result $rec $st $cut $watch $vectors VDD}
} -result {OTIS RUN 62}

# --- planted patches: the split broken on one side --------------------------------

# Run S4.9 on DFFHQNx1_R in a patched copy of the project; returns
# {verdict misses}.
proc ::explain_test::patched {name} {
    variable dir
    variable work
    set root [::otis_test::copy_project $work [file join $dir $name.patch]]
    set script [string map [list @RUN@ [list [file join $root tests run]] @CELL@ $::explain_test::R] {
        set ::env(OTIS_RUN_DIR) @RUN@
        package require otis
        otis::corner tt -models 7nm_TT.pm -vdd 0.7 -temp 25
        otis::cells @CELL@
        otis::learn -stacks {1}
        otis::predict -states all
        set full [dict create]
        dict for {cell items} [otis::verify::direct_all VDD] {
            foreach item $items {
                lassign $item st r
                dict set full $cell [otis::verify::key $st] [dict get $r power]
            }
        }
        set v [otis::verify::s49 [otis::verify::mechanism_points $full]]
        puts [list [dict get $v verdict] [dict get $v misses]]
    }]
    return [::otis_test::run_in $root $script]
}

test s49-patch-0 {each patch of tests/cases/explain says in its first line that it is a deliberate test bug} -body {
    set bad {}
    set files [glob -directory $::explain_test::dir *.patch]
    foreach f $files {
        set ch [open $f]
        set first [gets $ch]
        close $ch
        if {![string match "DELIBERATE TEST BUG*" $first]} {lappend bad [file tail $f]}
    }
    list [llength $files] $bad
} -result {2 {}}

test s49-patch-1 {planted: learn sweeps the card copies with the card as it is (the surrogate's shares are 0): S4.9 fails on all 16 points} -body {
    ::explain_test::patched s49_learn_no_copy
} -result {fail 16}

test s49-patch-2 {planted: the direct runs with a card copy include the card as it is (the direct shares are 0): S4.9 fails on all 16 points} -body {
    ::explain_test::patched s49_direct_no_copy
} -result {fail 16}

cleanupTests
