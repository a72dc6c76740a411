# explain.test -- otis::explain (S2.5) and its split by mechanism (S4.9):
#   - what explain prints and returns for DFFHQNx1_R {CLK&!D&QN}; its
#     paths, total, parts (S2.8) and mechanisms against direct runs of
#     every state of three flops, and each path against a direct run with
#     ammeters (a limit of the project's, with planted cases);
#   - the storage nodes against relations read off the netlists;
#   - the card's flags and the card copies (otis/kit.tcl);
#   - STATE parsing and its errors;
#   - S4.9's first sentence, the real verdict on every state of
#     DFFHQNx1_R, DFFLQNx1_L and DFFHQx4_SL (tests/gates.test judges the 24
#     flip-flops through otis::verify), planted points just past the limit
#     on each side, for each mechanism and each term, the worst of each
#     mechanism and the lines verify prints (both signs, both orders), and
#     garbled inputs;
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

# --- the parts against direct runs -----------------------------------------------

# The direct runs of this file (ngspice .op of the full cell netlist,
# read at VDD's side: the power and its two parts, S2.8), every state of
# the three flops, once: dict cell -> state key -> {power vdd inputs}.
namespace eval ::explain_test {variable direct ""}
proc ::explain_test::direct {} {
    variable direct
    if {$direct ne ""} {return $direct}
    set d [dict create]
    dict for {cell items} [otis::verify::direct_all VDD] {
        foreach item $items {
            lassign $item st r
            dict set d $cell [otis::verify::key $st] $r
        }
    }
    set direct $d
    return $direct
}

# S4.9 on the direct runs above (the card copies' runs made here), once.
namespace eval ::explain_test {variable s49 ""}
proc ::explain_test::s49 {} {
    variable s49
    if {$s49 ne ""} {return $s49}
    set full [dict create]
    dict for {cell states} [direct] {
        dict for {k r} $states {
            dict set full $cell $k [dict get $r power]
        }
    }
    set s49 [otis::verify::s49 [otis::verify::mechanism_points $full]]
    return $s49
}

# The transistor names of CELL's subckt, read here from the kit's plain
# netlist of its flavour (lines of the subckt that start with M).
proc ::explain_test::netlist_devices {cell} {
    regexp {_ASAP7_75t_(R|L|SL)$} $cell -> fl
    set path [file join $::env(PDK_ROOT) asap7 netlist asap7sc7p5t_28_$fl.cdl]
    set in 0
    set out {}
    foreach line [split [::otis_test::slurp $path] \n] {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s" $line]} {set in 1; continue}
        if {!$in} continue
        if {[regexp -nocase {^\.ends} $line]} break
        if {[regexp -nocase {^(m\S*)\s} $line -> name]} {lappend out $name}
    }
    return $out
}

