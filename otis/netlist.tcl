# netlist.tcl -- read a cell's subckt from the kit's plain netlist, and
# otis::cells (S2.2).
#
# This parser feeds learn and predict.  verify takes the subckt text from
# the kit file by its own reader (verify.tcl), not through this one.

namespace eval ::otis::netlist {
    # The function classes OTIS builds.  A kit cell belongs to a class by
    # its name (CLASSxDRIVE_ASAP7_75t_FLAVOUR), in every drive and flavour
    # the kit has, and otis::cells confirms the class against the cell's
    # netlist pins before it characterises it.  Each class gives the
    # Liberty view that write_lib writes and S4.4 checks by simulation.
    #   what     what the class is, in words
    #   pins     {name direction ...} (no pg pins)
    #   clock    the clock pin
    #   states   the pins a leakage state is taken over
    #   seq      the storage group: {ff VARS clocked_on .. next_state ..},
    #            {latch VARS enable .. data_in ..}, or {statetable
    #            {INPUTS} VAR table {ROW ...}}, each ROW {{L|H|- ...} - L|H|N}
    #            (the inputs' levels, the present state, the next state)
    #   outputs  output pin -> function (a pin with a statetable: state_function)
    #   internal the statetable's internal node (a pin of direction internal)
    #   pin_attrs  pin -> {attribute value ...} written in the pin's group
    #   clock_gating_integrated_cell  the clock gate's Liberty category
    # Expressions are in Liberty's boolean syntax (!, &, |).  A state over
    # the state pins is written only if the cell can reach it (reachable).
    variable classes {
        DFFHQN {
            what "positive-edge D flip-flop, QN output"
            pins {CLK input D input QN output}
            clock CLK
            states {CLK D QN}
            seq {ff {IQ IQN} clocked_on CLK next_state D}
            outputs {QN IQN}
        }
        DFFHQ {
            what "positive-edge D flip-flop, Q output"
            pins {CLK input D input Q output}
            clock CLK
            states {CLK D Q}
            seq {ff {IQ IQN} clocked_on CLK next_state D}
            outputs {Q IQ}
        }
        DFFLQN {
            what "negative-edge D flip-flop, QN output"
            pins {CLK input D input QN output}
            clock CLK
            states {CLK D QN}
            seq {ff {IQ IQN} clocked_on !CLK next_state D}
            outputs {QN IQN}
        }
        DFFLQ {
            what "negative-edge D flip-flop, Q output"
            pins {CLK input D input Q output}
            clock CLK
            states {CLK D Q}
            seq {ff {IQ IQN} clocked_on !CLK next_state D}
            outputs {Q IQ}
        }
        DHL {
            what "D latch, transparent while CLK is high, Q output"
            pins {CLK input D input Q output}
            clock CLK
            states {CLK D Q}
            seq {latch {IQ IQN} enable CLK data_in D}
            outputs {Q IQ}
        }
        DLL {
            what "D latch, transparent while CLK is low, Q output"
            pins {CLK input D input Q output}
            clock CLK
            states {CLK D Q}
            seq {latch {IQ IQN} enable !CLK data_in D}
            outputs {Q IQ}
        }
        SDFH {
            what "positive-edge scan D flip-flop: SE high takes SI, low takes D; QN output"
            pins {CLK input D input SE input SI input QN output}
            clock CLK
            states {CLK D SE SI QN}
            seq {ff {IQ IQN} clocked_on CLK next_state {(D & !SE) | (SI & SE)}}
            outputs {QN IQN}
        }
        SDFL {
            what "negative-edge scan D flip-flop: SE high takes SI, low takes D; QN output"
            pins {CLK input D input SE input SI input QN output}
            clock CLK
            states {CLK D SE SI QN}
            seq {ff {IQ IQN} clocked_on !CLK next_state {(D & !SE) | (SI & SE)}}
            outputs {QN IQN}
        }
        DFFASRHQN {
            what "positive-edge D flip-flop with active-low reset (RESETN) and set (SETN), set winning when both are low; QN output"
            pins {CLK input D input RESETN input SETN input QN output}
            netlist_pins {RESETN RESETn SETN SETn}
            clock CLK
            states {CLK D RESETN SETN QN}
            seq {ff {IQ IQN} clocked_on CLK next_state D clear !RESETN preset !SETN clear_preset_var1 H clear_preset_var2 L}
            outputs {QN IQN}
        }
        ICG {
            what "integrated clock gate: a latch transparent while CLK is low holds ENA or SE; GCLK is CLK and the latch"
            pins {CLK input ENA input SE input GCLK output}
            clock CLK
            states {CLK ENA SE GCLK}
            seq {statetable {CLK ENA SE} IQ table {
                {{L L L} - L} {{L L H} - H} {{L H L} - H} {{L H H} - H} {{H - -} - N}
            }}
            internal IQ
            outputs {GCLK {CLK & IQ}}
            pin_attrs {
                CLK {clock_gate_clock_pin true}
                ENA {clock_gate_enable_pin true}
                SE {clock_gate_test_pin true}
                GCLK {clock_gate_out_pin true}
            }
            clock_gating_integrated_cell latch_posedge_precontrol
        }
    }
    # Name patterns of every function class in S1, built or not, used to
    # find the nearest kit cell for a name that is not in the kit.
    variable kinds {
        {^ASYNC_DFFH|^DFFASRHQN} {DFFASRHQN "set/reset flip-flop"}
        {^SDFH}                  {SDFH "scan flip-flop (positive edge)"}
        {^SDFL}                  {SDFL "scan flip-flop (negative edge)"}
        {^ICG}                   {ICG "integrated clock gate"}
        {^DFFHQNx}               {DFFHQN "flip-flop (positive edge, QN output)"}
        {^DFFHQx}                {DFFHQ "flip-flop (positive edge, Q output)"}
        {^DFFLQNx}               {DFFLQN "flip-flop (negative edge, QN output)"}
        {^DFFLQx}                {DFFLQ "flip-flop (negative edge, Q output)"}
        {^DHL}                   {DHL "latch (transparent high)"}
        {^DLL}                   {DLL "latch (transparent low)"}
    }
}

