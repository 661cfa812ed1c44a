# Tests of char/verilog.tcl and char/liberty_read.tcl

package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root char verilog.tcl]

set cases [file join $root tests cases]
set writer [file join $root char verilog.tcl]

# scratch folder with copies of the real cell descriptions
set scratch [makeDirectory verilog_scratch]
set cells [file join $scratch cells]
file mkdir $cells
foreach name {sc16_dpfa_1 sc16_tap_1} {
    file copy -force [file join $root char cells $name.tcl] $cells
}

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc spill {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

set dpfa_lib [file join $cases verilog_dpfa.lib]
set dpfa_text [slurp $dpfa_lib]

# writer run on a Liberty text
proc write_text {text {out ""}} {
    global scratch cells
    set lib [spill [file join $scratch case.lib] $text]
    if {$out eq ""} {
        set out [file join $scratch out]
        file delete -force $out
    }
    verilog::write_models $lib $cells $out
}

# text with the first 'from' inside or after a pin's group replaced
proc in_pin {text pin from to} {
    set start [string first "pin ($pin)" $text]
    set head [string range $text 0 [expr {$start - 1}]]
    set tail [string range $text $start end]
    set at [string first $from $tail]
    return "$head[string replace $tail $at [expr {$at + [string length $from] - 1}] $to]"
}

# one cell_rise table in a probe library, read at 0.1 ns and 0.01 pF
proc probe {args} {
    global scratch
    set options [dict merge {
        time 1ns load {1, pf}
        variable1 input_net_transition variable2 total_output_net_capacitance
        index1 {0.05, 0.2} index2 {0.005, 0.02}
        inside {}
        values {"0.1000, 0.4000", "0.7000, 1.6000"}
    } $args]
    dict with options {}
    set text [string map [list @time $time @load $load @variable1 $variable1 @variable2 $variable2 @index1 $index1 @index2 $index2 @inside $inside @values $values] {
library (probe) {
  time_unit : "@time";
  capacitive_load_unit (@load);
  lu_table_template (grid) {
    variable_1 : @variable1;
    variable_2 : @variable2;
    index_1 ("@index1");
    index_2 ("@index2");
  }
  cell (probe) {
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (grid) {
          @inside
          values (@values);
        }
      }
    }
  }
}
}]
    set library [liberty_read::read [spill [file join $scratch probe.lib] $text]]
    set pin [lindex [liberty_read::pins [liberty_read::cell $library probe] Y] 0]
    verilog::value $library [lindex [liberty_read::children $pin timing] 0] cell_rise probe
}

# look-up
# hand value at 0.1 ns, 0.01 pF: fractions 1/3 and 1/3 of the cell,
#   0.1 x 4/9 + 0.4 x 2/9 + 0.7 x 2/9 + 1.6 x 1/9 = 4.2 / 9 = 0.46667
test lookup-bilinear {bilinear value inside a 2 x 2 table} -body {
    probe
} -result 0.4667
test lookup-grid-point {grid point returns its entry} -body {
    probe index1 {0.05, 0.1, 0.2} index2 {0.005, 0.01, 0.02} \
        values {"1, 2, 3", "4, 0.3125, 6", "7, 8, 9"}
} -result 0.3125
test lookup-last-point {point on the last index of both axes} -body {
    probe index1 {0.05, 0.1} index2 {0.002, 0.01}
} -result 1.6000
test lookup-units {ps and fF library gives the same ns} -body {
    probe time 1ps load {1, ff} index1 {50, 200} index2 {5, 20} \
        values {"100, 400", "700, 1600"}
} -result 0.4667
test lookup-inside-index {index given in the table group overrides the template} -body {
    probe index1 {0.2, 0.4} index2 {0.02, 0.04} \
        inside {index_1 ("0.05, 0.2"); index_2 ("0.005, 0.02");}
} -result 0.4667
test lookup-constraint {both transitions of a setup table at 0.1 ns} -body {
    probe variable1 constrained_pin_transition variable2 related_pin_transition index2 {0.05, 0.2}
} -result 0.4667
test lookup-one-axis {linear value of a constraint table} -body {
    set library [liberty_read::read $dpfa_lib]
    set pin [lindex [liberty_read::pins [liberty_read::cell $library sc16_dpfa_1] A_T] 0]
    verilog::value $library [lindex [liberty_read::children $pin timing] 0] rise_constraint probe
} -result 0.0400
test lookup-variable {table variable with no look-up value fails} -body {
    probe variable2 output_net_length
} -returnCodes error -result {probe cell_rise: no look-up value for output_net_length}

