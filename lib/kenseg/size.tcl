# Sizing

namespace eval kenseg::size {
    variable corners {tt ss ff}
    variable temperatures {-40 27 125}

    # Tail DAC, code 0 to 63 over 0.65 to 1.35 of nominal
    variable codes 64
    variable scale_low 0.65
    variable scale_high 1.35

    # Rules
    variable r_min 3.0
    variable code_guard 8
    variable margin_min 0.050

    # Module as drawn
    variable pair_length 4
    variable pair_fingers 2
    variable load_width 4
    variable load_length 2
    variable tail_units 4
    variable follower_length 1
    variable follower_current 2e-6
    variable follower_widths {1 2 4 8 16}
    variable follower_headroom 0.2
    variable chains {psf nsf {nsf psf} {psf psf} {nsf nsf}}

    # Planning figures for the supply row
    variable bias_cell_current 40e-6
    variable ladder_current 6e-6
    variable reference_current 4e-6

    # Area allowances in um2 for the parts not drawn yet
    # Tail and reference DACs, per segment
    variable dac_area 800.0
    # Ladder, taps and filter capacitors
    variable ladder_area 2000.0
    # Bias distribution, pins, supply straps and spacing
    variable routing_area 8000.0

    # Reference DAC: converters drawn from the module samples, and the unit mismatch assumed until the units are drawn
    variable refdac_draws 4000
    variable refdac_seed 1
    variable refdac_unit_sigma 0.02
}

# Device figures at one condition, beta scaled to a width
proc kenseg::size::device {corner temp name {width {}} {length {}}} {
    set entry [dict get $kenseg::devices $corner $temp $name]
    if {$width ne {}} {
        dict set entry beta [expr {[dict get $entry kp] * $width / $length}]
    }
    return $entry
}

# Bias law of the tail reference, PTAT to the power 1.75
proc kenseg::size::ptat {temp} {
    expr {(($temp + 273.15) / 300.15) ** 1.75}
}

# Tail DAC scale of a code
proc kenseg::size::scale {code} {
    variable codes
    variable scale_low
    variable scale_high
    expr {$scale_low + ($scale_high - $scale_low) * $code / ($codes - 1.0)}
}

# Code nearest to a scale, or {} when the DAC cannot reach it
proc kenseg::size::code_for {wanted} {
    variable codes
    variable scale_low
    variable scale_high
    set code [expr {round(($wanted - $scale_low) / ($scale_high - $scale_low) * ($codes - 1))}]
    if {$code < 0 || $code >= $codes} {
        return {}
    }
    return $code
}

# Shift of a follower chain applied to a voltage
proc kenseg::size::shifted {chain widths vin corner temp} {
    variable follower_length
    variable follower_current
    set v $vin
    foreach kind $chain width $widths {
        set entry [device $corner $temp $kind $width $follower_length]
        if {$kind eq "psf"} {
            set v [expr {$v + [kenseg::eq::psf_shift [dict get $entry vt0] [dict get $entry beta] $follower_current]}]
        } else {
            set v [expr {$v - [kenseg::eq::nsf_shift $v [dict get $entry vt0] [dict get $entry gamma] \
                $kenseg::phi [dict get $entry beta] $follower_current]}]
        }
    }
    return $v
}

# Small-signal gain of a follower chain
proc kenseg::size::chain_gain {chain widths vin corner temp} {
    set gain 1.0
    set v $vin
    foreach kind $chain width $widths {
        set next [shifted [list $kind] [list $width] $v $corner $temp]
        if {$kind eq "nsf"} {
            set entry [device $corner $temp nsf]
            set share [kenseg::eq::gmb_share [dict get $entry gamma] $kenseg::phi $next]
            set gain [expr {$gain * [kenseg::eq::follower_gain 1.0 $share]}]
        }
        set v $next
    }
    return $gain
}