# The kit's sequential cells (S3): the cell types of every class that
# OTIS is to build, in each flavour (33 types a flavour).
namespace eval ::otis::netlist {
    variable sequential {^(DFFHQN|DFFHQ|DFFLQN|DFFLQ|DHL|DLL|ICG|SDFH|SDFL|DFFASRHQN)x[0-9]}
}

# Names of the kit's sequential cells in the plain netlist of FLAVOUR.
proc ::otis::netlist::kit_sequential {flavour} {
    variable sequential
    return [lsearch -all -inline -regexp [subckts [::otis::kit::netlist $flavour]] $sequential]
}

# The kit's cells of the classes OTIS builds, in FLAVOURS (each
# flavour's cells in dictionary order: DFFHQNx1 ... DFFLQx4).
proc ::otis::netlist::kit_built {{flavours {R L SL}}} {
    set out {}
    foreach f $flavours {
        set cells {}
        foreach c [kit_sequential $f] {
            if {[class $c] ne ""} {lappend cells $c}
        }
        lappend out {*}[lsort -dictionary $cells]
    }
    return $out
}

# Every device kind {model nfin l} of the kit's sequential cells, in all
# three flavours, read from the kit's plain netlists.
proc ::otis::netlist::kit_kinds {} {
    set out {}
    foreach f {R L SL} {
        set path [::otis::kit::netlist $f]
        foreach cell [kit_sequential $f] {
            foreach dev [dict get [parse $path $cell] devices] {
                set k [list [dict get $dev model] [dict get $dev nfin] [dict get $dev l]]
                if {$k ni $out} {lappend out $k}
            }
        }
    }
    if {[llength $out] == 0} {
        ::otis::Error NETLIST 35 "no sequential cell found in the kit's netlists"
    }
    return [lsort $out]
}

# Parse a value with an SI suffix (20n, 81.0n, 1e-9) to a double.
proc ::otis::netlist::value {text} {
    if {[string is double -strict $text]} {return [expr {double($text)}]}
    if {![regexp -nocase {^([-+0-9.eE]+)(meg|[afpnumk])$} $text -> num suf]} {
        ::otis::Error NETLIST 20 "cannot read value '$text'"
    }
    if {![string is double -strict $num]} {
        ::otis::Error NETLIST 20 "cannot read value '$text'"
    }
    set scale [dict get {a 1e-18 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6} [string tolower $suf]]
    return [expr {$num * $scale}]
}

