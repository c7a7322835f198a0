#!/usr/bin/env bash
# the committed sample of the coefficients file equals one written again from the committed release
set -euo pipefail
smchar=$1
work=$2
rm -rf "$work"
mkdir -p "$work"
"$smchar" models --out-dir "$work" --liberty lib/sm_cells__tt_025C_1v80.lib > "$work/models.out"
src/tools/models_sample.sh "$work/sm_cells__tt_025C_1v80.csv" > "$work/sample.csv"
diff -u doc/samples/sm_inv_2__tt_025C_1v80.models.csv "$work/sample.csv" ||
  { echo "models_sample: doc/samples/sm_inv_2__tt_025C_1v80.models.csv is not what make models-sample writes" >&2; exit 1; }
echo "models_sample: $(($(wc -l < "$work/sample.csv") - 2)) rows equal"
