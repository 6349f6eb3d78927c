namespace eval mold::format {}

# A number with at most six decimals and no trailing zeros, as the sweep
# writes its sizes and conditions and the selector reads them back.
proc mold::format::number {value} {
    return [string trimright [string trimright [format %.6f $value] 0] .]
}
