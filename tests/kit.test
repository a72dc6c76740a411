# kit.test -- otis::corner (the specification, S2.1), otis::cells (S2.2,
# S3), the netlist reader, the kit root, the command documentation, and
# the tool checks of .ci/run.
#
# Every error must be an OTIS error (errorcode starting with OTIS) whose
# message names the bad value.  OTIS finds the kit as $PDK_ROOT/asap7
# only: a test that needs another kit points PDK_ROOT at a made-up folder
# named 'nokit' or at the fixture kit tests/cases/kit (a made-up card, a
# placeholder OSDI file and a one-cell netlist, written for these tests),
# and restores PDK_ROOT after.  The garbled netlists are small files
# written for these tests in tests/cases/netlists/.

source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval ::kit_test {
    variable cases [file join $::otis_test::tests cases netlists]
    variable s1 {DFFHQNx1_ASAP7_75t_R DFFHQNx3_ASAP7_75t_R DFFLQNx1_ASAP7_75t_L
        DHLx1_ASAP7_75t_R DLLx1_ASAP7_75t_SL ICGx1_ASAP7_75t_R
        SDFHx1_ASAP7_75t_R ASYNC_DFFHx1_ASAP7_75t_R}

    # "errorcode | message" of SCRIPT run in the caller, or "no error: ..."
    proc err {script} {
        if {[catch {uplevel 1 $script} msg opts]} {
            return "[dict get $opts -errorcode] | $msg"
        }
        return "no error: $msg"
    }

    # Run SCRIPT in the caller with PDK_ROOT set to ROOT; PDK_ROOT is
    # restored after, also when SCRIPT fails.
    proc with_pdk_root {root script} {
        set saved $::env(PDK_ROOT)
        set ::env(PDK_ROOT) $root
        try {
            uplevel 1 $script
        } finally {
            set ::env(PDK_ROOT) $saved
        }
    }

    # The tt corner of the specification's values (S4), the one every
    # valid call below uses.
    proc tt {args} {
        set opts [dict create -models 7nm_TT.pm -vdd 0.7 -temp 25]
        foreach {k v} $args {dict set opts $k $v}
        return [otis::corner tt {*}$opts]
    }
}

# ---- otis::corner: errors name the bad value ----------------------------

test kit-corner-1 {the tt corner of the specification's values (S4) is accepted} -body {
    set c [kit_test::tt]
    list [dict get $c card] [dict get $c vdd] [dict get $c temp] \
        [file exists [dict get $c models]]
} -result {7nm_TT.pm 0.7 25.0 1}

test kit-corner-2 {unknown card: OTIS CARD error naming the card} -body {
    kit_test::err {kit_test::tt -models 7nm_XX.pm}
} -match glob -result {OTIS CARD 11 | *'7nm_XX.pm'*}

test kit-corner-3 {a card given as a path that does not exist is unknown too} -body {
    kit_test::err {kit_test::tt -models /nonexistent/otis/7nm_TT.pm}
} -match glob -result {OTIS CARD 11 | */nonexistent/otis/7nm_TT.pm*}

test kit-corner-4 {kit not on the machine (PDK_ROOT -> an empty folder nokit)} -setup {
    set nokit [file join $::env(OTIS_RUN_DIR) kit_test nokit]
    file delete -force $nokit
    file mkdir $nokit
} -body {
    kit_test::with_pdk_root $nokit {kit_test::err {kit_test::tt}}
} -cleanup {
    file delete -force [file dirname $nokit]
} -match glob -result {OTIS KIT 10 | *'*nokit/asap7'*}

test kit-corner-5 {kit under a PDK_ROOT named nokit that does not exist at all} -setup {
    set nokit [file join $::env(OTIS_RUN_DIR) kit_test nokit]
    file delete -force $nokit
} -body {
    kit_test::with_pdk_root $nokit {
        list [file exists $nokit] [kit_test::err {kit_test::tt}] \
            [kit_test::err {otis::cells {DFFHQNx1_ASAP7_75t_R}}]
    }
} -match glob -result {0 {OTIS KIT 10 | *'*nokit/asap7'*} {OTIS KIT 10 | *'*nokit/asap7'*}}

test kit-corner-6 {the kit is found again once PDK_ROOT is restored} -body {
    dict get [kit_test::tt] card
} -result 7nm_TT.pm

test kit-corner-7 {non-numeric VDD names the value} -body {
    kit_test::err {kit_test::tt -vdd abc}
} -match glob -result {OTIS VALUE 16 | *'abc'*}

test kit-corner-8 {VDD with a unit glued on is non-numeric} -body {
    kit_test::err {kit_test::tt -vdd 0.7V}
} -match glob -result {OTIS VALUE 16 | *'0.7V'*}

test kit-corner-9 {zero VDD names the value} -body {
    kit_test::err {kit_test::tt -vdd 0}
} -match glob -result {OTIS VALUE 16 | *'0'*}

test kit-corner-10 {negative VDD names the value} -body {
    kit_test::err {kit_test::tt -vdd -0.7}
} -match glob -result {OTIS VALUE 16 | *'-0.7'*}

test kit-corner-11 {VDD NaN is not a number of volts: OTIS error naming it} -body {
    # otis::kit::finite refuses NaN before VDD is compared with 0.
    kit_test::err {kit_test::tt -vdd NaN}
} -match glob -result {OTIS VALUE 16 | *'NaN'*}

test kit-corner-12 {VDD Inf (or 1e400) is no supply: OTIS error naming it} -body {
    # otis::kit::finite refuses both (1e400 reads as Inf in Tcl).
    list [kit_test::err {kit_test::tt -vdd Inf}] [kit_test::err {kit_test::tt -vdd 1e400}]
} -match glob -result {{OTIS VALUE 16 | *'Inf'*} {OTIS VALUE 16 | *'1e400'*}}

test kit-corner-13 {temperature -55.1 C fails, naming it} -body {
    kit_test::err {kit_test::tt -temp -55.1}
} -match glob -result {OTIS VALUE 17 | *'-55.1'*}

