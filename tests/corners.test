# corners.test -- CI's own checks at the corners off tt, ss and ff, and at
# a cold point of the user's own (issues 24, 30 and 31).
#
# Every other test file runs learn, predict and verify at tt (7nm_TT.pm,
# 0.7 V, 25 C), where a learn that ignored the corner's temperature, or
# its card, gave the same numbers.  Here a whole session runs at each of
# the specification's corners ss (7nm_SS.pm, 0.63 V, 100 C) and ff
# (7nm_FF.pm, 0.77 V, 0 C): card, VDD and temperature each differ from
# tt's.  Each is run on the eight cells of S1 (the kit's DFFASRHQNx1_R in
# place of ASYNC_DFFHx1: each class but DFFHQ, DFFLQ and SDFL, in R, L
# and SL): corner, cells, learn, predict, write_lib, verify, which judges
# S4.1 and S2.8 against its own direct runs at that corner, S4.2 against
# the kit's Liberty of that corner, S4.9 (the split, the card copies
# themselves, and the slopes) and S4.4.  OpenSTA reads every Liberty
# written at each corner (merged, per flavour, per cell) with no message,
# and Yosys maps a design of two flops (tests/cases/design/two_flops.v)
# onto the R Liberty of each.  The other 91 built cells at ss and ff are
# not judged here (UNMET.md, S5.2).
#
# The project's direct runs share its deck renderer with learn: a fault
# there moves both sides alike and S4.1 against them does not see it.  So
# predict is also judged against an independent reference
# (tests/cases/corners/reference.tcl: its own deck templates, the state
# written by a transient run, then .op; no code of the project), with
# S4.1's limit, on every state of DFFHQNx1_R at ss, at ff and at a cold
# point of the user's own (7nm_FF.pm, 0.7 V, -10 C: learn and predict run
# there, write_lib and verify do not, UNMET.md); and explain's split at
# ss is judged against the same reference run with card copies made here
# by this file (the kit's SS card with the mechanism's flags and current
# densities set to 0), with S4.9's limit.
#
# Planted faults (each patch applied to a copy of the project, run in a
# tclsh of its own on DFFHQNx1_ASAP7_75t_R):
#   tests/cases/faults/off_tt_learn_temp25.patch, off_tt_learn_tt_card.patch,
#     off_tt_direct_vdd07.patch: each must fail S4.1 at ss (learn's decks
#     at 25 C, learn with the TT card, the direct reference at 0.7 V);
#   tests/cases/faults/ff_render_temp0.patch (the deck renderer writes
#     ngspice's default 27 C for a temperature of 0 C, learn's decks and
#     the direct runs alike): S4.1 against the project's direct runs
#     passes under it; the reference comparison at ff must fail;
#   tests/cases/explain/s49_copy_from_tt.patch (the card copies of the SS
#     card made from the TT card): explain and S4.9 stop with OTIS-39;
#     s49_copy_from_tt_unchecked.patch (the same, card_copy's own check
#     taken out): S4.9 at ss must fail on the copies, and explain's split
#     against the reference must fail.

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::otis_test::tests s43_lib.tcl]
source [file join $::otis_test::tests cases corners reference.tcl]

namespace eval ::corners_test {
    variable cells {DFFHQNx1_ASAP7_75t_R DFFHQNx3_ASAP7_75t_R DFFLQNx1_ASAP7_75t_L DHLx1_ASAP7_75t_R DLLx1_ASAP7_75t_SL ICGx1_ASAP7_75t_R SDFHx1_ASAP7_75t_R ASYNC_DFFHx1_ASAP7_75t_R}
    variable dir [file join $::env(OTIS_RUN_DIR) corners]
    # The specification's corners off tt (S2.1), and the cold point.
    variable points {
        ss   {7nm_SS.pm 0.63 100}
        ff   {7nm_FF.pm 0.77 0}
        cold {7nm_FF.pm 0.7 -10}
    }
    # The cell judged against the independent reference, every state.
    variable ref_cell DFFHQNx1_ASAP7_75t_R
    variable sessions [dict create]
    file delete -force $dir
    file mkdir $dir
    # the s43 helpers' work folder: this file's own
    set ::otis_test::s43::tmp [file join $dir s43]
    file mkdir $::otis_test::s43::tmp
}

