# s43.test -- S4.3: the tools read what OTIS writes.
#   (a) OpenSTA reads the merged Liberty and each per-cell Liberty with no
#       warning or error;
#   (b) Yosys maps the small design's flops onto the OTIS cell;
#   (c) OpenSTA report_power weighs the leakage states: per flop it equals
#       the sum of P(when) x value computed here, under several activity
#       settings, two of which differ by more than the limit.
# Each check has planted inputs that must make it fail.  A check that
# cannot run (no sta, no yosys, no file, a line not understood) fails.
# Run: tclsh tests/s43.test

source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval ::otis_test::s43 {
    # Work folder outside the repository: the kit's combinational Liberty
    # is decompressed here at run time, and the planted copies live here.
    variable tmp [file join /tmp otis_s43_[pid]]
    variable design [file join $::otis_test::tests cases design]
    variable limit [dict get $::otis::verify::limits s43_rel]
    variable cell DFFHQNx1_ASAP7_75t_R
    variable cache [dict create]
    file delete -force $tmp
    file mkdir $tmp
}

# The Liberty under test is always the pipeline's otis_tt.lib
# (::otis_test::lib in tests/common.tcl, with its .cells folder beside
# it): OTIS's own predictions.  Made-up values appear only in the planted
# cases that must fail (tests/cases/design/garbled_when.cell).

# ---------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------

proc ::otis_test::s43::slurp {path} {
    set f [open $path]
    set t [read $f]
    close $f
    return $t
}
proc ::otis_test::s43::spit {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
    return $path
}

# Path of an executable on PATH, or "".
proc ::otis_test::s43::which {name} {
    foreach dir [split $::env(PATH) :] {
        set p [file join $dir $name]
        if {$dir ne "" && [file isfile $p] && [file executable $p]} {
            return $p
        }
    }
    return ""
}

# Run a command; dict rc out.  rc is the exit status, -1 when the
# command could not start or died on a signal.
proc ::otis_test::s43::run {args} {
    if {[catch {exec {*}$args 2>@1} out opts]} {
        set code [dict get $opts -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            return [dict create rc [lindex $code 2] out $out]
        }
        return [dict create rc -1 out "$code: $out"]
    }
    return [dict create rc 0 out $out]
}

# Run an OpenSTA script; dict rc out.  No sta: rc -1.
proc ::otis_test::s43::sta {text} {
    variable tmp
    set exe [which sta]
    if {$exe eq ""} {
        return [dict create rc -1 out "sta not found on PATH"]
    }
    set script [spit [file join $tmp sta_[clock clicks].tcl] $text]
    return [run $exe -no_init -no_splash -exit $script]
}

# (a) OpenSTA reads FILE alone.  Returns the list of problems: every
# output line with Warning or Error, a non-zero exit, no end marker.
proc ::otis_test::s43::sta_read {file} {
    set problems {}
    if {![file isfile $file]} {
        lappend problems "no file $file"
    }
    set r [sta "read_liberty [list $file]\nputs \"S43-READ \[llength \[get_libs *\]\]\"\n"]
    if {[dict get $r rc] != 0} {
        lappend problems "sta exit [dict get $r rc]: [string range [dict get $r out] 0 300]"
    }
    foreach line [split [dict get $r out] \n] {
        if {[regexp -nocase {\m(warning|error)\M} $line]} {
            lappend problems $line
        }
    }
    if {[dict get $r rc] == 0 && ![regexp {S43-READ 1\M} [dict get $r out]]} {
        lappend problems "sta did not read one library: [dict get $r out]"
    }
    return $problems
}

# The kit's shipped combinational Liberty (SIMPLE, INVBUF; RVT) of the
# corner, decompressed into the work folder.  Read where it lies.
proc ::otis_test::s43::comb_libs {corner} {
    variable tmp
    variable cache
    if {[dict exists $cache comb $corner]} {
        return [dict get $cache comb $corner]
    }
    set out {}
    foreach group {SIMPLE INVBUF} {
        set gz [::otis::kit::shipped_lib R $corner $group lib.gz]
        set f [open $gz rb]
        set data [zlib gunzip [read $f]]
        close $f
        set lib [file join $tmp [file rootname [file tail $gz]]]
        set f [open $lib wb]
        puts -nonewline $f $data
        close $f
        lappend out $lib
    }
    dict set cache comb $corner $out
    return $out
}

