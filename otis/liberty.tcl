# liberty.tcl -- write the state-dependent leakage Liberty (S2.6), and a
# strict small Liberty reader for what OTIS writes and for the leakage
# groups of the kit's shipped SEQ Liberty (verify compares with those).
#
# Units, thresholds and operating conditions are read from the header of
# the shipped NLDM Liberty of the cells' flavour and the corner's name;
# nothing of that header is typed in here.  Numbers 40-58 and 140 are
# errors, 59 the message of a write.

namespace eval ::otis::liberty {
    # Groups the reader reads, by the group they sit in.  Every other
    # group is skipped by brace count (its text is never interpreted).
    variable reads {
        library {cell operating_conditions}
        cell    {pg_pin leakage_power pin ff latch statetable}
    }
    # Header attributes write_lib takes from the shipped header.
    variable unit_attrs {time_unit voltage_unit current_unit
        leakage_power_unit pulling_resistance_unit}
    variable nom_attrs {nom_process nom_temperature nom_voltage}
    # The delay and slew thresholds (percent of the swing) and the slew
    # derate: OpenSTA 2.0.17 (Debian 13's opensta) refuses a library
    # without the eight thresholds ("missing one or more thresholds").
    variable thr_attrs {input_threshold_pct_rise input_threshold_pct_fall
        output_threshold_pct_rise output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
        slew_derate_from_library}
    # The flavours a library is written for, one file each (write_lib).
    variable flavours {R L SL}
    # dict flavour -> path of each per-flavour library of the last
    # write_lib.
    variable flavour_files {}
    # Power units: name -> pW per unit.
    variable power_units {fW 1e-3 pW 1.0 nW 1e3 uW 1e6 mW 1e9 W 1e12}
}

# ---------------------------------------------------------------------
# Reader
# ---------------------------------------------------------------------

