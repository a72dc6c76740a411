# s43_gating.tcl -- S4.3 for the latches and the clock gate: the tools
# read what OTIS writes (the flip-flops: tests/s43.test, which sources
# this file; the helpers both use: tests/s43_lib.tcl).  The small design is
# tests/cases/design/latches.v, constrained by latches.sdc: four level
# latches (two transparent while clk is high, two while it is low) and a
# bank of four flops loaded on the rising edge of clk while en is high.
# (S4.3 (a), sta reading every Liberty file OTIS writes, the latches'
# and clock gates' among them: tests/s43.test, s43-a.*.)
#   (sdc) latches.sdc holds the specification's SDC values and nothing
#       else, judged by the same checks as flops.sdc (tests/spec.test's
#       check_sdc and check_derates, read from that file);
#   (b) Yosys maps the design with the OTIS Liberty: dfflibmap puts every
#       latch on an OTIS latch whose enable, read from the Liberty, has
#       the latch's sense (DHL: enable "CLK", DLL: "!CLK"), and
#       `clockgate -liberty` puts the OTIS clock gate (ICG) in front of
#       the bank, its pins connected as its clock_gate_* attributes say
#       (clock pin on clk, enable pin on en, test pin tied low, out pin on
#       the clock pin of each flop of the bank and nothing else);
#   (c) OpenSTA report_power weighs the states: for each latch, the clock
#       gate and each flop behind it, the leakage equals the sum of
#       P(when) x value computed here from the same activities, under the
#       activity settings of tests/s43_lib.tcl, of which d0.1 and d0.9
#       must differ by more than the limit on each (the specification,
#       S4.3: 0.5%).
# The pin probabilities are those this machine's OpenSTA (sta 3.1.0)
# takes, measured pin by pin in s43g-c.0 (get_property PIN activity) on
# 2026-12-17 and computed here (gating_probs): a clock pin on clk the
# clock's duty; a latch's Q the probability of its D, like a flop's; the
# clock gate's GCLK P(CLK) x P(ENA) (its clock_gate_* pins; SE is not in
# it); a flop behind the gate that probability on its CLK; the gate's SE,
# which clockgate ties to 1'h0, the default input duty 0.5 (sta reports
# it with origin "input", as an input port that no set_power_activity
# names); under set_power_activity -global every pin not on clk the
# global duty, GCLK and SE included.
# Each check has planted inputs that must make it fail: one instance
# past the limit while the rest pass, both signs; a latch on a cell of
# the other sense (by the netlist or by the Liberty's enable); the clock
# gate's pins swapped, a flop of the bank off the gated clock; a missing
# or garbled input; no tool.
# This file is sourced by tests/s43.test, near its end, so that the
# tests run in that process, on the Liberty of its one pipeline run
# (::otis_test::pipeline runs once per process: a test file of its own
# would run it again).  Run: tclsh tests/s43.test -match 's43g-*'

if {![llength [info procs ::otis_test::s43::lib]] || ![llength [info procs ::otis_test::s43::sta_power]]} {
    error "tests/s43_gating.tcl is sourced by tests/s43.test (after tests/s43_lib.tcl), not run alone"
}

namespace eval ::otis_test::s43 {
    # OpenSTA's duty for an input that no set_power_activity names: its
    # default input activity.  sta 3.1.0 gives the clock gate's SE, tied
    # to 1'h0 by clockgate, this duty with origin "input" (s43g-c.0).
    variable default_duty 0.5
}

# ---------------------------------------------------------------------
# Helpers of the latch-and-clock-gate design
# ---------------------------------------------------------------------

# The latches and the gated bank of the design, read from its Verilog
# (PATH, latches.v by default; comments set aside).  Each always block
# is one of
#   always @* if (clk) REG = PORT;           a latch, sense pos
#   always @* if (!clk) REG = PORT;          a latch, sense neg
#   always @(posedge clk) if (EN) begin REG <= PORT; ... end
#                                            the bank, enabled by EN
# Returns dict latches {PORT {REG SENSE} ...} enable EN bank {PORT REG ...}.
# Another form of always block, a port feeding two storage elements, no
# latch or no bank: an error.
proc ::otis_test::s43::design_gating {{path ""}} {
    variable design
    if {$path eq ""} {
        return [memo gating_design {design_gating [file join $design latches.v]}]
    }
    set text [verilog_text $path]
    set n [regexp -all {\malways\M} $text]
    set latches [regexp -all -inline \
        {\malways\s*@\s*\*\s*if\s*\(\s*(!?)\s*clk\s*\)\s*(\w+)\s*=\s*(\w+)\s*;} $text]
    set banks [regexp -all -inline \
        {\malways\s*@\s*\(\s*posedge\s+clk\s*\)\s*if\s*\(\s*(\w+)\s*\)\s*begin\s+((?:\w+\s*<=\s*\w+\s*;\s*)+)end\M} $text]
    if {[llength $latches] / 4 + [llength $banks] / 3 != $n || $n == 0} {
        error "$path: [expr {[llength $latches] / 4 + [llength $banks] / 3}] of $n always block(s) read as a latch on clk or a bank enabled on the rising edge of clk"
    }
    if {[llength $latches] == 0 || [llength $banks] != 3} {
        error "$path: [expr {[llength $latches] / 4}] latch(es) and [expr {[llength $banks] / 3}] bank(s); the design needs latches and one bank"
    }
    set used {}
    set out [dict create latches {} enable [lindex $banks 1] bank {}]
    foreach {all neg reg port} $latches {
        if {$port in $used} {error "$path: port $port feeds two storage elements"}
        lappend used $port
        dict set out latches $port [list $reg [expr {$neg eq "!" ? "neg" : "pos"}]]
    }
    foreach {a reg port} [regexp -all -inline {(\w+)\s*<=\s*(\w+)\s*;} [lindex $banks 2]] {
        if {$port in $used} {error "$path: port $port feeds two storage elements"}
        lappend used $port
        dict set out bank $port $reg
    }
    return $out
}