# Window of the pair at one condition and tail current
# Both ends carry the body effect of the pair at its own source voltage.
proc kenseg::size::window {itail pair_beta vdd corner temp} {
    variable tail_units
    variable load_width
    variable load_length
    set pair [device $corner $temp pair]
    set tail [device $corner $temp tail]
    set load [device $corner $temp load $load_width $load_length]
    set beta1 [expr {$tail_units * [dict get $tail beta]}]
    set vt0 [dict get $pair vt0]
    set gamma [dict get $pair gamma]

    # Find the lower end, source at the tail saturation edge
    set source [expr {sqrt($itail / $beta1)}]
    set vt2 [kenseg::eq::threshold $vt0 $gamma $kenseg::phi $source]
    set low [kenseg::eq::vmin $itail $beta1 $pair_beta $vt2]

    # Find the upper end, source one Vgs below the gate
    set vt2 $vt0
    for {set step 0} {$step < 40} {incr step} {
        set high [kenseg::eq::vmax $itail [dict get $load beta] [dict get $load vt0] $vt2 $vdd]
        set source [expr {$high - $vt2 - sqrt($itail / (2.0 * $pair_beta))}]
        set vt2 [kenseg::eq::threshold $vt0 $gamma $kenseg::phi $source]
    }
    set high [kenseg::eq::vmax $itail [dict get $load beta] [dict get $load vt0] $vt2 $vdd]
    return [list $low $high]
}

# Tail current that gives a slope at one condition
proc kenseg::size::tail_for {slope pair_beta gain corner temp} {
    set ratio [dict get [device $corner $temp pair] gm_ratio]
    set device_slope [expr {$slope / ($gain * $ratio)}]
    expr {2.0 * $device_slope ** 2 / $pair_beta}
}

# Check r over the reachable code and the guard codes either side
# Returns {} or the refusal text.
proc kenseg::size::check_r {segment corner temp code reference icut} {
    variable r_min
    variable code_guard
    variable codes
    set first [expr {max(0, $code - $code_guard)}]
    set last [expr {min($codes - 1, $code + $code_guard)}]
    for {set each $first} {$each <= $last} {incr each} {
        set r [expr {$reference * [scale $each] / $icut}]
        if {$r < $r_min} {
            return [format "segment %d at %s %s C: r is %.2f at tail code %d (trim code %d), below %.0f" \
                $segment $corner $temp $r $each $code $r_min]
        }
    }
    return {}
}

# Check one window margin
proc kenseg::size::check_margin {segment corner temp margin} {
    variable margin_min
    if {$margin < $margin_min} {
        return [format "segment %d at %s %s C: window margin %.1f mV, below %.0f mV" \
            $segment $corner $temp [expr {$margin * 1e3}] [expr {$margin_min * 1e3}]]
    }
    return {}
}

# Check a planned figure against its row
proc kenseg::size::check_row {what value limit unit worst} {
    if {$value > $limit} {
        return [format "planned %s %.1f %s at %s exceeds its row of %.1f %s" $what $value $unit $worst $limit $unit]
    }
    return {}
}

# Margin of one placement at one condition
# The follower sources need headroom to their bias sources, so a chain that leaves less counts as negative margin.
# Tail current a condition needs for the target slope, and the code that gives it
proc kenseg::size::needed_tail {chain width centre pair_beta pair_kp_nominal slope itail corner temp {gain {}}} {
    if {$gain eq {}} {
        set gain [chain_gain $chain $width $centre $corner $temp]
    }
    set beta [expr {$pair_beta * [dict get [device $corner $temp pair] kp] / $pair_kp_nominal}]
    set needed [tail_for $slope $beta $gain $corner $temp]
    set reference [expr {$itail * [ptat $temp]}]
    return [list $needed $reference [code_for [expr {$needed / $reference}]] $beta]
}