# Text of a Liberty file as a list of {lineno text}: comments removed
# (line numbers kept), lines ending in a backslash joined to the next.
proc ::otis::liberty::Lines {path} {
    if {![file isfile $path]} {
        ::otis::Error LIBERTY 40 "Liberty file '$path' not found"
    }
    set f [open $path]
    set text [::read $f]
    close $f
    # Remove /* ... */ comments, keeping their newlines.
    set out ""
    set pos 0
    while {[set a [string first /* $text $pos]] >= 0} {
        set b [string first */ $text [expr {$a + 2}]]
        if {$b < 0} {
            set n [regexp -all \n [string range $text 0 $a]]
            ::otis::Error LIBERTY 41 "$path:[incr n]: comment not closed"
        }
        append out [string range $text $pos [expr {$a - 1}]]
        append out [string repeat \n [regexp -all \n [string range $text $a $b]]]
        set pos [expr {$b + 2}]
    }
    append out [string range $text $pos end]
    set lines {}
    set n 0
    set pending ""
    set start 0
    foreach line [split $out \n] {
        incr n
        set line [string trimright $line "\r"]
        if {$pending eq ""} {set start $n}
        if {[regexp {^(.*)\\\s*$} $line -> body]} {
            append pending $body " "
            continue
        }
        append pending $line
        lappend lines [list $start $pending]
        set pending ""
    }
    if {$pending ne ""} {
        lappend lines [list $start $pending]
    }
    return $lines
}

# Brace balance of a line with its quoted strings removed.
proc ::otis::liberty::Balance {text} {
    regsub -all {"[^"]*"} $text {} bare
    return [expr {[regexp -all \{ $bare] - [regexp -all \} $bare]}]
}

# A simple attribute's value without its quotes.
proc ::otis::liberty::Unquote {v} {
    set v [string trim $v]
    if {[regexp {^"(.*)"$} $v -> inner]} {return $inner}
    return $v
}

# Parse PATH into a tree of read groups.  Each node is a dict
#   type NAME args ARGS line N attrs {name value ...}
#   complex {{name args} ...} groups {node ...}
# With header_only, parsing stops at the library's first cell group.
proc ::otis::liberty::Tree {path {header_only 0}} {
    variable reads
    set stack {}
    set root {}
    set skip 0
    set skipline 0
    set done 0
    foreach item [Lines $path] {
        lassign $item n line
        set t [string trim $line]
        if {$skip > 0} {
            incr skip [Balance $t]
            if {$skip < 0} {
                ::otis::Error LIBERTY 41 "$path:$n: unbalanced '\}'"
            }
            continue
        }
        if {$t eq ""} continue
        if {$done} {
            ::otis::Error LIBERTY 42 "$path:$n: text after the library group: '$t'"
        }
        # Group opening.
        if {[regexp {^(\w+)\s*\(([^()]*)\)\s*\{(.*)$} $t -> gtype gargs rest]} {
            if {[llength $stack] == 0} {
                if {$gtype ne "library" || [string trim $rest] ne ""} {
                    ::otis::Error LIBERTY 43 "$path:$n: expected 'library (NAME) \{', found '$t'"
                }
                lappend stack [dict create type library args [string trim $gargs] line $n attrs {} complex {} groups {}]
                continue
            }
            set parent [dict get [lindex $stack end] type]
            set readable [expr {[dict exists $reads $parent] && $gtype in [dict get $reads $parent]}]
            if {$parent eq "library" && $gtype eq "cell" && $header_only} {
                set root [lindex $stack 0]
                return $root
            }
            if {!$readable} {
                set skip [expr {1 + [Balance $rest]}]
                set skipline $n
                continue
            }
            if {[string trim $rest] ne ""} {
                # A group opened and closed on its line, with simple
                # attributes between (a statetable's table, as OTIS and
                # the kit write it).
                # (A statetable's arguments are two quoted lists: kept as written.)
                set node [dict create type $gtype args [expr {$gtype eq "statetable" ? [string trim $gargs] : [Unquote $gargs]}] line $n attrs {} complex {} groups {}]
                set body [string trim $rest]
                if {[string index $body end] ne "\}"} {
                    ::otis::Error LIBERTY 44 "$path:$n: cannot read '$t' (text after '\{')"
                }
                set body [string trim [string range $body 0 end-1]]
                while {$body ne ""} {
                    if {![regexp {^(\w+)\s*:\s*("[^"]*"|[^;"]*?)\s*;\s*(.*)$} $body -> name value body]} {
                        ::otis::Error LIBERTY 44 "$path:$n: cannot read '$t' (text after '\{')"
                    }
                    if {[dict exists $node attrs $name]} {
                        ::otis::Error LIBERTY 44 "$path:$n: attribute $name given twice in group $gtype ([dict get $node args])"
                    }
                    dict set node attrs $name [Unquote $value]
                }
                set parent [lindex $stack end]
                dict lappend parent groups $node
                lset stack end $parent
                continue
            }
            lappend stack [dict create type $gtype args [expr {$gtype eq "statetable" ? [string trim $gargs] : [Unquote $gargs]}] line $n attrs {} complex {} groups {}]
            continue
        }
        if {[llength $stack] == 0} {
            ::otis::Error LIBERTY 43 "$path:$n: expected 'library (NAME) \{', found '$t'"
        }
        if {$t eq "\}"} {
            set node [lindex $stack end]
            set stack [lrange $stack 0 end-1]
            if {[llength $stack] == 0} {
                set root $node
                set done 1
            } else {
                set parent [lindex $stack end]
                dict lappend parent groups $node
                lset stack end $parent
            }
            continue
        }
        # A simple attribute; the shipped Liberty leaves the semicolon
        # off a few plain values (area : 0.69984), which is read too.
        if {[regexp {^(\w+)\s*:\s*(.*?)\s*;$} $t -> name value]
            || [regexp {^(\w+)\s*:\s*([-+.\w]+)$} $t -> name value]} {
            if {[string match {*[;{}]*} $value] || [regexp {^"[^"]*$|^[^"]+"} $value]} {
                ::otis::Error LIBERTY 44 "$path:$n: cannot read attribute '$t'"
            }
            set node [lindex $stack end]
            if {[dict exists $node attrs $name]} {
                ::otis::Error LIBERTY 44 "$path:$n: attribute $name given twice in group [dict get $node type] ([dict get $node args])"
            }
            dict set node attrs $name [Unquote $value]
            lset stack end $node
            continue
        }
        if {[regexp {^(\w+)\s*\(([^()]*)\)\s*;$} $t -> name cargs]} {
            set node [lindex $stack end]
            set vals {}
            foreach v [split $cargs ,] {
                lappend vals [Unquote $v]
            }
            dict lappend node complex [list $name $vals]
            lset stack end $node
            continue
        }
        ::otis::Error LIBERTY 44 "$path:$n: cannot read line '$t' in group [dict get [lindex $stack end] type] ([dict get [lindex $stack end] args]) of line [dict get [lindex $stack end] line]"
    }
    if {$skip > 0} {
        ::otis::Error LIBERTY 41 "$path: group opened at line $skipline is not closed (unbalanced braces)"
    }
    if {[llength $stack] > 0} {
        set node [lindex $stack end]
        ::otis::Error LIBERTY 41 "$path: group [dict get $node type] ([dict get $node args]) opened at line [dict get $node line] is not closed (unbalanced braces)"
    }
    if {$root eq ""} {
        ::otis::Error LIBERTY 43 "$path: no library group"
    }
    return $root
}

# pW per unit of a leakage_power_unit string such as 1pW or 10nW.
proc ::otis::liberty::scale_pW {unit} {
    variable power_units
    if {![regexp {^(1|10|100)(fW|pW|nW|uW|mW|W)$} [string trim $unit] -> num name]} {
        ::otis::Error LIBERTY 45 "unknown leakage_power_unit '$unit' (known: 1, 10 or 100 of [join [dict keys $power_units] {, }])"
    }
    return [expr {$num * [dict get $power_units $name]}]
}

