godohertyarray steps_up bench: every row of the code table from zero to full, peak Vce of each step
.include $ROOT/benches/codes/steps_up.sp
.include $ROOT/benches/lib/steps.inc
.end
