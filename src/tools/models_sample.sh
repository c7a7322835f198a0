#!/usr/bin/env bash
# the rows of sm_inv_2 with the whole-range models from a coefficients file of smchar models
set -euo pipefail
file=$1
[ -s "$file" ] || { echo "models_sample: no $file" >&2; exit 1; }
echo "# written by make models-sample with smchar models from lib/sm_cells__tt_025C_1v80.lib: the two_point and four_point rows of sm_inv_2"
head -1 "$file"
awk -F, 'NR > 1 && $1 == "sm_inv_2" && ($8 == "two_point" || $8 == "four_point")' "$file"