# The header of a library node: units, nominal values, thresholds,
# voltage maps, operating conditions.
proc ::otis::liberty::HeaderOf {root} {
    variable unit_attrs
    variable nom_attrs
    variable thr_attrs
    set attrs [dict get $root attrs]
    set units {}
    foreach a $unit_attrs {
        if {[dict exists $attrs $a]} {dict set units $a [dict get $attrs $a]}
    }
    set nom {}
    foreach a $nom_attrs {
        if {[dict exists $attrs $a]} {dict set nom $a [dict get $attrs $a]}
    }
    set thr {}
    foreach a $thr_attrs {
        if {[dict exists $attrs $a]} {dict set thr $a [dict get $attrs $a]}
    }
    set vmap {}
    foreach c [dict get $root complex] {
        lassign $c name vals
        switch -- $name {
            capacitive_load_unit {dict set units capacitive_load_unit $vals}
            voltage_map {
                if {[llength $vals] != 2} {
                    ::otis::Error LIBERTY 44 "voltage_map ([join $vals ,]) is not (NAME, VOLTS)"
                }
                dict set vmap {*}$vals
            }
        }
    }
    set oc {}
    foreach g [dict get $root groups] {
        if {[dict get $g type] eq "operating_conditions"} {
            dict set oc [dict get $g args] [dict get $g attrs]
        }
    }
    set h [dict create library [dict get $root args] units $units nom $nom \
        thresholds $thr voltage_map $vmap operating_conditions $oc]
    if {[dict exists $attrs default_operating_conditions]} {
        dict set h default_operating_conditions [dict get $attrs default_operating_conditions]
    }
    if {[dict exists $units leakage_power_unit]} {
        dict set h scale_pW [scale_pW [dict get $units leakage_power_unit]]
    }
    return $h
}

# otis::liberty::header FILE -> the header dict of FILE (library units
# nom thresholds voltage_map operating_conditions
# default_operating_conditions scale_pW); reads up to the first cell
# group.
proc ::otis::liberty::header {path} {
    return [HeaderOf [Tree $path 1]]
}

# otis::liberty::read FILE -> dict
#   library NAME units {...} scale_pW F header {...}
#   cells {CELL {pins {PIN {direction .. function .. clock ..}}
#                pg_pins {VDD {pg_type .. voltage_name ..}}
#                leakage {{when W value V pg VDD} ...}
#                cell_leakage_power V attrs {...}
#                seq {kind ff vars {IQ IQN} clocked_on .. next_state ..}}}
# Values are in the file's leakage_power_unit; scale_pW converts to pW.
# A leakage group without `when` has when "".
proc ::otis::liberty::read {path} {
    set root [Tree $path]
    set h [HeaderOf $root]
    if {![dict exists $h scale_pW]} {
        ::otis::Error LIBERTY 45 "$path: library has no leakage_power_unit"
    }
    set cells [dict create]
    foreach g [dict get $root groups] {
        if {[dict get $g type] ne "cell"} continue
        set cell [dict get $g args]
        if {[dict exists $cells $cell]} {
            ::otis::Error LIBERTY 46 "$path:[dict get $g line]: cell $cell defined twice"
        }
        set rec [dict create pins {} pg_pins {} leakage {} seq {} attrs {}]
        set attrs [dict get $g attrs]
        if {[dict exists $attrs cell_leakage_power]} {
            set v [dict get $attrs cell_leakage_power]
            if {![string is double -strict $v]} {
                ::otis::Error LIBERTY 47 "$path:[dict get $g line]: cell $cell: cell_leakage_power '$v' is not a number"
            }
            dict set rec cell_leakage_power $v
            dict unset attrs cell_leakage_power
        }
        dict set rec attrs $attrs
        foreach sub [dict get $g groups] {
            set sa [dict get $sub attrs]
            set where "$path:[dict get $sub line]: cell $cell"
            switch -- [dict get $sub type] {
                pg_pin {
                    dict set rec pg_pins [dict get $sub args] $sa
                }
                pin {
                    dict set rec pins [dict get $sub args] $sa
                }
                leakage_power {
                    if {![dict exists $sa value] || ![string is double -strict [dict get $sa value]]} {
                        ::otis::Error LIBERTY 47 "$where: leakage_power without a numeric value"
                    }
                    set when [expr {[dict exists $sa when] ? [dict get $sa when] : ""}]
                    set pg [expr {[dict exists $sa related_pg_pin] ? [dict get $sa related_pg_pin] : ""}]
                    dict lappend rec leakage [dict create when $when value [dict get $sa value] pg $pg]
                }
                ff - latch {
                    set vars [split [dict get $sub args] ,]
                    if {[llength $vars] != 2} {
                        ::otis::Error LIBERTY 48 "$where: [dict get $sub type] ([dict get $sub args]) does not name two variables"
                    }
                    set seq [dict create kind [dict get $sub type] vars [lmap v $vars {string trim $v}]]
                    dict set rec seq [dict merge $seq $sa]
                }
                statetable {
                    # statetable ("IN1 IN2 ...", "NODE"): inputs, the
                    # internal node, and the rows of its table as
                    # {{levels} present next}.
                    set a [split [dict get $sub args] ,]
                    if {[llength $a] != 2 || ![dict exists $sa table]} {
                        ::otis::Error LIBERTY 48 "$where: statetable ([dict get $sub args]) needs \"INPUTS\", \"NODE\" and a table"
                    }
                    set ins [regexp -all -inline {\S+} [Unquote [lindex $a 0]]]
                    set node [Unquote [lindex $a 1]]
                    set rows {}
                    foreach row [split [dict get $sa table] ,] {
                        set parts [lmap x [split $row :] {string trim $x}]
                        set levels [regexp -all -inline {\S+} [lindex $parts 0]]
                        if {[llength $parts] != 3 || [llength $levels] != [llength $ins]} {
                            ::otis::Error LIBERTY 48 "$where: statetable row '[string trim $row]' is not 'LEVELS : PRESENT : NEXT' over [llength $ins] input(s)"
                        }
                        lappend rows [list $levels [lindex $parts 1] [lindex $parts 2]]
                    }
                    dict set rec seq [dict create kind statetable inputs $ins vars [list $node] table $rows]
                }
            }
        }
        dict set cells $cell $rec
    }
    return [dict create library [dict get $h library] units [dict get $h units] \
        scale_pW [dict get $h scale_pW] header $h cells $cells]
}

