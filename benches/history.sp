godohertyarray history bench: full code, two back-off rows and zero between full states, then zero to full, peak Vce of each state
.include $ROOT/benches/codes/history.sp
.include $ROOT/benches/lib/history.inc
.end
