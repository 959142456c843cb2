#!/usr/bin/env bash
# ----------------------------------------------------------------------------------------------
# run_logic.sh  Logic bench and reset test of kaus2d_seq in Icarus
# ----------------------------------------------------------------------------------------------
# A bench that does not compile, does not finish or prints no count stops the script with an
# error, so that it never reads as zero failures.
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
work=${SIGNOFF_DIR:-$(mktemp -d)}
cd "$work"

# Self-checking bench at two wait settings
total=0
for wait in 0 2; do
  iverilog -g2012 -P kaus2d_seq_tb.WAIT_CYCLES=$wait -o tb_$wait "$root/rtl/kaus2d_seq.sv" \
    "$root/rtl/tb/kaus2d_seq_tb.sv"
  vvp -n tb_$wait > tb_$wait.log
  n=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' tb_$wait.log)
  [ -n "$n" ] || { echo "logic bench (WAIT_CYCLES=$wait) printed no failure count" >&2; exit 1; }
  grep '^FAIL' tb_$wait.log | head -5 | sed 's/^/# /' || true
  total=$((total + n))
done
echo "failures = $total"

# Reset test
iverilog -g2012 -o reset_tb "$root/rtl/kaus2d_seq.sv" "$root/rtl/tb/kaus2d_seq_reset_tb.sv"
vvp -n reset_tb > reset_tb.log
n=$(sed -n 's/^unknown_outputs = \([0-9][0-9]*\)$/\1/p' reset_tb.log)
[ -n "$n" ] || { echo "reset test printed no count" >&2; exit 1; }
echo "unknown_outputs = $n"