# The session at CORNER (ss or ff), on the eight cells: corner, cells,
# learn, predict, write_lib, verify.  Kept as {verify out error lib}; each
# test that needs it fails (never skips) when it did not run.
proc ::corners_test::session {corner} {
    variable sessions
    variable points
    variable cells
    variable dir
    lassign [dict get $points $corner] card vdd temp
    set lib [file join $dir otis_$corner.lib]
    set r [dict create verify {} out "" error "" lib $lib]
    if {[catch {
        lassign [::otis_test::capture [list apply {{corner card vdd temp cells lib} {
            otis::corner $corner -models $card -vdd $vdd -temp $temp
            otis::cells $cells
            otis::learn -stacks {1 2 3}
            otis::predict -states all
            otis::write_lib $lib
            otis::verify
        }} $corner $card $vdd $temp $cells $lib]] v out
        dict set r verify $v
        dict set r out $out
        puts $out
    } msg]} {
        dict set r error $msg
    }
    dict set sessions $corner $r
    return [dict get $r error]
}

# The states of the reference cell (DFFHQNx1: CLK, D, QN, each way) and
# the name of a state (dict pin -> 0/1) by which values are matched: its
# pins in dictionary order, "!PIN" where 0, joined by "&".
proc ::corners_test::ref_states {cell} {
    if {![string match DFFHQNx* $cell]} {error "corners.test: no reference states for $cell"}
    set out {}
    foreach c {0 1} {foreach d {0 1} {foreach q {0 1} {lappend out [dict create CLK $c D $d QN $q]}}}
    return $out
}
proc ::corners_test::when {st} {
    join [lmap p [lsort -dictionary [dict keys $st]] {expr {[dict get $st $p] ? $p : "!$p"}}] &
}

# The power of each state of CELL that predict gave in this process:
# dict when -> pW.
proc ::corners_test::predicted {cell} {
    set out [dict create]
    foreach rec [dict get $::otis::predicted $cell states] {
        set st [dict get $rec pins]
        dict set out [::corners_test::when $st] [dict get $rec power]
    }
    return $out
}

# The independent reference of every state of CELL at POINT (a name of
# points) with CARD (a path; the point's kit card when empty): dict
# when -> pW, made once a point and card (ngspice runs, tests/cases/
# corners/reference.tcl).  A state whose reference run fails is an error.
namespace eval ::corners_test {variable refs [dict create]}
proc ::corners_test::reference {point cell {card ""}} {
    variable refs
    variable points
    variable dir
    lassign [dict get $points $point] kitcard vdd temp
    if {$card eq ""} {set card [file join $::env(PDK_ROOT) asap7 models ngspice $kitcard]}
    set k [list $point $cell $card]
    if {[dict exists $refs $k]} {return [dict get $refs $k]}
    set out [dict create]
    set i 0
    foreach st [::corners_test::ref_states $cell] {
        set d [file join $dir ref $point [file rootname [file tail $card]] $cell [incr i]]
        file mkdir $d
        dict set out [::corners_test::when $st] [dict get [::reference::power $card $vdd $temp $cell $st $d] power_pW]
    }
    dict set refs $k $out
    return $out
}

# GOT (dict when -> pW) against WANT (the same states) within max(REL x
# |want|, ABS_PW) a state: dict {n N misses N worst {when err_pW rel}
# missing {when ...}}, the worst the error of greatest magnitude.
proc ::corners_test::judge {got want rel abs} {
    set n 0
    set misses 0
    set missing {}
    set worst {"" 0.0 0.0}
    dict for {when w} $want {
        if {![dict exists $got $when]} {lappend missing $when; continue}
        incr n
        set g [dict get $got $when]
        set e [expr {$g - $w}]
        if {abs($e) > max($rel * abs($w), $abs)} {incr misses}
        if {abs($e) >= abs([lindex $worst 1])} {
            set worst [list $when $e [expr {$w != 0 ? $e / $w : 0}]]
        }
    }
    return [dict create n $n misses $misses worst $worst missing $missing]
}