# grid limits
test slew-past {slew just past the last index fails} -body {
    probe index1 {0.02, 0.0999}
} -returnCodes error -result {probe cell_rise: input_net_transition 0.1 lies outside the table's 0.02 to 0.0999}
test load-past {load just past the last index fails} -body {
    probe index2 {0.002, 0.0099}
} -returnCodes error -result {probe cell_rise: total_output_net_capacitance 0.01 lies outside the table's 0.002 to 0.0099}
test slew-below {slew just below the first index fails} -body {
    probe index1 {0.1001, 0.2}
} -returnCodes error -match glob -result {*input_net_transition 0.1 lies outside*}

# bad tables
test table-garbled {word in the values fails} -body {
    probe values {"0.1000, 0.4x00", "0.7000, 1.6000"}
} -returnCodes error -result {probe cell_rise values: '0.4x00' is not a number}
test table-short-row {short row fails} -body {
    probe values {"0.1000", "0.7000, 1.6000"}
} -returnCodes error -match glob -result {*a row of 1 values for 2 points of index_2}
test table-unclosed {missing parenthesis fails with its line} -body {
    probe values {"0.1000, 0.4000", "0.7000, 1.6000";}
} -returnCodes error -match glob -result {*probe.lib:18: unexpected ';' in arguments}
test table-index-order {falling index fails} -body {
    probe index2 {0.02, 0.005}
} -returnCodes error -result {probe cell_rise: index_2 is not increasing}

# functions
test function-operators {Liberty operators and ranks in Verilog} -body {
    list [verilog::expression {A_T B_T + A_F' ^ B_F} {A_T A_F B_T B_F} probe] \
        [verilog::expression {A_T & B_T ^ B_F} {A_T A_F B_T B_F} probe]
} -result {{{(A_T & B_T) | (!A_F ^ B_F)} {A_T B_T A_F B_F}} {{A_T & (B_T ^ B_F)} {A_T B_T B_F}}}
test function-stranger {function of a pin that is no data rail fails} -body {
    verilog::expression {A_T & EC} {A_T A_F} probe
} -returnCodes error -result {probe: the function reads EC, which is no data rail}
test function-raising {rails named to no effect have no data arc} -body {
    set named [dict create pairs {A {A_T A_F} B {B_T B_F} CI {CI_T CI_F}} clocks E \
        outputs {Y {clock E function "(A_T & B_T) | (A_T & B_T & CI_T)"}}]
    set both [dict create pairs {A {A_T A_F} B {B_T B_F}} clocks E \
        outputs {Y {clock E function "(A_T & B_T) | (A_F & B_F)"}}]
    list [cell::data_arcs $named Y] [cell::data_arcs $both Y]
} -result {{A_T B_T} {A_T A_F B_T B_F}}

# models of the test library
test model-header {first lines name the writer and the library} -body {
    write_text $dpfa_text
    set lib [file join $scratch case.lib]
    set lines [split [slurp [file join $scratch out sc16_dpfa_1.v]] \n]
    expr {[lrange $lines 0 1] eq [list "// Generated by char/verilog.tcl from $lib" "`timescale 1ns/1ps"]}
} -result 1
test model-tap {tap cell is an empty module} -body {
    write_text $dpfa_text
    lrange [split [slurp [file join $scratch out sc16_tap_1.v]] \n] 1 end
} -result [list "`timescale 1ns/1ps" "module sc16_tap_1 ();" endmodule ""]
test model-ports {supplies stay out of the port list} -body {
    write_text $dpfa_text
    regexp -inline {module sc16_dpfa_1 \([^)]*\);} [slurp [file join $scratch out sc16_dpfa_1.v]]
} -result {{module sc16_dpfa_1 (A_T, A_F, B_T, B_F, CI_T, CI_F, EC, ES, CO_T, CO_F, S_T, S_F);}}
test model-specify {carry paths and setups of A_T at 0.1 ns and 0.01 pF} -body {
    write_text $dpfa_text
    set text [slurp [file join $scratch out sc16_dpfa_1.v]]
    lmap line [split $text \n] {
        if {![regexp {CO_T \+|A_T, posedge} $line]} continue
        string trim $line
    }
} -result [list \
    "(posedge EC => (CO_T +: 1'b1)) = (0.2600, 0.1400);" \
    "(negedge EC => (CO_T +: 1'b0)) = (0.2600, 0.1400);" \
    "(posedge A_T => (CO_T +: 1'b1)) = (0.2000, 0.2000);" \
    "(posedge A_F => (CO_T +: 1'b1)) = (0.2000, 0.2000);" \
    "(posedge B_T => (CO_T +: 1'b1)) = (0.2000, 0.2000);" \
    "(posedge B_F => (CO_T +: 1'b1)) = (0.2000, 0.2000);" \
    "(posedge CI_T => (CO_T +: 1'b1)) = (0.2300, 0.2300);" \
    "(posedge CI_F => (CO_T +: 1'b1)) = (0.2300, 0.2300);" \
    "\$setup(A_T, posedge EC, 0.0400);" \
    "\$setup(A_T, posedge ES, 0.0400);"]
test model-range {every specify value lies within its tables} -body {
    write_text $dpfa_text
    set library [liberty_read::read $dpfa_lib]
    set cell [liberty_read::cell $library sc16_dpfa_1]
    set checked 0
    set outside {}
    foreach line [split [slurp [file join $scratch out sc16_dpfa_1.v]] \n] {
        if {[regexp {\((?:pos|neg)edge (\w+) => \((\w+) .*= \(([0-9.]+), ([0-9.]+)\)} $line -> from to first second]} {
            set pin $to
            set related $from
            set kinds {cell_rise cell_fall}
            set numbers [list $first $second]
        } elseif {[regexp {\$setup\((\w+), posedge (\w+), ([-0-9.]+)\)} $line -> pin related number]} {
            set kinds rise_constraint
            set numbers [list $number]
        } else {
            continue
        }
        set ends {}
        foreach timing [liberty_read::children [lindex [liberty_read::pins $cell $pin] 0] timing] {
            if {[liberty_read::attribute $timing related_pin] ne $related} continue
            foreach kind $kinds {
                foreach group [liberty_read::children $timing $kind] {
                    lappend ends {*}[liberty_read::range [liberty_read::table $library $group $kind]]
                }
            }
        }
        foreach number $numbers {
            incr checked
            if {$number < [tcl::mathfunc::min {*}$ends] || $number > [tcl::mathfunc::max {*}$ends]} {
                lappend outside "$line"
            }
        }
    }
    list $checked $outside
} -result {76 {}}
test model-layout {layout, comments and line breaks do not change the model} -body {
    write_text $dpfa_text
    set first [slurp [file join $scratch out sc16_dpfa_1.v]]

    # one line, with comments between groups
    set flat [regsub -all {\s+} [string map [list "\\\n" " "] $dpfa_text] " "]
    set flat [string map [list "\{ " "\{ /* group */ " "; " ";/*x*/"] $flat]
    write_text $flat
    set one_line [slurp [file join $scratch out sc16_dpfa_1.v]]

    # new lines in place of semicolons, arguments continued
    set broken [regsub -all {;\s*} $dpfa_text "\n"]
    set broken [regsub -all {\(\s*} $broken "(\\\n  "]
    write_text $broken
    set spread [slurp [file join $scratch out sc16_dpfa_1.v]]
    list [expr {$one_line eq $first}] [expr {$spread eq $first}]
} -result {1 1}

# failures
test fail-no-liberty {missing Liberty file fails} -body {
    verilog::write_models [file join $scratch absent.lib] $cells [file join $scratch out]
} -returnCodes error -result "[file join $scratch absent.lib]: no such Liberty file"
test fail-no-cell {cell missing from the Liberty fails} -body {
    write_text [string map {"cell (sc16_tap_1)" "cell (sc16_tap_2)"} $dpfa_text]
} -returnCodes error -result "[file join $scratch case.lib]: no cell sc16_tap_1"
test fail-no-arc {missing data arc fails and writes nothing} -body {
    set out [file join $scratch out]
    file delete -force $out
    list [catch {write_text [in_pin $dpfa_text S_F {related_pin : "CI_T"} {related_pin : "CI_X"}]} message] \
        $message [glob -nocomplain -directory $out *]
} -result [list 1 "[file join $scratch case.lib]: cell sc16_dpfa_1 pin S_F timing to CI_T (combinational) is missing" {}]
test fail-no-reset-arc {missing falling_edge arc fails} -body {
    write_text [in_pin $dpfa_text CO_F {timing_type : falling_edge} {timing_type : clear}]
} -returnCodes error -result "[file join $scratch case.lib]: cell sc16_dpfa_1 pin CO_F timing to EC (falling_edge) is missing"
test fail-no-setup {missing setup fails} -body {
    write_text [in_pin $dpfa_text B_F {related_pin : "ES"} {related_pin : "EX"}]
} -returnCodes error -result "[file join $scratch case.lib]: cell sc16_dpfa_1 pin B_F timing to ES (setup_rising) is missing"
test fail-no-table {arc without its delay table fails} -body {
    write_text [in_pin $dpfa_text S_T {cell_fall} {cell_rise}]
} -returnCodes error -result "[file join $scratch case.lib]: cell sc16_dpfa_1 pin S_T timing to ES (falling_edge) has no cell_fall"
test fail-garbled {garbled table in the library fails} -body {
    write_text [in_pin $dpfa_text CO_T {"0.2000, 0.2900"} {"0.2000, 0.29 00"}]
} -returnCodes error -result "[file join $scratch case.lib]: cell sc16_dpfa_1 pin CO_T timing to EC (rising_edge) cell_rise: a row of 3 values for 2 points of index_2"
test fail-out-file {output folder that is a file fails} -body {
    set out [spill [file join $scratch plain] ""]
    write_text $dpfa_text $out
} -returnCodes error -match glob -result "[file join $scratch plain]: cannot make the folder*"
test fail-out-model {model path that is a folder fails} -body {
    set out [file join $scratch blocked]
    file mkdir [file join $out sc16_dpfa_1.v]
    write_text $dpfa_text $out
} -returnCodes error -match glob -result "[file join $scratch blocked sc16_dpfa_1.v]: cannot write the model*"

# command line
test cli-missing {missing Liberty file exits 1 with its name} -body {
    set status [catch {exec [info nameofexecutable] $writer [file join $scratch absent.lib] $cells [file join $scratch out]} message]
    list $status [string map {"\nchild process exited abnormally" ""} $message]
} -result [list 1 "verilog: [file join $scratch absent.lib]: no such Liberty file"]
test cli-writes {command line writes every model} -body {
    set out [file join $scratch cli]
    exec [info nameofexecutable] $writer $dpfa_lib $cells $out
} -result [join [list "wrote [file join $scratch cli sc16_dpfa_1.v]" "wrote [file join $scratch cli sc16_tap_1.v]"] \n]

# simulation
test icarus-hold {precharge, evaluation delays and hold in Icarus} -body {
    write_text $dpfa_text
    set image [file join $scratch hold.vvp]
    exec iverilog -g2012 -gspecify -o $image [file join $cases verilog_dpfa_hold.v] \
        [file join $scratch out sc16_dpfa_1.v] 2>@1
    set log [exec vvp -n $image 2>@1]
    lsearch -all -inline -regexp [split $log \n] {FAIL|verilog_dpfa_hold:}
} -result {{verilog_dpfa_hold: 0 errors}}

# static cells: sc16_dpdly_1 and a made-up Y = A & !B
set static_lib [file join $cases verilog_static.lib]
set static_text [slurp $static_lib]
set static_cells [file join $scratch static_cells]
file mkdir $static_cells
file copy -force [file join $root char cells sc16_dpdly_1.tcl] $static_cells
set andnot {dict create name probe_andnot kind static pairs {} clocks {} inputs {A B} outputs {Y {function "A & !B"}} supplies {VPWR power VGND ground}}
spill [file join $static_cells probe_andnot.tcl] $andnot

proc write_static {text} {
    global scratch static_cells
    set lib [spill [file join $scratch static.lib] $text]
    set out [file join $scratch static_out]
    file delete -force $out
    verilog::write_models $lib $static_cells $out
}

proc model_lines {name} {
    set lines {}
    foreach line [split [slurp [file join $::scratch static_out $name.v]] \n] {
        if {[regexp {^\s*(module|input|output|assign|\()} $line]} {
            lappend lines [string trim $line]
        }
    }
    return $lines
}

test static-model {ports, assignment and path of the delay stage} -body {
    write_static $static_text
    model_lines sc16_dpdly_1
} -result [list "module sc16_dpdly_1 (E, Z);" "input E;" "output Z;" "assign Z = E;" "(E => Z) = (0.8200, 0.5400);"]
test static-model-senses {two inputs of opposite sense} -body {
    write_static $static_text
    model_lines probe_andnot
} -result [list "module probe_andnot (A, B, Y);" "input A, B;" "output Y;" "assign Y = A & !B;" \
    "(A => Y) = (0.1200, 0.0900);" "(B => Y) = (0.1700, 0.0600);"]
test static-no-arc {missing arc of B fails and writes nothing} -body {
    set out [file join $scratch static_out]
    list [catch {write_static [in_pin $static_text Y {related_pin : "B"} {related_pin : "C"}]} message] \
        $message [glob -nocomplain -directory $out *]
} -result [list 1 "[file join $scratch static.lib]: cell probe_andnot pin Y timing to B (combinational) is missing" {}]
test static-wrong-sense {sense that is not the function's fails} -body {
    write_static [in_pin $static_text Y {negative_unate} {positive_unate}]
} -returnCodes error -result "[file join $scratch static.lib]: cell probe_andnot pin Y timing to B (combinational) is positive_unate, not negative_unate"
test static-no-sense {arc without its timing_sense fails} -body {
    write_static [in_pin $static_text Z {timing_sense : positive_unate;} {}]
} -returnCodes error -result "[file join $scratch static.lib]: cell sc16_dpdly_1 pin Z timing to E (combinational) has no timing_sense"
test static-no-fall {arc without its fall table fails} -body {
    write_static [in_pin $static_text Z {cell_fall} {ocv_sigma_cell_fall}]
} -returnCodes error -result "[file join $scratch static.lib]: cell sc16_dpdly_1 pin Z timing to E (combinational) has no cell_fall"
test static-stranger {function of a pin that is no input fails} -body {
    set folder [file join $scratch stranger_cells]
    file mkdir $folder
    spill [file join $folder probe_andnot.tcl] [string map {{"A & !B"} {"A & !C"}} $andnot]
    verilog::write_models $static_lib $folder [file join $scratch stranger_out]
} -returnCodes error -result "$static_lib: cell probe_andnot output Y: the function reads C, which is no input"
test static-icarus {delay stage in Icarus: Z follows E by the specify delays} -body {
    write_static $static_text
    set bench [spill [file join $scratch static_bench.v] {`timescale 1ns/1ps
module static_bench;
  reg E = 0;
  wire Z;
  sc16_dpdly_1 dut (.E(E), .Z(Z));
  initial begin
    #2 E = 1;
    #2 E = 0;
    #2 $finish;
  end
  always @(Z) if ($realtime > 1.0) $display("Z %b %.3f", Z, $realtime);
endmodule
}]
    set image [file join $scratch static.vvp]
    exec iverilog -g2012 -gspecify -o $image $bench [file join $scratch static_out sc16_dpdly_1.v] 2>@1
    lsearch -all -inline -regexp [split [exec vvp -n $image 2>@1] \n] {^Z }
} -result {{Z 1 2.820} {Z 0 4.540}}

# sc16_dpand2_1, with one evaluate pin E, and the inverter sc16_inv_2
set dpand2_lib [file join $cases verilog_dpand2.lib]
set dpand2_text [slurp $dpand2_lib]
set dpand2_cells [file join $scratch dpand2_cells]
file mkdir $dpand2_cells
foreach name {sc16_dpand2_1 sc16_inv_2} {
    file copy -force [file join $root char cells $name.tcl] $dpand2_cells
}

proc write_dpand2 {text} {
    global scratch dpand2_cells
    set lib [spill [file join $scratch dpand2.lib] $text]
    set out [file join $scratch dpand2_out]
    file delete -force $out
    verilog::write_models $lib $dpand2_cells $out
}

test dpand2-model {ports and evaluate logic of both rails} -body {
    write_dpand2 $dpand2_text
    set lines {}
    foreach line [split [slurp [file join $scratch dpand2_out sc16_dpand2_1.v]] \n] {
        if {[regexp {^\s*(module|input|output|reg|if|else|assign)} $line]} {
            lappend lines [string trim $line]
        }
    }
    return $lines
} -result [list "module sc16_dpand2_1 (A_T, A_F, B_T, B_F, E, X_T, X_F);" "input A_T, A_F, B_T, B_F, E;" \
    "output X_T, X_F;" "reg x_t = 1'b0, x_f = 1'b0;" \
    "if (!E) x_t = 1'b0;" "else if (A_T & B_T) x_t = 1'b1;" \
    "if (!E) x_f = 1'b0;" "else if ((A_F & (B_T | B_F)) | (A_T & B_F)) x_f = 1'b1;" \
    "assign X_T = x_t;" "assign X_F = x_f;"]
test dpand2-specify {evaluate, reset and data paths and the setups to E} -body {
    write_dpand2 $dpand2_text
    set lines {}
    foreach line [split [slurp [file join $scratch dpand2_out sc16_dpand2_1.v]] \n] {
        if {[regexp {=>|\$setup} $line]} {
            lappend lines [string trim $line]
        }
    }
    return $lines
} -result [list \
    "(posedge E => (X_T +: 1'b1)) = (0.2600, 0.1700);" \
    "(negedge E => (X_T +: 1'b0)) = (0.2600, 0.1700);" \
    "(posedge A_T => (X_T +: 1'b1)) = (0.2000, 0.2000);" \
    "(posedge B_T => (X_T +: 1'b1)) = (0.2100, 0.2100);" \
    "(posedge E => (X_F +: 1'b1)) = (0.2700, 0.1800);" \
    "(negedge E => (X_F +: 1'b0)) = (0.2700, 0.1800);" \
    "(posedge A_T => (X_F +: 1'b1)) = (0.2200, 0.2200);" \
    "(posedge A_F => (X_F +: 1'b1)) = (0.2300, 0.2300);" \
    "(posedge B_T => (X_F +: 1'b1)) = (0.2400, 0.2400);" \
    "(posedge B_F => (X_F +: 1'b1)) = (0.2500, 0.2500);" \
    "\$setup(A_T, posedge E, -0.0200);" \
    "\$setup(A_F, posedge E, -0.0050);" \
    "\$setup(B_T, posedge E, 0.0400);" \
    "\$setup(B_F, posedge E, 0.0700);"]
test dpand2-no-data-arc {missing data arc of B_F to X_F fails and writes nothing} -body {
    set out [file join $scratch dpand2_out]
    list [catch {write_dpand2 [in_pin $dpand2_text X_F {related_pin : "B_F"} {related_pin : "B_X"}]} message] \
        $message [glob -nocomplain -directory $out *]
} -result [list 1 "[file join $scratch dpand2.lib]: cell sc16_dpand2_1 pin X_F timing to B_F (combinational) is missing" {}]
test dpand2-no-setup {missing setup of B_T to E fails} -body {
    write_dpand2 [in_pin $dpand2_text B_T {related_pin : "E"} {related_pin : "EC"}]
} -returnCodes error -result "[file join $scratch dpand2.lib]: cell sc16_dpand2_1 pin B_T timing to E (setup_rising) is missing"
test dpand2-no-clock-arc {missing evaluate arc of X_T fails} -body {
    write_dpand2 [in_pin $dpand2_text X_T {timing_type : rising_edge} {timing_type : combinational}]
} -returnCodes error -result "[file join $scratch dpand2.lib]: cell sc16_dpand2_1 pin X_T timing to E (rising_edge) is missing"
test dpand2-negative-data-arc {data arc that is not positive unate fails} -body {
    write_dpand2 [in_pin $dpand2_text X_T {timing_sense : positive_unate} {timing_sense : negative_unate}]
} -returnCodes error -result "[file join $scratch dpand2.lib]: cell sc16_dpand2_1 pin X_T timing to A_T (combinational) is negative_unate, not positive_unate"
test inv-model {ports, assignment and path of the inverter} -body {
    write_dpand2 $dpand2_text
    set lines {}
    foreach line [split [slurp [file join $scratch dpand2_out sc16_inv_2.v]] \n] {
        if {[regexp {^\s*(module|input|output|assign|\()} $line]} {
            lappend lines [string trim $line]
        }
    }
    return $lines
} -result [list "module sc16_inv_2 (A, Y);" "input A;" "output Y;" "assign Y = !A;" "(A => Y) = (0.1100, 0.0900);"]
test inv-positive {inverter arc written as positive unate fails} -body {
    write_dpand2 [in_pin $dpand2_text Y {negative_unate} {positive_unate}]
} -returnCodes error -result "[file join $scratch dpand2.lib]: cell sc16_inv_2 pin Y timing to A (combinational) is positive_unate, not negative_unate"
test inv-missing {inverter missing from the Liberty fails} -body {
    write_dpand2 [string map {"cell (sc16_inv_2)" "cell (sc16_inv_1)"} $dpand2_text]
} -returnCodes error -result "[file join $scratch dpand2.lib]: no cell sc16_inv_2"
test dpand2-icarus {evaluation, hold, data arc and reset of dpand2 and the inverter edges in Icarus} -body {
    write_dpand2 $dpand2_text
    set image [file join $scratch dpand2.vvp]
    exec iverilog -g2012 -gspecify -o $image [file join $cases verilog_dpand2_hold.v] \
        {*}[glob -directory [file join $scratch dpand2_out] *.v] 2>@1
    lsearch -all -inline -regexp [split [exec vvp -n $image 2>@1] \n] {FAIL|verilog_dpand2_hold:}
} -result {{verilog_dpand2_hold: 0 errors}}

removeDirectory verilog_scratch
cleanupTests
