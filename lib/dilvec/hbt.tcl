namespace eval dilvec::hbt {
    variable boltzmann 1.380649e-23
    variable charge 1.602176634e-19
    variable zero_celsius 273.15
    variable model_file sg13g2_hbt_mod.lib
    variable corner_file cornerHBT.lib
}

# KIT MODEL CARD
# Returns the subcircuit parameters, the VBIC model card and the substrate
# network of npn13G2 as unevaluated expressions.
proc dilvec::hbt::card {kit_root} {
    variable model_file
    set path [file join [dilvec::kit::models $kit_root] $model_file]
    set name [dilvec::design::shown $path]
    set text [dilvec::kit::subckt $path npn13G2]

    set card [dict create file $name params {} model {}]
    foreach statement [dilvec::kit::statements $text] {
        switch -regexp -matchvar match -- $statement {
            {(?i)^\.param\s+(.*)$} {
                dict set card params [dict merge [dict get $card params] \
                    [dilvec::kit::assignments [lindex $match 1]]]
            }
            {(?i)^\.model\s+\S+\s+npn\s+(.*)$} {
                dict set card model [dilvec::kit::assignments [lindex $match 1]]
            }
            {(?i)^rsub\s} {
                dict set card rsub [dict get [dilvec::kit::assignments $statement] r]
            }
            {(?i)^csub\s} {
                dict set card csub [dict get [dilvec::kit::assignments $statement] c]
            }
        }
    }
    foreach part {rsub csub} {
        if {![dict exists $card $part]} {
            dilvec::fail "$name: npn13G2 has no $part"
        }
    }
    foreach key {re rbx rbi cje pe me fc cjc cjep pc mc cbco cbeo cjcp ps ms tf is nf ikf ver vef
                 rcx rci tnom ea xis xre xrb xrc tnf rth} {
        if {![dict exists $card model $key]} {
            dilvec::fail "$name: the npn13G2 model card has no $key"
        }
    }
    return $card
}

# vbic_* multipliers of one section of cornerHBT.lib (hbt_typ, hbt_wcs, hbt_bcs)
proc dilvec::hbt::multipliers {kit_root corner} {
    variable corner_file
    set path [file join [dilvec::kit::models $kit_root] $corner_file]
    set values [dilvec::kit::section_params $path hbt_$corner]
    set multipliers [dict filter $values key vbic_*]
    if {[dict size $multipliers] == 0} {
        dilvec::fail "[dilvec::design::shown $path]: section hbt_$corner sets no vbic_* parameter"
    }
    return $multipliers
}

# Model parameters evaluated for one emitter count, corner and temperature.
# temper is the circuit temperature in Celsius, as ngspice uses it in tf.
proc dilvec::hbt::device {card multipliers nx temp_c} {
    set variables [dict create]
    dict for {key text} [dict get $card params] {
        dict set variables $key [dilvec::kit::evaluate $text $variables]
    }
    dict set variables nx $nx
    set variables [dict merge $variables $multipliers [dict create temper $temp_c]]

    set device [dict create nx $nx temp_c $temp_c]
    dict for {key text} [dict get $card model] {
        if {[catch {dilvec::kit::evaluate $text $variables} value]} {
            dilvec::fail "[dict get $card file]: npn13G2 parameter $key: $value"
        }
        dict set device $key $value
    }
    foreach part {rsub csub} {
        dict set device $part [dilvec::kit::evaluate [dict get $card $part] $variables]
    }
    return $device
}

# HAND EQUATIONS
proc dilvec::hbt::kelvin {celsius} {
    variable zero_celsius
    return [expr {$celsius + $zero_celsius}]
}

proc dilvec::hbt::thermal_voltage {kelvin} {
    variable boltzmann
    variable charge
    return [expr {$boltzmann * $kelvin / $charge}]
}

proc dilvec::hbt::gm {ic kelvin} {
    return [expr {$ic / [thermal_voltage $kelvin]}]
}

proc dilvec::hbt::gm_eff {gm re} {
    return [expr {$gm / (1.0 + $gm * $re)}]
}

proc dilvec::hbt::cbe {cje tf gm} {
    return [expr {$cje + $tf * $gm}]
}

# Differential transconductance (ic1 - ic2)/vid of a pair with tail current tail
proc dilvec::hbt::pair_gm_eff {tail re kelvin} {
    return [gm_eff [gm [expr {$tail / 2.0}] $kelvin] $re]
}

# VBIC temperature law of a resistance
proc dilvec::hbt::resistance_at {value exponent kelvin tnom_c} {
    return [expr {$value * pow($kelvin / [kelvin $tnom_c], $exponent)}]
}

# JUNCTIONS
# Depletion capacitance with the linear continuation above fc times the
# built-in potential, as in the VBIC charge.
proc dilvec::hbt::junction_capacitance {c0 voltage potential grading fc} {
    if {$voltage < $fc * $potential} {
        return [expr {$c0 * pow(1.0 - $voltage / $potential, -$grading)}]
    }
    return [expr {$c0 * pow(1.0 - $fc, -1.0 - $grading) \
        * (1.0 - $fc * (1.0 + $grading) + $grading * $voltage / $potential)}]
}