proc kenseg::size::placement_margin {centre half chain width itail pair_beta vdd corner temp} {
    variable follower_headroom
    set reference [shifted $chain $width $centre $corner $temp]
    set low_edge [shifted $chain $width [expr {$centre - $half}] $corner $temp]
    set high_edge [shifted $chain $width [expr {$centre + $half}] $corner $temp]
    lassign [window $itail $pair_beta $vdd $corner $temp] low high
    set margin [expr {min($low_edge - $low, $high - $high_edge)}]
    set top [expr {$vdd - $follower_headroom - $high_edge}]
    set bottom [expr {$low_edge - $follower_headroom}]
    if {[lsearch $chain psf] >= 0} {
        set margin [expr {min($margin, $top)}]
    }
    if {[lsearch $chain nsf] >= 0} {
        set margin [expr {min($margin, $bottom)}]
    }
    return [list $margin $reference]
}

# Follower chains with a width for every follower
proc kenseg::size::candidates {} {
    variable chains
    variable follower_widths
    set list [list]
    foreach chain $chains {
        if {[llength $chain] == 1} {
            foreach width $follower_widths {
                lappend list $chain [list $width]
            }
        } else {
            foreach first $follower_widths {
                foreach second $follower_widths {
                    lappend list $chain [list $first $second]
                }
            }
        }
    }
    return $list
}

# Result of the placement study, checked against the segment count
# Every segment must be placed by the study or named in one of its refusals.
proc kenseg::size::study {path count} {
    if {[catch {kenseg::params::read $path {placement refusals supply_ua}} study]} {
        error "placement: $study"
    }
    set placement [dict get $study placement]
    for {set index 1} {$index <= $count} {incr index} {
        if {[dict exists $placement $index]} {
            foreach key {kind group tap gain margins margin_mv} {
                if {![dict exists $placement $index $key]} {
                    error "placement: segment $index of $path has no $key"
                }
            }
            continue
        }
        if {[lsearch -glob [dict get $study refusals] "segment $index:*"] < 0} {
            error "placement: $path neither places nor refuses segment $index"
        }
    }
    foreach index [dict keys $placement] {
        if {![string is integer -strict $index] || $index < 1 || $index > $count} {
            error "placement: $path places segment $index of $count"
        }
    }
    return $study
}

# Drawn cell areas, one cell and its area in um2 a line
proc kenseg::size::read_areas {path} {
    if {![file readable $path]} {
        error "areas: missing area table $path"
    }
    set handle [open $path]
    set lines [split [read $handle] "\n"]
    close $handle
    set areas [dict create]
    set row 0
    foreach line $lines {
        incr row
        set line [string trim $line]
        if {$line eq "" || [string match "#*" $line]} {
            continue
        }
        if {[catch {llength $line} fields] || $fields != 2} {
            error "areas: $path line $row is not a cell and its area"
        }
        lassign $line cell area
        if {![string is double -strict $area] || [regexp -nocase {nan|inf} $area] || $area <= 0} {
            error "areas: $path line $row gives $cell the area '$area'"
        }
        if {[dict exists $areas $cell]} {
            error "areas: $path line $row lists $cell a second time"
        }
        dict set areas $cell $area
    }
    if {![dict size $areas]} {
        error "areas: $path lists no cells"
    }
    return $areas
}

# Area of one cell from the table
proc kenseg::size::cell_area {areas path cell} {
    if {![dict exists $areas $cell]} {
        error "areas: $path has no area for $cell"
    }
    dict get $areas $cell
}

# Largest drawn cell whose name matches a pattern
proc kenseg::size::largest_cell {areas path pattern} {
    set largest {}
    foreach cell [lsort [dict keys $areas $pattern]] {
        if {$largest eq {} || [dict get $areas $cell] > [dict get $areas $largest]} {
            set largest $cell
        }
    }
    if {$largest eq {}} {
        error "areas: $path has no cell $pattern"
    }
    return $largest
}