# The data ports of the design: each latch's and each bank flop's port
# and the bank's enable.
proc ::otis_test::s43::gating_ports {} {
    set d [design_gating]
    return [concat [dict keys [dict get $d latches]] [dict get $d enable] [dict keys [dict get $d bank]]]
}

# (b) Yosys maps the design with LIB (the latches with dfflibmap, the
# bank's enable with `clockgate -liberty LIB`, the flops with dfflibmap)
# and the kit's combinational Liberty of CORNER for the gates, the abc
# steps as in the flops' map (map_design).  clockgate runs before
# dfflibmap: it takes the enable flops ($_DFFE_PP_) that synth leaves.
# ENVSET: the environment of the yosys run (yosys_run).  Returns the
# netlist.
proc ::otis_test::s43::gating_map {lib corner tag {envset {}}} {
    return [map_design latches.v latches $lib $corner $tag [list "clockgate -liberty $lib"] $envset]
}

# A net the yosys netlist ties to a constant (1'h0, 1'b1, ...): its value,
# or "" for any other net.
proc ::otis_test::s43::constant {net} {
    if {[regexp {^1'[bh]([01])$} $net -> v]} {return $v}
    return ""
}

# (b) The latches, the clock gate and the bank of NETLIST against the
# design and LIB (CORNER's kit gates for the rest).  Returns a dict:
#   latches  {reg sense class cell inst} of each OTIS latch, by reg: sense
#            the design's, class the cell's (group_info: by its enable)
#   gate     {cell inst} of the clock gate ("" when there is none)
#   flops    {reg class cell inst} of each OTIS flop of the bank, by reg
#   problems one line for each fault: an instance that is neither a cell
#            of LIB nor a kit gate (a Yosys-internal cell included); a
#            cell of LIB of no latch, clock-gate or flip-flop class; a pin
#            the cell lacks; a latch whose data pin is not on a latch's
#            port of the design or whose enable pin is not on clk; a latch
#            whose cell's enable has not the design's sense; a clock gate
#            whose clock_gating_integrated_cell is not a latch_posedge
#            category (the bank loads on the rising edge) or whose pins (by
#            its clock_gate_* attributes) are not clock on clk, enable on
#            the bank's enable, test tied low, out on a net of its own; a
#            flop of the bank whose data pin is not on a bank port, whose
#            clock pin is not on the gate's out net, or whose cell's
#            clocked_on is not the rising edge; a design latch
#            or bank flop with no OTIS cell or with two; not one clock
#            gate; a latch class with no latch; a load on the gated clock
#            that is not a flop of the bank; any Yosys-internal flop or
#            latch left.
proc ::otis_test::s43::gating_check {lib netlist corner} {
    variable latch_classes
    variable classes
    set info [cell_info $lib]
    set want [design_gating]
    set comb {}
    foreach l [comb_libs $corner] {
        lappend comb {*}[lib_cells $l]
    }
    set words {pos "transparent while clk is high" neg "transparent while clk is low"}
    set latches {}
    set gates {}
    set flops {}
    set problems {}
    set seen [dict create]
    set clocked {}
    set insts [instances $netlist]
    foreach inst $insts {
        lassign $inst type name conns
        set name [string trimleft $name \\]
        set i [inst_info $info $comb $name $type $conns problems]
        if {$i eq ""} continue
        set class [dict get $i class]
        if {$class in [dict values $latch_classes]} {
            set dnet [net_of $conns [dict get $i data]]
            set cnet [net_of $conns [dict get $i clock]]
            if {![dict exists $want latches $dnet]} {
                lappend problems "$name ($type): data pin on '$dnet', not a latch's port of the design"
                continue
            }
            lassign [dict get $want latches $dnet] reg sense
            dict lappend seen $dnet $name
            if {$cnet ne "clk"} {
                lappend problems "$reg ($name, $type): enable pin on '$cnet', not the clock port clk"
            }
            if {[dict get $i sense] ne $sense} {
                set on [expr {[dict get $i sense] eq "neg" ? "!" : ""}][dict get $i clock]
                lappend problems "$reg ([dict get $words $sense] in the design) on $type, whose enable \"$on\" is [string map [list clk [dict get $i clock]] [dict get $words [dict get $i sense]]]"
            }
            lappend latches [list $reg $sense $class $type $name]
        } elseif {$class eq "ICG"} {
            set g [dict get $i gate]
            set nets [dict map {role pin} $g {net_of $conns $pin}]
            if {![string match latch_posedge* [dict get $i category]]} {
                lappend problems "$name ($type): clock_gating_integrated_cell '[dict get $i category]', not a latch_posedge gate for the rising-edge bank"
            }
            if {[dict get $nets clock] ne "clk"} {
                lappend problems "$name ($type): clock pin [dict get $g clock] on '[dict get $nets clock]', not the clock port clk"
            }
            if {[dict get $nets enable] ne [dict get $want enable]} {
                lappend problems "$name ($type): enable pin [dict get $g enable] on '[dict get $nets enable]', not the bank's enable [dict get $want enable]"
            }
            if {[constant [dict get $nets test]] ne "0"} {
                lappend problems "$name ($type): test pin [dict get $g test] on '[dict get $nets test]', not tied low"
            }
            set onet [dict get $nets out]
            if {$onet eq "" || $onet eq "clk" || [constant $onet] ne ""
                || [dict exists $want latches $onet] || [dict exists $want bank $onet]
                || $onet eq [dict get $want enable]} {
                lappend problems "$name ($type): out pin [dict get $g out] on '$onet', not a net of its own"
            }
            lappend gates [list $type $name $onet]
        } elseif {$class in [dict values $classes]} {
            set dnet [net_of $conns [dict get $i data]]
            set cnet [net_of $conns [dict get $i clock]]
            if {![dict exists $want bank $dnet]} {
                lappend problems "$name ($type): data pin on '$dnet', not a port of the bank"
                continue
            }
            set reg [dict get $want bank $dnet]
            dict lappend seen $dnet $name
            if {[dict get $i edge] ne "pos"} {
                set on [expr {[dict get $i edge] eq "neg" ? "!" : ""}][dict get $i clock]
                lappend problems "$reg (rising edge in the design) on $type, whose clocked_on \"$on\" is not the rising edge"
            }
            lappend clocked [list $reg $name $cnet]
            lappend flops [list $reg $class $type $name]
        } else {
            lappend problems "$name: $type is of no latch, clock-gate or flip-flop class"
        }
    }
    if {[llength $gates] != 1} {
        lappend problems "[llength $gates] clock gate(s), the design one (its bank of [dict size [dict get $want bank]] flops)"
    }
    set onet [expr {[llength $gates] ? [lindex $gates 0 2] : ""}]
    foreach c $clocked {
        lassign $c reg name cnet
        if {[llength $gates] != 1 || $cnet ne $onet} {
            lappend problems "$reg ($name): clock pin on '$cnet', not the clock gate's out net '$onet'"
        }
    }
    # Every load on the gated clock is the clock pin of a flop of the bank.
    if {$onet ne ""} {
        foreach inst $insts {
            lassign $inst type name conns
            set name [string trimleft $name \\]
            if {$name eq [lindex $gates 0 1]} continue
            dict for {pin net} $conns {
                if {$net ne $onet} continue
                if {![dict exists $info $type] || [dict get $info $type kind] ne "ff"
                    || $pin ne [dict get $info $type clock]
                    || [lsearch -exact -index 1 $clocked $name] < 0} {
                    lappend problems "$name: pin $pin of $type on the gated clock '$onet', not the clock pin of a flop of the bank"
                }
            }
        }
    }
    foreach {key what} {latches latch bank flop} {
        dict for {port rd} [dict get $want $key] {
            set n [expr {[dict exists $seen $port] ? [llength [dict get $seen $port]] : 0}]
            if {$n != 1} {
                lappend problems "[lindex $rd 0] (D on $port) is on $n OTIS $what cell(s)"
            }
        }
    }
    set present [lsort -unique [lmap l $latches {lindex $l 2}]]
    foreach c [dict values $latch_classes] {
        if {$c ni $present} {
            lappend problems "no latch of class $c"
        }
    }
    if {[regexp -all {\$_?(DFF|SDFF|DLATCH|dff|adff|sdff|dlatch)} [::otis_test::slurp $netlist]]} {
        lappend problems "a Yosys-internal flop or latch is left in the netlist"
    }
    return [dict create latches [lsort -index 0 $latches] \
        gate [lrange [lindex $gates 0] 0 1] flops [lsort -index 0 $flops] problems $problems]
}

# The net pin PIN is on in CONNS (pin -> net), "" if not connected.
proc ::otis_test::s43::net_of {conns pin} {
    return [expr {[dict exists $conns $pin] ? [dict get $conns $pin] : ""}]
}

# The probability of NET under SETTING {name kind value}, as sta 3.1.0
# takes it (s43g-c.0): clk the clock's duty (CTX's clkduty) under every
# setting; under kind global every other net the value; under kind d a
# data port of the design (gating_ports) the value, a constant net the
# default input duty, the clock gate's out net (CTX's gate: {out NET
# clock NET enable NET}) the product of the probabilities of the gate's
# clock and enable nets.  Any other net is an error.
proc ::otis_test::s43::net_prob {ctx net setting} {
    variable default_duty
    lassign $setting sname kind value
    if {$net eq "clk"} {
        return [dict get $ctx clkduty]
    }
    if {$kind eq "global"} {
        return $value
    }
    if {$net in [gating_ports]} {
        return $value
    }
    if {[constant $net] ne ""} {
        return $default_duty
    }
    if {[dict exists $ctx gate] && $net eq [dict get $ctx gate out]} {
        return [expr {[net_prob $ctx [dict get $ctx gate clock] $setting]
                      * [net_prob $ctx [dict get $ctx gate enable] $setting]}]
    }
    error "no probability for net '$net' under $sname"
}

# Pin probabilities of one instance INST of the cell whose record (from
# otis::liberty::read) is REC, its connections CONNS, under SETTING, for
# power_rows: each input pin its net's (net_prob); an output pin, under
# kind global the value, else for a clock gate's out pin (attribute
# clock_gate_out_pin) the product of its clock and enable pins' (the
# pins of attribute clock_gate_clock_pin and clock_gate_enable_pin), for
# an output whose function is the ff's or latch's variable IQ (IQN) the
# probability of its next_state or data_in pin (one minus it).  Internal
# pins have none.  Anything else is an error.
proc ::otis_test::s43::gating_probs {ctx inst rec conns setting} {
    lassign $setting sname kind value
    set prob [dict create]
    set roles [dict create]
    foreach {pin attrs} [dict get $rec pins] {
        foreach role {clock enable test out} {
            if {[dict exists $attrs clock_gate_${role}_pin]
                && [dict get $attrs clock_gate_${role}_pin] eq "true"} {
                dict set roles $role $pin
            }
        }
        if {[dict get $attrs direction] eq "input"} {
            if {![dict exists $conns $pin]} {error "$inst: input $pin is not connected"}
            dict set prob $pin [net_prob $ctx [dict get $conns $pin] $setting]
        }
    }
    set seq [dict get $rec seq]
    foreach {pin attrs} [dict get $rec pins] {
        if {[dict get $attrs direction] ne "output"} continue
        if {$kind eq "global"} {
            dict set prob $pin $value
        } elseif {[dict exists $roles out] && [dict get $roles out] eq $pin} {
            if {![dict exists $roles clock] || ![dict exists $roles enable]} {
                error "$inst: clock gate without a clock or enable pin: $roles"
            }
            dict set prob $pin [expr {[dict get $prob [dict get $roles clock]]
                                      * [dict get $prob [dict get $roles enable]]}]
        } else {
            set fn [expr {[dict exists $attrs function] ? [dict get $attrs function] : ""}]
            set data ""
            switch -- [dict get $seq kind] {
                ff {set data [dict get $seq next_state]}
                latch {set data [dict get $seq data_in]}
            }
            if {$fn ni [dict get $seq vars] || ![regexp {^(!?)(\w+)$} $data -> neg d]
                || ![dict exists $prob $d]} {
                error "$inst: cannot derive P($pin) from function '$fn' and seq '$seq'"
            }
            set pd [dict get $prob $d]
            if {$neg eq "!"} {set pd [expr {1.0 - $pd}]}
            dict set prob $pin [expr {$fn eq [lindex [dict get $seq vars] 0] ? $pd : 1.0 - $pd}]
        }
    }
    return $prob
}

# The probability context of NETLIST with LIB (net_prob): the clock's
# duty, read from latches.sdc, and the clock gate's nets (the first
# instance of a cell of LIB with pins of attribute clock_gate_clock_pin,
# clock_gate_enable_pin and clock_gate_out_pin, if any).
proc ::otis_test::s43::gating_ctx {lib netlist} {
    variable design
    set ctx [dict create clkduty [clock_duty [file join $design latches.sdc]]]
    set info [cell_info $lib]
    foreach inst [instances $netlist] {
        lassign $inst type name conns
        if {![dict exists $info $type]} continue
        set g [dict get $info $type gate]
        if {![dict exists $g out] || ![dict exists $g clock] || ![dict exists $g enable]} continue
        dict set ctx gate [dict map {role pin} [dict filter $g key clock enable out] {
            net_of $conns $pin
        }]
        break
    }
    return $ctx
}

# (c) report_power of NETLIST with STALIB against the sum computed from
# REFLIB's records, under SETTINGS (`settings` by default), for every
# instance of a type in TYPES (dict type -> the cell of REFLIB whose
# record gives its computed sum; by default every cell of REFLIB, each
# its own).  Returns a dict like power_check's of tests/s43.test: rows
# worst totals, and flops (inst -> type) of every instance checked.
proc ::otis_test::s43::gating_power {stalib reflib netlist corner {settings ""} {types ""}} {
    variable design
    if {$settings eq ""} {set settings $::otis_test::s43::settings}
    set ref [otis::liberty::read $reflib]
    lassign [insts_of $ref $reflib $netlist $types "OTIS cell"] insts itype
    set got [sta_power $stalib $corner $netlist latches [file join $design latches.sdc] \
        [gating_ports] [dict keys $insts] $settings]
    set ctx [gating_ctx $stalib $netlist]
    set r [power_rows $ref $got $settings $insts [list ::otis_test::s43::gating_probs $ctx]]
    return [dict merge $r [dict create flops $itype]]
}

# The pins whose duty GOT (sta_activity) and WANT (setting -> INST/PIN ->
# probability) differ by more than TOL: {setting pin got want} each.
proc ::otis_test::s43::activity_problems {got want tol} {
    set out {}
    dict for {s pins} $want {
        dict for {p w} $pins {
            set g [lindex [dict get $got $s $p] 0]
            if {![string is double -strict $g] || abs($g - $w) > $tol} {
                lappend out [list $s $p $g $w]
            }
        }
    }
    return $out
}

# Cached: the mapped netlist, its map check and its power check.
proc ::otis_test::s43::gnetlist {} {
    memo gnetlist {gating_map [lib] [corner_of [lib]] gating}
}
proc ::otis_test::s43::gmap {} {
    memo gmap {gating_check [lib] [gnetlist] [corner_of [lib]]}
}
proc ::otis_test::s43::gcheck {} {
    memo gcheck {
        set c [gating_power [lib] [lib] [gnetlist] [corner_of [lib]]]
        show "S4.3 report_power of the latches, the clock gate and the gated flops against the computed sum" $c {d0.1 d0.9} 1
        set c
    }
}

# The instances of the mapped design the plants below take: the first
# latch of each sense (by the design's regs) and the clock gate.
proc ::otis_test::s43::gating_targets {} {
    set m [gmap]
    set out {}
    foreach sense {pos neg} {
        lappend out [lindex [lsearch -inline -index 1 [dict get $m latches] $sense] 4]
    }
    lappend out [lindex [dict get $m gate] 1]
    return $out
}

# Each of gating_targets alone off by FACTOR x the limit (inst_plants,
# with gating_power), and what that gives when the check holds.
proc ::otis_test::s43::gating_plants {factor tag} {
    inst_plants [gating_targets] [gnetlist] gating_power {d0.1 d0.9} $factor $tag
}
proc ::otis_test::s43::gating_expect {factor} {
    plants_expect $factor 3 $::otis_test::s43::settings
}

# A copy of LIB in which the enable of each latch cell of CELLS has its
# sense turned: "PIN" becomes "!PIN" and "!PIN" becomes "PIN".  Names
# kept.
proc ::otis_test::s43::turned_latches {lib cells tag} {
    variable tmp
    set text [::otis_test::slurp $lib]
    foreach cell $cells {
        set a [string first "\n  cell ($cell)" $text]
        if {$a < 0} {error "no cell $cell in $lib"}
        lassign [group_span $text $a] a b
        set group [string range $text $a $b]
        if {[regsub {(\menable\s*:\s*")!\s*(\w+")} $group {\1\2} group] == 0
            && [regsub {(\menable\s*:\s*")(\w+")} $group {\1!\2} group] == 0} {
            error "no enable in cell $cell of $lib"
        }
        set text "[string range $text 0 [expr {$a - 1}]]$group[string range $text [expr {$b + 1}] end]"
    }
    return [::otis_test::spit [file join $tmp turned_$tag.lib] $text]
}

# A copy of NETLIST with the connections of pins P1 and P2 of instance
# INST exchanged.
# The text of NETLIST and the index range of the connection list of
# instance INST in it.
proc ::otis_test::s43::inst_body {netlist inst} {
    set text [::otis_test::slurp $netlist]
    set re "(\n\\s*\\S+\\s+\\\\?[string map {. \\.} $inst]\\s*\\()(\[^;\]*)\\);"
    if {![regexp -indices $re $text all head body]} {error "no instance $inst in $netlist"}
    return [list $text $body]
}

proc ::otis_test::s43::swap_pins {netlist inst p1 p2 tag} {
    variable tmp
    lassign [inst_body $netlist $inst] net body
    set b [string range $net {*}$body]
    if {![regexp "\\.$p1\\((\[^()\]*)\\)" $b -> n1] || ![regexp "\\.$p2\\((\[^()\]*)\\)" $b -> n2]} {
        error "instance $inst has no pin $p1 or $p2"
    }
    set b [string map [list ".$p1\($n1\)" ".$p1\(@@2@@\)" ".$p2\($n2\)" ".$p2\(@@1@@\)"] $b]
    set b [string map [list @@1@@ $n1 @@2@@ $n2] $b]
    set net [string replace $net {*}$body $b]
    return [::otis_test::spit [file join $tmp $tag.v] $net]
}

# A copy of NETLIST with pin PIN of instance INST connected to NET.
proc ::otis_test::s43::move_pin {netlist inst pin net tag} {
    variable tmp
    lassign [inst_body $netlist $inst] text body
    set b [string range $text {*}$body]
    if {[regsub "\\.$pin\\(\[^()\]*\\)" $b ".$pin\($net\)" b] != 1} {
        error "instance $inst has no pin $pin"
    }
    return [::otis_test::spit [file join $tmp $tag.v] [string replace $text {*}$body $b]]
}

# ---------------------------------------------------------------------
# The design and its SDC
# ---------------------------------------------------------------------

test s43g-0.1 {the design's latches (sense), the bank and its enable, read from its Verilog} -body {
    ::otis_test::s43::design_gating
} -result {latches {d0 {l0 pos} d1 {l1 pos} d2 {l2 neg} d3 {l3 neg}} enable en bank {d4 r0 d5 r1 d6 r2 d7 r3}}

test s43g-0.2 {planted: an always block the reader does not know (a latch enabled by clk | en; the bank on the falling edge) makes the design read fail} -body {
    set text [::otis_test::slurp [file join $::otis_test::s43::design latches.v]]
    set n1 [regsub {always @\* if \(!clk\) l3 = d3;} $text {always @* if (!clk | en) l3 = d3;} t1]
    set n2 [regsub {always @\(posedge clk\) if \(en\) begin} $text {always @(negedge clk) if (en) begin} t2]
    set p1 [::otis_test::spit [file join $::otis_test::s43::tmp odd_latch.v] $t1]
    set p2 [::otis_test::spit [file join $::otis_test::s43::tmp odd_bank.v] $t2]
    list $n1 [catch {::otis_test::s43::design_gating $p1} m1] $m1 $n2 [catch {::otis_test::s43::design_gating $p2} m2] $m2
} -match glob -result {1 1 {*4 of 5 always block(s) read as*} 1 1 {*4 of 5 always block(s) read as*}}

# The SDC is judged by tests/spec.test's own checks (sdc_check and
# sdc_plants of tests/s43_lib.tcl).
test s43g-sdc.1 {latches.sdc: one clock, its name, period, input and output delays as in the specification, no other constraint, no timing derates (tests/spec.test's checks)} -body {
    ::otis_test::s43::sdc_check latches.sdc
} -result {{clock clk period 500 input_delay 50 output_delay 50} {} {}}

test s43g-sdc.2 {planted: latches.sdc with one value changed (clock name, period, an input delay, an output delay), a second clock, an added constraint or a derate: each fails} -body {
    ::otis_test::s43::sdc_plants latches.sdc en
} -result {name 1 period 1 input 1 output 1 second 1 added 1 derate 1}

# ---------------------------------------------------------------------
# (b) Yosys maps the latches and puts the clock gate in front of the bank
# ---------------------------------------------------------------------

test s43g-b.1 {yosys: each latch on an OTIS latch whose enable has its sense; one OTIS clock gate, its pins as clock_gate_* say; the bank's flops behind it; both latch classes; no other storage or internal cell} -body {
    set m [::otis_test::s43::gmap]
    foreach l [dict get $m latches] {
        puts "S4.3 (b): latch [lindex $l 0] ([lindex $l 1]) -> [lindex $l 3] [lindex $l 4], class [lindex $l 2]"
    }
    puts "S4.3 (b): clock gate -> [dict get $m gate]"
    foreach f [dict get $m flops] {
        puts "S4.3 (b): bank flop [lindex $f 0] -> [lindex $f 2] [lindex $f 3], class [lindex $f 1]"
    }
    set script [split [::otis_test::slurp [file join $::otis_test::s43::tmp map_gating.ys]] \n]
    list [lmap l [dict get $m latches] {lrange $l 0 2}] \
        [regsub {_ASAP7_75t_\w+$} [lindex [dict get $m gate] 0] {}] \
        [lmap f [dict get $m flops] {lrange $f 0 1}] [dict get $m problems] \
        [lsearch -all -inline -regexp $script {^(clockgate|dfflibmap) }]
} -match glob -result {{{l0 pos DHL} {l1 pos DHL} {l2 neg DLL} {l3 neg DLL}} ICGx* {{r0 DFFHQ} {r1 DFFHQ} {r2 DFFHQ} {r3 DFFHQ}} {} {{clockgate -liberty *otis_tt.lib} {dfflibmap -liberty *otis_tt.lib}}}

test s43g-b.2 {the clock gate's pins: CLK on clk, ENA on en, SE tied 1'h0, GCLK on the clock pin of the four bank flops alone} -body {
    set m [::otis_test::s43::gmap]
    set gate [lindex [dict get $m gate] 1]
    set conns ""
    set loads {}
    set insts [::otis_test::s43::instances [::otis_test::s43::gnetlist]]
    foreach i $insts {
        if {[string trimleft [lindex $i 1] \\] eq $gate} {set conns [lindex $i 2]}
    }
    foreach i $insts {
        dict for {pin net} [lindex $i 2] {
            if {$net eq [dict get $conns GCLK] && [string trimleft [lindex $i 1] \\] ne $gate} {
                lappend loads [lindex $i 0]/$pin
            }
        }
    }
    list [dict get $conns CLK] [dict get $conns ENA] [dict get $conns SE] [lsort -unique $loads] [llength $loads]
} -match glob -result {clk en 1'h0 DFFHQx4_ASAP7_75t_*/CLK 4}

# One latch on a cell of the other sense while the rest are right: a copy
# of the mapped netlist with that latch's cell swapped for the cell of
# the other class, same drive and flavour.
proc ::otis_test::s43::sense_swap {reg tag} {
    set lib [lib]
    set l [lsearch -inline -index 0 [dict get [gmap] latches] $reg]
    if {$l eq ""} {error "no latch $reg in [gnetlist]"}
    lassign $l reg sense class cell inst
    set other [string map {DHL DLL DLL DHL} $cell]
    set net [retype [gnetlist] $inst $cell $other $tag]
    return [dict get [gating_check $lib $net [corner_of $lib]] problems]
}

test s43g-b.3 {planted: one latch transparent while clk is high (l0) on a DLL cell fails on that latch alone} -body {
    ::otis_test::s43::sense_swap l0 sense_l0
} -match glob -result {{l0 (transparent while clk is high in the design) on DLLx*_ASAP7_75t_*, whose enable "!CLK" is transparent while CLK is low}}

test s43g-b.4 {planted: one latch transparent while clk is low (l3) on a DHL cell fails on that latch alone} -body {
    ::otis_test::s43::sense_swap l3 sense_l3
} -match glob -result {{l3 (transparent while clk is low in the design) on DHLx*_ASAP7_75t_*, whose enable "CLK" is transparent while CLK is high}}

test s43g-b.5 {planted: every DHL cell's enable written "!CLK" (names kept): the latches transparent while clk is high fail, by the Liberty's enable} -body {
    set lib [::otis_test::s43::lib]
    set cells [lsearch -all -inline -glob [::otis_test::s43::lib_cells $lib] DHL*]
    set tlib [::otis_test::s43::turned_latches $lib $cells dhl]
    list [llength $cells] [dict get [::otis_test::s43::gating_check $tlib [::otis_test::s43::gnetlist] \
        [::otis_test::s43::corner_of $lib]] problems]
} -match glob -result {9 {{l0 (transparent while clk is high in the design) on DHLx*, whose enable "!CLK" is transparent while CLK is low} {l1 (transparent while clk is high in the design) on DHLx*, whose enable "!CLK" is transparent while CLK is low} {no latch of class DHL}}}

test s43g-b.6 {planted: yosys with every DLL cell's enable written "CLK" maps the low-transparent latches with an inverted clock; the check fails on them (and the class DLL has no latch)} -body {
    set lib [::otis_test::s43::lib]
    set corner [::otis_test::s43::corner_of $lib]
    set cells [lsearch -all -inline -glob [::otis_test::s43::lib_cells $lib] DLL*]
    set tlib [::otis_test::s43::turned_latches $lib $cells dll]
    set r [::otis_test::s43::gating_check $tlib [::otis_test::s43::gating_map $tlib $corner turned_dll] $corner]
    set named {}
    foreach p [dict get $r problems] {
        if {[regexp {^(l\d) \(\S+, \S+\): enable pin on '[^']*', not the clock port clk$} $p -> reg]} {
            lappend named $reg
        }
    }
    list $named [lsearch -all -inline -glob [dict get $r problems] {no latch of class*}]
} -result {{l2 l3} {{no latch of class DLL}}}

test s43g-b.7 {planted: the clock gate's ENA and SE connections exchanged fails on the gate's enable and test pins} -body {
    set gate [lindex [dict get [::otis_test::s43::gmap] gate] 1]
    set net [::otis_test::s43::swap_pins [::otis_test::s43::gnetlist] $gate ENA SE swap_ena_se]
    set lib [::otis_test::s43::lib]
    dict get [::otis_test::s43::gating_check $lib $net [::otis_test::s43::corner_of $lib]] problems
} -match glob -result {{*: enable pin ENA on '1'h0', not the bank's enable en} {*: test pin SE on 'en', not tied low}}

test s43g-b.8 {planted: one flop of the bank (r2) clocked by clk, not by the clock gate, fails on that flop alone} -body {
    set f [lsearch -inline -index 0 [dict get [::otis_test::s43::gmap] flops] r2]
    set net [::otis_test::s43::move_pin [::otis_test::s43::gnetlist] [lindex $f 3] CLK clk r2_on_clk]
    set lib [::otis_test::s43::lib]
    dict get [::otis_test::s43::gating_check $lib $net [::otis_test::s43::corner_of $lib]] problems
} -match glob -result {{r2 (*): clock pin on 'clk', not the clock gate's out net '*'}}

test s43g-b.9 {planted: the ICG cells' clock_gate_enable_pin and clock_gate_test_pin exchanged in the Liberty (ENA test, SE enable): the check reads the roles from the Liberty and fails} -body {
    set lib [::otis_test::s43::lib]
    set text [::otis_test::slurp $lib]
    set n1 [regsub -all {clock_gate_enable_pin : true;} $text {@@TEST@@} text]
    set n2 [regsub -all {clock_gate_test_pin : true;} $text {clock_gate_enable_pin : true;} text]
    set n3 [regsub -all {@@TEST@@} $text {clock_gate_test_pin : true;} text]
    set planted [::otis_test::spit [file join $::otis_test::s43::tmp roles.lib] $text]
    list $n1 $n2 $n3 [dict get [::otis_test::s43::gating_check $planted [::otis_test::s43::gnetlist] \
        [::otis_test::s43::corner_of $lib]] problems]
} -match glob -result {30 30 30 {{*: enable pin SE on '1'h0', not the bank's enable en} {*: test pin ENA on 'en', not tied low}}}

test s43g-b.10 {planted: a missing Liberty file makes the yosys check fail} -body {
    set lib [::otis_test::s43::lib]
    list [catch {::otis_test::s43::gating_map [file join $::otis_test::s43::tmp no_such.lib] \
        [::otis_test::s43::corner_of $lib] missing} msg] $msg
} -match glob -result {1 {no Liberty *no_such.lib}}

test s43g-b.11 {planted: no yosys on PATH makes the yosys check fail} -setup {
    set path $::env(PATH)
    set ::env(PATH) [file join $::otis_test::s43::tmp no_bin]
} -body {
    list [catch {::otis_test::s43::gating_map [::otis_test::s43::lib] tt nobin} msg] $msg
} -cleanup {
    set ::env(PATH) $path
} -result {1 {yosys not found on PATH}}

test s43g-b.12 {planted: a Liberty without clock gates: clockgate places none and dfflibmap keeps the enable as logic before each flop's D; the check fails (no clock gate, each bank flop's data pin off its port)} -body {
    set lib [::otis_test::s43::lib]
    set corner [::otis_test::s43::corner_of $lib]
    set text [::otis_test::slurp $lib]
    foreach c [lsearch -all -inline -glob [::otis_test::s43::lib_cells $lib] ICG*] {
        set a [string first "\n  cell ($c)" $text]
        lassign [::otis_test::s43::group_span $text [incr a]] a b
        set text [string replace $text $a $b]
    }
    set planted [::otis_test::spit [file join $::otis_test::s43::tmp no_icg.lib] $text]
    if {[catch {::otis_test::s43::gating_map $planted $corner no_icg} net]} {
        return [list map-error $net]
    }
    set p [dict get [::otis_test::s43::gating_check $planted $net $corner] problems]
    list [expr {"0 clock gate(s), the design one (its bank of 4 flops)" in $p}] \
        [llength [lsearch -all -glob $p {* (DFF*): data pin on '*', not a port of the bank}]] \
        [llength [lsearch -all -glob $p {r? (D on d?) is on 0 OTIS flop cell(s)}]] [llength $p]
} -result {1 4 4 9}

test s43g-b.13 {planted: every ICG cell's clock_gating_integrated_cell written latch_negedge_precontrol: the check of the mapped design fails on the gate's category; yosys then puts no clock gate in front of the rising-edge bank and the check fails} -body {
    set lib [::otis_test::s43::lib]
    set corner [::otis_test::s43::corner_of $lib]
    set text [::otis_test::slurp $lib]
    set n [regsub -all {clock_gating_integrated_cell : latch_posedge_precontrol;} $text \
        {clock_gating_integrated_cell : latch_negedge_precontrol;} text]
    set planted [::otis_test::spit [file join $::otis_test::s43::tmp negedge.lib] $text]
    set a [dict get [::otis_test::s43::gating_check $planted [::otis_test::s43::gnetlist] $corner] problems]
    set p [dict get [::otis_test::s43::gating_check $planted \
        [::otis_test::s43::gating_map $planted $corner negedge] $corner] problems]
    list $n $a [expr {"0 clock gate(s), the design one (its bank of 4 flops)" in $p}] \
        [llength [lsearch -all -glob $p {r? (D on d?) is on 0 OTIS flop cell(s)}]]
} -match glob -result {30 {{*(ICGx*): clock_gating_integrated_cell 'latch_negedge_precontrol', not a latch_posedge gate for the rising-edge bank}} 1 4}

# ---------------------------------------------------------------------
# (c) report_power weighs the states of the latches and the clock gate
# ---------------------------------------------------------------------

test s43g-c.0 {pin probabilities: every pin of the latches, the clock gate and the bank as sta takes it (get_property activity) equals the computed one, every setting: P(Q) = P(D), P(GCLK) = P(CLK) x P(ENA), SE 0.5 under D duties} -body {
    set lib [::otis_test::s43::lib]
    set net [::otis_test::s43::gnetlist]
    set ref [otis::liberty::read $lib]
    set insts [dict create]
    foreach i [::otis_test::s43::instances $net] {
        if {[dict exists $ref cells [lindex $i 0]]} {
            dict set insts [string trimleft [lindex $i 1] \\] [list [lindex $i 0] [lindex $i 2]]
        }
    }
    set got [::otis_test::s43::sta_activity $lib [::otis_test::s43::corner_of $lib] $net latches \
        [file join $::otis_test::s43::design latches.sdc] [::otis_test::s43::gating_ports] $ref $insts \
        $::otis_test::s43::settings]
    set ctx [::otis_test::s43::gating_ctx $lib $net]
    set want [dict create]
    foreach s $::otis_test::s43::settings {
        dict for {inst ic} $insts {
            lassign $ic cell conns
            dict for {pin p} [::otis_test::s43::gating_probs $ctx $inst [dict get $ref cells $cell] $conns $s] {
                dict set want [lindex $s 0] $inst/$pin $p
            }
        }
    }
    # The pins of one latch of each sense, the gate and one bank flop.
    lassign [::otis_test::s43::gating_targets] lp ln gate
    set flop [lindex [dict get [::otis_test::s43::gmap] flops] 0 3]
    foreach s $::otis_test::s43::settings {
        set name [lindex $s 0]
        set line "S4.3 sta's pin probabilities under $name:"
        foreach p [list $lp/D $lp/Q $ln/Q $gate/CLK $gate/ENA $gate/SE $gate/GCLK $flop/CLK $flop/Q] {
            append line " $p=[lindex [dict get $got $name $p] 0] ([lindex [dict get $got $name $p] 1])"
        }
        puts $line
    }
    # sta prints the duty with three decimals.
    list [dict size $insts] [dict size [dict get $want d0.1]] [::otis_test::s43::activity_problems $got $want 0.0005]
} -result {9 28 {}}

test s43g-c.0.1 {planted: the activity compare fails on one pin whose computed probability is 0.0006 off and passes it at 0.0004 (sta's three decimals)} -body {
    set got {d0.1 {a/P {0.050 propagated} b/Q {0.100 propagated}}}
    list [::otis_test::s43::activity_problems $got {d0.1 {a/P 0.0506 b/Q 0.1}} 0.0005] \
        [::otis_test::s43::activity_problems $got {d0.1 {a/P 0.0504 b/Q 0.1}} 0.0005] \
        [::otis_test::s43::activity_problems $got {d0.1 {a/P 0.05 b/Q 0.0994}} 0.0005]
} -result {{{d0.1 a/P 0.050 0.0506}} {} {{d0.1 b/Q 0.100 0.0994}}}

test s43g-c.1 {report_power of each latch, the clock gate and each gated flop equals the computed sum of P(when) x value, every setting; DHL, DLL, ICG among them} -body {
    set c [::otis_test::s43::gcheck]
    set info [::otis_test::s43::cell_info [::otis_test::s43::lib]]
    set classes [lsort -unique [lmap t [dict values [dict get $c flops]] {dict get $info $t class}]]
    list [llength [dict get $c rows]] [::otis_test::s43::verdict $c] $classes
} -result [list [expr {9 * [llength $::otis_test::s43::settings]}] pass {DFFHQ DHL DLL ICG}]

test s43g-c.2 {the two D duty settings: each instance's results apart by more than the limit, sta's and the computed} -body {
    ::otis_test::s43::apart_summary [::otis_test::s43::gcheck] {d0.1 d0.9}
} -result {9 1 1 {} {}}

# One instance alone off: the first latch of each sense and the clock
# gate, each in turn, every value of its cell copy moved by 1.1 x the
# limit, up and down (fail, on that instance alone, under every setting)
# and by 0.9 x (pass); the other instances' rows unchanged.
test s43g-c.3 {planted: one latch of each sense and the clock gate, each alone raised by 1.1 x the limit, fail on that instance alone} -body {
    ::otis_test::s43::gating_plants 1.1 g_up
} -result [::otis_test::s43::gating_expect 1.1]

test s43g-c.4 {planted: one latch of each sense and the clock gate, each alone lowered by 1.1 x the limit, fail on that instance alone} -body {
    ::otis_test::s43::gating_plants -1.1 g_down
} -result [::otis_test::s43::gating_expect -1.1]

test s43g-c.5 {planted: the same raised by 0.9 x the limit pass} -body {
    ::otis_test::s43::gating_plants 0.9 g_in_up
} -result [::otis_test::s43::gating_expect 0.9]

test s43g-c.6 {planted: the same lowered by 0.9 x the limit pass} -body {
    ::otis_test::s43::gating_plants -0.9 g_in_down
} -result [::otis_test::s43::gating_expect -0.9]

test s43g-c.7 {planted: a missing Liberty file makes the power check fail} -body {
    set lib [::otis_test::s43::lib]
    list [catch {::otis_test::s43::gating_power [file join $::otis_test::s43::tmp no_such.lib] \
        $lib [::otis_test::s43::gnetlist] [::otis_test::s43::corner_of $lib]} msg] $msg
} -match glob -result {1 {no Liberty *no_such.lib}}

test s43g-c.8 {planted: a garbled when makes the power check fail (sta error)} -body {
    set lib [::otis_test::s43::lib]
    list [catch {::otis_test::s43::gating_power [::otis_test::s43::garbled_lib] $lib \
        [::otis_test::s43::gnetlist] [::otis_test::s43::corner_of $lib]} msg] $msg
} -match glob -result {1 {sta exit *Error: 1131 *when syntax error*}}

test s43g-c.9 {planted: no sta on PATH makes the power check fail} -body {
    ::otis_test::s43::check_without_sta gating_power [::otis_test::s43::gnetlist]
} -result {1 {sta exit -1: sta not found on PATH}}

