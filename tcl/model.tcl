lappend auto_path [file dirname [file normalize [info script]]]
package require nouba::model

proc figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

if {![info exists env(SIGNOFF_DIR)]} {
    error "SIGNOFF_DIR is not set"
}
set folder $env(SIGNOFF_DIR)

# FOLLOWER
# nmos (the default) or low, the twin, each over its own range
set follower [expr {$argc > 0 ? [lindex $argv 0] : "nmos"}]
set settings [::nouba::model::follower $follower]
set from [dict get $settings from]
set to [dict get $settings to]
set levels [list $from [expr {$from + 0.1}] [expr {$to - 0.1}] $to]

# TRANSISTORS
set parameters [::nouba::model::characterise $folder "" "" $follower]
figure offset_mv [expr {1e3 * [dict get $parameters offset]}]
figure gain [dict get $parameters gain]
figure rout_ohm [dict get $parameters rout]
# DYNAMICS
# The fit counts only when the two-parameter shape follows the magnitude to 0.02 Np rms.
set fitted 0
if {[dict get $parameters dynamics] eq ""} {
    figure f0_mhz [expr {1e-6 * [dict get $parameters f0]}]
    figure q [dict get $parameters q]
    figure fit_rms_np [dict get $parameters fit_rms]
    set fitted [expr {[dict get $parameters fit_rms] <= 0.02}]
} else {
    puts "model: no second-order fit: [dict get $parameters dynamics]"
}
figure dynamics_fitted $fitted
foreach level $levels residual [::nouba::model::curvature $folder $levels] {
    figure curvature_[string map {. v} [format %.4g $level]]_uv [expr {1e6 * $residual}]
}

# MODEL
set check [::nouba::model::compare $folder $parameters $follower]
figure dc_error_mv [expr {1e3 * [dict get $check dc_error]}]
if {![dict exists $check f0]} {
    exit 0
}
figure model_rout_ohm [dict get $check rout]
figure model_f0_mhz [expr {1e-6 * [dict get $check f0]}]
figure model_q [dict get $check q]

# RESPONSE FROM BUS TO THE PAD
foreach {prefix name} {"" "" model_ model_} {
    lassign [::nouba::model::response $folder $prefix] peaking bandwidth
    figure ${name}peaking_db $peaking
    figure ${name}bw_mhz [expr {1e-6 * $bandwidth}]
}
