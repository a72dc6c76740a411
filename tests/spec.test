# spec.test -- the project's values against the specification's S4 items
# and its list "Values the tests compare with this specification" (the
# specification, S4), read from the specification's text at run time:
#   - the limits of S4.1, S4.2, S4.3, S4.5 and S4.9 (::otis::verify::limits);
#   - the corners tt, ss, ff (::otis::kit::corners);
#   - the small design's SDC (tests/cases/design/flops.sdc): one clock,
#     its name and period, the input and output delays, no other
#     constraint, no timing derates;
#   - no parasitics: OTIS writes none, so no corner-RC pairs apply.
#
# The specification is read from the project's shared folder beside the
# repository (or the copy that OTIS_SPEC names, when set).  A missing
# specification fails every test that reads it; it is never skipped.
# Each value is taken from its text with an exact regexp, and a value that
# is not found fails its test.  Each comparison is a proc over texts and
# values; besides the project's own, each is run on planted copies (one
# value changed, one line added) that must fail, one item at a time.

source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval ::spec_test {
    variable repo $::otis_test::repo
    variable dir [file join $::env(OTIS_RUN_DIR) spec_test]

    # Path of the specification that is used.
    proc path {} {
        variable repo
        if {[info exists ::env(OTIS_SPEC)] && $::env(OTIS_SPEC) ne ""} {
            return $::env(OTIS_SPEC)
        }
        return [file normalize [file join $repo .. shared SPEC.md]]
    }

    # The specification's text, or an error naming where it was looked for.
    proc text {} {
        set p [path]
        if {![file isfile $p]} {
            error "the specification is not found at '$p' (set OTIS_SPEC, or put the project's shared folder beside the repository)"
        }
        return [::otis_test::slurp $p]
    }


    # The text of item ID (e.g. S4.1) in the specification's text SPEC:
    # its "- ID " line.
    proc item {spec id} {
        set re "(?n)^- [string map {. \\.} $id] (.*)$"
        if {![regexp $re $spec -> body]} {
            error "the specification has no item $id"
        }
        return $body
    }

    # S4's paragraph "Values the tests compare with this specification: ...".
    proc values_paragraph {spec} {
        if {![regexp {(?n)^Values the tests compare with this specification:(.*)$} $spec -> body]} {
            error "the specification has no paragraph 'Values the tests compare with this specification'"
        }
        return $body
    }

    # First match group of RE in TEXT, or an error naming WHAT.
    proc extract {what re text} {
        if {![regexp $re $text -> value]} {
            error "the specification does not give $what (regexp {$re})"
        }
        return $value
    }

    # "5" (percent) -> 0.05.
    proc pct {x} {
        return [expr {$x / 100.0}]
    }

    # Compare number WANT (from WANTFROM, the specification by default)
    # with HAVE (from HAVEFROM, the project by default); a mismatch line
    # or "".  Equal means within 1e-12 of |WANT| (rounding only).
    proc same {what want have {wantfrom "the specification"} {havefrom project}} {
        if {![string is double -strict $have]} {
            return "$what: $havefrom value '$have' is not a number ($wantfrom $want)"
        }
        if {abs($want - $have) > 1e-12 * abs($want)} {
            return "$what: $havefrom $have, $wantfrom $want"
        }
        return ""
    }

    proc nonempty {lines} {
        return [lsearch -all -inline -not $lines {}]
    }

    # ---- the limits -----------------------------------------------------

    # The specification's limits, as the project's keys: dict key value.
    proc spec_limits {spec} {
        set out [dict create]
        set t [item $spec S4.1]
        dict set out s41_rel [pct [extract "the S4.1 relative limit" \
            {worst \|error\| at most ([0-9]+(?:\.[0-9]+)?)% or [0-9.]+ pW} $t]]
        dict set out s41_abs_pW [extract "the S4.1 absolute limit" \
            {worst \|error\| at most [0-9.]+% or ([0-9]+(?:\.[0-9]+)?) pW} $t]
        dict set out s42_median [pct [extract "the S4.2 median limit" \
            {median \|error\| at most ([0-9]+(?:\.[0-9]+)?)%} [item $spec S4.2]]]
        set t [item $spec S4.3]
        dict set out s43_rel [pct [extract "the S4.3 tolerance between the two settings" \
            {differ by more than the tolerance of ([0-9]+(?:\.[0-9]+)?)%} $t]]
        dict set out s43_agree [pct [extract "the S4.3 agreement" \
            {agreement must also be within ([0-9]+(?:\.[0-9]+)?)%} $t]]
        dict set out s45_rel [pct [extract "the S4.5 limit" \
            {\|error\| at most ([0-9]+(?:\.[0-9]+)?)%} [item $spec S4.5]]]
        set t [item $spec S4.9]
        dict set out s49_rel [pct [extract "the S4.9 relative limit" \
            {within max\(([0-9]+(?:\.[0-9]+)?)%, [0-9.]+ pW\)} $t]]
        dict set out s49_abs_pW [extract "the S4.9 absolute limit" \
            {within max\([0-9.]+%, ([0-9]+(?:\.[0-9]+)?) pW\)} $t]
        dict set out s49_slope_mV_dec [extract "the S4.9 slope limit" \
            {within ([0-9]+(?:\.[0-9]+)?) mV/decade} $t]
        return $out
    }

    # Mismatch lines between the specification SPEC and the project's
    # limits LIMITS (a dict as ::otis::verify::limits).  S4.3 gives one
    # number for the settings' distance and one for the agreement; the
    # project has one limit, s43_rel, for both.
    proc check_limits {spec limits} {
        set want [spec_limits $spec]
        set out {}
        foreach key {s41_rel s41_abs_pW s42_median s43_rel s45_rel s49_rel s49_abs_pW s49_slope_mV_dec} {
            if {![dict exists $limits $key]} {
                lappend out "$key: not among the project's limits"
                continue
            }
            lappend out [same $key [dict get $want $key] [dict get $limits $key]]
        }
        if {[dict exists $limits s43_rel]} {
            lappend out [same "s43_rel (S4.3 agreement)" [dict get $want s43_agree] [dict get $limits s43_rel]]
        }
        foreach key [dict keys $limits] {
            if {$key ni {s41_rel s41_abs_pW s42_median s43_rel s45_rel s49_rel s49_abs_pW s49_slope_mV_dec}} {
                lappend out "$key: a project limit that the specification's list does not give"
            }
        }
        return [nonempty $out]
    }

    # ---- the corners ----------------------------------------------------

    proc spec_corners {spec} {
        set spec_c [dict create]
        foreach {all name card vdd temp} [regexp -all -inline \
                {\m([a-z]+) = `([^`]+)`, (-?[0-9]+(?:\.[0-9]+)?) V, (-?[0-9]+(?:\.[0-9]+)?) C} \
                [values_paragraph $spec]] {
            dict set spec_c $name [dict create models $card vdd $vdd temp $temp]
        }
        return $spec_c
    }

    proc check_corners {spec corners} {
        set want [spec_corners $spec]
        set out {}
        foreach name {tt ss ff} {
            if {![dict exists $want $name]} {
                lappend out "corner $name: not found in the specification"
            }
        }
        foreach name [lsort -unique [concat [dict keys $want] [dict keys $corners]]] {
            if {![dict exists $corners $name]} {
                lappend out "corner $name: in the specification, not in the project"
                continue
            }
            if {![dict exists $want $name]} {
                lappend out "corner $name: in the project, not in the specification"
                continue
            }
            set s [dict get $want $name]
            set m [dict get $corners $name]
            foreach key {models vdd temp} {
                if {![dict exists $m $key]} {
                    lappend out "corner $name: the project lacks $key"
                }
            }
            if {[dict exists $m models] && [dict get $m models] ne [dict get $s models]} {
                lappend out "corner $name models: project [dict get $m models], the specification [dict get $s models]"
            }
            foreach key {vdd temp} {
                if {[dict exists $m $key]} {
                    lappend out [same "corner $name $key" [dict get $s $key] [dict get $m $key]]
                }
            }
        }
        return [nonempty $out]
    }

    # ---- the small design's SDC -----------------------------------------

    proc sdc_path {} {
        variable repo
        return [file join $repo tests cases design flops.sdc]
    }
    proc sdc {} {
        set p [sdc_path]
        if {![file isfile $p]} {
            error "SDC not found at '$p'"
        }
        return [::otis_test::slurp $p]
    }

    # The specification's SDC values: dict clock period input_delay
    # output_delay (times in ps).  Its words "(one clock; no other
    # constraint)" and "no timing derates" must be there.
    proc spec_sdc {spec} {
        set para [values_paragraph $spec]
        set out [dict create]
        dict set out clock [extract "the SDC clock" {small design's SDC: clock `([^`]+)`} $para]
        dict set out period [extract "the SDC clock period" {SDC: clock `[^`]+`, period ([0-9]+(?:\.[0-9]+)?) ps} $para]
        dict set out input_delay [extract "the SDC input delay" {input delay ([0-9]+(?:\.[0-9]+)?) ps} $para]
        dict set out output_delay [extract "the SDC output delay" {output delay ([0-9]+(?:\.[0-9]+)?) ps} $para]
        extract "one clock and no other constraint" {(\(one clock; no other constraint\))} $para
        extract "no timing derates" {(; no timing derates;)} $para
        return $out
    }

    # Mismatch lines between the specification SPEC and the SDC text SDC:
    # exactly one create_clock with that name and period; every
    # set_input_delay and set_output_delay with that value on that clock,
    # at least one of each; no other command.  SDC times are in the
    # Liberty's time unit, 1 ps (checked in spec-sdc-4).
    proc check_sdc {spec sdc} {
        set want [spec_sdc $spec]
        set out {}
        set nclock 0
        set nin 0
        set nout 0
        set n 0
        foreach line [split $sdc \n] {
            incr n
            set t [string trim $line]
            if {$t eq "" || [string match #* $t]} continue
            if {[regexp {^create_clock\s+-name\s+(\S+)\s+-period\s+([0-9]+(?:\.[0-9]+)?)\s+\[get_ports\s+(\S+)\]$} $t -> name period port]} {
                incr nclock
                if {$name ne [dict get $want clock]} {
                    lappend out "line $n: clock $name, the specification [dict get $want clock]"
                }
                if {$port ne [dict get $want clock]} {
                    lappend out "line $n: clock on port $port, the specification's clock [dict get $want clock]"
                }
                lappend out [same "line $n: clock period" [dict get $want period] $period "the specification" SDC]
            } elseif {[regexp {^(set_input_delay|set_output_delay)\s+([0-9]+(?:\.[0-9]+)?)\s+-clock\s+(\S+)\s+\[get_ports\s+(?:\{[^{}]*\}|\S+)\]$} $t -> cmd value clk]} {
                set key [expr {$cmd eq "set_input_delay" ? "input_delay" : "output_delay"}]
                if {$key eq "input_delay"} {incr nin} else {incr nout}
                lappend out [same "line $n: $cmd" [dict get $want $key] $value "the specification" SDC]
                if {$clk ne [dict get $want clock]} {
                    lappend out "line $n: $cmd on clock $clk, the specification's clock [dict get $want clock]"
                }
            } else {
                lappend out "line $n: '$t' is not one of the specification's constraints (one clock, input and output delays; no other constraint)"
            }
        }
        if {$nclock != 1} {lappend out "$nclock create_clock line(s), the specification one clock"}
        if {$nin == 0} {lappend out "no set_input_delay"}
        if {$nout == 0} {lappend out "no set_output_delay"}
        return [nonempty $out]
    }

    # Timing derates: the specification says there are none, and the SDC
    # has no derate command.  Mismatch lines.
    proc check_derates {spec sdc} {
        spec_sdc $spec
        set out {}
        set n 0
        foreach line [split $sdc \n] {
            incr n
            if {[regexp {^\s*#} $line]} continue
            if {[regexp {\m(set_timing_derate|set_derate|set_ocv|set_aocvm_table_group|read_aocvm)\M} $line]} {
                lappend out "line $n: a timing derate, the specification none: [string trim $line]"
            }
        }
        return $out
    }

    # ---- parasitics -----------------------------------------------------

    # The specification says that OTIS writes no parasitics and that no
    # corner-RC pairs apply; no line of FILES (outside comments) writes,
    # reads or names parasitics.  Mismatch lines.
    proc check_parasitics {spec files} {
        set para [values_paragraph $spec]
        extract "that OTIS writes no parasitics" {(OTIS writes no parasitics)} $para
        extract "that no corner-RC pairs apply" {(no corner-RC pairs apply)} $para
        if {[llength $files] == 0} {
            error "no files to look at"
        }
        set out {}
        foreach p [lsort $files] {
            if {![file isfile $p]} continue
            set n 0
            foreach line [split [::otis_test::slurp $p] \n] {
                incr n
                if {[regexp {^\s*#} $line]} continue
                if {[regexp -nocase {write_parasitics|read_parasitics|read_spef|write_spef|spef|\.spf\M|dspf|rc_corner|set_load\M|set_resistance\M|set_wire_load} $line]} {
                    lappend out "[file tail $p]:$n: [string trim $line]"
                }
            }
        }
        return [lsort $out]
    }

    # The files that make OTIS's output and drive the tools: the package
    # sources, the deck templates, the small design and the test that runs
    # sta and yosys on it.
    proc project_files {} {
        variable repo
        return [concat [glob -nocomplain -directory [file join $repo otis] *.tcl] \
            [glob -nocomplain -directory [file join $repo otis decks] *] \
            [glob -nocomplain -directory [file join $repo tests cases design] *] \
            [list [file join $repo tests s43.test] [file join $repo tests s43_lib.tcl] [file join $repo tests s43_gating.tcl]]]
    }

    # A copy of TEXT with the first match of RE replaced by SUB (an error
    # when there is none): the planted copies.
    proc plant {text re sub} {
        if {[regsub -- $re $text $sub out] != 1} {
            error "planting: no match for {$re}"
        }
        return $out
    }
}

# ---- the specification is there -------------------------------------------

test spec-file-1 {the specification is found and has the S4 values paragraph} -body {
    expr {[string length [spec_test::values_paragraph [spec_test::text]]] > 0}
} -result 1

# ---- limits (S4.1, S4.2, S4.3, S4.5, S4.9) ---------------------------------------

test spec-limits-1 {the specification's limits as read: S4.1 5% or 1 pW, S4.2 40%, S4.3 0.5% twice, S4.5 10%, S4.9 10% or 1 pW and 2 mV/decade} -body {
    set d [spec_test::spec_limits [spec_test::text]]
    lmap k {s41_rel s41_abs_pW s42_median s43_rel s43_agree s45_rel s49_rel s49_abs_pW s49_slope_mV_dec} {dict get $d $k}
} -match tol -result {{0.05 1 0.4 0.005 0.005 0.1 0.1 1 2} 1e-12}

test spec-limits-2 {the project's limits equal the specification's, S4.3's 0.5% included} -body {
    spec_test::check_limits [spec_test::text] $::otis::verify::limits
} -result {}

test spec-limits-3 {no limit in the project that this file does not compare} -body {
    lsort [dict keys $::otis::verify::limits]
} -result {s41_abs_pW s41_rel s42_median s43_rel s45_rel s49_abs_pW s49_rel s49_slope_mV_dec}

test spec-limits-4 {planted: each project limit alone moved by 1e-10 of itself, up and down, is a mismatch on that limit only (s43_rel: against both S4.3 numbers)} -body {
    set spec [spec_test::text]
    set out {}
    foreach key [lsort [dict keys $::otis::verify::limits]] {
        foreach f {1.0000000001 0.9999999999} {
            set l $::otis::verify::limits
            dict set l $key [expr {[dict get $l $key] * $f}]
            set m [spec_test::check_limits $spec $l]
            lappend out [list $key [llength $m] [llength [lsearch -all $m "$key*"]]]
        }
    }
    set out
} -result {{s41_abs_pW 1 1} {s41_abs_pW 1 1} {s41_rel 1 1} {s41_rel 1 1} {s42_median 1 1} {s42_median 1 1} {s43_rel 2 2} {s43_rel 2 2} {s45_rel 1 1} {s45_rel 1 1} {s49_abs_pW 1 1} {s49_abs_pW 1 1} {s49_rel 1 1} {s49_rel 1 1} {s49_slope_mV_dec 1 1} {s49_slope_mV_dec 1 1}}

test spec-limits-5 {planted: a step of 1e-14 of a limit is rounding, not a mismatch} -body {
    set l $::otis::verify::limits
    dict set l s43_rel [expr {[dict get $l s43_rel] * (1 + 1e-14)}]
    spec_test::check_limits [spec_test::text] $l
} -result {}

test spec-limits-6 {planted: each of the specification's limits alone changed is a mismatch on that limit only} -body {
    set spec [spec_test::text]
    set out {}
    foreach {key re sub} {
        s41_rel     {(worst \|error\| at most )5%}            {\15.1%}
        s41_abs_pW  {(worst \|error\| at most 5% or )1 pW}    {\10.9 pW}
        s42_median  {(median \|error\| at most )40%}          {\139%}
        s43_rel     {(differ by more than the tolerance of )0\.5%} {\10.6%}
        s43_agree   {(agreement must also be within )0\.5%}   {\10.4%}
        s45_rel     {(whole design's transistor netlist: \|error\| at most )10%} {\111%}
        s49_rel     {(within max\()10%(, 1 pW\))}                 {\19.9%\2}
        s49_abs_pW  {(within max\(10%, )1 pW\)}                    {\11.1 pW)}
        s49_slope_mV_dec {(within )2 mV/decade}                   {\11.9 mV/decade}
    } {
        set m [spec_test::check_limits [spec_test::plant $spec $re $sub] $::otis::verify::limits]
        lappend out $key [llength $m] [expr {[lsearch -glob $m "s43_rel (S4.3 agreement)*"] >= 0}]
    }
    set out
} -result {s41_rel 1 0 s41_abs_pW 1 0 s42_median 1 0 s43_rel 1 0 s43_agree 1 1 s45_rel 1 0 s49_rel 1 0 s49_abs_pW 1 0 s49_slope_mV_dec 1 0}

test spec-limits-7 {planted: a specification without S4.3's number fails (an error naming it)} -body {
    set spec [spec_test::plant [spec_test::text] {the tolerance of 0\.5%} {the tolerance}]
    list [catch {spec_test::check_limits $spec $::otis::verify::limits} msg] $msg
} -match glob -result {1 {the specification does not give the S4.3 tolerance between the two settings*}}

# ---- corners (S4 values list) ------------------------------------------------

test spec-corners-1 {tt, ss, ff: card, VDD, temperature as in the specification} -body {
    spec_test::check_corners [spec_test::text] $::otis::kit::corners
} -result {}

test spec-corners-2 {planted: one corner's VDD, temperature or card alone changed in the project is one mismatch} -body {
    set spec [spec_test::text]
    set out {}
    foreach {name key value} {tt vdd 0.71 ss temp 99 ff models 7nm_TT.pm ff vdd 0.76} {
        set c $::otis::kit::corners
        dict set c $name $key $value
        set m [spec_test::check_corners $spec $c]
        lappend out [llength $m] [string match "corner $name $key*" [lindex $m 0]]
    }
    set out
} -result {1 1 1 1 1 1 1 1}

test spec-corners-3 {planted: a corner missing on either side is a mismatch} -body {
    set spec [spec_test::text]
    set a [spec_test::check_corners $spec [dict remove $::otis::kit::corners ss]]
    set b [spec_test::check_corners [spec_test::plant $spec {; ss = `7nm_SS\.pm`, 0\.63 V, 100 C} {}] $::otis::kit::corners]
    list $a $b
} -result {{{corner ss: in the specification, not in the project}} {{corner ss: not found in the specification} {corner ss: in the project, not in the specification}}}

test spec-corners-4 {what otis::corner does with each corner as the specification's text gives it (S2.1): its own card, VDD and temperature accepted; each other corner's card, VDD 0.01 V either side, temperature 1 C either side refused with an OTIS error naming the value given and the value bound; every one of them accepted under a name of the user's own} -body {
    set want [spec_test::spec_corners [spec_test::text]]
    set out {}
    set n 0
    dict for {name c} $want {
        lassign [list [dict get $c models] [dict get $c vdd] [dict get $c temp]] card vdd temp
        if {[catch {otis::corner $name -models $card -vdd $vdd -temp $temp} msg]} {
            lappend out "$name with its own values refused: $msg"
        }
        set tries {}
        dict for {other oc} $want {
            if {[dict get $oc models] ne $card} {
                lappend tries [list -models [dict get $oc models] -vdd $vdd -temp $temp] [dict get $oc models] $card
            }
        }
        foreach dv {0.01 -0.01} {
            set v [format %.2f [expr {$vdd + $dv}]]
            lappend tries [list -models $card -vdd $v -temp $temp] $v $vdd
        }
        foreach dt {1 -1} {
            set t [expr {$temp + $dt}]
            lappend tries [list -models $card -vdd $vdd -temp $t] $t $temp
        }
        foreach {opts given bound} $tries {
            incr n
            if {![catch {otis::corner $name {*}$opts} msg o]} {
                lappend out "$name $opts accepted"
            } elseif {[lindex [dict get $o -errorcode] 0] ne "OTIS" || [string first '$given' $msg] < 0
                      || ![regexp "\\m[string map {. \\.} $bound]\\M" $msg]} {
                lappend out "$name $opts: $msg"
            }
            if {[catch {otis::corner mine -models {*}[lrange $opts 1 end]} msg]} {
                lappend out "mine $opts refused: $msg"
            }
        }
    }
    list [dict size $want] $n $out
} -cleanup {
    otis::corner tt -models 7nm_TT.pm -vdd 0.7 -temp 25
} -result {3 18 {}}

# ---- the small design's SDC -------------------------------------------------

test spec-sdc-1 {the specification's SDC values as read: clk, 500 ps, 50 ps in, 50 ps out} -body {
    spec_test::spec_sdc [spec_test::text]
} -result {clock clk period 500 input_delay 50 output_delay 50}

test spec-sdc-2 {the SDC: one clock, its name, period, input and output delays as in the specification, no other constraint} -body {
    spec_test::check_sdc [spec_test::text] [spec_test::sdc]
} -result {}

test spec-sdc-3 {no timing derates: the specification says so and the SDC has none} -body {
    spec_test::check_derates [spec_test::text] [spec_test::sdc]
} -result {}

test spec-sdc-4 {the SDC's times are in ps: the shipped TT sequential Liberty, whose header OTIS copies, has time_unit 1ps} -body {
    set text [::otis_test::slurp [otis::kit::shipped_lib R tt]]
    regexp {time_unit\s*:\s*"([^"]+)"} $text -> unit
    set unit
} -result 1ps

test spec-sdc-5 {planted: each SDC value alone changed, up or down, is one mismatch} -body {
    set spec [spec_test::text]
    set sdc [spec_test::sdc]
    set out {}
    foreach {what re sub} {
        period_up    {-period 500 }                 {-period 501 }
        period_down  {-period 500 }                 {-period 499 }
        input_up     {set_input_delay 50 }          {set_input_delay 51 }
        input_down   {set_input_delay 50 }          {set_input_delay 49 }
        output_up    {set_output_delay 50 }         {set_output_delay 51 }
        output_down  {set_output_delay 50 }         {set_output_delay 49 }
        clock_name   {-name clk }                   {-name clk2 }
        input_clock  {(set_input_delay 50 -clock) clk} {\1 clk2}
    } {
        lappend out $what [llength [spec_test::check_sdc $spec [spec_test::plant $sdc $re $sub]]]
    }
    set out
} -result {period_up 1 period_down 1 input_up 1 input_down 1 output_up 1 output_down 1 clock_name 1 input_clock 1}

test spec-sdc-6 {planted: one input port's delay alone differing (a second line) is one mismatch} -body {
    set sdc "[spec_test::sdc]\nset_input_delay 60 -clock clk \[get_ports d3\]\n"
    spec_test::check_sdc [spec_test::text] $sdc
} -match glob -result {{line * set_input_delay: SDC 60, the specification 50}}

test spec-sdc-7 {planted: a second clock, an added constraint, a derate, no output delay: each fails} -body {
    set spec [spec_test::text]
    set sdc [spec_test::sdc]
    set second [spec_test::check_sdc $spec "$sdc\ncreate_clock -name clk -period 500 \[get_ports clk\]\n"]
    set added [spec_test::check_sdc $spec "$sdc\nset_load 1 \[get_ports y0\]\n"]
    set derate [spec_test::check_derates $spec "$sdc\nset_timing_derate -late 1.05\n"]
    set noout [spec_test::check_sdc $spec [spec_test::plant $sdc {\nset_output_delay[^\n]*} {}]]
    list [lsearch -glob -inline $second "2 create_clock*"] [llength $added] [llength $derate] $noout
} -result {{2 create_clock line(s), the specification one clock} 1 1 {{no set_output_delay}}}

test spec-sdc-8 {planted: the specification's SDC values changed are mismatches against the SDC} -body {
    set sdc [spec_test::sdc]
    set spec [spec_test::text]
    set out {}
    foreach {re sub} {
        {(clock `clk`, period )500 ps} {\1400 ps}
        {input delay 50 ps} {input delay 40 ps}
        {output delay 50 ps} {output delay 60 ps}
        {SDC: clock `clk`} {SDC: clock `ck`}
    } {
        lappend out [expr {[llength [spec_test::check_sdc [spec_test::plant $spec $re $sub] $sdc]] > 0}]
    }
    set out
} -result {1 1 1 1}

test spec-sdc-9 {planted: a specification without "no timing derates" or "one clock; no other constraint" fails} -body {
    set spec [spec_test::text]
    list [catch {spec_test::check_derates [spec_test::plant $spec {; no timing derates;} {;}] [spec_test::sdc]} a] \
        [catch {spec_test::check_sdc [spec_test::plant $spec {\(one clock; no other constraint\)} {}] [spec_test::sdc]} b] \
        $a $b
} -match glob -result {1 1 {*no timing derates*} {*one clock and no other constraint*}}

# ---- parasitics (no corner-RC pairs) -----------------------------------------

test spec-parasitics-1 {the specification: OTIS writes no parasitics, no corner-RC pairs; the package, its decks, the small design and the S4.3 tool scripts name none} -body {
    spec_test::check_parasitics [spec_test::text] [spec_test::project_files]
} -result {}

test spec-parasitics-2 {no .spef or .spf file in the checkout or its run folder} -body {
    set found {}
    set dirs [list $spec_test::repo]
    while {[llength $dirs]} {
        set dirs [lassign $dirs d]
        foreach p [glob -nocomplain -directory $d -types f *.spef *.SPEF *.spf *.SPF *.dspf *.DSPF] {
            lappend found $p
        }
        foreach sub [glob -nocomplain -directory $d -types d *] {
            # Not into .git, nor through a link (a link could loop).
            if {[file tail $sub] ne ".git" && [file type $sub] eq "directory"} {
                lappend dirs $sub
            }
        }
    }
    lsort $found
} -result {}

test spec-parasitics-3 {planted: a file that reads parasitics, or a specification without the words, fails} -setup {
    file mkdir $spec_test::dir
    set f [open [file join $spec_test::dir planted.tcl] w]
    puts $f "# DELIBERATE TEST BUG: a planted line for spec-parasitics-3."
    puts $f "read_spef design.spef"
    close $f
} -body {
    set spec [spec_test::text]
    set a [spec_test::check_parasitics $spec [list [file join $spec_test::dir planted.tcl]]]
    set b [catch {spec_test::check_parasitics [spec_test::plant $spec {, so no corner-RC pairs apply} {}] \
        [spec_test::project_files]} msg]
    list $a $b $msg
} -cleanup {
    file delete -force $spec_test::dir
} -match glob -result {{{planted.tcl:2: read_spef design.spef}} 1 {*no corner-RC pairs apply*}}

# ---- the S1 session ------------------------------------------------------------

namespace eval ::spec_test {
    # The lines of the S1 session in the specification's text SPEC (its
    # ```tcl block), trimmed.
    proc s1_lines {spec} {
        if {![regexp {(?s)## S1\.[^\n]*\n.*?```tcl\n(.*?)```} $spec -> block]} {
            error "the specification has no S1 session block"
        }
        return [lmap l [split [string trim $block] \n] {string trim $l}]
    }
    # Mismatch lines between the S1 LINES and the Tcl lines (not comments
    # nor blank) of the script text SCRIPT.
    proc check_s1 {lines script} {
        set got {}
        foreach l [split $script \n] {
            set l [string trim $l]
            if {$l eq "" || [string index $l 0] eq "#"} continue
            lappend got $l
        }
        set out {}
        set n [expr {max([llength $lines], [llength $got])}]
        for {set i 0} {$i < $n} {incr i} {
            if {[lindex $lines $i] ne [lindex $got $i]} {
                lappend out "line [expr {$i + 1}]: the specification '[lindex $lines $i]', the script '[lindex $got $i]'"
            }
        }
        return $out
    }
}

test spec-s1-1 {examples/otis_tt.tcl is the specification's S1 session, line by line, and nothing else} -body {
    spec_test::check_s1 [spec_test::s1_lines [spec_test::text]] \
        [::otis_test::slurp [file join $spec_test::repo examples otis_tt.tcl]]
} -result {}

test spec-s1-2 {the README shows the S1 session verbatim (each line, in order, indented as a code block)} -body {
    set readme [split [::otis_test::slurp [file join $spec_test::repo README.md]] \n]
    set lines [spec_test::s1_lines [spec_test::text]]
    set at [lsearch -exact $readme "    [lindex $lines 0]"]
    set bad {}
    if {$at < 0} {
        lappend bad "no line '[lindex $lines 0]'"
    } else {
        foreach l $lines {
            if {[lindex $readme $at] ne "    $l"} {lappend bad $l}
            incr at
        }
    }
    set bad
} -result {}

test spec-s1-3 {planted: a script with one S1 line changed, one left out or one added fails, naming the line} -body {
    set lines [spec_test::s1_lines [spec_test::text]]
    set script [join $lines \n]
    set changed [string map {{-unseen 40} {-unseen 41}} $script]
    set short [join [lrange $lines 0 end-1] \n]
    set long "$script\nputs extra"
    list [llength [spec_test::check_s1 $lines $changed]] [llength [spec_test::check_s1 $lines $short]] \
        [llength [spec_test::check_s1 $lines $long]] [llength $lines]
} -result {1 1 1 8}

# ---- the README's counts of what the product does ---------------------------
# Counts that say what the product does now (not a figure of a run,
# which names its run) must be what it does: the built cells CI takes,
# the types a flavour.  The README's Commands section gave the
# population of verify -unseen as 660 points after the product drew from
# 1488 (issue 26); it now gives none, and this test finds any such count
# of the population there.

namespace eval ::spec_test {
    # The README's statements of counts, as {what number} pairs, each
    # read by its pattern; a pattern that finds nothing is reported.
    proc readme_counts {text} {
        set out {}
        foreach {what re} {
            built {the (\d+) cells CI\s+builds}
            built {These (\d+) cells \(\d+ types a flavour}
            types {These \d+ cells \((\d+) types a flavour}
        } {
            set hits [regexp -all -inline $re $text]
            if {[llength $hits] == 0} {
                lappend out $what "not found: $re"
            }
            foreach {all n} $hits {lappend out $what $n}
        }
        # A population of the -unseen draw stated in the Commands
        # section, with no run named: a count that goes stale.
        set cmds ""
        regexp {## Commands\n(.*?)\n## } $text -> cmds
        foreach {all n} [regexp -all -inline {(\d+) (?:points )?at tt\)} $cmds] {
            lappend out population $n
        }
        return $out
    }
    proc check_counts {counts} {
        set built [llength [otis::netlist::kit_built]]
        set types [expr {$built / 3}]
        set out {}
        foreach {what n} $counts {
            switch -- $what {
                built {if {$n ne $built} {lappend out "built cells: README $n, the product $built"}}
                types {if {$n ne $types} {lappend out "types a flavour: README $n, the product $types"}}
                population {lappend out "a population of verify -unseen stated in Commands without its run: $n"}
            }
            if {![string is integer -strict $n]} {lappend out "$what: $n"}
        }
        return $out
    }
}

test spec-readme-1 {the README's counts of the cells CI builds and of the types a flavour are the product's (otis::netlist::kit_built); its Commands section states no population of verify -unseen} -body {
    spec_test::check_counts [spec_test::readme_counts [::otis_test::slurp [file join $spec_test::repo README.md]]]
} -result {}

test spec-readme-2 {planted: the Commands section of issue 26 (660 at tt), and a count of built cells one off, are each found} -body {
    set t [::otis_test::slurp [file join $spec_test::repo README.md]]
    set a [string map {{(section Cells) at every} {(section Cells) at every (660 points at tt)}} $t]
    regsub {the (\d+) cells CI} $t {the 98 cells CI} b
    list [llength [spec_test::check_counts [spec_test::readme_counts $a]]] \
        [llength [spec_test::check_counts [spec_test::readme_counts $b]]]
} -result {1 1}

cleanupTests