# Planned area from the drawn cells and the allowances
# A segment that no study places still has its shifters, so it is counted with the largest drawn input and
# reference cell. Returns the split, the total and the segments counted that way.
proc kenseg::size::planned_area {areas path count study} {
    variable dac_area
    variable ladder_area
    variable routing_area

    # Collect the shifter cells of the placed segments, one input cell per group
    set groups [dict create]
    set cells [list]
    set unplaced [list]
    for {set index 1} {$index <= $count} {incr index} {
        if {$study eq {} || ![dict exists $study placement $index]} {
            lappend unplaced $index
            continue
        }
        set kind [dict get $study placement $index kind]
        set group [dict get $study placement $index group]
        if {[dict exists $groups $group] && [dict get $groups $group] ne $kind} {
            error "placement: group $group holds the kinds [dict get $groups $group] and $kind"
        }
        dict set groups $group $kind
        lappend cells shref_$kind
    }
    dict for {group kind} $groups {
        lappend cells shin_$kind
    }

    # Stand in the largest drawn cells for the unplaced segments
    set input {}
    set reference {}
    if {[llength $unplaced]} {
        set input [largest_cell $areas $path shin_*]
        set reference [largest_cell $areas $path shref_*]
        foreach index $unplaced {
            lappend cells $input $reference
        }
    }

    # Sum modules, shifter cells and allowances
    set modules [expr {$count * [cell_area $areas $path module]}]
    set shifters 0.0
    foreach cell $cells {
        set shifters [expr {$shifters + [cell_area $areas $path $cell]}]
    }
    set allowances [expr {$count * $dac_area + $ladder_area + $routing_area}]
    dict create \
        total [expr {$modules + $shifters + $allowances}] \
        modules $modules \
        shifter_cells $shifters \
        allowances $allowances \
        largest_for $unplaced \
        largest_cells [list $input $reference]
}

# Progress line, kept quiet on a trial run
proc kenseg::size::say {text} {
    variable quiet
    if {![info exists quiet] || !$quiet} {
        puts $text
    }
}

# Lowest r, in steps of 0.1, that holds the r rule at every condition
# The trimmed code does not depend on r, because the pair is resized with it, so one trial run sets it.
proc kenseg::size::lowest_r {options} {
    variable quiet
    variable r_min
    variable code_guard
    set quiet 1
    set trial [run [dict replace $options r 5.0]]
    set quiet 0
    set least 1e9
    foreach segment [dict get $trial segment] {
        dict for {condition code} [dict get $segment trim_codes] {
            if {$code eq "none"} {
                continue
            }
            set temp [lindex [split $condition ,] 1]
            set factor [expr {[ptat $temp] * [scale [expr {max(0, $code - $code_guard)}]]}]
            set least [expr {min($least, $factor)}]
        }
    }
    expr {ceil(10.0 * $r_min / $least - 1e-9) / 10.0}
}