# Depletion charge over the zero-bias capacitance, in volts
proc dilvec::hbt::junction_charge {voltage potential grading fc} {
    set knee [expr {$fc * $potential}]
    if {$voltage < $knee} {
        return [expr {$potential / (1.0 - $grading) * (1.0 - pow(1.0 - $voltage / $potential, 1.0 - $grading))}]
    }
    set below [expr {$potential / (1.0 - $grading) * (1.0 - pow(1.0 - $fc, 1.0 - $grading))}]
    return [expr {$below + pow(1.0 - $fc, -1.0 - $grading) \
        * ((1.0 - $fc * (1.0 + $grading)) * ($voltage - $knee) \
           + $grading / (2.0 * $potential) * ($voltage * $voltage - $knee * $knee))}]
}

# OPERATING POINT
# Collector current ic, base and collector at vb and vc, ambient temp_c.
# Follows the VBIC forward transport: Ic = Itf/qb with qb = q1 + Ic/ikf
# (reverse current neglected), nf and is at the device temperature, and the
# self-heating rise rth Ic VCE, which ngspice applies through the thermal node.
proc dilvec::hbt::operating_point {device ic temp_c vb vc} {
    dict with device {}
    set ambient [kelvin $temp_c]
    set nominal [kelvin $tnom]
    set temperature $ambient
    set vbei 0.8
    for {set pass 0} {$pass < 100} {incr pass} {
        set vt [thermal_voltage $temperature]
        set ratio [expr {$temperature / $nominal}]
        set nf_t [expr {$nf * (1.0 + ($temperature - $nominal) * $tnf)}]
        set is_t [expr {$is * pow(pow($ratio, $xis) * exp(-$ea * (1.0 - $ratio) / $vt), 1.0 / $nf_t)}]
        set re_t [resistance_at $re $xre $temperature $tnom]
        set rbx_t [resistance_at $rbx $xrb $temperature $tnom]
        set rbi_t [resistance_at $rbi $xrb $temperature $tnom]
        set rcx_t [resistance_at $rcx $xrc $temperature $tnom]
        set rci_t [resistance_at $rci $xrc $temperature $tnom]

        set vbci [expr {$vb - ($vc - $ic * ($rcx_t + $rci_t))}]
        set vbcx [expr {$vb - ($vc - $ic * $rcx_t)}]
        set q1 [expr {1.0 + [junction_charge $vbei $pe $me $fc] / $ver \
                          + [junction_charge $vbci $pc $mc $fc] / $vef}]
        set qb [expr {$q1 + $ic / $ikf}]
        set itf [expr {$ic * $qb}]
        set vbei [expr {$nf_t * $vt * log($itf / $is_t + 1.0)}]
        set vbe [expr {$vbei + $ic * $re_t}]
        set vce [expr {$vc - ($vb - $vbe)}]
        set heated [expr {$ambient + $rth * $ic * $vce}]
        if {abs($heated - $temperature) < 1e-9 && $pass > 2} break
        set temperature $heated
    }

    # Small-signal transconductance dIc/dVbei of Itf/qb
    set cje_v [junction_capacitance $cje $vbei $pe $me $fc]
    set ditf [expr {$itf / ($nf_t * $vt)}]
    set root [expr {sqrt($q1 * $q1 + 4.0 * $itf / $ikf)}]
    set dq1 [expr {$cje_v / $cje / $ver}]
    set dqb [expr {0.5 * (1.0 + $q1 / $root) * $dq1 + $ditf / $ikf / $root}]
    set gm_model [expr {$ditf / $qb - $itf * $dqb / ($qb * $qb)}]

    return [dict create \
        ic $ic temperature $temperature vt $vt \
        gm_ideal [gm $ic $ambient] gm $gm_model q1 $q1 qb $qb \
        vbei $vbei vbe $vbe ve [expr {$vb - $vbe}] vce $vce \
        re $re_t rbx $rbx_t rbi [expr {$rbi_t / $qb}] rb [expr {$rbx_t + $rbi_t / $qb}] rcx $rcx_t rci $rci_t \
        tf $tf cje $cje_v cbe [cbe $cje_v $tf $gm_model] cbeo $cbeo \
        cbc [junction_capacitance $cjc $vbci $pc $mc $fc] \
        cbcx [junction_capacitance $cjep $vbcx $pc $mc $fc] cbco $cbco \
        ccs [junction_capacitance $cjcp [expr {-$vc}] $ps $ms $fc] rsub $rsub csub $csub]
}

