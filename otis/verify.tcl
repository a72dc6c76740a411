# verify.tcl -- the direct reference: ngspice .op of the full cell
# netlist per state (with the card, or with a card copy that switches a
# mechanism off; with ammeters on chosen terminals), and the gates that
# compare against it: S4.1, S2.8, S4.2 and S4.9 (explain's split), and
# explain's paths against metered direct runs (path_check, with a limit
# of the project's: S4.9's applied to a path); S4.4 is
# verify_function.tcl, the -unseen draw (S2.7) verify_unseen.tcl.

namespace eval ::otis::verify {
    # The specification's limits: S4.1 (5% or 1 pW a point), S4.2 (40%
    # median), S4.3 (0.5%), S4.5 (10%), S4.9 (10% or 1 pW a mechanism
    # and state; 2 mV/decade for the subthreshold slope).
    # tests/spec.test compares them with the specification's text.
    variable limits {
        s41_rel      0.05
        s41_abs_pW   1.0
        s42_median   0.40
        s43_rel      0.005
        s45_rel      0.10
        s49_rel      0.10
        s49_abs_pW   1.0
        s49_slope_mV_dec 2.0
    }
}

# Subckt text of CELL from the kit's plain netlist of FLAVOUR, read here
# apart from the parser that feeds predict (netlist.tcl), and made fit
# for ngspice's OSDI BSIM-CMG: each transistor name gets an N prefix (an
# OSDI instance) and the w= parameter, which BSIM-CMG does not take
# (width is nfin), is dropped.  Nothing else is changed.
proc ::otis::verify::subckt_text {cell flavour} {
    set path [::otis::kit::netlist $flavour cdl]
    if {![file isfile $path]} {
        ::otis::Error NETLIST 60 "kit netlist $path not found"
    }
    set f [open $path]
    set text [read $f]
    close $f
    set out {}
    set in 0
    foreach line [split $text \n] {
        set line [string trimright $line \r]
        if {!$in && [regexp -nocase "^\\.subckt\\s+[string map {. \\.} $cell]\\s" "$line "]} {
            set in 1
        }
        if {!$in} continue
        if {[regexp -nocase {^m\S*\s} $line]} {
            regsub -nocase {\s+w=\S+} $line {} line
            set line "N$line"
        }
        lappend out $line
        if {[regexp -nocase {^\.ends} $line]} {
            return [join $out \n]
        }
    }
    ::otis::Error NETLIST 61 "subckt $cell not found (or without .ENDS) in $path"
}

# The subckt TEXT (subckt_text) with an ammeter on each terminal of
# METERS (a list of {device terminal}, terminal one of d g s b): the
# device's terminal moves to a node of its own, joined to the node it
# was on by a 0 V source vm_<device>_<terminal>, whose branch current is
# the current into the device's terminal.  A device or terminal not in
# the text is an error.
proc ::otis::verify::metered_subckt {text meters} {
    if {[llength $meters] == 0} {return $text}
    set want [dict create]
    foreach m $meters {
        lassign $m dev t
        if {$t ni {d g s b}} {
            ::otis::Error NETLIST 137 "meter on terminal '$t' of $dev: not d, g, s or b"
        }
        dict lappend want [string toupper $dev] $t
    }
    set out {}
    set added {}
    set found {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^N(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)(\s.*)$} $line -> name d g s b rest]
                && [dict exists $want [string toupper $name]]} {
            set nodes [dict create d $d g $g s $s b $b]
            foreach t [dict get $want [string toupper $name]] {
                set node [dict get $nodes $t]
                set meter "om_${name}_$t"
                lappend added "vm_${name}_$t $node $meter 0"
                dict set nodes $t $meter
            }
            set line "N$name [dict get $nodes d] [dict get $nodes g] [dict get $nodes s] [dict get $nodes b]$rest"
            lappend found [string toupper $name]
        }
        if {[regexp -nocase {^\.ends} $line]} {
            lappend out {*}$added
        }
        lappend out $line
    }
    foreach dev [dict keys $want] {
        if {$dev ni $found} {
            ::otis::Error NETLIST 137 "meter on $dev: no such transistor in the subckt"
        }
    }
    return [join $out \n]
}

# The vector of the ammeter on terminal T of DEVICE (metered_subckt).
proc ::otis::verify::meter_vector {dev t} {
    return [string tolower "i(v.x1.vm_${dev}_$t)"]
}

# explain's paths of STATE of CELL (a chosen cell) against a direct run:
# every terminal that predict counts (one on a high node, not driven
# weakly; the body of a p device, on the n-well) gets an ammeter, and a
# path's direct power is VDD x the currents into its devices' counted
# terminals, read at the deck's 0 V, which is VDD (so each metered node
# sits within a few mV of 0 V).  Returns a list of dicts {cell key
# devices surrogate direct} in pW, one per path of explain.
proc ::otis::verify::path_points {cell state} {
    set vdd [dict get [::otis::kit::corner] vdd]
    set rec [dict get $::otis::cells $cell]
    set e [::otis::explain::of $cell $state]
    set high {}
    dict for {n v} [dict get $e nodes] {
        if {$v eq "1" && ![dict exists $e weak $n]} {lappend high $n}
    }
    lappend high VDD
    set meters {}
    foreach dev [dict get $rec devices] {
        foreach t {d g s b} {
            if {[dict get $dev $t] in $high || ($t eq "b" && [dict get $dev type] eq "p")} {
                lappend meters [list [dict get $dev name] $t]
            }
        }
    }
    set nodes [::otis::predict::solve_logic $rec $state]
    lassign [direct_deck $rec $state $nodes VDD "" $meters] deck watch vectors
    set dir [lindex [::otis::decks::run [list $deck] ::otis::verify::looser] 0]
    # the run's own checks (nodes held, points) first
    direct_result $rec $state $dir $watch $vectors VDD
    set data [::otis::decks::read_wrdata [file join $dir out.txt] [expr {[llength $vectors] + 1}]]
    set last [lindex [dict get $data rows] end]
    set cur [dict create]
    foreach m $meters {
        set i [lsearch -exact $vectors [meter_vector {*}$m]]
        dict lappend cur [string toupper [lindex $m 0]] [lindex $last [expr {$i + 1}]]
    }
    set out {}
    foreach p [dict get $e paths] {
        set sum 0.0
        foreach name [dict get $p devices] {
            set k [string toupper $name]
            if {[dict exists $cur $k]} {
                foreach x [dict get $cur $k] {set sum [expr {$sum + $x}]}
            }
        }
        lappend out [dict create cell $cell key [key $state] devices [dict get $p devices] \
            surrogate [dict get $p power_pW] direct [expr {$vdd * $sum * 1e12}]]
    }
    return $out
}