# Size a configuration
# Returns a dict with the sizing and a list of refusals.
proc kenseg::size::run {options} {
    variable corners
    variable temperatures
    variable pair_length
    variable pair_fingers
    variable follower_widths
    variable follower_current
    variable follower_length
    variable chains
    variable tail_units
    variable margin_min

    set function [dict get $options fn]
    lassign [dict get $options vin] vlow vhigh
    set count [dict get $options segments]
    set vdd [dict get $options vdd]
    set icut [dict get $options icut]
    set r [dict get $options r]
    if {$r eq "auto"} {
        set r [lowest_r $options]
    }
    set itail [expr {$r * $icut}]
    say [format "size: r %.1f, Itail %.2f uA, Icut %.3f uA at tt, 27 C" $r [expr {$itail * 1e6}] [expr {$icut * 1e6}]]
    set refusals [list]

    # Place breakpoints at equal output steps, moved along the input to lower the inherent error
    variable fits
    set key [list $function $vlow $vhigh $vdd $count]
    if {![info exists fits] || ![dict exists $fits $key]} {
        dict set fits $key [kenseg::target::fitted $function $vlow $vhigh $vdd $count]
    }
    set points [dict get $fits $key]
    set inherent [kenseg::target::inherent_error $function $points $vlow $vhigh $vdd output]
    set inherent_input [kenseg::target::inherent_error $function $points $vlow $vhigh $vdd input]
    say [format "size: %s target, %d segments, inherent error %.3f%% of output swing, %.3f%% of input range" \
        $function $count [expr {100 * $inherent}] [expr {100 * $inherent_input}]]

    set segments [list]
    set study {}
    if {[dict exists $options placement] && [dict get $options placement] ne {}} {
        set study [study [dict get $options placement] $count]
        foreach refusal [dict get $study refusals] {
            lappend refusals "placement study, $refusal"
        }
        say "size: placement from [file tail [dict get $options placement]]"
    }
    set reference_supply 0.0
    set pair_kp_nominal [dict get [device tt 27 pair] kp]
    set worst_tail 0.0
    set worst_tail_at {}
    set followers 0
    for {set index 1} {$index <= $count} {incr index} {
        set left [lindex $points $index-1]
        set right [lindex $points $index]
        set centre [expr {($left + $right) / 2.0}]
        set width [expr {$right - $left}]
        set slope [expr {2.0 * $icut / $width}]
        set half [expr {$width / 2.0}]

        # Sweep chains and follower widths, keep the best worst-case margin
        set best {}
        foreach {chain follower_width} [candidates] {
            set gain [chain_gain $chain $follower_width $centre tt 27]
            set pair_beta [expr {2.0 * ($slope / ($gain * [dict get [device tt 27 pair] gm_ratio])) ** 2 / $itail}]
            set worst 1e9
            set margins [dict create]
            set levels [dict create]
            foreach corner $corners {
                foreach temp $temperatures {
                    lassign [needed_tail $chain $follower_width $centre $pair_beta $pair_kp_nominal $slope $itail $corner $temp] needed reference code beta_here
                    set trimmed [expr {$code eq {} ? $needed : $reference * [scale $code]}]
                    lassign [placement_margin $centre $half $chain $follower_width $trimmed $beta_here $vdd $corner $temp] margin level
                    dict set margins $corner,$temp $margin
                    dict set levels $corner,$temp $level
                    set worst [expr {min($worst, $margin)}]
                }
            }
            set score [expr {$worst >= $margin_min ? 1 : 0}]
            set better 0
            if {$best eq {}} {
                set better 1
            } else {
                lassign $best best_score best_worst best_chain
                if {$score > $best_score} {
                    set better 1
                } elseif {$score == $best_score && $score == 1 && [llength $chain] < [llength $best_chain]} {
                    set better 1
                } elseif {$score == $best_score && ($score == 0 || [llength $chain] == [llength $best_chain]) && $worst > $best_worst} {
                    set better 1
                }
            }
            if {$better} {
                set best [list $score $worst $chain $follower_width $pair_beta $margins $levels]
            }
        }
        lassign $best score worst chain follower_width pair_beta margins levels

        # Take the study's shifter, gain and margins where it places the segment
        set gain {}
        set shifter {}
        if {$study ne {} && [dict exists $study placement $index]} {
            set shifter [dict get $study placement $index]
            set gain [dict get $shifter gain]
            set chain [dict get $shifter kind]
            set pair_beta [expr {2.0 * ($slope / ($gain * [dict get [device tt 27 pair] gm_ratio])) ** 2 / $itail}]
            set margins [dict map {condition value} [dict get $shifter margins] {expr {$value * 1e-3}}]
            set worst [expr {[dict get $shifter margin_mv] * 1e-3}]
            set reference_supply [expr {$reference_supply + 1e-6 * [kenseg::shifters::supply $chain reference]}]
        }

        # Trim codes, r and window checks at every condition
        set codes_at [dict create]
        set r_at [dict create]
        foreach corner $corners {
            foreach temp $temperatures {
                lassign [needed_tail $chain $follower_width $centre $pair_beta $pair_kp_nominal $slope $itail $corner $temp $gain] needed reference code
                if {$code eq {}} {
                    lappend refusals [format "segment %d at %s %s C: the tail trim cannot reach the target gm (needs %.2f of nominal)" \
                        $index $corner $temp [expr {$needed / $reference}]]
                    dict set codes_at $corner,$temp none
                    continue
                }
                dict set codes_at $corner,$temp $code
                set trimmed [expr {$reference * [scale $code]}]
                dict set r_at $corner,$temp [format %.2f [expr {$trimmed / $icut}]]
                if {$trimmed > $worst_tail} {
                    set worst_tail $trimmed
                    set worst_tail_at "$corner $temp C"
                }
                set refusal [check_r $index $corner $temp $code $reference $icut]
                if {$refusal ne {}} {
                    lappend refusals $refusal
                }
                # The study's refusals stand for the window where it was run
                if {$study eq {}} {
                    set refusal [check_margin $index $corner $temp [dict get $margins $corner,$temp]]
                    if {$refusal ne {}} {
                        lappend refusals $refusal
                    }
                }
            }
        }
        if {$study eq {}} {
            incr followers [expr {2 * [llength $chain]}]
        }

        set pair_width [expr {$pair_beta * $pair_length / $pair_kp_nominal}]
        set rounded [dict create]
        dict for {key value} $margins {
            dict set rounded $key [format %.1f [expr {$value * 1e3}]]
        }
        lappend segments [dict create \
            index $index \
            centre [format %.4f $centre] \
            width [format %.4f $width] \
            gm_uav [format %.3f [expr {$slope * 1e6}]] \
            pair_kind nfet \
            pair [list W [format %.2f $pair_width] L $pair_length nf $pair_fingers] \
            load [list W $kenseg::size::load_width L $kenseg::size::load_length] \
            followers $chain \
            follower [expr {$shifter ne {} ? [list group [dict get $shifter group] tap [dict get $shifter tap] gain $gain] \
                : $study ne {} ? "refused by the placement study" \
                : [list W $follower_width L $follower_length current_ua [expr {$follower_current * 1e6}]]}] \
            dac_sense [expr {$study ne {} || [lindex $chain end] eq "psf" ? "up" : "down"}] \
            trim_codes $codes_at \
            r $r_at \
            margin_mv $rounded \
            worst_margin_mv [format %.1f [expr {$worst * 1e3}]]]
        say [format "size: segment %d centre %.3f V, gm %.2f uA/V, followers %s, worst margin %.1f mV" \
            $index $centre [expr {$slope * 1e6}] [join $chain +] [expr {$worst * 1e3}]]
    }

    # Ladder taps as a share of the top tap
    set top [dict get [lindex $segments end] centre]
    set taps [list]
    foreach segment $segments {
        lappend taps [format %.4f [expr {[dict get $segment centre] / $top}]]
    }

    # Plan the supply at the largest trimmed tail current
    set per_segment [expr {2 * $worst_tail + 3 * $icut + 2 * max(0.0, $worst_tail / 2.0 - $icut) + $kenseg::size::reference_current}]
    set shifter_supply [expr {$study ne {} ? 1e-6 * [dict get $study supply_ua] + $reference_supply : $followers * $follower_current}]
    set supply [expr {$count * $per_segment + $shifter_supply \
        + $kenseg::size::ladder_current + $kenseg::size::bias_cell_current}]
    set areas_path [dict get $options areas]
    set plan [planned_area [read_areas $areas_path] $areas_path $count $study]
    set area [dict get $plan total]
    set refusal [check_row "supply current" [expr {$supply * 1e6}] [dict get $options supply_max] uA $worst_tail_at]
    if {$refusal ne {}} {
        lappend refusals $refusal
    }
    set refusal [check_row area $area [dict get $options area_max] um2 "all conditions"]
    if {$refusal ne {}} {
        lappend refusals $refusal
    }
    set line [format "size: planned supply %.1f uA, area %.0f um2 (modules %.0f, shifter cells %.0f, allowances %.0f)" \
        [expr {$supply * 1e6}] $area [dict get $plan modules] [dict get $plan shifter_cells] [dict get $plan allowances]]
    set unplaced [dict get $plan largest_for]
    if {[llength $unplaced]} {
        lassign [dict get $plan largest_cells] input reference
        set which [expr {$study eq {} ? "every segment, as no placement study is read" \
            : [llength $unplaced] == 1 ? "segment $unplaced, which the placement study refuses" \
            : "segments [join $unplaced {, }], which the placement study refuses"}]
        append line ", the largest drawn shifter cells $input and $reference counted for $which"
    }
    say $line

    # Size the reference DAC for the module mismatch samples
    set refdac [reference_dac [dict get $options samples] $count $vlow $vhigh]
    say [format "size: reference DAC +-%.1f mV, %d coarse bits of %.2f mV, %d fine bits of %.3f mV, for a step sigma of %.2f uA" \
        [dict get $refdac range_mv] [dict get $refdac coarse_bits] [dict get $refdac coarse_step_mv] \
        [dict get $refdac fine_bits] [dict get $refdac fine_step_mv] [dict get $refdac level_sigma_ua]]

    return [dict create \
        name [dict get $options name] \
        function $function \
        vin [list $vlow $vhigh] \
        vdd $vdd \
        segments $count \
        icut_ua [format %.4f [expr {$icut * 1e6}]] \
        itail_ua [format %.4f [expr {$itail * 1e6}]] \
        itail_reference_ua [format %.4f [expr {$itail * 1e6 / $tail_units}]] \
        r $r \
        swing_ua [format %.3f [expr {2 * $count * $icut * 1e6}]] \
        inherent_error_pct [format %.4f [expr {100 * $inherent}]] \
        inherent_input_error_pct [format %.4f [expr {100 * $inherent_input}]] \
        breakpoints [lmap point $points {format %.4f $point}] \
        ladder_taps $taps \
        supply_ua [format %.1f [expr {$supply * 1e6}]] \
        area_um2 [format %.0f $area] \
        area_split [dict create \
            modules [format %.0f [dict get $plan modules]] \
            shifter_cells [format %.0f [dict get $plan shifter_cells]] \
            allowances [format %.0f [dict get $plan allowances]] \
            largest_for [dict get $plan largest_for]] \
        segment $segments \
        refdac $refdac \
        refusals $refusals]
}

