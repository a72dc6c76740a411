# spec.test -- the project's values against SPEC.md's S4 list ("Values
# the tests compare with this specification"), read from the SPEC file
# at run time: the limits (::otis::verify::limits), the corners
# (::otis::kit::corners), the small design's SDC (no timing derates; one
# clock, its period, input and output delays) and that no parasitics are
# written.
#
# The SPEC is $OTIS_SPEC when that is set, else ../shared/SPEC.md from
# the repository root.  A missing SPEC fails every test that reads it;
# it is never skipped.  Each value is taken from the SPEC text with an
# exact regexp, and a value that is not found fails its test.

source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval ::spec_test {
    variable repo $::otis_test::repo
    # The small design's SDC values as recorded when the design was first
    # built (SPEC S4: "as written in its SDC file and in this list when
    # first built").  Times in ps.
    variable sdc_recorded {clock clk period 500 input_delay 50 output_delay 50}
    # S4.3's tolerance: SPEC says "the tolerance" with no number; the
    # issue fixes it at 0.5%.
    variable s43_issue 0.005

    # Path of the SPEC file that is used.
    proc path {} {
        variable repo
        if {[info exists ::env(OTIS_SPEC)] && $::env(OTIS_SPEC) ne ""} {
            return $::env(OTIS_SPEC)
        }
        return [file normalize [file join $repo .. shared SPEC.md]]
    }

    # SPEC text, or an error naming where it was looked for.
    proc text {} {
        set p [path]
        if {![file isfile $p]} {
            error "SPEC not found at '$p' (set OTIS_SPEC or place it at ../shared/SPEC.md from the repository root)"
        }
        set f [open $p]
        set t [read $f]
        close $f
        return $t
    }

    # The text of item ID (e.g. S4.1): its "- ID " line.
    proc item {id} {
        set re "(?n)^- [string map {. \\.} $id] (.*)$"
        if {![regexp $re [text] -> body]} {
            error "SPEC item $id not found in [path]"
        }
        return $body
    }

    # S4's paragraph "Values the tests compare with this specification: ...".
    proc values_paragraph {} {
        if {![regexp {(?n)^Values the tests compare with this specification:(.*)$} [text] -> body]} {
            error "SPEC paragraph 'Values the tests compare with this specification' not found in [path]"
        }
        return $body
    }

    # First match group of RE in TEXT, or an error naming WHAT.
    proc extract {what re text} {
        if {![regexp $re $text -> value]} {
            error "SPEC value not found: $what (regexp {$re})"
        }
        return $value
    }

    # "5" (percent) -> 0.05.
    proc pct {x} {
        return [expr {$x / 100.0}]
    }

    # Compare number WANT (from WANTFROM, SPEC by default) with HAVE
    # (from HAVEFROM, the project by default); a mismatch line or "".
    proc same {what want have {wantfrom SPEC} {havefrom project}} {
        if {![string is double -strict $have]} {
            return "$what: $havefrom value '$have' is not a number ($wantfrom $want)"
        }
        if {abs($want - $have) > 1e-12 * max(1.0, abs($want))} {
            return "$what: $havefrom $have, $wantfrom $want"
        }
        return ""
    }

    # The project's limit KEY, or an error when it is missing.
    proc limit {key} {
        if {![dict exists $::otis::verify::limits $key]} {
            error "::otis::verify::limits has no $key"
        }
        return [dict get $::otis::verify::limits $key]
    }

    # The small design's SDC: a dict of what it sets, read with regexps.
    proc sdc {} {
        variable repo
        set p [file join $repo tests cases design flops.sdc]
        if {![file isfile $p]} {
            error "SDC not found at '$p'"
        }
        set f [open $p]
        set t [read $f]
        close $f
        return $t
    }
}

# ---- the SPEC is there --------------------------------------------------

test spec-file-1 {the SPEC file is found and has the S4 values paragraph} -body {
    expr {[string length [spec_test::values_paragraph]] > 0}
} -result 1

# ---- limits (S4.1, S4.2, S4.3, S4.5) -------------------------------------

test spec-limits-1 {S4.1: 5% or 1 pW} -body {
    set t [spec_test::item S4.1]
    set rel [spec_test::extract "S4.1 relative limit" \
        {worst \|error\| at most ([0-9]+(?:\.[0-9]+)?)% or [0-9.]+ pW} $t]
    set abs [spec_test::extract "S4.1 absolute limit" \
        {worst \|error\| at most [0-9.]+% or ([0-9]+(?:\.[0-9]+)?) pW} $t]
    set out {}
    lappend out [spec_test::same s41_rel [spec_test::pct $rel] [spec_test::limit s41_rel]]
    lappend out [spec_test::same s41_abs_pW $abs [spec_test::limit s41_abs_pW]]
    lsearch -all -inline -not $out {}
} -result {}