# The verdict on POINTS (from path_points, of one or more states): each
# path's surrogate power against its direct power within max(s49_rel x
# |direct|, s49_abs_pW).  The specification sets no limit for a single
# path: this limit is the project's, S4.9's limit of a mechanism and
# state (max(10%, 1 pW)) applied to each path.  Returns dict {verdict
# pass|fail points {... err_pW limit ok} misses N}.  No points, or a
# power that is not a number: an error, never a pass.
proc ::otis::verify::path_check {points} {
    variable limits
    set rel [dict get $limits s49_rel]
    set abs [dict get $limits s49_abs_pW]
    if {[llength $points] == 0} {
        ::otis::Error GATE 160 "explain's paths against direct runs: no paths to judge"
    }
    set out {}
    set misses 0
    foreach p $points {
        foreach who {surrogate direct} {
            if {![dict exists $p $who] || ![::otis::stats::Finite [dict get $p $who]]} {
                set devs [expr {[dict exists $p devices] ? [dict get $p devices] : "?"}]
                ::otis::Error GATE 161 "explain's path ($devs) of [dict get $p cell] ([dict get $p key]): the $who power is not a number"
            }
        }
        set j [Judged $p $rel $abs]
        if {![dict get $j ok]} {incr misses}
        lappend out $j
    }
    return [dict create verdict [expr {$misses ? "fail" : "pass"}] points $out misses $misses]
}

# POINT (a dict with numbers surrogate and direct, in pW) judged within
# max(REL x |direct|, ABS): POINT with err_pW (surrogate - direct), limit
# and ok (1 within the limit) added.
proc ::otis::verify::Judged {p rel abs} {
    set d [dict get $p direct]
    set err [expr {[dict get $p surrogate] - $d}]
    set limit [expr {max($rel * abs($d), $abs)}]
    return [dict merge $p [dict create err_pW $err limit $limit ok [expr {abs($err) <= $limit}]]]
}

# The deck of one direct run: CELL (a record of ::otis::cells) at STATE
# (dict pin -> 0/1), with the storage-node values NODES (from the state
# solve) held until released.  GROUND is the rail that is the deck's
# 0 V (otis/decks/cell_op.sp): VDD (the high side read: VDD's and each
# input held high's current, at 0 V sources) or VSS (the low side read:
# VSS's and each input held low's).  The other rail and the pins held at
# it get Norton drives.  CARD, when given, is the card to include (a card
# copy with a mechanism switched off, S4.9) instead of the corner's.
# METERS, when given, is a list of {device terminal}: each such terminal
# is joined to its node through a 0 V source of its own (metered_subckt),
# whose current is read too.  Returns {deck watch vectors}: watch is the
# list of {vector node intended} checked after the run.
namespace eval ::otis::verify {
    # Shunt of the Norton drives (ohm): the drop, I x rn, is well under a
    # microvolt at the cells' leakage.
    variable rn 1e3
}
proc ::otis::verify::direct_deck {rec state nodes {ground VDD} {card ""} {meters {}}} {
    variable rn
    if {$ground ni {VDD VSS}} {
        error "direct_deck: ground '$ground' is not VDD or VSS"
    }
    set corner [::otis::kit::corner]
    set vdd [dict get $corner vdd]
    set cell [dict get $rec name]
    set fn [dict get $rec function]
    set inorton [format %.12g [expr {$vdd / $rn}]]
    # The rail at 0 V has a 0 V source; the other rail a Norton drive
    # that sets it VDD above (ground VSS) or below (ground VDD).
    set other [expr {$ground eq "VDD" ? "VSS" : "VDD"}]
    set o [string tolower $other]
    set g [string tolower $ground]
    set sources [list "v$g $ground 0 0"]
    if {$ground eq "VSS"} {
        lappend sources "i$o 0 $other dc $inorton" "r$o $other 0 $rn"
    } else {
        lappend sources "i$o $other 0 dc $inorton" "r$o $other 0 $rn"
    }
    set vectors [list i(v$g)]
    set readhigh [expr {$ground eq "VDD"}]
    foreach {pin dir} [dict get $fn pins] {
        if {$dir ne "input"} continue
        if {[dict get $state $pin] == $readhigh} {
            # at the ground rail: a 0 V source, read
            lappend sources "vin_$pin $pin 0 0"
            lappend vectors i(vin_$pin)
        } elseif {$ground eq "VSS"} {
            lappend sources "iin_$pin 0 $pin dc $inorton" "rin_$pin $pin 0 $rn"
        } else {
            lappend sources "iin_$pin $pin 0 dc $inorton" "rin_$pin $pin 0 $rn"
        }
    }
    set holds {}
    set watch {}
    set gates {}
    # Where each held node, output and Norton-driven pin is meant to be,
    # against the deck's 0 V (the ground rail): the .nodeset of the deck
    # run in place of this one where it does not converge (looser).
    set at [dict create 1 [expr {$ground eq "VDD" ? 0 : $vdd}] 0 [expr {$ground eq "VDD" ? -$vdd : 0}]]
    set nodeset [list "v($other)=[dict get $at [expr {$other eq "VDD"}]]"]
    foreach {pin dir} [dict get $fn pins] {
        if {$dir eq "input" && [dict get $state $pin] != $readhigh} {
            lappend nodeset "v($pin)=[dict get $at [dict get $state $pin]]"
        }
    }
    foreach dev [dict get $rec devices] {lappend gates [dict get $dev g]}
    dict for {node val} $nodes {
        if {$node in {VDD VSS _weak} || $val eq "F"} continue
        if {[dict exists [dict get $fn pins] $node]} {
            if {[dict get $fn pins $node] eq "input"} continue
            set vname "v($node)"
        } else {
            # Every node with a logic value is held at the first point
            # (this is what lets the held point converge); all are
            # released at the second.
            set vname "v(x1.$node)"
            lappend holds "shold_$node x1.$node [expr {$val ? "VDD" : "VSS"}] fc 0 otis_hold"
            lappend nodeset "v(x1.$node)=[dict get $at $val]"
        }
        # Only logic nodes (the gate of a device) and outputs are checked
        # after release; a node inside a stack settles where current
        # balance puts it (off the rail where it is driven weakly).
        if {$node ni $gates && ![dict exists [dict get $fn pins] $node]} continue
        lappend vectors $vname
        lappend watch [list $vname $node $val]
    }
    # Outputs are held too (they are nodes of the top level).
    foreach {pin dir} [dict get $fn pins] {
        if {$dir eq "output"} {
            lappend holds "shold_$pin $pin [expr {[dict get $state $pin] ? "VDD" : "VSS"}] fc 0 otis_hold"
            lappend nodeset "v($pin)=[dict get $at [dict get $state $pin]]"
        }
    }
    foreach m $meters {
        lappend vectors [meter_vector {*}$m]
    }
    set label [join [lmap {p v} $state {expr {$v ? $p : "!$p"}}] " "]
    set deck [::otis::decks::render cell_op.sp [dict create \
        CELL $cell STATE $label GROUND $ground OTHER $other \
        CARD [expr {$card eq "" ? [dict get $corner models] : $card}] TEMP [dict get $corner temp] \
        SUBCKT [metered_subckt [subckt_text $cell [dict get $rec flavour]] $meters] \
        PINS [dict get $rec pins] VDD $vdd RN $rn \
        SOURCES [join $sources \n] \
        HOLDS [join $holds \n] NODESET ".nodeset [join $nodeset { }]" \
        OSDI [::otis::kit::osdi] VECTORS [join $vectors " "]]]
    return [list $deck $watch $vectors]
}