# ---------------------------------------------------------------------
# when strings
# ---------------------------------------------------------------------

# otis::liberty::when_state WHEN PINS -> dict pin -> 0/1, in PINS order,
# when WHEN is one full minterm over PINS: literals PIN or !PIN joined by
# &, * or spaces, with optional outer parentheses.  Anything else is an
# OTIS error.
proc ::otis::liberty::when_state {when pins} {
    set t [string trim $when]
    while {[string index $t 0] eq "(" && [string index $t end] eq ")"} {
        set t [string trim [string range $t 1 end-1]]
    }
    if {$t eq ""} {
        ::otis::Error WHEN 49 "when '$when' is empty"
    }
    set got [dict create]
    set expect literal
    set i 0
    set len [string length $t]
    while {$i < $len} {
        if {![regexp -start $i {\A(\s*)(?:(&|\*)|(!?)\s*([A-Za-z_][A-Za-z0-9_]*)|(\S))} $t all space op neg name other]} {
            break
        }
        set i [expr {$i + [string length $all]}]
        if {$other ne ""} {
            ::otis::Error WHEN 50 "when '$when': cannot read '[string range $t [expr {$i - 1}] end]' (only PIN, !PIN and & * or spaces between them)"
        }
        if {$op ne ""} {
            if {$expect ne "either"} {
                ::otis::Error WHEN 50 "when '$when': '$op' without a pin before it"
            }
            set expect literal
            continue
        }
        if {$expect eq "either" && $space eq ""} {
            ::otis::Error WHEN 50 "when '$when': '$neg$name' follows a pin without '&', '*' or a space"
        }
        if {$name ni $pins} {
            ::otis::Error WHEN 51 "when '$when': unknown pin '$name' (pins: $pins)"
        }
        if {[dict exists $got $name]} {
            ::otis::Error WHEN 52 "when '$when': pin '$name' appears twice"
        }
        dict set got $name [expr {$neg eq "!" ? 0 : 1}]
        set expect either
    }
    if {[string trim [string range $t $i end]] ne ""} {
        ::otis::Error WHEN 50 "when '$when': cannot read '[string trim [string range $t $i end]]'"
    }
    if {$expect eq "literal"} {
        ::otis::Error WHEN 50 "when '$when': ends in an operator"
    }
    set out [dict create]
    foreach p $pins {
        if {![dict exists $got $p]} {
            ::otis::Error WHEN 53 "when '$when': pin '$p' missing (a state names every pin of $pins)"
        }
        dict set out $p [dict get $got $p]
    }
    return $out
}

# The when string OTIS writes for a state: "(CLK * D * !QN)".
proc ::otis::liberty::when_of {pins state} {
    set lits {}
    foreach p $pins {
        lappend lits [expr {[dict get $state $p] ? $p : "!$p"}]
    }
    return "([join $lits { * }])"
}

# ---------------------------------------------------------------------
# Writer
# ---------------------------------------------------------------------

# Format a number for Liberty.
proc ::otis::liberty::Num {v} {
    set s [format %.9g $v]
    return $s
}