# Lines of a netlist file with '+' continuations joined.
proc ::otis::netlist::lines {path} {
    variable lines_of
    if {![file isfile $path]} {
        ::otis::Error NETLIST 21 "netlist '$path' not found"
    }
    set mtime [list [file mtime $path] [file size $path]]
    if {[info exists lines_of($path)] && [lindex $lines_of($path) 0] eq $mtime} {
        return [lindex $lines_of($path) 1]
    }
    set f [open $path]
    set text [read $f]
    close $f
    set out {}
    foreach line [split $text \n] {
        set line [string trimright $line "\r"]
        if {[string match +* $line] && [llength $out]} {
            lset out end "[lindex $out end] [string range $line 1 end]"
        } else {
            lappend out $line
        }
    }
    set lines_of($path) [list $mtime $out]
    return $out
}

# Names of all subckts in a netlist file (read once a session), found in
# the file's text; its lines are not kept (the kit's extracted .sp files
# are 7.4 MB each: kept as lines, the three took about 140 MiB, 2026-12-17).
proc ::otis::netlist::subckts {path} {
    variable subckt_names
    if {[info exists subckt_names($path)]} {return $subckt_names($path)}
    if {![file isfile $path]} {
        ::otis::Error NETLIST 21 "netlist '$path' not found"
    }
    set f [open $path]
    set text [read $f]
    close $f
    set names [lmap {- name} [regexp -all -inline -line -nocase {^\s*\.subckt\s+(\S+)} $text] {set name}]
    set subckt_names($path) $names
    return $names
}

# Parse one subckt of a plain (CDL) netlist into a record:
#   name pins devices file
# devices: list of dicts {name d g s b model type l nfin}
proc ::otis::netlist::parse {path cell} {
    set in 0
    set rec {}
    set devices {}
    set n 0
    foreach line [lines $path] {
        incr n
        set t [string trim $line]
        if {!$in} {
            if {[regexp -nocase {^\.subckt\s+(\S+)\s*(.*)$} $t -> name pins] && $name eq $cell} {
                set in 1
                set rec [dict create name $cell pins $pins file $path]
            }
            continue
        }
        if {[regexp -nocase {^\.ends} $t]} {
            dict set rec devices $devices
            if {[llength $devices] == 0} {
                ::otis::Error NETLIST 22 "subckt $cell in $path has no devices"
            }
            return $rec
        }
        if {$t eq "" || [string match {\**} $t] || [string match {$*} $t]} continue
        if {![regexp -nocase {^[mx]} $t]} {
            ::otis::Error NETLIST 23 "$path:$n: cannot read line in $cell: '$t'"
        }
        if {![string match -nocase m* $t]} {
            ::otis::Error NETLIST 23 "$path:$n: subckt call in $cell is not read: '$t'"
        }
        set words [regexp -all -inline {\S+} $t]
        if {[llength $words] < 6} {
            ::otis::Error NETLIST 23 "$path:$n: transistor line too short: '$t'"
        }
        lassign $words name d g s b model
        set dev [dict create name $name d $d g $g s $s b $b model $model]
        if {![regexp {^(n|p)mos_(rvt|lvt|slvt|sram)$} $model -> type vt]} {
            ::otis::Error NETLIST 24 "$path:$n: unknown device model '$model'"
        }
        dict set dev type $type
        foreach kv [lrange $words 6 end] {
            if {![regexp {^(\w+)=(\S+)$} $kv -> k v]} {
                ::otis::Error NETLIST 23 "$path:$n: cannot read parameter '$kv'"
            }
            dict set dev [string tolower $k] [value $v]
        }
        foreach need {l nfin} {
            if {![dict exists $dev $need]} {
                ::otis::Error NETLIST 25 "$path:$n: device $name has no $need"
            }
        }
        dict set dev nfin [expr {int(round([dict get $dev nfin]))}]
        lappend devices $dev
    }
    if {$in} {
        ::otis::Error NETLIST 26 "subckt $cell in $path has no .ENDS"
    }
    ::otis::Error CELL 27 "cell '$cell' is not in $path"
}

