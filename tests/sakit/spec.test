source [file join [file dirname [info script]] common.tcl]

lappend auto_path [file join $root sakit]
package require sakit

proc spec_error {path} {
    failing system --spec $path --out [makeDirectory out_bad]
}

test spec-1 {the reference reads cleanly} -body {
    set spec [sakit::spec::read [file join $root specs reference.tcl]]
    lmap key {order topology bits fs_hz osr full_scale_v thermal_snr_db} {dict get $spec $key}
} -result {2 crff 4 40e6 32 0.6 78}

test spec-2 {a missing specification} -body {
    lassign [spec_error [file join $cases no_such_spec.tcl]] code lines output
    list $code $lines [string match "*spec = *no_such_spec.tcl: cannot be read*" $output]
} -result {1 1 1}

test spec-3 {a garbled specification} -body {
    lassign [spec_error [file join $cases spec_garbled.tcl]] code lines output
    list $code $lines [string match "*spec = *spec_garbled.tcl: not a dict*" $output]
} -result {1 1 1}

test spec-3.1 {a key given twice} -body {
    set channel [open [file join $root specs reference.tcl]]
    set text [read $channel]
    close $channel
    lassign [spec_error [makeFile "$text\nosr 64" osr_twice.tcl]] code lines output
    list $code $lines [string match "sakit: spec = *osr_twice.tcl: osr is given twice" $output]
} -result {1 1 1}

test spec-4 {an unknown key} -body {
    lassign [spec_error [spec_with osr_band 5]] code lines output
    list $code $lines [string match "*osr_band = 5: unknown key*" $output]
} -result {1 1 1}

test spec-5 {a missing key} -body {
    lassign [spec_error [spec_with osr <missing>]] code lines output
    list $code $lines [string match "*osr = (missing)*" $output]
} -result {1 1 1}

test spec-6 {a value that is not a number} -body {
    lassign [spec_error [spec_with fs_hz 40MHz]] code lines output
    list $code $lines [string match "*fs_hz = 40MHz: not a number*" $output]
} -result {1 1 1}

test spec-7 {NaN is not a number} -body {
    lassign [spec_error [spec_with full_scale_v NaN]] code lines output
    list $code $lines [string match "*full_scale_v = NaN: not a number*" $output]
} -result {1 1 1}

test spec-8 {an OSR below 2, and 2 itself} -body {
    lassign [spec_error [spec_with osr 1]] code lines output
    set low [sakit::spec::read [spec_with osr 2]]
    list $code $lines [string match "*osr = 1: out of range 2 to*" $output] [dict get $low osr]
} -result {1 1 1 2}

test spec-9 {a fractional OSR} -body {
    lassign [spec_error [spec_with osr 32.5]] code lines output
    list $code $lines [string match "*osr = 32.5: not a number of kind int*" $output]
} -result {1 1 1}

test spec-10 {zero bits} -body {
    lassign [spec_error [spec_with bits 0]] code lines output
    list $code $lines [string match "*bits = 0: out of range 1 to*" $output]
} -result {1 1 1}

test spec-11 {an order Sakit cannot realise, on both sides} -body {
    lassign [spec_error [spec_with order 3]] code3 lines3 output3
    lassign [spec_error [spec_with order 0]] code0 lines0 output0
    list $code3 $lines3 [string match "*order = 3: out of range 1 to 2*" $output3] \
        $code0 $lines0 [string match "*order = 0: out of range 1 to 2*" $output0]
} -result {1 1 1 1 1 1}

test spec-12 {a topology other than CRFF} -body {
    lassign [spec_error [spec_with topology crfb]] code lines output
    list $code $lines [string match "*topology = crfb: Sakit realises crff only*" $output]
} -result {1 1 1}

test spec-13 {a supply range that does not hold the nominal supply} -body {
    lassign [spec_error [spec_with supply_min_v 1.21]] code lines output
    lassign [spec_error [spec_with supply_max_v 1.19]] code2 lines2 output2
    list $code $lines [string match "*supply_min_v = 1.21: above supply_v*" $output] \
        $code2 $lines2 [string match "*supply_max_v = 1.19: below supply_v*" $output2]
} -result {1 1 1 1 1 1}

test spec-14 {a full scale that reaches the lowest supply, and one just under it} -body {
    lassign [spec_error [spec_with full_scale_v 1.08]] code lines output
    set under [sakit::spec::read [spec_with full_scale_v 1.07]]
    list $code $lines [string match "*full_scale_v = 1.08: not below the lowest supply*" $output] \
        [dict get $under full_scale_v]
} -result {1 1 1 1.07}

test spec-15 {the specification is never evaluated} -body {
    set marker [file join [temporaryDirectory] spec_evaluated]
    set path [makeFile "order \[close \[open $marker w\]\]" spec_evaluated.tcl]
    spec_error $path
    file exists $marker
} -result 0

test spec-16 {the requirement keys refuse values past their ranges and take the edges} -body {
    set results {}
    foreach {key bad expected} {
        settle_error 0.11 {settle_error = 0.11: out of range 1e-6 to 0.1}
        settle_ns 0 {settle_ns = 0: out of range 0.01 to 1000}
        scale_step_vpp 0.005 {scale_step_vpp = 0.005: out of range 0.01 to 5.0}
        scale_swing_vpp x {scale_swing_vpp = x: not a number of kind real}
        sqnr_loss_db 0.001 {sqnr_loss_db = 0.001: out of range 0.01 to 20}
        dc_gain_db -1 {dc_gain_db = -1: out of range 0 to 200}
    } {
        lassign [spec_error [spec_with $key $bad]] code lines output
        lappend results [list $code $lines [string match "sakit: $expected" $output]]
    }
    set edge [sakit::spec::read [spec_with settle_error 0.1]]
    list [lsort -unique $results] [dict get $edge settle_error]
} -result {{{1 1 1}} 0.1}

test untouched-2 {a bad specification leaves earlier results in place} -body {
    set path [spec_with bits 0]
    set out [makeDirectory out_system_kept]
    file mkdir [file join $out system]
    set earlier [file join $out system [file tail $path]]
    set channel [open $earlier w]
    puts -nonewline $channel "earlier result"
    close $channel
    lassign [run_sakit system --spec $path --out $out] code output
    set channel [open $earlier]
    set text [read $channel]
    close $channel
    list $code $text
} -result {1 {earlier result}}

cleanupTests
