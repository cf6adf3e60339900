godohertyarray steps_stream bench: a seeded stream of table codes, peak Vce of each step
.include $ROOT/benches/codes/steps_stream.sp
.include $ROOT/benches/lib/steps.inc
.end