# Corner name of an OTIS library (otis_tt -> tt).
proc ::otis_test::s43::corner_of {lib} {
    set name [dict get [otis::liberty::read $lib] library]
    if {![regexp {^otis_(\w+)$} $name -> c]} {
        error "library name '$name' is not otis_<corner>"
    }
    return $c
}

# (b) Yosys maps the small design with LIB for the flops and the kit's
# combinational Liberty of CORNER for the gates.  Returns the netlist.
proc ::otis_test::s43::yosys_map {lib corner tag} {
    variable tmp
    variable design
    set exe [which yosys]
    if {$exe eq ""} {
        error "yosys not found on PATH"
    }
    if {![file isfile $lib]} {
        error "no Liberty $lib"
    }
    lassign [comb_libs $corner] simple invbuf
    set out [file join $tmp mapped_$tag.v]
    file delete $out
    set script [spit [file join $tmp map_$tag.ys] [join [list \
        "read_verilog [file join $design flops.v]" \
        "read_liberty -lib $lib" \
        "read_liberty -lib $simple" \
        "read_liberty -lib $invbuf" \
        "synth -top flops" \
        "dfflibmap -liberty $lib" \
        "abc -liberty $simple -liberty $invbuf" \
        "write_verilog -noexpr $out"] \n]]
    # abc hangs with a long TMPDIR.
    set old [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : ""}]
    set ::env(TMPDIR) /tmp
    set r [run $exe -q -l [file join $tmp map_$tag.log] -s $script]
    if {$old eq ""} {unset ::env(TMPDIR)} else {set ::env(TMPDIR) $old}
    if {[dict get $r rc] != 0} {
        error "yosys exit [dict get $r rc]: [string range [dict get $r out] 0 400]"
    }
    if {[regexp {(?n)^.*ERROR.*$} [slurp [file join $tmp map_$tag.log]] line]} {
        error "yosys: $line"
    }
    if {![file isfile $out]} {
        error "yosys wrote no netlist"
    }
    return $out
}

# Instances of a Yosys netlist: list of {type name {pin net ...}}.
proc ::otis_test::s43::instances {netlist} {
    set text [slurp $netlist]
    set out {}
    foreach {all type name body} [regexp -all -inline \
            {\n\s*(\S+)\s+(\S+)\s*\(((?:\s*\.\w+\([^()]*\)\s*,?)+)\s*\);} $text] {
        set conns {}
        foreach {a pin net} [regexp -all -inline {\.(\w+)\(([^()]*)\)} $body] {
            lappend conns $pin [string trim $net]
        }
        lappend out [list $type [string trim $name] $conns]
    }
    return $out
}

# Cell names of a Liberty file, by regexp.
proc ::otis_test::s43::lib_cells {lib} {
    set names {}
    foreach {all n} [regexp -all -inline {\n\s*cell\s*\(\s*"?([^")\s]+)"?\s*\)} [slurp $lib]] {
        lappend names $n
    }
    return $names
}

# The clock's high time / period, read from the SDC.
proc ::otis_test::s43::clock_duty {sdc} {
    set text [slurp $sdc]
    if {![regexp {create_clock\s[^\n]*-period\s+([0-9.eE+-]+)} $text -> period]} {
        error "no create_clock -period in $sdc"
    }
    if {[regexp {create_clock\s[^\n]*-waveform\s+\{\s*([0-9.eE+-]+)\s+([0-9.eE+-]+)\s*\}} $text -> rise fall]} {
        return [expr {($fall - $rise) / $period}]
    }
    return 0.5
}

# P of a when string over the pin probabilities PROB: a product of
# literals PIN or !PIN (pins independent).  Anything else is an error.
proc ::otis_test::s43::p_when {when prob} {
    set t [string trim $when]
    regexp {^\((.*)\)$} $t -> t
    set p 1.0
    foreach lit [regexp -all -inline {[^\s&*]+} $t] {
        if {![regexp {^(!?)(\w+)$} $lit -> neg pin] || ![dict exists $prob $pin]} {
            error "cannot evaluate when '$when' (literal '$lit')"
        }
        set q [dict get $prob $pin]
        set p [expr {$p * ($neg eq "!" ? 1.0 - $q : $q)}]
    }
    return $p
}