# The card copy of the kit card CARD with MECH switched off, made here (not
# by the project's card_copy): every flag and current density of the
# mechanism, as the specification names them for BSIM-CMG (S2.5: igcmod,
# igbmod; gidlmod and the junction current densities), set to 0 where the
# card sets it and added after each .model line where it does not.
proc ::corners_test::own_copy {card mech} {
    variable dir
    set params [dict get {
        gate {igcmod igbmod}
        junction {gidlmod jss jsd jsws jswd jswgs jswgd jtss jtsd jtssws jtsswd jtsswgs jtsswgd}
    } $mech]
    set out {}
    set lines [split [::otis_test::slurp $card] \n]
    # each model's block: its .model line up to the next
    set blocks {}
    set cur {}
    foreach line $lines {
        if {[regexp -nocase {^\s*\.model\s} $line] && [llength $cur]} {
            lappend blocks $cur
            set cur {}
        }
        lappend cur $line
    }
    lappend blocks $cur
    foreach b $blocks {
        set text [join $b \n]
        if {[regexp -nocase {^\s*\.model\s} [lindex $b 0]]} {
            set add {}
            foreach p $params {
                set re "(?i)(\\m$p\\s*=\\s*)\[-+0-9.eE]+"
                if {[regsub -all $re $text {\10} text] == 0} {lappend add "+ $p = 0"}
            }
            if {[llength $add]} {
                set text [join [linsert [split $text \n] 1 {*}$add] \n]
            }
        }
        lappend out $text
    }
    file mkdir [file join $dir own_copies]
    return [::otis_test::spit [file join $dir own_copies [file rootname [file tail $card]].no-$mech.pm] [join $out \n]]
}

# The decks of learn and verify at the corner set, as the product renders
# them: the card, the temperature and VDD of the corner.
proc ::corners_test::deck_terms {cardre tempre vdd} {
    set learn [otis::learn::device_deck nmos_rvt 2e-08 1 $otis::learn::nstep]
    set rec [dict get $::otis::cells DFFHQNx1_ASAP7_75t_R]
    set st [lindex [otis::netlist::cell_states [dict get $rec function]] 0]
    set nodes [otis::predict::solve_logic $rec $st]
    set direct [lindex [otis::verify::direct_deck $rec $st $nodes VDD] 0]
    set out {}
    foreach deck [list $learn $direct] {
        lappend out [regexp -line "^\\.include \".*/models/ngspice/$cardre\"\$" $deck] \
            [regexp -line "^\\.option temp=$tempre " $deck] [regexp "(\\m$vdd\\M|\\m$vdd )" $deck]
        # and ran: the deck cache has its folder
        lappend out [file isdirectory [file join [otis::decks::cache_dir] [otis::decks::hash $deck]]]
    }
    return $out
}

# Each Liberty file write_lib wrote at CORNER (the merged file, one a
# flavour, one a cell), read by OpenSTA alone: dict {files N problems
# {file {line ...} ...}}.
proc ::corners_test::sta_reads {corner} {
    variable dir
    set lib [file join $dir otis_$corner.lib]
    set files [list $lib {*}[glob -nocomplain [file join $dir otis_${corner}_*.lib]] \
        {*}[glob -nocomplain -directory [file rootname $lib].cells *.lib]]
    set problems [dict create]
    foreach f $files {
        set p [::otis_test::s43::sta_read $f]
        if {[llength $p]} {dict set problems [file tail $f] $p}
    }
    return [dict create files [llength $files] problems $problems]
}