# Read one direct run of GROUND (as direct_deck).  Every watched node
# must sit within 5% of VDD of its intended rail at the released point,
# or the run is an error (a node's voltage is read against the deck's
# ground and taken above VSS).  All currents are read at 0 V sources.
# Returns a dict in pW:
#   ground VDD: {power vdd inputs}: vdd, the power delivered by VDD (VDD
#     x its source's current); inputs, by the inputs held high (each read
#     at its own source); power = vdd + inputs (S2.8).  The parts are
#     each read, the total is their sum.
#   ground VSS: {low_side_power}: VDD x (the current into VSS + the
#     currents into the inputs held low), the same total read at the
#     other side.
proc ::otis::verify::direct_result {rec state dir watch vectors {ground VDD}} {
    set vdd [dict get [::otis::kit::corner] vdd]
    # The deck asks for the KLU solver (otis/decks/cell_op.sp says why);
    # an ngspice that ran it with another solver gave no reading of ours.
    set lf [file join $dir log]
    if {![file isfile $lf]} {
        ::otis::Error GATE 150 "[dict get $rec name]: direct run in $dir has no log"
    }
    set f [open $lf]
    set ltext [read $f]
    close $f
    if {![regexp -line {^Using KLU as Direct Linear Solver} $ltext]} {
        ::otis::Error GATE 150 "[dict get $rec name]: the direct run in $dir did not use the KLU solver (its log has no line 'Using KLU as Direct Linear Solver'; an ngspice built without KLU?)"
    }
    set data [::otis::decks::read_wrdata [file join $dir out.txt] [expr {[llength $vectors] + 1}]]
    set rows [dict get $data rows]
    if {[llength $rows] != 2} {
        ::otis::Error RUN 62 "$dir: [llength $rows] points, expected 2 (held, released)"
    }
    set last [lindex $rows end]
    if {abs([lindex $last 0]) > 1e-9} {
        ::otis::Error RUN 62 "$dir: last point is not the released one"
    }
    set val [dict create]
    foreach name $vectors x [lrange $last 1 end] {
        dict set val $name $x
    }
    set label [join [lmap {p v} $state {expr {$v ? $p : "!$p"}}] " "]
    set shift [expr {$ground eq "VDD" ? $vdd : 0.0}]
    foreach w $watch {
        lassign $w vname node intended
        set want [expr {$intended ? $vdd : 0.0}]
        set got [expr {[dict get $val $vname] + $shift}]
        if {abs($got - $want) > 0.05 * $vdd} {
            ::otis::Error STATE 63 "[dict get $rec name] ($label): node $node at [format %.6g $got] V above VSS after release, not at its intended rail $want V"
        }
    }
    set readhigh [expr {$ground eq "VDD"}]
    set pins_read 0.0
    dict for {pin dir} [dict get [dict get $rec function] pins] {
        if {$dir ne "input" || [dict get $state $pin] != $readhigh} continue
        set pins_read [expr {$pins_read + [dict get $val i(vin_$pin)]}]
    }
    if {$ground eq "VDD"} {
        # Current delivered: out of the + node of each 0 V source.
        set pv [expr {$vdd * (0.0 - [dict get $val i(vvdd)]) * 1e12}]
        set pin [expr {$vdd * (0.0 - $pins_read) * 1e12}]
        return [dict create power [expr {$pv + $pin}] vdd $pv inputs $pin]
    }
    return [dict create low_side_power [expr {$vdd * ([dict get $val i(vvss)] + $pins_read) * 1e12}]]
}

# Direct runs of RUNS, a list of {rec state ground card} (a cell record,
# a state dict, the rail read, as direct_deck, and the card: "" for the
# corner's, or a card copy), in one batch of ngspice runs.  Returns the
# list of direct_result's dicts, in the order of RUNS.
proc ::otis::verify::direct_runs {runs} {
    set decks {}
    set jobs {}
    foreach run $runs {
        lassign $run rec state ground card
        set nodes [::otis::predict::solve_logic $rec $state]
        lassign [direct_deck $rec $state $nodes $ground $card] deck watch vectors
        lappend decks $deck
        lappend jobs [list $watch $vectors]
    }
    set dirs [::otis::decks::run $decks ::otis::verify::looser]
    set out {}
    set redo {}
    foreach run $runs job $jobs dir $dirs deck $decks {
        lassign $run rec state ground
        lassign $job watch vectors
        if {[catch {direct_result $rec $state $dir $watch $vectors $ground} r opts]} {
            # A run that converged with a storage node away from its
            # rail (OTIS-63) is run again at reltol 1e-3 (looser), as one
            # that did not converge: at 1e-4 Newton can run out of
            # iterations at the released point, and the gmin stepping
            # that ngspice then falls back on starts the storage loop
            # afresh (SDFHx1_R, !CLK !D SE !SI QN, with the card's
            # junction currents switched off, came out in the other
            # stable state; at 1e-3 in its own, 2026-12-17).
            set alt [looser $deck]
            if {[lrange [dict get $opts -errorcode] 0 2] ne {OTIS STATE 63} || $alt eq ""} {
                return -options $opts $r
            }
            ::otis::Msg 152 "deck '[string trim [lindex [split $deck \n] 0] "* "]': $r (deck and log in $dir); run again in its place: '[string trim [lindex [split $alt \n] 0] "* "]'"
            lappend redo [llength $out] $alt
            lappend out {}
            continue
        }
        lappend out $r
    }
    if {[llength $redo]} {
        set dirs [::otis::decks::run [dict values $redo]]
        foreach {i alt} $redo dir $dirs {
            lassign [lindex $runs $i] rec state ground
            lassign [lindex $jobs $i] watch vectors
            lset out $i [direct_result $rec $state $dir $watch $vectors $ground]
        }
    }
    return $out
}