# Pin probabilities of one flop instance of CELL (record from
# otis::liberty::read) under SETTING {name kind value}: the clock pin
# gets the clock's duty; under kind d its data input gets the duty of
# the port it connects to, under kind global every other pin gets the
# value; an output whose function is the ff's IQ or IQN gets P(next
# state) or 1 - P(next state) unless global sets it.
proc ::otis_test::s43::pin_probs {rec conns setting clkduty} {
    lassign $setting sname kind value
    set prob [dict create]
    set seq [dict get $rec seq]
    foreach {pin attrs} [dict get $rec pins] {
        set dir [dict get $attrs direction]
        if {[dict exists $attrs clock] && [dict get $attrs clock] eq "true"} {
            if {[dict get $conns $pin] ne "clk"} {
                error "clock pin $pin is on '[dict get $conns $pin]', not the SDC's clock port clk"
            }
            dict set prob $pin $clkduty
        } elseif {$kind eq "global"} {
            dict set prob $pin $value
        } elseif {$dir eq "input"} {
            if {![regexp {^d[0-3]$} [dict get $conns $pin]]} {
                error "input $pin is on '[dict get $conns $pin]', not a data port"
            }
            dict set prob $pin $value
        }
    }
    if {$kind ne "global"} {
        foreach {pin attrs} [dict get $rec pins] {
            if {[dict get $attrs direction] ne "output"} continue
            set fn [expr {[dict exists $attrs function] ? [dict get $attrs function] : ""}]
            if {[dict get $seq kind] ne "ff" || $fn ni [dict get $seq vars]
                || ![regexp {^(!?)(\w+)$} [dict get $seq next_state] -> neg ns]
                || ![dict exists $prob $ns]} {
                error "cannot derive P($pin) from function '$fn' and seq '$seq'"
            }
            set pn [dict get $prob $ns]
            if {$neg eq "!"} {set pn [expr {1.0 - $pn}]}
            dict set prob $pin [expr {$fn eq [lindex [dict get $seq vars] 0] ? $pn : 1.0 - $pn}]
        }
    }
    return $prob
}

# Leakage (pW) of CELL's record under pin probabilities PROB, the way
# CONSUMERS.md says OpenSTA adds it: groups on a primary_power pg pin (or
# none); with conditional groups sum P(when) x value plus
# cell_leakage_power x (1 - sum of P over groups with value > 0).
proc ::otis_test::s43::leakage {lib rec prob} {
    set scale [dict get $lib scale_pW]
    set sum 0.0
    set psum 0.0
    set ncond 0
    set uncond ""
    foreach g [dict get $rec leakage] {
        set pg [dict get $g pg]
        if {$pg ne ""} {
            if {![dict exists $rec pg_pins $pg pg_type]
                || [dict get $rec pg_pins $pg pg_type] ne "primary_power"} continue
        }
        if {[dict get $g when] eq ""} {
            set uncond [dict get $g value]
            continue
        }
        incr ncond
        set p [p_when [dict get $g when] $prob]
        set sum [expr {$sum + $p * [dict get $g value]}]
        if {[dict get $g value] > 0} {
            set psum [expr {$psum + $p}]
        }
    }
    set clp [expr {[dict exists $rec cell_leakage_power] ? [dict get $rec cell_leakage_power] : 0.0}]
    if {$ncond == 0} {
        return [expr {$scale * ($uncond ne "" ? $uncond : $clp)}]
    }
    return [expr {$scale * ($sum + $clp * (1.0 - $psum))}]
}

# Activity settings of (c): kind d sets every data port's duty; kind
# global sets set_power_activity -global.  The first two are the pair
# whose results must differ; the extremes give single state pairs a
# weight of one half (the clock's duty is fixed by the SDC).
namespace eval ::otis_test::s43 {
    variable settings {
        {d0.1 d 0.1}
        {d0.9 d 0.9}
        {d0 d 0.0}
        {d1 d 1.0}
        {g0 global 0.0}
        {g1 global 1.0}
    }
}

