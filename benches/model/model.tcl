# ------------------------------------------------------------------------------
# model.tcl  model parameters from the block benches' events
# ------------------------------------------------------------------------------

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] .. .. mpv mpv.tcl]

namespace eval model {
    variable parameter_names {
        vdd_v t_clk_start_ns t_done_start_ns t_setup_ns t_wl_rise_ns t_wl_fall_ns
        t_pulse0_ns t_pulse1_ns t_pulse2_ns t_pulse3_ns t_sae_ns t_done_ns
        i_cell_ua c_bl_ff offset_mv dv_ref_mv t_q_rise_ns t_q_fall_ns
        tau_sense_ns t_write_ns t_precharge_ns
    }

    # latch pairs of gwarm_sense whose threshold mismatch sets the offset,
    # each found by its kind, gate and channel nets, since an extracted
    # netlist renumbers its devices
    variable latch_devices {
        xnl1 {nmos slb {sl tail}}
        xnl2 {nmos sl  {slb tail}}
        xpl1 {pmos slb {sl vdd}}
        xpl2 {pmos sl  {slb vdd}}
    }
}

proc model::fail {message} {
    return -code error -errorcode {MODEL} $message
}

# ------------------------------------------------------------------------------
# Logs
# ------------------------------------------------------------------------------

