# s43_scan.tcl -- S4.3 for the scan flops and the set/reset flop: the
# tools read what OTIS writes (the flip-flops: tests/s43.test, which
# sources this file; the latches and the clock gate: tests/s43_gating.tcl;
# the helpers all use: tests/s43_lib.tcl).  The small design is
# tests/cases/design/scan_sr.v, constrained by scan_sr.sdc: the scan
# flops SDFHx1 (s0) and SDFLx1 (s1) instantiated by name, a flop with an
# asynchronous active-low set and reset, set first (q2), and a flop with
# an asynchronous active-low reset alone (q3).  (S4.3 (a), sta reading
# every Liberty file OTIS writes, the scan and set/reset cells' among
# them: tests/s43.test, s43-a.*.)
#   (sdc) scan_sr.sdc holds the specification's SDC values and nothing
#       else (tests/spec.test's check_sdc and check_derates);
#   (b) Yosys maps the design with the OTIS Liberty (dfflibmap): the scan
#       flops stay as the design instantiates them, each pin on the
#       design's net, and their next_state, read from the Liberty, takes
#       the design's D net while SE is low and its SI net while SE is
#       high, their clocked_on the edge of the cell's name (SDFH rising,
#       SDFL falling); q2 and q3 land each on one OTIS set/reset cell
#       (class DFFASRHQN, by its clear and preset): D on the flop's port,
#       clock on clk with the flop's edge, the output port the flop
#       drives equal to the flop's Q as the cell's output function gives
#       it (QN is IQN: an inverter), and, over every value of the
#       flop's asynchronous ports, the state the cell is forced to by its
#       clear, preset and clear_preset_var1 (the nets on its pins
#       evaluated through the kit gates' Liberty functions) the state the
#       design forces;
#   (c) OpenSTA report_power weighs the states: for each scan flop and
#       each set/reset flop, the leakage equals the sum of P(when) x
#       value computed here from the same activities, set on the cells'
#       pins (set_power_activity -pins) or globally, under the settings
#       scan_settings below, of which p1 and p2 must differ by more than
#       the limit on each (the specification, S4.3: 0.5%).
# How OpenSTA weighs a when string over five pins (sta 3.1.0 on this
# machine; power/Power.cc, findLeakagePower and evalBddDuty, read): the
# when string becomes a BDD over the cell's pins, each taken as
# independent, so P("(!CLK * D * !SE * SI * QN)") = (1 - P(CLK)) P(D)
# (1 - P(SE)) P(SI) P(QN); P(CLK) is the clock's duty, an input pin's
# probability what set_power_activity gave it, and QN's, unless set, 1 -
# P(next_state), P(next_state) the BDD of next_state over the same
# independent pins: P(D) (1 - P(SE)) + P(SI) P(SE) for a scan flop, P(D)
# for the set/reset flop (its clear and preset play no part: measured in
# s43s-c.0).  The leakage is then the sum over the when groups of
# P(when) x value plus cell_leakage_power x (1 - the sum of P(when) over
# the groups whose value is above 0): the 32 states of a scan flop cover
# every assignment of its five pins, so their P add up to one and the
# fill term is nil; the 20 states of the set/reset flop leave out the 12
# that the cell cannot reach (RESETN low with QN low and SETN high, SETN
# low with QN high), whose P OpenSTA gives to cell_leakage_power
# (s43s-c.9).
# How yosys 0.69's dfflibmap treats the set/reset cell (tried on this
# machine, s43s-b.3 and s43s-b.4): it maps $_DFFSR_PNN_ (clock rising,
# set and reset active low) onto DFFASRHQNx1 (log: "inv, pins=5": QN
# only, an inverter added on the output), preset pin SETN as S, clear
# pin RESETN as R; it reads no clear_preset_var1/2 (the same netlist
# with them written L and H, X and X, or left out).  Yosys's proc turns
# the design's q2 (set first) into a $dffsr whose reset is gated off
# while the set is active ("Complex async reset" in its log), so the
# cell's clear and preset are never active together and the map is
# right whatever the cell holds then; q3 (reset alone) goes to the same
# cell with SETN tied high (the OTIS Liberty has no reset-only flop).
# Each check has planted inputs that must make it fail: one instance
# past the limit while the rest pass, both signs; a scan flop's D and SI
# exchanged (in the netlist or in the Liberty's next_state), an SDFL
# cell's clocked_on turned; the set/reset flop's SETN and RESETN
# exchanged, its reset taken straight from rn under a Liberty whose
# clear_preset_var1 is L, its clear and preset exchanged in the Liberty,
# its inverter made a buffer; a Liberty without the set/reset cells; a
# missing or garbled input; no tool.
# This file is sourced by tests/s43.test, near its end, so that the
# tests run in that process, on the Liberty of its one pipeline run.
# Run: tclsh tests/s43.test -match 's43s-*'

if {![llength [info procs ::otis_test::s43::lib]] || ![llength [info procs ::otis_test::s43::sta_power]]
    || ![llength [info procs ::otis_test::s43::swap_pins]]} {
    error "tests/s43_scan.tcl is sourced by tests/s43.test (after tests/s43_lib.tcl and tests/s43_gating.tcl), not run alone"
}

namespace eval ::otis_test::s43 {
    # Activity settings of (c).  Kind pins: each cell's pin of that name
    # (the clock pins aside) gets the duty, with set_power_activity
    # -pins; every input pin of the checked cells but the clock must be
    # named; an output named is set too (q1: QN), else OpenSTA derives it
    # from next_state.  Kind global: set_power_activity -global.  p1 and
    # p2 are the pair whose results must differ; p3 asserts the
    # asynchronous pins often and holds SE high, p4 holds SE low and
    # neither set nor reset; q1 sets QN apart from next_state; the
    # global ones set every pin but the clock alike.  The settings that
    # set QN come after those that do not (a pin's activity stays set).
    variable scan_settings {
        {p1 pins {D 0.1 SE 0.2 SI 0.7 RESETN 0.9 SETN 0.8}}
        {p2 pins {D 0.9 SE 0.8 SI 0.3 RESETN 0.6 SETN 0.95}}
        {p3 pins {D 0.3 SE 1.0 SI 0.25 RESETN 0.2 SETN 0.3}}
        {p4 pins {D 0.6 SE 0.0 SI 1.0 RESETN 1.0 SETN 1.0}}
        {q1 pins {D 0.4 SE 0.5 SI 0.1 RESETN 0.7 SETN 0.4 QN 0.15}}
        {g0 global 0.0}
        {g1 global 1.0}
        {g0.5 global 0.5}
    }
    variable scan_pair {p1 p2}
    # The kit's pin names of a scan flop's roles, as the design's
    # instances use them: the net the design puts on D is the data, on SI
    # the scan input, on SE the select, on CLK the clock.
    variable scan_pins {data D scan SI select SE clock CLK}
}

# ---------------------------------------------------------------------
# Helpers of the scan and set/reset design
# ---------------------------------------------------------------------