# The header (a dict as from `header`) read from the shipped NLDM Liberty
# of each flavour in FLAVOURS at CORNER; they must agree, and match the
# corner's VDD and temperature.  Returns {header source-path}.
proc ::otis::liberty::ShippedHeader {flavours corner} {
    variable unit_attrs
    variable nom_attrs
    variable thr_attrs
    set cname [dict get $corner name]
    set first {}
    set firstpath {}
    foreach f $flavours {
        set path [::otis::kit::shipped_lib $f $cname]
        set h [header $path]
        foreach a $unit_attrs {
            if {![dict exists $h units $a]} {
                ::otis::Error LIBERTY 54 "shipped header [file tail $path] has no $a"
            }
        }
        if {![dict exists $h units capacitive_load_unit]} {
            ::otis::Error LIBERTY 54 "shipped header [file tail $path] has no capacitive_load_unit"
        }
        foreach a $nom_attrs {
            if {![dict exists $h nom $a] || ![string is double -strict [dict get $h nom $a]]} {
                ::otis::Error LIBERTY 54 "shipped header [file tail $path] has no numeric $a"
            }
        }
        # Each threshold and the slew derate: there and a number.
        foreach a $thr_attrs {
            if {![dict exists $h thresholds $a]} {
                ::otis::Error LIBERTY 140 "shipped header [file tail $path] has no $a"
            }
            if {![string is double -strict [dict get $h thresholds $a]]} {
                ::otis::Error LIBERTY 140 "shipped header [file tail $path]: $a is '[dict get $h thresholds $a]', not a number"
            }
        }
        foreach v {VDD VSS} {
            if {![dict exists $h voltage_map $v]} {
                ::otis::Error LIBERTY 54 "shipped header [file tail $path] has no voltage_map for $v"
            }
        }
        if {![dict exists $h default_operating_conditions]
            || ![dict exists $h operating_conditions [dict get $h default_operating_conditions]]} {
            ::otis::Error LIBERTY 54 "shipped header [file tail $path] has no default_operating_conditions group"
        }
        # The corner must be the header's.
        foreach {what key want} [list voltage nom_voltage [dict get $corner vdd] \
                                     temperature nom_temperature [dict get $corner temp]] {
            set have [dict get $h nom $key]
            if {abs($have - $want) > 1e-9 * max(1.0, abs($want))} {
                ::otis::Error CORNER 55 "corner $cname has $what $want but the shipped header [file tail $path] has $key $have; set the corner to the header's values or pick the matching corner"
            }
        }
        set oc [dict get $h operating_conditions [dict get $h default_operating_conditions]]
        foreach {key want} [list voltage [dict get $corner vdd] temperature [dict get $corner temp]] {
            if {![dict exists $oc $key] || abs([dict get $oc $key] - $want) > 1e-9 * max(1.0, abs($want))} {
                ::otis::Error CORNER 55 "corner $cname: $key $want differs from operating_conditions ([dict get $h default_operating_conditions]) of [file tail $path]"
            }
        }
        if {abs([dict get $h voltage_map VDD] - [dict get $corner vdd]) > 1e-9} {
            ::otis::Error CORNER 55 "corner $cname: VDD [dict get $corner vdd] differs from voltage_map (VDD, [dict get $h voltage_map VDD]) of [file tail $path]"
        }
        if {$first eq ""} {
            set first $h
            set firstpath $path
        } else {
            foreach k {units nom thresholds voltage_map operating_conditions default_operating_conditions} {
                if {[dict get $h $k] ne [dict get $first $k]} {
                    ::otis::Error LIBERTY 54 "shipped headers [file tail $firstpath] and [file tail $path] differ in $k; one merged Liberty cannot hold both"
                }
            }
        }
    }
    return [list $first $firstpath]
}

# Header text of a library written by OTIS.
proc ::otis::liberty::HeaderText {libname h source} {
    variable unit_attrs
    variable nom_attrs
    variable thr_attrs
    set out "/* Written by OTIS [set ::otis::version]: state-dependent leakage.\n"
    append out "   Thresholds and slew derate read from [file tail $source].\n"
    append out "   Units and operating conditions read from [file tail $source]. */\n"
    append out "library ($libname) \{\n"
    foreach a $unit_attrs {
        append out "  $a : \"[dict get $h units $a]\";\n"
    }
    append out "  capacitive_load_unit ([join [dict get $h units capacitive_load_unit] ,]);\n"
    foreach a $nom_attrs {
        append out "  $a : [dict get $h nom $a];\n"
    }
    foreach a $thr_attrs {
        append out "  $a : [dict get $h thresholds $a];\n"
    }
    dict for {name v} [dict get $h voltage_map] {
        append out "  voltage_map ($name, $v);\n"
    }
    dict for {name attrs} [dict get $h operating_conditions] {
        append out "  operating_conditions ($name) \{\n"
        dict for {k v} $attrs {
            append out "    $k : $v;\n"
        }
        append out "  \}\n"
    }
    append out "  default_operating_conditions : [dict get $h default_operating_conditions];\n"
    return $out
}

