# Module equations

namespace eval kenseg::eq {}

# Transconductance of a device carrying current, I = beta * (Vgs - Vt)^2
# "A Programmable Piecewise Linear Large-Signal CMOS Amplifier", Section II-C
proc kenseg::eq::gm {beta current} {
    expr {2.0 * sqrt($beta * $current)}
}

# Slope of the clipped segment output
# Each pair device carries Itail/2, and the module sinks e = (I1 - I2)/2, so the slope is
# half the device gm at Itail/2. Section II-C gives the device gm only.
proc kenseg::eq::slope {beta itail} {
    expr {0.5 * [gm $beta [expr {$itail / 2.0}]]}
}

# Lower end of the input window, tail device 1 at Itail, pair device 2 at Itail/2
# "A Programmable Piecewise Linear Large-Signal CMOS Amplifier", Section II-C
proc kenseg::eq::vmin {itail beta1 beta2 vt2 {vss 0.0}} {
    expr {$vss + sqrt($itail / $beta1) + sqrt($itail / (2.0 * $beta2)) + $vt2}
}

# Upper end of the input window, load diode 3 at Itail/2
# "A Programmable Piecewise Linear Large-Signal CMOS Amplifier", Section II-C
# The paper prints a plus sign on the root term. The pair drain sits at Vdd - Vsg3 of a
# diode-connected load, and Vsg3 = |Vt3| + sqrt(Itail/(2*beta3)), so the root term is subtracted.
proc kenseg::eq::vmax {itail beta3 vt3 vt2 vdd} {
    expr {$vdd - sqrt($itail / (2.0 * $beta3)) - abs($vt3) + $vt2}
}

# Largest tail current from the trim range
# "A Programmable Piecewise Linear Large-Signal CMOS Amplifier", Section II-C
proc kenseg::eq::max_tail_trim {itail trim_max} {
    expr {$itail + $trim_max}
}

# Largest tail current that keeps the window down to vmin
# "A Programmable Piecewise Linear Large-Signal CMOS Amplifier", Section II-C
# The printed form, 2*beta1*beta2/(beta1 + 2*beta2) * (Vmin - Vss + Vt2)^2, drops the cross term of
# the two roots and carries the wrong sign on Vt2. This is the exact inverse of vmin instead.
proc kenseg::eq::max_tail_window {vmin beta1 beta2 vt2 {vss 0.0}} {
    set headroom [expr {$vmin - $vss - $vt2}]
    if {$headroom <= 0} {
        return 0.0
    }
    expr {($headroom / (1.0 / sqrt($beta1) + 1.0 / sqrt(2.0 * $beta2))) ** 2}
}

# Threshold with body effect
proc kenseg::eq::threshold {vt0 gamma phi vsb} {
    expr {$vt0 + $gamma * (sqrt($phi + max($vsb, 0.0)) - sqrt($phi))}
}

# Shift down of an nfet follower, body at vss
# "A Programmable Piecewise Linear Large-Signal CMOS Amplifier", Section II-C, with the bulk effect
# The source sets the body bias, so the output is found by fixed-point iteration.
proc kenseg::eq::nsf_shift {vin vt0 gamma phi beta ibias} {
    set vout [expr {$vin - $vt0}]
    for {set step 0} {$step < 50} {incr step} {
        set next [expr {$vin - [threshold $vt0 $gamma $phi $vout] - sqrt($ibias / $beta)}]
        if {abs($next - $vout) < 1e-7} {
            set vout $next
            break
        }
        set vout $next
    }
    expr {$vin - $vout}
}

# Shift up of a pfet follower, well tied to its source
# "A Programmable Piecewise Linear Large-Signal CMOS Amplifier", Section II-C
proc kenseg::eq::psf_shift {vt0 beta ibias} {
    expr {abs($vt0) + sqrt($ibias / $beta)}
}

# Follower gain with body effect
# "A Programmable Piecewise Linear Large-Signal CMOS Amplifier", Section II-C
# The converted text shows gm/(gm * gmb), which is dimensionally wrong. The gain is gm/(gm + gmb).
proc kenseg::eq::follower_gain {gm gmb} {
    expr {double($gm) / ($gm + $gmb)}
}

# Body transconductance as a share of gm
proc kenseg::eq::gmb_share {gamma phi vsb} {
    expr {$gamma / (2.0 * sqrt($phi + max($vsb, 0.0)))}
}

# Output error from the trim tolerances
# "A Programmable Piecewise Linear Large-Signal CMOS Amplifier", Section III-C
proc kenseg::eq::error_current {delta_current delta_gm gm icut} {
    expr {$delta_current + double($delta_gm) / $gm * $icut}
}

# Distortion as the relative error
# "A Programmable Piecewise Linear Large-Signal CMOS Amplifier", Section III-C
proc kenseg::eq::thd {error_current imax imin} {
    expr {double($error_current) / ($imax - $imin)}
}