# Yosys maps tests/cases/design/two_flops.v (two rising-edge flops) with
# the R Liberty written at CORNER and the kit's gates of that corner:
# dict {flops {cell ...} problems {...}}: each flop must land on a cell of
# that Liberty whose clocked_on is CLK (the rising edge), and nothing
# else may be a flop or a Yosys-internal cell.
proc ::corners_test::yosys_map {corner} {
    variable dir
    set lib [file join $dir otis_${corner}_R.lib]
    set net [::otis_test::s43::map_design two_flops.v two_flops $lib $corner two_flops_$corner {} {}]
    set info [::otis_test::s43::cell_info $lib]
    set comb {}
    foreach l [::otis_test::s43::comb_libs $corner] {lappend comb {*}[::otis_test::s43::lib_cells $l]}
    set flops {}
    set problems {}
    foreach inst [::otis_test::s43::instances $net] {
        lassign $inst type name conns
        if {[dict exists $info $type]} {
            set i [dict get $info $type]
            if {[dict get $i edge] ne "pos"} {lappend problems "$name: $type is not clocked on the rising edge"}
            if {![dict exists $conns [dict get $i clock]] || [dict get $conns [dict get $i clock]] ne "clk"} {
                lappend problems "$name: $type's clock pin is not on clk"
            }
            lappend flops $type
        } elseif {[string match {*$*} $type] || $type ni $comb} {
            lappend problems "$name: $type is neither a cell of the Liberty nor a kit gate"
        }
    }
    if {[regexp -all {\$_?(DFF|SDFF|DLATCH|dff|adff|sdff|dlatch)} [::otis_test::slurp $net]]} {
        lappend problems "a Yosys-internal flop is left"
    }
    return [dict create flops $flops problems $problems]
}

# explain's split at ss against the reference: each part (gate tunnelling,
# junction/GIDL) against the reference with the card less the reference
# with this file's own copy of the SS card (own_copy), S4.9's limit
# max(10%, 1 pW).  Dict mech -> judge's result; the copies are the
# project's when COPIES (dict mech -> explain parts by when) is given.
proc ::corners_test::split_judged {parts} {
    variable points
    variable ref_cell
    set card [file join $::env(PDK_ROOT) asap7 models ngspice [lindex [dict get $points ss] 0]]
    set full [reference ss $ref_cell]
    set out [dict create]
    foreach mech {gate junction} {
        set off [reference ss $ref_cell [own_copy $card $mech]]
        set want [dict create]
        dict for {when p} $full {dict set want $when [expr {$p - [dict get $off $when]}]}
        set got [dict create]
        dict for {when d} $parts {dict set got $when [dict get $d $mech]}
        dict set out $mech [judge $got $want 0.10 1.0]
    }
    return $out
}

# Predict's value of every state of the reference cell at POINT (the
# session set there) against the independent reference, S4.1's limit:
# judge's result, printed under NAME.
proc ::corners_test::ref_judged {point name} {
    variable ref_cell
    set j [judge [predicted $ref_cell] [reference $point $ref_cell] 0.05 1.0]
    puts "$name: $j"
    return $j
}

# ---- ss and ff: the same checks at each -----------------------------------------
# Each corner's session runs, then its tests (corners-CORNER-0 to 6 and
# corners-ref-CORNER) while it is the corner set; at ss also explain's
# split against the reference.  @C@ is the corner, @CARDRE@, @TEMPRE@,
# @VDDRE@ its card, temperature and VDD as the decks write them, @CARD@,
# @VDD@, @TEMP@ and @TEMPF@ as given and as the corner record keeps them.