# (c) report_power of NETLIST with STALIB (the flops' Liberty sta reads)
# against the sum computed from REFLIB.  Returns a dict:
#   rows {{setting inst sta_pW calc_pW rel} ...} worst {rel setting inst}
#   totals {setting {sta calc}}
proc ::otis_test::s43::power_check {stalib reflib netlist corner} {
    variable settings
    variable design
    variable cell
    if {![file isfile $stalib]} {
        error "no Liberty $stalib"
    }
    lassign [comb_libs $corner] simple invbuf
    set sdc [file join $design flops.sdc]
    set clkduty [clock_duty $sdc]
    set ref [otis::liberty::read $reflib]
    set rec [dict get $ref cells $cell]
    # The flops and their connections, from the netlist.
    set flops [dict create]
    foreach inst [instances $netlist] {
        lassign $inst type name conns
        if {$type eq $cell} {
            dict set flops [string trimleft $name \\] $conns
        }
    }
    if {[dict size $flops] == 0} {
        error "no $cell in $netlist"
    }
    set text "read_liberty [list $stalib]\nread_liberty [list $simple]\nread_liberty [list $invbuf]\n"
    append text "read_verilog [list $netlist]\nlink_design flops\nread_sdc [list $sdc]\n"
    set cells [list [dict keys $flops]]
    set seen_global 0
    foreach s $settings {
        lassign $s name kind value
        if {$kind eq "d"} {
            if {$seen_global} {error "kind d after global: -global would override it"}
            foreach port {d0 d1 d2 d3} {
                append text "set_power_activity -input_port $port -activity 0.1 -duty $value\n"
            }
        } else {
            set seen_global 1
            append text "set_power_activity -global -activity 0.1 -duty $value\n"
        }
        append text "puts {S43-SETTING $name}\n"
        append text "report_power -instances \[get_cells $cells\] -digits 10\n"
    }
    append text "puts S43-END\n"
    set r [sta $text]
    set out [dict get $r out]
    if {[dict get $r rc] != 0 || ![string match *S43-END* $out]} {
        error "sta exit [dict get $r rc]: [string range $out 0 600]"
    }
    # Any warning or error not about the kit's combinational Liberty fails.
    foreach line [split $out \n] {
        if {[regexp -nocase {\m(warning|error)\M} $line]
            && ![string match *[file tail $simple]* $line]
            && ![string match *[file tail $invbuf]* $line]} {
            error "sta: $line"
        }
    }
    set got [dict create]
    set cur ""
    foreach line [split $out \n] {
        if {[regexp {^S43-SETTING (\S+)$} $line -> cur]} continue
        set w [regexp -all -inline {\S+} $line]
        if {$cur ne "" && [llength $w] == 5 && [string is double -strict [lindex $w 2]]
            && [dict exists $flops [string trimleft [lindex $w 4] \\]]} {
            set inst [string trimleft [lindex $w 4] \\]
            if {[dict exists $got $cur $inst]} {
                error "instance $inst reported twice under $cur"
            }
            dict set got $cur $inst [expr {[lindex $w 2] * 1e12}]
        }
    }
    set rows {}
    set worst {-1 {} {}}
    set totals [dict create]
    foreach s $settings {
        set name [lindex $s 0]
        set tsta 0.0
        set tcalc 0.0
        dict for {inst conns} $flops {
            if {![dict exists $got $name $inst]} {
                error "no leakage of $inst under $name in: [string range $out 0 600]"
            }
            set prob [pin_probs $rec $conns $s $clkduty]
            set calc [leakage $ref $rec $prob]
            set st [dict get $got $name $inst]
            set rel [expr {abs($st - $calc) / $calc}]
            lappend rows [list $name $inst $st $calc $rel]
            if {$rel > [lindex $worst 0]} {set worst [list $rel $name $inst]}
            set tsta [expr {$tsta + $st}]
            set tcalc [expr {$tcalc + $calc}]
        }
        dict set totals $name [list $tsta $tcalc]
    }
    return [dict create rows $rows worst $worst totals $totals]
}

proc ::otis_test::s43::verdict {check} {
    variable limit
    expr {[lindex [dict get $check worst] 0] <= $limit ? "pass" : "fail"}
}

proc ::otis_test::s43::show {title check} {
    puts "$title: worst [format %.4f%% [expr {100 * [lindex [dict get $check worst] 0]}]] ([lrange [dict get $check worst] 1 end]), limit [expr {100 * $::otis_test::s43::limit}]%"
    foreach row [dict get $check rows] {
        lassign $row s inst st calc rel
        puts [format "  %-5s %-6s sta %12.6f pW  computed %12.6f pW  %+.5f%%" $s $inst $st $calc [expr {100 * ($st - $calc) / $calc}]]
    }
}

# The planted copy of LIB with CELL's value for WHEN times FACTOR.
proc ::otis_test::s43::plant_value {lib when factor tag} {
    variable tmp
    variable cell
    set text [slurp $lib]
    set a [string first "  cell ($cell)" $text]
    if {$a < 0} {error "no cell $cell in $lib"}
    set re "(when : \"[string map {( \\( ) \\) * \\* ! \\!} $when]\";\\s*value : )(\[^;\]+);"
    set n 0
    set head [string range $text 0 [expr {$a - 1}]]
    set rest [string range $text $a end]
    if {[regexp -indices $re $rest all pre val] != 1} {
        error "no leakage group with when '$when' in $lib"
    }
    set v [string range $rest {*}$val]
    set rest [string replace $rest {*}$val [format %.9g [expr {$v * $factor}]]]
    set out [file join $tmp planted_$tag.lib]
    spit $out "$head$rest"
    return $out
}

