godohertyarray steps_down bench: every row of the code table from full to zero, peak Vce of each step
.include $ROOT/benches/codes/steps_down.sp
.include $ROOT/benches/lib/steps.inc
.end
