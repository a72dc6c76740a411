# liberty.test -- otis::write_lib (S2.6), otis::liberty::read and
# otis::liberty::when_state, on a synthetic prediction with unequal values
# (no ngspice run).  Run: tclsh tests/liberty.test

source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval ::otis_test::lib_t {
    variable cell DFFHQNx1_ASAP7_75t_R
    variable dir [file join $::env(OTIS_RUN_DIR) liberty]
    file delete -force $dir
    file mkdir $dir
}

# The corner and cell of the test, and a made-up prediction: every state
# of CLK D QN with a different power (pW); the mean is none of them.
proc ::otis_test::lib_t::setup {{vdd 0.7} {temp 25}} {
    variable cell
    otis::corner tt -models 7nm_TT.pm -vdd $vdd -temp $temp
    otis::cells [list $cell]
    set states {}
    set i 0
    foreach clk {1 0} {
        foreach d {1 0} {
            foreach qn {1 0} {
                set p [expr {150.0 + 11.0 * $i + 3.0 * $i * $i + 0.123456}]
                lappend states [dict create pins [dict create CLK $clk D $d QN $qn] \
                    power $p vdd [expr {$p - 1.5}] inputs 1.5]
                incr i
            }
        }
    }
    set ::otis::predicted [dict create $cell [dict create states $states]]
    return $states
}

# Change state IDX of the prediction: KEY (power, pins) to VALUE.
proc ::otis_test::lib_t::set_state {idx key value} {
    variable cell
    set states [dict get $::otis::predicted $cell states]
    set st [lindex $states $idx]
    dict set st $key $value
    lset states $idx $st
    dict set ::otis::predicted $cell states $states
}


# Error code of a script, or "ok".
proc ::otis_test::lib_t::code {script} {
    if {[catch {uplevel 1 $script} msg opts]} {
        return [dict get $opts -errorcode]
    }
    return ok
}

# The threshold attributes of a library header, named here (not taken
# from otis::liberty).
namespace eval ::otis_test::lib_t {
    variable thresholds {input_threshold_pct_rise input_threshold_pct_fall
        output_threshold_pct_rise output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
        slew_derate_from_library}
}

# Header values of a Liberty text, read by regexp (independently of
# otis::liberty): simple unit, nominal and threshold attributes,
# capacitive_load_unit, voltage_map lines, operating_conditions groups,
# default_operating_conditions.
proc ::otis_test::lib_t::header_by_regexp {text} {
    variable thresholds
    set text [string range $text 0 [string first "cell (" $text]]
    set h {}
    foreach a [list time_unit voltage_unit current_unit leakage_power_unit \
               pulling_resistance_unit nom_process nom_temperature nom_voltage \
               default_operating_conditions {*}$thresholds] {
        if {![regexp "\\n\\s*$a\\s*:\\s*\"?(\[^\";\\n\]+?)\"?\\s*;" $text -> v]} {
            return -code error "no $a in header"
        }
        dict set h $a $v
    }
    if {![regexp {\n\s*capacitive_load_unit\s*\(([^)]*)\)} $text -> v]} {
        return -code error "no capacitive_load_unit"
    }
    dict set h capacitive_load_unit [string map {" " ""} $v]
    set vm {}
    foreach {all name v} [regexp -all -inline {\n\s*voltage_map\s*\(\s*(\w+)\s*,\s*([^)\s]+)\s*\)} $text] {
        lappend vm $name $v
    }
    dict set h voltage_map $vm
    set oc {}
    foreach {all name body} [regexp -all -inline {\n\s*operating_conditions\s*\(\s*(\w+)\s*\)\s*\{([^\}]*)\}} $text] {
        set attrs {}
        foreach {a k v} [regexp -all -inline {(\w+)\s*:\s*([^;\s]+)\s*;} $body] {
            lappend attrs $k $v
        }
        lappend oc $name [lsort -stride 2 $attrs]
    }
    dict set h operating_conditions $oc
    return $h
}

set ::otis_test::lib_t::states [::otis_test::lib_t::setup]
set ::otis_test::lib_t::file [file join $::otis_test::lib_t::dir otis_tt.lib]

test liberty-1.1 {write_lib returns FILE, writes it, the per-cell file and the Makefile} -body {
    set lt $::otis_test::lib_t::dir
    set r [otis::write_lib $::otis_test::lib_t::file]
    list [expr {$r eq $::otis_test::lib_t::file}] \
        [file isfile $::otis_test::lib_t::file] \
        [lsort [glob -tails -directory [file join $lt otis_tt.cells] *]] \
        [expr {$::otis::written eq [file normalize $::otis_test::lib_t::file]}] \
        [lsort [glob -tails -directory $lt *]]
} -result {1 1 {DFFHQNx1_ASAP7_75t_R.lib Makefile} 1 {otis_tt.cells otis_tt.lib otis_tt_R.lib}}

test liberty-1.2 {the merged file is the per-cell file's header and cell} -body {
    set cellfile [file join $::otis_test::lib_t::dir otis_tt.cells DFFHQNx1_ASAP7_75t_R.lib]
    expr {[::otis_test::slurp $cellfile] eq [::otis_test::slurp $::otis_test::lib_t::file]}
} -result 1

test liberty-1.3 {running make again in the cells folder rebuilds the same FILE} -body {
    set before [::otis_test::slurp $::otis_test::lib_t::file]
    file delete $::otis_test::lib_t::file
    exec make -s -C [file join $::otis_test::lib_t::dir otis_tt.cells]
    expr {[::otis_test::slurp $::otis_test::lib_t::file] eq $before}
} -result 1

test liberty-2.1 {read back: one VDD group per state, values and whens as predicted} -body {
    set d [otis::liberty::read $::otis_test::lib_t::file]
    set rec [dict get $d cells DFFHQNx1_ASAP7_75t_R]
    set bad {}
    set leak [dict get $rec leakage]
    if {[llength $leak] != [llength $::otis_test::lib_t::states]} {
        lappend bad "[llength $leak] groups"
    }
    foreach st $::otis_test::lib_t::states {
        set want [dict get $st pins]
        set hits 0
        foreach g $leak {
            if {[otis::liberty::when_state [dict get $g when] {CLK D QN}] eq $want} {
                incr hits
                set v [expr {[dict get $g value] * [dict get $d scale_pW]}]
                if {abs($v - [dict get $st power]) > 1e-8 * [dict get $st power]} {
                    lappend bad "$want: $v"
                }
                if {[dict get $g pg] ne "VDD"} {lappend bad "$want: pg [dict get $g pg]"}
            }
        }
        if {$hits != 1} {lappend bad "$want: $hits groups"}
    }
    list [dict get $d library] [dict get $d scale_pW] $bad
} -result {otis_tt 1.0 {}}

test liberty-2.2 {read back: pins, pg pins, ff group as the class says} -body {
    set rec [dict get [otis::liberty::read $::otis_test::lib_t::file] cells DFFHQNx1_ASAP7_75t_R]
    set out {}
    foreach p {CLK D QN} {
        set a [dict get $rec pins $p]
        lappend out $p [dict get $a direction] \
            [expr {[dict exists $a clock] ? [dict get $a clock] : "-"}] \
            [expr {[dict exists $a function] ? [dict get $a function] : "-"}] \
            [dict get $a related_power_pin] [dict get $a related_ground_pin]
    }
    list $out [dict get $rec pg_pins] [dict get $rec seq]
} -result {{CLK input true - VDD VSS D input - - VDD VSS QN output - IQN VDD VSS} {VDD {pg_type primary_power voltage_name VDD} VSS {pg_type primary_ground voltage_name VSS}} {kind ff vars {IQ IQN} clocked_on CLK next_state D}}