# The function class of a cell name (a key of `classes`), or "" when
# its name is of no class OTIS builds.  The class is the name's prefix
# before the drive (DFFHQ of DFFHQx4_ASAP7_75t_R, not DFFHQN).
proc ::otis::netlist::class {cell} {
    variable classes
    if {![regexp {^([A-Z]+)x[0-9]+[A-Za-z0-9]*_ASAP7_75t_(R|L|SL)$} $cell -> prefix]} {
        return ""
    }
    if {[dict exists $classes $prefix]} {return $prefix}
    return ""
}
proc ::otis::netlist::function {cell} {
    variable classes
    set key [class $cell]
    if {$key eq ""} {
        ::otis::Error CELL 28 "OTIS has no function for '$cell' yet (see UNMET.md)"
    }
    return [dict get $classes $key]
}

# Value (0 or 1) of EXPR, a boolean expression of a class (Liberty's
# !, &, * for and, |, + for or, ^, parentheses), with each name's value
# in ENV.  A name not in ENV, or anything else, is an error.
proc ::otis::netlist::eval_expr {expr env} {
    set tcl ""
    foreach tok [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[!&*|+^()]|\S} $expr] {
        switch -- $tok {
            & - * {append tcl " && "}
            | - + {append tcl " || "}
            ! - ( - ) {append tcl $tok}
            ^ {append tcl " != "}
            default {
                if {![regexp {^[A-Za-z_]} $tok] || ![dict exists $env $tok]} {
                    ::otis::Error STATE 162 "expression '$expr': cannot evaluate '$tok' (values given: [dict keys $env])"
                }
                append tcl [expr {[dict get $env $tok] ? 1 : 0}]
            }
        }
    }
    if {[catch {expr $tcl} v]} {
        ::otis::Error STATE 162 "expression '$expr': cannot evaluate it ($v)"
    }
    return [expr {$v ? 1 : 0}]
}

# Can a cell of function FN sit in STATE (pin -> 0/1 over the function's
# state pins)?  Returns "" when it can, else the reason it cannot.  A
# state is reachable when some value of the storage variable (IQ, with
# IQN its complement) makes every output pin of the state equal to its
# function and, where the storage is transparent, equal to what drives
# it: a latch whose enable is true holds data_in; a statetable row that
# matches the inputs and names L or H holds that value (N holds any).
# An active clear holds IQ at 0, an active preset at 1, both at the
# values clear_preset_var1 and clear_preset_var2 give IQ and IQN,
# whatever the clock, enable or data.  A flip-flop's storage is free
# under every other pin value.
proc ::otis::netlist::reachable {fn state} {
    set seq [dict get $fn seq]
    set kind [lindex $seq 0]
    set var [lindex [lindex $seq 1] 0]
    if {$kind eq "statetable"} {set var [lindex $seq 2]}
    set why {}
    foreach iq {0 1} {
        set env [dict merge $state [dict create $var $iq]]
        if {$kind ne "statetable"} {
            dict set env [lindex [lindex $seq 1] 1] [expr {!$iq}]
        }
        set bad ""
        set held 0
        if {$kind in {ff latch}} {
            # clear and preset override the clock, the enable and data
            lassign [Cleared $seq $env] held want wantn
            if {$held} {
                if {$want != $iq} {
                    set bad "[Active $seq $held] [expr {$held == 3 ? "set" : "sets"}] $var to $want"
                }
                dict set env [lindex [lindex $seq 1] 1] $wantn
            }
        }
        switch -- $kind {
            ff {}
            latch {
                set opts [lrange $seq 2 end]
                if {!$held && [eval_expr [dict get $opts enable] $env]} {
                    set d [eval_expr [dict get $opts data_in] $env]
                    if {$d != $iq} {
                        set bad "the latch is transparent (enable [dict get $opts enable]) and holds data_in [dict get $opts data_in] = $d"
                    }
                }
            }
            statetable {
                set ins [lindex $seq 1]
                foreach row [dict get [lrange $seq 3 end] table] {
                    lassign $row levels present next
                    set match 1
                    foreach pin $ins lv $levels {
                        set v [dict get $env $pin]
                        if {($lv eq "L" && $v) || ($lv eq "H" && !$v)} {set match 0}
                    }
                    if {!$match} continue
                    if {$next in {L H} && ($next eq "H") != $iq} {
                        set bad "the statetable row [join $levels] : $present : $next sets $var to [expr {$next eq "H"}]"
                    }
                    break
                }
            }
            default {
                ::otis::Error STATE 163 "unknown storage group '$kind'"
            }
        }
        if {$bad eq ""} {
            dict for {pin f} [dict get $fn outputs] {
                if {![dict exists $state $pin]} continue
                set v [eval_expr $f $env]
                if {$v != [dict get $state $pin]} {
                    set bad "$pin = $f = $v"
                    break
                }
            }
        }
        if {$bad eq ""} {return ""}
        lappend why "with $var = $iq: $bad"
    }
    return [join $why "; "]
}