test spec-limits-2 {S4.2: median |error| at most 40%} -body {
    set v [spec_test::extract "S4.2 median limit" \
        {median \|error\| at most ([0-9]+(?:\.[0-9]+)?)%} [spec_test::item S4.2]]
    spec_test::same s42_median [spec_test::pct $v] [spec_test::limit s42_median]
} -result {}

test spec-limits-3 {S4.3: SPEC says "the tolerance"; the issue fixes it at 0.5%} -body {
    set t [spec_test::item S4.3]
    # When SPEC gives S4.3 a number, compare with it; until then the
    # phrase must be there and the issue's value holds.
    if {[regexp {differ by more than (?:the tolerance of )?([0-9]+(?:\.[0-9]+)?)%} $t -> v]} {
        set want [spec_test::pct $v]
        set from SPEC
    } else {
        spec_test::extract "S4.3 tolerance phrase" {(differ by more than the tolerance)} $t
        set want $spec_test::s43_issue
        set from issue
    }
    spec_test::same s43_rel $want [spec_test::limit s43_rel] $from
} -result {}

test spec-limits-4 {S4.5: whole design |error| at most 10%} -body {
    set v [spec_test::extract "S4.5 limit" \
        {\|error\| at most ([0-9]+(?:\.[0-9]+)?)%} [spec_test::item S4.5]]
    spec_test::same s45_rel [spec_test::pct $v] [spec_test::limit s45_rel]
} -result {}

test spec-limits-5 {no limit in the project that this file does not compare} -body {
    lsort [dict keys $::otis::verify::limits]
} -result {s41_abs_pW s41_rel s42_median s43_rel s45_rel}

# ---- corners (S4 values list) ---------------------------------------------