# That the paths add up to explain's total, and the mechanisms to the
# total, holds by construction (a path's power is the sum of its
# devices' powers, which make the total; subthreshold is the rest), so
# neither is judged here.  Instead, every state of the three flops is
# judged against direct runs: the paths' sum against the direct total
# within S4.1's limit, max(5%, 1 pW); each mechanism's power, summed over
# the paths and as explain's total of it, against the direct share of
# S4.9 (the .op with the card less the .op with the card copy) within
# S4.9's limit, max(10%, 1 pW).  Subthreshold, the rest, is not judged
# on its own: its error is the total's less the two shares'.  The paths
# are also checked to hold every transistor of the netlist (read here
# from the kit's .cdl) exactly once.
test explain-sum-1 {every state of the three flops: the paths' sum against the direct total (S4.1's limit), each mechanism over the paths and explain's total of it against the direct share (S4.9's limit), and every transistor of the netlist in exactly one path} -body {
    set direct [::explain_test::direct]
    set shares [dict create]
    foreach p [dict get [::explain_test::s49] points] {
        dict set shares [dict get $p cell] [dict get $p key] [dict get $p mech] [dict get $p direct]
    }
    set bad {}
    set n 0
    set nm 0
    foreach cell $::explain_test::cells {
        set devs [lsort [::explain_test::netlist_devices $cell]]
        foreach st [otis::predict::states [dict get $::otis::cells $cell function states]] {
            set k [otis::verify::key $st]
            set e [otis::explain::of $cell $st]
            set sp 0.0
            set sm [dict create]
            set names {}
            foreach p [dict get $e paths] {
                set sp [expr {$sp + [dict get $p power_pW]}]
                lappend names {*}[dict get $p devices]
                dict for {m x} [dict get $p mechanisms] {
                    dict set sm $m [expr {([dict exists $sm $m] ? [dict get $sm $m] : 0.0) + $x}]
                }
            }
            if {[lsort $names] ne $devs} {lappend bad $cell $k devices}
            set d [dict get $direct $cell $k power]
            if {abs($sp - $d) > max(0.05 * abs($d), 1.0)} {lappend bad $cell $k "paths $sp, direct $d"}
            foreach m {gate junction} {
                set dm [dict get $shares $cell $k $m]
                foreach {who x} [list paths [dict get $sm $m] explain [dict get $e power $m]] {
                    if {abs($x - $dm) > max(0.1 * abs($dm), 1.0)} {lappend bad $cell $k "$m $who $x, direct $dm"}
                }
                incr nm
            }
            incr n
        }
    }
    list $n $nm $bad
} -result {24 48 {}}