# The deck to run in place of a direct deck TEXT that did not converge:
# the same deck at reltol 1e-3 (ngspice's default) instead of 1e-4, with
# Newton started at the held point from the intended rails (its
# ".nodeset" line, written in TEXT as a comment "* OTIS retry: ...";
# direct_deck), its title saying so (otis/decks/cell_op.sp tells where
# each was needed).
proc ::otis::verify::looser {text} {
    set lines [split $text \n]
    set opt [lsearch -regexp $lines {^\.option .* reltol=1e-4 }]
    set ns [lsearch -regexp $lines {^\* OTIS retry: \.nodeset }]
    if {$opt < 0 || $ns < 0 || ![string match {\* OTIS direct reference:*} [lindex $lines 0]]} {
        return ""
    }
    lset lines 0 "[lindex $lines 0], at reltol 1e-3 from the held rails (it did not converge at 1e-4)"
    lset lines $opt [string map {" reltol=1e-4 " " reltol=1e-3 "} [lindex $lines $opt]]
    lset lines $ns [string range [lindex $lines $ns] [string length "* OTIS retry: "] end]
    return [join $lines \n]
}

# Direct runs of every state of every chosen cell (the CI fixed list at
# the set corner): for each state a run read at each rail of GROUNDS
# (direct_deck: VDD for the power and its parts, VSS for the same total
# read at the low side).  Returns dict cell -> list of {state result},
# result the merge of direct_result's dicts of its runs: {power vdd
# inputs low_side_power} with both grounds.
proc ::otis::verify::direct_all {{grounds {VDD VSS}}} {
    set runs {}
    set at {}
    dict for {cell rec} $::otis::cells {
        foreach state [::otis::netlist::cell_states [dict get $rec function]] {
            lappend at $cell $state
            foreach ground $grounds {
                lappend runs [list $rec $state $ground ""]
            }
        }
    }
    set results [direct_runs $runs]
    set out [dict create]
    set i 0
    foreach {cell state} $at {
        set r {}
        foreach ground $grounds {
            set r [dict merge $r [lindex $results $i]]
            incr i
        }
        dict lappend out $cell [list $state $r]
    }
    return $out
}

# A state's key: "CLK=1 D=0 QN=1".
proc ::otis::verify::key {state} {
    return [join [lmap {p v} $state {string cat $p = $v}] " "]
}

# The leakage groups of CELL related to VDD in the Liberty dict L (as
# read by ::otis::liberty::read), each as {cell when state value} with
# the state over PINS and the value in pW.  Groups without a when (an
# unconditional group) are left out; a when that is not a full state is
# an error.
proc ::otis::verify::vdd_groups {L cell pins} {
    set out {}
    foreach g [dict get $L cells $cell leakage] {
        if {[dict get $g pg] ne "VDD" || [dict get $g when] eq ""} continue
        lappend out [dict create cell $cell when [dict get $g when] \
            state [::otis::liberty::when_state [dict get $g when] $pins] \
            value [expr {[dict get $g value] * [dict get $L scale_pW]}]]
    }
    return $out
}

# Entries of a Liberty file for the chosen cells: a list of dicts
# {cell when state value} (value in pW), one per leakage_power group
# related to VDD, in file order.  A cell missing from the file, or with no
# such group, is an error.
proc ::otis::verify::entries {lib cells} {
    set L [::otis::liberty::read $lib]
    set out {}
    foreach cell $cells {
        if {![dict exists $L cells $cell]} {
            set why [expr {[dict exists $::otis::left_out $cell] ? " (predict left it out: [dict get $::otis::left_out $cell])" : ""}]
            ::otis::Error GATE 64 "$lib has no cell $cell$why"
        }
        set groups [vdd_groups $L $cell [dict get $::otis::cells $cell function states]]
        if {[llength $groups] == 0} {
            ::otis::Error GATE 65 "$lib: cell $cell has no leakage_power group related to VDD"
        }
        lappend out {*}$groups
    }
    return $out
}

# S4.1 verdict.  ENTRIES as from `entries` (the values read back from the
# written Liberty); DIRECT a dict cell -> state key -> direct power (pW).
# Each entry is compared with the direct value of the state its when
# names; the limit of a point is max(rel x |direct|, abs).  Every direct
# state must be covered by an entry.  Returns dict:
#   verdict pass|fail  points {{cell key when surrogate direct err_pW rel limit ok} ...}
#   worst {value index} (the relative error of greatest magnitude)
#   missing {cell key ...}  misses N
proc ::otis::verify::s41 {entries direct} {
    variable limits
    set rel [dict get $limits s41_rel]
    set abs [dict get $limits s41_abs_pW]
    if {[llength $entries] == 0} {
        ::otis::Error GATE 66 "S4.1: no values to judge"
    }
    set points {}
    set errs {}
    set misses 0
    set covered [dict create]
    foreach e $entries {
        set cell [dict get $e cell]
        set k [key [dict get $e state]]
        if {![dict exists $direct $cell $k]} {
            ::otis::Error GATE 67 "S4.1: no direct value for $cell ($k)"
        }
        set d [dict get $direct $cell $k]
        set s [dict get $e value]
        foreach x [list $s $d] {
            if {![::otis::stats::Finite $x]} {
                ::otis::Error GATE 68 "S4.1: value '$x' for $cell ($k) is not a number"
            }
        }
        set err [expr {$s - $d}]
        set limit [expr {max($rel * abs($d), $abs)}]
        set ok [expr {abs($err) <= $limit}]
        if {!$ok} {incr misses}
        set r [::otis::stats::relerr $s $d]
        lappend errs $r
        lappend points [dict create cell $cell key $k when [dict get $e when] \
            surrogate $s direct $d err_pW $err rel $r limit $limit ok $ok]
        dict set covered $cell $k 1
    }
    set missing {}
    dict for {cell states} $direct {
        dict for {k v} $states {
            if {![dict exists $covered $cell $k]} {
                lappend missing $cell $k
            }
        }
    }
    set verdict [expr {$misses == 0 && [llength $missing] == 0 ? "pass" : "fail"}]
    return [dict create verdict $verdict points $points worst [::otis::stats::worst $errs] \
        missing $missing misses $misses]
}

