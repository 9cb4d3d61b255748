# The last "result NAME VALUE" line of an ngspice log, for -v name=NAME. Exits 1 without one, or
# where the value is not a number or is the preset -1 that a failed measure leaves.
$1 == "result" && $2 == name { value = $3; found = 1 }

END {
  if (!found || value !~ /^-?[0-9.]+([eE][-+]?[0-9]+)?$/ || value + 0 == -1) exit 1
  print value
}