# Cell group text.  STATES: list of {when VALUE-in-unit}.
proc ::otis::liberty::CellText {cell fn states} {
    set out "  cell ($cell) \{\n"
    append out "    area : [Num [::otis::kit::area $cell]];\n"
    if {[dict exists $fn clock_gating_integrated_cell]} {
        append out "    clock_gating_integrated_cell : [dict get $fn clock_gating_integrated_cell];\n"
    }
    append out "    pg_pin (VDD) \{\n      pg_type : primary_power;\n      voltage_name : \"VDD\";\n    \}\n"
    append out "    pg_pin (VSS) \{\n      pg_type : primary_ground;\n      voltage_name : \"VSS\";\n    \}\n"
    set sum 0.0
    foreach s $states {
        lassign $s when value
        append out "    leakage_power () \{\n"
        append out "      when : \"$when\";\n"
        append out "      value : [Num $value];\n"
        append out "      related_pg_pin : VDD;\n"
        append out "    \}\n"
        set sum [expr {$sum + $value}]
    }
    append out "    cell_leakage_power : [Num [expr {$sum / [llength $states]}]];\n"
    set seq [dict get $fn seq]
    set kind [lindex $seq 0]
    if {$kind eq "statetable"} {
        # statetable ("CLK ENA SE", "IQ") { table : "L L L : - : L, ..."; }
        # on one line (the reader takes a group opened and closed on its
        # line), its internal node a pin of direction internal, and the
        # output's state_function over the pins and that node.
        lassign $seq kind ins var opts
        set rows [lmap row [dict get [lrange $seq 3 end] table] {
            lassign $row levels present next
            string cat [join $levels " "] " : " $present " : " $next
        }]
        append out "    statetable (\"[join $ins " "]\", \"$var\") \{ table : \"[join $rows ", "]\"; \}\n"
        set fattr state_function
    } else {
        set vars [lindex $seq 1]
        append out "    $kind ([join $vars ,]) \{\n"
        foreach {k v} [lrange $seq 2 end] {
            if {$k in {clocked_on next_state enable data_in clear preset}} {
                append out "      $k : \"$v\";\n"
            } else {
                append out "      $k : $v;\n"
            }
        }
        append out "    \}\n"
        set fattr function
    }
    set outputs [dict get $fn outputs]
    set pattrs [expr {[dict exists $fn pin_attrs] ? [dict get $fn pin_attrs] : {}}]
    set pins [dict get $fn pins]
    if {[dict exists $fn internal]} {
        dict set pins [dict get $fn internal] internal
    }
    dict for {pin dir} $pins {
        append out "    pin ($pin) \{\n"
        append out "      direction : $dir;\n"
        if {$dir eq "internal"} {
            append out "      internal_node : \"$pin\";\n"
            append out "    \}\n"
            continue
        }
        if {[dict exists $fn clock] && $pin eq [dict get $fn clock]} {
            append out "      clock : true;\n"
        }
        if {[dict exists $pattrs $pin]} {
            dict for {k v} [dict get $pattrs $pin] {
                append out "      $k : $v;\n"
            }
        }
        if {[dict exists $outputs $pin]} {
            append out "      $fattr : \"[dict get $outputs $pin]\";\n"
        }
        append out "      related_power_pin : VDD;\n"
        append out "      related_ground_pin : VSS;\n"
        append out "    \}\n"
    }
    append out "  \}\n"
    return $out
}

# The Makefile that merges the per-cell files into ../TAIL, and the
# files of each flavour into ../FTAIL.  FLAV: a list of {flavour ftail
# libname flibname files}: the per-flavour library's file, the library
# name of the per-cell files and the name the per-flavour library takes.
# The names are otis_ and a corner's name, a plain word (otis::corner),
# so that sed reads them as they are.
proc ::otis::liberty::MakefileText {tail files flav} {
    set out "# Written by OTIS: merges the per-cell Liberty files of this folder\n"
    append out "# into one library: the header of the first file once, then every\n"
    append out "# cell group, then the closing brace.  The cells of each flavour are\n"
    append out "# merged the same way into a library of that flavour alone, its name\n"
    append out "# the merged library's with the flavour added.  Run: make\n"
    append out "OUT ?= ../$tail\n"
    foreach fl $flav {
        lassign $fl f ftail
        append out "OUT_$f ?= ../$ftail\n"
    }
    append out "CELLS = [join $files { }]\n"
    foreach fl $flav {
        lassign $fl f ftail lib flib ffiles
        append out "CELLS_$f = [join $ffiles { }]\n"
    }
    append out "\nall: \$(OUT)[join [lmap fl $flav {string cat " \$(OUT_" [lindex $fl 0] ")"}] {}]\n\n"
    append out "\$(OUT): \$(CELLS) Makefile\n"
    append out "\tsed '/^  cell (/,\$\$d' \$(firstword \$(CELLS)) > \$(OUT).part\n"
    append out "\tfor f in \$(CELLS); do sed -n '/^  cell (/,\$\$p' \$\$f | sed '\$\$d' >> \$(OUT).part || exit 1; done\n"
    append out "\techo '\}' >> \$(OUT).part\n"
    append out "\tmv \$(OUT).part \$(OUT)\n"
    foreach fl $flav {
        lassign $fl f ftail lib flib ffiles
        set o "\$(OUT_$f)"
        append out "\n$o: \$(CELLS_$f) Makefile\n"
        append out "\tsed -e '/^  cell (/,\$\$d' -e 's/^library ($lib) \{\$\$/library ($flib) \{/' \$(firstword \$(CELLS_$f)) > $o.part\n"
        append out "\tfor f in \$(CELLS_$f); do sed -n '/^  cell (/,\$\$p' \$\$f | sed '\$\$d' >> $o.part || exit 1; done\n"
        append out "\techo '\}' >> $o.part\n"
        append out "\tmv $o.part $o\n"
    }
    return $out
}