# Weights of the states of CELL in the leakage computed here for one flop
# of NETLIST under each setting: dict setting -> when -> P(when) x value
# / leakage (every VDD group with a when, zero weights included).
proc ::otis_test::s43::weights {reflib netlist} {
    variable settings
    variable cell
    variable design
    set ref [otis::liberty::read $reflib]
    set rec [dict get $ref cells $cell]
    set clkduty [clock_duty [file join $design flops.sdc]]
    set conns ""
    foreach inst [instances $netlist] {
        if {[lindex $inst 0] eq $cell} {set conns [lindex $inst 2]; break}
    }
    if {$conns eq ""} {error "no $cell in $netlist"}
    set out [dict create]
    foreach s $settings {
        set prob [pin_probs $rec $conns $s $clkduty]
        set total [leakage $ref $rec $prob]
        foreach g [dict get $rec leakage] {
            if {[dict get $g when] eq "" || [dict get $g pg] ne "VDD"} continue
            dict set out [lindex $s 0] [dict get $g when] \
                [expr {[p_when [dict get $g when] $prob] * [dict get $g value] * [dict get $ref scale_pW] / $total}]
        }
    }
    return $out
}

# The D duty setting and state to plant: over the settings of kind d,
# the state with the largest weight.  Returns {weight when setting}.
proc ::otis_test::s43::pick {weights} {
    variable settings
    set best {0 {} {}}
    foreach s $settings {
        lassign $s name kind
        if {$kind ne "d"} continue
        dict for {when w} [dict get $weights $name] {
            if {$w > [lindex $best 0]} {set best [list $w $when $name]}
        }
    }
    if {[lindex $best 1] eq ""} {error "no state weighs anything under a D duty setting"}
    return $best
}

# A planted single-state case: the picked state's value changed so that
# the flop's leakage under the picked setting moves by TARGET (a signed
# fraction), i.e. the value times 1 + TARGET / weight.  Runs the power
# check of the planted Liberty against the sum computed from the real
# one.  Returns a dict:
#   verdict   pass or fail, of the power check
#   when setting weight factor   what was planted
#   elsewhere the state's largest weight under any other setting
#   changed   {when ratio ...}: every group whose value differs in the
#             planted Liberty, with planted / real (whens, pg pins and
#             order must be the same)
#   shifts    the measured (sta - computed) / computed of each flop under
#             the picked setting
#   off       rows whose measured shift is not the planned one,
#             (factor - 1) x the state's weight under that row's setting,
#             within 1e-5 (0.001 %)
#   worst     the setting of the check's worst row
proc ::otis_test::s43::plant_case {target tag} {
    variable cell
    set lib [lib]
    set netlist [netlist]
    set W [weights $lib $netlist]
    lassign [pick $W] w when setting
    set factor [expr {1.0 + $target / $w}]
    set elsewhere 0.0
    dict for {s ws} $W {
        if {$s ne $setting && [dict get $ws $when] > $elsewhere} {
            set elsewhere [dict get $ws $when]
        }
    }
    set planted [plant_value $lib $when $factor $tag]
    set a [dict get [otis::liberty::read $lib] cells $cell leakage]
    set b [dict get [otis::liberty::read $planted] cells $cell leakage]
    set changed {}
    if {[llength $a] != [llength $b]} {
        lappend changed "group count [llength $a] -> [llength $b]" {}
    }
    foreach ga $a gb $b {
        if {[dict remove $ga value] ne [dict remove $gb value]} {
            lappend changed "group $ga -> $gb" {}
        } elseif {[dict get $ga value] != [dict get $gb value]} {
            lappend changed [dict get $gb when] [expr {double([dict get $gb value]) / [dict get $ga value]}]
        }
    }
    set c [power_check $planted $lib $netlist [corner_of $lib]]
    show "planted [format %+.3f%% [expr {100 * $target}]] on $when under $setting (weight [format %.4f $w], largest elsewhere [format %.4f $elsewhere], value x [format %.6f $factor])" $c
    set shifts {}
    set off {}
    foreach row [dict get $c rows] {
        lassign $row s inst st calc
        set got [expr {($st - $calc) / $calc}]
        set want [expr {($factor - 1.0) * [dict get $W $s $when]}]
        if {abs($got - $want) > 1e-5} {
            lappend off [list $s $inst $got $want]
        }
        if {$s eq $setting} {lappend shifts $got}
    }
    return [dict create verdict [verdict $c] when $when setting $setting weight $w \
        factor $factor elsewhere $elsewhere changed $changed shifts $shifts off $off \
        worst [lindex [dict get $c worst] 1]]
}