test kit-corner-14 {temperature 150.1 C fails, naming it} -body {
    kit_test::err {kit_test::tt -temp 150.1}
} -match glob -result {OTIS VALUE 17 | *'150.1'*}

test kit-corner-15 {temperatures -55 and 150 C (the limits) pass} -body {
    list [dict get [kit_test::tt -temp -55] temp] [dict get [kit_test::tt -temp 150] temp]
} -cleanup {
    kit_test::tt
} -result {-55.0 150.0}

test kit-corner-16 {non-numeric temperature names the value} -body {
    kit_test::err {kit_test::tt -temp warm}
} -match glob -result {OTIS VALUE 17 | *'warm'*}

test kit-corner-17 {temperature NaN: OTIS error naming it} -body {
    # otis::kit::finite refuses NaN before the range -55..150 C is checked.
    kit_test::err {kit_test::tt -temp NaN}
} -match glob -result {OTIS VALUE 17 | *'NaN'*}

test kit-corner-18 {unknown option names the option} -body {
    kit_test::err {otis::corner tt -models 7nm_TT.pm -vdd 0.7 -temp 25 -volts 0.7}
} -match glob -result {OTIS USAGE 2 | *'-volts'*}

test kit-corner-19 {missing required option names the option} -body {
    list [kit_test::err {otis::corner tt -models 7nm_TT.pm -vdd 0.7}] \
        [kit_test::err {otis::corner tt -vdd 0.7 -temp 25}] \
        [kit_test::err {otis::corner tt -models 7nm_TT.pm -temp 25}]
} -match glob -result {{OTIS USAGE 5 | *'-temp'*} {OTIS USAGE 5 | *'-models'*} {OTIS USAGE 5 | *'-vdd'*}}

test kit-corner-20 {an option with no value names the option} -body {
    kit_test::err {otis::corner tt -models 7nm_TT.pm -vdd 0.7 -temp}
} -match glob -result {OTIS USAGE 3 | *'-temp'*}

test kit-corner-21 {missing corner name is a usage error (USAGE 4)} -body {
    kit_test::err {otis::corner -models 7nm_TT.pm -vdd 0.7 -temp 25}
} -match glob -result {OTIS USAGE 4 | *}

test kit-corner-21b {missing corner name: the argument count is checked (USAGE 4)} -body {
    # ParseArgs counts as required every declared positional not written
    # ?name?: corner has one (NAME) and cells one (LIST), so a call with
    # none is USAGE 4 before the command's own checks run.
    list [kit_test::err {otis::corner -models 7nm_TT.pm -vdd 0.7 -temp 25}] \
        [kit_test::err {otis::cells}]
} -match glob -result {{OTIS USAGE 4 | *expected 1*} {OTIS USAGE 4 | *expected 1*}}

test kit-corner-22 {every corner error's code starts with OTIS} -body {
    set bad {}
    foreach args {
        {-models 7nm_XX.pm} {-vdd abc} {-vdd 0} {-vdd -0.7}
        {-temp -55.1} {-temp 150.1} {-volts 1}
    } {
        if {![catch {kit_test::tt {*}$args} msg opts]} {
            lappend bad "$args: no error"
        } elseif {[lindex [dict get $opts -errorcode] 0] ne "OTIS" || ![string match OTIS-* $msg]} {
            lappend bad "$args: [dict get $opts -errorcode] $msg"
        }
    }
    set bad
} -result {}

test kit-corner-23 {a failed corner call leaves the corner set before unchanged} -body {
    kit_test::tt
    catch {kit_test::tt -vdd 0}
    catch {kit_test::tt -models 7nm_XX.pm}
    list [dict get $::otis::corner vdd] [dict get $::otis::corner card]
} -result {0.7 7nm_TT.pm}

# ---- otis::cells: the names of the specification's S1 -----------------------

test kit-cells-1 {the S1 list: the three flip-flops are confirmed, the five others left out} -setup {
    kit_test::tt
} -body {
    lassign [::otis_test::capture {otis::cells $kit_test::s1}] confirmed out
    list $confirmed [dict keys $::otis::cells]
} -result {{DFFHQNx1_ASAP7_75t_R DFFHQNx3_ASAP7_75t_R DFFLQNx1_ASAP7_75t_L} {DFFHQNx1_ASAP7_75t_R DFFHQNx3_ASAP7_75t_R DFFLQNx1_ASAP7_75t_L}}

test kit-cells-2 {the S1 list: exactly one report line for each of the five others, none for a confirmed cell} -setup {
    kit_test::tt
} -body {
    lassign [::otis_test::capture {otis::cells $kit_test::s1}] confirmed out
    set lines [split [string trim $out \n] \n]
    set counts {}
    foreach name $kit_test::s1 {
        lappend counts $name [llength [lsearch -all $lines "*$name*"]]
    }
    list [llength $lines] $counts
} -result {5 {DFFHQNx1_ASAP7_75t_R 0 DFFHQNx3_ASAP7_75t_R 0 DFFLQNx1_ASAP7_75t_L 0 DHLx1_ASAP7_75t_R 1 DLLx1_ASAP7_75t_SL 1 ICGx1_ASAP7_75t_R 1 SDFHx1_ASAP7_75t_R 1 ASYNC_DFFHx1_ASAP7_75t_R 1}}

test kit-cells-3 {each report line says the cell is left out} -setup {
    kit_test::tt
} -body {
    lassign [::otis_test::capture {otis::cells $kit_test::s1}] confirmed out
    set bad {}
    foreach line [split [string trim $out \n] \n] {
        if {![string match OTIS-* $line] || ![string match "*left out*" $line]} {
            lappend bad $line
        }
    }
    set bad
} -result {}

test kit-cells-4 {ASYNC_DFFHx1: not in the kit; the line names DFFASRHQNx1_ASAP7_75t_R} -setup {
    kit_test::tt
} -body {
    lassign [::otis_test::capture {otis::cells $kit_test::s1}] confirmed out
    set line [lsearch -inline [split $out \n] *ASYNC_DFFHx1_ASAP7_75t_R*]
    list [string match "*not in the kit*" $line] \
        [string match *DFFASRHQNx1_ASAP7_75t_R* $line] \
        [expr {"ASYNC_DFFHx1_ASAP7_75t_R" in [otis::netlist::subckts [otis::kit::netlist R]]}] \
        [expr {"DFFASRHQNx1_ASAP7_75t_R" in [otis::netlist::subckts [otis::kit::netlist R]]}]
} -result {1 1 0 1}

