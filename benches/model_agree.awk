# Model against transistor run, each a table of "edge code err_ps valid inside" a line.
# usage: awk -v rows=N -v table=OUT -f model_agree.awk MODEL_TABLE TRANSISTOR_TABLE
# The model's table must hold exactly rows edges. Both tables go side by side into OUT, and the
# figures are the model's codes and errors and the RMS difference of the errors over edges 0 to
# 19 as a percentage of the transistor run's start error.
BEGIN { print "edge tr_code tr_err_ps model_code model_err_ps" > table }

NR == FNR {
  if (NF != 5 || $1 !~ /^[0-9]+$/ || $2 !~ /^[0-9]+$/ || $3 !~ /^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$/ ||
      $4 !~ /^[01]$/ || $5 !~ /^[01]$/) { bad++; next }
  code[$1] = $2; error[$1] = $3; n++
  next
}

{
  if (!($1 in error)) { missing++; next }
  printf "model_code_%d = %d\nmodel_err_%d_ps = %.1f\n", $1, code[$1], $1, error[$1]
  printf "%d %d %.1f %d %.1f\n", $1, $2, $3, code[$1], error[$1] > table
  if ($1 < 20) { sum += (error[$1] - $3) ^ 2; m++ }
  if ($1 == 0) start = $3 < 0 ? -$3 : $3
}

END {
  if (bad || n != rows || missing || m != 20 || !(start > 0)) {
    printf "model_agree.awk: the model table has %d rows of %d, %d garbled lines, %d transistor edges missing from it\n", n, rows, bad, missing > "/dev/stderr"
    exit 1
  }
  printf "model_start_err_ps = %.1f\nmodel_err_pct = %.2f\n", start, 100 * sqrt(sum / m) / start
}