# Summary of a plant_case result for the tests: verdict; 1 when exactly
# the picked state's value changed, by the factor; 1 when the state weighs
# no more under any other setting; the distinct measured shifts under the
# picked setting in percent (3 decimals); the rows off plan; 1 when the
# worst row is under the picked setting.
proc ::otis_test::s43::plant_summary {r} {
    set changed [dict get $r changed]
    set one [expr {[llength $changed] == 2 && [lindex $changed 0] eq [dict get $r when]
                   && abs([lindex $changed 1] - [dict get $r factor]) <= 1e-8 * [dict get $r factor]}]
    set pct [lsort -unique [lmap x [dict get $r shifts] {format %.3f [expr {100 * $x}]}]]
    list [dict get $r verdict] $one \
        [expr {[dict get $r elsewhere] <= [dict get $r weight]}] \
        $pct [llength [dict get $r shifts]] [dict get $r off] \
        [expr {[dict get $r worst] eq [dict get $r setting]}]
}

# Cached: the Liberty under test, its corner and the mapped netlist.
proc ::otis_test::s43::lib {} {
    variable cache
    if {![dict exists $cache lib]} {
        dict set cache lib [::otis_test::lib]
    }
    return [dict get $cache lib]
}
proc ::otis_test::s43::netlist {} {
    variable cache
    if {![dict exists $cache netlist]} {
        set lib [lib]
        dict set cache netlist [yosys_map $lib [corner_of $lib] main]
    }
    return [dict get $cache netlist]
}
proc ::otis_test::s43::main_check {} {
    variable cache
    if {![dict exists $cache main]} {
        set lib [lib]
        set c [power_check $lib $lib [netlist] [corner_of $lib]]
        show "S4.3 report_power against the computed sum" $c
        dict set cache main $c
    }
    return [dict get $cache main]
}

# The planted Liberty with a garbled when: the header of the Liberty
# under test, the cell group of tests/cases/design/garbled_when.cell, and
# the closing brace.
proc ::otis_test::s43::garbled_lib {} {
    variable tmp
    variable design
    set text [slurp [lib]]
    set a [string first "  cell (" $text]
    if {$a < 0} {error "no cell group in [lib]"}
    set cellgrp [slurp [file join $design garbled_when.cell]]
    return [spit [file join $tmp garbled_when.lib] "[string range $text 0 [expr {$a - 1}]]$cellgrp\}\n"]
}

# A Liberty that cannot be had fails every test that needs it, below.
if {[catch {::otis_test::s43::lib} ::otis_test::s43::msg]} {
    puts "s43: no Liberty under test: $::otis_test::s43::msg"
} else {
    puts "s43: Liberty under test: $::otis_test::s43::msg"
}

# ---------------------------------------------------------------------
# The Liberty under test is OTIS's: the pipeline's file, its values the
# predicted ones
# ---------------------------------------------------------------------

test s43-0.1 {the Liberty under test is the pipeline's otis_tt.lib with the predicted values, unequal} -body {
    set lib [::otis_test::s43::lib]
    set cell $::otis_test::s43::cell
    set d [otis::liberty::read $lib]
    set states [dict get $::otis::predicted $cell states]
    set groups {}
    foreach g [dict get $d cells $cell leakage] {
        if {[dict get $g pg] eq "VDD" && [dict get $g when] ne ""} {lappend groups $g}
    }
    set bad {}
    set vals {}
    foreach st $states {
        set want [dict get $st pins]
        set hits 0
        foreach g $groups {
            if {[otis::liberty::when_state [dict get $g when] [dict keys $want]] ne $want} continue
            incr hits
            set v [expr {[dict get $g value] * [dict get $d scale_pW]}]
            lappend vals $v
            if {abs($v - [dict get $st power]) > 1e-8 * abs([dict get $st power])} {
                lappend bad "$want: written $v, predicted [dict get $st power]"
            }
        }
        if {$hits != 1} {lappend bad "$want: $hits groups"}
    }
    list [expr {[file normalize $lib] eq [file normalize [file join $::env(OTIS_RUN_DIR) otis_tt.lib]]}] \
        [file isdirectory [file rootname $lib].cells] [llength $states] [llength $groups] \
        [llength [lsort -unique -real $vals]] $bad
} -result {1 1 8 8 8 {}}

