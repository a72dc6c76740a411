# verify.tcl -- the direct reference (S2.7): ngspice .op of the full cell
# netlist per state, and the gates that compare against it (S4.1, S4.2).

namespace eval ::otis::verify {
    # The specification's limits (S4).  tests/spec.test compares them
    # with SPEC.md.
    variable limits {
        s41_rel      0.05
        s41_abs_pW   1.0
        s42_median   0.40
        s43_rel      0.005
        s45_rel      0.10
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

# The deck of one direct run: CELL (a record of ::otis::cells) at STATE
# (dict pin -> 0/1), with the storage-node values NODES (from the state
# solve) held until released.  Returns {deck watch}: watch is the list of
# {vector node intended} checked after the run.
proc ::otis::verify::direct_deck {rec state nodes} {
    set corner [::otis::kit::corner]
    set vdd [dict get $corner vdd]
    set cell [dict get $rec name]
    set fn [dict get $rec function]
    set inputs {}
    set vectors [list i(vvss) i(vvdd)]
    foreach {pin dir} [dict get $fn pins] {
        if {$dir ne "input"} continue
        set v [expr {[dict get $state $pin] ? $vdd : 0.0}]
        lappend inputs "vin_$pin $pin 0 $v"
        lappend vectors i(vin_$pin)
    }
    set holds {}
    set watch {}
    dict for {node val} $nodes {
        if {$node in {VDD VSS} || $val eq "F"} continue
        if {[dict exists [dict get $fn pins] $node]} {
            if {[dict get $fn pins $node] eq "input"} continue
            set vname "v($node)"
        } else {
            set vname "v(x1.$node)"
            lappend holds "shold_$node x1.$node [expr {$val ? "VDD" : "VSS"}] fc 0 otis_hold"
        }
        lappend vectors $vname
        lappend watch [list $vname $node $val]
    }
    # Outputs are held too (they are nodes of the top level).
    foreach {pin dir} [dict get $fn pins] {
        if {$dir eq "output"} {
            lappend holds "shold_$pin $pin [expr {[dict get $state $pin] ? "VDD" : "VSS"}] fc 0 otis_hold"
        }
    }
    set label [join [lmap {p v} $state {expr {$v ? $p : "!$p"}}] " "]
    set deck [::otis::decks::render cell_op.sp [dict create \
        CELL $cell STATE $label CARD [dict get $corner models] TEMP [dict get $corner temp] \
        SUBCKT [subckt_text $cell [dict get $rec flavour]] \
        PINS [dict get $rec pins] VDD $vdd INPUTS [join $inputs \n] \
        HOLDS [join $holds \n] OSDI [::otis::kit::osdi] VECTORS [join $vectors " "]]]
    return [list $deck $watch $vectors]
}

# Read one direct run.  Every watched node must sit within 5% of VDD of
# its intended rail at the released point, or the run is an error.
# Returns dict {power vdd inputs vdd_side_power} in pW.
proc ::otis::verify::direct_result {rec state dir watch vectors} {
    set vdd [dict get [::otis::kit::corner] vdd]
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
    foreach w $watch {
        lassign $w vname node intended
        set want [expr {$intended ? $vdd : 0.0}]
        if {abs([dict get $val $vname] - $want) > 0.05 * $vdd} {
            ::otis::Error STATE 63 "[dict get $rec name] ($label): node $node at [dict get $val $vname] V after release, not at its intended rail $want V"
        }
    }
    # Power at the 0 V side, and the parts.
    set sink [dict get $val i(vvss)]
    set in_high 0.0
    dict for {pin dir} [dict get [dict get $rec function] pins] {
        if {$dir ne "input"} continue
        set i [dict get $val i(vin_$pin)]
        if {[dict get $state $pin]} {
            set in_high [expr {$in_high - $i}]
        } else {
            set sink [expr {$sink + $i}]
        }
    }
    set p [expr {$vdd * $sink * 1e12}]
    set pin [expr {$vdd * $in_high * 1e12}]
    # The same power read at the VDD side (quantised there); printed as
    # the measured read-out resolution, not used as a value.
    set pv [expr {$vdd * (-[dict get $val i(vvdd)] + $in_high) * 1e12}]
    return [dict create power $p vdd [expr {$p - $pin}] inputs $pin vdd_side_power $pv]
}

# Direct runs of every state of every chosen cell (the CI fixed list at
# the set corner).  Returns dict cell -> list of {state result}.
proc ::otis::verify::direct_all {} {
    set decks {}
    set jobs {}
    dict for {cell rec} $::otis::cells {
        foreach state [::otis::predict::states [dict get $rec function states]] {
            set nodes [::otis::predict::solve_logic $rec $state]
            lassign [direct_deck $rec $state $nodes] deck watch vectors
            lappend decks $deck
            lappend jobs [list $cell $state $watch $vectors]
        }
    }
    set dirs [::otis::decks::run $decks]
    set out [dict create]
    foreach job $jobs dir $dirs {
        lassign $job cell state watch vectors
        set r [direct_result [dict get $::otis::cells $cell] $state $dir $watch $vectors]
        dict lappend out $cell [list $state $r]
    }
    return $out
}
