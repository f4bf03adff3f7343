# ------------------------------------------------------------------------------
# run_logic.tcl  logic bench and reset test in Icarus
# ------------------------------------------------------------------------------

set params  rtl/gwarm_tt.params
set sources {rtl/gwarm.sv rtl/gwarm_ctrl.sv}
set benches {
    logic benches/logic/gwarm_logic_tb.sv failures
    reset benches/logic/gwarm_reset_tb.sv unknown_outputs
}

proc fail {message} {
    puts stderr "run_logic: $message"
    exit 1
}

if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set out $env(SIGNOFF_DIR)
} else {
    set out build/logic
}
file mkdir $out

# ------------------------------------------------------------------ inputs
foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not installed"
    }
}
foreach file [list $params {*}$sources {*}[lmap {name source figure} $benches {set source}]] {
    if {![file isfile $file]} {
        fail "$file is missing (run from the project root)"
    }
}

# ------------------------------------------------------------------ benches
foreach {name source figure} $benches {
    set image [file join $out $name.vvp]
    set log   [file join $out $name.log]

    if {[catch {exec iverilog -g2012 -o $image {*}$sources $source 2>@1} message]} {
        fail "compile of $source failed:\n$message"
    }

    set status [catch {exec vvp $image +params=$params > $log 2>@1} message]
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {$status != 0} {
        fail "run of $source failed:\n$text$message"
    }
    if {[regexp -line {^.*(VVP ERROR|FATAL|error:).*$} $text line]} {
        fail "run of $source reported an error: $line"
    }

    # Diagnostics to stderr, the figure alone to stdout
    set values {}
    foreach line [split $text \n] {
        if {[regexp "^$figure = (.*)\$" $line -> value]} {
            lappend values [string trim $value]
        } elseif {[regexp {^(logic|reset|gwarm): } $line]} {
            puts stderr $line
        }
    }
    if {[llength $values] != 1} {
        fail "$source printed $figure [llength $values] times, expected once"
    }
    set value [lindex $values 0]
    if {![string is digit -strict $value]} {
        fail "$source printed $figure = '$value', not a count"
    }
    puts "$figure = $value"
}
