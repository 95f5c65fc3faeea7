namespace eval dilvec::design {
    # key {type minimum maximum}
    variable schema {
        kit               {word}
        vcc_v             {number 1.0 3.6}
        vddl_v            {number 0.8 1.5}
        f_center_ghz      {number 1 300}
        f_low_ghz         {number 1 300}
        f_high_ghz        {number 1 300}
        f_step_ghz        {number 0.01 10}
        states            {integer 4 256}
        dac_bits          {integer 1 10}
        dac_full_scale_ma {number 0.1 20}
        base_bias_v       {number 0.7 3.0}
        nx_min            {integer 1 10}
        nx_max            {integer 1 10}
        source_ohm        {number 1 1000}
        poly_r_ohm        {number 1 10000}
        load_ohm          {number 1 1000}
        output_q          {number 0.5 20}
        collector_wiring_ff {number 0 500}
        collector_wiring_per_nx_ff {number 0 100}
        inductor_q        {number 1 200}
        inductor_srf_ghz  {number 1 2000}
        rppd_width_um     {number 0.1 100}
        poly_r_width_um   {number 0.1 100}
        poly_block_ff     {number 1 10000}
        poly_bias_ohm     {number 10 100000}
        poly_bias_width_um {number 0.1 100}
        poly_route_ohm    {number 0 100}
        emitter_node_ff   {number 0 1000}
        emitter_v         {number 0.2 1.5}
        dac_unit_overdrive_v {number 0.05 0.6}
        dac_unit_sigma_pct {number 0.1 10}
        dac_switch_corner {word}
        dac_quad_drop_v   {number 0.01 0.5}
        dac_bit_drop_v    {number 0.01 0.5}
        dac_route_ohm     {number 0 20}
        dac_switch_l_um   {number 0.13 10}
        dac_switch_finger_um {number 0.15 10}
        dac_quad_finger_um {number 0.15 10}
        dac_inverter_n_um {number 0.15 10}
        dac_inverter_p_um {number 0.15 10}
        dac_inverter_l_um {number 0.13 10}
        ref_ratio         {integer 2 64}
        ref_r_width_um    {number 0.4 20}
        ref_mirror_w_um   {number 1 500}
        ref_mirror_l_um   {number 0.45 20}
        ref_mirror_fingers {integer 1 64}
        ref_pull_w_um     {number 0.3 10}
        ref_pull_l_um     {number 0.45 100}
        ref_sense_w_um    {number 0.3 100}
        ref_sense_l_um    {number 0.45 20}
        ref_kick_w_um     {number 0.3 100}
        ref_kick_l_um     {number 0.45 20}
        bias_feed_units   {integer 1 16}
        bias_mirror_w_um  {number 1 500}
        bias_mirror_l_um  {number 0.45 20}
        bias_mirror_fingers {integer 1 64}
        bias_rb_width_um  {number 0.4 20}
        bias_divider_width_um {number 0.4 20}
        bias_divider_ua   {number 1 1000}
        bias_decouple_ff  {number 10 10000}
    }
}

# Paths in messages are shown from the current directory when they lie below it.
proc dilvec::design::shown {path} {
    set full [file normalize $path]
    set here [file normalize [pwd]]
    if {[string first $here/ $full] == 0} {
        return [string range $full [string length $here/] end]
    }
    return $path
}

proc dilvec::design::default_path {root} {
    return [file join $root design phase_shifter.tcl]
}

# The targets file runs in a safe interpreter stripped of every command
# except target, so that a stray command or substitution is an error.
proc dilvec::design::load {path} {
    variable schema
    set name [shown $path]
    if {![file readable $path]} {
        dilvec::fail "$name: design file not found"
    }
    set text [dilvec::read_text $path]

    set interpreter [interp create -safe]
    foreach command [interp eval $interpreter {info commands}] {
        interp hide $interpreter $command
    }
    foreach space [interp invokehidden $interpreter namespace children ::] {
        interp invokehidden $interpreter namespace delete $space
    }
    set values [dict create]
    interp alias $interpreter target {} dilvec::design::Target $name values
    # Caught inside, so that the error line counts in the targets file
    set failed [interp invokehidden $interpreter catch $text message options]
    if {$failed} {
        set message [interp invokehidden $interpreter set message]
        set options [interp invokehidden $interpreter set options]
    }
    interp delete $interpreter
    if {$failed} {
        if {[dict get $options -errorcode] eq "DILVEC"} {
            return -options $options $message
        }
        set number [dict get $options -errorline]
        set line [string trim [lindex [split $text \n] $number-1]]
        dilvec::fail "$name line $number: cannot read '$line' ($message)"
    }

    foreach key [dict keys $schema] {
        if {![dict exists $values $key]} {
            dilvec::fail "$name: target $key is missing"
        }
    }
    Check $name $values
    return $values
}

proc dilvec::design::Target {name variable args} {
    variable schema
    upvar 1 $variable values
    if {[llength $args] != 2} {
        set key [lindex $args 0]
        dilvec::fail "$name: target $key needs exactly a key and a value, got '[join $args]'"
    }
    lassign $args key value
    if {![dict exists $schema $key]} {
        dilvec::fail "$name: target $key is not a known target"
    }
    if {[dict exists $values $key]} {
        dilvec::fail "$name: target $key is given twice"
    }
    lassign [dict get $schema $key] type minimum maximum
    switch $type {
        number {
            if {![dilvec::is_number $value]} {
                dilvec::fail "$name: target $key must be a number, got '$value'"
            }
        }
        integer {
            if {![regexp {^[-+]?(0|[1-9][0-9]*)$} $value]} {
                dilvec::fail "$name: target $key must be an integer, got '$value'"
            }
        }
        word {
            if {![regexp {^[A-Za-z][A-Za-z0-9_.-]*$} $value]} {
                dilvec::fail "$name: target $key must be a single word, got '$value'"
            }
        }
    }
    if {$type ne "word" && ($value < $minimum || $value > $maximum)} {
        dilvec::fail "$name: target $key = $value lies outside $minimum to $maximum"
    }
    if {$type eq "number"} {
        set value [scan $value %g]
    }
    dict set values $key $value
}

# RELATIONS BETWEEN TARGETS
proc dilvec::design::Check {name values} {
    dict with values {}
    if {$nx_min > $nx_max} {
        dilvec::fail "$name: target nx_min = $nx_min exceeds nx_max = $nx_max"
    }
    if {!($f_low_ghz < $f_center_ghz && $f_center_ghz < $f_high_ghz)} {
        dilvec::fail "$name: target f_center_ghz = $f_center_ghz must lie between f_low_ghz and f_high_ghz"
    }
    if {$inductor_srf_ghz <= $f_center_ghz} {
        dilvec::fail "$name: target inductor_srf_ghz = $inductor_srf_ghz must lie above f_center_ghz"
    }
    if {$base_bias_v >= $vcc_v} {
        dilvec::fail "$name: target base_bias_v = $base_bias_v must lie below vcc_v"
    }
}
