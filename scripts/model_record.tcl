# records of the model runner, one "input_volts code" line a conversion; the sourcing script defines fail

proc read_model_record {path} {
    if {![file readable $path]} { fail "cannot read $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {[string trim $text] eq ""} { fail "$path is empty" }

    set inputs {}
    set codes {}
    set number 0
    foreach line [split [string trimright $text \n] \n] {
        incr number
        if {[scan $line {%f %d %s} input code extra] != 2 || $code < 0 || $code > 1023 || abs($input) > 10.0} {
            refuse_line $number $line
        }
        lappend inputs $input
        lappend codes $code
    }
    return [list $inputs $codes]
}

proc refuse_line {number line} {
    if {[scan $line {%f %d %s} input code extra] != 2} { fail "line $number is not an input and a code: $line" }
    if {$code < 0 || $code > 1023} { fail "line $number: $code is not a 10-bit code" }
    fail "line $number: input $input V is out of any range"
}