test liberty-2.3 {the per-cell file reads back as the same cell} -body {
    set a [otis::liberty::read $::otis_test::lib_t::file]
    set b [otis::liberty::read [file join $::otis_test::lib_t::dir otis_tt.cells DFFHQNx1_ASAP7_75t_R.lib]]
    expr {$a eq $b}
} -result 1

test liberty-3.1 {cell_leakage_power is the mean of the states written (unequal values)} -body {
    set rec [dict get [otis::liberty::read $::otis_test::lib_t::file] cells DFFHQNx1_ASAP7_75t_R]
    set sum 0.0
    set vals {}
    foreach st $::otis_test::lib_t::states {
        set sum [expr {$sum + [dict get $st power]}]
        lappend vals [dict get $st power]
    }
    set mean [expr {$sum / [llength $vals]}]
    set clp [dict get $rec cell_leakage_power]
    # Unequal: the mean is none of the values; the written value is the mean.
    list [llength [lsort -unique -real $vals]] \
        [expr {[lsearch -real $vals $mean] < 0}] \
        [expr {abs($clp - $mean) <= 1e-8 * $mean}]
} -result {8 1 1}

test liberty-4.1 {header values equal the shipped header's (both read by regexp)} -body {
    set shipped [::otis_test::lib_t::header_by_regexp [::otis_test::slurp [otis::kit::shipped_lib R tt]]]
    set ours [::otis_test::lib_t::header_by_regexp [::otis_test::slurp $::otis_test::lib_t::file]]
    set diff {}
    dict for {k v} $shipped {
        if {$v ne [dict get $ours $k]} {lappend diff $k $v [dict get $ours $k]}
    }
    list [dict size $shipped] $diff
} -result {21 {}}

test liberty-4.2 {the reader's header of FILE equals that of the shipped Liberty} -body {
    set a [otis::liberty::read $::otis_test::lib_t::file]
    set b [otis::liberty::header [otis::kit::shipped_lib R tt]]
    set diff {}
    foreach k {units thresholds voltage_map operating_conditions default_operating_conditions scale_pW} {
        if {[dict get $a header $k] ne [dict get $b $k]} {lappend diff $k}
    }
    if {[dict get $a header nom] ne [dict get $b nom]} {lappend diff nom}
    list [dict get $a library] $diff
} -result {otis_tt {}}