foreach ::corners_test::c {ss ff} {
    set c $::corners_test::c
    corners_test::session $c
    lassign [dict get $::corners_test::points $c] card vdd temp
    set m [list @C@ $c @UC@ [string toupper $c] @CARD@ $card @VDD@ $vdd @TEMP@ $temp \
        @TEMPF@ [format %.1f $temp] @CARDRE@ [string map {. \\.} $card] \
        @TEMPRE@ [string map {. \\.} [format %.1f $temp]] @VDDRE@ [string map {. \\.} $vdd]]

    test corners-$c-0 "the session at $c ran: corner, cells, learn, predict, write_lib, verify" -body [string map $m {
        dict get $::corners_test::sessions @C@ error
    }] -result {}

    test corners-$c-1 "the point judged is $c and not tt in each of its terms: the corner record, and the text of the decks that learn and verify ran (card $card, temp=$temp, VDD $vdd V)" -body [string map $m {
        set cr $::otis::corner
        list [dict get $cr name] [dict get $cr card] [dict get $cr vdd] [dict get $cr temp] \
            {*}[corners_test::deck_terms {@CARDRE@} {@TEMPRE@} {@VDDRE@}]
    }] -result [string map $m {@C@ @CARD@ @VDD@ @TEMPF@ 1 1 1 1 1 1 1 1}]

    test corners-$c-2 "S4.1 at $c: every state of the eight cells (100), the Liberty written at $c against the direct runs at $c, within max(5%, 1 pW) a point" -body [string map $m {
        set v [dict get $::corners_test::sessions @C@ verify s41]
        set w [dict get $v worst]
        set p [lindex [dict get $v points] [dict get $w index]]
        puts [format "corners-@C@-2: S4.1 at @C@ worst %+.2f%% (%s %s)" [expr {100 * [dict get $w value]}] \
            [dict get $p cell] [dict get $p when]]
        list [dict get $v verdict] [llength [dict get $v points]] [dict get $v misses] [dict get $v missing]
    }] -result {pass 100 0 {}}

    test corners-$c-3 "S2.8 at $c: VDD's part and the inputs' part of each state against the direct run's" -body [string map $m {
        set v [dict get $::corners_test::sessions @C@ verify s28]
        list [dict get $v verdict] [dict get $v misses] [dict get $v missing]
    }] -result {pass 0 {}}

    test corners-$c-4 "at $c: S4.2 against the kit's [string toupper $c] Liberty (median per flavour and over all), S4.9 (the split, each share not below -1 pW, both card copies judged the card with their mechanism off; and the slopes) and S4.4 (each cell's function against a transient run)" -body [string map $m {
        set v [dict get $::corners_test::sessions @C@ verify]
        dict for {fl med} [dict get $v s42 medians] {
            puts [format "corners-@C@-4: S4.2 at @C@ %s median |error| %.1f%%" $fl [expr {100 * $med}]]
        }
        list [dict get $v s42 verdict] [dict get $v s49 verdict] [dict get $v s49 negatives] \
            [lsort [dict keys [dict get $v s49 copies]]] [lsort -unique [lmap cp [dict values [dict get $v s49 copies]] {dict get $cp ok}]] \
            [dict get $v s49_slope verdict] \
            [lsort -unique [dict values [dict get $v s44]]] [dict size [dict get $v s44]]
    }] -result {pass pass 0 {gate junction} 1 pass pass 8}

    test corners-$c-5 "the Liberty written at $c carries $c's header: nom_voltage $vdd, nom_temperature $temp, from the kit's [string toupper $c] Liberty" -body [string map $m {
        set t [::otis_test::slurp [file join $::corners_test::dir otis_@C@.lib]]
        list [regexp -line {^\s*nom_voltage : @VDDRE@;} $t] [regexp -line {^\s*nom_temperature : @TEMP@;} $t] \
            [regexp {SEQ_RVT_@UC@_nldm} $t]
    }] -result {1 1 1}

    test corners-$c-6 "S4.3 at $c: OpenSTA reads every Liberty written at $c (merged, per flavour, per cell: 12 files) with no warning or error; Yosys maps two rising-edge flops onto the R Liberty written at $c" -body [string map $m {
        set r [corners_test::sta_reads @C@]
        set y [corners_test::yosys_map @C@]
        puts "corners-@C@-6: yosys at @C@: [dict get $y flops]"
        list [dict get $r files] [dict get $r problems] [llength [dict get $y flops]] [dict get $y problems]
    }] -result {12 {} 2 {}}

    test corners-ref-$c "at $c, independent reference: predict's value of every state of DFFHQNx1_R against tests/cases/corners/reference.tcl (its own decks, no code of the project), within S4.1's max(5%, 1 pW)" -body [string map $m {
        set j [corners_test::ref_judged @C@ corners-ref-@C@]
        list [dict get $j n] [dict get $j misses] [dict get $j missing]
    }] -result {8 0 {}}

    if {$c eq "ss"} {
        test corners-ref-ss-split {at ss, independent reference: explain's split of every state of DFFHQNx1_R (gate tunnelling, junction/GIDL) against the reference with the SS card less the reference with a copy of it made by this file, within S4.9's max(10%, 1 pW)} -body {
            set parts [dict create]
            foreach rec [dict get $::otis::predicted $::corners_test::ref_cell states] {
                set st [dict get $rec pins]
                dict set parts [::corners_test::when $st] [dict get [otis::explain::of $::corners_test::ref_cell $st] power]
            }
            set r [corners_test::split_judged $parts]
            puts "corners-ref-ss-split: $r"
            lmap mech {gate junction} {list [dict get $r $mech n] [dict get $r $mech misses]}
        } -result {{8 0} {8 0}}
    }
}