proc ::otis::liberty::WriteFile {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

# The per-flavour library file beside PATH: PATH's rootname + _F.lib.
proc ::otis::liberty::flavour_path {path f} {
    return "[file rootname $path]_$f.lib"
}

# Write the per-cell files and the Makefile into a staging folder beside
# PATH, run make there into temporary files (the merged one and one per
# flavour), read them back, then swap the staging folder and the merged
# files in.  On any error the staged files are removed and what was there
# before is left in place.  TEXTS: cell -> {head text}; FLAV: flavour ->
# {libname cells}.  A per-flavour file of a flavour without cells, left by
# an earlier write of OTIS (its first line says so), is removed.
proc ::otis::liberty::Commit {path libname texts todo flav} {
    variable flavours
    set tail [file tail $path]
    set cellsdir [file rootname $path].cells
    set tag [pid]-[clock clicks]
    set stage $cellsdir.new-$tag
    set tmpout $path.new-$tag
    set old $cellsdir.old-$tag
    set tmpf [dict create]
    dict for {f rec} $flav {
        dict set tmpf $f [flavour_path $path $f].new-$tag
    }
    if {[catch {Stage $stage $tmpout $tail $libname $texts $todo $flav $tmpf $path} msg opts]} {
        file delete -force $stage $tmpout {*}[dict values $tmpf]
        return -options $opts $msg
    }
    set stale {}
    foreach f $flavours {
        set fp [flavour_path $path $f]
        if {![dict exists $flav $f] && [file isfile $fp] && [WrittenByOtis $fp]} {
            lappend stale $fp
        }
    }
    if {[catch {
        if {[file exists $cellsdir]} {
            file rename $cellsdir $old
        }
        file rename $stage $cellsdir
        file rename -force $tmpout $path
        dict for {f tp} $tmpf {
            file rename -force $tp [flavour_path $path $f]
        }
    } msg opts]} {
        if {[file exists $old] && ![file exists $cellsdir]} {
            file rename $old $cellsdir
        }
        file delete -force $stage $tmpout {*}[dict values $tmpf]
        ::otis::Error TOOL 58 "could not move the new Liberty into place ($msg); the files before are kept"
    }
    file delete -force $old {*}$stale
    return $stale
}

# 1 when the first line of the file PATH is the one OTIS writes.
proc ::otis::liberty::WrittenByOtis {path} {
    set f [open $path]
    set line [gets $f]
    close $f
    return [string match "/\* Written by OTIS *" $line]
}

proc ::otis::liberty::Stage {stage tmpout tail libname texts todo flav tmpf path} {
    file mkdir $stage
    set files {}
    foreach cell $todo {
        lassign [dict get $texts $cell] head text
        WriteFile [file join $stage $cell.lib] "$head$text\}\n"
        lappend files $cell.lib
    }
    set fl {}
    set vars {}
    dict for {f rec} $flav {
        lassign $rec flib fcells
        lappend fl [list $f [file tail [flavour_path $path $f]] $libname $flib \
            [lmap c $fcells {string cat $c .lib}]]
        lappend vars OUT_$f=[dict get $tmpf $f]
    }
    WriteFile [file join $stage Makefile] [MakefileText $tail $files $fl]
    if {[catch {exec make -s -C $stage OUT=$tmpout {*}$vars 2>@1} out]} {
        ::otis::Error TOOL 58 "make in $stage failed: $out"
    }
    # The merged file, each per-flavour file and each per-cell file must
    # read back.
    ReadBack $tmpout "merged Liberty" $libname $todo
    dict for {f rec} $flav {
        lassign $rec flib fcells
        ReadBack [dict get $tmpf $f] "Liberty of flavour $f" $flib $fcells
    }
    foreach f $files {
        read [file join $stage $f]
    }
}

# The library file PATH that make wrote (WHAT names it in a message)
# must be there, read back, be library LIBNAME and hold exactly CELLS.
proc ::otis::liberty::ReadBack {path what libname cells} {
    if {![file isfile $path]} {
        ::otis::Error TOOL 58 "make did not write $path"
    }
    set back [read $path]
    if {[lsort [dict keys [dict get $back cells]]] ne [lsort $cells]} {
        ::otis::Error TOOL 58 "$what holds cells '[dict keys [dict get $back cells]]', not '$cells'"
    }
    if {[dict get $back library] ne $libname} {
        ::otis::Error TOOL 58 "$what is library '[dict get $back library]', not '$libname'"
    }
}

# otis::write_lib FILE
otis::Declare write_lib {
    synopsis {otis::write_lib FILE}
    args {file}
    options {}
    help {Writes one Liberty file per predicted cell into the folder
FILE's rootname + .cells (each a whole library: header and one cell),
with a Makefile there that merges them, and runs make to build FILE.
Each cell has pg_pin VDD and VSS, one leakage_power group per predicted
state (when over the state pins, related_pg_pin VDD), cell_leakage_power
as the mean of those states, pin directions and functions, and its ff or
latch group.  Units, the delay and slew thresholds, the slew derate and
the operating conditions are read from the shipped NLDM Liberty of the
cells' flavour and the corner; its nom_voltage and nom_temperature must
equal the corner's.  Beside FILE it also writes one library per flavour
that has cells (R, L, SL, as the kit ships them): FILE's rootname +
_R.lib, _L.lib, _SL.lib, named after the merged library with the
flavour added (otis_tt_R), each holding that flavour's cells alone, so
that a mapping tool given one of them maps onto that flavour only; the
Makefile builds them too, and a per-flavour file that an earlier write
left for a flavour without cells now is removed.  The paths are printed
and kept in otis::liberty::flavour_files (flavour -> path).  Nothing
written before is lost when writing fails.  Returns FILE.}
} {
    set corner [::otis::kit::corner]
    ::otis::kit::require_spec_corner otis::write_lib
    if {$::otis::predicted eq "" || [dict size $::otis::predicted] == 0} {
        ::otis::Error ORDER 56 "nothing predicted: call otis::predict first"
    }
    set path [file normalize $file]
    # Cells, in the order otis::cells confirmed them.
    set todo {}
    set flavours {}
    dict for {cell states} $::otis::predicted {
        if {![dict exists $::otis::cells $cell]} {
            ::otis::Error ORDER 56 "predicted cell $cell is not among otis::cells"
        }
    }
    dict for {cell rec} $::otis::cells {
        if {![dict exists $::otis::predicted $cell]} continue
        lappend todo $cell
        if {[dict get $rec flavour] ni $flavours} {
            lappend flavours [dict get $rec flavour]
        }
    }
    lassign [::otis::liberty::ShippedHeader $flavours $corner] h source
    set scale [dict get $h scale_pW]
    set libname otis_[dict get $corner name]
    # Each cell's file takes the header of its own flavour's shipped
    # Liberty (ShippedHeader above found them equal but for the name).
    set heads [dict create]
    foreach f $flavours {
        lassign [::otis::liberty::ShippedHeader [list $f] $corner] hf sf
        dict set heads $f [::otis::liberty::HeaderText $libname $hf $sf]
    }
    # Cell texts, checked before anything is written.
    set texts {}
    set nstates 0
    foreach cell $todo {
        set fn [dict get $::otis::cells $cell function]
        set spins [dict get $fn states]
        set pred [dict get $::otis::predicted $cell]
        if {![dict exists $pred states] || [llength [dict get $pred states]] == 0} {
            ::otis::Error VALUE 57 "$cell: predicted record has no states"
        }
        set rows {}
        set seen {}
        foreach st [dict get $pred states] {
            if {![dict exists $st pins] || ![dict exists $st power]} {
                ::otis::Error VALUE 57 "$cell: a predicted state lacks pins or power: $st"
            }
            set pins [dict get $st pins]
            if {[lsort [dict keys $pins]] ne [lsort $spins]} {
                ::otis::Error VALUE 57 "$cell: state pins '[dict keys $pins]' are not the function's state pins '$spins'"
            }
            dict for {p v} $pins {
                if {$v ni {0 1}} {
                    ::otis::Error VALUE 57 "$cell: pin $p has value '$v', not 0 or 1"
                }
            }
            set when [::otis::liberty::when_of $spins $pins]
            set why [::otis::netlist::reachable $fn $pins]
            if {$why ne ""} {
                ::otis::Error VALUE 57 "$cell: state $when cannot be reached ($why); it is not written"
            }
            if {$when in $seen} {
                ::otis::Error VALUE 57 "$cell: state $when predicted twice"
            }
            lappend seen $when
            set p [dict get $st power]
            if {![string is double -strict $p] || $p != $p || $p < 0 || $p > 1e300} {
                ::otis::Error VALUE 57 "$cell: state $when has power '$p', not a finite number >= 0 pW"
            }
            lappend rows [list $when [expr {$p / $scale}]]
            incr nstates
        }
        dict set texts $cell [list [dict get $heads [dict get $::otis::cells $cell flavour]] \
            [::otis::liberty::CellText $cell $fn $rows]]
    }
    # The per-flavour libraries, in the order of the cells.
    set flav [dict create]
    foreach f $flavours {
        set fcells {}
        foreach cell $todo {
            if {[dict get $::otis::cells $cell flavour] eq $f} {lappend fcells $cell}
        }
        dict set flav $f [list ${libname}_$f $fcells]
    }
    # Stage everything beside FILE, merge there, then swap in.
    set stale [::otis::liberty::Commit $path $libname $texts $todo $flav]
    if {![file isfile $path]} {
        ::otis::Error TOOL 58 "$path was not written"
    }
    set ::otis::written $path
    set ::otis::liberty::flavour_files [dict create]
    dict for {f rec} $flav {
        dict set ::otis::liberty::flavour_files $f [::otis::liberty::flavour_path $path $f]
    }
    ::otis::Msg 59 "wrote $file: [llength $todo] cell(s), $nstates leakage state(s), leakage in [dict get $h units leakage_power_unit] (header of [file tail $source]); per-cell files and Makefile in [file rootname $path].cells"
    dict for {f fp} $::otis::liberty::flavour_files {
        ::otis::Msg 59 "wrote $fp: the cells of flavour $f alone, library [lindex [dict get $flav $f] 0], [llength [lindex [dict get $flav $f] 1]] cell(s)"
    }
    foreach fp $stale {
        ::otis::Msg 59 "removed $fp: written by OTIS before, for a flavour that has no cell now"
    }
    dict for {cell why} $::otis::left_out {
        if {[dict exists $::otis::cells $cell]} {
            ::otis::Msg 59 "not in $file: $cell, left out by predict: $why"
        }
    }
    return $file
}