test kit-cells-5 {the seven S1 names other than ASYNC_DFFHx1 are in the kit, each in its flavour's netlist} -body {
    set out {}
    foreach name [lrange $kit_test::s1 0 end-1] {
        set f [otis::kit::flavour $name]
        lappend out [expr {$name in [otis::netlist::subckts [otis::kit::netlist $f]]}]
    }
    set out
} -result {1 1 1 1 1 1 1}

test kit-cells-6 {an empty list errors} -setup {
    kit_test::tt
} -body {
    kit_test::err {otis::cells {}}
} -match glob -result {OTIS USAGE 31 | *}

test kit-cells-7 {a name without a flavour suffix is reported and left out} -setup {
    kit_test::tt
} -body {
    lassign [::otis_test::capture {otis::cells {DFFHQNx1_ASAP7_75t_R DFFHQNx1}}] confirmed out
    list $confirmed [llength [split [string trim $out \n] \n]] [string match *DFFHQNx1* $out]
} -result {DFFHQNx1_ASAP7_75t_R 1 1}

test kit-cells-8 {the confirmed cell's record: pins, 24 devices, flavour R} -setup {
    kit_test::tt
    ::otis_test::capture {otis::cells {DFFHQNx1_ASAP7_75t_R}}
} -body {
    set rec [dict get $::otis::cells DFFHQNx1_ASAP7_75t_R]
    list [dict get $rec pins] [llength [dict get $rec devices]] [dict get $rec flavour]
} -result {{CLK D QN VDD VSS} 24 R}

# ---- classes by function (S3) --------------------------------------------

test kit-class-1 {the class of a name: DFFHQx4 is DFFHQ (not DFFHQN), and so on; other names have none} -body {
    lmap c {DFFHQNx1_ASAP7_75t_R DFFHQNx3_ASAP7_75t_SL DFFHQx4_ASAP7_75t_L DFFLQNx2_ASAP7_75t_R DFFLQx4_ASAP7_75t_SL
            DHLx1_ASAP7_75t_R SDFHx1_ASAP7_75t_R ICGx1_ASAP7_75t_R DFFHQNx1 DFFHQN_ASAP7_75t_R} {otis::netlist::class $c}
} -result {DFFHQN DFFHQN DFFHQ DFFLQN DFFLQ {} {} {} {} {}}

