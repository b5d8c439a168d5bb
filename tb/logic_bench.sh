#!/usr/bin/env bash
# Logic bench and reset test

set -u
cd "$(dirname "$0")/.."
mkdir -p build/logic_bench
status=0

# bench cases around the link model
echo "logic bench: build/bin/logic_bench on tests/cases/logic"
if [ ! -x build/bin/logic_bench ]; then
  echo "logic bench: build/bin/logic_bench is not built (make build)"
  status=1
elif ! build/bin/logic_bench tests/cases/logic > build/logic_bench/bench.log 2>&1; then
  cat build/logic_bench/bench.log
  echo "logic bench: build/bin/logic_bench failed to run"
  status=1
else
  # print the cases, and pass on the bench's figures except its own CPU time
  grep -v '^cpu_s = ' build/logic_bench/bench.log
  grep -q '^failures = [0-9]*$' build/logic_bench/bench.log || status=1
  grep -q '^cases = [0-9]*$' build/logic_bench/bench.log || status=1
fi

# reset test of the logic in Icarus, whose figure the row judges
echo "logic bench: make reset-test"
make --no-print-directory reset-test > build/logic_bench/reset.log 2>&1
cat build/logic_bench/reset.log
if ! grep -qE '^unknown_outputs = [0-9]+$' build/logic_bench/reset.log; then
  echo "logic bench: the reset test did not run to its unknown_outputs figure"
  status=1
fi

# CPU time of every child
times > build/logic_bench/times.txt
awk 'NR == 2 {
  total = 0
  for (field = 1; field <= 2; field++) {
    split($field, part, "m")
    total += part[1] * 60 + part[2]
  }
  printf "cpu_s = %.1f\n", total
}' build/logic_bench/times.txt
exit "$status"
