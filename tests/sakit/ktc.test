source [file join [file dirname [info script]] common.tcl]
lappend auto_path [file join $root sakit]
package require sakit

set spec [sakit::spec::read [file join $root specs reference.tcl]]
set circuit [sakit::circuit::read [file join $root specs reference_circuit.tcl] 2]

proc within {value expected tolerance} {
    expr {abs($value / $expected - 1.0) <= $tolerance}
}

# Hand calculation at one point, 27 C and OSR 32:
#   kT = 1.380649e-23 x 300.15 = 4.14402e-21 J
#   Cs = DAC = 0.81 pF: 4kT / (32 x 0.81 pF) = 6.39509e-10 V^2 for each branch
#   OTA: 2 x 0.667 x 2.5 x (1 - 0.3)^2 x kT / (0.3 x 2 pF) = 1.12866e-8 V^2 on the
#   output, over 32 (15/23)^2 = 13.6106, so 8.29250e-10 V^2
#   total 2.10827e-9 V^2; signal (0.6 x 10^(-1.5/20))^2 / 2 = 0.127430 V^2; 77.813 dB
test ktc-1 {each noise term and the total against the hand calculation} -body {
    set terms [sakit::ktc::terms $spec $circuit 0.81e-12 0.81e-12 [expr {15.0 / 23}] 0.3 2e-12]
    list [within [dict get $terms sampling_v2] 6.39509e-10 0.001] [within [dict get $terms dac_v2] 6.39509e-10 0.001] \
        [within [dict get $terms ota_v2] 8.29250e-10 0.001] [within [dict get $terms total_v2] 2.10827e-9 0.001] \
        [format %.2f [dict get $terms snr_db]]
} -result {1 1 1 1 77.81}

test ktc-2 {a factor of two in any term falls outside the comparison} -body {
    set terms [sakit::ktc::terms $spec $circuit 0.81e-12 0.81e-12 [expr {15.0 / 23}] 0.3 2e-12]
    lmap {key expected} {sampling_v2 6.39509e-10 dac_v2 6.39509e-10 ota_v2 8.29250e-10} {
        list [within [expr {2.0 * [dict get $terms $key]}] $expected 0.001] [within [expr {0.5 * [dict get $terms $key]}] $expected 0.001]
    }
} -result {{0 0} {0 0} {0 0}}

test ktc-3 {the second integrator's branch against a hand calculation} -body {
    # band edge pi / 32 = 0.0981748, 2 - 2 sin(x) / x = 0.00321121;
    # 4kT / (32 x 0.1 pF) = 5.18002e-9, times 0.00321121 over 0.5^2 = 6.65366e-11
    within [sakit::ktc::next_term $spec 0.1e-12 0.5 4.1440179735e-21] 6.65366e-11 0.001
} -result 1

test ktc-4 {the second integrator may take a tenth of the switch noise and no more} -body {
    list [catch {sakit::ktc::next_check 2.0 0.099 1.0}] \
        [catch {sakit::ktc::next_check 2.0 0.101 1.0} message] $message
} -result {0 1 {units.floor_side_um = 2.0: the second integrator's sampling noise is 0.101 of the first one's switch noise, above a tenth}}

set scaled [sakit::scaling::apply {a {1.0 1.0} b {1.0 0.0 1.0} c {1.0 1.0} g 0.0} [list [expr {0.4 / 0.6}] 5.75]]
set quantized [sakit::scaling::quantize $spec $circuit $scaled]
set counts [dict get $quantized counts]
set made [dict get $quantized coefficients]

test size-1 {int1's unit is the smallest side on the grid that meets the target} -body {
    set sized [sakit::ktc::size $spec $circuit $counts $made]
    set side [dict get $sized units int1 side_um]
    set smaller [sakit::ktc::at $spec $circuit $counts $made [dict get $sized units] [expr {$side - 0.05}]]
    list $side [expr {[dict get $sized noise snr_db] >= 78}] [dict get $smaller meets] \
        [dict get $sized units int2 side_um] [dict get $sized units adder side_um]
} -result {6.1 1 0 2.0 2.0}

test size-2 {a target that no unit reaches fails naming it} -body {
    set harder $spec
    dict set harder thermal_snr_db 95
    list [catch {sakit::ktc::size $harder $circuit $counts $made} message] \
        [string match "thermal_snr_db = 95: not reached with a unit of 30.0 um (* dB)" $message]
} -result {1 1}

test size-3 {the unit follows the kit's cap_cmim model, area and perimeter} -body {
    # 1.5 fF/um2 x 6.1^2 + 0.04 fF/um x 4 x 6.1 = 55.815 + 0.976 fF
    format %.3f [expr {[sakit::kit::mim 6.1 6.1] * 1e15}]
} -result 56.791

cleanupTests