# ---- a cold point of the user's own -------------------------------------------

test corners-ref-cold {at a cold point of the user's own (7nm_FF.pm, 0.7 V, -10 C): learn and predict run, and predict's value of every state of DFFHQNx1_R is within S4.1's max(5%, 1 pW) of the independent reference} -body {
    lassign [dict get $::corners_test::points cold] card vdd temp
    ::otis_test::capture [list apply {{card vdd temp cell} {
        otis::corner cold -models $card -vdd $vdd -temp $temp
        otis::cells [list $cell]
        otis::learn -stacks {1 2 3}
        otis::predict -states all
    }} $card $vdd $temp $::corners_test::ref_cell]
    set j [corners_test::ref_judged cold corners-ref-cold]
    list [dict get $::otis::corner temp] [dict get $j n] [dict get $j misses] [dict get $j missing]
} -result {-10.0 8 0 {}}

# ---- the judges of this file, on planted values -------------------------------

test corners-judge-1 {judge: one state just past max(5%, 1 pW), above or below, on the relative and the absolute term, the rest within: one miss; just within: none; a state missing is named} -body {
    set want [dict create a 100.0 b 10.0 c 50.0]
    set out {}
    foreach {k lim} {a 5.0 b 1.0} {
        foreach side {1 -1} {
            foreach f {1.000001 0.999999} {
                set got [dict create a 101.0 b 10.2 c 50.5]
                dict set got $k [expr {[dict get $want $k] + $side * $lim * $f}]
                lappend out [dict get [corners_test::judge $got $want 0.05 1.0] misses]
            }
        }
    }
    lappend out [dict get [corners_test::judge [dict create a 100.0 c 50.0] $want 0.05 1.0] missing]
} -result {1 0 1 0 1 0 1 0 b}

test corners-judge-2 {judge's worst is the error of greatest magnitude, signed, in both orders of the states} -body {
    set out {}
    foreach order {{a b c} {c b a}} {
        set want [dict create]
        set got [dict create]
        foreach k $order {
            dict set want $k 100.0
            dict set got $k [dict get {a 103.0 b 96.0 c 100.5} $k]
        }
        lappend out [lrange [dict get [corners_test::judge $got $want 0.05 1.0] worst] 0 1]
    }
    set out
} -result {{b -4.0} {b -4.0}}

test corners-copy-1 {this file's own card copy: every parameter of the mechanism is 0 in each of the SS card's models, the card's other lines unchanged} -body {
    set card [file join $::env(PDK_ROOT) asap7 models ngspice 7nm_SS.pm]
    set out {}
    foreach mech {gate junction} {
        set copy [corners_test::own_copy $card $mech]
        set f [otis::kit::card_flags $copy {nmos_lvt nmos_rvt nmos_slvt pmos_lvt pmos_rvt pmos_slvt}]
        set a [split [::otis_test::slurp $card] \n]
        set b [split [::otis_test::slurp $copy] \n]
        set kept [llength [lmap l $a {expr {$l in $b ? 1 : [continue]}}]]
        lappend out $mech [dict get $f mechanisms $mech on] [expr {$kept > 0.9 * [llength $a]}]
    }
    set out
} -result {gate 0 1 junction 0 1}

test corners-ref-garbled {the independent reference cannot run, so it is an error, never a value: a cell of no class it knows, a card that is not there, a state not whole, a state the function cannot hold (a transparent latch whose Q differs from D)} -body {
    set card [file join $::env(PDK_ROOT) asap7 models ngspice 7nm_FF.pm]
    set d [file join $::corners_test::dir ref garbled]
    file mkdir $d
    list [catch {::reference::power $card 0.77 0 INVx1_ASAP7_75t_R {A 0 Y 1} $d}] \
        [catch {::reference::power [file join $d nokit.pm] 0.77 0 DFFHQNx1_ASAP7_75t_R {CLK 0 D 0 QN 0} $d}] \
        [catch {::reference::power $card 0.77 0 DFFHQNx1_ASAP7_75t_R {CLK 0 D 0} $d}] \
        [catch {::reference::power $card 0.77 0 DHLx1_ASAP7_75t_R {CLK 1 D 1 Q 0} $d}]
} -result {1 1 1 1}

