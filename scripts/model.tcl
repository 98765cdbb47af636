# ==========================================================================
# model.tcl  runner of the real-number model in model/
# ==========================================================================

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # names of model_params.txt, in the order the model reads them
    variable names {
        vdd bias_time mirror_vctl mirror_ivco mirror_iflt mirror_tau_vco
        mirror_tau_flt ota_itail ota_gm ota_gout c_master c_slave c_trim
        negres_amp negres_gm limiter_delay refbuf_delay pfd_reset icp_up
        icp_dn lf_r lf_c1 lf_c2 preset_v preset_time slave_k_in slave_k_damp
        slave_k_couple
    }
    variable tables {
        mirror_vctl mirror_ivco mirror_iflt ota_itail ota_gm ota_gout c_trim
        negres_amp negres_gm
    }
    variable stimulus_defaults {
        ramp 5e-6 ref_start 5e-6 ref_gap {} code 8 length 200e-6
        slave_scale 1.0 overrides {}
    }

    # lock rule of the transistors' lock bench
    variable max_skew    10e-9
    variable window_edge 0.8
    variable hold_time   30e-6
    variable measure     20e-6
}

# --------------------------------------------------------------------------
# Parameter file
# --------------------------------------------------------------------------

proc model::read_params {path} {
    variable names
    if {![file readable $path]} {
        error "model: no parameter file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set params [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*)$} $line -> name value]} {
            error "model: $path line $number is not 'name = value': $line"
        }
        if {$name ni $names} {
            error "model: $path line $number: unknown name '$name'"
        }
        if {[dict exists $params $name]} {
            error "model: $path line $number: '$name' given twice"
        }
        set values [regexp -all -inline {\S+} $value]
        if {[llength $values] == 0} {
            error "model: $path line $number: '$name' has no value"
        }
        foreach item $values {
            if {![measure::number $item]} {
                error "model: $path line $number: '$item' of '$name' is not a number"
            }
        }
        dict set params $name $values
    }
    model::check $params
    return $params
}

proc model::write_params {path params} {
    variable names
    model::check $params
    set channel [open $path w]
    foreach name $names {
        puts $channel "$name = [join [dict get $params $name] { }]"
    }
    close $channel
    return $path
}

# Every name present and numeric, scalars single, tables of matching
# lengths and ascending where they are looked up.
proc model::check {params} {
    variable names
    variable tables
    foreach name $names {
        if {![dict exists $params $name]} {
            error "model: parameter '$name' is missing"
        }
        set values [dict get $params $name]
        if {[llength $values] == 0} {
            error "model: parameter '$name' has no value"
        }
        foreach value $values {
            if {![measure::number $value]} {
                error "model: '$value' of '$name' is not a number"
            }
        }
        if {$name ni $tables && [llength $values] != 1} {
            error "model: '$name' holds [llength $values] values, not one"
        }
    }
    foreach name [dict keys $params] {
        if {$name ni $names} {
            error "model: unknown parameter '$name'"
        }
    }
    foreach group {{mirror_vctl mirror_ivco mirror_iflt} {ota_itail ota_gm ota_gout} {negres_amp negres_gm}} {
        set axis [lindex $group 0]
        set count [llength [dict get $params $axis]]
        if {$count < 2} {
            error "model: '$axis' needs at least two values"
        }
        foreach name [lrange $group 1 end] {
            if {[llength [dict get $params $name]] != $count} {
                error "model: '$name' holds [llength [dict get $params $name]] values, '$axis' $count"
            }
        }
        set previous ""
        foreach value [dict get $params $axis] {
            if {$previous ne "" && $value <= $previous} {
                error "model: '$axis' is not ascending at $value"
            }
            set previous $value
        }
    }
    if {[llength [dict get $params c_trim]] != 16} {
        error "model: 'c_trim' holds [llength [dict get $params c_trim]] values, not 16"
    }
    set vdd [dict get $params vdd]
    set vctl [dict get $params mirror_vctl]
    if {[lindex $vctl 0] > 0.6 || [lindex $vctl end] < $vdd - 0.6} {
        error "model: 'mirror_vctl' covers [lindex $vctl 0] to [lindex $vctl end] V, not 0.6 V to vdd - 0.6 V"
    }
    foreach name {vdd c_master c_slave lf_r lf_c1 lf_c2} {
        if {[dict get $params $name] <= 0} {
            error "model: '$name' is [dict get $params $name], not positive"
        }
    }
}

# --------------------------------------------------------------------------
# Compiling and running the model
# --------------------------------------------------------------------------

# Input of the model: "name count values", block figures then stimulus
proc model::write_input {path params settings} {
    variable names
    set channel [open $path w]
    foreach name $names {
        set values [dict get $params $name]
        puts $channel "$name [llength $values] [join $values { }]"
    }
    foreach {name value} $settings {
        puts $channel "$name 1 $value"
    }
    close $channel
}

proc model::compile {directory} {
    variable root
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            error "model: Icarus ($tool) is not installed"
        }
    }
    set sources [list [file join $root model model_params.sv]]
    foreach source [lsort [glob -directory [file join $root model] *.sv]] {
        if {[file tail $source] ne "model_params.sv"} {
            lappend sources $source
        }
    }
    set image [file join $directory ometune.vvp]
    if {[catch {exec iverilog -g2012 -o $image {*}$sources 2>@1} output]} {
        error "model: iverilog failed: $output"
    }
    return $image
}