# S2.8 check: each part of the power (VDD's, and the inputs' held high)
# of the surrogate against the same part of the direct run, within the
# S4.1 limit max(rel x |direct part|, abs) a point.  SURROGATE and DIRECT
# are dicts cell -> state key -> dict {vdd pW inputs pW}.  Every direct
# state must have the surrogate's parts; a surrogate state without a
# direct run is an error.  Returns dict:
#   verdict pass|fail
#   points {{cell key part surrogate direct err_pW limit ok} ...}
#   worst {vdd {value index} inputs {value index}}: the error in pW of
#     greatest magnitude of each part, signed; index counts that part's
#     points only
#   missing {cell key ...}  misses N
proc ::otis::verify::parts {surrogate direct} {
    variable limits
    set rel [dict get $limits s41_rel]
    set abs [dict get $limits s41_abs_pW]
    if {[dict size $surrogate] == 0} {
        ::otis::Error GATE 66 "S2.8 parts: no surrogate parts to judge"
    }
    if {[dict size $direct] == 0} {
        ::otis::Error GATE 66 "S2.8 parts: no direct parts to judge"
    }
    set points {}
    set errs [dict create vdd {} inputs {}]
    set misses 0
    dict for {cell states} $surrogate {
        dict for {k sp} $states {
            if {![dict exists $direct $cell $k]} {
                ::otis::Error GATE 67 "S2.8 parts: no direct value for $cell ($k)"
            }
            set dp [dict get $direct $cell $k]
            foreach part {vdd inputs} {
                foreach {who x} [list surrogate $sp direct $dp] {
                    if {![dict exists $x $part] || ![::otis::stats::Finite [dict get $x $part]]} {
                        ::otis::Error GATE 68 "S2.8 parts: the $who's $part part for $cell ($k) is not a number"
                    }
                }
                set s [dict get $sp $part]
                set d [dict get $dp $part]
                set err [expr {$s - $d}]
                set limit [expr {max($rel * abs($d), $abs)}]
                set ok [expr {abs($err) <= $limit}]
                if {!$ok} {incr misses}
                dict lappend errs $part $err
                lappend points [dict create cell $cell key $k part $part \
                    surrogate $s direct $d err_pW $err limit $limit ok $ok]
            }
        }
    }
    set missing {}
    dict for {cell states} $direct {
        dict for {k v} $states {
            if {![dict exists $surrogate $cell $k]} {
                lappend missing $cell $k
            }
        }
    }
    set worst [dict create]
    foreach part {vdd inputs} {
        dict set worst $part [::otis::stats::worst [dict get $errs $part]]
    }
    set verdict [expr {$misses == 0 && [llength $missing] == 0 ? "pass" : "fail"}]
    return [dict create verdict $verdict points $points worst $worst \
        missing $missing misses $misses]
}

# Shipped values for the same when strings: a list of dicts
# {flavour cell key ours kit} pairing each entry with the shipped value of
# its state (related to VDD), read from the kit's shipped Liberty of each
# entry's flavour at CORNER.  A cell or a state without a shipped value is
# an error (shipped_pairs).
proc ::otis::verify::kit_pairs {entries corner} {
    set libs [dict create]
    foreach e $entries {
        set fl [dict get $::otis::cells [dict get $e cell] flavour]
        if {![dict exists $libs $fl]} {
            dict set libs $fl [::otis::liberty::read [::otis::kit::shipped_lib $fl $corner]]
        }
    }
    return [shipped_pairs $entries $libs]
}

# The pairing of kit_pairs against LIBS, a dict flavour -> Liberty dict
# (as read by ::otis::liberty::read).
proc ::otis::verify::shipped_pairs {entries libs} {
    set out {}
    set shipped [dict create]
    foreach e $entries {
        set cell [dict get $e cell]
        set fl [dict get $::otis::cells $cell flavour]
        if {![dict exists $shipped $cell]} {
            if {![dict exists $libs $fl]} {
                ::otis::Error GATE 69 "no shipped $fl Liberty for cell $cell"
            }
            set L [dict get $libs $fl]
            if {![dict exists $L cells $cell]} {
                ::otis::Error GATE 69 "the shipped $fl Liberty has no cell $cell"
            }
            set values [dict create]
            foreach g [vdd_groups $L $cell [dict get $::otis::cells $cell function states]] {
                dict set values [key [dict get $g state]] [dict get $g value]
            }
            dict set shipped $cell $values
        }
        set k [key [dict get $e state]]
        if {![dict exists $shipped $cell $k]} {
            ::otis::Error GATE 69 "the shipped Liberty has no value for $cell ($k)"
        }
        lappend out [dict create flavour $fl cell $cell key $k \
            ours [dict get $e value] kit [dict get $shipped $cell $k]]
    }
    return $out
}

# S4.2 verdict on PAIRS (from kit_pairs): the median |error| of each
# flavour and over all must be at most the limit.  Returns dict
#   verdict  medians {R m ... all m}  histograms {R text ... all text}
proc ::otis::verify::s42 {pairs} {
    variable limits
    set lim [dict get $limits s42_median]
    if {[llength $pairs] == 0} {
        ::otis::Error GATE 66 "S4.2: no values to judge"
    }
    set by [dict create]
    foreach p $pairs {
        set e [::otis::stats::relerr [dict get $p ours] [dict get $p kit]]
        dict lappend by [dict get $p flavour] $e
        dict lappend by all $e
    }
    set medians [dict create]
    set hists [dict create]
    set verdict pass
    set edges {-1.0 -0.6 -0.4 -0.2 -0.1 0 0.1 0.2 0.4 0.6 1.0}
    dict for {fl errs} $by {
        set m [::otis::stats::median [lmap x $errs {expr {abs($x)}}]]
        dict set medians $fl $m
        dict set hists $fl [::otis::stats::histogram $errs $edges]
        if {$m > $lim} {set verdict fail}
    }
    return [dict create verdict $verdict medians $medians histograms $hists errors $by]
}