test liberty-4.3 {every line of the per-cell file is an attribute, a group or a brace} -body {
    set bad {}
    set text [::otis_test::slurp [file join $::otis_test::lib_t::dir otis_tt.cells DFFHQNx1_ASAP7_75t_R.lib]]
    regsub -all {/\*.*?\*/} $text {} text
    foreach line [split $text \n] {
        set t [string trim $line]
        if {$t eq "" || $t eq "\}"} continue
        if {[regexp {^\w+\s*:\s*[^;]+;$} $t]} continue
        if {[regexp {^\w+\s*\([^()]*\)\s*(;|\{)$} $t]} continue
        lappend bad $t
    }
    set bad
} -result {}

test liberty-4.4 {each threshold and the slew derate written equals the shipped header's (both read by regexp), merged and per-cell file} -body {
    set shipped [::otis_test::lib_t::header_by_regexp [::otis_test::slurp [otis::kit::shipped_lib R tt]]]
    set out {}
    foreach f [list $::otis_test::lib_t::file \
                   [file join $::otis_test::lib_t::dir otis_tt.cells DFFHQNx1_ASAP7_75t_R.lib]] {
        set ours [::otis_test::lib_t::header_by_regexp [::otis_test::slurp $f]]
        foreach a $::otis_test::lib_t::thresholds {
            if {[dict get $ours $a] ne [dict get $shipped $a]} {
                lappend out "[file tail $f] $a [dict get $ours $a], shipped [dict get $shipped $a]"
            }
        }
    }
    list [llength $::otis_test::lib_t::thresholds] [lmap a $::otis_test::lib_t::thresholds {dict get $shipped $a}] $out
} -result {9 {50 50 50 50 10 10 90 90 1} {}}

# ---- failures keep what was written ---------------------------------

proc ::otis_test::lib_t::snapshot {} {
    variable dir
    set out {}
    foreach f [lsort [glob -nocomplain -directory $dir * */*]] {
        if {[file isfile $f]} {
            lappend out [file tail $f] [file mtime $f] [::otis_test::slurp $f]
        } else {
            lappend out [file tail $f] dir
        }
    }
    return $out
}

# otis::corner refuses tt with another VDD or temperature (OTIS-19), so
# the header check of write_lib is reached here by setting the session's
# corner record itself: a record that no longer matches the shipped
# header (the header check stands behind the corner check).
test liberty-5.1 {a corner record whose VDD differs from the header fails, old files kept} -body {
    set before [::otis_test::lib_t::snapshot]
    ::otis_test::lib_t::setup
    dict set ::otis::corner vdd 0.75
    set c [::otis_test::lib_t::code {otis::write_lib $::otis_test::lib_t::file}]
    list $c [expr {[::otis_test::lib_t::snapshot] eq $before}]
} -result {{OTIS CORNER 55} 1}

test liberty-5.2 {a corner record whose temperature differs from the header fails, old files kept} -body {
    set before [::otis_test::lib_t::snapshot]
    ::otis_test::lib_t::setup
    dict set ::otis::corner temp 100.0
    set c [::otis_test::lib_t::code {otis::write_lib $::otis_test::lib_t::file}]
    list $c [expr {[::otis_test::lib_t::snapshot] eq $before}]
} -result {{OTIS CORNER 55} 1}

test liberty-5.2b {at a point of the user's own (its name none of tt, ss, ff) write_lib stops before writing, naming the point and S5.2; old files kept} -body {
    set before [::otis_test::lib_t::snapshot]
    ::otis_test::lib_t::setup
    set states [dict get $::otis::predicted $::otis_test::lib_t::cell states]
    otis::corner hot -models 7nm_TT.pm -vdd 0.7 -temp 100
    otis::cells [list $::otis_test::lib_t::cell]
    set ::otis::predicted [dict create $::otis_test::lib_t::cell [dict create states $states]]
    set c [catch {otis::write_lib $::otis_test::lib_t::file} msg opts]
    list $c [dict get $opts -errorcode] [string match "*corner hot (7nm_TT.pm, 0.7 V, 100.0 C)*S5.2*" $msg] \
        [expr {[::otis_test::lib_t::snapshot] eq $before}]
} -result {1 {OTIS CORNER 141} 1 1}

test liberty-5.3 {make missing: write_lib fails, old FILE and cells kept, nothing staged left} -setup {
    set path $::env(PATH)
    ::otis_test::lib_t::setup
    # Change one value so that a successful write would change the files.
    ::otis_test::lib_t::set_state 0 power 999.0
} -body {
    set before [::otis_test::lib_t::snapshot]
    set ::env(PATH) [file join $::otis_test::lib_t::dir no_bin]
    set c [::otis_test::lib_t::code {otis::write_lib $::otis_test::lib_t::file}]
    set ::env(PATH) $path
    list $c [expr {[::otis_test::lib_t::snapshot] eq $before}]
} -cleanup {
    set ::env(PATH) $path
} -result {{OTIS TOOL 58} 1}

test liberty-5.4 {a state with a non-numeric power fails before anything is written} -setup {
    ::otis_test::lib_t::setup
    ::otis_test::lib_t::set_state 3 power nan
} -body {
    set before [::otis_test::lib_t::snapshot]
    set c [::otis_test::lib_t::code {otis::write_lib $::otis_test::lib_t::file}]
    list $c [expr {[::otis_test::lib_t::snapshot] eq $before}]
} -result {{OTIS VALUE 57} 1}

test liberty-5.5 {a state missing a state pin fails} -setup {
    ::otis_test::lib_t::setup
    ::otis_test::lib_t::set_state 2 pins {CLK 1 D 0}
} -body {
    ::otis_test::lib_t::code {otis::write_lib $::otis_test::lib_t::file}
} -result {OTIS VALUE 57}

test liberty-5.6 {nothing predicted is an error} -setup {
    ::otis_test::lib_t::setup
    set ::otis::predicted {}
} -body {
    ::otis_test::lib_t::code {otis::write_lib $::otis_test::lib_t::file}
} -result {OTIS ORDER 56}

test liberty-5.7 {after the failures a good write replaces the files} -setup {
    ::otis_test::lib_t::setup
    ::otis_test::lib_t::set_state 0 power 321.5
} -body {
    otis::write_lib $::otis_test::lib_t::file
    set rec [dict get [otis::liberty::read $::otis_test::lib_t::file] cells DFFHQNx1_ASAP7_75t_R]
    list [dict get [lindex [dict get $rec leakage] 0] value] \
        [lsort [glob -tails -directory $::otis_test::lib_t::dir *]]
} -result {321.5 {otis_tt.cells otis_tt.lib otis_tt_R.lib}}

# ---- units: a made-up shipped header in nW, and one in an unknown unit

# Made-up thresholds, none equal to the kit's (liberty-4.4).
namespace eval ::otis_test::lib_t {
    variable fake_thresholds {
        input_threshold_pct_rise 48
        input_threshold_pct_fall 52
        output_threshold_pct_rise 47
        output_threshold_pct_fall 53
        slew_lower_threshold_pct_rise 20
        slew_lower_threshold_pct_fall 21
        slew_upper_threshold_pct_rise 80
        slew_upper_threshold_pct_fall 79
        slew_derate_from_library 0.5
    }
}

# A made-up flow folder whose shipped header has leakage_power_unit UNIT
# and the made-up thresholds, with CHANGE (attribute -> value; the value
# "-" leaves the attribute out) applied; TAG names the folder.
proc ::otis_test::lib_t::fake_flow {unit {change {}} {tag ""}} {
    variable dir
    variable fake_thresholds
    if {$tag eq ""} {set tag $unit}
    set flow [file join $dir flow_$tag]
    set nldm [file join $flow platforms asap7 lib NLDM]
    file mkdir $nldm
    set thr ""
    dict for {a v} [dict merge $fake_thresholds $change] {
        if {$v ne "-"} {append thr "  $a : $v;\n"}
    }
    set f [open [file join $nldm asap7sc7p5t_SEQ_RVT_TT_nldm_000000.lib] w]
    puts $f "/* A made-up header for the unit test; not a kit file. */
library (made_up_header) \{
  capacitive_load_unit (1,ff);
  current_unit : \"1mA\";
  leakage_power_unit : \"$unit\";
  pulling_resistance_unit : \"1kohm\";
  time_unit : \"1ps\";
  voltage_unit : \"1V\";
${thr}  voltage_map (VDD, 0.7);
  voltage_map (VSS, 0);
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 0.7;
  operating_conditions (MADE_UP) \{
    process : 1;
    temperature : 25;
    voltage : 0.7;
  \}
  default_operating_conditions : MADE_UP;
  cell (X) \{
  \}
\}"
    close $f
    # The kit's LEF where it lies (a link), for the cells' area.
    set lef [file join $flow platforms asap7 lef]
    if {![file exists $lef]} {
        file link -symbolic $lef [file join $::env(FLOW_HOME) platforms asap7 lef]
    }
    return $flow
}

test liberty-6.1 {values are written in the header's unit (1nW): pW / 1000} -setup {
    set flow $::env(FLOW_HOME)
    set ::env(FLOW_HOME) [::otis_test::lib_t::fake_flow 1nW]
    ::otis_test::lib_t::setup
} -body {
    set out [file join $::otis_test::lib_t::dir nw otis_tt.lib]
    file mkdir [file dirname $out]
    otis::write_lib $out
    set d [otis::liberty::read $out]
    set rec [dict get $d cells DFFHQNx1_ASAP7_75t_R]
    set p0 [dict get [lindex $::otis_test::lib_t::states 0] power]
    list [dict get $d units leakage_power_unit] [dict get $d scale_pW] \
        [expr {abs([dict get [lindex [dict get $rec leakage] 0] value] - $p0 / 1000.0) < 1e-9 * $p0}] \
        [expr {abs([dict get $rec cell_leakage_power] * 1000.0 - (150.123456 + 11 * 3.5 + 3 * 17.5)) < 1e-6}]
} -cleanup {
    set ::env(FLOW_HOME) $flow
} -result {1nW 1000.0 1 1}

test liberty-6.2 {an unknown leakage_power_unit is an error, old files kept} -setup {
    set flow $::env(FLOW_HOME)
    set ::env(FLOW_HOME) [::otis_test::lib_t::fake_flow 1kW]
    ::otis_test::lib_t::setup
} -body {
    set before [::otis_test::lib_t::snapshot]
    set c [::otis_test::lib_t::code {otis::write_lib $::otis_test::lib_t::file}]
    list $c [expr {[::otis_test::lib_t::snapshot] eq $before}]
} -cleanup {
    set ::env(FLOW_HOME) $flow
} -result {{OTIS LIBERTY 45} 1}

test liberty-6.3 {scale_pW of unit strings} -body {
    set out {}
    foreach u {1pW 1nW 10fW 100uW 1mW 1W} {
        lappend out [otis::liberty::scale_pW $u]
    }
    foreach u {{1 pW} 1pw 2pW 1kW pW ""} {
        lappend out [::otis_test::lib_t::code [list otis::liberty::scale_pW $u]]
    }
    set out
} -result {1.0 1000.0 0.01 100000000.0 1000000000.0 1000000000000.0 {OTIS LIBERTY 45} {OTIS LIBERTY 45} {OTIS LIBERTY 45} {OTIS LIBERTY 45} {OTIS LIBERTY 45} {OTIS LIBERTY 45}}

test liberty-6.4 {the thresholds written are the shipped header's: a made-up header's values, none the kit's, come out in FILE} -setup {
    set flow $::env(FLOW_HOME)
    set kitfile [otis::kit::shipped_lib R tt]
    set ::env(FLOW_HOME) [::otis_test::lib_t::fake_flow 1pW {} thr]
    ::otis_test::lib_t::setup
} -body {
    set out [file join $::otis_test::lib_t::dir thr otis_tt.lib]
    file mkdir [file dirname $out]
    ::otis_test::capture {otis::write_lib $out}
    set ours [::otis_test::lib_t::header_by_regexp [::otis_test::slurp $out]]
    set kit [::otis_test::lib_t::header_by_regexp [::otis_test::slurp $kitfile]]
    set out {}
    dict for {a v} $::otis_test::lib_t::fake_thresholds {
        lappend out [expr {[dict get $ours $a] == $v}] [expr {[dict get $kit $a] != $v}]
    }
    lsort -unique $out
} -cleanup {
    set ::env(FLOW_HOME) $flow
} -result 1

# A header with one threshold left out, or garbled, fails with LIBERTY
# 140 naming it, and the files before are kept; every other threshold is
# there and good.
proc ::otis_test::lib_t::bad_threshold {attr value} {
    variable dir
    variable file
    set flow $::env(FLOW_HOME)
    set ::env(FLOW_HOME) [fake_flow 1pW [list $attr $value] bad_[incr ::otis_test::lib_t::nbad]]
    try {
        setup
        set before [snapshot]
        set c [catch {::otis_test::capture {otis::write_lib $file}} msg opts]
        set code [expr {$c ? [dict get $opts -errorcode] : "no error"}]
        return [list $code [string match "*$attr*" $msg] [expr {[snapshot] eq $before}]]
    } finally {
        set ::env(FLOW_HOME) $flow
    }
}
set ::otis_test::lib_t::nbad 0

test liberty-6.5 {a shipped header missing any one threshold or the slew derate: LIBERTY 140 naming it, old files kept} -body {
    set out {}
    foreach a $::otis_test::lib_t::thresholds {
        lappend out $a {*}[::otis_test::lib_t::bad_threshold $a -]
    }
    set out
} -result [concat {*}[lmap a $::otis_test::lib_t::thresholds {list $a {OTIS LIBERTY 140} 1 1}]]

test liberty-6.6 {a shipped header with a threshold that is not a number: LIBERTY 140 naming it, old files kept} -body {
    list {*}[::otis_test::lib_t::bad_threshold input_threshold_pct_fall fifty] \
        {*}[::otis_test::lib_t::bad_threshold slew_upper_threshold_pct_rise 9O] \
        {*}[::otis_test::lib_t::bad_threshold slew_derate_from_library {""}] \
        {*}[::otis_test::lib_t::bad_threshold output_threshold_pct_rise 50%]
} -result [lrepeat 4 {OTIS LIBERTY 140} 1 1]

test liberty-6.7 {the made-up header with every threshold good writes (the contrast to 6.5 and 6.6)} -body {
    ::otis_test::lib_t::bad_threshold input_threshold_pct_fall 52
} -cleanup {
    ::otis_test::lib_t::setup
    ::otis_test::capture {otis::write_lib $::otis_test::lib_t::file}
} -result {{no error} 0 0}

# ---- the reader --------------------------------------------------------

test liberty-7.1 {the shipped SEQ Liberty: DFFHQNx1 leakage groups as in the file (regexp)} -body {
    set path [otis::kit::shipped_lib R tt]
    set d [otis::liberty::read $path]
    set rec [dict get $d cells DFFHQNx1_ASAP7_75t_R]
    # The same groups read by regexp from the cell's text.
    set text [::otis_test::slurp $path]
    set a [string first "cell (DFFHQNx1_ASAP7_75t_R)" $text]
    set b [string first "\n    pin (" $text $a]
    set want {}
    foreach body [regexp -all -inline {leakage_power \(\) \{[^\}]*\}} [string range $text $a $b]] {
        regexp {value : ([^;]+);} $body -> v
        set w ""
        regexp {when : "([^"]*)";} $body -> w
        regexp {related_pg_pin : (\w+);} $body -> pg
        lappend want [dict create when $w value $v pg $pg]
    }
    list [llength $want] [expr {[dict get $rec leakage] eq $want}] \
        [dict get $rec seq] [dict get $rec pins QN function] [dict size [dict get $d cells]]
} -result {18 1 {kind ff vars {IQN IQNN} clocked_on CLK next_state !D power_down_function {(!VDD) + (VSS)}} IQN 33}

proc ::otis_test::lib_t::write_text {name text} {
    variable dir
    set p [file join $dir $name]
    set f [open $p w]
    puts -nonewline $f $text
    close $f
    return $p
}

test liberty-7.2 {reader: a missing file is an OTIS error} -body {
    ::otis_test::lib_t::code {otis::liberty::read [file join $::otis_test::lib_t::dir no_such.lib]}
} -result {OTIS LIBERTY 40}

test liberty-7.3 {reader: an unclosed group is an OTIS error} -body {
    set t [::otis_test::slurp $::otis_test::lib_t::file]
    set p [::otis_test::lib_t::write_text unclosed.lib [string range $t 0 [string last "\}" $t]-1]]
    ::otis_test::lib_t::code {otis::liberty::read $p}
} -result {OTIS LIBERTY 41}

test liberty-7.4 {reader: an extra closing brace is an OTIS error} -body {
    set p [::otis_test::lib_t::write_text extra.lib "[::otis_test::slurp $::otis_test::lib_t::file]\}\n"]
    ::otis_test::lib_t::code {otis::liberty::read $p}
} -result {OTIS LIBERTY 42}

test liberty-7.5 {reader: a line it cannot read in a leakage group is an OTIS error} -body {
    set t [::otis_test::slurp $::otis_test::lib_t::file]
    set t [regsub {when : "} $t {when "}]
    set p [::otis_test::lib_t::write_text badline.lib $t]
    ::otis_test::lib_t::code {otis::liberty::read $p}
} -result {OTIS LIBERTY 44}

test liberty-7.6 {reader: a leakage group without value is an OTIS error} -body {
    set t [::otis_test::slurp $::otis_test::lib_t::file]
    set t [regsub {\n\s*value : [^;]+;} $t {}]
    set p [::otis_test::lib_t::write_text novalue.lib $t]
    ::otis_test::lib_t::code {otis::liberty::read $p}
} -result {OTIS LIBERTY 47}

test liberty-7.7 {reader: an unclosed comment is an OTIS error} -body {
    set p [::otis_test::lib_t::write_text comment.lib "/* open\nlibrary (x) \{\n\}\n"]
    ::otis_test::lib_t::code {otis::liberty::read $p}
} -result {OTIS LIBERTY 41}

test liberty-7.8 {reader: an attribute given twice in a leakage group is an OTIS error} -body {
    set t [::otis_test::slurp $::otis_test::lib_t::file]
    set t [regsub {(\n\s*)(value : [^;]+;)} $t {\1\2\1\2}]
    set p [::otis_test::lib_t::write_text twice.lib $t]
    ::otis_test::lib_t::code {otis::liberty::read $p}
} -result {OTIS LIBERTY 44}

test liberty-7.9 {reader: the shipped SEQ Liberty of each flavour at tt reads whole} -body {
    set out {}
    foreach f {R L SL} {
        set d [otis::liberty::read [otis::kit::shipped_lib $f tt]]
        set n 0
        dict for {c rec} [dict get $d cells] {
            foreach g [dict get $rec leakage] {
                if {[dict get $g pg] eq "VDD" && [dict get $g when] ne ""} {incr n}
            }
        }
        lappend out $f [dict get $d scale_pW] [expr {[dict size [dict get $d cells]] > 0}] [expr {$n > 0}]
    }
    set out
} -result {R 1.0 1 1 L 1.0 1 1 SL 1.0 1 1}

# ---- when strings ------------------------------------------------------

test liberty-8.1 {when_state: accepted spellings} -body {
    set out {}
    foreach w {
        {(CLK * D * !QN)}
        {CLK&!D&QN}
        {CLK !D QN}
        {!CLK*D * !QN}
        {((CLK & D & QN))}
        {  QN & ! D & CLK  }
        {!CLK !D !QN}
    } {
        lappend out [otis::liberty::when_state $w {CLK D QN}]
    }
    set out
} -result {{CLK 1 D 1 QN 0} {CLK 1 D 0 QN 1} {CLK 1 D 0 QN 1} {CLK 0 D 1 QN 0} {CLK 1 D 1 QN 1} {CLK 1 D 0 QN 1} {CLK 0 D 0 QN 0}}

test liberty-8.2 {when_state: garbled and partial strings are OTIS errors} -body {
    set out {}
    foreach w {
        {CLK * D}
        {CLK * D * QN * X}
        {CLK * D * !D * QN}
        {CLK | D | QN}
        {CLK + D * QN}
        {CLK * (D * QN)}
        {(CLK * D * QN}
        {CLK * * D * QN}
        {CLK * D * QN *}
        {* CLK * D * QN}
        {!!CLK D QN}
        {CLK' D QN}
        {CLK!D QN}
        {1 * CLK * D * QN}
        {}
        {()}
    } {
        lappend out [lindex [::otis_test::lib_t::code [list otis::liberty::when_state $w {CLK D QN}]] 2]
    }
    set out
} -result {53 51 52 50 50 50 50 50 50 50 50 50 50 50 49 49}

test liberty-8.3 {when_state reads every when OTIS wrote back to its state} -body {
    set bad {}
    foreach st $::otis_test::lib_t::states {
        set w [otis::liberty::when_of {CLK D QN} [dict get $st pins]]
        if {[otis::liberty::when_state $w {CLK D QN}] ne [dict get $st pins]} {
            lappend bad $w
        }
    }
    set bad
} -result {}

# ---- the 24 flip-flops: area, ff group, functions by class ---------------

# A made-up prediction of each of CELLS: every state with a different
# power (pW).  Written to FILE in the run folder; returns the read dict.
proc ::otis_test::lib_t::many {cells file} {
    otis::corner tt -models 7nm_TT.pm -vdd 0.7 -temp 25
    ::otis_test::capture {otis::cells $cells}
    set pred [dict create]
    set k 0
    foreach cell $cells {
        set states {}
        foreach st [otis::netlist::cell_states [dict get $::otis::cells $cell function]] {
            set p [expr {200.0 + 7.0 * [incr k]}]
            lappend states [dict create pins $st power $p vdd $p inputs 0.0]
        }
        dict set pred $cell [dict create states $states]
    }
    set ::otis::predicted $pred
    otis::write_lib $file
    return [otis::liberty::read $file]
}

# The kit disagrees with itself on five clock gates: their LEF MACRO is
# 2.592 x 0.27 um in R, L and SL (0.69984 um^2), the shipped Liberty of R
# says 0.69984 and those of L and SL 0.70038 (read 2026-12-17).  OTIS
# writes the LEF's area; the test lists the cells where the two differ.
test liberty-9.1 {area of each built cell: the kit's LEF size, equal to the shipped Liberty's area but for the DC clock gates of L and SL (shipped 0.70038, LEF 0.69984)} -body {
    set d [::otis_test::lib_t::many $::otis_test::built [file join $::otis_test::lib_t::dir many.lib]]
    set bad {}
    foreach f {R L SL} {
        set shipped [::otis_test::slurp [otis::kit::shipped_lib $f tt]]
        foreach cell $::otis_test::built {
            if {![string match *_$f $cell]} continue
            set a [string first "cell ($cell)" $shipped]
            if {$a < 0 || ![regexp -start $a {area\s*:\s*([0-9.eE+-]+)} $shipped -> want]} {
                lappend bad "$cell: no shipped area"
                continue
            }
            set got [dict get $d cells $cell attrs area]
            if {abs($got - [otis::kit::area $cell]) > 1e-12} {lappend bad "$cell: $got, LEF [otis::kit::area $cell]"}
            if {abs($got - $want) > 1e-9} {lappend bad "$cell: $got, shipped $want"}
        }
    }
    set bad
} -result {{ICGx2p67DC_ASAP7_75t_L: 0.69984, shipped 0.70038} {ICGx4DC_ASAP7_75t_L: 0.69984, shipped 0.70038} {ICGx5p33DC_ASAP7_75t_L: 0.69984, shipped 0.70038} {ICGx6p67DC_ASAP7_75t_L: 0.69984, shipped 0.70038} {ICGx8DC_ASAP7_75t_L: 0.69984, shipped 0.70038} {ICGx2p67DC_ASAP7_75t_SL: 0.69984, shipped 0.70038} {ICGx4DC_ASAP7_75t_SL: 0.69984, shipped 0.70038} {ICGx5p33DC_ASAP7_75t_SL: 0.69984, shipped 0.70038} {ICGx6p67DC_ASAP7_75t_SL: 0.69984, shipped 0.70038} {ICGx8DC_ASAP7_75t_SL: 0.69984, shipped 0.70038}}

test liberty-9.2 {area grows with drive within a class (the smallest drive is the smallest cell)} -body {
    set d [otis::liberty::read [file join $::otis_test::lib_t::dir many.lib]]
    lmap c {DFFHQNx1 DFFHQNx2 DFFHQNx3 DFFLQNx1 DFFLQNx2 DFFLQNx3} {
        dict get $d cells ${c}_ASAP7_75t_R attrs area
    }
} -result {0.2916 0.30618 0.32076 0.2916 0.30618 0.32076}

test liberty-9.3 {ff group and output function of each class as written} -body {
    set d [otis::liberty::read [file join $::otis_test::lib_t::dir many.lib]]
    set out {}
    foreach c {DFFHQNx1_ASAP7_75t_L DFFHQx4_ASAP7_75t_SL DFFLQNx2_ASAP7_75t_R DFFLQx4_ASAP7_75t_L} {
        set rec [dict get $d cells $c]
        set outpin [lindex [dict keys [dict filter [dict get $rec pins] script {p a} {expr {[dict get $a direction] eq "output"}}]] 0]
        lappend out [list $c [dict get $rec seq clocked_on] [dict get $rec seq next_state] $outpin \
            [dict get $rec pins $outpin function] [dict get $rec pins CLK clock]]
    }
    set out
} -result {{DFFHQNx1_ASAP7_75t_L CLK D QN IQN true} {DFFHQx4_ASAP7_75t_SL CLK D Q IQ true} {DFFLQNx2_ASAP7_75t_R !CLK D QN IQN true} {DFFLQx4_ASAP7_75t_L !CLK D Q IQ true}}

# A Liberty boolean expression's value, worked out here (not through
# otis::netlist::eval_expr): ! & * | + and parentheses, names from ENV.
proc ::otis_test::lib_t::bool {expr env} {
    set t [string map {& " && " * " && " | " || " + " || "} $expr]
    set t [regsub -all {[A-Za-z_][A-Za-z0-9_]*} $t {[dict get $env &]}]
    return [expr [subst -nobackslashes -novariables $t] ? 1 : 0]
}

# What an ff group SEQ (as the reader returns it) makes its output
# function FN give at the pins IN: the async part where clear or preset
# is active (clear_preset_var1/2 where both are), else the next state
# after an active edge (next_state).  Returns the output's value.
proc ::otis_test::lib_t::ff_out {seq fn in} {
    lassign [dict get $seq vars] v1 v2
    set clr [expr {[dict exists $seq clear] && [bool [dict get $seq clear] $in]}]
    set pre [expr {[dict exists $seq preset] && [bool [dict get $seq preset] $in]}]
    if {$clr && $pre} {
        set a [expr {[dict get $seq clear_preset_var1] eq "H"}]
        set b [expr {[dict get $seq clear_preset_var2] eq "H"}]
    } elseif {$clr} {
        lassign {0 1} a b
    } elseif {$pre} {
        lassign {1 0} a b
    } else {
        set a [bool [dict get $seq next_state] $in]
        set b [expr {!$a}]
    }
    return [bool $fn [dict merge $in [dict create $v1 $a $v2 $b]]]
}

test liberty-9.10 {the scan flops and the set/reset flop as written: the ff group (next_state with SE selecting SI; clear, preset and what both hold), QN's function, the clock pin; 32 when strings of a scan flop, 20 of the set/reset flop, none with QN against an active clear or preset} -body {
    set d [otis::liberty::read [file join $::otis_test::lib_t::dir many.lib]]
    set out {}
    foreach c {SDFHx2_ASAP7_75t_R SDFLx4_ASAP7_75t_SL DFFASRHQNx1_ASAP7_75t_L} {
        set rec [dict get $d cells $c]
        set whens [lmap g [dict get $rec leakage] {dict get $g when}]
        set pins [lsort [dict keys [dict get $rec pins]]]
        set against {}
        if {[string match DFFASR* $c]} {
            foreach w $whens {
                set st [otis::liberty::when_state $w {CLK D RESETN SETN QN}]
                if {(![dict get $st SETN] && [dict get $st QN]) || (![dict get $st RESETN] && [dict get $st SETN] && ![dict get $st QN])} {
                    lappend against $w
                }
            }
        }
        lappend out [list $c [dict get $rec seq] [dict get $rec pins QN function] [dict get $rec pins CLK clock] \
            $pins [llength $whens] [llength [lsort -unique $whens]] $against]
    }
    set out
} -result {{SDFHx2_ASAP7_75t_R {kind ff vars {IQ IQN} clocked_on CLK next_state {(D & !SE) | (SI & SE)}} IQN true {CLK D QN SE SI} 32 32 {}} {SDFLx4_ASAP7_75t_SL {kind ff vars {IQ IQN} clocked_on !CLK next_state {(D & !SE) | (SI & SE)}} IQN true {CLK D QN SE SI} 32 32 {}} {DFFASRHQNx1_ASAP7_75t_L {kind ff vars {IQ IQN} clocked_on CLK next_state D clear !RESETN preset !SETN clear_preset_var1 H clear_preset_var2 L} IQN true {CLK D QN RESETN SETN} 20 20 {}}}

test liberty-9.11 {the scan flops' and the set/reset flop's ff groups as written give QN what the shipped Liberty's give (written over IQN there, with next_state, clear and preset of IQN), for every value of their inputs: the next state after the edge, clear alone, preset alone, and both (each flavour, read by the same reader, evaluated here); with D and SI, or clear and preset, swapped they would not} -body {
    set d [otis::liberty::read [file join $::otis_test::lib_t::dir many.lib]]
    set bad {}
    set n 0
    set n_async 0
    set caught 0
    foreach f {R L SL} {
        set k [otis::liberty::read [otis::kit::shipped_lib $f tt]]
        foreach c [lsearch -all -inline -regexp $::otis_test::built "^(SDF|DFFASR).*_$f\$"] {
            set ours [dict get $d cells $c]
            set kit [dict get $k cells $c]
            set ins [lmap {p a} [dict get $ours pins] {
                expr {[dict get $a direction] eq "input" && $p ne "CLK" ? $p : [continue]}
            }]
            foreach st [otis::predict::states $ins] {
                set seq [dict get $ours seq]
                set a [::otis_test::lib_t::ff_out $seq [dict get $ours pins QN function] $st]
                set b [::otis_test::lib_t::ff_out [dict get $kit seq] [dict get $kit pins QN function] $st]
                incr n
                if {[dict exists $ours seq clear] && (![dict get $st RESETN] || ![dict get $st SETN])} {incr n_async}
                if {$a != $b} {lappend bad "$c $st: QN $a, shipped $b"}
                # the contrast: D and SI swapped, or clear and preset
                if {[dict exists $seq clear]} {
                    set swapped [dict merge $seq [dict create clear [dict get $seq preset] preset [dict get $seq clear]]]
                } else {
                    set swapped [dict merge $seq [dict create next_state [string map {D SI SI D} [dict get $seq next_state]]]]
                }
                if {[::otis_test::lib_t::ff_out $swapped [dict get $ours pins QN function] $st] != $b} {incr caught}
            }
        }
    }
    list $n $n_async $bad [expr {$caught > 0}]
} -result {216 18 {} 1}

test liberty-9.4 {the when strings of a Q-output cell are over CLK D Q, each state once} -body {
    set d [otis::liberty::read [file join $::otis_test::lib_t::dir many.lib]]
    set keys {}
    foreach g [dict get $d cells DFFLQx4_ASAP7_75t_R leakage] {
        lappend keys [otis::liberty::when_state [dict get $g when] {CLK D Q}]
    }
    list [llength $keys] [llength [lsort -unique $keys]]
} -result {8 8}

test liberty-9.5 {latch group, output function and clock pin of each latch class as written; 6 when strings, none with Q unlike D while the latch is transparent} -body {
    set d [otis::liberty::read [file join $::otis_test::lib_t::dir many.lib]]
    set out {}
    foreach c {DHLx1_ASAP7_75t_R DLLx3_ASAP7_75t_SL} {
        set rec [dict get $d cells $c]
        set whens [lmap g [dict get $rec leakage] {dict get $g when}]
        lappend out [list $c [dict get $rec seq] [dict get $rec pins Q function] [dict get $rec pins CLK clock] \
            [llength $whens] [lsearch -all -inline -regexp $whens {^\((!?)CLK \* (!?)D \* (!?)Q\)$}]]
    }
    # the transparent states with Q unlike D
    lmap o $out {
        lassign $o c seq f clk n whens
        set en [dict get $seq enable]
        set bad [lmap w $whens {
            set st [otis::liberty::when_state $w {CLK D Q}]
            set open [expr {$en eq "CLK" ? [dict get $st CLK] : ![dict get $st CLK]}]
            expr {$open && [dict get $st D] != [dict get $st Q] ? $w : [continue]}
        }]
        list $c $seq $f $clk $n $bad
    }
} -result {{DHLx1_ASAP7_75t_R {kind latch vars {IQ IQN} enable CLK data_in D} IQ true 6 {}} {DLLx3_ASAP7_75t_SL {kind latch vars {IQ IQN} enable !CLK data_in D} IQ true 6 {}}}

test liberty-9.6 {the clock gate as written: clock_gating_integrated_cell, the clock_gate_* pin attributes, IQ internal, GCLK's state_function, 12 when strings with GCLK low while CLK is low} -body {
    set d [otis::liberty::read [file join $::otis_test::lib_t::dir many.lib]]
    set rec [dict get $d cells ICGx4DC_ASAP7_75t_L]
    set pa [lmap p {CLK ENA SE GCLK} {
        list $p [dict filter [dict get $rec pins $p] key clock_gate_* direction clock state_function]
    }]
    set whens [lmap g [dict get $rec leakage] {dict get $g when}]
    list [dict get $rec attrs clock_gating_integrated_cell] $pa [dict get $rec pins IQ] \
        [llength $whens] [lsearch -all -inline $whens {(!CLK * * GCLK)}]
} -result {latch_posedge_precontrol {{CLK {direction input clock true clock_gate_clock_pin true}} {ENA {direction input clock_gate_enable_pin true}} {SE {direction input clock_gate_test_pin true}} {GCLK {direction output clock_gate_out_pin true state_function {CLK & IQ}}}} {direction internal internal_node IQ} 12 {}}

test liberty-9.7 {the clock gate's statetable as written equals the shipped Liberty's, row by row (each flavour's clock gates, read by the same reader)} -body {
    set d [otis::liberty::read [file join $::otis_test::lib_t::dir many.lib]]
    set out {}
    foreach f {R L SL} {
        set k [otis::liberty::read [otis::kit::shipped_lib $f tt]]
        foreach c [lsearch -all -inline -glob $::otis_test::built ICG*_$f] {
            set ours [dict get $d cells $c seq]
            set kit [dict get $k cells $c seq]
            if {$ours ne $kit} {lappend out "$c: $ours; shipped $kit"}
        }
    }
    list [dict get $d cells ICGx1_ASAP7_75t_R seq] $out
} -result {{kind statetable inputs {CLK ENA SE} vars IQ table {{{L L L} - L} {{L L H} - H} {{L H L} - H} {{L H H} - H} {{H - -} - N}}} {}}

test liberty-9.8 {the reader: a statetable without a table, a row of the wrong width, text after a one-line group's last attribute: LIBERTY 48, 48, 44} -body {
    set out {}
    foreach {tag line} {
        notable {    statetable ("CLK ENA SE", "IQ") { }}
        width   {    statetable ("CLK ENA SE", "IQ") { table : "L L : - : L, H - - : - : N"; }}
        after   {    statetable ("CLK ENA SE", "IQ") { table : "H - - : - : N"; junk }}
    } {
        set p [file join $::otis_test::lib_t::dir st_$tag.lib]
        ::otis_test::spit $p "library (x) \{\n  leakage_power_unit : \"1pW\";\n  cell (C) \{\n$line\n  \}\n\}\n"
        lappend out [::otis_test::code {otis::liberty::read $p}]
    }
    set out
} -result {{OTIS LIBERTY 48} {OTIS LIBERTY 48} {OTIS LIBERTY 44}}

test liberty-9.9 {write_lib refuses a predicted state the cell cannot reach (a transparent latch with Q unlike D): VALUE 57 naming it, and nothing is written} -body {
    set file [file join $::otis_test::lib_t::dir unreach.lib]
    file delete -force $file
    otis::corner tt -models 7nm_TT.pm -vdd 0.7 -temp 25
    ::otis_test::capture {otis::cells {DHLx1_ASAP7_75t_R}}
    set states [list [dict create pins {CLK 1 D 1 Q 0} power 100.0 vdd 100.0 inputs 0.0]]
    set ::otis::predicted [dict create DHLx1_ASAP7_75t_R [dict create states $states]]
    set c [catch {otis::write_lib $file} msg opts]
    list $c [dict get $opts -errorcode] [string match "*(CLK * D * !Q) cannot be reached*" $msg] [file exists $file]
} -result {1 {OTIS VALUE 57} 1 0}

# ---- one library per flavour beside FILE ---------------------------------

# The cell groups of a Liberty text, read by regexp and brace count:
# dict name -> the group's text.
proc ::otis_test::lib_t::cell_groups {text} {
    set out [dict create]
    foreach {all name} [regexp -all -indices -inline {\n  cell \(([^)]+)\) \{} $text] {
        set depth 0
        for {set i [string first "\{" $text [lindex $all 0]]} {$i < [string length $text]} {incr i} {
            switch -- [string index $text $i] {
                "\{" {incr depth}
                "\}" {if {[incr depth -1] == 0} break}
            }
        }
        dict set out [string range $text {*}$name] [string range $text [lindex $all 0] $i]
    }
    return $out
}

test liberty-10.1 {beside many.lib: one file per flavour, each with the cells of that flavour alone, each group as in the merged file, its own library name, the merged file's header} -body {
    set dir $::otis_test::lib_t::dir
    set merged [::otis_test::slurp [file join $dir many.lib]]
    set mgroups [::otis_test::lib_t::cell_groups $merged]
    set mhead [::otis_test::lib_t::header_by_regexp $merged]
    set out {}
    foreach f {R L SL} {
        set p [file join $dir many_$f.lib]
        set text [::otis_test::slurp $p]
        set groups [::otis_test::lib_t::cell_groups $text]
        set want [lsort [lsearch -all -inline -glob $::otis_test::built *_ASAP7_75t_$f]]
        set same 1
        dict for {c g} $groups {
            if {![dict exists $mgroups $c] || [dict get $mgroups $c] ne $g} {set same 0}
        }
        regexp {\nlibrary \((\S+)\) \{} $text -> name
        lappend out $f [llength $want] [expr {[lsort [dict keys $groups]] eq $want}] $same $name \
            [expr {[::otis_test::lib_t::header_by_regexp $text] eq $mhead}] \
            [string match "*read from asap7sc7p5t_SEQ_[dict get {R RVT L LVT SL SLVT} $f]_TT_nldm_*" $text]
    }
    set out
} -result {R 33 1 1 otis_tt_R 1 1 L 33 1 1 otis_tt_L 1 1 SL 33 1 1 otis_tt_SL 1 1}

test liberty-10.2 {write_lib prints the per-flavour files and keeps their paths in otis::liberty::flavour_files} -body {
    set file [file join $::otis_test::lib_t::dir many.lib]
    lassign [::otis_test::capture {::otis_test::lib_t::many $::otis_test::built $file}] d printed
    set out {}
    foreach f {R L SL} {
        set p [file join [file normalize $::otis_test::lib_t::dir] many_$f.lib]
        lappend out $f [expr {[dict get $::otis::liberty::flavour_files $f] eq $p}] \
            [regexp -line "^OTIS-59: wrote [string map {. \\.} $p]: the cells of flavour $f alone, library otis_tt_$f, 33 cell\\(s\\)$" $printed]
    }
    list [dict size $::otis::liberty::flavour_files] $out
} -result {3 {R 1 1 L 1 1 SL 1 1}}

test liberty-10.3 {make in the cells folder rebuilds the per-flavour files the same} -body {
    set dir $::otis_test::lib_t::dir
    set before {}
    foreach f {R L SL} {
        lappend before [::otis_test::slurp [file join $dir many_$f.lib]]
        file delete [file join $dir many_$f.lib]
    }
    exec make -s -C [file join $dir many.cells]
    set after [lmap f {R L SL} {::otis_test::slurp [file join $dir many_$f.lib]}]
    expr {$after eq $before}
} -result 1

test liberty-10.4 {a write of R cells alone removes the L and SL files an earlier write of OTIS left, and keeps a file of that name OTIS did not write} -body {
    set dir $::otis_test::lib_t::dir
    set file [file join $dir many.lib]
    ::otis_test::capture {::otis_test::lib_t::many $::otis_test::built $file}
    set user "/* not written by OTIS */\nlibrary (user) \{\n\}\n"
    ::otis_test::spit [file join $dir many_SL.lib] $user
    lassign [::otis_test::capture {::otis_test::lib_t::many {DFFHQNx1_ASAP7_75t_R DFFLQx4_ASAP7_75t_R} $file}] d printed
    list [lsort [glob -tails -directory $dir many*]] \
        [expr {[::otis_test::slurp [file join $dir many_SL.lib]] eq $user}] \
        [lsort [dict keys [::otis_test::lib_t::cell_groups [::otis_test::slurp [file join $dir many_R.lib]]]]] \
        [dict keys $::otis::liberty::flavour_files] \
        [regexp -line {^OTIS-59: removed .*many_L\.lib: written by OTIS before} $printed]
} -cleanup {
    file delete [file join $::otis_test::lib_t::dir many_SL.lib]
} -result {{many.cells many.lib many_R.lib many_SL.lib} 1 {DFFHQNx1_ASAP7_75t_R DFFLQx4_ASAP7_75t_R} R 1}

# A make on PATH that runs the real make, then spoils the file it wrote
# for the make variable VAR (OUT_L: the L file; OUT: the merged file)
# with the sed expression EXPR.
proc ::otis_test::lib_t::spoiling_make {tag var expr} {
    variable dir
    set bin [file join $dir make_$tag]
    file mkdir $bin
    set real [auto_execok make]
    if {$real eq ""} {error "no make on PATH"}
    set p [::otis_test::spit [file join $bin make] "#!/bin/sh
[list {*}$real] \"\$@\" || exit \$?
for a in \"\$@\"; do
    case \$a in $var=*) sed -i '$expr' \"\${a#$var=}\" || exit 1 ;; esac
done
"]
    file attributes $p -permissions 0755
    return $bin
}

test liberty-10.5 {planted: make leaves the L file with the merged library's name, or with an R cell in it, or the merged file with another library name: TOOL 58, files before kept} -setup {
    set path $::env(PATH)
    set dir $::otis_test::lib_t::dir
    set file [file join $dir many.lib]
    ::otis_test::capture {::otis_test::lib_t::many $::otis_test::built $file}
} -body {
    set out {}
    foreach {tag var what expr} [list \
        name OUT_L "flavour L" "s/^library (otis_tt_L) \{\$/library (otis_tt) \{/" \
        cell OUT_L "flavour L" {s/cell (DFFLQx4_ASAP7_75t_L)/cell (DFFLQx4_ASAP7_75t_R)/} \
        merged OUT "merged Liberty is library 'otis_tt_R'" "s/^library (otis_tt) \{\$/library (otis_tt_R) \{/" \
        none OUT_L - {s/^NO SUCH LINE$//}] {
        set bin [::otis_test::lib_t::spoiling_make $tag $var $expr]
        set before [::otis_test::lib_t::snapshot]
        set ::env(PATH) "$bin:$path"
        set c [catch {::otis_test::capture {::otis_test::lib_t::many $::otis_test::built $file}} msg opts]
        set ::env(PATH) $path
        lappend out $tag [expr {$c ? [dict get $opts -errorcode] : "no error"}] \
            [expr {$c ? [string match "*$what*" $msg] : 0}] [expr {[::otis_test::lib_t::snapshot] eq $before}]
    }
    set out
} -cleanup {
    set ::env(PATH) $path
} -result {name {OTIS TOOL 58} 1 1 cell {OTIS TOOL 58} 1 1 merged {OTIS TOOL 58} 1 1 none {no error} 0 0}

# kit::area on a made-up LEF (tests/cases/flow): FLOW_HOME points there.
proc ::otis_test::lib_t::with_flow {script} {
    set saved $::env(FLOW_HOME)
    set ::env(FLOW_HOME) [file join $::otis_test::tests cases flow]
    try {
        uplevel 1 $script
    } finally {
        set ::env(FLOW_HOME) $saved
    }
}
test liberty-9.5 {kit::area: SIZE width BY height of the cell's MACRO} -body {
    ::otis_test::lib_t::with_flow {otis::kit::area DFFHQNx1_ASAP7_75t_R}
} -match tol -result {0.5832 1e-12}
test liberty-9.6 {kit::area: a MACRO without SIZE, with two, with a SIZE not a number, no MACRO, no LEF of the flavour: each KIT 36} -body {
    ::otis_test::lib_t::with_flow {
        lmap c {DFFHQNx2_ASAP7_75t_R DFFHQNx3_ASAP7_75t_R DFFHQx4_ASAP7_75t_R DFFLQx4_ASAP7_75t_R DFFHQNx1_ASAP7_75t_L} {
            ::otis_test::code {otis::kit::area $c}
        }
    }
} -result {{OTIS KIT 36} {OTIS KIT 36} {OTIS KIT 36} {OTIS KIT 36} {OTIS KIT 36}}
test liberty-9.7 {write_lib of a cell whose area cannot be read (no SIZE in its MACRO) fails with KIT 36, and the files before are kept} -body {
    # A flow folder in the run folder: the shipped Liberty where it lies
    # (a link), the made-up LEF in place of the kit's.
    set root [file join $::otis_test::lib_t::dir flowfix]
    file delete -force $root
    file mkdir [file join $root platforms asap7 lef]
    file link -symbolic [file join $root platforms asap7 lib] [file join $::env(FLOW_HOME) platforms asap7 lib]
    file copy [file join $::otis_test::tests cases flow platforms asap7 lef asap7sc7p5t_28_R_1x_otis.lef] \
        [file join $root platforms asap7 lef]
    set target [file join $::otis_test::lib_t::dir many.lib]
    set before [::otis_test::slurp $target]
    set saved $::env(FLOW_HOME)
    set ::env(FLOW_HOME) $root
    try {
        set c [::otis_test::code {::otis_test::lib_t::many {DFFHQNx2_ASAP7_75t_R} $target}]
    } finally {
        set ::env(FLOW_HOME) $saved
    }
    list $c [expr {[::otis_test::slurp $target] eq $before}]
} -result {{OTIS KIT 36} 1}

cleanupTests