# Runs the image; returns {name value} pairs of its "name = value" lines.
proc model::simulate {image arguments} {
    if {[catch {exec vvp -n $image {*}$arguments 2>@1} output]} {
        error "model: vvp failed: $output"
    }
    if {[regexp {(?i)fatal|error} $output]} {
        error "model: the model stopped: $output"
    }
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} [string trim $line] -> name value]} {
            if {![measure::number $value]} {
                error "model: $name = '$value' is not a number"
            }
            dict set figures $name $value
        }
    }
    if {![dict exists $figures end_us]} {
        error "model: the model printed no result: $output"
    }
    return $figures
}

proc model::merged {params overrides} {
    variable names
    foreach {name value} $overrides {
        if {$name ni $names} {
            error "model: override of unknown parameter '$name'"
        }
        dict set params $name $value
    }
    model::check $params
    return $params
}

proc model::code_check {code} {
    if {![string is integer -strict $code] || $code < 0 || $code > 15} {
        error "model: trim code '$code' is not 0 to 15"
    }
}

# --------------------------------------------------------------------------
# Interface
# --------------------------------------------------------------------------

proc model::run {params stimulus directory} {
    variable stimulus_defaults
    variable max_skew
    variable window_edge
    variable hold_time
    variable measure

    # ---- stimulus and parameters
    set settings $stimulus_defaults
    foreach {key value} $stimulus {
        if {![dict exists $stimulus_defaults $key]} {
            error "model: unknown stimulus '$key'"
        }
        dict set settings $key $value
    }
    set params [model::merged $params [dict get $settings overrides]]
    set code [dict get $settings code]
    model::code_check $code
    foreach key {ramp ref_start length slave_scale} {
        if {![measure::number [dict get $settings $key]] || [dict get $settings $key] < 0} {
            error "model: stimulus $key '[dict get $settings $key]' is not a positive number"
        }
    }
    set gap [dict get $settings ref_gap]
    if {[llength $gap] == 0} {
        set gap {0 0}
    }
    if {[llength $gap] != 2 || ![measure::number [lindex $gap 0]] || ![measure::number [lindex $gap 1]]} {
        error "model: ref_gap '$gap' is not {start length}"
    }

    # ---- transient
    file mkdir $directory
    set directory [file normalize $directory]
    set input [file join $directory model.in]
    model::write_input $input $params [list \
        ramp           [dict get $settings ramp] \
        ref_start      [dict get $settings ref_start] \
        ref_gap_start  [lindex $gap 0] \
        ref_gap_length [lindex $gap 1] \
        code           $code \
        length         [dict get $settings length] \
        slave_scale    [dict get $settings slave_scale] \
        slave_only     0 \
        hold_vctl      0]
    set record [file join $directory record.dat]
    set ref_path [file join $directory ref_edges.dat]
    set fb_path [file join $directory fb_edges.dat]
    set image [model::compile $directory]
    set figures [model::simulate $image [list +input=$input +record=$record \
                                             +ref_edges=$ref_path +fb_edges=$fb_path]]

    # ---- lock and the last 20 us, as the lock bench judges them
    set table [measure::read_table $record]
    set times [measure::column $table time]
    set vctl [measure::column $table vctl]
    set ref_edges [measure::column [measure::read_table $ref_path 0] time]
    set feedback_edges [measure::column [measure::read_table $fb_path 0] time]
    set stop [lindex $times end]
    set start [expr {$stop - $measure}]
    set vdd [dict get $params vdd]

    set result [dict create end_us [dict get $figures end_us] record $record \
                    ref_edges $ref_path fb_edges $fb_path]
    if {[catch {measure::lock_time $ref_edges $feedback_edges $times $vctl $max_skew \
                    $window_edge [expr {$vdd - $window_edge}] $hold_time} locked]} {
        dict set result no_lock $locked
    } else {
        dict set result t_lock_us [expr {$locked * 1e6}]
    }
    set vctl_held [measure::mean $times $vctl $start $stop]
    dict set result vctl_v $vctl_held
    set amplitude [measure::mean $times [measure::column $table amplitude] $start $stop]
    dict set result vco_amp_mv [expr {$amplitude * 1e3}]

    # ---- slave at the held vctl
    set slave [model::slave $params $vctl_held $code [dict get $settings slave_scale] $directory]
    foreach key {fc_mhz bw_mhz att1m_db} {
        dict set result $key [dict get $slave $key]
    }
    return $result
}

# The slave alone at a held vctl: no transient, one sweep of its response.
proc model::slave {params vctl code slave_scale {directory ""}} {
    model::check $params
    model::code_check $code
    foreach value [list $vctl $slave_scale] {
        if {![measure::number $value]} {
            error "model: '$value' is not a number"
        }
    }
    set scratch 0
    if {$directory eq ""} {
        set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
        set directory [file join $base model_slave_[pid]_[clock clicks]]
        set scratch 1
    }
    file mkdir $directory
    set directory [file normalize $directory]
    set input [file join $directory slave.in]
    model::write_input $input $params [list ramp 5e-6 ref_start 5e-6 ref_gap_start 0 \
        ref_gap_length 0 code $code length 0 slave_scale $slave_scale slave_only 1 \
        hold_vctl $vctl]
    set failed [catch {
        set image [model::compile $directory]
        model::simulate $image [list +input=$input]
    } figures]
    if {$scratch} {
        file delete -force $directory
    }
    if {$failed} {
        error $figures
    }
    set result [dict create]
    foreach key {fc_mhz bw_mhz att1m_db peak_db gain_low_db gain_high_db} {
        if {![dict exists $figures $key]} {
            error "model: the slave printed no $key"
        }
        dict set result $key [dict get $figures $key]
    }
    return $result
}
