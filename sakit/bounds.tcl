namespace eval sakit::bounds {}

# Peak SQNR of an order-L lowpass loop with an N-bit quantizer. At L = 1
# and L = 2 the shaping term is the -5.17 dB and -12.9 dB of eqs. 3.1 and
# 3.2 of the thesis, and the general form is kept for higher orders.
proc sakit::bounds::sqnr {order bits osr} {
    set shaping [expr {10.0 * log10((2 * $order + 1) / pow(acos(-1), 2 * $order))}]
    return [expr {20.0 * log10(2) * $bits + 10.0 * log10(1.5) + $shaping
                  + (20.0 * $order + 10.0) * log10($osr)}]
}

# Least N that reaches a target SQNR
proc sakit::bounds::bits {order osr target} {
    for {set bits 1} {$bits <= 64} {incr bits} {
        if {[sakit::bounds::sqnr $order $bits $osr] >= $target - 1e-9} {
            return $bits
        }
    }
    sakit::fail "target = $target: beyond 64 bits at order $order and OSR $osr"
}
