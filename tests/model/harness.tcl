# The model tests' shared checks: each test file sources this, counts into passed and failed,
# and ends with its own summary line.
set passed 0
set failed 0
proc check {name ok} {
    global passed failed
    if {$ok} { puts "ok   $name"; incr passed } else { puts "FAIL $name"; incr failed }
}
proc fails {script} { expr {[catch {uplevel 1 $script}] == 1} }
proc near {a b tol} { expr {abs($a - $b) <= $tol} }
# DC sources for a code on nodes name0..name(n-1): the bits of value at 0 V or $VDD (the test's
# supply, a global each test sets).
proc code_src {name value n} {
    global VDD
    set out {}
    for {set i 0} {$i < $n} {incr i} {
        lappend out "v$name$i $name$i 0 [expr {($value >> $i) & 1 ? $VDD : 0}]"
    }
    join $out \n
}