test corners-patch-0 {each patch that this file applies says in its first line that it is a deliberate test bug} -body {
    set bad {}
    foreach f {faults/off_tt_learn_temp25.patch faults/off_tt_learn_tt_card.patch faults/off_tt_direct_vdd07.patch
               faults/ff_render_temp0.patch explain/s49_copy_from_tt.patch explain/s49_copy_from_tt_unchecked.patch} {
        set ch [open [file join $::otis_test::tests cases $f]]
        set first [gets $ch]
        close $ch
        if {![regexp -nocase {^(a )?deliberate test bug} $first]} {lappend bad $f}
    }
    set bad
} -result {}

# ---- planted faults -----------------------------------------------------------
# A copy of the project with the patch, run in a tclsh of its own on
# DFFHQNx1_ASAP7_75t_R (8 states) at POINT.  KIND s41: learn, predict,
# write_lib, and S4.1 of the Liberty against the project's direct runs
# (verify's own procedures), with predict's values (totals).  KIND s49:
# learn, predict, S4.9 (the split against the direct runs, with the card
# copies judged), and explain's parts of each state (parts), each caught
# when it stops.  The deck cache is this run's (decks are named by their
# text and the content of the files they read).

proc ::corners_test::in_copy {patch point kind} {
    variable dir
    variable points
    variable ref_cell
    set path [file join $::otis_test::tests cases faults $patch]
    if {![file isfile $path]} {set path [file join $::otis_test::tests cases explain $patch]}
    set root [::otis_test::copy_project [file join $dir copies] $path]
    lassign [dict get $points $point] card vdd temp
    set script [string map [list @RUN@ [list [file join $root tests run]] @CACHE@ [list $::env(OTIS_CACHE)] \
            @POINT@ $point @CARD@ $card @VDD@ $vdd @TEMP@ $temp @KIND@ $kind @CELL@ $ref_cell] {
        set ::env(OTIS_RUN_DIR) @RUN@
        set ::env(OTIS_CACHE) @CACHE@
        package require otis
        set cell @CELL@
        set out {}
        set r [catch {
            otis::corner @POINT@ -models @CARD@ -vdd @VDD@ -temp @TEMP@
            otis::cells [list $cell]
            otis::learn -stacks {1 2 3}
            otis::predict -states all
            set totals {}
            foreach rec [dict get $::otis::predicted $cell states] {
                lappend totals [dict get $rec pins] [dict get $rec power]
            }
            lappend out totals $totals
            set direct [dict create]
            dict for {c items} [otis::verify::direct_all VDD] {
                foreach item $items {
                    lassign $item st d
                    dict set direct $c [otis::verify::key $st] [dict get $d power]
                }
            }
            if {"@KIND@" eq "s41"} {
                set lib [otis::write_lib [file join @RUN@ otis_@POINT@.lib]]
                set v [otis::verify::s41 [otis::verify::entries $lib [list $cell]] $direct]
                lappend out verdict [dict get $v verdict] misses [dict get $v misses] \
                    points [llength [dict get $v points]] worst [format %+.1f%% [expr {100 * [dict get $v worst value]}]]
            } else {
                if {[catch {otis::verify::s49 [otis::verify::mechanism_points $direct] [otis::verify::s49_copies]} v]} {
                    lappend out s49 [list error $v]
                } else {
                    set bad [llength [lsearch -all [lmap c [dict values [dict get $v copies]] {dict get $c ok}] 0]]
                    lappend out s49 [list verdict [dict get $v verdict] misses [dict get $v misses] \
                        negatives [dict get $v negatives] bad_copies $bad]
                }
                set parts {}
                if {[catch {
                    foreach rec [dict get $::otis::predicted $cell states] {
                        lappend parts [dict get $rec pins] [dict get [otis::explain::of $cell [dict get $rec pins]] power]
                    }
                } m]} {
                    set parts [list error $m]
                }
                lappend out parts $parts
            }
        } msg]
        if {$r} {lappend out error $msg}
        puts [list {*}$out]
    }]
    return [::otis_test::run_in $root $script]
}