# explain's total and its two parts (S2.8) against the direct run's
# total and parts of the same state (read at VDD's source and at the
# sources of the inputs held high), within S4.1's limit, max(5%, 1 pW).
test explain-sum-2 {explain's total, VDD part and inputs part against the direct run's of the same state (S4.1's limit), every state of the three flops} -body {
    set direct [::explain_test::direct]
    set bad {}
    set n 0
    foreach cell $::explain_test::cells {
        foreach st [otis::predict::states [dict get $::otis::cells $cell function states]] {
            set k [otis::verify::key $st]
            set e [otis::explain::of $cell $st]
            foreach {a b} {total power vdd_part vdd inputs_part inputs} {
                set x [dict get $e $a]
                set d [dict get $direct $cell $k $b]
                if {abs($x - $d) > max(0.05 * abs($d), 1.0)} {lappend bad $cell $k "$a $x, direct $d"}
                incr n
            }
        }
    }
    list $n $bad
} -result {72 {}}

test explain-sum-3 {each mechanism of DFFHQNx1_R is a share of the state (0 < share < total), the two states of docs/explain.md differ, and gate tunnelling is the smallest there} -body {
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

# The limit of a path is the project's, not the specification's: the
# specification sets none for a single path, and otis::verify::path_check
# applies S4.9's limit of a mechanism and state, max(10%, 1 pW), to each
# path.  Measured (tt, 2026-12-17) the paths of DFFHQNx1_R agree within
# 0.05 pW.
test explain-direct-1 {every path of every state of the three flops against a direct run with an ammeter on each terminal predict counts: path_check passes (max(10%, 1 pW) a path), and the largest path of each state above 10 pW} -body {
    set pts {}
    set small {}
    foreach cell $::explain_test::cells {
        foreach st [otis::predict::states [dict get $::otis::cells $cell function states]] {
            set one [otis::verify::path_points $cell $st]
            if {!([dict get [lindex $one 0] direct] > 10.0)} {lappend small $cell $st}
            lappend pts {*}$one
        }
    }
    set v [otis::verify::path_check $pts]
    set bad [lmap p [dict get $v points] {
        expr {[dict get $p ok] ? [continue] : [list [dict get $p cell] [dict get $p key] [dict get $p devices] [dict get $p surrogate] [dict get $p direct]]}
    }]
    list [expr {[llength $pts] > 24 * 10}] [dict get $v verdict] $bad $small
} -result {1 pass {} {}}

# Planted paths for path_check: ten paths of one state, each within its
# limit (1% off); the limit worked out here from the numbers, not read
# from the product: a path of 50 pW has the relative term, 10% = 5 pW;
# one of 3 pW the absolute term, 1 pW (10% would be 0.3 pW).
proc ::explain_test::paths_planted {} {
    set pts {}
    foreach d {50.0 3.0 20.0 12.0 8.0 6.0 2.0 1.5 0.5 0.2} i {1 2 3 4 5 6 7 8 9 10} {
        lappend pts [dict create cell C key k devices MM$i surrogate [expr {$d * 1.01}] direct $d]
    }
    return $pts
}
# The verdict and the devices of the paths missed when path I (1-based)
# of the planted ten has surrogate S.
proc ::explain_test::paths_with {i s} {
    set pts [paths_planted]
    lset pts [expr {$i - 1}] [dict replace [lindex $pts [expr {$i - 1}]] surrogate $s]
    set v [otis::verify::path_check $pts]
    set missed [lmap p [dict get $v points] {expr {[dict get $p ok] ? [continue] : [dict get $p devices]}}]
    return [list [dict get $v verdict] $missed]
}

test explain-direct-4 {path_check, the relative term: a path of 50 pW just past 10% (5 pW) above and below fails alone, the other nine passing; just inside each side passes} -body {
    list [::explain_test::paths_with 1 [expr {50.0 + 5.0 * (1 + 1e-9)}]] \
        [::explain_test::paths_with 1 [expr {50.0 - 5.0 * (1 + 1e-9)}]] \
        [::explain_test::paths_with 1 [expr {50.0 + 5.0 * (1 - 1e-9)}]] \
        [::explain_test::paths_with 1 [expr {50.0 - 5.0 * (1 - 1e-9)}]]
} -result {{fail MM1} {fail MM1} {pass {}} {pass {}}}

test explain-direct-5 {path_check, the absolute term: a path of 3 pW just past 1 pW above and below fails alone, the other nine passing; just inside each side passes (10% alone, 0.3 pW, would fail them)} -body {
    list [::explain_test::paths_with 2 [expr {3.0 + 1.0 * (1 + 1e-9)}]] \
        [::explain_test::paths_with 2 [expr {3.0 - 1.0 * (1 + 1e-9)}]] \
        [::explain_test::paths_with 2 [expr {3.0 + 1.0 * (1 - 1e-9)}]] \
        [::explain_test::paths_with 2 [expr {3.0 - 1.0 * (1 - 1e-9)}]]
} -result {{fail MM2} {fail MM2} {pass {}} {pass {}}}

test explain-direct-6 {path_check: one path of ten failing, in the middle and last, the rest passing: fail with that path alone; all ten within: pass} -body {
    list [::explain_test::paths_with 5 [expr {8.0 + 1.01}]] \
        [::explain_test::paths_with 10 [expr {0.2 - 1.01}]] \
        [::explain_test::paths_with 3 [expr {20.0 * 1.01}]]
} -result {{fail MM5} {fail MM10} {pass {}}}

test explain-direct-7 {path_check: no paths: OTIS GATE 160; a power that is not a number or is missing: OTIS GATE 161} -body {
    set good [lindex [::explain_test::paths_planted] 0]
    list [::otis_test::code {otis::verify::path_check {}}] \
        [::otis_test::code {otis::verify::path_check [list $good [dict replace $good direct nan]]}] \
        [::otis_test::code {otis::verify::path_check [list $good [dict replace $good surrogate x]]}] \
        [::otis_test::code {otis::verify::path_check [list [dict remove $good surrogate]]}]
} -result {{OTIS GATE 160} {OTIS GATE 161} {OTIS GATE 161} {OTIS GATE 161}}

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

# Planted points for the worst of S4.9, errors (surrogate - direct, pW)
# on a direct share of 50 pW (all within the limit, 5 pW):
#   C1 gate      +3.0 -2.0 +0.5   worst +3.0 (min -2.0; least +0.5)
#   C2 gate      -2.5 +1.0 -0.2   worst -2.5 (max +1.0; least -0.2)
#   C1 junction  -3.0 +2.0 -0.5   worst -3.0 (max +2.0; least -0.5)
#   C2 junction  +2.5 -1.0 +0.2   worst +2.5 (min -1.0; least +0.2)
#   over the cells: gate +3.0 (min -2.5), junction -3.0 (max +2.5)
# The worst is the error of greatest magnitude, signed: taking the
# minimum, the maximum or the least magnitude instead gives another
# value in at least one line, and so does taking the magnitude unsigned.
proc ::explain_test::worst_points {} {
    set pts {}
    foreach {cell mech errs} {
        C1 gate {3.0 -2.0 0.5}  C2 gate {-2.5 1.0 -0.2}
        C1 junction {-3.0 2.0 -0.5}  C2 junction {2.5 -1.0 0.2}
    } {
        foreach e $errs k {a b c} {
            lappend pts [dict create cell $cell key "S=$k" mech $mech surrogate [expr {50.0 + $e}] direct 50.0]
        }
    }
    return $pts
}

test s49-worst-1 {the worst of each mechanism over the cells is the error of greatest magnitude, signed (one positive, one negative, each above the other sign's largest), in both orders of the points} -body {
    set out {}
    foreach pts [list [::explain_test::worst_points] [lreverse [::explain_test::worst_points]]] {
        set v [otis::verify::s49 $pts]
        lappend out [format %+.3f [dict get $v worst gate value]] [format %+.3f [dict get $v worst junction value]]
    }
    set out
} -result {+3.000 -3.000 +3.000 -3.000}

# The lines otis::verify prints for S4.9 (otis::verify::s49_lines, which
# otis::verify prints as they are): one per cell and mechanism with its
# worst error, the state it is at and the two shares, and the overall
# line with the worst of each mechanism.
test s49-print-1 {the printed S4.9 lines on the planted points, in both orders: each cell and mechanism's worst, signed, at its state with its shares, and the overall worst of each mechanism} -body {
    set out {}
    foreach pts [list [::explain_test::worst_points] [lreverse [::explain_test::worst_points]]] {
        set lines [otis::verify::s49_lines [otis::verify::s49 $pts]]
        set per {}
        foreach line $lines {
            if {[regexp {^  (\S+) +(gate tunnelling|junction/GIDL) +(\d+) of (\d+) states within; worst (\S+) pW at (\S+) \(surrogate (\S+), direct (\S+) pW\)$} \
                    $line -> cell mech nok n w key s d]} {
                lappend per [list $cell $mech $nok $n $w $key $s $d]
            }
        }
        set overall [lsearch -all -inline -regexp $lines {^S4\.9 split:}]
        lappend out [lsort $per] $overall [llength $lines]
    }
    set out
} -result [lrepeat 2 {{C1 junction/GIDL 3 3 -3.000 S=a 47.000 50.000} {C1 {gate tunnelling} 3 3 +3.000 S=a 53.000 50.000} {C2 junction/GIDL 3 3 +2.500 S=a 52.500 50.000} {C2 {gate tunnelling} 3 3 -2.500 S=a 47.500 50.000}} {{S4.9 split: worst error gate tunnelling +3.000 pW, junction/GIDL -3.000 pW; 0 miss(es) of 12; verdict: pass}} 6]

test s49-print-2 {the printed S4.9 lines count the states within per cell and mechanism, and the overall line the misses: one state of C2's junction/GIDL past its limit} -body {
    set pts [::explain_test::worst_points]
    lset pts 10 [dict replace [lindex $pts 10] surrogate 56.0]
    set lines [otis::verify::s49_lines [otis::verify::s49 $pts]]
    list [lsearch -inline -regexp $lines {^  C2 +junction/GIDL}] [lsearch -inline -regexp $lines {^S4\.9 split:}]
} -match regexp -result {^\{  C2 +junction/GIDL +2 of 3 states within; worst \+6\.000 pW at S=b \(surrogate 56\.000, direct 50\.000 pW\)\} \{S4\.9 split: worst error gate tunnelling \+3\.000 pW, junction/GIDL \+6\.000 pW; 1 miss\(es\) of 12; verdict: fail\}$}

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
