# kit.test -- otis::corner (the specification, S2.1), otis::cells (S2.2,
# S3), the netlist reader, the kit root, and the command documentation.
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
    variable captured ""

    # "errorcode | message" of SCRIPT run in the caller, or "no error: ..."
    proc err {script} {
        if {[catch {uplevel 1 $script} msg opts]} {
            return "[dict get $opts -errorcode] | $msg"
        }
        return "no error: $msg"
    }

    # Channel transform that swallows what is written to stdout and keeps it.
    proc sink {cmd handle args} {
        variable captured
        switch -- $cmd {
            initialize {return {initialize finalize write}}
            finalize {return}
            write {append captured [lindex $args 0]; return ""}
        }
    }
    # Run SCRIPT in the caller with stdout captured: returns {result output}.
    # An error of SCRIPT is raised again after stdout is restored.
    proc capture {script} {
        variable captured ""
        flush stdout
        chan push stdout ::kit_test::sink
        set code [catch {uplevel 1 $script} res opts]
        flush stdout
        chan pop stdout
        if {$code == 1} {
            return -options $opts $res
        }
        return [list $res $captured]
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

test kit-cells-1 {the S1 list: the built cell is confirmed, the others left out} -setup {
    kit_test::tt
} -body {
    lassign [kit_test::capture {otis::cells $kit_test::s1}] confirmed out
    list $confirmed [dict keys $::otis::cells]
} -result {DFFHQNx1_ASAP7_75t_R DFFHQNx1_ASAP7_75t_R}

test kit-cells-2 {the S1 list: exactly one report line for each of the other seven} -setup {
    kit_test::tt
} -body {
    lassign [kit_test::capture {otis::cells $kit_test::s1}] confirmed out
    set lines [split [string trim $out \n] \n]
    set counts {}
    foreach name [lrange $kit_test::s1 1 end] {
        lappend counts $name [llength [lsearch -all $lines "*$name*"]]
    }
    list [llength $lines] $counts [llength [lsearch -all $lines *DFFHQNx1_ASAP7_75t_R*]]
} -result {7 {DFFHQNx3_ASAP7_75t_R 1 DFFLQNx1_ASAP7_75t_L 1 DHLx1_ASAP7_75t_R 1 DLLx1_ASAP7_75t_SL 1 ICGx1_ASAP7_75t_R 1 SDFHx1_ASAP7_75t_R 1 ASYNC_DFFHx1_ASAP7_75t_R 1} 0}

test kit-cells-3 {each report line says the cell is left out} -setup {
    kit_test::tt
} -body {
    lassign [kit_test::capture {otis::cells $kit_test::s1}] confirmed out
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
    lassign [kit_test::capture {otis::cells $kit_test::s1}] confirmed out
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
    lassign [kit_test::capture {otis::cells {DFFHQNx1_ASAP7_75t_R DFFHQNx1}}] confirmed out
    list $confirmed [llength [split [string trim $out \n] \n]] [string match *DFFHQNx1* $out]
} -result {DFFHQNx1_ASAP7_75t_R 1 1}

test kit-cells-8 {the confirmed cell's record: pins, 24 devices, flavour R} -setup {
    kit_test::tt
    kit_test::capture {otis::cells {DFFHQNx1_ASAP7_75t_R}}
} -body {
    set rec [dict get $::otis::cells DFFHQNx1_ASAP7_75t_R]
    list [dict get $rec pins] [llength [dict get $rec devices]] [dict get $rec flavour]
} -result {{CLK D QN VDD VSS} 24 R}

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
    lassign [kit_test::capture {otis::help}] res out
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
} -match glob -result {*cells corner help learn predict*verify write_lib}

test kit-docs-5 {every command the specification's S1 session types is declared (explain too)} -constraints knownMiss -body {
    set missing {}
    foreach name {corner cells learn predict explain write_lib verify} {
        if {![dict exists $::otis::declared $name]} {lappend missing $name}
    }
    set missing
} -result {}

test kit-docs-6 {otis::help of one command prints only its synopsis first} -body {
    lassign [kit_test::capture {otis::help corner}] res out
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

test kit-fixture-3 {PDK_ROOT at the fixture kit: cells are looked up in its one-cell netlist} -body {
    kit_test::with_pdk_root $kit_test::fixture {
        lassign [kit_test::capture {otis::cells {OTISFIX_INVx1_ASAP7_75t_R DFFHQNx1_ASAP7_75t_R}}] confirmed out
    }
    set lines [split [string trim $out \n] \n]
    list $confirmed [llength $lines] \
        [string match "*OTISFIX_INVx1_ASAP7_75t_R: in the kit (asap7sc7p5t_28_R.cdl); not built*" [lindex $lines 0]] \
        [string match "*DFFHQNx1_ASAP7_75t_R: not in the kit (asap7sc7p5t_28_R.cdl)*" [lindex $lines 1]]
} -cleanup {
    kit_test::tt
    kit_test::capture {otis::cells {DFFHQNx1_ASAP7_75t_R}}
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

cleanupTests