# The totals of an in_copy result (pins -> pW) keyed by when.
proc ::corners_test::by_when {pairs} {
    set out [dict create]
    foreach {st v} $pairs {dict set out [::corners_test::when $st] $v}
    return $out
}

test corners-fault-1 {off_tt_learn_temp25.patch (learn's decks at 25 C whatever the corner): S4.1 at ss fails on DFFHQNx1_R, by values} -body {
    set r [corners_test::in_copy off_tt_learn_temp25.patch ss s41]
    puts "corners-fault-1: [dict remove $r totals]"
    list [dict get $r verdict] [expr {[dict get $r misses] > 0}] [dict get $r points]
} -result {fail 1 8}

test corners-fault-2 {off_tt_learn_tt_card.patch (learn's decks with 7nm_TT.pm where the corner names 7nm_SS.pm): S4.1 at ss fails on DFFHQNx1_R, by values} -body {
    set r [corners_test::in_copy off_tt_learn_tt_card.patch ss s41]
    puts "corners-fault-2: [dict remove $r totals]"
    list [dict get $r verdict] [expr {[dict get $r misses] > 0}] [dict get $r points]
} -result {fail 1 8}

test corners-fault-3 {off_tt_direct_vdd07.patch (the direct reference at 0.7 V whatever the corner): S4.1 at ss fails on DFFHQNx1_R, by values} -body {
    set r [corners_test::in_copy off_tt_direct_vdd07.patch ss s41]
    puts "corners-fault-3: [dict remove $r totals]"
    list [dict get $r verdict] [expr {[dict get $r misses] > 0}] [dict get $r points]
} -result {fail 1 8}

test corners-fault-4 {ff_render_temp0.patch (every deck rendered at ngspice's default 27 C where the corner says 0 C): S4.1 against the project's own direct runs passes (both sides moved), predict against the independent reference at ff fails on every state} -body {
    set r [corners_test::in_copy ff_render_temp0.patch ff s41]
    set j [corners_test::judge [corners_test::by_when [dict get $r totals]] [corners_test::reference ff $::corners_test::ref_cell] 0.05 1.0]
    puts "corners-fault-4: [dict remove $r totals]; against the reference: $j"
    list [dict get $r verdict] [dict get $j n] [dict get $j misses]
} -result {pass 8 8}

test corners-fault-5 {s49_copy_from_tt.patch (the SS card's copies made from the TT card): card_copy's own check stops S4.9 and explain at ss with OTIS-39} -body {
    set r [corners_test::in_copy s49_copy_from_tt.patch ss s49]
    puts "corners-fault-5: [dict remove $r totals]"
    list [string match {OTIS-39: card copy * is not card *7nm_SS.pm with *} [lindex [dict get $r s49] 1]] \
        [string match {OTIS-39: *} [lindex [dict get $r parts] 1]]
} -result {1 1}

test corners-fault-6 {s49_copy_from_tt_unchecked.patch (the same copies, card_copy's own check taken out): S4.9 at ss fails on the copies themselves (both not the card with their mechanism off) and on shares below -1 pW; explain stops with OTIS-180 (a part below -1 pW) or, where it gives a split, its split misses the independent reference} -body {
    set r [corners_test::in_copy s49_copy_from_tt_unchecked.patch ss s49]
    puts "corners-fault-6: [dict remove $r totals]"
    set s [dict get $r s49]
    set parts [dict get $r parts]
    if {[lindex $parts 0] eq "error"} {
        set caught [string match "OTIS-180: *" [lindex $parts 1]]
    } else {
        set split [corners_test::split_judged [corners_test::by_when $parts]]
        puts "corners-fault-6: against the reference: $split"
        set caught [expr {[dict get $split gate misses] + [dict get $split junction misses] > 0}]
    }
    list [dict get $s verdict] [dict get $s bad_copies] [expr {[dict get $s negatives] > 0}] $caught
} -result {fail 2 1 1}

file delete -force [file join $::corners_test::dir copies]
cleanupTests