test kit-class-2 {the kit cells of the built classes (CI's list) are the 24 flip-flops, named here, R then L then SL} -body {
    set want {}
    foreach f {R L SL} {
        foreach c {DFFHQNx1 DFFHQNx2 DFFHQNx3 DFFHQx4 DFFLQNx1 DFFLQNx2 DFFLQNx3 DFFLQx4} {
            lappend want ${c}_ASAP7_75t_$f
        }
    }
    set all {}
    foreach f {R L SL} {
        foreach c [otis::netlist::kit_sequential $f] {
            if {[otis::netlist::class $c] ne ""} {lappend all $c}
        }
    }
    list [expr {[otis::netlist::kit_built] eq $want}] [expr {$::otis_test::built eq $want}] \
        [expr {[lsort $all] eq [lsort $want]}] [otis::netlist::kit_built SL]
} -result {1 1 1 {DFFHQNx1_ASAP7_75t_SL DFFHQNx2_ASAP7_75t_SL DFFHQNx3_ASAP7_75t_SL DFFHQx4_ASAP7_75t_SL DFFLQNx1_ASAP7_75t_SL DFFLQNx2_ASAP7_75t_SL DFFLQNx3_ASAP7_75t_SL DFFLQx4_ASAP7_75t_SL}}

test kit-class-3 {a name of the DFFHQ class whose netlist pins are a QN flop's: NETLIST 29 naming the cell, its class and both pin lists} -body {
    kit_test::with_pdk_root [file join $::otis_test::tests cases kit] {
        kit_test::err {otis::cells {DFFHQx9_ASAP7_75t_R}}
    }
} -cleanup {
    kit_test::tt
} -result {OTIS NETLIST 29 | OTIS-29: DFFHQx9_ASAP7_75t_R: its name gives class DFFHQ (positive-edge D flip-flop, Q output) with pins 'CLK D Q VDD VSS', but its netlist's pins are 'CLK D QN VDD VSS'}

test kit-class-4 {each class's Liberty view: edge, data sense, output function} -body {
    lmap c {DFFHQN DFFHQ DFFLQN DFFLQ} {
        set fn [dict get $otis::netlist::classes $c]
        list $c [dict get $fn seq] [dict get $fn outputs] [dict get $fn states]
    }
} -result {{DFFHQN {ff {IQ IQN} clocked_on CLK next_state D} {QN IQN} {CLK D QN}} {DFFHQ {ff {IQ IQN} clocked_on CLK next_state D} {Q IQ} {CLK D Q}} {DFFLQN {ff {IQ IQN} clocked_on !CLK next_state D} {QN IQN} {CLK D QN}} {DFFLQ {ff {IQ IQN} clocked_on !CLK next_state D} {Q IQ} {CLK D Q}}}

test kit-class-5 {a name not in the kit whose nearest kit cell is of a built class: that cell is characterised in its place, the line says so} -setup {
    kit_test::tt
} -body {
    lassign [::otis_test::capture {otis::cells {DFFLQNx9_ASAP7_75t_L DFFLQNx1_ASAP7_75t_L}}] confirmed out
    set lines [split [string trim $out \n] \n]
    list $confirmed [llength $lines] \
        [string match "OTIS-33: DFFLQNx9_ASAP7_75t_L: not in the kit (asap7sc7p5t_28_L.cdl); characterised in its place: DFFLQNx1_ASAP7_75t_L (*)" [lindex $lines 0]]
} -result {DFFLQNx1_ASAP7_75t_L 1 1}

# The class of each flop read here from the kit's plain netlists, apart
# from the product's class table and name patterns: the flops are the
# subckts named DFF* whose pins are CLK, D, one output (Q or QN) and the
# two supplies; the flavour is the threshold flavour of the models its
# transistors use (rvt R, lvt L, slvt SL); the output is the pin's name;
# the edge is read off the transistors: ckn is the drain of the n device
# that CLK gates with its source on VSS (!CLK), ckb the drain of the n
# device that ckn gates with its source on VSS (CLK); the n device that
# D gates (its source on VSS) feeds the master through the n device on
# its drain, whose gate is ckn (the master takes D while CLK is low: it
# stores on the rising edge, clocked_on CLK) or ckb (falling edge,
# clocked_on !CLK).
proc ::kit_test::flops_read {} {
    set out [dict create]
    foreach f {R L SL} {
        set path [file join $::env(PDK_ROOT) asap7 netlist asap7sc7p5t_28_$f.cdl]
        set cell ""
        foreach line [split [::otis_test::slurp $path] \n] {
            set line [string trim $line]
            if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> name pins]} {
                set sig [lsearch -all -inline -not -regexp $pins {^(VDD|VSS)$}]
                if {[string match DFF* $name] && [lrange $sig 0 1] eq {CLK D} && [llength $sig] == 3
                        && [lindex $sig 2] in {Q QN} && "VDD" in $pins && "VSS" in $pins} {
                    set cell $name
                    set out_pin [lindex $sig 2]
                    set devs {}
                }
                continue
            }
            if {$cell eq ""} continue
            if {[regexp -nocase {^\.ends} $line]} {
                dict set out $cell [list $devs $out_pin $f]
                set cell ""
                continue
            }
            if {[regexp {^(M\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $line -> n d g s b model]} {
                lappend devs [list $n $d $g $s $b $model]
            }
        }
    }
    set res [dict create]
    dict for {cell v} $out {
        lassign $v devs out_pin file_fl
        set vts [lsort -unique [lmap dv $devs {regsub {^[np]mos_} [lindex $dv 5] {}}]]
        set fl [expr {[llength $vts] == 1 ? [dict get {rvt R lvt L slvt SL} [lindex $vts 0]] : "mixed $vts"}]
        # n devices as {drain gate source}
        set nd [lmap dv $devs {expr {[string match nmos* [lindex $dv 5]] ? [lrange $dv 1 3] : [continue]}}]
        set ckn [lsearch -all -inline -index 1 [lsearch -all -inline -index 2 $nd VSS] CLK]
        set ckn [expr {[llength $ckn] == 1 ? [lindex $ckn 0 0] : "?"}]
        set ckb [lsearch -all -inline -index 1 [lsearch -all -inline -index 2 $nd VSS] $ckn]
        set ckb [expr {[llength $ckb] == 1 ? [lindex $ckb 0 0] : "?"}]
        set din [lsearch -all -inline -index 1 [lsearch -all -inline -index 2 $nd VSS] D]
        set edge ?
        if {[llength $din] == 1} {
            set x [lindex $din 0 0]
            set feed [lsearch -all -inline -index 2 $nd $x]
            if {[llength $feed] == 1} {
                set g [lindex $feed 0 1]
                set edge [expr {$g eq $ckn ? "CLK" : ($g eq $ckb ? "!CLK" : "?")}]
            }
        }
        dict set res $cell [list $fl $out_pin $edge]
    }
    return $res
}

test kit-class-6 {every one of the 24 flip-flops is confirmed, with the flavour, output pin and clock edge read here from its netlist} -setup {
    kit_test::tt
} -body {
    set read [::kit_test::flops_read]
    lassign [::otis_test::capture {otis::cells $::otis_test::built}] confirmed out
    set bad {}
    set edges {}
    dict for {c want} $read {
        if {![dict exists $::otis::cells $c]} {lappend bad "$c: not confirmed"; continue}
        set rec [dict get $::otis::cells $c]
        set fn [dict get $rec function]
        set outs [lmap {p d} [dict get $fn pins] {expr {$d eq "output" ? $p : [continue]}}]
        set got [list [dict get $rec flavour] [join $outs] [dict get $fn seq clocked_on]]
        if {$got ne $want} {lappend bad "$c: $got, read $want"}
        dict incr edges [lindex $want 2]
    }
    list [dict size $read] [llength $confirmed] [expr {[lsort $confirmed] eq [lsort [dict keys $read]]}] \
        [string trim $out] $edges $bad
} -result {24 24 1 {} {CLK 12 !CLK 12} {}}

# ---- netlist::parse on garbled netlists ------------------------------------

test kit-netlist-1 {control: a small inverter with a continuation line is read} -body {
    set rec [otis::netlist::parse [file join $kit_test::cases inverter.cdl] OTIS_TEST_INV]
    set out [list [dict get $rec pins]]
    foreach dev [dict get $rec devices] {
        lappend out [dict get $dev name] [dict get $dev type] [dict get $dev model] \
            [dict get $dev nfin] [format %.3g [dict get $dev l]]
    }
    set out
} -result {{A Y VDD VSS} MN1 n nmos_rvt 1 2e-08 MP1 p pmos_rvt 2 2e-08}

test kit-netlist-2 {a transistor line too short} -body {
    kit_test::err {otis::netlist::parse [file join $kit_test::cases short_line.cdl] OTIS_TEST_SHORT}
} -match glob -result {OTIS NETLIST 23 | *too short*MP1*}

test kit-netlist-3 {an unknown model names it} -body {
    kit_test::err {otis::netlist::parse [file join $kit_test::cases unknown_model.cdl] OTIS_TEST_MODEL}
} -match glob -result {OTIS NETLIST 24 | *'nmos_xvt'*}

test kit-netlist-4 {a missing nfin names the device} -body {
    kit_test::err {otis::netlist::parse [file join $kit_test::cases missing_nfin.cdl] OTIS_TEST_NFIN}
} -match glob -result {OTIS NETLIST 25 | *MP1*nfin*}

test kit-netlist-5 {no .ENDS} -body {
    kit_test::err {otis::netlist::parse [file join $kit_test::cases no_ends.cdl] OTIS_TEST_NOENDS}
} -match glob -result {OTIS NETLIST 26 | *OTIS_TEST_NOENDS*.ENDS*}

test kit-netlist-6 {an unreadable value l=2x names it} -body {
    kit_test::err {otis::netlist::parse [file join $kit_test::cases bad_value.cdl] OTIS_TEST_VALUE}
} -match glob -result {OTIS NETLIST 20 | *'2x'*}

test kit-netlist-7 {a cell not in the file errors, naming the cell} -body {
    kit_test::err {otis::netlist::parse [file join $kit_test::cases inverter.cdl] OTIS_TEST_NAND}
} -match glob -result {OTIS CELL 27 | *'OTIS_TEST_NAND'*}

test kit-netlist-8 {a netlist file that does not exist errors} -body {
    kit_test::err {otis::netlist::parse [file join $kit_test::cases nosuch.cdl] OTIS_TEST_INV}
} -match glob -result {OTIS NETLIST 21 | *nosuch.cdl*}

test kit-netlist-9 {SI values are read with their suffix} -body {
    lmap v {20n 81.0n 27n 1e-9 2.5 1meg 3k 5f} {format %.6g [otis::netlist::value $v]}
} -result {2e-08 8.1e-08 2.7e-08 1e-09 2.5 1e+06 3000 5e-15}

test kit-netlist-10 {unreadable values each raise OTIS NETLIST 20} -body {
    lmap v {2x n 1.2.3n 20nm {} abc} {
        lrange [lindex [split [kit_test::err {otis::netlist::value $v}] |] 0] 0 2
    }
} -result {{OTIS NETLIST 20} {OTIS NETLIST 20} {OTIS NETLIST 20} {OTIS NETLIST 20} {OTIS NETLIST 20} {OTIS NETLIST 20}}

# ---- documentation: README and otis::help ---------------------------------

test kit-docs-1 {the README exists at the repository root} -body {
    file isfile [file join $::otis_test::repo README.md]
} -result 1

test kit-docs-2 {every declared command's synopsis is in the README verbatim} -body {
    set path [file join $::otis_test::repo README.md]
    if {![file isfile $path]} {
        # No README: the check cannot run, so it fails.
        return "the README is not found at the repository root"
    }
    set f [open $path]
    set text [read $f]
    close $f
    set missing {}
    dict for {name spec} $::otis::declared {
        if {[string first [dict get $spec synopsis] $text] < 0} {
            lappend missing [dict get $spec synopsis]
        }
    }
    set missing
} -result {}

test kit-docs-3 {otis::help prints each declared synopsis} -body {
    lassign [::otis_test::capture {otis::help}] res out
    set missing {}
    dict for {name spec} $::otis::declared {
        if {[string first [dict get $spec synopsis] $out] < 0} {
            lappend missing $name
        }
    }
    list [dict size $::otis::declared] $missing [expr {$res eq $out}]
} -match glob -result {* {} 1}

test kit-docs-4 {the user commands of the specification's S2 are declared} -body {
    lsort [dict keys $::otis::declared]
} -result {cells corner explain help learn predict verify write_lib}

test kit-docs-5 {every command the specification's S1 session types is declared (explain too)} -body {
    set missing {}
    foreach name {corner cells learn predict explain write_lib verify} {
        if {![dict exists $::otis::declared $name]} {lappend missing $name}
    }
    set missing
} -result {}

test kit-docs-6 {otis::help of one command prints only its synopsis first} -body {
    lassign [::otis_test::capture {otis::help corner}] res out
    lindex [split $out \n] 0
} -result {otis::corner NAME -models CARD -vdd V -temp T}

test kit-docs-7 {otis::help of an unknown command errors, naming it} -body {
    kit_test::err {otis::help nosuch}
} -match glob -result {OTIS USAGE 6 | *'nosuch'*}

test kit-env-1 {PDK_ROOT unset: an OTIS error naming it, no default path} -setup {
    set save $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
} -body {
    kit_test::err {otis::corner tt -models 7nm_TT.pm -vdd 0.7 -temp 25}
} -cleanup {
    set ::env(PDK_ROOT) $save
} -match glob -result {OTIS KIT 10 | *PDK_ROOT*}

test kit-env-2 {FLOW_HOME unset: the shipped Liberty is an OTIS error naming it} -setup {
    set save $::env(FLOW_HOME)
    unset ::env(FLOW_HOME)
} -body {
    kit_test::err {otis::kit::shipped_lib R tt}
} -cleanup {
    set ::env(FLOW_HOME) $save
} -match glob -result {OTIS KIT 13 | *FLOW_HOME*}

test kit-env-3 {the kit code reads no environment variable but PDK_ROOT and FLOW_HOME} -body {
    set f [open [file join $::otis_test::repo otis kit.tcl]]
    set text [read $f]
    close $f
    lsort -unique [regexp -all -inline {env\([A-Za-z_0-9]+\)} $text]
} -result {env(FLOW_HOME) env(PDK_ROOT)}

# ---- the fixture kit (tests/cases/kit): OTIS reads the kit at PDK_ROOT -----

namespace eval ::kit_test {
    variable fixture [file join $::otis_test::tests cases kit]
    # The three parts of a kit that otis::kit::require checks.
    variable parts {models/ngspice models/osdi/bsimcmg.osdi netlist}

    # A kit tree in the run folder named NAME whose parts are links to the
    # fixture kit's, but for the parts in LEAVE_OUT.  Returns its PDK_ROOT.
    proc part_kit {name leave_out} {
        variable fixture
        variable parts
        set root [file join $::env(OTIS_RUN_DIR) kit_test parts $name]
        file delete -force $root
        file mkdir [file join $root asap7 models osdi]
        foreach part $parts {
            if {$part in $leave_out} continue
            file link -symbolic [file join $root asap7 $part] \
                [file join $fixture asap7 $part]
        }
        return $root
    }
}

test kit-fixture-1 {PDK_ROOT at the fixture kit: its made-up card is a card of the kit} -body {
    kit_test::with_pdk_root $kit_test::fixture {
        set c [otis::corner fx -models otis_fixture.pm -vdd 0.7 -temp 25]
        list [dict get $c card] \
            [expr {[dict get $c models] eq [file normalize [file join $kit_test::fixture asap7 models ngspice otis_fixture.pm]]}]
    }
} -cleanup {
    kit_test::tt
} -result {otis_fixture.pm 1}

test kit-fixture-2 {PDK_ROOT at the fixture kit: 7nm_TT.pm is unknown, the fixture's cards are listed} -body {
    kit_test::with_pdk_root $kit_test::fixture {kit_test::err {kit_test::tt}}
} -cleanup {
    kit_test::tt
} -match glob -result {OTIS CARD 11 | *'7nm_TT.pm'*(the kit's models/ngspice has: otis_fixture.pm)}

test kit-fixture-3 {PDK_ROOT at the fixture kit: cells are looked up in its netlist} -body {
    kit_test::with_pdk_root $kit_test::fixture {
        lassign [::otis_test::capture {otis::cells {OTISFIX_INVx1_ASAP7_75t_R DFFHQNx1_ASAP7_75t_R}}] confirmed out
    }
    set lines [split [string trim $out \n] \n]
    list $confirmed [llength $lines] \
        [string match "*OTISFIX_INVx1_ASAP7_75t_R: in the kit (asap7sc7p5t_28_R.cdl); not built*" [lindex $lines 0]] \
        [string match "*DFFHQNx1_ASAP7_75t_R: not in the kit (asap7sc7p5t_28_R.cdl)*" [lindex $lines 1]]
} -cleanup {
    kit_test::tt
    ::otis_test::capture {otis::cells {DFFHQNx1_ASAP7_75t_R}}
} -result {{} 2 1 1}

test kit-fixture-4 {PDK_ROOT at the fixture kit: the card flags come from its made-up card} -body {
    kit_test::with_pdk_root $kit_test::fixture {
        set card [otis::kit::card otis_fixture.pm]
        set out {}
        foreach model {nmos_rvt pmos_rvt} {
            set p [otis::kit::card_params $card $model]
            lappend out [dict get $p igcmod] [dict get $p gidlmod]
        }
        set out
    }
} -result {1 1 0 0}

test kit-fixture-5 {a kit with all three parts passes; each part missing alone is KIT 10 naming it} -body {
    set out {}
    set root [kit_test::part_kit all {}]
    lappend out [kit_test::with_pdk_root $root {
        expr {[otis::kit::require] eq [file join $root asap7]}
    }]
    foreach part $kit_test::parts {
        set root [kit_test::part_kit [string map {/ _} $part] [list $part]]
        lappend out [kit_test::with_pdk_root $root {kit_test::err {otis::kit::require}}]
    }
    set out
} -cleanup {
    file delete -force [file join $::env(OTIS_RUN_DIR) kit_test parts]
} -match glob -result {1 {OTIS KIT 10 | *(no models/ngspice)} {OTIS KIT 10 | *(no models/osdi/bsimcmg.osdi)} {OTIS KIT 10 | *(no netlist)}}

# ---- .ci/run --tools: install what is missing, print versions, load OSDI ---
#
# .ci/run runs here with PATH set to a bin folder in the run folder that
# holds links to the commands it calls and to the tools not hidden, and
# stand-ins for apt-get, apt-cache and sudo (they log their arguments;
# nothing is installed on this machine), with HOME an empty folder.

namespace eval ::kit_test::ci {
    variable dir [file join $::env(OTIS_RUN_DIR) kit_test ci]
    # Commands .ci/run calls besides the tools and apt.
    variable commands {bash env dirname id mktemp rm timeout cat grep head sed tr tclsh patch make}
    variable tools {ngspice sta yosys}
    variable package {ngspice ngspice sta opensta yosys yosys}

    # Path of the command NAME on this test's PATH; a command that is not
    # there is an error, so the test that needs it fails.
    proc real {name} {
        set path [lindex [auto_execok $name] 0]
        if {$path eq ""} {
            error "$name is not on PATH: the .ci/run test cannot run"
        }
        return $path
    }

    proc write {path text} {
        set f [open $path w]
        puts -nonewline $f $text
        close $f
        file attributes $path -permissions 0755
    }

    # Make the bin folder of case NAME.  OPTIONS:
    #   -hide TOOLS       tools left out of the bin folder
    #   -serves DICT      package -> candidate version apt-cache shows
    #                     (a package not in DICT shows "(none)")
    #   -installs TOOLS   tools the stand-in apt-get install links in
    #   -noapt 1          no apt-get stand-in at all
    #   -standin DICT     tool -> bash script text put in place of the tool
    # Returns the case folder; bin/ and home/ are in it, apt.log logs apt.
    proc bin {name args} {
        variable dir
        variable commands
        variable tools
        variable package
        set o [dict merge {-hide {} -serves {} -installs {} -noapt 0 -standin {}} $args]
        set case [file join $dir $name]
        file delete -force $case
        set bin [file join $case bin]
        file mkdir $bin [file join $case home]
        foreach cmd $commands {
            file link -symbolic [file join $bin $cmd] [real $cmd]
        }
        foreach tool $tools {
            if {[dict exists [dict get $o -standin] $tool]} {
                write [file join $bin $tool] "#!/bin/sh\n[dict get $o -standin $tool]\n"
            } elseif {$tool ni [dict get $o -hide]} {
                file link -symbolic [file join $bin $tool] [real $tool]
            }
        }
        set log [file join $case apt.log]
        close [open $log w]
        set links ""
        foreach tool [dict get $o -installs] {
            append links "        [dict get $package $tool]) [real ln] -s [real $tool] [file join $bin $tool] ;;\n"
        }
        if {![dict get $o -noapt]} {
            write [file join $bin apt-get] [string map [list @LOG@ $log @LINKS@ $links] {#!/bin/sh
# Stand-in apt-get of kit.test: logs its arguments; install links in the
# tools the test allows, and nothing else.
echo "apt-get $*" >> "@LOG@"
if [ "$1" = install ]; then
    for p in "$@"; do
        case "$p" in
@LINKS@        *) ;;
        esac
    done
fi
exit 0
}]
        }
        set policy ""
        dict for {pkg version} [dict get $o -serves] {
            append policy "    $pkg) candidate='$version' ;;\n"
        }
        write [file join $bin apt-cache] [string map [list @LOG@ $log @POLICY@ $policy] {#!/bin/sh
# Stand-in apt-cache of kit.test: answers policy with the candidate the
# test gives, "(none)" for any other package.
echo "apt-cache $*" >> "@LOG@"
[ "$1" = policy ] || exit 100
candidate='(none)'
case "$2" in
@POLICY@    *) ;;
esac
echo "$2:"
echo "  Installed: (none)"
echo "  Candidate: $candidate"
exit 0
}]
        write [file join $bin sudo] {#!/bin/sh
# Stand-in sudo of kit.test: runs the command as the same user.
exec "$@"
}
        return $case
    }

    # Run .ci/run --tools in CASE with PDK_ROOT (the real one unless
    # given; "" unsets it) and the further environment EXTRA (a list of
    # NAME=VALUE).  Returns {status output apt.log}.
    proc run {case {pdk_root _real} {extra {}}} {
        set env [list PATH=[file join $case bin] HOME=[file join $case home] {*}$extra]
        if {$pdk_root eq "_real"} {
            lappend env PDK_ROOT=$::env(PDK_ROOT)
        } elseif {$pdk_root ne ""} {
            lappend env PDK_ROOT=$pdk_root
        }
        set cmd [list [real env] -i {*}$env [real bash] \
            [file join $::otis_test::repo .ci run] --tools]
        set status 0
        if {[catch {exec {*}$cmd 2>@1} out opts]} {
            set code [dict get $opts -errorcode]
            if {[lindex $code 0] ne "CHILDSTATUS"} {
                return -options $opts $out
            }
            set status [lindex $code 2]
        }
        set f [open [file join $case apt.log]]
        set log [string trim [read $f]]
        close $f
        return [list $status $out $log]
    }

    # The version line each tool prints, as .ci/run must print it.
    proc version {tool} {
        switch -- $tool {
            ngspice {
                regexp {ngspice-[0-9][^ ]*} [exec [real ngspice] -v </dev/null] v
                return $v
            }
            sta {return [lindex [split [string trim [exec [real sta] -version </dev/null]] \n] 0]}
            yosys {return [lindex [split [string trim [exec [real yosys] -V </dev/null]] \n] 0]}
        }
    }
}

test kit-ci-1 {.ci/run --tools with every tool on PATH: versions printed, the OSDI model loads, no apt call} -body {
    lassign [kit_test::ci::run [kit_test::ci::bin all]] status out log
    list $status \
        [string match "*ngspice*: [kit_test::ci::version ngspice]\n*" $out] \
        [string match "*sta*: [kit_test::ci::version sta]\n*" $out] \
        [string match "*yosys*: [kit_test::ci::version yosys]\n*" $out] \
        [string match "*[kit_test::ci::version ngspice] loads the kit's OSDI model*i(vd) = -*" $out] \
        $log
} -result {0 1 1 1 1 {}}

test kit-ci-2 {.ci/run --tools: each tool hidden alone is installed from its Debian package, then its version printed} -body {
    set out {}
    foreach tool $kit_test::ci::tools {
        set pkg [dict get $kit_test::ci::package $tool]
        set case [kit_test::ci::bin hide_$tool -hide $tool -installs $tool \
            -serves [list $pkg 9.9-test]]
        lassign [kit_test::ci::run $case] status text log
        lappend out $tool $status \
            [string match "*$tool is not on PATH: installing the Debian package $pkg 9.9-test*" $text] \
            [string match "*: [kit_test::ci::version $tool]\n*" $text] \
            [expr {"apt-get install -y --no-install-recommends $pkg" in [split $log \n]}] \
            [expr {"apt-get update" in [split $log \n]}]
    }
    set out
} -result {ngspice 0 1 1 1 1 sta 0 1 1 1 1 yosys 0 1 1 1 1}

test kit-ci-3 {.ci/run --tools: a tool hidden alone whose Debian package has no candidate fails, naming tool and package, installing nothing} -body {
    set out {}
    foreach tool $kit_test::ci::tools {
        set pkg [dict get $kit_test::ci::package $tool]
        # The other two packages are served; only this one is not.
        set serves {}
        foreach other $kit_test::ci::tools {
            if {$other ne $tool} {dict set serves [dict get $kit_test::ci::package $other] 9.9-test}
        }
        set case [kit_test::ci::bin none_$tool -hide $tool -installs $tool -serves $serves]
        lassign [kit_test::ci::run $case] status text log
        lappend out $tool $status \
            [string match "*.ci/run: $tool (*) is not on PATH, and Debian serves no $pkg package here*" $text] \
            [string match "*apt-get install*" $log]
    }
    set out
} -result {ngspice 1 1 0 sta 1 1 0 yosys 1 1 0}

test kit-ci-4 {.ci/run --tools: sta hidden and no opensta package: the message names OpenSTA} -body {
    set case [kit_test::ci::bin none_opensta -hide sta -serves {ngspice 9.9-test yosys 9.9-test}]
    lassign [kit_test::ci::run $case] status text log
    list $status [string match "*sta (OpenSTA) is not on PATH, and Debian serves no opensta package here (apt-cache policy opensta shows no candidate); install OpenSTA and put sta on PATH*" $text]
} -result {1 1}

test kit-ci-5 {.ci/run --tools: a tool still missing after apt-get install fails, naming it} -body {
    set out {}
    foreach tool $kit_test::ci::tools {
        set pkg [dict get $kit_test::ci::package $tool]
        set case [kit_test::ci::bin stillmissing_$tool -hide $tool -serves [list $pkg 9.9-test]]
        lassign [kit_test::ci::run $case] status text log
        lappend out $tool $status \
            [string match "*$tool (*) is still not on PATH after apt-get install $pkg*" $text]
    }
    set out
} -result {ngspice 1 1 sta 1 1 yosys 1 1}

test kit-ci-6 {.ci/run --tools: a tool missing and no apt-get: fails, naming the tool} -body {
    set case [kit_test::ci::bin noapt -hide yosys -noapt 1]
    lassign [kit_test::ci::run $case] status text log
    list $status [string match "*apt-get not found; cannot install what is missing:*yosys*" $text]
} -result {1 1}

test kit-ci-7 {.ci/run --tools: a tool whose version command fails, or prints nothing, fails naming it} -body {
    set out {}
    foreach tool $kit_test::ci::tools {
        set case [kit_test::ci::bin badversion_$tool -standin [list $tool "exit 3"]]
        lassign [kit_test::ci::run $case] status text log
        lappend out $tool $status [string match "*.ci/run: $tool -* failed (status 3;*" $text]
        set case [kit_test::ci::bin noversion_$tool -standin [list $tool "exit 0"]]
        lassign [kit_test::ci::run $case] status text log
        lappend out $status [string match "*.ci/run: $tool -* printed*" $text]
    }
    set out
} -result {ngspice 1 1 1 1 sta 1 1 1 1 yosys 1 1 1 1}

test kit-ci-8 {.ci/run --tools: the kit's OSDI file not loadable: fails naming the ngspice version} -setup {
    # A kit tree of links: the real kit's cards, the fixture's placeholder
    # OSDI file (not a compiled model).
    set root [file join $::env(OTIS_RUN_DIR) kit_test ci osdi_kit]
    file delete -force $root
    file mkdir [file join $root asap7 models]
    file link -symbolic [file join $root asap7 models ngspice] \
        [file join $::env(PDK_ROOT) asap7 models ngspice]
    file link -symbolic [file join $root asap7 models osdi] \
        [file join $kit_test::fixture asap7 models osdi]
} -body {
    lassign [kit_test::ci::run [kit_test::ci::bin osdi] $root] status text log
    list $status [string match "*.ci/run: [kit_test::ci::version ngspice] (*) cannot load the kit's OSDI model [file join $root asap7 models osdi bsimcmg.osdi]*status 1*" $text]
} -result {1 1}

test kit-ci-9 {.ci/run --tools: an ngspice that ends with status 0 but gives no current, -0, or a positive current, fails naming its version} -body {
    set out {}
    foreach {name reply} {silent {} zero {echo "i(vd) = -0.00000e+00"} positive {echo "i(vd) = 3.58119e-05"}} {
        set script "case \"\$1\" in -v) echo '** ngspice-0-standin : stand-in of kit.test' ;; *) $reply ;; esac\nexit 0"
        set case [kit_test::ci::bin ngspice_$name -standin [list ngspice $script]]
        lassign [kit_test::ci::run $case] status text log
        lappend out $name $status [string match "*.ci/run: ngspice-0-standin (*) cannot load the kit's OSDI model*status 0*" $text]
    }
    set out
} -result {silent 1 1 zero 1 1 positive 1 1}

test kit-ci-10 {.ci/run --tools: PDK_ROOT at nokit, or unset: fails naming it} -body {
    set case [kit_test::ci::bin nokit]
    set nokit [file join $::env(OTIS_RUN_DIR) kit_test ci nokit_root]
    file delete -force $nokit
    lassign [kit_test::ci::run $case $nokit] s1 t1
    lassign [kit_test::ci::run $case ""] s2 t2
    list $s1 [string match "*the kit's OSDI model *nokit_root/asap7/models/osdi/bsimcmg.osdi is not on this machine*" $t1] \
        $s2 [string match "*PDK_ROOT is not set*" $t2]
} -result {1 1 1 1}

test kit-ci-11 {.ci/run with an unknown argument fails} -body {
    lassign [kit_test::ci::run [kit_test::ci::bin all]] status
    set cmd [list env HOME=[file join $kit_test::ci::dir all home] bash [file join $::otis_test::repo .ci run] --nosuch]
    list $status [catch {exec {*}$cmd 2>@1} msg] [string match "*unknown argument '--nosuch'*" $msg]
} -result {0 1 1}

test kit-ci-12 {.ci/run unsets TERM: a tool it runs, started with TERM=xterm and TERM=dumb in its environment, sees no TERM} -body {
    # A stand-in yosys logs what TERM it sees, then answers -V as yosys
    # does (the version line .ci/run prints).
    set out {}
    foreach term {xterm dumb} {
        set seen [file join $kit_test::ci::dir term_$term.seen]
        file delete $seen
        set script "if \[ -n \"\${TERM+x}\" \]; then echo \"set:\$TERM\" >> $seen; else echo unset >> $seen; fi\nexec [kit_test::ci::real yosys] \"\$@\""
        set case [kit_test::ci::bin term_$term -standin [list yosys $script]]
        lassign [kit_test::ci::run $case _real [list TERM=$term]] status text log
        lappend out $term $status [string trim [::otis_test::slurp $seen]]
    }
    set out
} -result {xterm 0 unset dumb 0 unset}

test kit-numbers-1 {each message number belongs to one kind of error (or to one informational message)} -body {
    set kinds [dict create]
    foreach file [glob -directory [file join $::otis_test::repo otis] *.tcl] {
        set f [open $file]
        set text [read $f]
        close $f
        foreach {all kind n} [regexp -all -inline {::otis::Error ([A-Z]+) ([0-9]+) } $text] {
            dict lappend kinds $n $kind
        }
        foreach {all n} [regexp -all -inline {::otis::Msg ([0-9]+) } $text] {
            dict lappend kinds $n MSG
        }
    }
    set bad {}
    dict for {n ks} $kinds {
        if {[llength [lsort -unique $ks]] > 1} {lappend bad $n [lsort -unique $ks]}
    }
    list [expr {[dict size $kinds] > 50}] $bad
} -result {1 {}}

cleanupTests