# S4.9, its first sentence: explain's split against direct runs.  For
# each mechanism that the card switches on (::otis::learn::copies makes a
# card copy with it off and sweeps the cells' models with it, where
# learn has not) and each state of each chosen cell, the surrogate's
# share is predict's power with the card's tables less predict's power
# with the card copy's tables; the direct share is the power of a direct .op of
# the full cell with the card (FULL: dict cell -> state key -> pW, the
# runs read at VDD's side that verify makes anyway) less that of a
# direct .op with the card copy (made here, read the same way: the power
# delivered by VDD and by the inputs held high, S2.8).  Returns a list of
# dicts {cell key mech surrogate direct}, in pW.
proc ::otis::verify::mechanism_points {full} {
    set vdd [dict get [::otis::kit::corner] vdd]
    if {![dict exists $::otis::learn_stats cards]} {
        ::otis::Error ORDER 131 "S4.9: no card copies: call otis::learn first"
    }
    set cards [dict remove [::otis::learn::copies [dict keys $::otis::cells]] ""]
    if {[dict size $cards] == 0} {
        ::otis::Error GATE 132 "S4.9: the card switches no mechanism on (learn made no card copy): nothing to judge"
    }
    set runs {}
    set jobs {}
    dict for {mech card} $cards {
        dict for {cell rec} $::otis::cells {
            foreach state [::otis::netlist::cell_states [dict get $rec function]] {
                lappend runs [list $rec $state VDD $card]
                lappend jobs [list $mech $cell $state]
            }
        }
    }
    set results [direct_runs $runs]
    ::otis::predict::begin
    set compiled [dict create]
    set out {}
    foreach job $jobs d $results {
        lassign $job mech cell state
        set rec [dict get $::otis::cells $cell]
        set k [key $state]
        if {![dict exists $full $cell $k]} {
            ::otis::Error GATE 67 "S4.9: no direct value with the card for $cell ($k)"
        }
        set off [dict get $d power]
        if {![dict exists $compiled $cell]} {
            dict set compiled $cell [::otis::predict::compile $rec]
        }
        set c [dict get $compiled $cell]
        set s_full [dict get [::otis::predict::state_of $c $state $vdd] power]
        set s_off [dict get [::otis::predict::state_of $c $state $vdd $mech] power]
        lappend out [dict create cell $cell key $k mech $mech \
            surrogate [expr {$s_full - $s_off}] direct [expr {[dict get $full $cell $k] - $off}]]
    }
    return $out
}

# S4.9's card copies, judged themselves: each copy that learn made (a
# mechanism switched off) against the corner's card, read anew from both
# files (::otis::kit::copy_check: the same models and parameters but the
# mechanism's, which are 0, and the same files read).  A copy made from
# another card, or with anything else changed, passes the split's own
# comparison, since the direct runs use the same copy.  Returns a dict
# mech -> {copy PATH ok 1|0 why TEXT models N params N switched {...}}.
proc ::otis::verify::s49_copies {} {
    if {![dict exists $::otis::learn_stats cards]} {
        ::otis::Error ORDER 131 "S4.9: no card copies: call otis::learn first"
    }
    set card [dict get [::otis::kit::corner] models]
    set out [dict create]
    dict for {mech copy} [dict remove [dict get $::otis::learn_stats cards] ""] {
        if {[catch {::otis::kit::copy_check $card $copy $mech} r opts]} {
            set code [dict get $opts -errorcode]
            if {[lrange $code 0 1] ne {OTIS CARD}} {return -options $opts $r}
            dict set out $mech [dict create copy $copy ok 0 why $r]
        } else {
            dict set out $mech [dict merge [dict create copy $copy ok 1 why ""] $r]
        }
    }
    return $out
}

# S4.9 verdict on POINTS (from mechanism_points): each surrogate share
# against its direct share within max(s49_rel x |direct|, s49_abs_pW);
# and each share, surrogate and direct, not below -s49_abs_pW (a
# mechanism's power is drawn, not given back: a share below zero by more
# than S4.9's absolute term is a wrong split, not noise; the least share
# over the 99 cells at tt, ss and ff was +4.47 pW, 2026-12-18).  COPIES,
# when given (from s49_copies), is the judgement of each card copy: a
# copy that is not the card with its mechanism off fails the verdict.
# Returns dict {verdict pass|fail points {... err_pW limit ok below_zero
# {surrogate|direct ...}} misses N negatives N copies COPIES worst {mech
# {value index} ...}}: per mechanism, the error in pW of greatest
# magnitude (signed), index counting that mechanism's points.
proc ::otis::verify::s49 {points {copies {}}} {
    variable limits
    set rel [dict get $limits s49_rel]
    set abs [dict get $limits s49_abs_pW]
    if {[llength $points] == 0} {
        ::otis::Error GATE 66 "S4.9: no shares to judge"
    }
    set out {}
    set misses 0
    set negatives 0
    set errs [dict create]
    foreach p $points {
        set below {}
        foreach who {surrogate direct} {
            if {![dict exists $p $who] || ![::otis::stats::Finite [dict get $p $who]]} {
                ::otis::Error GATE 68 "S4.9: the $who share of [dict get $p mech] for [dict get $p cell] ([dict get $p key]) is not a number"
            }
            if {[dict get $p $who] < -$abs} {lappend below $who}
        }
        set j [Judged $p $rel $abs]
        dict set j below_zero $below
        if {![dict get $j ok]} {incr misses}
        if {[llength $below]} {incr negatives}
        dict lappend errs [dict get $p mech] [dict get $j err_pW]
        lappend out $j
    }
    set worst [dict create]
    dict for {mech e} $errs {
        dict set worst $mech [::otis::stats::worst $e]
    }
    set bad_copies 0
    dict for {mech c} $copies {
        if {![dict get $c ok]} {incr bad_copies}
    }
    return [dict create verdict [expr {$misses || $negatives || $bad_copies ? "fail" : "pass"}] points $out \
        misses $misses negatives $negatives copies $copies worst $worst]
}