# The design read from its Verilog (PATH, scan_sr.v by default; comments
# set aside): a dict
#   cells  inst -> {cell {pin net ...}}: each instance of a kit cell
#          (name *_ASAP7_75t_*) with named connections
#   flops  reg -> {edge clock data async out}: each flop of an always
#          block `always @(posedge|negedge CLK or negedge|posedge A ...)`
#          whose body is `if (!A) REG <= 1'bV; else if ... else REG <=
#          PORT;`: edge pos or neg, clock CLK, data PORT, async the
#          chain in priority order {{A active value} ...} (active 0 for
#          negedge A tested as !A, 1 for posedge A tested as A), out the
#          port of `assign PORT = REG;` ("" if none)
# Another form of always block, a condition that does not match its
# edge, a pin of the sensitivity list the chain does not test, or no
# scan cell or no flop: an error.
proc ::otis_test::s43::design_scan {{path ""}} {
    variable design
    if {$path eq ""} {
        return [memo scan_design {design_scan [file join $design scan_sr.v]}]
    }
    set text [verilog_text $path]
    set cells [dict create]
    foreach {all cell inst body} [regexp -all -inline \
            {\m(\w+_ASAP7_75t_\w+)\s+(\w+)\s*\(((?:\s*\.\w+\s*\(\s*\w+\s*\)\s*,?)+)\s*\)\s*;} $text] {
        set conns {}
        foreach {a pin net} [regexp -all -inline {\.(\w+)\s*\(\s*(\w+)\s*\)} $body] {
            lappend conns $pin $net
        }
        dict set cells $inst [list $cell $conns]
    }
    set n [regexp -all {\malways\M} $text]
    set blocks [regexp -all -inline \
        {\malways\s*@\s*\(\s*(posedge|negedge)\s+(\w+)((?:\s+or\s+(?:posedge|negedge)\s+\w+)+)\s*\)\s*((?:if\s*\(\s*!?\s*\w+\s*\)\s*\w+\s*<=\s*1'b[01]\s*;\s*else\s+)+)(\w+)\s*<=\s*(\w+)\s*;} $text]
    if {[llength $blocks] / 7 != $n || $n == 0} {
        error "$path: [expr {[llength $blocks] / 7}] of $n always block(s) read as `always @(EDGE CLK or EDGE A ...) if (!A) REG <= 1'bV; else ... REG <= PORT;`"
    }
    set flops [dict create]
    foreach {all edge clk sens chain reg port} $blocks {
        set edges [dict create]
        foreach {a e pin} [regexp -all -inline {(posedge|negedge)\s+(\w+)} $sens] {
            dict set edges $pin [expr {$e eq "negedge" ? 0 : 1}]
        }
        set async {}
        foreach {a neg pin r v} [regexp -all -inline {if\s*\(\s*(!?)\s*(\w+)\s*\)\s*(\w+)\s*<=\s*1'b([01])\s*;} $chain] {
            set active [expr {$neg eq "!" ? 0 : 1}]
            if {$r ne $reg} {error "$path: the chain of $reg sets $r"}
            if {![dict exists $edges $pin] || [dict get $edges $pin] != $active} {
                error "$path: $reg tests [expr {$active ? "" : "!"}]$pin, which its sensitivity list does not give that edge"
            }
            lappend async [list $pin $active $v]
        }
        if {[lsort [dict keys $edges]] ne [lsort [lmap x $async {lindex $x 0}]]} {
            error "$path: $reg: sensitivity list [dict keys $edges], conditions [lmap x $async {lindex $x 0}]"
        }
        if {[dict exists $flops $reg]} {error "$path: two always blocks of $reg"}
        dict set flops $reg [dict create edge [string range $edge 0 2] clock $clk data $port async $async out ""]
    }
    foreach {a y r} [regexp -all -inline {\massign\s+(\w+)\s*=\s*(\w+)\s*;} $text] {
        if {[dict exists $flops $r]} {dict set flops $r out $y}
    }
    if {![dict size $cells] || ![dict size $flops]} {
        error "$path: [dict size $cells] scan cell(s) and [dict size $flops] flop(s); the design needs both"
    }
    return [dict create cells $cells flops $flops]
}

# The data ports of the design: every input port but the clock, from the
# cells' connections and the flops (their data and asynchronous ports).
proc ::otis_test::s43::scan_ports {} {
    set d [design_scan]
    set out {}
    dict for {inst cc} [dict get $d cells] {
        dict for {pin net} [lindex $cc 1] {
            if {$pin in {D SE SI} && $net ni $out} {lappend out $net}
        }
    }
    dict for {reg f} [dict get $d flops] {
        foreach p [concat [dict get $f data] [lmap a [dict get $f async] {lindex $a 0}]] {
            if {$p ni $out} {lappend out $p}
        }
    }
    return $out
}

# (b) Yosys maps the design with LIB (dfflibmap for the flops; the scan
# cells are the design's own instances) and the kit's combinational
# Liberty of CORNER for the gates, the abc steps as in the flops' map
# (map_design, no step of its own).  ENVSET: the environment of the
# yosys run (yosys_run).  Returns the netlist.
proc ::otis_test::s43::scan_map {lib corner tag {envset {}}} {
    return [map_design scan_sr.v scan_sr $lib $corner $tag {} $envset]
}

# The output functions of the kit's combinational cells of CORNER (the
# Liberty comb_libs decompresses), read by regexp: dict cell -> {pin
# function ...} for each output pin with a function.
proc ::otis_test::s43::comb_fns {corner} {
    variable cache
    if {[dict exists $cache comb_fns $corner]} {return [dict get $cache comb_fns $corner]}
    set out [dict create]
    foreach lib [comb_libs $corner] {
        set text [::otis_test::slurp $lib]
        set starts [regexp -all -indices -inline {\n\s*cell\s*\(\s*"?[^")\s]+"?\s*\)} $text]
        lappend starts [list [string length $text] [string length $text]]
        for {set k 0} {$k < [llength $starts] - 1} {incr k} {
            set a [lindex $starts $k 0]
            set b [lindex $starts [expr {$k + 1}] 0]
            set part [string range $text $a $b]
            regexp {cell\s*\(\s*"?([^")\s]+)"?\s*\)} $part -> cell
            set fns {}
            foreach {all pin attrs} [regexp -all -inline {\n\s*pin\s*\(\s*"?(\w+)"?\s*\)\s*\{([^{}]*)} $part] {
                if {[regexp {\mdirection\s*:\s*"?output"?\s*;} $attrs]
                    && [regexp {\n\s*function\s*:\s*"([^"]*)"\s*;} $attrs -> fn]} {
                    lappend fns $pin $fn
                }
            }
            dict set out $cell $fns
        }
    }
    dict set cache comb_fns $corner $out
    return $out
}

# The logic of NETLIST around the kit gates: a dict
#   drivers  net -> {fn conns inst}: the net each output pin of a kit gate
#            (COMB, comb_fns) drives, with that pin's function and the
#            gate's connections
#   alias    net -> net: each `assign A = B;` of the netlist
# An assign of another form: an error.
proc ::otis_test::s43::logic_of {netlist comb} {
    set drivers [dict create]
    foreach inst [instances $netlist] {
        lassign $inst type name conns
        if {![dict exists $comb $type]} continue
        foreach {pin fn} [dict get $comb $type] {
            if {[dict exists $conns $pin]} {
                dict set drivers [dict get $conns $pin] [list $fn $conns [string trimleft $name \\]]
            }
        }
    }
    set alias [dict create]
    foreach line [split [::otis_test::slurp $netlist] \n] {
        if {![regexp {^\s*assign\M} $line]} continue
        if {![regexp {^\s*assign\s+(\S+)\s*=\s*(\S+)\s*;\s*$} $line -> a b]} {
            error "assign not understood: $line"
        }
        dict set alias [string trimleft $a \\] [string trimleft $b \\]
    }
    return [dict create drivers $drivers alias $alias]
}

# The nets a net's value comes from in LOGIC (logic_of): following
# aliases and kit gates back to nets that neither drives (ports, outputs
# of other cells); constants are left out.  Returns the list.
proc ::otis_test::s43::net_leaves {logic net {seen {}}} {
    if {[constant $net] ne ""} {return {}}
    if {$net in $seen} {error "a loop through $net"}
    lappend seen $net
    if {[dict exists $logic alias $net]} {
        return [net_leaves $logic [dict get $logic alias $net] $seen]
    }
    if {[dict exists $logic drivers $net]} {
        lassign [dict get $logic drivers $net] fn conns
        set out {}
        foreach pin [fn_pins $fn] {
            if {![dict exists $conns $pin]} {error "pin $pin of the gate driving $net is not connected"}
            foreach l [net_leaves $logic [dict get $conns $pin] $seen] {
                if {$l ni $out} {lappend out $l}
            }
        }
        return $out
    }
    return [list $net]
}

# The value (0 or 1) of NET in LOGIC with the leaf nets' values VALUES
# (dict net -> 0 or 1): constants, aliases and the kit gates' functions.
proc ::otis_test::s43::net_value {logic net values} {
    set c [constant $net]
    if {$c ne ""} {return $c}
    if {[dict exists $values $net]} {return [dict get $values $net]}
    if {[dict exists $logic alias $net]} {
        return [net_value $logic [dict get $logic alias $net] $values]
    }
    if {[dict exists $logic drivers $net]} {
        lassign [dict get $logic drivers $net] fn conns
        set pv [dict create]
        foreach pin [fn_pins $fn] {
            dict set pv $pin [net_value $logic [dict get $conns $pin] $values]
        }
        return [fn_eval $fn $pv]
    }
    error "no value for net $net"
}

# Every assignment of the nets NETS: a list of dicts net -> 0 or 1.
proc ::otis_test::s43::assignments {nets} {
    set out {}
    set n [llength $nets]
    for {set k 0} {$k < (1 << $n)} {incr k} {
        set v [dict create]
        for {set i 0} {$i < $n} {incr i} {
            dict set v [lindex $nets $i] [expr {($k >> ($n - 1 - $i)) & 1}]
        }
        lappend out $v
    }
    return $out
}

# The state the asynchronous controls force: a flop of the design (its
# async chain, in priority order, with the ports' VALUES): the value of
# the first control active, "-" when none is.
proc ::otis_test::s43::design_forced {async values} {
    foreach a $async {
        lassign $a pin active v
        if {[dict get $values $pin] == $active} {return $v}
    }
    return "-"
}

# The state a set/reset cell (INFO, group_info) is forced to with the
# values CV and PV on its clear and preset pins: 0 with the clear alone
# active, 1 with the preset alone, clear_preset_var1 (H 1, L 0, any
# other letter itself) with both, "-" with neither.
proc ::otis_test::s43::cell_forced {info cv pv} {
    set cl [expr {$cv == [lindex [dict get $info clear] 1]}]
    set pr [expr {$pv == [lindex [dict get $info preset] 1]}]
    if {$cl && $pr} {
        set v [lindex [dict get $info cpv] 0]
        return [string map {H 1 L 0} [expr {$v eq "" ? "unset" : $v}]]
    }
    if {$cl} {return 0}
    if {$pr} {return 1}
    return "-"
}

# (b) The scan flops and the set/reset flops of NETLIST against the
# design and LIB (CORNER's kit gates for the rest).  Returns a dict:
#   scan     {inst cell class} of each OTIS scan flop, by instance
#   sr       {reg cell inst class} of each OTIS set/reset flop, by reg
#   forced   reg -> {{PORT=V ...} design cell} over every value of the
#            flop's asynchronous ports
#   problems one line for each fault: an instance that is neither a cell
#            of LIB nor a kit gate (a Yosys-internal cell included); a
#            cell of LIB of no scan or set/reset class; a pin the cell
#            lacks; a scan flop the design does not instantiate, of
#            another cell than the design's, with a pin on another net
#            than the design's, whose next_state takes another net than
#            the design's D while SE is low or SI while SE is high, or is
#            selected by another than the design's SE, whose clock pin is
#            not on the design's, or whose class by the Liberty is not
#            its name's; a set/reset cell whose data pin is not on a
#            flop's port of the design, whose clock pin is not on the
#            flop's clock or whose clocked_on has not its edge, whose
#            clear or preset net comes from other nets than the flop's
#            asynchronous ports, that is forced to another state than
#            the design's for some value of those ports, or whose flop's
#            output port is not the flop's Q as the cell's output gives
#            it; a design scan instance or flop with no OTIS cell or with
#            two; a class with no cell; any Yosys-internal flop left.
proc ::otis_test::s43::scan_check {lib netlist corner} {
    variable scan_classes
    variable sr_classes
    variable scan_pins
    set info [cell_info $lib]
    set want [design_scan]
    set comb [comb_fns $corner]
    set logic [logic_of $netlist $comb]
    set words {pos "rising edge" neg "falling edge" "" "no edge"}
    set scan {}
    set sr {}
    set forced [dict create]
    set problems {}
    set seen [dict create]
    foreach inst [instances $netlist] {
        lassign $inst type name conns
        set name [string trimleft $name \\]
        set i [inst_info $info [dict keys $comb] $name $type $conns problems]
        if {$i eq ""} continue
        set class [dict get $i class]
        if {$class in [dict values $scan_classes]} {
            if {![dict exists $want cells $name]} {
                lappend problems "$name ($type): a scan flop the design does not instantiate"
                continue
            }
            dict lappend seen $name $name
            lassign [dict get $want cells $name] wcell wconns
            if {$type ne $wcell} {
                lappend problems "$name: $type, the design's $wcell"
            }
            dict for {pin net} $wconns {
                if {[net_of $conns $pin] ne $net} {
                    lappend problems "$name ($type): pin $pin on '[net_of $conns $pin]', the design's '$net'"
                }
            }
            # The roles as the Liberty gives them, on the design's nets.
            foreach {role what} {
                data   "the pin its next_state takes while the select is low"
                scan   "the pin its next_state takes while the select is high"
                select "the select pin of its next_state"
                clock  "the pin of its clocked_on"
            } {
                set lpin [dict get $i $role]
                set wnet [net_of $wconns [dict get $scan_pins $role]]
                if {[net_of $conns $lpin] ne $wnet} {
                    lappend problems "$name ($type): $what is $lpin, on '[net_of $conns $lpin]'; the design puts '$wnet' on [dict get $scan_pins $role]"
                }
            }
            set named ""
            regexp {^(SDF[HL])x} $type -> named
            if {$named ne $class} {
                set on [expr {[dict get $i edge] eq "neg" ? "!" : ""}][dict get $i clock]
                lappend problems "$name ($type): clocked_on \"$on\" is the [dict get $words [dict get $i edge]] (class $class), the cell's name says $named"
            }
            lappend scan [list $name $type $class]
        } elseif {$class in [dict values $sr_classes]} {
            set dnet [net_of $conns [dict get $i data]]
            set reg ""
            dict for {r f} [dict get $want flops] {
                if {[dict get $f data] eq $dnet} {set reg $r}
            }
            if {$reg eq ""} {
                lappend problems "$name ($type): data pin on '$dnet', not a flop's port of the design"
                continue
            }
            set f [dict get $want flops $reg]
            dict lappend seen $reg $name
            if {[net_of $conns [dict get $i clock]] ne [dict get $f clock]} {
                lappend problems "$reg ($name, $type): clock pin on '[net_of $conns [dict get $i clock]]', not the clock port [dict get $f clock]"
            }
            if {[dict get $i edge] ne [dict get $f edge]} {
                set on [expr {[dict get $i edge] eq "neg" ? "!" : ""}][dict get $i clock]
                lappend problems "$reg ([dict get $words [dict get $f edge]] in the design) on $type, whose clocked_on \"$on\" is the [dict get $words [dict get $i edge]]"
            }
            # Asynchronous controls: every value of the flop's ports.
            set ports [lmap a [dict get $f async] {lindex $a 0}]
            set cnet [net_of $conns [lindex [dict get $i clear] 0]]
            set pnet [net_of $conns [lindex [dict get $i preset] 0]]
            set ok 1
            foreach {what net} [list clear $cnet preset $pnet] {
                if {$net eq ""} {
                    lappend problems "$reg ($name, $type): its $what pin is not connected"
                    set ok 0
                    continue
                }
                foreach l [net_leaves $logic $net] {
                    if {$l ni $ports} {
                        lappend problems "$reg ($name, $type): its $what pin's net '$net' comes from '$l', not from the flop's asynchronous ports $ports"
                        set ok 0
                    }
                }
            }
            if {$ok} {
                set rows {}
                foreach v [assignments $ports] {
                    set dv [design_forced [dict get $f async] $v]
                    set cv [net_value $logic $cnet $v]
                    set pv [net_value $logic $pnet $v]
                    set xv [cell_forced $i $cv $pv]
                    set at [join [lmap {p x} $v {string cat $p = $x}] " "]
                    lappend rows [list $at $dv $xv]
                    if {$dv ne $xv} {
                        lappend problems "$reg ($name, $type): with $at the design forces [expr {$dv eq "-" ? "nothing" : $dv}], the cell ([lindex [dict get $i clear] 0]=$cv, [lindex [dict get $i preset] 0]=$pv) [expr {$xv eq "-" ? "nothing" : $xv}]"
                    }
                }
                dict set forced $reg $rows
            }
            # The flop's output port is its Q: the cell's output pin
            # through the logic, QN (IQN) inverted.
            set y [dict get $f out]
            set qnet [net_of $conns [dict get $i output]]
            if {$y eq "" || $qnet eq "" || [dict get $i out] eq ""} {
                lappend problems "$reg ($name, $type): no output port of the flop ('$y') or no output of the cell ('$qnet')"
            } else {
                set leaves [net_leaves $logic $y]
                if {$leaves ne [list $qnet]} {
                    lappend problems "$reg ($name, $type): output port $y comes from '$leaves', not from the cell's [dict get $i output] alone"
                } else {
                    foreach q {0 1} {
                        set want_y [expr {[dict get $i out] eq "IQ" ? $q : 1 - $q}]
                        set got_y [net_value $logic $y [dict create $qnet $q]]
                        if {$got_y != $want_y} {
                            lappend problems "$reg ($name, $type): with [dict get $i output] ([dict get $i out]) $q, output port $y is $got_y, not the flop's Q $want_y"
                        }
                    }
                }
            }
            lappend sr [list $reg $type $name $class]
        } else {
            lappend problems "$name: $type is of no scan or set/reset class"
        }
    }
    foreach {key what} {cells "scan flop" flops flop} {
        dict for {k v} [dict get $want $key] {
            set n [expr {[dict exists $seen $k] ? [llength [dict get $seen $k]] : 0}]
            if {$n != 1} {
                lappend problems "$k (the design's $what) is on $n OTIS cell(s)"
            }
        }
    }
    set present [lsort -unique [concat [lmap s $scan {lindex $s 2}] [lmap s $sr {lindex $s 3}]]]
    foreach c [concat [dict values $scan_classes] [dict values $sr_classes]] {
        if {$c ni $present} {
            lappend problems "no flop of class $c"
        }
    }
    if {[regexp -all {\$_?(DFF|SDFF|DLATCH|dff|adff|sdff|dlatch|aldff)} [::otis_test::slurp $netlist]]} {
        lappend problems "a Yosys-internal flop or latch is left in the netlist"
    }
    set byreg [dict create]
    foreach reg [lsort [dict keys $forced]] {dict set byreg $reg [dict get $forced $reg]}
    return [dict create scan [lsort -index 0 $scan] sr [lsort -index 0 $sr] forced $byreg problems $problems]
}

# The kind pins settings of SETTINGS (scan_settings by default) made
# concrete for the instances INSTS (dict inst -> {cell conns}, cell a
# record of REF): each pin of each instance the setting names, as
# INST/PIN -> duty.  An input pin of an instance, the clock pins aside,
# that the setting does not name: an error.  Other kinds unchanged.
proc ::otis_test::s43::pin_settings {settings ref insts} {
    set out {}
    foreach s $settings {
        lassign $s name kind value
        if {$kind ne "pins"} {
            lappend out $s
            continue
        }
        set v [dict create]
        dict for {inst ic} $insts {
            foreach {pin attrs} [dict get $ref cells [lindex $ic 0] pins] {
                set clock [expr {[dict exists $attrs clock] && [dict get $attrs clock] eq "true"}]
                if {$clock || [dict get $attrs direction] eq "internal"} continue
                if {[dict exists $value $pin]} {
                    dict set v $inst/$pin [dict get $value $pin]
                } elseif {[dict get $attrs direction] eq "input"} {
                    error "setting $name names no duty for input $pin of $inst"
                }
            }
        }
        lappend out [list $name pins $v]
    }
    return $out
}

# Pin probabilities of instance INST (record REC, connections CONNS)
# under SETTING (made concrete by pin_settings), for power_rows: a clock
# pin the clock's duty CLKDUTY (it must be on clk); under kind global
# every other pin the value; under kind pins each pin the setting names
# its duty, an output it does not name, whose function is the ff's IQ
# (IQN), P(next_state) (1 - it), next_state's pins independent (p_fn).
# Anything else is an error.
proc ::otis_test::s43::scan_probs {clkduty inst rec conns setting} {
    lassign $setting sname kind value
    set prob [dict create]
    foreach {pin attrs} [dict get $rec pins] {
        if {[dict exists $attrs clock] && [dict get $attrs clock] eq "true"} {
            if {[net_of $conns $pin] ne "clk"} {
                error "$inst: clock pin $pin on '[net_of $conns $pin]', not the SDC's clock port clk"
            }
            dict set prob $pin $clkduty
        } elseif {$kind eq "global"} {
            dict set prob $pin $value
        } elseif {[dict exists $value $inst/$pin]} {
            dict set prob $pin [dict get $value $inst/$pin]
        } elseif {[dict get $attrs direction] eq "input"} {
            error "$inst: no probability for input $pin under $sname"
        }
    }
    set seq [dict get $rec seq]
    foreach {pin attrs} [dict get $rec pins] {
        if {[dict get $attrs direction] ne "output" || [dict exists $prob $pin]} continue
        set fn [expr {[dict exists $attrs function] ? [dict get $attrs function] : ""}]
        if {[dict get $seq kind] ne "ff" || $fn ni [dict get $seq vars]} {
            error "$inst: cannot derive P($pin) from function '$fn' and seq '$seq'"
        }
        set pn [p_fn [dict get $seq next_state] $prob]
        dict set prob $pin [expr {$fn eq [lindex [dict get $seq vars] 0] ? $pn : 1.0 - $pn}]
    }
    return $prob
}

# The leakage (pW) of CELL's record REC (REF the otis::liberty::read of
# its Liberty) under pin probabilities PROB, as leakage computes it but
# in single precision at each step, the way OpenSTA's findLeakagePower
# (power/Power.cc, read) does it in float: each group's value as written
# rounded to float, then times the unit (1e-12 W for 1pW) rounded to
# float (the order that reproduced sta 3.1.0's results here, where
# rounding the value in W once did not), its P(when) rounded to float,
# their product and the running sums rounded to float, in the Liberty's
# order; then cell_leakage_power, taken the same way, x (1 - the sum of
# P over the groups whose value is above 0), each step rounded.
proc ::otis_test::s43::leakage_f32 {ref rec prob} {
    set f {{x} {binary scan [binary format f $x] f y; return $y}}
    set scale [apply $f [expr {[dict get $ref scale_pW] * 1e-12}]]
    set cond [apply $f 0.0]
    set dsum [apply $f 0.0]
    set ncond 0
    foreach g [dict get $rec leakage] {
        set pg [dict get $g pg]
        if {$pg ne "" && (![dict exists $rec pg_pins $pg pg_type]
                          || [dict get $rec pg_pins $pg pg_type] ne "primary_power")} continue
        if {[dict get $g when] eq ""} {error "an unconditional group: not emulated"}
        incr ncond
        set v [apply $f [expr {[apply $f [dict get $g value]] * $scale}]]
        set d [apply $f [p_when [dict get $g when] $prob]]
        set cond [apply $f [expr {$cond + [apply $f [expr {$v * $d}]]}]]
        if {$v > 0} {set dsum [apply $f [expr {$dsum + $d}]]}
    }
    if {!$ncond} {error "no conditional group: not emulated"}
    set clp [apply $f [expr {[apply $f [dict get $rec cell_leakage_power]] * $scale}]]
    set total [apply $f [expr {$cond + [apply $f [expr {$clp * [apply $f [expr {1.0 - $dsum}]]}]]}]]
    return [expr {$total * 1e12}]
}

# (c) report_power of NETLIST with STALIB against the sum computed from
# REFLIB's records, under SETTINGS (scan_settings by default, made
# concrete by pin_settings), for every instance of a type in TYPES
# (dict type -> the cell of REFLIB whose record gives its computed sum;
# by default every cell of REFLIB, each its own).  Returns a dict like
# power_check's of tests/s43.test: rows worst totals, and flops (inst ->
# type) of every instance checked.
proc ::otis_test::s43::scan_power {stalib reflib netlist corner {settings ""} {types ""}} {
    variable design
    variable scan_settings
    if {$settings eq ""} {set settings $scan_settings}
    set ref [otis::liberty::read $reflib]
    lassign [insts_of $ref $reflib $netlist $types "OTIS cell"] insts itype
    set concrete [pin_settings $settings $ref $insts]
    set sdc [file join $design scan_sr.sdc]
    set got [sta_power $stalib $corner $netlist scan_sr $sdc [scan_ports] [dict keys $insts] $concrete]
    set r [power_rows $ref $got $concrete $insts [list ::otis_test::s43::scan_probs [clock_duty $sdc]]]
    return [dict merge $r [dict create flops $itype]]
}

# Cached: the mapped netlist, its map check and its power check.
proc ::otis_test::s43::snetlist {} {
    memo snetlist {scan_map [lib] [corner_of [lib]] scan}
}
proc ::otis_test::s43::smap {} {
    memo smap {scan_check [lib] [snetlist] [corner_of [lib]]}
}
proc ::otis_test::s43::scheck {} {
    memo scheck {
        set c [scan_power [lib] [lib] [snetlist] [corner_of [lib]]]
        show "S4.3 report_power of the scan and set/reset flops against the computed sum" $c \
            $::otis_test::s43::scan_pair 1
        set c
    }
}

# The instance of the mapped design of each scan and set/reset class
# (the plants below): s0 (SDFH), s1 (SDFL), q2's cell (DFFASRHQN).
proc ::otis_test::s43::scan_targets {} {
    set m [smap]
    set out {}
    foreach class {SDFH SDFL} {
        lappend out [lindex [lsearch -inline -index 2 [dict get $m scan] $class] 0]
    }
    lappend out [lindex [lsearch -inline -index 0 [dict get $m sr] q2] 2]
    return $out
}

# Each of scan_targets alone off by FACTOR x the limit (inst_plants,
# with scan_power), and what that gives when the check holds.
proc ::otis_test::s43::scan_plants {factor tag} {
    inst_plants [scan_targets] [snetlist] scan_power $::otis_test::s43::scan_pair $factor $tag
}
proc ::otis_test::s43::scan_expect {factor} {
    plants_expect $factor 3 $::otis_test::s43::scan_settings
}

# A copy of LIB with the text of the cell groups of CELLS (every cell
# when CELLS is "*") passed through the command prefix EDIT (group ->
# group); an edit that changes nothing in a cell is an error.  Names
# kept.
proc ::otis_test::s43::edit_cells {lib cells edit tag} {
    variable tmp
    set text [::otis_test::slurp $lib]
    if {$cells eq "*"} {set cells [lib_cells $lib]}
    foreach cell $cells {
        set a [string first "\n  cell ($cell)" $text]
        if {$a < 0} {error "no cell $cell in $lib"}
        lassign [group_span $text [incr a]] a b
        set group [string range $text $a $b]
        set new [{*}$edit $group]
        if {$new eq $group} {error "the edit leaves cell $cell of $lib as it is"}
        set text [string replace $text $a $b $new]
    }
    return [::otis_test::spit [file join $tmp edited_$tag.lib] $text]
}

# The cells of LIB of class CLASS (cell_info).
proc ::otis_test::s43::class_cells {lib class} {
    set out {}
    dict for {c i} [cell_info $lib] {
        if {[dict get $i class] eq $class} {lappend out $c}
    }
    return $out
}

# The instance of NETLIST (kit gate or alias chain) that drives NET in
# LOGIC, following aliases: its name, or "" if none.
proc ::otis_test::s43::driver_inst {logic net} {
    while {[dict exists $logic alias $net]} {set net [dict get $logic alias $net]}
    if {[dict exists $logic drivers $net]} {return [lindex [dict get $logic drivers $net] 2]}
    return ""
}

# A copy of the mapped netlist with q2's set/reset cell (INST) changed by
# the command prefix EDIT (netlist inst tag -> netlist); the problems
# the check finds in it against LIB (the Liberty under test by default).
proc ::otis_test::s43::sr_plant {edit tag {lib ""}} {
    if {$lib eq ""} {set lib [lib]}
    set inst [lindex [lsearch -inline -index 0 [dict get [smap] sr] q2] 2]
    set net [{*}$edit [snetlist] $inst $tag]
    return [dict get [scan_check $lib $net [corner_of [lib]]] problems]
}

# ---------------------------------------------------------------------
# The design and its SDC
# ---------------------------------------------------------------------

test s43s-0.1 {the design's scan instances and flops (edge, data, asynchronous ports in priority order, output port), read from its Verilog} -body {
    set d [::otis_test::s43::design_scan]
    list [dict get $d cells] [dict get $d flops] [::otis_test::s43::scan_ports]
} -result {{s0 {SDFHx1_ASAP7_75t_R {CLK clk D d0 SE se SI si0 QN qn0}} s1 {SDFLx1_ASAP7_75t_R {CLK clk D d1 SE se SI si1 QN qn1}}} {q2 {edge pos clock clk data d2 async {{sn 0 1} {rn 0 0}} out y2} q3 {edge pos clock clk data d3 async {{rn 0 0}} out y3}} {d0 se si0 d1 si1 d2 sn rn d3}}

test s43s-0.2 {planted: an always block the reader does not know (a reset tested against its edge; a synchronous flop) makes the design read fail} -body {
    set text [::otis_test::slurp [file join $::otis_test::s43::design scan_sr.v]]
    set n1 [regsub {if \(!rn\) q3 <= 1'b0;} $text {if (rn) q3 <= 1'b0;} t1]
    set n2 [regsub {always @\(posedge clk or negedge rn\)\n\s*if \(!rn\) q3 <= 1'b0;\n\s*else q3 <= d3;} $text \
        "always @(posedge clk) q3 <= d3;" t2]
    set p1 [::otis_test::spit [file join $::otis_test::s43::tmp odd_reset.v] $t1]
    set p2 [::otis_test::spit [file join $::otis_test::s43::tmp odd_sync.v] $t2]
    list $n1 [catch {::otis_test::s43::design_scan $p1} m1] $m1 $n2 [catch {::otis_test::s43::design_scan $p2} m2] $m2
} -match glob -result {1 1 {*q3 tests rn, which its sensitivity list does not give that edge} 1 1 {*1 of 2 always block(s) read as*}}

test s43s-sdc.1 {scan_sr.sdc: one clock, its name, period, input and output delays as in the specification, no other constraint, no timing derates (tests/spec.test's checks)} -body {
    ::otis_test::s43::sdc_check scan_sr.sdc
} -result {{clock clk period 500 input_delay 50 output_delay 50} {} {}}

test s43s-sdc.2 {planted: scan_sr.sdc with one value changed (clock name, period, an input delay, an output delay), a second clock, an added constraint or a derate: each fails} -body {
    ::otis_test::s43::sdc_plants scan_sr.sdc se
} -result {name 1 period 1 input 1 output 1 second 1 added 1 derate 1}

# ---------------------------------------------------------------------
# (b) Yosys keeps the scan flops and maps the set/reset flops
# ---------------------------------------------------------------------

test s43s-b.1 {yosys: the scan flops as the design instantiates them, their next_state and clocked_on as the design means them; q2 and q3 each on an OTIS set/reset cell, forced as the design forces them, output through the cell's QN inverted; every class; no other storage or internal cell} -body {
    set m [::otis_test::s43::smap]
    foreach s [dict get $m scan] {
        puts "S4.3 (b): scan flop [lindex $s 0] -> [lindex $s 1], class [lindex $s 2]"
    }
    foreach s [dict get $m sr] {
        puts "S4.3 (b): flop [lindex $s 0] -> [lindex $s 1] [lindex $s 2], class [lindex $s 3]"
    }
    dict for {reg rows} [dict get $m forced] {
        foreach row $rows {
            puts "S4.3 (b): $reg with [lindex $row 0]: design forces [lindex $row 1], cell [lindex $row 2]"
        }
    }
    list [lmap s [dict get $m scan] {lreplace $s 1 1}] [lmap s [dict get $m sr] {list [lindex $s 0] [lindex $s 3]}] \
        [dict get $m forced] [dict get $m problems]
} -result {{{s0 SDFH} {s1 SDFL}} {{q2 DFFASRHQN} {q3 DFFASRHQN}} {q2 {{{sn=0 rn=0} 1 1} {{sn=0 rn=1} 1 1} {{sn=1 rn=0} 0 0} {{sn=1 rn=1} - -}} q3 {{rn=0 0 0} {rn=1 - -}}} {}}

# The pins of the set/reset cells in the mapped netlist and the
# functions of their nets, written out: q2's SETN on sn, its RESETN on a
# gate net that is rn | !sn (yosys gates the reset off while the set is
# active), its D on d2; q3's SETN tied high, RESETN on rn; each output
# port the inverse of the cell's QN.
test s43s-b.2 {the set/reset cells' connections: D, CLK, SETN and RESETN as functions of (rn, sn), and each output port as a function of QN} -body {
    set lib [::otis_test::s43::lib]
    set net [::otis_test::s43::snetlist]
    set logic [::otis_test::s43::logic_of $net [::otis_test::s43::comb_fns [::otis_test::s43::corner_of $lib]]]
    set out {}
    foreach s [dict get [::otis_test::s43::smap] sr] {
        lassign $s reg cell inst
        set conns [lindex [lsearch -inline -index 1 [::otis_test::s43::instances $net] $inst] 2]
        set row [list $reg D [dict get $conns D] CLK [dict get $conns CLK]]
        foreach pin {SETN RESETN} {
            set n [dict get $conns $pin]
            set tt {}
            foreach v [::otis_test::s43::assignments {rn sn}] {
                lappend tt [::otis_test::s43::net_value $logic $n $v]
            }
            lappend row $pin [expr {[::otis_test::s43::constant $n] ne "" ? "const [::otis_test::s43::constant $n]" : $tt}]
        }
        set y [dict get [::otis_test::s43::design_scan] flops $reg out]
        set qn [dict get $conns QN]
        lappend row $y [lmap q {0 1} {::otis_test::s43::net_value $logic $y [dict create $qn $q]}]
        puts "S4.3 (b): $reg on $cell $inst: $row (SETN, RESETN over rn sn = 00 01 10 11; $y over QN = 0 1)"
        lappend out $row
    }
    set out
} -result {{q2 D d2 CLK clk SETN {0 1 0 1} RESETN {1 0 1 1} y2 {1 0}} {q3 D d3 CLK clk SETN {const 1} RESETN {0 0 1 1} y3 {1 0}}}

test s43s-b.3 {dfflibmap's log: DFFASRHQNx1 the match for $_DFFSR_PNN_ (QN only: "inv"), SETN as set, RESETN as reset, QN inverted; proc's "Complex async reset" for q2} -body {
    ::otis_test::s43::snetlist
    set log [::otis_test::slurp [file join $::otis_test::s43::tmp map_scan.log]]
    set m1 [regexp {cell (DFFASRHQNx1_ASAP7_75t_\w+) \((\w+), pins=(\d+), area=[0-9.]+\) is a direct match for cell type \$_DFFSR_PNN_\.} $log -> c1 inv pins]
    set m2 [regexp {\\(DFFASRHQNx1_ASAP7_75t_\w+) _DFFSR_PNN_ \(([^;]*)\);} $log -> c2 ports]
    list $m1 $inv $pins $m2 [expr {$m1 && $m2 && $c1 eq $c2}] [regsub -all {\s+} $ports ""] \
        [regexp {Complex async reset for dff `\\q2'} $log] [regexp {Complex async reset for dff `\\q3'} $log]
} -result {1 inv 5 1 1 .CLK(C),.D(D),.QN(~Q),.RESETN(R),.SETN(S) 1 0}

test s43s-b.4 {dfflibmap reads no clear_preset_var1/2: with them written L and H, X and X, or left out of every cell, yosys writes the same netlist} -body {
    set lib [::otis_test::s43::lib]
    set corner [::otis_test::s43::corner_of $lib]
    set norm {{path} {
        set t [::otis_test::slurp $path]
        regsub -all {\(\*[^*]*\*\)} $t "" t
        regsub -all {/\*[^*]*\*/} $t "" t
        return $t
    }}
    set base [apply $norm [::otis_test::s43::snetlist]]
    set cells [::otis_test::s43::class_cells $lib DFFASRHQN]
    set out [llength $cells]
    foreach {tag edit} {
        lh   {regsub {clear_preset_var1 : H;\s*clear_preset_var2 : L;} $g "clear_preset_var1 : L;\n      clear_preset_var2 : H;"}
        xx   {regsub {clear_preset_var1 : H;\s*clear_preset_var2 : L;} $g "clear_preset_var1 : X;\n      clear_preset_var2 : X;"}
        none {regsub {\s*clear_preset_var1 : H;\s*clear_preset_var2 : L;} $g ""}
    } {
        set planted [::otis_test::s43::edit_cells $lib $cells [list apply [list {g} $edit]] cpv_$tag]
        set net [::otis_test::s43::scan_map $planted $corner cpv_$tag]
        lappend out $tag [expr {[apply $norm $net] eq $base}] \
            [llength [regexp -all -inline {clear_preset_var} [::otis_test::slurp $planted]]]
    }
    set out
} -result {3 lh 1 6 xx 1 6 none 1 0}

test s43s-b.5 {planted: q2's SETN and RESETN connections exchanged fails on q2 alone, for the values of (rn, sn) whose forced state then differs} -body {
    ::otis_test::s43::sr_plant {apply {{net inst tag} {::otis_test::s43::swap_pins $net $inst SETN RESETN $tag}}} swap_sr
} -match glob -result {{q2 (*): with sn=0 rn=1 the design forces 1, the cell (RESETN=0, SETN=1) 0} {q2 (*): with sn=1 rn=0 the design forces 0, the cell (RESETN=1, SETN=0) 1}}

# q2's RESETN taken straight from rn: both controls are then active at
# rn = sn = 0, where the design sets (set first).  The Liberty's
# clear_preset_var1 H (the cell sets too) passes; a copy with
# clear_preset_var1 L and clear_preset_var2 H fails there alone.
test s43s-b.6 {planted: q2's RESETN on rn itself passes with the Liberty's clear_preset_var1 H and fails, at rn = sn = 0 alone, with it written L} -body {
    set lib [::otis_test::s43::lib]
    set edit {apply {{net inst tag} {::otis_test::s43::move_pin $net $inst RESETN rn $tag}}}
    set a [::otis_test::s43::sr_plant $edit rn_direct]
    set planted [::otis_test::s43::edit_cells $lib [::otis_test::s43::class_cells $lib DFFASRHQN] \
        {apply {{g} {regsub {clear_preset_var1 : H;\s*clear_preset_var2 : L;} $g "clear_preset_var1 : L;\n      clear_preset_var2 : H;"}}} cpv_l]
    set b [::otis_test::s43::sr_plant $edit rn_direct_l $planted]
    list $a $b
} -match glob -result {{} {{q2 (*): with sn=0 rn=0 the design forces 1, the cell (RESETN=0, SETN=0) 0}}}

test s43s-b.7 {planted: the set/reset cells' clear and preset exchanged in the Liberty (clear "!SETN", preset "!RESETN"; names kept): the check reads them from the Liberty and fails on q2 and q3} -body {
    set lib [::otis_test::s43::lib]
    set planted [::otis_test::s43::edit_cells $lib [::otis_test::s43::class_cells $lib DFFASRHQN] \
        {apply {{g} {string map {{clear : "!RESETN";} {clear : "!SETN";} {preset : "!SETN";} {preset : "!RESETN";}} $g}}} cp_swap]
    dict get [::otis_test::s43::scan_check $planted [::otis_test::s43::snetlist] [::otis_test::s43::corner_of $lib]] problems
} -match glob -result {{q3 (*): with rn=0 the design forces 0, the cell (SETN=1, RESETN=0) 1} {q2 (*): with sn=0 rn=0 the design forces 1, the cell (SETN=0, RESETN=1) 0} {q2 (*): with sn=0 rn=1 the design forces 1, the cell (SETN=0, RESETN=1) 0} {q2 (*): with sn=1 rn=0 the design forces 0, the cell (SETN=1, RESETN=0) 1}}

test s43s-b.8 {planted: the inverter on q2's QN made the kit's buffer (BUFx2): output port y2 is then QN, not Q; fails on q2 alone} -body {
    set lib [::otis_test::s43::lib]
    set corner [::otis_test::s43::corner_of $lib]
    set net [::otis_test::s43::snetlist]
    set logic [::otis_test::s43::logic_of $net [::otis_test::s43::comb_fns $corner]]
    set inv [::otis_test::s43::driver_inst $logic y2]
    set type [lindex [lsearch -inline -index 1 [::otis_test::s43::instances $net] $inv] 0]
    set buf [string map {INVx1 BUFx2} $type]
    set planted [::otis_test::s43::retype $net $inv $type $buf inv_to_buf]
    list $type [dict exists [::otis_test::s43::comb_fns $corner] $buf] \
        [dict get [::otis_test::s43::scan_check $lib $planted $corner] problems]
} -match glob -result {INVx1_ASAP7_75t_? 1 {{q2 (*): with QN (IQN) 0, output port y2 is 0, not the flop's Q 1} {q2 (*): with QN (IQN) 1, output port y2 is 1, not the flop's Q 0}}}

test s43s-b.9 {planted: s0's D and SI connections exchanged in the netlist fails on s0 alone (pins off the design's nets, next_state's roles on the wrong nets)} -body {
    set lib [::otis_test::s43::lib]
    set net [::otis_test::s43::swap_pins [::otis_test::s43::snetlist] s0 D SI s0_d_si]
    set p [dict get [::otis_test::s43::scan_check $lib $net [::otis_test::s43::corner_of $lib]] problems]
    list [lsort -unique [lmap x $p {lindex $x 0}]] $p
} -match glob -result {s0 {{s0 (SDFHx1_ASAP7_75t_R): pin D on 'si0', the design's 'd0'} {s0 (SDFHx1_ASAP7_75t_R): pin SI on 'd0', the design's 'si0'} {s0 (*): the pin its next_state takes while the select is low is D, on 'si0'; the design puts 'd0' on D} {s0 (*): the pin its next_state takes while the select is high is SI, on 'd0'; the design puts 'si0' on SI}}}

test s43s-b.10 {planted: the SDFH cells' next_state written with D and SI exchanged (names kept): the check reads the roles from the Liberty and fails on s0 alone} -body {
    set lib [::otis_test::s43::lib]
    set planted [::otis_test::s43::edit_cells $lib [::otis_test::s43::class_cells $lib SDFH] \
        {apply {{g} {string map {{next_state : "(D & !SE) | (SI & SE)";} {next_state : "(SI & !SE) | (D & SE)";}} $g}}} sdfh_swap]
    dict get [::otis_test::s43::scan_check $planted [::otis_test::s43::snetlist] [::otis_test::s43::corner_of $lib]] problems
} -result {{s0 (SDFHx1_ASAP7_75t_R): the pin its next_state takes while the select is low is SI, on 'si0'; the design puts 'd0' on D} {s0 (SDFHx1_ASAP7_75t_R): the pin its next_state takes while the select is high is D, on 'd0'; the design puts 'si0' on SI}}

test s43s-b.11 {planted: the SDFL cells' clocked_on written "CLK" (names kept): s1 is then of class SDFH by the Liberty, not its name's; fails on s1 alone} -body {
    set lib [::otis_test::s43::lib]
    set cells [::otis_test::s43::class_cells $lib SDFL]
    set tlib [::otis_test::s43::turned_lib $lib $cells sdfl]
    list [llength $cells] [dict get [::otis_test::s43::scan_check $tlib [::otis_test::s43::snetlist] \
        [::otis_test::s43::corner_of $lib]] problems]
} -result {12 {{s1 (SDFLx1_ASAP7_75t_R): clocked_on "CLK" is the rising edge (class SDFH), the cell's name says SDFL} {no flop of class SDFL}}}

test s43s-b.12 {planted: a Liberty without the set/reset cells: yosys cannot map q2 and q3 (dfflegalize: "dffs with async set or reset are not supported") and the map fails} -body {
    set lib [::otis_test::s43::lib]
    set corner [::otis_test::s43::corner_of $lib]
    set text [::otis_test::slurp $lib]
    set cells [::otis_test::s43::class_cells $lib DFFASRHQN]
    foreach c $cells {
        set a [string first "\n  cell ($c)" $text]
        lassign [::otis_test::s43::group_span $text [incr a]] a b
        set text [string replace $text $a $b]
    }
    set planted [::otis_test::spit [file join $::otis_test::s43::tmp no_sr.lib] $text]
    list [llength $cells] [llength [::otis_test::s43::class_cells $planted DFFASRHQN]] \
        [catch {::otis_test::s43::scan_map $planted $corner no_sr} msg] $msg
} -match glob -result {3 0 1 {yosys exit 1: *ERROR: FF * (type $_DFF*) cannot be legalized: dffs with async set or reset are not supported*}}

test s43s-b.13 {planted: a missing Liberty file, and no yosys on PATH, make the yosys check fail} -setup {
    set path $::env(PATH)
} -body {
    set lib [::otis_test::s43::lib]
    set a [list [catch {::otis_test::s43::scan_map [file join $::otis_test::s43::tmp no_such.lib] \
        [::otis_test::s43::corner_of $lib] missing} msg] $msg]
    set ::env(PATH) [file join $::otis_test::s43::tmp no_bin]
    lappend a [catch {::otis_test::s43::scan_map $lib tt nobin} msg] $msg
} -cleanup {
    set ::env(PATH) $path
} -match glob -result {1 {no Liberty *no_such.lib} 1 {yosys not found on PATH}}

# ---------------------------------------------------------------------
# (c) report_power weighs the states of the scan and set/reset flops
# ---------------------------------------------------------------------

test s43s-c.0 {pin probabilities: every pin of the scan and set/reset cells as sta takes it (get_property activity) equals the computed one, every setting: P(QN) = 1 - P(D) (1 - P(SE)) - P(SI) P(SE) for a scan flop, 1 - P(D) for a set/reset flop (clear and preset not in it)} -body {
    set lib [::otis_test::s43::lib]
    set net [::otis_test::s43::snetlist]
    set ref [otis::liberty::read $lib]
    lassign [::otis_test::s43::insts_of $ref $lib $net "" "OTIS cell"] insts
    set concrete [::otis_test::s43::pin_settings $::otis_test::s43::scan_settings $ref $insts]
    set got [::otis_test::s43::sta_activity $lib [::otis_test::s43::corner_of $lib] $net scan_sr \
        [file join $::otis_test::s43::design scan_sr.sdc] [::otis_test::s43::scan_ports] $ref $insts $concrete]
    set clkduty [::otis_test::s43::clock_duty [file join $::otis_test::s43::design scan_sr.sdc]]
    set want [dict create]
    foreach s $concrete {
        dict for {inst ic} $insts {
            lassign $ic cell conns
            dict for {pin p} [::otis_test::s43::scan_probs $clkduty $inst [dict get $ref cells $cell] $conns $s] {
                dict set want [lindex $s 0] $inst/$pin $p
            }
        }
    }
    foreach s $concrete {
        set name [lindex $s 0]
        set line "S4.3 sta's pin probabilities under $name:"
        dict for {p v} [dict get $got $name] {
            append line " $p=[lindex $v 0] ([lindex $v 1])"
        }
        puts $line
    }
    # sta prints the duty with three decimals.
    list [dict size $insts] [dict size [dict get $want p1]] [::otis_test::s43::activity_problems $got $want 0.0005]
} -result {4 20 {}}

test s43s-c.1 {report_power of each scan and set/reset flop equals the computed sum of P(when) x value, every setting; SDFH, SDFL and DFFASRHQN among them} -body {
    set c [::otis_test::s43::scheck]
    set info [::otis_test::s43::cell_info [::otis_test::s43::lib]]
    set classes [lsort -unique [lmap t [dict values [dict get $c flops]] {dict get $info $t class}]]
    set worst [lindex [dict get $c worst] 0]
    puts [format "S4.3 scan and set/reset flops: worst row %.3g%% off the computed sum (%s)" \
        [expr {100 * $worst}] [lrange [dict get $c worst] 1 end]]
    list [llength [dict get $c rows]] [dict get [::otis_test::s43::judge $c $::otis_test::s43::scan_pair] verdict] $classes
} -result [list [expr {4 * [llength $::otis_test::s43::scan_settings]}] pass {DFFASRHQN SDFH SDFL}]

# Within 0.00001% (1e-7) of the sum computed here in double precision:
# not met.  OpenSTA 3.1.0 keeps each value, P(when) and the running sum
# in single precision (float, about 6e-8 a rounding), and rows came up
# to 1.6e-7 to 1.8e-7 off, a few of the 32 past 1e-7, in the runs of
# 2026-12-17 (`tclsh tests/s43.test -match s43s-* -constraints
# knownMiss`, on Liberty files of sessions of the 99 cells);
# s43s-c.1.2 shows the rounding is the whole of it.  Kept with
# -constraints knownMiss.
test s43s-c.1.1 {report_power of each scan and set/reset flop, every setting, within 0.00001% of the computed sum} -constraints knownMiss -body {
    set c [::otis_test::s43::scheck]
    set off {}
    foreach row [dict get $c rows] {
        if {!([lindex $row 4] <= 1e-7)} {lappend off $row}
    }
    set off
} -result {}

# findLeakagePower's sum done in single precision (leakage_f32): under
# the global settings every P(when) is 0, 1/2 or a power of 1/2, which a
# float holds exactly, so the order in which OpenSTA's BDD multiplies
# them plays no part, and the emulation is OpenSTA's own arithmetic.
test s43s-c.1.2 {under the global settings (every P(when) exact in single precision) the sum done in single precision, group by group in the Liberty's order, equals report_power to 1e-9 on every instance, while the double-precision sum differs from it} -body {
    set lib [::otis_test::s43::lib]
    set ref [otis::liberty::read $lib]
    set c [::otis_test::s43::scheck]
    lassign [::otis_test::s43::insts_of $ref $lib [::otis_test::s43::snetlist] "" "OTIS cell"] insts
    set clkduty [::otis_test::s43::clock_duty [file join $::otis_test::s43::design scan_sr.sdc]]
    set off {}
    set n 0
    set differ 0
    foreach row [dict get $c rows] {
        lassign $row s inst st calc
        set setting [lsearch -inline -index 0 $::otis_test::s43::scan_settings $s]
        if {[lindex $setting 1] ne "global"} continue
        lassign [dict get $insts $inst] cell conns
        set rec [dict get $ref cells $cell]
        set f [::otis_test::s43::leakage_f32 $ref $rec \
            [::otis_test::s43::scan_probs $clkduty $inst $rec $conns $setting]]
        incr n
        if {abs($f - $st) > 1e-9 * $st} {lappend off [list $s $inst $st $f]}
        if {$calc != $st} {incr differ}
    }
    puts "S4.3 single-precision sum against report_power: $n rows, $differ of them off the double-precision sum"
    list $n $off [expr {$differ > 0}]
} -result {12 {} 1}

test s43s-c.2 {settings p1 and p2: each instance's results apart by more than the limit, sta's and the computed} -body {
    ::otis_test::s43::apart_summary [::otis_test::s43::scheck] $::otis_test::s43::scan_pair
} -result {4 1 1 {} {}}

# One instance alone off: s0 (SDFH), s1 (SDFL) and q2's cell
# (DFFASRHQN), each in turn, every value of its cell copy moved by 1.1 x
# the limit, up and down (fail, on that instance alone, under every
# setting) and by 0.9 x (pass); the other instances' rows unchanged.
test s43s-c.3 {planted: one scan flop of each edge and the set/reset flop, each alone raised by 1.1 x the limit, fail on that instance alone} -body {
    ::otis_test::s43::scan_plants 1.1 s_up
} -result [::otis_test::s43::scan_expect 1.1]

test s43s-c.4 {planted: the same, each alone lowered by 1.1 x the limit, fail on that instance alone} -body {
    ::otis_test::s43::scan_plants -1.1 s_down
} -result [::otis_test::s43::scan_expect -1.1]

test s43s-c.5 {planted: the same raised by 0.9 x the limit pass} -body {
    ::otis_test::s43::scan_plants 0.9 s_in_up
} -result [::otis_test::s43::scan_expect 0.9]

test s43s-c.6 {planted: the same lowered by 0.9 x the limit pass} -body {
    ::otis_test::s43::scan_plants -0.9 s_in_down
} -result [::otis_test::s43::scan_expect -0.9]

test s43s-c.7 {planted: a missing Liberty file makes the power check fail} -body {
    set lib [::otis_test::s43::lib]
    list [catch {::otis_test::s43::scan_power [file join $::otis_test::s43::tmp no_such.lib] \
        $lib [::otis_test::s43::snetlist] [::otis_test::s43::corner_of $lib]} msg] $msg
} -match glob -result {1 {no Liberty *no_such.lib}}

test s43s-c.8 {planted: a garbled when makes the power check fail (sta error)} -body {
    set lib [::otis_test::s43::lib]
    list [catch {::otis_test::s43::scan_power [::otis_test::s43::garbled_lib] $lib \
        [::otis_test::s43::snetlist] [::otis_test::s43::corner_of $lib]} msg] $msg
} -match glob -result {1 {sta exit *Error: 1131 *when syntax error*}}

# The fill term: the set/reset flop's 20 states leave out 12 pin
# assignments, whose P OpenSTA gives to cell_leakage_power.  Printed per
# setting: 1 - the sum of P(when) over each flop's states (nil for a
# scan flop, whose 32 states cover every assignment); and a computed sum
# without that term is off sta's by more than the limit on the set/reset
# flops (under a pins setting where their unreachable states weigh).
test s43s-c.9 {the fill term: P left out of the when strings is 0 for the scan flops and above 0 for the set/reset flops; without cell_leakage_power x (1 - sum P) the computed sum misses sta's by more than the limit on a set/reset flop} -body {
    set lib [::otis_test::s43::lib]
    set ref [otis::liberty::read $lib]
    set c [::otis_test::s43::scheck]
    lassign [::otis_test::s43::insts_of $ref $lib [::otis_test::s43::snetlist] "" "OTIS cell"] insts
    set concrete [::otis_test::s43::pin_settings $::otis_test::s43::scan_settings $ref $insts]
    set clkduty [::otis_test::s43::clock_duty [file join $::otis_test::s43::design scan_sr.sdc]]
    set info [::otis_test::s43::cell_info $lib]
    set rest [dict create]
    set missed [dict create]
    foreach s $concrete {
        dict for {inst ic} $insts {
            lassign $ic cell conns
            set rec [dict get $ref cells $cell]
            set prob [::otis_test::s43::scan_probs $clkduty $inst $rec $conns $s]
            set psum 0.0
            set sum 0.0
            foreach g [dict get $rec leakage] {
                if {[dict get $g when] eq "" || [dict get $g pg] ne "VDD"} continue
                set p [::otis_test::s43::p_when [dict get $g when] $prob]
                set psum [expr {$psum + $p}]
                set sum [expr {$sum + $p * [dict get $g value] * [dict get $ref scale_pW]}]
            }
            set class [dict get $info $cell class]
            set st [lindex [lsearch -inline -index 1 [lsearch -all -inline -index 0 [dict get $c rows] [lindex $s 0]] $inst] 2]
            set off [expr {abs($st - $sum) / $st}]
            puts [format "S4.3 fill term under %s, %s (%s): 1 - sum P %.4f; without it %.3f%% off sta" \
                [lindex $s 0] $inst $class [expr {1.0 - $psum}] [expr {100 * $off}]]
            dict set rest $class [expr {max([expr {[dict exists $rest $class] ? [dict get $rest $class] : 0.0}], 1.0 - $psum)}]
            if {$off > $::otis_test::s43::limit} {dict set missed $class 1}
        }
    }
    list [expr {[dict get $rest SDFH] < 1e-12}] [expr {[dict get $rest SDFL] < 1e-12}] \
        [expr {[dict get $rest DFFASRHQN] > 0.1}] [lsort [dict keys $missed]]
} -result {1 1 1 DFFASRHQN}

test s43s-c.10 {planted: no sta on PATH makes the power check fail} -body {
    ::otis_test::s43::check_without_sta scan_power [::otis_test::s43::snetlist]
} -result {1 {sta exit -1: sta not found on PATH}}

test s43s-c.11 {planted: a pins setting that names no duty for an input of a checked cell (RESETN), or that leaves out a pin an earlier one set (QN), or a pins setting after a global one: each an error} -body {
    set lib [::otis_test::s43::lib]
    set net [::otis_test::s43::snetlist]
    set corner [::otis_test::s43::corner_of $lib]
    set out {}
    foreach settings {
        {{x pins {D 0.1 SE 0.2 SI 0.7 SETN 0.8}}}
        {{x pins {D 0.1 SE 0.2 SI 0.7 RESETN 0.9 SETN 0.8 QN 0.5}} {y pins {D 0.1 SE 0.2 SI 0.7 RESETN 0.9 SETN 0.8}}}
        {{g global 0.5} {x pins {D 0.1 SE 0.2 SI 0.7 RESETN 0.9 SETN 0.8}}}
    } {
        lappend out [catch {::otis_test::s43::scan_power $lib $lib $net $corner $settings} msg] $msg
    }
    set out
} -match glob -result {1 {setting x names no duty for input RESETN of *} 1 {setting y leaves out pin */QN, which an earlier setting set} 1 {kind pins after global: -global would override it}}
