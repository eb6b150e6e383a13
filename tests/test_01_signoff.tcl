# The main job, as the README's first command runs it: every cell through every sign-off step
# (cell, drc, lvs, char tt/ss, Verilog check, post-layout function tt/ss, upset, datasheet), then
# the block. Later tests reuse its build outputs.

test signoff_main_job {
    set out [make_ok signoff]
    check {[string match "*==== signoff: every cell and the block passed*" $out]} [tail $out 30]
}
