godohertyarray steps_carry bench: way 1's binary carries up and back, peak Vce of each step
.include $ROOT/benches/codes/steps_carry.sp
.include $ROOT/benches/lib/steps.inc
.end