# The lines otis::verify prints for the S4.9 verdict V49 (from s49): a
# head line with the limit; one line per cell and mechanism, in the order
# of the points, with the states within the limit and the worst error of
# that cell and mechanism (the error in pW of greatest magnitude,
# signed), the state it is at and its two shares; and the overall line,
# the worst error of each mechanism over every cell (s49's worst), the
# misses and the verdict.
proc ::otis::verify::s49_lines {v49} {
    variable limits
    set labels [dict create]
    dict for {mech m} $::otis::kit::mechanisms {dict set labels $mech [dict get $m label]}
    set lines {}
    lappend lines [format "S4.9 each mechanism's power, surrogate (predict with the card less predict with the card copy) against direct (.op with the card less .op with the card copy), limit max(%g%%, %g pW) a state:" \
        [expr {100 * [dict get $limits s49_rel]}] [dict get $limits s49_abs_pW]]
    set bycm [dict create]
    foreach p [dict get $v49 points] {
        dict lappend bycm [list [dict get $p cell] [dict get $p mech]] $p
    }
    dict for {cm pts} $bycm {
        lassign $cm cell mech
        set w [::otis::stats::worst [lmap p $pts {dict get $p err_pW}]]
        set wp [lindex $pts [dict get $w index]]
        set nok [llength [lsearch -all [lmap p $pts {dict get $p ok}] 1]]
        lappend lines [format "  %-22s %-16s %d of %d states within; worst %+.3f pW at %s (surrogate %.3f, direct %.3f pW)" \
            $cell [dict get $labels $mech] $nok [llength $pts] [dict get $w value] [dict get $wp key] \
            [dict get $wp surrogate] [dict get $wp direct]]
    }
    # each mechanism in the order of ::otis::kit::mechanisms, whatever
    # the order of the points
    set ws {}
    foreach mech [dict keys $::otis::kit::mechanisms] {
        if {![dict exists $v49 worst $mech]} continue
        lappend ws [format "%s %+.3f pW" [dict get $labels $mech] [dict get $v49 worst $mech value]]
    }
    dict for {mech c} [dict get $v49 copies] {
        if {[dict get $c ok]} {
            lappend lines [format "S4.9 card copy, %s off: %s is the card with %s 0 and the rest the same (%d models, %d parameters, the files it reads): ok" \
                [dict get $labels $mech] [dict get $c copy] [join [dict get $c switched] {, }] [dict get $c models] [dict get $c params]]
        } else {
            lappend lines "S4.9 card copy, [dict get $labels $mech] off: [dict get $c copy] is NOT the card with that mechanism off: [dict get $c why]"
        }
    }
    foreach p [dict get $v49 points] {
        foreach who [dict get $p below_zero] {
            lappend lines [format "  %-22s %-16s %s: the %s share is %.3f pW, below -%g pW" \
                [dict get $p cell] [dict get $labels [dict get $p mech]] [dict get $p key] $who [dict get $p $who] \
                [dict get $limits s49_abs_pW]]
        }
    }
    set nbad [llength [lsearch -all [lmap c [dict values [dict get $v49 copies]] {dict get $c ok}] 0]]
    lappend lines "S4.9 split: worst error [join $ws {, }]; [dict get $v49 misses] miss(es) of [llength [dict get $v49 points]]; [dict get $v49 negatives] state(s) with a share below -[format %g [dict get $limits s49_abs_pW]] pW; [dict size [dict get $v49 copies]] card cop(ies) judged, $nbad not the card with its mechanism off; verdict: [dict get $v49 verdict]"
    return $lines
}