# Reference DAC range and split from module mismatch samples
# The level sigma that the range was sized for is the sample sigma of the step, rounded up to 0.01 uA,
# and the module's level_sigma row holds the module to it.
proc kenseg::size::reference_dac {path segments vlow vhigh} {
    variable refdac_draws
    variable refdac_seed
    variable refdac_unit_sigma
    set samples [kenseg::refdac::read_samples $path]
    set spread [kenseg::refdac::spread $samples $segments $refdac_draws $refdac_seed $vlow $vhigh]
    set range [kenseg::refdac::range $spread]
    set split [kenseg::refdac::coarse_fine $range $refdac_unit_sigma]
    set steps [lmap sample $samples {lindex $sample 0}]
    set offsets [lmap sample $samples {lindex $sample 1}]
    set shiftSigma 0.0
    foreach entry $spread {
        set shiftSigma [expr {max($shiftSigma, [lindex $entry 1])}]
    }
    dict create \
        samples [llength $samples] \
        level_sigma_ua [format %.2f [expr {ceil(100.0 * [sigma $steps] - 1e-9) / 100.0}]] \
        offset_sigma_mv [format %.2f [sigma $offsets]] \
        shift_sigma_mv [format %.2f $shiftSigma] \
        range_mv [format %.1f $range] \
        unit_sigma $refdac_unit_sigma \
        coarse_bits [dict get $split coarse_bits] \
        coarse_step_mv [format %.3f [dict get $split coarse_step_mv]] \
        fine_bits [dict get $split fine_bits] \
        fine_step_mv [format %.4f [dict get $split fine_step_mv]] \
        fine_range_mv [format %.3f [dict get $split fine_range_mv]]
}

# Sample sigma about the mean
proc kenseg::size::sigma {values} {
    set count [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set square 0.0
    foreach value $values {
        set square [expr {$square + ($value - $mean) ** 2}]
    }
    expr {sqrt($square / ($count - 1))}
}