# What the clear and preset of the storage group SEQ (ff or latch) do
# with the pins in ENV: {0 {} {}} when neither is active, else {HOW IQ
# IQN} with HOW 1 (clear: 0 1), 2 (preset: 1 0) or 3 (both: the values
# clear_preset_var1 and clear_preset_var2 name, L or H).
proc ::otis::netlist::Cleared {seq env} {
    set opts [lrange $seq 2 end]
    set how 0
    foreach {k bit} {clear 1 preset 2} {
        if {[dict exists $opts $k] && [eval_expr [dict get $opts $k] $env]} {
            incr how $bit
        }
    }
    switch -- $how {
        0 {return {0 {} {}}}
        1 {return {1 0 1}}
        2 {return {2 1 0}}
    }
    set out 3
    foreach k {clear_preset_var1 clear_preset_var2} {
        if {![dict exists $opts $k]} {
            ::otis::Error STATE 164 "the storage group has clear and preset but no $k: what it holds with both active is not given"
        }
        set v [dict get $opts $k]
        if {$v ni {L H}} {
            ::otis::Error STATE 164 "$k '$v': OTIS writes and reads L or H only"
        }
        lappend out [expr {$v eq "H"}]
    }
    return $out
}

# The clear or preset of SEQ that HOW (Cleared) names, in words.
proc ::otis::netlist::Active {seq how} {
    set opts [lrange $seq 2 end]
    set out {}
    foreach {k bit} {clear 1 preset 2} {
        if {$how & $bit} {lappend out "$k [dict get $opts $k]"}
    }
    return [join $out " and "]
}

# The states a cell of function FN is characterised in: every state over
# its state pins (first pin most significant, all 0 to all 1) that it can
# reach.  With UNREACHABLE set, the others instead, as {state why}.
proc ::otis::netlist::cell_states {fn {unreachable 0}} {
    set out {}
    foreach st [::otis::predict::states [dict get $fn states]] {
        set why [reachable $fn $st]
        if {$unreachable} {
            if {$why ne ""} {lappend out [list $st $why]}
        } elseif {$why eq ""} {
            lappend out $st
        }
    }
    return $out
}

# Nearest kit cell of the same function for a name not in the kit:
# the same kind, flavour and the smallest drive.  Returns {cell why} or {}.
proc ::otis::netlist::nearest {cell} {
    variable kinds
    set f ""
    regexp {_ASAP7_75t_(R|L|SL)$} $cell -> f
    foreach {re info} $kinds {
        if {[regexp $re $cell]} {
            lassign $info prefix what
            set fl [expr {$f eq "" ? "R" : $f}]
            set hits [lsearch -all -inline -regexp [subckts [::otis::kit::netlist $fl]] "^${prefix}x\[0-9\]"]
            if {[llength $hits] == 0} {return {}}
            set hits [lsort -dictionary $hits]
            return [list [lindex $hits 0] "$what; same flavour ($fl), smallest drive"]
        }
    }
    return {}
}