otis::Declare verify {
    synopsis {otis::verify ?-lib FILE? ?-unseen N? ?-seed S?}
    args {}
    options {
        {-lib value {} "the Liberty to judge; the last one write_lib wrote when empty"}
        {-unseen value {} "instead of CI's fixed list: N (cell, state, corner) points drawn from those learn never saw (S2.7)"}
        {-seed value {} "the seed of the -unseen draw (a fixed default when not given)"}
    }
    help {Runs a direct ngspice .op of each full cell netlist for every state of
each chosen cell at the set corner (CI's fixed list), reads the written
Liberty back, prints each point: the surrogate's total (from the
Liberty) and its two parts (VDD's and the inputs' held high, S2.8, from
this session's predict), the direct run's total and two parts, the
error and the verdicts; then the worst error and the S4.1 verdict, and
the S2.8 verdict (each part against the direct part within the S4.1
limit); then the S4.2 comparison with the kit's shipped values
for the same when strings (median |error| per flavour and over all, with
a histogram); then S4.9: explain's split by mechanism (predict with the
card less predict with each card copy) against direct runs of the full
cell with the card and with each card copy, every state of each chosen
cell (each share not below -1 pW; each card copy judged against the card:
the same models, parameters and files read, but the mechanism's
parameters, which are 0), and each model's subthreshold slope from the tables against an
independent gate-voltage sweep; then the S4.4 check of each cell's function against a transient
run of its netlist.  With -unseen N, instead, N (cell, state, corner)
points drawn by the seed (S2.7).  Returns a dict with the verdicts.}
} {
    if {$unseen ne ""} {
        if {$lib ne ""} {
            ::otis::Error USAGE 108 "otis::verify: -unseen judges predict's values of the drawn cells, not a Liberty file; -lib does not go with it"
        }
        return [::otis::verify::unseen $unseen $seed]
    }
    if {$seed ne ""} {
        ::otis::Error USAGE 70 "otis::verify: -seed is the seed of the -unseen draw; give -unseen N with it"
    }
    set corner [::otis::kit::corner]
    ::otis::kit::require_spec_corner "otis::verify (CI's fixed list)"
    if {$lib eq ""} {set lib $::otis::written}
    if {$lib eq ""} {
        ::otis::Error ORDER 71 "no Liberty to judge: call otis::write_lib first or give -lib"
    }
    set cells [dict keys $::otis::cells]
    set entries [::otis::verify::entries $lib $cells]
    set runs [::otis::verify::direct_all]
    set direct [dict create]
    set parts [dict create]
    set sides {}
    set sides_rel {}
    dict for {cell items} $runs {
        foreach item $items {
            lassign $item state r
            set k [::otis::verify::key $state]
            dict set direct $cell $k [dict get $r power]
            dict set parts $cell $k $r
            lappend sides [expr {[dict get $r low_side_power] - [dict get $r power]}]
            lappend sides_rel [::otis::stats::relerr [dict get $r low_side_power] [dict get $r power]]
        }
    }
    set resolution [expr {abs([dict get [::otis::stats::worst $sides] value])}]
    set resolution_rel [expr {abs([dict get [::otis::stats::worst $sides_rel] value])}]
    set v41 [::otis::verify::s41 $entries $direct]
    # The surrogate's parts (S2.8) are those predict computed in this
    # session; the Liberty holds the total only.
    set surr [dict create]
    set residuals {}
    foreach cell $cells {
        if {![dict exists $::otis::predicted $cell]} continue
        foreach r [dict get $::otis::predicted $cell states] {
            dict set surr $cell [::otis::verify::key [dict get $r pins]] $r
            lappend residuals [dict get $r residual]
        }
    }
    set v28 [::otis::verify::parts $surr $parts]
    set pok [dict create]
    foreach p [dict get $v28 points] {
        set pk [list [dict get $p cell] [dict get $p key]]
        set was [expr {[dict exists $pok $pk] ? [dict get $pok $pk] : 1}]
        dict set pok $pk [expr {$was && [dict get $p ok]}]
    }
    set lines {}
    lappend lines "powers in pW; surrogate = this OTIS, direct = ngspice .op of the full netlist; VDD, in: the parts (S2.8)"
    lappend lines [format "%-22s %-18s %10s %10s %9s %10s %10s %9s %8s %-5s %s" \
        cell state surrogate surr_VDD surr_in direct direct_VDD direct_in err S4.1 S2.8]
    foreach p [dict get $v41 points] {
        set c [dict get $p cell]
        set k [dict get $p key]
        set r [dict get $parts $c $k]
        if {[dict exists $surr $c $k]} {
            set sv [format %.3f [dict get $surr $c $k vdd]]
            set si [format %.3f [dict get $surr $c $k inputs]]
            set pv [expr {[dict get $pok [list $c $k]] ? "ok" : "MISS"}]
        } else {
            lassign {- - MISSING} sv si pv
        }
        lappend lines [format "%-22s %-18s %10.3f %10s %9s %10.3f %10.3f %9.3f %+7.2f%% %-5s %s" \
            $c [dict get $p when] [dict get $p surrogate] $sv $si [dict get $p direct] \
            [dict get $r vdd] [dict get $r inputs] [expr {100 * [dict get $p rel]}] \
            [expr {[dict get $p ok] ? "ok" : "MISS"}] $pv]
    }
    set w [dict get $v41 worst]
    lappend lines [format "S4.1 worst error %+.2f%% (limit max(%g%%, %g pW) a point); %d miss(es); missing states: %s; verdict: %s" \
        [expr {100 * [dict get $w value]}] [expr {100 * [dict get $::otis::verify::limits s41_rel]}] \
        [dict get $::otis::verify::limits s41_abs_pW] [dict get $v41 misses] \
        [expr {[llength [dict get $v41 missing]] ? [dict get $v41 missing] : "none"}] [dict get $v41 verdict]]
    # The worst S4.1 error of each flavour (the error of greatest
    # magnitude, signed), in the order R, L, SL of those present.
    set byfl [dict create]
    foreach p [dict get $v41 points] {
        dict lappend byfl [dict get $::otis::cells [dict get $p cell] flavour] $p
    }
    set perfl {}
    set worst_fl [dict create]
    foreach fl {R L SL} {
        if {![dict exists $byfl $fl]} continue
        set pts [dict get $byfl $fl]
        set wf [::otis::stats::worst [lmap p $pts {dict get $p rel}]]
        set wp [lindex $pts [dict get $wf index]]
        dict set worst_fl $fl [dict create value [dict get $wf value] cell [dict get $wp cell] \
            when [dict get $wp when] states [llength $pts]]
        lappend perfl [format "%s %+.2f%% (%s %s, %d states)" $fl [expr {100 * [dict get $wf value]}] \
            [dict get $wp cell] [dict get $wp when] [llength $pts]]
    }
    lappend lines "S4.1 worst error by flavour: [join $perfl {; }]"
    lappend lines [format "S2.8 parts against the direct parts: worst VDD-part error %+.3f pW, worst inputs-part error %+.3f pW (limit max(%g%%, %g pW) a point); %d miss(es); missing states: %s; verdict: %s" \
        [dict get $v28 worst vdd value] [dict get $v28 worst inputs value] \
        [expr {100 * [dict get $::otis::verify::limits s41_rel]}] [dict get $::otis::verify::limits s41_abs_pW] \
        [dict get $v28 misses] [expr {[llength [dict get $v28 missing]] ? [dict get $v28 missing] : "none"}] \
        [dict get $v28 verdict]]
    if {[llength $residuals]} {
        lappend lines [format "surrogate: total - VDD part - inputs part at most %.3g pW in magnitude (what neither part takes: nodes two sources reach, and rounding)" \
            [expr {abs([dict get [::otis::stats::worst $residuals] value])}]]
    }
    lappend lines [format "direct read-out: the power read at the low side (VSS and the inputs held low, a run of its own) differs from the high side by at most %.3f pW, and by at most %.4f%% of a state's power" $resolution [expr {100 * $resolution_rel}]]
    set v42 [::otis::verify::s42 [::otis::verify::kit_pairs $entries [dict get $corner name]]]
    dict for {fl m} [dict get $v42 medians] {
        lappend lines [format "S4.2 %s: median |error| against the shipped values %.1f%% (limit %g%%)" $fl [expr {100 * $m}] [expr {100 * [dict get $::otis::verify::limits s42_median]}]]
        lappend lines [dict get $v42 histograms $fl]
    }
    lappend lines "S4.2 verdict: [dict get $v42 verdict]"
    # S4.9: explain's split by mechanism against direct runs with the
    # card copies, every state of every chosen cell.
    set v49 [::otis::verify::s49 [::otis::verify::mechanism_points $direct] [::otis::verify::s49_copies]]
    lappend lines {*}[::otis::verify::s49_lines $v49]
    puts [join $lines \n]
    # S4.9, its second sentence: the tables' subthreshold slope against an
    # independent gate-voltage sweep of each model (it prints its lines).
    set v49s [::otis::slope::check]
    # S4.4: the function written against a transient run of each netlist
    # (verify::function prints its verdict, message 79).
    # The transients run first in one batch, OTIS_JOBS at a time; the
    # checks then read them from the deck cache, one a cell.
    ::otis::verify::function_prefetch $cells $lib
    set v44 [dict create]
    foreach cell $cells {
        dict set v44 $cell [dict get [::otis::verify::function $cell $lib] verdict]
    }
    return [dict create s41 $v41 s28 $v28 s42 $v42 s44 $v44 s49 $v49 s49_slope $v49s direct $runs resolution_pW $resolution resolution_rel $resolution_rel \
        s41_flavours $worst_fl]
}
