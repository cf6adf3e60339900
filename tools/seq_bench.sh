#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
cd "$root"

if [[ -n "${SIGNOFF_DIR:-}" ]]; then
    run_dir=$SIGNOFF_DIR
else
    run_dir=$(mktemp -d)
    trap 'rm -rf "$run_dir"' EXIT
fi
mkdir -p "$run_dir"

die() {
    echo "seq_bench: $*" >&2
    exit 1
}

# test rows from the generator, not from logic/code_rows.svh, so a stale include shows
python3 tools/code_table.py --svh "$run_dir/unused.svh" > "$run_dir/code_table.txt" \
    || die "tools/code_table.py failed"
awk -F, '
    $0 == "way,step,m,way1,way2,way3,way4,enable_hex" { rows = 1; next }
    rows && NF == 0 { next }
    rows {
        if (NF != 8 || $1 != int(count / 4) + 1 || $2 != count % 4 + 1 || $8 !~ /^[0-9a-f]{10}$/) {
            print "bad row line: " $0 > "/dev/stderr"
            exit 1
        }
        print $8
        count++
    }
    END { if (!rows || count != 16) { print "expected 16 rows, read " count + 0 > "/dev/stderr"; exit 1 } }
' "$run_dir/code_table.txt" > "$run_dir/rows.hex" || die "could not read the rows from tools/code_table.py"

# compile
iverilog -g2012 -I logic -s sequencer_tb -o "$run_dir/sequencer_tb.vvp" \
    logic/tb/sequencer_model.sv logic/tb/sequencer_tb.sv logic/sequencer.sv \
    > "$run_dir/compile_tb.log" 2>&1 || { cat "$run_dir/compile_tb.log" >&2; die "testbench compile failed"; }
iverilog -g2012 -I logic -s sequencer_reset_tb -o "$run_dir/sequencer_reset_tb.vvp" \
    logic/tb/sequencer_reset_tb.sv logic/sequencer.sv \
    > "$run_dir/compile_reset.log" 2>&1 || { cat "$run_dir/compile_reset.log" >&2; die "reset test compile failed"; }

# run, the reset test with TCLK running from the reset and with TCLK stopped
vvp -n "$run_dir/sequencer_tb.vvp" "+rows=$run_dir/rows.hex" "+vcd=$run_dir/sequencer_tb.vcd" \
    > "$run_dir/sequencer_tb.log" 2>&1 || { tail -n 20 "$run_dir/sequencer_tb.log" >&2; die "testbench run failed"; }
for variant in running stopped; do
    vvp -n "$run_dir/sequencer_reset_tb.vvp" "+vcd=$run_dir/sequencer_reset_$variant.vcd" \
        $([[ $variant == stopped ]] && echo +stopped) > "$run_dir/sequencer_reset_$variant.log" 2>&1 \
        || { tail -n 20 "$run_dir/sequencer_reset_$variant.log" >&2; die "reset test run failed ($variant)"; }
done

# summaries
summary() {
    local name=$1 log=$2 lines
    lines=$(grep -E "^$name = " "$log" || true)
    [[ $(grep -c . <<< "$lines") -eq 1 && $lines =~ ^$name\ =\ ([0-9]+)$ ]] \
        || die "no single summary line '$name = N' in $log"
    echo "${BASH_REMATCH[1]}"
}

grep -E '^FAIL ' "$run_dir/sequencer_tb.log" "$run_dir"/sequencer_reset_*.log >&2 || true

names=(power_up pass_through sequence test_rise_full stop_after_rise entry_fall exit_rise glitch_stopped
       code_in_test mid_row clock_stop reset_row reset_test_high reset_stopped)
for name in "${names[@]}"; do
    echo "${name}_failures = $(summary "${name}_failures" "$run_dir/sequencer_tb.log")"
done
echo "compared_samples = $(summary compared_samples "$run_dir/sequencer_tb.log")"
failures=$(summary failures "$run_dir/sequencer_tb.log")

reset_checks=0
unknown_outputs=0
for variant in running stopped; do
    checks=$(summary reset_checks "$run_dir/sequencer_reset_$variant.log")
    unknown=$(summary unknown_outputs "$run_dir/sequencer_reset_$variant.log")
    echo "unknown_outputs_$variant = $unknown"
    reset_checks=$((reset_checks + checks))
    unknown_outputs=$((unknown_outputs + unknown))
done
echo "reset_checks = $reset_checks"
echo "failures = $failures"
echo "unknown_outputs = $unknown_outputs"