# ---------------------------------------------------------------------
# (a) OpenSTA reads every Liberty written
# ---------------------------------------------------------------------

test s43-a.1 {sta reads the merged Liberty with no warning or error} -body {
    ::otis_test::s43::sta_read [::otis_test::s43::lib]
} -result {}

test s43-a.2 {sta reads each per-cell Liberty alone with no warning or error} -body {
    set lib [::otis_test::s43::lib]
    set files [lsort [glob -nocomplain -directory [file rootname $lib].cells *.lib]]
    set problems {}
    foreach f $files {
        foreach p [::otis_test::s43::sta_read $f] {
            lappend problems "[file tail $f]: $p"
        }
    }
    list [expr {[llength $files] > 0}] \
        [expr {[llength $files] == [llength [::otis_test::s43::lib_cells $lib]]}] $problems
} -result {1 1 {}}

test s43-a.3 {planted: a garbled when makes the sta check fail} -body {
    set p [::otis_test::s43::sta_read [::otis_test::s43::garbled_lib]]
    list [expr {[llength $p] > 0}] [expr {[lsearch -glob $p "*Error*when*"] >= 0}]
} -result {1 1}

test s43-a.4 {planted: a missing Liberty file makes the sta check fail} -body {
    set p [::otis_test::s43::sta_read [file join $::otis_test::s43::tmp no_such.lib]]
    list [expr {[llength $p] > 0}] [lindex $p 0]
} -match glob -result {1 {no file *no_such.lib}}

test s43-a.5 {planted: no sta on PATH makes the sta check fail} -setup {
    set path $::env(PATH)
    set ::env(PATH) [file join $::otis_test::s43::tmp no_bin]
} -body {
    ::otis_test::s43::sta_read [::otis_test::s43::lib]
} -cleanup {
    set ::env(PATH) $path
} -match glob -result {{sta exit -1: sta not found on PATH}*}

# ---------------------------------------------------------------------
# (b) Yosys maps every flop onto the OTIS cell
# ---------------------------------------------------------------------

test s43-b.1 {yosys: four flops on DFFHQNx1_ASAP7_75t_R, no other flop or internal cell} -body {
    set lib [::otis_test::s43::lib]
    set netlist [::otis_test::s43::netlist]
    set comb {}
    foreach l [::otis_test::s43::comb_libs [::otis_test::s43::corner_of $lib]] {
        lappend comb {*}[::otis_test::s43::lib_cells $l]
    }
    set n 0
    set other {}
    foreach inst [::otis_test::s43::instances $netlist] {
        set type [lindex $inst 0]
        if {$type eq $::otis_test::s43::cell} {
            incr n
        } elseif {[string match {*$*} $type] || $type ni $comb
                  || [regexp {DFF|SDF|DHL|DLL|ICG|LATCH} $type]} {
            lappend other $type
        }
    }
    # No Yosys-internal flop may remain in any form.
    set internal [regexp -all {\$_?(DFF|SDFF|DLATCH|dff|adff|sdff|dlatch)} [::otis_test::s43::slurp $netlist]]
    list $n $other $internal
} -result {4 {} 0}

test s43-b.2 {planted: a missing Liberty file makes the yosys check fail} -body {
    set lib [::otis_test::s43::lib]
    list [catch {::otis_test::s43::yosys_map [file join $::otis_test::s43::tmp no_such.lib] \
        [::otis_test::s43::corner_of $lib] missing} msg] $msg
} -match glob -result {1 {no Liberty *no_such.lib}}

test s43-b.3 {planted: no yosys on PATH makes the yosys check fail} -setup {
    set path $::env(PATH)
    set ::env(PATH) [file join $::otis_test::s43::tmp no_bin]
} -body {
    list [catch {::otis_test::s43::yosys_map [::otis_test::s43::lib] tt nobin} msg] $msg
} -cleanup {
    set ::env(PATH) $path
} -result {1 {yosys not found on PATH}}

# ---------------------------------------------------------------------
# (c) report_power weighs the states
# ---------------------------------------------------------------------

test s43-c.1 {report_power per flop equals the computed sum of P(when) x value, every setting} -body {
    set c [::otis_test::s43::main_check]
    list [llength [dict get $c rows]] [::otis_test::s43::verdict $c]
} -result [list [expr {4 * [llength $::otis_test::s43::settings]}] pass]