# A twin pair with its tail switched off: junctions near zero bias at the
# emitter, no current, base resistance unmodulated.
proc dilvec::hbt::off_point {device temp_c vb vc} {
    dict with device {}
    set temperature [kelvin $temp_c]
    set vbc [expr {$vb - $vc}]
    set rbx_t [resistance_at $rbx $xrb $temperature $tnom]
    set rbi_t [resistance_at $rbi $xrb $temperature $tnom]
    return [dict create \
        ic 0.0 temperature $temperature gm 0.0 re [resistance_at $re $xre $temperature $tnom] \
        rcx [resistance_at $rcx $xrc $temperature $tnom] rci [resistance_at $rci $xrc $temperature $tnom] \
        rbx $rbx_t rbi $rbi_t rb [expr {$rbx_t + $rbi_t}] \
        cje $cje cbe $cje cbeo $cbeo \
        cbc [junction_capacitance $cjc $vbc $pc $mc $fc] \
        cbcx [junction_capacitance $cjep $vbc $pc $mc $fc] cbco $cbco \
        ccs [junction_capacitance $cjcp [expr {-$vc}] $ps $ms $fc] rsub $rsub csub $csub]
}

# Total base-collector capacitance of one device
proc dilvec::hbt::cbc_total {point} {
    return [expr {[dict get $point cbc] + [dict get $point cbcx] + [dict get $point cbco]}]
}

# SMALL-SIGNAL TWO-PORT
# Hybrid-pi of one device with its emitter at signal ground, as in a pair
# under a differential drive. Nodes: 0 base pin, 1 collector pin, 2 and 3
# extrinsic and intrinsic base, 4 intrinsic emitter, 5 and 6 extrinsic and
# intrinsic collector. The collector resistances matter: at Nx = 2 they
# reach 52 ohm, and the swing they give the inner collector adds about
# 1.8 fF of Miller capacitance to the input.
proc dilvec::hbt::two_port {point omega} {
    set matrix [dilvec::vector::matrix 7]
    foreach {a b ohm} [list 0 2 [dict get $point rbx] 2 3 [dict get $point rbi] 4 -1 [dict get $point re] \
            1 5 [dict get $point rcx] 5 6 [dict get $point rci]] {
        dilvec::vector::stamp matrix $a $b [list [expr {1.0 / $ohm}] 0.0]
    }
    foreach {a b capacitance} [list 0 -1 [dict get $point cbeo] 0 1 [dict get $point cbco] \
            2 5 [dict get $point cbcx] 3 6 [dict get $point cbc] 3 4 [dict get $point cbe]] {
        dilvec::vector::stamp matrix $a $b [dilvec::vector::capacitor $omega $capacitance]
    }
    set substrate [list [expr {1.0 / [dict get $point rsub]}] [expr {$omega * [dict get $point csub]}]]
    dilvec::vector::stamp matrix 5 -1 [dilvec::vector::series \
        [dilvec::vector::capacitor $omega [dict get $point ccs]] $substrate]
    dilvec::vector::stamp_transconductance matrix 6 4 3 4 [dict get $point gm]

    # Unit voltage on one pin with the other at ground, inner nodes solved
    set inner {2 3 4 5 6}
    set reduced [lmap row $inner {lmap column $inner {lindex $matrix $row $column}}]
    set ports {}
    foreach driven {0 1} {
        set currents [lmap row $inner {dilvec::vector::scale [lindex $matrix $row $driven] -1.0}]
        set voltages [dilvec::vector::solve $reduced $currents]
        foreach pin {0 1} {
            set current [lindex $matrix $pin $driven]
            foreach row $inner voltage $voltages {
                set current [dilvec::vector::add $current [dilvec::vector::multiply [lindex $matrix $pin $row] $voltage]]
            }
            dict set ports y$pin$driven $current
        }
    }
    return [list [dict get $ports y00] [dict get $ports y01] [dict get $ports y10] [dict get $ports y11]]
}

# PATH
# Half circuit of one path under a differential drive vid behind source_ohm
# per side. The pair in use (on) and its twin with the tail off (off) share
# the base, and the twin's collector sits on the opposite load node, so its
# feedthrough cancels most of that of the pair in use. The other path is off.

# Path transconductance (ic1 - ic2)/vid with the collectors at signal ground
proc dilvec::hbt::path_gm {on off omega source_ohm} {
    lassign [two_port $on $omega] on11 on12 on21 on22
    lassign [two_port $off $omega] off11 off12 off21 off22
    set base [dilvec::vector::add [list [expr {1.0 / $source_ohm}] 0.0] [dilvec::vector::add $on11 $off11]]
    set ratio [dilvec::vector::inverse [dilvec::vector::scale $base $source_ohm]]
    return [dilvec::vector::multiply [dilvec::vector::subtract $on21 $off21] $ratio]
}

# Admittance of the collectors at one load node, differential, with the
# bases terminated in the source: the pair in use, its twin and the two
# devices of the other path
proc dilvec::hbt::load_admittance {on off omega source_ohm} {
    lassign [two_port $on $omega] on11 on12 on21 on22
    lassign [two_port $off $omega] off11 off12 off21 off22
    set base [dilvec::vector::add [list [expr {1.0 / $source_ohm}] 0.0] [dilvec::vector::add $on11 $off11]]
    set feedback [dilvec::vector::divide \
        [dilvec::vector::multiply [dilvec::vector::subtract $on21 $off21] [dilvec::vector::subtract $on12 $off12]] $base]
    set direct [dilvec::vector::add $on22 [dilvec::vector::scale $off22 3.0]]
    return [dilvec::vector::subtract $direct $feedback]
}