# Confirm the class of REC (a parsed subckt) against its netlist: its
# pins are the class's pins and the two supplies, and every device's
# bulk is on its rail.  A cell whose pins do not fit is an error naming
# the cell, its class and both pin lists.  A class whose netlist spells
# a pin otherwise than the kit's LEF and Liberty (netlist_pins: Liberty
# name -> netlist name, the set/reset flop's RESETn and SETn) is checked
# under the netlist's names.  Returns REC with those nets renamed to the
# Liberty names, the names the rest of OTIS (and Yosys and OpenSTA) use;
# ngspice reads node names without case, so a deck is the same either way.
proc ::otis::netlist::check {rec fn} {
    set cell [dict get $rec name]
    set map [expr {[dict exists $fn netlist_pins] ? [dict get $fn netlist_pins] : {}}]
    set want [concat [lmap p [dict keys [dict get $fn pins]] {
        expr {[dict exists $map $p] ? [dict get $map $p] : $p}
    }] VDD VSS]
    if {[lsort [dict get $rec pins]] ne [lsort $want]} {
        set what [expr {[dict exists $fn what] ? " ([dict get $fn what])" : ""}]
        ::otis::Error NETLIST 29 "$cell: its name gives class [class $cell]$what with pins '$want', but its netlist's pins are '[dict get $rec pins]'"
    }
    foreach dev [dict get $rec devices] {
        set want [expr {[dict get $dev type] eq "n" ? "VSS" : "VDD"}]
        if {[dict get $dev b] ne $want} {
            ::otis::Error NETLIST 30 "$cell device [dict get $dev name]: bulk on '[dict get $dev b]', not $want"
        }
    }
    if {[dict size $map] == 0} {return $rec}
    set back [lreverse $map]
    dict set rec pins [lmap p [dict get $rec pins] {
        expr {[dict exists $back $p] ? [dict get $back $p] : $p}
    }]
    dict set rec devices [lmap dev [dict get $rec devices] {
        foreach t {d g s} {
            if {[dict exists $back [dict get $dev $t]]} {
                dict set dev $t [dict get $back [dict get $dev $t]]
            }
        }
        set dev
    }]
    dict set rec netlist_pins $map
    return $rec
}

# otis::cells LIST
otis::Declare cells {
    synopsis {otis::cells LIST}
    args {names}
    options {}
    help {Looks each name up in the kit's plain netlists (and the extracted
ones); returns the confirmed list and prints one line for each name that
differs: not in the kit (with the nearest kit cell of the same function,
characterised in its place where OTIS builds its class), or in the kit
but of a class OTIS does not build yet.  Every kit cell of a built class
is accepted, in every drive and flavour; its class (from its name) is
confirmed against its netlist's pins before it is characterised.}
} {
    ::otis::kit::require
    if {[llength $names] == 0} {
        ::otis::Error USAGE 31 "otis::cells: empty cell list"
    }
    set ::otis::cells [dict create]
    set ::otis::predicted {}
    set ::otis::left_out {}
    set confirmed {}
    set asked {}
    foreach cell $names {
        if {$cell in $asked} continue
        lappend asked $cell
        if {![regexp {_ASAP7_75t_(R|L|SL)$} $cell -> f]} {
            ::otis::Msg 32 "$cell: not an ASAP7 cell name (no _R, _L or _SL suffix); left out"
            continue
        }
        set cdl [::otis::kit::netlist $f cdl]
        if {[lsearch -exact [::otis::netlist::subckts $cdl] $cell] < 0} {
            set near [::otis::netlist::nearest $cell]
            if {$near eq ""} {
                ::otis::Msg 33 "$cell: not in the kit ([file tail $cdl]); no kit cell of the same function found; left out"
                continue
            }
            lassign $near kitcell why
            if {[::otis::netlist::class $kitcell] eq ""} {
                ::otis::Msg 33 "$cell: not in the kit ([file tail $cdl]); nearest kit cell of the same function: $kitcell ($why); not built yet, left out"
                continue
            }
            ::otis::Msg 33 "$cell: not in the kit ([file tail $cdl]); characterised in its place: $kitcell ($why)"
            if {$kitcell in $asked} continue
            lappend asked $kitcell
            set cell $kitcell
        }
        set sp [::otis::kit::netlist $f sp]
        set in_sp [expr {[file isfile $sp] && [lsearch -exact -nocase [::otis::netlist::subckts $sp] $cell] >= 0}]
        if {[::otis::netlist::class $cell] eq ""} {
            ::otis::Msg 34 "$cell: in the kit ([file tail $cdl][expr {$in_sp ? ", [file tail $sp]" : ""}]); not built by OTIS yet (UNMET.md); left out"
            continue
        }
        set rec [::otis::netlist::parse $cdl $cell]
        set fn [::otis::netlist::function $cell]
        set rec [::otis::netlist::check $rec $fn]
        dict set rec function $fn
        dict set rec flavour $f
        dict set ::otis::cells $cell $rec
        lappend confirmed $cell
    }
    return $confirmed
}
