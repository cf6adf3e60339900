godohertyarray history_late bench: the history bench with every code edge a quarter LO period later
.include $ROOT/benches/codes/history_late.sp
.include $ROOT/benches/lib/history.inc
.end