test s43-c.2 {the two D duty settings: each equal to the computed sum, results apart by more than the limit} -body {
    set c [::otis_test::s43::main_check]
    set lim $::otis_test::s43::limit
    set ok {}
    foreach s {d0.1 d0.9} {
        set worst 0.0
        set n 0
        foreach row [dict get $c rows] {
            if {[lindex $row 0] ne $s} continue
            incr n
            set worst [expr {max($worst, [lindex $row 4])}]
        }
        lappend ok [expr {$n == 4 && $worst <= $lim ? "pass" : "fail"}]
    }
    lassign [dict get $c totals d0.1] a_sta a_calc
    lassign [dict get $c totals d0.9] b_sta b_calc
    set apart_sta [expr {abs($a_sta - $b_sta) / max($a_sta, $b_sta)}]
    set apart_calc [expr {abs($a_calc - $b_calc) / max($a_calc, $b_calc)}]
    puts [format "S4.3 settings d0.1 and d0.9: sta %.6f and %.6f pW (apart %.3f%%), computed %.6f and %.6f pW (apart %.3f%%), limit %.3f%%" \
        $a_sta $b_sta [expr {100 * $apart_sta}] $a_calc $b_calc [expr {100 * $apart_calc}] [expr {100 * $lim}]]
    list {*}$ok [expr {$apart_sta > $lim}] [expr {$apart_calc > $lim}]
} -result {pass pass 1 1}

# Planted single-state cases.  P(CLK) = 0.5 caps a state's probability,
# so a value changed by X moves the flop's leakage by X x weight, weight
# about one half.  The plants are sized from the weights computed here:
# the state with the largest weight under a D duty setting, changed so
# that the leakage under that setting moves by 1.1 x the limit (0.55 %),
# up and down, which must fail, and by 0.9 x the limit (0.45 %), up and
# down, which must pass.  Each asserts the shift it planted, in every
# row, and that the state weighs no more under any other setting.
test s43-c.3 {planted: one state's value raised to move the leakage by 1.1 x the limit fails} -body {
    ::otis_test::s43::plant_summary [::otis_test::s43::plant_case \
        [expr {1.1 * $::otis_test::s43::limit}] past_up]
} -result [list fail 1 1 [format %.3f [expr {110 * $::otis_test::s43::limit}]] 4 {} 1]

test s43-c.4 {planted: one state's value lowered to move the leakage by 1.1 x the limit fails} -body {
    ::otis_test::s43::plant_summary [::otis_test::s43::plant_case \
        [expr {-1.1 * $::otis_test::s43::limit}] past_down]
} -result [list fail 1 1 [format %.3f [expr {-110 * $::otis_test::s43::limit}]] 4 {} 1]

test s43-c.5 {planted: the same state raised to move the leakage by 0.9 x the limit passes} -body {
    ::otis_test::s43::plant_summary [::otis_test::s43::plant_case \
        [expr {0.9 * $::otis_test::s43::limit}] inside_up]
} -result [list pass 1 1 [format %.3f [expr {90 * $::otis_test::s43::limit}]] 4 {} 1]

test s43-c.6 {planted: the same state lowered to move the leakage by 0.9 x the limit passes} -body {
    ::otis_test::s43::plant_summary [::otis_test::s43::plant_case \
        [expr {-0.9 * $::otis_test::s43::limit}] inside_down]
} -result [list pass 1 1 [format %.3f [expr {-90 * $::otis_test::s43::limit}]] 4 {} 1]

test s43-c.7 {planted: a missing Liberty file makes the power check fail} -body {
    set lib [::otis_test::s43::lib]
    list [catch {::otis_test::s43::power_check [file join $::otis_test::s43::tmp no_such.lib] \
        $lib [::otis_test::s43::netlist] [::otis_test::s43::corner_of $lib]} msg] $msg
} -match glob -result {1 {no Liberty *no_such.lib}}

test s43-c.8 {planted: a garbled when makes the power check fail (sta error)} -body {
    set lib [::otis_test::s43::lib]
    set planted [::otis_test::s43::garbled_lib]
    list [catch {::otis_test::s43::power_check $planted $lib [::otis_test::s43::netlist] \
        [::otis_test::s43::corner_of $lib]} msg] $msg
} -match glob -result {1 {sta*}}

file delete -force $::otis_test::s43::tmp
cleanupTests