# Every "name = value" line of a log, as name -> list of values in order.
# A line that names a figure but holds no number is an error.
proc model::figures {log source} {
    set result [dict create]
    foreach line [split $log \n] {
        if {![regexp {^\s*([A-Za-z][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            continue
        }
        if {![mpv::is_finite $value]} {
            fail "$source: '$name' is '$value', not a number"
        }
        dict lappend result $name $value
    }
    return $result
}

# The one value of a figure; an event that was not found (-1) is an error.
proc model::value {figures name source {event 1}} {
    if {![dict exists $figures $name]} {
        fail "$source printed no '$name'"
    }
    set values [dict get $figures $name]
    if {[llength $values] != 1} {
        fail "$source printed '$name' [llength $values] times"
    }
    set value [lindex $values 0]
    if {$event && $value < 0} {
        fail "$source did not find the event '$name'"
    }
    return $value
}

proc model::positive {value what} {
    if {!($value > 0)} {
        fail "$what is [format %.4g $value], it must be positive"
    }
    return $value
}

proc model::largest {values} {
    return [tcl::mathfunc::max {*}$values]
}

proc model::smallest {values} {
    return [tcl::mathfunc::min {*}$values]
}

# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

# Sequencer deck: clock to START, DONE to START, and the WLEN pulse at each
# trim code. Where two cycles give one delay, the longer is kept.
proc model::ctrl_parameters {figures} {
    set source "ctrl deck"
    set clock_start {}
    set done_start {}
    set result [dict create]
    foreach code {0 1 2 3} {
        foreach event {clk start_rise wlen_rise wlen_fall done start_fall} {
            set $event [value $figures c${code}_$event $source]
        }
        lappend clock_start [positive [expr {1e9 * ($start_rise - $clk)}] "clock to START at code $code"]
        lappend done_start  [positive [expr {1e9 * ($start_fall - $done)}] "DONE to START at code $code"]
        dict set result t_pulse${code}_ns [positive [expr {1e9 * ($wlen_fall - $wlen_rise)}] "WLEN pulse at code $code"]
    }
    dict set result t_clk_start_ns  [largest $clock_start]
    dict set result t_done_start_ns [largest $done_start]
    return $result
}

# Sense deck: two runs at different input differentials give the latch's
# regeneration time constant, tau = (t_small - t_large) / ln(dv_large / dv_small).
proc model::tau_sense {figures} {
    set source "sense delay deck"
    foreach name {sense_dv sense_delay} {
        if {![dict exists $figures $name] || [llength [dict get $figures $name]] != 2} {
            fail "$source must print '$name' twice"
        }
    }
    set runs {}
    foreach dv [dict get $figures sense_dv] delay [dict get $figures sense_delay] {
        positive $dv "sense input differential"
        positive $delay "sense delay"
        lappend runs [list $dv $delay]
    }
    set runs [lsort -real -index 0 $runs]
    lassign [lindex $runs 0] dv_small delay_small
    lassign [lindex $runs 1] dv_large delay_large
    if {$dv_large < 1.2 * $dv_small} {
        fail "$source: the two differentials [format %.4g $dv_small] V and [format %.4g $dv_large] V are too close"
    }
    set tau [expr {1e9 * ($delay_small - $delay_large) / log($dv_large / $dv_small)}]
    return [positive $tau "sense time constant (ns), from the delay at the smaller differential less that at the larger"]
}

# Path deck: the read of 1 (cycle 1) and of 0 (cycle 3), the two writes and
# the precharge after the write of 0.
proc model::path_parameters {figures i_cell_ua tau_ns} {
    set source "path deck"
    set result [dict create]

    # block delays, the longer of the two reads
    set delays [dict create t_setup_ns {} t_wl_rise_ns {} t_wl_fall_ns {} t_sae_ns {} t_done_ns {}]
    set reads [dict create]
    foreach cycle {1 3} {
        foreach event {start wlen_rise wlen_fall wl_rise wl_fall sae done q} {
            set $event [value $figures r${cycle}_$event $source]
        }
        set dv [value $figures r${cycle}_dv $source 0]
        dict lappend delays t_setup_ns   [positive [expr {1e9 * ($wlen_rise - $start)}] "START to WLEN, cycle $cycle"]
        dict lappend delays t_wl_rise_ns [positive [expr {1e9 * ($wl_rise - $wlen_rise)}] "WLEN to word-line rise, cycle $cycle"]
        dict lappend delays t_wl_fall_ns [positive [expr {1e9 * ($wl_fall - $wlen_fall)}] "WLEN to word-line fall, cycle $cycle"]
        dict lappend delays t_sae_ns     [positive [expr {1e9 * ($sae - $wlen_fall)}] "WLEN fall to SAE, cycle $cycle"]
        dict lappend delays t_done_ns    [positive [expr {1e9 * ($done - $wlen_fall)}] "WLEN fall to DONE, cycle $cycle"]

        # BL - BLB is positive on the read of 1 and negative on the read of 0
        set sign [expr {$cycle == 1 ? 1.0 : -1.0}]
        dict set reads $cycle [dict create \
            dv_mv  [positive [expr {1e3 * $sign * $dv}] "bit-line differential at SAE, cycle $cycle"] \
            on_ns  [positive [expr {1e9 * ($sae - $wl_rise)}] "word-line rise to SAE, cycle $cycle"] \
            q_ns   [positive [expr {1e9 * ($q - $sae)}] "SAE to Q, cycle $cycle"]]
    }
    dict for {name values} $delays {
        dict set result $name [largest $values]
    }

    # sense delays referred to the smaller differential
    set dv_ref [smallest [list [dict get $reads 1 dv_mv] [dict get $reads 3 dv_mv]]]
    dict set result dv_ref_mv $dv_ref
    foreach {cycle name} {1 t_q_rise_ns 3 t_q_fall_ns} {
        set read [dict get $reads $cycle]
        dict set result $name [expr {[dict get $read q_ns] + $tau_ns * log([dict get $read dv_mv] / $dv_ref)}]
    }

    # effective bit-line capacitance, the larger of the two reads
    set capacitances {}
    dict for {cycle read} $reads {
        lappend capacitances [expr {1e3 * $i_cell_ua * [dict get $read on_ns] / [dict get $read dv_mv]}]
    }
    dict set result c_bl_ff [largest $capacitances]

    # write time, the longer of the two writes
    set writes {}
    foreach level {1 0} {
        set wl   [value $figures w${level}_wl $source]
        set node [value $figures w${level}_node $source]
        lappend writes [positive [expr {1e9 * ($node - $wl)}] "write time of $level"]
    }
    dict set result t_write_ns [largest $writes]

    set pre_start [value $figures pre_start $source]
    set pre_bl    [value $figures pre_bl $source]
    dict set result t_precharge_ns [positive [expr {1e9 * ($pre_bl - $pre_start)}] "precharge restore"]
    return $result
}

proc model::cell_current {figures vdd} {
    set source "cell deck"
    set current [positive [value $figures i_cell_ua $source 0] "cell read current (uA)"]
    set qb [value $figures qb_end_v $source 0]
    if {$qb < 0.5 * $vdd} {
        fail "$source: the cell flipped during the read ([format %.3f $qb] V on qb)"
    }
    return $current
}

# Offset bound of the sense latch from the kit's threshold mismatch: three
# sigma of the difference of the NMOS pair and of the PMOS pair together.
# Fingers of one latch device add their widths.
# devices: name -> {kind w_um l_um drain gate source}; constants: kind -> A_VT (V um).
proc model::offset_mv {devices constants} {
    variable latch_devices
    set variance 0.0
    foreach {name role} $latch_devices {
        lassign $role kind gate channel
        set w 0.0
        set lengths {}
        dict for {device values} $devices {
            lassign $values device_kind device_w device_l drain device_gate source
            if {$device_kind eq $kind && $device_gate eq $gate
                    && [lsort [list $drain $source]] eq [lsort $channel]} {
                set w [expr {$w + [positive $device_w "$device width"]}]
                lappend lengths $device_l
            }
        }
        if {[llength $lengths] == 0} {
            fail "gwarm_sense has no latch device $name ($kind, gate $gate, channel [join $channel { to }])"
        }
        if {[llength [lsort -unique -real $lengths]] != 1} {
            fail "the fingers of latch device $name differ in length: [join $lengths {, }] um"
        }
        set l [lindex $lengths 0]
        if {![dict exists $constants $kind]} {
            fail "no mismatch constant for $kind"
        }
        set sigma [expr {[dict get $constants $kind] / sqrt($w * [positive $l "$name length"])}]
        set variance [expr {$variance + $sigma * $sigma}]
    }
    return [expr {3e3 * sqrt($variance)}]
}

# name -> {kind w_um l_um drain gate source} for the MOS instances of one
# subcircuit body, with names and nets in lower case
proc model::subcircuit_devices {body} {
    set devices [dict create]
    foreach line $body {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        set name [lindex $words 0]
        set kind ""
        set w ""
        set l ""
        foreach word [lrange $words 1 end] {
            if {[regexp {^sg13_lv_(nmos|pmos)$} $word -> kind]} {
                continue
            }
            regexp {^w=(.+)$} $word -> w
            regexp {^l=(.+)$} $word -> l
        }
        if {$kind ne "" && $w ne "" && $l ne "" && [llength $words] > 5} {
            lassign [lrange $words 1 3] drain gate source
            dict set devices $name [list $kind [expr {1e6 * [mpv::spice_number $w]}] \
                [expr {1e6 * [mpv::spice_number $l]}] $drain $gate $source]
        }
    }
    return $devices
}

# ------------------------------------------------------------------------------
# Parameter file and comparison
# ------------------------------------------------------------------------------

proc model::format_parameters {parameters header} {
    variable parameter_names
    set text ""
    foreach line $header {
        append text "# $line\n"
    }
    foreach name $parameter_names {
        if {![dict exists $parameters $name]} {
            fail "parameter $name was not extracted"
        }
        append text [format "%-16s %.6g\n" $name [dict get $parameters $name]]
    }
    return $text
}

# Percentage error of the model against the transistors, as a magnitude
proc model::access_error_pct {model_ns transistor_ns} {
    positive $model_ns "model access time (ns)"
    positive $transistor_ns "transistor access time (ns)"
    return [expr {100.0 * abs($model_ns - $transistor_ns) / $transistor_ns}]
}