test spec-corners-1 {tt, ss, ff: card, VDD, temperature as in SPEC} -body {
    set para [spec_test::values_paragraph]
    set spec [dict create]
    foreach {all name card vdd temp} [regexp -all -inline \
            {\m([a-z]+) = `([^`]+)`, (-?[0-9]+(?:\.[0-9]+)?) V, (-?[0-9]+(?:\.[0-9]+)?) C} $para] {
        dict set spec $name [dict create models $card vdd $vdd temp $temp]
    }
    set out {}
    foreach name {tt ss ff} {
        if {![dict exists $spec $name]} {
            lappend out "SPEC corner $name not found"
        }
    }
    set mine $::otis::kit::corners
    foreach name [lsort -unique [concat [dict keys $spec] [dict keys $mine]]] {
        if {![dict exists $mine $name]} {
            lappend out "corner $name: in SPEC, not in ::otis::kit::corners"
            continue
        }
        if {![dict exists $spec $name]} {
            lappend out "corner $name: in ::otis::kit::corners, not in SPEC"
            continue
        }
        set s [dict get $spec $name]
        set m [dict get $mine $name]
        foreach key {models vdd temp} {
            if {![dict exists $m $key]} {
                lappend out "corner $name: ::otis::kit::corners lacks $key"
                continue
            }
        }
        if {[dict exists $m models] && [dict get $m models] ne [dict get $s models]} {
            lappend out "corner $name models: project [dict get $m models], SPEC [dict get $s models]"
        }
        foreach key {vdd temp} {
            if {[dict exists $m $key]} {
                lappend out [spec_test::same "corner $name $key" [dict get $s $key] [dict get $m $key]]
            }
        }
    }
    lsearch -all -inline -not $out {}
} -result {}

# ---- the small design's SDC ------------------------------------------------

test spec-sdc-1 {no timing derates: SPEC says so and the SDC has none} -body {
    spec_test::extract "no timing derates" {(no timing derates)} [spec_test::values_paragraph]
    regexp -all -line {^\s*set_timing_derate\M} [spec_test::sdc]
} -result 0

test spec-sdc-2 {one clock; name, period, input and output delays as recorded} -body {
    set sdc [spec_test::sdc]
    set out {}
    set clocks [regexp -all -inline -line \
        {^\s*create_clock\s+-name\s+(\S+)\s+-period\s+([0-9]+(?:\.[0-9]+)?)\M} $sdc]
    set nclock [regexp -all -line {^\s*create_clock\M} $sdc]
    if {$nclock != 1 || [llength $clocks] != 3} {
        lappend out "expected one create_clock line with -name and -period, found $nclock (parsed [expr {[llength $clocks] / 3}])"
    } else {
        lassign $clocks -> name period
        if {$name ne [dict get $spec_test::sdc_recorded clock]} {
            lappend out "clock name: SDC $name, recorded [dict get $spec_test::sdc_recorded clock]"
        }
        lappend out [spec_test::same "clock period" [dict get $spec_test::sdc_recorded period] $period recorded SDC]
    }
    foreach {cmd key} {set_input_delay input_delay set_output_delay output_delay} {
        set n [regexp -all -line "^\\s*$cmd\\M" $sdc]
        set hits [regexp -all -inline -line \
            "^\\s*$cmd\\s+(\[0-9\]+(?:\\.\[0-9\]+)?)\\s+-clock\\s+(\\S+)" $sdc]
        if {$n == 0 || [llength $hits] != 3 * $n} {
            lappend out "$cmd: $n line(s), [expr {[llength $hits] / 3}] parsed as '$cmd VALUE -clock NAME'"
            continue
        }
        foreach {all value clk} $hits {
            lappend out [spec_test::same $key [dict get $spec_test::sdc_recorded $key] $value recorded SDC]
            if {$clk ne [dict get $spec_test::sdc_recorded clock]} {
                lappend out "$cmd: clock $clk, recorded [dict get $spec_test::sdc_recorded clock]"
            }
        }
    }
    lsearch -all -inline -not $out {}
} -result {}

# SPEC's S4 list names the SDC's clock, period and delays but gives no
# numbers for them today, so this comparison cannot be made: it fails,
# and stands under knownMiss (listed in UNMET.md) until SPEC lists them.
test spec-sdc-3 {SDC clock, period, input and output delays as listed in SPEC} -constraints knownMiss -body {
    set para [spec_test::values_paragraph]
    set spec [dict create]
    dict set spec clock [spec_test::extract "SDC clock name" \
        {clock (?:name )?`([^`]+)`} $para]
    dict set spec period [spec_test::extract "SDC clock period" \
        {period (?:of |= ?)?([0-9]+(?:\.[0-9]+)?) ?ps} $para]
    dict set spec input_delay [spec_test::extract "SDC input delay" \
        {input delay (?:of |= ?)?([0-9]+(?:\.[0-9]+)?) ?ps} $para]
    dict set spec output_delay [spec_test::extract "SDC output delay" \
        {output delay (?:of |= ?)?([0-9]+(?:\.[0-9]+)?) ?ps} $para]
    set out {}
    if {[dict get $spec clock] ne [dict get $spec_test::sdc_recorded clock]} {
        lappend out "clock name: SPEC [dict get $spec clock], recorded [dict get $spec_test::sdc_recorded clock]"
    }
    foreach key {period input_delay output_delay} {
        lappend out [spec_test::same $key [dict get $spec $key] [dict get $spec_test::sdc_recorded $key] SPEC recorded]
    }
    lsearch -all -inline -not $out {}
} -result {}

# ---- parasitics --------------------------------------------------------------

# OTIS writes no parasitics, so no corner-RC pairs apply (SPEC S4 values
# list).  This test holds the project to that: no source file of the
# package (otis/*.tcl and the deck templates) writes or names SPEF/SPF
# parasitics, and no such file lies in the checkout.
test spec-parasitics-1 {SPEC: OTIS writes no parasitics, no corner-RC pairs} -body {
    set para [spec_test::values_paragraph]
    spec_test::extract "no parasitics" {(OTIS writes no parasitics)} $para
    spec_test::extract "no corner-RC pairs" {(no corner-RC pairs apply)} $para
    set files [concat [glob -nocomplain -directory [file join $spec_test::repo otis] *.tcl] \
        [glob -nocomplain -directory [file join $spec_test::repo otis decks] *]]
    if {[llength $files] == 0} {
        error "no package sources found under [file join $spec_test::repo otis]"
    }
    set out {}
    foreach p [lsort $files] {
        if {![file isfile $p]} continue
        set f [open $p]
        set n 0
        foreach line [split [read $f] \n] {
            incr n
            if {[regexp {^\s*#} $line]} continue
            if {[regexp -nocase {write_parasitics|read_parasitics|spef|\.spf\M|dspf} $line]} {
                lappend out "[file tail $p]:$n: [string trim $line]"
            }
        }
        close $f
    }
    lsort $out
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

cleanupTests
